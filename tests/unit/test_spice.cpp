// -----------------------------------------------------------------------------
// test_spice.cpp  schematic reader
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <iterator>

#include "spice.h"
#include "template.h"

using namespace ocring;

namespace {
const std::string root = OCRING_SOURCE_DIR;

std::string error_of(const std::function<void()>& run) {
  try {
    run();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}
}  // namespace

TEST(Spice, ReadsInverter) {
  Circuit c = read_schematic(root + "/cells/ocring_inv_1.spice", "ocring_inv_1");
  ASSERT_EQ(c.devices.size(), 2u);
  EXPECT_EQ(c.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
  EXPECT_EQ(c.devices[0].width, 740);
  EXPECT_EQ(c.devices[1].width, 1120);
  EXPECT_EQ(c.devices[0].length, 130);
  EXPECT_EQ(c.devices[0].polarity, Polarity::N);
  EXPECT_EQ(c.devices[1].polarity, Polarity::P);
}

TEST(Spice, Numbers) {
  bool ok = false;
  EXPECT_DOUBLE_EQ(parse_spice_number("0.74u", &ok), 0.74e-6);
  EXPECT_TRUE(ok);
  EXPECT_DOUBLE_EQ(parse_spice_number("740n", &ok), 740e-9);
  EXPECT_TRUE(ok);
  EXPECT_DOUBLE_EQ(parse_spice_number("1.12e-6", &ok), 1.12e-6);
  EXPECT_TRUE(ok);
  EXPECT_DOUBLE_EQ(parse_spice_number("2meg", &ok), 2e6);
  EXPECT_TRUE(ok);
  for (const char* bad : {"", "u", "1.1x2u", "0.74q", "abc"}) {
    parse_spice_number(bad, &ok);
    EXPECT_FALSE(ok) << bad;
  }
}

TEST(Spice, GarbledLineNamesFileAndLine) {
  std::string message = error_of([] { read_schematic(root + "/tests/cases/garbled.spice", "garbled"); });
  EXPECT_NE(message.find("garbled.spice:6:"), std::string::npos) << message;
  EXPECT_NE(message.find("1.1x2u"), std::string::npos) << message;
}

TEST(Spice, MissingInputsFail) {
  EXPECT_NE(error_of([] { read_schematic(root + "/tests/cases/none.spice", "none"); }).find("cannot open"),
            std::string::npos);
  EXPECT_NE(error_of([] { read_schematic(root + "/cells/ocring_inv_1.spice", "ocring_nand2_1"); })
                .find("no .subckt ocring_nand2_1"),
            std::string::npos);
}

TEST(Template, MissingOrGarbledValuesFail) {
  std::ifstream in(root + "/tech/template.toml");
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  auto variant = [&](const std::string& from, const std::string& to) {
    std::string path = testing::TempDir() + "/variant.toml";
    std::string changed = text;
    size_t at = changed.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    changed.replace(at, from.size(), to);
    std::ofstream(path) << changed;
    return path;
  };
  EXPECT_NO_THROW(load_template(root + "/tech/template.toml"));
  EXPECT_THROW(load_template(variant("height          = 6.72", "")), Error);              // missing
  EXPECT_THROW(load_template(variant("height          = 6.72", "height = \"tall\"")), Error);  // garbled
  EXPECT_THROW(load_template(variant("height          = 6.72", "height = 6.723")), Error);   // off the grid
  EXPECT_THROW(load_template(variant("workers             = 1", "workers = 2")), Error);

  // placement steps: a window holds two devices or more, a share lies in (0, 1]
  EXPECT_THROW(load_template(variant("window              = 4", "window = 1")), Error);
  EXPECT_NO_THROW(load_template(variant("window              = 4", "window = 2")));
  EXPECT_THROW(load_template(variant("relaxed_start_share = 0.50", "relaxed_start_share = 0")), Error);
  EXPECT_THROW(load_template(variant("held_share          = 0.50", "held_share = 1.01")), Error);
  EXPECT_NO_THROW(load_template(variant("held_share          = 0.50", "held_share = 1.0")));
  EXPECT_THROW(load_template(variant("window_share        = 0.80", "")), Error);
  EXPECT_THROW(load_template(testing::TempDir() + "/none.toml"), Error);
}
