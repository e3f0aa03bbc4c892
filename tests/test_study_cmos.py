# ---------------------------------------------------------------------------
# test_study_cmos.py          sg13g2_inv_1 and sg13g2_and2_1 rings
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from buildcml import kit
from buildcml.measure import MeasureError
from buildcml.study import AGREEMENT, StudyError, cmos, gap, npn
from buildcml.study.oscillator import RingFigures

from test_study_oscillator import ring_waves

CASES = Path(__file__).parent / "cases"
PS = 1e-12

SMALL = cmos.Bench("small", "three-stage ring", 1e-9, ("n0", "n1", "n2"), (True,) * 3, (("vdd", 3),), ())


# ---------------------------------------------------------------------------
# Supply
# ---------------------------------------------------------------------------

def test_nominal_supply_of_the_kit():
    assert cmos.nominal_supply() == 1.2
    assert kit.stdcell_liberty().name == "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.mark.parametrize("case, message", [("study_liberty_twice.lib", "2 nom_voltage lines"),
                                           ("study_liberty_garbled.lib", "not a number"),
                                           ("study_liberty_missing.lib", "no standard-cell Liberty")])
def test_garbled_or_missing_liberty_fails(case, message):
    with pytest.raises(StudyError, match=message):
        cmos.nominal_supply(CASES / case)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_inverter_ring_is_closed():
    text, vectors = cmos.ring_deck(cmos.inverter_ring(), 1.2, "ring.txt")
    lines = text.splitlines()
    assert kit.mos_lib_line("mos_tt") in lines and ".temp 27" in lines and ".param vdd=1.2" in lines
    assert sum(line.startswith("x") and line.endswith("sg13g2_inv_1") for line in lines) == 17
    assert "x0 n0 n16 vdd 0 sg13g2_inv_1" in lines
    assert ".ic v(n0)=0" in lines
    assert vectors[-1] == "i(vdd)" and len(vectors) == 18


def test_and_ring_is_closed_through_one_inverter():
    text, vectors = cmos.ring_deck(cmos.and_ring(), 1.2, "ring.txt")
    lines = text.splitlines()
    gates = [line for line in lines if line.startswith("x") and line.endswith("sg13g2_and2_1")]
    assert len(gates) == 17
    # A takes the ring, B is held at the supply
    assert all(line.split()[3] == "vdd" for line in gates)
    assert "x1 n1 n0 vdd vdd 0 sg13g2_and2_1" in lines
    assert "xinv n0 n17 vinv 0 sg13g2_inv_1" in lines
    assert vectors[-2:] == ["i(vdd)", "i(vinv)"]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def write_table(path, time, waves, current):
    columns = [time, *waves, current]
    lines = [" time v(n0) v(n1) v(n2) i(vdd)"]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_ring_table_by_hand(tmp_path):
    time, waves = ring_waves([10 * PS] * 3, [12 * PS] * 3)
    write_table(tmp_path / "ring.txt", time, waves, np.full(time.shape, -1e-3))
    result = cmos.read_ring(SMALL, tmp_path / "ring.txt", 1.2)
    assert result.figures.frequency == pytest.approx(1 / (66 * PS), rel=1e-6)
    assert result.figures.mean_delay() == pytest.approx(11 * PS, rel=1e-6)
    # 1 mA from 1.2 V shared by three stages
    assert result.power["vdd"] == pytest.approx(400e-6, rel=1e-9)


@pytest.mark.parametrize("case, message", [("study_ring_garbled.txt", "garbled"),
                                           ("study_ring_columns.txt", "columns"),
                                           ("study_ring_missing.txt", "no waveform table")])
def test_garbled_or_missing_ring_table_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        cmos.read_ring(SMALL, CASES / case, 1.2)


def still_result(bench):
    return cmos.RingResult(bench, RingFigures(0.0, 0, 0.0, 0.0, (), (), ("stage 0 swings 0 V",)), {})


def test_still_rings_give_zero_and_no_delay():
    cml = npn.WorkingPoint(0.6, 0.9, 0.3, 5.9e-3)
    context = cmos.Context(1.2, still_result(cmos.inverter_ring()), still_result(cmos.and_ring()),
                           cmos.ChainResult(26 * PS, 8.7e-15), cml, npn.Point("typ", 27, ()))
    found = context.figures()
    assert found["inv_oscillates"] == 0 and found["inv_f0_MHz"] == 0
    assert not any(name.endswith("_ps") or name.endswith("_uW") for name in found)
    with pytest.raises(StudyError, match="does not oscillate"):
        context.check()


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def test_inverter_ring_against_the_chain(tmp_path):
    supply = cmos.nominal_supply()
    ring = cmos.run_ring(cmos.inverter_ring(), supply, tmp_path / "inv")
    chain = cmos.run_chain(supply, tmp_path / "chain")
    figures = ring.figures
    assert figures.oscillates and figures.periods >= 3
    assert figures.frequency_delay() == pytest.approx(figures.mean_delay(), rel=1e-3)
    assert abs(gap(chain.delay, figures.mean_delay())) <= AGREEMENT
    assert abs(gap(chain.energy * figures.frequency, ring.power["vdd"])) <= AGREEMENT


def test_and_ring_alone_does_not_oscillate(tmp_path):
    # seventeen sg13g2_and2_1 closed on themselves latch (design review DR-6)
    nodes = tuple(f"n{index}" for index in range(1, 18))
    body = ["Vdd vdd 0 {vdd}", "x1 n1 n17 vdd vdd 0 sg13g2_and2_1"]
    body += [f"x{index} n{index} n{index - 1} vdd vdd 0 sg13g2_and2_1" for index in range(2, 18)]
    bench = cmos.Bench("latch", "17 sg13g2_and2_1 closed on themselves", 2e-9, nodes, (False,) * 17,
                       (("vdd", 17),), tuple(body))
    result = cmos.run_ring(bench, cmos.nominal_supply(), tmp_path)
    assert not result.figures.oscillates
    assert result.figures.delays == () and result.power == {}
