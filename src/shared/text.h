// -----------------------------------------------------------------------------
// text.h  small text helpers of the characteriser and benches
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ocring {

std::string lower(std::string text);

// a number with nine significant digits, as decks and Liberty take it
std::string plain(double value);

// a whole finite number; throws naming `what` otherwise
double parse_number(const std::string& text, const std::string& what);

std::string read_text(const std::string& path, const std::string& what);

// a variable that signoff sets for a bench command; throws where it is unset
std::string bench_variable(const std::string& name);

// ports of a .subckt line in netlist text, in order
std::vector<std::string> subckt_ports(const std::string& text, const std::string& cell, const std::string& where);

}  // namespace ocring
