// -----------------------------------------------------------------------------
// test_logic.cpp  Liberty functions and the recipe's logic table
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "logic.h"
#include "recipe.h"
#include "spice.h"
#include "template.h"

using namespace ocring;

namespace {

const std::string root = OCRING_SOURCE_DIR;

using Levels = std::map<std::string, int>;

// every assignment of 0 and 1 to the pins, the first pin the slowest
std::vector<Levels> vectors(const std::vector<std::string>& pins) {
  std::vector<Levels> out;
  for (unsigned code = 0; code < (1u << pins.size()); ++code) {
    Levels levels;
    for (size_t bit = 0; bit < pins.size(); ++bit) levels[pins[bit]] = (code >> (pins.size() - 1 - bit)) & 1;
    out.push_back(levels);
  }
  return out;
}

// Compares a function with its truth table, one output a vector in the
// order of vectors().
void expect_table(const std::string& function, const std::vector<std::string>& pins, const std::vector<int>& table) {
  std::vector<Levels> all = vectors(pins);
  ASSERT_EQ(all.size(), table.size()) << function;
  for (size_t row = 0; row < all.size(); ++row) {
    std::string inputs;
    for (const auto& [pin, level] : all[row]) inputs += pin + "=" + std::to_string(level) + " ";
    EXPECT_EQ(evaluate(function, all[row]), table[row] != 0) << function << " at " << inputs;
  }
}

std::string error_of(const std::function<void()>& call) {
  try {
    call();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// -----------------------------------------------------------------------------
// Operators
// -----------------------------------------------------------------------------
TEST(LogicEvaluate, Inverter) {
  expect_table("!A", {"A"}, {1, 0});
  expect_table("A'", {"A"}, {1, 0});
  expect_table("A", {"A"}, {0, 1});
}

TEST(LogicEvaluate, AndBothSpellings) {
  expect_table("A&B", {"A", "B"}, {0, 0, 0, 1});
  expect_table("A*B", {"A", "B"}, {0, 0, 0, 1});
}

TEST(LogicEvaluate, OrBothSpellings) {
  expect_table("A|B", {"A", "B"}, {0, 1, 1, 1});
  expect_table("A+B", {"A", "B"}, {0, 1, 1, 1});
}

TEST(LogicEvaluate, ExclusiveOr) {
  expect_table("A^B", {"A", "B"}, {0, 1, 1, 0});
}

TEST(LogicEvaluate, Nand) {
  expect_table("!(A&B)", {"A", "B"}, {1, 1, 1, 0});
  expect_table("(A&B)'", {"A", "B"}, {1, 1, 1, 0});
}

TEST(LogicEvaluate, Multiplexer) {
  // rows ordered A0 A1 S
  expect_table("(A0&!S)|(A1&S)", {"A0", "A1", "S"}, {0, 0, 0, 1, 1, 0, 1, 1});
}

TEST(LogicEvaluate, SpacesConstantsAndDoubleNegation) {
  expect_table(" ( A & 1 ) | 0 ", {"A"}, {0, 1});
  expect_table("!!A", {"A"}, {0, 1});
  expect_table("A''", {"A"}, {0, 1});
  expect_table("!A'", {"A"}, {0, 1});
  expect_table("A_1 & B2", {"A_1", "B2"}, {0, 0, 0, 1});
}

TEST(LogicEvaluate, AndBindsTighterThanExclusiveOrThanOr) {
  // A^B&C is A^(B&C), which is 1 at A=1, B=1, C=0 where (A^B)&C is 0
  expect_table("A^B&C", {"A", "B", "C"}, {0, 0, 0, 1, 1, 1, 1, 0});
  expect_table("B&C^A", {"A", "B", "C"}, {0, 0, 0, 1, 1, 1, 1, 0});
  // A|B^C is A|(B^C), which is 1 at A=1, B=1, C=1 where (A|B)^C is 0
  expect_table("A|B^C", {"A", "B", "C"}, {0, 1, 1, 0, 1, 1, 1, 1});
  expect_table("B^C|A", {"A", "B", "C"}, {0, 1, 1, 0, 1, 1, 1, 1});
  // A|B&C is A|(B&C)
  expect_table("A|B&C", {"A", "B", "C"}, {0, 0, 0, 1, 1, 1, 1, 1});
  expect_table("A+B*C", {"A", "B", "C"}, {0, 0, 0, 1, 1, 1, 1, 1});
  // parentheses override
  expect_table("(A|B)&C", {"A", "B", "C"}, {0, 0, 0, 1, 0, 1, 0, 1});
}

TEST(LogicEvaluate, ExtraLevelsAreIgnored) {
  EXPECT_TRUE(evaluate("!A", {{"A", 0}, {"B", 1}}));
}

// -----------------------------------------------------------------------------
// Pins and refusals
// -----------------------------------------------------------------------------
TEST(LogicPins, SortedAndUnique) {
  EXPECT_EQ(function_pins("(A0&!S)|(A1&S)"), (std::vector<std::string>{"A0", "A1", "S"}));
  EXPECT_EQ(function_pins("B&A|B^A'"), (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(function_pins("!A"), (std::vector<std::string>{"A"}));
  EXPECT_TRUE(function_pins("1|0").empty());
}

TEST(LogicRefusals, GarbledFunctionsThrow) {
  for (const char* function : {"A&", "(A", "A$B", "", "   ", "A)", "()", "!", "A B", "&A", "A||B", "1A", "A&&B"}) {
    EXPECT_NE(error_of([&] { evaluate(function, {{"A", 1}, {"B", 1}}); }), "") << '"' << function << '"';
    EXPECT_NE(error_of([&] { function_pins(function); }), "") << '"' << function << '"';
  }
}

TEST(LogicRefusals, GarbledFunctionNamesItself) {
  std::string message = error_of([] { evaluate("A$B", {{"A", 1}, {"B", 1}}); });
  EXPECT_NE(message.find("A$B"), std::string::npos) << message;
  EXPECT_NE(message.find("'$'"), std::string::npos) << message;
}

TEST(LogicRefusals, PinWithoutLevelThrows) {
  std::string message = error_of([] { evaluate("A&B", {{"A", 1}}); });
  EXPECT_NE(message.find("pin B has no level"), std::string::npos) << message;

  // the missing level must fail even where the other side decides
  EXPECT_NE(error_of([] { evaluate("A&B", {{"A", 0}}); }), "");
  EXPECT_NE(error_of([] { evaluate("A|B", {{"A", 1}}); }), "");
  EXPECT_NE(error_of([] { evaluate("B|A", {{"A", 1}}); }), "");
}

// -----------------------------------------------------------------------------
// Recipe logic table
// -----------------------------------------------------------------------------
namespace {

// latch recipe with the given [logic] body, whose header is line 9
std::string write_logic(const std::string& name, const std::string& body) {
  std::string path = testing::TempDir() + "/logic_" + name + ".toml";
  std::ofstream out(path);
  out << "[cell]\nname = \"ocring_dlhq_1\"\n\n[pins]\nD = \"input\"\nGATE = \"input\"\nQ = \"output\"\n\n[logic]\n"
      << body;
  return path;
}

const std::string latch_keys = "kind = \"latch\"\noutput = \"Q\"\nclock = \"GATE\"\ndata = \"D\"\n";

// error of reading the recipe and checking it against the latch schematic
std::string recipe_error(const std::string& path) {
  Circuit circuit = read_schematic(root + "/cells/ocring_dlhq_1.spice", "ocring_dlhq_1");
  return error_of([&] { check_recipe(read_recipe(path, "ocring_dlhq_1"), circuit); });
}

}  // namespace

TEST(LogicRecipe, InverterIsCombinational) {
  Recipe recipe = read_recipe(root + "/cells/ocring_inv_1.toml", "ocring_inv_1");
  ASSERT_TRUE(recipe.logic);
  const Logic& logic = *recipe.logic;
  EXPECT_EQ(logic.kind, CellKind::Combinational);
  EXPECT_EQ(logic.output, "Y");
  EXPECT_EQ(logic.function, "!A");
  EXPECT_EQ(logic.clock, "");
  EXPECT_EQ(logic.data, "");
  EXPECT_EQ(logic.clock_max_transition, 0);
  EXPECT_TRUE(logic.state.empty());
  Circuit circuit = read_schematic(root + "/cells/ocring_inv_1.spice", "ocring_inv_1");
  EXPECT_NO_THROW(check_recipe(recipe, circuit));
}

TEST(LogicRecipe, LatchHasClockDataAndState) {
  Recipe recipe = read_recipe(root + "/cells/ocring_dlhq_1.toml", "ocring_dlhq_1");
  ASSERT_TRUE(recipe.logic);
  const Logic& logic = *recipe.logic;
  EXPECT_EQ(logic.kind, CellKind::Latch);
  EXPECT_EQ(logic.output, "Q");
  EXPECT_EQ(logic.clock, "GATE");
  EXPECT_EQ(logic.data, "D");
  EXPECT_EQ(logic.clock_max_transition, 0);
  EXPECT_EQ(logic.state, (Levels{{"X", 0}, {"F", 0}, {"Q", 1}}));
  Circuit circuit = read_schematic(root + "/cells/ocring_dlhq_1.spice", "ocring_dlhq_1");
  EXPECT_NO_THROW(check_recipe(recipe, circuit));
}

TEST(LogicRecipe, FlipFlopHasItsClockCap) {
  Recipe recipe = read_recipe(root + "/cells/ocring_dfq_1.toml", "ocring_dfq_1");
  ASSERT_TRUE(recipe.logic);
  const Logic& logic = *recipe.logic;
  EXPECT_EQ(logic.kind, CellKind::FlipFlop);
  EXPECT_EQ(logic.output, "Q");
  EXPECT_EQ(logic.clock, "CLK");
  EXPECT_EQ(logic.data, "D");
  EXPECT_DOUBLE_EQ(logic.clock_max_transition, 0.50);
  EXPECT_EQ(logic.state, (Levels{{"XM", 0}, {"M", 1}, {"FM", 0}, {"XS", 1}, {"QB", 0}, {"Q", 1}}));
  Circuit circuit = read_schematic(root + "/cells/ocring_dfq_1.spice", "ocring_dfq_1");
  EXPECT_NO_THROW(check_recipe(recipe, circuit));
}

TEST(LogicRecipe, WrittenLatchPasses) {
  EXPECT_EQ(recipe_error(write_logic("good", latch_keys + "state = { X = 0, F = 0, Q = 1 }\n")), "");
}

TEST(LogicRecipe, UnknownKeyFails) {
  std::string message = recipe_error(write_logic("unknown", latch_keys + "speed = 3\nstate = { X = 0, Q = 1 }\n"));
  EXPECT_NE(message.find("logic_unknown.toml:14: unknown key logic.speed"), std::string::npos) << message;
}

TEST(LogicRecipe, UnknownKindFails) {
  std::string message = recipe_error(write_logic("kind", "kind = \"nokind\"\noutput = \"Q\"\nfunction = \"!D\"\n"));
  EXPECT_NE(message.find("logic_kind.toml:9: logic.kind must be"), std::string::npos) << message;
}

TEST(LogicRecipe, StorageCellWithoutStateFails) {
  std::string message = recipe_error(write_logic("nostate", latch_keys));
  EXPECT_NE(message.find("logic_nostate.toml:9: a storage cell needs logic.state"), std::string::npos) << message;

  message = recipe_error(write_logic("emptystate", latch_keys + "state = {}\n"));
  EXPECT_NE(message.find("logic_emptystate.toml:9: a storage cell needs logic.state"), std::string::npos) << message;
}

TEST(LogicRecipe, StateLevelOfTwoFails) {
  std::string message = recipe_error(write_logic("two", latch_keys + "state = { X = 2, Q = 1 }\n"));
  EXPECT_NE(message.find("logic_two.toml:14: logic.state.X must be 0 or 1"), std::string::npos) << message;

  message = recipe_error(write_logic("minus", latch_keys + "state = { X = -1, Q = 1 }\n"));
  EXPECT_NE(message.find("logic_minus.toml:14: logic.state.X must be 0 or 1"), std::string::npos) << message;
}

TEST(LogicRecipe, StateLevelOfAnotherTypeFails) {
  for (const char* level : {"\"1\"", "true", "1.0"}) {
    std::string message = recipe_error(write_logic("type", latch_keys + "state = { X = " + level + ", Q = 1 }\n"));
    EXPECT_NE(message.find("logic_type.toml:14: logic.state.X must be 0 or 1"), std::string::npos)
        << level << ": " << message;
  }
}

TEST(LogicRecipe, OutputThatIsNoOutputPinFails) {
  std::string keys = "kind = \"latch\"\noutput = \"D\"\nclock = \"GATE\"\ndata = \"D\"\nstate = { X = 0, Q = 1 }\n";
  std::string message = recipe_error(write_logic("output", keys));
  EXPECT_NE(message.find("logic_output.toml:9: logic.output D is not an output pin"), std::string::npos) << message;

  message = recipe_error(write_logic("nopin", "kind = \"combinational\"\noutput = \"Z\"\nfunction = \"!D\"\n"));
  EXPECT_NE(message.find("logic_nopin.toml:9: logic.output Z is not an output pin"), std::string::npos) << message;
}

TEST(LogicRecipe, ClockThatIsNoInputPinFails) {
  std::string keys = "kind = \"latch\"\noutput = \"Q\"\nclock = \"Q\"\ndata = \"D\"\nstate = { X = 0, Q = 1 }\n";
  std::string message = recipe_error(write_logic("clock", keys));
  EXPECT_NE(message.find("logic_clock.toml:9: Q is not an input pin"), std::string::npos) << message;
}

TEST(LogicRecipe, StateNetMissingFromSchematicFails) {
  std::string message = recipe_error(write_logic("lost", latch_keys + "state = { X = 0, F = 0, Q = 1, NOPE = 1 }\n"));
  EXPECT_NE(message.find("logic_lost.toml:9: logic.state names NOPE, which is not a net of"), std::string::npos)
      << message;
  EXPECT_NE(message.find("ocring_dlhq_1.spice"), std::string::npos) << message;
}

TEST(LogicRecipe, MissingEntriesFail) {
  std::string message = recipe_error(write_logic("nooutput", "kind = \"combinational\"\nfunction = \"!D\"\n"));
  EXPECT_NE(message.find("logic_nooutput.toml:9: logic needs its output"), std::string::npos) << message;

  message = recipe_error(write_logic("nofunction", "kind = \"combinational\"\noutput = \"Q\"\n"));
  EXPECT_NE(message.find("logic_nofunction.toml:9: a combinational cell needs logic.function"), std::string::npos)
      << message;

  message = recipe_error(write_logic("noclock", "kind = \"latch\"\noutput = \"Q\"\ndata = \"D\"\nstate = { Q = 1 }\n"));
  EXPECT_NE(message.find("logic_noclock.toml:9: a storage cell needs logic.clock and logic.data"), std::string::npos)
      << message;

  message = recipe_error(write_logic("nokind", "output = \"Q\"\nfunction = \"!D\"\n"));
  EXPECT_NE(message.find("logic_nokind.toml:9: logic.kind must be"), std::string::npos) << message;
}

TEST(LogicRecipe, GarbledClockMaxTransitionFails) {
  // a cap that reads as 0 silently drops the clock's slew limit
  std::string message =
      recipe_error(write_logic("captext", latch_keys + "clock_max_transition = \"0.50\"\nstate = { X = 0, Q = 1 }\n"));
  EXPECT_NE(message.find("logic_captext.toml:14:"), std::string::npos) << message;
}

TEST(LogicRecipe, NegativeClockMaxTransitionFails) {
  std::string message =
      recipe_error(write_logic("capminus", latch_keys + "clock_max_transition = -0.5\nstate = { X = 0, Q = 1 }\n"));
  EXPECT_NE(message.find("logic_capminus.toml:14:"), std::string::npos) << message;
}

TEST(LogicRecipe, GarbledFunctionFails) {
  std::string message =
      recipe_error(write_logic("function", "kind = \"combinational\"\noutput = \"Q\"\nfunction = \"D&\"\n"));
  EXPECT_NE(message.find("logic_function.toml:"), std::string::npos) << message;
}

TEST(LogicRecipe, FunctionOfAnUnknownPinFails) {
  std::string message =
      recipe_error(write_logic("functionpin", "kind = \"combinational\"\noutput = \"Q\"\nfunction = \"!A\"\n"));
  EXPECT_NE(message.find("logic_functionpin.toml:"), std::string::npos) << message;
}
