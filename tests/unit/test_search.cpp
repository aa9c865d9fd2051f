// -----------------------------------------------------------------------------
// test_search.cpp  bracketed secant search of a pass/fail boundary
// -----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <optional>
#include <utility>

#include "characterise.h"
#include "template.h"

using namespace ocring;

namespace {

const double tolerance = 0.002;  // ns
const std::pair<double, double> limits{-3, 3};
const std::pair<double, double> start{0, 1};

struct Judgement {
  bool pass;
  std::optional<double> margin;
};

using Judge = std::function<Judgement(double)>;

// Reports every pending point in lock step until the search is done. A
// search that runs past 60 rounds is taken as stuck.
void drive(BracketSearch& search, const Judge& judge, bool reversed = false) {
  for (int round = 0; !search.done(); ++round) {
    ASSERT_LT(round, 60) << "search does not end";
    std::vector<double> points = search.pending();
    ASSERT_FALSE(points.empty());
    if (reversed) std::reverse(points.begin(), points.end());
    for (double x : points) {
      Judgement judgement = judge(x);
      search.report(x, judgement.pass, judgement.margin);
    }
  }
}

Judge linear(double boundary) {
  return [boundary](double x) { return Judgement{x >= boundary, x - boundary}; };
}

Judge plain(double boundary) {
  return [boundary](double x) { return Judgement{x >= boundary, std::nullopt}; };
}

Judge saturating(double boundary) {
  return [boundary](double x) { return Judgement{x >= boundary, std::clamp(x - boundary, -0.1, 0.1)}; };
}

std::string error_of(const std::function<void()>& call) {
  try {
    call();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// -----------------------------------------------------------------------------
// Boundary inside the start bracket
// -----------------------------------------------------------------------------
TEST(SearchInside, LinearMarginEndsInFewRounds) {
  for (double boundary : {0.4321, 0.0013, 0.9991, 0.5}) {
    BracketSearch search(start, limits, tolerance);
    drive(search, linear(boundary));
    EXPECT_GE(search.result(), boundary);
    EXPECT_LE(search.result() - boundary, tolerance) << boundary;
    EXPECT_LE(search.steps(), 2) << boundary;
  }
}

TEST(SearchInside, PassFailOnlyEndsWithinTolerance) {
  for (double boundary : {0.4321, 0.0013, 0.9991}) {
    BracketSearch search(start, limits, tolerance);
    drive(search, plain(boundary));
    EXPECT_GE(search.result(), boundary);
    EXPECT_LE(search.result() - boundary, tolerance) << boundary;
    // three points a round cut the bracket in four, so 1 ns closes to 2 ps in 5 rounds
    EXPECT_LE(search.steps(), 6) << boundary;
  }
}

TEST(SearchInside, SaturatingMarginConverges) {
  for (double boundary : {0.737, 0.05, 0.95, 0.5001}) {
    BracketSearch search(start, limits, tolerance);
    drive(search, saturating(boundary));
    EXPECT_GE(search.result(), boundary);
    EXPECT_LE(search.result() - boundary, tolerance) << boundary;
    EXPECT_LE(search.steps(), 8) << boundary;
  }
}

TEST(SearchInside, ReportOrderDoesNotMatter) {
  for (const Judge& judge : {linear(0.6123), plain(0.6123), saturating(0.6123)}) {
    BracketSearch forward(start, limits, tolerance), backward(start, limits, tolerance);
    drive(forward, judge);
    drive(backward, judge, true);
    EXPECT_EQ(forward.result(), backward.result());
    EXPECT_EQ(forward.steps(), backward.steps());
  }
}

TEST(SearchInside, GarbledMarginFallsBackToBisection) {
  for (double garbled : {NAN, INFINITY, -INFINITY}) {
    BracketSearch search(start, limits, tolerance);
    drive(search, [garbled](double x) { return Judgement{x >= 0.3, garbled}; });
    EXPECT_GE(search.result(), 0.3);
    EXPECT_LE(search.result() - 0.3, tolerance);
    EXPECT_LE(search.steps(), 6);
  }
}

TEST(SearchInside, MarginOfTheWrongSignStillConverges) {
  // margin negative on the pass side
  BracketSearch search(start, limits, tolerance);
  drive(search, [](double x) { return Judgement{x >= 0.3, 0.3 - x}; });
  EXPECT_GE(search.result(), 0.3);
  EXPECT_LE(search.result() - 0.3, tolerance);
}

TEST(SearchInside, PointOnTheBoundaryPasses) {
  BracketSearch search(start, limits, tolerance);
  drive(search, plain(0.5));
  EXPECT_EQ(search.result(), 0.5);
}

// -----------------------------------------------------------------------------
// Hard limits
// -----------------------------------------------------------------------------
TEST(SearchLimits, BoundaryJustBelowTheUpperLimitIsFound) {
  for (const Judge& judge : {linear(2.999), plain(2.999), saturating(2.999)}) {
    BracketSearch search(start, limits, tolerance);
    drive(search, judge);
    EXPECT_GE(search.result(), 2.999);
    EXPECT_LE(search.result(), 3.0);
  }
}

TEST(SearchLimits, BoundaryJustAboveTheUpperLimitThrows) {
  for (const Judge& judge : {linear(3.001), plain(3.001)}) {
    BracketSearch search(start, limits, tolerance);
    std::string message = error_of([&] { drive(search, judge); });
    EXPECT_NE(message.find("no passing point"), std::string::npos) << message;
  }
}

TEST(SearchLimits, BoundaryJustAboveTheLowerLimitIsFound) {
  for (const Judge& judge : {linear(-2.999), plain(-2.999), saturating(-2.999)}) {
    BracketSearch search(start, limits, tolerance);
    drive(search, judge);
    EXPECT_GE(search.result(), -2.999);
    EXPECT_LE(search.result() + 2.999, tolerance);
  }
}

TEST(SearchLimits, BoundaryJustBelowTheLowerLimitThrows) {
  for (const Judge& judge : {linear(-3.001), plain(-3.001)}) {
    BracketSearch search(start, limits, tolerance);
    std::string message = error_of([&] { drive(search, judge); });
    EXPECT_NE(message.find("no failing point"), std::string::npos) << message;
  }
}

TEST(SearchLimits, EverythingFailingThrows) {
  BracketSearch search(start, limits, tolerance);
  std::string message = error_of([&] { drive(search, [](double) { return Judgement{false, -1.0}; }); });
  EXPECT_NE(message.find("no passing point"), std::string::npos) << message;
}

// A hold of a few ps: 30 % short of the result must still fail, which a 2 ps
// bracket alone cannot promise.
TEST(SearchNearZero, ResultThirtyPercentShortStillFails) {
  for (double boundary : {-0.0033, 0.0033, 0.0009, -0.0009}) {
    BracketSearch search(start, limits, tolerance);
    search.tighten_near_zero(0.1, 0.0002);
    drive(search, linear(boundary));
    double result = search.result();
    EXPECT_GE(result, boundary) << boundary;
    EXPECT_LT(result - 0.3 * std::abs(result), boundary) << boundary;
  }
}

TEST(SearchNearZero, WithoutTighteningTheBracketStaysAtTolerance) {
  BracketSearch search(start, limits, tolerance);
  drive(search, linear(0.0033));
  EXPECT_LE(search.result() - 0.0033, tolerance);
}

TEST(SearchNearZero, TighteningOutsideTheToleranceRefused) {
  BracketSearch search(start, limits, tolerance);
  EXPECT_THROW(search.tighten_near_zero(0.1, 0.0), Error);
  EXPECT_THROW(search.tighten_near_zero(0.1, 2 * tolerance), Error);
  EXPECT_THROW(search.tighten_near_zero(-0.1, 0.0002), Error);
}

TEST(SearchLimits, StartOnTheLimitsIsAccepted) {
  BracketSearch search(limits, limits, tolerance);
  drive(search, linear(1.5));
  EXPECT_GE(search.result(), 1.5);
  EXPECT_LE(search.result() - 1.5, tolerance);
}

// -----------------------------------------------------------------------------
// Metastable window
// -----------------------------------------------------------------------------
TEST(SearchMetastable, PassBelowAFailDoesNotCount) {
  // Passes from 0.6 up and in a window at [0.2, 0.3), where the first
  // quarter point (0.25) lands.
  auto judge = [](double x) { return Judgement{x >= 0.6 || (x >= 0.2 && x < 0.3), std::nullopt}; };
  BracketSearch forward(start, limits, tolerance), backward(start, limits, tolerance);
  drive(forward, judge);
  drive(backward, judge, true);
  for (const BracketSearch* search : {&forward, &backward}) {
    EXPECT_GE(search->result(), 0.6);
    EXPECT_LE(search->result() - 0.6, tolerance);
  }
}

TEST(SearchMetastable, PassWithMarginBelowAFailDoesNotCount) {
  // the window's pass carries a margin that points the secant into it
  auto judge = [](double x) {
    if (x >= 0.2 && x < 0.3) return Judgement{true, 0.5};
    return Judgement{x >= 0.6, x - 0.6};
  };
  BracketSearch search(start, limits, tolerance);
  drive(search, judge);
  EXPECT_GE(search.result(), 0.6);
  EXPECT_LE(search.result() - 0.6, tolerance);
}

TEST(SearchMetastable, SecondRoundBracketsAboveTheHighestFail) {
  // The second round holds a pass at 0.25 below a fail at 0.5. The next
  // bracket must be (0.5, 0.75] and never (0, 0.25].
  BracketSearch search(start, limits, tolerance);
  search.report(0, false, std::nullopt);
  search.report(1, true, std::nullopt);
  ASSERT_EQ(search.pending(), (std::vector<double>{0.25, 0.5, 0.75}));
  search.report(0.75, true, std::nullopt);
  search.report(0.5, false, std::nullopt);
  search.report(0.25, true, std::nullopt);
  EXPECT_EQ(search.pending(), (std::vector<double>{0.5625, 0.625, 0.6875}));
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------
TEST(SearchRefusals, ConstructorRefusesBadBrackets) {
  EXPECT_THROW(BracketSearch({-4, 1}, limits, tolerance), Error);
  EXPECT_THROW(BracketSearch({0, 3.5}, limits, tolerance), Error);
  EXPECT_THROW(BracketSearch({1, 0}, limits, tolerance), Error);
  EXPECT_THROW(BracketSearch({1, 1}, limits, tolerance), Error);
  EXPECT_THROW(BracketSearch(start, limits, 0), Error);
  EXPECT_THROW(BracketSearch(start, limits, -0.002), Error);
  EXPECT_THROW(BracketSearch({NAN, 1}, limits, tolerance), Error);
}

TEST(SearchRefusals, NanToleranceIsRefused) {
  // a NaN tolerance never closes the bracket
  EXPECT_THROW(BracketSearch(start, limits, NAN), Error);
}

TEST(SearchRefusals, PointNotAskedForThrows) {
  BracketSearch search(start, limits, tolerance);
  EXPECT_THROW(search.report(0.5, true, std::nullopt), Error);
  search.report(0, false, std::nullopt);
  EXPECT_THROW(search.report(0, false, std::nullopt), Error);
  search.report(1, true, std::nullopt);
  EXPECT_THROW(search.report(1, true, std::nullopt), Error);
}

TEST(SearchRefusals, ResultBeforeDoneThrows) {
  BracketSearch search(start, limits, tolerance);
  EXPECT_THROW(search.result(), Error);
  search.report(0, false, -0.5);
  EXPECT_THROW(search.result(), Error);
  search.report(1, true, 0.5);
  EXPECT_FALSE(search.done());
  EXPECT_THROW(search.result(), Error);
}

TEST(SearchRefusals, ReportAfterDoneThrows) {
  BracketSearch search(start, limits, tolerance);
  drive(search, linear(0.5));
  EXPECT_TRUE(search.pending().empty());
  EXPECT_THROW(search.report(search.result(), true, 0.0), Error);
}
