..
   -----------------------------------------------------------------------------
   timing.rst  characterisation, Liberty and Verilog models
   -----------------------------------------------------------------------------

6. Timing and power
===================

The Liberty views are characterised in ngspice on the netlists that ``signoff
extract`` writes (Magic, coupling capacitance, ``build/extracted/CELL.spice``),
which are the netlists that signoff simulates again. ``ocring characterise``
writes one deck for each table or search round, runs each in its own folder
under ``build/characterise`` with one ngspice thread, and keeps as many runs
going as ``-j`` allows. Each run folder gets its own ``.spiceinit`` (one thread,
the kit's PSP model by absolute path), and every child runs with
``PDK=ihp-sg13g2`` and ``PDK_ROOT`` set, since ngspice reads ``.spiceinit``
before the deck and the machine's default PDK is another kit. Corners, table
indices and search settings are kept in ``tech/characterise.toml``.

6.1 Corners and conventions
---------------------------

The two corners of the library are listed below, each beside the kit's Liberty
of the same point.

======  ========  =======  ================  ===============================
Corner  Process   VDD (V)  Temperature (C)   Kit Liberty
======  ========  =======  ================  ===============================
tt      typical   1.20     25                sg13g2_stdcell_typ_1p20V_25C
ss      slow      1.08     125               sg13g2_stdcell_slow_1p08V_125C
======  ========  =======  ================  ===============================

The conventions follow the kit's Liberty, so that figures compare directly:
delay from 50 % to 50 %, slew from 20 % to 80 % with a slew derate of 1, a
straight input ramp, time in ns, capacitance in pF, energy in pJ and leakage
in pW. Every transient starts from ``.ic`` on the storage nets that the
recipe's ``[logic]`` table names, for the stored level the run needs, and
waits 1 ns before its first edge.

6.2 Tables
----------

Delay, slew and energy tables are 5 x 5, indexed by input slew and output
load. Setup and hold tables are 3 x 3, indexed by data slew and clock slew,
and the recovery and removal tables of a flip-flop with reset by the reset's
slew and the clock slew. Minimum pulse width tables are indexed by the slew of
their own pin. The indices are listed below.

============================  ==================================================
Index                         Points
============================  ==================================================
input slew (ns)               0.0186, 0.0966, 0.3294, 0.6408, 1.263
clock slew of a flip-flop     0.0186, 0.0966, 0.174, 0.3294, 0.50
output load (pF)              0.001, 0.0234, 0.0648, 0.18, 0.3
constraint data slew (ns)     0.0186, 0.3294, 1.263
constraint clock slew         0.0186, 0.3294, 1.263 (flip-flops: 0.0186, 0.25,
                              0.50)
============================  ==================================================

Where more than one state of the other inputs lets a pin's edge reach the
output, each state is simulated, and the arc is one table with no ``when``
condition. Each entry takes the slowest state, with the output slew of that
same run. The arcs merged this way are A0 to X, A1 to X and S to X of
ocring_mux2_1 (two states each, S to X ``non_unate``) and the clear arc of
ocring_dfrq_1 (RESET_B to Q, timing type ``clear``, fall tables only),
simulated from a stored 1 with CLK and D at each of their four levels. A
faster state is not in the table, so minimum-delay (hold) analysis through
these arcs is optimistic, and so is the output slew in the faster state, whose
output edge can be slower than the table's.

The flip-flop's CLK pin has a max_transition of 0.50 ns. Its single clock
inverter leaves master and slave both partly open while CLK ramps, for a time
that grows with the clock slew, so no slower clock is legal and its tables end
at the cap. Every other input has a max_transition of 1.263 ns. Every output
has a max_capacitance of 0.3 pF, as in the kit, except Q of a storage cell,
whose own is searched (section 6.4).

A table run sweeps its whole table in one ngspice process. The maximum time
step is 20 ps, except in delay runs, where it is 0.1 ns for each pF of load and
no less than 5 ps. A light load gives an output edge of a few picoseconds,
which a 20 ps step measured 26 % long on the flip-flop at 1 fF in a
development run of signoff's arcs check. The test
``Characterise.FlipFlopPointsHoldAgainstOnePicosecondRun`` holds one delay and
one slew of the flip-flop (0.0966 ns clock slew, 1 fF) within 2 % or 1 ps, and
one setup within 4 ps, of a run whose every step is 1 ps.

6.3 Constraints
---------------

A setup, hold or pulse width is the boundary of a pass/fail judgement, found
for each grid point by a bracketed secant search that stops once the bracket is
2 ps wide and reports its passing end. Every search of one data slew moves in
step, so that one deck carries all the points of a round. The first data slew
starts from a wide bracket, and each later one from 20 ps either side of the
value above it, widened where the boundary lies outside. Each round tries two
points 1.8 ps apart around the secant estimate, and adds the midpoint once a
secant round has left the bracket open. A value near zero closes its bracket
to 10 % of itself, down to 0.2 ps, so that a point 30 % short of it still
fails. Near a metastable boundary a narrower point can pass above a wider one
that fails (0.1814 ns passed and 0.1823 ns failed in a flip-flop pulse search
at ss), so the result is the least passing point above every failing one.
Q carries 1 fF during a search, which is also the load at which signoff checks
the constraints.

The searches of a reset (recovery, removal and its pulse) limit their time
step to 2 ps, where the other searches take 20 ps. Their outcome turns on Q
edges of a few picoseconds. In a development run at tt, the trial flip-flop
with reset (``tests/cases/trial_dfrq``) held Q at 0 at 10 and 20 ps steps with
RESET_B released 50 ps after a 0.0186 ns CLK edge, and captured D at 1, 2 and
5 ps. A run that starts with the reset asserted takes no ``.ic``, and its
state comes from the operating point. The ``.ic`` of a stored 0 would set the
nodes between the reset devices and their stacks (NM and NS) to 1, and while
the reset holds nothing discharges them. With that ``.ic`` the trial's removal
came out at 0.036 ns, against 0.050 ns from the operating point, both at a
20 ps step in development runs at tt.

The judgement of each constraint is given below.

===============================  ==================================================================
Constraint                       Passes when
===============================  ==================================================================
flip-flop setup                  Q takes the new data, settles within 10 % of the rail, and its
                                 clock-to-Q delay is at most 10 % over the delay with data settled
                                 2 ns ahead
flip-flop hold                   Q takes the data held before the edge, on the same terms
latch setup                      Q takes the new data, and its D-to-Q delay is at most 10 % over
                                 the transparent D-to-Q delay
latch hold                       Q keeps the data held before GATE fell, never moving more than
                                 10 % of VDD towards the other rail
minimum pulse width              Q holds the data that the pulse let in, at both stored levels
recovery                         with D = 1 and RESET_B released before the rising CLK edge, Q
                                 takes the 1 on the terms of a flip-flop setup, against the delay
                                 with RESET_B released 2 ns ahead
removal                          with D = 1 and RESET_B released after the rising CLK edge, Q
                                 never moves more than 10 % of VDD off 0
reset pulse width                a low RESET_B pulse leaves a stored 1 cleared, with D = 1 and CLK
                                 at 0 and at 1, the greater of the two
===============================  ==================================================================

A pulse narrower than the ramp of its clock edge (the slew over 0.6) is
clipped to a triangle of the same slopes with the stated 50 % width, so the
search runs below the ramp at slow clock slews.

Every pulse width, the latch's setup and the removal are boundaries at which
Q only just takes or keeps the data, with no room for more load on Q, so their
tables state the searched value times 1.25 (``capture_margin``). The margin
must stay below 3/7, so that a point 30 % short of the table still lies inside
the searched boundary, where signoff's arcs check must find the cell
disturbed. Setup and hold of a flip-flop and the recovery carry their margin
in the 10 % push-out rule and take none. A value that takes the margin must be
positive, and the characterisation stops otherwise.

Latch setup and every pulse width grow with the load on Q, because Q is a node
of the storage loop in both cells. The tables hold for 1 fF on Q, and the
load up to which they still hold is given in section 6.4.

6.4 Load on Q
-------------

Q is a node of the storage loop in every storage cell. The latch's I3 senses
it, and the flip-flop's slave feeds it back through TS2, so with a heavy load
on Q a legal closing edge can come before Q has crossed, and the loop then
restores the old value. The constraint tables stay at 1 fF on Q, where
signoff's arcs check takes them, and Q's max_capacitance is instead the
largest load at which every constraint of the cell still captures.

Each setup, hold, recovery, removal and pulse width is applied at exactly its
Liberty value, at every grid point of its table, with Q loaded by the load
under test. The cases are listed below.

==================  =============================================================
Case                Stimulus
==================  =============================================================
setup, hold         D rising and falling against the closing clock edge (GATE
                    falling, CLK rising), 3 x 3 by data and clock slew
recovery, removal   RESET_B released against the rising CLK edge with D = 1,
                    3 x 3 by reset and clock slew (ocring_dfrq_1)
pulse width         GATE high, or CLK high and CLK low, at each slew of the
                    table, storing 1 and storing 0
reset pulse width   RESET_B low over a stored 1, with CLK at 0 and at 1
==================  =============================================================

The slave of a flip-flop closes on the falling CLK edge, and the earliest
legal one comes the CLK high pulse width after the rising edge. Every
flip-flop case against CLK therefore ends its high phase after the Liberty's
min_pulse_width (high) at the same clock slew. The edges, the pulse shape and
the start states are those of the characteriser's own decks (section 6.3), so
that a Liberty value means the same in both, and each run measures its own
input edges and fails where one lies more than 1 ps off its Liberty value.

Every case steps at most 5 ps, and a reset's case 2 ps, because at the
searches' 20 ps step a flip-flop's hold held to 12 fF where a 1 ps run lost
the data at 7 fF (design review, section 5.13). After the last input edge a
run waits 1.5 ns plus 20 ns for each pF of load. V(Q) must then lie within
10 % of VDD of the right rail, which is the captured value, the old value for
hold and removal, and 0 after a reset pulse. A case's figure is the distance of V(Q) from the wrong rail over VDD,
so a clean capture reads 1.0 and the limit is 0.9.

``ocring characterise`` searches Q's max_capacitance at each corner once the
cell's constraint tables are found, on cases read back from a Liberty of those
tables. Every case runs first at 64.8 fF (``storage_ceiling``, the third load
of the delay tables), which would be the value if all of them captured there.
Otherwise the bracket between 1 fF, the least load of the tables, and the
failing load is bisected on a 1 fF grid (``max_capacitance_step``), and only
the cases that failed at the failing end run again, because a case that
captures at a load is taken to capture at any lighter one. Every case then
runs at the result, and the bracket narrows below it where one fails. The
result is written as Q's max_capacitance, and every other output keeps
0.3 pF. A cell with a case that fails at 1 fF stops the characterisation with
the cell, corner and cases named. Each search leaves its bracket and binding
case in ``build/characterise/CELL/CORNER/max_capacitance.toml``.

``ocring constraint-load`` (bench and row ``constraint_load``) runs every case
of the three storage cells at the max_capacitance that the corner's Liberty
states on Q, at tt and ss, two runs side by side, and prints the least figure
as ``capture_least`` with one figure for each cell and case. An ngspice
error, an unread measure, a cut log or a missing Liberty group fails it.

Each table value is a boundary found at 1 fF, and a boundary at which Q only
just takes or keeps the data has no room for more load. Without a margin the
search found 1 fF for ocring_dlhq_1 and ocring_dfrq_1 and 2 fF (tt) and 1 fF
(ss) for ocring_dfq_1, each bound by a pulse width or by the latch's setup at
the fastest slews, in development runs of ``ocring characterise`` on this
revision's cells at the searches' 20 ps step. Setup, hold and recovery of a
flip-flop carry margin in their 10 % push-out rule, but a flip-flop case that
also ends its CLK high phase at the table's pulse width lost the data even at
1 fF. Pulse widths, latch setup
and removal are therefore stated 25 % over their searched boundary
(``capture_margin``, section 6.3), and the values below follow.

The max_capacitance on Q of ``make`` on this revision (six workers, 540 s for
the whole characterisation) and its binding cases are listed below. The kit
states 0.3 pF on Q of sg13g2_dlhq_1 and sg13g2_dfrbp_1.

=============  =======  =======  ================================================
Cell           tt (fF)  ss (fF)  Binding case, with its first failing load
=============  =======  =======  ================================================
ocring_dlhq_1  12       12       setup of a rising D at 0.0186 ns slews (13 fF)
ocring_dfq_1   10       9        hold of a falling D with the CLK high phase at
                                 its width, 0.0186 ns clock slew and 0.3294 ns
                                 data slew (11 and 10 fF)
ocring_dfrq_1  7        7        as ocring_dfq_1, at 0.3294 ns (tt) and
                                 1.263 ns (ss) data slew (8 fF)
=============  =======  =======  ================================================

Q can therefore drive one or two gate inputs over a short wire before a buffer
must take the load, and the delay tables' columns beyond max_capacitance
(23.4 fF and up) serve analysis only. The flip-flops are bound by the CLK high
phase that ends each case at the table's width. With CLK held high instead,
they held to between 64 and 69 fF in a development run at the searches' 20 ps
step, bound by the pulse widths.

Two legal pairings are not among the cases. A latch whose GATE high pulse is
at its width while D arrives at its setup before the closing edge loses the
data even at 1 fF at 1.263 ns data slew, because the setup is searched with
GATE high throughout. A flip-flop with D at its setup before the rising CLK
edge and the CLK low phase before that edge at its min_pulse_width loses the
data too. An independent simulation of the extracted flip-flops with 1 fF on
Q found this at tt and ss in several grid cases, also where the setup is
shorter than the CLK low width. Both pairings stand open in section 5.13 of
the design review and in the pending list.

6.5 Capacitance, energy and leakage
-----------------------------------

Pin capacitance is the charge that the pin's driver delivers over each edge
(0.0966 ns slew, 1 fF on the output) over VDD, for a rising and a falling
edge. A data pin is measured through an open clock, a clock pin with the data
and the stored level at 0, and a reset pin with the clock, the data and the
stored level at 0. Every other run of a flip-flop with reset holds the reset
at 1. A gate's pin is measured with its other inputs at 0, and it draws more
charge when they let its edge reach the output (for example A and B of
ocring_nand2_1 and S of ocring_mux2_1).

The internal energy of an output edge is the energy drawn from VDD over the
run that the edge starts, less the leakage over that time and, for a rising
output, the load's C x VDD\ :sup:`2`. An input edge that leaves the output
still (the clock with D equal to Q, the data while the cell holds, or a reset
over a stored 0) has its own energy table, indexed by its slew. Leakage is the supply current in each
state of the inputs and, for a latch or flip-flop, of the stored level, with
every state of a cell simulated in one deck of its own instances. A state
with the reset asserted stores 0 only.

6.6 Verilog models
------------------

``cells/CELL.v`` holds each cell's functional body by hand. ``ocring
verilog`` adds a specify block from the typical Liberty, with each path delay,
``$setuphold`` and ``$width`` taken at the middle point of its table, and
writes ``build/verilog/CELL.v``, whose first line says that it is generated.
A flip-flop with reset also gets its clear path, ``(negedge RESET_B => (Q +:
1'b0))`` with the fall delay, ``$recrem`` with its recovery and removal, and
``$width`` of the low reset pulse. Its body must act on ``negedge RESET_B``.

6.7 Datasheet point
-------------------

The tables below are generated by ``ocring datasheet`` from the committed
Liberty files of this revision and the kit's Liberty of the same corner, both
read at 0.1 ns input slew and 20 fF by bilinear interpolation. Delays are A to
Y for the inverters and the NAND gates, A to X for the buffers, A0 to X for
the multiplexers, D to Q for the latches and CLK to Q for the flip-flops. Setup and hold are
the greater of the rising and falling data edge. Energy is the rise plus fall
internal energy of that arc as each Liberty gives it, and the kit's Liberty
does not state what it counts, so the energy columns may not compare like with
like. The kit has no flip-flop without reset, so ocring_dfq_1 stands beside
sg13g2_dfrbp_1, and so does ocring_dfrq_1, whose kit row is the same.

.. include:: tables/datapoint_tt.rst

.. include:: tables/datapoint_ss.rst

6.8 Race benches
----------------

The single clock inverter of ocring_dfq_1 leaves master and slave both partly
open while CLK ramps, so two benches hold the flip-flop at the 0.50 ns clock
slew cap, at tt and ss, with no load and with 0.3 pF on Q. ``race_falling_edge``
holds Q through a falling CLK edge with D at the other level, and
``race_falling_edge_dfrq`` does the same for ocring_dfrq_1 with RESET_B high.
``ocring race ocring_dfq_1`` (bench ``race_hold``, and ``race_hold_dfrq`` for
ocring_dfrq_1 with RESET_B high) reads the hold table of
that corner's Liberty at the cap and moves D exactly the hold time after the
rising edge, for both data edges, every data slew of the table, and Q either
at the captured level already or at the other one. Its figure is the least
distance of Q from the wrong rail over VDD, from the time Q settles within 1 %
of the captured rail (or from the edge, where Q holds it already) to 8 ns after
the edge, so a clean capture reads 0.99 and a lost one reads 0. Both rows
require 0.9 and passed in the clean-clone CI run of the characterisation
commit (least 0.988 for the falling edge at ss, 0.99 at the hold time).

6.9 Sign-off and run time
-------------------------

In the clean-clone CI run of the characterisation commit, pinned to two
processors (``taskset -c 0,1``), the characterisation of the three cells at
both corners took 291 s against the 6 minutes allowed, and signoff passed
logic (13 items), liberty (41) and arcs (123) at tt and ss. The CI output
prints the stage's time on the line ``stage characterise``.
