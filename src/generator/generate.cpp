// -----------------------------------------------------------------------------
// generate.cpp  one cell from schematic and recipe to GDS and LEF
// -----------------------------------------------------------------------------
#include "generate.h"

#include <cmath>
#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "cdl.h"
#include "gds.h"
#include "lef.h"
#include "physical.h"

namespace ocring {

namespace fs = std::filesystem;

namespace {

void write_text(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path);
  if (!out) throw Error(path + ": cannot write");
  out << text;
  if (!out) throw Error(path + ": write failed");
}

Nogood nogood_of(const Placement& p) {
  Nogood n;
  for (const PlacedDevice& d : p.devices) n.flipped.push_back(d.flipped);
  n.track = p.track;
  for (const Island& island : p.islands)
    for (size_t i = 0; i + 1 < island.devices.size(); ++i) n.shared.push_back({island.devices[i], island.devices[i + 1]});
  return n;
}

}  // namespace

Generated build_cell(const Template& tech, const Sources& sources, const std::string& name) {
  std::string schematic = sources.cells + "/" + name + ".spice";
  std::string recipe_path = sources.cells + "/" + name + ".toml";
  Circuit circuit = read_schematic(schematic, name);
  Recipe recipe = read_recipe(recipe_path, name);
  check_recipe(recipe, circuit);

  Generated g;
  if (recipe.mos_free()) {
    g.cell = physical_cell(circuit, recipe);
    g.placement.sites = recipe.sites;
    g.placement.width = recipe.sites * tech.site_width;
    g.layout = physical_layout(tech, g.cell);
    return g;
  }
  g.cell = make_cell(tech, circuit, recipe);
  Budget budget(recipe.work.value_or(tech.work));

  // a placement whose routing fails is refused and the next one is tried
  std::vector<Nogood> refused;
  std::string last;
  for (int attempt = 1; attempt <= tech.attempts; ++attempt) {
    g.attempts = attempt;
    g.placement = place(tech, g.cell, refused, budget);
    try {
      RouteProblem problem = route_problem(tech, g.cell, g.placement);
      g.routing = route(tech, problem, budget);
      g.layout = assemble(tech, g.cell, g.placement, g.routing);
      g.work = budget.spent();
      g.budget = budget.total();
      return g;
    } catch (const Error& error) {
      last = error.what();
      refused.push_back(nogood_of(g.placement));
    }
  }
  throw Error("cell " + name + ", stage route: no routable placement in " + std::to_string(tech.attempts) +
              " attempts (" + budget.describe() + "); last: " + last);
}

void write_cell(const Template& tech, const Sources& sources, const Generated& g) {
  const std::string& name = g.cell.name;
  fs::create_directories(sources.out + "/gds");
  write_gds(tech, g.layout, sources.out + "/gds/" + name + ".gds");
  write_text(sources.out + "/lef/" + name + ".lef", cell_lef(tech, g.cell, g.layout));
  write_text(sources.out + "/netlist/" + name + ".cdl", cell_cdl(g.cell.schematic, g.cell.recipe));

  nlohmann::ordered_json report;
  report["cell"] = name;
  report["sites"] = g.placement.sites;
  report["width_um"] = to_um(g.layout.width);
  report["height_um"] = to_um(g.layout.height);
  report["area_um2"] = to_um(g.layout.width) * to_um(g.layout.height);
  report["pair_spacing_planned_um"] = g.cell.pairs.empty() ? nlohmann::json() : nlohmann::json(to_um(g.placement.pair_spacing_target));
  nlohmann::ordered_json pairs = nlohmann::ordered_json::array();
  std::vector<double> spacings = pair_spacings(tech, g.cell, g.placement);
  for (size_t i = 0; i < g.cell.pairs.size(); ++i) {
    const SensitivePair& pair = g.cell.recipe.pairs[i];
    nlohmann::ordered_json sides = nlohmann::ordered_json::array();
    for (const auto& side : pair.sides) sides.push_back(nlohmann::ordered_json(side));
    pairs.push_back({{"phase", pair.phase}, {"sides", sides}, {"least_drawn_um", std::round(spacings[i]) / 1000.0}});
  }
  report["pair_spacing_drawn"] = pairs;
  report["attempts"] = g.attempts;
  report["work"] = g.work;
  report["budget"] = g.budget;
  report["placement_log"] = g.placement.log;
  report["route_log"] = g.routing.log;
  nlohmann::ordered_json devices = nlohmann::ordered_json::array();
  for (size_t d = 0; d < g.cell.circuit.devices.size(); ++d)
    devices.push_back({{"name", g.cell.circuit.devices[d].name},
                       {"gate_x_um", to_um(g.placement.devices[d].gate_x)},
                       {"flipped", g.placement.devices[d].flipped},
                       {"padded", g.placement.devices[d].padded}});
  report["devices"] = devices;
  nlohmann::ordered_json tracks;
  for (const auto& [net, k] : g.routing.track) tracks[net] = to_um(tech.tracks[k]);
  report["tracks_um"] = tracks;
  nlohmann::ordered_json access;
  for (const auto& [net, points] : g.routing.access) {
    nlohmann::ordered_json list = nlohmann::ordered_json::array();
    for (const AccessPoint& a : points) list.push_back({to_um(a.x), to_um(a.y)});
    access[net] = list;
  }
  report["access_um"] = access;
  report["seed"] = tech.seed;
  report["workers"] = tech.workers;
  write_text(sources.out + "/report/" + name + ".json", report.dump(2) + "\n");
}

void write_library(const Template& tech, const Sources& sources, const std::vector<std::string>& cells) {
  write_text(sources.out + "/lef/" + tech.site + ".lef", site_lef(tech));
  std::string cdl = "* ocring library netlist, written by ocring library from cells/*.spice\n";
  for (const std::string& name : cells) {
    Circuit circuit = read_schematic(sources.cells + "/" + name + ".spice", name);
    Recipe recipe = read_recipe(sources.cells + "/" + name + ".toml", name);
    check_recipe(recipe, circuit);
    cdl += "\n" + cell_cdl(circuit, recipe);
  }
  write_text(sources.out + "/netlist/ocring.cdl", cdl);
}

}  // namespace ocring
