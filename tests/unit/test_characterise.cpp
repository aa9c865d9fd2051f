// -----------------------------------------------------------------------------
// test_characterise.cpp  characteriser settings and fine-step comparison
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "characterise.h"
#include "template.h"

using namespace ocring;

namespace {

const std::string root = OCRING_SOURCE_DIR;

std::string settings_text() {
  std::ifstream in(root + "/tech/characterise.toml");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string settings_error(const std::string& from, const std::string& to) {
  std::string text = std::regex_replace(settings_text(), std::regex(from), to);
  std::string path = testing::TempDir() + "/characterise_changed.toml";
  std::ofstream(path) << text;
  try {
    read_characterise_settings(path);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

const Arc* find_arc(const CellTiming& cell, ArcKind kind) {
  for (const Arc& arc : cell.arcs)
    if (arc.kind == kind) return &arc;
  return nullptr;
}

}  // namespace

// -----------------------------------------------------------------------------
// Settings
// -----------------------------------------------------------------------------
TEST(Characterise, SettingsOfTheLibraryRead) {
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  ASSERT_EQ(s.corners.size(), 2u);
  EXPECT_EQ(s.corners[0].name, "tt");
  EXPECT_DOUBLE_EQ(s.corners[1].vdd, 1.08);
  EXPECT_EQ(s.liberty_names[1], "ocring_ss_1p08V_125C");
  EXPECT_DOUBLE_EQ(s.capped_slews.back(), 0.50);
  EXPECT_DOUBLE_EQ(s.tolerance, 0.002);
  EXPECT_EQ(s.slews.size(), 5u);
  EXPECT_EQ(s.constraint_slews.size(), 3u);
}

TEST(Characterise, SettingsRefused) {
  EXPECT_NE(settings_error("loads\\s+= \\[0.001, ", "loads = [0.3, ").find("rise strictly"),
            std::string::npos);
  EXPECT_NE(settings_error("tolerance\\s+= 0.002", "").find("search.tolerance"), std::string::npos);
  EXPECT_NE(settings_error("pulse\\s+= \\[0.02, 1.0\\]", "pulse = [0.02]").find("two numbers"), std::string::npos);
  EXPECT_NE(settings_error("vdd\\s+= 1.20", "").find("corner needs"), std::string::npos);
  EXPECT_NE(settings_error("library = \"ocring\"", "library = [").find("characterise_changed.toml"),
            std::string::npos);
  EXPECT_THROW(read_characterise_settings(testing::TempDir() + "/no_such_settings.toml"), Error);
}

// -----------------------------------------------------------------------------
// Against a 1 ps run
// -----------------------------------------------------------------------------
// One delay, one slew and one setup point of the flip-flop at tt, with the
// library's steps and with every step at 1 ps. The light load gives a fast Q
// edge, where a coarse step measures the slew long.
TEST(Characterise, FlipFlopPointsHoldAgainstOnePicosecondRun) {
  CharacteriseSettings coarse = read_characterise_settings(root + "/tech/characterise.toml");
  coarse.capped_slews = {0.0966, 0.50};
  coarse.loads = {0.001, 0.0648};
  coarse.constraint_slews = {0.3294};
  coarse.capped_constraint_slews = {0.50};
  CharacteriseSettings fine = coarse;
  fine.step = 0.0005;
  fine.max_step = 0.001;
  fine.fine_step = 0.001;

  CharacteriseOptions options;
  options.cells_folder = root + "/cells";
  options.extracted = root + "/build/extracted";
  options.lef = root + "/build/lef";
  options.jobs = 2;
  std::vector<std::string> only{"delay_clk_rise", "setup_rise"};
  options.work = testing::TempDir() + "/characterise_coarse";
  CellTiming a = characterise_cell(options, coarse, "ocring_dfq_1", coarse.corners[0], only);
  options.work = testing::TempDir() + "/characterise_fine";
  CellTiming b = characterise_cell(options, fine, "ocring_dfq_1", fine.corners[0], only);

  const Arc* edge_a = find_arc(a, ArcKind::RisingEdge);
  const Arc* edge_b = find_arc(b, ArcKind::RisingEdge);
  const Arc* setup_a = find_arc(a, ArcKind::SetupRising);
  const Arc* setup_b = find_arc(b, ArcKind::SetupRising);
  ASSERT_TRUE(edge_a && edge_b && setup_a && setup_b);

  // delay and slew at 0.0966 ns and 1 fF: 2 % or 1 ps
  double delay_a = edge_a->cell_rise.values[0][0], delay_b = edge_b->cell_rise.values[0][0];
  double slew_a = edge_a->rise_transition.values[0][0], slew_b = edge_b->rise_transition.values[0][0];
  EXPECT_GT(delay_b, 0.05);
  EXPECT_GT(slew_b, 0.005);
  EXPECT_LE(std::abs(delay_a - delay_b), std::max(0.001, 0.02 * delay_b)) << delay_a << " against " << delay_b;
  EXPECT_LE(std::abs(slew_a - slew_b), std::max(0.001, 0.02 * slew_b)) << slew_a << " against " << slew_b;

  // setup of a rising D: each search stops within 2 ps
  double setup_ns_a = setup_a->rise_constraint.values[0][0], setup_ns_b = setup_b->rise_constraint.values[0][0];
  EXPECT_LE(std::abs(setup_ns_a - setup_ns_b), 2 * coarse.tolerance) << setup_ns_a << " against " << setup_ns_b;
}

// -----------------------------------------------------------------------------
// Worst of two searches
// -----------------------------------------------------------------------------
// The reset's pulse width is the greater of its searches at CLK = 0 and 1.
TEST(Characterise, GreaterEntriesInEitherOrder) {
  Table a{{0.0186, 0.3294}, {}, {{0.13}, {0.40}}};
  Table b{{0.0186, 0.3294}, {}, {{0.15}, {0.38}}};
  for (const auto& [first, second] : {std::pair{a, b}, std::pair{b, a}}) {
    Table out = greater_entries(first, second);
    ASSERT_EQ(out.values.size(), 2u);
    EXPECT_DOUBLE_EQ(out.values[0][0], 0.15);
    EXPECT_DOUBLE_EQ(out.values[1][0], 0.40);
    EXPECT_EQ(out.index_1, a.index_1);
  }
  Table other{{0.0186, 1.263}, {}, {{0.13}, {0.40}}};
  EXPECT_THROW(greater_entries(a, other), Error);
  Table shorter{{0.0186, 0.3294}, {}, {{0.13}, {}}};
  EXPECT_THROW(greater_entries(a, shorter), Error);
}

// The margin's limit is 3/7: a width 30 % short of 1 + 3/7 of the boundary
// lands exactly on it.
TEST(Characterise, CaptureMarginIsReadAndRefusedJustPastItsLimitOrMissing) {
  EXPECT_DOUBLE_EQ(read_characterise_settings(root + "/tech/characterise.toml").capture_margin, 0.25);
  EXPECT_EQ(settings_error("capture_margin\\s+= 0.25", "capture_margin = 0.428"), "");
  EXPECT_NE(settings_error("capture_margin\\s+= 0.25", "capture_margin = 0.429").find("search.capture_margin"),
            std::string::npos);
  EXPECT_NE(settings_error("capture_margin\\s+= 0.25", "capture_margin = -0.01").find("search.capture_margin"),
            std::string::npos);
  EXPECT_NE(settings_error("capture_margin\\s+= 0.25", "").find("search.capture_margin"), std::string::npos);
  EXPECT_NE(settings_error("capture_margin\\s+= 0.25", "capture_margin = \"wide\"").find("search.capture_margin"),
            std::string::npos);
}

TEST(Characterise, StorageCeilingIsReadAndRefusedOutsideTheLoads) {
  EXPECT_DOUBLE_EQ(read_characterise_settings(root + "/tech/characterise.toml").storage_ceiling, 0.0648);
  EXPECT_EQ(settings_error("storage_ceiling\\s+= 0.0648", "storage_ceiling = 0.3"), "");
  EXPECT_NE(settings_error("storage_ceiling\\s+= 0.0648", "storage_ceiling = 0.301").find("tables.storage_ceiling"),
            std::string::npos);
  EXPECT_NE(settings_error("storage_ceiling\\s+= 0.0648", "storage_ceiling = 0.001").find("tables.storage_ceiling"),
            std::string::npos);
  EXPECT_NE(settings_error("storage_ceiling\\s+= 0.0648", "").find("tables.storage_ceiling"), std::string::npos);
}

TEST(Characterise, ResetStepIsReadAndRefusedWhereMissingOrZero) {
  EXPECT_DOUBLE_EQ(read_characterise_settings(root + "/tech/characterise.toml").reset_step, 0.002);
  EXPECT_NE(settings_error("reset_step\\s+= 0.002", "").find("transient.reset_step"), std::string::npos);
  EXPECT_NE(settings_error("reset_step\\s+= 0.002", "reset_step = 0").find("transient.reset_step must be a positive"),
            std::string::npos);
}
