..
   -----------------------------------------------------------------------------
   template.rst  the ocring row template
   -----------------------------------------------------------------------------

2. Row template
===============

Every ocring row cell is drawn on one template, held in ``tech/template.toml``
and read by the generator. The row is 6.72 um high, the height of 16 Metal1
tracks of 0.42 um, and cells are whole multiples of the 0.48 um site wide. NMOS
devices sit in the lower half and PMOS devices in the upper half, each device
island in its own guard-ring compartment. Rows flip, so the rails and the tie
walls under them are shared with the neighbouring row. Coordinates below are in
um, with y measured from the cell's bottom edge in its unflipped orientation.
The rule names are those of the SG13G2 layout rules, chapter 5.

2.1 Site and rails
------------------

The site and the supply rails are given in the table below.

============================  ==================================  ==========================
Item                          Value                               Rule or reason
============================  ==================================  ==========================
Site                          ``ocring_site``, 0.48 x 6.72        CLASS CORE, SYMMETRY Y
Cell width                    0.48 k                              one Metal2 track per site
Rails                         Metal1, 0.44 wide                   centred on y = 0 and 6.72
VSS rail                      y -0.22 to 0.22                     shared with the row below
VDD rail                      y 6.50 to 6.94                      shared with the row above
Metal1 tracks                 y = 0.21 + 0.42 k                   tech LEF pitch 0.42
Metal2 pin tracks             x = 0.24 + 0.48 k                   tech LEF pitch 0.48
============================  ==================================  ==========================

2.2 Guard rings and wells
-------------------------

Each region is ringed by tie Activ. Walls A and B are p+ and tie the NMOS
region to VSS, walls C and D are n+ and tie the PMOS region to VDD. Walls A and
D lie under the rails and carry one contact at every site. Vertical walls close
the rings: an edge wall of 0.15 at each cell side, which abutment merges into a
0.30 wall, and an inner wall of 0.30 between two islands. The walls and wells
are placed as follows.

============================  ==================================  ==========================
Item                          Value                               Rule or reason
============================  ==================================  ==========================
Wall A (VSS tie)              p+ Activ, y -0.15 to 0.15           Cnt.c 0.07 round the tie
Wall B                        p+ Activ, y 2.55 to 2.85            top of the NMOS rings
NWell bottom edge             y = 3.09                            NW.f 0.24 from wall B
Wall C                        n+ Activ, y 3.33 to 3.63            NW.e 0.24 inside the NWell
Wall D (VDD tie)              n+ Activ, y 6.57 to 6.87            under the VDD rail
NWell top edge                y = 7.11                            NW.e 0.24 beyond wall D
NWell sides                   x -0.24 to W + 0.24                 NW.e 0.24 round the edge walls
Edge walls                    0.15 wide, both regions             merge to 0.30 on abutment
Inner walls                   0.30 wide, x chosen by the solver   one compartment an island
Island to wall                0.21                                Act.b
Compartment width             5.50 at most                        LU.d and LU.d1 (6.0)
============================  ==================================  ==========================

The implants follow the walls. pSD covers the p+ walls and each PMOS island;
every other Activ is n+.

============================  ==================================  ==========================
Item                          Value                               Rule or reason
============================  ==================================  ==========================
pSD on wall A                 y -0.18 to 0.18                     pSD.c1 0.03
pSD on wall B                 y 2.52 to 2.88                      pSD.c1 0.03
pSD on a p+ edge wall         x -0.16 to 0.18 (0.34 wide)         pSD.a 0.31 on a lone cell
pSD on an inner p+ wall       0.03 beyond the wall                pSD.c1 0.03
pSD on a PMOS island          y 3.70 to 6.54, x 0.18 beyond       pSD.i 0.30, pSD.d1 0.03
pSD to an NMOS island         0.18                                pSD.d
============================  ==================================  ==========================

2.3 Device islands and gates
----------------------------

NMOS islands hang below the NMOS head track and PMOS islands stand above the
PMOS head track. Every gate is one straight GatPoly stripe with a contacted head
on its track, so no gate bends or joins the other row. The islands stand back
from walls B and C, so that five channel tracks fit between the two head
tracks in the 6.72 um row, for the reason given in section 2.6.

============================  ==================================  ==========================
Item                          Value                               Rule or reason
============================  ==================================  ==========================
NMOS island                   top edge y = 1.67, width 0.39-1.19  pSD.j 0.30 on the endcap side
PMOS island                   bottom edge y = 4.63, width 0.39-1.61
NMOS to PMOS island           2.96                                above the 2.00 pair rule
Gate                          L = 0.13, endcap 0.18               Gat.a, Gat.c
Gate head                     GatPoly 0.30 x 0.30, contact 0.16   Cnt.d 0.07
NMOS head contact             centred on y = 1.89                 Cnt.e 0.14 to the island
PMOS head contact             centred on y = 4.41                 Cnt.e 0.14 to the island
Head to its island            0.07                                Gat.d 0.07
Head to wall B or C           0.51 and 0.63                       Gat.d 0.07
Source and drain contacts     NMOS end at y 1.51 or below,        M1.b 0.18 to the head metal
                              PMOS start at y 4.79 or above
Contact pitch                 0.34                                Cnt.b 0.18
Least device width            0.39                                one contact with Cnt.c
============================  ==================================  ==========================

A device wider than its island's cap (1.19 NMOS, 1.61 PMOS) is drawn as
fingers of one island, as many as the cap asks, with widths on the 5 nm grid
that add up to the schematic's width. The fingers stand side by side and share
their source and drain contacts, and their gates are joined in the channel.
The CDL keeps the device as its designer wrote it, and LVS merges the fingers.
A recipe with ``folding = false`` refuses such a device instead.

The gate pitches in an island follow from the contact and Metal1 rules. The
generator keeps every gate and every rising contact on half the pin-track
pitch, as section 4 of the generator description explains, which rounds some of
these up.

============================================  ==========  ==================  =======================
Gate pitch                                    Rule value  Drawn               Rule
============================================  ==========  ==================  =======================
No contact between                            0.48        0.48                Gat.b on the heads
Rail contact between                          0.51        0.72                Cnt.f
Metal1 riser between two plain heads          0.68        0.96                M1.b
Riser beside a padded head (either side)      0.75, 0.82  0.96                M1.b, V1.c
Riser centre to a plain head centre           0.34        0.41 to 0.48        M1.b
Riser centre to a padded head centre          0.41        0.41 to 0.48        M1.b
============================================  ==========  ==================  =======================

2.4 Channel, pins and taps
--------------------------

Between the head tracks lie five Metal1 tracks for the routing channel
(y = 2.31, 2.73, 3.15, 3.57, 3.99). Vertical connections cross the channel on Metal1 or, at
a pin track, on Metal2. A pin is reachable by a Via1 (Via1_XY or Via1_YX of the
technology LEF) at two pin-track columns whose Metal2 stays free of the cell's
own Metal2, or it is drawn straight on Metal2 0.21 wide, where a Via2_YX lands.

============================  ==================================  ==========================
Item                          Value                               Rule or reason
============================  ==================================  ==========================
Channel tracks                y = 2.31 + 0.42 k, k = 0 to 4       M1.b, 0.19 to a padded head
Trunk width                   0.16                                M1.a
Via1 pad on a trunk           0.29 x 0.21                         V1.c 0.01, V1.c1 0.05
Padded head                   0.30 x 0.30 Metal1                  M1.d 0.09
Metal2 crossing               0.20 wide, 0.72 long at least       M2.a, M2.d 0.144
Pin access                    two pin tracks, or Metal2 0.21      tech LEF Via1 and Via2
Tap policy                    walls A and D contacted every site  LU.d, LU.d1 6.0
Tap and fill cells            walls A and D only, pSD band        no floating tie strip
                              y -0.18 to 2.88
============================  ==================================  ==========================

2.5 Node-pair spacing rule
--------------------------

The source and drain Activ of the two sides of a sensitive pair stand at least
2.00 um apart, and never in one island. A side holds a storage node and every
net joined to it through a device that conducts while the cell holds in that
phase, so each cell's recipe lists its pairs by phase, as two sets of nets. A
net may stand on different sides in different phases. Pairs in the two rows
meet the rule by construction, because the NMOS and PMOS islands stand 2.96 um
apart. The solver maximises the least pair spacing in steps of 0.05 um, up to
4.00 um, at a width of at most one site above the least.

2.6 Channel width
-----------------

The channel started with three tracks. Both flip-flops need four trunks at some
column for every order of their devices, so the NMOS row was lowered by one
track, with its island cap cut from 1.61 to 1.19 um. With four tracks the
generator placed and routed ocring_dfq_1, but found no placement at all for a
flip-flop with asynchronous reset, whose RESET_B trunk runs the length of the
cell beside CLK and CN. The PMOS row was therefore raised by one track as well,
with its cap cut from 2.03 to 1.61 um, and the row kept its height. The runs that
decided it are listed in section 5.6.
