# ---------------------------------------------------------------------------
# test_char.py                characterisation arcs and edge measurement
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from buildcml import char, edges, kit, liberty
from buildcml.errors import BuildError

PS = 1e-12
FF = 1e-15
HIGH = 3.95
LOW = 3.66
LEVELS = edges.Levels(LOW, HIGH)
TIME = np.arange(0, 400.001, 0.05) * PS
ROOT = Path(__file__).resolve().parents[1]


def ramp(start, width, first, second):
    share = np.clip((TIME - start) / width, 0.0, 1.0)
    return first + (second - first) * share


def pulse(up_at, down_at, up_width, down_width, inverted=False):
    share = ramp(up_at, up_width, 0.0, 1.0) - ramp(down_at, down_width, 0.0, 1.0)
    if inverted:
        share = 1.0 - share
    return LOW + (HIGH - LOW) * share


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

def test_arcs_of_each_gate_by_hand():
    assert char.arcs("cml_buf_x1") == [char.Arc("cml_buf_x1", "A", (), True)]
    assert char.arcs("cml_and2") == [char.Arc("cml_and2", "A", (("B", 1),), True),
                                     char.Arc("cml_and2", "B", (("A", 1),), True)]
    aoi = char.arcs("cml_aoi21")
    assert [arc.name for arc in aoi] == ["A1_A21_B0", "A2_A11_B0", "B_A10_A20", "B_A10_A21", "B_A11_A20"]
    assert not any(arc.positive for arc in aoi)


def test_unknown_cell_is_refused():
    with pytest.raises(char.CharError):
        char.arcs("nokit_inv")


def test_output_senses_follow_the_arc():
    positive, negative = char.arcs("cml_buf_x1")[0], char.arcs("cml_aoi21")[0]
    assert char.senses(positive, "rise") == ("rise", "fall")
    assert char.senses(negative, "rise") == ("fall", "rise")
    assert char.senses(negative, "fall") == ("rise", "fall")


# ---------------------------------------------------------------------------
# Edges of a synthetic point
# ---------------------------------------------------------------------------

# The true input is a 10 ps ramp from 20 ps in each of the two runs, so its
# 50% point is at 25 ps. Each output edge is a straight ramp with its own
# start and length, so every delay and transition is known.
TIMING = char.Timing(6 * PS)
START = 20 * PS


def edge(at, width, rising):
    share = ramp(at, width, 0.0, 1.0)
    return LOW + (HIGH - LOW) * (share if rising else 1.0 - share)


def synthetic(positive=True):
    assert char.ramp(TIMING.slew) == pytest.approx(10 * PS)
    assert (TIMING.start, TIMING.stop) == (START, pytest.approx(190 * PS))
    current = np.zeros_like(TIME)
    tables = {}
    # At the input rise, Y rises 3 ps late over 5 ps and Y_N falls 4 ps
    # late over 2 ps. At the input fall, Y falls 6 ps late over 8 ps and
    # Y_N rises 7 ps late over 10 ps.
    for stimulus, y_at, y_width, y_n_at, y_n_width in (("rise", 28, 5, 29, 2), ("fall", 31, 8, 32, 10)):
        rising = stimulus == "rise"
        true_in = edge(START, 10 * PS, rising)
        y = edge((y_at - y_width / 2) * PS, y_width * PS, rising == positive)
        y_n = edge((y_n_at - y_n_width / 2) * PS, y_n_width * PS, rising != positive)
        tables[stimulus] = {"time": TIME, "v(a)": true_in, "v(a_n)": HIGH + LOW - true_in, "v(y)": y,
                            "v(y_n)": y_n, "i(va)": current, "i(va_n)": current}
    return tables


def test_point_delays_and_transitions_by_hand():
    arc = char.Arc("cml_buf_x1", "A", (), True)
    found, differential, _ = char.point_figures(arc, synthetic(), LEVELS, TIMING)
    expected = {
        ("Y", "rise", "delay"): 3.0, ("Y", "rise", "transition"): 0.6 * 5,
        ("Y", "fall", "delay"): 6.0, ("Y", "fall", "transition"): 0.6 * 8,
        ("Y_N", "fall", "delay"): 4.0, ("Y_N", "fall", "transition"): 0.6 * 2,
        ("Y_N", "rise", "delay"): 7.0, ("Y_N", "rise", "transition"): 0.6 * 10,
    }
    assert set(found) == set(expected)
    for key, picoseconds in expected.items():
        assert found[key] / PS == pytest.approx(picoseconds, abs=0.01), key


def test_differential_crossing_by_hand():
    # Y rises over 5 ps from 25.5 ps and Y_N falls over 2 ps from 28 ps, so
    # (t - 25.5) / 5 = 1 - (t - 28) / 2 at t = 201 / 7 ps, against the
    # input pair's crossing at 25 ps.
    arc = char.Arc("cml_buf_x1", "A", (), True)
    _, differential, _ = char.point_figures(arc, synthetic(), LEVELS, TIMING)
    assert differential["rise"] / PS == pytest.approx(201 / 7 - 25, abs=0.01)
    # Y falls over 8 ps from 27 ps and Y_N rises over 10 ps from 27 ps, so
    # 1 - u / 8 = u / 10 at u = 40 / 9 ps.
    assert differential["fall"] / PS == pytest.approx(27 + 40 / 9 - 25, abs=0.01)


def test_transition_runs_on_the_edge_as_made():
    # Y rises over 5 ps as before, but only from 3.70 V to 3.94 V: its 20%
    # and 80% points are those of its own 240 mV, still 3 ps apart, while
    # the delay is read at 3.805 V, the middle of the pseudo-ground swing.
    arc = char.Arc("cml_buf_x1", "A", (), True)
    tables = synthetic()
    share = (tables["rise"]["v(y)"] - LOW) / (HIGH - LOW)
    tables["rise"]["v(y)"] = 3.70 + 0.24 * share
    found, _, _ = char.point_figures(arc, tables, LEVELS, TIMING)
    assert found[("Y", "rise", "transition")] / PS == pytest.approx(3.0, abs=0.01)
    # 3.805 V is 105 / 240 of the way up the 5 ps ramp from 25.5 ps
    assert found[("Y", "rise", "delay")] / PS == pytest.approx(25.5 + 5 * 105 / 240 - 25, abs=0.01)


@pytest.mark.parametrize("moved, refused", [(0.144, True), (0.146, False)])
def test_an_output_that_hardly_moves_is_refused(moved, refused):
    # Half of the 290 mV swing is 145 mV. Y moves about the middle of the
    # swing, so that its edge can be read either way.
    arc = char.Arc("cml_buf_x1", "A", (), True)
    tables = synthetic()
    share = (tables["rise"]["v(y)"] - LOW) / (HIGH - LOW)
    tables["rise"]["v(y)"] = LEVELS.at(0.5) + (share - 0.5) * moved
    if refused:
        with pytest.raises(edges.EdgeError, match="under half"):
            char.point_figures(arc, tables, LEVELS, TIMING)
    else:
        char.point_figures(arc, tables, LEVELS, TIMING)


def test_inverting_arc_measures_the_other_edges():
    arc = char.Arc("cml_aoi21", "B", (("A1", 0), ("A2", 0)), False)
    tables = {stimulus: {name.replace("a", "b"): values for name, values in table.items()}
              for stimulus, table in synthetic(positive=False).items()}
    found, _, _ = char.point_figures(arc, tables, LEVELS, TIMING)
    # Y now falls at the input rise, 3 ps late, and rises at the input fall.
    assert found[("Y", "fall", "delay")] / PS == pytest.approx(3.0, abs=0.01)
    assert found[("Y", "rise", "delay")] / PS == pytest.approx(6.0, abs=0.01)


def test_swapped_sense_finds_no_edge():
    arc = char.Arc("cml_buf_x1", "A", (), False)
    with pytest.raises(BuildError):
        char.point_figures(arc, synthetic(positive=True), LEVELS, TIMING)


def test_input_capacitance_from_charge_by_hand():
    arc = char.Arc("cml_buf_x1", "A", (), True)
    tables = synthetic()
    # 2.9 fC into A over the rise, on top of 3 uA of base current after it
    spike = np.where((TIME > 21 * PS) & (TIME < 23 * PS), -2.9e-15 / (2 * PS), 0.0)
    tables["rise"]["i(va)"] = spike - 3e-6 * (TIME > 22 * PS)
    _, _, charges = char.point_figures(arc, tables, LEVELS, TIMING)
    assert charges[("A", "rise")] / FF == pytest.approx(2.9e-15 / 0.29 / FF, rel=0.03)


def test_input_swing_of_its_own_by_hand():
    # cml_obuf takes a 400 mV input ramp here against 290 mV outputs. Its
    # 50% point at 3.75 V is still at 25 ps; the outputs' middle, 3.805 V,
    # would be 1.375 ps later. Charge is taken over the input's 400 mV.
    arc = char.Arc("cml_obuf", "A", (), True)
    tables = synthetic()
    own = edges.Levels(3.55, HIGH)
    for table in tables.values():
        share = (table["v(a)"] - LOW) / (HIGH - LOW)
        table["v(a)"] = own.low + own.swing * share
        table["v(a_n)"] = HIGH + own.low - table["v(a)"]
    spike = np.where((TIME > 21 * PS) & (TIME < 23 * PS), -4.0e-15 / (2 * PS), 0.0)
    tables["rise"]["i(va)"] = spike
    found, _, charges = char.point_figures(arc, tables, LEVELS, TIMING, own)
    assert found[("Y", "rise", "delay")] / PS == pytest.approx(3.0, abs=0.01)
    assert found[("Y_N", "rise", "delay")] / PS == pytest.approx(7.0, abs=0.01)
    assert charges[("A", "rise")] / FF == pytest.approx(10.0, rel=0.03)

    wrong, _, _ = char.point_figures(arc, tables, LEVELS, TIMING)
    assert wrong[("Y", "rise", "delay")] / PS == pytest.approx(3.0 - 1.375, abs=0.01)


def test_buffer_arc_and_driver():
    assert char.arcs("cml_obuf") == [char.Arc("cml_obuf", "A", (), True)]
    assert char.DRIVEN_BY == {"cml_obuf": "cml_buf_x1"}
    assert set(char.DRIVEN_BY.values()) <= set(char.GATES)


def test_levels_refuse_high_below_low():
    with pytest.raises(edges.EdgeError):
        edges.Levels(3.95, 3.66)
    with pytest.raises(edges.EdgeError):
        edges.Levels(float("nan"), 3.95)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def write_points(folder, tables, count):
    vectors = ["v(a)", "v(a_n)", "v(y)", "v(y_n)", "i(va)", "i(va_n)"]
    files = []
    for index in range(count):
        names = {}
        for stimulus, table in tables.items():
            path = Path(folder) / f"point{index}_{stimulus}.txt"
            columns = [table["time"], *(table[name] for name in vectors)]
            lines = [" ".join(["time", *vectors])]
            lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
            path.write_text("\n".join(lines) + "\n")
            names[stimulus] = path.name
        files.append(names)
    return vectors, files


def test_missing_waveform_file_fails(tmp_path):
    arc = char.Arc("cml_buf_x1", "A", (), True)
    vectors, files = write_points(tmp_path, synthetic(), 1)
    files += [{"rise": f"point{index}_rise.txt", "fall": f"point{index}_fall.txt"}
              for index in range(1, len(char.grid()))]
    with pytest.raises(char.CharError, match="no waveform table"):
        char.read_arc(arc, tmp_path, vectors, files, LEVELS, "typ")


def test_garbled_waveform_file_fails(tmp_path):
    arc = char.Arc("cml_buf_x1", "A", (), True)
    vectors, files = write_points(tmp_path, synthetic(), 1)
    path = tmp_path / files[0]["fall"]
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(char.CharError, match="garbled"):
        char.read_arc(arc, tmp_path, vectors, [files[0]] * len(char.grid()), LEVELS, "typ")


def test_too_few_waveform_files_fail(tmp_path):
    arc = char.Arc("cml_buf_x1", "A", (), True)
    vectors, files = write_points(tmp_path, synthetic(), 1)
    with pytest.raises(char.CharError, match="waveform files"):
        char.read_arc(arc, tmp_path, vectors, files, LEVELS, "typ")


# ---------------------------------------------------------------------------
# Side states and levels
# ---------------------------------------------------------------------------

def result_with(arc, value):
    result = char.ArcResult(arc)
    result.single[("Y", "rise", "delay")] = np.full((4, 4), value)
    return result


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_slowest_side_state_in_either_order(order):
    arcs = char.arcs("cml_aoi21")[2:4]
    results = [result_with(arc, value) for arc, value in zip(arcs, order)]
    results[0].single[("Y", "rise", "delay")][0, 0] = 5.0
    table = char.slowest(results, ("Y", "rise", "delay"))
    assert table[0, 0] == 5.0
    assert table[1, 1] == 2.0


def point(vector, y, y_n):
    return char.Point(vector, {"Y": y, "Y_N": y_n}, 1.14, 5e-3)


def test_outputs_just_past_half_a_swing_apart_are_refused():
    short = char.Operating("cml_buf_x1", "typ", HIGH, (point((0,), HIGH - 0.149, HIGH), point((1,), HIGH, HIGH - 0.2)))
    with pytest.raises(char.CharError, match="only 149"):
        char.check_levels(short)
    enough = char.Operating("cml_buf_x1", "typ", HIGH, (point((0,), HIGH - 0.151, HIGH), point((1,), HIGH, HIGH - 0.2)))
    char.check_levels(enough)


def test_wrong_logic_level_is_refused():
    wrong = char.Operating("cml_buf_x1", "typ", HIGH, (point((0,), HIGH, HIGH - 0.29), point((1,), HIGH, HIGH - 0.29)))
    with pytest.raises(char.CharError):
        char.check_levels(wrong)


def test_pseudo_ground_is_the_mean_low_level():
    levels = char.Operating("cml_buf_x1", "typ", HIGH, (point((0,), 3.60, HIGH), point((1,), HIGH, 3.70)))
    assert levels.low == pytest.approx(3.65)
    assert levels.swing == pytest.approx(0.30)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_arc_deck_runs_every_point_in_one_process(tmp_path):
    (tmp_path / "cml_aoi21.spice").write_text(".subckt cml_aoi21 A1 A1_N A2 A2_N B B_N Y Y_N VB VCC VEE\n.ends\n")
    (tmp_path / "cml_bias.spice").write_text(".subckt cml_bias VB VCC VEE\n.ends\n")
    arc = char.arcs("cml_aoi21")[2]
    text, _, files = char.arc_deck(arc, tmp_path, kit.corner("typ"), 3.66)
    assert text.count("\ntran ") == 2 * len(char.grid()) == 2 * len(files) == 32
    assert "xdut a1 a1_n a2 a2_n b b_n y y_n vb vcc 0 cml_aoi21" in text
    # the held inputs sit at their levels, A1 and A2 low
    assert "va1 a1 0 3.66" in text and "va1_n a1_n 0 3.95" in text


def test_deck_needs_its_netlists(tmp_path):
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.arc_deck(char.arcs("cml_buf_x1")[0], tmp_path, kit.corner("typ"), 3.66)


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch, broken):
    (tmp_path / "cml_buf_x1.spice").write_text(".subckt cml_buf_x1 A A_N Y Y_N VB VCC VEE\n.ends\n")
    (tmp_path / "cml_bias.spice").write_text(".subckt cml_bias VB VCC VEE\n.ends\n")
    lines = ["p0_y = 3.66", "p0_y_n = 3.95", "p0_vb = 1.14", "p0_power = 5.5e-3",
             "p1_y = 3.95", "p1_y_n = 3.66", "p1_vb = 1.14", "p1_power = 5.5e-3"]
    lines[5] = "p1_y_n = 3.6x" if broken == "garbled" else ""
    monkeypatch.setattr(char.spice, "run", lambda *args, **kwargs: "\n".join(lines))
    with pytest.raises(BuildError, match=broken):
        char.operating("cml_buf_x1", tmp_path, kit.corner("typ"), tmp_path / "op")
