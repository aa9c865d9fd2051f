// -----------------------------------------------------------------------------
// gds.cpp  GDSII stream writer, boundaries and texts only
// -----------------------------------------------------------------------------
#include "gds.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <tuple>

namespace ocring {

namespace {

// record types with their data type
enum : uint16_t {
  HEADER = 0x0002,
  BGNLIB = 0x0102,
  LIBNAME = 0x0206,
  UNITS = 0x0305,
  ENDLIB = 0x0400,
  BGNSTR = 0x0502,
  STRNAME = 0x0606,
  ENDSTR = 0x0700,
  BOUNDARY = 0x0800,
  TEXT = 0x0C00,
  LAYER = 0x0D02,
  DATATYPE = 0x0E02,
  XY = 0x1003,
  ENDEL = 0x1100,
  TEXTTYPE = 0x1602,
  STRING = 0x1906,
};

struct Stream {
  std::vector<unsigned char> bytes;

  void record(uint16_t type, const std::vector<unsigned char>& data) {
    size_t length = 4 + data.size();
    bytes.push_back(static_cast<unsigned char>(length >> 8));
    bytes.push_back(static_cast<unsigned char>(length & 0xff));
    bytes.push_back(static_cast<unsigned char>(type >> 8));
    bytes.push_back(static_cast<unsigned char>(type & 0xff));
    bytes.insert(bytes.end(), data.begin(), data.end());
  }
  void int16s(uint16_t type, const std::vector<int>& values) {
    std::vector<unsigned char> data;
    for (int v : values) {
      uint16_t u = static_cast<uint16_t>(static_cast<int16_t>(v));
      data.push_back(static_cast<unsigned char>(u >> 8));
      data.push_back(static_cast<unsigned char>(u & 0xff));
    }
    record(type, data);
  }
  void int32s(uint16_t type, const std::vector<int64_t>& values) {
    std::vector<unsigned char> data;
    for (int64_t v : values) {
      uint32_t u = static_cast<uint32_t>(static_cast<int32_t>(v));
      for (int shift = 24; shift >= 0; shift -= 8) data.push_back(static_cast<unsigned char>((u >> shift) & 0xff));
    }
    record(type, data);
  }
  void ascii(uint16_t type, const std::string& text) {
    std::vector<unsigned char> data(text.begin(), text.end());
    if (data.size() % 2) data.push_back(0);
    record(type, data);
  }
};

}  // namespace

std::vector<unsigned char> gds_real8(double value) {
  std::vector<unsigned char> out(8, 0);
  if (value == 0.0) return out;
  bool negative = value < 0;
  double mantissa = std::fabs(value);
  int exponent = 64;
  while (mantissa >= 1.0) {
    mantissa /= 16.0;
    ++exponent;
  }
  while (mantissa < 1.0 / 16.0) {
    mantissa *= 16.0;
    --exponent;
  }
  uint64_t bits = static_cast<uint64_t>(std::llround(std::ldexp(mantissa, 56)));
  if (bits >> 56) {  // rounding carried into the exponent
    bits >>= 4;
    ++exponent;
  }
  out[0] = static_cast<unsigned char>((negative ? 0x80 : 0) | (exponent & 0x7f));
  for (int i = 1; i < 8; ++i) out[i] = static_cast<unsigned char>((bits >> (8 * (7 - i))) & 0xff);
  return out;
}

std::vector<unsigned char> gds_bytes(const Template& tech, const Layout& layout) {
  Stream s;
  // fixed zero time stamps keep a rebuild byte-equal
  std::vector<int> stamps(12, 0);
  s.int16s(HEADER, {600});
  s.int16s(BGNLIB, stamps);
  s.ascii(LIBNAME, "ocring");
  std::vector<unsigned char> units = gds_real8(tech.database_unit);
  std::vector<unsigned char> meters = gds_real8(tech.database_unit * 1e-6);
  units.insert(units.end(), meters.begin(), meters.end());
  s.record(UNITS, units);
  s.int16s(BGNSTR, stamps);
  s.ascii(STRNAME, layout.cell);

  // shapes in a fixed order, without repeats
  std::vector<std::tuple<int, int, Rect>> boxes;
  for (const Shape& shape : layout.shapes) {
    if (shape.rect.empty()) continue;
    auto [number, datatype] = tech.layers.at(shape.layer);
    boxes.emplace_back(number, datatype, shape.rect);
  }
  std::sort(boxes.begin(), boxes.end());
  boxes.erase(std::unique(boxes.begin(), boxes.end()), boxes.end());
  for (const auto& [number, datatype, r] : boxes) {
    s.record(BOUNDARY, {});
    s.int16s(LAYER, {number});
    s.int16s(DATATYPE, {datatype});
    s.int32s(XY, {r.x1, r.y1, r.x2, r.y1, r.x2, r.y2, r.x1, r.y2, r.x1, r.y1});
    s.record(ENDEL, {});
  }

  std::vector<Label> labels = layout.labels;
  std::sort(labels.begin(), labels.end(), [](const Label& a, const Label& b) {
    return std::tie(a.layer, a.text, a.x, a.y) < std::tie(b.layer, b.text, b.x, b.y);
  });
  for (const Label& label : labels) {
    auto [number, datatype] = tech.layers.at(label.layer);
    s.record(TEXT, {});
    s.int16s(LAYER, {number});
    s.int16s(TEXTTYPE, {datatype});
    s.int32s(XY, {label.x, label.y});
    s.ascii(STRING, label.text);
    s.record(ENDEL, {});
  }
  s.record(ENDSTR, {});
  s.record(ENDLIB, {});
  return s.bytes;
}

void write_gds(const Template& tech, const Layout& layout, const std::string& path) {
  std::vector<unsigned char> bytes = gds_bytes(tech, layout);
  std::ofstream out(path, std::ios::binary);
  if (!out) throw Error(path + ": cannot write");
  out.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
  if (!out) throw Error(path + ": write failed");
}

}  // namespace ocring
