// -----------------------------------------------------------------------------
// verilog.cpp  functional Verilog with specify delays from Liberty
// -----------------------------------------------------------------------------
#include "verilog.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "liberty.h"
#include "template.h"

namespace ocring {

namespace {

// -----------------------------------------------------------------------------
// Hand-written body
// -----------------------------------------------------------------------------
struct Body {
  std::string path;
  std::string text;
  std::vector<std::string> ports;
  std::map<std::string, std::string> direction;  // input, output
};

// comments blanked, newlines kept so that offsets and lines still match
std::string without_comments(const std::string& text) {
  std::string out = text;
  for (size_t i = 0; i + 1 < out.size(); ++i) {
    if (out[i] == '/' && out[i + 1] == '/') {
      while (i < out.size() && out[i] != '\n') out[i++] = ' ';
    } else if (out[i] == '/' && out[i + 1] == '*') {
      size_t end = out.find("*/", i + 2);
      end = end == std::string::npos ? out.size() : end + 2;
      for (; i < end; ++i)
        if (out[i] != '\n') out[i] = ' ';
      --i;
    }
  }
  return out;
}

bool identifier(const std::string& word) {
  if (word.empty() || std::isdigit(static_cast<unsigned char>(word[0]))) return false;
  for (char c : word)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  return true;
}

std::vector<std::string> words_of(const std::string& text) {
  std::vector<std::string> out;
  std::string word;
  for (char c : text) {
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$' || c == '`') {
      word += c;
    } else {
      if (!word.empty()) out.push_back(word);
      word.clear();
      if (!std::isspace(static_cast<unsigned char>(c))) out.push_back(std::string(1, c));
    }
  }
  if (!word.empty()) out.push_back(word);
  return out;
}

Body read_body(const std::string& path, const std::string& cell) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw Error(path + ": cannot open the cell's Verilog body");
  std::ostringstream text;
  text << file.rdbuf();

  Body body;
  body.path = path;
  body.text = text.str();
  std::vector<std::string> words = words_of(without_comments(body.text));

  // module header
  auto module = std::find(words.begin(), words.end(), "module");
  if (module == words.end()) throw Error(path + ": no module");
  if (std::count(words.begin(), words.end(), "module") != 1) throw Error(path + ": more than one module");
  if (std::count(words.begin(), words.end(), "endmodule") != 1) throw Error(path + ": needs exactly one endmodule");
  if (std::find(words.begin(), words.end(), "specify") != words.end())
    throw Error(path + ": already holds a specify block");
  auto at = module + 1;
  if (at == words.end() || *at != cell)
    throw Error(path + ": module must be named " + cell);
  if (++at == words.end() || *at != "(") throw Error(path + ": module " + cell + " has no port list");
  for (++at; at != words.end() && *at != ")"; ++at) {
    if (*at == ",") continue;
    if (!identifier(*at)) throw Error(path + ": port list holds \"" + *at + "\"");
    body.ports.push_back(*at);
  }
  if (at == words.end()) throw Error(path + ": port list is not closed");

  // declarations
  for (auto word = at; word != words.end(); ++word) {
    if (*word != "input" && *word != "output" && *word != "inout") continue;
    std::string direction = *word;
    for (++word; word != words.end() && *word != ";"; ++word) {
      if (*word == "reg" || *word == "wire" || *word == "logic" || *word == ",") continue;
      if (*word == "[") throw Error(path + ": bus ports are not modelled");
      if (!identifier(*word)) throw Error(path + ": declaration holds \"" + *word + "\"");
      if (body.direction.count(*word)) throw Error(path + ": port " + *word + " is declared twice");
      body.direction[*word] = direction;
    }
    if (word == words.end()) break;
  }
  for (const std::string& port : body.ports)
    if (!body.direction.count(port)) throw Error(path + ": port " + port + " has no direction");
  for (const auto& [name, direction] : body.direction)
    if (std::find(body.ports.begin(), body.ports.end(), name) == body.ports.end())
      throw Error(path + ": " + name + " is declared " + direction + " but is not a port");
  return body;
}

// -----------------------------------------------------------------------------
// Specify values
// -----------------------------------------------------------------------------
std::string nanoseconds(double value) {
  if (value == 0) value = 0;
  char text[32];
  std::snprintf(text, sizeof text, "%.6f", value);
  std::string out = text;
  while (out.size() > 1 && out.back() == '0' && out[out.size() - 2] != '.') out.pop_back();
  return out;
}

class Cell {
 public:
  Cell(const Liberty& liberty, const std::string& name) : liberty_(liberty), name_(name) {}

  // table entry at the middle grid point, the greatest over the groups
  double middle(const std::vector<const LibertyGroup*>& groups, const std::string& table,
                const std::string& arc) const {
    double worst = 0;
    for (size_t g = 0; g < groups.size(); ++g) {
      Table t = read_table(liberty_, *groups[g], table);
      if (t.empty())
        throw Error(liberty_.path + ":" + std::to_string(groups[g]->line) + ": " + name_ + " " + arc +
                    " has no " + table);
      double x = t.index_1.empty() ? 0 : t.index_1[(t.index_1.size() - 1) / 2];
      double y = t.index_2.empty() ? 0 : t.index_2[(t.index_2.size() - 1) / 2];
      double value = interpolate(t, x, y);
      double low = t.values[0][0], high = low;
      for (const auto& row : t.values)
        for (double v : row) {
          low = std::min(low, v);
          high = std::max(high, v);
        }
      if (value < low || value > high)
        throw Error(liberty_.path + ": " + name_ + " " + arc + " " + table + " middle value " +
                    nanoseconds(value) + " lies outside its table");
      worst = g == 0 ? value : std::max(worst, value);
    }
    return worst;
  }

  std::string missing(const std::string& arc) const {
    return liberty_.path + ": cell " + name_ + " has no " + arc + " arc, which its Verilog needs";
  }

 private:
  const Liberty& liberty_;
  std::string name_;
};

std::string folder_name(const std::string& folder) {
  std::filesystem::path path = std::filesystem::path(folder).lexically_normal();
  if (path.filename().empty()) path = path.parent_path();
  return path.filename().string();
}

std::string specify_block(const Liberty& liberty, const std::string& name, const Body& body) {
  const LibertyGroup& group = find_cell(liberty, name);
  Cell cell(liberty, name);

  // ports against pins
  std::set<std::string> pins;
  for (const LibertyGroup* pin : group.children("pin")) {
    std::string pin_name = pin->arguments.empty() ? "" : pin->arguments[0];
    pins.insert(pin_name);
    if (!body.direction.count(pin_name))
      throw Error(body.path + ": Liberty pin " + pin_name + " of " + name + " is not a port");
    const std::string* direction = pin->attribute("direction");
    if (!direction || *direction != body.direction.at(pin_name))
      throw Error(body.path + ": port " + pin_name + " is " + body.direction.at(pin_name) +
                  " but the Liberty says " + (direction ? *direction : "nothing"));
  }
  std::vector<std::string> inputs, outputs;
  for (const std::string& port : body.ports) {
    if (!pins.count(port))
      throw Error(body.path + ": port " + port + " is not a pin of " + name + " in " + liberty.path);
    (body.direction.at(port) == "input" ? inputs : outputs).push_back(port);
  }

  // storage element
  std::string clock, data, kind, reset;
  for (const char* storage : {"latch", "ff"}) {
    for (const LibertyGroup* element : group.children(storage)) {
      if (!kind.empty()) throw Error(liberty.path + ": cell " + name + " holds more than one storage element");
      kind = storage;
      const std::string* enable = element->attribute(kind == "latch" ? "enable" : "clocked_on");
      const std::string* input = element->attribute(kind == "latch" ? "data_in" : "next_state");
      if (!enable || !input)
        throw Error(liberty.path + ":" + std::to_string(element->line) + ": " + kind + " of " + name +
                    " lacks its clock or data");
      clock = *enable;
      data = *input;
      if (std::find(inputs.begin(), inputs.end(), clock) == inputs.end() ||
          std::find(inputs.begin(), inputs.end(), data) == inputs.end())
        throw Error(liberty.path + ":" + std::to_string(element->line) + ": " + kind + " of " + name +
                    " must name input pins as its clock and data");
      std::string at = liberty.path + ":" + std::to_string(element->line) + ": " + kind + " of " + name;
      for (const char* other : {"preset", "clear_preset_var1", "clear_preset_var2"})
        if (element->attribute(other)) throw Error(at + " has " + other + ", which is not modelled in Verilog");
      if (const std::string* clear = element->attribute("clear")) {
        if (kind != "ff" || clear->size() < 2 || (*clear)[0] != '!' ||
            std::find(inputs.begin(), inputs.end(), clear->substr(1)) == inputs.end())
          throw Error(at + " has clear \"" + *clear + "\"; only a flip-flop's \"!PIN\" on an input is modelled");
        reset = clear->substr(1);
      }
    }
  }

  // A clearing flip-flop's body must act on the reset's falling edge, or the
  // model would wait for the clock.
  if (!reset.empty()) {
    std::vector<std::string> words = words_of(without_comments(body.text));
    bool clears = false;
    for (size_t k = 0; k + 1 < words.size(); ++k) clears = clears || (words[k] == "negedge" && words[k + 1] == reset);
    if (!clears) throw Error(body.path + ": the Liberty clears " + name + " on !" + reset + ", but the body has no negedge " + reset);
  }

  static const std::set<std::string> known{
      "combinational", "rising_edge",  "falling_edge",    "setup_rising",   "hold_rising",
      "setup_falling", "hold_falling", "min_pulse_width", "clear",          "recovery_rising",
      "removal_rising"};
  auto check_type = [](const std::string& t) {
    return t.rfind("setup", 0) == 0 || t.rfind("hold", 0) == 0 || t.rfind("recovery", 0) == 0 ||
           t.rfind("removal", 0) == 0 || t == "min_pulse_width";
  };
  std::vector<std::string> lines, widths;
  std::set<std::string> found;

  // delay paths
  for (const std::string& output : outputs) {
    const LibertyGroup& pin = find_pin(liberty, group, output);
    for (const LibertyGroup* timing : pin.children("timing")) {
      const std::string* type = timing->attribute("timing_type");
      std::string t = type ? *type : "combinational";
      if (!known.count(t) || check_type(t))
        throw Error(liberty.path + ":" + std::to_string(timing->line) + ": timing_type " + t + " on output " +
                    output + " of " + name + " is not modelled in Verilog");
    }
    for (const std::string& input : inputs) {
      std::string arc = input + " -> " + output;
      auto groups = find_timing(pin, input, "combinational");
      if (!groups.empty()) {
        found.insert("combinational " + arc);
        lines.push_back("(" + input + " => " + output + ") = (" +
                        nanoseconds(cell.middle(groups, "cell_rise", arc)) + ", " +
                        nanoseconds(cell.middle(groups, "cell_fall", arc)) + ");");
      }
      for (const char* edge : {"rising_edge", "falling_edge"}) {
        groups = find_timing(pin, input, edge);
        if (groups.empty()) continue;
        if (data.empty())
          throw Error(liberty.path + ": " + name + " has a " + edge + " arc but no latch or ff");
        found.insert(std::string(edge) + " " + arc);
        std::string polarity = std::string(edge) == "rising_edge" ? "posedge " : "negedge ";
        lines.push_back("(" + polarity + input + " => (" + output + " +: " + data + ")) = (" +
                        nanoseconds(cell.middle(groups, "cell_rise", arc)) + ", " +
                        nanoseconds(cell.middle(groups, "cell_fall", arc)) + ");");
      }

      // the clear only takes Q to 0, so its fall delay stands for every edge
      groups = find_timing(pin, input, "clear");
      if (groups.empty()) continue;
      if (input != reset)
        throw Error(liberty.path + ": " + name + " has a clear arc from " + input + ", but its ff " +
                    (reset.empty() ? "has no clear" : "clears on !" + reset));
      found.insert("clear " + arc);
      lines.push_back("(negedge " + input + " => (" + output + " +: 1'b0)) = " +
                      nanoseconds(cell.middle(groups, "cell_fall", arc)) + ";");
    }
  }

  // timing checks
  for (const std::string& input : inputs) {
    const LibertyGroup& pin = find_pin(liberty, group, input);
    for (const LibertyGroup* timing : pin.children("timing")) {
      const std::string* type = timing->attribute("timing_type");
      std::string t = type ? *type : "combinational";
      if (!known.count(t) || !check_type(t))
        throw Error(liberty.path + ":" + std::to_string(timing->line) + ": timing_type " + t + " on input " +
                    input + " of " + name + " is not modelled in Verilog");
    }
    for (const std::string& related : inputs) {
      for (const char* edge : {"rising", "falling"}) {
        std::string arc = input + " against " + related + " " + edge;
        auto setup = find_timing(pin, related, std::string("setup_") + edge);
        auto hold = find_timing(pin, related, std::string("hold_") + edge);
        if (setup.empty() && hold.empty()) continue;
        if (setup.empty()) throw Error(cell.missing("setup_" + std::string(edge) + " " + arc));
        if (hold.empty()) throw Error(cell.missing("hold_" + std::string(edge) + " " + arc));
        found.insert(std::string("setuphold_") + edge + " " + arc);
        double setup_time = std::max(cell.middle(setup, "rise_constraint", "setup " + arc),
                                     cell.middle(setup, "fall_constraint", "setup " + arc));
        double hold_time = std::max(cell.middle(hold, "rise_constraint", "hold " + arc),
                                    cell.middle(hold, "fall_constraint", "hold " + arc));
        std::string polarity = std::string(edge) == "rising" ? "posedge " : "negedge ";
        lines.push_back("$setuphold(" + polarity + related + ", " + input + ", " + nanoseconds(setup_time) +
                        ", " + nanoseconds(hold_time) + ");");
      }

      // the reset's release against the clock, in one check as $setuphold
      std::string arc = input + " against " + related + " rising";
      auto recovery = find_timing(pin, related, "recovery_rising");
      auto removal = find_timing(pin, related, "removal_rising");
      if (recovery.empty() && removal.empty()) continue;
      if (input != reset || related != clock)
        throw Error(liberty.path + ": " + name + " has recovery or removal on " + arc + ", not on its ff's clear " +
                    (reset.empty() ? "(none)" : reset) + " against " + clock);
      if (recovery.empty()) throw Error(cell.missing("recovery_rising " + arc));
      if (removal.empty()) throw Error(cell.missing("removal_rising " + arc));
      found.insert("recrem " + arc);
      lines.push_back("$recrem(posedge " + input + ", posedge " + related + ", " +
                      nanoseconds(cell.middle(recovery, "rise_constraint", "recovery " + arc)) + ", " +
                      nanoseconds(cell.middle(removal, "rise_constraint", "removal " + arc)) + ");");
    }
    auto pulses = find_timing(pin, input, "min_pulse_width");
    if (!pulses.empty()) {
      std::string arc = "min_pulse_width " + input;
      bool any = false;
      for (const auto& [table, polarity] : {std::pair{"rise_constraint", "posedge "},
                                            std::pair{"fall_constraint", "negedge "}}) {
        bool present = std::all_of(pulses.begin(), pulses.end(), [&](const LibertyGroup* g) {
          return !g->children(table).empty();
        });
        if (!present) continue;
        any = true;
        if (input == reset && std::string(polarity) == "negedge ") found.insert("width " + input);
        widths.push_back(std::string("$width(") + polarity + input + ", " +
                         nanoseconds(cell.middle(pulses, table, arc)) + ");");
      }
      if (!any) throw Error(liberty.path + ": " + name + " " + arc + " has no constraint table");
    }
  }

  // arcs the body needs
  if (kind.empty()) {
    for (const std::string& output : outputs)
      for (const std::string& input : inputs)
        if (!found.count("combinational " + input + " -> " + output))
          throw Error(cell.missing("combinational " + input + " -> " + output));
  } else {
    std::string edge = kind == "latch" ? "falling" : "rising";
    for (const std::string& output : outputs) {
      if (kind == "latch" && !found.count("combinational " + data + " -> " + output))
        throw Error(cell.missing("combinational " + data + " -> " + output));
      if (!found.count("rising_edge " + clock + " -> " + output))
        throw Error(cell.missing("rising_edge " + clock + " -> " + output));
    }
    if (!found.count("setuphold_" + edge + " " + data + " against " + clock + " " + edge))
      throw Error(cell.missing("setup_" + edge + " and hold_" + edge + " " + data + " against " + clock));
    if (!reset.empty()) {
      for (const std::string& output : outputs)
        if (!found.count("clear " + reset + " -> " + output)) throw Error(cell.missing("clear " + reset + " -> " + output));
      if (!found.count("recrem " + reset + " against " + clock + " rising"))
        throw Error(cell.missing("recovery_rising and removal_rising " + reset + " against " + clock));
      if (!found.count("width " + reset)) throw Error(cell.missing("min_pulse_width fall_constraint of " + reset));
    }
  }

  lines.insert(lines.end(), widths.begin(), widths.end());
  std::string block = "  specify\n";
  for (const std::string& line : lines) block += "    " + line + "\n";
  block += "  endspecify\n";
  return block;
}

}  // namespace

// -----------------------------------------------------------------------------
// Writer
// -----------------------------------------------------------------------------
void write_verilog(const std::string& liberty_path, const std::vector<std::string>& cells,
                   const std::string& cells_folder, const std::string& out_folder) {
  if (cells.empty()) throw Error("ocring verilog: no cells given");
  Liberty liberty = read_liberty(liberty_path);
  std::string library = liberty.library.arguments.empty() ? "" : liberty.library.arguments[0];
  std::string source_folder = folder_name(cells_folder);
  std::string liberty_name = std::filesystem::path(liberty_path).filename().string();

  // every cell is checked before any file is written
  std::vector<std::pair<std::string, std::string>> files;
  for (const std::string& cell : cells) {
    Body body = read_body(cells_folder + "/" + cell + ".v", cell);
    std::string block = specify_block(liberty, cell, body);

    size_t end = without_comments(body.text).rfind("endmodule");
    std::string head = body.text.substr(0, end);
    while (!head.empty() && std::isspace(static_cast<unsigned char>(head.back()))) head.pop_back();

    std::string text = "// Generated by ocring verilog from " + source_folder + "/" + cell + ".v and " +
                       "Liberty library " + library + " (" + liberty_name + "); do not edit.\n";
    text += head + "\n\n" + block + body.text.substr(end);
    files.emplace_back(out_folder + "/" + cell + ".v", text);
  }

  std::error_code error;
  std::filesystem::create_directories(out_folder, error);
  if (error) throw Error(out_folder + ": cannot create folder: " + error.message());
  for (const auto& [path, text] : files) {
    std::ofstream file(path, std::ios::binary);
    if (!file) throw Error(path + ": cannot write");
    file << text;
    if (!file.flush()) throw Error(path + ": write failed");
  }
}

}  // namespace ocring
