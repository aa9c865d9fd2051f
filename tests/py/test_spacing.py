# -----------------------------------------------------------------------------
# test_spacing.py  pair spacing measure on layouts drawn here
# -----------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "upset" / "spacing.py"
CELL   = "trial_pair"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "TEXT": (63, 0)}

ISLAND = 0.60    # square Activ of a diffusion, um
CONT   = 0.16
METAL1 = 0.30


# -----------------------------------------------------------------------------
# Layout and recipe
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["TEXT"])).insert(db.DText(text, x, y))

    def diffusion(self, net, x, y=0.0, label=True):
        self.box("Activ", x, y, x + ISLAND, y + ISLAND)
        self.contacted(net, x + ISLAND / 2, y + ISLAND / 2, label)

    def contacted(self, net, x, y, label=True):
        self.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.box("Metal1", x - METAL1 / 2, y - METAL1 / 2, x + METAL1 / 2, y + METAL1 / 2)
        if label:
            self.label(net, x, y)

    def write(self, folder):
        (folder / "gds").mkdir(exist_ok=True)
        self.layout.write(str(folder / "gds" / f"{self.name}.gds"))


def recipe(folder, pairs, name=CELL):
    (folder / "cells").mkdir(exist_ok=True)
    lines = ["[cell]", f'name = "{name}"']
    for phase, first, second in pairs:
        sides = "[" + ", ".join("[" + ", ".join(f'"{n}"' for n in side) + "]" for side in (first, second)) + "]"
        lines += ["", "[[pair]]", f'phase = "{phase}"', f"sides = {sides}"]
    (folder / "cells" / f"{name}.toml").write_text("\n".join(lines) + "\n")


def run(folder, *options, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder / "gds"), "--cells", str(folder / "cells"), *options],
                            capture_output=True, text=True, timeout=60, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def passes(folder, *options, netlist=None):
    result, figures = run(folder, *options, netlist=netlist)
    assert result.returncode == 0, result.stderr
    return figures


def fails(folder, says, *options, netlist=None):
    result, _ = run(folder, *options, netlist=netlist)
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr
    return result


def two_diffusions(folder, gap):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", ISLAND + gap)
    drawing.write(folder)
    recipe(folder, [("CLK = 1", ["A"], ["B"])])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_just_inside_the_rule(tmp_path):
    two_diffusions(tmp_path, 1.995)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["least_um = 1.995", f"{CELL}_least_um = 1.995",
                                          f"{CELL}_CLK1_pair1_um = 1.995"]
    assert figures["least_um"] == 1.995


def test_just_outside_the_rule(tmp_path):
    two_diffusions(tmp_path, 2.005)
    assert passes(tmp_path)["least_um"] == 2.005


def test_diagonal_distance_is_euclidean(tmp_path):
    # 1.197 across and 1.596 up, a 3-4-5 triangle of 1.995
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", ISLAND + 1.197, ISLAND + 1.596)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    assert passes(tmp_path)["least_um"] == 1.995


def test_gate_cuts_the_island(tmp_path):
    # A is the left diffusion of a 2.00 um island crossed by a gate, C the
    # right one, so A stands a gate and a diffusion further from B
    drawing = Drawing()
    drawing.box("Activ", 0.0, 0.0, 2.0, ISLAND)
    drawing.box("GatPoly", 0.6, -0.18, 0.73, ISLAND + 0.18)
    drawing.contacted("A", 0.3, 0.3)
    drawing.contacted("C", 1.7, 0.3)
    drawing.diffusion("B", 4.0)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    assert passes(tmp_path)["least_um"] == 3.4
    recipe(tmp_path, [("CLK = 1", ["A", "C"], ["B"])])
    assert passes(tmp_path)["least_um"] == 2.0


def test_label_on_metal2_reaches_the_diffusion(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", 3.0, label=False)
    drawing.box("Via1", 3.205, 0.205, 3.395, 0.395)
    drawing.box("Metal2", 3.2, 0.2, 3.4, 2.0)
    drawing.label("B", 3.3, 1.8)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    assert passes(tmp_path)["least_um"] == 2.4


def test_label_names_the_metal1_under_a_metal2_crossing(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", 2.8)
    drawing.box("Metal2", 0.2, -1.0, 0.4, 1.0)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    assert passes(tmp_path)["least_um"] == 2.2


# Series stack on one island: A, two gates with the uncontacted node N between
# them, then C. N stands 2.80 from B, A 3.40 and C 1.80.
def stack(tmp_path, node_label=(0.965, 0.3), crossing=False):
    drawing = Drawing()
    drawing.box("Activ", 0.0, 0.0, 2.2, ISLAND)
    drawing.box("GatPoly", 0.6, -0.18, 0.73, ISLAND + 0.18)
    drawing.box("GatPoly", 1.2, -0.18, 1.33, ISLAND + 0.18)
    drawing.contacted("A", 0.3, 0.3)
    drawing.contacted("C", 1.9, 0.3)
    drawing.label("N", *node_label)
    drawing.diffusion("B", 4.0)
    if crossing:
        drawing.box("Metal1", 0.85, 0.2, 1.08, 1.5)
        drawing.box("Metal1", 0.85, 1.2, 4.45, 1.5)
        drawing.box("Metal1", 4.15, 0.15, 4.45, 1.5)
    drawing.write(tmp_path)


def test_label_on_an_uncontacted_node(tmp_path):
    stack(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["N"], ["B"])])
    assert passes(tmp_path) == {"least_um": 2.8, f"{CELL}_least_um": 2.8, f"{CELL}_CLK1_pair1_um": 2.8}


def test_uncontacted_node_on_either_side(tmp_path):
    stack(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["B"], ["N"]), ("CLK = 0", ["A"], ["N", "B"])])
    figures = passes(tmp_path)
    assert figures[f"{CELL}_CLK1_pair1_um"] == 2.8
    assert figures[f"{CELL}_CLK0_pair2_um"] == 0.13
    assert figures[f"{CELL}_least_um"] == 0.13


def test_label_on_metal_over_a_diffusion_keeps_the_metal(tmp_path):
    # a Metal1 of B crosses the node under the label, so the label names B,
    # which stands 3.40 from A, and not the node, 0.13 from A
    stack(tmp_path, crossing=True)
    recipe(tmp_path, [("CLK = 1", ["N"], ["A"])])
    assert passes(tmp_path)["least_um"] == 3.4


@pytest.mark.parametrize("order", [[("CLK = 1", ["A"], ["B"]), ("CLK = 0", ["C"], ["D"])],
                                   [("CLK = 0", ["C"], ["D"]), ("CLK = 1", ["A"], ["B"])]])
def test_least_of_two_pairs(tmp_path, order):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", ISLAND + 2.5)
    drawing.diffusion("C", 0.0, 3.0)
    drawing.diffusion("D", ISLAND + 2.2, 3.0)
    drawing.write(tmp_path)
    recipe(tmp_path, order)
    figures = passes(tmp_path)
    assert figures["least_um"] == 2.2
    assert figures[f"{CELL}_least_um"] == 2.2
    assert figures[f"{CELL}_CLK1_pair{1 + [p[0] for p in order].index('CLK = 1')}_um"] == 2.5


@pytest.mark.parametrize("gaps", [(2.2, 2.5), (2.5, 2.2)])
def test_least_of_two_cells(tmp_path, gaps):
    names = ("trial_pair_a", "trial_pair_b")
    for name, gap in zip(names, gaps):
        drawing = Drawing(name)
        drawing.diffusion("A", 0.0)
        drawing.diffusion("B", ISLAND + gap)
        drawing.write(tmp_path)
        recipe(tmp_path, [("CLK = 1", ["A"], ["B"])], name)
    figures = passes(tmp_path)
    assert figures["least_um"] == 2.2
    for name, gap in zip(names, gaps):
        assert figures[f"{name}_least_um"] == gap


# Each cell has a near and a far pair, and the near gaps of the two cells
# differ, so a greatest or a neighbour's least shows up as a wrong figure.
@pytest.mark.parametrize("gaps", [((2.3, 3.1), (2.6, 2.9)), ((2.6, 2.9), (2.3, 3.1))])
def test_least_of_each_cell(tmp_path, gaps):
    names = ("trial_pair_a", "trial_pair_b")
    for name, (near, far) in zip(names, gaps):
        drawing = Drawing(name)
        drawing.diffusion("A", 0.0)
        drawing.diffusion("B", ISLAND + far)
        drawing.diffusion("C", 0.0, 3.0)
        drawing.diffusion("D", ISLAND + near, 3.0)
        drawing.write(tmp_path)
        recipe(tmp_path, [("CLK = 1", ["A"], ["B"]), ("CLK = 0", ["C"], ["D"])], name)
    figures = passes(tmp_path)
    expected = {"least_um": 2.3}
    for name, (near, far) in zip(names, gaps):
        expected |= {f"{name}_least_um": near, f"{name}_CLK1_pair1_um": far, f"{name}_CLK0_pair2_um": near}
    assert figures == expected


def test_cell_figure_follows_its_pairs(tmp_path):
    for name, gap in (("trial_pair_a", 2.4), ("trial_pair_b", 2.7)):
        drawing = Drawing(name)
        drawing.diffusion("A", 0.0)
        drawing.diffusion("B", ISLAND + gap)
        drawing.write(tmp_path)
        recipe(tmp_path, [("CLK = 1", ["A"], ["B"])], name)
    result, _ = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["least_um = 2.400",
                                          "trial_pair_a_least_um = 2.400", "trial_pair_a_CLK1_pair1_um = 2.400",
                                          "trial_pair_b_least_um = 2.700", "trial_pair_b_CLK1_pair1_um = 2.700"]


def test_cell_without_pairs_is_skipped(tmp_path):
    two_diffusions(tmp_path, 2.005)
    drawing = Drawing("trial_plain")
    drawing.diffusion("A", 0.0)
    drawing.write(tmp_path)
    recipe(tmp_path, [], "trial_plain")
    assert passes(tmp_path) == {"least_um": 2.005, f"{CELL}_least_um": 2.005, f"{CELL}_CLK1_pair1_um": 2.005}


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
def test_missing_label_fails(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", 3.0, label=False)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    fails(tmp_path, "label B of the pair table is missing")


def test_label_on_no_metal_fails(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", 3.0)
    drawing.label("E", 10.0, 10.0)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B", "E"])])
    fails(tmp_path, "label E at (10.000, 10.000) stands on no Metal1 or Metal2")


def test_label_on_a_gate_fails(tmp_path):
    # Activ under GatPoly is channel, not diffusion
    stack(tmp_path, node_label=(0.665, 0.3))
    recipe(tmp_path, [("CLK = 1", ["N"], ["B"])])
    fails(tmp_path, "label N at (0.665, 0.300) stands on no Metal1 or Metal2 and on no diffusion")


def test_label_beside_the_island_fails(tmp_path):
    stack(tmp_path, node_label=(0.965, 0.7))
    recipe(tmp_path, [("CLK = 1", ["N"], ["B"])])
    fails(tmp_path, "label N at (0.965, 0.700) stands on no Metal1 or Metal2 and on no diffusion")


def test_label_on_two_nets_fails(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.diffusion("B", 3.0)
    drawing.diffusion("A", 6.0)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    fails(tmp_path, "label A lands on 2 different nets")


def test_side_without_diffusion_fails(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.box("Metal1", 3.0, 0.0, 3.3, 0.6)
    drawing.label("B", 3.15, 0.3)
    drawing.write(tmp_path)
    recipe(tmp_path, [("CLK = 1", ["A"], ["B"])])
    fails(tmp_path, "side B has no source or drain diffusion")


def test_garbled_recipe_fails(tmp_path):
    two_diffusions(tmp_path, 2.4)
    (tmp_path / "cells" / f"{CELL}.toml").write_text('[[pair]]\nphase = "CLK = 1"\nsides = [["A"], ["B"\n')
    fails(tmp_path, "recipe cannot be read")


def test_pair_with_one_side_fails(tmp_path):
    two_diffusions(tmp_path, 2.4)
    (tmp_path / "cells" / f"{CELL}.toml").write_text('[[pair]]\nphase = "CLK = 1"\nsides = [["A", "B"]]\n')
    fails(tmp_path, "pair 1 needs sides")


def test_missing_gds_fails(tmp_path):
    two_diffusions(tmp_path, 2.4)
    (tmp_path / "gds" / f"{CELL}.gds").unlink()
    fails(tmp_path, f"{CELL}.gds: layout is missing")


def test_missing_recipe_fails(tmp_path):
    two_diffusions(tmp_path, 2.4)
    (tmp_path / "cells" / f"{CELL}.toml").unlink()
    fails(tmp_path, "recipe is missing")


def test_unreadable_gds_fails(tmp_path):
    two_diffusions(tmp_path, 2.4)
    (tmp_path / "gds" / f"{CELL}.gds").write_bytes(b"not a stream file\n" * 8)
    fails(tmp_path, "layout cannot be read")


def test_folder_without_pairs_fails(tmp_path):
    drawing = Drawing()
    drawing.diffusion("A", 0.0)
    drawing.write(tmp_path)
    recipe(tmp_path, [])
    fails(tmp_path, "no cell with a pair table")


# -----------------------------------------------------------------------------
# Cross-check with the extracted netlist
# -----------------------------------------------------------------------------
EXTRACTED = """* trial_pair, extracted
.subckt trial_pair A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u
+ w=0.6u l=0.13u
X1 VSS G B__2 VSS sg13_lv_nmos w=0.6u l=0.13u
R0 B B__2 1.5
Cw0 A B 1e-17
.ends trial_pair
"""


def netlist(folder, text=EXTRACTED):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_netlist_holds_the_pair_nets(tmp_path):
    two_diffusions(tmp_path, 2.005)
    assert passes(tmp_path, netlist=netlist(tmp_path))["least_um"] == 2.005
    assert passes(tmp_path, "--netlist", str(netlist(tmp_path)))["least_um"] == 2.005


def test_netlist_without_a_pair_net_fails(tmp_path):
    two_diffusions(tmp_path, 2.005)
    path = netlist(tmp_path, ".subckt trial_pair A G VDD VSS\n"
                             "X0 A G VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                             "X1 VSS G N1 VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                             ".ends trial_pair\n")
    fails(tmp_path, "the extracted trial_pair has no net B", netlist=path)


def test_netlist_pair_net_on_a_gate_only_fails(tmp_path):
    two_diffusions(tmp_path, 2.005)
    path = netlist(tmp_path, EXTRACTED.replace("X1 VSS G B__2", "X1 VSS B__2 G"))
    fails(tmp_path, "net B reaches no MOS source or drain", netlist=path)


def test_netlist_of_another_cell_fails(tmp_path):
    two_diffusions(tmp_path, 2.005)
    path = netlist(tmp_path, EXTRACTED.replace("trial_pair", "trial_other"))
    fails(tmp_path, "holds none of the measured cells (trial_pair)", netlist=path)


def test_missing_netlist_fails(tmp_path):
    two_diffusions(tmp_path, 2.005)
    fails(tmp_path, "netlist cannot be read", netlist=tmp_path / "cells.spice")
