// -----------------------------------------------------------------------------
// test_verilog.cpp  cell Verilog with specify values from Liberty
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

#include "liberty.h"
#include "spice.h"
#include "template.h"
#include "verilog.h"

using namespace ocring;

namespace {

const std::string root = OCRING_SOURCE_DIR;
const std::vector<std::string> cell_names{"ocring_inv_1", "ocring_dlhq_1", "ocring_dfq_1"};

// -----------------------------------------------------------------------------
// Synthetic library
// -----------------------------------------------------------------------------
const std::vector<double> slews{0.02, 0.1, 0.2, 0.35, 0.65, 1.3, 2.5};
const std::vector<double> loads{0.001, 0.02, 0.04, 0.065, 0.11, 0.18, 0.3};
const std::vector<double> check_slews{0.02, 0.5, 1.25, 2.5};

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

// middle point (0.35 ns, 0.065 pF) reads base + 0.165
Table delay(double base) {
  return grid(slews, loads, [base](double x, double y) { return base + 0.1 * x + 2 * y; });
}

// middle point (0.5 ns, 0.5 ns) reads base + 0.015
Table constraint(double base) {
  return grid(check_slews, check_slews, [base](double x, double y) { return base + 0.05 * x - 0.02 * y; });
}

// middle point 0.5 ns reads base + 0.02
Table width(double base) {
  return grid(check_slews, {}, [base](double x, double) { return base + 0.04 * x; });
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

Arc delay_arc(const std::string& from, const std::string& to, ArcKind kind, double rise, double fall) {
  Arc arc;
  arc.pin = to;
  arc.related_pin = from;
  arc.kind = kind;
  arc.sense = kind == ArcKind::Combinational ? Sense::PositiveUnate : Sense::NonUnate;
  arc.cell_rise = delay(rise);
  arc.cell_fall = delay(fall);
  arc.rise_transition = delay(rise / 2);
  arc.fall_transition = delay(fall / 2);
  return arc;
}

Arc check_arc(const std::string& pin, const std::string& clock, ArcKind kind, double rise, double fall) {
  Arc arc;
  arc.pin = pin;
  arc.related_pin = clock;
  arc.kind = kind;
  arc.rise_constraint = constraint(rise);
  arc.fall_constraint = constraint(fall);
  return arc;
}

Arc width_arc(const std::string& clock, double high, double low) {
  Arc arc;
  arc.pin = clock;
  arc.related_pin = clock;
  arc.kind = ArcKind::MinPulseWidth;
  arc.rise_constraint = width(high);
  arc.fall_constraint = width(low);
  return arc;
}

CellTiming inverter() {
  CellTiming cell;
  cell.name = "ocring_inv_1";
  cell.area = 7.2576;
  cell.pins = {input("A"), output("Y", "!A")};
  cell.arcs = {delay_arc("A", "Y", ArcKind::Combinational, 0.02, 0.03)};
  cell.arcs[0].sense = Sense::NegativeUnate;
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
  cell.arcs = {delay_arc("D", "Q", ArcKind::Combinational, 0.1, 0.11),
               delay_arc("GATE", "Q", ArcKind::RisingEdge, 0.12, 0.13),
               check_arc("D", "GATE", ArcKind::SetupFalling, 0.06, 0.07),
               check_arc("D", "GATE", ArcKind::HoldFalling, -0.03, -0.02),
               width_arc("GATE", 0.09, 0.11)};
  return cell;
}

// setup has the greater rise entry, hold the greater fall entry
CellTiming flip_flop() {
  CellTiming cell;
  cell.name = "ocring_dfq_1";
  cell.kind = CellKind::FlipFlop;
  cell.area = 45.4;
  cell.clock = "CLK";
  cell.data = "D";
  cell.output = "Q";
  cell.pins = {input("CLK", true), input("D"), output("Q", "IQ")};
  cell.arcs = {delay_arc("CLK", "Q", ArcKind::RisingEdge, 0.15, 0.16),
               check_arc("D", "CLK", ArcKind::SetupRising, 0.09, 0.07),
               check_arc("D", "CLK", ArcKind::HoldRising, 0.01, 0.02),
               width_arc("CLK", 0.11, 0.13)};
  return cell;
}

std::string temp(const std::string& name) { return testing::TempDir() + "/verilog_" + name; }

std::string library(const std::vector<CellTiming>& cells, const std::string& name) {
  std::string path = temp(name);
  write_liberty(path, "ocring_tt", {"tt_1p20V_25C", "tt", 1.2, 25}, cells);
  return path;
}

std::string contents(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string specify_of(const std::string& text) {
  size_t begin = text.find("  specify\n");
  size_t end = text.find("  endspecify\n");
  if (begin == std::string::npos || end == std::string::npos) return "";
  return text.substr(begin + 10, end - begin - 10);
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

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

std::string fresh_folder(const std::string& name) {
  std::string path = temp(name);
  std::filesystem::remove_all(path);
  std::filesystem::create_directories(path);
  return path;
}

std::string generated(const std::string& name) {
  std::string out = fresh_folder(name);
  write_verilog(library({inverter(), latch(), flip_flop()}, name + ".lib"), cell_names, root + "/cells", out);
  return out;
}

}  // namespace

// -----------------------------------------------------------------------------
// Hand-written bodies
// -----------------------------------------------------------------------------
TEST(Verilog, BodyPortsFollowTheSchematicWithoutSupplies) {
  std::regex header(R"(module\s+(\w+)\s*\(([^)]*)\))");
  for (const std::string& cell : cell_names) {
    std::string text = contents(root + "/cells/" + cell + ".v");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(text, match, header)) << cell;
    EXPECT_EQ(match[1].str(), cell);
    std::vector<std::string> ports;
    std::istringstream list(std::regex_replace(match[2].str(), std::regex(","), " "));
    for (std::string port; list >> port;) ports.push_back(port);

    std::vector<std::string> expected;
    for (const std::string& port : read_schematic(root + "/cells/" + cell + ".spice", cell).ports)
      if (port != "VDD" && port != "VSS") expected.push_back(port);
    EXPECT_EQ(ports, expected) << cell;
    EXPECT_EQ(text.find("specify"), std::string::npos) << cell;
    EXPECT_NE(text.find("`timescale 1ns/1ps"), std::string::npos) << cell;
  }
}

// -----------------------------------------------------------------------------
// Generated files
// -----------------------------------------------------------------------------
TEST(Verilog, SpecifyValuesComeFromTheMiddleGridPoint) {
  std::string out = generated("values");

  EXPECT_EQ(specify_of(contents(out + "/ocring_inv_1.v")), "    (A => Y) = (0.185, 0.195);\n");
  EXPECT_EQ(specify_of(contents(out + "/ocring_dlhq_1.v")),
            "    (D => Q) = (0.265, 0.275);\n"
            "    (posedge GATE => (Q +: D)) = (0.285, 0.295);\n"
            "    $setuphold(negedge GATE, D, 0.085, -0.005);\n"
            "    $width(posedge GATE, 0.11);\n"
            "    $width(negedge GATE, 0.13);\n");
  EXPECT_EQ(specify_of(contents(out + "/ocring_dfq_1.v")),
            "    (posedge CLK => (Q +: D)) = (0.315, 0.325);\n"
            "    $setuphold(posedge CLK, D, 0.105, 0.035);\n"
            "    $width(posedge CLK, 0.13);\n"
            "    $width(negedge CLK, 0.15);\n");
}

TEST(Verilog, GeneratedFileNamesItsSourcesAndKeepsTheBody) {
  std::string out = generated("head");
  for (const std::string& cell : cell_names) {
    std::string text = contents(out + "/" + cell + ".v");
    std::string first = text.substr(0, text.find('\n'));
    EXPECT_EQ(first, "// Generated by ocring verilog from cells/" + cell +
                         ".v and Liberty library ocring_tt (verilog_head.lib); do not edit.");
    std::string body = contents(root + "/cells/" + cell + ".v");
    std::string rest = text.substr(first.size() + 1);
    std::string block = "  specify\n" + specify_of(text) + "  endspecify\n";
    size_t at = rest.find(block);
    ASSERT_NE(at, std::string::npos) << cell;
    EXPECT_EQ(rest.substr(at + block.size(), 9), "endmodule");
    EXPECT_EQ(body.substr(0, at - 1), rest.substr(0, at - 1)) << cell;
  }
}

TEST(Verilog, IcarusCompilesAndSimulatesTheGeneratedCells) {
  std::string out = generated("iverilog");
  std::string bench = out + "/testbench.v";
  std::ofstream(bench) << "`timescale 1ns/1ps\n"
                          "module testbench;\n"
                          "  reg a = 0, d = 0, gate = 0, clk = 0;\n"
                          "  wire y, latched, flopped;\n"
                          "  ocring_inv_1 inverter (.A(a), .Y(y));\n"
                          "  ocring_dlhq_1 latch (.D(d), .GATE(gate), .Q(latched));\n"
                          "  ocring_dfq_1 flop (.CLK(clk), .D(d), .Q(flopped));\n"
                          "  initial begin\n"
                          "    #1 a = 1; d = 1; gate = 1;\n"
                          "    #1 $display(\"inverter %b latch %b\", y, latched);\n"
                          "    gate = 0;\n"
                          "    #1 d = 0;\n"
                          "    #1 $display(\"held %b\", latched);\n"
                          "    clk = 1;\n"
                          "    #1 $display(\"flop %b\", flopped);\n"
                          "    d = 1; clk = 0;\n"
                          "    #1 $display(\"kept %b\", flopped);\n"
                          "    clk = 1;\n"
                          "    #1 $display(\"flop %b\", flopped);\n"
                          "    $finish;\n"
                          "  end\n"
                          "endmodule\n";
  std::string sources = out + "/ocring_inv_1.v " + out + "/ocring_dlhq_1.v " + out + "/ocring_dfq_1.v " + bench;
  for (const std::string& flags : {std::string("-g2012"), std::string("-g2012 -gspecify")}) {
    auto [compiled, status] = run("iverilog " + flags + " -o " + out + "/sim " + sources);
    EXPECT_EQ(status, 0) << flags << "\n" << compiled;
    EXPECT_EQ(compiled.find("rror"), std::string::npos) << compiled;
    auto [printed, ran] = run("vvp -n " + out + "/sim");
    EXPECT_EQ(ran, 0) << printed;
    EXPECT_NE(printed.find("inverter 0 latch 1\nheld 1\nflop 0\nkept 0\nflop 1\n"), std::string::npos)
        << flags << "\n" << printed;
  }
}

TEST(Verilog, KitLibraryGivesItsMiddleEntries) {
  const char* kit = std::getenv("PDK_ROOT");
  std::string lib = std::string(kit ? kit : "/opt/pdk") +
                    "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
  std::string cells = fresh_folder("kit_cells");
  std::string out = fresh_folder("kit");
  std::ofstream(cells + "/sg13g2_inv_1.v") << "module sg13g2_inv_1 (A, Y);\n  input A;\n  output Y;\n\n"
                                              "  assign Y = ~A;\nendmodule\n";
  write_verilog(lib, {"sg13g2_inv_1"}, cells, out);
  EXPECT_EQ(specify_of(contents(out + "/sg13g2_inv_1.v")), "    (A => Y) = (0.363301, 0.33725);\n");
}

// -----------------------------------------------------------------------------
// Worst over several groups
// -----------------------------------------------------------------------------
namespace {
std::string nand_folder() {
  std::string folder = fresh_folder("nand_cells");
  std::ofstream(folder + "/trial_nand2.v") << "`timescale 1ns/1ps\n"
                                              "module trial_nand2 (A, B, Y);\n"
                                              "  input  A;\n"
                                              "  input  B;\n"
                                              "  output Y;\n\n"
                                              "  assign Y = ~(A & B);\n"
                                              "endmodule\n";
  return folder;
}

CellTiming nand(double first_rise, double second_rise) {
  CellTiming cell;
  cell.name = "trial_nand2";
  cell.area = 9.0;
  cell.pins = {input("A"), input("B"), output("Y", "!(A&B)")};
  Arc first = delay_arc("A", "Y", ArcKind::Combinational, first_rise, 0.05);
  Arc second = delay_arc("A", "Y", ArcKind::Combinational, second_rise, 0.04);
  first.when = "B";
  second.when = "!B";
  cell.arcs = {first, second, delay_arc("B", "Y", ArcKind::Combinational, 0.01, 0.02)};
  return cell;
}
}  // namespace

TEST(Verilog, DelayTakesTheSlowestSideStateInEitherOrder) {
  std::string cells = nand_folder();
  for (const auto& [first, second] : {std::pair{0.2, 0.1}, std::pair{0.1, 0.2}}) {
    std::string out = fresh_folder("nand");
    write_verilog(library({nand(first, second)}, "nand.lib"), {"trial_nand2"}, cells, out);
    EXPECT_EQ(specify_of(contents(out + "/trial_nand2.v")),
              "    (A => Y) = (0.365, 0.215);\n"
              "    (B => Y) = (0.175, 0.185);\n");
  }
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------
TEST(Verilog, CellAbsentFromTheLibertyFails) {
  std::string lib = library({inverter(), latch()}, "partial.lib");
  std::string out = fresh_folder("partial");
  std::string message = error_of([&] { write_verilog(lib, cell_names, root + "/cells", out); });
  EXPECT_EQ(message, lib + ": no cell ocring_dfq_1");
  EXPECT_FALSE(std::filesystem::exists(out + "/ocring_inv_1.v"));
}

TEST(Verilog, MissingBodyOrLibertyFails) {
  std::string lib = library({inverter()}, "inverter.lib");
  std::string out = fresh_folder("missing");
  EXPECT_NE(error_of([&] { write_verilog(lib, {"ocring_inv_1"}, out, out); }).find("cannot open the cell's Verilog body"),
            std::string::npos);
  EXPECT_NE(error_of([&] { write_verilog(temp("nokit.lib"), {"ocring_inv_1"}, root + "/cells", out); })
                .find("cannot open Liberty file"),
            std::string::npos);
}

TEST(Verilog, ArcTheBodyNeedsMustBePresent) {
  std::string out = fresh_folder("arcs");
  auto message = [&](const CellTiming& cell) {
    std::string lib = library({cell}, "arcs.lib");
    return error_of([&] { write_verilog(lib, {cell.name}, root + "/cells", out); });
  };

  CellTiming no_setup = latch();
  no_setup.arcs.erase(no_setup.arcs.begin() + 2);
  EXPECT_NE(message(no_setup).find("has no setup_falling D against GATE falling arc"), std::string::npos)
      << message(no_setup);

  CellTiming no_checks = latch();
  no_checks.arcs.erase(no_checks.arcs.begin() + 2, no_checks.arcs.begin() + 4);
  EXPECT_NE(message(no_checks).find("setup_falling and hold_falling D against GATE"), std::string::npos)
      << message(no_checks);

  CellTiming no_transparency = latch();
  no_transparency.arcs.erase(no_transparency.arcs.begin());
  EXPECT_NE(message(no_transparency).find("has no combinational D -> Q arc"), std::string::npos);

  CellTiming no_clock = flip_flop();
  no_clock.arcs.erase(no_clock.arcs.begin());
  EXPECT_NE(message(no_clock).find("has no rising_edge CLK -> Q arc"), std::string::npos);

  CellTiming no_path = inverter();
  no_path.arcs.clear();
  EXPECT_NE(message(no_path).find("has no combinational A -> Y arc"), std::string::npos);

  CellTiming half = inverter();
  half.arcs[0].cell_fall = {};
  EXPECT_NE(message(half).find("has no cell_fall"), std::string::npos) << message(half);
}

TEST(Verilog, BodyThatDisagreesWithTheLibertyFails) {
  std::string lib = library({inverter()}, "ports.lib");
  std::string cells = fresh_folder("bodies");
  std::string out = fresh_folder("bodies_out");
  auto message = [&](const std::string& body) {
    std::ofstream(cells + "/ocring_inv_1.v") << body;
    return error_of([&] { write_verilog(lib, {"ocring_inv_1"}, cells, out); });
  };
  EXPECT_NE(message("module ocring_inv_1 (A, Y, Z);\n input A; output Y; output Z;\nendmodule\n")
                .find("port Z is not a pin of ocring_inv_1"),
            std::string::npos);
  EXPECT_NE(message("module ocring_inv_1 (A);\n input A;\nendmodule\n").find("Liberty pin Y"), std::string::npos);
  EXPECT_NE(message("module ocring_inv_1 (A, Y);\n output A; output Y;\nendmodule\n")
                .find("port A is output but the Liberty says input"),
            std::string::npos);
  EXPECT_NE(message("module nokit_inv (A, Y);\n input A; output Y;\nendmodule\n").find("module must be named"),
            std::string::npos);
  EXPECT_NE(message("module ocring_inv_1 (A, Y);\n input A; output Y;\n specify\n endspecify\nendmodule\n")
                .find("already holds a specify block"),
            std::string::npos);
  EXPECT_NE(message("module ocring_inv_1 (A, Y);\n input A; output Y;\n").find("exactly one endmodule"),
            std::string::npos);
  EXPECT_NE(message("module ocring_inv_1 (A, Y);\n input A;\nendmodule\n").find("port Y has no direction"),
            std::string::npos);
}

// -----------------------------------------------------------------------------
// Flip-flop with reset
// -----------------------------------------------------------------------------
namespace {
// middle points: clear 0.335, recovery 0.035, removal 0.065, low pulse 0.15
CellTiming flip_flop_with_reset() {
  CellTiming cell = flip_flop();
  cell.name = "trial_dfrq";
  cell.area = 48.4;
  cell.reset = "RESET_B";
  cell.pins = {input("CLK", true), input("D"), input("RESET_B"), output("Q", "IQ")};
  Arc clear = delay_arc("RESET_B", "Q", ArcKind::Clear, 0.17, 0.17);
  clear.sense = Sense::PositiveUnate;
  clear.cell_rise = {};
  clear.rise_transition = {};
  Arc recovery = check_arc("RESET_B", "CLK", ArcKind::RecoveryRising, 0.02, 0);
  Arc removal = check_arc("RESET_B", "CLK", ArcKind::RemovalRising, 0.05, 0);
  recovery.fall_constraint = {};
  removal.fall_constraint = {};
  Arc pulse = width_arc("RESET_B", 0, 0.13);
  pulse.rise_constraint = {};
  cell.arcs.insert(cell.arcs.end(), {clear, recovery, removal, pulse});
  return cell;
}

const std::string reset_specify = "    (posedge CLK => (Q +: D)) = (0.315, 0.325);\n"
                                  "    (negedge RESET_B => (Q +: 1'b0)) = 0.335;\n"
                                  "    $setuphold(posedge CLK, D, 0.105, 0.035);\n"
                                  "    $recrem(posedge RESET_B, posedge CLK, 0.035, 0.065);\n"
                                  "    $width(posedge CLK, 0.13);\n"
                                  "    $width(negedge CLK, 0.15);\n"
                                  "    $width(negedge RESET_B, 0.15);\n";

// the trial's body beside the library's cells
std::string reset_cells() {
  std::string folder = fresh_folder("reset_cells");
  for (const char* cell : {"ocring_dfq_1", "trial_dfrq"}) {
    std::string from = std::string(cell) == "trial_dfrq" ? root + "/tests/cases/" : root + "/cells/";
    std::filesystem::copy_file(from + cell + ".v", folder + "/" + cell + ".v");
  }
  return folder;
}

std::string reset_error(const CellTiming& cell) {
  std::string cells = reset_cells();
  std::string out = fresh_folder("reset_refused");
  std::string lib = library({cell}, "reset_refused.lib");
  return error_of([&] { write_verilog(lib, {"trial_dfrq"}, cells, out); });
}
}  // namespace

TEST(Verilog, FlipFlopWithResetGetsItsClearRecoveryRemovalAndWidth) {
  std::string out = fresh_folder("reset");
  write_verilog(library({flip_flop(), flip_flop_with_reset()}, "reset.lib"), {"ocring_dfq_1", "trial_dfrq"},
                reset_cells(), out);
  EXPECT_EQ(specify_of(contents(out + "/trial_dfrq.v")), reset_specify);
  std::string plain = specify_of(contents(out + "/ocring_dfq_1.v"));
  for (const char* word : {"RESET_B", "$recrem", "1'b0"}) EXPECT_EQ(plain.find(word), std::string::npos) << word;
}

TEST(Verilog, IcarusClearsTheFlipFlopAtBothClockLevels) {
  std::string out = fresh_folder("reset_iverilog");
  write_verilog(library({flip_flop_with_reset()}, "reset_iverilog.lib"), {"trial_dfrq"}, reset_cells(), out);
  std::string bench = out + "/testbench.v";
  std::ofstream(bench) << "`timescale 1ns/1ps\n"
                          "module testbench;\n"
                          "  reg d = 1, clk = 0, reset_b = 1;\n"
                          "  wire q;\n"
                          "  trial_dfrq flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));\n"
                          "  initial begin\n"
                          "    #1 clk = 1;\n"
                          "    #1 $display(\"captured %b\", q);\n"
                          "    reset_b = 0;\n"
                          "    #0.1 $display(\"early %b\", q);\n"
                          "    #0.9 $display(\"cleared at clock 1: %b\", q);\n"
                          "    reset_b = 1; clk = 0;\n"
                          "    #1 clk = 1;\n"
                          "    #1 $display(\"captured %b\", q);\n"
                          "    clk = 0;\n"
                          "    #1 reset_b = 0;\n"
                          "    #1 $display(\"cleared at clock 0: %b\", q);\n"
                          "    clk = 1;\n"
                          "    #1 $display(\"held %b\", q);\n"
                          "    $finish;\n"
                          "  end\n"
                          "endmodule\n";
  for (const auto& [flags, early] : {std::pair{std::string("-g2012"), "0"}, std::pair{std::string("-g2012 -gspecify"), "1"}}) {
    auto [compiled, status] = run("iverilog " + flags + " -o " + out + "/sim " + out + "/trial_dfrq.v " + bench);
    EXPECT_EQ(status, 0) << flags << "\n" << compiled;
    EXPECT_EQ(compiled.find("rror"), std::string::npos) << compiled;
    auto [printed, ran] = run("vvp -n " + out + "/sim");
    EXPECT_EQ(ran, 0) << printed;
    // with specify delays Q still stands 0.1 ns after the reset falls, as the clear takes 0.335 ns
    EXPECT_NE(printed.find(std::string("captured 1\nearly ") + early +
                           "\ncleared at clock 1: 0\ncaptured 1\ncleared at clock 0: 0\nheld 0\n"),
              std::string::npos)
        << flags << "\n" << printed;
  }
}

TEST(Verilog, ResetArcTheBodyNeedsMustBePresent) {
  EXPECT_EQ(reset_error(flip_flop_with_reset()), "");
  auto without = [](ArcKind kind) {
    CellTiming cell = flip_flop_with_reset();
    cell.arcs.erase(std::remove_if(cell.arcs.begin(), cell.arcs.end(),
                                   [&](const Arc& arc) { return arc.kind == kind && arc.pin != "CLK"; }),
                    cell.arcs.end());
    return cell;
  };
  std::string m = reset_error(without(ArcKind::Clear));
  EXPECT_NE(m.find("has no clear RESET_B -> Q arc"), std::string::npos) << m;
  m = reset_error(without(ArcKind::RecoveryRising));
  EXPECT_NE(m.find("has no recovery_rising RESET_B against CLK rising arc"), std::string::npos) << m;
  m = reset_error(without(ArcKind::RemovalRising));
  EXPECT_NE(m.find("has no removal_rising RESET_B against CLK rising arc"), std::string::npos) << m;
  m = reset_error(without(ArcKind::MinPulseWidth));
  EXPECT_NE(m.find("has no min_pulse_width fall_constraint of RESET_B arc"), std::string::npos) << m;
  CellTiming both = without(ArcKind::RecoveryRising);
  both.arcs.erase(std::remove_if(both.arcs.begin(), both.arcs.end(),
                                 [](const Arc& arc) { return arc.kind == ArcKind::RemovalRising; }),
                  both.arcs.end());
  m = reset_error(both);
  EXPECT_NE(m.find("has no recovery_rising and removal_rising RESET_B against CLK arc"), std::string::npos) << m;
}

TEST(Verilog, ResetThatTheBodyOrTheFlipFlopDoesNotTakeFails) {
  std::string cells = reset_cells();
  std::string out = fresh_folder("reset_body");
  std::string lib = library({flip_flop_with_reset()}, "reset_body.lib");
  auto message = [&](const std::string& liberty) {
    return error_of([&] { write_verilog(liberty, {"trial_dfrq"}, cells, out); });
  };
  auto edited = [&](const std::string& from, const std::string& to) {
    std::string text = contents(lib);
    size_t at = text.find(from);
    if (at == std::string::npos) return std::string("no \"" + from + "\" in the library");
    text.replace(at, from.size(), to);
    std::string path = temp("reset_edited.lib");
    std::ofstream(path) << text;
    return path;
  };

  // a clear arc that the ff does not declare, a clear that is not "!PIN", a preset
  std::string m = message(edited("      clear : \"!RESET_B\";\n", ""));
  EXPECT_NE(m.find("has a clear arc from RESET_B, but its ff has no clear"), std::string::npos) << m;
  m = message(edited("clear : \"!RESET_B\"", "clear : \"RESET_B\""));
  EXPECT_NE(m.find("only a flip-flop's \"!PIN\" on an input is modelled"), std::string::npos) << m;
  m = message(edited("clear : \"!RESET_B\"", "clear : \"!RESET_B\";\n      preset : \"!D\""));
  EXPECT_NE(m.find("has preset, which is not modelled in Verilog"), std::string::npos) << m;

  // a body that waits for the clock
  std::ofstream(cells + "/trial_dfrq.v") << "module trial_dfrq (CLK, D, RESET_B, Q);\n  input CLK, D, RESET_B;\n"
                                            "  output reg Q;\n  always @(posedge CLK)\n    Q <= RESET_B & D;\nendmodule\n";
  m = message(lib);
  EXPECT_NE(m.find("the Liberty clears trial_dfrq on !RESET_B, but the body has no negedge RESET_B"), std::string::npos) << m;
}
