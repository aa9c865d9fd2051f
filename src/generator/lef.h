// -----------------------------------------------------------------------------
// lef.h  cell and site LEF writer
// -----------------------------------------------------------------------------
#pragma once

#include <string>

#include "cell.h"
#include "layout.h"

namespace ocring {

std::string cell_lef(const Template& tech, const Cell& cell, const Layout& layout);
std::string site_lef(const Template& tech);

}  // namespace ocring
