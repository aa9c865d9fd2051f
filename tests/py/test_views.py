# -----------------------------------------------------------------------------
# test_views.py  built GDS and LEF read back
# -----------------------------------------------------------------------------
import pathlib
import sys
import tomllib

import klayout.db as db
import pytest

from lefview import LefError, access_points, read_lef

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.toml") if (ROOT / "cells" / (p.stem + ".spice")).exists())

LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "Metal1_text": (8, 25), "Metal2": (10, 0), "Metal2_text": (10, 25),
          "TEXT": (63, 0), "prBoundary": (189, 4)}


def layout(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    assert path.exists(), f"{path} is missing: run make first"
    ly = db.Layout()
    ly.read(str(path))
    return ly


def region(ly, name):
    index = ly.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(ly.top_cell().begin_shapes_rec(index))


def texts(ly, name):
    index = ly.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(s.text.string, s.text.x, s.text.y) for s in ly.top_cell().shapes(index).each() if s.is_text()]


def load_spacing():
    sys.path.insert(0, str(ROOT / "upset"))
    import spacing
    return spacing


def recipe(cell):
    with open(ROOT / "cells" / f"{cell}.toml", "rb") as handle:
        return tomllib.load(handle)


def macro(cell):
    return read_lef((BUILD / "lef" / f"{cell}.lef").read_text())[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_gds_reads_back(cell):
    ly = layout(cell)
    assert abs(ly.dbu - 0.001) < 1e-12
    assert [c.name for c in ly.top_cells()] == [cell]
    width, height = macro(cell).size
    boundary = region(ly, "prBoundary")
    assert boundary.bbox() == db.Box(0, 0, round(width * 1000), round(height * 1000))
    assert abs(height - 6.72) < 1e-9


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_labelled_on_their_metal(cell):
    ly = layout(cell)
    names = set(recipe(cell).get("pins", {})) | {"VDD", "VSS"}
    found = {}
    for layer, text_layer in (("Metal1", "Metal1_text"), ("Metal2", "Metal2_text")):
        metal = region(ly, layer)
        for text, x, y in texts(ly, text_layer):
            assert metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() > 0, \
                f"{cell}: label {text} at ({x}, {y}) is not on {layer}"
            found[text] = found.get(text, 0) + 1
    assert set(found) == names
    assert all(count == 1 for count in found.values())


def pair_nets(cell):
    return sorted({net for pair in recipe(cell).get("pair", []) for side in pair["sides"] for net in side})


def test_pair_nets_of_the_sequential_cells():
    assert pair_nets("ocring_dlhq_1") == ["F", "Q", "X"]
    assert pair_nets("ocring_dfq_1") == ["FM", "M", "Q", "QB", "XM", "XS"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_pair_net_is_labelled_once_on_metal(cell):
    # an uncontacted stack node has no metal and is labelled on its diffusion
    ly = layout(cell)
    drawn = region(ly, "Metal1") + region(ly, "Metal2") + region(ly, "Activ")
    labels = texts(ly, "TEXT")
    assert sorted(t for t, _, _ in labels) == pair_nets(cell)
    for text, x, y in labels:
        assert drawn.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() > 0, text


@pytest.mark.parametrize("cell", [c for c in CELLS if pair_nets(c)])
def test_every_pair_label_names_a_net_of_its_own(cell):
    # The spacing bench reads a label as the Metal1 under it, else the Metal2,
    # else the diffusion. Two pair nets read as one net means that a label
    # stands on another net's metal.
    spacing = load_spacing()
    measured = spacing.Cell(BUILD / "gds" / f"{cell}.gds", cell)
    owner = {}
    for net in pair_nets(cell):
        cluster = measured.net(net).cluster_id
        assert cluster not in owner, f"{cell}: labels {owner.get(cluster)} and {net} read as one net"
        owner[cluster] = net


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_has_two_access_points(cell):
    m = macro(cell)
    for pin in recipe(cell).get("pins", {}):
        points = access_points(m, pin)
        assert len(points) >= 2, f"{cell}/{pin}: {points}"


def test_site_lef():
    text = (BUILD / "lef" / "ocring_site.lef").read_text()
    assert "SITE ocring_site" in text
    assert "SIZE 0.48 BY 6.72 ;" in text
    assert "SYMMETRY Y ;" in text


# -----------------------------------------------------------------------------
# The access counter itself
# -----------------------------------------------------------------------------
def lef(pin_rects, obs_rects=(), metal2_port=()):
    lines = ["MACRO t", "  SIZE 1.92 BY 6.72 ;", "  PIN A", "    PORT", "      LAYER Metal1 ;"]
    lines += [f"        RECT {r[0]} {r[1]} {r[2]} {r[3]} ;" for r in pin_rects]
    if metal2_port:
        lines.append("      LAYER Metal2 ;")
        lines += [f"        RECT {r[0]} {r[1]} {r[2]} {r[3]} ;" for r in metal2_port]
    lines += ["    END", "  END A"]
    if obs_rects:
        lines += ["  OBS", "    LAYER Metal2 ;"]
        lines += [f"      RECT {r[0]} {r[1]} {r[2]} {r[3]} ;" for r in obs_rects]
        lines.append("  END")
    lines += ["END t", "END LIBRARY"]
    return read_lef("\n".join(lines))["t"]


def test_counter_pad_just_wide_enough():
    assert len(access_points(lef([(0.575, 3.045, 0.865, 3.255)]), "A")) == 1
    assert len(access_points(lef([(0.58, 3.045, 0.865, 3.255)]), "A")) == 0


def test_counter_pad_on_the_top_track():
    # 3.99 + 0.105 is a hair above 4.095 in binary floating point
    assert len(access_points(lef([(0.575, 3.885, 0.865, 4.095)]), "A")) == 1
    assert len(access_points(lef([(0.575, 3.885, 0.865, 4.09)]), "A")) == 0


def test_counter_metal2_clearance():
    pad = [(0.575, 3.045, 0.865, 3.255)]
    # the via's Metal2 reaches 0.145 above the track at 3.15; an obstruction
    # 0.21 above that clears, 0.205 does not
    assert len(access_points(lef(pad, [(0.62, 3.505, 0.82, 4.0)]), "A")) == 1
    assert len(access_points(lef(pad, [(0.62, 3.50, 0.82, 4.0)]), "A")) == 0


def test_counter_two_columns_and_metal2_port():
    bar = [(0.095, 3.045, 0.865, 3.255)]
    assert [p[1] for p in access_points(lef(bar), "A")] == [0.24, 0.72]
    port = lef([], metal2_port=[(1.095, 2.1, 1.305, 4.3)])
    assert [p[2] for p in access_points(port, "A")] == [2.52, 2.94, 3.36, 3.78]
    narrow = lef([], metal2_port=[(1.1, 2.1, 1.305, 4.3)])
    assert access_points(narrow, "A") == []


def test_counter_refuses_garbled_lef():
    with pytest.raises(LefError):
        read_lef("MACRO t\n  SIZE 1 BY 1 ;\n  OBS\n    LAYER Metal2 ;\n      RECT 0 0 x 1 ;\n  END\nEND t\n")
    with pytest.raises(LefError):
        access_points(read_lef("MACRO t\n  PIN A\n  END A\nEND t\n")["t"], "A")
