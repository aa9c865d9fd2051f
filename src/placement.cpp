// -----------------------------------------------------------------------------
// placement.cpp  CP-SAT placement of islands, gates and channel crossings
// -----------------------------------------------------------------------------
#include "placement.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>

#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model_checker.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/model.h"
#include "ortools/sat/sat_parameters.pb.h"

namespace ocring {

namespace sat = operations_research::sat;
using operations_research::Domain;

Coord contact_x(const Placement& placement, int device, Terminal kind) {
  const PlacedDevice& p = placement.devices[device];
  bool on_left = (kind == Terminal::Source) != p.flipped;
  return on_left ? p.left_contact : p.right_contact;
}

namespace {

// Positions are counted in half pin-track pitches from the first pin track, so
// gates and risers, which stand on pin tracks, take even counts.
struct Steps {
  Coord first, half;
  Coord x(int64_t h) const { return first + half * h; }
};

struct Share {
  int left, right;
  std::string net;
  sat::BoolVar var;
};

struct ChannelTerm {
  int device;
  Terminal kind;
  Polarity row;
  std::string net;
  sat::IntVar h;
  sat::BoolVar metal2;
  sat::BoolVar repeat;  // a shared contact already counted as its left neighbour's
};

struct SideRegion {
  sat::BoolVar when;  // literal that puts the terminal on this side
  sat::LinearExpr low, high;  // nm
};

struct Sides {
  int64_t shared[2];    // half steps from the gate to the touching point, on the left and the right
  int64_t end;          // half steps from the gate to the device's interval edge at an island end
  Coord end_extent;     // nm from the gate to the island edge at an island end
  int64_t pulled_end;   // the same when a Metal1 riser is drawn at its least offset
};

class Model {
 public:
  Model(const Template& tech, const Cell& cell) : tech_(tech), cell_(cell) { build(); }

  sat::CpModelBuilder builder;
  sat::IntVar sites, spacing;
  int max_sites = 0;
  sat::LinearExpr wiring;

  Placement extract(const sat::CpSolverResponse& r) const;
  void hint(const sat::CpSolverResponse& r);
  void refuse(const Nogood& nogood);

 private:
  const Template& tech_;
  const Cell& cell_;
  Steps steps_;

  std::vector<sat::IntVar> gate_, stretch_;
  std::vector<sat::BoolVar> flip_, pad_, shares_left_, shares_right_, flip_left_, flip_right_;
  std::vector<sat::BoolVar> metal2_source_, metal2_drain_, unpulled_left_, unpulled_right_;
  std::vector<Share> shares_;
  std::vector<ChannelTerm> terms_;
  std::map<std::string, sat::IntVar> track_, low_, high_;
  std::map<std::string, sat::BoolVar> direct_, direct_metal2_;
  std::map<std::string, std::pair<sat::IntVar, sat::IntVar>> access_;
  std::vector<sat::IntVar> all_ints_;
  std::vector<sat::BoolVar> all_bools_;

  sat::BoolVar new_bool() {
    sat::BoolVar b = builder.NewBoolVar();
    all_bools_.push_back(b);
    return b;
  }
  sat::IntVar new_int(int64_t low, int64_t high) {
    sat::IntVar v = builder.NewIntVar(Domain(low, high));
    all_ints_.push_back(v);
    return v;
  }
  sat::BoolVar both(sat::BoolVar a, sat::BoolVar b) {
    sat::BoolVar c = new_bool();
    builder.AddImplication(c, a);
    builder.AddImplication(c, b);
    builder.AddBoolOr({a.Not(), b.Not(), c});
    return c;
  }

  Sides sides(int d, Terminal kind) const;
  sat::LinearExpr by_side(int d, bool right,
                          const std::function<std::pair<int64_t, int64_t>(const Sides&)>& value) const;
  sat::LinearExpr side_steps(int d, bool right) const;
  sat::LinearExpr side_extent(int d, bool right) const;
  sat::LinearExpr gate_nm(int d) const {
    return sat::LinearExpr(steps_.first) + sat::LinearExpr::Term(gate_[d], steps_.half);
  }
  std::vector<SideRegion> regions(int d, Terminal kind) const;

  void build();
  void build_devices();
  void build_channel();
  void build_pairs();
};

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

void Model::build() {
  if (tech_.site_width != tech_.pin_track_pitch || 2 * tech_.pin_track_first != tech_.site_width)
    throw Error(tech_.path + ": the placement needs pin tracks at the centre of every site");
  steps_ = Steps{tech_.pin_track_first, tech_.pin_track_pitch / 2};
  // a bound on the width: every device alone in its island, each side at its
  // widest end and a shared side at its longest
  int64_t need = 0;
  for (Polarity row : {Polarity::N, Polarity::P}) {
    int64_t row_need = 0;
    for (int d : cell_.row(row)) {
      int64_t widest = 0;
      for (Terminal kind : {Terminal::Source, Terminal::Drain}) {
        Sides s = sides(d, kind);
        widest = std::max({widest, s.end, s.shared[0] + 4, s.shared[1] + 4});
      }
      row_need += 2 * widest;
    }
    need = std::max(need, row_need);
  }
  max_sites = static_cast<int>(need / 2) + 2;
  sites = new_int(1, max_sites);

  build_devices();
  build_channel();
  build_pairs();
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

  // diffusion sharing between neighbours in one row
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
    builder.AddEquality(stretch_[d], sat::LinearExpr::Term(pairs, 2));
    builder.AddEquality(stretch_[d], 0).OnlyEnforceIf(shares_right_[d].Not());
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
    }
  for (auto& [row, list] : intervals) builder.AddNoOverlap(list);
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

void Model::build_channel() {
  int tracks = static_cast<int>(tech_.tracks.size());
  int64_t last = 2 * max_sites;
  sat::BoolVar never = builder.FalseVar();

  // terminals: every gate, and every contact of a net that rises into the channel
  for (Polarity row : {Polarity::N, Polarity::P})
    for (int d : cell_.row(row))
      for (Terminal kind : {Terminal::Gate, Terminal::Source, Terminal::Drain}) {
        const std::string& net = cell_.net_of(d, kind);
        if (!cell_.nets.at(net).channel) continue;
        if (kind != Terminal::Gate && !cell_.riser(net, row)) continue;
        ChannelTerm t{d, kind, row, net, gate_[d], pad_[d], never};
        if (kind != Terminal::Gate) {
          // risers stand one pin track out from the gate, beyond any stretch
          sat::BoolVar left = kind == Terminal::Source ? flip_[d].Not() : flip_[d];
          t.h = new_int(-2, last + 6);
          builder.AddEquality(t.h, sat::LinearExpr(gate_[d]) - 2).OnlyEnforceIf(left);
          builder.AddEquality(t.h, sat::LinearExpr(gate_[d]) + 2 + stretch_[d]).OnlyEnforceIf(left.Not());
          t.metal2 = kind == Terminal::Source ? metal2_source_[d] : metal2_drain_[d];
          sat::IntVar column = new_int(-1, last + 3);
          builder.AddEquality(t.h, sat::LinearExpr::Term(column, 2)).OnlyEnforceIf(t.metal2);
          t.repeat = both(left, shares_left_[d]);
          builder.AddImplication(t.repeat, t.metal2.Not());
        }
        terms_.push_back(t);
      }

  // nets: a trunk on one track, or a straight column from one row to the other
  std::vector<std::string> nets;
  for (const auto& [name, info] : cell_.nets)
    if (info.channel) nets.push_back(name);
  std::map<std::string, std::vector<sat::BoolVar>> on;
  for (const std::string& n : nets) {
    track_[n] = new_int(0, tracks - 1);
    low_[n] = new_int(0, last);
    high_[n] = new_int(0, last);
    builder.AddLessOrEqual(high_[n], sat::LinearExpr::Term(sites, 2) - 2);
    builder.AddLessOrEqual(low_[n], high_[n]);
    sat::LinearExpr index;
    for (int k = 0; k < tracks; ++k) {
      on[n].push_back(new_bool());
      index += sat::LinearExpr::Term(on[n][k], k);
    }
    std::vector<sat::BoolVar> choice = on[n];

    // one gate, or one contact shared by up to two devices, in each row
    int gates[2] = {0, 0}, contacts[2] = {0, 0};
    for (const ChannelTerm& t : terms_)
      if (t.net == n) ++(t.kind == Terminal::Gate ? gates : contacts)[t.row == Polarity::N ? 0 : 1];
    bool straight = true;
    for (int r = 0; r < 2; ++r)
      straight = straight && ((gates[r] == 1 && contacts[r] == 0) || (gates[r] == 0 && contacts[r] >= 1 && contacts[r] <= 2));
    sat::BoolVar direct = never, direct_metal2 = never;
    if (straight) {
      direct = new_bool();
      direct_metal2 = new_bool();
      builder.AddImplication(direct_metal2, direct);
      choice.push_back(direct);
      const ChannelTerm* reference = nullptr;
      for (const ChannelTerm& t : terms_) {
        if (t.net != n) continue;
        if (!reference) reference = &t;
        builder.AddEquality(t.h, reference->h).OnlyEnforceIf(direct);
        builder.AddEquality(t.metal2, direct_metal2).OnlyEnforceIf({direct, t.repeat.Not()});
      }
      // a straight pin keeps its Metal2 as the access
      if (cell_.nets.at(n).pin) builder.AddImplication(direct, direct_metal2);
    }
    direct_[n] = direct;
    direct_metal2_[n] = direct_metal2;
    builder.AddExactlyOne(choice);
    builder.AddEquality(track_[n], index);
    wiring += sat::LinearExpr(high_[n]) - low_[n];

    if (cell_.nets.at(n).pin) {
      sat::IntVar a = new_int(0, max_sites - 1), b = new_int(0, max_sites - 1);
      builder.AddGreaterOrEqual(b, sat::LinearExpr(a) + 1);
      builder.AddLessOrEqual(low_[n], sat::LinearExpr::Term(a, 2)).OnlyEnforceIf(direct.Not());
      builder.AddGreaterOrEqual(high_[n], sat::LinearExpr::Term(b, 2)).OnlyEnforceIf(direct.Not());
      access_[n] = {a, b};
    }
  }
  for (const ChannelTerm& t : terms_) {
    builder.AddLessOrEqual(low_[t.net], t.h);
    builder.AddGreaterOrEqual(high_[t.net], t.h);
    wiring += sat::LinearExpr::Term(t.metal2, 3);
  }

  // Each track holds its trunks and the Metal1 branches that cross it, each
  // widened by one half step on both sides: two of them at least two half
  // steps apart always clear the Metal1 space.
  std::vector<std::vector<sat::IntervalVar>> occupied(tracks);
  for (const std::string& n : nets) {
    sat::IntVar span = new_int(2, last + 2);
    builder.AddEquality(span, sat::LinearExpr(high_[n]) - low_[n] + 2);
    for (int k = 0; k < tracks; ++k)
      occupied[k].push_back(builder.NewOptionalIntervalVar(sat::LinearExpr(low_[n]) - 1, span,
                                                           sat::LinearExpr(high_[n]) + 1, on[n][k]));
  }
  for (const ChannelTerm& t : terms_)
    for (int k = 0; k < tracks; ++k) {
      // tracks that a Metal1 branch passes on its way to its own trunk; a
      // straight Metal1 column is counted once, from its lower row
      std::vector<int> beyond;
      for (int j = 0; j < tracks; ++j)
        if ((t.row == Polarity::N && j > k) || (t.row == Polarity::P && j < k)) beyond.push_back(j);
      sat::BoolVar crossing = new_bool();
      builder.AddImplication(crossing, t.metal2.Not());
      builder.AddImplication(crossing, t.repeat.Not());
      sat::LinearExpr reached;
      for (int j : beyond) {
        reached += on[t.net][j];
        builder.AddBoolOr({t.metal2, t.repeat, on[t.net][j].Not(), crossing});
      }
      if (t.row == Polarity::N) {
        reached += direct_[t.net];
        builder.AddBoolOr({t.metal2, t.repeat, direct_[t.net].Not(), crossing});
      }
      builder.AddGreaterOrEqual(reached, 1).OnlyEnforceIf(crossing);
      occupied[k].push_back(builder.NewOptionalFixedSizeIntervalVar(sat::LinearExpr(t.h) - 1, 2, crossing));
    }
  for (int k = 0; k < tracks; ++k) builder.AddNoOverlap(occupied[k]);

  // Metal2 of two nets in one column: branches need a free track between
  // their trunks, and a straight column shares with nothing
  for (const ChannelTerm& n : terms_) {
    if (n.row != Polarity::N) continue;
    for (const ChannelTerm& p : terms_) {
      if (p.row != Polarity::P || p.net == n.net) continue;
      sat::BoolVar apart = new_bool();
      builder.AddGreaterOrEqual(sat::LinearExpr(track_[p.net]), sat::LinearExpr(track_[n.net]) + 2)
          .OnlyEnforceIf(apart);
      builder.AddLessOrEqual(sat::LinearExpr(track_[p.net]), sat::LinearExpr(track_[n.net]) + 1)
          .OnlyEnforceIf(apart.Not());
      builder.AddNotEqual(n.h, p.h).OnlyEnforceIf({n.metal2, p.metal2, apart.Not()});
      builder.AddNotEqual(n.h, p.h).OnlyEnforceIf({n.metal2, p.metal2, direct_[n.net]});
      builder.AddNotEqual(n.h, p.h).OnlyEnforceIf({n.metal2, p.metal2, direct_[p.net]});
    }
  }

  // each access column serves one pin and stays free of other nets' Metal2
  std::vector<std::string> pins;
  for (const auto& [n, pair] : access_) pins.push_back(n);
  for (size_t i = 0; i < pins.size(); ++i)
    for (size_t j = i + 1; j < pins.size(); ++j)
      for (sat::IntVar a : {access_[pins[i]].first, access_[pins[i]].second})
        for (sat::IntVar b : {access_[pins[j]].first, access_[pins[j]].second})
          builder.AddNotEqual(a, b).OnlyEnforceIf({direct_[pins[i]].Not(), direct_[pins[j]].Not()});
  for (const auto& [n, columns] : access_)
    for (const ChannelTerm& t : terms_) {
      if (t.net == n) continue;
      builder.AddNotEqual(t.h, sat::LinearExpr::Term(columns.first, 2)).OnlyEnforceIf({t.metal2, direct_[n].Not()});
      builder.AddNotEqual(t.h, sat::LinearExpr::Term(columns.second, 2)).OnlyEnforceIf({t.metal2, direct_[n].Not()});
    }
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
  auto members = [&](int group) {
    std::vector<PairTerm> out;
    for (size_t d = 0; d < cell_.circuit.devices.size(); ++d)
      for (Terminal kind : {Terminal::Source, Terminal::Drain})
        if (cell_.groups[group].count(cell_.net_of(static_cast<int>(d), kind)))
          out.push_back({static_cast<int>(d), kind, cell_.device(static_cast<int>(d)).polarity});
    return out;
  };

  for (const auto& [ga, gb] : cell_.pairs) {
    std::vector<PairTerm> as = members(ga), bs = members(gb);

    // every diffusion of one node against every diffusion of the other
    for (const PairTerm& p : as)
      for (const PairTerm& q : bs) {
        if (p.device == q.device)
          throw Error("cell " + cell_.name + ": device " + cell_.device(p.device).name +
                      " joins both nodes of a sensitive pair");
        bool same_row = p.row == q.row;
        sat::LinearExpr need = same_row ? sat::LinearExpr::Term(spacing, tech_.pair_step) : sat::LinearExpr(cross);
        sat::BoolVar p_first = new_bool();
        for (const SideRegion& rp : regions(p.device, p.kind))
          for (const SideRegion& rq : regions(q.device, q.kind)) {
            std::vector<sat::BoolVar> when{rp.when, rq.when, p_first};
            if (!same_row) when.push_back(cross_active);
            builder.AddLessOrEqual(rp.high + need, rq.low).OnlyEnforceIf(when);
            when[2] = p_first.Not();
            builder.AddLessOrEqual(rq.high + need, rp.low).OnlyEnforceIf(when);
          }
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

void Model::hint(const sat::CpSolverResponse& r) {
  builder.ClearHints();
  for (const sat::IntVar& v : all_ints_) builder.AddHint(v, sat::SolutionIntegerValue(r, v));
  for (const sat::BoolVar& b : all_bools_) builder.AddHint(b, sat::SolutionBooleanValue(r, b));
}

void Model::refuse(const Nogood& nogood) {
  // at least one flip, shared pair or track must differ
  std::vector<sat::BoolVar> differ;
  for (size_t d = 0; d < nogood.flipped.size(); ++d) differ.push_back(nogood.flipped[d] ? flip_[d].Not() : flip_[d]);
  for (const Share& s : shares_) {
    bool was = std::find(nogood.shared.begin(), nogood.shared.end(), std::make_pair(s.left, s.right)) !=
               nogood.shared.end();
    differ.push_back(was ? s.var.Not() : s.var);
  }
  for (const auto& [net, index] : nogood.track) {
    sat::BoolVar moved = new_bool();
    builder.AddNotEqual(track_.at(net), index).OnlyEnforceIf(moved);
    builder.AddEquality(track_.at(net), index).OnlyEnforceIf(moved.Not());
    differ.push_back(moved);
  }
  builder.AddBoolOr(differ);
}

Placement Model::extract(const sat::CpSolverResponse& r) const {
  Placement p;
  p.sites = static_cast<int>(sat::SolutionIntegerValue(r, sites));
  p.width = p.sites * tech_.site_width;
  size_t count = cell_.circuit.devices.size();
  p.devices.resize(count);
  std::vector<int> next(count, -1), previous(count, -1);
  for (const Share& s : shares_)
    if (sat::SolutionBooleanValue(r, s.var)) {
      next[s.left] = s.right;
      previous[s.right] = s.left;
    }
  for (size_t d = 0; d < count; ++d) {
    int64_t g = sat::SolutionIntegerValue(r, gate_[d]);
    PlacedDevice& placed = p.devices[d];
    placed.gate_x = steps_.x(g);
    placed.flipped = sat::SolutionBooleanValue(r, flip_[d]);
    placed.padded = sat::SolutionBooleanValue(r, pad_[d]);
    int64_t stretch = sat::SolutionIntegerValue(r, stretch_[d]);
    for (bool right : {false, true}) {
      Terminal kind = (right != placed.flipped) ? Terminal::Drain : Terminal::Source;
      const std::string& net = cell_.net_of(static_cast<int>(d), kind);
      Polarity row = cell_.device(static_cast<int>(d)).polarity;
      int neighbour = right ? next[d] : previous[d];
      bool metal2 = sat::SolutionBooleanValue(r, kind == Terminal::Source ? metal2_source_[d] : metal2_drain_[d]);
      Sides s = sides(static_cast<int>(d), kind);
      int sign = right ? 1 : -1;
      Coord x;
      if (neighbour >= 0 && cell_.home_rail(net, row))
        x = (placed.gate_x + steps_.x(sat::SolutionIntegerValue(r, gate_[neighbour]))) / 2;  // midway
      else if (neighbour >= 0)
        x = steps_.x(g + sign * (s.shared[right ? 1 : 0] + (right ? stretch : 0)));  // the touching point
      else if (cell_.riser(net, row))
        x = metal2 ? steps_.x(g + sign * 2) : placed.gate_x + sign * tech_.riser_padded_head;
      else
        x = placed.gate_x + sign * tech_.contact_gate;
      (right ? placed.right_contact : placed.left_contact) = x;
    }
  }

  // islands from the shared pairs, left to right
  for (Polarity row : {Polarity::N, Polarity::P}) {
    std::vector<int> heads;
    for (int d : cell_.row(row))
      if (previous[d] < 0) heads.push_back(d);
    std::sort(heads.begin(), heads.end(), [&](int a, int b) { return p.devices[a].gate_x < p.devices[b].gate_x; });
    for (int head : heads) {
      Island island{row, {}};
      for (int d = head; d >= 0; d = next[d]) island.devices.push_back(d);
      p.islands.push_back(island);
    }
  }

  for (const auto& [net, var] : track_) {
    if (sat::SolutionBooleanValue(r, direct_.at(net))) p.direct[net] = sat::SolutionBooleanValue(r, direct_metal2_.at(net));
    else p.track[net] = static_cast<int>(sat::SolutionIntegerValue(r, var));
  }
  for (const auto& [net, columns] : access_)
    if (!p.direct.count(net))
      p.access[net] = {static_cast<int>(sat::SolutionIntegerValue(r, columns.first)),
                       static_cast<int>(sat::SolutionIntegerValue(r, columns.second))};
  for (const ChannelTerm& t : terms_)
    if (sat::SolutionBooleanValue(r, t.metal2)) p.metal2.insert({t.device, t.kind});
  p.pair_spacing_target = sat::SolutionIntegerValue(r, spacing) * tech_.pair_step;
  return p;
}

sat::CpSolverResponse solve(const sat::CpModelBuilder& builder, const Template& tech, double work) {
  sat::SatParameters params;
  params.set_num_workers(tech.workers);
  params.set_random_seed(tech.seed);
  params.set_max_deterministic_time(work);
  params.set_log_search_progress(false);
  sat::Model model;
  model.Add(sat::NewSatParameters(params));
  const sat::CpModelProto proto = builder.Build();
  std::string invalid = sat::ValidateCpModel(proto);
  if (!invalid.empty()) throw Error("placement model is invalid: " + invalid);
  return sat::SolveCpModel(proto, &model);
}

bool found(const sat::CpSolverResponse& r) {
  return r.status() == sat::CpSolverStatus::OPTIMAL || r.status() == sat::CpSolverStatus::FEASIBLE;
}

std::string describe(const char* stage, const sat::CpSolverResponse& r) {
  std::ostringstream out;
  out << stage << ": " << sat::CpSolverStatus_Name(r.status());
  if (found(r)) out << ", objective " << r.objective_value();
  out << ", work " << r.deterministic_time();
  return out.str();
}

}  // namespace

Placement place(const Template& tech, const Cell& cell, const std::vector<Nogood>& refused,
                double width_work, double spacing_work, double wiring_work) {
  Model m(tech, cell);
  for (const Nogood& nogood : refused) m.refuse(nogood);
  std::vector<std::string> log;

  // stage 1: fewest sites
  m.builder.Minimize(m.sites);
  sat::CpSolverResponse first = solve(m.builder, tech, width_work);
  log.push_back(describe("width", first));
  if (!found(first))
    throw Error("cell " + cell.name + ", stage place: no placement within the work limit (" + log.back() + ")");
  int64_t best_sites = sat::SolutionIntegerValue(first, m.sites);

  // stage 2: widest pair spacing, at most one site wider
  m.builder.AddLessOrEqual(m.sites, best_sites + 1);
  m.hint(first);
  m.builder.Maximize(m.spacing);
  sat::CpSolverResponse second = solve(m.builder, tech, spacing_work);
  log.push_back(describe("spacing", second));
  if (!found(second))
    throw Error("cell " + cell.name + ", stage place: the spacing stage lost the placement (" + log.back() + ")");
  int64_t best_spacing = sat::SolutionIntegerValue(second, m.spacing);

  // stage 3: narrowest, then shortest wiring, at that spacing
  m.builder.AddGreaterOrEqual(m.spacing, best_spacing);
  m.hint(second);
  m.builder.Minimize(sat::LinearExpr::Term(m.sites, 100000) + m.wiring);
  sat::CpSolverResponse third = solve(m.builder, tech, wiring_work);
  log.push_back(describe("wiring", third));
  if (!found(third))
    throw Error("cell " + cell.name + ", stage place: the wiring stage lost the placement (" + log.back() + ")");

  Placement p = m.extract(third);
  p.log = log;
  return p;
}

}  // namespace ocring
