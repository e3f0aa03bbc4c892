# ---------------------------------------------------------------------------
# merge.py                    routed DEF and cell GDS into one layout
# ---------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from buildcml.errors import BuildError
from buildcml.layers import CUTS, ROUTING, VIA_RULES

TEXT_SIZE = 0.2


@dataclass(frozen=True)
class Strap:
    """A supply strap drawn over the routed block, with cut rows where it crosses its rails."""
    net:    str
    layer:  str
    box:    tuple     # x1, y1, x2, y2 in um
    cuts:   tuple = ()   # (cut layer, y of the rail centre) for each crossing
    pin:    bool = True


@dataclass(frozen=True)
class Label:
    """A block pin on metal that a cell already draws, labelled in the top cell."""
    net:   str
    layer: str
    box:   tuple


def flow_platform():
    root = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return root / "platforms" / "ihp-sg13g2"


def read_routed(def_path, lef_paths, map_file):
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file)
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    layout.read(str(def_path), options)
    return layout


def cut_row(cut, x1, x2, y):
    """Centres of the most cuts of one row that fit between x1 and x2 with their enclosure."""
    size, space, below, above = VIA_RULES[cut]
    room = (x2 - x1) - 2 * max(below, above)
    count = int((room + space) // (size + space) + 1e-9)
    if count < 1:
        raise BuildError(f"no {cut} cut fits between x = {x1} and {x2}")
    span = count * size + (count - 1) * space
    first = (x1 + x2) / 2 - span / 2 + size / 2
    return [(first + index * (size + space), y) for index in range(count)]


def draw_straps(layout, top, straps):
    for strap in straps:
        drawing, pin, text = ROUTING[strap.layer]
        x1, y1, x2, y2 = strap.box
        top.shapes(layout.layer(*drawing)).insert(db.DBox(x1, y1, x2, y2))
        if strap.pin:
            top.shapes(layout.layer(*pin)).insert(db.DBox(x1, y1, x2, y2))
            label = db.DText(strap.net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
            label.size = TEXT_SIZE
            top.shapes(layout.layer(*text)).insert(label)
        for cut, y in strap.cuts:
            size = VIA_RULES[cut][0]
            for cx, cy in cut_row(cut, x1, x2, y):
                top.shapes(layout.layer(*CUTS[cut][0])).insert(
                    db.DBox(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))


def draw_labels(layout, top, labels):
    for item in labels:
        drawing, pin, text = ROUTING[item.layer]
        x1, y1, x2, y2 = item.box
        for layer in (drawing, pin):
            top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        label = db.DText(item.net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        label.size = TEXT_SIZE
        top.shapes(layout.layer(*text)).insert(label)


def merge(name, def_path, lef_paths, gds_paths, out, straps=(), labels=(), map_file=None):
    """The block's GDS: the routed wires of the DEF, each cell's own GDS, straps and pin labels."""
    for path in (def_path, *lef_paths, *gds_paths):
        if not Path(path).is_file():
            raise BuildError(f"{path}: no such file")
    map_file = Path(map_file) if map_file else flow_platform() / "sg13g2.map"
    if not map_file.is_file():
        raise BuildError(f"{map_file}: no layer map")

    routed = read_routed(def_path, lef_paths, map_file)
    block = routed.cell(name)
    if block is None:
        raise BuildError(f"{def_path}: no design {name}")

    # The DEF reader draws each macro from its LEF abstract; the cells' own
    # GDS replaces those, and only the via cells keep their shapes.
    for cell in routed.each_cell():
        if cell.cell_index() != block.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    # The cells' GDS files hold PCell variants under the same names (an
    # npn13G2 of Nx = 1 in one, of Nx = 6 in another), which must stay
    # apart; only the emptied macro cells take the cells' own contents.
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    for path in gds_paths:
        routed.read(str(path), options)

    layout = db.Layout()
    layout.dbu = routed.dbu
    top = layout.create_cell(name)
    top.copy_tree(block)

    empty = sorted(cell.name for cell in layout.each_cell() if cell.is_empty())
    if empty:
        raise BuildError(f"{name}: cells {' '.join(empty)} have no GDS")

    draw_straps(layout, top, straps)
    draw_labels(layout, top, labels)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return Path(out)
