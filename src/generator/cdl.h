// -----------------------------------------------------------------------------
// cdl.h  library CDL written from the cell schematics
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "recipe.h"
#include "spice.h"

namespace ocring {

std::string cell_cdl(const Circuit& circuit, const Recipe& recipe);

}  // namespace ocring
