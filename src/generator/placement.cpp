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

  build_devices();
  build_channel();
  build_pairs();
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

Placement place(const Template& tech, const Cell& cell, const std::vector<Nogood>& refused, Budget& budget) {
  Model m(tech, cell);
  for (const Nogood& nogood : refused) m.refuse(nogood);
  std::vector<std::string> log;
  auto stage = [&](const char* name, double share) {
    double work = budget.left() * share;
    if (work < tech.work_floor)
      throw Error("cell " + cell.name + ", stage place: the work budget is spent before the " + name + " stage (" +
                  budget.describe() + ")");
    sat::CpSolverResponse r = solve(m.builder, tech, work);
    budget.spend(r.deterministic_time());
    log.push_back(describe(name, r));
    if (!found(r))
      throw Error("cell " + cell.name + ", stage place: no placement within the work budget (" + log.back() +
                  ", " + budget.describe() + ")");
    return r;
  };

  // stage 0: any placement, with no objective, to start the width stage from;
  // a search that aims at the least width first can take far longer to find one
  sat::CpSolverResponse start = stage("start", tech.start_share);
  m.hint(start);

  // stage 1: fewest sites
  m.builder.Minimize(m.sites);
  sat::CpSolverResponse first = stage("width", tech.width_share);
  int64_t best_sites = sat::SolutionIntegerValue(first, m.sites);

  // stage 2: widest pair spacing, at most one site wider
  m.builder.AddLessOrEqual(m.sites, best_sites + 1);
  m.hint(first);
  m.builder.Maximize(m.spacing);
  sat::CpSolverResponse second = stage("spacing", tech.spacing_share);
  int64_t best_spacing = sat::SolutionIntegerValue(second, m.spacing);

  // stage 3: narrowest, then shortest wiring, at that spacing
  m.builder.AddGreaterOrEqual(m.spacing, best_spacing);
  m.hint(second);
  m.builder.Minimize(sat::LinearExpr::Term(m.sites, 100000) + m.wiring);
  sat::CpSolverResponse third = stage("wiring", tech.wiring_share);

  Placement p = m.extract(third);
  p.log = log;
  return p;
}

}  // namespace ocring
