# ---------------------------------------------------------------------------
# test_measure.py             crossing, delay and swing measurement
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from buildcml import measure

CASES = Path(__file__).parent / "cases"

PS = 1e-12
HIGH = 3.95
LOW = 3.65
EDGES = measure.Edges(rise=60 * PS, fall=200 * PS, stop=340 * PS, settle=20 * PS)
TIME = np.arange(0, 340.01, 0.05) * PS


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def ramp(time, start, width, first, second):
    """A straight edge from first to second, starting at start."""
    share = np.clip((time - start) / width, 0.0, 1.0)
    return first + (second - first) * share


def pulse(rise_at, fall_at, rise_width=10 * PS, fall_width=10 * PS, high=HIGH, low=LOW, inverted=False):
    """Low, up at rise_at, down at fall_at; inverted is high, down, then up."""
    up = ramp(TIME, rise_at, rise_width, 0.0, 1.0)
    down = ramp(TIME, fall_at, fall_width, 0.0, 1.0)
    share = up - down
    if inverted:
        share = 1.0 - share
    return low + (high - low) * share


def stage_table(y_rise=2.0, y_fall=2.5, yn_rise=2.2, yn_fall=2.8):
    """Inputs switch at 60 and 200 ps; each output edge lags by the given ps."""
    start_rise, start_fall = 60 * PS, 200 * PS
    return {
        "time": TIME,
        "d":    pulse(start_rise, start_fall),
        "dn":   pulse(start_rise, start_fall, inverted=True),
        "y":    pulse(start_rise + y_rise * PS, start_fall + y_fall * PS),
        "yn":   pulse(start_rise + yn_fall * PS, start_fall + yn_rise * PS, inverted=True),
    }


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossing_of_a_ramp_is_exact():
    # 3.65 V to 3.95 V over 10 ps from 60 ps: 3.80 V is crossed at 65 ps
    wave = pulse(60 * PS, 200 * PS)
    assert measure.crossing(TIME, wave, 3.80, "rise", 0, EDGES.stop) == pytest.approx(65 * PS, abs=1e-16)
    assert measure.crossing(TIME, wave, 3.80, "fall", 0, EDGES.stop) == pytest.approx(205 * PS, abs=1e-16)


def test_crossing_level_is_honoured():
    # a quarter of the way up is crossed 2.5 ps into the edge, not 5
    wave = pulse(60 * PS, 200 * PS)
    assert measure.crossing(TIME, wave, 3.725, "rise", 0, EDGES.stop) == pytest.approx(62.5 * PS, abs=1e-16)


def test_crossing_outside_the_window_fails():
    wave = pulse(60 * PS, 200 * PS)
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.crossing(TIME, wave, 3.80, "rise", 100 * PS, 190 * PS)


def test_crossing_of_an_unknown_sense_fails():
    with pytest.raises(measure.MeasureError, match="unknown sense"):
        measure.crossing(TIME, pulse(60 * PS, 200 * PS), 3.80, "up", 0, EDGES.stop)


def test_settled_window_without_samples_fails():
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.settled(TIME, pulse(60 * PS, 200 * PS), 400 * PS, 500 * PS)


# ---------------------------------------------------------------------------
# Stage delays
# ---------------------------------------------------------------------------

def test_stage_delays_match_the_built_lags():
    table = stage_table()
    delays = measure.stage_delays(table, ("d", "dn"), ("y", "yn"), EDGES)
    assert delays.single[("y", "rise")] == pytest.approx(2.0 * PS, abs=1e-15)
    assert delays.single[("y", "fall")] == pytest.approx(2.5 * PS, abs=1e-15)
    assert delays.single[("yn", "rise")] == pytest.approx(2.2 * PS, abs=1e-15)
    assert delays.single[("yn", "fall")] == pytest.approx(2.8 * PS, abs=1e-15)


def test_differential_delay_matches_a_hand_value():
    # Y rises 2.0 ps late and Y_N falls 2.8 ps late, both with 10 ps ramps;
    # the difference y - yn crosses zero where both have moved 5.4 ps, so
    # 5 + 2.4 = 7.4 ps after the inputs cross at 65 ps: a 2.4 ps delay.
    table = stage_table()
    delays = measure.stage_delays(table, ("d", "dn"), ("y", "yn"), EDGES)
    assert delays.differential["rise"] == pytest.approx(2.4 * PS, abs=1e-15)


def test_worst_is_the_largest_in_either_order():
    slow_y = measure.stage_delays(stage_table(y_fall=3.4, yn_fall=2.8), ("d", "dn"), ("y", "yn"), EDGES)
    slow_yn = measure.stage_delays(stage_table(y_fall=2.8, yn_fall=3.4), ("d", "dn"), ("y", "yn"), EDGES)
    assert slow_y.worst() == (("y", "fall"), pytest.approx(3.4 * PS, abs=1e-15))
    assert slow_yn.worst() == (("yn", "fall"), pytest.approx(3.4 * PS, abs=1e-15))


def test_swapped_inputs_are_not_read_as_a_delay():
    # with the complement input named as the true one, the output edge that
    # follows it has the wrong sense and the window holds no such crossing
    table = stage_table()
    with pytest.raises(measure.MeasureError):
        measure.stage_delays(table, ("dn", "d"), ("y", "yn"), EDGES)


def test_inverting_stage_reads_the_other_sense():
    table = stage_table()
    table["y"], table["yn"] = table["yn"], table["y"]
    delays = measure.stage_delays(table, ("d", "dn"), ("y", "yn"), EDGES, inverting=True)
    assert delays.single[("y", "fall")] == pytest.approx(2.8 * PS, abs=1e-15)
    assert delays.single[("yn", "rise")] == pytest.approx(2.0 * PS, abs=1e-15)


def test_swing_of_each_output_and_its_range():
    table = stage_table()
    table["yn"] = pulse(62.8 * PS, 202.2 * PS, inverted=True, low=HIGH - 0.25)
    delays = measure.stage_delays(table, ("d", "dn"), ("y", "yn"), EDGES)
    assert delays.swing["y"] == pytest.approx(0.30)
    assert delays.swing["yn"] == pytest.approx(0.25)
    assert delays.swing_range() == (pytest.approx(0.25), pytest.approx(0.30))


def test_output_that_does_not_switch_fails():
    table = stage_table()
    table["y"] = np.full_like(TIME, HIGH)
    with pytest.raises(measure.MeasureError, match="does not switch"):
        measure.stage_delays(table, ("d", "dn"), ("y", "yn"), EDGES)


# ---------------------------------------------------------------------------
# Waveform tables
# ---------------------------------------------------------------------------

def test_table_columns_are_read(tmp_path):
    path = tmp_path / "stage.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 1.5 2.5\n")
    table = measure.read_table(path, ["v(a)", "v(b)"])
    assert list(table["v(b)"]) == [2.0, 2.5]


@pytest.mark.parametrize("case, message", [
    ("measure_garbled.txt",  "garbled value"),
    ("measure_columns.txt",  "columns"),
    ("measure_short.txt",    "values, expected"),
    ("measure_backward.txt", "does not increase"),
    ("measure_nan.txt",      "not finite"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(CASES / case, ["v(a)", "v(b)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform table"):
        measure.read_table(tmp_path / "none.txt", ["v(a)"])
