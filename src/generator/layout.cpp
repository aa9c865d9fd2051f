// -----------------------------------------------------------------------------
// layout.cpp  cell geometry from a placement and a routing
// -----------------------------------------------------------------------------
#include "layout.h"

#include <algorithm>
#include <sstream>

#include "routing.h"

namespace ocring {

std::vector<Rect> Layout::rects(Layer layer) const {
  std::vector<Rect> out;
  for (const Shape& s : shapes)
    if (s.layer == layer) out.push_back(s.rect);
  return out;
}

std::vector<Rect> Layout::rects(Layer layer, const std::string& net) const {
  std::vector<Rect> out;
  for (const Shape& s : shapes)
    if (s.layer == layer && s.net == net) out.push_back(s.rect);
  return out;
}

namespace {

struct Region {
  int left = -1, right = -1;  // devices on each side, -1 at an island end
  Terminal left_kind = Terminal::Source, right_kind = Terminal::Source;
  std::string net;
  Coord x = 0;  // contact centre, or the step between two gates when uncontacted
};

Terminal left_terminal(const Placement& p, int d) { return p.devices[d].flipped ? Terminal::Drain : Terminal::Source; }
Terminal right_terminal(const Placement& p, int d) { return p.devices[d].flipped ? Terminal::Source : Terminal::Drain; }

std::vector<Region> regions(const Cell& cell, const Placement& p, const Island& island) {
  std::vector<Region> out;
  const std::vector<int>& devs = island.devices;
  for (size_t i = 0; i <= devs.size(); ++i) {
    Region r;
    if (i > 0) {
      r.left = devs[i - 1];
      r.left_kind = right_terminal(p, r.left);
    }
    if (i < devs.size()) {
      r.right = devs[i];
      r.right_kind = left_terminal(p, r.right);
    }
    if (r.left >= 0) {
      r.net = cell.net_of(r.left, r.left_kind);
      r.x = contact_x(p, r.left, r.left_kind);
    } else {
      r.net = cell.net_of(r.right, r.right_kind);
      r.x = contact_x(p, r.right, r.right_kind);
    }
    out.push_back(r);
  }
  return out;
}

Coord region_width(const Cell& cell, const Region& r) {
  Coord w = INT64_MAX;
  if (r.left >= 0) w = std::min(w, cell.device(r.left).width);
  if (r.right >= 0) w = std::min(w, cell.device(r.right).width);
  return w;
}

// Activ of the i-th device of an island: from its left region's contact or
// step to its right one, and out to the island edge at either end.
Rect device_activ(const Template& tech, const Cell& cell, const Island& island, const std::vector<Region>& regs,
                  size_t i) {
  const Device& dev = cell.device(island.devices[i]);
  const Region& lr = regs[i];
  const Region& rr = regs[i + 1];
  Coord left = lr.x - (lr.left < 0 ? tech.contact_edge : 0);
  Coord right = rr.x + (rr.right < 0 ? tech.contact_edge : 0);
  if (island.row == Polarity::N) return Rect{left, tech.nmos_top - dev.width, right, tech.nmos_top};
  return Rect{left, tech.pmos_bottom, right, tech.pmos_bottom + dev.width};
}

std::vector<Coord> contact_rows(const Template& tech, Polarity row, Coord width) {
  std::vector<Coord> ys;
  const Coord half = tech.rule("Cnt.a") / 2, enclosure = tech.rule("Cnt.c");
  if (row == Polarity::N) {
    Coord bottom = tech.nmos_top - width;
    Coord top = std::min(tech.nmos_contact_limit, tech.nmos_top - enclosure);
    for (Coord c = top - half; c - half >= bottom + enclosure; c -= tech.contact_pitch) ys.push_back(c);
  } else {
    Coord top = tech.pmos_bottom + width;
    Coord bottom = std::max(tech.pmos_contact_limit, tech.pmos_bottom + enclosure);
    for (Coord c = bottom + half; c + half <= top - enclosure; c += tech.contact_pitch) ys.push_back(c);
  }
  return ys;
}

Coord snap_down(Coord value, Coord grid) {
  Coord r = value % grid;
  if (r < 0) r += grid;
  return value - r;
}

}  // namespace

std::vector<ContactColumn> contact_columns(const Template& tech, const Cell& cell, const Placement& p) {
  std::vector<ContactColumn> out;
  const Coord half = tech.rule("Cnt.a") / 2, end = tech.rule("M1.c1");
  for (const Island& island : p.islands)
    for (const Region& r : regions(cell, p, island)) {
      if (!cell.contacted(r.net)) continue;
      ContactColumn c;
      c.row = island.row;
      c.net = r.net;
      c.x = r.x;
      c.contacts = contact_rows(tech, island.row, region_width(cell, r));
      if (c.contacts.empty())
        throw Error("cell " + cell.name + ": no contact fits the diffusion of net " + r.net);
      Coord low = *std::min_element(c.contacts.begin(), c.contacts.end()) - half - end;
      Coord high = *std::max_element(c.contacts.begin(), c.contacts.end()) + half + end;
      c.rail = cell.home_rail(r.net, island.row);
      if (c.rail) {
        if (island.row == Polarity::N) low = 0;
        else high = tech.height;
      }
      c.metal = Rect{c.x - tech.plain_head / 2, low, c.x + tech.plain_head / 2, high};
      out.push_back(c);
    }
  return out;
}

std::vector<Diffusion> diffusions(const Template& tech, const Cell& cell, const Placement& p) {
  std::vector<Diffusion> out;
  const Coord half_gate = tech.gate_length / 2;
  for (const Island& island : p.islands) {
    std::vector<Region> regs = regions(cell, p, island);
    for (size_t i = 0; i < island.devices.size(); ++i) {
      Rect activ = device_activ(tech, cell, island, regs, i);
      Coord g = p.devices[island.devices[i]].gate_x;
      out.push_back({regs[i].net, Rect{activ.x1, activ.y1, g - half_gate, activ.y2}});
      out.push_back({regs[i + 1].net, Rect{g + half_gate, activ.y1, activ.x2, activ.y2}});
    }
  }
  return out;
}

std::vector<double> pair_spacings(const Template& tech, const Cell& cell, const Placement& p) {
  std::vector<Diffusion> all = diffusions(tech, cell, p);
  std::vector<double> out;
  for (const PairSides& pair : cell.pairs) {
    double least = -1.0;
    for (const Diffusion& x : all)
      for (const Diffusion& y : all)
        if (pair.sides[0].count(x.net) && pair.sides[1].count(y.net)) {
          double gap = distance(x.rect, y.rect);
          if (least < 0 || gap < least) least = gap;
        }
    if (least < 0) throw Error("cell " + cell.name + ": a sensitive pair has a node with no diffusion");
    out.push_back(least);
  }
  return out;
}

std::vector<Shape> rail_shapes(const Template& tech, Coord width, int sites, const Recipe& recipe) {
  std::vector<Shape> out;
  const Coord H = tech.height, cont = tech.rule("Cnt.a");
  out.push_back({Layer::PrBoundary, Rect{0, 0, width, H}, ""});

  // rails and tie contacts, one a site
  Coord rail = tech.rail_width / 2;
  out.push_back({Layer::Metal1, Rect{0, -rail, width, rail}, recipe.ground});
  out.push_back({Layer::Metal1, Rect{0, H - rail, width, H + rail}, recipe.power});
  for (int k = 0; k < sites; ++k) {
    out.push_back({Layer::Cont, centred(tech.pin_track(k), (tech.wall_a.low + tech.wall_a.high) / 2, cont, cont), ""});
    out.push_back({Layer::Cont, centred(tech.pin_track(k), (tech.wall_d.low + tech.wall_d.high) / 2, cont, cont), ""});
  }
  return out;
}

void add_rail_pins(const Template& tech, const Recipe& recipe, Layout& layout) {
  const Coord W = layout.width, H = tech.height, rail = tech.rail_width / 2;
  Coord mid = W / 2 / tech.grid * tech.grid;
  layout.labels.push_back({Layer::Metal1Text, mid, 0, recipe.ground});
  layout.labels.push_back({Layer::Metal1Text, mid, H, recipe.power});
  layout.shapes.push_back({Layer::Metal1Pin, Rect{0, -rail, W, rail}, recipe.ground});
  layout.shapes.push_back({Layer::Metal1Pin, Rect{0, H - rail, W, H + rail}, recipe.power});
}

std::vector<Shape> base_shapes(const Template& tech, const Cell& cell, const Placement& p) {
  std::vector<Shape> out = rail_shapes(tech, p.width, p.sites, cell.recipe);
  const Coord W = p.width;
  auto add = [&](Layer l, Rect r, const std::string& net = "") { out.push_back({l, r, net}); };
  const Coord cont = tech.rule("Cnt.a");

  // horizontal walls and wells
  add(Layer::Activ, Rect{0, tech.wall_a.low, W, tech.wall_a.high});
  add(Layer::Activ, Rect{0, tech.wall_b.low, W, tech.wall_b.high});
  add(Layer::Activ, Rect{0, tech.wall_c.low, W, tech.wall_c.high});
  add(Layer::Activ, Rect{0, tech.wall_d.low, W, tech.wall_d.high});
  Coord psd_left = tech.psd_edge_wall.low, psd_right = W - tech.psd_edge_wall.low;
  add(Layer::PSD, Rect{psd_left, tech.psd_wall_a.low, psd_right, tech.psd_wall_a.high});
  add(Layer::PSD, Rect{psd_left, tech.psd_wall_b.low, psd_right, tech.psd_wall_b.high});
  add(Layer::NWell, Rect{-tech.nwell_side, tech.nwell.low, W + tech.nwell_side, tech.nwell.high});

  // islands, gates and contacts; collect island extents for the walls
  std::map<Polarity, std::vector<std::pair<Coord, Coord>>> extents;
  for (const Island& island : p.islands) {
    std::vector<Region> regs = regions(cell, p, island);
    Coord island_left = INT64_MAX, island_right = INT64_MIN;
    for (size_t i = 0; i < island.devices.size(); ++i) {
      int d = island.devices[i];
      Rect activ = device_activ(tech, cell, island, regs, i);
      add(Layer::Activ, activ);
      island_left = std::min(island_left, activ.x1);
      island_right = std::max(island_right, activ.x2);
      Coord g = p.devices[d].gate_x;
      Coord half_gate = tech.gate_length / 2;
      Coord head_half = tech.gate_head / 2;
      if (island.row == Polarity::N) {
        Coord bottom = activ.y1;
        add(Layer::GatPoly, Rect{g - half_gate, bottom - tech.gate_endcap, g + half_gate, tech.nmos_head - head_half});
        add(Layer::GatPoly, centred(g, tech.nmos_head, tech.gate_head, tech.gate_head));
        add(Layer::Cont, centred(g, tech.nmos_head, cont, cont));
      } else {
        Coord top = activ.y2;
        add(Layer::GatPoly, Rect{g - half_gate, tech.pmos_head + head_half, g + half_gate, top + tech.gate_endcap});
        add(Layer::GatPoly, centred(g, tech.pmos_head, tech.gate_head, tech.gate_head));
        add(Layer::Cont, centred(g, tech.pmos_head, cont, cont));
      }
    }
    if (island.row == Polarity::P)
      add(Layer::PSD, Rect{island_left - tech.psd_pmos_side, tech.psd_pmos_island.low,
                           island_right + tech.psd_pmos_side, tech.psd_pmos_island.high});
    extents[island.row].push_back({island_left, island_right});
  }
  for (const ContactColumn& c : contact_columns(tech, cell, p)) {
    for (Coord y : c.contacts) add(Layer::Cont, centred(c.x, y, cont, cont));
    add(Layer::Metal1, c.metal, c.net);
  }

  // vertical walls: one at each island side, merged where they would stand
  // closer than the Activ space, and more where an empty stretch is too wide
  for (Polarity row : {Polarity::N, Polarity::P}) {
    std::vector<std::pair<Coord, Coord>>& islands = extents[row];
    std::sort(islands.begin(), islands.end());
    std::vector<std::pair<Coord, Coord>> walls{{0, tech.edge_wall}};
    for (const auto& [left, right] : islands) {
      if (right - left + 2 * tech.island_clearance > tech.compartment_max)
        throw Error("cell " + cell.name + ": an island of " + std::to_string(right - left) +
                    " nm does not fit a compartment of " + std::to_string(tech.compartment_max) + " nm");
      // near a cell edge the wall joins the edge wall and stops at the edge
      walls.push_back({std::max<Coord>(0, left - tech.island_clearance - tech.inner_wall), left - tech.island_clearance});
      walls.push_back({right + tech.island_clearance, std::min(W, right + tech.island_clearance + tech.inner_wall)});
    }
    walls.push_back({W - tech.edge_wall, W});
    std::sort(walls.begin(), walls.end());
    // walls closer than the Activ space, or whose pSD would leave a gap under
    // the pSD space, become one
    Coord join = std::max(tech.rule("Act.b"), tech.rule("pSD.b") + 2 * tech.psd_wall_enclosure);
    std::vector<std::pair<Coord, Coord>> merged;
    for (const auto& w : walls) {
      if (!merged.empty() && w.first < merged.back().second + join)
        merged.back().second = std::max(merged.back().second, w.second);
      else
        merged.push_back(w);
    }
    std::vector<std::pair<Coord, Coord>> all;
    for (size_t i = 0; i + 1 < merged.size(); ++i) {
      all.push_back(merged[i]);
      Coord from = merged[i].second, to = merged[i + 1].first;
      bool holds_island = false;
      for (const auto& [l, r] : islands)
        if (l > from && r < to) holds_island = true;
      if (holds_island || to - from <= tech.compartment_max) continue;
      // an empty stretch: evenly spaced walls
      Coord parts = (to - from + tech.compartment_max - 1) / tech.compartment_max;
      for (Coord k = 1; k < parts; ++k) {
        Coord x = snap_down(from + (to - from) * k / parts - tech.inner_wall / 2, tech.grid);
        all.push_back({x, x + tech.inner_wall});
      }
    }
    all.push_back(merged.back());

    Span span = row == Polarity::N ? Span{tech.wall_a.low, tech.wall_b.high} : Span{tech.wall_c.low, tech.wall_d.high};
    for (const auto& [l, r] : all) add(Layer::Activ, Rect{l, span.low, r, span.high});
    if (row == Polarity::N) {
      Span band{tech.psd_wall_a.low, tech.psd_wall_b.high};
      for (const auto& [l, r] : all) {
        Coord pl = l == 0 ? tech.psd_edge_wall.low : l - tech.psd_wall_enclosure;
        Coord pr = r == W ? W - tech.psd_edge_wall.low : r + tech.psd_wall_enclosure;
        if (l == 0) pr = std::max(pr, tech.psd_edge_wall.high);
        if (r == W) pl = std::min(pl, W - tech.psd_edge_wall.high);
        add(Layer::PSD, Rect{pl, band.low, pr, band.high});
      }
    }
  }
  return out;
}

std::vector<std::string> finish_metal(const Template& tech, std::vector<Shape>& shapes) {
  std::vector<std::string> faults;
  auto um = [](Coord v) {
    std::ostringstream o;
    o << to_um(v);
    return o.str();
  };
  auto where = [&](const Rect& r) { return "(" + um(r.x1) + ", " + um(r.y1) + ")-(" + um(r.x2) + ", " + um(r.y2) + ")"; };

  // every drawn rectangle meets the width rule before any gap is closed
  for (const Shape& s : shapes) {
    Coord width = s.layer == Layer::Metal1 ? tech.rule("M1.a") : s.layer == Layer::Metal2 ? tech.rule("M2.a") : 0;
    if (width && (s.rect.width() < width || s.rect.height() < width))
      faults.push_back(std::string(layer_name(s.layer)) + " narrower than " + um(width) + " at " + where(s.rect));
  }

  // close same-net gaps below the spacing rule
  for (Layer layer : {Layer::Metal1, Layer::Metal2}) {
    Coord space = layer == Layer::Metal1 ? tech.rule("M1.b") : tech.rule("M2.b");
    Coord width = layer == Layer::Metal1 ? tech.rule("M1.a") : tech.rule("M2.a");
    for (int pass = 0; pass < 8; ++pass) {
      std::vector<Shape> bridges;
      for (size_t i = 0; i < shapes.size(); ++i)
        for (size_t j = i + 1; j < shapes.size(); ++j) {
          const Shape& a = shapes[i];
          const Shape& b = shapes[j];
          if (a.layer != layer || b.layer != layer || a.net != b.net || a.net.empty()) continue;
          if (touches(a.rect, b.rect)) continue;
          double gap = distance(a.rect, b.rect);
          if (gap >= static_cast<double>(space)) continue;
          Coord x1 = std::max(a.rect.x1, b.rect.x1), x2 = std::min(a.rect.x2, b.rect.x2);
          Coord y1 = std::max(a.rect.y1, b.rect.y1), y2 = std::min(a.rect.y2, b.rect.y2);
          Rect bridge;
          if (x2 > x1) {  // one above the other
            if (x2 - x1 < width) {
              Coord mid = (x1 + x2) / 2;
              x1 = mid - width / 2;
              x2 = x1 + width;
            }
            bridge = Rect{x1, std::min(a.rect.y2, b.rect.y2), x2, std::max(a.rect.y1, b.rect.y1)};
          } else if (y2 > y1) {  // side by side
            if (y2 - y1 < width) {
              Coord mid = (y1 + y2) / 2;
              y1 = mid - width / 2;
              y2 = y1 + width;
            }
            bridge = Rect{std::min(a.rect.x2, b.rect.x2), y1, std::max(a.rect.x1, b.rect.x1), y2};
          } else {
            faults.push_back(std::string(layer_name(layer)) + " corner gap on net " + a.net + " at " + where(a.rect));
            continue;
          }
          bool known = false;
          for (const Shape& s : shapes)
            if (s.layer == layer && s.rect == bridge) known = true;
          for (const Shape& s : bridges)
            if (s.rect == bridge) known = true;
          if (!known) bridges.push_back({layer, bridge, a.net});
        }
      if (bridges.empty()) break;
      shapes.insert(shapes.end(), bridges.begin(), bridges.end());
    }
  }

  // spacing between different nets, and between all cuts
  for (size_t i = 0; i < shapes.size(); ++i)
    for (size_t j = i + 1; j < shapes.size(); ++j) {
      const Shape& a = shapes[i];
      const Shape& b = shapes[j];
      if (a.layer != b.layer) continue;
      Coord rule = 0;
      if (a.layer == Layer::Metal1 && a.net != b.net) rule = tech.rule("M1.b");
      else if (a.layer == Layer::Metal2 && a.net != b.net) rule = tech.rule("M2.b");
      else if (a.layer == Layer::Via1 && !(a.rect == b.rect)) rule = tech.rule("V1.b");
      if (rule == 0) continue;
      double gap = distance(a.rect, b.rect);
      if (gap < static_cast<double>(rule) - 1e-6)
        faults.push_back(std::string(layer_name(a.layer)) + " " + a.net + " at " + where(a.rect) + " and " + b.net +
                         " at " + where(b.rect) + " stand " + um(static_cast<Coord>(gap)) + " apart");
    }

  // area of each connected piece
  for (Layer layer : {Layer::Metal1, Layer::Metal2}) {
    // area rules are read as um2 times 1000
    double area_min = static_cast<double>(layer == Layer::Metal1 ? tech.rule("M1.d") : tech.rule("M2.d")) / 1000.0;
    std::vector<Rect> rects;
    for (const Shape& s : shapes)
      if (s.layer == layer) rects.push_back(s.rect);
    for (const std::vector<size_t>& group : connected_groups(rects)) {
      std::vector<Rect> piece;
      for (size_t i : group) piece.push_back(rects[i]);
      double area = union_area_um2(piece);
      if (area < area_min - 1e-9)
        faults.push_back(std::string(layer_name(layer)) + " piece of " + std::to_string(area) + " um2 at " +
                         where(piece[0]));
    }
  }
  return faults;
}

// A straight Metal2 column crosses other nets' trunks, so its label is moved
// along the net's own metal to a point where no other net's Metal1 lies.
Label metal_label(const Template& tech, const Cell& cell, const Layout& layout, const std::string& net, Coord x,
                  Coord y) {
  auto covers = [](const Rect& r, Coord px, Coord py) { return r.x1 <= px && px <= r.x2 && r.y1 <= py && py <= r.y2; };
  auto reads = [&](Coord px, Coord py) {
    for (Layer layer : {Layer::Metal1, Layer::Metal2}) {
      bool other = false;
      for (const Shape& s : layout.shapes) {
        if (s.layer != layer || !covers(s.rect, px, py)) continue;
        if (s.net == net) return true;
        other = true;
      }
      if (other) return false;
    }
    return false;
  };
  if (reads(x, y)) return {Layer::Text, x, y, net};

  // along the centre line of each of the net's own Metal1, then Metal2 shapes
  const Coord g = tech.grid;
  for (Layer layer : {Layer::Metal1, Layer::Metal2})
    for (const Shape& s : layout.shapes) {
      if (s.layer != layer || s.net != net) continue;
      const Rect& r = s.rect;
      bool tall = r.y2 - r.y1 >= r.x2 - r.x1;
      Coord cx = (r.x1 + r.x2) / 2 / g * g, cy = (r.y1 + r.y2) / 2 / g * g;
      for (Coord t = (tall ? r.y1 : r.x1) / g * g + g; t < (tall ? r.y2 : r.x2); t += g) {
        Coord px = tall ? cx : t, py = tall ? t : cy;
        if (reads(px, py)) return {Layer::Text, px, py, net};
      }
    }
  throw Error("cell " + cell.name + ": pair net " + net + " has no metal point free of other nets to label");
}

namespace {
Label stack_label(const Template& tech, const Cell& cell, const Placement& p, const std::string& net) {
  for (const Island& island : p.islands) {
    std::vector<Region> regs = regions(cell, p, island);
    for (size_t i = 1; i + 1 < regs.size(); ++i) {
      if (regs[i].net != net) continue;
      Coord width = region_width(cell, regs[i]);
      Coord y = island.row == Polarity::N ? tech.nmos_top - width / 2 : tech.pmos_bottom + width / 2;
      Coord x = (p.devices[regs[i].left].gate_x + p.devices[regs[i].right].gate_x) / 2;
      return {Layer::Text, x / tech.grid * tech.grid, y / tech.grid * tech.grid, net};
    }
  }
  throw Error("cell " + cell.name + ": stack node " + net + " of the pair table is not between two gates");
}

}  // namespace

Layout assemble(const Template& tech, const Cell& cell, const Placement& p, const Routing& routing) {
  Layout layout;
  layout.cell = cell.name;
  layout.width = p.width;
  layout.height = tech.height;
  layout.shapes = base_shapes(tech, cell, p);
  layout.shapes.insert(layout.shapes.end(), routing.shapes.begin(), routing.shapes.end());

  std::vector<std::string> faults = finish_metal(tech, layout.shapes);
  if (!faults.empty()) {
    std::string text = "cell " + cell.name + ", stage route: the routed metal breaks the rules:";
    for (const std::string& f : faults) text += "\n  " + f;
    throw Error(text);
  }

  // rail labels mid-cell, pin labels on the access pads
  add_rail_pins(tech, cell.recipe, layout);
  const Coord via = tech.rule("V1.a");
  for (const Pin& pin : cell.recipe.pins) {
    auto straight = routing.metal2_pin.find(pin.name);
    if (straight != routing.metal2_pin.end()) {
      // a pin drawn straight on Metal2 is its own access
      const Rect& r = straight->second;
      layout.shapes.push_back({Layer::Metal2Pin, r, pin.name});
      Coord y = (r.y1 + r.y2) / 2 / tech.grid * tech.grid;
      layout.labels.push_back({Layer::Metal2Text, (r.x1 + r.x2) / 2, y, pin.name});
      continue;
    }
    auto it = routing.access.find(pin.name);
    if (it == routing.access.end() || it->second.empty())
      throw Error("cell " + cell.name + ", stage route: pin " + pin.name + " has no access point");
    for (const AccessPoint& a : it->second)
      layout.shapes.push_back({Layer::Metal1Pin,
                               centred(a.x, a.y, via + 2 * tech.rule("V1.c1"), via + 2 * tech.rule("V1.c")),
                               pin.name});
    layout.labels.push_back({Layer::Metal1Text, it->second[0].x, it->second[0].y, pin.name});
  }

  // every net of the pair table labelled on the text layer: a stack node on
  // its diffusion between the two gates, any other net on its channel metal
  for (const std::string& net : cell.recipe.pair_nets()) {
    if (cell.nets.at(net).series) {
      layout.labels.push_back(stack_label(tech, cell, p, net));
      continue;
    }
    auto point = routing.label_point.find(net);
    if (point == routing.label_point.end())
      throw Error("cell " + cell.name + ": pair net " + net + " has no channel metal to label");
    layout.labels.push_back(metal_label(tech, cell, layout, net, point->second.x, point->second.y));
  }
  return layout;
}

}  // namespace ocring
