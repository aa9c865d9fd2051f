// -----------------------------------------------------------------------------
// geometry.cpp  rectangles, layers and shape lists
// -----------------------------------------------------------------------------
#include "geometry.h"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <set>
#include <tuple>

namespace ocring {

Coord to_nm(double um) { return static_cast<Coord>(std::llround(um * 1000.0)); }

double to_um(Coord nm) { return static_cast<double>(nm) / 1000.0; }

const char* layer_name(Layer layer) {
  switch (layer) {
    case Layer::Activ: return "Activ";
    case Layer::GatPoly: return "GatPoly";
    case Layer::Cont: return "Cont";
    case Layer::Metal1: return "Metal1";
    case Layer::Metal1Pin: return "Metal1_pin";
    case Layer::Metal1Text: return "Metal1_text";
    case Layer::PSD: return "pSD";
    case Layer::Via1: return "Via1";
    case Layer::Metal2: return "Metal2";
    case Layer::Metal2Pin: return "Metal2_pin";
    case Layer::Metal2Text: return "Metal2_text";
    case Layer::NWell: return "NWell";
    case Layer::Text: return "TEXT";
    case Layer::PrBoundary: return "prBoundary";
  }
  return "?";
}

bool Rect::operator<(const Rect& other) const {
  return std::tie(x1, y1, x2, y2) < std::tie(other.x1, other.y1, other.x2, other.y2);
}

Rect centred(Coord x, Coord y, Coord width, Coord height) {
  return Rect{x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2};
}

bool overlaps(const Rect& a, const Rect& b) {
  return a.x1 < b.x2 && b.x1 < a.x2 && a.y1 < b.y2 && b.y1 < a.y2;
}

bool touches(const Rect& a, const Rect& b) {
  bool x_meet = a.x1 <= b.x2 && b.x1 <= a.x2;
  bool y_meet = a.y1 <= b.y2 && b.y1 <= a.y2;
  if (!x_meet || !y_meet) return false;
  // corners alone do not join two shapes
  bool x_open = a.x1 < b.x2 && b.x1 < a.x2;
  bool y_open = a.y1 < b.y2 && b.y1 < a.y2;
  return x_open || y_open;
}

double distance(const Rect& a, const Rect& b) {
  Coord dx = std::max<Coord>({0, b.x1 - a.x2, a.x1 - b.x2});
  Coord dy = std::max<Coord>({0, b.y1 - a.y2, a.y1 - b.y2});
  return std::sqrt(static_cast<double>(dx * dx + dy * dy));
}

Rect bounding(const Rect& a, const Rect& b) {
  return Rect{std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x2, b.x2),
              std::max(a.y2, b.y2)};
}

double union_area_um2(const std::vector<Rect>& rects) {
  std::set<Coord> xs;
  for (const Rect& r : rects) {
    xs.insert(r.x1);
    xs.insert(r.x2);
  }
  std::vector<Coord> cuts(xs.begin(), xs.end());
  double area = 0.0;
  for (size_t i = 0; i + 1 < cuts.size(); ++i) {
    Coord left = cuts[i], right = cuts[i + 1];
    std::vector<std::pair<Coord, Coord>> spans;
    for (const Rect& r : rects)
      if (r.x1 <= left && r.x2 >= right) spans.emplace_back(r.y1, r.y2);
    std::sort(spans.begin(), spans.end());
    Coord covered = 0, top = INT64_MIN;
    for (auto [low, high] : spans) {
      if (low > top) {
        covered += high - low;
        top = high;
      } else if (high > top) {
        covered += high - top;
        top = high;
      }
    }
    area += static_cast<double>(covered) * static_cast<double>(right - left) * 1e-6;
  }
  return area;
}

std::vector<std::vector<size_t>> connected_groups(const std::vector<Rect>& rects) {
  std::vector<size_t> parent(rects.size());
  std::iota(parent.begin(), parent.end(), 0);
  auto find = [&](size_t i) {
    while (parent[i] != i) i = parent[i] = parent[parent[i]];
    return i;
  };
  for (size_t i = 0; i < rects.size(); ++i)
    for (size_t j = i + 1; j < rects.size(); ++j)
      if (touches(rects[i], rects[j])) parent[find(i)] = find(j);
  std::vector<std::vector<size_t>> groups;
  std::vector<long> index(rects.size(), -1);
  for (size_t i = 0; i < rects.size(); ++i) {
    size_t root = find(i);
    if (index[root] < 0) {
      index[root] = static_cast<long>(groups.size());
      groups.emplace_back();
    }
    groups[index[root]].push_back(i);
  }
  return groups;
}

}  // namespace ocring
