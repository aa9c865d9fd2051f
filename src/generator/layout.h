// -----------------------------------------------------------------------------
// layout.h  cell geometry from a placement and a routing
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "cell.h"
#include "placement.h"

namespace ocring {

struct ContactColumn {
  Polarity row;
  std::string net;
  Coord x = 0;
  std::vector<Coord> contacts;  // centre y of each contact
  Rect metal;                   // Metal1 over the contacts, and to the rail for a rail net
  bool rail = false;
};

struct Routing;

struct Layout {
  std::string cell;
  Coord width = 0, height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;

  std::vector<Rect> rects(Layer layer) const;
  std::vector<Rect> rects(Layer layer, const std::string& net) const;
};

std::vector<ContactColumn> contact_columns(const Template& tech, const Cell& cell,
                                           const Placement& placement);

struct Diffusion {
  std::string net;
  Rect rect;  // source or drain Activ of one device, between its gate and its edge
};

// Source and drain Activ of every device as drawn, with their nets.
std::vector<Diffusion> diffusions(const Template& tech, const Cell& cell, const Placement& placement);

// Least distance between the diffusions of the two nodes of each sensitive pair, nm.
std::vector<double> pair_spacings(const Template& tech, const Cell& cell, const Placement& placement);

// Boundary, rails and one wall A and one wall D contact a site.
std::vector<Shape> rail_shapes(const Template& tech, Coord width, int sites, const Recipe& recipe);

// Rail pins and their labels, mid-cell.
void add_rail_pins(const Template& tech, const Recipe& recipe, Layout& layout);

// Rails, walls, wells, implants, islands, gates and contacts.
std::vector<Shape> base_shapes(const Template& tech, const Cell& cell, const Placement& placement);

// Fills same-net gaps below the spacing rule, then checks spacing and area;
// returns the faults found, empty when the metal is clean.
std::vector<std::string> finish_metal(const Template& tech, std::vector<Shape>& shapes);

// Text label of a pair net at (x, y), or at the first point of the net's own
// metal where the spacing bench, which reads the Metal1 under a label before
// the Metal2, finds that net.
Label metal_label(const Template& tech, const Cell& cell, const Layout& layout, const std::string& net, Coord x,
                  Coord y);

Layout assemble(const Template& tech, const Cell& cell, const Placement& placement,
                const Routing& routing);

}  // namespace ocring
