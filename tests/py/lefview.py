# -----------------------------------------------------------------------------
# lefview.py  cell LEF reader and pin access counter for the tests
# -----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

# Via1_XY and Via1_YX of the kit technology LEF, Metal1 then Metal2 half sizes, um
VIA1_SHAPES = [
    ((0.145, 0.105), (0.100, 0.145)),
    ((0.105, 0.145), (0.145, 0.100)),
]
VIA2_METAL2 = (0.105, 0.145)  # Via2_YX, Metal2 half sizes
METAL2_SPACE = 0.21
METAL3_PITCH = 0.42
PIN_TRACK_FIRST = 0.24
PIN_TRACK_PITCH = 0.48
GRID = 0.005


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    size: tuple = (0.0, 0.0)
    site: str = ""
    pins: dict = field(default_factory=dict)      # pin -> layer -> [rects]
    order: list = field(default_factory=list)
    obstructions: dict = field(default_factory=dict)


def read_lef(text):
    """Macros of a LEF file; an unparsed statement inside a macro is an error."""
    macros = {}
    macro = pin = None
    in_port = in_obs = False
    layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.replace(";", " ;").split()
        head = words[0]
        if head == "MACRO":
            macro = Macro(words[1])
            macros[macro.name] = macro
        elif macro is None:
            continue
        elif head == "END" and len(words) > 1 and words[1] == macro.name:
            macro = None
        elif head == "PIN":
            pin = words[1]
            macro.pins[pin] = {}
            macro.order.append(pin)
        elif head == "END" and pin and len(words) > 1 and words[1] == pin:
            pin = None
        elif head == "PORT":
            in_port = True
        elif head == "OBS":
            in_obs = True
        elif head == "END" and len(words) == 1:
            in_port = in_obs = False
            layer = None
        elif head == "LAYER":
            layer = words[1]
        elif head == "RECT":
            try:
                x1, y1, x2, y2 = (float(v) for v in words[1:5])
            except ValueError as error:
                raise LefError(f"line {number}: garbled RECT: {raw.strip()}") from error
            if layer is None or not (in_port or in_obs):
                raise LefError(f"line {number}: RECT outside a PORT or OBS layer")
            target = macro.pins[pin] if in_port else macro.obstructions
            target.setdefault(layer, []).append((x1, y1, x2, y2))
        elif head == "SIZE":
            try:
                macro.size = (float(words[1]), float(words[3]))
            except (ValueError, IndexError) as error:
                raise LefError(f"line {number}: garbled SIZE") from error
        elif head == "SITE":
            macro.site = words[1]
        elif head in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "DIRECTION", "USE", "SHAPE"):
            continue
        else:
            raise LefError(f"line {number}: unexpected statement {head}")
    if macro is not None:
        raise LefError(f"macro {macro.name} has no END")
    return macros


def _inside(box, rects):
    """True when the box lies within the union of the rectangles."""
    x1, y1, x2, y2 = box
    near = [r for r in rects if r[0] < x2 and r[2] > x1 and r[1] < y2 and r[3] > y1]
    if not near:
        return False
    xs = sorted({x1, x2, *(min(max(r[0], x1), x2) for r in near), *(min(max(r[2], x1), x2) for r in near)})
    ys = sorted({y1, y2, *(min(max(r[1], y1), y2) for r in near), *(min(max(r[3], y1), y2) for r in near)})
    for a, b in zip(xs, xs[1:]):
        for c, d in zip(ys, ys[1:]):
            px, py = (a + b) / 2, (c + d) / 2
            if not any(r[0] <= px <= r[2] and r[1] <= py <= r[3] for r in near):
                return False
    return True


def _box(x, y, half_x, half_y):
    # snapped to a tenth of the grid, so that 3.99 + 0.105 lands on 4.095 and
    # not a hair above a pad that ends there
    return tuple(round(v, 4) for v in (x - half_x, y - half_y, x + half_x, y + half_y))


def _gap(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5


def access_points(macro, pin):
    """Pin-track columns where a Via1 lands on the pin's Metal1 with its Metal2
    clear of all other Metal2, and Metal3 tracks where a Via2 lands on the pin's
    own Metal2. Returns a list of (layer, x, y)."""
    width, height = macro.size
    if width <= 0 or height <= 0:
        raise LefError(f"{macro.name} has no SIZE")
    metal1 = macro.pins[pin].get("Metal1", [])
    own_metal2 = macro.pins[pin].get("Metal2", [])
    other_metal2 = list(macro.obstructions.get("Metal2", []))
    for name, layers in macro.pins.items():
        if name != pin:
            other_metal2 += layers.get("Metal2", [])
    points = []
    column = 0
    while PIN_TRACK_FIRST + column * PIN_TRACK_PITCH < width:
        x = round(PIN_TRACK_FIRST + column * PIN_TRACK_PITCH, 3)
        for step in range(int(round(height / GRID)) + 1):
            y = round(step * GRID, 3)
            found = False
            for (m1x, m1y), (m2x, m2y) in VIA1_SHAPES:
                if not _inside(_box(x, y, m1x, m1y), metal1):
                    continue
                box = _box(x, y, m2x, m2y)
                if all(_gap(box, r) >= METAL2_SPACE - 1e-9 for r in other_metal2):
                    found = True
                    break
            if found:
                points.append(("Via1", x, y))
                break
        column += 1
    for r in own_metal2:
        x = round((r[0] + r[2]) / 2, 3)
        track = 0
        while track * METAL3_PITCH <= height:
            y = round(track * METAL3_PITCH, 3)
            hx, hy = VIA2_METAL2
            if _inside(_box(x, y, hx, hy), own_metal2):
                points.append(("Via2", x, y))
            track += 1
    return points
