// -----------------------------------------------------------------------------
// physical.h  fill and tap cells, drawn without MOS
// -----------------------------------------------------------------------------
#pragma once

#include "layout.h"

namespace ocring {

// The cell of a recipe of class spacer or welltap: its ports and rails only.
Cell physical_cell(const Circuit& circuit, const Recipe& recipe);

// Rails, walls A and D contacted at every site, the NWell and the pSD band
// over the NMOS region; a welltap cell adds a contacted tie strip in each band.
Layout physical_layout(const Template& tech, const Cell& cell);

}  // namespace ocring
