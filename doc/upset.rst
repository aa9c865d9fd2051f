..
   -----------------------------------------------------------------------------
   upset.rst  critical charge and node spacing
   -----------------------------------------------------------------------------

7. Upset study
==============

A particle that crosses a drain deposits charge, which the node collects as a
short current pulse. A storage cell survives the hit when the charge is below
its node's critical charge, and a hit that reaches both nodes of a loop at
once is made unlikely by the distance between them. ``ocring qcrit`` measures
the critical charge of every storage node of the latch and the flip-flop, and
of the matching kit cells in the same run, on the netlists that ``signoff
extract`` writes. ``upset/spacing.py`` measures the distance between the two
sides of every sensitive pair on the GDS. Both run as signoff benches, so
every CI run signs them off at tt and ss against the specification's rows.

7.1 Critical-charge bench
-------------------------

For every net of the recipe's pair table, in each clock phase that lists it
and for each stored value, the bench presets the state with ``.ic``, holds the
clock at that phase and the data at the stored value, and injects a
double-exponential current into the net. The pulse and its judgement are
listed below.

====================  ===================================================
Parameter             Value
====================  ===================================================
pulse                 I(t) = Q / (tf - tr) x (exp(-t/tf) - exp(-t/tr))
tr, tf                5 ps, 50 ps
start                 0.5 ns after the preset state
sense                 charge taken from a node at 1, brought to one at 0
flip                  Q settled within 10 % of the other rail 2 ns after
                      the pulse starts
range                 0 to 64 fC, widened to 200 fC for a node that holds
                      at 64 fC
search                bisection, 11 steps after the bracket, reporting its
                      middle (0.03 fC over 0 to 64 fC)
load                  none on any output, ocring's and the kit's alike
time step             5 ps at most
====================  ===================================================

A node that holds at 200 fC is printed as above the range and never as a
number. Every case of one cell shares one deck, an instance each, so a
bisection step of all nodes is one ngspice run. A node near its critical
charge may still lie between the rails after 2 ns, which counts as holding.
The plan asked for 8 bisection steps. Eight steps leave a 0.25 fC bracket,
wider than the 2 % of 6.0 fC that the check of the bench allows (design
review 5.7, R3), so the bench takes 11.

The latch's nets are X, F and Q while GATE = 0. The flip-flop's are XM, FM, M
and XS while CLK = 1, and XS, Q and QB while CLK = 0. F, FM and the slave's XS
while CLK = 1 are joined to a storage node through a conducting device in that
phase, so they stand in the table as the node does.

7.2 Kit cells
-------------

The bench extracts sg13g2_dlhq_1 and sg13g2_dfrbp_1 with ``signoff extract``,
which keeps the nets of the kit's schematic, and finds their storage nodes by
those names. ``upset/kit_nodes.toml`` lists them, with the state each holds
while Q = 1. The kit nodes are listed below.

===============  ======  =========  ===========================================
Cell             Net     Phase      Role
===============  ======  =========  ===========================================
sg13g2_dlhq_1    qint    GATE = 0   loop node driven by D's clocked inverter
sg13g2_dlhq_1    qint_b  GATE = 0   inverter output, drives Q through a buffer
sg13g2_dfrbp_1   net6    CLK = 1    master node after the input gate
sg13g2_dfrbp_1   net4    CLK = 1    master inverter output
sg13g2_dfrbp_1   net5    CLK = 0    slave node, Q through two inverters
sg13g2_dfrbp_1   net2    CLK = 0    slave NAND output (RESET_B held at 1)
===============  ======  =========  ===========================================

The kit's clocked inverters leave an inner stack node joined to a loop node in
the holding phase (net8 and net9 of sg13g2_dlhq_1, for example). These are not
injected, so the kit's weakest node is taken over its main loop nodes only.

7.3 Check of the bench
----------------------

The bench is run by ``Qcrit.ComparatorFixtureFlipsAtHalfTheSupplyCharge`` on a
10 fF node that drives an ideal regenerative comparator, whose critical charge
is C x VDD / 2. The results are listed below.

======  ===========  ==========  ===========
Corner  Hand (fC)    Stored      Bench (fC)
======  ===========  ==========  ===========
tt      6.00         1 and 0     5.98
ss      5.40         1 and 0     5.39
======  ===========  ==========  ===========

``Qcrit.InjectedCurrentIntegratesToTheCharge`` measures the injected current's
integral in ngspice at the bench's time step: 6.03 fC for 6 fC and 64.30 fC
for 64 fC, within the 1 % that the test allows.

7.4 Node spacing from the GDS
-----------------------------

``upset/spacing.py`` reads each cell's GDS in KLayout, builds the nets from
Activ cut by GatPoly, Cont, Metal1, Via1 and Metal2, and names them by the
generator's labels on the text layer (63/0). A label names the Metal1 under
it, and Metal2 only where no Metal1 lies below, since a Metal2 wire may cross
a labelled trunk. For every pair of every phase in the recipe's table, the
script reports the least distance between the source and drain Activ of the
nets on one side and those on the other, rounded down to 1 nm. A missing
label, a label on two nets, a side with no diffusion, and a pair net that the
extracted netlist lacks or that reaches no source or drain all stop the run.
``tests/py/test_spacing.py`` draws its layouts at test time, among them two
labelled diffusions 1.995 um and 2.005 um apart, just inside and just outside
the rule, and holds the script to both figures.

7.5 QA fault
------------

``tests/faults/pair_spacing.patch``, a deliberate test bug that signoff
applies to a copy of the project, holds one pair of ocring_dfrq_1 at 1.995 um,
one 5 nm grid step inside the rule. Gates stand on a 0.24 um grid and a signal
diffusion ends 0.065, 0.56 or 0.63 um from its gate, so no placement alone
gives that distance. The patched generator grows one pair-node island end
outwards until the least distance to the other side of its pair, measured as
``upset/spacing.py`` measures it, is 1.995 um. The end nearest to the other
side is taken, provided the walls that follow the longer island still fit, and
a cell where no end fits is refused.

The table below gives what the patch did to each storage cell in a scratch
copy of the revision that adopted the three placement steps, generated by the
patched ``ocring generate`` and read by ``upset/spacing.py`` on its GDS.

=============  ============================================  ===============
Cell           Moved end                                     Least spacing
=============  ============================================  ===============
ocring_dlhq_1  none, the cell is refused                     none
ocring_dfq_1   none, the cell is refused                     none
ocring_dfrq_1  left end of QB's NMOS island, 0.80 um out     1.995 um
=============  ============================================  ===============

In the latch, Q ends its islands only at the cell's edge, and an island of
other nets stands between it and X and F. The latch was refused at every cap
of the spacing objective from 2.00 to 4.00 um that was tried, and the flip-flop
at 4.00 um, so the fault stands on the flip-flop with reset, at the product's
own cap. Its DRC and LVS were not run on the faulted cell.

7.6 Results
-----------

The tables below are written by ``make upset-table`` from the logs of the
qcrit and spacing benches of ``signoff run signoff/ocring.toml --only spec``
on the revision that adopted the three placement steps and added
ocring_dfrq_1, run on 2026-12-20. Every cell meets the specification's limit of
two times the kit cell's weakest node at tt and ss, and misses the stretch goal
of three. The bench injects storage nodes only (section 7.1), in the ocring
cells and the kit's alike, so the ratios compare storage nodes only. The
latch's weakest storage node is X at 1 (24.6 fC at tt) against
sg13g2_dlhq_1's qint at 1 (8.8 fC). The flip-flops' ratio takes the weaker of
ocring_dfq_1 and ocring_dfrq_1, which is ocring_dfq_1's XS at 1 while CLK = 0
(20.3 fC at ss, against 22.0 fC for the same node of ocring_dfrq_1). The
stack nodes NM and NS of ocring_dfrq_1 hold above 200 fC at either level, as a
reset device ties each to VSS while RESET_B is high. The state table gives
them no level of their own for a stored 0, so the bench also runs them as
nodes at 1 there, a case the circuit never holds. Every pair stands at least
2.53 um apart, above the 2.00 um rule, and the faults check of the full run of
the same revision caught the spacing fault (1.995 um against the 2.00 um row).

The latch's clock node GN is not injected. A hit on GN while the latch holds
and D differs from Q flips the latch at less charge than X's critical charge
(Cells, section 3.3), so X at 1 is the latch's weakest storage node and not
its upset threshold.

.. include:: tables/upset.rst
