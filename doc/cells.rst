..
   -----------------------------------------------------------------------------
   cells.rst  ocring cells, function, devices and area
   -----------------------------------------------------------------------------

3. Cells
========

Widths, areas and drawn pair spacings in this section come from ``make`` on
this revision of the sources (``build/report/CELL.json``, the same in every
rebuild) and agree with signoff's figure ``CELL.area_um2`` of ``signoff run
signoff/ocring.toml``. The kit's cells are measured from their LEF in
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef``, 3.78 um high.

3.1 Area beside the kit
-----------------------

The ocring row is 6.72 um high against the kit's 3.78 um, and every island
carries its own ring, so the hardened cells are larger than the kit's. The kit
has no flip-flop without reset, so ocring_dfq_1 stands beside sg13g2_dfrbpq_1,
whose reset it lacks.

==============  =====  ==========  ==========  ===============  =========  =====
Cell            Sites  Width (um)  Area (um2)  Kit cell         Kit (um2)  Ratio
==============  =====  ==========  ==========  ===============  =========  =====
ocring_inv_1    5      2.40        16.13       sg13g2_inv_1     5.44       2.96
ocring_dlhq_1   20     9.60        64.51       sg13g2_dlhq_1    30.84      2.09
ocring_dfq_1    38     18.24       122.57      sg13g2_dfrbpq_1  48.99      2.50
==============  =====  ==========  ==========  ===============  =========  =====

The plan put the inverter at four sites (12.90 um2). The generator's placement
grid takes it to five; the test ``Generate.InverterFitsFourSites`` holds the
plan's figure and stands as a listed miss in ``tests/misses.txt``. The
flip-flop's width is what the generator reaches within its budget of 15 units,
not a proven least: on the four-track channel of revision 4 the same model
reached 31 to 33 sites, and on five tracks it reached 35 with 40 units (section
5.6).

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

The latch holds while GATE = 0, and its pair is then X and F against Q. F is
joined to X through T2 whenever the latch holds, so a charge collected on F
acts on X. The device sizes are given in the table below.

==============  ========  ======  ======  ============================
Stage           Devices   nmos W  pmos W  Nets (gate: source, drain)
==============  ========  ======  ======  ============================
Clock inverter  MNC, MPC  0.39    0.39    GATE: rail, GN
I1              MN1, MP1  0.74    1.12    D: rail, DB
T1              MNT1,     0.69    1.12    GATE (n), GN (p): DB, X
                MPT1
I2              MN2, MP2  1.19    1.13    X: rail, Q
I3              MN3, MP3  0.66    1.61    Q: rail, F
T2              MNT2,     1.19    1.61    GN (n), GATE (p): F, X
                MPT2
==============  ========  ======  ======  ============================

All lengths are 0.13 um, and the devices total 11.84 um of width against
13.43 um in sg13g2_dlhq_1. The sizes were chosen for critical charge first. The
weakest node is X at 1, which the PMOS of I3 holds through T2, so those two
devices are the widest PMOS, at the row's cap of 1.61 um. Q at 1 at the slow
corner is the next limit, which sets the PMOS of I2, and the NMOS of I2 and T2
guard X at 0, at the NMOS cap of 1.19 um. The clock inverter is left small
because its size does not reach the stored charge. The feedback is not weak:
T1 and T2 take opposite phases, so the input never fights it. The caps of the
five-track row took MN2 and MNT2 from 1.21 um and MP3 and MPT2 from 1.63 and
1.73 um, which cost X about 0.5 fC at the slow corner.

The sizes were chosen in a schematic-level ngspice study with the injection of
section 7.1. The critical charges of the extracted cell, beside
sg13g2_dlhq_1's, are given in section 7.

An earlier run of the same study put the latch's setup time at 112 ps against
101 ps for sg13g2_dlhq_1 (typical corner, 10 fF on Q), and its D-to-Q delay at
132 ps against 199 ps, at the sizes of revision 3 of the template.

The placed latch keeps X's and F's diffusions 4.21 um from Q's at the closest;
the placement model planned 4.00 um, the top of its range.

3.4 ocring_dfq_1
----------------

The flip-flop is the twenty-transistor master-slave circuit of the same
reference: input inverter I1, master input gate TM1 (on while CLK = 0), master
loop inverter IM2 driving M, feedback inverter IM3 driving FM, master feedback
gate TM2 (on while CLK = 1), slave input gate TS1 (on while CLK = 1), slave loop
inverter IS2 driving QB, output inverter IS3 driving Q, and slave feedback gate
TS2 (on while CLK = 0), which closes the slave loop from Q to XS. One clock
inverter makes CN from CLK. The master is transparent while CLK = 0, and Q takes
the value of D on the rising edge of CLK.

=====  =========  ==========================================
Pin    Direction  Function
=====  =========  ==========================================
CLK    input      clock, rising edge
D      input      data
Q      output     Q = D sampled on the rising edge of CLK
VDD    power
VSS    ground
=====  =========  ==========================================

The cell holds in both clock phases, and its pairs are listed by phase in the
table below. XS stands with M while CLK = 1, when TS1 joins them, and with Q
while CLK = 0, when TS2 does. The slave follows the reference, with Q taken from
the slave's second inverter, so Q is a loop node as in the latch.

=======  =====================  ============  ===================
Phase    Sides                  Drawn (um)    Planned (um)
=======  =====================  ============  ===================
CLK = 1  XM, FM against M, XS   4.235         4.00
CLK = 0  XS, Q against QB       4.45          4.00
=======  =====================  ============  ===================

The device sizes are given below.

==============  ============  ======  ======  ==============================
Stage           Devices       nmos W  pmos W  Nets (gate: source, drain)
==============  ============  ======  ======  ==============================
Clock inverter  MNC, MPC      0.52    0.78    CLK: rail, CN
I1              MN1, MP1      0.74    1.12    D: rail, DB
TM1             MNTM1, MPTM1  0.69    1.12    CN (n), CLK (p): DB, XM
IM2             MNM2, MPM2    0.95    1.13    XM: rail, M
IM3             MNM3, MPM3    0.80    1.40    M: rail, FM
TM2             MNTM2, MPTM2  1.19    1.45    CLK (n), CN (p): FM, XM
TS1             MNTS1, MPTS1  0.69    1.12    CLK (n), CN (p): M, XS
IS2             MNS2, MPS2    1.19    1.13    XS: rail, QB
IS3             MNS3, MPS3    0.74    1.61    QB: rail, Q
TS2             MNTS2, MPTS2  1.19    1.61    CN (n), CLK (p): Q, XS
==============  ============  ======  ======  ==============================

All lengths are 0.13 um, and the devices total 21.17 um of width against
21.18 um in sg13g2_dfrbp_1. The master was sized like the latch and then
trimmed where a node had charge to spare: MNM2 at 0.95 um raises IM2's
threshold, which helps XM at 0; MNM3 at 0.80 um holds FM, and through TM2 XM, at
0, the weakest master node of the first sizing; MPM3 and MPTM2 came down to 1.40
and 1.45 um because XM at 1 had margin. The slave's weakest node is XS, held
through TS2 by IS3, so IS3's PMOS and TS2 stand at the caps. The clock inverter
is larger than the latch's because it drives four gates, and narrowing it
lengthens clock-to-Q without moving any stored charge.

The critical charges of the extracted cell in each phase, beside
sg13g2_dfrbp_1's, are given in section 7.

At the typical corner, with 0.1 ns slews and 10 fF on Q, the same study put the
setup time for D falling at 142 ps (captured) and 159 ps (clock-to-Q pushed out
by 10 %), against 103 ps and 121 ps for sg13g2_dfrbp_1, and clock-to-Q at
197 ps (rising) and 164 ps (falling) against 244 ps and 220 ps. Q followed D on
every rising edge of a twelve-bit pattern at tt and ss, 0.1 and 0.5 ns clock
slews, and no load, 10 fF and 0.3 pF on Q.

With one clock inverter, the master's input gate starts to open before the
slave's input gate has closed while CLK falls. The bench
``benches/race_falling_edge.sp`` holds each stored value with D already
opposite and lets CLK fall at the 0.50 ns slew cap, with no load and 0.3 pF on
Q. Its rows ``race_hold_high`` and ``race_hold_low`` in
``signoff/ocring.toml`` require V(Q) to stay within 10 % of VDD of its own rail,
and ``signoff run`` checks them on the extracted netlist at tt and ss.
