// -----------------------------------------------------------------------------
// placement_model.h  placement model shared by its parts
// -----------------------------------------------------------------------------
#pragma once

#include <array>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "ortools/sat/cp_model.h"
#include "placement.h"

namespace ocring::placing {

namespace sat = operations_research::sat;
using operations_research::Domain;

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

// Source or drain Activ of one device, nm.
struct Extent {
  sat::IntVar low, high;
};

struct Sides {
  int64_t shared[2];    // half steps from the gate to the touching point, on the left and the right
  int64_t end;          // half steps from the gate to the device's interval edge at an island end
  Coord end_extent;     // nm from the gate to the island edge at an island end
  int64_t pulled_end;   // the same when a Metal1 riser is drawn at its least offset
};

// Device order of the NMOS and the PMOS row, left to right.
using Orders = std::array<std::vector<int>, 2>;

class Model {
 public:
  // The relaxed model leaves out the channel's Metal2 no-overlap. Both build
  // their variables in the same order, so a response of one hints the other.
  Model(const Template& tech, const Cell& cell, bool relaxed = false) : tech_(tech), cell_(cell), relaxed_(relaxed) {
    build();
  }

  sat::CpModelBuilder builder;
  sat::IntVar sites, spacing;
  int max_sites = 0;
  sat::LinearExpr wiring;

  Placement extract(const sat::CpSolverResponse& r) const;
  void hint(const sat::CpSolverResponse& r);
  void refuse(const Nogood& nogood);

  // pairs first, then width, then wiring, as one expression to minimise
  sat::LinearExpr objective() const;
  Orders order(const sat::CpSolverResponse& r) const;
  // holds a row's order, except among the devices from begin to end
  void hold(const std::vector<int>& row, size_t begin = 0, size_t end = 0);
  void refuse_order(const Orders& orders);

 private:
  const Template& tech_;
  const Cell& cell_;
  bool relaxed_;
  Steps steps_;
  int64_t wiring_bound_ = 0;

  std::vector<sat::IntVar> gate_, stretch_;
  std::vector<sat::BoolVar> flip_, pad_, shares_left_, shares_right_, flip_left_, flip_right_;
  std::vector<sat::BoolVar> metal2_source_, metal2_drain_, unpulled_left_, unpulled_right_;
  std::vector<Share> shares_;
  std::vector<ChannelTerm> terms_;
  std::map<std::string, sat::IntVar> track_, low_, high_;
  std::map<std::string, sat::BoolVar> direct_, direct_metal2_;
  std::map<std::string, std::pair<sat::IntVar, sat::IntVar>> access_;
  std::map<std::pair<int, Terminal>, Extent> extents_;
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
  const Extent& extent(int d, Terminal kind);

  void build();
  void build_devices();
  bool rail_step(int d, sat::BoolVar& odd);
  void build_channel();
  void build_pairs();
};

}  // namespace ocring::placing
