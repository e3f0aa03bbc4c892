# ---------------------------------------------------------------------------
# block.py                    cml_ring17: place, route and merge
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from buildcml import frame, kit, merge, netlist, place
from buildcml.cells import ring
from buildcml.errors import BuildError

ROOT = Path(__file__).resolve().parents[1]
ROUTE_SCRIPT = ROOT / "block" / "route.tcl"
TIME_LIMIT = 600

# ---------------------------------------------------------------------------
# Straps
# ---------------------------------------------------------------------------

# Each supply strap is 6.0 wide on TopMetal2, with a row of TopVia2 where
# it crosses a rail of its own net; VB is joined between the rows by a
# Metal4 strap on the taps' landings (the cell frame document, section 9).
SUPPLY_STRAP_WIDTH = 6.0
TAP_LANDING        = 4.32


def rail_centres(placed, net, x1=None, x2=None):
    """y of every rail of net in the placed rows, or only those that run under all of x1 to x2."""
    centres = set()
    for item in placed:
        if x1 is not None and not (item.x <= x1 + 1e-6 and x2 <= item.x + item.width + 1e-6):
            continue
        bottom, top = item.y, item.y + frame.CELL_HEIGHT
        low_net, high_net = item.rails()
        if net == low_net:
            centres.add(round(bottom, 3))
        if net == high_net:
            centres.add(round(top, 3))
    return sorted(centres)


def slot(placed, name):
    for item in placed:
        if item.name == name:
            return item
    raise BuildError(f"no placed slot {name}")


def straps(placed, die_top):
    # VB: the landings of the two aligned taps, one over the other
    low, high = (slot(placed, name) for name in ring.RIGHT_ALIGNED)
    x = low.x + TAP_LANDING
    landings = [item.y + frame.VB_CENTRE if item.upright else item.y + frame.CELL_HEIGHT - frame.VB_CENTRE
                for item in (low, high)]
    half = frame.VB_WIDTH / 2
    found = [merge.Strap("VB", "Metal4", (x - frame.STRAP_VB_WIDTH / 2, min(landings) - half,
                                          x + frame.STRAP_VB_WIDTH / 2, max(landings) + half))]

    # supplies over the whole height, with cuts on the rails of their own
    # net that run under the whole strap
    half = SUPPLY_STRAP_WIDTH / 2
    for net, name, offset in ring.SUPPLY_STRAPS:
        item = slot(placed, name)
        centre = item.x + item.width / 2 + offset
        rails = rail_centres(placed, net, centre - half, centre + half)
        if not rails:
            raise BuildError(f"the {net} strap over {name} crosses no {net} rail")
        crossings = tuple(("TopVia2", y) for y in rails)
        found.append(merge.Strap(net, "TopMetal2", (centre - half, 0.0, centre + half, die_top), crossings))
    return found


def output_labels(placed, macros):
    """The block's outputs on the output buffer's own pins."""
    buffer = slot(placed, "obuf")
    labels = []
    for port in ("Y", "Y_N"):
        rects = [rect for rect in macros[buffer.cell].pins[port] if rect[0] == frame.PIN_LAYER]
        if len(rects) != 1:
            raise BuildError(f"{buffer.cell}: pin {port} needs one {frame.PIN_LAYER} rectangle, has {len(rects)}")
        _, x1, y1, x2, y2 = rects[0]
        corners = [buffer.pin_point(x, y) for x, y in ((x1, y1), (x2, y2))]
        xs, ys = [point[0] for point in corners], [point[1] for point in corners]
        labels.append(merge.Label(port, frame.PIN_LAYER, (min(xs), min(ys), max(xs), max(ys))))
    return labels


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

VIOLATIONS = re.compile(r"Number of violations = (\d+)")


def route(def_in, def_out, lef_paths, run_dir):
    if shutil.which("openroad") is None:
        raise BuildError("openroad is not on PATH")
    environment = dict(os.environ, TECH_LEF=str(kit.tech_lef()),
                       CELL_LEFS=" ".join(str(Path(path).resolve()) for path in lef_paths),
                       DEF_IN=str(Path(def_in).resolve()), DEF_OUT=str(Path(def_out).resolve()),
                       REPORT_DIR=str(Path(run_dir).resolve()), THREADS="1")
    command = ["openroad", "-exit", "-no_init", "-no_splash", str(ROUTE_SCRIPT)]
    try:
        done = subprocess.run(command, cwd=run_dir, env=environment, capture_output=True, text=True,
                              timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BuildError(f"openroad ran past {TIME_LIMIT} s routing {def_in}") from None
    log = done.stdout + done.stderr
    (Path(run_dir) / "route.log").write_text(log)
    if done.returncode != 0 or "ROUTE-ERROR" in log or not Path(def_out).is_file():
        raise BuildError(f"openroad failed (exit {done.returncode}), see {run_dir}/route.log")
    check_violations(log, run_dir)
    return def_out


def check_violations(log, run_dir):
    """The detailed router's last violation count, which must be there and be 0."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise BuildError(f"{run_dir}/route.log: the detailed router reported no violation count")
    if int(counts[-1]):
        raise BuildError(f"the detailed router left {counts[-1]} violations, see {run_dir}/route_drc.rpt")


def unrouted(def_path, expected):
    """Nets of expected that the routed DEF leaves without a wire."""
    text = Path(def_path).read_text()
    section = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise BuildError(f"{def_path}: no NETS section")
    wired = set()
    for entry in section.group(1).split(";"):
        words = entry.split()
        if len(words) > 1 and words[0] == "-" and "ROUTED" in words:
            wired.add(words[1])
    return sorted(set(expected) - wired)


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def build(name, lef_dir="build/lef", gds_dir="build/gds", netlist_dir="build/netlists", run_root="build/block"):
    if name != ring.NAME:
        raise BuildError(f"unknown block '{name}', expected {ring.NAME}")
    schematic = Path(netlist_dir) / f"{name}.spice"
    if not schematic.is_file():
        raise BuildError(f"{schematic}: no schematic netlist (run buildcml netlist {name})")

    block = ring.ring_block()
    read = netlist.read_subckt(schematic.read_text(), {cell: len(ports) for cell, ports in ring.CELL_PORTS.items()})
    if read.ports != block.ports or [(item.name, item.model, item.nets) for item in read.instances] != \
            [(part.name, part.cell, part.nets) for part in block.parts]:
        raise BuildError(f"{schematic} differs from the ring that buildcml/cells/ring.py describes")

    rows = ring.ROWS
    cells = sorted({item.cell for row in rows for item in row})
    macros = place.macros_for(cells, lef_dir)
    gds = [Path(gds_dir) / f"{cell}.gds" for cell in cells]

    run_dir = Path(run_root) / name
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    placed = place.place_rows(rows, ring.RIGHT_ALIGNED, macros, bottom=frame.RAIL_M1_WIDTH / 2)
    (left, bottom), (right, top) = place.outline(placed, margin=frame.RAIL_M1_WIDTH / 2)
    found = straps(placed, top)
    blockages = [(strap.layer, strap.box) for strap in found if strap.layer in ("Metal2", "Metal3", "Metal4")]
    lef_paths = [Path(lef_dir) / "cml_site.lef", *(Path(lef_dir) / f"{cell}.lef" for cell in cells)]

    placed_def = run_dir / "placed.def"
    routed_def = run_dir / "routed.def"
    nets = place.write_def(block, placed, macros, ring.CELL_PORTS, placed_def, blockages, margin=frame.RAIL_M1_WIDTH / 2)
    route(placed_def, routed_def, lef_paths, run_dir)
    missing = unrouted(routed_def, nets)
    if missing:
        raise BuildError(f"{name}: nets {' '.join(missing)} have no wire after routing")

    out = merge.merge(name, routed_def, [kit.tech_lef(), *lef_paths], gds, Path(gds_dir) / f"{name}.gds",
                      straps=found, labels=output_labels(placed, macros))
    return out
