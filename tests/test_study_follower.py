# ---------------------------------------------------------------------------
# test_study_follower.py      follower current study
# ---------------------------------------------------------------------------

import pytest

from buildcml.cells.stage import (FOLLOWER_CURRENT, THERMAL_VOLTAGE, VBE_FOLLOWER, StageParams, follower_sizes,
                                  follower_vbe, pulldown_resistance)
from buildcml.study import StudyError
from buildcml.study.follower import netlist_for, report, rows_from


def figures(cell_pins, fo1=4.0, fo2=4.5, power=13.9):
    found = {}
    for pin in cell_pins:
        found[f"{pin}_fo1_schematic_ps"] = fo1
        found[f"{pin}_fo2_schematic_ps"] = fo2
        found[f"{pin}_fo1_schematic_power_mW"] = power
    return found


def test_rows_carry_every_input_in_si_units():
    rows = rows_from("cml_and2", 1.5e-3, figures(("A", "B")))
    assert [row.pin for row in rows] == ["A", "B"]
    assert rows[1].fo1 == pytest.approx(4.0e-12)
    assert rows[1].power == pytest.approx(13.9e-3)


def test_a_missing_figure_fails():
    found = figures(("A", "B"))
    del found["B_fo2_schematic_ps"]
    with pytest.raises(StudyError, match="B_fo2_schematic_ps"):
        rows_from("cml_and2", 1e-3, found)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1.0, "4.0"])
def test_a_garbled_figure_fails(bad):
    found = figures(("A", "B"))
    found["A_fo1_schematic_ps"] = bad
    with pytest.raises(StudyError, match="A"):
        rows_from("cml_and2", 1e-3, found)


def test_report_prints_each_row_and_refuses_none():
    text = report(rows_from("cml_and2", 2e-3, figures(("A", "B"), fo1=4.047)))
    assert "cml_and2       2.00 B        4.047" in text
    with pytest.raises(StudyError):
        report([])


def test_vbe_moves_by_the_thermal_voltage_per_neper():
    # hand formula: VBE(I) = VBE(1 mA) + kT/q ln(I / 1 mA); doubling adds 17.9 mV
    assert follower_vbe(FOLLOWER_CURRENT) == VBE_FOLLOWER
    assert follower_vbe(2e-3) - VBE_FOLLOWER == pytest.approx(0.0179, abs=0.0002)
    assert THERMAL_VOLTAGE * 0.6931 == pytest.approx(0.0179, abs=0.0002)


def test_pulldown_halves_when_the_current_doubles():
    # at twice the current the resistance is about half, less for the larger VBE
    one, two = (pulldown_resistance(1, 0.3, current) for current in (1e-3, 2e-3))
    assert two == pytest.approx(one / 2, rel=0.02)
    assert two < one / 2


def test_followers_widen_with_current_and_the_level_diode_does_not():
    low, high = (follower_sizes(StageParams(follower_current=current)) for current in (1e-3, 2e-3))
    assert high.level2.w > low.level2.w and high.level3.w > low.level3.w
    assert high.diode == low.diode


@pytest.mark.parametrize("bad", [0.0, -1e-3, float("inf")])
def test_a_bad_follower_current_fails(bad):
    with pytest.raises(ValueError, match="follower_current"):
        StageParams(follower_current=bad)


def test_study_netlist_carries_the_current(tmp_path):
    text = netlist_for("cml_and2", 2e-3, tmp_path).read_text()
    size = follower_sizes(StageParams(follower_current=2e-3)).level2
    assert f"w='{size.w:g}u' l='{size.l:g}u'" in text
