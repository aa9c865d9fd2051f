// -----------------------------------------------------------------------------
// main.cpp  ocring command line
// -----------------------------------------------------------------------------
#include <iostream>

#include <CLI/CLI.hpp>

#include "generate.h"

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

  CLI11_PARSE(app, argc, argv);
  try {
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
