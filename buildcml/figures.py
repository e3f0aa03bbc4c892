# ---------------------------------------------------------------------------
# figures.py                  Headroom, swing and bias figures from a run
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import benches, measure
from buildcml.cells import FUNCTIONS
from buildcml.errors import BuildError

# These readers turn what a bench deck wrote into the figures that signoff
# judges. A missing, garbled or short record is an error, never a zero.


class FigureError(BuildError):
    pass


# ---------------------------------------------------------------------------
# Headroom
# ---------------------------------------------------------------------------

# rth of npn13G2 is 3.26e3 (4/Nx)^0.9 K/W with self-heating on
# (sg13g2_hbt_mod.lib, model npn13G2_NX_vbic); tests/test_benches.py reads
# the kit's line again.
RTH_SCALE    = 3.26e3
RTH_EXPONENT = 0.9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE_LINE = re.compile(rf"^device (\S+) (\S+) (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")


@dataclass(frozen=True)
class DeviceRecord:
    cell:  str
    label: str        # instance.device
    nx:    int
    vce:   float      # largest VCE over the run, V
    vbc:   float      # largest forward VBC over the run, V
    power: float      # largest VCE IC over the run, W

    def tj(self, ambient):
        return ambient + self.power * rth(self.nx)


@dataclass(frozen=True)
class Worst:
    value: float
    cell:  str
    label: str


def rth(nx):
    if isinstance(nx, bool) or not isinstance(nx, int) or not 1 <= nx <= 10:
        raise FigureError(f"Nx = {nx!r} is outside the kit's range 1 to 10")
    return RTH_SCALE * (4 / nx) ** RTH_EXPONENT


def read_headroom(path, expected):
    """Device records of a headroom run; `expected` lists every label that must be there."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no headroom record")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "begin headroom":
        raise FigureError(f"{path}: does not start with 'begin headroom'")
    if lines[-1] != "end headroom":
        raise FigureError(f"{path}: does not end with 'end headroom', the run stopped early")

    records = {}
    for number, line in enumerate(lines[1:-1], start=2):
        match = DEVICE_LINE.match(line)
        if not match:
            raise FigureError(f"{path}:{number}: unparsed line '{line}'")
        cell, label, nx, vce, vbc, power = match.groups()
        values = [float(vce), float(vbc), float(power)]
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: value that is not finite")
        if label in records:
            raise FigureError(f"{path}:{number}: device {label} given twice")
        records[label] = DeviceRecord(cell, label, int(nx), *values)

    missing = [label for label in expected if label not in records]
    if missing:
        raise FigureError(f"{path}: no record of {', '.join(missing)}")
    extra = [label for label in records if label not in expected]
    if extra:
        raise FigureError(f"{path}: records of devices not under test: {', '.join(extra)}")
    return [records[label] for label in expected]


def worst(records, key):
    """The greatest value of key(record), with the cell and device that set it."""
    if not records:
        raise FigureError("no device records")
    best = None
    for record in records:
        value = key(record)
        if best is None or value > best.value:
            best = Worst(value, record.cell, record.label)
    return best


def headroom(records, ambient):
    if not isinstance(ambient, (int, float)) or not math.isfinite(ambient):
        raise FigureError(f"ambient temperature {ambient!r} is not a number")
    return {
        "vce_max": worst(records, lambda record: record.vce),
        "vbc_max": worst(records, lambda record: record.vbc),
        "tj_max":  worst(records, lambda record: record.tj(ambient)),
    }


# ---------------------------------------------------------------------------
# Swing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Swing:
    cell:   str
    pin:    str
    least:  float     # least high level less greatest low level
    most:   float     # greatest high level less least low level


def levels(times, values, sample_times):
    """Values at each sample time, linearly interpolated."""
    if sample_times[0] < times[0] or sample_times[-1] > times[-1]:
        raise FigureError(f"samples from {sample_times[0]:.4g} to {sample_times[-1]:.4g} s lie outside "
                          f"the run, {times[0]:.4g} to {times[-1]:.4g} s")
    return np.interp(sample_times, times, values)


def expected_outputs(library, cell):
    """Logic value of Y at each vector of the cell's schedule."""
    function = FUNCTIONS[cell]
    pins = benches.input_pairs(library, cell)
    return [int(bool(function(**dict(zip(pins, vector))))) for vector in benches.vectors(library, cell)]


def output_swings(library, table, cell):
    short = benches.tag(cell)
    times = table["time"]
    expected = expected_outputs(library, cell)
    found = []
    for pin in benches.OUTPUTS:
        name = f"v({short}_{pin})".lower()
        if name not in table:
            raise FigureError(f"no waveform of {cell} {pin}")
        values = levels(times, table[name], benches.sample_times(library, cell))
        high_when = 1 if pin == "Y" else 0
        highs = [value for value, bit in zip(values, expected) if bit == high_when]
        lows = [value for value, bit in zip(values, expected) if bit != high_when]
        if not highs or not lows:
            raise FigureError(f"{cell} {pin}: the schedule never takes it both high and low")
        least = min(highs) - max(lows)
        if least <= 0:
            raise FigureError(f"{cell} {pin}: a high level lies at or under a low level "
                              f"(least swing {least * 1e3:.1f} mV), the logic is wrong")
        found.append(Swing(cell, pin, least, max(highs) - min(lows)))
    return found


def read_swing(library, path):
    names = [f"v({name})" for name in benches.swing_nodes(library)]
    table = measure.read_table(path, names)
    swings = []
    for cell in benches.GATES:
        swings += output_swings(library, table, cell)
    return swings


def swing_figures(swings):
    if not swings:
        raise FigureError("no output swings")
    least = min(swings, key=lambda swing: swing.least)
    most = max(swings, key=lambda swing: swing.most)
    return {"swing_min": (least.least, least), "swing_max": (most.most, most)}
