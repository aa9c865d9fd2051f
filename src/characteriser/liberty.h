// -----------------------------------------------------------------------------
// liberty.h  Liberty timing library writer and reader
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "timing.h"

namespace ocring {

// -----------------------------------------------------------------------------
// Writer
// -----------------------------------------------------------------------------
void write_liberty(const std::string& path, const std::string& library_name, const Corner& corner,
                   const std::vector<CellTiming>& cells);

// Merges arcs that differ only in their side state into one arc with no when.
// Every delay entry is the greatest over the candidates and its transition
// entry comes from the same candidate. Energies and constraints take the
// greatest entry. A sense that differs between candidates becomes non-unate.
Arc slowest_side_state(const std::vector<Arc>& candidates);

// -----------------------------------------------------------------------------
// Reader
// -----------------------------------------------------------------------------
struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;  // one for a simple attribute
  int line = 0;
};

struct LibertyGroup {
  std::string type;                    // library, cell, pin, timing
  std::vector<std::string> arguments;  // the names in parentheses
  std::vector<LibertyAttribute> simple;
  std::vector<LibertyAttribute> complex;
  std::vector<LibertyGroup> groups;
  int line = 0;

  const std::string* attribute(const std::string& name) const;
  const LibertyAttribute* complex_attribute(const std::string& name) const;
  std::vector<const LibertyGroup*> children(const std::string& type) const;
  const LibertyGroup* child(const std::string& type, const std::string& argument) const;
};

struct Liberty {
  std::string path;
  LibertyGroup library;
};

Liberty read_liberty(const std::string& path);
Liberty parse_liberty(const std::string& text, const std::string& path);

// Lookups throw when the cell or pin is absent.
const LibertyGroup& find_cell(const Liberty& liberty, const std::string& cell);
const LibertyGroup& find_pin(const Liberty& liberty, const LibertyGroup& cell,
                             const std::string& pin);
std::vector<const LibertyGroup*> find_timing(const LibertyGroup& pin,
                                             const std::string& related_pin,
                                             const std::string& timing_type);

// Reads a table group such as cell_rise; the index comes from the named
// template when the group has none. Returns an empty table if absent.
Table read_table(const Liberty& liberty, const LibertyGroup& parent, const std::string& name);

// Bilinear within the grid, linear extrapolation outside. A one-dimensional
// table uses x only.
double interpolate(const Table& table, double x, double y = 0);

}  // namespace ocring
