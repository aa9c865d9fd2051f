// -----------------------------------------------------------------------------
// characterise.cpp  ngspice characterisation of extracted cells
// -----------------------------------------------------------------------------
#include "characterise.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <memory>
#include <mutex>
#include <sstream>

#include <toml++/toml.hpp>

#include "constraint_load.h"
#include "deck.h"
#include "liberty.h"
#include "logic.h"
#include "ngspice.h"
#include "recipe.h"
#include "template.h"
#include "text.h"

namespace ocring {

namespace fs = std::filesystem;

// -----------------------------------------------------------------------------
// Settings
// -----------------------------------------------------------------------------
namespace {

std::vector<double> numbers(const toml::table& root, const std::string& key, const std::string& path) {
  const toml::array* array = root.at_path(key).as_array();
  if (!array || array->empty()) throw Error(path + ": " + key + " must be a list of numbers");
  std::vector<double> out;
  for (const toml::node& item : *array) {
    auto value = item.value<double>();
    if (!value) throw Error(path + ": " + key + " must be a list of numbers");
    out.push_back(*value);
  }
  if (!std::is_sorted(out.begin(), out.end()) || std::adjacent_find(out.begin(), out.end()) != out.end())
    throw Error(path + ": " + key + " must rise strictly");
  return out;
}

double number(const toml::table& root, const std::string& key, const std::string& path) {
  auto value = root.at_path(key).value<double>();
  if (!value) throw Error(path + ": " + key + " must be a number");
  return *value;
}

std::pair<double, double> range(const toml::table& root, const std::string& key, const std::string& path) {
  std::vector<double> pair = numbers(root, key, path);
  if (pair.size() != 2) throw Error(path + ": " + key + " must hold two numbers");
  return {pair[0], pair[1]};
}

}  // namespace

CharacteriseSettings read_characterise_settings(const std::string& path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
  }
  CharacteriseSettings s;
  s.path = path;
  s.library = root["library"].value_or(std::string());
  if (s.library.empty()) throw Error(path + ": library needs a name");

  const toml::array* corners = root["corner"].as_array();
  if (!corners || corners->empty()) throw Error(path + ": no [[corner]]");
  for (const toml::node& node : *corners) {
    const toml::table& table = *node.as_table();
    Corner corner;
    corner.name = table["name"].value_or(std::string());
    corner.process = table["process"].value_or(std::string());
    auto vdd = table["vdd"].value<double>();
    auto temperature = table["temperature"].value<double>();
    auto liberty = table["liberty"].value<std::string>();
    if (corner.name.empty() || corner.process.empty() || !vdd || !temperature || !liberty)
      throw Error(path + ": a corner needs name, process, vdd, temperature and liberty");
    corner.vdd = *vdd;
    corner.temperature = *temperature;
    s.corners.push_back(corner);
    s.liberty_names.push_back(*liberty);
  }

  s.slews = numbers(root, "tables.slews", path);
  s.capped_slews = numbers(root, "tables.capped_slews", path);
  s.loads = numbers(root, "tables.loads", path);
  s.constraint_slews = numbers(root, "tables.constraint_slews", path);
  s.capped_constraint_slews = numbers(root, "tables.capped_constraint_slews", path);
  s.max_capacitance = number(root, "tables.max_capacitance", path);
  s.capacitance_slew = number(root, "tables.capacitance_slew", path);
  s.constraint_load = number(root, "tables.constraint_load", path);
  s.storage_ceiling = number(root, "tables.storage_ceiling", path);
  if (!(s.storage_ceiling > s.loads.front()) || !(s.storage_ceiling <= s.max_capacitance))
    throw Error(path + ": tables.storage_ceiling must lie above the least load and at most max_capacitance");
  s.max_capacitance_step = number(root, "tables.max_capacitance_step", path);
  if (!(s.max_capacitance_step > 0) || !(s.max_capacitance_step < s.storage_ceiling - s.loads.front()))
    throw Error(path + ": tables.max_capacitance_step must be positive and below the span of the load search");
  s.step = number(root, "transient.step", path);
  s.max_step = number(root, "transient.max_step", path);
  s.fine_step = number(root, "transient.fine_step", path);
  s.load_step = number(root, "transient.load_step", path);
  s.reset_step = number(root, "transient.reset_step", path);
  if (!(s.reset_step > 0)) throw Error(path + ": transient.reset_step must be a positive number");
  s.settle = number(root, "transient.settle", path);
  s.load_settle = number(root, "transient.load_settle", path);
  s.tolerance = number(root, "search.tolerance", path);
  s.share = number(root, "search.share", path);
  s.least_tolerance = number(root, "search.least_tolerance", path);
  s.pushout = number(root, "search.pushout", path);
  s.setup = range(root, "search.setup", path);
  s.hold = range(root, "search.hold", path);
  s.pulse = range(root, "search.pulse", path);
  s.capture_margin = number(root, "search.capture_margin", path);
  if (!(s.capture_margin >= 0) || !(s.capture_margin < 3.0 / 7.0))
    throw Error(path + ": search.capture_margin must lie from 0 to below 3/7, so that a point 30 % short of the "
                       "table still lies inside the searched boundary");
  s.limit = range(root, "search.limit", path);
  s.far = number(root, "search.far", path);
  s.seed = number(root, "search.seed", path);
  s.search_settle = number(root, "search.settle", path);
  return s;
}

Table greater_entries(const Table& a, const Table& b) {
  bool same = a.index_1 == b.index_1 && a.index_2 == b.index_2 && a.values.size() == b.values.size();
  for (size_t i = 0; same && i < a.values.size(); ++i) same = a.values[i].size() == b.values[i].size();
  if (!same) throw Error("greater_entries: the two tables have different indices");
  Table out = a;
  for (size_t i = 0; i < out.values.size(); ++i)
    for (size_t j = 0; j < out.values[i].size(); ++j) out.values[i][j] = std::max(a.values[i][j], b.values[i][j]);
  return out;
}

namespace {

// -----------------------------------------------------------------------------
// Cell under test
// -----------------------------------------------------------------------------
double lef_area(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("no LEF " + path);
  std::string word;
  while (in >> word)
    if (word == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(in >> width >> by >> height) || by != "BY") throw Error(path + ": unreadable SIZE");
      return width * height;
    }
  throw Error(path + ": no SIZE");
}

// the recipe, read and checked against its schematic
Recipe checked_recipe(const CharacteriseOptions& options, const std::string& name) {
  std::string folder = options.cells_folder;
  Recipe recipe = read_recipe(folder + "/" + name + ".toml", name);
  check_recipe(recipe, read_schematic(folder + "/" + name + ".spice", name));
  return recipe;
}

CellUnderTest load_cell(const CharacteriseOptions& options, const Recipe& recipe) {
  CellUnderTest cell = cell_under_test(recipe, options.extracted + "/" + recipe.name + ".spice");
  cell.area = lef_area(options.lef + "/" + recipe.name + ".lef");
  return cell;
}

Table table2(const std::vector<double>& index_1, const std::vector<double>& index_2) {
  Table table;
  table.index_1 = index_1;
  table.index_2 = index_2;
  table.values.assign(index_1.size(), std::vector<double>(std::max<size_t>(1, index_2.size()), 0.0));
  return table;
}

// -----------------------------------------------------------------------------
// Delay, slew and energy tables
// -----------------------------------------------------------------------------
// One input makes one or two edges at every slew and load; the output
// answers each edge in the direction given.
struct DelayRun {
  std::string title;
  std::string pin;
  int start = 0;
  int edges = 2;
  std::map<std::string, int> levels;
  std::optional<int> stored;
  std::vector<bool> output_rises;  // one an edge
  std::vector<double> slews;
};

struct EdgeTables {
  Table delay, slew, energy;
};

std::vector<EdgeTables> delay_tables(const Bench& bench, const DelayRun& run) {
  const CharacteriseSettings& s = bench.settings();
  double vdd = bench.vdd();
  Deck deck;
  deck.title = run.title;
  deck.waves = {Wave{run.pin, run.start, run.edges}};
  deck.levels = run.levels;
  deck.stored = run.stored;
  std::string node = lower(run.pin);
  std::string output = bench.cell().logic.output;

  for (double slew : run.slews)
    for (double load : s.loads) {
      Point point;
      double ramp = slew / 0.6;
      double wait = s.settle + s.load_settle * load;
      point.params[node + "_r"] = ramp;
      point.params["cl"] = load;
      // a light load gives an output edge of a few ps, which a coarse step
      // would measure long
      point.max_step = std::clamp(s.load_step * load, s.fine_step, s.max_step);
      std::vector<double> starts;
      double t = 1.0;
      for (int edge = 0; edge < run.edges; ++edge) {
        starts.push_back(t);
        point.params[node + "_t" + std::to_string(edge)] = t;
        t += ramp + wait;
      }
      point.stop = t;
      Measures m{point, vdd};
      int level = run.start;
      for (int edge = 0; edge < run.edges; ++edge) {
        std::string e = std::to_string(edge);
        bool input_rises = level == 0;
        bool output_rises = run.output_rises[edge];
        double end = edge + 1 < run.edges ? starts[edge + 1] : point.stop;
        m.cross("in" + e, run.pin, 0.5, input_rises, starts[edge]);
        m.cross("out" + e, output, 0.5, output_rises, starts[edge]);
        m.cross("low" + e, output, 0.2, output_rises, starts[edge]);
        m.cross("high" + e, output, 0.8, output_rises, starts[edge]);
        m.charge("q" + e, "vdd", starts[edge], end);
        m.average("leak" + e, "vdd", end - 0.5, end);
        level = 1 - level;
      }
      deck.points.push_back(point);
    }

  SpiceLog log = bench.run(run.title, deck);
  std::vector<EdgeTables> out(run.edges);
  for (int edge = 0; edge < run.edges; ++edge) {
    out[edge].delay = table2(run.slews, s.loads);
    out[edge].slew = out[edge].delay;
    out[edge].energy = out[edge].delay;
  }
  int index = 0;
  for (size_t i = 0; i < run.slews.size(); ++i)
    for (size_t j = 0; j < s.loads.size(); ++j, ++index) {
      const Point& point = deck.points[index];
      for (int edge = 0; edge < run.edges; ++edge) {
        std::string e = std::to_string(edge);
        std::string what = bench.cell().recipe.name + " " + run.title;
        double in = figure(log, index, "in" + e, what) * 1e9;
        double out_time = figure(log, index, "out" + e, what) * 1e9;
        double low = figure(log, index, "low" + e, what) * 1e9;
        double high = figure(log, index, "high" + e, what) * 1e9;
        double start = point.params.at(node + "_t" + e);
        double end = edge + 1 < run.edges ? point.params.at(node + "_t" + std::to_string(edge + 1)) : point.stop;
        double energy = -vdd * figure(log, index, "q" + e, what) * 1e12;
        double leakage = -vdd * figure(log, index, "leak" + e, what) * (end - start) * 1e-9 * 1e12;
        energy -= leakage;
        if (run.output_rises[edge]) energy -= s.loads[j] * vdd * vdd;
        out[edge].delay.values[i][j] = out_time - in;
        out[edge].slew.values[i][j] = std::abs(high - low);
        out[edge].energy.values[i][j] = energy;
      }
    }
  return out;
}

// -----------------------------------------------------------------------------
// Constraint searches
// -----------------------------------------------------------------------------
// Setup and hold move one data edge against the closing clock edge (a
// flip-flop's rising CLK, a latch's falling GATE), and recovery and removal
// move the release of a flip-flop's reset against its rising CLK. A pulse
// holds the other inputs and opens its own pin for a while, the clock to let
// data in or the reset to clear a stored 1. Every grid point searches on its
// own, and all points of a round share one deck.
enum class Check { Setup, Hold, Recovery, Removal, Pulse };

struct ConstraintRun {
  std::string title;
  Check check = Check::Setup;
  std::string pin;                    // pin that moves, or the pulsed pin
  std::map<std::string, int> levels;  // inputs held
  int value = 1;           // level the moving pin goes to, or the level a pulse stores
  bool high_pulse = true;  // pulse only
  std::vector<double> data_slews;   // moving pin, a single 0 for a pulse
  std::vector<double> clock_slews;  // clock, or the pulsed pin
};

struct Judged {
  bool pass = false;
  std::optional<double> margin;
};

class ConstraintBench {
 public:
  ConstraintBench(const Bench& bench, const ConstraintRun& run) : bench_(bench), run_(run) {
    const Logic& logic = bench.cell().logic;
    latch_ = logic.kind == CellKind::Latch;
    clock_ = logic.clock;
    output_ = logic.output;
  }

  // value of each grid point, index_1 by data slew and index_2 by clock slew
  Table search() {
    const CharacteriseSettings& s = bench_.settings();
    size_t rows = run_.data_slews.size(), columns = run_.clock_slews.size();

    // references with settled data
    if (run_.check != Check::Pulse && !watched()) {
      std::vector<Request> requests;
      for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j) requests.push_back({i, j, s.far});
      std::vector<Outcome> outcomes = evaluate(requests, "reference");
      references_.assign(rows, std::vector<double>(columns, 0));
      for (size_t k = 0; k < requests.size(); ++k) {
        if (!outcomes[k].delay)
          throw Error(bench_.cell().recipe.name + " " + run_.title + ": no output edge with settled data");
        references_[requests[k].i][requests[k].j] = *outcomes[k].delay;
      }
    }

    // The points of one data slew search in lock step. Each later row starts
    // from a narrow bracket around the row before, which it widens if need be.
    Table table = table2(run_.data_slews, run_.clock_slews);
    int round = 0;
    for (size_t i = 0; i < rows; ++i) {
      std::vector<BracketSearch> searches;
      for (size_t j = 0; j < columns; ++j) {
        if (run_.check == Check::Pulse) {
          searches.emplace_back(s.pulse, std::make_pair(s.pulse.first / 10, s.limit.second), s.tolerance);
        } else if (i == 0) {
          bool ahead = run_.check == Check::Setup || run_.check == Check::Recovery;
          searches.emplace_back(ahead ? s.setup : s.hold, s.limit, s.tolerance);
        } else {
          double last = table.values[i - 1][j];
          searches.emplace_back(std::make_pair(std::max(s.limit.first, last - s.seed), std::min(s.limit.second, last + s.seed)),
                                s.limit, s.tolerance);
        }
        searches.back().tighten_near_zero(s.share, s.least_tolerance);
      }
      for (int row_round = 0; row_round < 40; ++row_round, ++round) {
        std::vector<Request> requests;
        for (size_t j = 0; j < columns; ++j)
          for (double x : searches[j].pending()) requests.push_back({i, j, x});
        if (requests.empty()) break;
        std::vector<Outcome> outcomes = evaluate(requests, "round" + std::to_string(round));
        for (size_t k = 0; k < requests.size(); ++k) {
          Judged judged = judge(requests[k], outcomes[k]);
          try {
            searches[requests[k].j].report(requests[k].x, judged.pass, judged.margin);
          } catch (const Error& error) {
            throw Error(bench_.cell().recipe.name + " " + run_.title + " round " + std::to_string(round) +
                        ", data slew " + plain(run_.data_slews[i]) + ", clock slew " +
                        plain(run_.clock_slews[requests[k].j]) + ", at " + plain(requests[k].x) + " ns: " + error.what());
          }
        }
      }
      for (size_t j = 0; j < columns; ++j) {
        if (!searches[j].done()) throw Error(bench_.cell().recipe.name + " " + run_.title + ": search did not finish");
        table.values[i][j] = searches[j].result();
      }
    }
    return table;
  }

 private:
  struct Request {
    size_t i, j;
    double x;
  };
  struct Outcome {
    std::optional<double> delay;  // output edge after the reference edge
    double end = 0;               // output at the end
    double deviation = 0;         // latch hold: largest swing towards the other rail
  };

  const Bench& bench_;
  const ConstraintRun& run_;
  bool latch_ = false;
  std::string clock_, output_;
  std::vector<std::vector<double>> references_;

  // level the output must settle at
  int target() const {
    if (run_.check == Check::Hold || run_.check == Check::Removal) return 1 - run_.value;
    return run_.value;
  }

  // Judged by how far the output strays from a level it holds throughout,
  // as no edge is expected.
  bool watched() const { return (run_.check == Check::Hold && latch_) || run_.check == Check::Removal; }

  // recovery, removal or the reset's own pulse
  bool resets() const {
    const std::string& reset = bench_.cell().logic.reset;
    return !reset.empty() && run_.pin == reset;
  }

  std::vector<Outcome> evaluate(const std::vector<Request>& requests, const std::string& name) {
    const CharacteriseSettings& s = bench_.settings();
    double vdd = bench_.vdd();
    bool pulse = run_.check == Check::Pulse;
    std::string clock_pin = pulse ? run_.pin : clock_;
    std::string clock = lower(clock_pin), data = lower(run_.pin);

    Deck deck;
    deck.title = run_.title + "_" + name;
    int clock_start = latch_ ? 1 : 0;
    if (pulse) clock_start = run_.high_pulse ? 0 : 1;
    deck.waves.push_back(Wave{clock_pin, clock_start, pulse ? 2 : 1, pulse});
    if (!pulse) deck.waves.push_back(Wave{run_.pin, 1 - run_.value, 1});
    deck.levels = run_.levels;
    for (const std::string& input : bench_.cell().inputs) {
      bool driven = deck.levels.count(input) > 0;
      for (const Wave& wave : deck.waves) driven = driven || wave.pin == input;
      if (!driven) throw Error(bench_.cell().recipe.name + ": side input " + input + " is not handled");
    }

    // the state before the run is the old data, except where a flip-flop's
    // hold must show its capture as an edge
    int stored = watched() ? target() : 1 - target();
    deck.stored = stored;

    for (const Request& request : requests) {
      Point point;
      double clock_ramp = run_.clock_slews[request.j] / 0.6;
      double data_ramp = pulse ? 0 : run_.data_slews[request.i] / 0.6;
      double wait = s.search_settle + s.load_settle * s.constraint_load;

      // clock edge at 0 and data edge at -x (setup) or +x (hold), then shifted
      double clock_half = 0, data_half = 0;
      if (run_.check == Check::Setup || run_.check == Check::Recovery) data_half = -request.x;
      if (run_.check == Check::Hold || run_.check == Check::Removal) data_half = request.x;
      double earliest = std::min(clock_half - clock_ramp / 2, pulse ? 0.0 : data_half - data_ramp / 2);
      double shift = 1.0 - earliest;
      double clock_start_time = clock_half - clock_ramp / 2 + shift;
      double data_start_time = data_half - data_ramp / 2 + shift;
      double last_end = clock_start_time + clock_ramp;
      if (pulse) {
        pulse_params(point, clock, clock_start_time, clock_ramp, request.x);
        last_end = clock_start_time + std::max(request.x, 0.0) + clock_ramp;
      } else {
        point.params[clock + "_r"] = clock_ramp;
        point.params[clock + "_t0"] = clock_start_time;
        point.params[data + "_r"] = data_ramp;
        point.params[data + "_t0"] = data_start_time;
        last_end = std::max(last_end, data_start_time + data_ramp);
      }
      point.params["cl"] = s.constraint_load;
      point.stop = last_end + wait;
      if (resets()) point.max_step = s.reset_step;

      Measures m{point, vdd};
      bool clock_rises = pulse ? run_.high_pulse : !latch_;
      double first = pulse ? clock_start_time : std::min(clock_start_time, data_start_time);
      m.cross("clk", clock_pin, 0.5, clock_rises, clock_start_time);
      if (!pulse) m.cross("dat", run_.pin, 0.5, run_.value == 1, data_start_time);
      m.cross("out", output_, 0.5, target() == 1, first);
      m.value("end", output_, point.stop);
      if (watched()) m.extreme("swing", output_, target() == 0, first, point.stop);
      deck.points.push_back(point);
    }

    SpiceLog log = bench_.run(deck.title, deck);
    std::vector<Outcome> outcomes;
    for (size_t k = 0; k < requests.size(); ++k) {
      Outcome outcome;
      int index = static_cast<int>(k);
      double out = log.at(index, "out");
      double reference = latch_ && run_.check == Check::Setup ? log.at(index, "dat") : log.at(index, "clk");
      if (reference < missing) throw Error(bench_.cell().recipe.name + " " + deck.title + ": input edge not seen");
      if (out > missing) outcome.delay = (out - reference) * 1e9;
      outcome.end = figure(log, index, "end", bench_.cell().recipe.name + " " + deck.title);
      if (watched()) {
        double swing = figure(log, index, "swing", bench_.cell().recipe.name + " " + deck.title);
        outcome.deviation = target() == 1 ? vdd - swing : swing;
      }
      outcomes.push_back(outcome);
    }
    return outcomes;
  }

  Judged judge(const Request& request, const Outcome& outcome) const {
    double vdd = bench_.vdd();
    Judged judged;
    bool settled = std::abs(outcome.end - target() * vdd) < 0.1 * vdd;
    if (run_.check == Check::Pulse) {
      judged.pass = settled;
      return judged;
    }
    if (watched()) {
      double margin = 0.1 * vdd - outcome.deviation;
      judged.pass = settled && margin > 0;
      judged.margin = margin;
      return judged;
    }
    if (!outcome.delay || !settled) return judged;
    double limit = (1 + bench_.settings().pushout) * references_[request.i][request.j];
    judged.margin = limit - *outcome.delay;
    judged.pass = *judged.margin >= 0;
    return judged;
  }
};

// -----------------------------------------------------------------------------
// Pin capacitance, passive energy and leakage
// -----------------------------------------------------------------------------
// an input that rises at 1 ns and falls once the rise has settled, with the
// light load of the searches
Point toggle_point(const CharacteriseSettings& s, const std::string& pin, double slew) {
  Point point;
  double ramp = slew / 0.6;
  double wait = s.settle + s.load_settle * s.constraint_load;
  point.params[lower(pin) + "_r"] = ramp;
  point.params[lower(pin) + "_t0"] = 1.0;
  point.params[lower(pin) + "_t1"] = 1.0 + ramp + wait;
  point.params["cl"] = s.constraint_load;
  point.stop = 1.0 + 2 * (ramp + wait);
  return point;
}

// charge drawn from the pin's driver over each edge, over the swing
std::pair<double, double> pin_capacitance(const Bench& bench, const std::string& pin, const std::map<std::string, int>& levels,
                                          std::optional<int> stored) {
  const CharacteriseSettings& s = bench.settings();
  double vdd = bench.vdd();
  Deck deck;
  deck.title = "capacitance_" + lower(pin);
  deck.waves = {Wave{pin, 0, 2}};
  deck.levels = levels;
  deck.stored = stored;
  Point point = toggle_point(s, pin, s.capacitance_slew);
  double second = point.params.at(lower(pin) + "_t1");
  Measures m{point, vdd};
  m.charge("rise", "v" + lower(pin), 1.0, second);
  m.charge("fall", "v" + lower(pin), second, point.stop);
  deck.points.push_back(point);
  SpiceLog log = bench.run(deck.title, deck);
  std::string what = bench.cell().recipe.name + " " + deck.title;
  double rise = -figure(log, 0, "rise", what) / vdd * 1e12;
  double fall = figure(log, 0, "fall", what) / vdd * 1e12;
  if (rise <= 0 || fall <= 0) throw Error(bench.cell().recipe.name + ": pin " + pin + " draws no charge");
  return {rise, fall};
}

// energy of an input's rising and falling edge that leaves the output still
PassiveEnergy passive_energy(const Bench& bench, const std::string& pin, const std::map<std::string, int>& levels,
                             int stored, const std::vector<double>& slews) {
  const CharacteriseSettings& s = bench.settings();
  double vdd = bench.vdd();
  Deck deck;
  deck.title = "passive_" + lower(pin);
  deck.waves = {Wave{pin, 0, 2}};
  deck.levels = levels;
  deck.stored = stored;
  for (double slew : slews) {
    Point point = toggle_point(s, pin, slew);
    double second = point.params.at(lower(pin) + "_t1");
    Measures m{point, vdd};
    m.charge("rise", "vdd", 1.0, second);
    m.charge("fall", "vdd", second, point.stop);
    m.average("leak", "vdd", point.stop - 0.5, point.stop);
    m.extreme("high", bench.cell().logic.output, true, 0.5, point.stop);
    m.extreme("low", bench.cell().logic.output, false, 0.5, point.stop);
    deck.points.push_back(point);
  }
  SpiceLog log = bench.run(deck.title, deck);
  PassiveEnergy out;
  out.pin = pin;
  out.rise_power = table2(slews, {});
  out.fall_power = out.rise_power;
  for (size_t i = 0; i < slews.size(); ++i) {
    int index = static_cast<int>(i);
    std::string what = bench.cell().recipe.name + " " + deck.title;
    if (figure(log, index, "high", what) - figure(log, index, "low", what) > 0.1 * vdd)
      throw Error(bench.cell().recipe.name + ": output moves while " + pin + " toggles in its passive run");
    const Point& point = deck.points[i];
    double second = point.params.at(lower(pin) + "_t1");
    double leakage = -vdd * figure(log, index, "leak", what);
    out.rise_power.values[i][0] = (-vdd * figure(log, index, "rise", what) - leakage * (second - 1.0) * 1e-9) * 1e12;
    out.fall_power.values[i][0] = (-vdd * figure(log, index, "fall", what) - leakage * (point.stop - second) * 1e-9) * 1e12;
  }
  return out;
}

struct LeakageState {
  std::map<std::string, int> inputs;
  std::optional<int> stored;
  bool cleared = false;  // reset asserted: output 0, state from the operating point
};

std::string when_of(const std::map<std::string, int>& levels) {
  std::string out;
  for (const auto& [pin, value] : levels) {
    if (!out.empty()) out += "&";
    out += (value ? "" : "!") + pin;
  }
  return out;
}

std::vector<LeakageState> leakage_states(const CellUnderTest& cell) {
  std::vector<LeakageState> states;
  size_t count = cell.inputs.size();
  for (size_t vector = 0; vector < (1u << count); ++vector) {
    LeakageState state;
    for (size_t k = 0; k < count; ++k) state.inputs[cell.inputs[k]] = (vector >> (count - 1 - k)) & 1;
    if (cell.logic.kind == CellKind::Combinational) {
      states.push_back(state);
      continue;
    }
    bool transparent = cell.logic.kind == CellKind::Latch && state.inputs.at(cell.logic.clock) == 1;
    state.cleared = !cell.logic.reset.empty() && state.inputs.at(cell.logic.reset) == 0;
    for (int stored : {0, 1}) {
      if (transparent && stored != state.inputs.at(cell.logic.data)) continue;
      if (state.cleared && stored == 1) continue;
      state.stored = stored;
      states.push_back(state);
    }
  }
  return states;
}

std::vector<Leakage> leakage(const Bench& bench) {
  const CellUnderTest& cell = bench.cell();
  std::vector<LeakageState> states = leakage_states(cell);
  std::ostringstream deck;
  deck << "* " << cell.recipe.name << " leakage\n" << bench.header() << ".include " << cell.netlist << "\n\n";
  for (size_t k = 0; k < states.size(); ++k) {
    std::string tag = std::to_string(k);
    deck << "Vdd" << tag << " vdd" << tag << " 0 {vdd}\n";
    for (const auto& [pin, value] : states[k].inputs)
      deck << "V" << lower(pin) << tag << " " << lower(pin) << tag << " 0 " << bench.level(value) << "\n";
    deck << "X" << tag;
    for (const std::string& port : cell.ports) {
      if (port == cell.recipe.power) deck << " vdd" << tag;
      else if (port == cell.recipe.ground) deck << " 0";
      else deck << " " << lower(port) << tag;
    }
    deck << " " << cell.recipe.name << "\n";
    if (states[k].stored && !states[k].cleared) {
      deck << ".ic";
      for (const auto& [net, value] : cell.logic.state) {
        int level = *states[k].stored ? value : 1 - value;
        std::string node = net == cell.logic.output ? lower(net) + tag : "x" + tag + "." + lower(net);
        deck << " v(" << node << ")=" << bench.level(level);
      }
      deck << "\n";
    }
  }
  const CharacteriseSettings& s = bench.settings();
  deck << "\n.control\ntran " << ns(s.step) << " " << ns(s.settle + run_over) << " 0 " << ns(s.max_step) << "\n";
  for (size_t k = 0; k < states.size(); ++k) {
    std::string tag = std::to_string(k);
    std::string output = lower(cell.logic.output) + tag;
    deck << "meas tran m_leak" << tag << " avg i(vdd" << tag << ") from=" << ns(s.settle - 1) << " to=" << ns(s.settle) << "\n"
         << "meas tran m_out" << tag << " find v(" << output << ") at=" << ns(s.settle) << "\n"
         << "echo \"ocring " << k << " leak = $&m_leak" << tag << "\"\n"
         << "echo \"ocring " << k << " out = $&m_out" << tag << "\"\n";
  }
  deck << "echo \"ocring end\"\nquit\n.endc\n.end\n";

  SpiceLog log = bench.run_text("leakage", deck.str());
  std::vector<Leakage> out;
  for (size_t k = 0; k < states.size(); ++k) {
    int index = static_cast<int>(k);
    std::map<std::string, int> levels = states[k].inputs;
    int expected = states[k].stored ? *states[k].stored : evaluate(cell.logic.function, levels);
    std::string what = cell.recipe.name + " leakage";
    if (std::abs(figure(log, index, "out", what) - expected * bench.vdd()) > 0.1 * bench.vdd())
      throw Error(cell.recipe.name + ": output is not " + std::to_string(expected) + " in leakage state " + when_of(levels));
    if (states[k].stored) levels[cell.logic.output] = *states[k].stored;
    out.push_back(Leakage{when_of(levels), -bench.vdd() * figure(log, index, "leak", what) * 1e12});
  }
  return out;
}

// -----------------------------------------------------------------------------
// Cell plan
// -----------------------------------------------------------------------------
// Each cell and corner is a list of tasks, each filling its own slot, and the
// tables are put together once every task has run.
struct CellJob {
  CellUnderTest cell;
  Corner corner;
  std::unique_ptr<Bench> bench;

  std::vector<std::pair<DelayRun, std::vector<EdgeTables>>> delays;
  std::vector<std::pair<ConstraintRun, Table>> constraints;
  std::vector<std::pair<std::string, std::pair<double, double>>> capacitances;
  std::vector<PassiveEnergy> passive;
  std::vector<Leakage> leakage;
  bool with_passive = true;
  bool with_leakage = true;

  // search of the output's max_capacitance, once the constraints are in
  std::string work;  // run folder of the cell at the corner
  bool with_load_search = true;
  std::atomic<size_t> constraints_left{0};
  std::vector<LoadCase> load_cases;
  std::unique_ptr<LoadSearch> load_search;
  std::vector<double> captures;  // of the running trial
  std::atomic<size_t> decks_left{0};
  double max_capacitance = 0;
};

// keeps the runs whose titles start with one of `only`
void narrow(CellJob& job, const std::vector<std::string>& only) {
  if (only.empty()) return;
  job.with_load_search = false;
  auto wanted = [&](const std::string& title) {
    for (const std::string& prefix : only)
      if (title.rfind(prefix, 0) == 0) return true;
    return false;
  };
  auto drop = [&](auto& runs, auto title_of) {
    runs.erase(std::remove_if(runs.begin(), runs.end(), [&](const auto& run) { return !wanted(title_of(run)); }),
               runs.end());
  };
  drop(job.delays, [](const auto& run) { return run.first.title; });
  drop(job.constraints, [](const auto& run) { return run.first.title; });
  drop(job.capacitances, [](const auto& run) { return "capacitance_" + lower(run.first); });
  job.with_passive = wanted("passive");
  job.with_leakage = wanted("leakage");
}

std::vector<double> clock_slews(const CellJob& job, const std::vector<double>& plain_slews,
                                const std::vector<double>& capped) {
  double cap = job.cell.logic.clock_max_transition;
  if (cap <= 0) return plain_slews;
  if (std::abs(capped.back() - cap) > 1e-9)
    throw Error(job.cell.recipe.path + ": clock_max_transition " + plain(cap) + " is not the last capped slew of the settings");
  return capped;
}

// Every bench but the reset's own holds a flip-flop's reset inactive.
std::map<std::string, int> reset_released(const Logic& logic, std::map<std::string, int> levels) {
  if (!logic.reset.empty()) levels[logic.reset] = 1;
  return levels;
}

void plan_cell(CellJob& job, const CharacteriseSettings& s) {
  const Logic& logic = job.cell.logic;
  std::vector<double> clock_table_slews = clock_slews(job, s.slews, s.capped_slews);
  std::vector<double> clock_constraint_slews = clock_slews(job, s.constraint_slews, s.capped_constraint_slews);

  if (logic.kind == CellKind::Combinational) {
    for (const std::string& pin : function_pins(logic.function)) {
      std::vector<std::string> others;
      for (const std::string& input : job.cell.inputs)
        if (input != pin) others.push_back(input);
      for (size_t vector = 0; vector < (1u << others.size()); ++vector) {
        std::map<std::string, int> levels;
        for (size_t k = 0; k < others.size(); ++k) levels[others[k]] = (vector >> k) & 1;
        std::map<std::string, int> low = levels, high = levels;
        low[pin] = 0;
        high[pin] = 1;
        bool after_rise = evaluate(logic.function, high), after_fall = evaluate(logic.function, low);
        if (after_rise == after_fall) continue;
        DelayRun run;
        run.title = "delay_" + lower(pin) + (levels.empty() ? "" : "_" + std::to_string(vector));
        run.pin = pin;
        run.levels = levels;
        run.output_rises = {after_rise, after_fall};
        run.slews = s.slews;
        job.delays.push_back({run, {}});
      }
      job.capacitances.push_back({pin, {}});
    }
    return;
  }

  bool latch = logic.kind == CellKind::Latch;
  bool reset = !logic.reset.empty();
  if (latch) {
    DelayRun transparent;
    transparent.title = "delay_" + lower(logic.data);
    transparent.pin = logic.data;
    transparent.levels = {{logic.clock, 1}};
    transparent.output_rises = {true, false};
    transparent.slews = s.slews;
    job.delays.push_back({transparent, {}});
  }
  for (int value : {1, 0}) {
    DelayRun edge;
    edge.title = "delay_" + lower(logic.clock) + (value ? "_rise" : "_fall");
    edge.pin = logic.clock;
    edge.edges = 1;
    edge.levels = reset_released(logic, {{logic.data, value}});
    edge.stored = 1 - value;
    edge.output_rises = {value == 1};
    edge.slews = clock_table_slews;
    job.delays.push_back({edge, {}});
  }
  for (Check check : {Check::Setup, Check::Hold})
    for (int value : {1, 0}) {
      ConstraintRun run;
      run.check = check;
      run.pin = logic.data;
      run.levels = reset_released(logic, {});
      run.value = value;
      run.title = std::string(check == Check::Setup ? "setup" : "hold") + (value ? "_rise" : "_fall");
      run.data_slews = s.constraint_slews;
      run.clock_slews = clock_constraint_slews;
      job.constraints.push_back({run, {}});
    }
  for (bool high : latch ? std::vector<bool>{true} : std::vector<bool>{true, false})
    for (int value : {1, 0}) {
      ConstraintRun run;
      run.check = Check::Pulse;
      run.pin = logic.clock;
      run.levels = reset_released(logic, {{logic.data, value}});
      run.value = value;
      run.high_pulse = high;
      run.title = std::string(high ? "pulse_high" : "pulse_low") + (value ? "_store1" : "_store0");
      run.data_slews.assign(1, 0.0);
      run.clock_slews = clock_constraint_slews;
      job.constraints.push_back({run, {}});
    }
  job.capacitances.push_back({logic.clock, {}});
  job.capacitances.push_back({logic.data, {}});
  if (!reset) return;

  // Q falls from a stored 1 in every state of CLK and D, and the slowest
  // state makes the arc
  for (int clock_level : {0, 1})
    for (int data_level : {0, 1}) {
      DelayRun clear;
      clear.title = "clear_" + lower(logic.clock) + std::to_string(clock_level) + "_" + lower(logic.data) +
                    std::to_string(data_level);
      clear.pin = logic.reset;
      clear.start = 1;
      clear.edges = 1;
      clear.levels = {{logic.clock, clock_level}, {logic.data, data_level}};
      clear.stored = 1;
      clear.output_rises = {false};
      clear.slews = s.slews;
      job.delays.push_back({clear, {}});
    }

  // release against the rising clock with D = 1, which the edge must
  // capture (recovery) or leave out (removal)
  for (Check check : {Check::Recovery, Check::Removal}) {
    ConstraintRun run;
    run.check = check;
    run.title = check == Check::Recovery ? "recovery" : "removal";
    run.pin = logic.reset;
    run.levels = {{logic.data, 1}};
    run.value = 1;
    run.data_slews = s.constraint_slews;
    run.clock_slews = clock_constraint_slews;
    job.constraints.push_back({run, {}});
  }

  // a low pulse that clears a stored 1 at each clock level
  for (int clock_level : {0, 1}) {
    ConstraintRun run;
    run.check = Check::Pulse;
    run.title = "reset_pulse_" + lower(logic.clock) + std::to_string(clock_level);
    run.pin = logic.reset;
    run.levels = {{logic.clock, clock_level}, {logic.data, 1}};
    run.value = 0;
    run.high_pulse = false;
    run.data_slews.assign(1, 0.0);
    run.clock_slews = s.constraint_slews;
    job.constraints.push_back({run, {}});
  }
  job.capacitances.push_back({logic.reset, {}});
}

std::vector<std::function<void()>> cell_tasks(CellJob& job) {
  std::vector<std::function<void()>> tasks;
  const Logic& logic = job.cell.logic;
  bool storage = logic.kind != CellKind::Combinational;

  // searches first, as they take longest
  for (auto& entry : job.constraints)
    tasks.push_back([&job, &entry]() { entry.second = ConstraintBench(*job.bench, entry.first).search(); });
  for (auto& entry : job.delays)
    tasks.push_back([&job, &entry]() { entry.second = delay_tables(*job.bench, entry.first); });
  for (auto& entry : job.capacitances)
    tasks.push_back([&job, &entry, storage, logic]() {
      std::map<std::string, int> levels;
      std::optional<int> stored;
      if (storage) {
        // data seen through an open clock, the clock with data and state at 0,
        // the reset with clock, data and state at 0
        if (entry.first == logic.data) levels[logic.clock] = logic.kind == CellKind::Latch ? 1 : 0;
        else levels[logic.data] = 0;
        if (entry.first == logic.reset) levels[logic.clock] = 0;
        else levels = reset_released(logic, std::move(levels));
        stored = 0;
      } else {
        for (const std::string& input : job.cell.inputs)
          if (input != entry.first) levels[input] = 0;
      }
      entry.second = pin_capacitance(*job.bench, entry.first, levels, stored);
    });
  if (storage && job.with_passive) {
    bool reset = !logic.reset.empty();
    job.passive.resize(reset ? 3 : 2);
    tasks.push_back([&job, logic]() {
      const CharacteriseSettings& s = job.bench->settings();
      std::vector<double> slews = clock_slews(job, s.slews, s.capped_slews);
      job.passive[0] =
          passive_energy(*job.bench, logic.clock, reset_released(logic, {{logic.data, 0}}), 0, slews);
    });
    tasks.push_back([&job, logic]() {
      // data toggles while the cell holds: a closed latch, a flip-flop's open master
      job.passive[1] = passive_energy(*job.bench, logic.data, reset_released(logic, {{logic.clock, 0}}), 0,
                                      job.bench->settings().slews);
    });
    if (reset)
      tasks.push_back([&job, logic]() {
        // the reset toggles over a stored 0, which it leaves as it is
        job.passive[2] = passive_energy(*job.bench, logic.reset, {{logic.clock, 0}, {logic.data, 0}}, 0,
                                        job.bench->settings().slews);
      });
  }
  if (job.with_leakage) tasks.push_back([&job]() { job.leakage = leakage(*job.bench); });
  return tasks;
}

// -----------------------------------------------------------------------------
// Tables into Liberty cells
// -----------------------------------------------------------------------------
Arc delay_arc(const CellJob& job, const std::string& related, ArcKind kind, Sense sense,
              const std::vector<const std::pair<DelayRun, std::vector<EdgeTables>>*>& runs) {
  Arc arc;
  arc.pin = job.cell.logic.output;
  arc.related_pin = related;
  arc.kind = kind;
  arc.sense = sense;
  for (const auto* run : runs)
    for (size_t edge = 0; edge < run->second.size(); ++edge) {
      const EdgeTables& tables = run->second[edge];
      if (run->first.output_rises[edge]) {
        arc.cell_rise = tables.delay;
        arc.rise_transition = tables.slew;
        arc.rise_power = tables.energy;
      } else {
        arc.cell_fall = tables.delay;
        arc.fall_transition = tables.slew;
        arc.fall_power = tables.energy;
      }
    }
  return arc;
}

// a pulse table searched by clock slew alone, as Liberty's one-dimensional table
Table pulse_table(const Table& searched) {
  Table out;
  out.index_1 = searched.index_2;
  for (double value : searched.values.at(0)) out.values.push_back({value});
  return out;
}

// A boundary at which Q only just takes or keeps the data has no room for
// more load on Q, so its table states it capture_margin later.
Table with_margin(Table table, double margin) {
  for (std::vector<double>& row : table.values)
    for (double& value : row) {
      if (value <= 0) throw Error("a constraint that takes the capture margin must be positive, not " + plain(value));
      value *= 1 + margin;
    }
  return table;
}

// name, kind, area and pins, with the output's max_capacitance as searched
CellTiming cell_head(const CellJob& job, const CharacteriseSettings& s) {
  const CellUnderTest& cell = job.cell;
  const Logic& logic = cell.logic;
  CellTiming out;
  out.name = cell.recipe.name;
  out.kind = logic.kind;
  out.area = cell.area;
  out.clock = logic.clock;
  out.data = logic.data;
  out.output = logic.output;
  out.reset = logic.reset;

  for (const std::string& input : cell.inputs) {
    PinTiming pin;
    pin.name = input;
    pin.clock = input == logic.clock;
    pin.max_transition = pin.clock && logic.clock_max_transition > 0 ? logic.clock_max_transition : s.slews.back();
    for (const auto& [name, capacitance] : job.capacitances)
      if (name == input) {
        pin.rise_capacitance = capacitance.first;
        pin.fall_capacitance = capacitance.second;
      }
    out.pins.push_back(pin);
  }
  PinTiming output;
  output.name = logic.output;
  output.input = false;
  output.max_capacitance = job.max_capacitance > 0 ? job.max_capacitance : s.max_capacitance;
  output.function = logic.kind == CellKind::Combinational ? logic.function : "IQ";
  out.pins.push_back(output);
  return out;
}

// setup, hold, pulse width, recovery and removal
std::vector<Arc> constraint_arcs(const CellJob& job) {
  const Logic& logic = job.cell.logic;
  double margin = job.bench->settings().capture_margin;
  std::vector<Arc> out;
  if (logic.kind != CellKind::Combinational) {
    bool latch = logic.kind == CellKind::Latch;
    for (Check check : {Check::Setup, Check::Hold}) {
      Arc arc;
      arc.pin = logic.data;
      arc.related_pin = logic.clock;
      if (check == Check::Setup) arc.kind = latch ? ArcKind::SetupFalling : ArcKind::SetupRising;
      else arc.kind = latch ? ArcKind::HoldFalling : ArcKind::HoldRising;
      for (const auto& [run, table] : job.constraints)
        if (run.check == check)
          (run.value ? arc.rise_constraint : arc.fall_constraint) =
              latch && check == Check::Setup ? with_margin(table, margin) : table;
      out.push_back(arc);
    }
    for (const std::string& pin : {logic.clock, logic.reset}) {
      if (pin.empty()) continue;
      Arc pulse;
      pulse.pin = pin;
      pulse.related_pin = pin;
      pulse.kind = ArcKind::MinPulseWidth;
      for (const auto& [run, table] : job.constraints) {
        if (run.check != Check::Pulse || run.pin != pin) continue;
        Table& slot = run.high_pulse ? pulse.rise_constraint : pulse.fall_constraint;
        Table flat = with_margin(pulse_table(table), margin);
        slot = slot.empty() ? flat : greater_entries(slot, flat);
      }
      if (pin == logic.clock || !pulse.fall_constraint.empty()) out.push_back(pulse);
    }
  }

  // the reset's release against the rising clock
  if (!logic.reset.empty())
    for (Check check : {Check::Recovery, Check::Removal}) {
      Arc arc;
      arc.pin = logic.reset;
      arc.related_pin = logic.clock;
      arc.kind = check == Check::Recovery ? ArcKind::RecoveryRising : ArcKind::RemovalRising;
      for (const auto& [run, table] : job.constraints)
        if (run.check == check) arc.rise_constraint = check == Check::Removal ? with_margin(table, margin) : table;
      if (!arc.rise_constraint.empty()) out.push_back(arc);
    }

  return out;
}

CellTiming assemble(const CellJob& job, const CharacteriseSettings& s) {
  const Logic& logic = job.cell.logic;
  CellTiming out = cell_head(job, s);

  // delays
  if (logic.kind == CellKind::Combinational) {
    for (const std::string& pin : function_pins(logic.function)) {
      std::vector<Arc> candidates;
      bool rises_with = false, falls_with = false;
      for (const auto& entry : job.delays) {
        if (entry.first.pin != pin) continue;
        if (entry.first.output_rises[0]) rises_with = true;
        else falls_with = true;
        Arc arc = delay_arc(job, pin, ArcKind::Combinational, Sense::NonUnate, {&entry});
        arc.when = when_of(entry.first.levels);
        candidates.push_back(arc);
      }
      if (candidates.empty()) continue;
      Sense sense = rises_with && falls_with ? Sense::NonUnate : rises_with ? Sense::PositiveUnate : Sense::NegativeUnate;
      Arc arc = candidates.size() == 1 ? candidates[0] : slowest_side_state(candidates);
      arc.when.clear();
      arc.sense = sense;
      out.arcs.push_back(arc);
    }
  } else {
    std::vector<const std::pair<DelayRun, std::vector<EdgeTables>>*> clock_runs;
    std::vector<Arc> clears;
    for (const auto& entry : job.delays) {
      if (entry.first.pin == logic.data) {
        out.arcs.push_back(delay_arc(job, logic.data, ArcKind::Combinational, Sense::PositiveUnate, {&entry}));
      } else if (entry.first.pin == logic.reset) {
        Arc arc = delay_arc(job, logic.reset, ArcKind::Clear, Sense::PositiveUnate, {&entry});
        arc.when = when_of(entry.first.levels);
        clears.push_back(arc);
      } else {
        clock_runs.push_back(&entry);
      }
    }
    out.arcs.push_back(delay_arc(job, logic.clock, ArcKind::RisingEdge, Sense::NonUnate, clock_runs));
    if (!clears.empty()) out.arcs.push_back(slowest_side_state(clears));
  }

  std::vector<Arc> constraints = constraint_arcs(job);
  out.arcs.insert(out.arcs.end(), constraints.begin(), constraints.end());

  out.passive = job.passive;
  out.leakage = job.leakage;
  return out;
}

// -----------------------------------------------------------------------------
// Max capacitance of Q
// -----------------------------------------------------------------------------
void write_load_record(const CellJob& job, const std::string& stopped) {
  const LoadSearch& search = *job.load_search;
  std::ofstream out(job.work + "/max_capacitance.toml");
  out << "# search of the output's max_capacitance by ocring characterise\n"
      << "cell   = \"" << job.cell.recipe.name << "\"\n"
      << "corner = \"" << job.corner.name << "\"\n"
      << "output = \"" << job.cell.logic.output << "\"\n";
  if (!stopped.empty()) {
    std::string text = stopped;
    std::replace(text.begin(), text.end(), '"', '\'');
    out << "stopped = \"" << text << "\"\n";
  }
  if (search.done()) out << "max_capacitance = " << plain(search.result()) << "  # pF\n";
  if (search.done()) out << "passing_load    = " << plain(search.result()) << "\n";
  if (search.failing()) out << "failing_load    = " << plain(*search.failing()) << "\n";
  if (search.binding()) {
    out << "binding_case    = \"" << job.load_cases[*search.binding()].name << "\"\n"
        << "binding_capture = " << plain(search.binding_capture()) << "  # at the failing load\n";
  }
  out << "rounds = " << search.rounds() << "\n"
      << "runs   = " << search.runs() << "\n";
  if (!out) throw Error("cannot write " + job.work + "/max_capacitance.toml");
}

void next_load_round(TaskPool& pool, CellJob& job) {
  const CharacteriseSettings& s = job.bench->settings();
  LoadSearch& search = *job.load_search;
  if (search.done()) {
    job.max_capacitance = search.result();
    write_load_record(job, "");
    return;
  }
  std::vector<const LoadCase*> cases;
  for (size_t k : search.trial().cases) cases.push_back(&job.load_cases[k]);
  std::vector<std::vector<const LoadCase*>> groups = families(cases);
  job.captures.assign(cases.size(), 0);
  job.decks_left = groups.size();
  double load = search.trial().load;
  size_t offset = 0;
  for (const auto& group : groups) {
    pool.add([&pool, &job, &s, group, offset, load]() {
      LoadDeck deck = load_deck(group, load, s, job.corner.vdd, job.cell.logic.output);
      std::vector<CaseResult> results = run_load_deck(*job.bench, deck);
      for (size_t k = 0; k < results.size(); ++k) job.captures[offset + k] = results[k].capture;
      if (--job.decks_left > 0) return;
      try {
        job.load_search->report(job.captures);
      } catch (const Error& error) {
        write_load_record(job, error.what());
        throw Error(job.cell.recipe.name + " at " + job.corner.name + ", max_capacitance of " + job.cell.logic.output +
                    ": " + error.what());
      }
      next_load_round(pool, job);
    }, true);
    offset += group.size();
  }
}

// The cases are read back from a Liberty of the constraints just found, so
// that the search sees exactly the values that the library will state.
void start_load_search(TaskPool& pool, CellJob& job, const std::string& library) {
  const CharacteriseSettings& s = job.bench->settings();
  std::string folder = job.work + "/max_capacitance";
  fs::create_directories(folder);
  CellTiming timing = cell_head(job, s);
  timing.arcs = constraint_arcs(job);
  std::string path = folder + "/constraints.lib";
  write_liberty(path, library, job.corner, {timing});
  job.load_cases = load_cases(read_liberty(path), job.cell.recipe.name, job.cell.logic);
  std::vector<std::string> names;
  for (const LoadCase& c : job.load_cases) names.push_back(c.name);
  job.load_search = std::make_unique<LoadSearch>(names, s.loads.front(), s.storage_ceiling, s.max_capacitance_step);
  next_load_round(pool, job);
}

// -----------------------------------------------------------------------------
// Pool
// -----------------------------------------------------------------------------
// The constraint searches of every cell go ahead of the tables. Once the last
// of a storage cell's searches is in, its load search starts, and each of its
// rounds goes ahead of the tables still waiting.
void run_jobs(int workers, std::vector<std::unique_ptr<CellJob>>& jobs, const std::string& library) {
  TaskPool pool(workers);
  std::vector<std::function<void()>> later;
  for (auto& job : jobs) {
    size_t searches = job->constraints.size();
    std::vector<std::function<void()>> own = cell_tasks(*job);
    bool load = job->with_load_search && job->cell.logic.kind != CellKind::Combinational && searches > 0;
    job->constraints_left = searches;
    for (size_t k = 0; k < searches; ++k) {
      if (!load) {
        pool.add(own[k]);
        continue;
      }
      CellJob* cell = job.get();
      pool.add([&pool, cell, task = own[k], &library]() {
        task();
        if (--cell->constraints_left == 0) pool.add([&pool, cell, &library]() { start_load_search(pool, *cell, library); }, true);
      });
    }
    later.insert(later.end(), own.begin() + searches, own.end());
  }
  for (auto& task : later) pool.add(task);
  pool.run();
}

}  // namespace

// -----------------------------------------------------------------------------
// Library
// -----------------------------------------------------------------------------
void characterise(const CharacteriseOptions& options) {
  CharacteriseSettings settings = read_characterise_settings(options.settings);
  Ngspice ngspice(options.work, pdk_root_from_environment());

  std::vector<size_t> corners;
  for (size_t k = 0; k < settings.corners.size(); ++k)
    if (options.corners.empty() ||
        std::find(options.corners.begin(), options.corners.end(), settings.corners[k].name) != options.corners.end())
      corners.push_back(k);
  if (corners.empty()) throw Error("no corner of " + settings.path + " was asked for");

  // cells with no MOS carry their area only and take no ngspice run
  std::vector<CellUnderTest> cells;
  std::vector<CellTiming> physical;
  for (const std::string& name : options.cells) {
    Recipe recipe = checked_recipe(options, name);
    if (!recipe.mos_free()) {
      cells.push_back(load_cell(options, recipe));
      continue;
    }
    CellTiming cell;
    cell.name = name;
    cell.area = lef_area(options.lef + "/" + name + ".lef");
    cell.filler = recipe.cell_class == CellClass::Spacer;
    cell.welltap = recipe.cell_class == CellClass::Welltap;
    physical.push_back(cell);
  }

  std::vector<std::unique_ptr<CellJob>> jobs;
  for (size_t corner : corners)
    for (const CellUnderTest& cell : cells) {
      auto job = std::make_unique<CellJob>();
      job->cell = cell;
      job->corner = settings.corners[corner];
      job->bench = std::make_unique<Bench>(job->cell, job->corner, ngspice, settings);
      job->work = options.work + "/" + cell.recipe.name + "/" + job->corner.name;
      plan_cell(*job, settings);
      jobs.push_back(std::move(job));
    }
  run_jobs(options.jobs, jobs, settings.library);

  fs::create_directories(options.out);
  size_t index = 0;
  for (size_t corner : corners) {
    std::vector<CellTiming> timing;
    for (size_t k = 0; k < cells.size(); ++k) timing.push_back(assemble(*jobs[index++], settings));
    timing.insert(timing.end(), physical.begin(), physical.end());
    std::string name = settings.liberty_names[corner];
    write_liberty(options.out + "/" + name + ".lib", name, settings.corners[corner], timing);
    std::cout << "wrote " << options.out << "/" << name << ".lib\n";
  }
}

CellTiming characterise_cell(const CharacteriseOptions& options, const CharacteriseSettings& settings,
                             const std::string& cell, const Corner& corner, const std::vector<std::string>& only) {
  Ngspice ngspice(options.work, pdk_root_from_environment());
  std::vector<std::unique_ptr<CellJob>> jobs;
  auto job = std::make_unique<CellJob>();
  job->cell = load_cell(options, checked_recipe(options, cell));
  job->corner = corner;
  job->bench = std::make_unique<Bench>(job->cell, job->corner, ngspice, settings);
  job->work = options.work + "/" + cell + "/" + corner.name;
  plan_cell(*job, settings);
  narrow(*job, only);
  jobs.push_back(std::move(job));
  run_jobs(options.jobs, jobs, settings.library);
  return assemble(*jobs[0], settings);
}

}  // namespace ocring
