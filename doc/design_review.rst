..
   -----------------------------------------------------------------------------
   design_review.rst  findings of the plan reviews and how each is covered
   -----------------------------------------------------------------------------

5. Design review
================

The plan was reviewed against the specification before any design work, by
reviewers who had only the requirements and the plan, and later changes got the
same review. Each finding below gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. A finding is open until
that test or run exists; an open finding names the part of the plan that will
cover it. Tests are named as ``Suite.Test`` (GoogleTest, ``tests/unit``) or
``test_name`` (pytest, ``tests/py``); "sign-off" means ``signoff run
signoff/ocring.toml`` as ``make test`` runs it.

5.1 Review of the plan
----------------------

The first review found the faults below in revision 1 of the plan; findings 10
and 11 came from probe runs after it, and 12 to 14 from the review of the
routing change that finding 11 forced.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI came to 82 to 105 minutes on two cores against 60.
     - blocker
     - Secant constraint search, ``.ic`` starts, one upset run inside sign-off.
     - The stage times printed by ``.ci/run``; the clean-clone run pinned to
       two processors characterised the three cells at both corners in
       291 s (section 6.8).
   * - 2
     - Gate heads off the Metal1 grid; Metal1 of two nets 0.095 apart.
     - major
     - Head contacts on Metal1 tracks (now 1.89 and 4.41); exclusion table
       from rule values.
     - ``Routing.RiserOneGridStepTooCloseIsRefused``,
       ``Routing.RiserAtThePlainHeadPitchRoutes``; sign-off drc on both cells.
   * - 3
     - A spacing fault made by moving an island in the GDS is a crash.
     - major
     - The fault is a patch that holds one latch pair at 1.995 um.
     - The [[fault]] entry ``tests/faults/pair_spacing.patch``, caught by
       signoff's faults check on spec row pair_spacing (section 7.5).
   * - 4
     - The charge hand check judged a flip unlike the bench.
     - major
     - A 10 fF node with an ideal comparator, 6.0 fC (tt) and 5.4 fC (ss).
     - ``Qcrit.ComparatorFixtureFlipsAtHalfTheSupplyCharge`` (section 7.3).
   * - 5
     - PDK set in the deck is read after .spiceinit.
     - major
     - PDK and PDK_ROOT in each child's environment, own .spiceinit.
     - ``NgspiceRun.KitModelsLoadWhileThePdkVariableNamesAnotherKit`` and
       ``NgspiceRun.MissingKitNamesItsPath`` (PDK_ROOT pointed at nokit).
   * - 6
     - fill_1 broke Activ and pSD rules, alone and between two cells.
     - major
     - Fill and tap cells without vertical walls, pSD over the NMOS band.
     - Sign-off drc on ocring_fill_1, _2, _4 and ocring_tap_1 alone, and
       sign-off abutment, whose rows hold a five-site cell on both sides of
       ocring_fill_1 (read from the placed rows of its run, section 5.9).
   * - 7
     - The flip-flop race rule cannot hold at slow clock slews.
     - major
     - Hold at every clock slew, CLK max_transition 0.50 ns, race bench.
     - Spec rows race_hold_high, race_hold_low and race_hold_at_liberty at tt
       and ss; signoff arcs on the hold tables (section 6.7).
   * - 8
     - A conflict limit does not bound CP-SAT's optimisation.
     - major
     - Deterministic work limits, one worker, seed 1, 0.05 um spacing steps.
     - ``Generate.LatchRebuildIsByteEqual``; the generate time in the build
       stage of ``.ci/run``.
   * - 9
     - Full-width NMOS and PMOS islands stood 1.96 um apart.
     - minor
     - Island caps 1.61 and 2.03, 2.12 um between the rows.
     - ``Generate.LatchPairSpacingMeetsTheRule``,
       ``Generate.PairSpacingAgainstAHandCase``. The rows now stand 2.96 um
       apart.
   * - 10
     - Floating tie strips in fill failed LU.d, LU.d1 and NBL.e in a block.
     - major
     - Fill and tap cells carry walls A and D only, contacted every site.
     - ``MosFree.FillHasNoActivOnWallsBAndC`` and
       ``MosFree.EveryTapTiePointLiesNearAContact`` on the drawn
       cells, and signoff's routed check on ocring_demo (section 8), whose
       rows hold stretches of fill between end taps.
   * - 11
     - A free-grid routing model found no latch routing in 458 s.
     - blocker
     - Structured routing: trunks on three tracks, branches, Metal2 at pin
       tracks.
     - ``LibraryCell.PlacesAndRoutesWithinItsBudget``.
   * - 12
     - Metal1 beside gate heads stood 0.093 to 0.145 apart.
     - major
     - Contacts end 0.38 below the NMOS head and start 0.38 above the PMOS
       head; risers 0.34 and 0.41 from heads.
     - The routing tests of finding 2; sign-off drc on both cells.
   * - 13
     - A pin under its own Metal2 crossing had no access point.
     - major
     - Two access columns free of other Metal2, or a pin straight on Metal2.
     - ``test_every_pin_has_two_access_points``; sign-off lef; signoff's
       routed check on ocring_demo (section 8).
   * - 14
     - Metal2 crossings needed pin-track columns the placement never asked
       for.
     - major
     - The placement chooses each crossing's layer and puts Metal2 on pin
       tracks.
     - ``LibraryCell.PlacesAndRoutesWithinItsBudget`` for the three library
       cells; sign-off drc and lvs.

5.2 Second review of the plan
-----------------------------

A second reading of the plan raised four cases; none was simulated by the
reviewer. Each was checked against the project as it stands, and the last
column says whether it is fixed, already handled, not built yet or still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Latch setup and flip-flop pulse width are measured at a light Q load,
       yet Q is a loop node that I3 senses; at 0.3 pF a legal GATE edge
       0.2 ns after D loses the data.
     - major
     - Measure setup and every min_pulse_width with Q at its
       max_capacitance, judged by the state kept after closing.
     - Fixed another way: the constraints are taken with 1 fF on Q, as
       signoff checks them, and Q's max_capacitance is the largest load at
       which every constraint at its Liberty value still captures, searched
       by the characteriser and held by the bench ``constraint_load`` at tt
       and ss (Timing and power, section 6.4; review of section 5.12).
   * - 2.2
     - The pairs left out F, which T2 joins to X in hold; I2 and I3 could
       share an island and put Q 0.64 um from F.
     - major
     - Fixed: each recipe lists its pairs by phase, with every net that a
       conducting device joins to a storage node on that node's side (F with
       X in the latch; FM, and XS while CLK = 1, in the flip-flop).
     - ``LibraryCell.EveryPairMeetsTheRuleInItsPhase``,
       ``test_every_pair_net_is_labelled_once_on_metal``, and the spec rows
       pair_spacing (spacing script) and qcrit_latch and qcrit_flip_flop
       (injection list) of sign-off.
   * - 2.3
     - On a falling CLK edge at the 0.50 ns cap, master and slave overlap
       for about 0.35 ns with D opposite to Q.
     - major
     - Already handled by the design, found by the bench: TS2's PMOS closes
       the slave loop as the master opens. The schematic run kept Q within
       1.5 % of VDD of its rail at ss with no load, the worst case.
     - ``benches/race_falling_edge.sp``, rows ``race_hold_high`` and
       ``race_hold_low`` of sign-off (at least 0.9 of VDD, no load and
       0.3 pF, tt and ss, on the extracted netlist).
   * - 2.4
     - The charge bench set no output load; 10 fF on Q flatters only the
       ocring cells.
     - major
     - Binding rows are measured with no external load, on ocring and kit
       cells alike.
     - The qcrit bench injects with no output load on the ocring and kit
       cells alike, in spec rows qcrit_latch and qcrit_flip_flop of
       sign-off at tt and ss.

5.3 Review of the placement change
----------------------------------

The change of section 4.3 (positions in half pin-track steps, straight nets,
longer shared contacts, risers pulled in at island ends) was reviewed by a
reviewer who had only the specification, the plan and the changed sections of
this datasheet. The reviewer worked the cells of the plan through it by hand
and with a relaxed channel model of its own, looser than the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - The flip-flop has ten channel nets; six need a trunk. In the natural
       order CLK, CLKB, XM and M all cross x = 4.80 to 6.72 um, and the relaxed
       model proved four trunks at some column for every order of ocring_dfq_1
       and of a flip-flop with reset. Three tracks cannot hold them.
     - blocker
     - None in this issue. A fourth horizontal resource is needed: a fourth
       channel track (a 17-track row, 7.14 um) or one in-cell Metal2 trunk.
       It changes the template and gets its own review, run on both
       flip-flops before it is adopted.
     - Fixed by revision 4 and its fallback: five channel tracks (sections
       5.5 and 5.6).
   * - 3.2
     - The text left a net drawn straight on Metal1 off the track
       constraint, though its column crosses all three tracks.
     - minor
     - The text was incomplete; the model enters such a column on every
       track from its NMOS end. Section 4.1 now says so.
     - The routing model's exclusions refuse any such crossing; no test
       plants one.
   * - 3.3
     - The pair rule does not say which phase. While CLK = 1 the slave input
       gate joins XS to M, and a trial order put XM 1.43 um from XS.
     - minor
     - List the flip-flop pairs by phase: (XM and FM, M and XS) while the
       master holds, (XS and FS, Q) while the slave holds.
     - Fixed: the pair table by phase (finding 16).
   * - 3.4
     - The inverter cannot fit four sites: at 0.96 um the gate column leaves
       Y's access pad 0.015 um from A's branch.
     - minor
     - None; the inverter takes five sites (16.13 um2 against 12.90).
     - ``Generate.InverterFitsFourSites``, a listed miss.
   * - 3.5
     - In-cell Metal2 at pin tracks clears the router's wires only if the
       core origin is a multiple of 0.48 um; at 0.24 um it stands 0.04 um
       from them.
     - minor
     - The block's platform copy must put the core origin on 0.48 um.
     - The core origin of ocring_demo at 20.16 um (section 8.2), and
       signoff's routed check on it.

One change came after this review: a rail contact between two gates now takes
three half steps (0.72 um) and is drawn midway, where the reviewed text gave it
four. It is no channel column, so the channel model is untouched; sign-off drc,
lvs and abutment on both library cells ran after it.

The reviewer found that these held: the latch needs three tracks at its worst
column (a least row width of 16 sites by the reviewer's bound, against the 20
the generator finds); NAND2 routes in two tracks at seven sites; a straight
Metal2 pin meets four Metal3 tracks and takes a Via2_YX; pin tracks of abutting
and mirrored cells stay 0.48 um apart; a five-device island fits one
compartment; a Via1 pad on 2.73 clears a padded head on the next pin track by
0.185 um; and the riser drawn 0.41 um from its gate clears every neighbour.

5.4 Probes made with the change
-------------------------------

These come from runs made while the generator was written; their scratch
files were not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4.1
     - ``ocring generate`` on a 20-device flip-flop with its storage pairs
       reported INFEASIBLE after 928 units of work with eight workers, and
       after 1173 units with no pairs at all.
     - blocker
     - As finding 3.1.
     - ocring_dfq_1 is generated and signed off for layout on five tracks.
   * - 4.2
     - Trial cells (buffer, transmission gate, 2:1 transmission-gate mux,
       NAND2) run through sign-off showed a wall drawn past the cell edge
       (NW.e) and two walls whose pSD stood under pSD.b apart.
     - major
     - Walls stop at the cell edge; walls closer than 0.37 um are merged.
     - Sign-off drc and abutment on the two library cells; the trial cells
       are not kept, and the same cells will come back as core cells.

5.5 Review of revision 4
------------------------

Revision 4 of the plan gave the channel a fourth track by lowering the NMOS row
and cutting its cap to 1.19 um. One reviewer read it with only the
specification, the plan, the earlier findings and the project as it stood, and
ran nothing. The fixes were built as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At about 9 s a unit, a stage limit of 20 units and four attempts gave
       one cell up to 42 minutes, with nothing bounding the set.
     - blocker
     - One budget a cell, shared by a start stage, the three objective
       stages, the routing and any retry; the channel plan rewritten as two
       2D no-overlaps; cells generated side by side; tests read the build's
       report and rebuild only the latch.
     - ``LibraryCell.PlacesAndRoutesWithinItsBudget``, ``Generate.LatchRebuildIsByteEqual``;
       each cell's generate time printed by ``.ci/run``; the timed runs of
       the generator's section 4.6.
   * - 16
     - Pairs by clock phase could not be written into a recipe; XS could
       stand 1.43 um from XM with every check passing.
     - major
     - Each pair is a ``[[pair]]`` entry with its phase and two sets of
       nets, read by the solver and labelled on 63/0.
     - ``Recipe.FlipFlopNetChangesSideWithThePhase``,
       ``Recipe.NetOnBothSidesOfOnePairFails``,
       ``Recipe.PairNetMissingFromSchematicNamesFileAndLine``,
       ``LibraryCell.EveryPairMeetsTheRuleInItsPhase``,
       ``Generate.FlipFlopHasAPairInEachClockPhase``.
   * - 17
     - The latch's two 1.21 um NMOS no longer fit the 1.19 um cap.
     - major
     - Resized to 1.19 um (and the PMOS of I3 and T2 to the fallback's cap
       of 1.61 um); a wider device is folded into fingers of one island.
     - Sign-off drc, lvs, lef and abutment of the regenerated latch;
       ``Generate.FoldedNmosIsDrawnAsFingersOfOneIsland``,
       ``test_folded_nmos_matches_its_single_cdl_device``,
       ``test_one_finger_width_in_the_cdl_is_refused``;
       ``Generate.DeviceAboveTheCapWithoutFoldingNamesTheCell``.
   * - 18
     - Four tracks were not shown to be enough for the generator, whose
       reservations are stricter than the relaxed model.
     - major
     - Adoption runs first (section 5.6). ocring_dfq_1 routed on four tracks,
       the flip-flop with reset found no placement, so the PMOS fallback was
       taken: cap 1.61, head on 4.41, five tracks.
     - The runs of section 5.6; ``Generate.TrialFlipFlopWithResetPlacesWithinItsBudget``,
       a listed miss.
   * - 19
     - With the reset device in the middle of a stack, its node stood
       1.52 um from M and could not be labelled.
     - major
     - Reset devices at the VSS end of their stacks in the trial cell.
     - Open: the trial's stack nodes still join FM and QB while M or XS is
       1 (section 5.7, R4); ``library:cell:ocring_dfrq_1``.

5.6 Adoption runs
-----------------

Revision 4 was to be adopted only once ``ocring generate`` had placed and routed
ocring_dfq_1 and a flip-flop with asynchronous reset (``tests/cases/trial_dfrq``,
24 devices, reset NMOS at the VSS end of both NAND stacks) on four tracks within
their budgets. The runs are listed below, in the order they were made, each with
the stage where it stopped and the work it spent. All ran with one worker and
seed 1, on the generator of this revision unless the table says otherwise, with
a second job on the other core.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Cell, channel
     - Budget
     - Work
     - Result
   * - ocring_dfq_1, 4 tracks
     - 30
     - 25.6
     - Placed and routed at 31 sites, pairs 3.01 um, before the start stage
       existed; 277 s.
   * - ocring_dfq_1, 4 tracks
     - 15
     - 13.1
     - Placed and routed at 33 sites, pairs 2.53 and 2.63 um; 135 s.
   * - trial_dfrq, 4 tracks
     - 20
     - 4.0
     - No placement: the start stage ended UNKNOWN at its share.
   * - trial_dfrq, 4 tracks
     - 100
     - 20.0
     - No placement: the start stage ended UNKNOWN at its share of 20 units;
       244 s. Without its pairs it found none in 4 units either.
   * - trial_dfrq, 5 tracks
     - 20
     - 4.0
     - No placement: the start stage ended UNKNOWN at its share.
   * - trial_dfrq, 5 tracks
     - 100
     - 90.8
     - Placed and routed at 36 sites, pairs 3.01 and 3.755 um; the start
       stage found a placement after 7.3 units; 970 s.
   * - ocring_dfq_1, 5 tracks
     - 15
     - 11.6
     - Placed and routed at 38 sites, pairs 4.235 and 4.45 um; the library's
       build.
   * - ocring_dfq_1, 5 tracks
     - 40
     - 34.5
     - Placed and routed at 35 sites, pairs 3.97 and 3.73 um; 380 s.

The flip-flop with reset failed on four tracks, so the PMOS fallback of the plan
was taken for the whole template. On five tracks it places, but only with
about five times a budget that keeps the core set within 5 minutes on two
cores, and its test stays a listed miss until the model is faster. The fifth
track also costs ocring_dfq_1 width at the same budget (38 sites against 33),
although every four-track placement is also a five-track one: the larger model
is searched less far in the same work. Both are open items of the generator.

5.7 Review of the revision 5 changes
------------------------------------

The changes made while building revision 4 were written up as revision 5 of
the plan and reviewed by a reviewer who had only the specification and that
plan: the pair table, folding, one budget a cell, and the flip-flop's slave.
Revision 4 gave the slave's hold pair as XS and FS against Q, which assumes a
slave shaped like the latch and, behind the master's input inverter, gives
Q = !D. The reference's slave takes Q from its second inverter and closes the
loop from Q to XS, so the pair became XS and Q against QB. The reviewer ran schematic
simulations of the flip-flops at tt and ss and reasoned the rest. The findings
are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q is a loop node, so the shortest CLK-high pulse grows with its load:
       at ss 0.20 ns with 2 fF and 0.68 ns with 300 fF. A 0.50 ns pulse with
       300 fF lost the captured bit, and Liberty's min_pulse_width has no load
       axis.
     - major
     - Characterise min_pulse_width with Q at its max_capacitance, and cap
       max_capacitance where that width is acceptable.
     - Fixed with case 2.1: the bench ``constraint_load`` holds every
       constraint at Q's max_capacitance, and that load is searched (review
       of section 5.12).
   * - R2
     - A retry after the router refuses a placement could repeat it, and
       late attempts get little work.
     - major
     - Already handled in part: each refused placement is excluded by a
       clause over its flips, shared pairs and tracks, and attempts stop at
       four. Added a floor: a stage left under 0.05 units stops the build
       with the cell's name.
     - No test plants a refused routing; the library cells route on their
       first attempt (``LibraryCell.PlacesAndRoutesWithinItsBudget``).
   * - R3
     - Eight bisection steps over 64 fC leave a 0.25 fC bracket, wider than
       the 2 % of 6.0 fC that the study's hand check allows.
     - major
     - Fixed: the bench bisects 11 steps after its bracket and reports the
       bracket's middle, 0.03 fC over 0 to 64 fC; the tolerance is not eased.
     - ``Qcrit.ComparatorFixtureFlipsAtHalfTheSupplyCharge`` (5.98 fC against
       6.00 at tt, 5.39 against 5.40 at ss, section 7.3).
   * - R4
     - In the reset trial, the NMOS gated by M joins NM to FM whenever M = 1,
       and the one gated by XS joins NS to QB; a phase-only table cannot say
       that. A schematic run put NS above 64 fC at ss against 19.3 fC for QB.
     - minor
     - To be settled when ocring_dfrq_1 is built: list NM with FM and NS with
       QB, which needs a label on an uncontacted stack node.
     - The generator labels a stack node of the pair table on its diffusion
       (``Generate.PairNetOnAStackNodeIsLabelledOnItsDiffusion``), the
       spacing bench reads such a label, and the reset trial's table lists
       NM and NS. Open for ``library:cell:ocring_dfrq_1`` itself.
   * - R5
     - Folding a device of a series stack contacts its stack node, which then
       takes a channel track.
     - minor
     - No core cell folds a stacked device. ocring_nand2_1 keeps its two
       series NMOS under the cap, and ocring_mux2_1 has no series stack.
       Section 4.1 of the generator states the rule.
     - ``Generate.NandStackNodeStaysAnUncontactedDiffusion``; signoff's
       lvs and drc on both cells.
   * - R6
     - A compartment wider than 5.5 um takes wall contacts that block two
       tracks, and ceil(W / cap) gives ocring_inv_4 six devices where the plan
       counts eight.
     - minor
     - Fixed: the model keeps every island with its clearances within
       5.5 um, and ocring_inv_4 has three fingers a row, six devices. Three
       fingers on both rows had no placement until a finger's rail contact
       could take one more half step (section 4.2 of the generator).
     - ``Generate.InverterOfThreeFingersARowKeepsEveryGateOnAPinTrack``;
       signoff's drc, lvs and abutment on ocring_inv_4.

The reviewer found that these held: Q = D on the rising edge for two flip-flops
in a shift register at both corners and 0.1 to 0.5 ns clock slews; Q kept on
the falling edge at the 0.50 ns cap with D changing around it; a clean reset
release at either clock level; the gate phases and the device count; widths on
the 5 nm grid for every fold; and about 1.1 to 1.4 s for one upset run.

5.8 Review of the characterisation plan
---------------------------------------

The characteriser was built before its own review, so its choices were
written up as revision 6 of the plan's characterisation section and reviewed
afterwards by a reviewer who had only the specification and that section. The
changes under review were a 20 ps maximum step (5 ps in the plan) with a
load-scaled step in delay runs, searches that move row by row in lock step
from the row above, the least passing point above every failing one as the
result, a 1 fF load on Q in every search, and a pulse width no narrower than
its clock ramp. The reviewer built a stand-in flip-flop of the same form
(Q inside the slave loop, 1 fF on each inner node) and ran it in ngspice at tt
and ss. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - R1 again: every search loads Q with 1 fF. At ss with an 18.6 ps clock
       slew the stand-in's least CLK-high pulse is 128.7 ps with 1 fF and
       652.4 ps with 300 fF, so a 500 ps high phase that passes timing loses
       the data with 0.3 pF on Q.
     - blocker
     - Not fixed in revision 6. signoff's arcs check re-simulates each
       constraint with 1 fF on Q and requires the cell to fail 30 % short of
       the table value, so a table taken at 0.3 pF fails it. Q sits inside the
       slave loop by the specification's twenty-transistor form, and Liberty's
       pulse width has no load axis in the kit's own use. The library therefore
       holds its constraints for a light load only.
     - Fixed with 5.7, R1: the tables stay at 1 fF, and Q's
       max_capacitance is the load at which they still hold (section 5.12).
   * - C2
     - The pulse floor (the clock ramp) became the table value at slow clock
       slews. At ss with a 0.50 ns slew the floor is 834 ps, and the stand-in
       still works at 584 ps, 30 % short, because its real boundary is 325 ps.
     - major
     - Fixed: a pulse narrower than its ramp is clipped to a triangle of the
       same slopes with the stated 50 % width, and the search runs below the
       ramp.
     - ``signoff run`` arcs on the pulse tables; the pulse decks in
       ``build/characterise``.
   * - C3
     - A value near zero: with a 2 ps bracket the result can lie up to 2 ps
       above the boundary, so a point 30 % short of a hold of a few ps can
       still pass. The tt table held a hold of -3.3 ps.
     - major
     - Fixed: a bracket also closes to 10 % of its value, down to 0.2 ps.
     - ``SearchNearZero.ResultThirtyPercentShortStillFails``.

The reviewer found the other changes sound. The 20 ps step put the stand-in's
setup, hold and pulse boundaries at ss within 4 ps of a 1 ps run, each on the
pessimistic side, and its energies within 1 %. The seeded rows bracketed after
one widening, and scans from -1.5 to 1.5 ns showed one boundary each. The
budget came to 3.1 to 3.7 minutes on two cores for both corners.

5.9 Review of revision 5
------------------------

Revision 5 of the plan (the block's first cells, the block and the placement
that scales) was reviewed by a reviewer who had only the specification and
the plan. The reviewer recomputed the budgets from the plan's own run times
and ran one OpenROAD floorplan. Its findings, numbered as in that review, are
below. Those that later work covers stay open with the part of the plan that
will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The planned CI total of 44 minutes on two cores comes to 66 on a
       machine busy enough to stretch it by half, against 60.
     - major
     - The planned total stays at 40 minutes or less (38), with the block
       stage at 4 minutes from a kit-cell block whose flow steps took 42 s.
     - The stage times of each clean-clone run held to two processors, in
       the closing note of the issue that ran it. With the routed block
       (section 8) the block stage took 117 s and the whole run 1408 s.
   * - 21
     - At 15.7 s a unit, budgets of 20, 15 and 8 units take 314 s for the
       reset flip-flop alone and 361 s on the best two-core split.
     - major
     - Budgets of 12, 8 and 4 units, together under 36, none above 18; a
       spacing stage at the cap ends as proved.
     - The recipes give 4, 8 and 12 units, and the cells spend 0.86, 7.37
       and 11.59 (section 4.8 of the generator).
       ``Generate.TrialFlipFlopWithResetPlacesWithinItsBudget``.
   * - 22
     - Width first keeps the held step's 30 sites at 2.53 um and never
       returns to today's flip-flop at 38 sites and 4.235 um.
     - major
     - A hard width limit in each recipe, and spacing first, then width,
       then wiring, in every step.
     - Every step holds the width limit and takes spacing, then width, then
       wiring (section 4.3 of the generator). The [[goal]] rows on the area
       and least pair spacing of the three storage cells stand in the
       sign-off configuration. ``Placement.WidthLimitOneSiteUnderStopsTheBuild``.
   * - 23
     - The spacing fault's patch lengthens an island by a fixed 0.32 um,
       which a new placement can turn into 1.92 um or into no fault at all.
     - minor
     - The patch draws the moved edge at the rule less 5 nm from the nearest
       other-side diffusion, computed from the placement.
     - Partly: the patch grows the pair-node island end nearest to the
       other side until ``upset/spacing.py`` reads 1.995 um, and it is
       planted in ocring_dfrq_1 at the product's own cap (section 7.5 of
       the upset study). The placements of ocring_dlhq_1 and ocring_dfq_1
       have no such end, and the patched generator refuses them, so the
       fault does not yet hold whatever the placement.
   * - 24
     - Contacts on walls B and C of a compartment wider than 5.50 um block
       three channel tracks in their column.
     - minor
     - None needed: the placement model keeps every island with its
       clearances within 5.50 um, and the layout refuses a wider island.
     - ``Generate.CompartmentTakesNineStackedGatesAndRefusesTen``: nine
       stacked gates place, and ten are proved infeasible in the start stage.
   * - 25
     - The free full model needs 7.35 units to start the reset flip-flop,
       more than any share of its budget.
     - minor
     - A held order with no solution is refused by a clause in the relaxed
       model, which runs again within the attempts limit.
     - ``Placement.HeldOrderWithNoPlacementIsRefusedAndTheNextIsPlaced``
       (section 5.11).

The block cells of revision 5 came after this review. ocring_fill_1, _2, _4
and ocring_tap_1 are drawn on walls A and D only, with no vertical wall and
the pSD band over the whole NMOS region, as finding 6 asks. The rows of
sign-off's abutment check in the run that first took them (20 rows, read
from its placed array by the cells' boundary widths) hold a five-site cell
on both sides of ocring_fill_1, the case of finding 6, and passed the kit's
DRC.

5.10 Review of the clock clearance
----------------------------------

The three placement steps of revision 5 were built and tried, and every
flip-flop they placed failed its passive-energy run at ss (section 4.8). A
change to section 4.1 was then proposed: a clearance between the clock net's
trunk and Metal2 columns and those of every storage node, held in the full
model, its trunk part in the relaxed step, and the same rule as exclusions in
the routing model. A reviewer who had only the specification, the plan and
the proposed change worked cases through it by hand. No model was run. The
findings are listed below, and the change was not adopted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - K1
     - The inverted clock (CN, GN) swings against CLK and is not named, so
       it can take the track next to Q over the whole span.
     - blocker
     - Both clock phases are aggressors, and the victims narrow to Q and
       any storage net that is also an output pin.
     - Open
   * - K2
     - With CLK and CN kept away, storage nets keep two or three of the
       five tracks, and the slave feedback gate puts a CLK gate column
       0.48 um from its own XS and Q columns.
     - blocker
     - A recorded trial of ocring_dfq_1 and ocring_dfrq_1 under the rule,
       within 38 and 40 sites at 8 and 12 units, before adoption.
     - Open
   * - K3
     - The relaxed step sees no Metal2, keeps the same slave-gate alignment
       in every order and spends the flip-flop's four attempts, with 0.2 to
       0.5 units left after one pass.
     - blocker
     - Hold the Metal2 clearance in the relaxed step as pairwise
       disjunctions on layer, levels and column gap.
     - Open
   * - K4
     - Most of the 0.1079 V at ss comes from the slave feedback gate itself,
       whose drain is Q, so a margin of 0.07 mV is about 0.001 fF of wiring
       and no clearance can promise it.
     - major
     - Take the margin from the circuit (K5), and keep a narrowed clearance
       as a guard.
     - Open
   * - K5
     - A circuit fix is the better remedy.
     - major
     - Within 20 transistors: a stronger slave feedback inverter, or the
       slave fed from XM so that Q is the loop inverter's output and stands
       outside every transmission gate, with the pair table, race and
       critical-charge benches rechecked. The ss passive run must then cover
       the trials' 0.88 fF case.
     - Part: IS3's NMOS is now 1.19 um, and today's layout moves Q by
       0.0745 V at ss. The 0.88 fF case still fails (probe below).
   * - K6
     - Hard pairwise exclusions in the routing model are the form that
       already left the latch unroutable.
     - major
     - The router takes the clock and storage tracks and columns from the
       placement as fixed, or encodes the clearance through occupancy
       literals, with the routing work recorded.
     - Open
   * - K7
     - "Within two pin tracks" is not one predicate in both models.
     - minor
     - A centre gap of at least four half steps for trunks and the next pin
       track for Metal2, in both models.
     - Open
   * - K8
     - The passive run's load (1 fF) and edge (31 ps) are not tied to the
       Liberty's smallest load and fastest slew in the plan.
     - minor
     - State both in the plan. The check stays as it is.
     - Open
   * - K9
     - At 16 s a unit the 36-unit ceiling is 4.8 minutes on two cores,
       against 4 minutes planned for the generate stage.
     - minor
     - Record each cell's spent units in the targets table.
     - Open

The reviewer found that the clearance keeps the relaxed step a relaxation of
the full model, removes the two measured geometries for CLK, and touches
neither the 2.00 um rule, the spacing fault nor determinism. The placement
therefore stays as it was, and the next step is the circuit margin of K5.

A probe after the review ran the characteriser's passive CLK deck at ss (first
point, 31 ps edge, 1 fF on Q) in ngspice on the extracted ocring_dfq_1 of
commit c83a8fb, edited by hand and kept out of the project. The swing of Q is
given below against the limit of 0.108 V.

================================================  ==========
Netlist                                           Swing (V)
================================================  ==========
as extracted                                      0.1079
0.88 fF added between CLK and Q                   0.1818
IS3 NMOS 0.74 to 1.19 um                          0.0748
IS3 NMOS 1.19 um and 0.88 fF between CLK and Q    0.1217
================================================  ==========

The first row repeats the characteriser's own figure. A wider IS3 NMOS alone
gives 33 mV of margin on today's layout but does not cover the trials' worst
coupling, so K5 needs more than that one device. The wider device was then
built into ocring_dfq_1 (section 3.4): the generator placed it exactly as
before, and the characteriser's own run gave 0.0745 V at ss, as the probe
did.

5.11 Review of the relaxed step's spans
---------------------------------------

The relaxed step of revision 5 fixed each trunk's span to the columns of its
terminals, and the flip-flop with reset found no relaxed start with it within
1.8 units at 40, 44 or 48 sites. A change that leaves the spans free (section
4.5 of the generator) was put to a reviewer who had only the specification and
the changed section 4.1 of the plan, with the 44-site figures of the trial. The
reviewer ran no model. The findings and what became of them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - S1
     - The reset flip-flop was shown to start at 44 sites only, not at its
       40-site limit, where the area goal equals the limit.
     - major
     - Run the 40-site case twice, and widen the recipe with the area goal
       pending if it does not place.
     - Done: it placed and routed at 40 sites in 11.59 of 12 units, and a
       second build was byte-equal. Its least pair spacing of 2.53 um misses
       the 3.00 um goal, which stands pending.
   * - S2
     - A held order that is feasible but not solved within its share is
       refused anyway, which cuts a placement from the relaxed model.
     - major
     - Refuse an order only when the held start proves it infeasible, and
       stop the build otherwise.
     - Fixed in the generator. No test plants an undecided held start.
   * - S3
     - Each refusal removes one exact order, so near copies with the same
       Metal2 demand can use up the four attempts.
     - major
     - Refuse the core of the held order's literals, and bound the Metal2
       use of each column in the relaxed step.
     - Open. The library cells place on their first held order, and the
       refused-order case on its second.
   * - S4
     - Free spans leave the relaxed width search idle and loose spans in the
       held step's hint.
     - major
     - Clamp the spans to their terminals after the relaxed start, or drop
       the relaxed improvement and give its share to the held step.
     - Partly: the relaxed improvement takes a tenth of what is left. The
       spans in the hint are not clamped.
   * - S5
     - No shares are set, the routing has no reserve, and retries are not
       charged to one account.
     - major
     - One account for the cell, with the routing's units reserved first.
     - Partly: shares are set and measured (section 4.3) and every step and
       attempt draws on one budget. The routing is not reserved, and a
       42-site trial of the reset flip-flop spent 15.17 units of 12 before it
       stopped (section 4.8).
   * - S6
     - Repeatability was shown only for the earlier configuration.
     - minor
     - Deterministic limits only, one worker, a fixed seed, and a byte-equal
       second build of the three sequential cells.
     - Partly: ``Generate.LatchRebuildIsByteEqual`` rebuilds the latch, and
       the reset flip-flop was rebuilt byte-equal once by hand. The
       flip-flop was not rebuilt.
   * - S7
     - "Bounded below" can be read as a floor on a span's length.
     - minor
     - State the spans as holding the terminals, within the cell.
     - Done in section 4.5 of the generator.
   * - S8
     - The scan, enable and dual-interlocked cells add crossings, and free
       spans do nothing for the Metal2 blindness of S2 and S3.
     - minor
     - Settle S2 and S3 before those cells.
     - Open for the next release.

The reviewer found that the relaxed model with free spans stays a relaxation
of the full one and admits the same orders as with exact spans, since the
Metal1 no-overlap already forbids two trunks on one track from overlapping.
The change was adopted with S1 and S2 settled.

The tests of the steps are named here against the findings of section 5.9.
``Placement.WidthLimitOneSiteUnderStopsTheBuild`` (finding 22) sets the
inverter's limit one site under what it needs and expects the build to stop
with the cell's name and the limit. ``Placement.HeldOrderWithNoPlacementIsRefusedAndTheNextIsPlaced``
(finding 25) runs a NAND2 and a NOR2 at 10 sites, found by a search over small
random gate networks, whose first held order is proved infeasible and whose
second places. ``Placement.SmallCellRunsOneWindowARow`` and the two
``Placement.WindowSchedule`` tests cover the window schedule on rows shorter
and longer than a window. ``Generate.TrialFlipFlopWithResetPlacesWithinItsBudget``
(finding 21) reads the build's report of ocring_dfrq_1, and
``Generate.LatchRebuildIsByteEqual`` stays the one byte-equal rebuild. The
spacing fault (finding 23) is in section 7.5 of the upset study.

5.12 Review of the capture margin
---------------------------------

The constraint bench of issue 15 found that no storage cell could state more
than 2 fF on Q, because every pulse width is a boundary at which Q only just
captures. A change to section 5 of the plan, stating every pulse width 25 %
over its searched boundary and searching Q's max_capacitance with each
constraint applied alone, was put to a reviewer who had only the
specification, the changed section and the figures of the first search. The
reviewer ran about 35 ngspice runs at ss on the extracted ocring_dfq_1 and
ocring_dlhq_1 and read the Liberty files and signoff's decks. The findings and
what became of them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - M1
     - Each constraint applied alone misses a legal operation. At ss,
       ocring_dfq_1 with a rising D at its setup (232.0 ps) and a CLK high
       phase at 1.25 times the table's width (236.7 ps) lost the data at 20
       and 40 fF, while the setup alone and the pulse alone each captured
       there.
     - blocker
     - Every flip-flop case against CLK ends its CLK high phase at the
       Liberty's min_pulse_width, in the search and in the bench.
     - Fixed. The bench's setup, hold, recovery and removal cases close at
       the pulse width (Timing and power, section 6.4), and ocring_dfq_1's
       max_capacitance fell from 64 to 12 fF at ss.
   * - M2
     - The latch's limit is set by its setup: at ss its falling-D setup
       (1.263 ns data slew, 0.0186 ns GATE slew) captured up to 9 fF and
       lost the data at 10 fF, which a pulse margin cannot raise.
     - major
     - The latch's setup takes the same margin, since its 10 % push-out is
       reached only a few ps before Q fails. The removal of ocring_dfrq_1
       bound at 13 fF at tt in a development run and takes it too.
     - Fixed for the margin. The extension to latch setup and removal was
       built before its own review, in section 5.13.
   * - M3
     - The delay tables run to 0.3 pF while Q's limit is some 10 fF, so most
       columns lie beyond it, and a block's tools must buffer Q early.
     - minor
     - State the limit, its binding case and the kit's 0.3 pF in the
       datasheet, and the columns beyond it as for analysis only.
     - Done in section 6.4 of Timing and power and in the datasheet table.
       The routed block's max_capacitance violations were not counted.
   * - M4
     - The load sweep given with the change (119.5 ps at 1 fF rising to
       177.0 ps at 50 fF) does not match this build at ss, whose CLK high
       table is 189.4 ps at 0.0186 ns.
     - minor
     - Measure at ss before using such figures.
     - The sweep is not used in the documents.

The reviewer found that these held: a width 30 % short of the margined table
loses the data at ss at 0.0186 ns and at the 0.50 ns slew, where the pulse is
clipped to a triangle; with the margin the flip-flop's CLK high pulse alone
captures to 50 fF at ss; the delay at 50 fF with the margined pulse is pushed
out 7.3 %; and the pairing of setup and pulse that lost the data at 1 fF
captures with the margin at the one grid point run.

5.13 Review of the margin on latch setup and removal
----------------------------------------------------

The margin of section 5.12 was extended to the latch's setup and to the
removal, and the flip-flop cases were closed at the CLK pulse width, before
this review. The revised section 5 was then put to a second reviewer with the
specification and the results of that build (Q's max_capacitance 13, 14 and
12 fF at tt). The reviewer ran the max_capacitance decks of the build again
at other steps and their own decks of the latch at tt and ss. The findings
and what became of them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - N1
     - The latch loses the data at 1 fF, at tt and ss and at 20 ps and 1 ps
       steps, with a GATE high pulse at its min_pulse_width and D at its
       setup before the closing edge (1.263 ns data slew, 0.0186 ns GATE
       slew): at ss a 0.202 ns pulse and a rising D 0.665 ns ahead leave Q
       at 0. The setup is searched with GATE high throughout, so the latch
       has followed the slow D before it closes.
     - blocker
     - Search the latch's setup with GATE opened the table's pulse width
       before the closing edge, as the flip-flop's cases close at the CLK
       pulse width, and add the pairing to the bench's cases.
     - Open (``library:bench:latch_setup_pairing``). Neither the search
       nor the bench holds this pairing, and no test runs it.
   * - N2
     - The stated max_capacitance fails at a finer step. At a 1 ps step
       ocring_dfrq_1's binding hold (falling D, 0.0186 ns CLK slew) lost the
       data at 7 fF at tt against the 12 fF found at the searches' 20 ps
       step, and each cell failed its binding case at its stated load.
     - blocker
     - Run the load cases at a 5 ps step (2 ps for a reset's), and hold the
       binding case's 1 ps boundary within a quarter of the found load.
     - Fixed for the step: the load cases now step at most 5 ps and wait
       1.5 ns plus 20 ns a pF, and Q's limits fell to 12, 10 and 7 fF at
       tt. ``ConstraintLoad.CaptureHoldsAgainstAOnePicosecondWaveform``
       reruns the latch's binding case at 1 ps at the found and the failing
       load and agrees with the bench. A search of that case's own 1 ps
       boundary stops on an ngspice time-step error and is a listed miss.
       The flip-flops' cases are not rerun at 1 ps by any test.
   * - N3
     - A flip-flop's setup pairs with the shortest CLK low phase before the
       capturing edge in the same way.
     - major
     - Add the low-phase pairing to the cases.
     - Open (``library:bench:flip_flop_low_pairing``). An independent
       simulation of the extracted flip-flops lost the data at tt and ss,
       also where the setup is shorter than the low width. No bench runs it.

The reviewer found that these held: every grid point of the latch's setup
(18 a corner) is disturbed at 0.7 times the table and works at 1.05 times it;
every removal point (9 a corner) is disturbed at 0.7 times the table, with Q
rising to the rail, and works at 1.05 times it; a latch setup stated 25 % late
never gives a D-to-Q delay above 1.077 times the transparent one at 8 and
13 fF, so a borrowing path is not made optimistic; and RESET_B released at
its recovery with the CLK high phase at its width captures at the stated loads
at 5 and 1 ps steps.
