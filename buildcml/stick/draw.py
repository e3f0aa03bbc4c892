# ---------------------------------------------------------------------------
# draw.py                     stick drawer for klayout -zz
# ---------------------------------------------------------------------------

# Run as: klayout -zz -r draw.py -rd root=REPO -rd spec=SPEC.json -rd out=OUT.gds -rd routes=ROUTES.json
# The result is written to OUT.gds only when every check here passes; a fault
# is printed as "STICK-ERROR file:line: message" and klayout exits 3.

import json
import math
import sys

import pya

sys.path.insert(0, root)  # noqa: F821 (set by -rd)

from buildcml import frame  # noqa: E402
from buildcml.layers import CUT_RATING, CUTS, METAL_RULES, OTHER, ROUTING, STACK, VIA_RULES, WIRE_RATING  # noqa: E402

DBU = 0.001
DEFAULT_WIDTH = {"Metal1": 0.24, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24,
                 "Metal5": 0.24, "TopMetal1": 1.64, "TopMetal2": 2.0}
TEXT_SIZE = 0.2


class DrawError(Exception):
    pass


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawer:
    def __init__(self, spec):
        self.spec = spec
        self.source = spec["source"]
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(spec["cell"])
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")
        if self.library is None:
            raise DrawError(f"{self.source}: the kit's SG13_dev PCell library is not loaded (KLAYOUT_PATH)")
        self.shapes = []        # (layer, net, line, DBox)
        self.terminals = {}     # device -> terminal -> (layer, DBox)
        self.internal = []      # (layer, device, DBox)
        self.routes = {"cell": spec["cell"], "terminals": [], "wires": [], "stacks": []}
        self.width = spec["width"]
        self.height = spec["height"]

    def fail(self, line, message):
        raise DrawError(f"{self.source}:{line}: {message}")

    def layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def add(self, layer, net, line, shape):
        self.top.shapes(self.layer(ROUTING[layer][0])).insert(shape)
        self.shapes.append((layer, net, line, shape))

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def place(self, name, device):
        params = {}
        for key, value in device["params"].items():
            params[key] = value if key == "Nx" else f"{value}u"
        cell = self.layout.create_cell(device["pcell"], "SG13_dev", params)
        if cell is None:
            self.fail(device["line"], f"PCell {device['pcell']} could not be placed")
        rotation = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                    "M0": (0, True), "M90": (2, True)}[device["rot"]]
        trans = pya.DTrans(rotation[0], rotation[1], pya.DVector(device["x"], device["y"]))
        instance = self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.find_terminals(name, device, cell, trans)

        # A ptap1 PCell carries a Substrate marker and a sub! label, which make
        # the kit's LVS extract a ptap1 resistor. VEE is the substrate here, so
        # the tie is flattened without them and reads as a plain connection.
        if device["kind"] == "ptap":
            instance.flatten()
            self.top.shapes(self.layer(OTHER["Substrate"])).clear()
            self.top.shapes(self.layer(ROUTING["Metal1"][1])).clear()
            labels = self.top.shapes(self.layer(OTHER["TEXT"]))
            for shape in list(labels.each()):
                if shape.is_text() and shape.text.string.lower() == "sub!":
                    labels.erase(shape)

    def cell_boxes(self, cell, pair, trans):
        region = pya.Region(cell.begin_shapes_rec(self.layer(pair))).merged()
        return [p.bbox().to_dtype(DBU).transformed(trans) for p in region.each()]

    def find_terminals(self, name, device, cell, trans):
        kind = device["kind"]
        found = {}
        if kind == "npn":
            metal1 = sorted(self.cell_boxes(cell, ROUTING["Metal1"][1], pya.DTrans()), key=lambda b: b.center().y)
            metal2 = self.cell_boxes(cell, ROUTING["Metal2"][1], pya.DTrans())
            if len(metal1) != 2 or len(metal2) != 1:
                self.fail(device["line"], f"{name}: unexpected npn13G2 pins")
            found = {"b": ("Metal1", metal1[0]), "c": ("Metal1", metal1[1]), "e": ("Metal2", metal2[0])}
        elif kind in ("rppd", "rsil"):
            metal1 = sorted(self.cell_boxes(cell, ROUTING["Metal1"][1], pya.DTrans()), key=lambda b: b.center().y)
            if len(metal1) != 2:
                self.fail(device["line"], f"{name}: unexpected resistor pins")
            found = {"a": ("Metal1", metal1[0]), "b": ("Metal1", metal1[1])}
        elif kind == "cmim":
            top = self.cell_boxes(cell, ROUTING["TopMetal1"][0], pya.DTrans())
            bottom = self.cell_boxes(cell, ROUTING["Metal5"][0], pya.DTrans())
            if len(top) != 1 or len(bottom) != 1:
                self.fail(device["line"], f"{name}: unexpected cmim plates")
            found = {"plus": ("TopMetal1", top[0]), "minus": ("Metal5", bottom[0])}
            plate = top[0].transformed(trans)
            low, high = frame.cap_window()
            if plate.bottom < low - 1e-6 or plate.top > high + 1e-6:
                self.fail(device["line"], f"{name}: TopMetal1 plate spans y = {plate.bottom:.3f} to {plate.top:.3f}, "
                                          f"outside {low:.2f} to {high:.2f}")
        elif kind == "ptap":
            metal1 = self.cell_boxes(cell, ROUTING["Metal1"][0], pya.DTrans())
            if len(metal1) != 1:
                self.fail(device["line"], f"{name}: unexpected ptap1 metal")
            found = {"t": ("Metal1", metal1[0])}

        self.terminals[name] = {}
        for terminal, (layer, local) in found.items():
            placed = local.transformed(trans)
            self.terminals[name][terminal] = (layer, placed)
            self.shapes.append((layer, device["nets"][terminal], device["line"], placed))
            self.routes["terminals"].append({"device": name, "terminal": terminal, "net": device["nets"][terminal],
                                             "layer": layer,
                                             "box": [placed.left, placed.bottom, placed.right, placed.top]})

        # any other metal of the PCell belongs to a terminal it touches, else it is inner metal
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
            for local in self.cell_boxes(cell, ROUTING[layer][0], pya.DTrans()):
                owner = None
                for terminal, (terminal_layer, terminal_box) in found.items():
                    if terminal_layer == layer and terminal_box.overlaps(local):
                        owner = terminal
                        break

                # the npn13G2 emitter is Metal2 over a Metal1 strap joined by Via1
                if owner is None and kind == "npn" and layer == "Metal1" and local.overlaps(found["e"][1]):
                    owner = "e"
                placed = local.transformed(trans)
                if owner is None:
                    self.internal.append((layer, name, placed))
                elif found[owner][0] != layer:
                    self.shapes.append((layer, device["nets"][owner], device["line"], placed))

    def current(self, net, own=None):
        """A wire's or via's own current where it states one, else its net's."""
        if own is not None:
            return own
        entry = self.spec["currents"].get(net)
        return entry["milliamps"] if entry else 0.0

    @staticmethod
    def cuts_needed(milliamps, cut):
        return max(1, math.ceil(milliamps / CUT_RATING[cut] - 1e-9))

    def auto_array(self, milliamps):
        needed = self.cuts_needed(milliamps, "Via1")
        cols = min(needed, 2)
        return cols, math.ceil(needed / cols)

    def terminal(self, point, line):
        device, terminal = point["device"], point["terminal"]
        try:
            return self.terminals[device][terminal]
        except KeyError:
            self.fail(line, f"terminal {device}.{terminal} not found")

    def resolve(self, point, previous, line):
        if "device" in point:
            layer, shape = self.terminal(point, line)
            centre = shape.center()

            # a wire arriving at a terminal keeps its line where the terminal allows
            if previous is not None:
                if shape.bottom + 0.1 <= previous[1] <= shape.top - 0.1:
                    return centre.x, previous[1], layer
                if shape.left + 0.1 <= previous[0] <= shape.right - 0.1:
                    return previous[0], centre.y, layer
            return centre.x, centre.y, layer
        x = point.get("x", previous[0] if previous else None)
        y = point.get("y", previous[1] if previous else None)
        if x is None or y is None:
            self.fail(line, "a wire must start at X,Y or at a terminal")
        return x, y, None

    # -----------------------------------------------------------------------
    # Cuts and stacks
    # -----------------------------------------------------------------------

    def cut_array(self, cut, net, line, x, y, cols, rows):
        size, space, below, above = VIA_RULES[cut]
        pitch = size + space
        span_x = size + (cols - 1) * pitch
        span_y = size + (rows - 1) * pitch
        left = frame.snap(x - span_x / 2)
        bottom = frame.snap(y - span_y / 2)
        for i in range(cols):
            for j in range(rows):
                x1 = left + i * pitch
                y1 = bottom + j * pitch
                self.top.shapes(self.layer(CUTS[cut][0])).insert(box(x1, y1, x1 + size, y1 + size))
        return left, bottom, left + span_x, bottom + span_y

    def stack_at(self, net, line, lower, upper, x, y, cols=1, rows=1, milliamps=0.0):
        low, high = sorted((STACK.index(lower), STACK.index(upper)))
        pads = {}
        levels = []
        for index in range(low, high):
            below_layer, above_layer = STACK[index], STACK[index + 1]
            cut = [c for c, (_, b, a) in CUTS.items() if b == below_layer and a == above_layer][0]
            size, space, enclose_below, enclose_above = VIA_RULES[cut]

            # the top-metal cuts are larger and carry more; they take a row of their own count
            level_cols, level_rows = cols, rows
            if cut in ("TopVia1", "TopVia2"):
                level_cols, level_rows = self.cuts_needed(milliamps, cut), 1
            if level_cols * level_rows < self.cuts_needed(milliamps, cut):
                self.fail(line, f"{cut} of {net} has {level_cols * level_rows} cuts for {milliamps} mA, "
                                f"needs {self.cuts_needed(milliamps, cut)}")
            x1, y1, x2, y2 = self.cut_array(cut, net, line, x, y, level_cols, level_rows)
            levels.append({"cut": cut, "lower": below_layer, "upper": above_layer, "cuts": level_cols * level_rows})
            for layer, grow in ((below_layer, enclose_below), (above_layer, enclose_above)):
                pad = box(x1 - grow, y1 - grow, x2 + grow, y2 + grow)
                pads[layer] = pads[layer] + pad if layer in pads else pad

        # End layers meet a wire, pin or terminal, which gives the area; inner
        # pads are stretched along y to the layer's minimum area.
        drawn = {}
        for layer, pad in pads.items():
            inner = layer not in (STACK[low], STACK[high])
            minimum, _, area = METAL_RULES[layer]
            if pad.width() < minimum or pad.height() < minimum:
                centre = pad.center()
                half_x, half_y = max(pad.width(), minimum) / 2, max(pad.height(), minimum) / 2
                pad = box(centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y)
            if inner and pad.width() * pad.height() < area:
                height = frame.snap(area / pad.width() + 0.005)
                pad = box(pad.left, pad.center().y - height / 2, pad.right, pad.center().y + height / 2)
            pad = box(frame.snap(pad.left), frame.snap(pad.bottom), frame.snap(pad.right), frame.snap(pad.top))
            self.add(layer, net, line, pad)
            drawn[layer] = [pad.left, pad.bottom, pad.right, pad.top]
        self.routes["stacks"].append({"net": net, "line": line, "x": x, "y": y, "levels": levels, "pads": drawn})

    # -----------------------------------------------------------------------
    # Frame
    # -----------------------------------------------------------------------

    def rails(self):
        line = self.spec["rails"]["line"]
        for net, centre, inward in ((self.spec["rails"]["bottom"], 0.0, 1), (self.spec["rails"]["top"], self.height, -1)):
            for layer, width in (("Metal1", frame.RAIL_M1_WIDTH), ("Metal5", frame.RAIL_M5_WIDTH), ("TopMetal1", frame.RAIL_TM1_WIDTH)):
                self.add(layer, net, line, box(0, centre - width / 2, self.width, centre + width / 2))
            for stack in self.spec["stacks"]:
                if stack["net"] == net:
                    self.rail_stack(net, stack["line"], stack["x"], centre, inward)
            self.pin(net, "Metal1", self.width / 2, centre, line, box(0, centre - frame.RAIL_M1_WIDTH / 2, self.width, centre + frame.RAIL_M1_WIDTH / 2))
            self.pin(net, "TopMetal1", self.width / 2, centre, line, box(0, centre - frame.RAIL_TM1_WIDTH / 2, self.width, centre + frame.RAIL_TM1_WIDTH / 2))

        bias = self.spec["bias"]
        half = frame.VB_WIDTH / 2
        shape = box(0, frame.VB_CENTRE - half, self.width, frame.VB_CENTRE + half)
        self.add(frame.VB_LAYER, bias["net"], bias["line"], shape)
        self.pin(bias["net"], frame.VB_LAYER, self.width / 2, frame.VB_CENTRE, bias["line"], shape)

        self.top.shapes(self.layer(OTHER["prBoundary"])).insert(box(0, 0, self.width, self.height))

    def strap(self, strap):
        net, x, line = strap["net"], strap["x"], strap["line"]
        half = frame.STRAP_VB_WIDTH / 2
        self.cut_array("Via3", net, line, x, frame.VB_CENTRE, 2, 2)
        shape = box(x - half, frame.VB_CENTRE - frame.VB_WIDTH / 2, x + half, frame.VB_CENTRE + frame.VB_WIDTH / 2)
        self.add("Metal4", net, line, shape)
        self.pin(net, "Metal4", x, frame.VB_CENTRE, line, shape)

    def rail_stack(self, net, line, x, centre, inward):
        # Metal1 to Metal4 pads stay inside the cell; Via4 lands on the Metal5 strip
        near = centre + inward * frame.STACK_PAD_NEAR
        far = centre + inward * frame.STACK_PAD_FAR
        half = frame.STACK_PAD_LENGTH / 2
        y_cut = (near + far) / 2
        for layer in ("Metal2", "Metal3", "Metal4"):
            self.add(layer, net, line, box(x - half, near, x + half, far))
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            self.cut_array(cut, net, line, x, y_cut, frame.STACK_CUTS, 1)
        size = VIA_RULES["TopVia1"][0]
        self.cut_array("TopVia1", net, line, x, centre + inward * (frame.STACK_TV1_NEAR + size / 2), frame.STACK_TOP_CUTS, 1)

    # -----------------------------------------------------------------------
    # Wires, vias, pins
    # -----------------------------------------------------------------------

    def wire(self, wire):
        layer, net, line = wire["layer"], wire["net"], wire["line"]
        width = wire["width"] or DEFAULT_WIDTH[layer]
        if width < METAL_RULES[layer][0]:
            self.fail(line, f"width {width} is under the {layer} minimum {METAL_RULES[layer][0]}")
        milliamps = self.current(net, wire["current"])
        needed = milliamps / WIRE_RATING[layer]
        if width < needed - 1e-6:
            self.fail(line, f"{layer} wire of {net} is {width} um wide for {milliamps} mA, needs {needed:.2f} um")
        half = width / 2
        points = []
        previous = None
        cols, rows = self.auto_array(milliamps)
        for point in wire["points"]:
            x, y, terminal_layer = self.resolve(point, previous, line)
            x, y = frame.snap(x), frame.snap(y)
            if previous is not None and abs(x - previous[0]) > 1e-6 and abs(y - previous[1]) > 1e-6:
                self.fail(line, f"segment ({previous[0]}, {previous[1]}) to ({x}, {y}) is neither horizontal nor vertical")
            if terminal_layer is not None and terminal_layer != layer:
                self.stack_at(net, line, terminal_layer, layer, x, y, cols, rows, milliamps)
            points.append((x, y))
            previous = (x, y)
        self.routes["wires"].append({"net": net, "line": line, "layer": layer, "width": width,
                                     "points": [list(point) for point in points]})

        # ends are flush with the end points; bends are filled by half a width
        last = len(points) - 2
        for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
            start = half if index > 0 else 0.0
            end = half if index < last else 0.0
            if abs(x1 - x2) < 1e-6:
                low, high = (y1, y2) if y1 <= y2 else (y2, y1)
                low_grow, high_grow = (start, end) if y1 <= y2 else (end, start)
                shape = box(x1 - half, low - low_grow, x1 + half, high + high_grow)
            else:
                low, high = (x1, x2) if x1 <= x2 else (x2, x1)
                low_grow, high_grow = (start, end) if x1 <= x2 else (end, start)
                shape = box(low - low_grow, y1 - half, high + high_grow, y1 + half)
            self.add(layer, net, line, box(frame.snap(shape.left), frame.snap(shape.bottom),
                                           frame.snap(shape.right), frame.snap(shape.top)))

    def via(self, via):
        x, y, _ = self.resolve(via["point"], None, via["line"])
        milliamps = self.current(via["net"], via["current"])
        self.stack_at(via["net"], via["line"], via["lower"], via["upper"], frame.snap(x), frame.snap(y),
                      via["cols"], via["rows"], milliamps)

    def pin(self, net, layer, x, y, line, shape=None):
        if shape is None:
            shape = box(frame.snap(x - frame.PIN_WIDTH / 2), frame.snap(y - frame.PIN_HEIGHT / 2),
                        frame.snap(x + frame.PIN_WIDTH / 2), frame.snap(y + frame.PIN_HEIGHT / 2))
            self.add(layer, net, line, shape)
        drawing, pin_layer, text_layer = ROUTING[layer]
        self.top.shapes(self.layer(pin_layer)).insert(shape)
        text = pya.DText(net, pya.DTrans(pya.DVector(x, y)))
        text.size = TEXT_SIZE
        self.top.shapes(self.layer(text_layer)).insert(text)

    def signal_pin(self, pin):
        x, y, _ = self.resolve(pin["point"], None, pin["line"])
        self.pin(pin["net"], pin["layer"], frame.snap(x), frame.snap(y), pin["line"])

    # -----------------------------------------------------------------------
    # Checks
    # -----------------------------------------------------------------------

    def check_shorts(self):
        by_layer = {}
        for layer, net, line, shape in self.shapes:
            by_layer.setdefault(layer, []).append((net, line, shape))
        for layer, items in by_layer.items():
            for i, (net_a, line_a, shape_a) in enumerate(items):
                for net_b, line_b, shape_b in items[i + 1:]:
                    if net_a != net_b and shape_a.touches(shape_b):
                        centre = (shape_a & shape_b).center()
                        self.fail(line_b, f"{net_b} shorts to {net_a} (line {line_a}) on {layer} at ({centre.x:.3f}, {centre.y:.3f})")
            for net, line, shape in items:
                for inner_layer, device, inner in self.internal:
                    if inner_layer == layer and shape.touches(inner):
                        self.fail(line, f"{net} on {layer} touches inner metal of {device}")

    def check_outline(self):
        # wiring must leave room for a neighbour's wiring at the side edges
        rails = {self.spec["rails"]["top"], self.spec["rails"]["bottom"], self.spec["bias"]["net"]}
        for layer, net, line, shape in self.shapes:
            margin = frame.EDGE_KEEPOUT[layer]
            if net in rails and (shape.left <= 0 or shape.right >= self.width):
                continue
            if shape.left < margin - 1e-6 or shape.right > self.width - margin + 1e-6:
                self.fail(line, f"{net} on {layer} comes within {margin} um of the cell's side")

    # -----------------------------------------------------------------------
    # Whole cell
    # -----------------------------------------------------------------------

    def draw(self):
        for name, device in self.spec["devices"].items():
            self.place(name, device)
        self.rails()
        for wire in self.spec["wires"]:
            self.wire(wire)
        for via in self.spec["vias"]:
            self.via(via)
        for pin in self.spec["pins"]:
            self.signal_pin(pin)
        for strap in self.spec["straps"]:
            self.strap(strap)
        self.check_shorts()
        self.check_outline()

    def write(self, path):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)

    def write_routes(self, path):
        with open(path, "w") as handle:
            json.dump(self.routes, handle, indent=1, sort_keys=True)


def main():
    with open(spec) as handle:  # noqa: F821 (set by -rd)
        data = json.load(handle)
    drawer = Drawer(data)
    try:
        drawer.draw()
    except DrawError as error:
        print(f"STICK-ERROR {error}")
        sys.exit(3)
    drawer.write(out)  # noqa: F821 (set by -rd)
    drawer.write_routes(routes)  # noqa: F821 (set by -rd)


main()
