// -----------------------------------------------------------------------------
// spice.cpp  hand-written cell schematic reader
// -----------------------------------------------------------------------------
#include "spice.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "template.h"

namespace ocring {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

struct Logical {
  std::string text;
  int line;
};

}  // namespace

double parse_spice_number(const std::string& text, bool* ok) {
  *ok = false;
  if (text.empty()) return 0.0;
  size_t used = 0;
  double value = 0.0;
  try {
    value = std::stod(text, &used);
  } catch (...) {
    return 0.0;
  }
  std::string suffix = lower(text.substr(used));
  double scale = 1.0;
  if (suffix.empty()) scale = 1.0;
  else if (suffix.rfind("meg", 0) == 0) scale = 1e6;
  else if (suffix[0] == 'f') scale = 1e-15;
  else if (suffix[0] == 'p') scale = 1e-12;
  else if (suffix[0] == 'n') scale = 1e-9;
  else if (suffix[0] == 'u') scale = 1e-6;
  else if (suffix[0] == 'm') scale = 1e-3;
  else if (suffix[0] == 'k') scale = 1e3;
  else if (suffix[0] == 'g') scale = 1e9;
  else if (suffix[0] == 't') scale = 1e12;
  else return 0.0;
  // a unit may follow the scale (0.74um); anything else is garbled
  size_t scale_chars = suffix.rfind("meg", 0) == 0 ? 3 : (suffix.empty() ? 0 : 1);
  std::string rest = suffix.substr(std::min(scale_chars, suffix.size()));
  if (!rest.empty() && rest != "m" && rest != "f" && rest != "s" && rest != "v" && rest != "a")
    return 0.0;
  if (!std::isfinite(value)) return 0.0;
  *ok = true;
  return value * scale;
}

std::vector<std::string> Circuit::nets() const {
  std::set<std::string> all(ports.begin(), ports.end());
  for (const Device& d : devices) {
    all.insert(d.drain);
    all.insert(d.gate);
    all.insert(d.source);
    all.insert(d.bulk);
  }
  return {all.begin(), all.end()};
}

Circuit read_schematic(const std::string& path, const std::string& cell) {
  std::ifstream file(path);
  if (!file) throw Error(path + ": cannot open the schematic of " + cell);

  // join continuation lines
  std::vector<Logical> lines;
  std::string raw;
  int number = 0;
  while (std::getline(file, raw)) {
    ++number;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    std::string trimmed = raw;
    trimmed.erase(0, trimmed.find_first_not_of(" \t"));
    if (trimmed.empty() || trimmed[0] == '*') continue;
    size_t comment = trimmed.find(';');
    if (comment != std::string::npos) trimmed = trimmed.substr(0, comment);
    if (trimmed[0] == '+') {
      if (lines.empty()) throw Error(path + ":" + std::to_string(number) + ": continuation with no line before it");
      lines.back().text += " " + trimmed.substr(1);
    } else {
      lines.push_back({trimmed, number});
    }
  }

  Circuit circuit;
  circuit.path = path;
  bool inside = false, found = false, other = false;
  auto fail = [&](int line, const std::string& message) {
    throw Error(path + ":" + std::to_string(line) + ": " + message);
  };

  for (const Logical& logical : lines) {
    std::vector<std::string> words = split(logical.text);
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (inside || other) fail(logical.line, ".subckt inside .subckt");
      if (words.size() < 2) fail(logical.line, ".subckt with no name");
      if (words[1] != cell) {
        other = true;
        continue;
      }
      if (found) fail(logical.line, "second .subckt " + cell);
      inside = found = true;
      circuit.name = words[1];
      circuit.line = logical.line;
      for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) fail(logical.line, "parameters on the .subckt line are not supported");
        circuit.ports.push_back(words[i]);
      }
      continue;
    }
    if (head == ".ends") {
      if (!inside && !other) fail(logical.line, ".ends with no .subckt");
      inside = other = false;
      continue;
    }
    if (other) continue;
    if (!inside) {
      if (head[0] == '.') continue;
      fail(logical.line, "element outside a .subckt: " + words[0]);
    }
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(head[0])));
    if (kind != 'x' && kind != 'm') fail(logical.line, "only MOS devices (X or M) are allowed, found " + words[0]);

    // name d g s b model params
    size_t first_param = words.size();
    for (size_t i = 1; i < words.size(); ++i)
      if (words[i].find('=') != std::string::npos) {
        first_param = i;
        break;
      }
    if (first_param != 6) fail(logical.line, "expected NAME D G S B MODEL followed by parameters");

    Device device;
    device.name = words[0];
    device.drain = words[1];
    device.gate = words[2];
    device.source = words[3];
    device.bulk = words[4];
    device.model = lower(words[5]);
    device.line = logical.line;
    if (device.model == "sg13_lv_nmos") device.polarity = Polarity::N;
    else if (device.model == "sg13_lv_pmos") device.polarity = Polarity::P;
    else fail(logical.line, "unknown model " + words[5] + " (sg13_lv_nmos or sg13_lv_pmos)");

    bool have_w = false, have_l = false;
    for (size_t i = first_param; i < words.size(); ++i) {
      size_t eq = words[i].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == words[i].size())
        fail(logical.line, "garbled parameter " + words[i]);
      std::string key = lower(words[i].substr(0, eq));
      bool ok = false;
      double value = parse_spice_number(words[i].substr(eq + 1), &ok);
      if (!ok) fail(logical.line, "garbled value in " + words[i]);
      if (key == "w") {
        device.width = static_cast<Coord>(std::llround(value * 1e9));
        have_w = true;
      } else if (key == "l") {
        device.length = static_cast<Coord>(std::llround(value * 1e9));
        have_l = true;
      } else if (key == "ng") {
        device.fingers = static_cast<int>(std::llround(value));
      } else if (key == "m") {
        device.multiplier = static_cast<int>(std::llround(value));
      } else if (key == "ad" || key == "as" || key == "pd" || key == "ps") {
        continue;
      } else {
        fail(logical.line, "unknown parameter " + key);
      }
    }
    if (!have_w || !have_l) fail(logical.line, "device " + device.name + " needs w and l");
    if (device.width <= 0 || device.length <= 0) fail(logical.line, "device " + device.name + " has a size that is not positive");
    if (device.fingers < 1 || device.multiplier < 1) fail(logical.line, "device " + device.name + " has ng or m below 1");
    circuit.devices.push_back(device);
  }
  if (inside) throw Error(path + ": .subckt " + cell + " has no .ends");
  if (!found) throw Error(path + ": no .subckt " + cell);
  return circuit;
}

}  // namespace ocring
