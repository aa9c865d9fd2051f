// -----------------------------------------------------------------------------
// search.cpp  bracketed secant search of a pass/fail boundary
// -----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>

#include "characterise.h"
#include "template.h"

namespace ocring {

BracketSearch::BracketSearch(std::pair<double, double> start, std::pair<double, double> limit, double tolerance)
    : limit_(limit), tolerance_(tolerance), low_start_(start.first), high_start_(start.second) {
  if (!(start.first < start.second) || start.first < limit.first || start.second > limit.second || !(tolerance > 0))
    throw Error("search bracket must lie inside its limits and have a positive tolerance");
  queue_ = {low_start_, high_start_};
}

void BracketSearch::tighten_near_zero(double share, double least) {
  if (!(share >= 0) || !(least > 0) || least > tolerance_) throw Error("search tightening must lie within its tolerance");
  share_ = share;
  least_ = least;
}

std::vector<double> BracketSearch::pending() const { return queue_; }

bool BracketSearch::done() const { return queue_.empty(); }

double BracketSearch::result() const {
  if (!done() || !pass_.known) throw Error("search is not finished");
  return pass_.x;
}

void BracketSearch::report(double x, bool pass, std::optional<double> margin) {
  auto waiting = std::find(queue_.begin(), queue_.end(), x);
  if (waiting == queue_.end()) throw Error("search was given a point it did not ask for");
  queue_.erase(waiting);
  if (margin && !std::isfinite(*margin)) margin.reset();
  judged_.push_back(End{x, pass, margin});
  if (!queue_.empty()) return;

  // Near a metastable boundary a pass can lie below a fail. The fail end is
  // the highest fail, and the pass end the least pass above it, so such a
  // pass never counts.
  fail_ = End{};
  pass_ = End{};
  for (const End& point : judged_)
    if (!point.pass && (!fail_.known || point.x > fail_.x)) fail_ = End{point.x, false, point.margin, true};
  for (const End& point : judged_)
    if (point.pass && (!fail_.known || point.x > fail_.x) && (!pass_.known || point.x < pass_.x))
      pass_ = End{point.x, true, point.margin, true};
  ++steps_;
  plan();
}

void BracketSearch::plan() {
  double width = high_start_ - low_start_;

  // widen until both sides are seen
  if (!fail_.known) {
    double lowest = pass_.x;
    if (lowest <= limit_.first)
      throw Error("no failing point down to the search limit " + std::to_string(limit_.first) + " ns");
    queue_ = {std::max(limit_.first, lowest - 2 * width)};
    return;
  }
  if (!pass_.known) {
    double highest = fail_.x;
    if (highest >= limit_.second)
      throw Error("no passing point up to the search limit " + std::to_string(limit_.second) + " ns");
    queue_ = {std::min(limit_.second, highest + 2 * width)};
    return;
  }

  double span = pass_.x - fail_.x;
  double needed = tolerance_;
  if (share_ > 0) needed = std::max(least_, std::min(tolerance_, share_ * std::abs(pass_.x)));
  if (span <= needed) return;

  // rounds for which each end has stood, for the Illinois step
  pass_stood_ = pass_.x == last_pass_ ? pass_stood_ + 1 : 0;
  fail_stood_ = fail_.x == last_fail_ ? fail_stood_ + 1 : 0;
  last_pass_ = pass_.x;
  last_fail_ = fail_.x;

  // Two points a tolerance apart around the secant estimate close the bracket
  // in one round when the estimate is good. Once a secant round has left it
  // open, the midpoint goes along too, as margins that saturate far from the
  // boundary mislead the secant. Without margins, three points cut the
  // bracket in four.
  double middle = fail_.x + span / 2;
  if (pass_.margin && fail_.margin && *pass_.margin > 0 && *fail_.margin < 0) {
    double pass_margin = *pass_.margin, fail_margin = *fail_.margin;
    if (pass_stood_ >= 1) pass_margin /= 2;
    if (fail_stood_ >= 1) fail_margin /= 2;
    double estimate = fail_.x + (pass_.x - fail_.x) * (-fail_margin) / (pass_margin - fail_margin);
    double inset = std::min(needed * 0.45, span / 4);
    double low = std::clamp(estimate - needed * 0.45, fail_.x + inset, pass_.x - inset);
    double high = std::clamp(estimate + needed * 0.45, fail_.x + inset, pass_.x - inset);
    queue_ = {low};
    if (high != low) queue_.push_back(high);
    if (secant_missed_ && middle != low && middle != high) queue_.push_back(middle);
    std::sort(queue_.begin(), queue_.end());
    secant_missed_ = true;
  } else {
    queue_ = {fail_.x + span / 4, middle, fail_.x + 3 * span / 4};
    secant_missed_ = false;
  }
}

}  // namespace ocring
