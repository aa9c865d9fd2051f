..
   -----------------------------------------------------------------------------
   design_review.rst  findings of the plan reviews and how each is covered
   -----------------------------------------------------------------------------

5. Design review
===============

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
     - Open: the stage times printed by ``.ci/run`` cover build, unit tests and
       sign-off today; characterisation and the timed two-core run come with
       the Liberty issue.
   * - 2
     - Gate heads off the Metal1 grid; Metal1 of two nets 0.095 apart.
     - major
     - Head contacts on y = 2.31 and 3.99; exclusion table from rule values.
     - ``Routing.RiserOneGridStepTooCloseIsRefused``,
       ``Routing.RiserAtThePlainHeadPitchRoutes``; sign-off drc on both cells.
   * - 3
     - A spacing fault made by moving an island in the GDS is a crash.
     - major
     - The fault is a patch that holds one latch pair at 1.995 um.
     - Open: comes with the spacing script of the upset study
       (``library:fault:pair_spacing`` in ``signoff/pending``).
   * - 4
     - The charge hand check judged a flip unlike the bench.
     - major
     - A 10 fF node with an ideal comparator, 6.0 fC (tt) and 5.4 fC (ss).
     - Open: comes with ``ocring qcrit`` (upset study).
   * - 5
     - PDK set in the deck is read after .spiceinit.
     - major
     - PDK and PDK_ROOT in each child's environment, own .spiceinit.
     - Open: comes with ``ocring characterise`` (Liberty issue).
   * - 6
     - fill_1 broke Activ and pSD rules, alone and between two cells.
     - major
     - Fill and tap cells without vertical walls, pSD over the NMOS band.
     - Open: the fill and tap cells are not built; the numbers stand in
       ``tech/template.toml``.
   * - 7
     - The flip-flop race rule cannot hold at slow clock slews.
     - major
     - Hold at every clock slew, CLK max_transition 0.50 ns, race bench.
     - Open: comes with the flip-flop.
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
       ``Generate.PairSpacingAgainstAHandCase``.
   * - 10
     - Floating tie strips in fill failed LU.d, LU.d1 and NBL.e in a block.
     - major
     - Fill and tap cells carry walls A and D only, contacted every site.
     - Open: fill and tap cells and the routed block are not built.
   * - 11
     - A free-grid routing model found no latch routing in 458 s.
     - blocker
     - Structured routing: trunks on three tracks, branches, Metal2 at pin
       tracks.
     - ``Generate.LatchRoutesWithinItsWorkLimit``.
   * - 12
     - Metal1 beside gate heads stood 0.093 to 0.145 apart.
     - major
     - Contacts end at 1.93 and start at 4.37; risers 0.34 and 0.41 from heads.
     - The routing tests of finding 2; sign-off drc on both cells.
   * - 13
     - A pin under its own Metal2 crossing had no access point.
     - major
     - Two access columns free of other Metal2, or a pin straight on Metal2.
     - ``test_every_pin_has_two_access_points``; sign-off lef. The routed
       block is open.
   * - 14
     - Metal2 crossings needed pin-track columns the placement never asked
       for.
     - major
     - The placement chooses each crossing's layer and puts Metal2 on pin
       tracks.
     - ``Generate.LatchRoutesWithinItsWorkLimit``. The flip-flop is open, and
       see 5.4.

5.2 Second review of the plan
-----------------------------

A second reading of the plan raised four cases; none was simulated by the
reviewer. Each was checked against the project as it stands.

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
     - Open, not built: characterisation comes with the Liberty issue
       (``library:bench:constraint_load``).
   * - 2.2
     - The pairs left out F, which T2 joins to X in hold; I2 and I3 could
       share an island and put Q 0.64 um from F.
     - major
     - Fixed: the recipe joins F to X (``storage.joined``), so the solver
       keeps F's diffusion 2.00 um from Q's and in another island.
     - ``Generate.LatchPairSpacingMeetsTheRule`` (counts F),
       ``test_latch_storage_nodes_are_labelled``. The spacing script and
       the injection list are open (``ocring:spec:pair_spacing``,
       ``ocring:spec:qcrit_latch``), with the rule in their rows.
   * - 2.3
     - On a falling CLK edge at the 0.50 ns cap, master and slave overlap
       for about 0.35 ns with D opposite to Q.
     - major
     - A falling-edge bench at the slew cap, both stored values, least and
       greatest Q load, tt and ss.
     - Open, not built: comes with the flip-flop
       (``library:bench:race_falling_edge``).
   * - 2.4
     - The charge bench set no output load; 10 fF on Q flatters only the
       ocring cells.
     - major
     - Binding rows are measured with no external load, on ocring and kit
       cells alike.
     - Open, not built: the rule stands in the rows of
       ``signoff/ocring.toml`` and ``signoff/pending``.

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
     - Open: the flip-flop issue (``library:cell:ocring_dfq_1``). A trial of
       the generator on a 20-device flip-flop agreed (section 5.4).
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
     - Open: the flip-flop recipe (``library:cell:ocring_dfq_1``).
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
     - Open: the routed block (``ocring:routed``).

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
     - Open: the flip-flop issue.
   * - 4.2
     - Trial cells (buffer, transmission gate, 2:1 transmission-gate mux,
       NAND2) run through sign-off showed a wall drawn past the cell edge
       (NW.e) and two walls whose pSD stood under pSD.b apart.
     - major
     - Walls stop at the cell edge; walls closer than 0.37 um are merged.
     - Sign-off drc and abutment on the two library cells; the trial cells
       are not kept, and the same cells will come back as core cells.
