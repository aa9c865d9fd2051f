// -----------------------------------------------------------------------------
// cdl.cpp  library CDL written from the cell schematics
// -----------------------------------------------------------------------------
#include "cdl.h"

#include <cctype>
#include <iomanip>
#include <sstream>

namespace ocring {

namespace {

std::string nano(Coord nm) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(2) << static_cast<double>(nm) << "n";
  return out.str();
}

std::string mos_name(const std::string& name) {
  std::string rest = name;
  if (!rest.empty() && std::tolower(static_cast<unsigned char>(rest[0])) == 'x') rest = rest.substr(1);
  if (!rest.empty() && std::tolower(static_cast<unsigned char>(rest[0])) == 'm') return rest;
  return "M" + rest;
}

}  // namespace

std::string cell_cdl(const Circuit& circuit, const Recipe& recipe) {
  std::ostringstream out;
  out << ".SUBCKT " << circuit.name;
  for (const std::string& p : circuit.ports) out << " " << p;
  out << "\n*.PININFO";
  for (const std::string& p : circuit.ports) {
    char kind = 'B';
    if (const Pin* pin = recipe.pin(p)) kind = pin->direction == Direction::Input ? 'I' : 'O';
    out << " " << p << ":" << kind;
  }
  out << "\n";
  for (const Device& d : circuit.devices)
    out << mos_name(d.name) << " " << d.drain << " " << d.gate << " " << d.source << " " << d.bulk << " "
        << d.model << " m=" << d.multiplier << " w=" << nano(d.width) << " l=" << nano(d.length)
        << " ng=" << d.fingers << "\n";
  out << ".ENDS\n";
  return out.str();
}

}  // namespace ocring
