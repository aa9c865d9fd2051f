// -----------------------------------------------------------------------------
// test_generate.cpp  whole cells from schematic and recipe
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "gds.h"
#include "generate.h"
#include "lef.h"

using namespace ocring;

namespace {
const std::string root = OCRING_SOURCE_DIR;

const Template& tech() {
  static Template t = load_template(root + "/tech/template.toml");
  return t;
}

Sources sources(const std::string& cells = root + "/cells") {
  Sources s;
  s.cells = cells;
  s.tech = root + "/tech/template.toml";
  s.out = testing::TempDir() + "/ocring_out";
  return s;
}

std::string error_of(const std::function<void()>& run) {
  try {
    run();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

const Generated& latch() {
  static Generated g = build_cell(tech(), sources(), "ocring_dlhq_1");
  return g;
}

struct Drawn {
  std::string net;
  Rect rect;
};

// Source and drain Activ of every device, each with its net, worked out here
// apart from the generator's own.
std::vector<Drawn> drawn(const Generated& g) {
  std::vector<Drawn> out;
  for (const Island& island : g.placement.islands)
    for (size_t i = 0; i < island.devices.size(); ++i) {
      int d = island.devices[i];
      const Device& dev = g.cell.device(d);
      const PlacedDevice& p = g.placement.devices[d];
      Coord left = p.left_contact - (i == 0 ? tech().contact_edge : 0);
      Coord right = p.right_contact + (i + 1 == island.devices.size() ? tech().contact_edge : 0);
      Coord low = island.row == Polarity::N ? tech().nmos_top - dev.width : tech().pmos_bottom;
      Coord high = island.row == Polarity::N ? tech().nmos_top : tech().pmos_bottom + dev.width;
      Coord half = tech().gate_length / 2;
      const std::string& left_net = p.flipped ? dev.drain : dev.source;
      const std::string& right_net = p.flipped ? dev.source : dev.drain;
      out.push_back({left_net, Rect{left, low, p.gate_x - half, high}});
      out.push_back({right_net, Rect{p.gate_x + half, low, right, high}});
    }
  return out;
}

// Two inverters whose outputs A and B form a pair, placed by hand: each device
// alone in its island, the A devices unflipped, the B devices flipped.
Generated hand_pair(Coord n_a, Coord n_b, Coord p_a, Coord p_b) {
  std::string dir = testing::TempDir() + "/pair_case";
  std::filesystem::create_directories(dir);
  {
    std::ofstream spice(dir + "/pair.spice");
    spice << ".subckt pair G1 G2 A B VDD VSS\n"
          << "XN1 A G1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXP1 A G1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
          << "XN2 B G2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXP2 B G2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n";
    std::ofstream recipe(dir + "/pair.toml");
    recipe << "[cell]\nname = \"pair\"\n[pins]\nG1 = \"input\"\nG2 = \"input\"\nA = \"output\"\nB = \"output\"\n"
           << "[storage]\nnodes = [\"A\", \"B\"]\npairs = [[\"A\", \"B\"]]\n";
  }
  Circuit c = read_schematic(dir + "/pair.spice", "pair");
  Recipe r = read_recipe(dir + "/pair.toml", "pair");
  Generated g;
  g.cell = make_cell(tech(), c, r);
  g.placement.devices.resize(4);
  Coord gates[4] = {n_a, p_a, n_b, p_b};
  for (int d = 0; d < 4; ++d) {
    PlacedDevice& p = g.placement.devices[d];
    p.gate_x = gates[d];
    p.flipped = d >= 2;
    // rail contacts 0.255 from the gate, risers 0.41
    p.left_contact = gates[d] - (p.flipped ? 410 : 255);
    p.right_contact = gates[d] + (p.flipped ? 255 : 410);
    g.placement.islands.push_back({c.devices[d].polarity, {d}});
  }
  return g;
}
}  // namespace

const Generated& inverter() {
  static Generated g = build_cell(tech(), sources(), "ocring_inv_1");
  return g;
}

TEST(Generate, InverterFitsFourSites) { EXPECT_EQ(inverter().placement.sites, 4); }

TEST(Generate, InverterRoutesWithinItsWorkLimit) {
  EXPECT_NE(inverter().routing.log.find("OPTIMAL"), std::string::npos) << inverter().routing.log;
  for (const std::string& stage : inverter().placement.log) EXPECT_NE(stage.find("OPTIMAL"), std::string::npos) << stage;
}

TEST(Generate, LatchRoutesWithinItsWorkLimit) {
  const std::string& log = latch().routing.log;
  EXPECT_TRUE(log.find("OPTIMAL") != std::string::npos || log.find("FEASIBLE") != std::string::npos) << log;
  for (const std::string& stage : latch().placement.log)
    EXPECT_TRUE(stage.find("OPTIMAL") != std::string::npos || stage.find("FEASIBLE") != std::string::npos) << stage;
}

TEST(Generate, LatchPairSpacingMeetsTheRule) {
  const Generated& g = latch();
  std::set<std::string> x_side = g.cell.groups[0], q_side = g.cell.groups[1];
  ASSERT_TRUE(x_side.count("X") && x_side.count("F") && q_side.count("Q"));
  double least = 1e9;
  for (const Drawn& a : drawn(g))
    for (const Drawn& b : drawn(g))
      if (x_side.count(a.net) && q_side.count(b.net)) least = std::min(least, distance(a.rect, b.rect));
  EXPECT_GE(least, static_cast<double>(tech().pair_min_spacing));
  EXPECT_GE(least + 1e-6, static_cast<double>(g.placement.pair_spacing_target));
  ASSERT_EQ(pair_spacings(tech(), g.cell, g.placement).size(), 1u);
  EXPECT_DOUBLE_EQ(pair_spacings(tech(), g.cell, g.placement)[0], least);
}

TEST(Generate, PairSpacingAgainstAHandCase) {
  // A's Activ ends 0.41 + 0.15 right of its gate, B's starts 0.41 + 0.15 left
  // of its own: gates 2.88 apart leave 2.88 - 1.12 = 1.76 um, and 1.92 apart
  // leave 0.80 um. The least is taken from whichever row holds the closer pair.
  Generated near_in_p = hand_pair(1200, 4080, 2160, 4080);
  EXPECT_DOUBLE_EQ(pair_spacings(tech(), near_in_p.cell, near_in_p.placement)[0], 800.0);
  Generated near_in_n = hand_pair(2160, 4080, 1200, 4080);
  EXPECT_DOUBLE_EQ(pair_spacings(tech(), near_in_n.cell, near_in_n.placement)[0], 800.0);
  Generated level = hand_pair(1200, 4080, 1200, 4080);
  EXPECT_DOUBLE_EQ(pair_spacings(tech(), level.cell, level.placement)[0], 1760.0);
}

TEST(Generate, LatchRebuildIsByteEqual) {
  Generated again = build_cell(tech(), sources(), "ocring_dlhq_1");
  EXPECT_EQ(gds_bytes(tech(), latch().layout), gds_bytes(tech(), again.layout));
  EXPECT_EQ(cell_lef(tech(), latch().cell, latch().layout), cell_lef(tech(), again.cell, again.layout));
}

class TrialCell : public testing::TestWithParam<std::string> {};

// Cells that are not in the library, built to exercise the placement, the
// routing and the metal check on stacks, straight nets and clock crossings.
TEST_P(TrialCell, PlacesAndRoutesClean) {
  Generated g = build_cell(tech(), sources(root + "/tests/cases"), GetParam());
  EXPECT_GT(g.placement.sites, 0);
  EXPECT_EQ(g.attempts, 1) << "a first placement had no routing";
  // the metal check ran inside assemble, which throws on any fault
  EXPECT_FALSE(g.layout.shapes.empty());
}

INSTANTIATE_TEST_SUITE_P(Cases, TrialCell, testing::Values("trial_buffer", "trial_nand2", "trial_tgmux"));

TEST(Generate, GarbledSchematicNamesFileAndLine) {
  std::string m = error_of([] { build_cell(tech(), sources(root + "/tests/cases"), "garbled"); });
  EXPECT_NE(m.find("garbled.spice:6:"), std::string::npos) << m;
}

TEST(Generate, MissingStorageNodeFails) {
  std::string m = error_of([] { build_cell(tech(), sources(root + "/tests/cases"), "lostnode"); });
  EXPECT_NE(m.find("storage node X is not a net"), std::string::npos) << m;
}

TEST(Generate, DeviceAboveTheIslandCapNamesTheCell) {
  std::string m = error_of([] { build_cell(tech(), sources(root + "/tests/cases"), "wide"); });
  EXPECT_NE(m.find("cell wide"), std::string::npos) << m;
  EXPECT_NE(m.find("island cap"), std::string::npos) << m;
}

TEST(Generate, WrongKitNameFails) {
  std::string path = testing::TempDir() + "/nokit_template.toml";
  {
    std::ifstream in(root + "/tech/template.toml");
    std::ofstream out(path);
    std::string line;
    while (std::getline(in, line)) {
      if (line.rfind("kit ", 0) == 0) line = "kit = \"nokit\"";
      out << line << "\n";
    }
  }
  std::string m = error_of([&] { load_template(path); });
  EXPECT_NE(m.find("nokit"), std::string::npos) << m;
  EXPECT_NE(m.find("ihp-sg13g2 only"), std::string::npos) << m;
}
