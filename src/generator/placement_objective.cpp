// -----------------------------------------------------------------------------
// placement_objective.cpp  pair spacing of the placement model
// -----------------------------------------------------------------------------
#include "placement_model.h"

#include <algorithm>
#include <cmath>

namespace ocring::placing {

const Extent& Model::extent(int d, Terminal kind) {
  auto key = std::make_pair(d, kind);
  auto found = extents_.find(key);
  if (found != extents_.end()) return found->second;

  // Each side of the device is one of two regions, picked by its orientation;
  // the pair constraints then read two plain variables.
  Coord reach = (static_cast<Coord>(max_sites) + 1) * tech_.site_width;
  Extent e{builder.NewIntVar(Domain(-tech_.site_width, reach)), builder.NewIntVar(Domain(-tech_.site_width, reach))};
  all_ints_.push_back(e.low);
  all_ints_.push_back(e.high);
  for (const SideRegion& r : regions(d, kind)) {
    builder.AddEquality(e.low, r.low).OnlyEnforceIf(r.when);
    builder.AddEquality(e.high, r.high).OnlyEnforceIf(r.when);
  }
  return extents_.emplace(key, e).first->second;
}

void Model::build_pairs() {
  int floor = static_cast<int>(tech_.pair_min_spacing / tech_.pair_step);
  int cap = static_cast<int>(tech_.pair_cap / tech_.pair_step);
  spacing = new_int(floor, cap);
  if (cell_.pairs.empty()) {
    builder.AddEquality(spacing, floor);
    return;
  }

  // horizontal gap that a pair in different rows needs at each level
  Coord rows_apart = tech_.pmos_bottom - tech_.nmos_top;
  std::vector<int64_t> cross_need;
  for (int level = floor; level <= cap; ++level) {
    double target = static_cast<double>(level) * static_cast<double>(tech_.pair_step);
    double gap = target > rows_apart ? std::sqrt(target * target - double(rows_apart) * double(rows_apart)) : 0.0;
    cross_need.push_back(static_cast<int64_t>(std::ceil(gap / static_cast<double>(tech_.grid) - 1e-9)) * tech_.grid);
  }
  sat::IntVar cross = new_int(0, cross_need.back());
  builder.AddElement(sat::LinearExpr(spacing) - floor, cross_need, cross);
  sat::BoolVar cross_active = new_bool();
  builder.AddGreaterOrEqual(cross, 1).OnlyEnforceIf(cross_active);
  builder.AddEquality(cross, 0).OnlyEnforceIf(cross_active.Not());

  struct PairTerm {
    int device;
    Terminal kind;
    Polarity row;
  };
  auto members = [&](const std::set<std::string>& side) {
    std::vector<PairTerm> out;
    for (size_t d = 0; d < cell_.circuit.devices.size(); ++d)
      for (Terminal kind : {Terminal::Source, Terminal::Drain})
        if (side.count(cell_.net_of(static_cast<int>(d), kind)))
          out.push_back({static_cast<int>(d), kind, cell_.device(static_cast<int>(d)).polarity});
    return out;
  };

  for (const PairSides& pair : cell_.pairs) {
    std::vector<PairTerm> as = members(pair.sides[0]), bs = members(pair.sides[1]);

    // every diffusion of one side against every diffusion of the other
    for (const PairTerm& p : as)
      for (const PairTerm& q : bs) {
        if (p.device == q.device)
          throw Error("cell " + cell_.name + ": device " + cell_.device(p.device).name +
                      " joins both sides of a sensitive pair");
        bool same_row = p.row == q.row;
        sat::LinearExpr need = same_row ? sat::LinearExpr::Term(spacing, tech_.pair_step) : sat::LinearExpr(cross);
        const Extent& a = extent(p.device, p.kind);
        const Extent& b = extent(q.device, q.kind);
        sat::BoolVar p_first = new_bool();
        std::vector<sat::BoolVar> when{p_first};
        if (!same_row) when.push_back(cross_active);
        builder.AddLessOrEqual(sat::LinearExpr(a.high) + need, b.low).OnlyEnforceIf(when);
        when[0] = p_first.Not();
        builder.AddLessOrEqual(sat::LinearExpr(b.high) + need, a.low).OnlyEnforceIf(when);
      }

    // the two nodes never share an island
    std::vector<sat::BoolVar> in_a, in_b;
    for (size_t d = 0; d < cell_.circuit.devices.size(); ++d) {
      in_a.push_back(new_bool());
      in_b.push_back(new_bool());
      builder.AddBoolOr({in_a.back().Not(), in_b.back().Not()});
    }
    for (const PairTerm& p : as) builder.AddEquality(in_a[p.device], 1);
    for (const PairTerm& q : bs) builder.AddEquality(in_b[q.device], 1);
    for (const Share& s : shares_) {
      builder.AddEquality(in_a[s.left], in_a[s.right]).OnlyEnforceIf(s.var);
      builder.AddEquality(in_b[s.left], in_b[s.right]).OnlyEnforceIf(s.var);
    }
  }
}

}  // namespace ocring::placing
