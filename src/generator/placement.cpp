// -----------------------------------------------------------------------------
// placement.cpp  CP-SAT placement of islands, gates and channel crossings
// -----------------------------------------------------------------------------
#include "placement.h"

#include <algorithm>
#include <sstream>

#include "ortools/sat/cp_model_checker.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/model.h"
#include "ortools/sat/sat_parameters.pb.h"
#include "placement_model.h"

namespace ocring {

using namespace placing;

std::string Budget::describe() const {
  std::ostringstream out;
  out << "budget " << total_ << ", spent " << spent_;
  return out.str();
}

Coord contact_x(const Placement& placement, int device, Terminal kind) {
  const PlacedDevice& p = placement.devices[device];
  bool on_left = (kind == Terminal::Source) != p.flipped;
  return on_left ? p.left_contact : p.right_contact;
}

namespace placing {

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
  if (cell_.recipe.width_limit) builder.AddLessOrEqual(sites, *cell_.recipe.width_limit);

  build_devices();
  build_channel();
  build_pairs();
}

void Model::hint(const sat::CpSolverResponse& r) {
  // a response of a model with fewer variables hints the ones they share
  builder.ClearHints();
  int size = r.solution_size();
  for (const sat::IntVar& v : all_ints_)
    if (v.index() < size) builder.AddHint(v, sat::SolutionIntegerValue(r, v));
  for (const sat::BoolVar& b : all_bools_)
    if (b.index() < size) builder.AddHint(b, sat::SolutionBooleanValue(r, b));
}

sat::LinearExpr Model::objective() const {
  int64_t width_weight = wiring_bound_;
  int64_t spacing_weight = width_weight * (max_sites + 1);
  return sat::LinearExpr::Term(spacing, -spacing_weight) + sat::LinearExpr::Term(sites, width_weight) + wiring;
}

Orders Model::order(const sat::CpSolverResponse& r) const {
  Orders orders;
  for (Polarity row : {Polarity::N, Polarity::P}) {
    std::vector<int>& list = orders[row == Polarity::N ? 0 : 1];
    list = cell_.row(row);
    std::stable_sort(list.begin(), list.end(), [&](int a, int b) {
      return sat::SolutionIntegerValue(r, gate_[a]) < sat::SolutionIntegerValue(r, gate_[b]);
    });
  }
  return orders;
}

void Model::hold(const std::vector<int>& row, size_t begin, size_t end) {
  for (size_t i = 0; i + 1 < row.size(); ++i) {
    bool free = i >= begin && i + 1 < end;
    if (!free) builder.AddGreaterOrEqual(gate_[row[i + 1]], sat::LinearExpr(gate_[row[i]]) + 1);
  }
  // the window's devices stay between its neighbours
  for (size_t j = begin; j < end && j < row.size(); ++j) {
    if (begin > 0) builder.AddGreaterOrEqual(gate_[row[j]], sat::LinearExpr(gate_[row[begin - 1]]) + 1);
    if (end < row.size()) builder.AddLessOrEqual(sat::LinearExpr(gate_[row[j]]) + 1, gate_[row[end]]);
  }
}

void Model::refuse_order(const Orders& orders) {
  // at least one neighbour pair of either row must swap
  std::vector<sat::BoolVar> swapped;
  for (const std::vector<int>& row : orders)
    for (size_t i = 0; i + 1 < row.size(); ++i) {
      sat::BoolVar kept = new_bool();
      builder.AddGreaterOrEqual(gate_[row[i + 1]], sat::LinearExpr(gate_[row[i]]) + 1).OnlyEnforceIf(kept);
      builder.AddGreaterOrEqual(gate_[row[i]], sat::LinearExpr(gate_[row[i + 1]]) + 1).OnlyEnforceIf(kept.Not());
      swapped.push_back(kept.Not());
    }
  builder.AddBoolOr(swapped);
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

}  // namespace placing

namespace {

sat::CpSolverResponse solve(const sat::CpModelBuilder& builder, const Template& tech, double work) {
  sat::SatParameters params;
  params.set_num_workers(tech.workers);
  params.set_random_seed(tech.seed);
  params.set_max_deterministic_time(work);
  params.set_linearization_level(tech.linearization);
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
  out << ", work " << r.deterministic_time() << ", wall " << r.wall_time();
  return out.str();
}

}  // namespace

std::vector<Window> window_schedule(const Orders& orders, int size) {
  std::vector<Window> windows;
  size_t span = static_cast<size_t>(std::max(size, 2));
  size_t stride = std::max<size_t>(span / 2, 1);
  for (int row = 0; row < 2; ++row) {
    size_t count = orders[row].size();
    if (count < 2) continue;
    if (count <= span) {
      windows.push_back({row, 0, count});
      continue;
    }
    for (size_t begin = 0; begin + span < count; begin += stride) windows.push_back({row, begin, begin + span});
    windows.push_back({row, count - span, count});
  }
  return windows;
}

Placement place(const Template& tech, const Cell& cell, const std::vector<Nogood>& refused, Budget& budget) {
  std::vector<std::string> log;
  std::string limit = cell.recipe.width_limit ? " within its width limit of " + std::to_string(*cell.recipe.width_limit) +
                                                    " sites"
                                              : "";
  auto fail = [&](const std::string& why) {
    std::string steps;
    for (const std::string& line : log) steps += (steps.empty() ? "" : "; ") + line;
    return Error("cell " + cell.name + ", stage place: " + why + " (" + steps + "; " + budget.describe() + ")");
  };
  // A step may spend its share of what is left; below the floor it is skipped,
  // or stops the build where nothing can go on without it.
  auto solve_step = [&](Model& m, const std::string& name, double share, bool needed, sat::CpSolverResponse& r) {
    double work = budget.left() * share;
    if (work < tech.work_floor) {
      log.push_back(name + ": skipped, " + std::to_string(work) + " units left for it");
      if (needed) throw fail("the work budget is spent before the " + name + " step");
      return false;
    }
    r = solve(m.builder, tech, work);
    budget.spend(r.deterministic_time());
    log.push_back(describe(name.c_str(), r));
    return found(r);
  };
  auto prepare = [&](Model& m) {
    for (const Nogood& nogood : refused) m.refuse(nogood);
  };

  // relaxed step, then held step, refusing each held order that has no placement
  std::vector<Orders> dead;
  sat::CpSolverResponse best;
  bool placed = false;
  for (int attempt = 1; attempt <= tech.attempts && !placed; ++attempt) {
    Model relaxed(tech, cell, true);
    prepare(relaxed);
    for (const Orders& orders : dead) relaxed.refuse_order(orders);
    sat::CpSolverResponse start;
    if (!solve_step(relaxed, "relaxed start", tech.relaxed_start_share, true, start)) {
      if (start.status() == sat::CpSolverStatus::INFEASIBLE)
        throw fail(dead.empty() ? "no placement" + limit : "no order left after " + std::to_string(dead.size()) +
                                                                   " refused");
      throw fail("no placement within the work budget");
    }
    relaxed.hint(start);
    relaxed.builder.Minimize(relaxed.objective());
    sat::CpSolverResponse improved;
    const sat::CpSolverResponse& chosen =
        solve_step(relaxed, "relaxed", tech.relaxed_share, false, improved) ? improved : start;
    Orders orders = relaxed.order(chosen);

    Model held(tech, cell);
    prepare(held);
    for (const std::vector<int>& row : orders) held.hold(row);
    held.hint(chosen);
    sat::CpSolverResponse first;
    if (!solve_step(held, "held start", tech.held_start_share, true, first)) {
      // only an order proved to have no placement is refused, so the relaxed
      // model loses no placement of the full one
      if (first.status() != sat::CpSolverStatus::INFEASIBLE)
        throw fail("the held order found no placement within its share");
      dead.push_back(orders);
      continue;
    }
    held.hint(first);
    held.builder.Minimize(held.objective());
    sat::CpSolverResponse better;
    best = solve_step(held, "held", tech.held_share, false, better) ? better : first;
    placed = true;
  }
  if (!placed) throw fail("no held order placed in " + std::to_string(tech.attempts) + " attempts");

  // window step: one window of one row at a time may change its order
  Model probe(tech, cell);
  prepare(probe);
  Orders orders = probe.order(best);
  sat::LinearExpr objective = probe.objective();
  auto score = [&](const sat::CpSolverResponse& r) { return sat::SolutionIntegerValue(r, objective); };
  std::vector<Window> windows = window_schedule(orders, tech.window);
  double pool = budget.left() * tech.window_share;
  for (size_t k = 0; k < windows.size(); ++k) {
    const Window& w = windows[k];
    Model m(tech, cell);
    prepare(m);
    for (int row = 0; row < 2; ++row) {
      if (row == w.row) m.hold(orders[row], w.begin, w.end);
      else m.hold(orders[row]);
    }
    m.hint(best);
    m.builder.Minimize(m.objective());
    double share = pool / static_cast<double>(windows.size() - k) / std::max(budget.left(), 1e-9);
    std::string name = "window " + std::string(w.row == 0 ? "N" : "P") + " " + std::to_string(w.begin) + "-" +
                       std::to_string(w.end - 1);
    sat::CpSolverResponse r;
    double before = budget.spent();
    if (solve_step(m, name, std::min(share, 1.0), false, r) &&
        score(r) < score(best)) {
      best = r;
      orders = m.order(best);
    }
    pool -= budget.spent() - before;
  }

  Placement p = probe.extract(best);
  p.log = log;
  return p;
}

}  // namespace ocring
