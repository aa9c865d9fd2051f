// -----------------------------------------------------------------------------
// template.cpp  row template numbers read from tech/template.toml
// -----------------------------------------------------------------------------
#include "template.h"

#include <toml++/toml.hpp>

namespace ocring {

namespace {

struct Reader {
  const toml::table& root;
  const std::string& path;

  const toml::node& node(const std::string& dotted) const {
    const toml::node* found = root.at_path(dotted).node();
    if (!found) throw Error(path + ": missing key " + dotted);
    return *found;
  }

  double number(const std::string& dotted) const {
    const toml::node& n = node(dotted);
    if (auto v = n.value<double>()) return *v;
    throw Error(path + ": key " + dotted + " is not a number");
  }

  Coord length(const std::string& dotted) const { return to_nm(number(dotted)); }

  int integer(const std::string& dotted) const {
    const toml::node& n = node(dotted);
    if (auto v = n.value<int64_t>()) return static_cast<int>(*v);
    throw Error(path + ": key " + dotted + " is not an integer");
  }

  std::string text(const std::string& dotted) const {
    const toml::node& n = node(dotted);
    if (auto v = n.value<std::string>()) return *v;
    throw Error(path + ": key " + dotted + " is not a string");
  }

  std::vector<Coord> lengths(const std::string& dotted) const {
    const toml::array* array = node(dotted).as_array();
    if (!array) throw Error(path + ": key " + dotted + " is not an array");
    std::vector<Coord> out;
    for (const toml::node& item : *array) {
      auto v = item.value<double>();
      if (!v) throw Error(path + ": key " + dotted + " holds a value that is not a number");
      out.push_back(to_nm(*v));
    }
    return out;
  }

  Span span(const std::string& dotted) const {
    std::vector<Coord> pair = lengths(dotted);
    if (pair.size() != 2 || pair[0] >= pair[1])
      throw Error(path + ": key " + dotted + " must be [low, high]");
    return Span{pair[0], pair[1]};
  }
};

}  // namespace

Coord Template::rule(const std::string& name) const {
  auto it = rules.find(name);
  if (it == rules.end()) throw Error(path + ": rule " + name + " is not in [rules]");
  return it->second;
}

Template load_template(const std::string& path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                std::string(error.description()));
  }
  Reader in{root, path};
  Template t;
  t.path = path;

  // row
  t.kit = in.text("row.kit");
  if (t.kit != "ihp-sg13g2")
    throw Error(path + ": row.kit is " + t.kit + "; the generator draws for ihp-sg13g2 only");
  t.height = in.length("row.height");
  t.site = in.text("row.site");
  t.site_width = in.length("row.site_width");
  t.grid = in.length("row.grid");
  t.database_unit = in.number("row.database_unit");
  t.metal1_pitch = in.length("row.metal1_pitch");
  t.pin_track_first = in.length("row.pin_track_first");
  t.pin_track_pitch = in.length("row.pin_track_pitch");
  t.min_access = in.integer("row.min_access");
  t.rail_width = in.length("rails.width");

  // walls
  t.wall_a = in.span("walls.a");
  t.wall_b = in.span("walls.b");
  t.wall_c = in.span("walls.c");
  t.wall_d = in.span("walls.d");
  t.inner_wall = in.length("walls.inner_width");
  t.edge_wall = in.length("walls.edge_width");
  t.island_clearance = in.length("walls.island_clearance");
  t.compartment_max = in.length("walls.compartment_max");
  t.nwell = Span{in.length("nwell.bottom"), in.length("nwell.top")};
  t.nwell_side = in.length("nwell.side_extension");
  t.psd_wall_a = in.span("psd.wall_a");
  t.psd_wall_b = in.span("psd.wall_b");
  t.psd_edge_wall = in.span("psd.edge_wall");
  t.psd_pmos_island = in.span("psd.pmos_island");
  t.psd_fill_band = in.span("psd.fill_band");
  t.psd_wall_enclosure = in.length("psd.wall_enclosure");
  t.psd_pmos_side = in.length("psd.pmos_island_side");

  // devices
  t.nmos_top = in.length("nmos.island_top");
  t.nmos_width_max = in.length("nmos.width_max");
  t.nmos_head = in.length("nmos.head_track");
  t.nmos_contact_limit = in.length("nmos.contact_limit");
  t.pmos_bottom = in.length("pmos.island_bottom");
  t.pmos_width_max = in.length("pmos.width_max");
  t.pmos_head = in.length("pmos.head_track");
  t.pmos_contact_limit = in.length("pmos.contact_limit");
  t.gate_length = in.length("gate.length");
  t.gate_endcap = in.length("gate.endcap");
  t.gate_head = in.length("gate.head");
  t.plain_head = in.length("gate.plain_head");
  t.padded_head = in.length("gate.padded_head");
  t.gate_gate = in.length("pitch.gate_gate");
  t.contact_gate = in.length("pitch.contact_gate");
  t.riser_plain_head = in.length("pitch.riser_plain_head");
  t.riser_padded_head = in.length("pitch.riser_padded_head");
  t.contact_edge = in.length("pitch.contact_edge");
  t.contact_pitch = in.length("pitch.contact_pitch");

  // channel and pairs
  t.tracks = in.lengths("channel.tracks");
  t.trunk_width = in.length("channel.trunk_width");
  t.metal2_width = in.length("channel.metal2_width");
  t.pin_metal2 = in.length("channel.pin_metal2");
  t.pair_min_spacing = in.length("pairs.min_spacing");
  t.pair_step = in.length("pairs.objective_step");
  t.pair_cap = in.length("pairs.objective_cap");

  // rules
  const toml::table* rules = root["rules"].as_table();
  if (!rules) throw Error(path + ": missing table [rules]");
  for (const auto& [key, value] : *rules) {
    auto v = value.value<double>();
    if (!v) throw Error(path + ": rule " + std::string(key.str()) + " is not a number");
    t.rules[std::string(key.str())] = to_nm(*v);
  }

  // solver
  t.seed = in.integer("solver.seed");
  t.workers = in.integer("solver.workers");
  t.work = in.number("solver.work");
  t.work_floor = in.number("solver.work_floor");
  t.linearization = in.integer("solver.linearization");
  t.relaxed_start_share = in.number("solver.relaxed_start_share");
  t.relaxed_share = in.number("solver.relaxed_share");
  t.held_start_share = in.number("solver.held_start_share");
  t.held_share = in.number("solver.held_share");
  t.window_share = in.number("solver.window_share");
  t.window = in.integer("solver.window");
  t.attempts = in.integer("solver.attempts");

  // layers
  const std::pair<Layer, const char*> names[] = {
      {Layer::Activ, "Activ"},           {Layer::GatPoly, "GatPoly"},
      {Layer::Cont, "Cont"},             {Layer::Metal1, "Metal1"},
      {Layer::Metal1Pin, "Metal1_pin"},  {Layer::Metal1Text, "Metal1_text"},
      {Layer::PSD, "pSD"},               {Layer::Via1, "Via1"},
      {Layer::Metal2, "Metal2"},         {Layer::Metal2Pin, "Metal2_pin"},
      {Layer::Metal2Text, "Metal2_text"}, {Layer::NWell, "NWell"},
      {Layer::Text, "TEXT"},             {Layer::PrBoundary, "prBoundary"}};
  for (const auto& [layer, name] : names) {
    std::string key = std::string("layers.") + name;
    const toml::array* pair = in.node(key).as_array();
    if (!pair || pair->size() != 2) throw Error(path + ": key " + key + " must be [layer, datatype]");
    auto number = (*pair)[0].value<int64_t>();
    auto datatype = (*pair)[1].value<int64_t>();
    if (!number || !datatype) throw Error(path + ": key " + key + " must hold integers");
    t.layers[layer] = {static_cast<int>(*number), static_cast<int>(*datatype)};
  }

  // consistency of the grid
  auto on_grid = [&](Coord value, const char* what) {
    if (value % t.grid != 0)
      throw Error(path + ": " + what + " is off the " + std::to_string(t.grid) + " nm grid");
  };
  on_grid(t.height, "row.height");
  on_grid(t.site_width, "row.site_width");
  for (Coord track : t.tracks) on_grid(track, "a channel track");
  if (t.tracks.empty()) throw Error(path + ": channel.tracks is empty");
  if (t.workers != 1) throw Error(path + ": solver.workers must be 1 for a repeatable build");
  if (t.window < 2) throw Error(path + ": solver.window must hold two devices or more");
  for (double share : {t.relaxed_start_share, t.relaxed_share, t.held_start_share, t.held_share, t.window_share})
    if (share <= 0.0 || share > 1.0) throw Error(path + ": a solver share must lie in (0, 1]");
  if (t.work <= 0.0 || t.attempts < 1) throw Error(path + ": solver.work and solver.attempts must be positive");
  return t;
}

}  // namespace ocring
