..
   -----------------------------------------------------------------------------
   block.rst  routed demonstration block
   -----------------------------------------------------------------------------

8. Routed block
===============

``ocring_demo`` is the hit register of a detector readout, built from the
library's cells by OpenROAD flow scripts. Hits shift in on HIT at each rising
edge of CLK through eight ocring_dfq_1. A 4-bit Johnson counter of four
ocring_dfrq_1 and one ocring_inv_1 sequences the readout, clocked through an
ocring_inv_4. It steps through eight states on CLK, and its last bit is high
for four cycles in eight. A bank
of eight ocring_dlhq_1 copies the register while that bit is high and holds it
while it is low. RESET_B clears the counter, so the bank holds for the first
four cycles after reset. A readout select of eight ocring_mux2_1 puts the
held bits on HITS_B, or the shift register itself while LIVE is high, and
eight ocring_nand2_1 invert them and force every output to 1 (no hit) while
RESET_B is low. ID carries a constant block identity from the tie cells. The RTL is ``block/ocring_demo.v``, its constraints are
``block/ocring_demo.sdc`` and its flow settings ``block/config.mk``.

The ports are listed below.

==========  =========  ====================================================
Port        Direction  Function
==========  =========  ====================================================
CLK         input      shift and counter clock, 5 ns
RESET_B     input      counter reset, active low; HITS_B reads all 1 while low
HIT         input      serial hit input, sampled on the rising edge of CLK
LIVE        input      readout select: 1 shows the shift register on HITS_B
HITS_B[7:0] output     held hits (or live ones), inverted
ID[1:0]     output     constant 2'b10
==========  =========  ====================================================

Synthesis picks the register's flip-flops, the latches (through the latch
map) and the tie cells itself. The counter's cells, its clock inverter, an
ocring_buf_1 on the bank's enable and the readout select are instantiated in
the RTL, so that the constraints can name the counter's last bit and every
core cell is used. The flow adds its own buffers on the ports and in both
clock trees, and its repair step splits the counter's clock inverter into
five ocring_inv_4 that share its load. The kit's block gets the same RTL,
with ``block/kit_cells.v`` wrapping sg13g2_dfrbp_1, sg13g2_inv_1,
sg13g2_inv_4, sg13g2_nand2_1, sg13g2_mux2_1 and sg13g2_buf_1 under the ocring
names.

8.1 Constraints
---------------

CLK is a clock of 5 ns. The counter's last bit is a clock generated from CLK
and divided by eight (READ), and the latches are timed against it. HIT, LIVE
and RESET_B arrive 1.0 ns after CLK. HITS_B is required 1.0 ns before the next
rising edge of READ and ID 1.0 ns before the next CLK edge. Inputs rise and
fall in 0.1 ns and outputs drive 20 fF. HITS_B follows the register while the
bank is open and is read while it holds, so it is timed against READ and not
against CLK, where a latch open for four cycles would borrow across them.
The live path from the register through the select is timed against READ as
well, from the CLK edge half a cycle before READ rises.

8.2 Platform copy
-----------------

``make`` writes ``build/platform`` after the library (``tools/block_platform.py``)
and then runs the flow in ``build/block``. The copy takes the kit's technology
LEF, KLayout technology and layer files, DRC deck, power-grid script, routing
layer script, RC settings, extraction rules and metal-fill rules from the
installed ihp-sg13g2 platform. The project's own files in ``block/platform``
stand in for what differs, and the library's views are copied from ``build``.
A missing file of either stops the copy with its path, and an earlier copy is
kept. The settings that differ from the kit's platform are listed below.

=======================  ================================================  =========================================
Setting                  Value                                             Reason
=======================  ================================================  =========================================
Cells                    one LEF of ocring_site and every cell, tt         the site and cells are ocring's
                         Liberty, every cell's GDS and the library CDL
PLACE_SITE               ocring_site, 0.48 x 6.72 um                       the row template's site
Metal1 and Metal2        x from 0.24 at 0.48, y from 0.21 at 0.42          every pin's Via1 lands on a track
tracks
Core origin              20.16, 20.16 (a multiple of 0.48 and of 0.42)     sites and Metal1 tracks stay on the
                                                                           pin grid in flipped rows
Tap and end cap          ocring_tap_1 at both row ends                     every compartment ties itself
                         (``block/platform/tapcell.tcl``)
FILL_CELLS               ocring_fill_4, _2, _1                             fill has no wall B or C
TIEHI, TIELO             ocring_tiehi L_HI, ocring_tielo L_LO              the kit's names kit cells
MIN_BUF, ABC driver      ocring_buf_1                                      as above
LATCH_MAP_FILE           ``$_DLATCH_P_`` to ocring_dlhq_1                  as above
DONT_USE_CELLS           ocring_tap_1 and the fill cells                   global placement reads it
OR_SEED                  1                                                 the same block on every run
=======================  ================================================  =========================================

The power grid is the kit's script unchanged: Metal1 followpins 0.44 um wide
on the rails, with the ring and straps on TopMetal1 and TopMetal2. The ring
needs the 20 um between die and core, and the core of 67.2 x 67.2 um holds ten
rows. The flow's own LVS target fails as installed and is not used. The flow
leaves its logs in ``build/block/logs`` and its results in
``build/block/results/ihp-sg13g2/ocring_demo/ocring``, whose ``6_final.odb``
and ``6_final.gds`` signoff's routed check reads.

8.3 Sign-off
------------

signoff's routed check requires every row cell of the library in the block as
now drawn, and runs the kit's KLayout DRC deck (latch-up and nBuLay rules
included) and LVS on the block's GDS. signoff does not time the block, or
check its antennas or metal density. The flow's detailed router ended with no
violation and found no antenna violation. The block holds 160 instances, 20 of
them end taps, 56 fill and 84 logic, among them the counter's four
ocring_dfrq_1, five ocring_inv_4 and the select's eight ocring_mux2_1 and
eight ocring_nand2_1. The flow's repair step put eleven ocring_buf_1 on the
register's outputs (shift[1], [2], [6] and [7], some in chains) to hold the
10 fF that ocring_dfq_1 states on Q at tt (Timing and power, section 6.4), and
OpenSTA then finds no max_capacitance or max_transition violation at tt.

8.4 Beside the kit
------------------

``make block-kit`` builds the same RTL and constraints on the installed
ihp-sg13g2 platform with the kit's cells, outside CI. ``block/kit_cells.v``
maps each instantiated ocring cell to the kit's cell of the same function and
drive. Both blocks use the same die,
core and seed. ``make block-table`` runs ``block/report.tcl`` in OpenROAD on
each block's final database at tt and ss, with the block's own extracted
parasitics, and writes the table below. Power is taken at tt with an activity
of 0.2 on every input and the clocks as constrained.

.. include:: tables/block.rst

The ocring block needs 2.8 times the kit's cell area, and its core is 90 %
full without fill, so the next cells of the block will need a larger core. The shift register and
the bank alone are 1471 um2 (synthesis statistics of the same run), because
every device sits in its own ring on a 6.72 um row. The worst setup slack of
both blocks reads 0.000 ns because OpenSTA reports a path into an open latch
with no slack and the time it borrows. In the ocring block the register's
outputs reach the bank 17.46 ns into its 20 ns window, with 19.67 ns allowed.
The worst flip-flop path at tt runs from HIT to the first stage with 4.18 ns
of slack, and the reset's recovery at the counter has 1.67 ns. Hold holds in
both blocks once the counter steps on the falling edge of CLK. When it stepped
on the rising edge, the bank closed on the same edge that shifted the
register, and both blocks failed hold by 0.36 and 0.14 ns at tt. The ocring
block draws less power than the kit's.

The figures of the table were checked at one point each, in the same run:

* Setup slack at tt of HIT to shift[0]: 5.000 + 0.516 (clock network) - 0.237
  (setup) - 1.100 (input delay and buffer) = 4.179 ns, as OpenSTA reports.
* Power: the leaf CLK buffer clkbuf_1_1__f_CLK drives three ocring_dfq_1 CLK
  pins of 14.6 fF, four ocring_inv_4 inputs of 14.4 fF and 10.5 fF of wire,
  111.5 fF in all. C V\ :sup:`2` f = 111.5 fF x 1.44 V\ :sup:`2` x 200 MHz =
  32.1 uW, and OpenSTA reports 32.105 uW of switching power for that buffer.
* Wire length: the detailed router's own total is 2688 um for the ocring
  block and 1495 um for the kit's, and the per-net sums of the table are
  2692 um and 1513 um.
* Core area: 67.2 x 67.2 um = 4515.84 um2 for ocring's ten rows of 6.72 um,
  and 67.2 x 64.26 um = 4318.3 um2 for the kit's seventeen rows of 3.78 um.

The routed block is shown below, drawn from its GDS by
``tools/block_picture.py``.

.. image:: block.png
   :width: 90 %

8.5 Run times
-------------

The block stage of the first ``make block-table`` took 98 s on eight
processors, and the kit's block took about the same. In a clean-clone ``.ci/run`` held to two
processors (``taskset -c 0,1``) on the commit that added the block, the block
stage took 117 s, and signoff's routed check on it took 196 s of the signoff
stage. The whole run took 1408 s.
