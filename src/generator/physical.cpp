// -----------------------------------------------------------------------------
// physical.cpp  fill and tap cells, drawn without MOS
// -----------------------------------------------------------------------------
#include "physical.h"

#include <algorithm>

namespace ocring {

Cell physical_cell(const Circuit& circuit, const Recipe& recipe) {
  Cell cell;
  cell.name = circuit.name;
  cell.schematic = circuit;
  cell.circuit = circuit;
  cell.recipe = recipe;
  for (const std::string& port : circuit.ports) {
    NetInfo info;
    info.name = port;
    info.rail = true;
    cell.nets[port] = info;
  }
  return cell;
}

Layout physical_layout(const Template& tech, const Cell& cell) {
  const Recipe& recipe = cell.recipe;
  if (!recipe.mos_free() || recipe.sites < 1)
    throw Error("cell " + cell.name + ": only a spacer or welltap cell with its sites is drawn without MOS");

  Layout layout;
  layout.cell = cell.name;
  layout.width = recipe.sites * tech.site_width;
  layout.height = tech.height;
  layout.shapes = rail_shapes(tech, layout.width, recipe.sites, recipe);
  const Coord W = layout.width, H = tech.height;
  const std::string& vss = recipe.ground;
  const std::string& vdd = recipe.power;
  auto add = [&](Layer l, Rect r, const std::string& net = "") { layout.shapes.push_back({l, r, net}); };
  const Coord cont = tech.rule("Cnt.a"), half = cont / 2;
  const Coord enclosure = tech.rule("Cnt.c"), end = tech.rule("M1.c1");
  Coord wall_a_mid = (tech.wall_a.low + tech.wall_a.high) / 2;
  Coord wall_d_mid = (tech.wall_d.low + tech.wall_d.high) / 2;

  // walls A and D, wells and implant, the pSD band as wide as an edge wall's
  add(Layer::Activ, Rect{0, tech.wall_a.low, W, tech.wall_a.high});
  add(Layer::Activ, Rect{0, tech.wall_d.low, W, tech.wall_d.high});
  add(Layer::PSD, Rect{tech.psd_edge_wall.low, tech.psd_fill_band.low, W - tech.psd_edge_wall.low, tech.psd_fill_band.high});
  add(Layer::NWell, Rect{-tech.nwell_side, tech.nwell.low, W + tech.nwell_side, tech.nwell.high});

  // tie strips from the rail walls into each band, contacted along their
  // length and strapped to the rail
  if (recipe.cell_class == CellClass::Welltap) {
    Coord x = W / 2 / tech.grid * tech.grid;
    Coord strip = cont + 2 * enclosure;
    Coord p_top = std::min(tech.nwell.low - tech.rule("NW.f"), tech.psd_fill_band.high - tech.rule("pSD.c1"));
    Coord n_bottom = tech.nwell.low + tech.rule("NW.e");
    add(Layer::Activ, Rect{x - strip / 2, tech.wall_a.low, x + strip / 2, p_top});
    add(Layer::Activ, Rect{x - strip / 2, n_bottom, x + strip / 2, tech.wall_d.high});

    std::vector<Coord> p_contacts, n_contacts;
    for (Coord y = wall_a_mid + tech.contact_pitch; y + half + enclosure <= p_top; y += tech.contact_pitch)
      p_contacts.push_back(y);
    for (Coord y = wall_d_mid - tech.contact_pitch; y - half - enclosure >= n_bottom; y -= tech.contact_pitch)
      n_contacts.push_back(y);
    if (p_contacts.empty() || n_contacts.empty())
      throw Error("cell " + cell.name + ": no contact fits a tie strip of the template");
    for (Coord y : p_contacts) add(Layer::Cont, centred(x, y, cont, cont));
    for (Coord y : n_contacts) add(Layer::Cont, centred(x, y, cont, cont));
    add(Layer::Metal1, Rect{x - tech.plain_head / 2, 0, x + tech.plain_head / 2, p_contacts.back() + half + end}, vss);
    add(Layer::Metal1, Rect{x - tech.plain_head / 2, n_contacts.back() - half - end, x + tech.plain_head / 2, H}, vdd);
  }

  std::vector<std::string> faults = finish_metal(tech, layout.shapes);
  if (!faults.empty()) {
    std::string text = "cell " + cell.name + ": the drawn metal breaks the rules:";
    for (const std::string& f : faults) text += "\n  " + f;
    throw Error(text);
  }

  add_rail_pins(tech, recipe, layout);
  return layout;
}

}  // namespace ocring
