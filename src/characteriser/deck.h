// -----------------------------------------------------------------------------
// deck.h  ngspice decks of one cell at one corner
// -----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <filesystem>
#include <iomanip>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "characterise.h"
#include "logic.h"
#include "ngspice.h"
#include "recipe.h"
#include "template.h"
#include "text.h"

namespace ocring {

// -----------------------------------------------------------------------------
// Cell under test
// -----------------------------------------------------------------------------
struct CellUnderTest {
  Recipe recipe;
  Logic logic;
  std::string netlist;              // absolute path of the extracted netlist
  std::vector<std::string> ports;   // its order
  std::vector<std::string> inputs;
  double area = 0;
};

// A cell of a recipe with a [logic] table in the given netlist, whose pins
// must all be ports of its subcircuit; the area is left at 0.
inline CellUnderTest cell_under_test(const Recipe& recipe, const std::string& netlist) {
  CellUnderTest cell;
  cell.recipe = recipe;
  if (!cell.recipe.logic) throw Error(cell.recipe.path + ": no [logic], so the cell cannot be characterised");
  cell.logic = *cell.recipe.logic;
  cell.netlist = std::filesystem::absolute(netlist).string();
  cell.ports = subckt_ports(read_text(cell.netlist, "netlist (run signoff extract first)"), recipe.name, cell.netlist);
  for (const Pin& pin : cell.recipe.pins)
    if (pin.direction == Direction::Input) cell.inputs.push_back(pin.name);
  for (const Pin& pin : cell.recipe.pins)
    if (std::find(cell.ports.begin(), cell.ports.end(), pin.name) == cell.ports.end())
      throw Error(cell.netlist + ": pin " + pin.name + " is not a port");
  return cell;
}

inline std::string ns(double value) {
  std::ostringstream out;
  out << std::setprecision(9) << value << "n";
  return out.str();
}

// -----------------------------------------------------------------------------
// Decks
// -----------------------------------------------------------------------------
// Transients run this far past a point's stop, so that no measure ends on
// the last time step, where ngspice finds nothing.
const double run_over = 0.2;

// A measure's vector shadows a node of the same name, so every figure takes a
// prefix that no net carries.
inline std::string vector_name(const std::string& figure) { return "m_" + figure; }

// An input with a start level and a number of edges at alternate levels. Each
// edge k starts at parameter PIN_tK (ns) and lasts PIN_r, the whole ramp.
struct Wave {
  std::string pin;
  int level = 0;
  int edges = 0;
  bool pulse = false;  // see pulse_params
};

struct Point {
  std::map<std::string, double> params;
  double stop = 0;
  double max_step = 0;                // the settings' own where 0
  std::vector<std::string> measures;  // control lines
  std::vector<std::string> figures;   // names that the measures define
};

struct Deck {
  std::string title;
  std::vector<Wave> waves;
  std::map<std::string, int> levels;  // inputs held constant
  std::optional<int> stored;          // output value that the .ic sets
  std::vector<Point> points;
};

class Bench {
 public:
  // The corner's own model lines where header is empty, else the given text
  // (signoff's header of a corner).
  Bench(const CellUnderTest& cell, const Corner& corner, const Ngspice& ngspice, const CharacteriseSettings& settings,
        const std::string& header = "")
      : cell_(cell), corner_(corner), ngspice_(ngspice), settings_(settings),
        header_(header.empty() ? ngspice.header(corner) : header) {}

  double vdd() const { return corner_.vdd; }
  const CharacteriseSettings& settings() const { return settings_; }
  const CellUnderTest& cell() const { return cell_; }

  std::string text(const Deck& deck) const {
    std::ostringstream out;
    out << "* " << cell_.recipe.name << " " << deck.title << " at " << corner_.name << "\n"
        << header_ << ".include " << cell_.netlist << "\n\n";

    // parameters, first point's values
    std::map<std::string, double> first = deck.points.empty() ? std::map<std::string, double>{} : deck.points[0].params;
    if (!first.empty()) {
      out << ".param";
      for (const auto& [name, value] : first) out << " " << name << "=" << plain(value);
      out << "\n";
    }

    // supplies and inputs
    out << "Vdd vdd 0 {vdd}\n";
    for (const Wave& wave : deck.waves) {
      std::string node = lower(wave.pin);
      if (wave.pulse) {
        std::string peak = wave.level ? "{vdd*(1-" + node + "_pk)}" : "{vdd*" + node + "_pk}";
        out << "V" << node << " " << node << " 0 pwl(0 " << level(wave.level) << " {" << node << "_t0*1n} "
            << level(wave.level) << " {(" << node << "_t0+" << node << "_rr)*1n} " << peak << " {(" << node << "_t0+"
            << node << "_rr+" << node << "_pl)*1n} " << peak << " {(" << node << "_t0+2*" << node << "_rr+" << node
            << "_pl)*1n} " << level(wave.level) << ")\n";
        continue;
      }
      out << "V" << node << " " << node << " 0 pwl(0 " << level(wave.level);
      int current = wave.level;
      for (int edge = 0; edge < wave.edges; ++edge) {
        std::string start = node + "_t" + std::to_string(edge);
        int next = 1 - current;
        out << " {" << start << "*1n} " << level(current) << " {(" << start << "+" << node << "_r)*1n} "
            << level(next);
        current = next;
      }
      out << ")\n";
    }
    for (const auto& [pin, value] : deck.levels) out << "V" << lower(pin) << " " << lower(pin) << " 0 " << level(value) << "\n";

    // cell and load
    out << "X1";
    for (const std::string& port : cell_.ports) {
      if (port == cell_.recipe.power) out << " vdd";
      else if (port == cell_.recipe.ground) out << " 0";
      else out << " " << lower(port);
    }
    out << " " << cell_.recipe.name << "\n";
    out << "Cload " << lower(cell_.logic.output) << " 0 {cl*1p}\n";
    if (deck.stored && !starts_cleared(deck)) {
      out << ".ic";
      for (const auto& [net, value] : cell_.logic.state) {
        int stored = *deck.stored ? value : 1 - value;
        std::string node = net == cell_.logic.output ? lower(net) : "x1." + lower(net);
        out << " v(" << node << ")=" << level(stored);
      }
      out << "\n";
    }

    // one transient a point
    out << "\n.control\n";
    for (size_t index = 0; index < deck.points.size(); ++index) {
      const Point& point = deck.points[index];
      for (const auto& [name, value] : point.params) out << "alterparam " << name << " = " << plain(value) << "\n";
      out << "reset\n"
          << "tran " << ns(settings_.step) << " " << ns(point.stop + run_over) << " 0 "
          << ns(point.max_step > 0 ? point.max_step : settings_.max_step) << "\n";
      for (const std::string& name : point.figures) out << "let " << vector_name(name) << " = -1e30\n";
      for (const std::string& line : point.measures) out << line << "\n";
      for (const std::string& name : point.figures)
        out << "echo \"ocring " << index << " " << name << " = $&" << vector_name(name) << "\"\n";
      out << "destroy all\n";
    }
    out << "echo \"ocring end\"\nquit\n.endc\n.end\n";
    return out.str();
  }

  SpiceLog run(const std::string& name, const Deck& deck) const { return run_text(name, text(deck)); }

  SpiceLog run_text(const std::string& name, const std::string& deck) const {
    return ngspice_.run(cell_.recipe.name + "/" + corner_.name + "/" + name, deck);
  }

  const std::string& header() const { return header_; }

  std::string level(int value) const { return value ? plain(corner_.vdd) : "0"; }

  // A run that starts with the reset asserted takes its state from the
  // operating point. The .ic would set the nodes between the reset devices
  // and their stacks to levels they never reach, and while the reset holds
  // nothing discharges them.
  bool starts_cleared(const Deck& deck) const {
    const std::string& reset = cell_.logic.reset;
    if (reset.empty()) return false;
    std::optional<int> start;
    if (deck.levels.count(reset)) start = deck.levels.at(reset);
    for (const Wave& wave : deck.waves)
      if (wave.pin == reset) start = wave.level;
    if (!start) throw Error(cell_.recipe.name + " " + deck.title + ": reset " + reset + " is not driven");
    if (*start == 0 && deck.stored && *deck.stored != 0)
      throw Error(cell_.recipe.name + " " + deck.title + ": a stored 1 under an asserted reset");
    return *start == 0;
  }

 private:
  const CellUnderTest& cell_;
  const Corner& corner_;
  const Ngspice& ngspice_;
  const CharacteriseSettings& settings_;
  std::string header_;
};

// measure lines, times in ns
struct Measures {
  Point& point;
  double vdd;

  void cross(const std::string& name, const std::string& pin, double fraction, bool rise, double after) {
    point.measures.push_back("meas tran " + vector_name(name) + " when v(" + lower(pin) + ")=" + plain(fraction * vdd) +
                             (rise ? " rise=1" : " fall=1") + " td=" + ns(after));
    point.figures.push_back(name);
  }
  void charge(const std::string& name, const std::string& source, double from, double to) {
    point.measures.push_back("meas tran " + vector_name(name) + " integ i(" + source + ") from=" + ns(from) + " to=" + ns(to));
    point.figures.push_back(name);
  }
  void average(const std::string& name, const std::string& source, double from, double to) {
    point.measures.push_back("meas tran " + vector_name(name) + " avg i(" + source + ") from=" + ns(from) + " to=" + ns(to));
    point.figures.push_back(name);
  }
  void value(const std::string& name, const std::string& pin, double at) {
    point.measures.push_back("meas tran " + vector_name(name) + " find v(" + lower(pin) + ") at=" + ns(at));
    point.figures.push_back(name);
  }
  void extreme(const std::string& name, const std::string& pin, bool maximum, double from, double to) {
    point.measures.push_back("meas tran " + vector_name(name) + (maximum ? " max v(" : " min v(") + lower(pin) + ") from=" +
                             ns(from) + " to=" + ns(to));
    point.figures.push_back(name);
  }
};

const double missing = -1e29;

inline double figure(const SpiceLog& log, int point, const std::string& name, const std::string& what) {
  double value = log.at(point, name);
  if (value < missing) throw Error(what + ": measure " + name + " found no crossing at point " + std::to_string(point));
  return value;
}

// A pulse of 50 % width x from edges of the given ramp. One narrower than
// the ramp is clipped to a triangle of the same slopes, whose peak falls short
// of the rail, since a clock that slow cannot make it any other way.
inline void pulse_params(Point& point, const std::string& node, double start, double ramp, double x) {
  double rise = x >= ramp ? ramp : (ramp + x) / 2;
  point.params[node + "_t0"] = start;
  point.params[node + "_rr"] = rise;
  point.params[node + "_pl"] = std::max(x - ramp, 1e-4);
  point.params[node + "_pk"] = rise / ramp;
}

}  // namespace ocring
