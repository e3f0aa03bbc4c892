# ---------------------------------------------------------------------------
# oscillator.py               ring period, stage delays and supply power
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from buildcml.measure import MeasureError

SENSES = ("rise", "fall")
FLIP   = {"rise": "fall", "fall": "rise"}

# counts, not times, so that a slower ring gets the same treatment
SKIP_PERIODS  = 1       # start-up periods dropped before the window
LEAST_PERIODS = 3       # whole periods the window must hold
PERIOD_SPREAD = 0.01    # largest spread of those periods over their mean


@dataclass(frozen=True)
class RingFigures:
    frequency: float    # Hz, 0 when the ring does not oscillate
    periods:   int      # whole periods in the window
    start:     float    # s, window of whole periods
    stop:      float
    delays:    tuple    # s, stage k-1 to stage k, mean of the two output edges
    edges:     tuple    # s, (rise, fall) of each stage's output
    flags:     tuple    # why the ring was not measured

    @property
    def oscillates(self):
        return self.frequency > 0

    def frequency_delay(self):
        """Stage delay from f0 = 1/(2 n Td)."""
        self.require()
        return 1 / (2 * len(self.delays) * self.frequency)

    def mean_delay(self):
        """Mean of the measured delays between consecutive stages."""
        self.require()
        return float(np.mean(self.delays))

    def require(self):
        if not self.oscillates:
            raise MeasureError("the ring does not oscillate: " + "; ".join(self.flags))


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(time, values, level, sense):
    """Every time at which values cross level in the given sense."""
    if sense not in SENSES:
        raise MeasureError(f"unknown sense '{sense}', expected rise or fall")
    shifted = np.asarray(values, dtype=float) - level
    if sense == "fall":
        shifted = -shifted
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    below, above = shifted[index], shifted[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-below) / (above - below)


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    area = float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))
    return area / (stop - start)


# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

def checked(time, stages, inverting):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("the time axis needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis must be finite and increasing")

    waves = []
    for index, stage in enumerate(stages):
        wave = np.asarray(stage, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"stage {index} has {wave.size} samples against {time.size} times")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"stage {index} holds a value that is not finite")
        waves.append(wave)
    if len(waves) < 2:
        raise MeasureError(f"a ring needs at least two stages, got {len(waves)}")

    if inverting is None:
        inverting = (True,) * len(waves)
    inverting = tuple(inverting)
    if len(inverting) != len(waves) or not all(isinstance(flag, bool) for flag in inverting):
        raise MeasureError(f"inverting needs one true or false for each of the {len(waves)} stages")
    return time, waves, inverting


def still(reason):
    return RingFigures(0.0, 0, 0.0, 0.0, (), (), (reason,))


def measure_ring(time, stages, least_swing, inverting=None):
    """f0, the delay between consecutive stages and flags, from one waveform per stage output.

    Stage k is driven by stage k - 1 and stage 0 by the last. Each node is
    read at its own 50% level, the middle of its high and low over the
    second half of the run.
    """
    if isinstance(least_swing, bool) or not least_swing > 0:
        raise MeasureError(f"least swing must be positive, got {least_swing!r}")
    time, waves, inverting = checked(time, stages, inverting)
    count = len(waves)

    # levels and swing over the second half, after start-up
    late = time >= (time[0] + time[-1]) / 2
    highs = [float(np.max(wave[late])) for wave in waves]
    lows = [float(np.min(wave[late])) for wave in waves]
    swings = [high - low for high, low in zip(highs, lows)]
    smallest = min(range(count), key=lambda index: (swings[index], index))
    if swings[smallest] < least_swing:
        return still(f"stage {smallest} swings {swings[smallest]:.4g} V, under the least {least_swing:.4g} V")
    levels = [(high + low) / 2 for high, low in zip(highs, lows)]

    # whole periods of stage 0, with half a period of data after the last
    # so that every stage has its edge that follows
    marks = crossings(time, waves[0], levels[0], "rise")[SKIP_PERIODS:]
    if len(marks) >= 2:
        typical = float(np.median(np.diff(marks)))
        marks = marks[marks + typical / 2 <= time[-1]]
    if len(marks) < LEAST_PERIODS + 1:
        periods = max(len(marks) - 1, 0)
        return still(f"{periods} whole periods after start-up, fewer than {LEAST_PERIODS}")
    lengths = np.diff(marks)
    spread = float((lengths.max() - lengths.min()) / lengths.mean())
    if spread > PERIOD_SPREAD:
        return still(f"the period varies by {spread:.2%}, more than {PERIOD_SPREAD:.0%}")
    start, stop = float(marks[0]), float(marks[-1])

    found = [{sense: crossings(time, wave, level, sense) for sense in SENSES}
             for wave, level in zip(waves, levels)]
    delays, edges = [], []
    for stage in range(count):
        driver = (stage - 1) % count
        gathered = {"rise": [], "fall": []}
        for driver_sense in SENSES:
            sense = FLIP[driver_sense] if inverting[stage] else driver_sense
            later = found[stage][sense]
            for moment in found[driver][driver_sense]:
                if not start <= moment < stop:
                    continue
                index = np.searchsorted(later, moment, side="right")
                if index == len(later):
                    raise MeasureError(f"stage {stage} has no {sense} after {moment:.4g} s")
                gathered[sense].append(later[index] - moment)
        rise, fall = (float(np.mean(gathered[sense])) for sense in SENSES)
        edges.append((rise, fall))
        delays.append((rise + fall) / 2)

    periods = len(marks) - 1
    return RingFigures(periods / (stop - start), periods, start, stop, tuple(delays), tuple(edges), ())


def stage_power(time, current, supply, figures, stages):
    """Supply power over the whole periods of figures, shared by the stages.

    current is that of the ngspice source, which reads negative while the
    source delivers.
    """
    figures.require()
    if stages < 1:
        raise MeasureError(f"power needs a stage count of at least 1, got {stages}")
    drawn = -window_mean(time, current, figures.start, figures.stop)
    if not math.isfinite(drawn) or drawn <= 0:
        raise MeasureError(f"the supply delivers {drawn:.4g} A over the window")
    return supply * drawn / stages
