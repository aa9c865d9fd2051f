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
library CDL. Every solve runs with one worker, seed 1 and a work limit in
CP-SAT's deterministic time, so a rebuild is byte-equal on any machine with the
same OR-Tools (9.15).

4.1 Placement model
-------------------

Positions are counted in half steps of the pin-track pitch (0.24 um) from the
first pin track. Every gate, and every contact that rises into the channel
between two gates, stands on a whole step, and a gate or contact that crosses
the channel on Metal2 stands on a pin track (an even step). A Metal1 riser at an
island end is modelled on the step two half steps from its gate and drawn
0.41 um from it, nearer its own gate and so further from every other column. A device is an interval in its row whose two
sides depend on its orientation and on whether each side shares its diffusion
with the neighbour. The side widths, in half steps, are given below.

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
=====================================  ===========  ====================================

Devices of one row do not overlap, and two devices that share a diffusion touch.
A stack node with no other connection is always shared and left uncontacted.
An island must fit a compartment of 5.50 um with its clearances. The nodes of
each sensitive pair (section 2.5) never share an island, and every pair of
their diffusions is held apart by the spacing variable: as a horizontal gap in
one row, and by the gap that the 2.12 um between the rows leaves to find in the
other.

The channel is planned in the same model. Each channel net either takes one
Metal1 trunk on one of the three tracks, spanning its terminals and, for a pin,
two pin-track columns for access, or it is drawn straight from its single NMOS
column to its single PMOS column in one column (on Metal2 for a pin). Each track
holds its trunks and every Metal1 branch that crosses it on the way to its own
trunk, in one no-overlap constraint, each widened by one half step on both
sides. A net drawn straight on Metal1 crosses every track, and is entered on all
three from its NMOS column. A branch on Metal2 crosses no track. Two Metal2 branches in one column
need a free track between their trunks, and an access column holds no other
net's Metal2.

The objective is lexicographic, solved in three stages:

1. the least width in sites;
2. the largest least pair spacing, in steps of 0.05 um up to 4.00 um, at that
   width plus at most one site;
3. the least width again, then the shortest trunks and the fewest Metal2
   crossings, at that spacing.

4.2 Routing model
-----------------

With the positions fixed, the routing model chooses, for each net, a trunk
track and a pair of access columns or a straight column, and for each terminal
a Metal1 or a Metal2 branch. Every option carries its drawn shapes. Two options
of different nets exclude each other when any two of their shapes on one layer
stand closer than the rule (M1.b 0.18, M2.b 0.21, V1.b 0.22); an access column
also excludes every other net's Metal2 in that column. The table of exclusions
is computed once from these shapes. The cost is trunk length plus a charge for
each Metal2 crossing. A routing that the drawn metal check refuses, or a
placement that has no routing, is refused in the placement model and the next
placement is tried, four times at most.

4.3 Changes from the plan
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

4.4 Failure reports
-------------------

A cell that cannot be placed or routed within its work limit stops the build
with its name and the failing stage, for example
``cell ocring_dlhq_1, stage place: no placement within the work limit``. When
the routing model finds no routing, the report names the clashes of the
placement's own plan, which shows where the two models disagree.
