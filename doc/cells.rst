..
   -----------------------------------------------------------------------------
   cells.rst  ocring cells, function, devices and area
   -----------------------------------------------------------------------------

3. Cells
========

Widths, areas and drawn pair spacings in this section come from ``make`` on
this revision of the sources (``build/report/CELL.json``, the same in every
rebuild) and agree with signoff's figure ``CELL.area_um2`` of ``signoff run
signoff/ocring.toml`` on the same build. The kit's cells are measured from the
SIZE lines of their LEF in ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef``,
3.78 um high.

3.1 Area beside the kit
-----------------------

The ocring row is 6.72 um high against the kit's 3.78 um, and every island
carries its own ring, so the hardened cells are larger than the kit's. The kit
has no flip-flop without reset, so ocring_dfq_1 stands beside sg13g2_dfrbpq_1,
whose reset it lacks, and ocring_dfrq_1 beside sg13g2_dfrbp_1. The kit's LEF holds no tap cell (no macro of class
``CORE WELLTAP``, and none named for a tap), so ocring_tap_1 has no kit cell
beside it. The kit's fill cells are all ``CORE SPACER``, and sg13g2_decap_4 is
as large as sg13g2_fill_4, so ocring_fill_4 is listed beside both. The fill
cells keep the kit's widths, and their ratio is that of the row heights.

==============  =====  ==========  ==========  ===============  =========  =====
Cell            Sites  Width (um)  Area (um2)  Kit cell         Kit (um2)  Ratio
==============  =====  ==========  ==========  ===============  =========  =====
ocring_inv_1    5      2.40        16.13       sg13g2_inv_1     5.44       2.96
ocring_inv_4    9      4.32        29.03       sg13g2_inv_4     10.89      2.67
ocring_buf_1    9      4.32        29.03       sg13g2_buf_1     7.26       4.00
ocring_nand2_1  7      3.36        22.58       sg13g2_nand2_1   7.26       3.11
ocring_mux2_1   17     8.16        54.84       sg13g2_mux2_1    18.14      3.02
ocring_tiehi    5      2.40        16.13       sg13g2_tiehi     7.26       2.22
ocring_tielo    5      2.40        16.13       sg13g2_tielo     7.26       2.22
ocring_dlhq_1   20     9.60        64.51       sg13g2_dlhq_1    30.84      2.09
ocring_dfq_1    37     17.76       119.35      sg13g2_dfrbpq_1  48.99      2.44
ocring_dfrq_1   40     19.20       129.02      sg13g2_dfrbp_1   52.62      2.45
ocring_tap_1    2      0.96        6.45        none
ocring_fill_1   1      0.48        3.23        sg13g2_fill_1    1.81       1.78
ocring_fill_2   2      0.96        6.45        sg13g2_fill_2    3.63       1.78
ocring_fill_4   4      1.92        12.90       sg13g2_fill_4    7.26       1.78
ocring_fill_4   4      1.92        12.90       sg13g2_decap_4   7.26       1.78
==============  =====  ==========  ==========  ===============  =========  =====

The plan put the inverter at four sites (12.90 um2). The generator's placement
grid takes it to five; the test ``Generate.InverterFitsFourSites`` holds the
plan's figure and stands as a listed miss in ``tests/misses.txt``. The
storage cells' widths are what the placement steps reach within their budgets
of 4, 8 and 12 units, not proven least widths. Each stays within its recipe's
width limit of 20, 38 and 40 sites (section 4.8 of the generator).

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
13.43 um in sg13g2_dlhq_1. The sizes were chosen for the critical charge of the
storage nodes first. The weakest storage node is X at 1, which the PMOS of I3
holds through T2, so those two devices are the widest PMOS, at the row's cap of
1.61 um. Q at 1 at the slow corner is the next limit, which sets the PMOS of
I2, and the NMOS of I2 and T2 guard X at 0, at the NMOS cap of 1.19 um. The
feedback is not weak. T1 and T2 take opposite phases, so the input never
fights it. The caps of the five-track row took MN2 and MNT2 from 1.21 um and
MP3 and MPT2 from 1.63 and 1.73 um, which cost X about 0.5 fC at the slow
corner.

The clock inverter is the smallest stage, and its output GN is not a storage
node. A hit on GN while the latch holds and D differs from Q pulls GN down,
which opens T1 and closes T2, so DB overwrites X. Such a hit flips the latch
at less charge than X's critical charge. The critical-charge bench injects the
storage nodes X, F and Q only, so the ratios to sg13g2_dlhq_1 in section 7
cover storage nodes only.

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
CLK = 1  XM, FM against M, XS   3.97          3.95
CLK = 0  XS, Q against QB       3.97          3.95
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
IS3             MNS3, MPS3    1.19    1.61    QB: rail, Q
TS2             MNTS2, MPTS2  1.19    1.61    CN (n), CLK (p): Q, XS
==============  ============  ======  ======  ==============================

All lengths are 0.13 um, and the devices total 21.17 um of width against
21.18 um in sg13g2_dfrbp_1. The master was sized like the latch and then
trimmed where a node had charge to spare: MNM2 at 0.95 um raises IM2's
threshold, which helps XM at 0; MNM3 at 0.80 um holds FM, and through TM2 XM, at
0, the weakest master node of the first sizing; MPM3 and MPTM2 came down to 1.40
and 1.45 um because XM at 1 had margin. The slave's weakest node is XS, held
through TS2 by IS3, so IS3's PMOS and TS2 stand at the caps. IS3's NMOS was
later widened from 0.74 to 1.19 um to hold Q against the clock edges that TS2
couples onto it (see below). The clock inverter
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

Q is a drain of TS2, whose gates are CLK and CN, so every clock edge couples
onto Q inside the device. The characteriser's passive-energy run holds D and
Q at 0, toggles CLK with a 31 ps edge and puts 1 fF on Q, and stops the build
if Q moves by more than a tenth of VDD. With IS3's NMOS at 0.74 um
the extracted cell of the earlier placement moved Q by 0.1079 V at ss against
a limit of 0.108 V, and placements that added 0.078 fF or more between CLK and
Q failed (sections 4.8 and 5.10). At 1.19 um that placement moved Q by
0.0745 V at ss. The placement of the three steps puts 0.286 fF between CLK and
Q, and Q moves by 0.0634 V at ss and 0.0476 V at tt with Q holding 0 (the
characterise stage of ``make`` on the change that adopted the steps).

3.5 ocring_buf_1
----------------

The buffer is two inverters in series. The first stage drives the inner net M
from A, and the second drives X from M. Both stages take the sizes of
sg13g2_buf_1, so the buffer has the kit buffer's drive. The recipe sets
``sharing = false``, which keeps each of the four devices in its own ring, as
in the inverter. With the default, the two stages could share their rail
diffusion in each row. The pins are listed below.

=====  =========  ============
Pin    Direction  Function
=====  =========  ============
A      input
X      output     X = A
VDD    power
VSS    ground
=====  =========  ============

The devices are listed below.

======  ======  ======  =========  ==========  ==============
Device  Stage   Type    W (um)     L (um)      Gate, drain
======  ======  ======  =========  ==========  ==============
XMN1    first   nmos    0.55       0.13        A, M
XMP1    first   pmos    0.84       0.13        A, M
XMN2    second  nmos    0.74       0.13        M, X
XMP2    second  pmos    1.12       0.13        M, X
======  ======  ======  =========  ==========  ==============

The generator placed the first stage's gates at x = 1.20 um and the second's
at x = 3.12 um, in nine sites. Its delay, energy and leakage beside
sg13g2_buf_1, at 0.1 ns input slew and 20 fF, are given for tt and ss in
section 6.7.

3.6 ocring_tiehi and ocring_tielo
---------------------------------

Each tie cell drives its constant from the drain of one output device. The
gate of that device is set by a diode-connected device of the other type,
whose gate is joined to its own drain. In ocring_tiehi, XMND holds net N near
VSS, which turns XMP on and holds L_HI at VDD. In ocring_tielo, XMPD holds
net P near VDD, which turns XMN on and holds L_LO at VSS. No gate is wired to
a rail or to the output pin. The kit's tie cells have four devices each. The
pins of both cells are listed below.

=====  =========  ==========================
Pin    Direction  Function
=====  =========  ==========================
L_HI   output     L_HI = 1 (ocring_tiehi)
L_LO   output     L_LO = 0 (ocring_tielo)
VDD    power
VSS    ground
=====  =========  ==========================

The devices of both cells are listed below. Each cell is drawn in five sites,
with every device in its own ring.

============  ======  ======  ======  ======  ==============
Cell          Device  Type    W (um)  L (um)  Gate, drain
============  ======  ======  ======  ======  ==============
ocring_tiehi  XMND    nmos    0.50    0.13    N, N
ocring_tiehi  XMP     pmos    1.12    0.13    N, L_HI
ocring_tielo  XMPD    pmos    0.50    0.13    P, P
ocring_tielo  XMN     nmos    0.74    0.13    P, L_LO
============  ======  ======  ======  ======  ==============

In Liberty the output pin has the function ``"1"`` or ``"0"`` and no timing
arc, and the cell has one leakage value with no ``when`` condition, taken in
its only state. The Verilog model assigns ``1'b1`` or ``1'b0`` to the output
and has an empty specify block.

3.7 Cells with no MOS
---------------------

The tap and fill cells are drawn by ``ocring generate`` straight from the
template and a recipe of class ``welltap`` or ``spacer`` that gives the number
of sites and no devices (section 4.1). Their schematics hold only the two rail
ports, and their extracted netlists hold only the coupling between the rails.
The LEF gives the fill cells ``CLASS CORE SPACER`` and the tap cell ``CLASS
CORE WELLTAP``. In Liberty each carries its area, ``dont_touch`` and
``dont_use`` and no pins, and the fill cells carry ``is_filler_cell`` as well.
Their Verilog models are modules with no ports.

3.8 ocring_fill_1, ocring_fill_2 and ocring_fill_4
--------------------------------------------------

The fill cells are one, two and four sites wide. Each carries the Metal1
rails, walls A and D with one contact at every site, the NWell across the
cell (x -0.24 to W + 0.24, y 3.09 to 7.11) and a pSD band over the whole NMOS
region (x -0.16 to W + 0.16, y -0.18 to 2.88). There is no vertical wall and
no wall B or C. In a row of fill, walls B and C would be tie strips with no
contact, and a probe run of fill with such floating strips failed LU.d, LU.d1
and NBL.e in a block (section 5.1, finding 10).

3.9 ocring_tap_1
----------------

The tap cell is two sites wide and is drawn like ocring_fill_2, with two tie
strips added on the cell's middle. A p+ strip rises from wall A into the NMOS
band and an n+ strip falls from wall D into the PMOS band. Each strip is
contacted along its length and strapped to its rail in Metal1, so a row gains
substrate and well contacts at mid-height. The LEF lists the straps as further
shapes of the VSS and VDD pins. The strips are given below, in um from the
cell's lower left corner.

============================  ==================================  ==========================
Item                          Value                               Rule or reason
============================  ==================================  ==========================
Strip x                       0.33 to 0.63 (0.30 wide)            contact 0.16, Cnt.c 0.07
p+ strip (VSS)                y -0.15 to 2.85                     NW.f 0.24, pSD.c1 0.03
p+ strip contacts             7, y 0.34 to 2.38                   pitch 0.34
VSS strap                     Metal1 0.16 wide, y 0 to 2.51       M1.c1 0.05 past a contact
n+ strip (VDD)                y 3.33 to 6.87                      NW.e 0.24 inside the NWell
n+ strip contacts             9, y 3.66 to 6.38                   pitch 0.34
VDD strap                     Metal1 0.16 wide, y 3.53 to 6.72    M1.c1 0.05 past a contact
Wall contacts                 x 0.24 and 0.72, on y 0 and 6.72    one a site
============================  ==================================  ==========================

The p+ strip ends at y 2.85, the top of wall B in a core cell, which is as far
as NW.f and the pSD band allow. The n+ strip starts at y 3.33, the bottom of
wall C. The latch-up rule asks for every tie Activ to lie within 6.0 um of a
contact, measured inside the Activ. In the lone cell the farthest tie Activ,
at the top corners of the p+ strip, lies about 0.40 um from a contact. Signoff
runs the latch-up rules on the routed block and not on a lone cell. In the
block of section 8 every row starts and ends with ocring_tap_1 and holds
stretches of fill, and the kit's deck reported no violation there.

3.10 ocring_dfrq_1
------------------

The flip-flop with reset is ocring_dfq_1 with two-input NAND gates in place of
the master feedback inverter IM3 and the slave loop inverter IS2. Each NAND
takes RESET_B as its second input, with its NMOS at the VSS end of the series
stack and its PMOS beside the other in parallel. While RESET_B is low, FM and
QB are held at 1: QB sets Q to 0 through IS3 in either clock phase, and FM
sets XM to 1 and M to 0 through TM2 while CLK is high, so the master agrees
with the slave when the clock next rises. While RESET_B is high the cell is
ocring_dfq_1.

=======  =========  ================================================
Pin      Direction  Function
=======  =========  ================================================
CLK      input      clock, rising edge
D        input      data
RESET_B  input      asynchronous reset, active low
Q        output     Q = D sampled on the rising edge of CLK, 0 while
                    RESET_B is low
VDD      power
VSS      ground
=======  =========  ================================================

The stack nodes of the two NAND gates are storage nets while the cell holds.
The NMOS gated by M joins NM to FM whenever M is 1, and the one gated by XS
joins NS to QB whenever XS is 1, so NM stands with FM and NS with QB in the
pair table below. Each is labelled on its diffusion midway between the two
gates of its stack.

=======  =========================  ============  ===================
Phase    Sides                      Drawn (um)    Planned (um)
=======  =========================  ============  ===================
CLK = 1  XM, FM, NM against M, XS   3.01          2.50
CLK = 0  XS, Q against QB, NS       2.53          2.50
=======  =========================  ============  ===================

The devices are those of ocring_dfq_1 except the two NAND gates, given below.
A stack of two 1.19 um NMOS pulls down about as hard as one 0.6 um device, so
QB falls more slowly than in ocring_dfq_1.

======  ================  ======  ======  ====================================
Stage   Devices           nmos W  pmos W  Nets (gate: source, drain)
======  ================  ======  ======  ====================================
NM3     MNM3, MPM3        1.19    1.40    M: NM (n), rail (p), FM
        MNM3R, MPM3R      1.19    0.74    RESET_B: rail, NM (n), FM (p)
NS2     MNS2, MPS2        1.19    1.13    XS: NS (n), rail (p), QB
        MNS2R, MPS2R      1.19    0.74    RESET_B: rail, NS (n), QB (p)
======  ================  ======  ======  ====================================

The cell is 40 sites wide, its recipe's width limit. Its least drawn pair
spacing of 2.53 um meets the 2.00 um rule of the upset study but not the
plan's target of 3.00 um, which stands in the pending list with its figure.
The passive CLK run and the falling-edge race of ocring_dfq_1 run on it too,
with RESET_B held high (``benches/race_falling_edge_dfrq.sp``). The passive CLK
run at ss moves Q by 0.0666 V with Q holding 0, with 0.351 fF between CLK and
Q after extraction.

The reset's figures at the first point of each table (0.0186 ns slews, 1 fF on
Q) are given below, from the committed Liberty files of this revision. The
removal and the low pulse are stated 25 % over their searched boundary
(Timing and power, section 6.3). signoff's arcs check simulates each of them
again, with the cell working at the figure and disturbed 30 % short of it. A
negative recovery means that RESET_B may rise up to that long after the clock
edge and D is still taken.

===========================  ========  ========
Figure                       tt (ns)   ss (ns)
===========================  ========  ========
RESET_B falling to Q         0.113     0.177
recovery, before CLK rises   -0.049    -0.072
removal, after CLK rises     0.142     0.224
RESET_B least low pulse      0.208     0.330
===========================  ========  ========

3.11 ocring_inv_4
-----------------

The inverter of drive 4 has the widths of four ocring_inv_1 in parallel, 2.96 um
of NMOS and 4.48 um of PMOS. Both are above their row's cap (1.19 and 1.61 um),
so the generator folds each into three fingers of one island, the fewest that
the caps allow. The plan counted four fingers a row. Three give the same
width with one rail contact fewer in each island, and the island of three
fingers fits its 5.50 um compartment with room to spare. The pins are those
of ocring_inv_1 (section 3.2), and the fingers are listed below.

======  ======  ========================  ==========
Device  Type    Fingers, W (um)           L (um)
======  ======  ========================  ==========
XMN     nmos    0.99, 0.985, 0.985        0.13
XMP     pmos    1.495, 1.495, 1.49        0.13
======  ======  ========================  ==========

In each row the two Y contacts stand between A's gates, so A's gates inside Y's
trunk cross it on Metal2, on pin tracks. The rail contact between two fingers
therefore takes one more half step than a plain rail contact (section 4.2 of
the generator), and the three gates of each row stand 0.96 um apart, at
x = 1.20, 2.16 and 3.12 um, in nine sites.

3.12 ocring_nand2_1
-------------------

The NAND has two NMOS in series from Y to VSS, the one gated by A nearer Y,
and two PMOS in parallel from Y to VDD. Both stages take the widths of
ocring_inv_1. The NMOS stay under their row's cap, so neither is folded and
the stack node NS stays a bare diffusion between the two gates. Folding a
stack device would contact NS and take a channel track for it. The pins and
devices are listed below.

=====  =========  ============
Pin    Direction  Function
=====  =========  ============
A      input
B      input
Y      output     Y = !(A & B)
VDD    power
VSS    ground
=====  =========  ============

======  ======  =========  ==========  ==============
Device  Type    W (um)     L (um)      Gate, drain
======  ======  =========  ==========  ==============
XMNA    nmos    0.74       0.13        A, Y
XMNB    nmos    0.74       0.13        B, NS
XMPA    pmos    1.12       0.13        A, Y
XMPB    pmos    1.12       0.13        B, Y
======  ======  =========  ==========  ==============

3.13 ocring_mux2_1
------------------

The multiplexer inverts each data input (A0 to B0, A1 to B1), passes the
selected one to YB through a transmission gate, and restores it in the output
inverter that drives X. T0 conducts while S = 0 and T1 while S = 1, and the
select inverter makes SB from S. No device is in a series stack, so the cell
has no stack node, and every input pin drives gates only. The kit's
sg13g2_mux2_1 also has twelve devices, in a form with series stacks. The pins
and devices are listed below.

=====  =========  ===============
Pin    Direction  Function
=====  =========  ===============
A0     input      selected while S = 0
A1     input      selected while S = 1
S      input      select
X      output     X = S ? A1 : A0
VDD    power
VSS    ground
=====  =========  ===============

===========  ======  ======  ======  ============================
Stage        Device  Type    W (um)  Nets (gate: source, drain)
===========  ======  ======  ======  ============================
select       XMNS    nmos    0.55    S: VSS, SB
             XMPS    pmos    0.84    S: VDD, SB
input 0      XMN0    nmos    0.74    A0: VSS, B0
             XMP0    pmos    1.12    A0: VDD, B0
input 1      XMN1    nmos    0.74    A1: VSS, B1
             XMP1    pmos    1.12    A1: VDD, B1
T0           XMNT0   nmos    0.74    SB: B0, YB
             XMPT0   pmos    1.12    S: B0, YB
T1           XMNT1   nmos    0.74    S: B1, YB
             XMPT1   pmos    1.12    SB: B1, YB
output       XMNX    nmos    0.74    YB: VSS, X
             XMPX    pmos    1.12    YB: VDD, X
===========  ======  ======  ======  ============================

The generator placed the cell in 17 sites. The delays, energy and leakage of
the three cells beside sg13g2_inv_4, sg13g2_nand2_1 and sg13g2_mux2_1, at 0.1 ns
input slew and 20 fF, are given for tt and ss in section 6.6.
