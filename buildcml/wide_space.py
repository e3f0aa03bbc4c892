# ---------------------------------------------------------------------------
# wide_space.py               kit's wide-line spacing rules, unshielded
# ---------------------------------------------------------------------------

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from buildcml import kit
from buildcml.errors import BuildError
from buildcml.layers import OTHER, ROUTING

# rule       layer          kit key   excluded from the wide part
RULES = [
    ("M1.e",   "Metal1",      "M1_e",   []),
    ("M1.f",   "Metal1",      "M1_f",   []),
    ("M2.e",   "Metal2",      "Mn_e",   []),
    ("M2.f",   "Metal2",      "Mn_f",   []),
    ("M3.e",   "Metal3",      "Mn_e",   []),
    ("M3.f",   "Metal3",      "Mn_f",   []),
    ("M4.e",   "Metal4",      "Mn_e",   []),
    ("M4.f",   "Metal4",      "Mn_f",   []),
    ("M5.e",   "Metal5",      "Mn_e",   []),
    ("M5.f",   "Metal5",      "Mn_f",   []),
    ("TM2.bR", "TopMetal2",   "TM2_bR", [OTHER["IND"]]),
]


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple
    space: float
    width: float
    run: float
    exclude: tuple


@dataclass(frozen=True)
class Fault:
    rule: str
    edges: tuple

    @property
    def centre(self):
        xs = [point[0] for edge in self.edges for point in edge]
        ys = [point[1] for edge in self.edges for point in edge]
        return round((min(xs) + max(xs)) / 2, 4), round((min(ys) + max(ys)) / 2, 4)


def kit_rules(path=None):
    """Space, width and run of each rule, from the values that the kit's DRC deck reads."""
    path = Path(path) if path else kit.drc_rules()
    if not path.exists():
        raise BuildError(f"the kit's DRC rule values {path} are missing")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise BuildError(f"{path}: not the kit's DRC rule values") from None

    rules = []
    for name, layer, key, exclude in RULES:
        try:
            space, width, run = (float(values[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError):
            raise BuildError(f"{path}: no usable {key}, {key}_w and {key}_cr for {name}") from None
        if min(space, width, run) <= 0:
            raise BuildError(f"{path}: {key}, {key}_w and {key}_cr must be positive for {name}")
        rules.append(Rule(name, ROUTING[layer][0], space, width, run, tuple(exclude)))
    return rules


def read_layout(path):
    path = Path(path)
    if not path.exists():
        raise BuildError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BuildError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BuildError(f"{path}: {len(tops)} top cells, not one")
    if layout.find_layer(*ROUTING["Metal1"][0]) is None:
        raise BuildError(f"{path}: no Metal1, so no rail; not a cell of this library")
    return layout


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(layout.top_cells()[0].begin_shapes_rec(index))
    shapes.merge()
    return shapes


def edge_points(edge, dbu):
    return tuple(sorted([(round(edge.x1 * dbu, 4), round(edge.y1 * dbu, 4)),
                         (round(edge.x2 * dbu, 4), round(edge.y2 * dbu, 4))]))


def faults(layout, rules):
    """Each edge pair once, whichever of its two sides was the wide one."""
    dbu = layout.dbu
    found = set()
    for rule in rules:
        metal = region(layout, rule.layer)
        body = metal.dup()
        for layer in rule.exclude:
            body -= region(layout, layer)

        # the kit's wide part: an opening by half the rule's width
        half = round(rule.width / 2 / dbu)
        wide = body.sized(-half).sized(half)

        # shielding off: the edge of a wide shape would otherwise shield its own wide part
        pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Euclidian, None,
                                       round(rule.run / dbu) + 1, None, False)
        for pair in pairs.each():
            edges = tuple(sorted([edge_points(pair.first, dbu), edge_points(pair.second, dbu)]))
            found.add(Fault(rule.name, edges))
    return sorted(found, key=lambda fault: (fault.rule, fault.centre))


def check(paths):
    """Prints each layout's faults by rule; 1 when any layout has one."""
    rules = kit_rules()
    failed = False
    for path in paths:
        name = Path(path).stem
        found = faults(read_layout(path), rules)
        if not found:
            print(f"{name}: no wide-line spacing fault")
            continue
        failed = True
        for rule in sorted({fault.rule for fault in found}):
            places = [fault.centre for fault in found if fault.rule == rule]
            shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            print(f"{name}: {rule}: {len(places)} at {shown}{more}")
    return 1 if failed else 0
