// -----------------------------------------------------------------------------
// placement.h  CP-SAT placement of islands, gates and channel crossings
// -----------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cell.h"

namespace ocring {

struct TerminalRef {
  int device;
  Terminal kind;
  bool operator<(const TerminalRef& o) const {
    return device != o.device ? device < o.device : kind < o.kind;
  }
};

struct PlacedDevice {
  Coord gate_x = 0;   // nm
  bool flipped = false;  // drain on the left
  bool padded = false;   // the head carries a Via1
  Coord left_contact = 0, right_contact = 0;  // contact centres, or the step where uncontacted
};

struct Island {
  Polarity row;
  std::vector<int> devices;  // left to right
};

struct Placement {
  int sites = 0;
  Coord width = 0;
  std::vector<PlacedDevice> devices;  // by device index
  std::vector<Island> islands;

  // the channel plan that the router starts from
  std::map<std::string, int> track;                      // net -> track index
  std::map<std::string, bool> direct;                    // straight nets, true on Metal2
  std::map<std::string, std::pair<int, int>> access;     // pin net -> pin-track indices
  std::set<TerminalRef> metal2;                          // branches planned on Metal2

  Coord pair_spacing_target = 0;  // the least pair spacing the model guaranteed, nm
  std::vector<std::string> log;   // stage, status, objective
};

// Describes a placement to be refused on the next attempt.
struct Nogood {
  std::vector<bool> flipped;
  std::map<std::string, int> track;
  std::vector<std::pair<int, int>> shared;  // device pairs that share diffusion
};

// x of a source or drain contact column, nm
Coord contact_x(const Placement& placement, int device, Terminal kind);

// CP-SAT work of one cell, shared by its stages and attempts. Each stage may
// use a set share of what is left, so the total never passes the budget.
class Budget {
 public:
  explicit Budget(double total) : total_(total) {}
  double total() const { return total_; }
  double left() const { return total_ > spent_ ? total_ - spent_ : 0.0; }
  double spent() const { return spent_; }
  void spend(double work) { spent_ += work; }
  std::string describe() const;

 private:
  double total_, spent_ = 0.0;
};

// One window of the last placement step: devices begin to end - 1 of the
// NMOS (0) or PMOS (1) row's order.
struct Window {
  int row;
  size_t begin, end;
};
std::vector<Window> window_schedule(const std::array<std::vector<int>, 2>& orders, int size);

// Relaxed, held and window steps, all within the cell's one budget.
Placement place(const Template& tech, const Cell& cell, const std::vector<Nogood>& refused, Budget& budget);

}  // namespace ocring
