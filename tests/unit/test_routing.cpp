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

RouteTerminal terminal(const std::string& net, Polarity row, Coord x, bool gate, Coord edge) {
  RouteTerminal t;
  t.net = net;
  t.row = row;
  t.gate = gate;
  t.x = x;
  t.metal_edge = edge;
  t.metal2_allowed = (x - tech().pin_track_first) % tech().pin_track_pitch == 0;
  return t;
}

RouteTerminal gate(const std::string& net, Polarity row, Coord x) { return terminal(net, row, x, true, 0); }

RouteTerminal contact(const std::string& net, Polarity row, Coord x, Coord edge) {
  return terminal(net, row, x, false, edge);
}

// Top of an NMOS contact column's Metal1 and bottom of a PMOS one.
Coord nmos_metal_top() { return tech().nmos_contact_limit + tech().rule("M1.c1"); }
Coord pmos_metal_bottom() { return tech().pmos_contact_limit - tech().rule("M1.c1"); }

// Net G: an NMOS head at 1.00 and a PMOS head at 3.00. Net R: an NMOS riser
// the given distance right of G's head, and a PMOS contact at 3.50. No column
// lies on a pin track, so both must stay on Metal1.
RouteProblem riser_beside_head(Coord gap) {
  RouteProblem p;
  p.cell = "riser_case";
  p.sites = 10;
  p.width = 4800;
  Coord n_top = nmos_metal_top(), p_bottom = pmos_metal_bottom();
  p.terminals = {gate("G", Polarity::N, 1000), gate("G", Polarity::P, 3000),
                 contact("R", Polarity::N, 1000 + gap, n_top), contact("R", Polarity::P, 3500, p_bottom)};
  p.nets = {RouteNet{"G"}, RouteNet{"R"}};
  p.fixed = {{Layer::Metal1, Rect{1000 + gap - 80, n_top - 480, 1000 + gap + 80, n_top}, "R"},
             {Layer::Metal1, Rect{3420, p_bottom, 3580, p_bottom + 480}, "R"},
             {Layer::Metal1, Rect{0, -220, 4800, 220}, "VSS"},
             {Layer::Metal1, Rect{0, 6500, 4800, 6940}, "VDD"}};
  return p;
}

// Net G: an NMOS and a PMOS head in one pin-track column at 1.20. Net T:
// risers in the given row at 0.40 and 2.00 whose trunk passes over that
// column. With one track, G can only go straight on Metal2, which pads both
// its heads, so T's trunk must clear the pad on its side.
RouteProblem trunk_over_padded_head(Polarity row) {
  RouteProblem p;
  p.cell = "trunk_case";
  p.sites = 6;
  p.width = 2880;
  bool n = row == Polarity::N;
  Coord edge = n ? nmos_metal_top() : pmos_metal_bottom();
  Coord far = n ? edge - 480 : edge + 480;
  p.terminals = {gate("G", Polarity::N, 1200), gate("G", Polarity::P, 1200), contact("T", row, 400, edge),
                 contact("T", row, 2000, edge)};
  p.nets = {RouteNet{"G"}, RouteNet{"T"}};
  p.fixed = {{Layer::Metal1, Rect{320, std::min(edge, far), 480, std::max(edge, far)}, "T"},
             {Layer::Metal1, Rect{1920, std::min(edge, far), 2080, std::max(edge, far)}, "T"},
             {Layer::Metal1, Rect{0, -220, 2880, 220}, "VSS"},
             {Layer::Metal1, Rect{0, 6500, 2880, 6940}, "VDD"}};
  return p;
}

// Track y at which a trunk stands exactly M1.b from the padded head of the row.
Coord trunk_at_rule(Polarity row) {
  Coord reach = tech().padded_head / 2 + tech().rule("M1.b") + tech().trunk_width / 2;
  return row == Polarity::N ? tech().nmos_head + reach : tech().pmos_head - reach;
}

// The template with its channel cut to one track at y.
Template one_track(Coord y) {
  Template t = tech();
  t.tracks.assign(1, y);
  return t;
}
}  // namespace

TEST(Routing, RiserAtThePlainHeadPitchRoutes) {
  Routing r;
  Budget budget(5.0);
  ASSERT_NO_THROW(r = route(tech(), riser_beside_head(tech().riser_plain_head), budget));
  EXPECT_EQ(r.track.size(), 2u);
  std::vector<Shape> shapes = r.shapes;
  for (const Shape& s : riser_beside_head(tech().riser_plain_head).fixed) shapes.push_back(s);
  EXPECT_TRUE(finish_metal(tech(), shapes).empty());
}

TEST(Routing, RiserOneGridStepTooCloseIsRefused) {
  try {
    Budget budget(5.0);
    route(tech(), riser_beside_head(tech().riser_plain_head - tech().grid), budget);
    FAIL() << "a riser 0.335 um from a plain head was routed";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("riser_case, stage route"), std::string::npos) << m;
    EXPECT_NE(m.find("INFEASIBLE"), std::string::npos) << m;
  }
}

TEST(Routing, TrunksNextToTheHeadsClearAPaddedHead) {
  // The pad over the NMOS head on 1.89 reaches 2.04, and a trunk on 2.31
  // starts at 2.23, 0.19 away; at 2.30 it stands exactly at M1.b and still
  // routes. The PMOS side mirrors it about the channel.
  ASSERT_EQ(tech().tracks.front(), 2310);
  ASSERT_EQ(tech().tracks.back(), 3990);
  ASSERT_EQ(trunk_at_rule(Polarity::N), 2300);
  ASSERT_EQ(trunk_at_rule(Polarity::P), 4000);
  struct Case {
    Polarity row;
    Coord y;
  };
  for (Case c : {Case{Polarity::N, tech().tracks.front()}, Case{Polarity::N, trunk_at_rule(Polarity::N)},
                 Case{Polarity::P, tech().tracks.back()}, Case{Polarity::P, trunk_at_rule(Polarity::P)}}) {
    Budget budget(5.0);
    Routing r;
    ASSERT_NO_THROW(r = route(one_track(c.y), trunk_over_padded_head(c.row), budget)) << "track at " << c.y;
    EXPECT_EQ(r.track.count("T"), 1u);
    EXPECT_EQ(r.track.count("G"), 0u) << "G should go straight on Metal2";
  }
}

TEST(Routing, TrunkOneGridStepTooCloseToAPaddedHeadIsRefused) {
  for (Polarity row : {Polarity::N, Polarity::P}) {
    Coord inside = trunk_at_rule(row) + (row == Polarity::N ? -tech().grid : tech().grid);
    Budget budget(5.0);
    try {
      route(one_track(inside), trunk_over_padded_head(row), budget);
      ADD_FAILURE() << "a trunk 0.175 um from a padded head was routed, track at " << inside;
    } catch (const Error& e) {
      std::string m = e.what();
      EXPECT_NE(m.find("trunk_case, stage route"), std::string::npos) << m;
      EXPECT_NE(m.find("INFEASIBLE"), std::string::npos) << m;
    }
  }
}

TEST(Routing, BranchReachesItsTrack) {
  RouteTerminal head = gate("G", Polarity::N, 1000);
  std::vector<Shape> plain = branch_shapes(tech(), head, 2310, Branch::Metal1);
  ASSERT_EQ(plain.size(), 1u);
  // from 0.13 below the head's centre on 1.89 (contact and its Metal1 cover)
  // to half a trunk above the track
  EXPECT_EQ(plain[0].rect, (Rect{920, 1760, 1080, 2390}));
  std::vector<Shape> padded = branch_shapes(tech(), head, 3150, Branch::Metal2);
  int vias = 0;
  for (const Shape& s : padded) {
    if (s.layer == Layer::Via1) ++vias;
    if (s.layer == Layer::Metal2) EXPECT_GE(s.rect.height() * s.rect.width(), 144000);
  }
  EXPECT_EQ(vias, 2);
}
