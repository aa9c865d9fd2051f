// -----------------------------------------------------------------------------
// test_recipe.cpp  recipe reader and its cross-check with the schematic
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>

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
