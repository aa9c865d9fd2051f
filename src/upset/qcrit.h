// -----------------------------------------------------------------------------
// qcrit.h  critical charge of storage nodes
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "ngspice.h"

namespace ocring {

// A storage node and the clock level at which it holds.
struct UpsetNode {
  std::string net;
  std::string clock;
  int clock_level = 0;
};

// A cell under the upset bench: its subcircuit, how it holds, and the nets
// to inject.
struct UpsetTarget {
  std::string cell;
  std::string netlist;             // file with the subcircuit
  std::vector<std::string> ports;  // in the subcircuit's order
  std::string power = "VDD";
  std::string ground = "VSS";
  std::string output;              // judged pin
  std::string data;                // follows the stored level; empty for none
  std::map<std::string, int> ties; // inputs held at a level
  std::map<std::string, int> state;  // nets while the output is 1
  std::vector<UpsetNode> nodes;
};

struct UpsetCase {
  UpsetNode node;
  int stored = 0;      // output level held
  int node_level = 0;  // level of the injected net
};

struct UpsetResult {
  std::string cell;
  UpsetCase at;
  std::optional<double> charge;  // fC, the middle of the last bracket; empty where the node holds at the top of the range
};

struct UpsetSettings {
  double rise = 5e-3;           // ns
  double fall = 50e-3;          // ns
  double first_range = 64;      // fC
  double wide_range = 200;      // fC
  int steps = 11;               // bisection steps after the bracket
  double inject_at = 0.5;       // ns
  double judge_after = 2.0;     // ns after the pulse starts
  double max_step = 0.005;      // ns
  double settled = 0.1;         // share of VDD from a rail
};

// The kit cells' targets as written down in the kit node file.
std::vector<UpsetTarget> read_kit_targets(const std::string& path, const std::string& extracted);

// An ocring cell's target from its recipe: every net of its pair table in
// each phase, and its state table. The netlist file holds the subcircuit.
UpsetTarget recipe_target(const std::string& cells_folder, const std::string& cell, const std::string& netlist);

std::vector<UpsetCase> upset_cases(const UpsetTarget& target);

// A current source from one node to another whose integral is `charge` (fC).
std::string injection_source(const std::string& name, const std::string& from, const std::string& to, double charge,
                             const UpsetSettings& settings);

// One deck with an instance of the cell for each case, each injected with its
// own charge (fC).
std::string upset_deck(const UpsetTarget& target, const std::vector<UpsetCase>& cases,
                       const std::vector<double>& charges, const std::string& header, double vdd,
                       const UpsetSettings& settings);

// Bisects the critical charge of every case of the target, all cases of a
// round in one deck.
std::vector<UpsetResult> critical_charges(const Ngspice& ngspice, const UpsetTarget& target, const std::string& header,
                                          double vdd, const UpsetSettings& settings, const std::string& folder);

// The case with the least charge; a case above the range is stronger than
// any number. Throws where every case is above the range.
const UpsetResult& weakest(const std::vector<UpsetResult>& results);

std::string upset_name(const UpsetResult& result);

struct QcritOptions {
  std::string cells_folder = "cells";
  std::string kit_nodes = "upset/kit_nodes.toml";
  std::string config = "signoff/ocring.toml";
  std::string extracted = "build/extracted";
  int jobs = 2;
};

// The signoff bench: reads SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER,
// SIGNOFF_NETLIST (the ocring cells) and SIGNOFF_DIR, extracts the kit
// cells, and prints every figure.
void run_qcrit(const QcritOptions& options);

}  // namespace ocring
