// -----------------------------------------------------------------------------
// test_constraint_load.cpp  constraints with Q at its load
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include <toml++/toml.hpp>

#include "characterise.h"
#include "constraint_load.h"
#include "deck.h"
#include "liberty.h"
#include "ngspice.h"
#include "race.h"
#include "recipe.h"
#include "template.h"
#include "text.h"

using namespace ocring;

namespace {

const std::string root = OCRING_SOURCE_DIR;

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// -----------------------------------------------------------------------------
// Synthetic flip-flop with reset
// -----------------------------------------------------------------------------
// Every entry differs, so a wrong pick shows in the values.
Table grid(double base) {
  return Table{{0.02, 0.3}, {0.02, 0.5}, {{base, base + 0.01}, {base + 0.02, base + 0.03}}};
}

Table width(double base, const std::vector<double>& slews) {
  Table table{slews, {}, {}};
  for (size_t k = 0; k < slews.size(); ++k) table.values.push_back({base + 0.01 * k});
  return table;
}

Arc constraint(const std::string& pin, const std::string& related, ArcKind kind, double rise, double fall) {
  Arc arc;
  arc.pin = pin;
  arc.related_pin = related;
  arc.kind = kind;
  arc.rise_constraint = grid(rise);
  if (fall != 0) arc.fall_constraint = grid(fall);
  return arc;
}

std::string flop_liberty() {
  CellTiming cell;
  cell.name = "dffr";
  cell.kind = CellKind::FlipFlop;
  cell.area = 10;
  cell.clock = "CLK";
  cell.data = "D";
  cell.output = "Q";
  cell.reset = "RESET_B";
  for (const std::string& name : {"CLK", "D", "RESET_B"}) {
    PinTiming pin;
    pin.name = name;
    pin.clock = name == "CLK";
    pin.max_transition = 1.0;
    cell.pins.push_back(pin);
  }
  PinTiming q;
  q.name = "Q";
  q.input = false;
  q.max_capacitance = 0.17;
  q.function = "IQ";
  cell.pins.push_back(q);

  cell.arcs.push_back(constraint("D", "CLK", ArcKind::SetupRising, 0.20, 0.30));
  cell.arcs.push_back(constraint("D", "CLK", ArcKind::HoldRising, -0.10, -0.20));
  Arc clock;
  clock.pin = clock.related_pin = "CLK";
  clock.kind = ArcKind::MinPulseWidth;
  clock.rise_constraint = width(0.40, {0.02, 0.5});
  clock.fall_constraint = width(0.60, {0.02, 0.5});
  cell.arcs.push_back(clock);
  Arc reset;
  reset.pin = reset.related_pin = "RESET_B";
  reset.kind = ArcKind::MinPulseWidth;
  reset.fall_constraint = width(0.80, {0.02, 0.3});
  cell.arcs.push_back(reset);
  cell.arcs.push_back(constraint("RESET_B", "CLK", ArcKind::RecoveryRising, 0.05, 0));
  cell.arcs.push_back(constraint("RESET_B", "CLK", ArcKind::RemovalRising, 0.07, 0));

  std::string path = testing::TempDir() + "/constraint_load_flop.lib";
  write_liberty(path, "flop", Corner{"tt", "tt", 1.2, 25}, {cell});
  return read_text(path, "test Liberty");
}

Logic flop_logic() {
  Logic logic;
  logic.kind = CellKind::FlipFlop;
  logic.output = "Q";
  logic.clock = "CLK";
  logic.data = "D";
  logic.reset = "RESET_B";
  return logic;
}

const LoadCase& named(const std::vector<LoadCase>& cases, const std::string& name) {
  for (const LoadCase& c : cases)
    if (c.name == name) return c;
  throw Error("no case " + name);
}

// the text between the first `from` and the next closing brace at its indent
std::string without_group(std::string text, const std::string& from) {
  size_t start = text.find(from);
  if (start == std::string::npos) throw Error("test Liberty has no " + from);
  start = text.rfind('\n', start) + 1;
  size_t indent = text.find_first_not_of(' ', start) - start;
  size_t end = text.find("\n" + std::string(indent, ' ') + "}\n", start);
  return text.erase(start, end + indent + 3 - start);
}

}  // namespace

// -----------------------------------------------------------------------------
// Cases from Liberty
// -----------------------------------------------------------------------------
TEST(ConstraintLoad, CasesOfAFlipFlopWithReset) {
  Liberty liberty = parse_liberty(flop_liberty(), "flop.lib");
  std::vector<LoadCase> cases = load_cases(liberty, "dffr", flop_logic());

  // setup and hold 2 x 4 each, recovery and removal 4 each, CLK high and low
  // 2 x 2 each, RESET_B 2 x 2
  EXPECT_EQ(cases.size(), 36u);
  EXPECT_DOUBLE_EQ(output_max_capacitance(liberty, "dffr", "Q"), 0.17);

  const LoadCase& setup = named(cases, "setup_rise_d0p3_clk0p02");
  EXPECT_DOUBLE_EQ(setup.constraint, 0.22);
  EXPECT_DOUBLE_EQ(setup.close, 0.40);
  EXPECT_EQ(setup.stored, 0);
  EXPECT_EQ(setup.target, 1);
  EXPECT_EQ(setup.levels, (std::map<std::string, int>{{"RESET_B", 1}}));

  const LoadCase& hold = named(cases, "hold_fall_d0p02_clk0p5");
  EXPECT_DOUBLE_EQ(hold.constraint, -0.19);
  EXPECT_DOUBLE_EQ(hold.close, 0.41);
  EXPECT_EQ(hold.stored, 0);
  EXPECT_EQ(hold.target, 1);

  const LoadCase& removal = named(cases, "removal_reset_b0p3_clk0p5");
  EXPECT_DOUBLE_EQ(removal.constraint, 0.10);
  EXPECT_TRUE(removal.fine);
  EXPECT_EQ(removal.target, 0);
  EXPECT_EQ(removal.stored, 0);
  EXPECT_EQ(named(cases, "recovery_reset_b0p02_clk0p02").target, 1);

  const LoadCase& low = named(cases, "pulse_low_store0_clk0p5");
  EXPECT_DOUBLE_EQ(low.constraint, 0.61);
  EXPECT_FALSE(low.high_pulse);
  EXPECT_EQ(low.stored, 1);
  EXPECT_EQ(low.target, 0);

  const LoadCase& reset = named(cases, "reset_pulse_clk1_reset_b0p3");
  EXPECT_DOUBLE_EQ(reset.constraint, 0.81);
  EXPECT_EQ(reset.levels, (std::map<std::string, int>{{"CLK", 1}, {"D", 1}}));
  EXPECT_EQ(reset.stored, 1);
  EXPECT_EQ(reset.target, 0);
}

TEST(ConstraintLoad, MissingLibertyValuesFail) {
  std::string text = flop_liberty();

  std::string no_load = text;
  no_load.erase(no_load.find("      max_capacitance : 0.17;\n"), std::string("      max_capacitance : 0.17;\n").size());
  EXPECT_NE(error_of([&] { output_max_capacitance(parse_liberty(no_load, "flop.lib"), "dffr", "Q"); })
                .find("has no max_capacitance"),
            std::string::npos);

  std::string no_pulse = without_group(text, "related_pin : \"RESET_B\";\n        timing_type : min_pulse_width;");
  EXPECT_NE(error_of([&] { load_cases(parse_liberty(no_pulse, "flop.lib"), "dffr", flop_logic()); })
                .find("0 min_pulse_width groups against RESET_B"),
            std::string::npos);

  std::string no_setup_table = text;
  size_t setup = no_setup_table.find("timing_type : setup_rising;");
  no_setup_table = no_setup_table.substr(0, setup) + without_group(no_setup_table.substr(setup), "fall_constraint (");
  EXPECT_NE(error_of([&] { load_cases(parse_liberty(no_setup_table, "flop.lib"), "dffr", flop_logic()); })
                .find("setup_rising has no fall_constraint"),
            std::string::npos);

  // a clock slew of the setup table that the CLK high pulse width lacks
  std::string other_slews = text;
  size_t clock = other_slews.find("related_pin : \"CLK\";\n        timing_type : min_pulse_width;");
  size_t index = other_slews.find("index_1 (\"0.02, 0.5\")", clock);
  other_slews.replace(index, 21, "index_1 (\"0.02, 0.6\")");
  EXPECT_NE(error_of([&] { load_cases(parse_liberty(other_slews, "flop.lib"), "dffr", flop_logic()); })
                .find("has no entry at a slew of 0.5 ns"),
            std::string::npos);

  EXPECT_NE(error_of([&] { load_cases(parse_liberty(text, "flop.lib"), "dffr_2", flop_logic()); }).find("no cell dffr_2"),
            std::string::npos);
}

// -----------------------------------------------------------------------------
// Judgement
// -----------------------------------------------------------------------------
TEST(ConstraintLoad, LeastCaptureIsPickedInEitherOrder) {
  std::vector<CaseResult> results{{"setup_rise", 0.95}, {"pulse_high", 0.42}, {"hold_fall", 0.99}};
  EXPECT_EQ(least_capture(results).name, "pulse_high");
  std::vector<CaseResult> reversed{{"hold_fall", 0.99}, {"pulse_high", 0.42}, {"setup_rise", 0.95}};
  EXPECT_EQ(least_capture(reversed).name, "pulse_high");
  EXPECT_NE(error_of([] { least_capture({}); }), "");
}

namespace {

// A latch's setup at 0.15 ns with 0.3 ns of data slew against 0.6 ns of
// GATE slew. GATE's 1 ns ramp starts at 1 ns, so its 50 % point is at 1.5 ns
// and D's at 1.35 ns.
LoadCase latch_setup() {
  LoadCase c;
  c.name = "setup_rise_d0p3_gate0p6";
  c.family = "setup_rise";
  c.check = LoadCheck::Setup;
  c.clock = "GATE";
  c.pin = "D";
  c.value = 1;
  c.clock_rises = false;
  c.data_slew = 0.3;
  c.clock_slew = 0.6;
  c.constraint = 0.15;
  c.stored = 0;
  c.target = 1;
  return c;
}

std::string log_text(double reference, double data, double end) {
  std::ostringstream out;
  out << "ngspice batch\nocring 0 ref = " << reference << "\nocring 0 dat = " << data << "\nocring 0 end = " << end
      << "\nocring end\n";
  return out.str();
}

std::vector<CaseResult> judged(const LoadDeck& deck, const std::string& text) {
  return judge_load_deck(deck, parse_log(text, "run.log"), 1.2, "latch");
}

}  // namespace

TEST(ConstraintLoad, CaptureJustEitherSideOfTheLimit) {
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  LoadCase c = latch_setup();
  LoadDeck deck = load_deck({&c}, 0.1, s, 1.2, "Q");
  ASSERT_EQ(deck.deck.points.size(), 1u);
  EXPECT_NEAR(deck.deck.points[0].params.at("gate_t0"), 1.0, 1e-12);
  EXPECT_NEAR(deck.deck.points[0].params.at("d_t0"), 1.1, 1e-12);
  EXPECT_NEAR(deck.deck.points[0].stop, 2.0 + s.search_settle + s.load_settle * 0.1, 1e-12);
  EXPECT_DOUBLE_EQ(deck.deck.points[0].max_step, s.fine_step);

  // Q rising: 0.899 and 0.901 of the way
  EXPECT_NEAR(judged(deck, log_text(1.5e-9, 1.35e-9, 0.899 * 1.2))[0].capture, 0.899, 1e-12);
  EXPECT_FALSE(captured(judged(deck, log_text(1.5e-9, 1.35e-9, 0.899 * 1.2))[0].capture));
  EXPECT_TRUE(captured(judged(deck, log_text(1.5e-9, 1.35e-9, 0.901 * 1.2))[0].capture));

  // Q falling: the same distances from 1.2 V
  c.target = 0;
  EXPECT_NEAR(judged(deck, log_text(1.5e-9, 1.35e-9, 0.101 * 1.2))[0].capture, 0.899, 1e-12);
  EXPECT_FALSE(captured(judged(deck, log_text(1.5e-9, 1.35e-9, 0.101 * 1.2))[0].capture));
  EXPECT_TRUE(captured(judged(deck, log_text(1.5e-9, 1.35e-9, 0.099 * 1.2))[0].capture));
}

TEST(ConstraintLoad, CutOrGarbledLogAndMisplacedEdgesFail) {
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  LoadCase c = latch_setup();
  LoadDeck deck = load_deck({&c}, 0.1, s, 1.2, "Q");
  std::string good = log_text(1.5e-9, 1.35e-9, 1.2);
  EXPECT_EQ(error_of([&] { judged(deck, good); }), "");

  std::string cut = good.substr(0, good.find("ocring 0 end"));
  EXPECT_NE(error_of([&] { judged(deck, cut); }).find("log stops before the end"), std::string::npos);
  std::string garbled = good;
  garbled.replace(garbled.find("= 1.2\n"), 6, "= 1.2V\n");
  EXPECT_NE(error_of([&] { judged(deck, garbled); }).find("unparsed figure line"), std::string::npos);
  std::string error = "Error: no such vector v(q)\n" + good;
  EXPECT_NE(error_of([&] { judged(deck, error); }).find("ngspice:"), std::string::npos);

  EXPECT_NE(error_of([&] { judged(deck, log_text(1.5e-9, 1.35e-9, -1e30)); }).find("found no crossing"),
            std::string::npos);
  std::string no_end = good;
  no_end.erase(no_end.find("ocring 0 end"), good.find("ocring end") - good.find("ocring 0 end"));
  EXPECT_NE(error_of([&] { judged(deck, no_end); }).find("no figure 0 end"), std::string::npos);

  // D 2 ps late, or after GATE instead of before it
  EXPECT_NE(error_of([&] { judged(deck, log_text(1.5e-9, 1.352e-9, 1.2)); }).find("D against GATE is 0.148 ns"),
            std::string::npos);
  EXPECT_NE(error_of([&] { judged(deck, log_text(1.5e-9, 1.65e-9, 1.2)); }).find("not 0.15 ns"), std::string::npos);
}

// -----------------------------------------------------------------------------
// Search
// -----------------------------------------------------------------------------
namespace {

// Runs a search on cases judged by a rule, returning the loads tried.
std::vector<double> searched(LoadSearch& search, const std::function<bool(size_t, double)>& passes) {
  std::vector<double> loads;
  for (int round = 0; round < 40 && !search.done(); ++round) {
    loads.push_back(search.trial().load);
    std::vector<double> captures;
    for (size_t k : search.trial().cases) captures.push_back(passes(k, search.trial().load) ? 0.99 : 0.1 * k);
    search.report(captures);
  }
  return loads;
}

}  // namespace

TEST(ConstraintLoad, SearchNarrowsOnTheFailingCasesAndRoundsDown) {
  // case 1 fails above 0.137 pF, case 2 above 0.25 pF
  LoadSearch search({"a", "b", "c"}, 0.001, 0.3, 0.01);
  std::vector<double> loads = searched(search, [](size_t k, double load) {
    return k == 1 ? load <= 0.137 : k == 2 ? load <= 0.25 : true;
  });
  ASSERT_TRUE(search.done());
  EXPECT_NEAR(search.result(), 0.13, 1e-12);
  EXPECT_NEAR(*search.failing(), 0.14, 1e-12);
  EXPECT_EQ(*search.binding(), 1u);

  // every case at the ceiling and at the result, the rest on the failing ones
  ASSERT_EQ(loads.size(), 7u);
  EXPECT_NEAR(loads.front(), 0.3, 1e-12);
  EXPECT_NEAR(loads.back(), 0.13, 1e-12);
  EXPECT_EQ(search.runs(), 3 + 2 + 1 + 1 + 1 + 1 + 3);
}

TEST(ConstraintLoad, SearchStopsAtTheCeilingWhereEveryCaseCaptures) {
  LoadSearch search({"a", "b"}, 0.001, 0.3, 0.01);
  std::vector<double> loads = searched(search, [](size_t, double) { return true; });
  EXPECT_EQ(loads, (std::vector<double>{0.3}));
  EXPECT_DOUBLE_EQ(search.result(), 0.3);
  EXPECT_FALSE(search.failing());
}

TEST(ConstraintLoad, SearchGoesOnBelowAResultThatAnotherCaseFails) {
  // case 0 fails above 0.137 pF; case 1 captures at 0.3 pF and fails between
  // 0.10 and 0.20 pF, so only the check of the result finds it
  LoadSearch search({"a", "b"}, 0.001, 0.3, 0.01);
  searched(search, [](size_t k, double load) { return k == 0 ? load <= 0.137 : !(load > 0.1 + 1e-9 && load < 0.2); });
  ASSERT_TRUE(search.done());
  EXPECT_NEAR(search.result(), 0.10, 1e-12);
  EXPECT_NEAR(*search.failing(), 0.11, 1e-12);
  EXPECT_EQ(*search.binding(), 1u);
}

TEST(ConstraintLoad, SearchStopsWhereACaseFailsAtTheLeastLoad) {
  LoadSearch search({"setup_rise_x", "hold_fall_y"}, 0.001, 0.3, 0.01);
  std::string message = error_of([&] { searched(search, [](size_t k, double) { return k == 0; }); });
  EXPECT_NE(message.find("fails at the least load of 0.001 pF: hold_fall_y"), std::string::npos) << message;
  EXPECT_DOUBLE_EQ(*search.failing(), 0.001);
  EXPECT_EQ(*search.binding(), 1u);
  EXPECT_NE(error_of([] { LoadSearch({"a"}, 0.3, 0.3, 0.01); }), "");
}

// -----------------------------------------------------------------------------
// Against the build
// -----------------------------------------------------------------------------
// The latch at tt is the cheapest cell and corner. Its search left its
// bracket and binding case in build/characterise, and the Liberty of the
// constraints it searched with beside them.
namespace {

struct Searched {
  std::vector<LoadCase> cases;
  double found = 0, failing = 0;
  std::string binding;
};

Searched latch_search() {
  std::string folder = root + "/build/characterise/ocring_dlhq_1/tt";
  toml::table record = toml::parse_file(folder + "/max_capacitance.toml");
  Searched out;
  out.found = record["max_capacitance"].value<double>().value();
  out.failing = record["failing_load"].value<double>().value();
  out.binding = record["binding_case"].value<std::string>().value();
  Recipe recipe = read_recipe(root + "/cells/ocring_dlhq_1.toml", "ocring_dlhq_1");
  out.cases = load_cases(read_liberty(folder + "/max_capacitance/constraints.lib"), "ocring_dlhq_1", *recipe.logic);
  return out;
}

struct LatchBench {
  CharacteriseSettings settings = read_characterise_settings(root + "/tech/characterise.toml");
  CellUnderTest cell = cell_under_test(read_recipe(root + "/cells/ocring_dlhq_1.toml", "ocring_dlhq_1"),
                                       root + "/build/extracted/ocring_dlhq_1.spice");
  std::string work;
  Ngspice ngspice;
  Bench bench;
  explicit LatchBench(const std::string& name)
      : work(testing::TempDir() + "/constraint_load_" + name), ngspice(work, pdk_root_from_environment()),
        bench(cell, settings.corners[0], ngspice, settings) {}
};

double crossing(const Waveform& wave, double level, bool rises) {
  for (size_t i = 1; i < wave.time.size(); ++i) {
    double a = wave.value[i - 1], b = wave.value[i];
    if (rises ? (a < level && b >= level) : (a > level && b <= level))
      return wave.time[i - 1] + (level - a) / (b - a) * (wave.time[i] - wave.time[i - 1]);
  }
  throw Error("no crossing");
}

double value_at(const Waveform& wave, double time) {
  for (size_t i = 1; i < wave.time.size(); ++i)
    if (wave.time[i] >= time)
      return wave.value[i - 1] + (time - wave.time[i - 1]) / (wave.time[i] - wave.time[i - 1]) * (wave.value[i] - wave.value[i - 1]);
  throw Error("the run ends before " + plain(time));
}

}  // namespace

TEST(ConstraintLoad, BindingCaseFailsJustPastTheFoundLoadAndPassesAtIt) {
  Searched search = latch_search();
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  EXPECT_LE(search.failing - search.found, s.max_capacitance_step + 1e-9);
  LatchBench latch("bracket");
  const LoadCase& binding = named(search.cases, search.binding);
  double vdd = latch.settings.corners[0].vdd;
  CaseResult past = run_load_deck(latch.bench, load_deck({&binding}, search.failing, latch.settings, vdd, "Q"))[0];
  CaseResult found = run_load_deck(latch.bench, load_deck({&binding}, search.found, latch.settings, vdd, "Q"))[0];
  EXPECT_FALSE(captured(past.capture)) << binding.name << " at " << search.failing << " pF: " << past.capture;
  EXPECT_TRUE(captured(found.capture)) << binding.name << " at " << search.found << " pF: " << found.capture;
}

// The same cases with every step at 1 ps, Q read from the written waveform
// at the end of the run, and the edges placed from the waveforms of the
// inputs.
TEST(ConstraintLoad, CaptureHoldsAgainstAOnePicosecondWaveform) {
  Searched search = latch_search();
  LatchBench latch("waveform");
  double vdd = latch.settings.corners[0].vdd;
  const LoadCase& binding = named(search.cases, search.binding);
  const LoadCase& setup = named(search.cases, "setup_rise_d0p0186_gate0p3294");
  struct Point {
    const LoadCase* c;
    double load;
  };
  for (const Point& point : {Point{&binding, search.failing}, Point{&binding, search.found}, Point{&setup, search.found}}) {
    const LoadCase& c = *point.c;
    CaseResult coarse = run_load_deck(latch.bench, load_deck({&c}, point.load, latch.settings, vdd, "Q"))[0];
    LoadDeckOptions fine;
    fine.max_step = 0.001;
    fine.waveform = true;
    LoadDeck deck = load_deck({&c}, point.load, latch.settings, vdd, "Q", fine);
    run_load_deck(latch.bench, deck);
    std::string folder = latch.work + "/ocring_dlhq_1/tt/" + deck.deck.title + "/";

    Waveform q = read_waveform(folder + "q_0.txt");
    Waveform clock = read_waveform(folder + "clock_0.txt");
    double stop = deck.deck.points[0].stop * 1e-9;
    double volts = value_at(q, stop);
    double by_hand = c.target ? volts / vdd : 1 - volts / vdd;
    EXPECT_NEAR(coarse.capture, by_hand, 0.02) << c.name << " at " << point.load << " pF";

    double reference = crossing(clock, vdd / 2, c.clock_rises);
    if (c.check == LoadCheck::Pulse) {
      EXPECT_NEAR(crossing(clock, vdd / 2, !c.clock_rises) - reference, c.constraint * 1e-9, 2e-12) << c.name;
    } else {
      double moved = crossing(read_waveform(folder + "pin_0.txt"), vdd / 2, c.value == 1);
      EXPECT_NEAR(reference - moved, c.constraint * 1e-9, 2e-12) << c.name;
    }
  }
}

namespace {

// Cases of a library cell run at tt with 1 fF on Q, the load of the tables;
// each that does not capture is named with its figure.
std::vector<std::string> lost_at_table_load(const Recipe& recipe, const std::vector<LoadCase>& cases,
                                            const std::string& folder, const LoadDeckOptions& options = {}) {
  CharacteriseSettings settings = read_characterise_settings(root + "/tech/characterise.toml");
  CellUnderTest cell = cell_under_test(recipe, root + "/build/extracted/" + recipe.name + ".spice");
  Ngspice ngspice(testing::TempDir() + "/" + folder, pdk_root_from_environment());
  Bench bench(cell, settings.corners[0], ngspice, settings);
  std::vector<const LoadCase*> pointers;
  for (const LoadCase& c : cases) pointers.push_back(&c);
  std::vector<std::string> lost;
  for (const std::vector<const LoadCase*>& family : families(pointers))
    for (const CaseResult& result : run_load_deck(
             bench, load_deck(family, settings.constraint_load, settings, settings.corners[0].vdd, "Q", options)))
      if (!captured(result.capture)) lost.push_back(result.name + " " + plain(result.capture));
  return lost;
}

}  // namespace

// Setup and hold are taken with CLK held high and the CLK pulse width with D
// settled, so a design may meet both at once. Without the capture margin the
// slave closed before a late capture had resolved, and the flip-flop lost the
// data even at 1 fF.
TEST(ConstraintLoad, FlipFlopCapturesAtItsSetupAndHoldWithTheShortestHighPulse) {
  CharacteriseSettings settings = read_characterise_settings(root + "/tech/characterise.toml");
  Recipe recipe = read_recipe(root + "/cells/ocring_dfq_1.toml", "ocring_dfq_1");
  Liberty liberty = read_liberty(root + "/build/lib/" + settings.liberty_names[0] + ".lib");
  std::vector<LoadCase> cases = load_cases(liberty, "ocring_dfq_1", *recipe.logic);

  // CLK high pulse width at each clock slew
  const LibertyGroup& clock = find_pin(liberty, find_cell(liberty, "ocring_dfq_1"), "CLK");
  std::vector<const LibertyGroup*> widths = find_timing(clock, "CLK", "min_pulse_width");
  ASSERT_EQ(widths.size(), 1u);
  Table high = read_table(liberty, *widths[0], "rise_constraint");
  auto width_at = [&](double slew) {
    for (size_t k = 0; k < high.index_1.size(); ++k)
      if (std::fabs(high.index_1[k] - slew) < 1e-6) return high.values[k][0];
    throw Error("no CLK pulse width at " + plain(slew));
  };

  std::vector<LoadCase> closed;
  for (LoadCase c : cases)
    if (c.check == LoadCheck::Setup || c.check == LoadCheck::Hold) {
      c.close = width_at(c.clock_slew);
      closed.push_back(c);
    }
  ASSERT_EQ(closed.size(), 36u);

  std::vector<std::string> lost = lost_at_table_load(recipe, closed, "constraint_load_closed");
  EXPECT_TRUE(lost.empty()) << lost.size() << " of 36 lost, first " << lost.front();
}

// The tables are searched with a 20 ps step at most. Run at the load cases'
// own 5 ps step with the same 1 fF on Q, every case of the latch must still
// capture.
TEST(ConstraintLoad, LatchTablesHoldAtTheirOwnLoadWithAFivePicosecondStep) {
  CharacteriseSettings settings = read_characterise_settings(root + "/tech/characterise.toml");
  Recipe recipe = read_recipe(root + "/cells/ocring_dlhq_1.toml", "ocring_dlhq_1");
  Liberty liberty = read_liberty(root + "/build/lib/" + settings.liberty_names[0] + ".lib");
  std::vector<LoadCase> cases = load_cases(liberty, "ocring_dlhq_1", *recipe.logic);
  ASSERT_EQ(cases.size(), 42u);

  LoadDeckOptions finer;
  finer.max_step = settings.fine_step;
  ASSERT_DOUBLE_EQ(finer.max_step, 0.005);
  std::vector<std::string> lost = lost_at_table_load(recipe, cases, "constraint_load_step", finer);
  EXPECT_TRUE(lost.empty()) << lost.size() << " of 42 lost, first " << lost.front();
}

// The found load is a boundary of the binding case, so a second simulation at
// exactly that load can land on either side. The binding case's own boundary
// is searched again here with every step at 1 ps, and must lie within a
// quarter of the characteriser's, which a load off by a factor of 2 or a case
// judged against the wrong rail would miss.
TEST(ConstraintLoad, BindingBoundaryAtOnePicosecondLiesNearTheFoundLoad) {
  Searched search = latch_search();
  LatchBench latch("boundary");
  double vdd = latch.settings.corners[0].vdd;
  const LoadCase& binding = named(search.cases, search.binding);
  LoadDeckOptions fine;
  fine.max_step = 0.001;
  auto captures = [&](double load) {
    return captured(run_load_deck(latch.bench, load_deck({&binding}, load, latch.settings, vdd, "Q", fine))[0].capture);
  };

  double low = latch.settings.loads.front(), high = 2 * search.failing;
  ASSERT_TRUE(captures(low)) << binding.name << " at " << low << " pF";
  ASSERT_FALSE(captures(high)) << binding.name << " at " << high << " pF";
  while (high - low > 0.0005) {
    double middle = (low + high) / 2;
    (captures(middle) ? low : high) = middle;
  }
  EXPECT_NEAR(low, search.found, 0.25 * search.found) << binding.name << ": 1 ps boundary " << low << " pF";
}
