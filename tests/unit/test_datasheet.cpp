// -----------------------------------------------------------------------------
// test_datasheet.cpp  datasheet table point
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>
#include <sstream>
#include <string>

#include "datasheet.h"
#include "liberty.h"
#include "ngspice.h"
#include "template.h"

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

// bilinear between two rows and two columns
double bilinear(double low_low, double low_high, double high_low, double high_high, double x_weight, double y_weight) {
  double low = low_low + (low_high - low_low) * y_weight;
  double high = high_low + (high_high - high_low) * y_weight;
  return low + (high - low) * x_weight;
}

// -----------------------------------------------------------------------------
// Synthetic library
// -----------------------------------------------------------------------------
std::string flat(const std::string& name, const std::string& shape, double value) {
  std::string v = std::to_string(value);
  return "        " + name + " (" + shape + ") {\n          values (\"" + v + ", " + v + "\", \"" + v + ", " + v +
         "\");\n        }\n";
}

std::string library_head(const std::string& time_unit) {
  return "library (flat) {\n"
         "  time_unit : \"" + time_unit + "\";\n"
         "  voltage_unit : \"1V\";\n"
         "  leakage_power_unit : \"1pW\";\n"
         "  capacitive_load_unit (1,pf);\n"
         "  lu_table_template (delay_2x2) {\n"
         "    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"0.01, 1.0\");\n"
         "    index_2 (\"0.001, 0.3\");\n"
         "  }\n"
         "  power_lut_template (energy_2x2) {\n"
         "    variable_1 : input_transition_time;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"0.01, 1.0\");\n"
         "    index_2 (\"0.001, 0.3\");\n"
         "  }\n"
         "  lu_table_template (constraint_2x2) {\n"
         "    variable_1 : constrained_pin_transition;\n"
         "    variable_2 : related_pin_transition;\n"
         "    index_1 (\"0.01, 1.0\");\n"
         "    index_2 (\"0.01, 1.0\");\n"
         "  }\n";
}

// A latch whose tables are flat, so the point reads the values given.
std::string latch_library(double setup_rise, double setup_fall, const std::string& time_unit = "1ns") {
  return library_head(time_unit) +
         "  cell (latch) {\n"
         "    area : 10.5;\n"
         "    cell_leakage_power : 120;\n"
         "    pin (D) {\n"
         "      direction : input;\n"
         "      timing () {\n"
         "        related_pin : \"GATE\";\n"
         "        timing_type : setup_falling;\n" +
         flat("rise_constraint", "constraint_2x2", setup_rise) + flat("fall_constraint", "constraint_2x2", setup_fall) +
         "      }\n"
         "      timing () {\n"
         "        related_pin : \"GATE\";\n"
         "        timing_type : hold_falling;\n" +
         flat("rise_constraint", "constraint_2x2", setup_fall) + flat("fall_constraint", "constraint_2x2", setup_rise) +
         "      }\n"
         "    }\n"
         "    pin (GATE) {\n"
         "      direction : input;\n"
         "    }\n"
         "    pin (Q) {\n"
         "      direction : output;\n"
         "      max_capacitance : 0.25;\n"
         "      timing () {\n"
         "        related_pin : \"D\";\n"
         "        timing_type : combinational;\n" +
         flat("cell_rise", "delay_2x2", 0.2) + flat("cell_fall", "delay_2x2", 0.15) +
         "      }\n"
         "      internal_power () {\n"
         "        related_pin : \"D\";\n" +
         flat("rise_power", "energy_2x2", 0.004) + flat("fall_power", "energy_2x2", 0.003) +
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

// A buffer with flat tables, its output named as given.
std::string buffer_library(double rise, double fall, const std::string& output = "X") {
  return library_head("1ns") +
         "  cell (buffer) {\n"
         "    area : 29.0304;\n"
         "    cell_leakage_power : 92.5;\n"
         "    pin (A) {\n"
         "      direction : input;\n"
         "    }\n"
         "    pin (" + output + ") {\n"
         "      direction : output;\n"
         "      max_capacitance : 0.12;\n"
         "      timing () {\n"
         "        related_pin : \"A\";\n"
         "        timing_type : combinational;\n" +
         flat("cell_rise", "delay_2x2", rise) + flat("cell_fall", "delay_2x2", fall) +
         "      }\n"
         "      internal_power () {\n"
         "        related_pin : \"A\";\n" +
         flat("rise_power", "energy_2x2", 0.005) + flat("fall_power", "energy_2x2", 0.009) +
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

const std::string kit_typical = kit_liberty_path(pdk_root_from_environment(), "tt");

}  // namespace

// -----------------------------------------------------------------------------
// Kit cell against a hand interpolation
// -----------------------------------------------------------------------------
// sg13g2_dfrbp_1 of the typical kit Liberty. The delay and energy point
// (0.1 ns, 0.02 pF) lies between slews 0.0966 and 0.174 and loads 0.001 and
// 0.0234; the constraint point (0.1 ns, 0.1 ns) between 0.0186 and 0.51636.
TEST(Datasheet, KitFlipFlopAgreesWithAHandInterpolation) {
  Liberty kit = read_liberty(kit_typical);
  Datapoint point = read_datapoint(kit, flip_flop_point("sg13g2_dfrbp_1"));

  double slew = (0.1 - 0.0966) / (0.174 - 0.0966);
  double load = (0.02 - 0.001) / (0.0234 - 0.001);
  double constraint = (0.1 - 0.0186) / (0.51636 - 0.0186);

  double rise = bilinear(0.227802, 0.286641, 0.253596, 0.312431, slew, load);
  double fall = bilinear(0.210076, 0.261551, 0.235512, 0.286983, slew, load);
  double rise_energy = bilinear(0.029639, 0.0465533, 0.0295995, 0.0464474, slew, load);
  double fall_energy = bilinear(0.0304735, 0.0473419, 0.0306193, 0.0473612, slew, load);
  double setup_rise = bilinear(0.112479, 0.0401797, 0.271798, 0.185892, constraint, constraint);
  double setup_fall = bilinear(0.114924, -0.0122326, 0.294261, 0.170613, constraint, constraint);
  double hold_rise = bilinear(-0.0562394, -0.00274232, -0.189436, -0.137509, constraint, constraint);
  double hold_fall = bilinear(-0.0317875, 0.0696366, -0.189436, -0.094219, constraint, constraint);

  const double tight = 1e-6;
  EXPECT_EQ(point.cell, "sg13g2_dfrbp_1");
  EXPECT_NEAR(point.area, 52.6176, tight);
  EXPECT_NEAR(point.leakage, 567.01, tight);
  EXPECT_NEAR(point.max_load, 300, tight);
  EXPECT_NEAR(point.delay_rise, 1000 * rise, tight);
  EXPECT_NEAR(point.delay_fall, 1000 * fall, tight);
  EXPECT_NEAR(point.energy, 1000 * (rise_energy + fall_energy), tight);
  ASSERT_TRUE(point.setup && point.hold);
  EXPECT_NEAR(*point.setup, 1000 * std::max(setup_rise, setup_fall), tight);
  EXPECT_NEAR(*point.hold, 1000 * std::max(hold_rise, hold_fall), tight);

  // rough size, so that a hand slip shows as well
  EXPECT_GT(point.delay_rise, 240);
  EXPECT_LT(point.delay_rise, 320);
  EXPECT_GT(point.delay_rise, point.delay_fall);
}

TEST(Datasheet, InverterHasNoConstraints) {
  Liberty kit = read_liberty(kit_typical);
  Datapoint point = read_datapoint(kit, inverter_point("sg13g2_inv_1"));
  EXPECT_FALSE(point.setup);
  EXPECT_FALSE(point.hold);
  EXPECT_GT(point.delay_rise, 0);
  EXPECT_GT(point.energy, 0);
}

// sg13g2_buf_1 of the typical kit Liberty, A to X, on the same grid as the
// flip-flop's delay tables.
TEST(Datasheet, KitBufferAgreesWithAHandInterpolation) {
  Liberty kit = read_liberty(kit_typical);
  Datapoint point = read_datapoint(kit, buffer_point("sg13g2_buf_1"));

  double slew = (0.1 - 0.0966) / (0.174 - 0.0966);
  double load = (0.02 - 0.001) / (0.0234 - 0.001);
  double rise = bilinear(0.0829743, 0.149228, 0.103788, 0.170779, slew, load);
  double fall = bilinear(0.0854813, 0.142136, 0.105421, 0.163464, slew, load);
  double rise_energy = bilinear(0.00544305, 0.00577911, 0.00548104, 0.00572757, slew, load);
  double fall_energy = bilinear(0.00537903, 0.0057855, 0.0054384, 0.005791, slew, load);

  const double tight = 1e-6;
  EXPECT_EQ(point.cell, "sg13g2_buf_1");
  EXPECT_NEAR(point.area, 7.2576, tight);
  EXPECT_NEAR(point.leakage, 110.317, tight);
  EXPECT_NEAR(point.delay_rise, 1000 * rise, tight);
  EXPECT_NEAR(point.delay_fall, 1000 * fall, tight);
  EXPECT_NEAR(point.energy, 1000 * (rise_energy + fall_energy), tight);
  EXPECT_FALSE(point.setup);
  EXPECT_FALSE(point.hold);

  EXPECT_GT(point.delay_rise, 120);
  EXPECT_LT(point.delay_rise, 160);
}

TEST(Datasheet, BufferReadsItsFlatTables) {
  Datapoint point = read_datapoint(parse_liberty(buffer_library(0.12, 0.11), "flat.lib"), buffer_point("buffer"));
  EXPECT_NEAR(point.delay_rise, 120, 1e-9);
  EXPECT_NEAR(point.delay_fall, 110, 1e-9);
  EXPECT_NEAR(point.energy, 14, 1e-9);
  EXPECT_NEAR(point.leakage, 92.5, 1e-9);
  EXPECT_NEAR(point.area, 29.0304, 1e-9);
  EXPECT_NEAR(point.max_load, 120, 1e-9);
  EXPECT_FALSE(point.setup);
}

TEST(Datasheet, EveryCombinationalCellStandsBesideTheKitCellOfItsFunction) {
  const std::vector<DatasheetPair>& pairs = datasheet_pairs();
  std::vector<std::string> own, kit;
  for (const DatasheetPair& pair : pairs) {
    own.push_back(pair.own.name);
    kit.push_back(pair.kit.name);
  }
  EXPECT_EQ(own, (std::vector<std::string>{"ocring_inv_1", "ocring_inv_4", "ocring_buf_1", "ocring_nand2_1",
                                           "ocring_mux2_1", "ocring_dlhq_1", "ocring_dfq_1", "ocring_dfrq_1"}));
  EXPECT_EQ(kit, (std::vector<std::string>{"sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_nand2_1",
                                           "sg13g2_mux2_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_1"}));

  // arcs read: the NAND from A and the mux from A0
  const std::vector<std::pair<std::string, std::string>> arcs{{"A", "Y"}, {"A", "Y"}, {"A", "X"}, {"A", "Y"}, {"A0", "X"}};
  for (size_t index = 0; index < arcs.size(); ++index)
    for (const DatapointCell& cell : {pairs[index].own, pairs[index].kit}) {
      EXPECT_EQ(cell.input, arcs[index].first) << cell.name;
      EXPECT_EQ(cell.output, arcs[index].second) << cell.name;
      EXPECT_EQ(cell.delay_type, "combinational") << cell.name;
      EXPECT_TRUE(cell.data.empty()) << cell.name;
    }
}

// -----------------------------------------------------------------------------
// Greater constraint
// -----------------------------------------------------------------------------
TEST(Datasheet, SetupAndHoldTakeTheGreaterOfRiseAndFallInEitherOrder) {
  Datapoint rise_greater = read_datapoint(parse_liberty(latch_library(0.08, 0.05), "flat.lib"), latch_point("latch"));
  EXPECT_NEAR(*rise_greater.setup, 80, 1e-9);
  EXPECT_NEAR(*rise_greater.hold, 80, 1e-9);

  Datapoint fall_greater = read_datapoint(parse_liberty(latch_library(0.05, 0.08), "flat.lib"), latch_point("latch"));
  EXPECT_NEAR(*fall_greater.setup, 80, 1e-9);
  EXPECT_NEAR(*fall_greater.hold, 80, 1e-9);

  Datapoint negative = read_datapoint(parse_liberty(latch_library(-0.04, -0.03), "flat.lib"), latch_point("latch"));
  EXPECT_NEAR(*negative.setup, -30, 1e-9);

  EXPECT_NEAR(rise_greater.delay_rise, 200, 1e-9);
  EXPECT_NEAR(rise_greater.delay_fall, 150, 1e-9);
  EXPECT_NEAR(rise_greater.energy, 7, 1e-9);
  EXPECT_NEAR(rise_greater.leakage, 120, 1e-9);
  EXPECT_NEAR(rise_greater.area, 10.5, 1e-9);
  EXPECT_NEAR(rise_greater.max_load, 250, 1e-9);
}

// -----------------------------------------------------------------------------
// Missing or garbled input
// -----------------------------------------------------------------------------
TEST(Datasheet, MissingCellFails) {
  Liberty kit = read_liberty(kit_typical);
  EXPECT_NE(error_of([&] { read_datapoint(kit, flip_flop_point("sg13g2_dfq_9")); }).find("no cell sg13g2_dfq_9"),
            std::string::npos);
  Liberty flat = parse_liberty(latch_library(0.08, 0.05), "flat.lib");
  EXPECT_NE(error_of([&] { read_datapoint(flat, latch_point("ocring_dlhq_1")); }).find("no cell ocring_dlhq_1"),
            std::string::npos);
}

TEST(Datasheet, MissingArcTableOrUnitFails) {
  std::string text = latch_library(0.08, 0.05);

  // a flip-flop's groups are not a latch's
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(text, "flat.lib"), flip_flop_point("latch")); }).find("0 rising_edge groups against CLK"),
            std::string::npos);

  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(latch_library(0.08, 0.05, "1ps"), "flat.lib"), latch_point("latch")); })
                .find("time_unit must be 1ns"),
            std::string::npos);

  std::string no_hold = text;
  no_hold.replace(no_hold.find("hold_falling"), 12, "hold_rising");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(no_hold, "flat.lib"), latch_point("latch")); }).find("0 hold_falling"),
            std::string::npos);

  std::string no_power = text;
  no_power.replace(no_power.find("internal_power ()"), 17, "internal_other ()");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(no_power, "flat.lib"), latch_point("latch")); }).find("0 internal_power"),
            std::string::npos);

  std::string load_first = text;
  load_first.replace(load_first.find("variable_1 : input_net_transition"), 33, "variable_1 : total_output_net_load");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(load_first, "flat.lib"), latch_point("latch")); }).find("must be indexed"),
            std::string::npos);

  std::string no_leakage = text;
  no_leakage.replace(no_leakage.find("cell_leakage_power"), 18, "cell_footprint_zzzz");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(no_leakage, "flat.lib"), latch_point("latch")); }).find("no cell_leakage_power"),
            std::string::npos);

  std::string no_load = text;
  no_load.replace(no_load.find("max_capacitance"), 15, "max_zzzzzzzzzzz");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(no_load, "flat.lib"), latch_point("latch")); }).find("no max_capacitance"),
            std::string::npos);

  EXPECT_NE(error_of([] { kit_liberty_path("/opt/pdk", "ff"); }).find("no kit Liberty for corner ff"), std::string::npos);
}

TEST(Datasheet, BufferWithoutItsArcFails) {
  // an inverter's output pin is not a buffer's
  EXPECT_NE(error_of([] { read_datapoint(parse_liberty(buffer_library(0.12, 0.11, "Y"), "flat.lib"), buffer_point("buffer")); })
                .find("cell buffer has no pin X"),
            std::string::npos);

  std::string text = buffer_library(0.12, 0.11);
  std::string other_input = text;
  const std::string related = "related_pin : \"A\"";
  other_input.replace(other_input.find(related), related.size(), "related_pin : \"B\"");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(other_input, "flat.lib"), buffer_point("buffer")); })
                .find("0 combinational groups against A"),
            std::string::npos);

  std::string two_powers = text;
  size_t power = two_powers.find("      internal_power () {");
  size_t power_end = two_powers.find("\n      }\n    }\n", power) + 9;
  two_powers.insert(power, two_powers.substr(power, power_end - power));
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(two_powers, "flat.lib"), buffer_point("buffer")); })
                .find("2 internal_power groups against A"),
            std::string::npos);

  std::string no_fall = text;
  no_fall.replace(no_fall.find("cell_fall"), 9, "cell_zzzz");
  EXPECT_NE(error_of([&] { read_datapoint(parse_liberty(no_fall, "flat.lib"), buffer_point("buffer")); }).find("no cell_fall"),
            std::string::npos);
}

// -----------------------------------------------------------------------------
// Document
// -----------------------------------------------------------------------------
TEST(Datasheet, TextSaysItIsGeneratedAndLeavesConstraintsOfTheInverterBlank) {
  Datapoint inverter;
  inverter.cell = "ocring_inv_1";
  inverter.area = 16.128;
  inverter.delay_rise = 108.74;
  inverter.max_load = 300;
  Datapoint latch = inverter;
  latch.cell = "ocring_dlhq_1";
  latch.setup = 164.66;
  latch.hold = -0.01;
  latch.max_load = 149.6;
  std::string text = datasheet_text("build/lib/own.lib", "/kit/lib/kit.lib", "tt corner (1.20 V, 25 C)", {inverter, latch});

  EXPECT_EQ(text.rfind(".. This file is generated by ``ocring datasheet`` from own.lib and\n   kit.lib. It must not be edited.\n", 0),
            0u)
      << text;
  EXPECT_NE(text.find("tt corner (1.20 V, 25 C)"), std::string::npos);

  auto words = [&](const std::string& cell) {
    size_t start = text.find("\n" + cell + " ");
    if (start == std::string::npos) return std::vector<std::string>{};
    std::istringstream line(text.substr(start + 1, text.find('\n', start + 1) - start - 1));
    std::vector<std::string> out;
    for (std::string word; line >> word;) out.push_back(word);
    return out;
  };
  EXPECT_EQ(words("ocring_inv_1"), (std::vector<std::string>{"ocring_inv_1", "16.13", "108.7", "0.0", "0.00", "0.0", "300"}));
  EXPECT_EQ(words("ocring_dlhq_1"),
            (std::vector<std::string>{"ocring_dlhq_1", "16.13", "108.7", "0.0", "164.7", "0.0", "0.00", "0.0", "150"}));
}
