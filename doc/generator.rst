..
   -----------------------------------------------------------------------------
   generator.rst  placement and routing models of ocring generate
   -----------------------------------------------------------------------------

4. Generator
============

``ocring generate CELL`` reads ``cells/CELL.spice`` and ``cells/CELL.toml``,
refuses what the template cannot hold, and runs two CP-SAT models: one that
places the devices and plans the channel, and one that routes the channel with
the positions fixed. It then draws the cell, closes same-net gaps, checks the
metal against the rule values, and writes ``build/gds/CELL.gds``,
``build/lef/CELL.lef``, ``build/netlist/CELL.cdl`` and a report in
``build/report/CELL.json``. ``ocring library`` writes the site LEF and the
library CDL. Every solve runs with one worker, seed 1, no LP relaxation and a
limit in CP-SAT's deterministic time, so a rebuild is byte-equal on any machine
with the same OR-Tools (9.15).

4.1 Recipe
----------

Besides the pins, a recipe lists the cell's sensitive pairs, each with the
clock phase in which it holds and the nets of its two sides. A net joined to a
storage node through a device that conducts in that phase stands on the
node's side, and a net may stand on different sides in different phases. The
flip-flop's table is given below as an example.

.. code-block:: toml

   [[pair]]
   phase = "CLK = 1"
   sides = [["XM", "FM"], ["M", "XS"]]

   [[pair]]
   phase = "CLK = 0"
   sides = [["XS", "Q"], ["QB"]]

The phase must name an input pin and a value of 0 or 1. A pair net that is not
a net of the schematic, a rail, or a net on both sides of one pair stops the
build with the recipe's file and line. Every net of the table is labelled on
the text layer (63/0), over its channel metal or, for an uncontacted stack
node, on its diffusion midway between the two gates of the stack. The spacing
bench reads such a label as the diffusion under it.

``[solver]`` gives the cell's budget of CP-SAT work (``work``) and its width
limit in sites (``sites``, 1 to 64). Every library cell with devices gives a
width limit. Today's model does not hold the limit as a constraint, so a
placement wider than it stops the build with the cell's name after the
placement (section 4.8 gives the reason).

``folding = false`` in ``[cell]`` refuses a device above its row's cap.
Otherwise such a device becomes as many fingers as the cap asks, with widths on
the 5 nm grid that add up to the schematic's width. The fingers are devices of
the placement that must stand in one island, in order, each sharing a source or
drain with the next. A device that sits in a series stack is folded in the same
way, which contacts the stack node and routes it as a channel net.

``sharing = false`` in ``[cell]`` keeps every device in its own island, and so
in its own ring, except for the fingers of one folded device and the devices
of a series stack, which must share. ocring_buf_1 is drawn this way. A device
whose gate is its own drain (the diode-connected device of the tie cells) is a
channel net like any other, with its gate head and its drain joined in the
channel. A gate wired straight to a rail is refused with the cell and the
device named, because the template routes no rail into the channel.

A recipe with ``class = "spacer"`` (fill) or ``class = "welltap"`` (tap) and
``sites = N`` describes a cell with no MOS. Its schematic holds the two rails
as ports and nothing else, and its recipe takes no pins, pairs, logic, solver
budget, folding or sharing. A device in such a schematic, or any of those keys
in such a recipe, stops the build with the file and line. The generator draws
the cell straight from the template, with no model to solve: the rails, walls
A and D with one contact a site, the NWell and the pSD band over the NMOS
region, and for the tap a contacted tie strip in each band (section 3). The
LEF gives such a cell ``CLASS CORE SPACER`` or ``CLASS CORE WELLTAP``.

4.2 Placement model
-------------------

Positions are counted in half steps of the pin-track pitch (0.24 um) from the
first pin track. Every gate, and every contact that rises into the channel
between two gates, stands on a whole step, and a gate or contact that crosses
the channel on Metal2 stands on a pin track (an even step). A Metal1 riser at an
island end is modelled on the step two half steps from its gate and drawn
0.41 um from it, nearer its own gate and so further from every other column. A
device is an interval in its row whose two sides depend on its orientation and
on whether each side shares its diffusion with the neighbour. The side widths,
in half steps, are given below.

=====================================  ===========  ====================================
Side of a device                       Half steps   Reason
=====================================  ===========  ====================================
Shared stack node, no contact          1            gate pitch 0.48
Shared riser                           2            a contact on the track between gates
Shared rail contact                    2 left,      0.72 between gates, contact drawn
                                       1 right      midway, 0.36 from each
Island end, rail contact               4            0.255 + 0.15 + half of 0.72
Island end, Metal1 riser               4            riser drawn 0.41 from its gate
Island end, Metal2 riser               5            riser kept on the pin track, 0.48
Extra length of a shared contact       0, 2 or 4    reaches another pin track
=====================================  ===========  ====================================

Devices of one row do not overlap, and two devices that share a diffusion touch.
The sum of a row's device widths is also bounded by the cell width, which the
no-overlap implies but which gives the width stage a lower bound. A stack node
with no other connection is always shared and left uncontacted. An island must
fit a compartment of 5.50 um with its clearances. The two sides of a pair never
share an island. Each source or drain Activ that belongs to a pair has its own
two extent variables, tied to the device's orientation, and every pair of
diffusions of the two sides is held apart by the spacing variable on those
extents, as a horizontal gap in one row or, in the other row, by the gap that
the 2.96 um between the rows leaves to find.

The channel is planned in the same model. Each channel net either takes one
Metal1 trunk on one of the five tracks, spanning its terminals and, for a pin,
two pin-track columns for access, or it is drawn straight from its single NMOS
column to its single PMOS column in one column (on Metal2 for a pin). The
channel's Metal1 is one two-dimensional no-overlap over columns and tracks: a
trunk takes its track over its span, a Metal1 branch the tracks it passes on
its way to its trunk, and a straight Metal1 column every track, each widened by
one half step on both sides. The channel's Metal2 is a second one over columns
and levels (the NMOS heads, the five tracks, the PMOS heads): an NMOS branch
reaches one level past its trunk, so a PMOS branch in the same column must stop
two tracks above, and a straight column or a pin's access column takes the
whole height. The second no-overlap is stricter than the drawn rules in two
cases, which cost width where they bind: it keeps a pin's own Metal2 out of
its access columns, and it lets an NMOS and a PMOS Metal2 branch of one net
share a column only when the net is drawn straight.

4.3 Stages and work budget
--------------------------

Each cell has one budget of CP-SAT work, given in its recipe (``solver.work``)
or taken from the template (10 units), and the placement stages, the routing
and any further attempt draw from it. A stage may use its share of what is
left, so the total never passes the budget. Each stage ends at its share or at a
proven optimum, and hands its solution to the next as a hint.

=======  =============================================  =====
Stage    Objective                                      Share
=======  =============================================  =====
start    none, any placement and channel plan           0.20
width    least width in sites                           0.40
spacing  largest least pair spacing, in 0.05 um steps   0.50
         up to 4.00 um, at most one site wider
wiring   least width, then shortest trunks and fewest   0.50
         Metal2 crossings, at that spacing
route    the routing model of section 4.4               rest
=======  =============================================  =====

A search aimed at the least width from the start took up to 90 s to find a
first flip-flop placement, where a search with no objective found one in about
14 s, so the start stage comes first. A stage left less than 0.05 units stops
the build with the cell's name. A placement that the router refuses is refused
in the placement model, by a clause over its flips, shared pairs and tracks,
and the next placement is tried, four times at most.

The budgets of the library cells were set from the work they spent here, listed
with the build in section 4.6.

4.4 Routing model
-----------------

With the positions fixed, the routing model chooses, for each net, a trunk
track and a pair of access columns or a straight column, and for each terminal
a Metal1 or a Metal2 branch. Every option carries its drawn shapes. Two options
of different nets exclude each other when any two of their shapes on one layer
stand closer than the rule (M1.b 0.18, M2.b 0.21, V1.b 0.22); an access column
also excludes every other net's Metal2 in that column. The table of exclusions
is computed once from these shapes. The cost is trunk length plus a charge for
each Metal2 crossing. A routing that the drawn metal check refuses, or a
placement that has no routing, is refused in the placement model as above.

4.5 Changes from the plan
-------------------------

The plan (revision 3 of the architecture) left device positions free on the
5 nm grid. In trials made while the generator was written, and not kept, a
model of that kind (with the rising columns already held to pin tracks) found
no latch placement within 2 units of work with one worker, and eight workers
found a 20-site latch only after 73 units. Counting positions in half pin-track
steps brought the latch to an optimal 20 sites in about one unit. The price is
width: a riser between two gates takes 0.96 um of gate pitch where the rules
ask 0.68 to 0.82, a rail contact takes 0.72 um where they ask 0.51, and
``ocring_inv_1`` takes five sites where the plan had four. Two other
additions were needed for the latch to route in three tracks: a net with one
column in each row may be drawn straight, with no trunk, and a shared contact
may be drawn longer by whole pin tracks. These changes were put to a
design review (section 5.3).

The channel plan was first written with a Boolean for every track a branch
crosses and a disequality for every two Metal2 columns of different nets. On
the latch that model took 9.7 s to a first placement and about 60 s to the
least width. Without its Metal2 disequalities the width stage finished in
4.7 s, which showed where the time went. The two no-overlaps of section 4.2
replaced them, with the extents of the pair spacing, the start stage and one
budget a cell (section 5.5, finding 15).

4.6 Generate times
------------------

Each library cell was generated alone on one core (pinned to processor 0) five
times after one warm-up, three times for the flip-flop, while other jobs ran on
the machine's other cores. The table gives the median wall time of the whole
``ocring generate CELL`` process, with its range, and the work each build spent
of its budget (the same in every rebuild).

=============  =====  ======  ============  ==========  =============
Cell           Sites  Budget  Work (units)  Median (s)  Range (s)
=============  =====  ======  ============  ==========  =============
ocring_inv_1   5      10      0.004         0.23        0.23 to 0.24
ocring_buf_1   9      10      0.006         0.33        0.32 to 0.68
ocring_tiehi   5      10      0.002         0.20        0.18 to 0.27
ocring_tielo   5      10      0.002         0.19        0.19 to 0.23
ocring_dlhq_1  20     8       5.81          56.8        45.8 to 66.6
ocring_dfq_1   38     15      11.57         132.3       121.7 to 145.1
ocring_tap_1   2      none    none          0.03        0.03 to 0.04
ocring_fill_4  4      none    none          0.05        0.03 to 0.08
=============  =====  ======  ============  ==========  =============

The buffer, tie, tap and fill rows were measured later, with the same
method on processor 7, as whole-process wall times of five counted runs after
one warm-up. The fill and tap cells take no solver work. ocring_fill_1 and _2
are drawn by the same code as ocring_fill_4 and were not timed.

About 10 s of wall time went into each unit of work on this machine. ``make``
generates the cells side by side, one solver thread each, and ``.ci/run``
prints each cell's time. In a run of ``.ci/run`` on a clean clone held to two
cores (``taskset -c 2,3``), the latch took 59 s and the flip-flop 133 s beside
it, so the three cells took 133 s of the core set's bound of 5 minutes on two
cores.

4.7 Failure reports
-------------------

A cell that cannot be placed or routed within its budget stops the build with
its name and the failing stage, for example ``cell trial_dfrq, stage place: no
placement within the work budget (start: UNKNOWN, work 4.00014, ...)``. When
the routing model finds no routing, the report names the clashes of the
placement's own plan, which shows where the two models disagree.

4.8 Placement steps on trial
----------------------------

The three placement steps of the plan (a relaxed step with no Metal2
no-overlap that finds each row's order, a held step that solves the full model
with that order held, and windows that free four devices of one row at a
time), with the objective of pairs first, then width, then wiring, were built
and tried on the library cells but are not in the generator yet. In those
trials ocring_dlhq_1 placed at 19 sites in 1.1 of its 4 units (4.45 um between
its pair sides), and ocring_dfq_1 at 37 or 38 sites in 7.5 to 7.8 of its 8
units. The flip-flops of these trials had 0.078 to 0.88 fF between CLK and Q
after extraction, against 0.015 fF in today's cell, from a CLK trunk or Metal2
column beside Q's. Their passive-energy runs then moved
Q by 0.111 V or more at ss with CLK toggling and D held, past the tenth of VDD
(0.108 V) that the characteriser allows, and the build stopped. The cell of
those trials, with IS3's NMOS at 0.74 um, moved Q by 0.1079 V there on today's
placement, a margin of 0.1 mV. With that device at 1.19 um (section 3.4) it
moves Q by 0.0745 V, but the probe of section 5.10 puts the trials' worst
coupling at 0.1217 V, so the steps stay out.

The same happened with today's model and only a width bound added. The bound
changed the search, the flip-flop placed at 33 sites with 0.54 fF between CLK
and Q (a Metal1 run of 1.7 um at 0.26 um and a Metal2 run of 2.0 um at
0.28 um), and Q moved by 0.187 V at ss. Neither a charge on a clock trunk next to
a storage node's trunk (objective or hard constraint) nor a wider clearance at
the trunk ends kept the two apart in every trial, because the Metal2 columns
couple too. The routing model was tried as well, with the three steps: clock
metal running within one track pitch of a storage node's for 0.5 um or more
was charged 20 times its length, which added 216,342 option pairs on the latch
and left the flip-flop's budget spent before its last attempt; as an exclusion
at 1.0 um, it left the latch with no routing in four attempts. Until the
placement keeps the clock's Metal1 and Metal2 away from the storage nodes, the
width limit is checked after the placement. A clearance rule of that kind was
put to review and not adopted (section 5.10).

