# ---------------------------------------------------------------------------
# test_sweep.py               tail-current sweep logic and swing bound
# ---------------------------------------------------------------------------

import math
import re
import threading
from pathlib import Path

import pytest

from buildcml import kit, sweep
from buildcml.errors import BuildError
from buildcml.spice import SpiceError

ROOT = Path(__file__).parent.parent
GRID = (0.90, 0.96, 1.02, 1.08, 1.14, 1.20)


# ---------------------------------------------------------------------------
# Made-up rings
# ---------------------------------------------------------------------------

def current_of(vb):
    """A tail current that rises 5 mA per volt of VB above 0.82 V."""
    return max(vb - 0.82, 0.0) * 5e-3


class Ring:
    """f against tail current with a normal mode above jump_at and a higher one below, until it stops."""

    def __init__(self, jump_at=0.75e-3, stop_at=0.2e-3, ratio=1.8, hysteresis=0.0, fail_at=None):
        self.jump_at, self.stop_at, self.ratio = jump_at, stop_at, ratio
        self.hysteresis = hysteresis
        self.fail_at = fail_at
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, vb, start):
        with self.lock:
            self.calls.append((vb, start))
        if self.fail_at is not None and math.isclose(vb, self.fail_at):
            raise SpiceError(f"ngspice failed at VB {vb}")
        current = current_of(vb)
        normal = 8e9 + 2e12 * current
        # a ring started from three transitions keeps the higher mode
        # up to a higher current
        jump_at = self.jump_at + (self.hysteresis if start == 3 else 0.0)
        if current < self.stop_at:
            return sweep.Point(vb, start, sweep.STILL, current=current, swing=0.001)
        if current < jump_at and self.ratio:
            return sweep.Point(vb, start, sweep.HIGHER, normal * self.ratio, 3, current, 0.2 * current * 200)
        return sweep.Point(vb, start, sweep.NORMAL, normal, 1, current, current * 200)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def test_jump_is_bisected_to_the_grid_step_over_two_to_the_steps():
    made_up = Ring()
    result = sweep.sweep(made_up, GRID, steps=4, workers=2)
    jump_vb = 0.82 + 0.75e-3 / 5e-3
    for start in sweep.STARTS:
        found = result.edges[start]
        assert found.jump
        assert found.above.vb >= jump_vb > found.below.vb
        assert found.above.vb - found.below.vb == pytest.approx(0.06 / 16)
        assert found.ratio == pytest.approx(1.8 * (8e9 + 2e12 * found.below.current) /
                                            (8e9 + 2e12 * found.above.current))
    assert len(made_up.calls) == len(GRID) * 2 + 4 * 2
    assert len(result.points) == len(made_up.calls)


@pytest.mark.parametrize("order", [GRID, GRID[::-1], (1.08, 0.90, 1.20, 0.96, 1.14, 1.02)])
def test_grid_in_any_order_gives_the_same_edge(order):
    result = sweep.sweep(Ring(), order, steps=3, workers=1)
    reference = sweep.sweep(Ring(), GRID, steps=3, workers=1)
    for start in sweep.STARTS:
        assert result.edges[start] == reference.edges[start]


def test_edge_is_the_same_from_points_in_either_order():
    points = [Ring()(vb, 1) for vb in GRID]
    forward, backward = sweep.edge(points), sweep.edge(points[::-1])
    assert forward == backward
    assert forward.above.vb == pytest.approx(1.02) and forward.below.vb == pytest.approx(0.96)


def test_hysteresis_gives_each_start_its_own_edge_and_the_higher_threshold():
    result = sweep.sweep(Ring(hysteresis=0.3e-3), GRID, steps=4, workers=2)
    one, three = result.edges[1], result.edges[3]
    assert three.above.current > one.above.current
    found = sweep.figures(result, kit.corner("typ"), 48.52, 9.0)
    assert found["threshold_mA"] == pytest.approx(three.above.current * 1e3)
    assert found["start1_normal_min_mA"] == pytest.approx(one.above.current * 1e3)


def test_higher_mode_above_the_normal_one_is_not_the_jump():
    # A ring started from three transitions can keep three edges at high
    # current; the edge is where the normal mode ends going down.
    def run(vb, start):
        point = Ring()(vb, start)
        if start == 3 and vb > 1.15:
            return sweep.Point(vb, start, sweep.HIGHER, 3e10, 3, current_of(vb), 0.3)
        return point
    result = sweep.sweep(run, GRID, steps=2, workers=1)
    assert result.edges[3].above.vb < 1.15 and result.edges[3].below.state == sweep.HIGHER
    assert result.edges[3].above.vb >= 0.82 + 0.15


# ---------------------------------------------------------------------------
# No jump and failures
# ---------------------------------------------------------------------------

def test_no_jump_reports_where_the_ring_stops():
    result = sweep.sweep(Ring(ratio=0, stop_at=0.5e-3), GRID, steps=4, workers=2)
    found = sweep.figures(result, kit.corner("typ"), 48.52, 9.0)
    assert found["jump"] == 0 and "threshold_mA" not in found
    for start in sweep.STARTS:
        assert result.edges[start].below.state == sweep.STILL
        assert found[f"start{start}_normal_min_mA"] == pytest.approx(result.edges[start].above.current * 1e3)
    lines = sweep.report_lines("title", result, kit.corner("typ"), 48.52, 9.0, found, 1.4e-9)
    assert "no jump to a higher mode was seen" in lines
    assert any("the ring does not oscillate" in line for line in lines)


def test_normal_mode_over_the_whole_grid_has_no_edge():
    result = sweep.sweep(Ring(jump_at=0.0, stop_at=0.0), GRID, steps=4, workers=2)
    assert result.edges == {1: None, 3: None}
    found = sweep.figures(result, kit.corner("typ"), 48.52, 9.0)
    assert found == {"jump": 0}
    lines = sweep.report_lines("title", result, kit.corner("typ"), 48.52, 9.0, found, 1.4e-9)
    assert any("no edge of the normal mode on the grid (states seen: normal)" in line for line in lines)


@pytest.mark.parametrize("fail_at", [GRID[2], (1.02 + 0.96) / 2])
def test_a_failed_run_fails_the_sweep(fail_at):
    with pytest.raises(SpiceError, match="ngspice failed"):
        sweep.sweep(Ring(fail_at=fail_at), GRID, steps=4, workers=2)


def test_a_run_that_answers_for_another_point_fails():
    with pytest.raises(BuildError, match="returned"):
        sweep.sweep(lambda vb, start: Ring()(vb + 0.01, start), GRID, steps=1, workers=1)


@pytest.mark.parametrize("grid, steps, message", [((1.0,), 3, "two VB values"), (GRID, -1, "steps")])
def test_bad_grids_are_refused(grid, steps, message):
    with pytest.raises(BuildError, match=message):
        sweep.sweep(Ring(), grid, steps=steps)


def test_grid_outside_the_supply_is_refused():
    with pytest.raises(BuildError, match="4.1"):
        sweep.check_grid((0.9, 4.1), 3.95)


def test_unsettled_point_stops_the_normal_mode_and_is_reported():
    def run(vb, start):
        if math.isclose(vb, 0.96):
            return sweep.Point(vb, start, sweep.UNSETTLED, note="stage periods differ by 1%")
        return Ring(ratio=0, stop_at=0.5e-3)(vb, start)
    result = sweep.sweep(run, GRID, steps=0, workers=1)
    assert result.edges[1].below.state == sweep.UNSETTLED
    lines = sweep.report_lines("title", result, kit.corner("typ"), 48.52, 9.0,
                               sweep.figures(result, kit.corner("typ"), 48.52, 9.0), 1.4e-9)
    assert any("has not settled" in line for line in lines)


# ---------------------------------------------------------------------------
# Swing bound
# ---------------------------------------------------------------------------

def test_bound_matches_a_hand_value():
    # kT/q at 300.15 K is 25.865 mV; 6 (25.865 mV + 48.52 ohm x 1 mA) = 446.3 mV
    assert sweep.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert sweep.swing_bound(27, 48.52, 1e-3) == pytest.approx(0.4463, rel=1e-3)
    assert sweep.emitter_resistance("typ") == pytest.approx(20 + 28.52)


def test_bound_grows_with_current_and_temperature():
    assert sweep.swing_bound(27, 48.52, 1.2e-3) > sweep.swing_bound(27, 48.52, 1.0e-3)
    assert sweep.swing_bound(100, 48.52, 1e-3) > sweep.swing_bound(27, 48.52, 1e-3)


def test_unknown_hbt_corner_has_no_emitter_resistance():
    with pytest.raises(BuildError, match="nokit"):
        sweep.emitter_resistance("nokit")


def test_device_emitter_resistance_is_the_kit_models():
    models = kit.model_dir()
    text = (models / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    match = re.search(r"\+\s*re\s*=\s*'([\d.E+-]+)\*\(4/Nx\)\*\*1\*vbic_re'", text)
    assert match, "re of npn13G2 not found in the kit's model"
    assert float(match.group(1)) * 4 == pytest.approx(sweep.DEVICE_RE)

    corners = (models / "cornerHBT.lib").read_text(encoding="latin-1")
    for name, factor in sweep.VBIC_RE.items():
        section = re.search(rf"\.LIB hbt_{name}\n(.*?)\.ENDL hbt_{name}", corners, re.S)
        assert section, f"no hbt_{name} section"
        value = re.search(r"\.param vbic_re = ([\d.]+)", section.group(1))
        assert value and float(value.group(1)) == pytest.approx(factor)


def test_figures_carry_the_bound_at_the_threshold():
    result = sweep.sweep(Ring(), GRID, steps=4, workers=2)
    found = sweep.figures(result, kit.corner("typ"), 48.52, 9.0)
    current = found["threshold_mA"] * 1e-3
    assert found["swing_bound_mV"] == pytest.approx(sweep.swing_bound(27, 48.52, current) * 1e3)
    assert found["swing_bound_wired_mV"] == pytest.approx(sweep.swing_bound(27, 57.52, current) * 1e3)
    assert found["jump"] == 1 and found["jump_ratio"] > 1.5


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["sweep", "cml_and2"], "not a buffer"),
    (["sweep", "cml_buf_x1", "--grid", "0.9", "5.0"], "5 V lies outside"),
    (["sweep", "cml_buf_x1", "--layout", "--gds", "nowhere"], "cml_ring17 is not built"),
    (["sweep", "cml_buf_x1", "--corner", "nocorner"], "unknown corner"),
])
def test_sweep_command_refuses_in_one_line(arguments, message, capsys, monkeypatch, tmp_path):
    from buildcml import cli
    monkeypatch.chdir(ROOT)
    status = cli.main(arguments + ["--runs", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1
    assert error.startswith("buildcml: ") and message in error and len(error.strip().splitlines()) == 1
