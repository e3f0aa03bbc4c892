# ---------------------------------------------------------------------------
# place.py                    fixed placement and DEF of a block
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from buildcml import frame, lef
from buildcml.errors import BuildError

DBU = 1000
SUPPLIES = ("VB", "VCC", "VEE")

# DEF orientation of an upright or turned cell, mirrored in x or not
ORIENTATION = {(True, False): "N", (True, True): "FN", (False, False): "S", (False, True): "FS"}


@dataclass(frozen=True)
class Placement:
    name:   str
    cell:   str
    x:      float    # lower-left corner of the placed outline, um
    y:      float
    width:  float
    orient: str

    @property
    def upright(self):
        return self.orient in ("N", "FN")

    def rails(self):
        """Net of the rail at the bottom edge and at the top edge."""
        return ("VEE", "VCC") if self.upright else ("VCC", "VEE")

    def pin_point(self, local_x, local_y):
        """Where a point of the cell's own frame lands in the block."""
        height = frame.CELL_HEIGHT
        mirrored_x = self.orient in ("FN", "S")
        mirrored_y = self.orient in ("S", "FS")
        x = self.width - local_x if mirrored_x else local_x
        y = height - local_y if mirrored_y else local_y
        return self.x + x, self.y + y


def dbu(value):
    return int(round(value * DBU))


def sites(width):
    count = round(width / frame.SITE_WIDTH)
    if abs(count * frame.SITE_WIDTH - width) > 1e-6:
        raise BuildError(f"width {width} um is no whole number of sites")
    return count


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def macros_for(cells, lef_dir):
    found = {}
    for cell in sorted(set(cells)):
        path = Path(lef_dir) / f"{cell}.lef"
        if not path.is_file():
            raise BuildError(f"{path}: no LEF for {cell}")
        found[cell] = lef.read_macro(path)
    return found


def place_rows(rows, aligned, macros, bottom=0.0):
    """Abut each row's slots from left to right; the rows line up on the right edges of the aligned pair.

    rows are given from the bottom up, and the lowest row's edge sits at
    y = bottom. Two rows that meet share the rail between them.
    """
    if len(rows) != 2 or len(aligned) != 2:
        raise BuildError("a block here is two rows with one pair of slots aligned on their right edges")

    ends = []
    for row, name in zip(rows, aligned):
        names = [slot.name for slot in row]
        if name not in names:
            raise BuildError(f"aligned slot {name} is not in its row")
        ends.append(sum(macros[slot.cell].size[0] for slot in row[:names.index(name) + 1]))
    shift = [max(ends) - end for end in ends]

    for lower, upper in zip(rows, rows[1:]):
        if lower[0].upright == upper[0].upright:
            raise BuildError("rows that meet must be turned against each other, so that they share one rail")

    placed = []
    seen = set()
    for number, row in enumerate(rows):
        x = shift[number]
        for slot in row:
            if slot.name in seen:
                raise BuildError(f"slot {slot.name} is placed twice")
            seen.add(slot.name)
            if slot.upright != row[0].upright:
                raise BuildError(f"slot {slot.name} is turned otherwise than its row")
            width = macros[slot.cell].size[0]
            sites(width)
            placed.append(Placement(slot.name, slot.cell, round(x, 3), round(bottom + number * frame.CELL_HEIGHT, 3), width,
                                    ORIENTATION[slot.upright, slot.mirror]))
            x += width
    return placed


def outline(placed, margin=0.0):
    """Lower-left and upper-right corners of the rows, with margin above the top row, um."""
    right = max(item.x + item.width for item in placed)
    top = max(item.y for item in placed) + frame.CELL_HEIGHT + margin
    return (0.0, 0.0), (round(right, 3), round(top, 3))


# ---------------------------------------------------------------------------
# DEF
# ---------------------------------------------------------------------------

def signal_nets(block, macros, cell_ports):
    """Every inner net and signal port of the block, with the (part, pin) pairs on it."""
    nets = {}
    for part in block.parts:
        ports = cell_ports[part.cell]
        if len(ports) != len(part.nets):
            raise BuildError(f"{part.name}: {part.cell} has {len(ports)} ports for {len(part.nets)} nets")
        for port, net in zip(ports, part.nets):
            if port not in macros[part.cell].pins:
                raise BuildError(f"{part.name}: {part.cell} has no LEF pin {port}")
            if net not in SUPPLIES:
                nets.setdefault(net, []).append((part.name, port))
    return nets


def write_def(block, placed, macros, cell_ports, path, blockages=(), margin=0.0):
    """DEF of the fixed placement and its nets; supply nets carry no wires here.

    cell_ports gives each cell's ports in the order of a part's nets.
    """
    (left, bottom), (right, top) = outline(placed, margin)
    parts = {part.name: part for part in block.parts}
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {block.name} ;",
        f"UNITS DISTANCE MICRONS {DBU} ;",
        f"DIEAREA ( {dbu(left)} {dbu(bottom)} ) ( {dbu(right)} {dbu(top)} ) ;",
    ]

    row_sites = sites(right - left)
    rows = sorted({(item.y, item.upright) for item in placed})
    for number, (y, upright) in enumerate(rows):
        lines.append(f"ROW ROW_{number} {frame.SITE_NAME} {dbu(left)} {dbu(y)} {'N' if upright else 'FS'} "
                     f"DO {row_sites} BY 1 STEP {dbu(frame.SITE_WIDTH)} 0 ;")

    lines.append(f"COMPONENTS {len(placed)} ;")
    for item in placed:
        lines.append(f"  - {item.name} {item.cell} + FIXED ( {dbu(item.x)} {dbu(item.y)} ) {item.orient} ;")
    lines.append("END COMPONENTS")

    if blockages:
        lines.append(f"BLOCKAGES {len(blockages)} ;")
        for layer, (x1, y1, x2, y2) in blockages:
            lines.append(f"  - LAYER {layer} RECT ( {dbu(x1)} {dbu(y1)} ) ( {dbu(x2)} {dbu(y2)} ) ;")
        lines.append("END BLOCKAGES")

    lines.append(f"SPECIALNETS {len(SUPPLIES)} ;")
    for net in SUPPLIES:
        members = " ".join(f"( {item.name} {net} )" for item in placed if net in macros[item.cell].pins)
        lines.append(f"  - {net} {members} + USE POWER ;")
    lines.append("END SPECIALNETS")

    nets = signal_nets(block, macros, cell_ports)
    placed_names = {item.name for item in placed}
    missing = sorted(name for name in parts if name not in placed_names)
    if missing:
        raise BuildError(f"{block.name}: parts {' '.join(missing)} have no place")
    routed = {net: members for net, members in nets.items() if len(members) > 1}
    lines.append(f"NETS {len(routed)} ;")
    for net, members in routed.items():
        lines.append(f"  - {net} " + " ".join(f"( {name} {pin} )" for name, pin in members) + " + USE SIGNAL ;")
    lines.append("END NETS")
    lines.append("END DESIGN")
    Path(path).write_text("\n".join(lines) + "\n")
    return routed
