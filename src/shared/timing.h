// -----------------------------------------------------------------------------
// timing.h  characterised tables of a cell and a corner
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ocring {

// Units throughout: ns, pF, V, C, pJ for energy and pW for leakage.

// values[i][j] at index_1[i], index_2[j]; a one-dimensional table leaves
// index_2 empty and holds one column.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;

  bool empty() const { return values.empty(); }
};

enum class ArcKind {
  Combinational,
  RisingEdge,
  FallingEdge,
  SetupRising,
  HoldRising,
  SetupFalling,
  HoldFalling,
  MinPulseWidth,
  Clear,
  RecoveryRising,
  RemovalRising,
};

enum class Sense { PositiveUnate, NegativeUnate, NonUnate };

// One timing group. Delay arcs hang under the output pin, with index_1 the
// related pin's slew and index_2 the output load; a clear arc has the fall
// tables only. Constraints hang under the data pin, or the reset pin for
// recovery and removal, with index_1 that pin's slew and index_2 the clock
// slew. A min_pulse_width hangs under its own pin, with rise_constraint the
// high pulse and fall_constraint the low pulse, each indexed by that pin's
// slew.
struct Arc {
  std::string pin;
  std::string related_pin;
  ArcKind kind = ArcKind::Combinational;
  Sense sense = Sense::NonUnate;
  std::string when;  // side state in Liberty syntax, empty for none

  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;

  // internal energy of the output's rising and falling edge, by the same index
  Table rise_power;
  Table fall_power;

  Table rise_constraint;
  Table fall_constraint;
};

// Energy drawn by an input edge that leaves the outputs still, by input slew.
struct PassiveEnergy {
  std::string pin;
  std::string when;
  Table rise_power;
  Table fall_power;
};

struct Leakage {
  std::string when;  // every input and, for a storage cell, its state
  double power = 0;  // pW
};

struct PinTiming {
  std::string name;
  bool input = true;
  bool clock = false;
  double rise_capacitance = 0;  // pF
  double fall_capacitance = 0;
  double max_transition = 0;    // ns, inputs
  double max_capacitance = 0;   // pF, outputs
  std::string function;         // outputs: "!A", "IQ"
};

enum class CellKind { Combinational, Latch, FlipFlop };

struct CellTiming {
  std::string name;
  CellKind kind = CellKind::Combinational;
  double area = 0;      // um2
  bool filler = false;  // no MOS and no pins: fill cells
  bool welltap = false; // no MOS and no pins: tap cells
  std::string clock;    // latch enable or flip-flop clock
  std::string data;
  std::string output;
  std::string reset;    // flip-flop's active-low clear, empty for none
  std::vector<PinTiming> pins;
  std::vector<Arc> arcs;
  std::vector<PassiveEnergy> passive;
  std::vector<Leakage> leakage;
};

struct Corner {
  std::string name;     // tt
  std::string process;  // tt
  double vdd = 0;
  double temperature = 0;
};

}  // namespace ocring
