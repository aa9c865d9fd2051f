..
   -----------------------------------------------------------------------------
   index.rst  ocring datasheet, overview
   -----------------------------------------------------------------------------

ocring hardened cell library for IHP SG13G2
===========================================

.. toctree::
   :maxdepth: 1

   template
   cells
   generator
   design_review
   timing
   upset
   block

1. Overview
===========

ocring is a standard-cell library for detector front-ends on IHP SG13G2, where
charge deposited by a particle can flip a stored bit. Every MOS sits in its own
guard-ring compartment on a 6.72 um row, gates are straight stripes, and the
generator keeps the two sides of every storage loop at least 2.00 um apart in
each clock phase. The
cells are generated from hand-written schematics and recipes by ``ocring``, a
C++17 program whose placement and routing are OR-Tools CP-SAT models, and are
signed off by ``signoff run signoff/ocring.toml``.

1.1 Cells
---------

The cells of the first release and their state are listed below. A cell that is
not built yet stands in ``signoff/pending``.

=================  ===========================================  ============
Cell               Function                                     State
=================  ===========================================  ============
ocring_inv_1       Y = !A                                       built
ocring_inv_4       Y = !A, four times the drive                 built
ocring_buf_1       X = A                                        built
ocring_nand2_1     Y = !(A & B)                                 built
ocring_mux2_1      X = S ? A1 : A0                              built
ocring_tiehi/lo    constant 1 or 0 (L_HI, L_LO)                 built
ocring_dlhq_1      D latch, transparent while GATE = 1          built
ocring_dfq_1       flip-flop on the rising edge of CLK          built
ocring_dfrq_1      ocring_dfq_1 with active-low RESET_B         built
ocring_tap_1       substrate and well ties                      built
ocring_fill_1/2/4  fill                                         built
=================  ===========================================  ============

1.2 Views
---------

Each built cell has the views listed below.

========================  ==========================================  ==================
View                      Where                                       Written by
========================  ==========================================  ==================
Schematic                 ``cells/CELL.spice``                        hand
Recipe                    ``cells/CELL.toml``                         hand
GDS                       ``build/gds/CELL.gds``                      ``ocring generate``
LEF                       ``build/lef/CELL.lef``, committed in lef/   ``ocring generate``
Site LEF                  ``build/lef/ocring_site.lef``               ``ocring library``
Library CDL               ``build/netlist/ocring.cdl``                ``ocring library``
Extracted netlist         ``build/extracted/CELL.spice``              ``signoff extract``
Liberty, tt and ss        ``build/lib/``, committed in lib/           ``ocring characterise``
Verilog                   ``build/verilog/CELL.v``                    ``ocring verilog``
========================  ==========================================  ==================

The tap and fill cells have every view as well. Their Liberty cells carry the
area and no pins, and their Verilog models are modules with no ports.

``make`` also places and routes the demonstration block ``ocring_demo`` from
these cells (section 8), and signoff's routed check runs the kit's DRC and LVS
on its GDS.
