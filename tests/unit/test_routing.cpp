// -----------------------------------------------------------------------------
// test_routing.cpp  channel router against the template's pitches
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "routing.h"

using namespace ocring;

namespace {
const std::string root = OCRING_SOURCE_DIR;

const Template& tech() {
  static Template t = load_template(root + "/tech/template.toml");
  return t;
}

// Net G: an NMOS head at 1.00 and a PMOS head at 3.00. Net R: an NMOS riser
// the given distance right of G's head, and a PMOS contact at 3.50. No column
// lies on a pin track, so both must stay on Metal1.
RouteProblem riser_beside_head(Coord gap) {
  RouteProblem p;
  p.cell = "riser_case";
  p.sites = 10;
  p.width = 4800;
  auto gate = [](const std::string& net, Polarity row, Coord x) {
    RouteTerminal t;
    t.net = net;
    t.row = row;
    t.gate = true;
    t.x = x;
    return t;
  };
  auto contact = [](const std::string& net, Polarity row, Coord x, Coord edge) {
    RouteTerminal t;
    t.net = net;
    t.row = row;
    t.x = x;
    t.metal_edge = edge;
    return t;
  };
  p.terminals = {gate("G", Polarity::N, 1000), gate("G", Polarity::P, 3000),
                 contact("R", Polarity::N, 1000 + gap, 1980), contact("R", Polarity::P, 3500, 4320)};
  p.nets = {RouteNet{"G"}, RouteNet{"R"}};
  p.fixed = {{Layer::Metal1, Rect{1000 + gap - 80, 1500, 1000 + gap + 80, 1980}, "R"},
             {Layer::Metal1, Rect{3420, 4320, 3580, 4800}, "R"},
             {Layer::Metal1, Rect{0, -220, 4800, 220}, "VSS"},
             {Layer::Metal1, Rect{0, 6500, 4800, 6940}, "VDD"}};
  return p;
}
}  // namespace

TEST(Routing, RiserAtThePlainHeadPitchRoutes) {
  Routing r;
  ASSERT_NO_THROW(r = route(tech(), riser_beside_head(tech().riser_plain_head), 5.0));
  EXPECT_EQ(r.track.size(), 2u);
  std::vector<Shape> shapes = r.shapes;
  for (const Shape& s : riser_beside_head(tech().riser_plain_head).fixed) shapes.push_back(s);
  EXPECT_TRUE(finish_metal(tech(), shapes).empty());
}

TEST(Routing, RiserOneGridStepTooCloseIsRefused) {
  try {
    route(tech(), riser_beside_head(tech().riser_plain_head - tech().grid), 5.0);
    FAIL() << "a riser 0.335 um from a plain head was routed";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("riser_case, stage route"), std::string::npos) << m;
    EXPECT_NE(m.find("INFEASIBLE"), std::string::npos) << m;
  }
}

TEST(Routing, BranchReachesItsTrack) {
  RouteTerminal head;
  head.net = "G";
  head.row = Polarity::N;
  head.gate = true;
  head.x = 1000;
  std::vector<Shape> plain = branch_shapes(tech(), head, 2730, Branch::Metal1);
  ASSERT_EQ(plain.size(), 1u);
  EXPECT_EQ(plain[0].rect, (Rect{920, 2180, 1080, 2810}));
  std::vector<Shape> padded = branch_shapes(tech(), head, 3150, Branch::Metal2);
  int vias = 0;
  for (const Shape& s : padded) {
    if (s.layer == Layer::Via1) ++vias;
    if (s.layer == Layer::Metal2) EXPECT_GE(s.rect.height() * s.rect.width(), 144000);
  }
  EXPECT_EQ(vias, 2);
}
