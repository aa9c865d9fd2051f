// -----------------------------------------------------------------------------
// qcrit.cpp  critical charge of storage nodes
// -----------------------------------------------------------------------------
#include "qcrit.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <mutex>
#include <set>
#include <sstream>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <toml++/toml.hpp>

#include "recipe.h"
#include "template.h"
#include "text.h"

namespace ocring {

namespace fs = std::filesystem;

namespace {

// every net a netlist's subcircuit names, in lower case
std::set<std::string> subckt_nets(const std::string& path, const std::string& cell) {
  std::set<std::string> nets;
  std::istringstream lines(read_text(path, "netlist"));
  std::string line;
  bool inside = false;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string first;
    if (!(words >> first)) continue;
    std::string keyword = lower(first);
    if (keyword == ".subckt") {
      std::string name;
      words >> name;
      inside = name == cell;
      for (std::string port; inside && words >> port;) nets.insert(lower(port));
      continue;
    }
    if (keyword == ".ends") inside = false;
    if (!inside || first[0] == '*') continue;
    // device lines: every word before the first parameter, model aside
    std::vector<std::string> fields{first};
    for (std::string word; words >> word && word.find('=') == std::string::npos;) fields.push_back(word);
    char kind = static_cast<char>(std::tolower(first[0]));
    size_t terminals = kind == 'x' ? fields.size() - 2 : (kind == 'c' || kind == 'r') ? 2 : 0;
    for (size_t k = 1; k <= terminals && k < fields.size(); ++k) nets.insert(lower(fields[k]));
  }
  return nets;
}

UpsetNode parse_phase(const std::string& net, const std::string& phase, const std::string& where) {
  std::istringstream words(phase);
  UpsetNode node;
  node.net = net;
  std::string equals, level, rest;
  if (!(words >> node.clock >> equals >> level) || (words >> rest) || equals != "=" || (level != "0" && level != "1"))
    throw Error(where + ": phase \"" + phase + "\" is not written as PIN = 0 or PIN = 1");
  node.clock_level = level == "1";
  return node;
}

void check_target(const UpsetTarget& target, const std::string& where) {
  std::set<std::string> nets = subckt_nets(target.netlist, target.cell);
  auto has = [&](const std::string& net) { return nets.count(lower(net)) > 0; };
  auto port = [&](const std::string& pin) {
    return std::find(target.ports.begin(), target.ports.end(), pin) != target.ports.end();
  };
  if (!port(target.output)) throw Error(where + ": output " + target.output + " is not a port of " + target.cell);
  if (!target.data.empty() && !port(target.data)) throw Error(where + ": data " + target.data + " is not a port");
  for (const auto& [pin, level] : target.ties)
    if (!port(pin)) throw Error(where + ": tie " + pin + " is not a port of " + target.cell);
  for (const auto& [net, level] : target.state)
    if (!has(net)) throw Error(where + ": state net " + net + " is missing from " + target.netlist);
  if (target.nodes.empty()) throw Error(where + ": " + target.cell + " has no node to inject");
  for (const UpsetNode& node : target.nodes) {
    if (!has(node.net)) throw Error(where + ": node " + node.net + " is missing from " + target.netlist);
    if (!target.state.count(node.net))
      throw Error(where + ": node " + node.net + " has no level in the state table of " + target.cell);
    if (!port(node.clock)) throw Error(where + ": phase pin " + node.clock + " is not a port of " + target.cell);
  }
}

}  // namespace

// -----------------------------------------------------------------------------
// Targets
// -----------------------------------------------------------------------------
std::vector<UpsetTarget> read_kit_targets(const std::string& path, const std::string& extracted) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
  }
  const toml::array* cells = root["cell"].as_array();
  if (!cells || cells->empty()) throw Error(path + ": no [[cell]]");
  std::vector<UpsetTarget> targets;
  for (const toml::node& node : *cells) {
    const toml::table& table = *node.as_table();
    std::string where = path + ":" + std::to_string(table.source().begin.line);
    static const std::set<std::string> known{"name", "output", "data", "ties", "state", "node"};
    for (const auto& [key, value] : table)
      if (!known.count(std::string(key.str()))) throw Error(where + ": unknown key " + std::string(key.str()));
    UpsetTarget target;
    target.cell = table["name"].value_or(std::string());
    target.output = table["output"].value_or(std::string());
    target.data = table["data"].value_or(std::string());
    if (target.cell.empty() || target.output.empty()) throw Error(where + ": a cell needs name and output");
    for (const char* group : {"ties", "state"}) {
      const toml::table* levels = table[group].as_table();
      if (!levels) {
        if (std::string(group) == "state") throw Error(where + ": " + target.cell + " needs its state");
        continue;
      }
      for (const auto& [key, value] : *levels) {
        auto level = value.is_integer() ? value.value<int64_t>() : std::nullopt;
        if (!level || (*level != 0 && *level != 1))
          throw Error(where + ": " + std::string(group) + "." + std::string(key.str()) + " must be 0 or 1");
        (std::string(group) == "ties" ? target.ties : target.state)[std::string(key.str())] = static_cast<int>(*level);
      }
    }
    const toml::array* nodes = table["node"].as_array();
    if (!nodes) throw Error(where + ": " + target.cell + " needs [[cell.node]] entries");
    for (const toml::node& entry : *nodes) {
      const toml::table* fields = entry.as_table();
      auto net = fields ? (*fields)["net"].value<std::string>() : std::nullopt;
      auto phase = fields ? (*fields)["phase"].value<std::string>() : std::nullopt;
      if (!net || !phase) throw Error(where + ": a node needs net and phase");
      target.nodes.push_back(parse_phase(*net, *phase, where));
    }
    target.netlist = extracted + "/" + target.cell + ".spice";
    target.ports = subckt_ports(read_text(target.netlist, "netlist"), target.cell, target.netlist);
    check_target(target, where);
    targets.push_back(target);
  }
  return targets;
}

UpsetTarget recipe_target(const std::string& cells_folder, const std::string& cell, const std::string& netlist) {
  Recipe recipe = read_recipe(cells_folder + "/" + cell + ".toml", cell);
  if (!recipe.logic || recipe.logic->kind == CellKind::Combinational)
    throw Error(recipe.path + ": " + cell + " stores nothing, so it has no upset target");
  UpsetTarget target;
  target.cell = cell;
  target.netlist = netlist;
  target.ports = subckt_ports(read_text(target.netlist, "netlist"), cell, target.netlist);
  target.power = recipe.power;
  target.ground = recipe.ground;
  target.output = recipe.logic->output;
  target.data = recipe.logic->data;
  target.state = recipe.logic->state;
  if (!recipe.logic->reset.empty()) target.ties[recipe.logic->reset] = 1;
  for (const SensitivePair& pair : recipe.pairs) {
    std::string where = recipe.path + ":" + std::to_string(pair.line);
    for (const auto& side : pair.sides)
      for (const std::string& net : side) {
        bool seen = false;
        for (const UpsetNode& node : target.nodes)
          seen = seen || (node.net == net && node.clock == pair.phase_pin && node.clock_level == pair.phase_value);
        if (!seen) target.nodes.push_back(UpsetNode{net, pair.phase_pin, pair.phase_value});
      }
  }
  check_target(target, recipe.path);
  return target;
}

std::vector<UpsetCase> upset_cases(const UpsetTarget& target) {
  std::vector<UpsetCase> cases;
  for (const UpsetNode& node : target.nodes)
    for (int stored : {1, 0}) {
      int level = target.state.at(node.net);
      cases.push_back(UpsetCase{node, stored, stored ? level : 1 - level});
    }
  return cases;
}

// -----------------------------------------------------------------------------
// Deck
// -----------------------------------------------------------------------------
std::string injection_source(const std::string& name, const std::string& from, const std::string& to, double charge,
                             const UpsetSettings& s) {
  // Q / (tf - tr) x (exp(-t/tf) - exp(-t/tr)) integrates to Q
  std::string t = "max(time-" + plain(s.inject_at * 1e-9) + ",0)";
  return name + " " + from + " " + to + " I=" + plain(charge * 1e-15) + "/(" + plain((s.fall - s.rise) * 1e-9) +
         ")*(exp(-" + t + "/" + plain(s.fall * 1e-9) + ")-exp(-" + t + "/" + plain(s.rise * 1e-9) + "))";
}

std::string upset_deck(const UpsetTarget& target, const std::vector<UpsetCase>& cases,
                       const std::vector<double>& charges, const std::string& header, double vdd,
                       const UpsetSettings& s) {
  if (cases.size() != charges.size()) throw Error("upset deck: one charge a case");
  auto level = [&](int value) { return value ? plain(vdd) : std::string("0"); };
  std::ostringstream deck;
  deck << "* " << target.cell << " critical charge\n" << header << "\n.include " << fs::absolute(target.netlist).string()
       << "\n.param vdd=" << plain(vdd) << "\n\n";

  for (size_t k = 0; k < cases.size(); ++k) {
    const UpsetCase& c = cases[k];
    std::string tag = std::to_string(k);
    std::map<std::string, int> inputs = target.ties;
    inputs[c.node.clock] = c.node.clock_level;
    if (!target.data.empty()) inputs[target.data] = c.stored;

    // supply, inputs and the cell
    deck << "Vdd" << tag << " vdd" << tag << " 0 " << plain(vdd) << "\n";
    for (const auto& [pin, value] : inputs)
      deck << "V" << lower(pin) << tag << " " << lower(pin) << tag << " 0 " << level(value) << "\n";
    deck << "X" << tag;
    for (const std::string& port : target.ports) {
      if (port == target.power) deck << " vdd" << tag;
      else if (port == target.ground) deck << " 0";
      else deck << " " << lower(port) << tag;
    }
    deck << " " << target.cell << "\n";

    // state, with the output on the top-level net
    deck << ".ic";
    for (const auto& [net, value] : target.state) {
      int stored = c.stored ? value : 1 - value;
      std::string node = lower(net) == lower(target.output) ? lower(net) + tag : "x" + tag + "." + lower(net);
      deck << " v(" << node << ")=" << level(stored);
    }
    deck << "\n";

    // charge leaves a node at 1 and enters one at 0
    std::string node = lower(c.node.net) == lower(target.output) ? lower(c.node.net) + tag : "x" + tag + "." + lower(c.node.net);
    deck << injection_source("Binj" + tag, c.node_level ? node : "0", c.node_level ? "0" : node, charges[k], s) << "\n\n";
  }

  double judge = s.inject_at + s.judge_after;
  deck << ".control\n"
       << "tran " << plain(s.max_step / 2) << "n " << plain(judge + 0.1) << "n 0 " << plain(s.max_step) << "n\n";
  for (size_t k = 0; k < cases.size(); ++k) {
    std::string tag = std::to_string(k);
    std::string output = lower(target.output) + tag;
    deck << "let m_before" << tag << " = -1e30\nlet m_after" << tag << " = -1e30\n"
         << "meas tran m_before" << tag << " find v(" << output << ") at=" << plain(s.inject_at * 0.9) << "n\n"
         << "meas tran m_after" << tag << " find v(" << output << ") at=" << plain(judge) << "n\n"
         << "echo \"ocring " << k << " before = $&m_before" << tag << "\"\n"
         << "echo \"ocring " << k << " after = $&m_after" << tag << "\"\n";
  }
  deck << "echo \"ocring end\"\nquit\n.endc\n.end\n";
  return deck.str();
}

// -----------------------------------------------------------------------------
// Bisection
// -----------------------------------------------------------------------------
namespace {

struct Bisection {
  double low = 0, high = 0;  // holds at low, flips at high, once bracketed
  bool bracketed = false;
  bool above = false;        // holds at the top of the range
  int steps = 0;
  std::vector<double> pending;
};

}  // namespace

std::vector<UpsetResult> critical_charges(const Ngspice& ngspice, const UpsetTarget& target, const std::string& header,
                                          double vdd, const UpsetSettings& s, const std::string& folder) {
  std::vector<UpsetCase> cases = upset_cases(target);
  std::vector<Bisection> searches(cases.size());
  for (Bisection& b : searches) b.pending = {0, s.first_range};

  for (int round = 0;; ++round) {
    std::vector<size_t> owners;
    std::vector<UpsetCase> batch;
    std::vector<double> charges;
    for (size_t k = 0; k < searches.size(); ++k)
      for (double charge : searches[k].pending) {
        owners.push_back(k);
        batch.push_back(cases[k]);
        charges.push_back(charge);
      }
    if (batch.empty()) break;
    if (round > 2 * s.steps + 4) throw Error(target.cell + ": critical-charge search did not finish");

    std::string deck = upset_deck(target, batch, charges, header, vdd, s);
    SpiceLog log = ngspice.run(folder + "/" + target.cell + "_round" + std::to_string(round), deck);
    for (Bisection& b : searches) b.pending.clear();

    for (size_t n = 0; n < batch.size(); ++n) {
      Bisection& b = searches[owners[n]];
      const UpsetCase& c = batch[n];
      int index = static_cast<int>(n);
      double before = log.at(index, "before"), after = log.at(index, "after");
      if (before < -1e29 || after < -1e29) throw Error(target.cell + ": output not measured in round " + std::to_string(round));
      std::string what = target.cell + " " + c.node.net + " holding " + std::to_string(c.stored);
      if (std::abs(before - c.stored * vdd) > s.settled * vdd)
        throw Error(what + ": the output does not hold its level before the pulse (" + plain(before) + " V)");
      // a node near its critical charge can still be between the rails, which
      // counts as holding, as only an output settled at the other rail flips
      bool flipped = std::abs(after - (1 - c.stored) * vdd) < s.settled * vdd;
      double charge = charges[n];
      if (charge == 0) {
        if (flipped) throw Error(what + ": flips with no charge");
        continue;
      }
      if (!b.bracketed) {
        if (flipped) {
          b.bracketed = true;
          b.high = charge;
          b.low = charge == s.first_range ? 0 : s.first_range;
        } else if (charge < s.wide_range) {
          b.pending = {s.wide_range};
          continue;
        } else {
          b.above = true;
          continue;
        }
      } else if (flipped) {
        b.high = charge;
      } else {
        b.low = charge;
      }
      if (b.steps < s.steps) {
        ++b.steps;
        b.pending = {(b.low + b.high) / 2};
      }
    }
  }

  std::vector<UpsetResult> results;
  for (size_t k = 0; k < cases.size(); ++k) {
    UpsetResult result{target.cell, cases[k], std::nullopt};
    if (!searches[k].above) result.charge = (searches[k].low + searches[k].high) / 2;
    results.push_back(result);
  }
  return results;
}

const UpsetResult& weakest(const std::vector<UpsetResult>& results) {
  const UpsetResult* least = nullptr;
  for (const UpsetResult& result : results)
    if (result.charge && (!least || *result.charge < *least->charge)) least = &result;
  if (!least) throw Error("every node holds at the top of the range, so there is no weakest node");
  return *least;
}

std::string upset_name(const UpsetResult& r) {
  return r.cell + "_" + r.at.node.net + "_holds" + std::to_string(r.at.node_level) + "_" + r.at.node.clock +
         std::to_string(r.at.node.clock_level);
}

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
void run_qcrit(const QcritOptions& options) {
  std::string corner = bench_variable("SIGNOFF_CORNER");
  double vdd = parse_number(bench_variable("SIGNOFF_VDD"), "SIGNOFF_VDD");
  std::string header = read_text(bench_variable("SIGNOFF_HEADER"), "SIGNOFF_HEADER");
  std::string folder = bench_variable("SIGNOFF_DIR");
  std::string netlist = bench_variable("SIGNOFF_NETLIST");

  // The kit cells are extracted here, and their netlists copied into this
  // run's folder under a lock, as the corners of one signoff run call this
  // command side by side and each extraction rewrites the shared files.
  std::vector<std::string> ocring_cells{"ocring_dlhq_1", "ocring_dfq_1", "ocring_dfrq_1"};
  std::vector<std::string> kit_cells{"sg13g2_dlhq_1", "sg13g2_dfrbp_1"};
  std::string own_netlists = folder + "/kit";
  {
    fs::create_directories(options.extracted);
    fs::create_directories(own_netlists);
    std::string lock_path = options.extracted + "/.qcrit.lock";
    int lock = ::open(lock_path.c_str(), O_CREAT | O_RDWR, 0644);
    if (lock < 0 || ::flock(lock, LOCK_EX) != 0) throw Error("cannot lock " + lock_path);
    std::string command = "signoff extract " + options.config;
    for (const std::string& cell : kit_cells) command += " " + cell;
    command += " > " + folder + "/extract.log 2>&1";
    int status = std::system(command.c_str());
    std::error_code copied;
    for (const std::string& cell : kit_cells) {
      if (status != 0 || copied) break;
      fs::copy_file(options.extracted + "/" + cell + ".spice", own_netlists + "/" + cell + ".spice",
                    fs::copy_options::overwrite_existing, copied);
    }
    ::flock(lock, LOCK_UN);
    ::close(lock);
    if (status != 0) throw Error("signoff extract failed; see " + folder + "/extract.log");
    if (copied) throw Error("cannot copy the kit netlists into " + own_netlists + ": " + copied.message());
  }

  std::vector<UpsetTarget> targets;
  for (const std::string& cell : ocring_cells) targets.push_back(recipe_target(options.cells_folder, cell, netlist));
  std::vector<UpsetTarget> kit = read_kit_targets(options.kit_nodes, own_netlists);
  targets.insert(targets.end(), kit.begin(), kit.end());

  Ngspice ngspice(folder, pdk_root_from_environment());
  UpsetSettings settings;
  std::vector<std::vector<UpsetResult>> results(targets.size());
  std::vector<std::function<void()>> tasks;
  for (size_t k = 0; k < targets.size(); ++k)
    tasks.push_back([&, k]() { results[k] = critical_charges(ngspice, targets[k], header, vdd, settings, "qcrit"); });
  run_pool(options.jobs, tasks);

  // every node, then the ratios
  std::cout << "# critical charge at " << corner << ", fC\n";
  std::map<std::string, const UpsetResult*> weakest_of;
  for (size_t k = 0; k < targets.size(); ++k) {
    for (const UpsetResult& result : results[k]) {
      if (result.charge) std::cout << upset_name(result) << " = " << plain(*result.charge) << "\n";
      else std::cout << "# " << upset_name(result) << " holds at " << plain(settings.wide_range) << " fC, above the range\n";
    }
    weakest_of[targets[k].cell] = &weakest(results[k]);
  }
  // each ratio takes the weakest node of all the ocring cells it names
  auto ratio = [&](const std::string& figure, const std::vector<std::string>& ours, const std::string& kit_cell) {
    std::vector<UpsetResult> candidates;
    for (const std::string& cell : ours) candidates.push_back(*weakest_of.at(cell));
    const UpsetResult& a = weakest(candidates);
    const UpsetResult& b = *weakest_of.at(kit_cell);
    std::cout << "# " << a.cell << " weakest " << upset_name(a) << ", " << kit_cell << " weakest " << upset_name(b) << "\n"
              << figure << " = " << plain(*a.charge / *b.charge) << "\n";
  };
  ratio("latch_ratio", {"ocring_dlhq_1"}, "sg13g2_dlhq_1");
  ratio("flip_flop_ratio", {"ocring_dfq_1", "ocring_dfrq_1"}, "sg13g2_dfrbp_1");
}

}  // namespace ocring
