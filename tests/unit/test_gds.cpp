// -----------------------------------------------------------------------------
// test_gds.cpp  GDSII writer
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "gds.h"

using namespace ocring;

namespace {
const std::string root = OCRING_SOURCE_DIR;

std::string hex(const std::vector<unsigned char>& bytes) {
  static const char* digits = "0123456789abcdef";
  std::string out;
  for (unsigned char b : bytes) {
    out += digits[b >> 4];
    out += digits[b & 15];
  }
  return out;
}
}  // namespace

TEST(Gds, Real8) {
  EXPECT_EQ(hex(gds_real8(1e-3)), "3e4189374bc6a7f0");
  EXPECT_EQ(hex(gds_real8(1.0)), "4110000000000000");
  EXPECT_EQ(hex(gds_real8(-1.0)), "c110000000000000");
  EXPECT_EQ(hex(gds_real8(0.0)), "0000000000000000");
}

TEST(Gds, RecordsAndOrder) {
  Template t = load_template(root + "/tech/template.toml");
  Layout a;
  a.cell = "box";
  a.shapes = {{Layer::Metal1, Rect{0, 0, 100, 200}, "n"}, {Layer::Activ, Rect{-50, 0, 50, 50}, ""},
              {Layer::Metal1, Rect{0, 0, 100, 200}, "n"}};
  a.labels = {{Layer::Metal1Text, 50, 100, "n"}};
  Layout b = a;
  std::swap(b.shapes[0], b.shapes[1]);
  std::vector<unsigned char> bytes = gds_bytes(t, a);
  EXPECT_EQ(bytes, gds_bytes(t, b));
  // HEADER 600 first, ENDLIB last
  EXPECT_EQ(hex({bytes.begin(), bytes.begin() + 6}), "000600020258");
  EXPECT_EQ(hex({bytes.end() - 4, bytes.end()}), "00040400");
  // the repeated box is written once: two BOUNDARY records
  int boundaries = 0;
  for (size_t i = 0; i + 3 < bytes.size();) {
    size_t length = (bytes[i] << 8) | bytes[i + 1];
    if (bytes[i + 2] == 0x08 && bytes[i + 3] == 0x00) ++boundaries;
    ASSERT_GE(length, 4u);
    i += length;
  }
  EXPECT_EQ(boundaries, 2);
}
