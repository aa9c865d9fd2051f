// -----------------------------------------------------------------------------
// geometry.h  rectangles, layers and shape lists
// -----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace ocring {

// Database coordinates in nm.
using Coord = int64_t;

Coord to_nm(double um);
double to_um(Coord nm);

enum class Layer {
  Activ,
  GatPoly,
  Cont,
  Metal1,
  Metal1Pin,
  Metal1Text,
  PSD,
  Via1,
  Metal2,
  Metal2Pin,
  Metal2Text,
  NWell,
  Text,
  PrBoundary,
};

const char* layer_name(Layer layer);

struct Rect {
  Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;

  Coord width() const { return x2 - x1; }
  Coord height() const { return y2 - y1; }
  bool empty() const { return x2 <= x1 || y2 <= y1; }
  bool operator==(const Rect& other) const {
    return x1 == other.x1 && y1 == other.y1 && x2 == other.x2 && y2 == other.y2;
  }
  bool operator<(const Rect& other) const;
};

Rect centred(Coord x, Coord y, Coord width, Coord height);
bool overlaps(const Rect& a, const Rect& b);   // shared area, not touching
bool touches(const Rect& a, const Rect& b);    // shared area or a shared edge
double distance(const Rect& a, const Rect& b); // Euclidean, 0 when touching
Rect bounding(const Rect& a, const Rect& b);

struct Shape {
  Layer layer;
  Rect rect;
  std::string net;  // empty for shapes with no net (wells, implants)
};

struct Label {
  Layer layer;
  Coord x = 0, y = 0;
  std::string text;
};

// Total area of a set of rectangles, overlaps counted once.
double union_area_um2(const std::vector<Rect>& rects);

// Groups of rectangles that touch or overlap, as index lists.
std::vector<std::vector<size_t>> connected_groups(const std::vector<Rect>& rects);

}  // namespace ocring
