// -----------------------------------------------------------------------------
// generate.h  one cell from schematic and recipe to GDS and LEF
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "layout.h"
#include "routing.h"

namespace ocring {

struct Sources {
  std::string cells = "cells";
  std::string tech = "tech/template.toml";
  std::string out = "build";
};

struct Generated {
  Cell cell;
  Placement placement;
  Routing routing;
  Layout layout;
  int attempts = 0;
  double work = 0.0;    // CP-SAT work spent
  double budget = 0.0;  // the cell's budget of work
};

// Reads cells/CELL.spice and cells/CELL.toml and builds the layout.
Generated build_cell(const Template& tech, const Sources& sources, const std::string& name);

// Writes GDS, LEF, CDL and a JSON report under the output folder.
void write_cell(const Template& tech, const Sources& sources, const Generated& g);

// Writes the site LEF and the library CDL of the named cells.
void write_library(const Template& tech, const Sources& sources, const std::vector<std::string>& cells);

}  // namespace ocring
