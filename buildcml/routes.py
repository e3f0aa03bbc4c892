# ---------------------------------------------------------------------------
# routes.py                   drawn-path resistance of internal nodes
# ---------------------------------------------------------------------------

# signoff's extraction gives no resistance to a wire that touches an
# npn13G2, so the resistance of such a node is taken from the drawing: each
# wire's centre line at its layer's sheet resistance over its width, and each
# via level at one cut's resistance over its cut count, both from the
# technology LEF. A device terminal is taken as ideal metal.

import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

from buildcml import kit, parasitics
from buildcml.errors import BuildError

TOLERANCE = 0.001


# ---------------------------------------------------------------------------
# Resistance values
# ---------------------------------------------------------------------------

# The kit's Magic extraction rules give a typical variant, which signoff's
# RC extraction applies, beside high and low corners. The technology LEF's
# 20 ohm a Via1 cut is the high corner's; the typical cut is 9 ohm.
MAGIC_NAMES = {
    "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
    "metal6": "TopMetal1", "metal7": "TopMetal2",
    "via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2",
}


def extraction_rules():
    return kit.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def typical_resistances(path=None):
    """Sheet resistance (ohm a square) of each metal and resistance (ohm a cut) of each via, typical variant."""
    source = Path(path) if path else extraction_rules()
    if not source.is_file():
        raise BuildError(f"{source}: no Magic extraction rules")

    blocks, current = [], None
    for number, line in enumerate(source.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if words[:1] == ["variants"]:
            current = [] if len(words) == 2 and words[1].split(",")[0] == "()" else None
            if current is not None:
                blocks.append((number, current))
            continue
        if words[:1] in (["end"], ["style"]):
            current = None
        if current is not None and words[:1] in (["resist"], ["contact"]):
            current.append((number, words))

    found = {}
    for _, lines in blocks:
        for number, words in lines:
            name = words[1].split("/")[-1] if words[0] == "resist" else words[1]
            if name not in MAGIC_NAMES:
                continue
            try:
                if len(words) not in (3, 4):
                    raise ValueError
                value = float(words[2]) / 1000
            except ValueError:
                raise BuildError(f"{source}:{number}: garbled line '{' '.join(words)}'") from None
            if not math.isfinite(value) or value <= 0:
                raise BuildError(f"{source}:{number}: {name} {words[2]} is not a positive value")
            layer = MAGIC_NAMES[name]
            if layer in found:
                raise BuildError(f"{source}:{number}: {name} given twice in the typical variant")
            found[layer] = value
    missing = [layer for layer in MAGIC_NAMES.values() if layer not in found]
    if missing:
        raise BuildError(f"{source}: the typical variant gives no value for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Drawn routes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Terminal:
    device:   str
    terminal: str
    net:      str
    layer:    str
    box:      tuple


@dataclass(frozen=True)
class Wire:
    net:    str
    layer:  str
    width:  float
    points: tuple


@dataclass(frozen=True)
class Level:
    cut:   str
    lower: str
    upper: str
    cuts:  int


@dataclass(frozen=True)
class Stack:
    net:    str
    x:      float
    y:      float
    levels: tuple
    pads:   dict      # layer -> (left, bottom, right, top)


@dataclass(frozen=True)
class Routes:
    path:      str
    cell:      str
    terminals: tuple
    wires:     tuple
    stacks:    tuple


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a number")
    return float(value)


def read_routes(path):
    """The routes.json that the stick drawer writes beside a cell's GDS."""
    source = Path(path)
    if not source.is_file():
        raise BuildError(f"{path}: no drawn routes; run buildcml stick first")
    try:
        data = json.loads(source.read_text())
        terminals = tuple(
            Terminal(str(item["device"]), str(item["terminal"]), str(item["net"]), str(item["layer"]),
                     tuple(finite(value, "terminal box") for value in item["box"]))
            for item in data["terminals"])
        wires = tuple(
            Wire(str(item["net"]), str(item["layer"]), finite(item["width"], "wire width"),
                 tuple((finite(x, "x"), finite(y, "y")) for x, y in item["points"]))
            for item in data["wires"])
        stacks = tuple(
            Stack(str(item["net"]), finite(item["x"], "stack x"), finite(item["y"], "stack y"),
                  tuple(Level(str(level["cut"]), str(level["lower"]), str(level["upper"]), int(level["cuts"]))
                        for level in item["levels"]),
                  {str(layer): tuple(finite(value, "pad") for value in pad) for layer, pad in item["pads"].items()})
            for item in data["stacks"])
        cell = str(data["cell"])
    except (ValueError, KeyError, TypeError) as error:
        raise BuildError(f"{path}: garbled routes ({type(error).__name__}: {error})") from None
    for terminal in terminals:
        if len(terminal.box) != 4 or terminal.box[0] > terminal.box[2] or terminal.box[1] > terminal.box[3]:
            raise BuildError(f"{path}: {terminal.device}.{terminal.terminal} has a garbled box {terminal.box}")
    for wire in wires:
        if wire.width <= 0 or len(wire.points) < 2:
            raise BuildError(f"{path}: a {wire.layer} wire of {wire.net} needs a positive width and two points")
    for stack in stacks:
        if not stack.levels or any(level.cuts < 1 for level in stack.levels):
            raise BuildError(f"{path}: a stack of {stack.net} at ({stack.x}, {stack.y}) has no cut")
        layers = {layer for level in stack.levels for layer in (level.lower, level.upper)}
        if set(stack.pads) != layers or any(len(pad) != 4 for pad in stack.pads.values()):
            raise BuildError(f"{path}: a stack of {stack.net} at ({stack.x}, {stack.y}) has pads on "
                             f"{' '.join(sorted(stack.pads))}, not on {' '.join(sorted(layers))}")
    return Routes(str(path), cell, terminals, wires, stacks)


# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------

class Joins:
    """Union-find over nodes joined with no resistance."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def overlaps(first, second, reach=TOLERANCE):
    return (first[0] <= second[2] + reach and second[0] <= first[2] + reach
            and first[1] <= second[3] + reach and second[1] <= first[3] + reach)


def closest(point, start, end):
    """The point of a horizontal or vertical segment nearest to point."""
    if abs(start[1] - end[1]) < TOLERANCE:
        low, high = sorted((start[0], end[0]))
        return (min(max(point[0], low), high), start[1])
    low, high = sorted((start[1], end[1]))
    return (start[0], min(max(point[1], low), high))


def network(routes, net, values):
    """Resistors of one net as (node, node, ohm), its terminal nodes and their names.

    Every overlap of two shapes of one layer joins them: a wire piece at the
    point of its centre line nearest the overlap, a via stack at its centre,
    a terminal as a whole.
    """
    terminals = [terminal for terminal in routes.terminals if terminal.net == net]
    if not terminals:
        raise BuildError(f"{routes.path}: no device terminal on {net}")

    def sheet(layer):
        if layer not in values:
            raise BuildError(f"{routes.path}: no sheet resistance for {layer}")
        return values[layer]

    # every shape of the net: (kind, node key, layer, rectangle)
    segments, shapes = [], []
    for wire in (wire for wire in routes.wires if wire.net == net):
        half = wire.width / 2
        for start, end in zip(wire.points, wire.points[1:]):
            rectangle = (min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                         max(start[0], end[0]) + half, max(start[1], end[1]) + half)
            key = len(segments)
            segments.append((wire, start, end, {start, end}))
            shapes.append(("segment", key, wire.layer, rectangle))
    for stack in (stack for stack in routes.stacks if stack.net == net):
        for layer, pad in stack.pads.items():
            shapes.append(("stack", (layer, (stack.x, stack.y)), layer, pad))
    for terminal in terminals:
        shapes.append(("terminal", ("terminal", terminal.device, terminal.terminal), terminal.layer, terminal.box))

    joins = Joins()

    def anchor(shape, rectangle):
        """The node of a shape where an overlap with the rectangle lands on it."""
        kind, key, layer, _ = shape
        if kind != "segment":
            return key
        wire, start, end, stops = segments[key]
        centre = ((rectangle[0] + rectangle[2]) / 2, (rectangle[1] + rectangle[3]) / 2)
        point = closest(centre, start, end)
        stops.add(point)
        return (layer, point)

    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first[2] != second[2] or not overlaps(first[3], second[3]):
                continue
            if first[0] == "segment" and second[0] == "segment" and first[1] == second[1] - 1 \
                    and segments[first[1]][0] is segments[second[1]][0]:
                # consecutive pieces of one wire meet at their shared point
                joins.join((first[2], segments[first[1]][2]), (second[2], segments[second[1]][1]))
                continue
            common = (max(first[3][0], second[3][0]), max(first[3][1], second[3][1]),
                      min(first[3][2], second[3][2]), min(first[3][3], second[3][3]))
            joins.join(anchor(first, common), anchor(second, common))

    resistors = []
    for wire, start, end, stops in segments:
        along = sorted((abs(point[0] - start[0]) + abs(point[1] - start[1]), point) for point in stops)
        for (first, point_a), (second, point_b) in zip(along, along[1:]):
            if second - first < TOLERANCE:
                joins.join((wire.layer, point_a), (wire.layer, point_b))
            else:
                resistors.append(((wire.layer, point_a), (wire.layer, point_b),
                                  sheet(wire.layer) * (second - first) / wire.width))
    for stack in (stack for stack in routes.stacks if stack.net == net):
        for level in stack.levels:
            resistors.append(((level.lower, (stack.x, stack.y)), (level.upper, (stack.x, stack.y)),
                              sheet(level.cut) / level.cuts))

    ends = [("terminal", terminal.device, terminal.terminal) for terminal in terminals]
    merged = [(joins.find(a), joins.find(b), ohms) for a, b, ohms in resistors]
    return [resistor for resistor in merged if resistor[0] != resistor[1]], [joins.find(end) for end in ends], ends


def node_resistance(routes, net, values):
    """Largest drawn resistance between two device terminals of a net, and the two terminals."""
    resistors, nodes, names = network(routes, net, values)
    if len(nodes) < 2:
        raise BuildError(f"{routes.path}: {net} has {len(nodes)} device terminal, too few for a path")
    worst = None
    for (node_a, name_a), (node_b, name_b) in itertools.combinations(zip(nodes, names), 2):
        label = f"{routes.path}: {net} at {name_a[1]}.{name_a[2]} and {name_b[1]}.{name_b[2]}"
        ohms = parasitics.network_resistance(resistors, node_a, node_b, label)
        if worst is None or ohms > worst[0]:
            worst = (ohms, f"{name_a[1]}.{name_a[2]}", f"{name_b[1]}.{name_b[2]}")
    return worst
