// -----------------------------------------------------------------------------
// routing.h  CP-SAT track assignment and branch placement in the channel
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "layout.h"

namespace ocring {

enum class Branch { Metal1, Metal2 };

// One column that rises or falls into the channel.
struct RouteTerminal {
  std::string net;
  Polarity row;
  bool gate = false;
  Coord x = 0;
  Coord metal_edge = 0;  // contact Metal1 edge nearest the channel; unused for a gate
  bool metal2_allowed = false;
  bool metal2_hint = false;
};

struct RouteNet {
  std::string name;
  bool pin = false;
  int track_hint = -1;   // -1 when the plan draws the net straight
  int direct_hint = -1;  // 0 straight on Metal1, 1 straight on Metal2
  std::pair<int, int> access_hint{-1, -1};
};

// Everything the router needs, with positions fixed.
struct RouteProblem {
  std::string cell;
  Coord width = 0;
  int sites = 0;
  std::vector<RouteTerminal> terminals;
  std::vector<RouteNet> nets;
  std::vector<Shape> fixed;  // Metal1 that is drawn whatever the routing
};

struct AccessPoint {
  Coord x = 0, y = 0;
};

struct Routing {
  std::vector<Shape> shapes;                          // Metal1, Via1, Metal2 with nets
  std::map<std::string, int> track;                   // index into the template's tracks
  std::map<std::string, std::vector<AccessPoint>> access;
  std::map<std::string, AccessPoint> label_point;     // a point on each net's channel metal
  std::map<std::string, Rect> metal2_pin;             // pins drawn straight on Metal2
  std::string log;
};

RouteProblem route_problem(const Template& tech, const Cell& cell, const Placement& placement);

// Throws Error naming the cell and stage route when no routing exists within the limit.
Routing route(const Template& tech, const RouteProblem& problem, Budget& budget);

// Shapes of a straight net from its terminal in one row to its terminal in the other.
std::vector<Shape> direct_shapes(const Template& tech, const RouteTerminal& lower, const RouteTerminal& upper,
                                 Branch layer, bool pin);

// Shapes of one branch: from a terminal to the trunk at the given y.
std::vector<Shape> branch_shapes(const Template& tech, const RouteTerminal& t, Coord track_y, Branch layer);

}  // namespace ocring
