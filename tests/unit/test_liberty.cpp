// -----------------------------------------------------------------------------
// test_liberty.cpp  Liberty writer, side-state merge, reader and lookup
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

#include "liberty.h"
#include "template.h"

using namespace ocring;

namespace {

const std::string kit_liberty = std::string(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk") +
                                "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// -----------------------------------------------------------------------------
// Synthetic cells
// -----------------------------------------------------------------------------
const std::vector<double> slews{0.02, 0.1, 0.2, 0.35, 0.65, 1.3, 2.5};
const std::vector<double> loads{0.001, 0.02, 0.04, 0.065, 0.11, 0.18, 0.3};
const std::vector<double> constraint_slews{0.02, 0.5, 1.25, 2.5};

Table grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
           const std::function<double(double, double)>& value) {
  Table t{index_1, index_2, {}};
  for (double x : index_1) {
    std::vector<double> row;
    if (index_2.empty()) row.push_back(value(x, 0));
    for (double y : index_2) row.push_back(value(x, y));
    t.values.push_back(row);
  }
  return t;
}

Table delay(double base) {
  return grid(slews, loads, [base](double x, double y) { return base + 0.1 * x + 2 * y; });
}

Table constraint(double base) {
  return grid(constraint_slews, constraint_slews, [base](double x, double y) { return base + 0.05 * x - 0.02 * y; });
}

Table width(double base) {
  return grid(constraint_slews, {}, [base](double x, double) { return base + 0.04 * x; });
}

Table energy(double base) {
  return grid(slews, loads, [base](double x, double y) { return base + 0.001 * x + 0.01 * y; });
}

Table passive(double base) {
  return grid(slews, {}, [base](double x, double) { return base + 0.002 * x; });
}

PinTiming input(const std::string& name, bool clock = false) {
  PinTiming pin;
  pin.name = name;
  pin.clock = clock;
  pin.rise_capacitance = 0.0024;
  pin.fall_capacitance = 0.0020;
  pin.max_transition = 2.5;
  return pin;
}

PinTiming output(const std::string& name, const std::string& function) {
  PinTiming pin;
  pin.name = name;
  pin.input = false;
  pin.max_capacitance = 0.3;
  pin.function = function;
  return pin;
}

Arc delay_arc(const std::string& from, const std::string& to, ArcKind kind, Sense sense, double base) {
  Arc arc;
  arc.pin = to;
  arc.related_pin = from;
  arc.kind = kind;
  arc.sense = sense;
  arc.cell_rise = delay(base);
  arc.cell_fall = delay(base + 0.01);
  arc.rise_transition = delay(base / 2);
  arc.fall_transition = delay(base / 2 + 0.005);
  arc.rise_power = energy(0.0015);
  arc.fall_power = energy(0.0014);
  return arc;
}

Arc check_arc(const std::string& pin, const std::string& clock, ArcKind kind, double base) {
  Arc arc;
  arc.pin = pin;
  arc.related_pin = clock;
  arc.kind = kind;
  arc.rise_constraint = constraint(base);
  arc.fall_constraint = constraint(base + 0.01);
  return arc;
}

Arc width_arc(const std::string& clock, double base) {
  Arc arc;
  arc.pin = clock;
  arc.related_pin = clock;
  arc.kind = ArcKind::MinPulseWidth;
  arc.rise_constraint = width(base);
  arc.fall_constraint = width(base + 0.02);
  return arc;
}

CellTiming inverter() {
  CellTiming cell;
  cell.name = "ocring_inv_1";
  cell.area = 7.2576;
  cell.pins = {input("A"), output("Y", "!A")};
  cell.arcs = {delay_arc("A", "Y", ArcKind::Combinational, Sense::NegativeUnate, 0.02)};
  cell.passive = {};
  cell.leakage = {{"A&!Y", 80}, {"!A&Y", 40}};
  return cell;
}

CellTiming latch() {
  CellTiming cell;
  cell.name = "ocring_dlhq_1";
  cell.kind = CellKind::Latch;
  cell.area = 30.8;
  cell.clock = "GATE";
  cell.data = "D";
  cell.output = "Q";
  cell.pins = {input("D"), input("GATE", true), output("Q", "IQ")};
  cell.arcs = {delay_arc("D", "Q", ArcKind::Combinational, Sense::PositiveUnate, 0.1),
               delay_arc("GATE", "Q", ArcKind::RisingEdge, Sense::NonUnate, 0.12),
               check_arc("D", "GATE", ArcKind::SetupFalling, 0.06),
               check_arc("D", "GATE", ArcKind::HoldFalling, -0.03),
               width_arc("GATE", 0.09)};
  cell.passive = {{"D", "!GATE&Q", passive(0.0003), passive(0.0002)},
                  {"GATE", "", passive(0.0005), passive(0.0004)}};
  cell.leakage = {{"!D&!GATE&!Q", 350}, {"D&GATE&Q", 370}, {"D&!GATE&!Q", 410}};
  return cell;
}

CellTiming flip_flop() {
  CellTiming cell;
  cell.name = "ocring_dfq_1";
  cell.kind = CellKind::FlipFlop;
  cell.area = 45.4;
  cell.clock = "CLK";
  cell.data = "D";
  cell.output = "Q";
  cell.pins = {input("CLK", true), input("D"), output("Q", "IQ")};
  cell.arcs = {delay_arc("CLK", "Q", ArcKind::RisingEdge, Sense::NonUnate, 0.15),
               check_arc("D", "CLK", ArcKind::SetupRising, 0.07),
               check_arc("D", "CLK", ArcKind::HoldRising, 0.01),
               width_arc("CLK", 0.11)};
  cell.passive = {{"D", "!CLK", passive(0.0002), passive(0.0001)}};
  cell.leakage = {{"!CLK&!D&!Q", 500}, {"CLK&D&Q", 600}};
  return cell;
}

// two side states of A, as slowest_side_state receives them
CellTiming nand() {
  CellTiming cell;
  cell.name = "trial_nand2";
  cell.area = 9.0;
  cell.pins = {input("A"), input("B"), output("Y", "!(A&B)")};
  Arc high = delay_arc("A", "Y", ArcKind::Combinational, Sense::NegativeUnate, 0.03);
  Arc low = delay_arc("A", "Y", ArcKind::Combinational, Sense::NegativeUnate, 0.02);
  high.when = "B";
  low.when = "!B";
  cell.arcs = {high, low, delay_arc("B", "Y", ArcKind::Combinational, Sense::NegativeUnate, 0.04)};
  cell.leakage = {{"!A&!B", 30}, {"A&B", 60}};
  return cell;
}

Corner typical() { return {"tt_1p20V_25C", "tt", 1.2, 25}; }

std::string temp(const std::string& name) { return testing::TempDir() + "/liberty_" + name; }

std::string written(const std::vector<CellTiming>& cells, const std::string& name) {
  std::string path = temp(name);
  write_liberty(path, "ocring_tt", typical(), cells);
  return path;
}

std::string contents(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

// output and exit status of a shell command
std::pair<std::string, int> run(const std::string& command) {
  std::string out;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return {"popen failed", -1};
  char buffer[4096];
  size_t n;
  while ((n = fread(buffer, 1, sizeof buffer, pipe)) > 0) out.append(buffer, n);
  int status = pclose(pipe);
  return {out, WIFEXITED(status) ? WEXITSTATUS(status) : -1};
}

}  // namespace

// -----------------------------------------------------------------------------
// Writer
// -----------------------------------------------------------------------------
TEST(Liberty, WriterHeaderFollowsTheKitConventions) {
  Liberty lib = read_liberty(written({inverter(), latch(), flip_flop()}, "header.lib"));
  const LibertyGroup& top = lib.library;
  EXPECT_EQ(top.arguments, std::vector<std::string>{"ocring_tt"});
  EXPECT_EQ(*top.attribute("delay_model"), "table_lookup");
  EXPECT_EQ(*top.attribute("time_unit"), "1ns");
  EXPECT_EQ(*top.attribute("voltage_unit"), "1V");
  EXPECT_EQ(*top.attribute("current_unit"), "1uA");
  EXPECT_EQ(*top.attribute("leakage_power_unit"), "1pW");
  EXPECT_EQ(top.complex_attribute("capacitive_load_unit")->values, (std::vector<std::string>{"1", "pf"}));
  for (const char* name : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                           "output_threshold_pct_fall"})
    EXPECT_EQ(*top.attribute(name), "50") << name;
  EXPECT_EQ(*top.attribute("slew_lower_threshold_pct_rise"), "20");
  EXPECT_EQ(*top.attribute("slew_upper_threshold_pct_fall"), "80");
  EXPECT_EQ(*top.attribute("slew_derate_from_library"), "1");
  EXPECT_EQ(*top.attribute("nom_voltage"), "1.2");
  EXPECT_EQ(*top.attribute("nom_temperature"), "25");
  EXPECT_EQ(*top.attribute("default_max_transition"), "2.5");
  const LibertyGroup* conditions = top.child("operating_conditions", "tt_1p20V_25C");
  ASSERT_NE(conditions, nullptr);
  EXPECT_EQ(*conditions->attribute("voltage"), "1.2");
  EXPECT_EQ(*conditions->attribute("temperature"), "25");

  // templates by size, with the variables of their family
  const LibertyGroup* delays = top.child("lu_table_template", "delay_7x7");
  ASSERT_NE(delays, nullptr);
  EXPECT_EQ(*delays->attribute("variable_1"), "input_net_transition");
  EXPECT_EQ(*delays->attribute("variable_2"), "total_output_net_capacitance");
  const LibertyGroup* checks = top.child("lu_table_template", "constraint_4x4");
  ASSERT_NE(checks, nullptr);
  EXPECT_EQ(*checks->attribute("variable_1"), "constrained_pin_transition");
  EXPECT_EQ(*checks->attribute("variable_2"), "related_pin_transition");
  const LibertyGroup* widths = top.child("lu_table_template", "width_4");
  ASSERT_NE(widths, nullptr);
  EXPECT_EQ(*widths->attribute("variable_1"), "related_pin_transition");
  EXPECT_EQ(widths->attribute("variable_2"), nullptr);
  ASSERT_NE(top.child("power_lut_template", "energy_7x7"), nullptr);
  const LibertyGroup* passives = top.child("power_lut_template", "passive_7");
  ASSERT_NE(passives, nullptr);
  EXPECT_EQ(*passives->attribute("variable_1"), "input_transition_time");
}

TEST(Liberty, WriterCellsCarryPinsLeakageAndStorage) {
  Liberty lib = read_liberty(written({inverter(), latch(), flip_flop()}, "cells.lib"));

  const LibertyGroup& inv = find_cell(lib, "ocring_inv_1");
  EXPECT_EQ(*inv.attribute("area"), "7.2576");
  EXPECT_EQ(*inv.attribute("cell_leakage_power"), "60");
  ASSERT_EQ(inv.children("leakage_power").size(), 2u);
  EXPECT_EQ(*inv.children("leakage_power")[1]->attribute("when"), "!A&Y");
  EXPECT_EQ(*inv.children("leakage_power")[1]->attribute("value"), "40");
  const LibertyGroup& a = find_pin(lib, inv, "A");
  EXPECT_EQ(*a.attribute("direction"), "input");
  EXPECT_EQ(*a.attribute("capacitance"), "0.0022");
  EXPECT_EQ(*a.attribute("rise_capacitance"), "0.0024");
  EXPECT_EQ(*a.attribute("fall_capacitance"), "0.002");
  EXPECT_EQ(*a.attribute("max_transition"), "2.5");
  EXPECT_EQ(a.attribute("clock"), nullptr);
  const LibertyGroup& y = find_pin(lib, inv, "Y");
  EXPECT_EQ(*y.attribute("function"), "!A");
  EXPECT_EQ(*y.attribute("max_capacitance"), "0.3");
  auto arcs = find_timing(y, "A", "combinational");
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(*arcs[0]->attribute("timing_sense"), "negative_unate");
  ASSERT_EQ(y.children("internal_power").size(), 1u);
  EXPECT_EQ(*y.children("internal_power")[0]->attribute("related_pin"), "A");

  const LibertyGroup& dlhq = find_cell(lib, "ocring_dlhq_1");
  const LibertyGroup* element = dlhq.child("latch", "IQ");
  ASSERT_NE(element, nullptr);
  EXPECT_EQ(element->arguments, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_EQ(*element->attribute("enable"), "GATE");
  EXPECT_EQ(*element->attribute("data_in"), "D");
  EXPECT_EQ(*find_pin(lib, dlhq, "GATE").attribute("clock"), "true");
  EXPECT_EQ(*find_pin(lib, dlhq, "Q").attribute("function"), "IQ");
  auto setup = find_timing(find_pin(lib, dlhq, "D"), "GATE", "setup_falling");
  ASSERT_EQ(setup.size(), 1u);
  EXPECT_EQ(setup[0]->attribute("timing_sense"), nullptr);
  auto pulse = find_timing(find_pin(lib, dlhq, "GATE"), "GATE", "min_pulse_width");
  ASSERT_EQ(pulse.size(), 1u);
  EXPECT_EQ(pulse[0]->attribute("timing_sense"), nullptr);
  EXPECT_EQ(read_table(lib, *pulse[0], "fall_constraint").values[1][0], 0.11 + 0.04 * 0.5);
  auto passive_groups = find_pin(lib, dlhq, "D").children("internal_power");
  ASSERT_EQ(passive_groups.size(), 1u);
  EXPECT_EQ(*passive_groups[0]->attribute("when"), "!GATE&Q");
  EXPECT_EQ(passive_groups[0]->attribute("related_pin"), nullptr);
  EXPECT_EQ(find_timing(find_pin(lib, dlhq, "Q"), "GATE", "rising_edge").size(), 1u);

  const LibertyGroup& dfq = find_cell(lib, "ocring_dfq_1");
  const LibertyGroup* ff = dfq.child("ff", "IQ");
  ASSERT_NE(ff, nullptr);
  EXPECT_EQ(*ff->attribute("clocked_on"), "CLK");
  EXPECT_EQ(*ff->attribute("next_state"), "D");
  EXPECT_EQ(find_timing(find_pin(lib, dfq, "D"), "CLK", "hold_rising").size(), 1u);
}

TEST(Liberty, WriterTablesReadBackWithinATenthOfAPercent) {
  CellTiming cell = inverter();
  cell.arcs[0].cell_rise.values[2][5] = 0.123456789;
  cell.arcs[0].cell_rise.values[6][6] = 12.3456789;
  cell.arcs[0].cell_rise.values[0][0] = 1.23456789e-5;
  Liberty lib = read_liberty(written({cell}, "tables.lib"));
  const LibertyGroup& y = find_pin(lib, find_cell(lib, "ocring_inv_1"), "Y");
  const LibertyGroup& arc = *find_timing(y, "A", "combinational")[0];
  for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    Table back = read_table(lib, arc, name);
    const Arc& source = cell.arcs[0];
    const Table& expected = std::string(name) == "cell_rise"         ? source.cell_rise
                            : std::string(name) == "cell_fall"       ? source.cell_fall
                            : std::string(name) == "rise_transition" ? source.rise_transition
                                                                     : source.fall_transition;
    ASSERT_EQ(back.values.size(), expected.values.size()) << name;
    EXPECT_EQ(back.index_1, expected.index_1);
    EXPECT_EQ(back.index_2, expected.index_2);
    for (size_t i = 0; i < back.values.size(); ++i)
      for (size_t j = 0; j < back.values[i].size(); ++j)
        EXPECT_NEAR(back.values[i][j], expected.values[i][j], 1e-5 * std::abs(expected.values[i][j])) << name;
  }
  const LibertyGroup& power = *y.children("internal_power")[0];
  EXPECT_NEAR(read_table(lib, power, "fall_power").values[3][4], 0.0014 + 0.001 * 0.35 + 0.01 * 0.11, 1e-9);
}

TEST(Liberty, WriterIsDeterministic) {
  std::string first = contents(written({inverter(), latch(), flip_flop()}, "same_a.lib"));
  std::string second = contents(written({inverter(), latch(), flip_flop()}, "same_b.lib"));
  EXPECT_FALSE(first.empty());
  EXPECT_EQ(first, second);
  EXPECT_EQ(first.rfind("/* Generated by ocring", 0), 0u);
}

TEST(Liberty, WriterOmitsEmptyTables) {
  CellTiming cell = inverter();
  cell.arcs[0].rise_transition = {};
  cell.arcs[0].rise_power = {};
  cell.arcs[0].fall_power = {};
  Liberty lib = read_liberty(written({cell}, "sparse.lib"));
  const LibertyGroup& y = find_pin(lib, find_cell(lib, "ocring_inv_1"), "Y");
  const LibertyGroup& arc = *find_timing(y, "A", "combinational")[0];
  EXPECT_TRUE(arc.children("rise_transition").empty());
  EXPECT_EQ(arc.children("fall_transition").size(), 1u);
  EXPECT_TRUE(y.children("internal_power").empty());
  EXPECT_EQ(contents(temp("sparse.lib")).find("power_lut_template"), std::string::npos);
}

TEST(Liberty, WriterRefusesBadInput) {
  auto refuse = [](const std::vector<CellTiming>& cells, const Corner& corner = typical()) {
    return error_of([&] { write_liberty(temp("refused.lib"), "ocring_tt", corner, cells); });
  };

  CellTiming rows = inverter();
  rows.arcs[0].cell_rise.values.push_back(rows.arcs[0].cell_rise.values.back());
  EXPECT_NE(refuse({rows}).find("8 rows for 7 index_1"), std::string::npos) << refuse({rows});

  CellTiming columns = inverter();
  columns.arcs[0].cell_fall.values[4].push_back(1.0);
  EXPECT_NE(refuse({columns}).find("8 entries, expected 7"), std::string::npos) << refuse({columns});

  CellTiming order = inverter();
  std::swap(order.arcs[0].cell_rise.index_2[1], order.arcs[0].cell_rise.index_2[2]);
  EXPECT_NE(refuse({order}).find("not strictly increasing"), std::string::npos);

  CellTiming stray = inverter();
  stray.arcs[0].related_pin = "B";
  EXPECT_NE(refuse({stray}).find("no pin B"), std::string::npos);

  CellTiming function = inverter();
  function.pins[1].function.clear();
  EXPECT_NE(refuse({function}).find("has no function"), std::string::npos);

  CellTiming clockless = latch();
  clockless.pins[1].clock = false;
  EXPECT_NE(refuse({clockless}).find("marked as a clock"), std::string::npos);

  CellTiming storage = flip_flop();
  storage.data = "E";
  EXPECT_NE(refuse({storage}).find("data \"E\""), std::string::npos);

  CellTiming bare = inverter();
  bare.arcs[0].cell_rise = {};
  bare.arcs[0].cell_fall = {};
  EXPECT_NE(refuse({bare}).find("no delay table"), std::string::npos);

  CellTiming wide = latch();
  wide.arcs[4].rise_constraint = constraint(0.1);
  EXPECT_NE(refuse({wide}).find("input slew alone"), std::string::npos);

  EXPECT_NE(refuse({inverter(), inverter()}).find("given twice"), std::string::npos);
  EXPECT_NE(refuse({}).find("no cells"), std::string::npos);
  EXPECT_NE(refuse({inverter()}, {"tt", "tt", 0, 25}).find("supply voltage"), std::string::npos);
  EXPECT_NE(refuse({inverter()}, {"", "tt", 1.2, 25}).find("corner name"), std::string::npos);
}

namespace {
// two sites of 0.48 um on the 6.72 um row
CellTiming fill() {
  CellTiming cell;
  cell.name = "ocring_fill_2";
  cell.area = 6.4512;
  cell.filler = true;
  return cell;
}

CellTiming tap() {
  CellTiming cell = fill();
  cell.name = "ocring_tap_1";
  cell.filler = false;
  cell.welltap = true;
  return cell;
}
}  // namespace

TEST(Liberty, WriterMarksFillAndTapCellsWithoutPins) {
  Liberty lib = read_liberty(written({inverter(), fill(), tap()}, "physical.lib"));
  for (const char* name : {"ocring_fill_2", "ocring_tap_1"}) {
    const LibertyGroup& cell = find_cell(lib, name);
    ASSERT_NE(cell.attribute("area"), nullptr) << name;
    EXPECT_EQ(*cell.attribute("area"), "6.4512") << name;
    ASSERT_NE(cell.attribute("dont_touch"), nullptr) << name;
    EXPECT_EQ(*cell.attribute("dont_touch"), "true") << name;
    ASSERT_NE(cell.attribute("dont_use"), nullptr) << name;
    EXPECT_EQ(*cell.attribute("dont_use"), "true") << name;
    EXPECT_TRUE(cell.children("pin").empty()) << name;
    EXPECT_TRUE(cell.children("leakage_power").empty()) << name;
    EXPECT_EQ(cell.attribute("cell_leakage_power"), nullptr) << name;
  }
  ASSERT_NE(find_cell(lib, "ocring_fill_2").attribute("is_filler_cell"), nullptr);
  EXPECT_EQ(*find_cell(lib, "ocring_fill_2").attribute("is_filler_cell"), "true");
  EXPECT_EQ(find_cell(lib, "ocring_tap_1").attribute("is_filler_cell"), nullptr);
  const LibertyGroup& inv = find_cell(lib, "ocring_inv_1");
  EXPECT_EQ(inv.attribute("dont_use"), nullptr);
  EXPECT_EQ(inv.attribute("is_filler_cell"), nullptr);
}

TEST(Liberty, WriterRefusesFillOrTapCellsThatCarryTiming) {
  auto refuse = [](const CellTiming& cell) {
    return error_of([&] { write_liberty(temp("refused_physical.lib"), "ocring_tt", typical(), {cell}); });
  };
  CellTiming both = fill();
  both.welltap = true;
  EXPECT_NE(refuse(both).find("cell ocring_fill_2: is marked both fill and tap"), std::string::npos) << refuse(both);

  CellTiming pinned = fill();
  pinned.pins = {input("A")};
  EXPECT_NE(refuse(pinned).find("cell ocring_fill_2: a fill or tap cell carries no pins"), std::string::npos)
      << refuse(pinned);
  CellTiming leaking = fill();
  leaking.leakage = {{"", 10}};
  EXPECT_NE(refuse(leaking).find("carries no pins, arcs or leakage"), std::string::npos) << refuse(leaking);
  CellTiming tap_pinned = tap();
  tap_pinned.pins = {output("Y", "1")};
  EXPECT_NE(refuse(tap_pinned).find("cell ocring_tap_1: a fill or tap cell carries no pins"), std::string::npos)
      << refuse(tap_pinned);

  CellTiming flat = fill();
  flat.area = 0;
  EXPECT_NE(refuse(flat).find("area must be positive"), std::string::npos) << refuse(flat);
  EXPECT_EQ(refuse(fill()), "");
  EXPECT_EQ(refuse(tap()), "");
}

// -----------------------------------------------------------------------------
// Side-state merge
// -----------------------------------------------------------------------------
namespace {
Arc side(double delay_base, double transition_base, const std::string& when) {
  Arc arc = delay_arc("A", "Y", ArcKind::Combinational, Sense::NegativeUnate, delay_base);
  arc.rise_transition = delay(transition_base);
  arc.fall_transition = delay(transition_base + 0.5);
  arc.when = when;
  return arc;
}
}  // namespace

TEST(Liberty, SlowestSideStateTakesTheSlowerCandidateInEitherOrder) {
  Arc slow = side(0.3, 5.0, "B");
  Arc fast = side(0.1, 1.0, "!B");
  slow.rise_power = energy(0.002);
  fast.fall_power = energy(0.003);
  for (const auto& order : {std::vector<Arc>{slow, fast}, std::vector<Arc>{fast, slow}}) {
    Arc merged = slowest_side_state(order);
    EXPECT_TRUE(merged.when.empty());
    EXPECT_EQ(merged.cell_rise.values, slow.cell_rise.values);
    EXPECT_EQ(merged.cell_fall.values, slow.cell_fall.values);
    EXPECT_EQ(merged.rise_transition.values, slow.rise_transition.values);
    EXPECT_EQ(merged.fall_transition.values, slow.fall_transition.values);
    EXPECT_EQ(merged.rise_power.values, slow.rise_power.values);
    EXPECT_EQ(merged.fall_power.values, fast.fall_power.values);
    EXPECT_EQ(merged.sense, Sense::NegativeUnate);
  }
}

TEST(Liberty, SlowestSideStatePicksEachEntryFromItsOwnCandidate) {
  Arc first = side(0.1, 1.0, "B&C");
  Arc second = side(0.1, 2.0, "!B&C");
  Arc third = side(0.1, 3.0, "!C");
  first.cell_rise.values[0][0] = 9.0;   // first wins here
  second.cell_rise.values[3][4] = 8.0;  // second wins here
  third.cell_fall.values[6][6] = 7.0;   // third wins the fall here
  second.sense = Sense::PositiveUnate;
  Arc merged = slowest_side_state({first, second, third});
  EXPECT_EQ(merged.cell_rise.values[0][0], 9.0);
  EXPECT_EQ(merged.rise_transition.values[0][0], first.rise_transition.values[0][0]);
  EXPECT_EQ(merged.cell_rise.values[3][4], 8.0);
  EXPECT_EQ(merged.rise_transition.values[3][4], second.rise_transition.values[3][4]);
  EXPECT_EQ(merged.cell_fall.values[6][6], 7.0);
  EXPECT_EQ(merged.fall_transition.values[6][6], third.fall_transition.values[6][6]);

  // equal delays keep the first candidate's transition
  EXPECT_EQ(merged.rise_transition.values[1][1], first.rise_transition.values[1][1]);
  EXPECT_EQ(merged.sense, Sense::NonUnate);
}

TEST(Liberty, SlowestSideStateMergesConstraintsByTheGreatest) {
  Arc low = check_arc("D", "CLK", ArcKind::SetupRising, 0.05);
  Arc high = check_arc("D", "CLK", ArcKind::SetupRising, 0.08);
  low.when = "SE";
  high.when = "!SE";
  for (const auto& order : {std::vector<Arc>{low, high}, std::vector<Arc>{high, low}}) {
    Arc merged = slowest_side_state(order);
    EXPECT_EQ(merged.rise_constraint.values, high.rise_constraint.values);
    EXPECT_EQ(merged.fall_constraint.values, high.fall_constraint.values);
  }
}

TEST(Liberty, SlowestSideStateRefusesArcsThatDifferBeyondTheirState) {
  Arc base = side(0.1, 1.0, "B");
  EXPECT_NE(error_of([&] { slowest_side_state({}); }).find("no candidate"), std::string::npos);

  Arc pin = base;
  pin.pin = "Z";
  EXPECT_NE(error_of([&] { slowest_side_state({base, pin}); }).find("cannot merge"), std::string::npos);
  Arc related = base;
  related.related_pin = "C";
  EXPECT_NE(error_of([&] { slowest_side_state({base, related}); }).find("cannot merge"), std::string::npos);
  Arc kind = base;
  kind.kind = ArcKind::RisingEdge;
  EXPECT_NE(error_of([&] { slowest_side_state({base, kind}); }).find("cannot merge"), std::string::npos);
  Arc index = base;
  index.cell_fall.index_2.back() = 0.31;
  EXPECT_NE(error_of([&] { slowest_side_state({base, index}); }).find("another index"), std::string::npos);
  Arc missing = base;
  missing.rise_power = {};
  EXPECT_NE(error_of([&] { slowest_side_state({base, missing}); }).find("another index"), std::string::npos);
  Arc off_grid = base;
  off_grid.rise_transition.index_1[0] = 0.01;
  EXPECT_NE(error_of([&] { slowest_side_state({off_grid, off_grid}); }).find("off its delay grid"),
            std::string::npos);
}

// -----------------------------------------------------------------------------
// Reader
// -----------------------------------------------------------------------------
TEST(Liberty, ReadsTheKitLibrary) {
  Liberty lib = read_liberty(kit_liberty);
  EXPECT_EQ(lib.library.arguments, std::vector<std::string>{"sg13g2_stdcell_typ_1p20V_25C"});
  EXPECT_GT(lib.library.children("cell").size(), 50u);

  const LibertyGroup& inv = find_cell(lib, "sg13g2_inv_1");
  EXPECT_EQ(*inv.attribute("area"), "5.4432");
  EXPECT_EQ(*find_pin(lib, inv, "A").attribute("capacitance"), "0.00286745");
  auto arcs = find_timing(find_pin(lib, inv, "Y"), "A", "combinational");
  ASSERT_EQ(arcs.size(), 1u);
  Table rise = read_table(lib, *arcs[0], "cell_rise");
  ASSERT_EQ(rise.values.size(), 7u);
  EXPECT_EQ(rise.index_2.size(), 7u);
  EXPECT_DOUBLE_EQ(rise.values[0][0], 0.0205647);
  EXPECT_DOUBLE_EQ(rise.values[6][6], 2.05537);
  EXPECT_DOUBLE_EQ(interpolate(rise, 0.0186, 0.001), 0.0205647);

  // storage and constraint groups
  const LibertyGroup& dlhq = find_cell(lib, "sg13g2_dlhq_1");
  EXPECT_EQ(*dlhq.child("latch", "IQ")->attribute("enable"), "GATE");
  EXPECT_EQ(find_timing(find_pin(lib, dlhq, "D"), "GATE", "setup_falling").size(), 1u);
  const LibertyGroup& dfrbp = find_cell(lib, "sg13g2_dfrbp_1");
  EXPECT_EQ(*dfrbp.child("ff", "IQ")->attribute("clocked_on"), "CLK");
  EXPECT_EQ(find_timing(find_pin(lib, dfrbp, "Q"), "RESET_B", "clear").size(), 1u);
  EXPECT_TRUE(find_timing(find_pin(lib, dfrbp, "Q"), "RESET_B", "preset").empty());
  const LibertyGroup& power = *find_pin(lib, dfrbp, "Q").children("internal_power")[1];
  Table scalar = read_table(lib, power, "rise_power");
  EXPECT_TRUE(scalar.index_1.empty());
  EXPECT_EQ(scalar.values.size(), 1u);

  EXPECT_NE(error_of([&] { find_cell(lib, "nokit_inv_1"); }).find("no cell nokit_inv_1"), std::string::npos);
  EXPECT_NE(error_of([&] { find_pin(lib, inv, "B"); }).find("has no pin B"), std::string::npos);
}

TEST(Liberty, CutKitFileFailsWithFileAndLine) {
  std::string text = contents(kit_liberty);
  ASSERT_GT(text.size(), 100000u);
  std::string path = temp("cut.lib");
  std::ofstream(path, std::ios::binary) << text.substr(0, text.size() / 2);
  std::string message = error_of([&] { read_liberty(path); });
  EXPECT_EQ(message.rfind(path + ":", 0), 0u) << message;
  EXPECT_NE(message.find("file ends inside"), std::string::npos) << message;
  int lines = static_cast<int>(std::count(text.begin(), text.begin() + text.size() / 2, '\n'));
  EXPECT_NE(message.find(":" + std::to_string(lines + 1) + ":"), std::string::npos) << message;

  EXPECT_NE(error_of([] { read_liberty(temp("nokit_absent.lib")); }).find("cannot open"), std::string::npos);
}

TEST(Liberty, GarbledTextFailsWithFileAndLine) {
  const std::string head = "library (x) {\n  delay_model : table_lookup;\n";
  auto message = [&](const std::string& rest) {
    return error_of([&] { parse_liberty(head + rest, "garbled.lib"); });
  };
  EXPECT_EQ(message("  area 5;\n}\n"), "garbled.lib:3: expected : or ( after area");
  EXPECT_EQ(message("  area : 5\n  cell (a) { }\n}\n"), "garbled.lib:3: attribute area is not closed by ;");
  EXPECT_EQ(message("  index_1 (\"1, 2\")\n  area : 1;\n}\n"),
            "garbled.lib:3: index_1 (...) is followed by neither ; nor {");
  EXPECT_EQ(message("  /* open\n\n"), "garbled.lib:3: comment opened here is not closed");
  EXPECT_EQ(message("  when : \"A&B;\n}\n"), "garbled.lib:3: string opened here is not closed");
  EXPECT_EQ(message("  cell (a) {\n"), "garbled.lib:4: file ends inside cell (a) opened at line 3");
  EXPECT_EQ(message("}\n}\n"), "garbled.lib:4: text after the end of the library");
  EXPECT_EQ(message("  : x;\n}\n"), "garbled.lib:3: expected a name, found ':'");
  EXPECT_EQ(error_of([] { parse_liberty("cell (a) { }", "garbled.lib"); }),
            "garbled.lib:1: expected library (NAME) {");
  EXPECT_EQ(error_of([] { parse_liberty("", "garbled.lib"); }), "garbled.lib:1: expected library (NAME) {");
}

TEST(Liberty, ReaderHandlesContinuationsAndComments) {
  Liberty lib = parse_liberty(
      "/* head */ library (x) { // note\n"
      "  comment : \"a \\\n b\";\n"
      "  cell (c) {\n"
      "    area : \\\n 3.5 ;\n"
      "    pin (A) { direction : input; function : !B & C; }\n"
      "  }\n"
      "}\n",
      "plain.lib");
  EXPECT_EQ(*lib.library.attribute("comment"), "a  b");
  const LibertyGroup& cell = find_cell(lib, "c");
  EXPECT_EQ(*cell.attribute("area"), "3.5");
  EXPECT_EQ(*find_pin(lib, cell, "A").attribute("function"), "!B & C");
}

namespace {
Liberty table_library(const std::string& table) {
  return parse_liberty(
      "library (x) {\n"
      "  lu_table_template (t3x2) {\n"
      "    variable_1 : input_net_transition;\n"
      "    variable_2 : total_output_net_capacitance;\n"
      "    index_1 (\"0.1, 0.2, 0.4\");\n"
      "    index_2 (\"0.01, 0.02\");\n"
      "  }\n"
      "  power_lut_template (p3) {\n"
      "    variable_1 : input_transition_time;\n"
      "    index_1 (\"0.1, 0.2, 0.4\");\n"
      "  }\n"
      "  cell (c) {\n"
      "    timing () {\n" +
          table +
          "    }\n"
          "  }\n"
          "}\n",
      "table.lib");
}

Table table_of(const std::string& text) {
  Liberty lib = table_library(text);
  return read_table(lib, *find_cell(lib, "c").children("timing")[0], "cell_rise");
}
}  // namespace

TEST(Liberty, TableIndexComesFromTheTemplateWhenAbsent) {
  Table t = table_of("cell_rise (t3x2) { values (\"1, 2\", \"3, 4\", \"5, 6\"); }\n");
  EXPECT_EQ(t.index_1, (std::vector<double>{0.1, 0.2, 0.4}));
  EXPECT_EQ(t.index_2, (std::vector<double>{0.01, 0.02}));
  EXPECT_EQ(t.values[2][1], 6);

  Table own = table_of("cell_rise (t3x2) { index_1 (\"1, 2, 3\"); values (\"1, 2\", \"3, 4\", \"5, 6\"); }\n");
  EXPECT_EQ(own.index_1, (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(own.index_2, (std::vector<double>{0.01, 0.02}));

  Table column = table_of("cell_rise (p3) { values (\"7, 8, 9\"); }\n");
  EXPECT_TRUE(column.index_2.empty());
  EXPECT_EQ(column.values, (std::vector<std::vector<double>>{{7}, {8}, {9}}));

  Table scalar = table_of("cell_rise (scalar) { values (\"0.5\"); }\n");
  EXPECT_EQ(scalar.values, (std::vector<std::vector<double>>{{0.5}}));
  EXPECT_EQ(interpolate(scalar, 3, 4), 0.5);

  EXPECT_TRUE(table_of("cell_fall (t3x2) { values (\"1, 2\", \"3, 4\", \"5, 6\"); }\n").empty());
}

TEST(Liberty, TableOfTheWrongShapeFails) {
  auto message = [](const std::string& text) { return error_of([&] { table_of(text); }); };
  EXPECT_EQ(message("cell_rise (t3x2) { values (\"1, 2\", \"3, 4\", \"5, 6\", \"7, 8\"); }\n"),
            "table.lib:14: cell_rise holds 4 rows for 3 index_1 entries");
  EXPECT_EQ(message("cell_rise (t3x2) { values (\"1, 2\", \"3, 4, 5\", \"5, 6\"); }\n"),
            "table.lib:14: cell_rise has a row of 3 values for 2 index_2 entries");
  EXPECT_EQ(message("cell_rise (p3) { values (\"7, 8, 9, 10\"); }\n"),
            "table.lib:14: cell_rise holds 4 values for 3 index entries");
  EXPECT_EQ(message("cell_rise (t3x2) { values (\"1, 2\", \"3, x4\", \"5, 6\"); }\n"),
            "table.lib:14: \"x4\" is not a number");
  EXPECT_EQ(message("cell_rise (t9) { values (\"1\"); }\n"),
            "table.lib:14: cell_rise names template t9, which is not declared");
  EXPECT_EQ(message("cell_rise (t3x2) { index_1 (\"1, 1, 3\"); values (\"1, 2\", \"3, 4\", \"5, 6\"); }\n"),
            "table.lib:14: index_1 is not strictly increasing");
  EXPECT_EQ(message("cell_rise (t3x2) { }\n"), "table.lib:14: cell_rise has no values");
}

// -----------------------------------------------------------------------------
// Interpolation
// -----------------------------------------------------------------------------
TEST(Liberty, InterpolateAtGridPointsMidpointsAndOutside) {
  Table t{{1, 2, 4}, {10, 20}, {{1, 3}, {5, 11}, {9, 13}}};
  EXPECT_DOUBLE_EQ(interpolate(t, 2, 20), 11);
  EXPECT_DOUBLE_EQ(interpolate(t, 4, 10), 9);
  EXPECT_DOUBLE_EQ(interpolate(t, 1.5, 10), 3);
  EXPECT_DOUBLE_EQ(interpolate(t, 2, 15), 8);
  EXPECT_DOUBLE_EQ(interpolate(t, 1.5, 15), (1 + 3 + 5 + 11) / 4.0);
  EXPECT_DOUBLE_EQ(interpolate(t, 3, 15), (5 + 11 + 9 + 13) / 4.0);

  // just past either end continues the end segment
  EXPECT_DOUBLE_EQ(interpolate(t, 5, 10), 11);
  EXPECT_DOUBLE_EQ(interpolate(t, 0.5, 10), -1);
  EXPECT_DOUBLE_EQ(interpolate(t, 1, 30), 5);
  EXPECT_DOUBLE_EQ(interpolate(t, 1, 5), 0);
  EXPECT_DOUBLE_EQ(interpolate(t, 4.0001, 20), 13 + 0.0001 * 1);

  Table line{{1, 3}, {}, {{2}, {6}}};
  EXPECT_DOUBLE_EQ(interpolate(line, 2), 4);
  EXPECT_DOUBLE_EQ(interpolate(line, 2, 99), 4);
  EXPECT_DOUBLE_EQ(interpolate(line, 4), 8);
  EXPECT_DOUBLE_EQ(interpolate(line, 0), 0);

  Table single{{1}, {10, 20}, {{4, 8}}};
  EXPECT_DOUBLE_EQ(interpolate(single, 7, 15), 6);

  EXPECT_NE(error_of([] { interpolate(Table{}, 1, 1); }).find("empty"), std::string::npos);
  Table ragged{{1, 2}, {10, 20}, {{1, 2}, {3}}};
  EXPECT_NE(error_of([&] { interpolate(ragged, 1, 10); }).find("columns"), std::string::npos);
}

// -----------------------------------------------------------------------------
// Other readers of our Liberty
// -----------------------------------------------------------------------------
TEST(Liberty, OpenStaReadsTheWrittenLibraryWithoutWarning) {
  std::string lib = written({inverter(), latch(), flip_flop(), nand()}, "for_sta.lib");
  std::string script = temp("read_liberty.tcl");
  std::ofstream(script) << "read_liberty " << lib << "\n"
                        << "foreach cell [get_lib_cells ocring_tt/*] { puts \"cell [get_name $cell]\" }\n";
  auto [out, status] = run("sta -no_init -exit " + script);
  EXPECT_EQ(status, 0) << out;
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_EQ(out.find("Error"), std::string::npos) << out;
  for (const char* cell : {"ocring_inv_1", "ocring_dlhq_1", "ocring_dfq_1", "trial_nand2"})
    EXPECT_NE(out.find(std::string("cell ") + cell + "\n"), std::string::npos) << out;
}

TEST(Liberty, YosysReadsTheWrittenLibraryWithoutWarning) {
  std::string lib = written({inverter(), latch(), flip_flop(), nand()}, "for_yosys.lib");
  auto [out, status] = run("yosys -p \"read_liberty -lib " + lib + "; dfflibmap -liberty " + lib + "\"");
  EXPECT_EQ(status, 0) << out;
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_EQ(out.find("ERROR"), std::string::npos) << out;
  EXPECT_NE(out.find("Imported 4 cell types from liberty file."), std::string::npos) << out;

  // the mapper must recognise the storage groups
  EXPECT_NE(out.find("cell ocring_dfq_1 (noninv, pins=3, area=45.40) is a direct match for cell type $_DFF_P_."),
            std::string::npos) << out;
  EXPECT_NE(out.find("cell ocring_dlhq_1 (noninv, pins=3, area=30.80) is a direct match for cell type $_DLATCH_P_."),
            std::string::npos) << out;
}

// -----------------------------------------------------------------------------
// Flip-flop with reset
// -----------------------------------------------------------------------------
namespace {
// The clear arc has only Q's fall tables, and the reset's constraints only
// its release (rise_constraint) and its low pulse.
Arc clear_arc(double base) {
  Arc arc = delay_arc("RESET_B", "Q", ArcKind::Clear, Sense::PositiveUnate, base);
  arc.cell_rise = {};
  arc.rise_transition = {};
  arc.rise_power = {};
  return arc;
}

Arc release_arc(ArcKind kind, double base) {
  Arc arc = check_arc("RESET_B", "CLK", kind, base);
  arc.fall_constraint = {};
  return arc;
}

Arc low_pulse_arc(const std::string& pin, double base) {
  Arc arc = width_arc(pin, base);
  arc.rise_constraint = {};
  return arc;
}

CellTiming flip_flop_with_reset() {
  CellTiming cell = flip_flop();
  cell.name = "trial_dfrq";
  cell.area = 48.4;
  cell.reset = "RESET_B";
  cell.pins = {input("CLK", true), input("D"), input("RESET_B"), output("Q", "IQ")};
  cell.arcs.push_back(clear_arc(0.17));
  cell.arcs.push_back(release_arc(ArcKind::RecoveryRising, 0.02));
  cell.arcs.push_back(release_arc(ArcKind::RemovalRising, 0.05));
  cell.arcs.push_back(low_pulse_arc("RESET_B", 0.13));
  cell.passive.push_back({"RESET_B", "", passive(0.0004), passive(0.0003)});
  cell.leakage.push_back({"!CLK&!D&!RESET_B&!Q", 450});
  return cell;
}
}  // namespace

TEST(Liberty, FlipFlopWithResetCarriesClearRecoveryRemovalAndWidth) {
  Liberty lib = read_liberty(written({flip_flop(), flip_flop_with_reset()}, "reset.lib"));
  const LibertyGroup& cell = find_cell(lib, "trial_dfrq");
  const LibertyGroup* ff = cell.child("ff", "IQ");
  ASSERT_NE(ff, nullptr);
  ASSERT_NE(ff->attribute("clear"), nullptr);
  EXPECT_EQ(*ff->attribute("clear"), "!RESET_B");
  EXPECT_EQ(*ff->attribute("clocked_on"), "CLK");

  // clear arc on Q
  const LibertyGroup& q = find_pin(lib, cell, "Q");
  auto clear = find_timing(q, "RESET_B", "clear");
  ASSERT_EQ(clear.size(), 1u);
  EXPECT_EQ(*clear[0]->attribute("timing_sense"), "positive_unate");
  EXPECT_FALSE(read_table(lib, *clear[0], "cell_fall").empty());
  EXPECT_FALSE(read_table(lib, *clear[0], "fall_transition").empty());
  EXPECT_TRUE(clear[0]->children("cell_rise").empty());
  EXPECT_TRUE(clear[0]->children("rise_transition").empty());
  EXPECT_DOUBLE_EQ(read_table(lib, *clear[0], "cell_fall").values[0][0], 0.17 + 0.01 + 0.1 * 0.02 + 2 * 0.001);
  bool clear_energy = false;
  for (const LibertyGroup* power : q.children("internal_power"))
    clear_energy = clear_energy || (*power->attribute("related_pin") == "RESET_B" && !power->children("fall_power").empty() &&
                                    power->children("rise_power").empty());
  EXPECT_TRUE(clear_energy);
  EXPECT_EQ(find_timing(q, "CLK", "rising_edge").size(), 1u);

  // the reset's release and pulse
  const LibertyGroup& reset = find_pin(lib, cell, "RESET_B");
  EXPECT_EQ(reset.attribute("clock"), nullptr);
  EXPECT_NE(reset.attribute("rise_capacitance"), nullptr);
  for (const char* type : {"recovery_rising", "removal_rising"}) {
    auto groups = find_timing(reset, "CLK", type);
    ASSERT_EQ(groups.size(), 1u) << type;
    EXPECT_EQ(groups[0]->attribute("timing_sense"), nullptr) << type;
    Table table = read_table(lib, *groups[0], "rise_constraint");
    ASSERT_FALSE(table.empty()) << type;
    EXPECT_EQ(table.index_1, constraint_slews) << type;
    EXPECT_TRUE(groups[0]->children("fall_constraint").empty()) << type;
  }
  EXPECT_DOUBLE_EQ(read_table(lib, *find_timing(reset, "CLK", "removal_rising")[0], "rise_constraint").values[1][1],
                   0.05 + 0.05 * 0.5 - 0.02 * 0.5);
  auto width = find_timing(reset, "RESET_B", "min_pulse_width");
  ASSERT_EQ(width.size(), 1u);
  EXPECT_TRUE(width[0]->children("rise_constraint").empty());
  EXPECT_DOUBLE_EQ(read_table(lib, *width[0], "fall_constraint").values[0][0], 0.15 + 0.04 * 0.02);
  ASSERT_EQ(reset.children("internal_power").size(), 1u);

  // and none of it on the flip-flop with no reset
  const LibertyGroup& plain = find_cell(lib, "ocring_dfq_1");
  EXPECT_EQ(plain.child("ff", "IQ")->attribute("clear"), nullptr);
  EXPECT_TRUE(find_timing(find_pin(lib, plain, "Q"), "CLK", "clear").empty());
  std::string text = contents(written({inverter(), latch(), flip_flop()}, "no_reset.lib"));
  for (const char* word : {"clear", "recovery", "removal", "RESET_B"})
    EXPECT_EQ(text.find(word), std::string::npos) << word;
}

TEST(Liberty, WriterRefusesAResetThatDoesNotFit) {
  auto refuse = [](const CellTiming& cell) {
    return error_of([&] { write_liberty(temp("refused_reset.lib"), "ocring_tt", typical(), {cell}); });
  };
  EXPECT_EQ(refuse(flip_flop_with_reset()), "");

  CellTiming unnamed = flip_flop_with_reset();
  unnamed.reset.clear();
  EXPECT_NE(refuse(unnamed).find("a clear arc must come from the cell's reset"), std::string::npos) << refuse(unnamed);

  CellTiming stray = flip_flop_with_reset();
  stray.reset = "RST_B";
  EXPECT_NE(refuse(stray).find("reset \"RST_B\" is not an input pin"), std::string::npos) << refuse(stray);

  CellTiming latched = latch();
  latched.reset = "D";
  EXPECT_NE(refuse(latched).find("only a flip-flop takes a reset"), std::string::npos) << refuse(latched);

  CellTiming clocked = flip_flop_with_reset();
  clocked.pins[2].clock = true;
  EXPECT_NE(refuse(clocked).find("reset RESET_B is marked as a clock"), std::string::npos) << refuse(clocked);

  CellTiming rising = flip_flop_with_reset();
  rising.arcs[4].cell_rise = delay(0.2);
  EXPECT_NE(refuse(rising).find("a clear arc has fall tables only"), std::string::npos) << refuse(rising);

  CellTiming on_data = flip_flop_with_reset();
  on_data.arcs[5].pin = "D";
  EXPECT_NE(refuse(on_data).find("recovery and removal sit on the cell's reset against its clock"), std::string::npos)
      << refuse(on_data);

  CellTiming falling = flip_flop_with_reset();
  falling.arcs[6].fall_constraint = constraint(0.05);
  EXPECT_NE(refuse(falling).find("only the reset's release"), std::string::npos) << refuse(falling);
}

// OpenSTA takes the clear arc, the recovery and removal checks and the
// reset's low pulse width (0.15 ns at no slew) from the written library.
TEST(Liberty, OpenStaReadsTheResetArcsWithoutWarning) {
  std::string lib = written({flip_flop(), flip_flop_with_reset()}, "reset_for_sta.lib");
  std::string verilog = temp("reset_for_sta.v");
  std::ofstream(verilog) << "module top (clk, d, rb, q);\n  input clk, d, rb;\n  output q;\n"
                            "  trial_dfrq flop (.CLK(clk), .D(d), .RESET_B(rb), .Q(q));\nendmodule\n";
  std::string script = temp("reset_for_sta.tcl");
  std::ofstream(script) << "read_liberty " << lib << "\n"
                        << "read_verilog " << verilog << "\n"
                        << "link_design top\n"
                        << "create_clock -name clk -period 5 [get_ports clk]\n"
                        << "set_input_delay 1 -clock clk [get_ports {d rb}]\n"
                        << "set_output_delay 1 -clock clk [get_ports q]\n"
                        << "report_checks -from [get_ports rb] -to [get_ports q] -format full\n"
                        << "report_checks -to [get_pins flop/RESET_B] -path_delay max\n"
                        << "report_checks -to [get_pins flop/RESET_B] -path_delay min\n"
                        << "report_edges -from [get_pins flop/RESET_B]\n"
                        << "report_edges -to [get_pins flop/RESET_B]\n";
  auto [out, status] = run("sta -no_init -exit " + script);
  EXPECT_EQ(status, 0) << out;
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_EQ(out.find("Error"), std::string::npos) << out;
  EXPECT_NE(out.find("library recovery time"), std::string::npos) << out;
  EXPECT_NE(out.find("library removal time"), std::string::npos) << out;
  // OpenSTA leaves the clear arc out of its paths until sta_preset_clear_arcs_enabled is set, and says so
  std::pair<const char*, const char*> edges[] = {{"RESET_B -> Q Reg Set/Clr\n", "\n  v -> v"},
                                                 {"RESET_B -> RESET_B width\n", "  v -> ^ 0.15:0.15"},
                                                 {"CLK -> RESET_B removal\n", "  ^ -> ^"},
                                                 {"CLK -> RESET_B recovery\n", "  ^ -> ^"}};
  for (const auto& [edge, sense] : edges) {
    size_t at = out.find(edge);
    ASSERT_NE(at, std::string::npos) << edge << out;
    std::string next = out.substr(at + std::string(edge).size(), 60);
    EXPECT_NE(next.find(sense), std::string::npos) << edge << next;
  }
}

TEST(Liberty, YosysMapsAClearingFlipFlopToTheResetCell) {
  std::string lib = written({flip_flop(), flip_flop_with_reset()}, "reset_for_yosys.lib");
  auto [out, status] = run("yosys -p \"read_liberty -lib " + lib + "; dfflibmap -liberty " + lib + "\"");
  EXPECT_EQ(status, 0) << out;
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_NE(out.find("cell trial_dfrq (noninv, pins=4, area=48.40) is a direct match for cell type $_DFF_PN0_."),
            std::string::npos)
      << out;
}
