// -----------------------------------------------------------------------------
// test_qcrit.cpp  critical-charge bench against hand values
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <fstream>

#include "characterise.h"
#include "qcrit.h"
#include "template.h"

using namespace ocring;

namespace {

const std::string root = OCRING_SOURCE_DIR;
const std::string cases = root + "/tests/cases/qcrit";

Corner corner_of(const std::string& name) {
  CharacteriseSettings s = read_characterise_settings(root + "/tech/characterise.toml");
  for (const Corner& corner : s.corners)
    if (corner.name == name) return corner;
  throw Error("no corner " + name);
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

UpsetResult result(const std::string& net, std::optional<double> charge) {
  return UpsetResult{"cell", UpsetCase{UpsetNode{net, "CLK", 0}, 1, 1}, charge};
}

std::string write(const std::string& name, const std::string& text) {
  std::string path = testing::TempDir() + "/" + name;
  std::ofstream(path) << text;
  return path;
}

}  // namespace

// -----------------------------------------------------------------------------
// Against C x VDD / 2
// -----------------------------------------------------------------------------
// The bench and its own flip judge on a 10 fF node that drives an ideal
// comparator: 6.0 fC at tt and 5.4 fC at ss, within 2 %, for both stored
// values. A factor of 2 or a charge of the wrong sense misses by far.
TEST(Qcrit, ComparatorFixtureFlipsAtHalfTheSupplyCharge) {
  std::vector<UpsetTarget> targets = read_kit_targets(cases + "/qcrit_fixture.toml", cases);
  ASSERT_EQ(targets.size(), 1u);
  Ngspice ngspice(testing::TempDir() + "/qcrit_fixture", pdk_root_from_environment());
  for (const std::string& name : {"tt", "ss"}) {
    Corner corner = corner_of(name);
    double hand = 10e-15 * corner.vdd / 2 * 1e15;
    std::vector<UpsetResult> results =
        critical_charges(ngspice, targets[0], ngspice.header(corner), corner.vdd, UpsetSettings{}, name);
    ASSERT_EQ(results.size(), 2u);
    for (const UpsetResult& r : results) {
      ASSERT_TRUE(r.charge) << name << " " << upset_name(r);
      std::cout << name << " " << upset_name(r) << ": " << *r.charge << " fC against " << hand << " fC\n";
      EXPECT_NEAR(*r.charge, hand, 0.02 * hand) << name << " " << upset_name(r);
    }
  }
}

// The pulse's integral, measured by ngspice through a 0 V source at the
// bench's own time step, is the charge asked for within 1 %.
TEST(Qcrit, InjectedCurrentIntegratesToTheCharge) {
  UpsetSettings s;
  Ngspice ngspice(testing::TempDir() + "/qcrit_integral", pdk_root_from_environment());
  for (double charge : {6.0, 64.0}) {
    std::string step = std::to_string(s.max_step) + "n";
    std::string deck = "* injected charge\nVmeter a 0 0\n" + injection_source("Binj", "a", "0", charge, s) +
                       "\n.control\ntran " + step + " 3n 0 " + step + "\nmeas tran m_q integ i(vmeter) from=0 to=3n\n"
                       "echo \"ocring q = $&m_q\"\necho \"ocring end\"\nquit\n.endc\n.end\n";
    SpiceLog log = ngspice.run("integral", deck);
    double measured = -log.at("q") * 1e15;
    std::cout << "asked " << charge << " fC, integral " << measured << " fC\n";
    EXPECT_NEAR(measured, charge, 0.01 * charge) << measured;
  }
}

// -----------------------------------------------------------------------------
// Weakest node
// -----------------------------------------------------------------------------
TEST(Qcrit, WeakestNodeInEitherOrder) {
  std::vector<UpsetResult> results{result("a", 12.5), result("b", 9.25), result("c", std::nullopt)};
  EXPECT_EQ(weakest(results).at.node.net, "b");
  std::vector<UpsetResult> reversed{result("c", std::nullopt), result("b", 9.25), result("a", 12.5)};
  EXPECT_EQ(weakest(reversed).at.node.net, "b");
  std::vector<UpsetResult> close{result("a", 9.2501), result("b", 9.25)};
  EXPECT_EQ(weakest(close).at.node.net, "b");
}

TEST(Qcrit, AboveTheRangeIsNeverTheWeakest) {
  std::vector<UpsetResult> results{result("a", std::nullopt), result("b", 150.0)};
  EXPECT_EQ(weakest(results).at.node.net, "b");
  std::vector<UpsetResult> none{result("a", std::nullopt)};
  EXPECT_NE(error_of([&] { weakest(none); }).find("no weakest"), std::string::npos);
}

// -----------------------------------------------------------------------------
// Targets
// -----------------------------------------------------------------------------
TEST(Qcrit, LatchNodesComeFromThePairTable) {
  UpsetTarget latch = recipe_target(root + "/cells", "ocring_dlhq_1", root + "/build/extracted/ocring_dlhq_1.spice");
  ASSERT_EQ(latch.nodes.size(), 3u);
  EXPECT_EQ(latch.nodes[0].net, "X");
  EXPECT_EQ(latch.nodes[1].net, "F");
  EXPECT_EQ(latch.nodes[2].net, "Q");
  EXPECT_EQ(latch.nodes[0].clock, "GATE");
  EXPECT_EQ(latch.nodes[0].clock_level, 0);
  EXPECT_EQ(upset_cases(latch).size(), 6u);
}

TEST(Qcrit, FlipFlopNodesInEachPhase) {
  UpsetTarget flop = recipe_target(root + "/cells", "ocring_dfq_1", root + "/build/extracted/ocring_dfq_1.spice");
  // CLK = 1: XM, FM, M, XS; CLK = 0: XS, Q, QB
  ASSERT_EQ(flop.nodes.size(), 7u);
  int xs = 0;
  for (const UpsetNode& node : flop.nodes) xs += node.net == "XS";
  EXPECT_EQ(xs, 2);
}

TEST(Qcrit, NodeMissingFromTheNetlistFails) {
  std::string text = "[[cell]]\nname = \"qcrit_fixture\"\noutput = \"Q\"\nstate = { n = 1, nowhere = 0, Q = 1 }\n"
                     "[[cell.node]]\nnet = \"nowhere\"\nphase = \"CLK = 0\"\n";
  std::string message = error_of([&] { read_kit_targets(write("missing_node.toml", text), cases); });
  EXPECT_NE(message.find("nowhere is missing"), std::string::npos) << message;
}

TEST(Qcrit, GarbledKitNodeFileFails) {
  EXPECT_NE(error_of([&] { read_kit_targets(write("garbled.toml", "[[cell]\nname ="), cases); }), "");
  std::string phase = "[[cell]]\nname = \"qcrit_fixture\"\noutput = \"Q\"\nstate = { n = 1 }\n"
                      "[[cell.node]]\nnet = \"n\"\nphase = \"CLK is 0\"\n";
  EXPECT_NE(error_of([&] { read_kit_targets(write("phase.toml", phase), cases); }).find("PIN = 0"), std::string::npos);
  std::string level = "[[cell]]\nname = \"qcrit_fixture\"\noutput = \"Q\"\nstate = { n = 2 }\n"
                      "[[cell.node]]\nnet = \"n\"\nphase = \"CLK = 0\"\n";
  EXPECT_NE(error_of([&] { read_kit_targets(write("level.toml", level), cases); }).find("0 or 1"), std::string::npos);
  EXPECT_NE(error_of([&] { read_kit_targets(testing::TempDir() + "/no_such.toml", cases); }), "");
}

// A cut log stops the bench instead of reading as a node that held.
TEST(Qcrit, CutLogFails) {
  std::string cut = "ocring 0 before = 1.2\nocring 0 after = 0\n";
  EXPECT_THROW(parse_log(cut, "cut.log"), Error);
}

// -----------------------------------------------------------------------------
// Flip-flop with reset
// -----------------------------------------------------------------------------
// The trial's every node holds its level with no charge, which it can only do
// with RESET_B tied inactive.
TEST(Qcrit, TrialWithResetHoldsItInactiveAndKeepsEveryState) {
  UpsetTarget trial = recipe_target(root + "/tests/cases", "trial_dfrq", root + "/tests/cases/trial_dfrq.spice");
  EXPECT_EQ(trial.ties, (std::map<std::string, int>{{"RESET_B", 1}}));
  // CLK = 1: XM, FM, NM, M, XS; CLK = 0: XS, Q, QB, NS
  EXPECT_EQ(trial.nodes.size(), 9u);

  Corner corner = corner_of("tt");
  Ngspice ngspice(testing::TempDir() + "/qcrit_reset", pdk_root_from_environment());
  std::vector<UpsetCase> all = upset_cases(trial);
  std::string deck = upset_deck(trial, all, std::vector<double>(all.size(), 0.0), ngspice.header(corner), corner.vdd,
                                UpsetSettings{});
  EXPECT_NE(deck.find("\nVreset_b0 reset_b0 0 1.2\n"), std::string::npos);
  SpiceLog log = ngspice.run("trial", deck);
  for (size_t k = 0; k < all.size(); ++k) {
    int index = static_cast<int>(k);
    std::string what = all[k].node.net + " holding " + std::to_string(all[k].stored);
    EXPECT_NEAR(log.at(index, "before"), all[k].stored * corner.vdd, 0.01) << what;
    EXPECT_NEAR(log.at(index, "after"), all[k].stored * corner.vdd, 0.01) << what;
  }

  UpsetTarget plain = recipe_target(root + "/cells", "ocring_dfq_1", root + "/build/extracted/ocring_dfq_1.spice");
  EXPECT_TRUE(plain.ties.empty());
}
