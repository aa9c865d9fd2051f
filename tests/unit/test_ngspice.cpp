// -----------------------------------------------------------------------------
// test_ngspice.cpp  ngspice runner, log reader and worker pool
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "ngspice.h"
#include "template.h"

using namespace ocring;

namespace fs = std::filesystem;

namespace {

const std::string root = OCRING_SOURCE_DIR;
const std::string cases = root + "/tests/cases/ngspice";

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// a log from tests/cases, which must be there for the case to mean anything
std::string case_text(const std::string& name) {
  std::ifstream in(cases + "/" + name);
  if (!in) throw std::runtime_error("missing test case " + name);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string work_folder(const std::string& name) { return testing::TempDir() + "/ngspice_" + name; }

// message of the Error a call throws, empty where it passes
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// Sets an environment variable for the life of a scope, then puts the old
// value back, since the other tests share this process's environment.
class ScopedVariable {
 public:
  ScopedVariable(const std::string& name, const char* value) : name_(name) {
    if (const char* old = std::getenv(name.c_str())) old_ = old;
    if (value) setenv(name.c_str(), value, 1);
    else unsetenv(name.c_str());
  }
  ~ScopedVariable() {
    if (old_) setenv(name_.c_str(), old_->c_str(), 1);
    else unsetenv(name_.c_str());
  }

 private:
  std::string name_;
  std::optional<std::string> old_;
};

const std::string divider_deck =
    "* resistor divider\n"
    "V1 top 0 1\n"
    "R1 top mid 3k\n"
    "R2 mid 0 1k\n"
    "C1 mid 0 1p\n"
    ".control\n"
    "op\n"
    "echo \"ocring mid = $&v(mid)\"\n"
    "echo \"ocring end\"\n"
    "quit\n"
    ".endc\n"
    ".end\n";

}  // namespace

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------
TEST(NgspiceRun, KitModelsLoadWhileThePdkVariableNamesAnotherKit) {
  ScopedVariable pdk("PDK", "sky130A");
  Ngspice spice(work_folder("kit"), pdk_root_from_environment());
  EXPECT_EQ(spice.kit(), pdk_root_from_environment() + "/ihp-sg13g2");

  // 1 um wide lv NMOS, saturated and off
  std::string deck = "* lv nmos bias\n"
                     ".lib " + spice.kit() + "/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                     ".temp 27\n"
                     "Vd d 0 1.2\n"
                     "Vg g 0 1.2\n"
                     "Vdo do 0 1.2\n"
                     "Vgo go 0 0\n"
                     "XMN d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                     "XMO do go 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                     ".control\n"
                     "op\n"
                     "let on = -i(Vd)\n"
                     "let off = -i(Vdo)\n"
                     "echo \"ocring on = $&on\"\n"
                     "echo \"ocring off = $&off\"\n"
                     "shell echo child PDK=$PDK\n"
                     "echo \"ocring end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  SpiceLog log = spice.run("nmos", deck);

  // Ion of a 130 nm lv NMOS lies near 0.4 mA/um, and its off current is far
  // below a nA.
  EXPECT_GT(log.at("on"), 150e-6);
  EXPECT_LT(log.at("on"), 800e-6);
  EXPECT_GT(log.at("off"), 0);
  EXPECT_LT(log.at("off"), 1e-9);

  std::string text = read_text(work_folder("kit") + "/nmos/run.log");
  EXPECT_NE(text.find("child PDK=ihp-sg13g2"), std::string::npos) << text;
  EXPECT_TRUE(fs::exists(work_folder("kit") + "/nmos/.spiceinit"));
}

TEST(NgspiceRun, DividerValueIsExact) {
  ScopedVariable pdk("PDK", "sky130A");
  Ngspice spice(work_folder("divider"), pdk_root_from_environment());
  SpiceLog log = spice.run("divider", divider_deck);
  EXPECT_DOUBLE_EQ(log.at("mid"), 0.25);
  EXPECT_EQ(log.values.size(), 1u);
  EXPECT_NE(error_of([&] { log.at("top"); }), "");
}

TEST(NgspiceRun, MissingKitNamesItsPath) {
  std::string pdk_root = testing::TempDir() + "/nokit";
  fs::create_directories(pdk_root);
  std::string message = error_of([&] { Ngspice(work_folder("nokit"), pdk_root); });
  EXPECT_NE(message.find("nokit/ihp-sg13g2"), std::string::npos) << message;
  EXPECT_NE(message.find("kit"), std::string::npos) << message;
  EXPECT_NE(message.find("cornerMOSlv.lib"), std::string::npos) << message;
}

TEST(NgspiceRun, KitWithoutOsdiFails) {
  // models present, PSP OSDI missing
  std::string pdk_root = testing::TempDir() + "/nokit_osdi";
  fs::path models = fs::path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models";
  fs::create_directories(models);
  std::ofstream(models / "cornerMOSlv.lib") << "* empty\n";
  std::string message = error_of([&] { Ngspice(work_folder("nokit_osdi"), pdk_root); });
  EXPECT_NE(message.find("nokit_osdi/ihp-sg13g2"), std::string::npos) << message;
  EXPECT_NE(message.find("psp103.osdi"), std::string::npos) << message;
}

TEST(NgspiceRun, PdkRootFallsBackToOptPdk) {
  {
    ScopedVariable unset("PDK_ROOT", nullptr);
    EXPECT_EQ(pdk_root_from_environment(), "/opt/pdk");
  }
  {
    ScopedVariable empty("PDK_ROOT", "");
    EXPECT_EQ(pdk_root_from_environment(), "/opt/pdk");
  }
  {
    ScopedVariable set("PDK_ROOT", "/tmp/nokit");
    EXPECT_EQ(pdk_root_from_environment(), "/tmp/nokit");
  }
}

TEST(NgspiceRun, NetlistSyntaxErrorFails) {
  Ngspice spice(work_folder("syntax"), pdk_root_from_environment());
  std::string deck = "* netlist syntax error\n"
                     "V1 a 0 1\n"
                     "R1 a 0 1k 2k 3k )(\n"
                     ".control\n"
                     "op\n"
                     "echo \"ocring va = $&v(a)\"\n"
                     "echo \"ocring end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  EXPECT_NE(error_of([&] { spice.run("netlist", deck); }), "");
}

TEST(NgspiceRun, ControlSyntaxErrorFails) {
  // ngspice exits 0 here, so only the log shows the error
  Ngspice spice(work_folder("syntax"), pdk_root_from_environment());
  std::string deck = "* control syntax error\n"
                     "V1 a 0 1\n"
                     "R1 a 0 1k\n"
                     ".control\n"
                     "op\n"
                     "let x = v(a) +* 2\n"
                     "echo \"ocring va = $&v(a)\"\n"
                     "echo \"ocring end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  EXPECT_NE(error_of([&] { spice.run("control", deck); }), "");
}

TEST(NgspiceRun, NonIncreasingPwlFails) {
  Ngspice spice(work_folder("pwl"), pdk_root_from_environment());
  std::string deck = "* pwl going back in time\n"
                     "V1 a 0 PWL(0 0 1n 1 0.5n 0)\n"
                     "R1 a 0 1k\n"
                     ".control\n"
                     "tran 10p 2n\n"
                     "echo \"ocring end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  std::string message = error_of([&] { spice.run("pwl", deck); });
  EXPECT_NE(message.find("non-increasing PWL"), std::string::npos) << message;
}

TEST(NgspiceRun, MeasureWithoutCrossingKeepsItsMarker) {
  Ngspice spice(work_folder("measure"), pdk_root_from_environment());
  std::string deck = "* measure with no crossing\n"
                     "V1 a 0 PWL(0 0 1n 1)\n"
                     "R1 a b 1k\n"
                     "C1 b 0 1p\n"
                     ".control\n"
                     "tran 10p 2n\n"
                     "let m_t = -1e30\n"
                     "meas tran m_t when v(b)=5 rise=1\n"
                     "echo \"ocring 0 t = $&m_t\"\n"
                     "echo \"ocring end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  SpiceLog log = spice.run("measure", deck);
  EXPECT_EQ(log.at(0, "t"), -1e30);
}

TEST(NgspiceRun, AbortedTransientFails) {
  // A transient that stops on a too small timestep leaves every later
  // measure without a crossing, which must not read as an outcome.
  Ngspice spice(work_folder("abort"), pdk_root_from_environment());
  std::string deck = "* relaxation loop without delay\n"
                     "B1 a 0 V = v(b) > 0.5 ? 0 : 1\n"
                     "R1 a b 1\n"
                     "C1 b 0 1f\n"
                     ".ic v(b)=0\n"
                     ".control\n"
                     "tran 1p 2n uic\n"
                     "let m_t = -1e30\n"
                     "meas tran m_t when v(b)=0.9 rise=1\n"
                     "echo \"ocring t = $&m_t\"\n"
                     "echo \"ocring end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  EXPECT_NE(error_of([&] { spice.run("abort", deck); }), "");
}

TEST(NgspiceRun, MissingNgspiceFails) {
  Ngspice spice(work_folder("nopath"), pdk_root_from_environment());
  std::string empty = testing::TempDir() + "/ngspice_empty_path";
  fs::create_directories(empty);
  std::string message;
  {
    ScopedVariable path("PATH", empty.c_str());
    message = error_of([&] { spice.run("divider", divider_deck); });
  }
  EXPECT_NE(message.find("cannot start ngspice"), std::string::npos) << message;
}

// -----------------------------------------------------------------------------
// Log reader
// -----------------------------------------------------------------------------
TEST(NgspiceLog, WellFormedLogPasses) {
  SpiceLog log = parse_log(case_text("good.out"), "good.out");
  ASSERT_EQ(log.values.size(), 2u);
  EXPECT_EQ(log.at("t"), -1e30);
  EXPECT_DOUBLE_EQ(log.at(0, "half"), 1.23448e-9);
  EXPECT_TRUE(log.has(0, "half"));
  EXPECT_FALSE(log.has(1, "half"));
  EXPECT_FALSE(log.has(0, "t"));
}

TEST(NgspiceLog, SignedAndPlainNumbersPass) {
  SpiceLog log = parse_log("ocring a = -2.5\nocring b = +3E-12\nocring c = 7\nocring 12 d_2 = .5  \nocring end\n",
                           "inline");
  EXPECT_EQ(log.at("a"), -2.5);
  EXPECT_EQ(log.at("b"), 3e-12);
  EXPECT_EQ(log.at("c"), 7);
  EXPECT_EQ(log.at(12, "d_2"), 0.5);
}

TEST(NgspiceLog, CutLogFails) {
  std::string message = error_of([] { parse_log(case_text("cut.out"), "cut.out"); });
  EXPECT_NE(message.find("cut.out"), std::string::npos) << message;
  EXPECT_NE(message.find("before the end"), std::string::npos) << message;
}

TEST(NgspiceLog, EmptyLogFails) {
  EXPECT_NE(error_of([] { parse_log("", "empty"); }), "");
}

TEST(NgspiceLog, GarbledNumberFails) {
  for (const char* line : {"ocring x = 1.2e-9x", "ocring x = ", "ocring x =", "ocring x = e", "ocring x = 1e",
                           "ocring x = 1.2.3", "ocring x = nan", "ocring x = 1 2", "ocring x 1.0",
                           "ocring 3x = 1.0"}) {
    std::string text = std::string(line) + "\nocring end\n";
    EXPECT_NE(error_of([&] { parse_log(text, "garbled"); }), "") << line;
  }
}

TEST(NgspiceLog, GarbledLineNamesItsLine) {
  std::string message = error_of([] { parse_log("note\nocring a = 1\nocring x = 1.2e-9x\nocring end\n", "g.log"); });
  EXPECT_NE(message.find("g.log:3:"), std::string::npos) << message;
}

TEST(NgspiceLog, FigureGivenTwiceFails) {
  std::string message = error_of([] { parse_log("ocring a = 1\nocring a = 1\nocring end\n", "twice"); });
  EXPECT_NE(message.find("twice"), std::string::npos) << message;

  // the same name at two points is two figures
  SpiceLog log = parse_log("ocring 0 a = 1\nocring 1 a = 2\nocring end\n", "points");
  EXPECT_EQ(log.at(1, "a"), 2);
  EXPECT_NE(error_of([] { parse_log("ocring 4 a = 1\nocring 4 a = 2\nocring end\n", "twice"); }), "");
}

TEST(NgspiceLog, FigureAfterEndFails) {
  EXPECT_NE(error_of([] { parse_log("ocring a = 1\nocring end\nocring b = 2\n", "late"); }), "");
}

TEST(NgspiceLog, ErrorLineFails) {
  for (const char* line : {"Error on line 3 or its substitute:", "Error: incomplete or empty netlist",
                           "ERROR: (internal)  This cannot happen", "Error: RHS \"v(a) +* 2\" invalid"}) {
    std::string text = std::string("ocring a = 1\n") + line + "\nocring end\n";
    EXPECT_NE(error_of([&] { parse_log(text, "error"); }), "") << line;
  }
}

TEST(NgspiceLog, MeasureWithoutCrossingPasses) {
  SpiceLog log = parse_log("Error: measure  m_t  when(WHEN) : out of interval\n"
                           " meas tran m_t when v(b)=5 rise=1 failed!\n"
                           "ocring t = -1E+30\n"
                           "ocring end\n",
                           "measure");
  EXPECT_EQ(log.at("t"), -1e30);
}

TEST(NgspiceLog, NonIncreasingPwlFails) {
  std::string text = "Warning : voltage source v1 has non-increasing PWL time points.\nocring end\n";
  EXPECT_NE(error_of([&] { parse_log(text, "pwl"); }), "");
}

TEST(NgspiceLog, TimestepTooSmallFails) {
  EXPECT_NE(error_of([] { parse_log(case_text("aborted.out"), "aborted.out"); }), "");
}

// -----------------------------------------------------------------------------
// Worker pool
// -----------------------------------------------------------------------------
TEST(NgspicePool, RunsEveryTaskOnAtMostItsWorkers) {
  std::vector<std::atomic<int>> runs(9);
  std::atomic<int> busy{0}, most{0};
  std::vector<std::function<void()>> tasks;
  for (size_t index = 0; index < runs.size(); ++index)
    tasks.push_back([&, index] {
      int now = ++busy;
      for (int seen = most; now > seen && !most.compare_exchange_weak(seen, now);) {
      }
      std::this_thread::sleep_for(std::chrono::milliseconds(20));
      ++runs[index];
      --busy;
    });
  run_pool(3, tasks);
  for (size_t index = 0; index < runs.size(); ++index) EXPECT_EQ(runs[index].load(), 1) << "task " << index;
  EXPECT_LE(most.load(), 3);
  EXPECT_GE(most.load(), 2);
}

TEST(NgspicePool, NoWorkersStillRunsEveryTask) {
  std::vector<int> runs(4, 0);
  std::vector<std::function<void()>> tasks;
  for (size_t index = 0; index < runs.size(); ++index) tasks.push_back([&, index] { ++runs[index]; });
  run_pool(0, tasks);
  EXPECT_EQ(runs, (std::vector<int>{1, 1, 1, 1}));
  run_pool(2, {});
}

namespace {

// Six tasks on two workers where tasks 2 and 4 throw. The one named slow
// sleeps first, which makes the other throw earlier in time.
std::string pool_failure(int slow, std::vector<std::atomic<int>>& runs) {
  std::vector<std::function<void()>> tasks;
  for (int index = 0; index < 6; ++index)
    tasks.push_back([&runs, index, slow] {
      if (index == slow) std::this_thread::sleep_for(std::chrono::milliseconds(200));
      ++runs[index];
      if (index == 2 || index == 4) throw Error("task " + std::to_string(index));
    });
  try {
    run_pool(2, tasks);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(NgspicePool, FirstFailureInTaskOrderWinsWhenItThrowsLast) {
  std::vector<std::atomic<int>> runs(6);
  EXPECT_EQ(pool_failure(2, runs), "task 2");
  for (int index = 0; index < 6; ++index) EXPECT_EQ(runs[index].load(), 1) << "task " << index;
}

TEST(NgspicePool, FirstFailureInTaskOrderWinsWhenItThrowsFirst) {
  std::vector<std::atomic<int>> runs(6);
  EXPECT_EQ(pool_failure(4, runs), "task 2");
  for (int index = 0; index < 6; ++index) EXPECT_EQ(runs[index].load(), 1) << "task " << index;
}

TEST(NgspicePool, OtherExceptionTypesAreRethrown) {
  std::vector<std::function<void()>> tasks{[] {}, [] { throw std::runtime_error("plain"); }};
  EXPECT_THROW(run_pool(2, tasks), std::runtime_error);
}

// A task that adds three more, the last of them urgent, on one worker: the
// urgent one runs before the tasks waiting since the start.
TEST(NgspicePool, AddedTasksRunAndAnUrgentOneGoesFirst) {
  std::vector<std::string> order;
  TaskPool pool(1);
  pool.add([&] {
    order.push_back("first");
    pool.add([&] { order.push_back("added"); });
    pool.add([&] {
      order.push_back("added_urgent");
      pool.add([&] { order.push_back("chained"); }, true);
    }, true);
  });
  pool.add([&] { order.push_back("second"); });
  pool.run();
  EXPECT_EQ(order, (std::vector<std::string>{"first", "added_urgent", "chained", "second", "added"}));
}

TEST(NgspicePool, FailureOfAnAddedTaskIsRethrown) {
  TaskPool pool(2);
  std::atomic<int> runs{0};
  pool.add([&] {
    ++runs;
    pool.add([&] {
      ++runs;
      throw Error("added");
    });
  });
  pool.add([&] { ++runs; });
  EXPECT_EQ(error_of([&] { pool.run(); }), "added");
  EXPECT_EQ(runs.load(), 3);
}
