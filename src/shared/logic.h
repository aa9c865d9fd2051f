// -----------------------------------------------------------------------------
// logic.h  Liberty boolean functions
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ocring {

// Evaluates a function in Liberty syntax (! ' & * | + ^, parentheses, pin
// names, 0 and 1) for the given pin levels; throws on a syntax error or a
// pin without a level.
bool evaluate(const std::string& function, const std::map<std::string, int>& levels);

// pin names of a function, sorted, each once
std::vector<std::string> function_pins(const std::string& function);

}  // namespace ocring
