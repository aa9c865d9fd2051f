// -----------------------------------------------------------------------------
// recipe.h  cell recipe: pins, storage nodes and sensitive pairs
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice.h"

namespace ocring {

enum class Direction { Input, Output, Power, Ground };

struct Pin {
  std::string name;
  Direction direction;
};

struct Recipe {
  std::string name;
  std::string path;
  std::string function;
  std::vector<Pin> pins;  // signal pins, in the recipe's order
  std::string power = "VDD";
  std::string ground = "VSS";
  std::vector<std::string> storage_nodes;
  std::map<std::string, std::vector<std::string>> joined;  // node -> nets joined in hold
  std::vector<std::pair<std::string, std::string>> pairs;
  std::optional<double> width_work, spacing_work, wiring_work, route_work;

  const Pin* pin(const std::string& net) const;
  // the node and every net joined to it
  std::vector<std::string> group(const std::string& node) const;
};

Recipe read_recipe(const std::string& path, const std::string& cell);

// Cross-checks the recipe against the schematic; throws with the file named.
void check_recipe(const Recipe& recipe, const Circuit& circuit);

}  // namespace ocring
