// -----------------------------------------------------------------------------
// constraint_load.h  constraints judged with Q at its load
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise.h"
#include "deck.h"
#include "liberty.h"

namespace ocring {

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
enum class LoadCheck { Setup, Hold, Recovery, Removal, Pulse };

// One setup, hold, recovery, removal or pulse width of a storage cell at one
// grid point of its Liberty table, applied at exactly the table's value.
struct LoadCase {
  std::string name;    // setup_rise_d0p0186_clk0p25
  std::string family;  // setup_rise; the cases of a family share one deck
  LoadCheck check = LoadCheck::Setup;
  std::string clock;   // pin of the reference edge, or the pulsed pin
  std::string pin;     // pin that moves; empty for a pulse
  std::map<std::string, int> levels;  // inputs held
  int value = 1;                      // level the moving pin goes to
  bool high_pulse = true;             // pulse only
  bool clock_rises = true;            // direction of the reference edge
  double data_slew = 0;               // ns, of the moving pin
  double clock_slew = 0;              // ns, of the clock or the pulsed pin
  double constraint = 0;              // ns
  double close = 0;    // ns, CLK high time that ends a flip-flop's case; 0 for none
  bool fine = false;   // a reset's case, which steps at transient.reset_step
  int stored = 0;      // Q before the run
  int target = 0;      // Q that the case must leave
};

// Every case of a latch or flip-flop from its cell in a Liberty. Throws where
// a table, a group or a grid point that the cell's kind needs is missing.
std::vector<LoadCase> load_cases(const Liberty& liberty, const std::string& cell, const Logic& logic);

// max_capacitance of an output pin (pF)
double output_max_capacitance(const Liberty& liberty, const std::string& cell, const std::string& output);

// consecutive runs of one family
std::vector<std::vector<const LoadCase*>> families(const std::vector<const LoadCase*>& cases);

// -----------------------------------------------------------------------------
// Decks and judgement
// -----------------------------------------------------------------------------
// V(Q) must end within 10 % of VDD of the target rail.
const double capture_limit = 0.9;

// distance of V(Q) from the wrong rail over VDD
double capture_figure(double volts, double vdd, int target);
bool captured(double figure);

struct CaseResult {
  std::string name;
  double capture = 0;
};

// the least capture; throws on an empty list
const CaseResult& least_capture(const std::vector<CaseResult>& results);

struct LoadDeckOptions {
  double max_step = 0;    // ns; the characteriser's steps where 0
  bool waveform = false;  // writes point K's Q, clock and moving pin into q_K.txt, clock_K.txt, pin_K.txt
};

// One family's cases at one load, a point each.
struct LoadDeck {
  Deck deck;
  std::vector<const LoadCase*> cases;
  std::vector<double> reference;  // ns, start of each point's reference ramp
};

LoadDeck load_deck(const std::vector<const LoadCase*>& cases, double load, const CharacteriseSettings& settings,
                   double vdd, const std::string& output, const LoadDeckOptions& options = {});

// Checks that each point put its edges at the Liberty value and reads
// V(Q) at its end. Throws on any missing figure.
std::vector<CaseResult> judge_load_deck(const LoadDeck& deck, const SpiceLog& log, double vdd, const std::string& where);

std::vector<CaseResult> run_load_deck(const Bench& bench, const LoadDeck& deck);

// 300 fF -> 300ff
std::string load_tag(double load);

// -----------------------------------------------------------------------------
// Search
// -----------------------------------------------------------------------------
// Largest load on a grid of `step` at which every case captures. Every case
// runs at the ceiling first. Below a failing load the bracket closes by
// bisection, rerunning only the cases that failed at its failing end, as a
// case that captures at a load is taken to capture at any lighter one. The
// result is then run with every case, and narrowing goes on below it where
// one fails.
class LoadSearch {
 public:
  LoadSearch(std::vector<std::string> names, double floor, double ceiling, double step);

  struct Trial {
    double load = 0;
    std::vector<size_t> cases;
  };
  const Trial& trial() const { return trial_; }

  // one capture for each case of the trial; throws where a case fails at
  // the floor
  void report(const std::vector<double>& captures);

  bool done() const { return done_; }
  double result() const { return passing_; }
  std::optional<double> failing() const { return failing_; }
  std::optional<size_t> binding() const { return binding_; }
  double binding_capture() const { return binding_capture_; }
  int runs() const { return runs_; }
  int rounds() const { return rounds_; }

 private:
  enum class Phase { Ceiling, Narrow, Verify };
  std::vector<std::string> names_;
  double floor_, ceiling_, step_;
  Phase phase_ = Phase::Ceiling;
  Trial trial_;
  bool done_ = false;
  double passing_ = 0;  // last load at which the narrowed cases captured
  bool passing_known_ = false;
  std::optional<double> failing_;
  std::vector<size_t> failed_;
  std::optional<size_t> binding_;
  double binding_capture_ = 0;
  int runs_ = 0;
  int rounds_ = 0;

  void fail_at(double load, const std::vector<size_t>& cases, const std::vector<double>& captures);
  void plan();
};

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
struct ConstraintLoadOptions {
  std::vector<std::string> cells{"ocring_dlhq_1", "ocring_dfq_1", "ocring_dfrq_1"};
  std::string settings       = "tech/characterise.toml";
  std::string liberty_folder = "build/lib";
  std::string cells_folder   = "cells";
  int jobs = 2;
};

// Runs every case of each cell at its Liberty max_capacitance on Q, at the
// corner that signoff names in the environment, and prints the figures.
void constraint_load(const ConstraintLoadOptions& options);

}  // namespace ocring
