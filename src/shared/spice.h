// -----------------------------------------------------------------------------
// spice.h  hand-written cell schematic reader
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "geometry.h"

namespace ocring {

enum class Polarity { N, P };

struct Device {
  std::string name;
  std::string drain, gate, source, bulk;
  Polarity polarity;
  std::string model;
  Coord width = 0;   // nm
  Coord length = 0;  // nm
  int fingers = 1;
  int multiplier = 1;
  int line = 0;
};

struct Circuit {
  std::string name;
  std::string path;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  int line = 0;  // of the .subckt

  std::vector<std::string> nets() const;  // sorted, ports and inner nets
};

// Parses a number with an optional SPICE scale suffix (0.74u, 740n, 7.4e-7).
double parse_spice_number(const std::string& text, bool* ok);

Circuit read_schematic(const std::string& path, const std::string& cell);

}  // namespace ocring
