// -----------------------------------------------------------------------------
// cell.h  cell problem: devices, nets and pairs for the solver
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "recipe.h"
#include "spice.h"
#include "template.h"

namespace ocring {

enum class Terminal { Gate, Source, Drain };

struct NetInfo {
  std::string name;
  bool rail = false;     // VDD or VSS
  bool pin = false;      // signal pin of the cell
  bool series = false;   // inner node of a stack, left uncontacted
  bool channel = false;  // routed in the channel between the rows
};

// The nets of the two sides of one sensitive pair.
struct PairSides {
  std::string phase;
  std::set<std::string> sides[2];
};

struct Cell {
  std::string name;
  Circuit schematic;  // as its designer wrote it, for the CDL
  Circuit circuit;    // as drawn: a folded device becomes its fingers
  Recipe recipe;
  std::vector<int> nmos, pmos;            // device indices by row
  std::vector<std::vector<int>> fingers;  // fingers of each folded device, left to right
  std::map<std::string, NetInfo> nets;
  std::vector<PairSides> pairs;

  const Device& device(int index) const { return circuit.devices[index]; }
  const std::vector<int>& row(Polarity p) const { return p == Polarity::N ? nmos : pmos; }
  const std::string& net_of(int device, Terminal t) const;
  bool contacted(const std::string& net) const { return !nets.at(net).series; }
  // a contacted source or drain whose Metal1 rises into the channel
  bool riser(const std::string& net, Polarity row) const;
  bool home_rail(const std::string& net, Polarity row) const;
};

// Builds the problem and refuses what the template cannot hold, naming the cell.
Cell make_cell(const Template& tech, const Circuit& circuit, const Recipe& recipe);

}  // namespace ocring
