# ---------------------------------------------------------------------------
# measure.py                  crossings, delays and swing on waveforms
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml.errors import BuildError

SENSES = ("rise", "fall")


class MeasureError(BuildError):
    pass


# ---------------------------------------------------------------------------
# ngspice tables
# ---------------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform table")

    header = [word.lower() for word in lines[0].split()]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(["time", *names])}


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossing(time, values, level, sense, start, stop):
    """First time in [start, stop] at which values cross level in the given sense."""
    if sense not in SENSES:
        raise MeasureError(f"unknown sense '{sense}', expected rise or fall")
    shifted = np.asarray(values) - level
    if sense == "fall":
        shifted = -shifted

    for index in range(len(time) - 1):
        below, above = shifted[index], shifted[index + 1]
        if below < 0 <= above:
            moment = time[index] + (time[index + 1] - time[index]) * (-below) / (above - below)
            if moment < start:
                continue
            if moment > stop:
                break
            return float(moment)
    raise MeasureError(f"no {sense} through {level:.4g} between {start:.4g} and {stop:.4g} s")


def settled(time, values, start, stop):
    """Mean of values over [start, stop], which must hold samples."""
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(np.asarray(values)[inside]))


# ---------------------------------------------------------------------------
# Differential stage
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Edges:
    """Stimulus timing: the true input rises at rise and falls at fall.

    Each edge is measured in the window that starts at it and ends at the
    next one, and the levels are read in the settle time before each edge.
    """
    rise:   float
    fall:   float
    stop:   float
    settle: float


@dataclass(frozen=True)
class StageDelays:
    single: dict        # (output, sense) -> s, sense of the output edge
    differential: dict  # sense of the true output -> s
    swing: dict         # output -> V

    def worst(self):
        key = max(self.single, key=lambda item: (self.single[item], item))
        return key, self.single[key]

    def swing_range(self):
        return min(self.swing.values()), max(self.swing.values())


def levels(time, values, edges):
    """High and low of a node, settled before each stimulus edge."""
    before_rise = settled(time, values, edges.rise - edges.settle, edges.rise)
    before_fall = settled(time, values, edges.fall - edges.settle, edges.fall)
    return max(before_rise, before_fall), min(before_rise, before_fall)


def midpoint(time, values, edges):
    high, low = levels(time, values, edges)
    return (high + low) / 2, high - low


def stage_delays(table, inputs, outputs, edges, inverting=False):
    """Delays of a differential stage, single-ended at each node's own 50% level.

    inputs and outputs are (true, complement) column names. With inverting
    False the true output follows the true input.
    """
    time = table["time"]
    true_in, comp_in = inputs
    true_out, comp_out = outputs

    centre = {}
    swing = {}
    for name in (true_in, comp_in, true_out, comp_out):
        centre[name], amplitude = midpoint(time, table[name], edges)
        if amplitude <= 0:
            raise MeasureError(f"{name} does not switch")
        swing[name] = amplitude

    windows = {"rise": (edges.rise, edges.fall), "fall": (edges.fall, edges.stop)}
    flip = {"rise": "fall", "fall": "rise"}
    single = {}
    differential = {}
    for stimulus, (start, stop) in windows.items():
        # the true input moves with the stimulus and the complement against it
        for input_name, output_name, input_sense in ((true_in, true_out, stimulus),
                                                     (comp_in, comp_out, flip[stimulus])):
            output_sense = flip[input_sense] if inverting else input_sense
            launched = crossing(time, table[input_name], centre[input_name], input_sense, start, stop)
            arrived = crossing(time, table[output_name], centre[output_name], output_sense, launched, stop)
            single[(output_name, output_sense)] = arrived - launched

        input_difference = table[true_in] - table[comp_in]
        output_difference = table[true_out] - table[comp_out]
        output_sense = flip[stimulus] if inverting else stimulus
        launched = crossing(time, input_difference, 0.0, stimulus, start, stop)
        arrived = crossing(time, output_difference, 0.0, output_sense, launched, stop)
        differential[output_sense] = arrived - launched

    return StageDelays(single, differential, {name: swing[name] for name in (true_out, comp_out)})


# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------

def supply_power(time, voltage, current, start=None, stop=None):
    """Mean power that a supply delivers between start and stop (the whole table by default).

    ngspice counts a source's current from + to - through it, so a supply
    that delivers power reads negative; a supply that takes power is refused.
    """
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no supply samples between {start:.4g} and {stop:.4g} s")
    power = -np.asarray(voltage, dtype=float)[inside] * np.asarray(current, dtype=float)[inside]
    span = time[inside]
    average = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0]))
    if not math.isfinite(average):
        raise MeasureError(f"the supply power is {average}, not a number")
    if average <= 0:
        raise MeasureError(f"the supply delivers {average:.4g} W: it takes power")
    return average
