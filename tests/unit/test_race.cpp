// -----------------------------------------------------------------------------
// test_race.cpp  hold column pick and race figures
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>
#include <sstream>
#include <string>

#include "characterise.h"
#include "liberty.h"
#include "ngspice.h"
#include "race.h"
#include "spice.h"
#include "template.h"
#include "text.h"

using namespace ocring;

namespace {

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// -----------------------------------------------------------------------------
// Synthetic library
// -----------------------------------------------------------------------------
// Every column differs, so a wrong pick shows in the values.
std::string library(const std::string& cap, const std::string& clock_slews) {
  return "library (race) {\n"
         "  lu_table_template (constraint_3x3) {\n"
         "    variable_1 : constrained_pin_transition;\n"
         "    variable_2 : related_pin_transition;\n"
         "  }\n"
         "  cell (dff) {\n"
         "    pin (CLK) {\n"
         "      direction : input;\n"
         "      clock : true;\n"
         "      max_transition : " + cap + ";\n"
         "    }\n"
         "    pin (D) {\n"
         "      direction : input;\n"
         "      timing () {\n"
         "        related_pin : \"CLK\";\n"
         "        timing_type : hold_rising;\n"
         "        rise_constraint (constraint_3x3) {\n"
         "          index_1 (\"0.02, 0.3, 1.2\");\n"
         "          index_2 (\"" + clock_slews + "\");\n"
         "          values (\"0.01, 0.02, 0.03\", \"-0.11, -0.12, -0.13\", \"-0.21, -0.22, -0.23\");\n"
         "        }\n"
         "        fall_constraint (constraint_3x3) {\n"
         "          index_1 (\"0.02, 0.3, 1.2\");\n"
         "          index_2 (\"" + clock_slews + "\");\n"
         "          values (\"-0.31, -0.32, -0.33\", \"-0.41, -0.42, -0.43\", \"-0.51, -0.52, -0.53\");\n"
         "        }\n"
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

// Q rises from 0 and settles at 1.2 V
Waveform rising(double peak_before_settle) {
  Waveform wave;
  wave.time = {0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9};
  wave.value = {0, 0.2, peak_before_settle, 0.6, 1.2, 1.2, 1.2};
  return wave;
}

}  // namespace

// -----------------------------------------------------------------------------
// Hold column
// -----------------------------------------------------------------------------
TEST(Race, HoldColumnTakesTheEntriesAtTheClockCap) {
  for (const std::string& slews : {std::string("0.02, 0.25, 0.5"), std::string("0.02, 0.5, 0.9")}) {
    Liberty liberty = parse_liberty(library("0.5", slews), "race.lib");
    HoldColumn hold = hold_at_cap(liberty, "dff", "D", "CLK");
    int column = slews == "0.02, 0.25, 0.5" ? 2 : 1;
    EXPECT_DOUBLE_EQ(hold.clock_slew, 0.5);
    EXPECT_EQ(hold.data_slews, (std::vector<double>{0.02, 0.3, 1.2}));
    ASSERT_EQ(hold.rise.size(), 3u);
    ASSERT_EQ(hold.fall.size(), 3u);
    for (int row = 0; row < 3; ++row) {
      double rise[3][3] = {{0.01, 0.02, 0.03}, {-0.11, -0.12, -0.13}, {-0.21, -0.22, -0.23}};
      double fall[3][3] = {{-0.31, -0.32, -0.33}, {-0.41, -0.42, -0.43}, {-0.51, -0.52, -0.53}};
      EXPECT_DOUBLE_EQ(hold.rise[row], rise[row][column]) << slews;
      EXPECT_DOUBLE_EQ(hold.fall[row], fall[row][column]) << slews;
    }
  }
}

TEST(Race, HoldTableWithoutAColumnAtTheCapFails) {
  Liberty near = parse_liberty(library("0.5", "0.02, 0.25, 0.501"), "race.lib");
  EXPECT_NE(error_of([&] { hold_at_cap(near, "dff", "D", "CLK"); }).find("no column at the clock slew cap of 0.5 ns"),
            std::string::npos);
  Liberty above = parse_liberty(library("0.6", "0.02, 0.25, 0.5"), "race.lib");
  EXPECT_NE(error_of([&] { hold_at_cap(above, "dff", "D", "CLK"); }).find("no column"), std::string::npos);

  Table empty;
  EXPECT_NE(error_of([&] { column_at(empty, 0.5, "hold"); }), "");
}

TEST(Race, HoldColumnNeedsTheCapTheTableAndTheCell) {
  std::string text = library("0.5", "0.02, 0.25, 0.5");
  Liberty liberty = parse_liberty(text, "race.lib");
  EXPECT_NE(error_of([&] { hold_at_cap(liberty, "dff_2", "D", "CLK"); }).find("no cell dff_2"), std::string::npos);

  std::string uncapped = text;
  uncapped.erase(uncapped.find("      max_transition : 0.5;\n"), std::string("      max_transition : 0.5;\n").size());
  EXPECT_NE(error_of([&] { hold_at_cap(parse_liberty(uncapped, "race.lib"), "dff", "D", "CLK"); }).find("no max_transition"),
            std::string::npos);

  std::string setup_only = text;
  setup_only.replace(setup_only.find("hold_rising"), 11, "setup_rising");
  EXPECT_NE(error_of([&] { hold_at_cap(parse_liberty(setup_only, "race.lib"), "dff", "D", "CLK"); }).find("0 hold_rising"),
            std::string::npos);

  std::string swapped = text;
  swapped.replace(swapped.find("constrained_pin_transition"), 26, "related_pin_transition_x");
  EXPECT_NE(error_of([&] { hold_at_cap(parse_liberty(swapped, "race.lib"), "dff", "D", "CLK"); }).find("data slew, then"),
            std::string::npos);
}

// -----------------------------------------------------------------------------
// Figures
// -----------------------------------------------------------------------------
TEST(Race, LeastCaseIsPickedInEitherOrder) {
  std::vector<RaceCase> cases{{"hold_a", 0.95}, {"hold_b", 0.91}, {"hold_c", 0.99}};
  EXPECT_EQ(least_case(cases).name, "hold_b");
  std::vector<RaceCase> reversed{{"hold_c", 0.99}, {"hold_b", 0.91}, {"hold_a", 0.95}};
  EXPECT_EQ(least_case(reversed).name, "hold_b");
  std::vector<RaceCase> failed{{"hold_a", 0.97}, {"hold_b", 0}};
  EXPECT_DOUBLE_EQ(least_case(failed).margin, 0);
  EXPECT_NE(error_of([] { least_case({}); }), "");
}

TEST(Race, MarginStartsWhereTheOutputSettles) {
  // rises to 1.2 V at 4 ns and stays: the window opens on that sample
  EXPECT_DOUBLE_EQ(hold_margin(rising(0.4), 1.2, 1, 0, 6e-9), 1.0);

  // just past 99 % at 2 ns, then back to 50 %
  Waveform dip = rising(1.1890);
  EXPECT_NEAR(hold_margin(dip, 1.2, 1, 0, 6e-9), 0.5, 1e-12);

  // just short of 99 % at 2 ns, so the dip lies before the window
  Waveform short_of = rising(1.1870);
  EXPECT_DOUBLE_EQ(hold_margin(short_of, 1.2, 1, 0, 6e-9), 1.0);
}

TEST(Race, MarginIsZeroWhereTheCapturedLevelIsNeverReached) {
  Waveform stuck;
  stuck.time = {0, 2e-9, 4e-9, 6e-9};
  stuck.value = {0, 0.5, 1.187, 1.0};
  EXPECT_DOUBLE_EQ(hold_margin(stuck, 1.2, 1, 0, 6e-9), 0);

  // captured 0: distance is 1 - V/VDD; Q holds at 5 mV, then glitches to 0.3 V
  Waveform low;
  low.time = {0, 1e-9, 2e-9, 3e-9, 4e-9};
  low.value = {0.005, 0.005, 0.3, 0.005, 0.005};
  EXPECT_NEAR(hold_margin(low, 1.2, 0, 0, 4e-9), 0.75, 1e-12);
  EXPECT_NEAR(hold_margin(low, 1.2, 1, 0, 4e-9), 0, 1e-12);
}

TEST(Race, MarginWindowEndsAtItsEndTime) {
  // the fall after 5 ns lies outside; its first half counts by interpolation
  Waveform late;
  late.time = {0, 4e-9, 5e-9, 7e-9};
  late.value = {1.2, 1.2, 1.2, 0.0};
  EXPECT_NEAR(hold_margin(late, 1.2, 1, 0, 6e-9), 0.5, 1e-12);
  EXPECT_DOUBLE_EQ(hold_margin(late, 1.2, 1, 0, 5e-9), 1.0);
}

TEST(Race, ShortRunOrGarbledWaveformFails) {
  EXPECT_NE(error_of([] { hold_margin(rising(0.4), 1.2, 1, 0, 7e-9); }).find("does not cover"), std::string::npos);
  EXPECT_NE(error_of([] { hold_margin(Waveform{}, 1.2, 1, 0, 1e-9); }), "");

  Waveform wave = parse_waveform(" time  v(q)\n 0.0e+00 1.2e+00\n 1.0e-09 1.1e+00\n", "q.txt");
  EXPECT_EQ(wave.time.size(), 2u);
  EXPECT_DOUBLE_EQ(wave.value[1], 1.1);
  EXPECT_NE(error_of([] { parse_waveform("", "q.txt"); }).find("no samples"), std::string::npos);
  EXPECT_NE(error_of([] { parse_waveform(" time v(q)\n 0 1.2 3\n", "q.txt"); }).find("q.txt:2:"), std::string::npos);
  EXPECT_NE(error_of([] { parse_waveform(" time v(q)\n 0 nan\n", "q.txt"); }).find("not a number"), std::string::npos);
  EXPECT_NE(error_of([] { parse_waveform(" time v(q)\n 1e-9 1\n 0 1\n", "q.txt"); }).find("backwards"), std::string::npos);
  EXPECT_NE(error_of([] { parse_waveform("0 1.2\n", "q.txt"); }).find("header"), std::string::npos);
  EXPECT_NE(error_of([] { read_waveform("/nonexistent/q.txt"); }).find("cannot open"), std::string::npos);
}

// -----------------------------------------------------------------------------
// Flip-flop with reset
// -----------------------------------------------------------------------------
namespace {
const std::string root = OCRING_SOURCE_DIR;

RaceSetup race_setup(const std::string& recipe_folder, const std::string& cell, const std::string& netlist,
                     const Ngspice& ngspice) {
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  RaceSetup setup;
  setup.recipe = read_recipe(recipe_folder + "/" + cell + ".toml", cell);
  setup.logic = *setup.recipe.logic;
  setup.header = ngspice.header(s.corners[0]);
  setup.netlist = read_text(netlist, "netlist");
  setup.ports = subckt_ports(setup.netlist, cell, netlist);
  setup.vdd = s.corners[0].vdd;
  return setup;
}

std::vector<std::string> sources_of(const std::string& deck) {
  std::vector<std::string> out;
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);)
    if (!line.empty() && line[0] == 'V') out.push_back(line.substr(0, line.find(' ')));
  return out;
}
}  // namespace

// The trial runs on its schematic with D moving 0.5 ns after the edge, far
// outside any hold time, so each case must capture cleanly.
TEST(Race, DeckHoldsTheResetInactiveAndRunsOnTheTrial) {
  std::string work = testing::TempDir() + "/race_reset";
  Ngspice ngspice(work, pdk_root_from_environment());
  RaceSetup setup = race_setup(root + "/tests/cases", "trial_dfrq", root + "/tests/cases/trial_dfrq.spice", ngspice);
  for (bool flips : {false, true}) {
    RaceDeckCase race_case;
    race_case.name = std::string("trial_q_") + (flips ? "flips" : "stays");
    race_case.data_rises = true;
    race_case.data_slew = 0.0186;
    race_case.hold = 0.5;
    race_case.output_flips = flips;
    race_case.captured = 0;
    std::string deck = race_deck(setup, race_case, 0.50);
    EXPECT_EQ(sources_of(deck), (std::vector<std::string>{"Vdd", "Vclk", "Vd", "Vreset_b"}));
    EXPECT_NE(deck.find("\nVreset_b reset_b 0 {vdd}\n"), std::string::npos);

    SpiceLog log = ngspice.run(race_case.name, deck);
    EXPECT_NEAR(log.at("clock") * 1e9, 4.0, 0.001);
    Waveform q = read_waveform(work + "/" + race_case.name + "/output.txt");
    EXPECT_GE(hold_margin(q, setup.vdd, 0, (4.0 - 0.5 / 0.6 / 2) * 1e-9, 12e-9), 0.98) << race_case.name;
  }

  // the flip-flop with no reset keeps its three sources
  RaceSetup plain = race_setup(root + "/cells", "ocring_dfq_1", root + "/build/extracted/ocring_dfq_1.spice", ngspice);
  RaceDeckCase race_case;
  race_case.name = "dfq";
  race_case.data_slew = 0.0186;
  race_case.hold = 0.5;
  EXPECT_EQ(sources_of(race_deck(plain, race_case, 0.50)), (std::vector<std::string>{"Vdd", "Vclk", "Vd"}));
}
