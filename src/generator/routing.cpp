// -----------------------------------------------------------------------------
// routing.cpp  CP-SAT track assignment and branch placement in the channel
// -----------------------------------------------------------------------------
#include "routing.h"

#include <algorithm>
#include <set>
#include <sstream>

#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/model.h"
#include "ortools/sat/sat_parameters.pb.h"

namespace ocring {

namespace sat = operations_research::sat;

RouteProblem route_problem(const Template& tech, const Cell& cell, const Placement& placement) {
  RouteProblem problem;
  problem.cell = cell.name;
  problem.width = placement.width;
  problem.sites = placement.sites;

  auto on_pin_track = [&](Coord x) {
    return x >= tech.pin_track_first && (x - tech.pin_track_first) % tech.pin_track_pitch == 0 &&
           x < placement.width;
  };

  // gate heads
  for (size_t d = 0; d < cell.circuit.devices.size(); ++d) {
    const Device& device = cell.device(static_cast<int>(d));
    RouteTerminal t;
    t.net = device.gate;
    t.row = device.polarity;
    t.gate = true;
    t.x = placement.devices[d].gate_x;
    t.metal2_allowed = on_pin_track(t.x);
    t.metal2_hint = placement.devices[d].padded;
    problem.terminals.push_back(t);
  }

  // contact columns: fixed Metal1, and a riser for a channel net
  std::vector<ContactColumn> columns = contact_columns(tech, cell, placement);
  for (const ContactColumn& c : columns) {
    problem.fixed.push_back({Layer::Metal1, c.metal, c.net});
    if (c.rail || !cell.nets.at(c.net).channel) continue;
    RouteTerminal t;
    t.net = c.net;
    t.row = c.row;
    t.x = c.x;
    t.metal_edge = c.row == Polarity::N ? c.metal.y2 : c.metal.y1;
    t.metal2_allowed = on_pin_track(t.x);
    for (size_t d = 0; d < cell.circuit.devices.size(); ++d)
      for (Terminal kind : {Terminal::Source, Terminal::Drain})
        if (cell.device(static_cast<int>(d)).polarity == c.row && cell.net_of(static_cast<int>(d), kind) == c.net &&
            contact_x(placement, static_cast<int>(d), kind) == c.x &&
            placement.metal2.count({static_cast<int>(d), kind}))
          t.metal2_hint = true;
    problem.terminals.push_back(t);
  }

  // rails
  Coord half = tech.rail_width / 2;
  problem.fixed.push_back({Layer::Metal1, Rect{0, -half, placement.width, half}, cell.recipe.ground});
  problem.fixed.push_back(
      {Layer::Metal1, Rect{0, tech.height - half, placement.width, tech.height + half}, cell.recipe.power});

  for (const auto& [name, info] : cell.nets) {
    if (!info.channel) continue;
    RouteNet n;
    n.name = name;
    n.pin = info.pin;
    auto track = placement.track.find(name);
    if (track != placement.track.end()) n.track_hint = track->second;
    auto direct = placement.direct.find(name);
    if (direct != placement.direct.end()) n.direct_hint = direct->second ? 1 : 0;
    auto access = placement.access.find(name);
    if (access != placement.access.end()) n.access_hint = access->second;
    problem.nets.push_back(n);
  }
  return problem;
}

std::vector<Shape> branch_shapes(const Template& tech, const RouteTerminal& t, Coord track_y, Branch layer) {
  std::vector<Shape> out;
  const Coord via = tech.rule("V1.a");
  const Coord via_end = tech.rule("V1.c1"), via_side = tech.rule("V1.c");
  const Coord m2_half = tech.metal2_width / 2, m2_end = tech.rule("M2.c1");
  // area rules are read as um2 times 1000, so rule * 1000 is nm2
  auto length_for_area = [&](Coord area_rule, Coord width) {
    Coord length = (area_rule * 1000 + width - 1) / width;
    return (length + tech.grid - 1) / tech.grid * tech.grid;
  };
  const Coord m2_length = length_for_area(tech.rule("M2.d"), tech.metal2_width);
  const Coord stub = tech.plain_head / 2, trunk = tech.trunk_width / 2;
  const Coord cover = tech.rule("Cnt.a") / 2 + tech.rule("M1.c1");
  const bool up = t.row == Polarity::N;
  const Coord head = up ? tech.nmos_head : tech.pmos_head;
  const std::string& net = t.net;

  auto add = [&](Layer l, Rect r) { out.push_back({l, r, net}); };
  auto span = [](Coord a, Coord b) { return std::make_pair(std::min(a, b), std::max(a, b)); };

  if (layer == Branch::Metal1) {
    Coord start = t.gate ? (up ? head - cover : head + cover) : (up ? t.metal_edge - stub : t.metal_edge + stub);
    Coord finish = up ? track_y + trunk : track_y - trunk;
    auto [low, high] = span(start, finish);
    add(Layer::Metal1, Rect{t.x - stub, low, t.x + stub, high});
    return out;
  }

  // Metal2: a via at the terminal, one on the trunk, and a pad under each
  Coord bottom_y;
  if (t.gate) {
    bottom_y = head;
    add(Layer::Metal1, centred(t.x, head, tech.padded_head, tech.padded_head));
  } else {
    bottom_y = up ? t.metal_edge - via / 2 - via_end : t.metal_edge + via / 2 + via_end;
    add(Layer::Metal1, centred(t.x, bottom_y, via + 2 * via_side, via + 2 * via_end));
    // keep the column above the Metal1 area rule
    Coord reach = length_for_area(tech.rule("M1.d"), tech.plain_head);
    auto [low, high] = span(t.metal_edge, up ? t.metal_edge - reach : t.metal_edge + reach);
    add(Layer::Metal1, Rect{t.x - stub, low, t.x + stub, high});
  }
  add(Layer::Via1, centred(t.x, bottom_y, via, via));
  add(Layer::Via1, centred(t.x, track_y, via, via));
  add(Layer::Metal1, centred(t.x, track_y, via + 2 * via_end, via + 2 * via_side));
  auto [low, high] = span(bottom_y, track_y);
  low -= via / 2 + m2_end;
  high += via / 2 + m2_end;
  if (high - low < m2_length) {
    // lengthen away from the trunk
    if (up) low = high - m2_length;
    else high = low + m2_length;
  }
  add(Layer::Metal2, Rect{t.x - m2_half, low, t.x + m2_half, high});
  return out;
}

std::vector<Shape> direct_shapes(const Template& tech, const RouteTerminal& lower, const RouteTerminal& upper,
                                 Branch layer, bool pin) {
  // the two Metal2 branches meet in one column; their shared middle is dropped
  std::vector<Shape> out;
  Coord middle = (tech.nmos_head + tech.pmos_head) / 2 / tech.grid * tech.grid;
  if (layer == Branch::Metal1) {
    std::vector<Shape> a = branch_shapes(tech, lower, middle, Branch::Metal1);
    std::vector<Shape> b = branch_shapes(tech, upper, middle, Branch::Metal1);
    Rect joined = bounding(a[0].rect, b[0].rect);
    out.push_back({Layer::Metal1, joined, lower.net});
    return out;
  }
  Coord low = INT64_MAX, high = INT64_MIN;
  for (const RouteTerminal* t : {&lower, &upper}) {
    for (const Shape& s : branch_shapes(tech, *t, middle, Branch::Metal2)) {
      bool at_middle = s.rect.y1 <= middle && s.rect.y2 >= middle && s.layer != Layer::Metal2;
      if (s.layer == Layer::Metal2) {
        low = std::min(low, s.rect.y1);
        high = std::max(high, s.rect.y2);
        continue;
      }
      if (!at_middle) out.push_back(s);
    }
  }
  Coord width = pin ? tech.pin_metal2 : tech.metal2_width;
  out.push_back({Layer::Metal2, Rect{lower.x - width / 2, low, lower.x + width - width / 2, high}, lower.net});
  return out;
}

namespace {

struct Feature {
  std::string net;
  std::vector<Shape> shapes;
  std::vector<Shape> keepout;  // held clear of other nets, never drawn
  bool fixed = false;
  sat::BoolVar var;
  // trunk options
  int track = -1;
  int direct = -1;  // a straight net: 0 on Metal1, 1 on Metal2
  std::vector<Coord> access;
  // branch options
  int terminal = -1;
  Branch layer = Branch::Metal1;
  int64_t cost = 0;
};

Coord spacing_rule(const Template& tech, Layer layer) {
  switch (layer) {
    case Layer::Metal1: return tech.rule("M1.b");
    case Layer::Metal2: return tech.rule("M2.b");
    case Layer::Via1: return tech.rule("V1.b");
    default: return 0;
  }
}

bool clash(const Template& tech, const std::vector<Shape>& a, const std::vector<Shape>& b) {
  for (const Shape& s : a)
    for (const Shape& t : b) {
      if (s.layer != t.layer) continue;
      double gap = distance(s.rect, t.rect);
      if (gap < static_cast<double>(spacing_rule(tech, s.layer)) - 1e-6) return true;
    }
  return false;
}

// index of the pin track at x
int pin_index(const Template& tech, Coord x) {
  return static_cast<int>((x - tech.pin_track_first) / tech.pin_track_pitch);
}

// the pair of access columns a trunk option carries, as pin-track indices
std::pair<int, int> access_pair(const Template& tech, const std::vector<Coord>& access) {
  return {pin_index(tech, access[0]), pin_index(tech, access[1])};
}

bool conflict(const Template& tech, const Feature& a, const Feature& b) {
  return clash(tech, a.shapes, b.shapes) || clash(tech, a.keepout, b.shapes) || clash(tech, a.shapes, b.keepout);
}

}  // namespace

Routing route(const Template& tech, const RouteProblem& problem, Budget& budget) {
  const std::string where = "cell " + problem.cell + ", stage route";
  const Coord via = tech.rule("V1.a"), via_end = tech.rule("V1.c1"), via_side = tech.rule("V1.c");
  const Coord pad_half = via / 2 + via_end;
  const Coord trunk = tech.trunk_width / 2;
  const Coord edge = tech.rule("M1.b") / 2;
  const int tracks = static_cast<int>(tech.tracks.size());

  sat::CpModelBuilder builder;
  std::vector<Feature> features;

  // fixed metal
  for (const Shape& s : problem.fixed) {
    Feature f;
    f.net = s.net;
    f.shapes = {s};
    f.fixed = true;
    features.push_back(f);
  }

  // terminals of each net
  std::map<std::string, std::vector<int>> by_net;
  for (size_t i = 0; i < problem.terminals.size(); ++i) by_net[problem.terminals[i].net].push_back(static_cast<int>(i));

  // candidate pin-track columns whose pad fits inside the cell
  std::vector<Coord> pin_columns;
  for (int k = 0; k < problem.sites; ++k) {
    Coord c = tech.pin_track(k);
    if (c - pad_half >= edge && c + pad_half <= problem.width - edge) pin_columns.push_back(c);
  }

  // trunk options
  std::map<std::string, std::vector<int>> trunk_options;
  std::map<std::string, std::map<int, std::vector<int>>> trunk_by_track;
  for (const RouteNet& n : problem.nets) {
    const std::vector<int>& terms = by_net[n.name];
    if (terms.empty()) throw Error(where + ": net " + n.name + " has no terminal");
    Coord low = problem.terminals[terms[0]].x, high = low;
    for (int i : terms) {
      low = std::min(low, problem.terminals[i].x);
      high = std::max(high, problem.terminals[i].x);
    }
    std::vector<std::vector<Coord>> access_sets;
    if (n.pin) {
      for (size_t a = 0; a < pin_columns.size(); ++a)
        for (size_t b = a + 1; b < pin_columns.size(); ++b) {
          Coord ca = pin_columns[a], cb = pin_columns[b];
          Coord reach = 4 * tech.pin_track_pitch;
          bool hinted = access_pair(tech, {ca, cb}) == n.access_hint;
          if (!hinted && (ca < low - reach || cb > high + reach)) continue;
          access_sets.push_back({ca, cb});
        }
      if (access_sets.empty()) throw Error(where + ": pin " + n.name + " has no room for two access points");
    } else {
      access_sets.push_back({});
    }
    for (int k = 0; k < tracks; ++k) {
      Coord y = tech.tracks[k];
      for (const std::vector<Coord>& access : access_sets) {
        Feature f;
        f.net = n.name;
        f.track = k;
        f.access = access;
        Coord left = low, right = high;
        for (Coord c : access) {
          left = std::min(left, c);
          right = std::max(right, c);
          f.shapes.push_back({Layer::Metal1, centred(c, y, via + 2 * via_end, via + 2 * via_side), n.name});
          // the block router's via and its way out along the column
          f.keepout.push_back({Layer::Metal2, Rect{c - tech.metal2_width / 2, -tech.rail_width / 2,
                                                   c + tech.metal2_width / 2, tech.height + tech.rail_width / 2},
                               n.name});
        }
        if (right > left) f.shapes.push_back({Layer::Metal1, Rect{left, y - trunk, right, y + trunk}, n.name});
        f.cost = right - left;
        f.var = builder.NewBoolVar();
        trunk_options[n.name].push_back(static_cast<int>(features.size()));
        trunk_by_track[n.name][k].push_back(static_cast<int>(features.size()));
        if (k == n.track_hint && (access.empty() || access_pair(tech, access) == n.access_hint))
          builder.AddHint(f.var, true);
        features.push_back(f);
      }
    }
    // one terminal in each row, in one column, may be joined straight
    if (terms.size() == 2 && problem.terminals[terms[0]].row != problem.terminals[terms[1]].row &&
        problem.terminals[terms[0]].x == problem.terminals[terms[1]].x) {
      const RouteTerminal& a = problem.terminals[terms[0]];
      const RouteTerminal& b = problem.terminals[terms[1]];
      const RouteTerminal& lower = a.row == Polarity::N ? a : b;
      const RouteTerminal& upper = a.row == Polarity::N ? b : a;
      for (Branch layer : {Branch::Metal1, Branch::Metal2}) {
        if (layer == Branch::Metal1 && n.pin) continue;  // a pin needs its Metal2 for access
        if (layer == Branch::Metal2 && !(a.metal2_allowed && b.metal2_allowed)) continue;
        Feature f;
        f.net = n.name;
        f.direct = layer == Branch::Metal2 ? 1 : 0;
        f.shapes = direct_shapes(tech, lower, upper, layer, n.pin);
        f.cost = layer == Branch::Metal2 ? 4000 : 0;
        f.var = builder.NewBoolVar();
        if (n.direct_hint == f.direct) builder.AddHint(f.var, true);
        trunk_options[n.name].push_back(static_cast<int>(features.size()));
        features.push_back(f);
      }
    }
    std::vector<sat::BoolVar> vars;
    for (int i : trunk_options[n.name]) vars.push_back(features[i].var);
    builder.AddExactlyOne(vars);
  }

  // branch options
  std::map<std::string, int> track_hint;
  for (const RouteNet& n : problem.nets) track_hint[n.name] = n.track_hint;
  for (size_t i = 0; i < problem.terminals.size(); ++i) {
    const RouteTerminal& t = problem.terminals[i];
    for (int k = 0; k < tracks; ++k) {
      std::vector<sat::BoolVar> here;
      for (Branch layer : {Branch::Metal1, Branch::Metal2}) {
        if (layer == Branch::Metal2 && !t.metal2_allowed) continue;
        Feature f;
        f.net = t.net;
        f.terminal = static_cast<int>(i);
        f.layer = layer;
        f.track = k;
        f.shapes = branch_shapes(tech, t, tech.tracks[k], layer);
        f.cost = layer == Branch::Metal2 ? 2000 : 0;
        f.var = builder.NewBoolVar();
        if (k == track_hint[t.net]) builder.AddHint(f.var, (layer == Branch::Metal2) == t.metal2_hint);
        here.push_back(f.var);
        features.push_back(f);
      }
      std::vector<sat::BoolVar> trunks;
      for (int j : trunk_by_track[t.net][k]) trunks.push_back(features[j].var);
      builder.AddEquality(sat::LinearExpr::Sum(here), sat::LinearExpr::Sum(trunks));
    }
  }

  // exclusions between features of different nets
  int clauses = 0;
  for (size_t a = 0; a < features.size(); ++a)
    for (size_t b = a + 1; b < features.size(); ++b) {
      const Feature& fa = features[a];
      const Feature& fb = features[b];
      if (fa.net == fb.net || (fa.fixed && fb.fixed)) continue;
      if (!conflict(tech, fa, fb)) continue;
      if (fa.fixed) builder.AddBoolOr({fb.var.Not()});
      else if (fb.fixed) builder.AddBoolOr({fa.var.Not()});
      else builder.AddBoolOr({fa.var.Not(), fb.var.Not()});
      ++clauses;
    }

  sat::LinearExpr cost;
  for (const Feature& f : features)
    if (!f.fixed) cost += sat::LinearExpr::Term(f.var, f.cost);
  builder.Minimize(cost);

  sat::SatParameters params;
  params.set_num_workers(tech.workers);
  params.set_random_seed(tech.seed);
  if (budget.left() < tech.work_floor)
    throw Error(where + ": the work budget is spent before routing (" + budget.describe() + ")");
  params.set_max_deterministic_time(budget.left());
  sat::Model model;
  model.Add(sat::NewSatParameters(params));
  sat::CpSolverResponse r = sat::SolveCpModel(builder.Build(), &model);
  budget.spend(r.deterministic_time());

  std::ostringstream log;
  log << "route: " << sat::CpSolverStatus_Name(r.status()) << ", " << features.size() << " features, "
      << clauses << " exclusions, objective " << r.objective_value() << ", work " << r.deterministic_time();
  if (r.status() != sat::CpSolverStatus::OPTIMAL && r.status() != sat::CpSolverStatus::FEASIBLE) {
    // name the clashes of the placement's own plan, to show where the two models differ
    std::vector<const Feature*> plan;
    for (const Feature& f : features) {
      if (f.fixed) {
        plan.push_back(&f);
        continue;
      }
      const RouteNet* net = nullptr;
      for (const RouteNet& n : problem.nets)
        if (n.name == f.net) net = &n;
      if (f.direct >= 0) {
        if (net->direct_hint == f.direct) plan.push_back(&f);
        continue;
      }
      if (f.track != net->track_hint) continue;
      if (f.terminal >= 0) {
        if ((f.layer == Branch::Metal2) == problem.terminals[f.terminal].metal2_hint) plan.push_back(&f);
        continue;
      }
      if (f.access.empty() || access_pair(tech, f.access) == net->access_hint) plan.push_back(&f);
    }
    std::string clashes;
    int shown = 0;
    std::map<std::string, int> trunks_in_plan;
    std::vector<int> branches_in_plan(problem.terminals.size(), 0);
    for (const Feature* f : plan) {
      if (f->fixed) continue;
      if (f->terminal >= 0) ++branches_in_plan[f->terminal];
      else ++trunks_in_plan[f->net];
    }
    for (const RouteNet& n : problem.nets)
      if (trunks_in_plan[n.name] != 1) clashes += "\n  plan trunk of " + n.name + " is not among the options";
    for (size_t i = 0; i < problem.terminals.size(); ++i)
      if (branches_in_plan[i] != 1 && !problem.nets.empty() &&
          std::find_if(problem.nets.begin(), problem.nets.end(), [&](const RouteNet& n) {
            return n.name == problem.terminals[i].net && n.direct_hint < 0;
          }) != problem.nets.end())
        clashes += "\n  plan branch of " + problem.terminals[i].net + " at " + std::to_string(to_um(problem.terminals[i].x)) +
                   " is not among the options";
    for (size_t a = 0; a < plan.size() && shown < 6; ++a)
      for (size_t b = a + 1; b < plan.size() && shown < 6; ++b) {
        if (plan[a]->net == plan[b]->net || (plan[a]->fixed && plan[b]->fixed)) continue;
        if (!conflict(tech, *plan[a], *plan[b])) continue;
        auto name = [&](const Feature* f) {
          std::ostringstream o;
          if (f->fixed) o << "fixed " << f->net;
          else if (f->terminal >= 0)
            o << f->net << " " << (problem.terminals[f->terminal].row == Polarity::N ? "N" : "P")
              << (problem.terminals[f->terminal].gate ? " gate" : " contact") << " at "
              << to_um(problem.terminals[f->terminal].x) << (f->layer == Branch::Metal2 ? " Metal2" : " Metal1");
          else o << f->net << " trunk on track " << f->track;
          return o.str();
        };
        clashes += "\n  plan clash: " + name(plan[a]) + " with " + name(plan[b]);
        ++shown;
      }
    throw Error(where + ": no routing within the work limit (" + log.str() + ")" + clashes);
  }

  Routing routing;
  routing.log = log.str();
  for (const Feature& f : features) {
    if (f.fixed || !sat::SolutionBooleanValue(r, f.var)) continue;
    routing.shapes.insert(routing.shapes.end(), f.shapes.begin(), f.shapes.end());
    if (f.terminal < 0) {
      Coord low = problem.width, high = 0;
      for (int i : by_net[f.net]) {
        low = std::min(low, problem.terminals[i].x);
        high = std::max(high, problem.terminals[i].x);
      }
      if (f.direct >= 0) {
        Coord middle = (tech.nmos_head + tech.pmos_head) / 2 / tech.grid * tech.grid;
        routing.label_point[f.net] = {low, middle};
        for (const Shape& s : f.shapes)
          if (s.layer == Layer::Metal2) routing.metal2_pin[f.net] = s.rect;
        continue;
      }
      routing.track[f.net] = f.track;
      for (Coord c : f.access) routing.access[f.net].push_back({c, tech.tracks[f.track]});
      Coord x = f.access.empty() ? (low + high) / 2 / tech.grid * tech.grid : f.access[0];
      routing.label_point[f.net] = {x, tech.tracks[f.track]};
    }
  }
  return routing;
}

}  // namespace ocring
