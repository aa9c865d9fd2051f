// -----------------------------------------------------------------------------
// recipe.h  cell recipe: pins, storage nodes and sensitive pairs
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice.h"
#include "timing.h"

namespace ocring {

enum class Direction { Input, Output, Power, Ground };

// LEF class of the cell; spacer and welltap cells hold no MOS.
enum class CellClass { Core, Spacer, Welltap };

struct Pin {
  std::string name;
  Direction direction;
};

// Two sets of nets that must stand apart while the phase holds.
struct SensitivePair {
  std::string phase;       // as written, "CLK = 1"
  std::string phase_pin;   // CLK
  int phase_value = 0;     // 1
  std::vector<std::string> sides[2];
  int line = 0;            // line of the entry in the recipe
};

// What the cell does, for characterisation and the upset study.
struct Logic {
  CellKind kind = CellKind::Combinational;
  std::string output;
  std::string function;             // combinational: Liberty syntax, "!A"
  std::string clock;                // latch enable or flip-flop clock
  std::string data;
  std::string reset;                // flip-flop's active-low clear, empty for none
  double clock_max_transition = 0;  // ns, 0 where the tables' own bound holds
  std::map<std::string, int> state; // storage nets while the output is 1
  int line = 0;
};

struct Recipe {
  std::string name;
  std::string path;
  std::string function;
  std::vector<Pin> pins;  // signal pins, in the recipe's order
  std::string power = "VDD";
  std::string ground = "VSS";
  bool folding = true;    // devices above the island cap may be drawn as fingers
  bool sharing = true;    // devices may share diffusion, and so a ring
  CellClass cell_class = CellClass::Core;
  int sites = 0;          // MOS-free cells only
  std::vector<SensitivePair> pairs;
  std::optional<double> work;
  std::optional<int> width_limit;  // sites, held in every placement step
  std::optional<Logic> logic;

  bool mos_free() const { return cell_class != CellClass::Core; }
  const Pin* pin(const std::string& net) const;
  // every net of the pair table, sorted, each once
  std::vector<std::string> pair_nets() const;
};

Recipe read_recipe(const std::string& path, const std::string& cell);

// Cross-checks the recipe against the schematic; throws with the file named.
void check_recipe(const Recipe& recipe, const Circuit& circuit);

}  // namespace ocring
