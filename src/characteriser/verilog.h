// -----------------------------------------------------------------------------
// verilog.h  functional Verilog with specify delays from Liberty
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ocring {

// Writes out_folder/CELL.v for every cell: the hand-written body in
// cells_folder/CELL.v with a specify block whose values are read from the
// Liberty tables at their middle grid point.
void write_verilog(const std::string& liberty_path, const std::vector<std::string>& cells,
                   const std::string& cells_folder, const std::string& out_folder);

}  // namespace ocring
