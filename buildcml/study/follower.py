# ---------------------------------------------------------------------------
# follower.py                 follower current of the series gates
# ---------------------------------------------------------------------------

# The lower-level inputs of cml_and2 and cml_aoi21 reach their pairs through
# emitter followers (and, at level 3, shift diodes) into rppd pull-downs. A
# falling follower output is pulled down by that resistor alone, so its
# current sets how fast the node falls. The study runs the schematic gate
# bench of both gates with the followers at each current and prints the FO1
# and FO2 delay of every input beside the power of the gate.

import math
from dataclasses import dataclass
from pathlib import Path

from buildcml import fanout, kit
from buildcml.cells import SCHEMATICS, function_inputs
from buildcml.netlist import render_plain
from buildcml.study import StudyError

CURRENTS = (1.0e-3, 1.5e-3, 2.0e-3)
CELLS    = ("cml_and2", "cml_aoi21")


@dataclass(frozen=True)
class Row:
    cell:     str
    current:  float     # A, each follower and shift diode
    pin:      str
    fo1:      float     # s
    fo2:      float     # s
    power:    float     # W, of the gate under test


def netlist_for(cell, current, folder):
    """The cell's schematic with its followers at the current, written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(render_plain(SCHEMATICS[cell](follower_current=current)))
    return path


def rows_from(cell, current, figures):
    """One row an input from the figures of the gate bench; a missing or bad figure fails."""
    rows = []
    for pin in function_inputs(cell):
        try:
            fo1, fo2, power = (figures[f"{pin}_fo{number}_schematic_{name}"]
                               for number, name in ((1, "ps"), (2, "ps"), (1, "power_mW")))
        except KeyError as missing:
            raise StudyError(f"{cell} at {current * 1e3:g} mA: no figure {missing.args[0]}") from None
        for name, value in (("FO1 delay", fo1), ("FO2 delay", fo2), ("power", power)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise StudyError(f"{cell} {pin} at {current * 1e3:g} mA: {name} {value!r} is not a positive number")
        rows.append(Row(cell, current, pin, fo1 * 1e-12, fo2 * 1e-12, power * 1e-3))
    return rows


def run(folder, corner="typ", currents=CURRENTS, cells=CELLS, lef_dir="build/lef"):
    header = fanout.corner_header(corner)
    rows = []
    for cell in cells:
        for current in currents:
            run_root = Path(folder) / f"{cell}_{current * 1e3:g}mA"
            schematic = netlist_for(cell, current, run_root)
            columns = [fanout.Column("schematic", schematic, wired=False)]
            figures = fanout.gate_bench(cell, columns, schematic, header, Path(lef_dir) / f"{cell}.lef",
                                        kit.tech_lef(), run_root)
            rows += rows_from(cell, current, figures)
    return rows


def report(rows, corner="typ"):
    if not rows:
        raise StudyError("no rows to report")
    lines = [f"Follower current study, schematic gate bench at {corner}",
             "",
             f"{'cell':<10} {'follower':>8} {'input':<5} {'FO1':>8} {'FO2':>8} {'power':>8}",
             f"{'':<10} {'mA':>8} {'':<5} {'ps':>8} {'ps':>8} {'mW':>8}"]
    for row in rows:
        lines.append(f"{row.cell:<10} {row.current * 1e3:>8.2f} {row.pin:<5} {row.fo1 * 1e12:>8.3f} "
                     f"{row.fo2 * 1e12:>8.3f} {row.power * 1e3:>8.3f}")
    return "\n".join(lines) + "\n"
