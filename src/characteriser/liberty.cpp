// -----------------------------------------------------------------------------
// liberty.cpp  Liberty timing library writer and reader
// -----------------------------------------------------------------------------
#include "liberty.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "template.h"

namespace ocring {

// -----------------------------------------------------------------------------
// Writer
// -----------------------------------------------------------------------------
namespace {

std::string number(double value) {
  if (value == 0) value = 0;  // no "-0"
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

bool plain_name(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  return true;
}

const char* arc_type(ArcKind kind) {
  switch (kind) {
    case ArcKind::Combinational:  return "combinational";
    case ArcKind::RisingEdge:     return "rising_edge";
    case ArcKind::FallingEdge:    return "falling_edge";
    case ArcKind::SetupRising:    return "setup_rising";
    case ArcKind::HoldRising:     return "hold_rising";
    case ArcKind::SetupFalling:   return "setup_falling";
    case ArcKind::HoldFalling:    return "hold_falling";
    case ArcKind::MinPulseWidth:  return "min_pulse_width";
    case ArcKind::Clear:          return "clear";
    case ArcKind::RecoveryRising: return "recovery_rising";
    case ArcKind::RemovalRising:  return "removal_rising";
  }
  return "";
}

const char* sense_name(Sense sense) {
  switch (sense) {
    case Sense::PositiveUnate: return "positive_unate";
    case Sense::NegativeUnate: return "negative_unate";
    case Sense::NonUnate:      return "non_unate";
  }
  return "";
}

bool is_delay(ArcKind kind) {
  return kind == ArcKind::Combinational || kind == ArcKind::RisingEdge ||
         kind == ArcKind::FallingEdge || kind == ArcKind::Clear;
}

// Template families, each with its index variables
enum class Family { Delay, Constraint, Width, Energy, Passive };

struct Variables {
  const char* prefix;
  const char* group;
  const char* first;
  const char* second;
};

Variables variables(Family family) {
  switch (family) {
    case Family::Delay:
      return {"delay", "lu_table_template", "input_net_transition", "total_output_net_capacitance"};
    case Family::Constraint:
      return {"constraint", "lu_table_template", "constrained_pin_transition",
              "related_pin_transition"};
    case Family::Width:
      return {"width", "lu_table_template", "related_pin_transition", nullptr};
    case Family::Energy:
      return {"energy", "power_lut_template", "input_transition_time",
              "total_output_net_capacitance"};
    case Family::Passive:
      return {"passive", "power_lut_template", "input_transition_time", nullptr};
  }
  return {};
}

std::string index_text(const std::vector<double>& index) {
  std::string text;
  for (size_t i = 0; i < index.size(); ++i) text += (i ? ", " : "") + number(index[i]);
  return text;
}

class LibertyWriter {
 public:
  explicit LibertyWriter(const std::string& path) : path_(path) {}

  void check_table(const Table& table, Family family, const std::string& where) {
    if (table.empty()) return;
    std::string at = path_ + ": " + where + ": ";
    if (table.index_1.empty()) throw Error(at + "table has values but no index_1");
    bool two = !table.index_2.empty();
    if (two && (family == Family::Width || family == Family::Passive))
      throw Error(at + "table must be indexed by the input slew alone");
    if (table.values.size() != table.index_1.size())
      throw Error(at + "table has " + std::to_string(table.values.size()) + " rows for " +
                  std::to_string(table.index_1.size()) + " index_1 entries");
    size_t columns = two ? table.index_2.size() : 1;
    for (const auto& row : table.values) {
      if (row.size() != columns)
        throw Error(at + "table row has " + std::to_string(row.size()) + " entries, expected " +
                    std::to_string(columns));
      for (double value : row)
        if (!std::isfinite(value)) throw Error(at + "table holds a value that is not finite");
    }
    for (const auto* index : {&table.index_1, &table.index_2})
      for (size_t i = 0; i < index->size(); ++i) {
        if (!std::isfinite((*index)[i])) throw Error(at + "index holds a value that is not finite");
        if (i > 0 && (*index)[i] <= (*index)[i - 1])
          throw Error(at + "index is not strictly increasing");
      }
  }

  // Registers the template of a table and returns its name.
  std::string use(const Table& table, Family family) {
    Variables v = variables(family);
    std::string name = std::string(v.prefix) + "_" + std::to_string(table.index_1.size());
    if (!table.index_2.empty()) name += "x" + std::to_string(table.index_2.size());
    if (!templates_.count(name)) templates_[name] = {family, table};
    return name;
  }

  void table(std::ostringstream& out, const std::string& indent, const char* name,
             const Table& t, Family family) {
    if (t.empty()) return;
    out << indent << name << " (" << use(t, family) << ") {\n";
    out << indent << "  index_1 (\"" << index_text(t.index_1) << "\");\n";
    if (!t.index_2.empty()) {
      out << indent << "  index_2 (\"" << index_text(t.index_2) << "\");\n";
      out << indent << "  values ( \\\n";
      for (size_t i = 0; i < t.values.size(); ++i)
        out << indent << "    \"" << index_text(t.values[i]) << "\""
            << (i + 1 < t.values.size() ? ", \\\n" : " \\\n");
      out << indent << "  );\n";
    } else {
      std::vector<double> column;
      for (const auto& row : t.values) column.push_back(row[0]);
      out << indent << "  values (\"" << index_text(column) << "\");\n";
    }
    out << indent << "}\n";
  }

  void templates(std::ostringstream& out) const {
    for (const auto& [name, entry] : templates_) {
      Variables v = variables(entry.first);
      const Table& t = entry.second;
      out << "  " << v.group << " (" << name << ") {\n";
      out << "    variable_1 : " << v.first << ";\n";
      if (!t.index_2.empty()) out << "    variable_2 : " << v.second << ";\n";
      out << "    index_1 (\"" << index_text(t.index_1) << "\");\n";
      if (!t.index_2.empty()) out << "    index_2 (\"" << index_text(t.index_2) << "\");\n";
      out << "  }\n";
    }
  }

 private:
  std::string path_;
  std::map<std::string, std::pair<Family, Table>> templates_;
};

std::string arc_name(const CellTiming& cell, const Arc& arc) {
  return cell.name + " " + arc_type(arc.kind) + " " + arc.related_pin + " -> " + arc.pin +
         (arc.when.empty() ? "" : " when " + arc.when);
}

const PinTiming* pin_of(const CellTiming& cell, const std::string& name) {
  for (const PinTiming& pin : cell.pins)
    if (pin.name == name) return &pin;
  return nullptr;
}

void check_cell(const CellTiming& cell, const std::string& path, LibertyWriter& writer) {
  std::string at = path + ": cell " + cell.name + ": ";
  if (!plain_name(cell.name)) throw Error(path + ": cell name \"" + cell.name + "\" is not a plain name");
  if (!std::isfinite(cell.area) || cell.area <= 0) throw Error(at + "area must be positive");
  if (cell.filler && cell.welltap) throw Error(at + "is marked both fill and tap");
  if (cell.filler || cell.welltap) {
    if (!cell.pins.empty() || !cell.arcs.empty() || !cell.passive.empty() || !cell.leakage.empty())
      throw Error(at + "a fill or tap cell carries no pins, arcs or leakage");
    return;
  }
  if (cell.pins.empty()) throw Error(at + "has no pins");

  // pins
  for (size_t i = 0; i < cell.pins.size(); ++i) {
    const PinTiming& pin = cell.pins[i];
    if (!plain_name(pin.name)) throw Error(at + "pin name \"" + pin.name + "\" is not a plain name");
    for (size_t j = 0; j < i; ++j)
      if (cell.pins[j].name == pin.name) throw Error(at + "pin " + pin.name + " is named twice");
    for (double value : {pin.rise_capacitance, pin.fall_capacitance, pin.max_transition,
                         pin.max_capacitance})
      if (!std::isfinite(value) || value < 0)
        throw Error(at + "pin " + pin.name + " has a negative or non-finite value");
    if (pin.input && pin.max_transition <= 0)
      throw Error(at + "input " + pin.name + " needs a max_transition");
    if (!pin.input && pin.max_capacitance <= 0)
      throw Error(at + "output " + pin.name + " needs a max_capacitance");
    if (!pin.input && pin.clock) throw Error(at + "output " + pin.name + " is marked as a clock");
    if (!pin.input && pin.function.empty() && cell.kind == CellKind::Combinational)
      throw Error(at + "output " + pin.name + " has no function");
  }

  // storage pins
  if (cell.kind != CellKind::Combinational) {
    const PinTiming* clock = pin_of(cell, cell.clock);
    const PinTiming* data = pin_of(cell, cell.data);
    const PinTiming* output = pin_of(cell, cell.output);
    if (!clock || !clock->input) throw Error(at + "clock \"" + cell.clock + "\" is not an input pin");
    if (!clock->clock) throw Error(at + "pin " + cell.clock + " must be marked as a clock");
    if (!data || !data->input) throw Error(at + "data \"" + cell.data + "\" is not an input pin");
    if (!output || output->input) throw Error(at + "output \"" + cell.output + "\" is not an output pin");
  }

  // asynchronous clear
  if (!cell.reset.empty()) {
    const PinTiming* reset = pin_of(cell, cell.reset);
    if (cell.kind != CellKind::FlipFlop) throw Error(at + "only a flip-flop takes a reset");
    if (!reset || !reset->input) throw Error(at + "reset \"" + cell.reset + "\" is not an input pin");
    if (reset->clock) throw Error(at + "reset " + cell.reset + " is marked as a clock");
    if (cell.reset == cell.clock || cell.reset == cell.data)
      throw Error(at + "reset " + cell.reset + " is also the clock or the data");
  }

  // arcs
  for (const Arc& arc : cell.arcs) {
    std::string name = arc_name(cell, arc);
    const PinTiming* pin = pin_of(cell, arc.pin);
    const PinTiming* related = pin_of(cell, arc.related_pin);
    if (!pin) throw Error(at + name + ": no pin " + arc.pin);
    if (!related) throw Error(at + name + ": no pin " + arc.related_pin);
    if (!related->input) throw Error(at + name + ": related pin must be an input");
    if (arc.kind == ArcKind::Clear) {
      if (cell.reset.empty() || arc.related_pin != cell.reset)
        throw Error(at + name + ": a clear arc must come from the cell's reset");
      if (!arc.cell_rise.empty() || !arc.rise_transition.empty() || !arc.rise_power.empty())
        throw Error(at + name + ": a clear arc has fall tables only");
    }
    if (arc.kind == ArcKind::RecoveryRising || arc.kind == ArcKind::RemovalRising) {
      if (cell.reset.empty() || arc.pin != cell.reset || arc.related_pin != cell.clock)
        throw Error(at + name + ": recovery and removal sit on the cell's reset against its clock");
      if (!arc.fall_constraint.empty()) throw Error(at + name + ": only the reset's release (rise_constraint) is checked");
    }
    if (is_delay(arc.kind)) {
      if (pin->input) throw Error(at + name + ": a delay arc must end on an output");
      if (arc.cell_rise.empty() && arc.cell_fall.empty()) throw Error(at + name + ": has no delay table");
    } else if (arc.kind == ArcKind::MinPulseWidth) {
      if (arc.pin != arc.related_pin) throw Error(at + name + ": a pulse width relates a pin to itself");
      if (arc.rise_constraint.empty() && arc.fall_constraint.empty())
        throw Error(at + name + ": has no constraint table");
    } else {
      if (!pin->input) throw Error(at + name + ": a constraint must sit on an input");
      if (arc.rise_constraint.empty() && arc.fall_constraint.empty())
        throw Error(at + name + ": has no constraint table");
    }
    Family constraint = arc.kind == ArcKind::MinPulseWidth ? Family::Width : Family::Constraint;
    writer.check_table(arc.cell_rise, Family::Delay, name + " cell_rise");
    writer.check_table(arc.cell_fall, Family::Delay, name + " cell_fall");
    writer.check_table(arc.rise_transition, Family::Delay, name + " rise_transition");
    writer.check_table(arc.fall_transition, Family::Delay, name + " fall_transition");
    writer.check_table(arc.rise_power, Family::Energy, name + " rise_power");
    writer.check_table(arc.fall_power, Family::Energy, name + " fall_power");
    writer.check_table(arc.rise_constraint, constraint, name + " rise_constraint");
    writer.check_table(arc.fall_constraint, constraint, name + " fall_constraint");
  }
  for (const PassiveEnergy& energy : cell.passive) {
    const PinTiming* pin = pin_of(cell, energy.pin);
    if (!pin || !pin->input) throw Error(at + "passive energy names " + energy.pin + ", not an input");
    writer.check_table(energy.rise_power, Family::Passive, cell.name + " " + energy.pin + " passive rise_power");
    writer.check_table(energy.fall_power, Family::Passive, cell.name + " " + energy.pin + " passive fall_power");
  }
  for (const Leakage& leakage : cell.leakage)
    if (!std::isfinite(leakage.power)) throw Error(at + "leakage power is not finite");
}

void write_cell(std::ostringstream& out, const CellTiming& cell, LibertyWriter& writer) {
  out << "  cell (" << cell.name << ") {\n";
  out << "    area : " << number(cell.area) << ";\n";
  if (cell.filler || cell.welltap) {
    out << "    dont_touch : true;\n";
    out << "    dont_use : true;\n";
    if (cell.filler) out << "    is_filler_cell : true;\n";
  }

  // leakage by state
  if (!cell.leakage.empty()) {
    double sum = 0;
    for (const Leakage& leakage : cell.leakage) sum += leakage.power;
    out << "    cell_leakage_power : " << number(sum / cell.leakage.size()) << ";\n";
    for (const Leakage& leakage : cell.leakage) {
      out << "    leakage_power () {\n";
      if (!leakage.when.empty()) out << "      when : \"" << leakage.when << "\";\n";
      out << "      value : " << number(leakage.power) << ";\n";
      out << "    }\n";
    }
  }

  // pins
  for (const PinTiming& pin : cell.pins) {
    out << "    pin (" << pin.name << ") {\n";
    out << "      direction : " << (pin.input ? "input" : "output") << ";\n";
    if (pin.clock) out << "      clock : true;\n";
    if (pin.input || pin.rise_capacitance > 0 || pin.fall_capacitance > 0) {
      out << "      capacitance : " << number((pin.rise_capacitance + pin.fall_capacitance) / 2) << ";\n";
      out << "      rise_capacitance : " << number(pin.rise_capacitance) << ";\n";
      out << "      fall_capacitance : " << number(pin.fall_capacitance) << ";\n";
    }
    if (pin.input) {
      out << "      max_transition : " << number(pin.max_transition) << ";\n";
    } else {
      std::string function = pin.function.empty() ? "IQ" : pin.function;
      out << "      function : \"" << function << "\";\n";
      out << "      max_capacitance : " << number(pin.max_capacitance) << ";\n";
    }

    for (const Arc& arc : cell.arcs) {
      if (arc.pin != pin.name) continue;
      out << "      timing () {\n";
      out << "        related_pin : \"" << arc.related_pin << "\";\n";
      out << "        timing_type : " << arc_type(arc.kind) << ";\n";
      if (is_delay(arc.kind)) out << "        timing_sense : " << sense_name(arc.sense) << ";\n";
      if (!arc.when.empty()) out << "        when : \"" << arc.when << "\";\n";
      std::string indent = "        ";
      Family constraint = arc.kind == ArcKind::MinPulseWidth ? Family::Width : Family::Constraint;
      writer.table(out, indent, "cell_rise", arc.cell_rise, Family::Delay);
      writer.table(out, indent, "rise_transition", arc.rise_transition, Family::Delay);
      writer.table(out, indent, "cell_fall", arc.cell_fall, Family::Delay);
      writer.table(out, indent, "fall_transition", arc.fall_transition, Family::Delay);
      writer.table(out, indent, "rise_constraint", arc.rise_constraint, constraint);
      writer.table(out, indent, "fall_constraint", arc.fall_constraint, constraint);
      out << "      }\n";
    }

    // internal energy of the output edges
    for (const Arc& arc : cell.arcs) {
      if (arc.pin != pin.name || !is_delay(arc.kind)) continue;
      if (arc.rise_power.empty() && arc.fall_power.empty()) continue;
      out << "      internal_power () {\n";
      out << "        related_pin : \"" << arc.related_pin << "\";\n";
      if (!arc.when.empty()) out << "        when : \"" << arc.when << "\";\n";
      writer.table(out, "        ", "rise_power", arc.rise_power, Family::Energy);
      writer.table(out, "        ", "fall_power", arc.fall_power, Family::Energy);
      out << "      }\n";
    }

    // energy of input edges with the outputs still
    for (const PassiveEnergy& energy : cell.passive) {
      if (energy.pin != pin.name) continue;
      if (energy.rise_power.empty() && energy.fall_power.empty()) continue;
      out << "      internal_power () {\n";
      if (!energy.when.empty()) out << "        when : \"" << energy.when << "\";\n";
      writer.table(out, "        ", "rise_power", energy.rise_power, Family::Passive);
      writer.table(out, "        ", "fall_power", energy.fall_power, Family::Passive);
      out << "      }\n";
    }
    out << "    }\n";
  }

  // storage
  if (cell.kind == CellKind::Latch) {
    out << "    latch (IQ,IQN) {\n";
    out << "      enable : \"" << cell.clock << "\";\n";
    out << "      data_in : \"" << cell.data << "\";\n";
    out << "    }\n";
  } else if (cell.kind == CellKind::FlipFlop) {
    out << "    ff (IQ,IQN) {\n";
    out << "      clocked_on : \"" << cell.clock << "\";\n";
    out << "      next_state : \"" << cell.data << "\";\n";
    if (!cell.reset.empty()) out << "      clear : \"!" << cell.reset << "\";\n";
    out << "    }\n";
  }
  out << "  }\n";
}

}  // namespace

void write_liberty(const std::string& path, const std::string& library_name, const Corner& corner,
                   const std::vector<CellTiming>& cells) {
  if (!plain_name(library_name))
    throw Error(path + ": library name \"" + library_name + "\" is not a plain name");
  if (!plain_name(corner.name))
    throw Error(path + ": corner name \"" + corner.name + "\" is not a plain name");
  if (!std::isfinite(corner.vdd) || corner.vdd <= 0)
    throw Error(path + ": corner " + corner.name + " needs a positive supply voltage");
  if (!std::isfinite(corner.temperature))
    throw Error(path + ": corner " + corner.name + " has no finite temperature");
  if (cells.empty()) throw Error(path + ": no cells to write");
  for (size_t i = 0; i < cells.size(); ++i)
    for (size_t j = 0; j < i; ++j)
      if (cells[i].name == cells[j].name) throw Error(path + ": cell " + cells[i].name + " is given twice");

  LibertyWriter writer(path);
  double max_transition = 0;
  for (const CellTiming& cell : cells) {
    check_cell(cell, path, writer);
    for (const PinTiming& pin : cell.pins) max_transition = std::max(max_transition, pin.max_transition);
  }

  // cells first, so that the header can declare the templates they use
  std::ostringstream body;
  for (const CellTiming& cell : cells) write_cell(body, cell, writer);

  std::ostringstream out;
  out << "/* Generated by ocring from characterised tables; do not edit. */\n\n";
  out << "library (" << library_name << ") {\n";
  out << "  comment : \"corner " << corner.name << ", process " << corner.process << "\";\n";
  out << "  delay_model : table_lookup;\n";
  out << "  time_unit : \"1ns\";\n";
  out << "  voltage_unit : \"1V\";\n";
  out << "  current_unit : \"1uA\";\n";
  out << "  leakage_power_unit : \"1pW\";\n";
  out << "  capacitive_load_unit (1,pf);\n";
  out << "  pulling_resistance_unit : \"1kohm\";\n";
  out << "  input_threshold_pct_rise : 50;\n";
  out << "  input_threshold_pct_fall : 50;\n";
  out << "  output_threshold_pct_rise : 50;\n";
  out << "  output_threshold_pct_fall : 50;\n";
  out << "  slew_lower_threshold_pct_rise : 20;\n";
  out << "  slew_lower_threshold_pct_fall : 20;\n";
  out << "  slew_upper_threshold_pct_rise : 80;\n";
  out << "  slew_upper_threshold_pct_fall : 80;\n";
  out << "  slew_derate_from_library : 1;\n";

  // The process factor is a number in Liberty and the corner names its
  // process only, so it stays at 1 as in the kit's own files.
  out << "  nom_process : 1;\n";
  out << "  nom_voltage : " << number(corner.vdd) << ";\n";
  out << "  nom_temperature : " << number(corner.temperature) << ";\n";
  if (max_transition > 0) out << "  default_max_transition : " << number(max_transition) << ";\n";
  out << "  operating_conditions (" << corner.name << ") {\n";
  out << "    process : 1;\n";
  out << "    voltage : " << number(corner.vdd) << ";\n";
  out << "    temperature : " << number(corner.temperature) << ";\n";
  out << "  }\n";
  out << "  default_operating_conditions : " << corner.name << ";\n";
  writer.templates(out);
  out << body.str();
  out << "}\n";

  std::ofstream file(path, std::ios::binary);
  if (!file) throw Error(path + ": cannot write");
  file << out.str();
  if (!file.flush()) throw Error(path + ": write failed");
}

// -----------------------------------------------------------------------------
// Side-state merge
// -----------------------------------------------------------------------------
namespace {

bool same_index(const Table& a, const Table& b) {
  return a.empty() == b.empty() && a.index_1 == b.index_1 && a.index_2 == b.index_2 &&
         a.values.size() == b.values.size() &&
         std::equal(a.values.begin(), a.values.end(), b.values.begin(),
                    [](const auto& x, const auto& y) { return x.size() == y.size(); });
}

Table greatest(const std::vector<Arc>& arcs, Table Arc::*member) {
  Table out = arcs[0].*member;
  for (size_t c = 1; c < arcs.size(); ++c) {
    const Table& t = arcs[c].*member;
    for (size_t i = 0; i < t.values.size(); ++i)
      for (size_t j = 0; j < t.values[i].size(); ++j)
        out.values[i][j] = std::max(out.values[i][j], t.values[i][j]);
  }
  return out;
}

// slowest delay per entry, with the transition of the same candidate
void slowest(const std::vector<Arc>& arcs, Table Arc::*delay, Table Arc::*transition, Arc& out) {
  if ((out.*delay).empty()) return;
  for (size_t i = 0; i < (out.*delay).values.size(); ++i)
    for (size_t j = 0; j < (out.*delay).values[i].size(); ++j) {
      size_t pick = 0;
      for (size_t c = 1; c < arcs.size(); ++c)
        if ((arcs[c].*delay).values[i][j] > (arcs[pick].*delay).values[i][j]) pick = c;
      (out.*delay).values[i][j] = (arcs[pick].*delay).values[i][j];
      if (!(out.*transition).empty())
        (out.*transition).values[i][j] = (arcs[pick].*transition).values[i][j];
    }
}

}  // namespace

Arc slowest_side_state(const std::vector<Arc>& candidates) {
  if (candidates.empty()) throw Error("slowest_side_state: no candidate arcs");
  const Arc& first = candidates[0];
  std::string name = std::string(arc_type(first.kind)) + " " + first.related_pin + " -> " + first.pin;
  static const std::vector<std::pair<const char*, Table Arc::*>> tables{
      {"cell_rise", &Arc::cell_rise},       {"cell_fall", &Arc::cell_fall},
      {"rise_transition", &Arc::rise_transition}, {"fall_transition", &Arc::fall_transition},
      {"rise_power", &Arc::rise_power},     {"fall_power", &Arc::fall_power},
      {"rise_constraint", &Arc::rise_constraint}, {"fall_constraint", &Arc::fall_constraint}};

  for (const Arc& arc : candidates) {
    if (arc.pin != first.pin || arc.related_pin != first.related_pin)
      throw Error("slowest_side_state: arc " + arc.related_pin + " -> " + arc.pin +
                  " cannot merge with " + name);
    if (arc.kind != first.kind)
      throw Error("slowest_side_state: arc " + std::string(arc_type(arc.kind)) +
                  " cannot merge with " + name);
    for (const auto& [table_name, member] : tables)
      if (!same_index(arc.*member, first.*member))
        throw Error("slowest_side_state: " + std::string(table_name) + " of " + name +
                    (arc.when.empty() ? "" : " when " + arc.when) +
                    " has another index than the first candidate");
  }

  // A transition entry is picked by its delay, so the two share one grid.
  for (auto [delay, transition] : {std::pair{&Arc::cell_rise, &Arc::rise_transition},
                                   std::pair{&Arc::cell_fall, &Arc::fall_transition}})
    if (!(first.*transition).empty() && !same_index(first.*delay, first.*transition))
      throw Error("slowest_side_state: " + name + " has a transition table off its delay grid");

  Arc out = first;
  out.when.clear();
  for (const Arc& arc : candidates)
    if (arc.sense != first.sense) out.sense = Sense::NonUnate;
  slowest(candidates, &Arc::cell_rise, &Arc::rise_transition, out);
  slowest(candidates, &Arc::cell_fall, &Arc::fall_transition, out);
  out.rise_power = greatest(candidates, &Arc::rise_power);
  out.fall_power = greatest(candidates, &Arc::fall_power);
  out.rise_constraint = greatest(candidates, &Arc::rise_constraint);
  out.fall_constraint = greatest(candidates, &Arc::fall_constraint);
  return out;
}

// -----------------------------------------------------------------------------
// Reader
// -----------------------------------------------------------------------------
const std::string* LibertyGroup::attribute(const std::string& name) const {
  for (const LibertyAttribute& a : simple)
    if (a.name == name) return &a.values[0];
  return nullptr;
}

const LibertyAttribute* LibertyGroup::complex_attribute(const std::string& name) const {
  for (const LibertyAttribute& a : complex)
    if (a.name == name) return &a;
  return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& kind) const {
  std::vector<const LibertyGroup*> out;
  for (const LibertyGroup& g : groups)
    if (g.type == kind) out.push_back(&g);
  return out;
}

const LibertyGroup* LibertyGroup::child(const std::string& kind, const std::string& argument) const {
  for (const LibertyGroup& g : groups)
    if (g.type == kind && !g.arguments.empty() && g.arguments[0] == argument) return &g;
  return nullptr;
}

namespace {

enum class TokenKind { Word, String, Punct, End };

struct Token {
  TokenKind kind = TokenKind::End;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& path) : text_(text), path_(path) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw Error(path_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skip();
    Token token;
    token.line = line_;
    if (at_ >= text_.size()) return token;
    char c = text_[at_];
    if (c == '"') {
      ++at_;
      token.kind = TokenKind::String;
      while (true) {
        if (at_ >= text_.size()) fail(token.line, "string opened here is not closed");
        char s = text_[at_];
        if (s == '"') break;
        if (s == '\\' && continuation(at_)) continue;
        if (s == '\n') ++line_;
        token.text += s;
        ++at_;
      }
      ++at_;
      return token;
    }
    if (punct(c)) {
      token.kind = TokenKind::Punct;
      token.text = c;
      ++at_;
      return token;
    }
    token.kind = TokenKind::Word;
    while (at_ < text_.size()) {
      char w = text_[at_];
      if (std::isspace(static_cast<unsigned char>(w)) || punct(w) || w == '"') break;
      if (w == '\\' && continuation(at_)) break;
      if (w == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') break;
      token.text += w;
      ++at_;
    }
    return token;
  }

 private:
  static bool punct(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
  }

  // Steps over a backslash that ends its line (trailing blanks allowed).
  bool continuation(size_t from) {
    size_t i = from + 1;
    while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r')) ++i;
    if (i < text_.size() && text_[i] != '\n') return false;
    at_ = i < text_.size() ? i + 1 : i;
    if (i < text_.size()) ++line_;
    return true;
  }

  void skip() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\' && continuation(at_)) {
      } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
        int opened = line_;
        size_t end = text_.find("*/", at_ + 2);
        if (end == std::string::npos) fail(opened, "comment opened here is not closed");
        line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + end, '\n'));
        at_ = end + 2;
      } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '/') {
        while (at_ < text_.size() && text_[at_] != '\n') ++at_;
      } else {
        return;
      }
    }
  }

  const std::string& text_;
  const std::string& path_;
  size_t at_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& path) : lexer_(text, path) { advance(); }

  LibertyGroup library() {
    if (token_.kind != TokenKind::Word || token_.text != "library")
      lexer_.fail(token_.line, "expected library (NAME) {");
    std::string name = token_.text;
    int line = token_.line;
    advance();
    if (!is('(')) lexer_.fail(token_.line, "expected ( after library");
    LibertyGroup group;
    group.type = name;
    group.line = line;
    group.arguments = arguments();
    if (!is('{')) lexer_.fail(token_.line, "expected { after library (...)");
    advance();
    body(group);
    if (token_.kind != TokenKind::End) lexer_.fail(token_.line, "text after the end of the library");
    return group;
  }

 private:
  bool is(char c) const { return token_.kind == TokenKind::Punct && token_.text[0] == c; }
  void advance() { token_ = lexer_.next(); }

  // ( a, "b", c ) with the closing parenthesis consumed
  std::vector<std::string> arguments() {
    std::vector<std::string> out;
    advance();
    if (is(')')) {
      advance();
      return out;
    }
    while (true) {
      if (token_.kind != TokenKind::Word && token_.kind != TokenKind::String)
        lexer_.fail(token_.line, token_.kind == TokenKind::End ? "file ends inside ( )"
                                                               : "unexpected '" + token_.text + "' in ( )");
      std::string value = token_.text;
      advance();
      // a value may span words, as in an unquoted expression
      while (token_.kind == TokenKind::Word || token_.kind == TokenKind::String) {
        value += " " + token_.text;
        advance();
      }
      out.push_back(value);
      if (is(')')) break;
      if (!is(',')) lexer_.fail(token_.line, "expected , or ) in argument list");
      advance();
    }
    advance();
    return out;
  }

  // statements up to and including the closing brace
  void body(LibertyGroup& group) {
    while (true) {
      if (token_.kind == TokenKind::End)
        lexer_.fail(token_.line, "file ends inside " + group.type + " (" +
                                     (group.arguments.empty() ? "" : group.arguments[0]) +
                                     ") opened at line " + std::to_string(group.line));
      if (is('}')) {
        advance();
        return;
      }
      if (is(';')) {
        advance();
        continue;
      }
      if (token_.kind != TokenKind::Word) lexer_.fail(token_.line, "expected a name, found '" + token_.text + "'");
      LibertyAttribute attribute;
      attribute.name = token_.text;
      attribute.line = token_.line;
      advance();

      if (is(':')) {
        advance();
        std::string value;
        while (token_.kind == TokenKind::Word || token_.kind == TokenKind::String) {
          value += (value.empty() ? "" : " ") + token_.text;
          advance();
        }
        if (value.empty()) lexer_.fail(attribute.line, "attribute " + attribute.name + " has no value");
        if (!is(';')) lexer_.fail(attribute.line, "attribute " + attribute.name + " is not closed by ;");
        advance();
        attribute.values.push_back(value);
        group.simple.push_back(attribute);
      } else if (is('(')) {
        std::vector<std::string> values = arguments();
        if (is('{')) {
          advance();
          LibertyGroup child;
          child.type = attribute.name;
          child.arguments = values;
          child.line = attribute.line;
          body(child);
          group.groups.push_back(std::move(child));
        } else if (is(';')) {
          advance();
          attribute.values = values;
          group.complex.push_back(attribute);
        } else {
          lexer_.fail(attribute.line, attribute.name + " (...) is followed by neither ; nor {");
        }
      } else {
        lexer_.fail(attribute.line, "expected : or ( after " + attribute.name);
      }
    }
  }

  Lexer lexer_;
  Token token_;
};

std::vector<double> numbers(const std::string& text, const std::string& path, int line) {
  std::vector<double> out;
  std::string item;
  std::string spaced = text;
  std::replace(spaced.begin(), spaced.end(), ',', ' ');
  std::istringstream words(spaced);
  while (words >> item) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(item.c_str(), &end);
    if (end != item.c_str() + item.size() || errno == ERANGE || !std::isfinite(value))
      throw Error(path + ":" + std::to_string(line) + ": \"" + item + "\" is not a number");
    out.push_back(value);
  }
  return out;
}

std::vector<double> index_of(const LibertyGroup& group, const std::string& name, const std::string& path) {
  const LibertyAttribute* index = group.complex_attribute(name);
  if (!index) return {};
  std::vector<double> out;
  for (const std::string& value : index->values) {
    std::vector<double> part = numbers(value, path, index->line);
    out.insert(out.end(), part.begin(), part.end());
  }
  if (out.empty()) throw Error(path + ":" + std::to_string(index->line) + ": " + name + " is empty");
  for (size_t i = 1; i < out.size(); ++i)
    if (out[i] <= out[i - 1])
      throw Error(path + ":" + std::to_string(index->line) + ": " + name + " is not strictly increasing");
  return out;
}

}  // namespace

Liberty parse_liberty(const std::string& text, const std::string& path) {
  Parser parser(text, path);
  Liberty liberty;
  liberty.path = path;
  liberty.library = parser.library();
  return liberty;
}

Liberty read_liberty(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw Error(path + ": cannot open Liberty file");
  std::ostringstream text;
  text << file.rdbuf();
  return parse_liberty(text.str(), path);
}

const LibertyGroup& find_cell(const Liberty& liberty, const std::string& cell) {
  if (const LibertyGroup* group = liberty.library.child("cell", cell)) return *group;
  throw Error(liberty.path + ": no cell " + cell);
}

const LibertyGroup& find_pin(const Liberty& liberty, const LibertyGroup& cell, const std::string& pin) {
  if (const LibertyGroup* group = cell.child("pin", pin)) return *group;
  std::string name = cell.arguments.empty() ? "?" : cell.arguments[0];
  throw Error(liberty.path + ":" + std::to_string(cell.line) + ": cell " + name + " has no pin " + pin);
}

std::vector<const LibertyGroup*> find_timing(const LibertyGroup& pin, const std::string& related_pin,
                                             const std::string& timing_type) {
  std::vector<const LibertyGroup*> out;
  for (const LibertyGroup* timing : pin.children("timing")) {
    const std::string* type = timing->attribute("timing_type");
    if ((type ? *type : std::string("combinational")) != timing_type) continue;
    const std::string* related = timing->attribute("related_pin");
    if (!related) continue;
    std::istringstream names(*related);
    std::string name;
    while (names >> name)
      if (name == related_pin) {
        out.push_back(timing);
        break;
      }
  }
  return out;
}

Table read_table(const Liberty& liberty, const LibertyGroup& parent, const std::string& name) {
  const std::vector<const LibertyGroup*> found = parent.children(name);
  if (found.empty()) return {};
  const LibertyGroup& group = *found[0];
  const std::string& path = liberty.path;
  std::string at = path + ":" + std::to_string(group.line) + ": ";

  // index from the group, else from its template
  Table table;
  table.index_1 = index_of(group, "index_1", path);
  table.index_2 = index_of(group, "index_2", path);
  std::string template_name = group.arguments.empty() ? "" : group.arguments[0];
  if (!template_name.empty() && template_name != "scalar") {
    const LibertyGroup* pattern = liberty.library.child("lu_table_template", template_name);
    if (!pattern) pattern = liberty.library.child("power_lut_template", template_name);
    if (!pattern) throw Error(at + name + " names template " + template_name + ", which is not declared");
    if (table.index_1.empty()) table.index_1 = index_of(*pattern, "index_1", path);
    if (table.index_2.empty()) table.index_2 = index_of(*pattern, "index_2", path);
  }
  if (table.index_1.empty() && !table.index_2.empty()) throw Error(at + name + " has index_2 but no index_1");

  // rows
  const LibertyAttribute* values = group.complex_attribute("values");
  if (!values) throw Error(at + name + " has no values");
  std::vector<std::vector<double>> rows;
  for (const std::string& row : values->values) rows.push_back(numbers(row, path, values->line));
  std::string where = path + ":" + std::to_string(values->line) + ": " + name + " ";

  if (table.index_1.empty()) {
    if (rows.size() != 1 || rows[0].size() != 1) throw Error(where + "without an index must hold one value");
    table.values = rows;
  } else if (table.index_2.empty()) {
    std::vector<double> flat;
    for (const auto& row : rows) flat.insert(flat.end(), row.begin(), row.end());
    if (flat.size() != table.index_1.size())
      throw Error(where + "holds " + std::to_string(flat.size()) + " values for " +
                  std::to_string(table.index_1.size()) + " index entries");
    for (double value : flat) table.values.push_back({value});
  } else {
    if (rows.size() != table.index_1.size())
      throw Error(where + "holds " + std::to_string(rows.size()) + " rows for " +
                  std::to_string(table.index_1.size()) + " index_1 entries");
    for (const auto& row : rows)
      if (row.size() != table.index_2.size())
        throw Error(where + "has a row of " + std::to_string(row.size()) + " values for " +
                    std::to_string(table.index_2.size()) + " index_2 entries");
    table.values = rows;
  }
  return table;
}

// -----------------------------------------------------------------------------
// Interpolation
// -----------------------------------------------------------------------------
namespace {

// segment of the index holding t, the end segments when outside
struct Segment {
  size_t low = 0, high = 0;
  double weight = 0;
};

Segment segment(const std::vector<double>& index, double t) {
  Segment s;
  if (index.size() < 2) return s;
  size_t k = 0;
  while (k + 2 < index.size() && t > index[k + 1]) ++k;
  s.low = k;
  s.high = k + 1;
  double span = index[k + 1] - index[k];
  if (!(span > 0)) throw Error("interpolate: table index is not strictly increasing");
  s.weight = (t - index[k]) / span;
  return s;
}

}  // namespace

double interpolate(const Table& table, double x, double y) {
  if (table.empty()) throw Error("interpolate: table is empty");
  if (!std::isfinite(x) || !std::isfinite(y)) throw Error("interpolate: point is not finite");
  if (table.index_1.empty()) return table.values[0][0];
  size_t columns = table.index_2.empty() ? 1 : table.index_2.size();
  if (table.values.size() != table.index_1.size())
    throw Error("interpolate: table rows do not match index_1");
  for (const auto& row : table.values)
    if (row.size() != columns) throw Error("interpolate: table columns do not match index_2");

  Segment row = segment(table.index_1, x);
  auto along = [&](size_t i) {
    if (table.index_2.empty()) return table.values[i][0];
    Segment column = segment(table.index_2, y);
    return table.values[i][column.low] * (1 - column.weight) +
           table.values[i][column.high] * column.weight;
  };
  return along(row.low) * (1 - row.weight) + along(row.high) * row.weight;
}

}  // namespace ocring
