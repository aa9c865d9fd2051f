// -----------------------------------------------------------------------------
// text.cpp  small text helpers of the characteriser and benches
// -----------------------------------------------------------------------------
#include "text.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "template.h"

namespace ocring {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string plain(double value) {
  std::ostringstream out;
  out << std::setprecision(9) << value;
  return out.str();
}

double parse_number(const std::string& text, const std::string& what) {
  errno = 0;
  char* stop = nullptr;
  double value = std::strtod(text.c_str(), &stop);
  if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(what + " \"" + text + "\" is not a number");
  return value;
}

std::string read_text(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot open " + what + " " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string bench_variable(const std::string& name) {
  const char* value = std::getenv(name.c_str());
  if (!value || !*value) throw Error(name + " is not set; this command runs as a signoff bench");
  return value;
}

std::vector<std::string> subckt_ports(const std::string& text, const std::string& cell, const std::string& where) {
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || lower(name) != lower(cell)) continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) ports.push_back(port);
    return ports;
  }
  throw Error(where + ": no .subckt " + cell);
}

}  // namespace ocring
