..
   -----------------------------------------------------------------------------
   cells.rst  ocring cells, function, devices and area
   -----------------------------------------------------------------------------

3. Cells
========

Widths and areas in this section come from ``ocring generate`` on the
committed sources (``build/report/CELL.json``, the same in every rebuild) and
agree with signoff's figure ``CELL.area_um2`` of ``signoff run
signoff/ocring.toml``. The kit's cells are measured from their LEF in
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef``, 3.78 um high.

3.1 Area beside the kit
-----------------------

The ocring row is 6.72 um high against the kit's 3.78 um, and every island
carries its own ring, so the hardened cells are larger than the kit's.

==============  =======  ==========  ==========  ===============  ==========  =====
Cell            Sites    Width (um)  Area (um2)  Kit cell         Kit (um2)   Ratio
==============  =======  ==========  ==========  ===============  ==========  =====
ocring_inv_1    5        2.40        16.13       sg13g2_inv_1     5.44        2.96
ocring_dlhq_1   21       10.08       67.74       sg13g2_dlhq_1    30.84       2.20
==============  =======  ==========  ==========  ===============  ==========  =====

The plan put the inverter at four sites (12.90 um2). The generator's placement
grid takes it to five; the test ``Generate.InverterFitsFourSites`` holds the
plan's figure and stands as a listed miss in ``tests/misses.txt``.

3.2 ocring_inv_1
----------------

The inverter has one NMOS and one PMOS, each in its own ring.

=====  =========  ============
Pin    Direction  Function
=====  =========  ============
A      input
Y      output     Y = !A
VDD    power
VSS    ground
=====  =========  ============

======  ======  =========  ==========
Device  Type    W (um)     L (um)
======  ======  =========  ==========
XMN     nmos    0.74       0.13
XMP     pmos    1.12       0.13
======  ======  =========  ==========

3.3 ocring_dlhq_1
-----------------

The latch is the twelve-transistor circuit of the reference "The idea: a memory
made of two switches and two inverters": input inverter I1 makes DB from D,
transmission gate T1 passes DB to the loop node X while GATE = 1, loop inverter
I2 drives Q from X, feedback inverter I3 makes F from Q, and transmission gate
T2 closes the loop from F to X while GATE = 0. One clock inverter makes GN from
GATE. Q follows D while GATE = 1 and holds while GATE = 0.

=====  =========  ==========================================
Pin    Direction  Function
=====  =========  ==========================================
D      input      data
GATE   input      transparent while 1
Q      output     Q = D while GATE = 1, held while GATE = 0
VDD    power
VSS    ground
=====  =========  ==========================================

The storage pair is (X, Q). F is joined to X through T2 whenever the latch
holds, so a charge collected on F acts on X; F therefore counts as part of X in
the solver's pair constraints, in the labels on the text layer (63/0) and in
the pending rows of the spacing script and the critical-charge bench. The
device sizes are given in the table below.

==============  ======  ==========  ==========  ========================
Stage           Device  nmos W      pmos W      Nets (gate: source, drain)
==============  ======  ==========  ==========  ========================
Clock inverter  MNC/MPC 0.39        0.39        GATE: rail, GN
I1              MN1/MP1 0.74        1.12        D: rail, DB
T1              MNT1/   0.69        1.12        GATE (n), GN (p): DB, X
                MPT1
I2              MN2/MP2 1.21        1.13        X: rail, Q
I3              MN3/MP3 0.66        1.63        Q: rail, F
T2              MNT2/   1.21        1.73        GN (n), GATE (p): F, X
                MPT2
==============  ======  ==========  ==========  ========================

All lengths are 0.13 um, and the devices total 12.02 um of width against
12.69 um in sg13g2_dlhq_1. The sizes were chosen for critical charge first. The
weakest node is X at 1, which the PMOS of I3 holds through T2, so those two
devices are the widest PMOS. Q at 1 at the slow corner is the next limit, which
sets the PMOS of I2, and the NMOS of I2 and T2 guard X at 0. The clock inverter
is left small because its size does not reach the stored charge. The feedback
is not weak: T1 and T2 take opposite phases, so the input never fights it.

The sizes come from a schematic-level study run while the latch was designed,
with the plan's injection (double exponential, 5 ps and 50 ps, no output load,
the latch holding) at tt 1.20 V 25 C and ss 1.08 V 125 C. That study is not
kept in the project and signs nothing off; the critical-charge rows stay open
until ``ocring qcrit`` runs on the extracted netlists. Its figures, for the
record, are given below.

==========================  ==================  ==================
Node (value held)           tt, Qcrit (fC)      ss, Qcrit (fC)
==========================  ==================  ==================
sg13g2_dlhq_1 qint (1)      8.72                6.91
ocring_dlhq_1 X (1)         22.91               17.41
ocring_dlhq_1 F (0)         33.66               24.78
ocring_dlhq_1 Q (1)         23.91               17.59
Ratio of weakest nodes      2.63                2.52
==========================  ==================  ==================

The same study put the latch's setup time at 112 ps against 101 ps for
sg13g2_dlhq_1 (typical corner, 10 fF on Q), and its D-to-Q delay at 132 ps
against 199 ps.

The placed latch keeps X's and F's diffusions 2.53 um from Q's at the closest
(the figure ``least_drawn_um`` of ``build/report/ocring_dlhq_1.json``); the
placement model planned 2.50 um.
