// -----------------------------------------------------------------------------
// test_geometry.cpp  rectangles and the routed-metal check
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "layout.h"

using namespace ocring;

namespace {
const std::string root = OCRING_SOURCE_DIR;

const Template& tech() {
  static Template t = load_template(root + "/tech/template.toml");
  return t;
}

std::vector<std::string> check(std::vector<Shape> shapes) { return finish_metal(tech(), shapes); }
}  // namespace

TEST(Geometry, DistanceAndTouch) {
  Rect a{0, 0, 100, 100}, b{280, 0, 400, 100}, c{100, 100, 200, 200}, d{100, 0, 200, 50};
  EXPECT_DOUBLE_EQ(distance(a, b), 180.0);
  EXPECT_DOUBLE_EQ(distance(Rect{0, 0, 30, 40}, Rect{60, 80, 90, 90}), 50.0);
  EXPECT_FALSE(touches(a, c));  // corners alone
  EXPECT_TRUE(touches(a, d));
  EXPECT_NEAR(union_area_um2({Rect{0, 0, 300, 300}, Rect{150, 0, 450, 300}}), 0.135, 1e-12);
}

TEST(Geometry, Metal1SpacingAtTheRule) {
  // two nets 0.18 apart pass, one grid step closer fails, in both orders
  Rect left{0, 0, 160, 600};
  EXPECT_TRUE(check({{Layer::Metal1, left, "a"}, {Layer::Metal1, Rect{340, 0, 500, 600}, "b"}}).empty());
  EXPECT_FALSE(check({{Layer::Metal1, left, "a"}, {Layer::Metal1, Rect{335, 0, 495, 600}, "b"}}).empty());
  EXPECT_FALSE(check({{Layer::Metal1, Rect{335, 0, 495, 600}, "b"}, {Layer::Metal1, left, "a"}}).empty());
}

TEST(Geometry, Metal2AndVia1Spacing) {
  EXPECT_TRUE(check({{Layer::Metal2, Rect{0, 0, 200, 800}, "a"}, {Layer::Metal2, Rect{410, 0, 610, 800}, "b"}}).empty());
  EXPECT_FALSE(check({{Layer::Metal2, Rect{0, 0, 200, 800}, "a"}, {Layer::Metal2, Rect{405, 0, 605, 800}, "b"}}).empty());
  // cuts are held apart whatever their nets
  std::vector<Shape> base{{Layer::Metal1, Rect{-100, -100, 1000, 300}, "a"}, {Layer::Metal2, Rect{-100, -100, 1000, 300}, "a"}};
  std::vector<Shape> apart = base, close = base;
  apart.push_back({Layer::Via1, Rect{0, 0, 190, 190}, "a"});
  apart.push_back({Layer::Via1, Rect{410, 0, 600, 190}, "a"});
  close.push_back({Layer::Via1, Rect{0, 0, 190, 190}, "a"});
  close.push_back({Layer::Via1, Rect{405, 0, 595, 190}, "a"});
  EXPECT_TRUE(check(apart).empty());
  EXPECT_FALSE(check(close).empty());
}

TEST(Geometry, SameNetGapIsFilled) {
  std::vector<Shape> shapes{{Layer::Metal1, Rect{0, 0, 160, 600}, "a"}, {Layer::Metal1, Rect{260, 0, 420, 600}, "a"}};
  EXPECT_TRUE(finish_metal(tech(), shapes).empty());
  ASSERT_EQ(shapes.size(), 3u);
  EXPECT_EQ(shapes[2].rect, (Rect{160, 0, 260, 600}));
}

TEST(Geometry, AreaAtTheRule) {
  // Metal1 area 0.09 um2 passes, 0.0896 fails; Metal2 0.144 passes, 0.1436 fails
  EXPECT_TRUE(check({{Layer::Metal1, Rect{0, 0, 300, 300}, "a"}}).empty());
  EXPECT_FALSE(check({{Layer::Metal1, Rect{0, 0, 160, 560}, "a"}}).empty());
  EXPECT_TRUE(check({{Layer::Metal2, Rect{0, 0, 200, 720}, "a"}}).empty());
  EXPECT_FALSE(check({{Layer::Metal2, Rect{0, 0, 200, 718}, "a"}}).empty());
}

TEST(Geometry, WidthBelowTheRule) {
  EXPECT_FALSE(check({{Layer::Metal1, Rect{0, 0, 155, 800}, "a"}}).empty());
  EXPECT_FALSE(check({{Layer::Metal2, Rect{0, 0, 195, 800}, "a"}}).empty());
}

TEST(Geometry, SameNetCornerGapIsAFault) {
  // diagonal neighbours of one net 0.1 apart cannot be bridged by one rectangle
  EXPECT_FALSE(check({{Layer::Metal1, Rect{0, 0, 300, 300}, "a"}, {Layer::Metal1, Rect{370, 370, 670, 670}, "a"}}).empty());
}
