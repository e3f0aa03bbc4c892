# ---------------------------------------------------------------------------
# parasitics.py               Extracted wiring and stage-path figures
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import netlist
from buildcml.cells.schematic import MODELS
from buildcml.errors import BuildError

# node count of each kit model
TERMINALS = {name.lower(): len(model.terminals) for name, model in MODELS.items()}

#          suffix  scale
SUFFIXES = {
    "f":    1e-15,
    "p":    1e-12,
    "n":    1e-9,
    "u":    1e-6,
    "m":    1e-3,
    "k":    1e3,
    "meg":  1e6,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
PARAM = re.compile(r"^(\w+)=(\S+)$")

PIN_LAYER = "Metal2"
JOIN_LAYER = "Metal3"
PAIRS = (("Y", "A"), ("Y_N", "A_N"))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict


@dataclass(frozen=True)
class Resistor:
    name: str
    node_a: str
    node_b: str
    ohms: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    node_a: str
    node_b: str
    farads: float


@dataclass(frozen=True)
class Extracted:
    path: str
    name: str
    ports: tuple
    devices: tuple
    resistors: tuple
    capacitors: tuple
    ties: tuple

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for element in self.resistors + self.capacitors + self.ties:
            found.update((element.node_a, element.node_b))
        return found


def number(text):
    """Read a SPICE value, plain, in exponent form or with a scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def statements(path, text):
    try:
        return netlist.numbered_statements(text)
    except BuildError as error:
        raise BuildError(f"{path}: {error}") from None


def read_device(words):
    params = {}
    while len(words) > 1 and "=" in words[-1]:
        word = words.pop()
        match = PARAM.match(word)
        if not match:
            raise ValueError(f"{words[0]}: garbled parameter '{word}'")
        params[match.group(1)] = match.group(2)
    if len(words) < 2:
        raise ValueError(f"{words[0]}: device without nodes or model")

    name, nodes, model = words[0], tuple(words[1:-1]), words[-1].lower()
    if model not in TERMINALS:
        raise ValueError(f"{name}: unknown model '{words[-1]}'")
    if len(nodes) != TERMINALS[model]:
        raise ValueError(f"{name}: {model} needs {TERMINALS[model]} nodes, got {len(nodes)}")
    return Device(name, model, nodes, dict(reversed(params.items())))


def read_two_node(words, kind):
    if len(words) != 4:
        raise ValueError(f"{words[0]}: a {kind} needs a name, two nodes and a value, got {len(words)} fields")
    return words[0], words[1], words[2], number(words[3])


def read_extracted(path):
    """Parse the flat subcircuit that signoff extract writes for one cell."""
    source = Path(path)
    if not source.is_file():
        raise BuildError(f"{path}: no such file")

    opening = None
    closed = False
    devices, resistors, capacitors, ties = [], [], [], []
    seen = {}
    for line_number, statement in statements(path, source.read_text()):
        where = f"{path}:{line_number}"
        words = statement.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if opening:
                raise BuildError(f"{where}: second .subckt, {opening[1]} is still open")
            if len(words) < 2:
                raise BuildError(f"{where}: .subckt without a name")
            opening = (line_number, words[1], tuple(words[2:]))
            continue
        if keyword == ".ends":
            if not opening or closed:
                raise BuildError(f"{where}: .ends without a .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != opening[1]):
                raise BuildError(f"{where}: '{statement}' does not close .subckt {opening[1]}")
            closed = True
            continue
        if not opening:
            raise BuildError(f"{where}: statement ahead of the .subckt: {statement}")
        if closed:
            raise BuildError(f"{where}: statement after .ends: {statement}")

        if words[0] in seen:
            raise BuildError(f"{where}: {words[0]} given twice (first on line {seen[words[0]]})")
        seen[words[0]] = line_number

        try:
            if keyword.startswith("x"):
                devices.append(read_device(words))
            elif keyword.startswith("rw") or keyword.startswith("rfloat"):
                name, node_a, node_b, ohms = read_two_node(words, "resistor")
                if ohms <= 0:
                    raise ValueError(f"{name}: resistance {words[3]} is not positive")
                target = ties if keyword.startswith("rfloat") else resistors
                target.append(Resistor(name, node_a, node_b, ohms))
            elif keyword.startswith("cw"):
                name, node_a, node_b, farads = read_two_node(words, "capacitor")
                # A negative coupling cap would hide wiring from the figures,
                # so it is refused rather than summed.
                if farads < 0:
                    raise ValueError(f"{name}: capacitance {words[3]} is negative")
                capacitors.append(Capacitor(name, node_a, node_b, farads))
            else:
                raise ValueError(f"unknown statement '{words[0]}'")
        except ValueError as error:
            raise BuildError(f"{where}: {error}") from None

    if not opening:
        raise BuildError(f"{path}: no .subckt")
    if not closed:
        raise BuildError(f"{path}:{opening[0]}: .subckt {opening[1]} has no .ends")
    return Extracted(str(path), opening[1], opening[2], tuple(devices), tuple(resistors), tuple(capacitors), tuple(ties))


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

def pieces(extracted, net):
    """The main node of a net and its NET__* pieces, main node first."""
    nodes = extracted.nodes()
    if net not in nodes:
        raise BuildError(f"{extracted.path}: no node {net}")
    return (net, *sorted(node for node in nodes if node.startswith(net + "__")))


def owner(extracted, node):
    if node.startswith("net_"):
        raise BuildError(f"{extracted.path}: {node} is a floating piece of no schematic net")
    return node.split("__", 1)[0]


def wiring_capacitance(extracted, net, partner=None):
    """Wiring capacitance of a net in farads, coupling to its partner counted twice."""
    own = set(pieces(extracted, net))
    other = set()
    if partner is not None:
        if partner == net:
            raise BuildError(f"{extracted.path}: {net} cannot be its own partner")
        other = set(pieces(extracted, partner))

    total = 0.0
    for capacitor in extracted.capacitors:
        ends = (capacitor.node_a in own, capacitor.node_b in own)
        if ends.count(True) != 1:
            continue
        far = capacitor.node_b if ends[0] else capacitor.node_a
        total += 2 * capacitor.farads if far in other else capacitor.farads
    return total


def total_wiring_capacitance(extracted):
    return sum(capacitor.farads for capacitor in extracted.capacitors)


# ---------------------------------------------------------------------------
# Resistance
# ---------------------------------------------------------------------------

def resistance(extracted, node_a, node_b):
    """Effective resistance between two nodes through the wiring resistors."""
    known = extracted.nodes()
    for node in (node_a, node_b):
        if node not in known:
            raise BuildError(f"{extracted.path}: no node {node}")
    resistors = [(resistor.node_a, resistor.node_b, resistor.ohms) for resistor in extracted.resistors]
    return network_resistance(resistors, node_a, node_b, f"{extracted.path}: {node_a} and {node_b}")


def network_resistance(resistors, node_a, node_b, label):
    """Effective resistance between two nodes of (node, node, ohm) resistors; label names the pair in errors."""
    if node_a == node_b:
        return 0.0

    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)

    # nodes joined to node_a
    reached = {node_a}
    frontier = [node_a]
    while frontier:
        node = frontier.pop()
        for neighbour in neighbours.get(node, ()):
            if neighbour not in reached:
                reached.add(neighbour)
                frontier.append(neighbour)
    if node_b not in reached:
        raise BuildError(f"{label} are not joined by wiring resistors")

    # nodal solve with node_b grounded and 1 A into node_a
    order = sorted(reached - {node_b}, key=repr)
    index = {node: position for position, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for first, second, ohms in resistors:
        if first not in reached:
            continue
        conductance = 1.0 / ohms
        ends = [index.get(first), index.get(second)]
        for this, that in (ends, ends[::-1]):
            if this is not None:
                matrix[this, this] += conductance
                if that is not None:
                    matrix[this, that] -= conductance
    current = np.zeros(len(order))
    current[index[node_a]] = 1.0
    try:
        voltages = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise BuildError(f"{label}: singular wiring network") from None
    ohms = float(voltages[index[node_a]])
    if not math.isfinite(ohms) or ohms < 0:
        raise BuildError(f"{label}: no sound resistance, got {ohms}")
    return ohms


def load_path_resistance(extracted, pin, model="rppd"):
    """Largest wiring resistance from a pin's main node to a device of the model on it."""
    own = pieces(extracted, pin)
    worst = None
    for device in extracted.devices:
        if device.model != model.lower():
            continue
        for node in device.nodes:
            if node in own:
                ohms = resistance(extracted, pin, node)
                if worst is None or ohms > worst[1]:
                    worst = (device.name, ohms)
    if worst is None:
        raise BuildError(f"{extracted.path}: no {model} on {pin}")
    return worst


def series_resistance(extracted, model="rsil"):
    """Wiring resistance in series with each device of the model, by device name."""
    found = {}
    for device in extracted.devices:
        if device.model != model.lower():
            continue
        found[device.name] = sum(resistance(extracted, owner(extracted, node), node) for node in device.nodes[:2])
    if not found:
        raise BuildError(f"{extracted.path}: no {model} in {extracted.name}")
    return found


def worst_series_resistance(extracted, model="rsil"):
    return max(series_resistance(extracted, model).items(), key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Joining wire
# ---------------------------------------------------------------------------

def pin_centre(macro, pin):
    shapes = [shape for shape in macro.pins.get(pin, ()) if shape[0] == PIN_LAYER]
    if len(shapes) != 1:
        raise BuildError(f"{macro.name}: pin {pin} has {len(shapes)} {PIN_LAYER} rectangles, not one")
    _, x1, y1, x2, y2 = shapes[0]
    return (x1 + x2) / 2, (y1 + y2) / 2


# A pin lies 0.24 um or more inside its cell, so an output never meets an
# input at the shared edge. The joining wire is a Metal3 bridge with a Via2
# onto each pin, at least one Metal2 pitch long.
LEAST_BRIDGE = 0.48
BRIDGE_VIAS  = 2


def joining_wire_length(macro, output, input):
    """Metal3 length in um from an output pin to the input pin of the right-hand neighbour."""
    out_x, out_y = pin_centre(macro, output)
    in_x, in_y = pin_centre(macro, input)
    return max(LEAST_BRIDGE, abs(in_x + macro.size[0] - out_x) + abs(in_y - out_y))


def layer_values(tech_lef, layer):
    """WIDTH, CPERSQDIST, EDGECAPACITANCE and RPERSQ of one routing layer."""
    source = Path(tech_lef)
    if not source.is_file():
        raise BuildError(f"{tech_lef}: no such file")

    lines = source.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split("#")[0].split() == ["LAYER", layer]]
    if len(starts) != 1:
        raise BuildError(f"{tech_lef}: {len(starts)} definitions of LAYER {layer}, not one")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].split("#")[0].split() == ["END", layer]]
    if not ends:
        raise BuildError(f"{tech_lef}:{starts[0] + 1}: LAYER {layer} has no END")
    body = " ".join(line.split("#")[0] for line in lines[starts[0] + 1:ends[0]])

    # Statements run to their semicolon, so the WIDTH rows of a SPACINGTABLE
    # stay inside that statement.
    keys = {
        "width":       ("WIDTH",),
        "area":        ("CAPACITANCE", "CPERSQDIST"),
        "edge":        ("EDGECAPACITANCE",),
        "sheet":       ("RESISTANCE", "RPERSQ"),
    }
    values = {}
    for statement in body.split(";"):
        words = statement.split()
        for name, key in keys.items():
            if tuple(words[:len(key)]) != key:
                continue
            if name in values:
                raise BuildError(f"{tech_lef}: LAYER {layer} gives {' '.join(key)} twice")
            try:
                if len(words) != len(key) + 1:
                    raise ValueError
                values[name] = float(words[-1])
            except ValueError:
                raise BuildError(f"{tech_lef}: LAYER {layer} has a garbled {' '.join(key)}: '{statement.strip()}'") from None
            if not math.isfinite(values[name]) or values[name] <= 0:
                raise BuildError(f"{tech_lef}: LAYER {layer} {' '.join(key)} {words[-1]} is not a positive number")

    missing = [" ".join(key) for name, key in keys.items() if name not in values]
    if missing:
        raise BuildError(f"{tech_lef}: LAYER {layer} has no {', '.join(missing)}")
    return values


def wire_capacitance_per_um(tech_lef, layer):
    """Area plus both edges of a minimum-width wire, in F per um."""
    values = layer_values(tech_lef, layer)
    return (values["width"] * values["area"] + 2 * values["edge"]) * 1e-12


# ---------------------------------------------------------------------------
# Stage path
# ---------------------------------------------------------------------------

def stage_figures(output_cell, input_cell, macro, tech_lef, pairs=PAIRS):
    """Wiring figures of one stage path in an abutted row."""
    if len(pairs) != 2:
        raise BuildError(f"a differential stage has two output-input pairs, got {len(pairs)}")
    per_um = wire_capacitance_per_um(tech_lef, JOIN_LAYER)

    figures = {}
    wiring, loads, joins = [], [], []
    for (output, input_pin), (partner_output, partner_input) in zip(pairs, pairs[::-1]):
        join = joining_wire_length(macro, output, input_pin)
        farads = (wiring_capacitance(output_cell, output, partner=partner_output)
                  + per_um * join
                  + wiring_capacitance(input_cell, input_pin, partner=partner_input))
        figures[f"wiring_{output}_fF"] = farads * 1e15
        wiring.append(farads * 1e15)
        loads.append(load_path_resistance(output_cell, output)[1])
        joins.append(join)

    larger = max(wiring)
    if larger <= 0:
        raise BuildError(f"{output_cell.path}: no wiring capacitance on {pairs[0][0]} or {pairs[1][0]}")
    figures["stage_wiring_fF"] = larger
    figures["pair_mismatch_pct"] = 100 * abs(wiring[0] - wiring[1]) / larger
    figures["pin_load_ohm"] = max(loads)
    figures["re_series_ohm"] = worst_series_resistance(output_cell)[1]
    figures["join_um"] = max(joins)
    return figures
