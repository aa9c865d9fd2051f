// -----------------------------------------------------------------------------
// placement_channel.cpp  channel plan of the placement model
// -----------------------------------------------------------------------------
#include "placement_model.h"

#include <algorithm>

namespace ocring::placing {

void Model::build_channel() {
  int tracks = static_cast<int>(tech_.tracks.size());
  int64_t last = 2 * max_sites;
  sat::BoolVar never = builder.FalseVar();

  // terminals: every gate, and every contact of a net that rises into the channel
  for (Polarity row : {Polarity::N, Polarity::P})
    for (int d : cell_.row(row))
      for (Terminal kind : {Terminal::Gate, Terminal::Source, Terminal::Drain}) {
        const std::string& net = cell_.net_of(d, kind);
        if (!cell_.nets.at(net).channel) continue;
        if (kind != Terminal::Gate && !cell_.riser(net, row)) continue;
        ChannelTerm t{d, kind, row, net, gate_[d], pad_[d], never};
        if (kind != Terminal::Gate) {
          // risers stand one pin track out from the gate, beyond any stretch
          sat::BoolVar left = kind == Terminal::Source ? flip_[d].Not() : flip_[d];
          t.h = new_int(-2, last + 6);
          builder.AddEquality(t.h, sat::LinearExpr(gate_[d]) - 2).OnlyEnforceIf(left);
          builder.AddEquality(t.h, sat::LinearExpr(gate_[d]) + 2 + stretch_[d]).OnlyEnforceIf(left.Not());
          t.metal2 = kind == Terminal::Source ? metal2_source_[d] : metal2_drain_[d];
          sat::IntVar column = new_int(-1, last + 3);
          builder.AddEquality(t.h, sat::LinearExpr::Term(column, 2)).OnlyEnforceIf(t.metal2);
          t.repeat = both(left, shares_left_[d]);
          builder.AddImplication(t.repeat, t.metal2.Not());
        }
        terms_.push_back(t);
      }

  // nets: a trunk on one track, or a straight column from one row to the other
  std::vector<std::string> nets;
  for (const auto& [name, info] : cell_.nets)
    if (info.channel) nets.push_back(name);
  std::map<std::string, std::vector<sat::BoolVar>> on;
  for (const std::string& n : nets) {
    track_[n] = new_int(0, tracks - 1);
    low_[n] = new_int(0, last);
    high_[n] = new_int(0, last);
    builder.AddLessOrEqual(high_[n], sat::LinearExpr::Term(sites, 2) - 2);
    builder.AddLessOrEqual(low_[n], high_[n]);
    sat::LinearExpr index;
    for (int k = 0; k < tracks; ++k) {
      on[n].push_back(new_bool());
      index += sat::LinearExpr::Term(on[n][k], k);
    }
    std::vector<sat::BoolVar> choice = on[n];

    // one gate, or one contact shared by up to two devices, in each row
    int gates[2] = {0, 0}, contacts[2] = {0, 0};
    for (const ChannelTerm& t : terms_)
      if (t.net == n) ++(t.kind == Terminal::Gate ? gates : contacts)[t.row == Polarity::N ? 0 : 1];
    bool straight = true;
    for (int r = 0; r < 2; ++r)
      straight = straight && ((gates[r] == 1 && contacts[r] == 0) || (gates[r] == 0 && contacts[r] >= 1 && contacts[r] <= 2));
    sat::BoolVar direct = never, direct_metal2 = never;
    if (straight) {
      direct = new_bool();
      direct_metal2 = new_bool();
      builder.AddImplication(direct_metal2, direct);
      choice.push_back(direct);
      const ChannelTerm* reference = nullptr;
      for (const ChannelTerm& t : terms_) {
        if (t.net != n) continue;
        if (!reference) reference = &t;
        builder.AddEquality(t.h, reference->h).OnlyEnforceIf(direct);
        builder.AddEquality(t.metal2, direct_metal2).OnlyEnforceIf({direct, t.repeat.Not()});
      }
      // a straight pin keeps its Metal2 as the access
      if (cell_.nets.at(n).pin) builder.AddImplication(direct, direct_metal2);
    }
    direct_[n] = direct;
    direct_metal2_[n] = direct_metal2;
    builder.AddExactlyOne(choice);
    builder.AddEquality(track_[n], index);
    wiring += sat::LinearExpr(high_[n]) - low_[n];

    if (cell_.nets.at(n).pin) {
      sat::IntVar a = new_int(0, max_sites - 1), b = new_int(0, max_sites - 1);
      builder.AddGreaterOrEqual(b, sat::LinearExpr(a) + 1);
      builder.AddLessOrEqual(low_[n], sat::LinearExpr::Term(a, 2)).OnlyEnforceIf(direct.Not());
      builder.AddGreaterOrEqual(high_[n], sat::LinearExpr::Term(b, 2)).OnlyEnforceIf(direct.Not());
      access_[n] = {a, b};
    }
  }
  for (const ChannelTerm& t : terms_) {
    builder.AddLessOrEqual(low_[t.net], t.h);
    builder.AddGreaterOrEqual(high_[t.net], t.h);
    wiring += sat::LinearExpr::Term(t.metal2, 3);
  }

  // Metal1 in the channel as boxes in one no-overlap: x in half steps, each
  // widened by one half step on both sides, so two of them two half steps
  // apart always clear the Metal1 space; y counts tracks. A trunk takes its
  // track, a Metal1 branch the tracks it passes on the way to its trunk, and a
  // straight Metal1 column every track, counted once from its lower row.
  sat::NoOverlap2DConstraint metal1 = builder.AddNoOverlap2D();
  for (const std::string& n : nets) {
    sat::IntVar span = new_int(2, last + 2);
    builder.AddEquality(span, sat::LinearExpr(high_[n]) - low_[n] + 2);
    sat::BoolVar present = direct_[n].Not();
    metal1.AddRectangle(
        builder.NewOptionalIntervalVar(sat::LinearExpr(low_[n]) - 1, span, sat::LinearExpr(high_[n]) + 1, present),
        builder.NewOptionalFixedSizeIntervalVar(track_[n], 1, present));
  }
  for (const ChannelTerm& t : terms_) {
    sat::BoolVar direct = direct_[t.net];
    bool may_be_direct = direct.index() != never.index();
    std::vector<sat::BoolVar> off{t.metal2, t.repeat};
    if (t.row == Polarity::P && may_be_direct) off.push_back(direct);
    sat::BoolVar present = new_bool();
    for (sat::BoolVar b : off) builder.AddImplication(present, b.Not());
    std::vector<sat::BoolVar> any = off;
    any.push_back(present);
    builder.AddBoolOr(any);
    sat::IntervalVar x = builder.NewOptionalFixedSizeIntervalVar(sat::LinearExpr(t.h) - 1, 2, present);
    if (t.row == Polarity::N) {
      sat::IntVar reach = new_int(0, tracks);
      builder.AddEquality(reach, sat::LinearExpr(track_[t.net]) + sat::LinearExpr::Term(direct, tracks));
      metal1.AddRectangle(x, builder.NewOptionalIntervalVar(0, reach, reach, present));
    } else {
      sat::LinearExpr from = sat::LinearExpr(track_[t.net]) + 1;
      metal1.AddRectangle(x, builder.NewOptionalIntervalVar(from, sat::LinearExpr(tracks - 1) - track_[t.net],
                                                            tracks, present));
    }
  }

  // Metal2 columns as boxes in one no-overlap: x is the column in half steps,
  // y counts levels (0 the NMOS heads, k + 1 track k, the last the PMOS heads). An
  // NMOS branch to track k reaches one level past its trunk, so a PMOS branch
  // in its column must stop on track k + 2 or above; a straight column and a
  // pin's access column take the whole height.
  const int top = tracks + 2;
  std::vector<sat::IntervalVar> columns, levels;
  for (const ChannelTerm& t : terms_) {
    if (t.metal2.index() == never.index()) continue;
    sat::BoolVar direct = direct_[t.net];
    sat::LinearExpr track(track_[t.net]);
    if (t.row == Polarity::N) {
      sat::IntVar end = new_int(3, top);
      builder.AddEquality(end, track + 3 + sat::LinearExpr::Term(direct, top - 3));
      columns.push_back(builder.NewOptionalFixedSizeIntervalVar(t.h, 1, t.metal2));
      levels.push_back(builder.NewOptionalIntervalVar(0, end, end, t.metal2));
    } else {
      sat::BoolVar present = direct.index() == never.index() ? t.metal2 : both(t.metal2, direct.Not());
      columns.push_back(builder.NewOptionalFixedSizeIntervalVar(t.h, 1, present));
      levels.push_back(builder.NewOptionalIntervalVar(track + 1, sat::LinearExpr(top) - track - 1, top, present));
    }
  }
  for (const auto& [n, pair] : access_) {
    sat::BoolVar present = direct_[n].Not();
    for (sat::IntVar column : {pair.first, pair.second}) {
      columns.push_back(builder.NewOptionalFixedSizeIntervalVar(sat::LinearExpr::Term(column, 2), 1, present));
      levels.push_back(builder.NewOptionalFixedSizeIntervalVar(0, top, present));
    }
  }
  wiring_bound_ = static_cast<int64_t>(nets.size()) * (last + 1) + 3 * static_cast<int64_t>(terms_.size()) + 1;
  if (relaxed_) return;
  sat::NoOverlap2DConstraint boxes = builder.AddNoOverlap2D();
  for (size_t i = 0; i < columns.size(); ++i) boxes.AddRectangle(columns[i], levels[i]);
}

}  // namespace ocring::placing
