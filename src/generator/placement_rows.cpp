// -----------------------------------------------------------------------------
// placement_rows.cpp  rows, islands and device sides
// -----------------------------------------------------------------------------
#include "placement_model.h"

#include <algorithm>

namespace ocring::placing {

Sides Model::sides(int d, Terminal kind) const {
  // Half steps from a gate: a stack node 1, a shared riser 2, a shared rail
  // contact 2 on the left and 1 on the right, and at an island end 5 for a
  // riser on its pin track, 4 for a riser pulled in and 4 for a rail.
  const std::string& net = cell_.net_of(d, kind);
  Polarity row = cell_.device(d).polarity;
  Coord half = steps_.half;
  Coord wall_half = (2 * tech_.island_clearance + tech_.inner_wall) / 2;
  auto steps = [&](Coord nm) { return (nm + half - 1) / half; };
  if (!cell_.contacted(net)) {
    int64_t stack = steps(tech_.gate_gate / 2);
    return {{stack, stack}, 0, 0, 0};
  }
  if (cell_.riser(net, row)) {
    // a riser between two gates stands on the pin track between them
    Coord edge = 2 * half + tech_.contact_edge;
    Coord pulled = tech_.riser_padded_head + tech_.contact_edge;
    return {{2, 2}, steps(edge + wall_half), edge, steps(pulled + wall_half)};
  }
  // A rail contact between two gates needs 2 x 0.255; three half steps hold it,
  // taken as two on a device's left and one on its right, with the contact
  // drawn midway.
  Coord edge = tech_.contact_gate + tech_.contact_edge;
  int64_t end = steps(edge + wall_half);
  int64_t pitch = steps(2 * tech_.contact_gate);
  return {{pitch - pitch / 2, pitch / 2}, end, edge, end};
}

sat::LinearExpr Model::by_side(int d, bool right, const std::function<std::pair<int64_t, int64_t>(const Sides&)>& value) const {
  // The left terminal is the source unless flipped. value gives a terminal's
  // figure at an island end and when shared; the expression picks one by the
  // device's orientation and sharing.
  Sides s = sides(d, Terminal::Source), t = sides(d, Terminal::Drain);
  auto [near_end, near_shared] = value(right ? t : s);
  auto [far_end, far_shared] = value(right ? s : t);
  sat::BoolVar shared = right ? shares_right_[d] : shares_left_[d];
  sat::BoolVar flipped_shared = right ? flip_right_[d] : flip_left_[d];
  return sat::LinearExpr(near_end) + sat::LinearExpr::Term(flip_[d], far_end - near_end) +
         sat::LinearExpr::Term(shared, near_shared - near_end) +
         sat::LinearExpr::Term(flipped_shared, far_shared - far_end - near_shared + near_end);
}

sat::LinearExpr Model::side_steps(int d, bool right) const {
  int side = right ? 1 : 0;
  sat::LinearExpr e = by_side(d, right, [&](const Sides& x) { return std::make_pair(x.pulled_end, x.shared[side]); });
  // a riser kept on its pin track for Metal2 is not pulled in
  e += sat::LinearExpr::Term(right ? unpulled_right_[d] : unpulled_left_[d], 1);
  return e;
}

sat::LinearExpr Model::side_extent(int d, bool right) const {
  // nm from the gate to the end of this side's diffusion
  int side = right ? 1 : 0;
  Coord h = steps_.half;
  sat::LinearExpr e = by_side(d, right, [&](const Sides& x) { return std::make_pair(x.end_extent, x.shared[side] * h); });
  if (right) e += sat::LinearExpr::Term(stretch_[d], h);
  return e;
}

std::vector<SideRegion> Model::regions(int d, Terminal kind) const {
  Coord half_gate = tech_.gate_length / 2;
  sat::BoolVar left = kind == Terminal::Source ? flip_[d].Not() : flip_[d];
  SideRegion l{left, gate_nm(d) - side_extent(d, false), gate_nm(d) - half_gate};
  SideRegion r{left.Not(), gate_nm(d) + half_gate, gate_nm(d) + side_extent(d, true)};
  return {l, r};
}

// A finger's rail contact, shared with the next finger, may take one more
// half step. Three half steps hold it, so without that step the gates on
// either side of a rail contact could never both stand on pin tracks, and a
// device of three or more fingers on both rows could not carry its gate
// heads past the output's trunk.
bool Model::rail_step(int d, sat::BoolVar& odd) {
  bool folded = std::any_of(cell_.fingers.begin(), cell_.fingers.end(), [&](const std::vector<int>& group) {
    return std::count(group.begin(), group.end(), d) > 0;
  });
  if (!folded) return false;
  const Device& device = cell_.device(d);
  bool source_rail = cell_.home_rail(device.source, device.polarity);
  bool drain_rail = cell_.home_rail(device.drain, device.polarity);
  if (source_rail == drain_rail) return false;
  odd = new_bool();
  // the right terminal is the drain unless flipped
  builder.AddImplication(odd, source_rail ? flip_[d] : flip_[d].Not());
  return true;
}

void Model::build_devices() {
  int count = static_cast<int>(cell_.circuit.devices.size());
  int64_t last = 2 * max_sites;
  for (int d = 0; d < count; ++d) {
    sat::IntVar column = new_int(0, max_sites);
    gate_.push_back(new_int(0, last));
    flip_.push_back(new_bool());
    pad_.push_back(new_bool());
    // a head that carries a Via1 stands on a pin track
    builder.AddEquality(gate_[d], sat::LinearExpr::Term(column, 2)).OnlyEnforceIf(pad_[d]);
    for (Terminal kind : {Terminal::Source, Terminal::Drain}) {
      sat::BoolVar m2 = cell_.riser(cell_.net_of(d, kind), cell_.device(d).polarity) ? new_bool() : builder.FalseVar();
      (kind == Terminal::Source ? metal2_source_ : metal2_drain_).push_back(m2);
    }
    stretch_.push_back(new_int(0, 4));
    shares_left_.push_back(new_bool());
    shares_right_.push_back(new_bool());
  }

  // diffusion sharing between neighbours in one row; a recipe that keeps
  // each device in its own ring still joins the fingers of one device
  auto same_device = [&](int d, int e) {
    for (const std::vector<int>& group : cell_.fingers)
      if (std::count(group.begin(), group.end(), d) && std::count(group.begin(), group.end(), e)) return true;
    return false;
  };
  std::vector<sat::LinearExpr> left_sum(count), right_sum(count);
  for (Polarity row : {Polarity::N, Polarity::P}) {
    const std::vector<int>& devices = cell_.row(row);
    for (int d : devices)
      for (int e : devices) {
        if (d == e) continue;
        const Device& a = cell_.device(d);
        const Device& b = cell_.device(e);
        for (const std::string& net : {a.source, a.drain}) {
          if (net != b.source && net != b.drain) continue;
          if (!cell_.recipe.sharing && !cell_.nets.at(net).series && !same_device(d, e)) continue;
          sat::BoolVar share = new_bool();
          builder.AddImplication(share, net == a.drain ? flip_[d].Not() : flip_[d]);
          builder.AddImplication(share, net == b.source ? flip_[e].Not() : flip_[e]);
          shares_.push_back({d, e, net, share});
          right_sum[d] += share;
          left_sum[e] += share;
        }
      }
  }
  for (int d = 0; d < count; ++d) {
    builder.AddEquality(shares_left_[d], left_sum[d]);
    builder.AddEquality(shares_right_[d], right_sum[d]);
    flip_left_.push_back(both(flip_[d], shares_left_[d]));
    flip_right_.push_back(both(flip_[d], shares_right_[d]));
    // an island-end riser on Metal2 keeps its pin-track offset
    for (bool right : {false, true}) {
      sat::BoolVar side_metal2 = new_bool();
      sat::BoolVar near = right ? metal2_drain_[d] : metal2_source_[d];
      sat::BoolVar far = right ? metal2_source_[d] : metal2_drain_[d];
      builder.AddEquality(side_metal2, near).OnlyEnforceIf(flip_[d].Not());
      builder.AddEquality(side_metal2, far).OnlyEnforceIf(flip_[d]);
      sat::BoolVar shared = right ? shares_right_[d] : shares_left_[d];
      (right ? unpulled_right_ : unpulled_left_).push_back(both(side_metal2, shared.Not()));
    }
    // a shared contact may be drawn further out, in whole pin tracks
    sat::IntVar pairs = new_int(0, 2);
    sat::LinearExpr stretch = sat::LinearExpr::Term(pairs, 2);
    if (sat::BoolVar odd; rail_step(d, odd)) stretch += odd;
    builder.AddEquality(stretch_[d], stretch);
    builder.AddEquality(stretch_[d], 0).OnlyEnforceIf(shares_right_[d].Not());
  }
  // fingers of one device stand side by side in one island, in order
  for (const std::vector<int>& group : cell_.fingers)
    for (size_t k = 0; k + 1 < group.size(); ++k) {
      std::vector<sat::BoolVar> joins;
      for (const Share& s : shares_)
        if (s.left == group[k] && s.right == group[k + 1]) joins.push_back(s.var);
      builder.AddBoolOr(joins);
    }

  for (const auto& [name, info] : cell_.nets) {
    if (!info.series) continue;
    std::vector<sat::BoolVar> options;
    for (const Share& s : shares_)
      if (s.net == name) options.push_back(s.var);
    if (options.empty()) throw Error("cell " + cell_.name + ": stack node " + name + " cannot be shared");
    builder.AddExactlyOne(options);
  }

  // device intervals: no overlap in a row, shared neighbours touch
  std::map<Polarity, std::vector<sat::IntervalVar>> intervals;
  std::map<Polarity, sat::LinearExpr> row_length;
  std::vector<sat::IntVar> starts(count), ends(count);
  for (Polarity row : {Polarity::N, Polarity::P})
    for (int d : cell_.row(row)) {
      sat::LinearExpr left = side_steps(d, false);
      sat::LinearExpr right = side_steps(d, true) + stretch_[d];
      sat::IntVar start = new_int(-1, 2 * max_sites), size = new_int(0, 2 * max_sites), finish = new_int(-1, 2 * max_sites);
      builder.AddEquality(start, sat::LinearExpr(gate_[d]) - left);
      builder.AddEquality(size, left + right);
      builder.AddEquality(finish, sat::LinearExpr(gate_[d]) + right);
      builder.AddLessOrEqual(finish, sat::LinearExpr::Term(sites, 2) - 1);
      starts[d] = start;
      ends[d] = finish;
      intervals[row].push_back(builder.NewIntervalVar(start, size, finish));
      row_length[row] += size;
    }
  for (auto& [row, list] : intervals) builder.AddNoOverlap(list);

  // Redundant: a row's devices fit between the cell edges. The no-overlap
  // implies it, but as a plain sum it gives the width stage a lower bound.
  for (auto& [row, length] : row_length) builder.AddLessOrEqual(length, sat::LinearExpr::Term(sites, 2) + 1);
  for (const Share& s : shares_) builder.AddEquality(ends[s.left], starts[s.right]).OnlyEnforceIf(s.var);

  // an island and its clearances fit one compartment of the template's width
  Coord wall_half = (2 * tech_.island_clearance + tech_.inner_wall) / 2;
  int64_t longest = (tech_.compartment_max - 2 * tech_.island_clearance + 2 * wall_half) / steps_.half;
  std::vector<sat::IntVar> island_start(count);
  for (int d = 0; d < count; ++d) {
    island_start[d] = new_int(-1, 2 * max_sites);
    builder.AddEquality(island_start[d], starts[d]).OnlyEnforceIf(shares_left_[d].Not());
    builder.AddLessOrEqual(sat::LinearExpr(ends[d]) - island_start[d], longest);
  }
  for (const Share& s : shares_)
    builder.AddEquality(island_start[s.right], island_start[s.left]).OnlyEnforceIf(s.var);

  // a mirrored cell is the same cell; keep the first device in the left half
  builder.AddLessOrEqual(gate_[0], sat::LinearExpr(sites) - 1);
}

}  // namespace ocring::placing
