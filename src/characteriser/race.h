// -----------------------------------------------------------------------------
// race.h  flip-flop race at the Liberty hold time
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty.h"
#include "recipe.h"

namespace ocring {

struct RaceOptions {
  std::string cell;
  std::string settings       = "tech/characterise.toml";
  std::string liberty_folder = "build/lib";
  std::string cells_folder   = "cells";
};

// Hold times of one data pin in the column of the clock's slew cap, one a
// data slew (ns).
struct HoldColumn {
  double clock_slew = 0;
  std::vector<double> data_slews;
  std::vector<double> rise;  // D rising
  std::vector<double> fall;  // D falling
};

// Entries of a constraint table in the column whose clock slew is exactly
// clock_slew; throws where there is none.
std::vector<double> column_at(const Table& table, double clock_slew, const std::string& what);

// hold_rising of data against clock, at the clock pin's max_transition
HoldColumn hold_at_cap(const Liberty& liberty, const std::string& cell, const std::string& data,
                       const std::string& clock);

// -----------------------------------------------------------------------------
// Figures
// -----------------------------------------------------------------------------
struct Waveform {
  std::vector<double> time;   // s
  std::vector<double> value;  // V
};

// A wrdata file of one vector, written with wr_singlescale and wr_vecnames.
Waveform read_waveform(const std::string& path);
Waveform parse_waveform(const std::string& text, const std::string& path);

// Least distance of the output from the wrong rail over vdd, from the first
// sample at or after `from` that lies within 10 % of the captured rail, to
// `to`. 0 where the output never gets there.
double hold_margin(const Waveform& output, double vdd, int captured, double from, double to);

struct RaceCase {
  std::string name;
  double margin = 0;
};

const RaceCase& least_case(const std::vector<RaceCase>& cases);

// -----------------------------------------------------------------------------
// Deck
// -----------------------------------------------------------------------------
struct RaceSetup {
  Recipe recipe;
  Logic logic;
  std::string header;   // corner's model lines
  std::string netlist;  // text that holds the subcircuit
  std::vector<std::string> ports;
  double vdd = 0;
};

// D moves `hold` after the rising CLK edge, with Q at the captured level or,
// where output_flips is set, at the other one.
struct RaceDeckCase {
  std::string name;
  bool data_rises = true;
  double data_slew = 0;  // ns
  double hold = 0;       // ns
  double load = 0;       // pF
  bool output_flips = false;
  int captured = 0;
};

// One case's deck, with a reset held inactive where the cell has one. It
// prints the clock, data and supply figures and writes Q into output.txt.
std::string race_deck(const RaceSetup& setup, const RaceDeckCase& race_case, double clock_slew);

// Runs every case at the corner that signoff names in the environment and
// prints the figures.
void race(const RaceOptions& options);

}  // namespace ocring
