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

TEST(Recipe, LatchGroupsJoinedNets) {
  Recipe r = read_recipe(root + "/cells/ocring_dlhq_1.toml", "ocring_dlhq_1");
  EXPECT_EQ(r.group("X"), (std::vector<std::string>{"X", "F"}));
  EXPECT_EQ(r.group("Q"), (std::vector<std::string>{"Q"}));
  ASSERT_EQ(r.pairs.size(), 1u);
  EXPECT_EQ(r.pairs[0], std::make_pair(std::string("X"), std::string("Q")));
  Circuit c = read_schematic(root + "/cells/ocring_dlhq_1.spice", "ocring_dlhq_1");
  EXPECT_NO_THROW(check_recipe(r, c));
}

TEST(Recipe, NodeMissingFromSchematicFails) {
  Recipe r = read_recipe(root + "/tests/cases/lostnode.toml", "lostnode");
  Circuit c = read_schematic(root + "/tests/cases/lostnode.spice", "lostnode");
  try {
    check_recipe(r, c);
    FAIL() << "a storage node missing from the schematic was accepted";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("storage node X"), std::string::npos) << m;
    EXPECT_NE(m.find("lostnode.toml"), std::string::npos) << m;
  }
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
