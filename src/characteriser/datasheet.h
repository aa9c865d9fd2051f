// -----------------------------------------------------------------------------
// datasheet.h  datasheet table at one table point
// -----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty.h"

namespace ocring {

// table point in ns and pF, with constraints at the same slew for data and clock
const double datapoint_slew = 0.1;
const double datapoint_load = 0.02;

// The delay arc and, for a storage cell, the constraint groups to read.
struct DatapointCell {
  std::string name;
  std::string input;
  std::string output;
  std::string delay_type;  // combinational, rising_edge
  std::string data;        // empty for a combinational cell
  std::string clock;
  std::string setup_type;  // setup_rising, setup_falling
  std::string hold_type;
};

DatapointCell inverter_point(const std::string& name);
DatapointCell buffer_point(const std::string& name);
DatapointCell gate_point(const std::string& name, const std::string& input, const std::string& output);
DatapointCell latch_point(const std::string& name);
DatapointCell flip_flop_point(const std::string& name);

struct Datapoint {
  std::string cell;
  double area       = 0;  // um2
  double delay_rise = 0;  // ps
  double delay_fall = 0;  // ps
  std::optional<double> setup;  // ps, greater of rise and fall
  std::optional<double> hold;   // ps, greater of rise and fall
  double energy     = 0;  // fJ, rise plus fall internal energy of the delay arc
  double leakage    = 0;  // pW
  double max_load   = 0;  // fF, max_capacitance of the output
};

// Throws where the cell, an arc, a table or a unit is missing or other than
// ns, pF, V and pW.
Datapoint read_datapoint(const Liberty& liberty, const DatapointCell& cell);

struct DatasheetOptions {
  std::string corner         = "tt";
  std::string out;  // doc/tables/datapoint_CORNER.rst where empty
  std::string liberty_folder = "build/lib";
  std::string settings       = "tech/characterise.toml";
};

// kit Liberty of a corner, under PDK_ROOT
std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner);

struct DatasheetPair {
  DatapointCell own;
  DatapointCell kit;
};

const std::vector<DatasheetPair>& datasheet_pairs();

// reStructuredText of the table, rows in the order given
std::string datasheet_text(const std::string& own_liberty, const std::string& kit_liberty,
                           const std::string& corner_words, const std::vector<Datapoint>& rows);

void write_datasheet(const DatasheetOptions& options);

}  // namespace ocring
