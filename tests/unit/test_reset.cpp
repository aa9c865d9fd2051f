// -----------------------------------------------------------------------------
// test_reset.cpp  flip-flop with reset against its own ngspice runs
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "characterise.h"
#include "ngspice.h"
#include "template.h"
#include "text.h"

using namespace ocring;

namespace {

const std::string root = OCRING_SOURCE_DIR;
const std::string cases = root + "/tests/cases";

// -----------------------------------------------------------------------------
// One characterisation of the trial
// -----------------------------------------------------------------------------
// The trial has no layout, so it is characterised on its schematic, and a
// stand-in LEF gives the area, which nothing here reads.
CharacteriseSettings trial_settings() {
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  s.slews = {0.0966};
  s.capped_slews = {0.0966, 0.50};
  s.loads = {0.0234};
  s.constraint_slews = {0.0186};
  s.capped_constraint_slews = {0.0186, 0.50};
  return s;
}

const CellTiming& trial() {
  static const CellTiming timing = [] {
    CharacteriseSettings s = trial_settings();
    CharacteriseOptions options;
    options.cells_folder = cases;
    options.extracted = cases;
    options.lef = testing::TempDir() + "/reset_lef";
    options.work = testing::TempDir() + "/reset_characterise";
    options.jobs = 2;
    std::filesystem::create_directories(options.lef);
    std::ofstream(options.lef + "/trial_dfrq.lef") << "MACRO trial_dfrq\n  SIZE 19.2 BY 6.72 ;\nEND trial_dfrq\n";
    return characterise_cell(options, s, "trial_dfrq", s.corners[0],
                             {"clear", "recovery", "removal", "reset_pulse", "capacitance", "passive", "leakage",
                              "delay_clk_rise", "setup_rise", "hold_fall", "pulse_high_store1"});
  }();
  return timing;
}

const Arc& arc_of(const CellTiming& cell, ArcKind kind, const std::string& pin) {
  for (const Arc& arc : cell.arcs)
    if (arc.kind == kind && arc.pin == pin) return arc;
  throw Error("no such arc on " + pin);
}

Corner typical() { return trial_settings().corners[0]; }

// -----------------------------------------------------------------------------
// Decks written here
// -----------------------------------------------------------------------------
// Every instance has its own sources, named by its tag, and its own figures.
// Times in ns.
struct Instance {
  std::string tag;
  std::string clock, data, reset;  // source text after "0 "
  bool stored_one = false;         // slave and master set to hold a 1
};

std::string level(int value, double vdd) { return value ? plain(vdd) : "0"; }

// a straight ramp from `from` to the other rail, centred at `middle`
std::string ramp(int from, double middle, double slew, double vdd) {
  double width = slew / 0.6;
  return "pwl(0 " + level(from, vdd) + " " + plain(middle - width / 2) + "n " + level(from, vdd) + " " +
         plain(middle + width / 2) + "n " + level(1 - from, vdd) + ")";
}

// a low pulse whose 50 % points lie `width` apart from `start`, edges of one slew
std::string low_pulse(double start, double width, double slew, double vdd) {
  double edge = slew / 0.6;
  if (width < edge) throw Error("pulse narrower than its edge");
  return "pwl(0 " + plain(vdd) + " " + plain(start - edge / 2) + "n " + plain(vdd) + " " + plain(start + edge / 2) +
         "n 0 " + plain(start + width - edge / 2) + "n 0 " + plain(start + width + edge / 2) + "n " + plain(vdd) + ")";
}

std::string deck(const std::vector<Instance>& instances, double load, double stop,
                 const std::vector<std::string>& measures, const std::vector<std::string>& figures) {
  Ngspice ngspice(testing::TempDir() + "/reset_decks", pdk_root_from_environment());
  double vdd = typical().vdd;
  std::ostringstream out;
  out << "* trial_dfrq reset check\n" << ngspice.header(typical()) << ".include " << cases << "/trial_dfrq.spice\n\n"
      << "Vdd vdd 0 " << plain(vdd) << "\n";
  for (const Instance& i : instances) {
    out << "Vclk_" << i.tag << " clk_" << i.tag << " 0 " << i.clock << "\n"
        << "Vd_" << i.tag << " d_" << i.tag << " 0 " << i.data << "\n"
        << "Vrb_" << i.tag << " rb_" << i.tag << " 0 " << i.reset << "\n"
        << "X" << i.tag << " clk_" << i.tag << " d_" << i.tag << " rb_" << i.tag << " q_" << i.tag
        << " vdd 0 trial_dfrq\n"
        << "Cq_" << i.tag << " q_" << i.tag << " 0 " << plain(load) << "p\n";
    if (i.stored_one) {
      std::string x = "x" + i.tag + ".";
      out << ".ic v(q_" << i.tag << ")=" << plain(vdd) << " v(" << x << "qb)=0 v(" << x << "xs)=" << plain(vdd) << " v("
          << x << "m)=" << plain(vdd) << " v(" << x << "xm)=0 v(" << x << "fm)=0\n";
    }
  }
  out << "\n.control\ntran 1p " << plain(stop) << "n 0 2p\n";
  for (const std::string& name : figures) out << "let f_" << name << " = -1e30\n";
  for (const std::string& line : measures) out << line << "\n";
  for (const std::string& name : figures) out << "echo \"ocring " << name << " = $&f_" << name << "\"\n";
  out << "echo \"ocring end\"\nquit\n.endc\n.end\n";
  return out.str();
}

SpiceLog run(const std::string& name, const std::vector<Instance>& instances, double load, double stop,
             const std::vector<std::string>& measures, const std::vector<std::string>& figures) {
  Ngspice ngspice(testing::TempDir() + "/reset_decks", pdk_root_from_environment());
  return ngspice.run(name, deck(instances, load, stop, measures, figures));
}

double half() { return typical().vdd / 2; }

std::string crossing(const std::string& figure, const std::string& node, bool rise, double after = 0) {
  return "meas tran f_" + figure + " when v(" + node + ")=" + plain(half()) + (rise ? " rise=1" : " fall=1") +
         " td=" + plain(after) + "n";
}

std::string value_at(const std::string& figure, const std::string& node, double at) {
  return "meas tran f_" + figure + " find v(" + node + ") at=" + plain(at) + "n";
}

std::string highest(const std::string& figure, const std::string& node, double from, double to) {
  return "meas tran f_" + figure + " max v(" + node + ") from=" + plain(from) + "n to=" + plain(to) + "n";
}

// 30 % short of a constraint, on either side of zero
double short_of(double value) { return value - 0.3 * std::abs(value); }

}  // namespace

// -----------------------------------------------------------------------------
// Tables
// -----------------------------------------------------------------------------
TEST(Reset, TrialTablesHaveTheirIndicesAndSides) {
  const CellTiming& cell = trial();
  EXPECT_EQ(cell.reset, "RESET_B");

  const Arc& clear = arc_of(cell, ArcKind::Clear, "Q");
  EXPECT_EQ(clear.related_pin, "RESET_B");
  EXPECT_EQ(clear.sense, Sense::PositiveUnate);
  EXPECT_TRUE(clear.when.empty());
  EXPECT_TRUE(clear.cell_rise.empty());
  EXPECT_TRUE(clear.rise_transition.empty());
  EXPECT_EQ(clear.cell_fall.index_1, std::vector<double>{0.0966});
  EXPECT_EQ(clear.cell_fall.index_2, std::vector<double>{0.0234});
  EXPECT_GT(clear.fall_transition.values[0][0], 0.0);
  EXPECT_GT(clear.fall_power.values[0][0], 0.0);

  for (ArcKind kind : {ArcKind::RecoveryRising, ArcKind::RemovalRising}) {
    const Arc& arc = arc_of(cell, kind, "RESET_B");
    EXPECT_EQ(arc.related_pin, "CLK");
    EXPECT_TRUE(arc.fall_constraint.empty());
    EXPECT_EQ(arc.rise_constraint.index_1, std::vector<double>{0.0186});
    EXPECT_EQ(arc.rise_constraint.index_2, (std::vector<double>{0.0186, 0.50}));
  }
  const Arc& width = arc_of(cell, ArcKind::MinPulseWidth, "RESET_B");
  EXPECT_EQ(width.related_pin, "RESET_B");
  EXPECT_TRUE(width.rise_constraint.empty());
  EXPECT_EQ(width.fall_constraint.index_1, std::vector<double>{0.0186});
  EXPECT_TRUE(width.fall_constraint.index_2.empty());

  // the reset's pin, its passive energy over a stored 0, and no stored 1 while it holds
  for (const PinTiming& pin : cell.pins)
    if (pin.name == "RESET_B") {
      EXPECT_FALSE(pin.clock);
      EXPECT_GT(pin.rise_capacitance, 0.001);
      EXPECT_LT(pin.rise_capacitance, 0.01);
      EXPECT_GT(pin.fall_capacitance, 0.001);
      EXPECT_LT(pin.fall_capacitance, 0.01);
    }
  ASSERT_EQ(cell.passive.size(), 3u);
  EXPECT_EQ(cell.passive[2].pin, "RESET_B");
  EXPECT_EQ(cell.leakage.size(), 12u);
  for (const Leakage& state : cell.leakage) {
    if (state.when.find("!RESET_B") != std::string::npos) EXPECT_NE(state.when.find("!Q"), std::string::npos) << state.when;
    EXPECT_GT(state.power, 0.0) << state.when;
  }

  std::cout << "trial_dfrq at tt: clear " << clear.cell_fall.values[0][0] << " ns (RESET_B 0.0966 ns, 23.4 fF), slew "
            << clear.fall_transition.values[0][0] << " ns; recovery " << arc_of(cell, ArcKind::RecoveryRising, "RESET_B").rise_constraint.values[0][0]
            << " / " << arc_of(cell, ArcKind::RecoveryRising, "RESET_B").rise_constraint.values[0][1] << " ns, removal "
            << arc_of(cell, ArcKind::RemovalRising, "RESET_B").rise_constraint.values[0][0] << " / "
            << arc_of(cell, ArcKind::RemovalRising, "RESET_B").rise_constraint.values[0][1]
            << " ns (RESET_B 0.0186 ns, CLK 0.0186 / 0.50 ns); low pulse " << width.fall_constraint.values[0][0] << " ns\n";
}

// One run of each bench of a flip-flop with no reset goes through on the
// trial with RESET_B held at 1, where a floating or asserted reset would
// leave Q at 0 and fail it.
TEST(Reset, TrialClockBenchesRunWithTheResetInactive) {
  const CellTiming& cell = trial();
  const Arc& edge = arc_of(cell, ArcKind::RisingEdge, "Q");
  ASSERT_EQ(edge.cell_rise.values.size(), 2u);
  for (const auto& row : edge.cell_rise.values) EXPECT_GT(row[0], 0.05);
  EXPECT_EQ(arc_of(cell, ArcKind::SetupRising, "D").rise_constraint.values.size(), 1u);
  EXPECT_EQ(arc_of(cell, ArcKind::HoldRising, "D").fall_constraint.values.size(), 1u);
  const Arc& width = arc_of(cell, ArcKind::MinPulseWidth, "CLK");
  ASSERT_FALSE(width.rise_constraint.empty());
  EXPECT_GT(width.rise_constraint.values[0][0], 0.0);
}

// -----------------------------------------------------------------------------
// Clear
// -----------------------------------------------------------------------------
// Four instances, CLK and D at each level, each holding a 1 until RESET_B
// falls at 2 ns. The table holds the slowest of them.
TEST(Reset, TrialQFallsAfterTheResetAtBothClockLevelsAsASecondRunFinds) {
  double vdd = typical().vdd, slew = 0.0966, load = 0.0234;
  std::vector<Instance> instances;
  std::vector<std::string> measures, figures;
  for (int clock : {0, 1})
    for (int data : {0, 1}) {
      std::string tag = "c" + std::to_string(clock) + "d" + std::to_string(data);
      instances.push_back({tag, level(clock, vdd), level(data, vdd), ramp(1, 2.0, slew, vdd), true});
      measures.push_back(value_at("before_" + tag, "q_" + tag, 1.9));
      measures.push_back(crossing("out_" + tag, "q_" + tag, false, 1.0));
      measures.push_back(value_at("end_" + tag, "q_" + tag, 5.0));
      for (const char* figure : {"before_", "out_", "end_"}) figures.push_back(figure + tag);
    }
  SpiceLog log = run("clear", instances, load, 5.2, measures, figures);

  double slowest = 0;
  for (const Instance& instance : instances) {
    const std::string& tag = instance.tag;
    EXPECT_NEAR(log.at("before_" + tag), vdd, 0.01 * vdd) << tag;
    EXPECT_LT(log.at("end_" + tag), 0.01 * vdd) << tag;
    double delay = log.at("out_" + tag) * 1e9 - 2.0;
    EXPECT_GT(delay, 0.02) << tag;
    slowest = std::max(slowest, delay);
  }
  double table = arc_of(trial(), ArcKind::Clear, "Q").cell_fall.values[0][0];
  EXPECT_NEAR(table, slowest, 0.05 * slowest) << table << " ns against " << slowest << " ns";
}

// -----------------------------------------------------------------------------
// Recovery, removal and pulse width
// -----------------------------------------------------------------------------
// CLK rises at 3 ns with D = 1, RESET_B rises the given time ahead of it
// (recovery) or after it (removal). Each column of the table is run at its
// value and 30 % short of it.
namespace {
struct Release {
  double clock_slew, reset_slew, value;
};

std::vector<Release> releases(ArcKind kind) {
  const Table& table = arc_of(trial(), kind, "RESET_B").rise_constraint;
  std::vector<Release> out;
  for (size_t j = 0; j < table.index_2.size(); ++j) out.push_back({table.index_2[j], table.index_1[0], table.values[0][j]});
  return out;
}
}  // namespace

// Captured means that Q rises within 10 % over its delay with the reset
// released 2 ns ahead, as the search judges it.
TEST(Reset, TrialRecoveryCapturesAtItsValueAndIsDisturbedThirtyPercentShort) {
  double vdd = typical().vdd;
  int column = 0;
  for (const Release& release : releases(ArcKind::RecoveryRising)) {
    std::vector<Instance> instances;
    std::vector<std::string> measures, figures;
    std::vector<std::pair<std::string, double>> ahead{{"settled", 2.0}, {"at", release.value}, {"short", short_of(release.value)}};
    for (const auto& [tag, time] : ahead) {
      instances.push_back({tag, ramp(0, 3.0, release.clock_slew, vdd), level(1, vdd),
                           ramp(0, 3.0 - time, release.reset_slew, vdd), false});
      measures.push_back(crossing("out_" + tag, "q_" + tag, true, 0.5));
      measures.push_back(value_at("end_" + tag, "q_" + tag, 5.5));
      figures.push_back("out_" + tag);
      figures.push_back("end_" + tag);
    }
    std::string name = "recovery_" + std::to_string(column++);
    SpiceLog log = run(name, instances, 0.001, 5.7, measures, figures);
    std::string what = name + " at " + plain(release.value) + " ns";

    double settled = log.at("out_settled") * 1e9 - 3.0;
    ASSERT_GT(settled, 0) << what;
    ASSERT_GT(log.at("end_settled"), 0.9 * vdd) << what;
    double limit = 3.0 + 1.1 * settled;
    EXPECT_GT(log.at("end_at"), 0.9 * vdd) << what;
    EXPECT_GT(log.at("out_at"), 0) << what;
    EXPECT_LE(log.at("out_at") * 1e9, limit) << what;
    bool late = log.at("out_short") < -1e29 || log.at("out_short") * 1e9 > limit;
    EXPECT_TRUE(late) << what << ": Q rose at " << log.at("out_short") * 1e9 << " ns 30 % short, limit " << limit << " ns";
  }
}

// Held means that Q never moves 10 % of VDD off 0, as the search judges it.
TEST(Reset, TrialRemovalHoldsAtItsValueAndIsDisturbedThirtyPercentShort) {
  double vdd = typical().vdd;
  int column = 0;
  for (const Release& release : releases(ArcKind::RemovalRising)) {
    std::vector<Instance> instances;
    std::vector<std::string> measures, figures;
    for (const auto& [tag, time] : std::vector<std::pair<std::string, double>>{{"at", release.value}, {"short", short_of(release.value)}}) {
      instances.push_back({tag, ramp(0, 3.0, release.clock_slew, vdd), level(1, vdd),
                           ramp(0, 3.0 + time, release.reset_slew, vdd), false});
      measures.push_back(highest("top_" + tag, "q_" + tag, 1.0, 5.5));
      figures.push_back("top_" + tag);
    }
    std::string name = "removal_" + std::to_string(column++);
    SpiceLog log = run(name, instances, 0.001, 5.7, measures, figures);
    std::string what = name + " at " + plain(release.value) + " ns";
    EXPECT_LT(log.at("top_at"), 0.1 * vdd) << what;
    EXPECT_GT(log.at("top_short"), 0.1 * vdd) << what;
  }
}

// A stored 1 with D = 1, cleared by a low pulse at 2 ns at either clock level.
// The table holds the wider of the two, so 30 % short of it at least one
// clock level keeps its 1.
TEST(Reset, TrialResetPulseClearsAtItsWidthAndNotThirtyPercentShort) {
  double vdd = typical().vdd;
  const Table& table = arc_of(trial(), ArcKind::MinPulseWidth, "RESET_B").fall_constraint;
  double slew = table.index_1[0], width = table.values[0][0];
  std::vector<Instance> instances;
  std::vector<std::string> measures, figures;
  for (int clock : {0, 1})
    for (const auto& [name, time] : std::vector<std::pair<std::string, double>>{{"at", width}, {"short", short_of(width)}}) {
      std::string tag = name + std::to_string(clock);
      instances.push_back({tag, level(clock, vdd), level(1, vdd), low_pulse(2.0, time, slew, vdd), true});
      measures.push_back(value_at("before_" + tag, "q_" + tag, 1.9));
      measures.push_back(value_at("end_" + tag, "q_" + tag, 4.0));
      figures.push_back("before_" + tag);
      figures.push_back("end_" + tag);
    }
  SpiceLog log = run("pulse", instances, 0.001, 4.2, measures, figures);
  for (const Instance& instance : instances) EXPECT_GT(log.at("before_" + instance.tag), 0.9 * vdd) << instance.tag;
  EXPECT_LT(log.at("end_at0"), 0.1 * vdd);
  EXPECT_LT(log.at("end_at1"), 0.1 * vdd);
  EXPECT_TRUE(log.at("end_short0") > 0.9 * vdd || log.at("end_short1") > 0.9 * vdd)
      << log.at("end_short0") << " V and " << log.at("end_short1") << " V after a pulse of " << short_of(width) << " ns";
}
