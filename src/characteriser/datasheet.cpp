// -----------------------------------------------------------------------------
// datasheet.cpp  datasheet table at one table point
// -----------------------------------------------------------------------------
#include "datasheet.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "characterise.h"
#include "ngspice.h"
#include "template.h"
#include "text.h"

namespace ocring {

namespace fs = std::filesystem;

namespace {

const double nominal_tolerance = 1e-6;

// no "-0.0" for a value that rounds to zero
std::string fixed(double value, int digits) {
  if (std::fabs(value) < 0.5 * std::pow(10.0, -digits)) value = 0;
  std::ostringstream out;
  out << std::fixed << std::setprecision(digits) << value;
  return out.str();
}

std::string squeezed(std::string text) {
  text.erase(std::remove_if(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c) || c == '"'; }),
             text.end());
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string at(const Liberty& liberty, const LibertyGroup& group) {
  return liberty.path + ":" + std::to_string(group.line) + ": ";
}

double attribute(const Liberty& liberty, const LibertyGroup& group, const std::string& name) {
  const std::string* value = group.attribute(name);
  if (!value) throw Error(at(liberty, group) + "no " + name);
  return parse_number(*value, at(liberty, group) + name);
}

// -----------------------------------------------------------------------------
// Units and templates
// -----------------------------------------------------------------------------
void check_units(const Liberty& liberty) {
  const LibertyGroup& library = liberty.library;
  for (const auto& [name, unit] : {std::pair<std::string, std::string>{"time_unit", "1ns"},
                                   {"voltage_unit", "1v"},
                                   {"leakage_power_unit", "1pw"}}) {
    const std::string* value = library.attribute(name);
    if (!value || squeezed(*value) != unit) throw Error(at(liberty, library) + name + " must be " + unit);
  }
  const LibertyAttribute* load = library.complex_attribute("capacitive_load_unit");
  std::string joined;
  if (load)
    for (const std::string& value : load->values) joined += (joined.empty() ? "" : ",") + squeezed(value);
  if (joined != "1,pf") throw Error(at(liberty, library) + "capacitive_load_unit must be (1,pf)");
}

// Delay and energy tables must be indexed by slew, then load.
void check_variables(const Liberty& liberty, const LibertyGroup& parent, const std::string& table,
                     const std::string& first) {
  const std::vector<const LibertyGroup*> found = parent.children(table);
  if (found.empty()) throw Error(at(liberty, parent) + "no " + table);
  const LibertyGroup& group = *found[0];
  std::string name = group.arguments.empty() ? "" : group.arguments[0];
  const LibertyGroup* pattern = liberty.library.child("lu_table_template", name);
  if (!pattern) pattern = liberty.library.child("power_lut_template", name);
  const std::string* variable_1 = pattern ? pattern->attribute("variable_1") : nullptr;
  const std::string* variable_2 = pattern ? pattern->attribute("variable_2") : nullptr;
  if (!variable_1 || !variable_2 || *variable_1 != first || *variable_2 != "total_output_net_capacitance")
    throw Error(at(liberty, group) + table + " must be indexed by " + first + ", then total_output_net_capacitance");
}

Table two_dimensional(const Liberty& liberty, const LibertyGroup& parent, const std::string& table) {
  Table out = read_table(liberty, parent, table);
  if (out.empty()) throw Error(at(liberty, parent) + "no " + table);
  if (out.index_2.empty()) throw Error(at(liberty, parent) + table + " is not a two-dimensional table");
  return out;
}

const LibertyGroup& one_timing(const Liberty& liberty, const LibertyGroup& pin, const std::string& related,
                               const std::string& type, const std::string& cell) {
  std::vector<const LibertyGroup*> found = find_timing(pin, related, type);
  if (found.size() != 1)
    throw Error(at(liberty, pin) + cell + " has " + std::to_string(found.size()) + " " + type + " groups against " +
                related + ", not one");
  return *found[0];
}

// The constraint point lies on the diagonal, so the order of the two slew
// indices does not matter.
double greater_constraint(const Liberty& liberty, const LibertyGroup& timing) {
  Table rise = two_dimensional(liberty, timing, "rise_constraint");
  Table fall = two_dimensional(liberty, timing, "fall_constraint");
  return 1000 * std::max(interpolate(rise, datapoint_slew, datapoint_slew),
                         interpolate(fall, datapoint_slew, datapoint_slew));
}

// -----------------------------------------------------------------------------
// Table
// -----------------------------------------------------------------------------
std::string rst_table(const std::vector<std::vector<std::string>>& rows) {
  std::vector<size_t> width(rows[0].size(), 0);
  for (const auto& row : rows)
    for (size_t column = 0; column < row.size(); ++column) width[column] = std::max(width[column], row[column].size());

  std::ostringstream out;
  auto rule = [&]() {
    for (size_t column = 0; column < width.size(); ++column)
      out << (column ? "  " : "") << std::string(width[column], '=');
    out << "\n";
  };
  auto line = [&](const std::vector<std::string>& row) {
    std::string text;
    for (size_t column = 0; column < row.size(); ++column) {
      if (column) text += "  ";
      text += row[column] + std::string(width[column] - row[column].size(), ' ');
    }
    while (!text.empty() && text.back() == ' ') text.pop_back();
    out << text << "\n";
  };
  rule();
  line(rows[0]);
  rule();
  for (size_t index = 1; index < rows.size(); ++index) line(rows[index]);
  rule();
  return out.str();
}

}  // namespace

// -----------------------------------------------------------------------------
// Cells
// -----------------------------------------------------------------------------
DatapointCell gate_point(const std::string& name, const std::string& input, const std::string& output) {
  return {name, input, output, "combinational", "", "", "", ""};
}

DatapointCell inverter_point(const std::string& name) { return gate_point(name, "A", "Y"); }

DatapointCell buffer_point(const std::string& name) { return gate_point(name, "A", "X"); }

DatapointCell latch_point(const std::string& name) {
  return {name, "D", "Q", "combinational", "D", "GATE", "setup_falling", "hold_falling"};
}

DatapointCell flip_flop_point(const std::string& name) {
  return {name, "CLK", "Q", "rising_edge", "D", "CLK", "setup_rising", "hold_rising"};
}

const std::vector<DatasheetPair>& datasheet_pairs() {
  static const std::vector<DatasheetPair> pairs{
      {inverter_point("ocring_inv_1"), inverter_point("sg13g2_inv_1")},
      {inverter_point("ocring_inv_4"), inverter_point("sg13g2_inv_4")},
      {buffer_point("ocring_buf_1"), buffer_point("sg13g2_buf_1")},
      {gate_point("ocring_nand2_1", "A", "Y"), gate_point("sg13g2_nand2_1", "A", "Y")},
      {gate_point("ocring_mux2_1", "A0", "X"), gate_point("sg13g2_mux2_1", "A0", "X")},
      {latch_point("ocring_dlhq_1"), latch_point("sg13g2_dlhq_1")},
      {flip_flop_point("ocring_dfq_1"), flip_flop_point("sg13g2_dfrbp_1")},
      {flip_flop_point("ocring_dfrq_1"), flip_flop_point("sg13g2_dfrbp_1")},
  };
  return pairs;
}

Datapoint read_datapoint(const Liberty& liberty, const DatapointCell& cell) {
  check_units(liberty);
  const LibertyGroup& group = find_cell(liberty, cell.name);
  Datapoint out;
  out.cell = cell.name;
  out.area = attribute(liberty, group, "area");
  out.leakage = attribute(liberty, group, "cell_leakage_power");

  // delay arc
  const LibertyGroup& output = find_pin(liberty, group, cell.output);
  out.max_load = 1000 * attribute(liberty, output, "max_capacitance");
  const LibertyGroup& arc = one_timing(liberty, output, cell.input, cell.delay_type, cell.name);
  check_variables(liberty, arc, "cell_rise", "input_net_transition");
  check_variables(liberty, arc, "cell_fall", "input_net_transition");
  out.delay_rise = 1000 * interpolate(two_dimensional(liberty, arc, "cell_rise"), datapoint_slew, datapoint_load);
  out.delay_fall = 1000 * interpolate(two_dimensional(liberty, arc, "cell_fall"), datapoint_slew, datapoint_load);

  // energy of the same arc
  std::vector<const LibertyGroup*> powers;
  for (const LibertyGroup* power : output.children("internal_power")) {
    const std::string* related = power->attribute("related_pin");
    if (related && squeezed(*related) == squeezed(cell.input)) powers.push_back(power);
  }
  if (powers.size() != 1)
    throw Error(at(liberty, output) + cell.name + " pin " + cell.output + " has " + std::to_string(powers.size()) +
                " internal_power groups against " + cell.input + ", not one");
  check_variables(liberty, *powers[0], "rise_power", "input_transition_time");
  check_variables(liberty, *powers[0], "fall_power", "input_transition_time");
  out.energy = 1000 * (interpolate(two_dimensional(liberty, *powers[0], "rise_power"), datapoint_slew, datapoint_load) +
                       interpolate(two_dimensional(liberty, *powers[0], "fall_power"), datapoint_slew, datapoint_load));

  // constraints
  if (!cell.data.empty()) {
    const LibertyGroup& data = find_pin(liberty, group, cell.data);
    out.setup = greater_constraint(liberty, one_timing(liberty, data, cell.clock, cell.setup_type, cell.name));
    out.hold = greater_constraint(liberty, one_timing(liberty, data, cell.clock, cell.hold_type, cell.name));
  }
  return out;
}

// -----------------------------------------------------------------------------
// Document
// -----------------------------------------------------------------------------
std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner) {
  std::string name;
  if (corner == "tt") name = "sg13g2_stdcell_typ_1p20V_25C.lib";
  else if (corner == "ss") name = "sg13g2_stdcell_slow_1p08V_125C.lib";
  else throw Error("no kit Liberty for corner " + corner + "; the datasheet covers tt and ss");
  return pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/" + name;
}

std::string datasheet_text(const std::string& own_liberty, const std::string& kit_liberty,
                           const std::string& corner_words, const std::vector<Datapoint>& rows) {
  std::vector<std::vector<std::string>> table{
      {"Cell", "Area (um2)", "Rise delay (ps)", "Fall delay (ps)", "Setup (ps)", "Hold (ps)", "Energy (fJ)",
       "Leakage (pW)", "Max load (fF)"}};
  for (const Datapoint& row : rows)
    table.push_back({row.cell, fixed(row.area, 2), fixed(row.delay_rise, 1), fixed(row.delay_fall, 1),
                     row.setup ? fixed(*row.setup, 1) : "", row.hold ? fixed(*row.hold, 1) : "",
                     fixed(row.energy, 2), fixed(row.leakage, 1), fixed(row.max_load, 0)});

  std::ostringstream out;
  out << ".. This file is generated by ``ocring datasheet`` from " << fs::path(own_liberty).filename().string()
      << " and\n   " << fs::path(kit_liberty).filename().string() << ". It must not be edited.\n\n";
  out << "Each ocring cell is listed beside the nearest SG13G2 standard cell at the " << corner_words << ", for an input slew of " << plain(datapoint_slew) << " ns and a load of "
      << plain(datapoint_load * 1000) << " fF, with setup and hold taken at " << plain(datapoint_slew)
      << " ns data and clock slew. Max load is the max_capacitance that each Liberty states on the output.\n\n";
  out << rst_table(table);
  return out.str();
}

void write_datasheet(const DatasheetOptions& options) {
  CharacteriseSettings settings = read_characterise_settings(options.settings);
  size_t index = 0;
  while (index < settings.corners.size() && settings.corners[index].name != options.corner) ++index;
  if (index == settings.corners.size()) throw Error(options.settings + ": no corner " + options.corner);
  const Corner& corner = settings.corners[index];

  std::string own_path = options.liberty_folder + "/" + settings.liberty_names[index] + ".lib";
  std::string kit_path = kit_liberty_path(pdk_root_from_environment(), corner.name);
  Liberty own = read_liberty(own_path);
  Liberty kit = read_liberty(kit_path);

  // both files must describe the same corner
  for (const Liberty* liberty : {&own, &kit}) {
    double voltage = attribute(*liberty, liberty->library, "nom_voltage");
    double temperature = attribute(*liberty, liberty->library, "nom_temperature");
    if (std::fabs(voltage - corner.vdd) > nominal_tolerance || std::fabs(temperature - corner.temperature) > nominal_tolerance)
      throw Error(liberty->path + ": nominal " + plain(voltage) + " V and " + plain(temperature) +
                  " C differ from corner " + corner.name + " (" + plain(corner.vdd) + " V, " +
                  plain(corner.temperature) + " C)");
  }

  std::vector<Datapoint> rows;
  for (const DatasheetPair& pair : datasheet_pairs()) {
    rows.push_back(read_datapoint(own, pair.own));
    rows.push_back(read_datapoint(kit, pair.kit));
  }

  std::string words = corner.name + " corner (" + fixed(corner.vdd, 2) + " V, " + plain(corner.temperature) + " C)";
  std::string out = options.out.empty() ? "doc/tables/datapoint_" + corner.name + ".rst" : options.out;
  if (fs::path(out).has_parent_path()) fs::create_directories(fs::path(out).parent_path());
  std::ofstream file(out, std::ios::binary);
  if (!file) throw Error("cannot write " + out);
  file << datasheet_text(own_path, kit_path, words, rows);
  if (!file) throw Error("cannot write " + out);
}

}  // namespace ocring
