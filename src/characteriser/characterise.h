// -----------------------------------------------------------------------------
// characterise.h  ngspice characterisation of extracted cells
// -----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "timing.h"

namespace ocring {

struct CharacteriseSettings {
  std::string path;
  std::string library;
  std::vector<Corner> corners;
  std::vector<std::string> liberty_names;  // one a corner

  std::vector<double> slews;
  std::vector<double> capped_slews;
  std::vector<double> loads;
  std::vector<double> constraint_slews;
  std::vector<double> capped_constraint_slews;
  double max_capacitance = 0;       // of every output but a storage cell's Q
  double storage_ceiling = 0;       // pF, top of Q's search in a storage cell
  double max_capacitance_step = 0;  // resolution of Q's search
  double capacitance_slew = 0;
  double constraint_load = 0;

  double step = 0;
  double max_step = 0;
  double fine_step = 0;    // least maximum step of a delay run
  double load_step = 0;    // maximum step of a delay run a pF of load
  double reset_step = 0;   // maximum step of the reset's searches
  double settle = 0;
  double load_settle = 0;  // ns more a pF of load

  double tolerance = 0;
  double share = 0;            // bracket a share of a value near zero
  double least_tolerance = 0;
  double pushout = 0;
  double capture_margin = 0;  // share added to pulse widths, latch setup and removal
  std::pair<double, double> setup, hold, pulse, limit;
  double far = 0;            // data this far from the clock counts as settled
  double seed = 0;           // half width of a bracket started from a neighbour
  double search_settle = 0;  // wait after the last edge of a search run
};

CharacteriseSettings read_characterise_settings(const std::string& path);

// Entry by entry the greater of two tables on one grid; throws where the
// grids differ.
Table greater_entries(const Table& a, const Table& b);

// Finds the boundary of a pass/fail judgement that passes above it, from a
// start bracket that widens towards the limits. A point with a finite margin
// (positive on the pass side) takes a secant step, any other a bisection.
// The result is the least passing point above every failing one, once the
// bracket is within tolerance.
class BracketSearch {
 public:
  BracketSearch(std::pair<double, double> start, std::pair<double, double> limit, double tolerance);

  // Near zero the bracket must also close to `share` of the value, but never
  // below `least`, so that a point 30 % short of the result still fails.
  void tighten_near_zero(double share, double least);

  // points to judge next; empty once done
  std::vector<double> pending() const;
  void report(double x, bool pass, std::optional<double> margin);
  bool done() const;
  double result() const;
  int steps() const { return steps_; }

 private:
  struct End {
    double x = 0;
    bool pass = false;
    std::optional<double> margin;
    bool known = false;
  };
  std::vector<End> judged_;
  std::pair<double, double> limit_;
  double tolerance_;
  double share_ = 0, least_ = 0;
  double low_start_, high_start_;
  End pass_, fail_;
  std::vector<double> queue_;
  double last_pass_ = NAN, last_fail_ = NAN;
  int pass_stood_ = 0, fail_stood_ = 0;
  bool secant_missed_ = false;  // the last secant round left the bracket open
  int steps_ = 0;
  void plan();
};

struct CharacteriseOptions {
  std::vector<std::string> cells;
  std::string cells_folder = "cells";
  std::string extracted = "build/extracted";
  std::string lef = "build/lef";
  std::string work = "build/characterise";
  std::string out = "build/lib";
  std::string settings = "tech/characterise.toml";
  std::vector<std::string> corners;  // all where empty
  int jobs = 2;
};

// Characterises every cell at every corner and writes one Liberty a corner.
void characterise(const CharacteriseOptions& options);

// One cell at one corner under the given settings, keeping only the runs
// whose titles start with one of `only` (every run where it is empty).
CellTiming characterise_cell(const CharacteriseOptions& options, const CharacteriseSettings& settings,
                             const std::string& cell, const Corner& corner, const std::vector<std::string>& only);

}  // namespace ocring
