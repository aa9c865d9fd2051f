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
bench reads such a label as the diffusion under it. It reads any other label
as the Metal1 under it, else the Metal2, so a label that would stand on a
straight Metal2 column where another net's trunk crosses it is moved along the
net's own metal to a point with no other net's Metal1. Before that rule, the
Q label of ocring_dfrq_1 stood on M's trunk, and the bench measured 3.49 um for
a pair that is 2.53 um apart.

``[solver]`` gives the cell's budget of CP-SAT work (``work``) and its width
limit in sites (``sites``, 1 to 64). Every library cell with devices gives a
width limit, and every placement step holds it as a constraint, so a cell that
cannot be placed within it stops the build with its name and the limit.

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
Extra length of a finger's rail        0 or 1       puts both gates on pin tracks
contact
=====================================  ===========  ====================================

The odd extra step is open only to the rail contact between two fingers of one
folded device. A device of three or more fingers on both rows (ocring_inv_4)
interleaves its gates with the output's contacts in each row, so the gates
inside the output's trunk must cross it on Metal2, which needs a pin track.
Around a rail contact of three half steps only one of the two gates can stand
on one, and without the extra step such a cell has no placement at any width.
Cells with no folded device get the same model as before, so their layout does
not change.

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

4.3 Steps and work budget
-------------------------

The placement runs in three steps. A relaxed step solves the model of section
4.2 without the channel's Metal2 no-overlap, first for any placement and then
for the objective, and hands on the order of the devices in each row. A held
step solves the full model with those orders held (each gate at least one
step right of the one before), hinted with the relaxed placement. A window
step then frees the order of four consecutive devices of one row at a time,
in a fixed schedule over both rows (windows overlap by two devices, and a row
of four devices or fewer is one window), each solved in the full model and
hinted with the best placement so far. The objective of every step is the
largest least pair spacing, in 0.05 um steps up to the cap of 4.00 um, then
the least width, then the shortest wiring.

Each cell has one budget of CP-SAT work, given in its recipe (``solver.work``)
or taken from the template (10 units), and the steps, the routing and any
further attempt draw from it. A step may use its share of what is left, given
below, so the total never passes the budget. The windows share their part
equally.

==============  ======================================  =====
Step            Objective                               Share
==============  ======================================  =====
relaxed start   none, any placement                     0.50
relaxed         spacing, width, wiring                  0.10
held start      none, any placement of the held order   0.60
held            spacing, width, wiring                  0.50
windows         spacing, width, wiring                  0.80
route           the routing model of section 4.4        rest
==============  ======================================  =====

The relaxed start takes half of what is left because it is the hardest part
of the flip-flop with reset, which spends 5.7 of its 12 units there. A step
left less than 0.05 units is skipped, or stops the build with the cell's name
where the placement cannot go on without it (the two starts). If the held
start proves the held order infeasible, the order is refused in the relaxed
model by a clause that asks at least one pair of neighbours in a row to swap,
and the relaxed step runs again, four times at most. A held start that ends
undecided stops the build instead, because refusing an order that was not
proved infeasible could cut the only placement. A placement that the router
refuses is refused in the next placement by a clause over its flips, shared
pairs and tracks, four times at most.

The budgets of the library cells and the work each one spends are listed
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

The plan's relaxed step (revision 5 of the architecture) set each trunk's span
exactly to the least and greatest column of its terminals and access columns.
With that equality the flip-flop with reset found no relaxed start within
1.8 units at width limits of 40, 44 and 48 sites. With each span only holding
its terminals, as in the full model, the same cell started in 1.48 units at
44 sites and 5.73 units at 40 sites, so the relaxed step leaves the spans free.
The relaxed model is still a relaxation of the full one. The shares of the
steps were then set so that the flip-flop with reset places within its
12 units. This change was put to a design review (section 5.11).

4.6 Generate times
------------------

Each library cell was generated alone on one pinned processor (7 for the
flip-flop with reset, 6 for the others) with the generator of the revision
that adopted the three placement steps: three counted runs after one warm-up
for the two flip-flops and five for the other cells, while other jobs ran on
the machine's other processors. The table gives the median wall time of the
whole ``ocring generate CELL`` process, with its range, and the work each build
spent of its budget (the same in every rebuild).

==============  =====  ======  ============  ==========  =============
Cell            Sites  Budget  Work (units)  Median (s)  Range (s)
==============  =====  ======  ============  ==========  =============
ocring_inv_1    5      10      0.004         0.21        0.20 to 0.22
ocring_inv_4    9      10      0.04          0.81        0.80 to 1.04
ocring_buf_1    9      10      0.01          0.49        0.44 to 0.50
ocring_nand2_1  7      10      0.05          1.08        1.03 to 1.22
ocring_mux2_1   17     2       1.49          22.7        20.7 to 25.6
ocring_tiehi    5      10      0.003         0.20        0.20 to 0.20
ocring_tielo    5      10      0.003         0.19        0.19 to 0.19
ocring_dlhq_1   20     4       0.86          9.1         8.6 to 12.9
ocring_dfq_1    37     8       7.37          79.1        69.3 to 90.2
ocring_dfrq_1   40     12      11.59         126.9       117.1 to 133.8
ocring_tap_1    2      none    none          0.03        0.03 to 0.03
ocring_fill_4   4      none    none          0.03        0.03 to 0.03
==============  =====  ======  ============  ==========  =============

ocring_inv_4, ocring_nand2_1 and ocring_mux2_1 were timed in the same way on
processor 7 with the generator of the revision that added them, while
signoff ran on processors 0 to 5. About 11 s of wall time went into each unit
of work on this machine. The fill
and tap cells take no solver work. ocring_fill_1 and _2 are drawn by the same
code as ocring_fill_4 and were not timed. ``make`` generates the cells side by
side, one solver thread each, so on two cores the flip-flop with reset takes
one core and the latch and the flip-flop the other, about 130 s in all against
the bound of 5 minutes. ``.ci/run`` prints each cell's time.

4.7 Failure reports
-------------------

A cell that cannot be placed or routed within its budget stops the build with
its name and the failing stage, with the log of every step it ran. The trial
with exact spans of section 4.5 stopped with
``cell trial_dfrq, stage place: no placement within the work budget (relaxed
start: UNKNOWN, work 1.80008, wall 15.0379; budget 12, spent 1.80008)``. When
the routing model finds no routing, the report names the clashes of the
placement's own plan, which shows where the two models disagree.

4.8 Placement of the storage cells
----------------------------------

The table gives what the three steps made of the storage cells in the build of
the commit that adopted them, each within its recipe's width limit and budget.
The spacing is the least drawn spacing between the two sides of any pair of the
cell, from the generator's report.

=============  =====  =====  ======  ============  ===========
Cell           Limit  Sites  Budget  Work (units)  Spacing (um)
=============  =====  =====  ======  ============  ===========
ocring_dlhq_1  20     20     4       0.86          4.21
ocring_dfq_1   38     37     8       7.37          3.97
ocring_dfrq_1  40     40     12      11.59         2.53
=============  =====  =====  ======  ============  ===========

The flip-flop with reset meets the 2.00 um rule but not the plan's 3.00 um
target, which stands in the pending list (section 6). Its relaxed start takes
5.73 of its units at 40 sites, so little is left for the spacing. A second
build of it was byte-equal.

An earlier trial of the steps, with the plan's exact trunk spans and IS3's NMOS
at 0.74 um, placed flip-flops with 0.078 to 0.88 fF between CLK and Q after
extraction, against 0.015 fF in the cell of that time, and their passive CLK
runs moved Q by 0.111 V or more at ss, past the tenth of VDD (0.108 V) that the
characteriser allows. With IS3's NMOS at 1.19 um (section 3.4) the adopted
flip-flop has 0.286 fF between CLK and Q and 0.042 fF between CN and Q, and its
passive CLK run at ss moves Q by 0.0634 V with Q holding 0. No rule of the
placement keeps the clock's metal away from the storage nodes (section 5.10),
so each new placement relies on that run to catch a coupling the circuit
cannot hold.
