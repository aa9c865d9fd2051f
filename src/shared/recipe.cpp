// -----------------------------------------------------------------------------
// recipe.cpp  cell recipe: pins, storage nodes and sensitive pairs
// -----------------------------------------------------------------------------
#include "recipe.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "logic.h"
#include "template.h"

namespace ocring {

const Pin* Recipe::pin(const std::string& net) const {
  for (const Pin& p : pins)
    if (p.name == net) return &p;
  return nullptr;
}

std::vector<std::string> Recipe::pair_nets() const {
  std::set<std::string> all;
  for (const SensitivePair& pair : pairs)
    for (const auto& side : pair.sides) all.insert(side.begin(), side.end());
  return {all.begin(), all.end()};
}

namespace {

// "file:line: " of a node of the recipe
std::string at(const std::string& path, const toml::node& node) {
  return path + ":" + std::to_string(node.source().begin.line) + ": ";
}

std::vector<std::string> strings(const toml::node* node, const std::string& where,
                                 const std::string& path) {
  std::vector<std::string> out;
  if (!node) return out;
  const toml::array* array = node->as_array();
  if (!array) throw Error(at(path, *node) + where + " must be an array of strings");
  for (const toml::node& item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw Error(at(path, item) + where + " must be an array of strings");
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

  static const std::set<std::string> known_tables{"cell", "pins", "pair", "solver", "logic"};
  for (const auto& [key, value] : root)
    if (!known_tables.count(std::string(key.str())))
      throw Error(path + ": unknown table or key " + std::string(key.str()));

  Recipe recipe;
  recipe.path = path;
  auto name = root["cell"]["name"].value<std::string>();
  if (!name) throw Error(path + ": [cell] needs name");
  if (*name != cell) throw Error(path + ": names cell " + *name + ", expected " + cell);
  recipe.name = *name;
  static const std::set<std::string> cell_keys{"name", "function", "power", "ground", "folding", "sharing", "class", "sites"};
  if (const toml::table* head = root["cell"].as_table())
    for (const auto& [key, value] : *head)
      if (!cell_keys.count(std::string(key.str()))) throw Error(at(path, value) + "unknown key cell." + std::string(key.str()));
  recipe.function = root["cell"]["function"].value_or(std::string());
  recipe.power = root["cell"]["power"].value_or(std::string("VDD"));
  recipe.ground = root["cell"]["ground"].value_or(std::string("VSS"));
  for (const char* key : {"folding", "sharing"})
    if (const toml::node* node = root["cell"][key].node()) {
      auto flag = node->value<bool>();
      if (!node->is_boolean() || !flag) throw Error(at(path, *node) + "cell." + key + " must be true or false");
      (std::string(key) == "folding" ? recipe.folding : recipe.sharing) = *flag;
    }

  // MOS-free cells: a class, a width in sites and nothing that needs a device
  if (const toml::node* kind = root["cell"]["class"].node()) {
    auto text = kind->value<std::string>();
    if (text && *text == "core") recipe.cell_class = CellClass::Core;
    else if (text && *text == "spacer") recipe.cell_class = CellClass::Spacer;
    else if (text && *text == "welltap") recipe.cell_class = CellClass::Welltap;
    else throw Error(at(path, *kind) + "cell.class must be core, spacer or welltap");
  }
  if (const toml::node* sites = root["cell"]["sites"].node()) {
    auto count = sites->is_integer() ? sites->value<int64_t>() : std::nullopt;
    if (!recipe.mos_free()) throw Error(at(path, *sites) + "cell.sites belongs to a spacer or welltap cell; a core cell's width is placed");
    if (!count || *count < 1 || *count > 64) throw Error(at(path, *sites) + "cell.sites must be a whole number of sites from 1 to 64");
    recipe.sites = static_cast<int>(*count);
  }
  if (recipe.mos_free()) {
    std::string where = recipe.name + " is a cell with no MOS, so ";
    if (recipe.sites == 0) throw Error(at(path, *root["cell"].node()) + where + "it needs cell.sites");
    for (const char* key : {"folding", "sharing"})
      if (const toml::node* node = root["cell"][key].node())
        throw Error(at(path, *node) + where + "cell." + key + ", which concerns devices, does not apply");
    for (const char* table : {"pins", "pair", "logic", "solver"})
      if (const toml::node* node = root.get(table))
        throw Error(at(path, *node) + where + "[" + table + "], which names pins, nets or devices, does not apply");
  }

  // pins in file order
  if (const toml::table* pins = root["pins"].as_table()) {
    for (const auto& [key, value] : *pins) {
      auto direction = value.value<std::string>();
      if (!direction) throw Error(at(path, value) + "pin " + std::string(key.str()) + " needs a direction");
      Pin pin{std::string(key.str()), Direction::Input};
      if (*direction == "input") pin.direction = Direction::Input;
      else if (*direction == "output") pin.direction = Direction::Output;
      else throw Error(at(path, value) + "pin " + pin.name + " has direction " + *direction + " (input or output)");
      recipe.pins.push_back(pin);
    }
  }

  // sensitive pairs, each with its phase and two sides
  if (const toml::node* table = root.get("pair")) {
    const toml::array* entries = table->as_array();
    if (!entries || !entries->is_array_of_tables()) throw Error(at(path, *table) + "pair must be an array of tables ([[pair]])");
    for (const toml::node& entry_node : *entries) {
      const toml::table& entry = *entry_node.as_table();
      SensitivePair pair;
      pair.line = static_cast<int>(entry.source().begin.line);
      for (const auto& [key, value] : entry) {
        std::string k(key.str());
        if (k != "phase" && k != "sides") throw Error(at(path, value) + "unknown key pair." + k);
      }
      auto phase = entry["phase"].value<std::string>();
      if (!phase) throw Error(at(path, entry) + "a pair needs its phase, for example \"CLK = 1\"");
      pair.phase = *phase;
      std::istringstream words(*phase);
      std::string equals, value, rest;
      if (!(words >> pair.phase_pin >> equals >> value) || (words >> rest) || equals != "=" ||
          (value != "0" && value != "1"))
        throw Error(at(path, entry) + "phase \"" + *phase + "\" is not written as PIN = 0 or PIN = 1");
      pair.phase_value = value == "1" ? 1 : 0;
      const toml::array* sides = entry["sides"].as_array();
      if (!sides || sides->size() != 2)
        throw Error(at(path, entry) + "a pair needs sides = [[nets of one side], [nets of the other]]");
      for (int s = 0; s < 2; ++s) {
        pair.sides[s] = strings(sides->get(s), "pair.sides", path);
        if (pair.sides[s].empty()) throw Error(at(path, entry) + "a side of a pair names no net");
      }
      recipe.pairs.push_back(pair);
    }
  }

  // solver budget for this cell
  if (const toml::table* solver = root["solver"].as_table()) {
    for (const auto& [key, value] : *solver) {
      std::string k(key.str());
      if (k == "work") {
        auto number = value.value<double>();
        if (!number || *number <= 0) throw Error(at(path, value) + "solver.work must be a positive number");
        recipe.work = *number;
      } else if (k == "sites") {
        auto number = value.value_exact<int64_t>();
        if (!number || *number < 1 || *number > 64)
          throw Error(at(path, value) + "solver.sites must be a whole number of sites from 1 to 64");
        recipe.width_limit = static_cast<int>(*number);
      } else {
        throw Error(at(path, value) + "unknown key solver." + k);
      }
    }
  }
  // logic
  if (const toml::table* logic = root["logic"].as_table()) {
    Logic out;
    out.line = static_cast<int>(logic->source().begin.line);
    static const std::set<std::string> known{"kind", "output", "function", "clock", "data", "reset",
                                             "clock_max_transition", "state"};
    for (const auto& [key, value] : *logic)
      if (!known.count(std::string(key.str()))) throw Error(at(path, value) + "unknown key logic." + std::string(key.str()));
    std::string kind = (*logic)["kind"].value_or(std::string());
    if (kind == "combinational") out.kind = CellKind::Combinational;
    else if (kind == "latch") out.kind = CellKind::Latch;
    else if (kind == "flip_flop") out.kind = CellKind::FlipFlop;
    else throw Error(at(path, *logic) + "logic.kind must be combinational, latch or flip_flop");
    out.output = (*logic)["output"].value_or(std::string());
    out.function = (*logic)["function"].value_or(std::string());
    out.clock = (*logic)["clock"].value_or(std::string());
    out.data = (*logic)["data"].value_or(std::string());
    if (const toml::node* cap = (*logic)["clock_max_transition"].node()) {
      if (!cap->is_number() || !(cap->value<double>().value_or(0) > 0))
        throw Error(at(path, *cap) + "logic.clock_max_transition must be a positive number of ns");
      out.clock_max_transition = *cap->value<double>();
    }
    if (out.output.empty()) throw Error(at(path, *logic) + "logic needs its output");
    bool combinational = out.kind == CellKind::Combinational;
    if (combinational && out.function.empty()) throw Error(at(path, *logic) + "a combinational cell needs logic.function");
    if (!combinational && (out.clock.empty() || out.data.empty()))
      throw Error(at(path, *logic) + "a storage cell needs logic.clock and logic.data");

    // asynchronous clear, always active low
    if (const toml::node* reset = (*logic)["reset"].node()) {
      std::string where = at(path, *reset);
      auto name = reset->value_exact<std::string>();
      bool plain = name && !name->empty() && !std::isdigit(static_cast<unsigned char>((*name)[0]));
      for (char c : name.value_or(std::string()))
        plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
      if (!plain) throw Error(where + "logic.reset must be the name of an input pin, for example \"RESET_B\"");
      if (out.kind != CellKind::FlipFlop)
        throw Error(where + "logic.reset belongs to a flip_flop, not to a " + kind + " cell");
      const Pin* pin = recipe.pin(*name);
      if (!pin || pin->direction != Direction::Input)
        throw Error(where + "logic.reset " + *name + " is not an input pin of " + recipe.name);
      if (*name == out.clock || *name == out.data)
        throw Error(where + "logic.reset " + *name + " is also the cell's clock or data");
      out.reset = *name;
    }
    if (const toml::table* state = (*logic)["state"].as_table()) {
      for (const auto& [key, value] : *state) {
        auto level = value.is_integer() ? value.value<int64_t>() : std::nullopt;
        if (!level || (*level != 0 && *level != 1))
          throw Error(at(path, value) + "logic.state." + std::string(key.str()) + " must be 0 or 1");
        out.state[std::string(key.str())] = static_cast<int>(*level);
      }
    }
    if (!combinational && out.state.empty())
      throw Error(at(path, *logic) + "a storage cell needs logic.state, its storage nets while the output is 1");
    recipe.logic = out;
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

  // a MOS-free cell holds its ports only, every other cell its devices
  if (recipe.mos_free() && !circuit.devices.empty()) {
    const Device& d = circuit.devices.front();
    throw Error(circuit.path + ":" + std::to_string(d.line) + ": " + circuit.name + " is a cell with no MOS (" + where +
                "), yet its schematic holds device " + d.name);
  }
  if (!recipe.mos_free() && circuit.devices.empty())
    throw Error(circuit.path + ":" + std::to_string(circuit.line) + ": .subckt " + circuit.name + " holds no device");

  // bodies tie to the rails
  for (const Device& d : circuit.devices) {
    const std::string& rail = d.polarity == Polarity::N ? recipe.ground : recipe.power;
    if (d.bulk != rail)
      throw Error(circuit.path + ":" + std::to_string(d.line) + ": body of " + d.name + " must be " + rail);
  }

  // logic
  if (recipe.logic) {
    const Logic& logic = *recipe.logic;
    std::string line = where + ":" + std::to_string(logic.line) + ": ";
    const Pin* output = recipe.pin(logic.output);
    if (!output || output->direction != Direction::Output)
      throw Error(line + "logic.output " + logic.output + " is not an output pin");
    for (const std::string* input : {&logic.clock, &logic.data}) {
      if (input->empty()) continue;
      const Pin* pin = recipe.pin(*input);
      if (!pin || pin->direction != Direction::Input) throw Error(line + *input + " is not an input pin");
    }
    for (const auto& [net, level] : logic.state)
      if (!has_net(net)) throw Error(line + "logic.state names " + net + ", which is not a net of " + circuit.path);
    if (logic.kind == CellKind::Combinational) {
      std::vector<std::string> inputs;
      try {
        inputs = function_pins(logic.function);
      } catch (const Error& error) {
        throw Error(line + error.what());
      }
      for (const std::string& input : inputs) {
        const Pin* pin = recipe.pin(input);
        if (!pin || pin->direction != Direction::Input)
          throw Error(line + "logic.function names " + input + ", which is not an input pin");
      }
    }
  }

  // pair table
  for (const SensitivePair& pair : recipe.pairs) {
    std::string line = where + ":" + std::to_string(pair.line) + ": ";
    const Pin* clock = recipe.pin(pair.phase_pin);
    if (!clock || clock->direction != Direction::Input)
      throw Error(line + "phase \"" + pair.phase + "\" names " + pair.phase_pin + ", which is not an input pin");
    std::set<std::string> seen[2];
    for (int s = 0; s < 2; ++s)
      for (const std::string& net : pair.sides[s]) {
        if (!has_net(net)) throw Error(line + "pair net " + net + " is not a net of " + circuit.path);
        if (net == recipe.power || net == recipe.ground)
          throw Error(line + "pair net " + net + " is a rail");
        if (!seen[s].insert(net).second) throw Error(line + "pair net " + net + " is named twice on one side");
      }
    for (const std::string& net : seen[0])
      if (seen[1].count(net)) throw Error(line + "net " + net + " stands on both sides of one pair");
  }
}

}  // namespace ocring
