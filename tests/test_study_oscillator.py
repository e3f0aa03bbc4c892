# ---------------------------------------------------------------------------
# test_study_oscillator.py    ring period, stage delays and power
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from buildcml.measure import MeasureError
from buildcml.study import oscillator

PS = 1e-12
HIGH = 1.2
WIDTH = 4 * PS
STEP = 0.1 * PS


# ---------------------------------------------------------------------------
# Synthetic rings
# ---------------------------------------------------------------------------

def ring_waves(rise, fall, inverting=None, stop=None, start=20 * PS, amplitude=HIGH):
    """Stage outputs of a ring whose stage k takes rise[k] or fall[k] for its output edge.

    Stage 0 rises at start and each edge runs round the ring. Every edge is
    a straight ramp WIDTH wide, centred on its time, so that it crosses the
    middle of the swing at exactly that time.
    """
    count = len(rise)
    inverting = inverting or [True] * count
    period = sum(rise) + sum(fall)
    stop = stop or start + 7 * period
    time = np.arange(0, stop, STEP)

    events = [[] for _ in range(count)]
    moment, stage, state = start, 0, 1
    events[0].append((moment, 1))
    while moment < stop:
        following = (stage + 1) % count
        state = 1 - state if inverting[following] else state
        moment += rise[following] if state else fall[following]
        events[following].append((moment, state))
        stage = following

    waves = []
    for stage_events in events:
        level = 1 - stage_events[0][1]
        wave = np.full(time.shape, float(level))
        for at, state in stage_events:
            share = np.clip((time - (at - WIDTH / 2)) / WIDTH, 0.0, 1.0)
            wave += (state - level) * share
            level = state
        waves.append(wave * amplitude)
    return time, waves


def ramped(values):
    return [value * PS for value in values]


# ---------------------------------------------------------------------------
# Period and delays
# ---------------------------------------------------------------------------

def test_known_period_and_delay():
    # five stages of 10 ps each way: T = 100 ps, f0 = 10 GHz, Td = 10 ps
    time, waves = ring_waves(ramped([10] * 5), ramped([10] * 5))
    figures = oscillator.measure_ring(time, waves, least_swing=1.0)
    assert figures.oscillates and figures.flags == ()
    assert figures.frequency == pytest.approx(10e9, rel=1e-6)
    assert figures.frequency_delay() == pytest.approx(10 * PS, rel=1e-6)
    assert figures.delays == pytest.approx([10 * PS] * 5, rel=1e-6)
    assert figures.periods >= oscillator.LEAST_PERIODS


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_stage_delays_in_both_orders(order):
    rise = ramped([8, 12, 10, 14, 6][::order])
    fall = ramped([9, 15, 7, 11, 13][::order])
    time, waves = ring_waves(rise, fall)
    figures = oscillator.measure_ring(time, waves, least_swing=1.0)
    for stage in range(5):
        assert figures.edges[stage] == pytest.approx((rise[stage], fall[stage]), abs=1e-3 * PS)
        assert figures.delays[stage] == pytest.approx((rise[stage] + fall[stage]) / 2, abs=1e-3 * PS)

    # both methods agree, as the delays round the ring make half a period
    assert figures.mean_delay() == pytest.approx(figures.frequency_delay(), rel=1e-6)
    assert figures.frequency == pytest.approx(1 / (sum(rise) + sum(fall)), rel=1e-6)


def test_non_inverting_stages_closed_through_one_inverter():
    # four followers of 30/20 ps and an inverter of 8/6 ps
    rise = ramped([8, 30, 30, 30, 30])
    fall = ramped([6, 20, 20, 20, 20])
    time, waves = ring_waves(rise, fall, inverting=[True, False, False, False, False])
    figures = oscillator.measure_ring(time, waves, least_swing=1.0, inverting=[True] + [False] * 4)
    half = 1 / (2 * figures.frequency)
    closing = figures.delays[0]
    assert closing == pytest.approx(7 * PS, abs=1e-3 * PS)
    assert (half - closing) / 4 == pytest.approx(25 * PS, abs=1e-3 * PS)
    assert np.mean(figures.delays[1:]) == pytest.approx(25 * PS, abs=1e-3 * PS)


# ---------------------------------------------------------------------------
# Rings that do not oscillate
# ---------------------------------------------------------------------------

def test_latched_ring_reports_zero_and_no_delay():
    time = np.arange(0, 500, 0.1) * PS
    waves = [np.full(time.shape, HIGH if stage % 2 else 0.0) for stage in range(4)]
    figures = oscillator.measure_ring(time, waves, least_swing=1.0, inverting=[False] * 4)
    assert not figures.oscillates
    assert figures.frequency == 0 and figures.delays == () and figures.edges == ()
    assert "swings 0 V" in figures.flags[0]
    with pytest.raises(MeasureError, match="does not oscillate"):
        figures.frequency_delay()
    with pytest.raises(MeasureError, match="does not oscillate"):
        figures.mean_delay()


def test_swing_just_under_the_least_is_not_an_oscillation():
    time, waves = ring_waves(ramped([10] * 3), ramped([10] * 3), amplitude=0.999)
    assert not oscillator.measure_ring(time, waves, least_swing=1.0).oscillates
    time, waves = ring_waves(ramped([10] * 3), ramped([10] * 3), amplitude=1.001)
    assert oscillator.measure_ring(time, waves, least_swing=1.0).oscillates


@pytest.mark.parametrize("small, large", [(1, 3), (3, 1)])
def test_the_least_swing_is_named_in_both_orders(small, large):
    time, waves = ring_waves(ramped([10] * 5), ramped([10] * 5))
    waves[small] = waves[small] * 0.3
    waves[large] = waves[large] * 0.6
    figures = oscillator.measure_ring(time, waves, least_swing=1.0)
    assert not figures.oscillates
    assert figures.flags[0].startswith(f"stage {small} swings 0.36 V")


def test_fewer_whole_periods_than_the_least():
    period = 60 * PS
    start = 20 * PS
    # marks at start + k T; the first is start-up, and the last needs half a period after it
    enough = start + (oscillator.SKIP_PERIODS + oscillator.LEAST_PERIODS) * period + period / 2 + STEP
    time, waves = ring_waves(ramped([10] * 3), ramped([10] * 3), stop=enough)
    assert oscillator.measure_ring(time, waves, least_swing=1.0).periods == oscillator.LEAST_PERIODS

    short = enough - period / 2
    time, waves = ring_waves(ramped([10] * 3), ramped([10] * 3), stop=short)
    figures = oscillator.measure_ring(time, waves, least_swing=1.0)
    assert not figures.oscillates
    assert "fewer than 3" in figures.flags[0]


def square(time, edges, high=HIGH):
    """Low until the first edge, then toggling at each edge."""
    wave = np.zeros(time.shape)
    level = 0
    for at in edges:
        share = np.clip((time - (at - WIDTH / 2)) / WIDTH, 0.0, 1.0)
        wave += (1 - 2 * level) * share
        level = 1 - level
    return wave * high


@pytest.mark.parametrize("stretch, oscillates", [(1.009, True), (1.011, False)])
def test_period_spread_just_past_the_limit(stretch, oscillates):
    # periods of 100 ps, one of them stretched
    lengths = [100, 100, 100 * stretch, 100, 100, 100]
    rises = np.cumsum([20] + lengths) * PS
    edges = sorted(list(rises) + list(rises + 50 * PS))
    time = np.arange(0, rises[-1] + 80 * PS, STEP)
    first = square(time, edges)
    second = square(time, [edge + 10 * PS for edge in edges])
    third = HIGH - square(time, [edge + 25 * PS for edge in edges])
    figures = oscillator.measure_ring(time, [first, second, third], least_swing=1.0,
                                      inverting=[True, False, True])
    assert figures.oscillates is oscillates
    if not oscillates:
        assert "period varies" in figures.flags[0]


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

def test_garbled_inputs_fail():
    time, waves = ring_waves(ramped([10] * 3), ramped([10] * 3))
    with pytest.raises(MeasureError, match="samples"):
        oscillator.measure_ring(time, [waves[0], waves[1][:-1], waves[2]], least_swing=1.0)
    broken = waves[1].copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        oscillator.measure_ring(time, [waves[0], broken, waves[2]], least_swing=1.0)
    with pytest.raises(MeasureError, match="at least two stages"):
        oscillator.measure_ring(time, [waves[0]], least_swing=1.0)
    with pytest.raises(MeasureError, match="increasing"):
        oscillator.measure_ring(time[::-1], waves, least_swing=1.0)
    with pytest.raises(MeasureError, match="one true or false"):
        oscillator.measure_ring(time, waves, least_swing=1.0, inverting=[True, True])
    with pytest.raises(MeasureError, match="least swing"):
        oscillator.measure_ring(time, waves, least_swing=0)


# ---------------------------------------------------------------------------
# Averages and power
# ---------------------------------------------------------------------------

def test_window_mean_over_whole_periods():
    time = np.linspace(0, 1e-9, 20001)
    values = 2.0 + np.sin(2 * np.pi * 5e9 * time)
    assert oscillator.window_mean(time, values, 0.1e-9, 0.7e-9) == pytest.approx(2.0, abs=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        oscillator.window_mean(time, values, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="outside"):
        oscillator.window_mean(time, values, 0.5e-9, 0.5e-9)


def test_stage_power_by_hand():
    time, waves = ring_waves(ramped([10] * 5), ramped([10] * 5))
    figures = oscillator.measure_ring(time, waves, least_swing=1.0)
    # 1 mA out of a 1.2 V source over 5 stages is 240 uW each
    current = np.full(time.shape, -1e-3)
    assert oscillator.stage_power(time, current, 1.2, figures, 5) == pytest.approx(240e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="delivers"):
        oscillator.stage_power(time, -current, 1.2, figures, 5)


def test_power_of_a_still_ring_is_refused():
    time = np.arange(0, 500, 0.1) * PS
    waves = [np.zeros(time.shape)] * 3
    figures = oscillator.measure_ring(time, waves, least_swing=1.0)
    with pytest.raises(MeasureError, match="does not oscillate"):
        oscillator.stage_power(time, np.full(time.shape, -1e-3), 1.2, figures, 3)
