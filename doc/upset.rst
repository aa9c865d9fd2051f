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
