# -----------------------------------------------------------------------------
# spacing.py  sensitive pair spacing measured on the cell GDS
# -----------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import sys
import tomllib
from fractions import Fraction

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "TEXT": (63, 0)}


class SpacingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Recipes
# -----------------------------------------------------------------------------
def read_pairs(path):
    try:
        with open(path, "rb") as handle:
            recipe = tomllib.load(handle)
    except FileNotFoundError as error:
        raise SpacingError(f"{path}: recipe is missing") from error
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpacingError(f"{path}: recipe cannot be read: {error}") from error

    pairs = recipe.get("pair", [])
    if not isinstance(pairs, list):
        raise SpacingError(f"{path}: pair must be an array of tables ([[pair]])")
    out = []
    for number, pair in enumerate(pairs, 1):
        phase = pair.get("phase") if isinstance(pair, dict) else None
        sides = pair.get("sides") if isinstance(pair, dict) else None
        if not isinstance(phase, str) or not phase.strip():
            raise SpacingError(f"{path}: pair {number} has no phase")
        if (not isinstance(sides, list) or len(sides) != 2
                or not all(isinstance(side, list) and side and all(isinstance(n, str) for n in side) for side in sides)):
            raise SpacingError(f"{path}: pair {number} needs sides = [[nets of one side], [nets of the other]]")
        out.append((phase, sides))
    return out


def figure_name(cell, phase, number):
    return f"{cell_word(cell)}_{re.sub(r'[^A-Za-z0-9]', '', phase)}_pair{number}_um"


def cell_figure_name(cell):
    return f"{cell_word(cell)}_least_um"


def cell_word(cell):
    return re.sub(r"[^A-Za-z0-9_]", "_", cell)


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------
def read_netlist(path):
    """Nets of each subcircuit, lower case, each with whether it reaches a MOS source or drain."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path}: netlist cannot be read: {error}") from error

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    circuits, nets = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise SpacingError(f"{path}: .subckt without a name")
            nets = circuits.setdefault(words[1].lower(), {})
            for port in words[2:]:
                if "=" not in port:
                    nets.setdefault(base_net(port), False)
        elif head == ".ends":
            nets = None
        elif nets is not None and head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise SpacingError(f"{path}: unparsed device line: {line}")
            model, nodes = nodes[-1], nodes[:-1]
            for node in nodes:
                nets.setdefault(base_net(node), False)
            if len(nodes) == 4 and re.search(r"[np]mos", model, re.I):
                nets[base_net(nodes[0])] = nets[base_net(nodes[2])] = True
        elif nets is not None and head[0] in "rcdl":
            for node in words[1:3]:
                nets.setdefault(base_net(node), False)
    return circuits


# pieces of a net cut by resistors are named NET__1, NET__2 and so on
def base_net(name):
    return name.split("__")[0].lower()


def cross_check(netlist, circuits, measured):
    checked = False
    for cell, pairs in measured.items():
        nets = circuits.get(cell.lower())
        if nets is None:
            continue
        checked = True
        for _, sides in pairs:
            for net in (net for side in sides for net in side):
                if net.lower() not in nets:
                    raise SpacingError(f"{netlist}: the extracted {cell} has no net {net}")
                if not nets[net.lower()]:
                    raise SpacingError(f"{netlist}: in the extracted {cell}, net {net} reaches no MOS source or drain")
    if not checked:
        raise SpacingError(f"{netlist}: holds none of the measured cells ({', '.join(sorted(measured))})")


# -----------------------------------------------------------------------------
# Net extraction
# -----------------------------------------------------------------------------
class Cell:
    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise SpacingError(f"{path}: layout cannot be read: {error}") from error
        top = self.layout.cell(name)
        if top is None:
            raise SpacingError(f"{path}: no cell named {name}")
        self.path, self.name, self.top = path, name, top

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        layer = {key: self.l2n.make_layer(self.layout.layer(*number), key) for key, number in LAYERS.items()
                 if key != "TEXT"}

        # Source and drain are Activ outside GatPoly. The guard-ring walls are
        # Activ too, but stand apart from every island and reach the rails
        # only through their own contacts, so they stay on VDD and VSS.
        self.diffusion = layer["Activ"] - layer["GatPoly"]
        self.l2n.register(self.diffusion, "diffusion")
        self.metal1, self.metal2 = layer["Metal1"], layer["Metal2"]

        stack = [self.diffusion, layer["Cont"], self.metal1, layer["Via1"], self.metal2]
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower)
            self.l2n.connect(lower, upper)
        self.l2n.connect(self.metal2)
        self.l2n.extract_netlist()

        self.labels = {}
        index = self.layout.layer(*LAYERS["TEXT"])
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                self.labels.setdefault(text.string, []).append(text.trans.disp.to_p())
            shapes.next()

    def um(self, value):
        return value * self.layout.dbu

    # A label names the Metal1 under it, else the Metal2, else the diffusion.
    # A label on a trunk can sit under a Metal2 crossing of another net, so
    # the lower metal wins. An uncontacted node of a series stack has no
    # metal, and its label is drawn on its diffusion between the two gates.
    def net(self, text):
        points = self.labels.get(text)
        if not points:
            raise SpacingError(f"{self.path}: label {text} of the pair table is missing from the layout")
        nets = {}
        for point in points:
            net = (self.l2n.probe_net(self.metal1, point) or self.l2n.probe_net(self.metal2, point)
                   or self.l2n.probe_net(self.diffusion, point))
            if net is None:
                raise SpacingError(f"{self.path}: label {text} at ({self.um(point.x):.3f}, {self.um(point.y):.3f}) "
                                   "stands on no Metal1 or Metal2 and on no diffusion")
            nets[net.cluster_id] = net
        if len(nets) > 1:
            raise SpacingError(f"{self.path}: label {text} lands on {len(nets)} different nets")
        return next(iter(nets.values()))

    def side_diffusion(self, nets):
        region = db.Region()
        for text in nets:
            region += self.l2n.shapes_of_net(self.net(text), self.diffusion, True)
        return region


# -----------------------------------------------------------------------------
# Distance
# -----------------------------------------------------------------------------
def point_segment_squared(p, a, b):
    dx, dy = b.x - a.x, b.y - a.y
    px, py = p.x - a.x, p.y - a.y
    length = dx * dx + dy * dy
    t = Fraction(0) if length == 0 else min(Fraction(1), max(Fraction(0), Fraction(px * dx + py * dy, length)))
    ex, ey = px - t * dx, py - t * dy
    return ex * ex + ey * ey


def polygon_distance(a, b):
    if not (db.Region(a) & db.Region(b)).is_empty():
        return 0
    least = None
    for first in a.each_edge():
        for second in b.each_edge():
            for squared in (point_segment_squared(first.p1, second.p1, second.p2),
                            point_segment_squared(first.p2, second.p1, second.p2),
                            point_segment_squared(second.p1, first.p1, first.p2),
                            point_segment_squared(second.p2, first.p1, first.p2)):
                if least is None or squared < least:
                    least = squared
    # floor(sqrt(x)) equals isqrt(floor(x)), so the figure is never rounded up
    return math.isqrt(math.floor(least))


def least_distance(first, second):
    return min(polygon_distance(a, b) for a in first.merged().each() for b in second.merged().each())


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def measure(gds, pairs):
    cell = Cell(gds, gds.stem)
    figures = []
    for number, (phase, sides) in enumerate(pairs, 1):
        regions = []
        for side in sides:
            region = cell.side_diffusion(side)
            if region.is_empty():
                raise SpacingError(f"{gds}: pair {number} ({phase}) side {', '.join(side)} has no source or drain "
                                   "diffusion")
            regions.append(region)
        figures.append((figure_name(cell.name, phase, number), cell.um(least_distance(*regions))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="least distance between the two sides of every sensitive pair")
    parser.add_argument("gds", type=pathlib.Path, help="folder of cell GDS files")
    parser.add_argument("--cells", type=pathlib.Path, default=pathlib.Path("cells"), help="folder of cell recipes")
    parser.add_argument("--netlist", type=pathlib.Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose cells must hold every pair net on a source or drain "
                             "(default $SIGNOFF_NETLIST, none when unset)")
    args = parser.parse_args(argv)

    try:
        if not args.gds.is_dir():
            raise SpacingError(f"{args.gds}: no such folder")
        if not args.cells.is_dir():
            raise SpacingError(f"{args.cells}: no such folder")

        # every GDS needs its recipe, and every recipe with pairs its GDS
        names = {path.stem for path in args.gds.glob("*.gds")}
        for path in sorted(args.cells.glob("*.toml")):
            if path.stem not in names and read_pairs(path):
                raise SpacingError(f"{args.gds / (path.stem + '.gds')}: layout is missing")

        measured = {}
        for name in sorted(names):
            pairs = read_pairs(args.cells / f"{name}.toml")
            if pairs:
                measured[name] = pairs
        if not measured:
            raise SpacingError(f"{args.gds}: no cell with a pair table")

        if args.netlist is not None:
            cross_check(args.netlist, read_netlist(args.netlist), measured)

        figures = {name: measure(args.gds / f"{name}.gds", pairs) for name, pairs in measured.items()}
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1

    print(f"least_um = {min(value for pairs in figures.values() for _, value in pairs):.3f}")
    for cell, pairs in figures.items():
        print(f"{cell_figure_name(cell)} = {min(value for _, value in pairs):.3f}")
        for name, value in pairs:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
