// -----------------------------------------------------------------------------
// ngspice.cpp  batch ngspice runs and a worker pool
// -----------------------------------------------------------------------------
#include "ngspice.h"

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include "template.h"
#include "text.h"

extern char** environ;

namespace ocring {

namespace fs = std::filesystem;

namespace {

const char* kit_name = "ihp-sg13g2";

std::string key(int point, const std::string& name) { return std::to_string(point) + " " + name; }

}  // namespace

// -----------------------------------------------------------------------------
// Log
// -----------------------------------------------------------------------------
double SpiceLog::at(const std::string& name) const {
  auto found = values.find(name);
  if (found == values.end()) throw Error("ngspice log has no figure " + name);
  return found->second;
}

double SpiceLog::at(int point, const std::string& name) const { return at(key(point, name)); }

bool SpiceLog::has(int point, const std::string& name) const { return values.count(key(point, name)) > 0; }

SpiceLog parse_log(const std::string& text, const std::string& where) {
  static const std::regex figure(R"(^ocring ((?:\d+ )?[A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$)");
  SpiceLog log;
  bool ended = false;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::string at = where + ":" + std::to_string(number) + ": ";

    // a measure that finds no crossing is an outcome, and the deck has
    // already given its figure a value that says so
    if (line.rfind("Error: measure ", 0) == 0) continue;
    // An aborted transient exits 0 and prints no error, and every measure
    // after it would read as a missing crossing.
    if (line.find("Error") != std::string::npos || line.find("ERROR") != std::string::npos ||
        line.find("non-increasing PWL") != std::string::npos || line.find("Timestep too small") != std::string::npos ||
        line.find("simulation(s) aborted") != std::string::npos)
      throw Error(at + "ngspice: " + line);

    if (line.rfind("ocring ", 0) != 0) continue;
    if (line == "ocring end") {
      ended = true;
      continue;
    }
    if (ended) throw Error(at + "figure after the end marker");
    std::smatch match;
    if (!std::regex_match(line, match, figure)) throw Error(at + "unparsed figure line: " + line);
    char* stop = nullptr;
    std::string number_text = match[2];
    double value = std::strtod(number_text.c_str(), &stop);
    if (*stop != '\0' || number_text.empty()) throw Error(at + "unparsed number: " + line);
    if (!log.values.emplace(match[1], value).second) throw Error(at + "figure given twice: " + line);
  }
  if (!ended) throw Error(where + ": log stops before the end of the deck");
  return log;
}

// -----------------------------------------------------------------------------
// Runner
// -----------------------------------------------------------------------------
Ngspice::Ngspice(const std::string& work, const std::string& pdk_root) : work_(work), pdk_root_(pdk_root) {
  kit_ = (fs::path(pdk_root) / kit_name).string();
  for (const char* file : {"libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/osdi/psp103.osdi"})
    if (!fs::exists(fs::path(kit_) / file))
      throw Error("no IHP SG13G2 kit at " + kit_ + " (PDK_ROOT is " + pdk_root + "): " + file + " is missing");
  fs::create_directories(work_);
}

std::string Ngspice::header(const Corner& corner) const {
  std::ostringstream out;
  out << ".lib " << kit_ << "/libs.tech/ngspice/models/cornerMOSlv.lib mos_" << corner.process << "\n"
      << ".temp " << corner.temperature << "\n"
      << ".param vdd=" << corner.vdd << "\n";
  return out.str();
}

SpiceLog Ngspice::run(const std::string& name, const std::string& deck) const {
  fs::path folder = fs::path(work_) / name;
  fs::create_directories(folder);
  std::string models = kit_ + "/libs.tech/ngspice";

  // own .spiceinit, since ngspice reads it before the deck and the machine's
  // default PDK is another kit
  {
    std::ofstream init(folder / ".spiceinit");
    init << "set num_threads=1\n"
         << "set ng_nomodcheck\n"
         << "osdi " << models << "/osdi/psp103.osdi\n";
  }
  {
    std::ofstream out(folder / "deck.sp");
    out << deck;
  }

  // child environment
  std::vector<std::string> variables;
  for (char** entry = environ; *entry; ++entry) {
    std::string text = *entry;
    if (text.rfind("PDK=", 0) == 0 || text.rfind("PDK_ROOT=", 0) == 0) continue;
    variables.push_back(text);
  }
  variables.push_back(std::string("PDK=") + kit_name);
  variables.push_back("PDK_ROOT=" + pdk_root_);
  std::vector<char*> envp;
  for (std::string& text : variables) envp.push_back(text.data());
  envp.push_back(nullptr);

  std::string log_path = (folder / "run.log").string();
  std::string deck_path = "deck.sp";
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 1, log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
  char program[] = "ngspice";
  char batch[] = "-b";
  char* argv[] = {program, batch, deck_path.data(), nullptr};
  auto began = std::chrono::steady_clock::now();
  pid_t pid = 0;
  int failed = posix_spawnp(&pid, "ngspice", &actions, nullptr, argv, envp.data());
  posix_spawn_file_actions_destroy(&actions);
  if (failed) throw Error("cannot start ngspice: " + std::string(std::strerror(failed)));
  int status = 0;
  if (waitpid(pid, &status, 0) < 0) throw Error("lost the ngspice run " + log_path);
  {
    std::ofstream seconds(folder / "seconds");
    seconds << std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count() << "\n";
  }
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error("ngspice failed on " + (folder / "deck.sp").string() + ", see " + log_path);
  return parse_log(read_text(log_path, "ngspice log"), log_path);
}

std::string pdk_root_from_environment() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? root : "/opt/pdk";
}

// -----------------------------------------------------------------------------
// Pool
// -----------------------------------------------------------------------------
void run_pool(int workers, const std::vector<std::function<void()>>& tasks) {
  TaskPool pool(std::min<int>(workers, static_cast<int>(std::max<size_t>(1, tasks.size()))));
  for (const std::function<void()>& task : tasks) pool.add(task);
  pool.run();
}

void TaskPool::add(std::function<void()> task, bool urgent) {
  {
    std::lock_guard<std::mutex> lock(mutex_);
    Entry entry{std::move(task), added_++};
    if (urgent) waiting_.push_front(std::move(entry));
    else waiting_.push_back(std::move(entry));
  }
  changed_.notify_one();
}

void TaskPool::run() {
  auto worker = [this]() {
    std::unique_lock<std::mutex> lock(mutex_);
    for (;;) {
      changed_.wait(lock, [this]() { return !waiting_.empty() || running_ == 0; });
      if (waiting_.empty()) break;
      Entry entry = std::move(waiting_.front());
      waiting_.pop_front();
      ++running_;
      lock.unlock();
      std::exception_ptr failure;
      try {
        entry.task();
      } catch (...) {
        failure = std::current_exception();
      }
      lock.lock();
      --running_;
      if (failure) failures_[entry.order] = failure;
      changed_.notify_all();
    }
  };
  std::vector<std::thread> threads;
  for (int i = 0; i < workers_; ++i) threads.emplace_back(worker);
  for (std::thread& thread : threads) thread.join();
  if (!failures_.empty()) std::rethrow_exception(failures_.begin()->second);
}

}  // namespace ocring
