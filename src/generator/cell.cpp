// -----------------------------------------------------------------------------
// cell.cpp  cell problem: devices, nets and pairs for the solver
// -----------------------------------------------------------------------------
#include "cell.h"

#include <algorithm>

namespace ocring {

const std::string& Cell::net_of(int device, Terminal t) const {
  const Device& d = circuit.devices[device];
  switch (t) {
    case Terminal::Gate: return d.gate;
    case Terminal::Source: return d.source;
    case Terminal::Drain: return d.drain;
  }
  return d.gate;
}

bool Cell::home_rail(const std::string& net, Polarity row) const {
  return (row == Polarity::N && net == recipe.ground) || (row == Polarity::P && net == recipe.power);
}

bool Cell::riser(const std::string& net, Polarity row) const {
  return contacted(net) && !home_rail(net, row);
}

Cell make_cell(const Template& tech, const Circuit& schematic, const Recipe& recipe) {
  Cell cell;
  cell.name = schematic.name;
  cell.schematic = schematic;
  cell.circuit = schematic;
  cell.circuit.devices.clear();
  cell.recipe = recipe;
  const std::string where = "cell " + cell.name;
  const Circuit& circuit = cell.circuit;

  // device checks, and fingers of one island for a device above the cap
  const Coord min_width = 2 * tech.rule("Cnt.a") + tech.rule("Cnt.c");
  for (const Device& d : schematic.devices) {
    std::string at = schematic.path + ":" + std::to_string(d.line) + ": " + where + ", device " + d.name;
    if (d.length != tech.gate_length)
      throw Error(at + " has l = " + std::to_string(d.length) + " nm; the template draws only " +
                  std::to_string(tech.gate_length) + " nm gates");
    if (d.fingers != 1 || d.multiplier != 1)
      throw Error(at + " has ng or m above 1; write parallel devices out one by one");
    if (d.width % tech.grid != 0)
      throw Error(at + " has a width off the " + std::to_string(tech.grid) + " nm grid");
    if (d.source == d.drain) throw Error(at + " has its source and drain on one net");
    Coord cap = d.polarity == Polarity::N ? tech.nmos_width_max : tech.pmos_width_max;
    if (d.width > cap && !recipe.folding)
      throw Error(at + " is " + std::to_string(d.width) + " nm wide, above the island cap of " +
                  std::to_string(cap) + " nm, and the recipe forbids folding");
    Coord count = (d.width + cap - 1) / cap;
    Coord base = d.width / count / tech.grid * tech.grid;
    Coord extra = (d.width - base * count) / tech.grid;  // grid steps left over, one to each first finger
    if (base < min_width)
      throw Error(at + " is " + std::to_string(d.width) + " nm wide, below the " +
                  std::to_string(min_width) + " nm that a contact row needs in each of its " +
                  std::to_string(count) + " fingers");
    std::vector<int> group;
    for (Coord k = 0; k < count; ++k) {
      Device finger = d;
      finger.width = base + (k < extra ? tech.grid : 0);
      if (count > 1) finger.name = d.name + ".f" + std::to_string(k + 1);
      group.push_back(static_cast<int>(cell.circuit.devices.size()));
      (d.polarity == Polarity::N ? cell.nmos : cell.pmos).push_back(group.back());
      cell.circuit.devices.push_back(finger);
    }
    if (count > 1) cell.fingers.push_back(group);
  }
  if (cell.nmos.empty() || cell.pmos.empty())
    throw Error(where + ": both rows need at least one device");

  // nets
  for (const std::string& name : circuit.nets()) {
    NetInfo info;
    info.name = name;
    info.rail = name == recipe.power || name == recipe.ground;
    info.pin = recipe.pin(name) != nullptr;
    cell.nets[name] = info;
  }
  for (const Device& d : circuit.devices)
    if (cell.nets[d.gate].rail)
      throw Error(circuit.path + ":" + std::to_string(d.line) + ": " + where + ", device " + d.name +
                  " has its gate on a rail, which the template does not route");

  // stack nodes: two source or drain terminals in one row and nothing else
  std::map<std::string, int> diffusion_count, gate_count;
  std::map<std::string, std::set<Polarity>> rows;
  for (const Device& d : circuit.devices) {
    ++diffusion_count[d.source];
    ++diffusion_count[d.drain];
    ++gate_count[d.gate];
    rows[d.source].insert(d.polarity);
    rows[d.drain].insert(d.polarity);
  }
  for (auto& [name, info] : cell.nets) {
    if (info.rail || info.pin) continue;
    info.series = diffusion_count[name] == 2 && gate_count[name] == 0 && rows[name].size() == 1;
  }
  for (const Device& d : circuit.devices)
    for (const std::string& n : {d.source, d.drain})
      if (cell.nets[n].rail && !cell.home_rail(n, d.polarity))
        throw Error(circuit.path + ":" + std::to_string(d.line) + ": " + where + ", device " + d.name +
                    " connects " + n + " in the other row, which the template does not route");

  // channel nets: every signal net with a gate or a contact
  for (auto& [name, info] : cell.nets)
    if (!info.rail && !info.series && name != recipe.power && name != recipe.ground)
      info.channel = gate_count[name] > 0 || diffusion_count[name] > 0;

  // sensitive pairs; a stack node is labelled on its own diffusion
  for (const SensitivePair& pair : recipe.pairs) {
    PairSides p;
    p.phase = pair.phase;
    for (int s = 0; s < 2; ++s)
      for (const std::string& net : pair.sides[s]) p.sides[s].insert(net);
    cell.pairs.push_back(p);
  }
  return cell;
}

}  // namespace ocring
