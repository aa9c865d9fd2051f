// -----------------------------------------------------------------------------
// test_recipe.cpp  recipe reader and its cross-check with the schematic
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <iterator>

#include "recipe.h"
#include "template.h"

using namespace ocring;

namespace {
const std::string root = OCRING_SOURCE_DIR;
}

namespace {
std::string write_recipe(const std::string& name, const std::string& pairs) {
  std::string path = testing::TempDir() + "/" + name + ".toml";
  std::ofstream out(path);
  out << "[cell]\nname = \"ocring_dlhq_1\"\n\n[pins]\nD = \"input\"\nGATE = \"input\"\nQ = \"output\"\n\n"
      << pairs;
  return path;
}

std::string error_of(const std::string& path) {
  Circuit c = read_schematic(root + "/cells/ocring_dlhq_1.spice", "ocring_dlhq_1");
  try {
    check_recipe(read_recipe(path, "ocring_dlhq_1"), c);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}
}  // namespace

TEST(Recipe, LatchPairHasItsPhaseAndSides) {
  Recipe r = read_recipe(root + "/cells/ocring_dlhq_1.toml", "ocring_dlhq_1");
  ASSERT_EQ(r.pairs.size(), 1u);
  EXPECT_EQ(r.pairs[0].phase, "GATE = 0");
  EXPECT_EQ(r.pairs[0].phase_pin, "GATE");
  EXPECT_EQ(r.pairs[0].phase_value, 0);
  EXPECT_EQ(r.pairs[0].sides[0], (std::vector<std::string>{"X", "F"}));
  EXPECT_EQ(r.pairs[0].sides[1], (std::vector<std::string>{"Q"}));
  EXPECT_EQ(r.pair_nets(), (std::vector<std::string>{"F", "Q", "X"}));
  Circuit c = read_schematic(root + "/cells/ocring_dlhq_1.spice", "ocring_dlhq_1");
  EXPECT_NO_THROW(check_recipe(r, c));
}

TEST(Recipe, FlipFlopNetChangesSideWithThePhase) {
  Recipe r = read_recipe(root + "/cells/ocring_dfq_1.toml", "ocring_dfq_1");
  ASSERT_EQ(r.pairs.size(), 2u);
  EXPECT_EQ(r.pairs[0].phase, "CLK = 1");
  EXPECT_EQ(r.pairs[0].sides[1], (std::vector<std::string>{"M", "XS"}));
  EXPECT_EQ(r.pairs[1].phase, "CLK = 0");
  EXPECT_EQ(r.pairs[1].sides[0], (std::vector<std::string>{"XS", "Q"}));
  Circuit c = read_schematic(root + "/cells/ocring_dfq_1.spice", "ocring_dfq_1");
  EXPECT_NO_THROW(check_recipe(r, c));
}

TEST(Recipe, PairNetMissingFromSchematicNamesFileAndLine) {
  Recipe r = read_recipe(root + "/tests/cases/lostnode.toml", "lostnode");
  Circuit c = read_schematic(root + "/tests/cases/lostnode.spice", "lostnode");
  try {
    check_recipe(r, c);
    FAIL() << "a pair net missing from the schematic was accepted";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("lostnode.toml:12: pair net X is not a net"), std::string::npos) << m;
  }
}

TEST(Recipe, NetOnBothSidesOfOnePairFails) {
  std::string m = error_of(write_recipe("both", "[[pair]]\nphase = \"GATE = 0\"\nsides = [[\"X\", \"F\"], [\"Q\", \"F\"]]\n"));
  EXPECT_NE(m.find("both.toml:9: net F stands on both sides of one pair"), std::string::npos) << m;
}

TEST(Recipe, PairTableRefusesBadEntries) {
  // a phase on no input pin, a phase without a value, a rail, a missing side
  EXPECT_NE(error_of(write_recipe("nopin", "[[pair]]\nphase = \"CLK = 0\"\nsides = [[\"X\"], [\"Q\"]]\n"))
                .find("names CLK, which is not an input pin"),
            std::string::npos);
  EXPECT_THROW(read_recipe(write_recipe("novalue", "[[pair]]\nphase = \"GATE\"\nsides = [[\"X\"], [\"Q\"]]\n"),
                           "ocring_dlhq_1"),
               Error);
  EXPECT_NE(error_of(write_recipe("rail", "[[pair]]\nphase = \"GATE = 0\"\nsides = [[\"X\"], [\"VSS\"]]\n"))
                .find("pair net VSS is a rail"),
            std::string::npos);
  EXPECT_THROW(read_recipe(write_recipe("oneside", "[[pair]]\nphase = \"GATE = 0\"\nsides = [[\"X\"]]\n"),
                           "ocring_dlhq_1"),
               Error);
  EXPECT_EQ(error_of(write_recipe("good", "[[pair]]\nphase = \"GATE = 0\"\nsides = [[\"X\"], [\"Q\"]]\n")), "");
}

TEST(Recipe, UnknownKeyAndWrongNameFail) {
  std::string path = testing::TempDir() + "/odd.toml";
  {
    std::ofstream out(path);
    out << "[cell]\nname = \"odd\"\n[pins]\nA = \"input\"\n[layout]\nrows = 2\n";
  }
  EXPECT_THROW(read_recipe(path, "odd"), Error);
  EXPECT_THROW(read_recipe(root + "/cells/ocring_inv_1.toml", "ocring_buf_1"), Error);
  EXPECT_THROW(read_recipe(root + "/tests/cases/none.toml", "none"), Error);
}

TEST(Recipe, PortsPinsAndBodiesAgree) {
  Circuit c = read_schematic(root + "/cells/ocring_inv_1.spice", "ocring_inv_1");
  std::string path = testing::TempDir() + "/half.toml";
  {
    std::ofstream out(path);
    out << "[cell]\nname = \"ocring_inv_1\"\n[pins]\nA = \"input\"\n";
  }
  EXPECT_THROW(check_recipe(read_recipe(path, "ocring_inv_1"), c), Error);  // Y has no pin
  Recipe r = read_recipe(root + "/cells/ocring_inv_1.toml", "ocring_inv_1");
  Circuit wrong_body = c;
  wrong_body.devices[0].bulk = "VDD";
  EXPECT_THROW(check_recipe(r, wrong_body), Error);
  EXPECT_NO_THROW(check_recipe(r, c));
}

// -----------------------------------------------------------------------------
// Cell class, sites and sharing
// -----------------------------------------------------------------------------
namespace {
std::string write_text(const std::string& name, const std::string& text) {
  std::string path = testing::TempDir() + "/" + name + ".toml";
  std::ofstream(path) << text;
  return path;
}

// a fill recipe: [cell] on line 1, its name on 2, the given lines from 3
std::string write_fill(const std::string& name, const std::string& cell_lines, const std::string& rest = "") {
  return write_text(name, "[cell]\nname = \"ocring_fill_2\"\n" + cell_lines + rest);
}

// an inverter recipe laid out the same way, with its pins after
std::string write_inverter(const std::string& name, const std::string& cell_lines) {
  return write_text(name, "[cell]\nname = \"ocring_inv_1\"\n" + cell_lines + "\n[pins]\nA = \"input\"\nY = \"output\"\n");
}

std::string check_error(const std::string& recipe, const std::string& cell, const std::string& schematic) {
  try {
    check_recipe(read_recipe(recipe, cell), read_schematic(schematic, cell));
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

std::string fill_error(const std::string& path) {
  return check_error(path, "ocring_fill_2", root + "/cells/ocring_fill_2.spice");
}

std::string inverter_error(const std::string& path) {
  return check_error(path, "ocring_inv_1", root + "/cells/ocring_inv_1.spice");
}

const std::string spacer = "class = \"spacer\"\nsites = 2\n";
}  // namespace

TEST(Recipe, LibraryFillAndTapRecipesRead) {
  for (const char* cell : {"ocring_fill_1", "ocring_fill_2", "ocring_fill_4", "ocring_tap_1"}) {
    Recipe r = read_recipe(root + "/cells/" + cell + ".toml", cell);
    EXPECT_TRUE(r.mos_free()) << cell;
    EXPECT_NO_THROW(check_recipe(r, read_schematic(root + "/cells/" + cell + ".spice", cell))) << cell;
  }
  EXPECT_EQ(read_recipe(root + "/cells/ocring_tap_1.toml", "ocring_tap_1").cell_class, CellClass::Welltap);
  EXPECT_EQ(read_recipe(root + "/cells/ocring_tap_1.toml", "ocring_tap_1").sites, 2);
  EXPECT_EQ(read_recipe(root + "/cells/ocring_fill_4.toml", "ocring_fill_4").cell_class, CellClass::Spacer);
  EXPECT_FALSE(read_recipe(root + "/cells/ocring_buf_1.toml", "ocring_buf_1").sharing);
  EXPECT_TRUE(read_recipe(root + "/cells/ocring_inv_1.toml", "ocring_inv_1").sharing);
}

TEST(Recipe, SpacerRefusesWhatConcernsDevices) {
  struct Case {
    std::string name, cell_lines, rest, message;
  };
  const std::string no_mos = "ocring_fill_2 is a cell with no MOS, so ";
  const std::vector<Case> cases = {
      {"spacer_pins", spacer, "[pins]\nA = \"input\"\n", ":5: " + no_mos + "[pins]"},
      {"spacer_pair", spacer, "[[pair]]\nphase = \"A = 0\"\nsides = [[\"X\"], [\"Y\"]]\n", ":5: " + no_mos + "[pair]"},
      {"spacer_logic", spacer, "[logic]\nkind = \"combinational\"\noutput = \"Y\"\nfunction = \"1\"\n",
       ":5: " + no_mos + "[logic]"},
      {"spacer_solver", spacer, "[solver]\nwork = 1.0\n", ":5: " + no_mos + "[solver]"},
      {"spacer_folding", spacer + "folding = true\n", "", ":5: " + no_mos + "cell.folding"},
      {"spacer_sharing", spacer + "sharing = false\n", "", ":5: " + no_mos + "cell.sharing"},
  };
  for (const Case& c : cases) {
    std::string m = fill_error(write_fill(c.name, c.cell_lines, c.rest));
    EXPECT_NE(m.find(c.name + ".toml" + c.message), std::string::npos) << c.name << ": " << m;
  }
  EXPECT_EQ(fill_error(write_fill("spacer_plain", spacer)), "");
}

TEST(Recipe, SpacerSchematicWithADeviceNamesItsLine) {
  std::string m = check_error(root + "/tests/cases/fill_device.toml", "fill_device",
                              root + "/tests/cases/fill_device.spice");
  EXPECT_NE(m.find("fill_device.spice:5: fill_device is a cell with no MOS"), std::string::npos) << m;
  EXPECT_NE(m.find("device XMC"), std::string::npos) << m;
}

TEST(Recipe, GarbledClassAndSitesNameFileAndLine) {
  struct Case {
    std::string name, cell_lines, message;
  };
  const std::string sites_range = "cell.sites must be a whole number of sites from 1 to 64";
  const std::vector<Case> cases = {
      {"class_misspelt", "class = \"spacr\"\nsites = 2\n", ":3: cell.class must be core, spacer or welltap"},
      {"class_number", "class = 1\nsites = 2\n", ":3: cell.class must be core, spacer or welltap"},
      {"sites_zero", "class = \"spacer\"\nsites = 0\n", ":4: " + sites_range},
      {"sites_65", "class = \"spacer\"\nsites = 65\n", ":4: " + sites_range},
      {"sites_text", "class = \"spacer\"\nsites = \"2\"\n", ":4: " + sites_range},
      {"sites_fraction", "class = \"spacer\"\nsites = 1.5\n", ":4: " + sites_range},
      {"sites_missing", "class = \"spacer\"\n", ":1: ocring_fill_2 is a cell with no MOS, so it needs cell.sites"},
      {"tap_sites_missing", "class = \"welltap\"\n", ":1: ocring_fill_2 is a cell with no MOS, so it needs cell.sites"},
  };
  for (const Case& c : cases) {
    std::string m = fill_error(write_fill(c.name, c.cell_lines));
    EXPECT_NE(m.find(c.name + ".toml" + c.message), std::string::npos) << c.name << ": " << m;
  }
}

TEST(Recipe, SitesAtTheirLimitsPass) {
  for (int sites : {1, 64}) {
    std::string path = write_fill("sites_" + std::to_string(sites), "class = \"spacer\"\nsites = " +
                                                                        std::to_string(sites) + "\n");
    EXPECT_EQ(fill_error(path), "") << sites;
    EXPECT_EQ(read_recipe(path, "ocring_fill_2").sites, sites);
  }
}

TEST(Recipe, CoreCellRefusesSitesAndAWordForSharing) {
  std::string m = inverter_error(write_inverter("core_sites", "sites = 2\n"));
  EXPECT_NE(m.find("core_sites.toml:3: cell.sites belongs to a spacer or welltap cell"), std::string::npos) << m;
  m = inverter_error(write_inverter("core_class_sites", "class = \"core\"\nsites = 2\n"));
  EXPECT_NE(m.find("core_class_sites.toml:4: cell.sites belongs to a spacer or welltap cell"), std::string::npos) << m;
  m = inverter_error(write_inverter("core_sharing", "sharing = \"no\"\n"));
  EXPECT_NE(m.find("core_sharing.toml:3: cell.sharing must be true or false"), std::string::npos) << m;

  std::string apart = write_inverter("core_apart", "class = \"core\"\nsharing = false\n");
  EXPECT_EQ(inverter_error(apart), "");
  EXPECT_FALSE(read_recipe(apart, "ocring_inv_1").sharing);
}

TEST(Recipe, CoreSchematicWithNoDeviceNamesTheSubcktLine) {
  // the fill cell's ports-only schematic under a recipe with no class
  std::string m = fill_error(write_fill("core_empty", "function = \"fill\"\n"));
  EXPECT_NE(m.find("ocring_fill_2.spice:4: .subckt ocring_fill_2 holds no device"), std::string::npos) << m;
}

// the width limit of the placement, [solver] sites
TEST(Recipe, WidthLimitAtItsBoundsPassesAndPastThemFails) {
  for (int sites : {1, 64}) {
    std::string path = write_text("limit_" + std::to_string(sites),
                                  "[cell]\nname = \"ocring_inv_1\"\n\n[pins]\nA = \"input\"\nY = \"output\"\n\n[solver]\nsites = " +
                                      std::to_string(sites) + "\n");
    EXPECT_EQ(inverter_error(path), "") << sites;
    EXPECT_EQ(read_recipe(path, "ocring_inv_1").width_limit, sites);
  }
  for (const char* value : {"0", "65", "5.5", "\"five\""}) {
    std::string path = write_text(std::string("limit_bad_") + (value[0] == '"' ? "word" : value),
                                  std::string("[cell]\nname = \"ocring_inv_1\"\n\n[pins]\nA = \"input\"\nY = \"output\"\n"
                                              "\n[solver]\nsites = ") + value + "\n");
    std::string m = inverter_error(path);
    EXPECT_NE(m.find(".toml:9: solver.sites must be a whole number of sites from 1 to 64"), std::string::npos)
        << value << ": " << m;
  }
  EXPECT_FALSE(read_recipe(root + "/tests/cases/trial_nand2.toml", "trial_nand2").width_limit.has_value());
}

// -----------------------------------------------------------------------------
// Asynchronous reset
// -----------------------------------------------------------------------------
namespace {
// the trial's recipe with one line of its [logic] table changed; its line
// number is given back so that each message can be checked for it
std::string trial_with(const std::string& name, const std::string& from, const std::string& to, int* line = nullptr) {
  std::ifstream in(root + "/tests/cases/trial_dfrq.toml");
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  size_t at = text.find(from);
  if (at == std::string::npos) throw Error("trial recipe has no \"" + from + "\"");
  text.replace(at, from.size(), to);
  if (line) *line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
  return write_text(name, text);
}

std::string trial_error(const std::string& path) {
  return check_error(path, "trial_dfrq", root + "/tests/cases/trial_dfrq.spice");
}

const std::string reset_line = "reset                = \"RESET_B\"";
}  // namespace

TEST(Recipe, TrialResetReadsAndAgreesWithItsSchematic) {
  Recipe r = read_recipe(root + "/tests/cases/trial_dfrq.toml", "trial_dfrq");
  ASSERT_TRUE(r.logic);
  EXPECT_EQ(r.logic->kind, CellKind::FlipFlop);
  EXPECT_EQ(r.logic->reset, "RESET_B");
  EXPECT_EQ(r.logic->state.at("NM"), 0);
  EXPECT_EQ(r.logic->state.at("NS"), 0);
  EXPECT_EQ(trial_error(root + "/tests/cases/trial_dfrq.toml"), "");
  EXPECT_TRUE(read_recipe(root + "/cells/ocring_dfq_1.toml", "ocring_dfq_1").logic->reset.empty());
}

TEST(Recipe, ResetOnAPinThatIsNoInputFailsWithItsLine) {
  int line = 0;
  std::string missing = trial_error(trial_with("reset_missing", reset_line, "reset = \"RST_B\"", &line));
  EXPECT_NE(missing.find("reset_missing.toml:" + std::to_string(line) + ": logic.reset RST_B is not an input pin of trial_dfrq"),
            std::string::npos)
      << missing;
  std::string output = trial_error(trial_with("reset_output", reset_line, "reset = \"Q\"", &line));
  EXPECT_NE(output.find("reset_output.toml:" + std::to_string(line) + ": logic.reset Q is not an input pin"), std::string::npos)
      << output;
  std::string clock = trial_error(trial_with("reset_clock", reset_line, "reset = \"CLK\"", &line));
  EXPECT_NE(clock.find("reset_clock.toml:" + std::to_string(line) + ": logic.reset CLK is also the cell's clock or data"),
            std::string::npos)
      << clock;
}

TEST(Recipe, ResetOnALatchOrACombinationalCellFails) {
  int line = 0;
  std::string latch = trial_error(trial_with("reset_latch", "kind                 = \"flip_flop\"", "kind = \"latch\"", &line));
  EXPECT_NE(latch.find("reset_latch.toml:" + std::to_string(line + 4) + ": logic.reset belongs to a flip_flop, not to a latch cell"),
            std::string::npos)
      << latch;

  std::string path = write_text("reset_inverter", "[cell]\nname = \"ocring_inv_1\"\n\n[pins]\nA = \"input\"\nY = \"output\"\n\n"
                                                  "[logic]\nkind = \"combinational\"\noutput = \"Y\"\nfunction = \"!A\"\n"
                                                  "reset = \"A\"\n");
  std::string inverter = inverter_error(path);
  EXPECT_NE(inverter.find("reset_inverter.toml:12: logic.reset belongs to a flip_flop, not to a combinational cell"),
            std::string::npos)
      << inverter;
}

TEST(Recipe, GarbledResetFailsWithItsLine) {
  for (const char* value : {"1", "\"\"", "\"RESET_B = 0\"", "[\"RESET_B\"]", "\"!RESET_B\"", "true"}) {
    int line = 0;
    std::string m = trial_error(trial_with("reset_garbled", reset_line, std::string("reset = ") + value, &line));
    EXPECT_NE(m.find("reset_garbled.toml:" + std::to_string(line) + ": logic.reset must be the name of an input pin"),
              std::string::npos)
        << value << ": " << m;
  }
}

TEST(Recipe, UnknownLogicKeyBesideTheResetFails) {
  int line = 0;
  std::string m = trial_error(trial_with("reset_unknown", reset_line, reset_line + "\nreset_level          = 0", &line));
  EXPECT_NE(m.find("reset_unknown.toml:" + std::to_string(line + 1) + ": unknown key logic.reset_level"), std::string::npos) << m;
}
