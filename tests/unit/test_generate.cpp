// -----------------------------------------------------------------------------
// test_generate.cpp  whole cells from schematic and recipe
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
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

struct Diffusion {
  std::string net;
  Rect rect;
};

// Source and drain Activ of every device, each with its net.
std::vector<Diffusion> diffusions(const Generated& g) {
  std::vector<Diffusion> out;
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
}  // namespace

TEST(Generate, InverterFitsFourSites) {
  Generated g = build_cell(tech(), sources(), "ocring_inv_1");
  EXPECT_EQ(g.placement.sites, 4);
  EXPECT_NE(g.routing.log.find("OPTIMAL"), std::string::npos) << g.routing.log;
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
  for (const Diffusion& a : diffusions(g))
    for (const Diffusion& b : diffusions(g))
      if (x_side.count(a.net) && q_side.count(b.net)) least = std::min(least, distance(a.rect, b.rect));
  EXPECT_GE(least, static_cast<double>(tech().pair_min_spacing));
  EXPECT_GE(least + 1e-6, static_cast<double>(g.placement.pair_spacing_target));
}

TEST(Generate, LatchRebuildIsByteEqual) {
  Generated again = build_cell(tech(), sources(), "ocring_dlhq_1");
  EXPECT_EQ(gds_bytes(tech(), latch().layout), gds_bytes(tech(), again.layout));
  EXPECT_EQ(cell_lef(tech(), latch().cell, latch().layout), cell_lef(tech(), again.cell, again.layout));
}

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
