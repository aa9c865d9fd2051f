// -----------------------------------------------------------------------------
// template.h  row template numbers read from tech/template.toml
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "geometry.h"

namespace ocring {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Span {
  Coord low = 0, high = 0;
};

struct Template {
  std::string path;

  // row
  std::string kit;
  Coord height, site_width, grid, metal1_pitch, pin_track_first, pin_track_pitch;
  std::string site;
  double database_unit;
  int min_access;
  Coord rail_width;

  // walls
  Span wall_a, wall_b, wall_c, wall_d;
  Coord inner_wall, edge_wall, island_clearance, compartment_max;
  Span nwell;
  Coord nwell_side;
  Span psd_wall_a, psd_wall_b, psd_edge_wall, psd_pmos_island, psd_fill_band;
  Coord psd_wall_enclosure, psd_pmos_side;

  // devices
  Coord nmos_top, nmos_width_max, nmos_head, nmos_contact_limit;
  Coord pmos_bottom, pmos_width_max, pmos_head, pmos_contact_limit;
  Coord gate_length, gate_endcap, gate_head, plain_head, padded_head;
  Coord gate_gate, contact_gate, riser_plain_head, riser_padded_head, contact_edge,
      contact_pitch;

  // channel
  std::vector<Coord> tracks;
  Coord trunk_width, metal2_width, pin_metal2;

  // pairs
  Coord pair_min_spacing, pair_step, pair_cap;

  // rules by name
  std::map<std::string, Coord> rules;

  // solver
  int seed, workers, attempts, linearization, window;
  double work, work_floor, relaxed_start_share, relaxed_share, held_start_share, held_share, window_share;

  // GDS layer and datatype
  std::map<Layer, std::pair<int, int>> layers;

  Coord rule(const std::string& name) const;
  Coord pin_track(int index) const { return pin_track_first + index * pin_track_pitch; }
};

Template load_template(const std::string& path);

}  // namespace ocring
