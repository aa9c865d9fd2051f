// -----------------------------------------------------------------------------
// constraint_load.cpp  constraints judged with Q at its load
// -----------------------------------------------------------------------------
#include "constraint_load.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iomanip>
#include <iostream>
#include <memory>
#include <tuple>

#include "ngspice.h"
#include "recipe.h"
#include "template.h"
#include "text.h"

namespace ocring {

namespace fs = std::filesystem;

namespace {

const double slew_tolerance = 1e-6;  // ns, a table index against a slew
const double edge_tolerance = 0.001; // ns, a measured edge against its place
const double supply_tolerance = 0.001;  // V

// 0.0186 -> 0p0186
std::string tag(double value) {
  std::string text = plain(value);
  std::replace(text.begin(), text.end(), '.', 'p');
  std::replace(text.begin(), text.end(), '-', 'm');
  return text;
}

std::string at(const Liberty& liberty, const LibertyGroup& group) {
  return liberty.path + ":" + std::to_string(group.line) + ": ";
}

// -----------------------------------------------------------------------------
// Liberty tables
// -----------------------------------------------------------------------------
class CellTables {
 public:
  CellTables(const Liberty& liberty, const std::string& cell)
      : liberty_(liberty), cell_(cell), group_(find_cell(liberty, cell)) {}

  const LibertyGroup& timing(const std::string& pin, const std::string& related, const std::string& type) const {
    const LibertyGroup& pin_group = find_pin(liberty_, group_, pin);
    std::vector<const LibertyGroup*> found = find_timing(pin_group, related, type);
    if (found.size() != 1)
      throw Error(at(liberty_, pin_group) + cell_ + " pin " + pin + " has " + std::to_string(found.size()) + " " + type +
                  " groups against " + related + ", not one");
    return *found[0];
  }

  // constrained pin slew by related pin slew
  Table grid(const LibertyGroup& timing, const std::string& name) const {
    Table table = read(timing, name, {"constrained_pin_transition", "related_pin_transition"});
    if (table.index_1.empty() || table.index_2.empty())
      throw Error(at(liberty_, timing) + cell_ + " " + name + " is not a table of two slews");
    return table;
  }

  // by the pin's own slew
  Table width(const LibertyGroup& timing, const std::string& name) const {
    Table table = read(timing, name, {"related_pin_transition", ""});
    if (table.index_1.empty() || !table.index_2.empty())
      throw Error(at(liberty_, timing) + cell_ + " " + name + " is not a table of one slew");
    return table;
  }

  double width_at(const Table& table, double slew, const std::string& what) const {
    for (size_t k = 0; k < table.index_1.size(); ++k)
      if (std::fabs(table.index_1[k] - slew) <= slew_tolerance) return table.values[k][0];
    throw Error(liberty_.path + ": " + cell_ + " " + what + " has no entry at a slew of " + plain(slew) + " ns");
  }

 private:
  const Liberty& liberty_;
  std::string cell_;
  const LibertyGroup& group_;

  Table read(const LibertyGroup& timing, const std::string& name, const std::pair<std::string, std::string>& variables) const {
    const std::string* type = timing.attribute("timing_type");
    std::string where = at(liberty_, timing) + cell_ + " " + (type ? *type : std::string("timing")) + " ";
    Table table = read_table(liberty_, timing, name);
    if (table.empty()) throw Error(where + "has no " + name);
    const LibertyGroup& group = *timing.children(name)[0];
    std::string template_name = group.arguments.empty() ? "" : group.arguments[0];
    const LibertyGroup* pattern = liberty_.library.child("lu_table_template", template_name);
    const std::string* first = pattern ? pattern->attribute("variable_1") : nullptr;
    const std::string* second = pattern ? pattern->attribute("variable_2") : nullptr;
    bool same = first && *first == variables.first &&
                (variables.second.empty() ? !second : second && *second == variables.second);
    if (!same) throw Error(where + name + " is not indexed by " + variables.first +
                           (variables.second.empty() ? "" : " and " + variables.second));
    return table;
  }
};

std::map<std::string, int> reset_held(const Logic& logic, std::map<std::string, int> levels) {
  if (!logic.reset.empty()) levels[logic.reset] = 1;
  return levels;
}

}  // namespace

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
std::vector<LoadCase> load_cases(const Liberty& liberty, const std::string& cell, const Logic& logic) {
  if (logic.kind == CellKind::Combinational) throw Error(cell + " is neither a latch nor a flip-flop");
  bool latch = logic.kind == CellKind::Latch;
  CellTables tables(liberty, cell);
  std::string clock = lower(logic.clock);
  std::vector<LoadCase> cases;

  // The slave closes on the falling CLK edge, and the earliest legal one
  // comes the high pulse width after the rising edge, so each flip-flop case
  // against CLK ends its high phase there. Taken alone, a setup and a pulse
  // each held at 50 fF where the pair lost the data at 20 fF. A latch closes
  // on its own reference edge.
  Table high_width;
  if (!latch) {
    const LibertyGroup& pulse = tables.timing(logic.clock, logic.clock, "min_pulse_width");
    high_width = tables.width(pulse, "rise_constraint");
  }
  auto close_at = [&](double clock_slew) {
    return latch ? 0.0 : tables.width_at(high_width, clock_slew, logic.clock + " min_pulse_width rise_constraint");
  };

  // a grid against the clock
  auto against_clock = [&](LoadCheck check, const std::string& pin, const std::string& type,
                           const std::string& table_name, int value, const std::string& family,
                           const std::map<std::string, int>& levels) {
    const LibertyGroup& timing = tables.timing(pin, logic.clock, type);
    Table table = tables.grid(timing, table_name);
    for (size_t i = 0; i < table.index_1.size(); ++i)
      for (size_t j = 0; j < table.index_2.size(); ++j) {
        LoadCase c;
        c.family = family;
        c.name = family + "_" + lower(pin) + tag(table.index_1[i]) + "_" + clock + tag(table.index_2[j]);
        c.check = check;
        c.clock = logic.clock;
        c.pin = pin;
        c.levels = levels;
        c.value = value;
        c.clock_rises = !latch;
        c.data_slew = table.index_1[i];
        c.clock_slew = table.index_2[j];
        c.constraint = table.values[i][j];
        c.close = close_at(c.clock_slew);
        c.fine = pin == logic.reset;
        bool keeps = check == LoadCheck::Hold || check == LoadCheck::Removal;
        c.target = keeps ? 1 - value : value;
        // a flip-flop's hold and the recovery start from the other level, so
        // that the capture shows as an edge
        if (check == LoadCheck::Removal || (check == LoadCheck::Hold && latch)) c.stored = c.target;
        else c.stored = 1 - c.target;
        cases.push_back(c);
      }
  };

  // setup and hold
  std::string setup_type = latch ? "setup_falling" : "setup_rising";
  std::string hold_type = latch ? "hold_falling" : "hold_rising";
  for (const auto& [type, word, check] : {std::tuple{setup_type, "setup", LoadCheck::Setup},
                                          std::tuple{hold_type, "hold", LoadCheck::Hold}})
    for (int value : {1, 0})
      against_clock(check, logic.data, type, value ? "rise_constraint" : "fall_constraint", value,
                    std::string(word) + (value ? "_rise" : "_fall"), reset_held(logic, {}));

  // the reset's release
  if (!logic.reset.empty()) {
    against_clock(LoadCheck::Recovery, logic.reset, "recovery_rising", "rise_constraint", 1, "recovery",
                  {{logic.data, 1}});
    against_clock(LoadCheck::Removal, logic.reset, "removal_rising", "rise_constraint", 1, "removal",
                  {{logic.data, 1}});
  }

  // pulse widths
  auto pulses = [&](const std::string& pin, bool high, const std::string& family, const std::map<std::string, int>& levels,
                    int stored, int target) {
    const LibertyGroup& timing = tables.timing(pin, pin, "min_pulse_width");
    Table table = tables.width(timing, high ? "rise_constraint" : "fall_constraint");
    for (size_t k = 0; k < table.index_1.size(); ++k) {
      LoadCase c;
      c.family = family;
      c.name = family + "_" + lower(pin) + tag(table.index_1[k]);
      c.check = LoadCheck::Pulse;
      c.clock = pin;
      c.levels = levels;
      c.high_pulse = high;
      c.clock_rises = high;
      c.clock_slew = table.index_1[k];
      c.constraint = table.values[k][0];
      c.fine = pin == logic.reset;
      c.stored = stored;
      c.target = target;
      cases.push_back(c);
    }
  };
  for (bool high : latch ? std::vector<bool>{true} : std::vector<bool>{true, false})
    for (int value : {1, 0})
      pulses(logic.clock, high, std::string(high ? "pulse_high" : "pulse_low") + (value ? "_store1" : "_store0"),
             reset_held(logic, {{logic.data, value}}), 1 - value, value);
  if (!logic.reset.empty())
    for (int clock_level : {0, 1})
      pulses(logic.reset, false, "reset_pulse_" + clock + std::to_string(clock_level),
             {{logic.clock, clock_level}, {logic.data, 1}}, 1, 0);
  return cases;
}

double output_max_capacitance(const Liberty& liberty, const std::string& cell, const std::string& output) {
  const LibertyGroup& pin = find_pin(liberty, find_cell(liberty, cell), output);
  const std::string* value = pin.attribute("max_capacitance");
  if (!value) throw Error(at(liberty, pin) + cell + " pin " + output + " has no max_capacitance");
  double load = parse_number(*value, at(liberty, pin) + cell + " " + output + " max_capacitance");
  if (!(load > 0)) throw Error(at(liberty, pin) + cell + " pin " + output + " has a max_capacitance of " + *value);
  return load;
}

std::vector<std::vector<const LoadCase*>> families(const std::vector<const LoadCase*>& cases) {
  std::vector<std::vector<const LoadCase*>> out;
  for (const LoadCase* c : cases) {
    if (out.empty() || out.back().front()->family != c->family) out.emplace_back();
    out.back().push_back(c);
  }
  return out;
}

// -----------------------------------------------------------------------------
// Judgement
// -----------------------------------------------------------------------------
double capture_figure(double volts, double vdd, int target) {
  if (!(vdd > 0) || !std::isfinite(volts)) throw Error("capture_figure: no supply or no reading of Q");
  return target ? volts / vdd : 1 - volts / vdd;
}

bool captured(double figure) { return figure >= capture_limit; }

const CaseResult& least_capture(const std::vector<CaseResult>& results) {
  if (results.empty()) throw Error("no constraint load cases");
  return *std::min_element(results.begin(), results.end(),
                           [](const CaseResult& a, const CaseResult& b) { return a.capture < b.capture; });
}

std::string load_tag(double load) { return tag(load * 1000) + "ff"; }

// -----------------------------------------------------------------------------
// Decks
// -----------------------------------------------------------------------------
LoadDeck load_deck(const std::vector<const LoadCase*>& cases, double load, const CharacteriseSettings& s, double vdd,
                   const std::string& output, const LoadDeckOptions& options) {
  if (cases.empty()) throw Error("load_deck: no cases");
  const LoadCase& first = *cases.front();
  for (const LoadCase* c : cases)
    if (c->family != first.family) throw Error("load_deck: " + c->name + " is not of family " + first.family);
  bool pulse = first.check == LoadCheck::Pulse;
  bool closes = !pulse && first.close > 0;
  std::string clock = lower(first.clock), data = lower(first.pin);

  LoadDeck out;
  out.cases = cases;
  Deck& deck = out.deck;
  deck.title = "max_capacitance/" + load_tag(load) + "_" + first.family;
  if (pulse) deck.waves.push_back(Wave{first.clock, first.high_pulse ? 0 : 1, 2, true});
  else if (closes) deck.waves.push_back(Wave{first.clock, 0, 2, true});
  else deck.waves.push_back(Wave{first.clock, first.clock_rises ? 0 : 1, 1, false});
  if (!pulse) deck.waves.push_back(Wave{first.pin, 1 - first.value, 1, false});
  deck.levels = first.levels;
  deck.stored = first.stored;

  for (size_t index = 0; index < cases.size(); ++index) {
    const LoadCase& c = *cases[index];
    Point point;
    double clock_ramp = c.clock_slew / 0.6;
    double data_ramp = pulse ? 0 : c.data_slew / 0.6;

    // reference edge's 50 % point at 0 and the data's at -x (setup,
    // recovery) or +x (hold, removal), then shifted to start at 1 ns
    double data_half = 0;
    if (c.check == LoadCheck::Setup || c.check == LoadCheck::Recovery) data_half = -c.constraint;
    if (c.check == LoadCheck::Hold || c.check == LoadCheck::Removal) data_half = c.constraint;
    double earliest = std::min(-clock_ramp / 2, pulse ? 0.0 : data_half - data_ramp / 2);
    double shift = 1.0 - earliest;
    double clock_start = -clock_ramp / 2 + shift;
    double data_start = data_half - data_ramp / 2 + shift;
    double last_end = clock_start + clock_ramp;
    if (pulse || closes) {
      double width = pulse ? c.constraint : c.close;
      pulse_params(point, clock, clock_start, clock_ramp, width);
      last_end = clock_start + std::max(width, 0.0) + clock_ramp;
    } else {
      point.params[clock + "_r"] = clock_ramp;
      point.params[clock + "_t0"] = clock_start;
    }
    if (!pulse) {
      point.params[data + "_r"] = data_ramp;
      point.params[data + "_t0"] = data_start;
      last_end = std::max(last_end, data_start + data_ramp);
    }
    point.params["cl"] = load;
    point.stop = last_end + s.search_settle + s.load_settle * load;

    // At the searches' 20 ps step a flip-flop's hold held to 12 fF where a
    // 1 ps run lost the data at 7 fF, so every case steps at most fine_step
    // and a reset's at reset_step.
    if (options.max_step > 0) point.max_step = options.max_step;
    else point.max_step = c.fine ? s.reset_step : s.fine_step;

    Measures m{point, vdd};
    m.cross("ref", c.clock, 0.5, c.clock_rises, clock_start);
    if (pulse || closes) m.cross("close", c.clock, 0.5, !c.clock_rises, clock_start);
    if (!pulse) m.cross("dat", c.pin, 0.5, c.value == 1, data_start);
    m.value("end", output, point.stop);
    if (options.waveform) {
      point.measures.push_back("set wr_singlescale");
      point.measures.push_back("set wr_vecnames");
      point.measures.push_back("option numdgt=12");
      std::string k = std::to_string(index);
      point.measures.push_back("wrdata q_" + k + ".txt v(" + lower(output) + ")");
      point.measures.push_back("wrdata clock_" + k + ".txt v(" + clock + ")");
      if (!pulse) point.measures.push_back("wrdata pin_" + k + ".txt v(" + data + ")");
    }
    deck.points.push_back(point);
    out.reference.push_back(clock_start);
  }
  return out;
}

std::vector<CaseResult> judge_load_deck(const LoadDeck& deck, const SpiceLog& log, double vdd,
                                        const std::string& where) {
  std::vector<CaseResult> out;
  for (size_t index = 0; index < deck.cases.size(); ++index) {
    const LoadCase& c = *deck.cases[index];
    int point = static_cast<int>(index);
    std::string what = where + " " + c.name;
    double reference = figure(log, point, "ref", what) * 1e9;
    bool pulse = c.check == LoadCheck::Pulse;

    // the deck must have placed its edges where the Liberty puts them
    auto expect = [&](double measured, double wanted, const std::string& edge) {
      if (std::fabs(measured - wanted) > edge_tolerance)
        throw Error(what + ": " + edge + " is " + plain(measured) + " ns, not " + plain(wanted) + " ns");
    };
    if (!pulse) {
      double moved = figure(log, point, "dat", what) * 1e9;
      bool ahead = c.check == LoadCheck::Setup || c.check == LoadCheck::Recovery;
      expect(ahead ? reference - moved : moved - reference, c.constraint, c.pin + " against " + c.clock);
    }
    if (pulse || c.close > 0)
      expect(figure(log, point, "close", what) * 1e9 - reference, pulse ? c.constraint : c.close,
             c.clock + " pulse width");

    double end = figure(log, point, "end", what);
    out.push_back({c.name, capture_figure(end, vdd, c.target)});
  }
  return out;
}

std::vector<CaseResult> run_load_deck(const Bench& bench, const LoadDeck& deck) {
  SpiceLog log = bench.run(deck.deck.title, deck.deck);
  return judge_load_deck(deck, log, bench.vdd(), bench.cell().recipe.name + " " + deck.deck.title);
}

// -----------------------------------------------------------------------------
// Search
// -----------------------------------------------------------------------------
LoadSearch::LoadSearch(std::vector<std::string> names, double floor, double ceiling, double step)
    : names_(std::move(names)), floor_(floor), ceiling_(ceiling), step_(step) {
  if (names_.empty()) throw Error("load search: no cases");
  if (!(floor > 0) || !(ceiling > floor) || !(step > 0))
    throw Error("load search: needs 0 < floor < ceiling and a positive step");
  trial_.load = ceiling_;
  for (size_t k = 0; k < names_.size(); ++k) trial_.cases.push_back(k);
}

void LoadSearch::fail_at(double load, const std::vector<size_t>& cases, const std::vector<double>& captures) {
  failing_ = load;
  failed_.clear();
  binding_.reset();
  for (size_t k = 0; k < cases.size(); ++k) {
    if (captured(captures[k])) continue;
    failed_.push_back(cases[k]);
    if (!binding_ || captures[k] < binding_capture_) {
      binding_ = cases[k];
      binding_capture_ = captures[k];
    }
  }
}

void LoadSearch::report(const std::vector<double>& captures) {
  if (done_) throw Error("load search: a report after the end");
  if (captures.size() != trial_.cases.size()) throw Error("load search: a report of the wrong length");
  runs_ += static_cast<int>(captures.size());
  ++rounds_;
  bool all = std::all_of(captures.begin(), captures.end(), [](double figure) { return captured(figure); });

  switch (phase_) {
    case Phase::Ceiling:
      if (all) {
        passing_ = ceiling_;
        done_ = true;
        return;
      }
      fail_at(ceiling_, trial_.cases, captures);
      passing_known_ = false;
      break;
    case Phase::Narrow:
      if (all) {
        passing_ = trial_.load;
        passing_known_ = true;
      } else {
        fail_at(trial_.load, trial_.cases, captures);
      }
      break;
    case Phase::Verify:
      if (all) {
        passing_ = trial_.load;
        done_ = true;
        return;
      }
      if (trial_.load <= floor_) {
        fail_at(trial_.load, trial_.cases, captures);
        std::string failed;
        for (size_t k = 0; k < captures.size(); ++k)
          if (!captured(captures[k])) failed += (failed.empty() ? "" : ", ") + names_[trial_.cases[k]];
        throw Error("fails at the least load of " + plain(floor_) + " pF: " + failed);
      }
      fail_at(trial_.load, trial_.cases, captures);
      passing_known_ = false;
      break;
  }
  plan();
}

void LoadSearch::plan() {
  // grid points strictly inside the bracket
  long low = passing_known_ ? std::lround(passing_ / step_) : static_cast<long>(std::floor(floor_ / step_ + 1e-9));
  long high = static_cast<long>(std::ceil(*failing_ / step_ - 1e-9));
  if (high - low >= 2) {
    phase_ = Phase::Narrow;
    trial_.load = ((low + high) / 2) * step_;
    trial_.cases = failed_;
    return;
  }
  phase_ = Phase::Verify;
  trial_.load = passing_known_ ? passing_ : floor_;
  trial_.cases.clear();
  for (size_t k = 0; k < names_.size(); ++k) trial_.cases.push_back(k);
}

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
void constraint_load(const ConstraintLoadOptions& options) {
  std::string corner_name = bench_variable("SIGNOFF_CORNER");
  std::string header_path = bench_variable("SIGNOFF_HEADER");
  std::string netlist_path = bench_variable("SIGNOFF_NETLIST");
  std::string work = bench_variable("SIGNOFF_DIR");
  double vdd = parse_number(bench_variable("SIGNOFF_VDD"), "SIGNOFF_VDD");
  std::string header = read_text(header_path, "SIGNOFF_HEADER");
  if (options.cells.empty()) throw Error("constraint-load: no cells");

  // corner's Liberty
  CharacteriseSettings settings = read_characterise_settings(options.settings);
  size_t index = 0;
  while (index < settings.corners.size() && settings.corners[index].name != corner_name) ++index;
  if (index == settings.corners.size())
    throw Error(options.settings + ": no corner " + corner_name + ", which SIGNOFF_CORNER names");
  const Corner& corner = settings.corners[index];
  if (std::fabs(corner.vdd - vdd) > supply_tolerance)
    throw Error(options.settings + ": corner " + corner_name + " is at " + plain(corner.vdd) + " V, but SIGNOFF_VDD is " +
                plain(vdd) + " V");
  Liberty liberty = read_liberty(options.liberty_folder + "/" + settings.liberty_names[index] + ".lib");

  // cells, cases and decks
  Ngspice ngspice(work, pdk_root_from_environment());
  struct Cell {
    CellUnderTest cell;
    std::unique_ptr<Bench> bench;
    std::vector<LoadCase> cases;
    double load = 0;
    std::vector<LoadDeck> decks;
    std::vector<std::vector<CaseResult>> results;
  };
  std::vector<std::unique_ptr<Cell>> cells;
  for (const std::string& name : options.cells) {
    auto entry = std::make_unique<Cell>();
    entry->cell = cell_under_test(read_recipe(options.cells_folder + "/" + name + ".toml", name), netlist_path);
    const Logic& logic = entry->cell.logic;
    if (logic.kind == CellKind::Combinational) throw Error(name + ": the bench takes a latch or a flip-flop");
    entry->cases = load_cases(liberty, name, logic);
    entry->load = output_max_capacitance(liberty, name, logic.output);
    entry->bench = std::make_unique<Bench>(entry->cell, corner, ngspice, settings, header);
    std::vector<const LoadCase*> all;
    for (const LoadCase& c : entry->cases) all.push_back(&c);
    for (const auto& family : families(all))
      entry->decks.push_back(load_deck(family, entry->load, settings, vdd, logic.output));
    entry->results.resize(entry->decks.size());
    cells.push_back(std::move(entry));
  }

  std::vector<std::function<void()>> tasks;
  for (auto& entry : cells)
    for (size_t k = 0; k < entry->decks.size(); ++k)
      tasks.push_back([&entry, k] { entry->results[k] = run_load_deck(*entry->bench, entry->decks[k]); });
  run_pool(options.jobs, tasks);

  // Figures are rounded down, so that a capture just under the limit never
  // prints as the limit.
  auto shown = [](double value) { return std::floor(value * 1e6) / 1e6; };
  std::vector<CaseResult> every;
  std::ostringstream lines;
  lines << std::fixed << std::setprecision(6);
  for (const auto& entry : cells) {
    std::vector<CaseResult> own;
    for (const auto& results : entry->results) own.insert(own.end(), results.begin(), results.end());
    if (own.size() != entry->cases.size()) throw Error(entry->cell.recipe.name + ": a case has no figure");
    const std::string& name = entry->cell.recipe.name;
    lines << name << "_capture_least = " << shown(least_capture(own).capture) << "\n";
    lines << name << "_max_capacitance_ff = " << std::round(entry->load * 1e9) / 1e6 << "\n";
    for (const CaseResult& result : own) lines << name << "_" << result.name << " = " << shown(result.capture) << "\n";
    every.insert(every.end(), own.begin(), own.end());
  }
  std::cout << std::fixed << std::setprecision(6) << "capture_least = " << shown(least_capture(every).capture) << "\n"
            << lines.str();
}

}  // namespace ocring
