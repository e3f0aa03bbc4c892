# ---------------------------------------------------------------------------
# test_study_cmos.py          sg13g2_inv_1 and sg13g2_and2_1 rings
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from buildcml import kit, ring
from buildcml.measure import MeasureError
from buildcml.study import AGREEMENT, StudyError, cmos, gap, npn

CASES = Path(__file__).parent / "cases"
PS = 1e-12
HIGH = 1.2
WIDTH = 4 * PS
STEP = 0.1 * PS

SMALL = cmos.Bench("small", "three-stage ring", 80 * PS, 990 * PS, ("n0", "n1", "n2"), (("vdd", 3),), ())


# ---------------------------------------------------------------------------
# Synthetic rings, one node a stage
# ---------------------------------------------------------------------------

def ring_waves(rise, fall, inverting=None, stop=1e-9, start=20 * PS, amplitude=HIGH):
    """Stage outputs of a ring whose stage k takes rise[k] or fall[k] for its output edge.

    Stage 0 rises at start and each edge runs round the ring. Every edge is
    a straight ramp WIDTH wide, centred on its time, so that it crosses the
    middle of the swing at exactly that time.
    """
    count = len(rise)
    inverting = inverting or [True] * count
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


def measured(time, waves, start=80 * PS, stop=990 * PS, least=0.8 * HIGH):
    pairs = ring.single_ended(time, waves, start, stop)
    return ring.measure_ring(time, pairs, start, stop, least_swing=least)


def test_single_ended_ring_of_known_period_and_delay():
    time, waves = ring_waves([10 * PS] * 3, [12 * PS] * 3)
    result = measured(time, waves)
    assert result.oscillates and result.mode == 1
    assert result.period == pytest.approx(66 * PS, rel=1e-4)
    assert result.td_f0 == pytest.approx(11 * PS, rel=1e-4)
    assert result.td_direct == pytest.approx(11 * PS, rel=1e-4)


@pytest.mark.parametrize("order", [(8, 11, 14), (14, 11, 8)])
def test_unequal_single_ended_delays_in_both_orders(order):
    delays = [value * PS for value in order]
    time, waves = ring_waves(delays, delays)
    result = measured(time, waves)
    assert [delay / PS for delay in result.delays] == pytest.approx(list(order), abs=1e-3)
    assert result.td_direct == pytest.approx(11 * PS, rel=1e-4)


def test_followers_closed_through_one_inverter():
    # as the and2 ring: stage 0 inverts, the others follow their input
    rise, fall = [9 * PS] + [6 * PS] * 4, [7 * PS] + [8 * PS] * 4
    time, waves = ring_waves(rise, fall, inverting=[True] + [False] * 4)
    result = measured(time, waves)
    assert result.oscillates
    assert result.delays[0] / PS == pytest.approx(8.0, abs=1e-3)
    assert [delay / PS for delay in result.delays[1:]] == pytest.approx([7.0] * 4, abs=1e-3)


def test_swing_just_under_the_least_is_still():
    time, waves = ring_waves([10 * PS] * 3, [12 * PS] * 3, amplitude=0.95)
    assert not measured(time, waves).oscillates
    assert measured(time, waves, least=0.94).oscillates


def test_a_flat_ring_reports_no_delay():
    time = np.arange(0, 1e-9, STEP)
    result = measured(time, [np.full(time.shape, HIGH)] * 3)
    assert not result.oscillates and result.delays == ()


def test_a_stage_of_another_length_fails():
    time, waves = ring_waves([10 * PS] * 3, [12 * PS] * 3)
    with pytest.raises(MeasureError, match="samples against"):
        ring.single_ended(time, [waves[0], waves[1], waves[2][:-5]], 80 * PS, 990 * PS)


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
    assert result.figures.frequency == pytest.approx(1 / (66 * PS), rel=1e-4)
    assert result.figures.td_direct == pytest.approx(11 * PS, rel=1e-4)
    # 1 mA from 1.2 V shared by three stages
    assert result.power["vdd"] == pytest.approx(400e-6, rel=1e-9)


@pytest.mark.parametrize("case, message", [("study_ring_garbled.txt", "garbled"),
                                           ("study_ring_columns.txt", "columns"),
                                           ("study_ring_missing.txt", "no waveform table")])
def test_garbled_or_missing_ring_table_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        cmos.read_ring(SMALL, CASES / case, 1.2)


def still_result(bench):
    return cmos.RingResult(bench, ring.RingResult(17, False, "a stage node swings 0.0 mV", ()), {})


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
    result = cmos.run_ring(cmos.inverter_ring(), supply, tmp_path / "inv")
    chain = cmos.run_chain(supply, tmp_path / "chain")
    figures = result.figures
    assert figures.oscillates and figures.mode == 1
    assert figures.td_f0 == pytest.approx(figures.td_direct, rel=1e-3)
    assert abs(gap(chain.delay, figures.td_direct)) <= AGREEMENT
    assert abs(gap(chain.energy * figures.frequency, result.power["vdd"])) <= AGREEMENT


def test_and_ring_alone_does_not_oscillate(tmp_path):
    # seventeen sg13g2_and2_1 closed on themselves latch (design review DR-6)
    nodes = tuple(f"n{index}" for index in range(1, 18))
    body = ["Vdd vdd 0 {vdd}", "x1 n1 n17 vdd vdd 0 sg13g2_and2_1"]
    body += [f"x{index} n{index} n{index - 1} vdd vdd 0 sg13g2_and2_1" for index in range(2, 18)]
    bench = cmos.Bench("latch", "17 sg13g2_and2_1 closed on themselves", 0.5e-9, 2e-9, nodes,
                       (("vdd", 17),), tuple(body))
    result = cmos.run_ring(bench, cmos.nominal_supply(), tmp_path)
    assert not result.figures.oscillates
    assert result.figures.delays == () and result.power == {}
