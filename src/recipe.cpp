// -----------------------------------------------------------------------------
// recipe.cpp  cell recipe: pins, storage nodes and sensitive pairs
// -----------------------------------------------------------------------------
#include "recipe.h"

#include <algorithm>
#include <set>

#include <toml++/toml.hpp>

#include "template.h"

namespace ocring {

const Pin* Recipe::pin(const std::string& net) const {
  for (const Pin& p : pins)
    if (p.name == net) return &p;
  return nullptr;
}

std::vector<std::string> Recipe::group(const std::string& node) const {
  std::vector<std::string> members{node};
  auto it = joined.find(node);
  if (it != joined.end()) members.insert(members.end(), it->second.begin(), it->second.end());
  return members;
}

namespace {

std::vector<std::string> strings(const toml::node* node, const std::string& where,
                                 const std::string& path) {
  std::vector<std::string> out;
  if (!node) return out;
  const toml::array* array = node->as_array();
  if (!array) throw Error(path + ": " + where + " must be an array of strings");
  for (const toml::node& item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw Error(path + ": " + where + " must be an array of strings");
    out.push_back(*text);
  }
  return out;
}

}  // namespace

Recipe read_recipe(const std::string& path, const std::string& cell) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                std::string(error.description()));
  }

  static const std::set<std::string> known_tables{"cell", "pins", "storage", "solver"};
  for (const auto& [key, value] : root)
    if (!known_tables.count(std::string(key.str())))
      throw Error(path + ": unknown table or key " + std::string(key.str()));

  Recipe recipe;
  recipe.path = path;
  auto name = root["cell"]["name"].value<std::string>();
  if (!name) throw Error(path + ": [cell] needs name");
  if (*name != cell) throw Error(path + ": names cell " + *name + ", expected " + cell);
  recipe.name = *name;
  recipe.function = root["cell"]["function"].value_or(std::string());
  recipe.power = root["cell"]["power"].value_or(std::string("VDD"));
  recipe.ground = root["cell"]["ground"].value_or(std::string("VSS"));

  // pins in file order
  if (const toml::table* pins = root["pins"].as_table()) {
    for (const auto& [key, value] : *pins) {
      auto direction = value.value<std::string>();
      if (!direction) throw Error(path + ": pin " + std::string(key.str()) + " needs a direction");
      Pin pin{std::string(key.str()), Direction::Input};
      if (*direction == "input") pin.direction = Direction::Input;
      else if (*direction == "output") pin.direction = Direction::Output;
      else throw Error(path + ": pin " + pin.name + " has direction " + *direction + " (input or output)");
      recipe.pins.push_back(pin);
    }
  }

  // storage
  if (const toml::table* storage = root["storage"].as_table()) {
    for (const auto& [key, value] : *storage) {
      std::string k(key.str());
      if (k != "nodes" && k != "pairs" && k != "joined")
        throw Error(path + ": unknown key storage." + k);
    }
    recipe.storage_nodes = strings(storage->get("nodes"), "storage.nodes", path);
    if (const toml::node* pairs = storage->get("pairs")) {
      const toml::array* array = pairs->as_array();
      if (!array) throw Error(path + ": storage.pairs must be an array of pairs");
      for (const toml::node& item : *array) {
        std::vector<std::string> pair = strings(&item, "storage.pairs", path);
        if (pair.size() != 2) throw Error(path + ": each storage pair names two nodes");
        recipe.pairs.emplace_back(pair[0], pair[1]);
      }
    }
    if (const toml::node* joined = storage->get("joined")) {
      const toml::table* table = joined->as_table();
      if (!table) throw Error(path + ": storage.joined must be a table");
      for (const auto& [key, value] : *table)
        recipe.joined[std::string(key.str())] =
            strings(&value, "storage.joined." + std::string(key.str()), path);
    }
  }

  // solver limits for this cell
  if (const toml::table* solver = root["solver"].as_table()) {
    for (const auto& [key, value] : *solver) {
      std::string k(key.str());
      auto number = value.value<double>();
      if (!number) throw Error(path + ": solver." + k + " is not a number");
      if (k == "width_work") recipe.width_work = *number;
      else if (k == "spacing_work") recipe.spacing_work = *number;
      else if (k == "wiring_work") recipe.wiring_work = *number;
      else if (k == "route_work") recipe.route_work = *number;
      else throw Error(path + ": unknown key solver." + k);
    }
  }
  return recipe;
}

void check_recipe(const Recipe& recipe, const Circuit& circuit) {
  const std::string& where = recipe.path;
  std::vector<std::string> nets = circuit.nets();
  auto has_net = [&](const std::string& n) { return std::binary_search(nets.begin(), nets.end(), n); };
  auto is_port = [&](const std::string& n) {
    return std::find(circuit.ports.begin(), circuit.ports.end(), n) != circuit.ports.end();
  };

  // ports and pins agree
  for (const Pin& pin : recipe.pins)
    if (!is_port(pin.name))
      throw Error(where + ": pin " + pin.name + " is not a port of " + circuit.name + " in " + circuit.path);
  for (const std::string& port : circuit.ports) {
    if (port == recipe.power || port == recipe.ground) continue;
    if (!recipe.pin(port))
      throw Error(where + ": port " + port + " of " + circuit.path + " has no pin in the recipe");
  }
  if (!is_port(recipe.power) || !is_port(recipe.ground))
    throw Error(where + ": " + circuit.name + " must have ports " + recipe.power + " and " + recipe.ground);

  // bodies tie to the rails
  for (const Device& d : circuit.devices) {
    const std::string& rail = d.polarity == Polarity::N ? recipe.ground : recipe.power;
    if (d.bulk != rail)
      throw Error(circuit.path + ":" + std::to_string(d.line) + ": body of " + d.name + " must be " + rail);
  }

  // storage nodes, joined nets and pairs
  for (const std::string& node : recipe.storage_nodes)
    if (!has_net(node))
      throw Error(where + ": storage node " + node + " is not a net of " + circuit.path);
  for (const auto& [node, members] : recipe.joined) {
    if (std::find(recipe.storage_nodes.begin(), recipe.storage_nodes.end(), node) == recipe.storage_nodes.end())
      throw Error(where + ": storage.joined names " + node + ", which is not a storage node");
    for (const std::string& member : members)
      if (!has_net(member))
        throw Error(where + ": joined net " + member + " is not a net of " + circuit.path);
  }
  for (const auto& [a, b] : recipe.pairs) {
    for (const std::string& node : {a, b})
      if (std::find(recipe.storage_nodes.begin(), recipe.storage_nodes.end(), node) == recipe.storage_nodes.end())
        throw Error(where + ": pair member " + node + " is not a storage node");
    if (a == b) throw Error(where + ": pair " + a + ", " + b + " names one node twice");
  }
}

}  // namespace ocring
