// -----------------------------------------------------------------------------
// main.cpp  ocring command line
// -----------------------------------------------------------------------------
#include <iostream>

#include <CLI/CLI.hpp>

#include "characterise.h"
#include "constraint_load.h"
#include "datasheet.h"
#include "generate.h"
#include "qcrit.h"
#include "race.h"
#include "verilog.h"

int main(int argc, char** argv) {
  CLI::App app{"ocring: hardened SG13G2 cell generator"};
  app.require_subcommand(1);
  ocring::Sources sources;
  std::vector<std::string> cells;

  CLI::App* generate = app.add_subcommand("generate", "place and route cells, write GDS, LEF and CDL");
  generate->add_option("names", cells, "cell names")->required();
  generate->add_option("--cells", sources.cells, "folder of schematics and recipes");
  generate->add_option("--template", sources.tech, "row template");
  generate->add_option("--out", sources.out, "output folder");

  CLI::App* library = app.add_subcommand("library", "write the site LEF and the library CDL");
  library->add_option("names", cells, "cell names")->required();
  library->add_option("--cells", sources.cells, "folder of schematics and recipes");
  library->add_option("--template", sources.tech, "row template");
  library->add_option("--out", sources.out, "output folder");

  ocring::CharacteriseOptions timing;
  CLI::App* characterise = app.add_subcommand("characterise", "ngspice tables of extracted cells into Liberty");
  characterise->add_option("names", timing.cells, "cell names")->required();
  characterise->add_option("-j,--jobs", timing.jobs, "ngspice runs side by side");
  characterise->add_option("--corner", timing.corners, "corners of the settings, all by default");
  characterise->add_option("--cells", timing.cells_folder, "folder of schematics and recipes");
  characterise->add_option("--extracted", timing.extracted, "folder of extracted netlists");
  characterise->add_option("--lef", timing.lef, "folder of cell LEF");
  characterise->add_option("--work", timing.work, "folder of run folders");
  characterise->add_option("--out", timing.out, "Liberty folder");
  characterise->add_option("--settings", timing.settings, "corners, indices and search settings");

  std::string liberty = "build/lib/ocring_tt_1p20V_25C.lib";
  std::string verilog_out = "build/verilog";
  std::string cells_folder = "cells";
  CLI::App* verilog = app.add_subcommand("verilog", "cell Verilog with specify delays from Liberty");
  verilog->add_option("names", cells, "cell names")->required();
  verilog->add_option("--liberty", liberty, "typical Liberty");
  verilog->add_option("--cells", cells_folder, "folder of hand-written bodies");
  verilog->add_option("--out", verilog_out, "output folder");

  ocring::RaceOptions race;
  CLI::App* race_bench = app.add_subcommand("race", "signoff bench: flip-flop race at the Liberty hold time");
  race_bench->add_option("name", race.cell, "cell name")->required();
  race_bench->add_option("--liberty-folder", race.liberty_folder, "folder of the corners' Liberty");
  race_bench->add_option("--settings", race.settings, "corners and their Liberty names");
  race_bench->add_option("--cells", race.cells_folder, "folder of recipes");

  ocring::ConstraintLoadOptions load;
  std::vector<std::string> load_cells;
  CLI::App* load_bench =
      app.add_subcommand("constraint-load", "signoff bench: storage cells' constraints with Q at its max_capacitance");
  load_bench->add_option("names", load_cells, "cell names, the three storage cells by default");
  load_bench->add_option("-j,--jobs", load.jobs, "ngspice runs side by side");
  load_bench->add_option("--liberty-folder", load.liberty_folder, "folder of the corners' Liberty");
  load_bench->add_option("--settings", load.settings, "corners and their Liberty names");
  load_bench->add_option("--cells", load.cells_folder, "folder of recipes");

  ocring::DatasheetOptions datasheet;
  CLI::App* datapoint = app.add_subcommand("datasheet", "datasheet table of ocring and kit cells at one table point");
  datapoint->add_option("--corner", datasheet.corner, "tt or ss")->check(CLI::IsMember({"tt", "ss"}));
  datapoint->add_option("--out", datasheet.out, "reStructuredText file, doc/tables/datapoint_CORNER.rst by default");
  datapoint->add_option("--liberty-folder", datasheet.liberty_folder, "folder of the corners' Liberty");
  datapoint->add_option("--settings", datasheet.settings, "corners and their Liberty names");

  ocring::QcritOptions qcrit;
  CLI::App* qcrit_bench = app.add_subcommand("qcrit", "signoff bench: critical charge of every storage node beside the kit's");
  qcrit_bench->add_option("-j,--jobs", qcrit.jobs, "ngspice runs side by side");
  qcrit_bench->add_option("--cells", qcrit.cells_folder, "folder of recipes");
  qcrit_bench->add_option("--kit-nodes", qcrit.kit_nodes, "storage nodes of the kit cells");
  qcrit_bench->add_option("--config", qcrit.config, "signoff configuration for signoff extract");
  qcrit_bench->add_option("--extracted", qcrit.extracted, "folder of extracted netlists");

  CLI11_PARSE(app, argc, argv);
  try {
    if (characterise->parsed()) {
      ocring::characterise(timing);
      return 0;
    }
    if (verilog->parsed()) {
      ocring::write_verilog(liberty, cells, cells_folder, verilog_out);
      return 0;
    }
    if (qcrit_bench->parsed()) {
      ocring::run_qcrit(qcrit);
      return 0;
    }
    if (race_bench->parsed()) {
      ocring::race(race);
      return 0;
    }
    if (load_bench->parsed()) {
      if (!load_cells.empty()) load.cells = load_cells;
      ocring::constraint_load(load);
      return 0;
    }
    if (datapoint->parsed()) {
      ocring::write_datasheet(datasheet);
      return 0;
    }
    ocring::Template tech = ocring::load_template(sources.tech);
    if (generate->parsed()) {
      for (const std::string& name : cells) {
        ocring::Generated g = ocring::build_cell(tech, sources, name);
        ocring::write_cell(tech, sources, g);
        std::cout << name << ": " << g.placement.sites << " sites, " << ocring::to_um(g.layout.width) << " x "
                  << ocring::to_um(g.layout.height) << " um";
        if (!g.cell.pairs.empty()) std::cout << ", pair spacing planned " << ocring::to_um(g.placement.pair_spacing_target) << " um";
        std::cout << "\n";
      }
    } else if (library->parsed()) {
      ocring::write_library(tech, sources, cells);
    }
  } catch (const ocring::Error& error) {
    std::cerr << "ocring: " << error.what() << "\n";
    return 1;
  } catch (const std::exception& error) {
    std::cerr << "ocring: internal error: " << error.what() << "\n";
    return 2;
  }
  return 0;
}
