// -----------------------------------------------------------------------------
// ngspice.h  batch ngspice runs and a worker pool
// -----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <condition_variable>
#include <deque>
#include <exception>
#include <functional>
#include <map>
#include <mutex>
#include <string>
#include <vector>

#include "timing.h"

namespace ocring {

// Figures a deck prints as "ocring NAME = VALUE", and "ocring INDEX NAME =
// VALUE" for the points of a swept deck. A deck ends by printing "ocring end".
struct SpiceLog {
  std::map<std::string, double> values;

  double at(const std::string& name) const;
  double at(int point, const std::string& name) const;
  bool has(int point, const std::string& name) const;
};

// Reads a log; throws on an ngspice error, an unparsed figure line or a log
// that stops before the end marker.
SpiceLog parse_log(const std::string& text, const std::string& where);

class Ngspice {
 public:
  // pdk_root is the folder that holds ihp-sg13g2; its models and OSDI files
  // must be there.
  Ngspice(const std::string& work, const std::string& pdk_root);

  // Writes the deck, its .spiceinit and its log into work/name.
  SpiceLog run(const std::string& name, const std::string& deck) const;

  // .lib lines, temperature and vdd of a corner
  std::string header(const Corner& corner) const;

  const std::string& kit() const { return kit_; }

 private:
  std::string work_;
  std::string pdk_root_;
  std::string kit_;
};

// The PDK_ROOT of the environment, or /opt/pdk where it is unset.
std::string pdk_root_from_environment();

// Runs every task on at most `workers` threads and rethrows the first
// failure in task order once all have stopped.
void run_pool(int workers, const std::vector<std::function<void()>>& tasks);

// A pool whose running tasks may add more. An urgent task goes ahead of those
// waiting, so that a search of several rounds is not held up behind tables.
// run() returns once every task has stopped and rethrows the first failure
// in the order the tasks were added.
class TaskPool {
 public:
  explicit TaskPool(int workers) : workers_(std::max(1, workers)) {}

  void add(std::function<void()> task, bool urgent = false);
  void run();

 private:
  struct Entry {
    std::function<void()> task;
    size_t order = 0;
  };
  int workers_;
  std::mutex mutex_;
  std::condition_variable changed_;
  std::deque<Entry> waiting_;
  size_t added_ = 0;
  int running_ = 0;
  std::map<size_t, std::exception_ptr> failures_;
};

}  // namespace ocring
