// -----------------------------------------------------------------------------
// race.cpp  flip-flop race at the Liberty hold time
// -----------------------------------------------------------------------------
#include "race.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "characterise.h"
#include "ngspice.h"
#include "recipe.h"
#include "template.h"
#include "text.h"

namespace ocring {

namespace fs = std::filesystem;

namespace {

// -----------------------------------------------------------------------------
// Bench settings
// -----------------------------------------------------------------------------
const double edge_time   = 4.0;         // ns, CLK at 50 %
const double settle_time = 1.0;         // ns, earliest start of a data ramp
const double watch_time  = 8.0;         // ns after the edge
const double run_over    = 0.2;         // ns
const double max_step    = 0.005;       // ns
const double reach       = 0.99;        // of VDD, toward the captured rail
const double loads[]     = {0.0, 0.3};  // pF

// deck self-checks
const double time_tolerance   = 0.001;  // ns
const double supply_tolerance = 0.001;  // V
const double slew_tolerance   = 1e-6;   // ns
const double no_figure        = -1e29;

std::string ns(double value) { return plain(value) + "n"; }

// 0.0186 -> 0p0186
std::string tag(double value) {
  std::string text = plain(value);
  std::replace(text.begin(), text.end(), '.', 'p');
  std::replace(text.begin(), text.end(), '-', 'm');
  return text;
}

void check_template(const Liberty& liberty, const LibertyGroup& timing, const std::string& table) {
  const std::vector<const LibertyGroup*> groups = timing.children(table);
  if (groups.empty()) throw Error(liberty.path + ":" + std::to_string(timing.line) + ": hold_rising has no " + table);
  const LibertyGroup& group = *groups[0];
  std::string name = group.arguments.empty() ? "" : group.arguments[0];
  const LibertyGroup* pattern = liberty.library.child("lu_table_template", name);
  const std::string* first = pattern ? pattern->attribute("variable_1") : nullptr;
  const std::string* second = pattern ? pattern->attribute("variable_2") : nullptr;
  if (!first || !second || *first != "constrained_pin_transition" || *second != "related_pin_transition")
    throw Error(liberty.path + ":" + std::to_string(group.line) + ": " + table +
                " must be indexed by the data slew, then the clock slew");
}

}  // namespace

// -----------------------------------------------------------------------------
// Liberty hold column
// -----------------------------------------------------------------------------
std::vector<double> column_at(const Table& table, double clock_slew, const std::string& what) {
  if (table.empty() || table.index_1.empty() || table.index_2.empty())
    throw Error(what + " is not a table of data slew by clock slew");
  auto found = std::find_if(table.index_2.begin(), table.index_2.end(),
                            [&](double slew) { return std::fabs(slew - clock_slew) <= slew_tolerance; });
  if (found == table.index_2.end())
    throw Error(what + " has no column at the clock slew cap of " + plain(clock_slew) + " ns");
  size_t column = static_cast<size_t>(found - table.index_2.begin());
  std::vector<double> out;
  for (const std::vector<double>& row : table.values) {
    if (row.size() != table.index_2.size()) throw Error(what + " has a row of the wrong length");
    out.push_back(row[column]);
  }
  if (out.size() != table.index_1.size()) throw Error(what + " has the wrong number of rows");
  return out;
}

HoldColumn hold_at_cap(const Liberty& liberty, const std::string& cell, const std::string& data,
                       const std::string& clock) {
  const LibertyGroup& group = find_cell(liberty, cell);
  const LibertyGroup& clock_pin = find_pin(liberty, group, clock);
  const std::string* cap = clock_pin.attribute("max_transition");
  if (!cap) throw Error(liberty.path + ":" + std::to_string(clock_pin.line) + ": " + cell + " pin " + clock +
                        " has no max_transition");

  HoldColumn out;
  out.clock_slew = parse_number(*cap, liberty.path + ": " + cell + " " + clock + " max_transition");
  std::vector<const LibertyGroup*> timings = find_timing(find_pin(liberty, group, data), clock, "hold_rising");
  if (timings.size() != 1)
    throw Error(liberty.path + ": " + cell + " pin " + data + " has " + std::to_string(timings.size()) +
                " hold_rising groups against " + clock + ", not one");

  std::string where = liberty.path + ":" + std::to_string(timings[0]->line) + ": " + cell + " hold_rising ";
  Table rise = read_table(liberty, *timings[0], "rise_constraint");
  Table fall = read_table(liberty, *timings[0], "fall_constraint");
  if (rise.empty()) throw Error(where + "has no rise_constraint");
  if (fall.empty()) throw Error(where + "has no fall_constraint");
  check_template(liberty, *timings[0], "rise_constraint");
  check_template(liberty, *timings[0], "fall_constraint");
  if (rise.index_1 != fall.index_1) throw Error(where + "rise and fall tables differ in their data slews");

  out.data_slews = rise.index_1;
  out.rise = column_at(rise, out.clock_slew, where + "rise_constraint");
  out.fall = column_at(fall, out.clock_slew, where + "fall_constraint");
  return out;
}

// -----------------------------------------------------------------------------
// Figures
// -----------------------------------------------------------------------------
Waveform parse_waveform(const std::string& text, const std::string& path) {
  Waveform out;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;
  bool named = false;
  while (std::getline(lines, line)) {
    ++number_of_line;
    std::string at = path + ":" + std::to_string(number_of_line) + ": ";
    std::istringstream words(line);
    std::vector<std::string> items;
    for (std::string item; words >> item;) items.push_back(item);
    if (items.empty()) continue;
    if (!named) {
      if (items.size() != 2 || items[0] != "time") throw Error(at + "expected the header \"time VECTOR\"");
      named = true;
      continue;
    }
    if (items.size() != 2) throw Error(at + "expected a time and one value");
    double time = parse_number(items[0], at + "time");
    double value = parse_number(items[1], at + "value");
    if (!out.time.empty() && time < out.time.back()) throw Error(at + "time runs backwards");
    out.time.push_back(time);
    out.value.push_back(value);
  }
  if (out.time.empty()) throw Error(path + ": no samples");
  return out;
}

Waveform read_waveform(const std::string& path) { return parse_waveform(read_text(path, "waveform"), path); }

double hold_margin(const Waveform& output, double vdd, int captured, double from, double to) {
  if (output.time.size() != output.value.size() || output.time.empty()) throw Error("hold_margin: empty waveform");
  if (!(vdd > 0) || !(to > from)) throw Error("hold_margin: bad supply or window");
  if (output.time.front() > from || output.time.back() < to)
    throw Error("hold_margin: the run does not cover " + plain(from * 1e9) + " to " + plain(to * 1e9) + " ns");

  auto distance = [&](double volts) { return captured ? volts / vdd : 1 - volts / vdd; };

  // The window opens once Q has settled at the captured level, so the figure
  // shows any later swing back and is 0 where Q never settles.
  size_t first = 0;
  for (; first < output.time.size(); ++first) {
    if (output.time[first] > to) return 0;
    if (output.time[first] >= from && distance(output.value[first]) >= reach) break;
  }
  if (first == output.time.size()) return 0;

  double least = distance(output.value[first]);
  for (size_t i = first + 1; i < output.time.size() && output.time[i - 1] < to; ++i) {
    double value = output.value[i];
    if (output.time[i] > to) {
      double weight = (to - output.time[i - 1]) / (output.time[i] - output.time[i - 1]);
      value = output.value[i - 1] + weight * (output.value[i] - output.value[i - 1]);
    }
    least = std::min(least, distance(value));
  }
  return least;
}

const RaceCase& least_case(const std::vector<RaceCase>& cases) {
  if (cases.empty()) throw Error("no race cases");
  return *std::min_element(cases.begin(), cases.end(),
                           [](const RaceCase& a, const RaceCase& b) { return a.margin < b.margin; });
}

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
namespace {

std::string level(int value) { return value ? "{vdd}" : "0"; }

}  // namespace

std::string race_deck(const RaceSetup& setup, const RaceDeckCase& race_case, double clock_slew) {
  const Logic& logic = setup.logic;
  double clock_ramp = clock_slew / 0.6;
  double data_ramp = race_case.data_slew / 0.6;
  double data_start = edge_time + race_case.hold - data_ramp / 2;
  if (data_start < settle_time)
    throw Error(race_case.name + ": the data ramp would start at " + ns(data_start) + ", before the cell settles");
  int old_data = race_case.data_rises ? 0 : 1;
  int start_output = race_case.output_flips ? 1 - race_case.captured : race_case.captured;
  double stop = edge_time + watch_time + run_over;

  std::ostringstream out;
  out << setup.recipe.name << " race at the Liberty hold time, " << race_case.name << "\n"
      << setup.header << "\n"
      << setup.netlist << "\n";

  out << "Vdd vdd 0 {vdd}\n"
      << "V" << lower(logic.clock) << " " << lower(logic.clock) << " 0 pwl(0 0 " << ns(edge_time - clock_ramp / 2)
      << " 0 " << ns(edge_time + clock_ramp / 2) << " {vdd})\n"
      << "V" << lower(logic.data) << " " << lower(logic.data) << " 0 pwl(0 " << level(old_data) << " "
      << ns(data_start) << " " << level(old_data) << " " << ns(data_start + data_ramp) << " " << level(1 - old_data)
      << ")\n";
  if (!logic.reset.empty()) out << "V" << lower(logic.reset) << " " << lower(logic.reset) << " 0 {vdd}\n";

  out << "X1";
  for (const std::string& port : setup.ports) {
    if (lower(port) == lower(setup.recipe.power)) out << " vdd";
    else if (lower(port) == lower(setup.recipe.ground)) out << " 0";
    else out << " " << lower(port);
  }
  out << " " << setup.recipe.name << "\n";
  if (race_case.load > 0) out << "Cload " << lower(logic.output) << " 0 " << plain(race_case.load) << "p\n";

  out << ".ic";
  for (const auto& [net, value] : logic.state) {
    int stored = start_output ? value : 1 - value;
    std::string node = net == logic.output ? lower(net) : "x1." + lower(net);
    out << " v(" << node << ")=" << level(stored);
  }
  out << "\n\n";

  // a measure's vector would shadow a node of the same name, hence m_
  std::string half = plain(setup.vdd / 2);
  out << ".control\n"
      << "tran 1p " << ns(stop) << " 0 " << ns(max_step) << "\n"
      << "let m_clock = -1e30\nlet m_data = -1e30\nlet m_supply = -1e30\n"
      << "meas tran m_clock when v(" << lower(logic.clock) << ")=" << half << " rise=1\n"
      << "meas tran m_data when v(" << lower(logic.data) << ")=" << half << " cross=1\n"
      << "meas tran m_supply find v(vdd) at=" << ns(settle_time) << "\n"
      << "echo \"ocring clock = $&m_clock\"\n"
      << "echo \"ocring data = $&m_data\"\n"
      << "echo \"ocring supply = $&m_supply\"\n"
      << "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
      << "wrdata output.txt v(" << lower(logic.output) << ")\n"
      << "echo \"ocring end\"\nquit\n.endc\n.end\n";
  return out.str();
}

namespace {

double run_case(const RaceSetup& setup, const Ngspice& ngspice, const std::string& work, const RaceDeckCase& race_case,
                double clock_slew) {
  SpiceLog log = ngspice.run(race_case.name, race_deck(setup, race_case, clock_slew));
  std::string where = (fs::path(work) / race_case.name / "run.log").string() + ": ";
  double clock = log.at("clock");
  double data = log.at("data");
  double supply = log.at("supply");
  if (clock < no_figure) throw Error(where + "CLK never crossed 50 %");
  if (data < no_figure) throw Error(where + "D never crossed 50 %");

  // the deck must have placed its edges where it meant to
  if (std::fabs(clock * 1e9 - edge_time) > time_tolerance)
    throw Error(where + "CLK crossed 50 % at " + plain(clock * 1e9) + " ns, not " + plain(edge_time) + " ns");
  if (std::fabs(data * 1e9 - (clock * 1e9 + race_case.hold)) > time_tolerance)
    throw Error(where + "D crossed 50 % " + plain(data * 1e9 - clock * 1e9) + " ns after CLK, not the hold time " +
                plain(race_case.hold) + " ns");
  if (std::fabs(supply - setup.vdd) > supply_tolerance)
    throw Error(where + "the header's vdd is " + plain(supply) + " V, not SIGNOFF_VDD " + plain(setup.vdd) + " V");

  Waveform output = read_waveform((fs::path(work) / race_case.name / "output.txt").string());
  double from = (edge_time - clock_slew / 0.6 / 2) * 1e-9;
  return hold_margin(output, setup.vdd, race_case.captured, from, clock + watch_time * 1e-9);
}

}  // namespace

void race(const RaceOptions& options) {
  std::string corner_name = bench_variable("SIGNOFF_CORNER");
  std::string header_path = bench_variable("SIGNOFF_HEADER");
  std::string netlist_path = bench_variable("SIGNOFF_NETLIST");
  std::string work = bench_variable("SIGNOFF_DIR");

  RaceSetup setup;
  setup.vdd = parse_number(bench_variable("SIGNOFF_VDD"), "SIGNOFF_VDD");
  setup.recipe = read_recipe(options.cells_folder + "/" + options.cell + ".toml", options.cell);
  if (!setup.recipe.logic || setup.recipe.logic->kind != CellKind::FlipFlop)
    throw Error(setup.recipe.path + ": the race bench needs a flip-flop with a [logic] table");
  setup.logic = *setup.recipe.logic;
  setup.header = read_text(header_path, "SIGNOFF_HEADER");
  setup.netlist = read_text(netlist_path, "SIGNOFF_NETLIST");
  setup.ports = subckt_ports(setup.netlist, options.cell, netlist_path);
  for (const Pin& pin : setup.recipe.pins)
    if (std::none_of(setup.ports.begin(), setup.ports.end(), [&](const std::string& port) { return lower(port) == lower(pin.name); }))
      throw Error(netlist_path + ": pin " + pin.name + " of " + options.cell + " is not a port");

  // corner's Liberty
  CharacteriseSettings settings = read_characterise_settings(options.settings);
  size_t corner = 0;
  while (corner < settings.corners.size() && settings.corners[corner].name != corner_name) ++corner;
  if (corner == settings.corners.size())
    throw Error(options.settings + ": no corner " + corner_name + ", which SIGNOFF_CORNER names");
  if (std::fabs(settings.corners[corner].vdd - setup.vdd) > supply_tolerance)
    throw Error(options.settings + ": corner " + corner_name + " is at " + plain(settings.corners[corner].vdd) +
                " V, but SIGNOFF_VDD is " + plain(setup.vdd) + " V");
  std::string liberty_path = options.liberty_folder + "/" + settings.liberty_names[corner] + ".lib";
  Liberty liberty = read_liberty(liberty_path);
  HoldColumn hold = hold_at_cap(liberty, options.cell, setup.logic.data, setup.logic.clock);
  if (setup.logic.clock_max_transition > 0 && std::fabs(setup.logic.clock_max_transition - hold.clock_slew) > slew_tolerance)
    throw Error(liberty_path + ": " + setup.logic.clock + " max_transition is " + plain(hold.clock_slew) +
                " ns, but the recipe caps it at " + plain(setup.logic.clock_max_transition) + " ns");

  // cases
  std::vector<RaceDeckCase> cases;
  for (bool rises : {true, false})
    for (size_t index = 0; index < hold.data_slews.size(); ++index)
      for (double load : loads)
        for (bool flips : {false, true}) {
          RaceDeckCase race_case;
          race_case.data_rises = rises;
          race_case.data_slew = hold.data_slews[index];
          race_case.hold = rises ? hold.rise[index] : hold.fall[index];
          race_case.load = load;
          race_case.output_flips = flips;
          race_case.captured = rises ? 0 : 1;
          race_case.name = std::string("d_") + (rises ? "rise" : "fall") + "_slew_" + tag(race_case.data_slew) +
                           "ns_load_" + tag(load * 1000) + "ff_q_" + (flips ? "flips" : "stays");
          cases.push_back(race_case);
        }

  Ngspice ngspice(work, pdk_root_from_environment());
  std::vector<RaceCase> figures;
  for (const RaceDeckCase& race_case : cases)
    figures.push_back({"hold_" + race_case.name, run_case(setup, ngspice, work, race_case, hold.clock_slew)});

  // Figures are rounded down, so that a margin just under the limit never
  // prints as the limit.
  auto shown = [](double value) { return std::floor(value * 1e6) / 1e6; };
  std::cout << std::fixed << std::setprecision(6);
  std::cout << "hold_least = " << shown(least_case(figures).margin) << "\n";
  for (const RaceCase& figure : figures) std::cout << figure.name << " = " << shown(figure.margin) << "\n";
}

}  // namespace ocring
