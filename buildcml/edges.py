# ---------------------------------------------------------------------------
# edges.py                    delays, transitions and charge of one edge
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from buildcml.errors import BuildError
from buildcml.measure import crossing, settled

LOWER = 0.2
UPPER = 0.8
SETTLED = 5e-12   # a level is the mean over this time before an edge


class EdgeError(BuildError):
    pass


@dataclass(frozen=True)
class Levels:
    """The logic levels of a pin: high is VCC, low the pseudo-ground."""
    low:  float
    high: float

    def __post_init__(self):
        if not (math.isfinite(self.low) and math.isfinite(self.high)) or self.high <= self.low:
            raise EdgeError(f"levels {self.low!r} to {self.high!r}: high must lie above low")

    @property
    def swing(self):
        return self.high - self.low

    def at(self, share):
        return self.low + share * self.swing


@dataclass(frozen=True)
class Edge:
    """One output edge: delay from the input's 50% point and 20-80% transition."""
    delay:      float
    transition: float


def last_crossing(time, values, level, sense, start, stop):
    """Last time in [start, stop] at which values cross level in the given sense."""
    time = np.asarray(time)
    shifted = np.asarray(values) - level
    if sense == "fall":
        shifted = -shifted
    elif sense != "rise":
        raise EdgeError(f"unknown sense '{sense}', expected rise or fall")
    found = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    moments = time[found] + (time[found + 1] - time[found]) * -shifted[found] / (shifted[found + 1] - shifted[found])
    inside = moments[(moments >= start) & (moments <= stop)]
    if not inside.size:
        raise EdgeError(f"no {sense} through {level:.4g} between {start:.4g} and {stop:.4g} s")
    return float(inside[-1])


def output_edge(time, values, levels, sense, launched, start, stop):
    """Delay and transition of one single-ended edge.

    The delay runs from launched, the input's 50% point, to the output's 50%
    point between the pseudo-ground and VCC. The transition runs between 20%
    and 80% of the edge as it was made, from the level settled at start to
    the one settled at stop, since a cell's levels move a few mV with the
    path that carries its current. The output may pass its first threshold
    before the input reaches 50%, so that threshold is searched back to
    start.
    """
    before = settled(time, values, start - SETTLED, start)
    after = settled(time, values, stop - SETTLED, stop)
    moved = after - before if sense == "rise" else before - after
    if moved < 0.5 * levels.swing:
        raise EdgeError(f"the output makes a {sense} of {moved * 1e3:.1f} mV, under half of "
                        f"the {levels.swing * 1e3:.1f} mV swing")
    middle = crossing(time, values, levels.at(0.5), sense, launched, stop)
    first, last = (before + LOWER * (after - before), before + UPPER * (after - before))
    begin = last_crossing(time, values, first, sense, start, middle)
    end = crossing(time, values, last, sense, middle, stop)
    return Edge(middle - launched, end - begin)


def differential_delay(time, inputs, outputs, senses, start, stop):
    """Delay between the zero crossings of the input and output differences.

    inputs and outputs are (true, complement) waveforms, and senses gives
    the way each difference moves.
    """
    input_sense, output_sense = senses
    launched = crossing(time, np.asarray(inputs[0]) - np.asarray(inputs[1]), 0.0, input_sense, start, stop)
    arrived = crossing(time, np.asarray(outputs[0]) - np.asarray(outputs[1]), 0.0, output_sense, launched, stop)
    return arrived - launched


def charge(time, current, start, stop):
    """Charge a source delivers in [start, stop] above the current it settles at by stop."""
    time = np.asarray(time)
    current = np.asarray(current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise EdgeError(f"no samples between {start:.4g} and {stop:.4g} s")
    window, flowing = time[inside], current[inside]
    moving = flowing - flowing[-1]
    return float(np.sum((moving[1:] + moving[:-1]) / 2 * np.diff(window)))
