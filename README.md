# ocring

ocring is a radiation-hardened standard-cell library for the IHP SG13G2 process,
and the C++17 program that generates it. The cells serve detector front-ends,
where charge deposited by a particle can flip a stored bit. Every MOS sits in its
own guard-ring compartment on a 6.72 um row template, gates are straight stripes,
and an OR-Tools CP-SAT model places and routes every cell while it keeps the two
nodes of each storage loop at least 2.00 um apart.

Each cell is drawn from two hand-written sources, its schematic
(`cells/CELL.spice`) and its recipe (`cells/CELL.toml`, with pins, storage nodes
and sensitive pairs). `ocring generate` writes the GDS, the LEF and the CDL of
the cell; the schematic is never derived from the layout, so LVS compares two
independent descriptions. The tap and fill cells hold no MOS: their recipes
give a class (`welltap` or `spacer`) and a width in sites, their schematics
hold only the two rails, and the generator draws them from the row template.

The library holds these cells today:

| cell | function |
|---|---|
| `ocring_inv_1` | Y = !A |
| `ocring_inv_4` | Y = !A, four times the drive |
| `ocring_buf_1` | X = A |
| `ocring_nand2_1` | Y = !(A & B) |
| `ocring_mux2_1` | X = S ? A1 : A0 |
| `ocring_tiehi`, `ocring_tielo` | constant 1 or 0 on L_HI or L_LO |
| `ocring_dlhq_1` | D latch, transparent while GATE = 1 |
| `ocring_dfq_1` | D flip-flop on the rising edge of CLK |
| `ocring_dfrq_1` | D flip-flop with asynchronous active-low RESET_B |
| `ocring_tap_1` | substrate and NWell ties, two sites |
| `ocring_fill_1`, `_2`, `_4` | fill, one, two and four sites |

The cells of the next release (scan, enable and dual-interlocked flip-flops)
stand in `signoff/pending`.

## Set-up

On a Debian 13 machine with OR-Tools in /opt/or-tools, the IHP SG13G2 kit in
$PDK_ROOT/ihp-sg13g2, and ngspice 45, OpenSTA (`sta`), Yosys, Icarus Verilog,
KLayout 0.30.2 or newer, OpenROAD and OpenROAD flow scripts (in $FLOW_HOME,
default /opt/orfs/flow) and the `signoff` command on the path, two commands do
all the work:

    make          # installs missing packages, builds the generator and the library into build/
    make test     # unit tests, then the whole sign-off of the library

`make` first installs the Debian packages of `tools/packages` that are missing
(cmake, g++, toml++, nlohmann-json, CLI11, GoogleTest, pytest and KLayout's
Python module), through `sudo` when it does not run as root. It then generates
the cells side by side, one solver thread each, and prints each cell's generate
time. It then extracts every cell with `signoff extract`, characterises the
extracted netlists in ngspice at the typical and slow corners (`ocring
characterise`, one ngspice run a core), and writes the Liberty files into
build/lib and the Verilog models into build/verilog. Last, it copies the
flow's ihp-sg13g2 platform into build/platform with the library's views and
its own settings (`block/platform`), and places and routes the demonstration
block `ocring_demo` there into build/block. `.ci/run` installs from the same list and then runs `make test` with an
empty home. Debian 13's own KLayout package is 0.30.0, which the kit's LVS deck
refuses, so the test of folded devices fails on a machine that has only that
one.

## Sign-off

The project needs `signoff`, the tested sign-off command installed on the
machine. `make test` runs `signoff run signoff/ocring.toml` on what it has just
built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, a row each with its reason,
and that list also holds every part of the specification not built yet. No
release is cut while it holds a row.

Outside CI, `make block-kit` builds the same block on the kit's own cells and
platform, and `make block-table` writes the datasheet's comparison of the two
(doc/tables/block.rst) and the picture of the routed block (doc/block.png).

## Contents

| path | contents |
|---|---|
| `cells/` | schematics, recipes and Verilog bodies of the cells |
| `tech/template.toml` | the row template in numbers, read by the generator |
| `tech/characterise.toml` | corners, table indices and search settings of the characteriser |
| `block/` | RTL, constraints and flow settings of the demonstration block, and the platform files that differ from the kit's |
| `tools/` | package list and install script, stage timer, platform copy, block table and picture |
| `src/shared/` | what the programs share: template, schematic and recipe readers, logic, text |
| `src/generator/` | the generator: placement and routing models, GDS, LEF and CDL writers |
| `src/characteriser/` | the characteriser and its models: ngspice runs, searches, Liberty, Verilog, race and constraint-load benches, datasheet tables |
| `src/upset/` | the critical-charge bench |
| `lef/` | committed LEF views, compared with the rebuilt ones by signoff |
| `lib/` | committed Liberty at tt and ss, compared with the rebuilt ones by signoff |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | GoogleTest and pytest suites, test inputs in `tests/cases` |
| `doc/` | datasheet, row template, generator and design review |
