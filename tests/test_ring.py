# ---------------------------------------------------------------------------
# test_ring.py                ring measurement, bench and command
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from buildcml import fanout, kit, measure, ring, spice
from buildcml.errors import BuildError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "cml_buf_x1"
BUILT = {
    "schematic": ROOT / "build" / "netlists" / f"{CELL}.spice",
    "lef":       ROOT / "build" / "lef" / f"{CELL}.lef",
    "gds":       ROOT / "build" / "gds" / f"{CELL}.gds",
    "bias":      ROOT / "build" / "gds" / "cml_bias.gds",
}

PS = 1e-12
HIGH = 3.95
SWING = 0.30
STEP = 0.1 * PS
START, STOP = 200 * PS, 1200 * PS


# ---------------------------------------------------------------------------
# Synthetic rings
# ---------------------------------------------------------------------------

def square(phase, sharpness=6.0):
    """A rounded square wave of period 2 in phase, rising through zero at 0."""
    return np.tanh(sharpness * np.sin(np.pi * phase)) / np.tanh(sharpness)


def ring_waves(delays, swing=SWING, stop=STOP, decay=None, half_turns=1):
    """Stage outputs of a ring whose stage k takes delays[k] from stage k - 1.

    Stage 1 follows the complement of the last stage, as through the
    exchanged joint. half_turns 3 lays the stages out as the next mode.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    half = sum(delays) / half_turns
    offsets = np.concatenate(([0.0], np.cumsum(delays[1:])))
    envelope = np.ones_like(time) if decay is None else np.exp(-time / decay)
    stages = []
    for offset in offsets:
        shape = square((time - offset) / half) * envelope
        stages.append((HIGH - swing / 2 + swing / 2 * shape, HIGH - swing / 2 - swing / 2 * shape))
    return time, stages


def supply_of(time, milliamps=20.0):
    return np.full_like(time, HIGH), np.full_like(time, -milliamps * 1e-3)


EVEN = [3.0 * PS] * 17


# ---------------------------------------------------------------------------
# Measurement of synthetic rings
# ---------------------------------------------------------------------------

def test_period_and_both_delays_of_an_even_ring():
    time, stages = ring_waves(EVEN)
    result = ring.measure_ring(time, stages, START, STOP, supply_of(time))
    assert result.oscillates and result.mode == 1
    assert result.period == pytest.approx(2 * 17 * 3.0 * PS, rel=1e-4)
    assert result.td_f0 == pytest.approx(3.0 * PS, rel=1e-4)
    assert result.td_direct == pytest.approx(3.0 * PS, rel=1e-4)
    assert result.differential == pytest.approx(3.0 * PS, rel=1e-4)
    assert result.gap_pct < 0.01


@pytest.mark.parametrize("slow", [1, 5, 16])
def test_unequal_delays_give_the_same_mean_wherever_the_slow_stage_sits(slow):
    delays = [2.5 * PS] * 17
    delays[slow] = 6.0 * PS
    time, stages = ring_waves(delays)
    result = ring.measure_ring(time, stages, START, STOP)
    mean = sum(delays) / 17
    assert result.td_direct == pytest.approx(mean, rel=1e-4)
    assert result.td_f0 == pytest.approx(mean, rel=1e-4)
    assert result.delays[slow] == pytest.approx(6.0 * PS, rel=1e-3)
    assert max(result.delays) == result.delays[slow]


def test_delays_in_both_orders_give_the_same_stage_figures():
    rising = [2.0 * PS + index * 0.1 * PS for index in range(17)]
    results = [ring.measure_ring(*ring_waves(order), START, STOP) for order in (rising, rising[::-1])]
    forward, backward = (ring.figures(result) for result in results)
    for name in ("td_direct_ps", "td_f0_ps", "td_stage_min_ps", "td_stage_max_ps"):
        assert forward[name] == pytest.approx(backward[name], rel=1e-4)
    assert forward["td_stage_max_ps"] == pytest.approx(3.6, rel=1e-3)
    assert forward["td_stage_min_ps"] == pytest.approx(2.0, rel=1e-3)


def test_first_stage_delay_crosses_the_exchanged_joint():
    # Stage 1 follows the last stage's Y_N, so each of its edges pairs with
    # an edge of the other sense on the last stage's Y.
    delays = [4.0 * PS] + [3.0 * PS] * 16
    result = ring.measure_ring(*ring_waves(delays), START, STOP)
    assert result.delays[0] == pytest.approx(4.0 * PS, rel=1e-3)


def test_next_mode_reads_three_half_turns_and_a_wide_gap():
    time, stages = ring_waves(EVEN, half_turns=3)
    result = ring.measure_ring(time, stages, START, STOP)
    assert result.mode == 3
    assert result.td_direct == pytest.approx(3.0 * PS, rel=1e-3)
    assert result.gap_pct == pytest.approx(200, rel=1e-3)


def test_swing_and_power_per_stage_match_the_waveforms():
    time, stages = ring_waves(EVEN, swing=0.28)
    result = ring.measure_ring(time, stages, START, STOP, supply_of(time, 17 * 1.5))
    found = ring.figures(result)
    assert found["swing_min_mV"] == pytest.approx(280, rel=1e-3)
    assert found["power_per_stage_mW"] == pytest.approx(HIGH * 1.5, rel=1e-6)


# ---------------------------------------------------------------------------
# Rings that do not oscillate
# ---------------------------------------------------------------------------

def assert_still(result):
    found = ring.figures(result)
    assert not result.oscillates and found["oscillates"] == 0
    assert not any(name.startswith("td") or name.startswith("f0") or name == "method_gap_pct" for name in found)


def test_flat_ring_does_not_oscillate():
    time = np.arange(0, STOP + STEP / 2, STEP)
    stages = [(np.full_like(time, HIGH - 0.15), np.full_like(time, HIGH - 0.15))] * 17
    result = ring.measure_ring(time, stages, START, STOP, supply_of(time))
    assert_still(result)
    assert "swings" in result.reason


def test_decaying_ring_does_not_oscillate():
    time, stages = ring_waves(EVEN, decay=2000 * PS)
    result = ring.measure_ring(time, stages, START, STOP)
    assert_still(result)
    assert "falls" in result.reason


def test_swing_just_under_the_least_is_still_and_just_over_oscillates():
    under = ring.measure_ring(*ring_waves(EVEN, swing=ring.MIN_SWING * 0.98), START, STOP)
    over = ring.measure_ring(*ring_waves(EVEN, swing=ring.MIN_SWING * 1.02), START, STOP)
    assert_still(under)
    assert over.oscillates


def decay_for(fall, delays=EVEN):
    """Decay constant that lowers the amplitude by fall from the window's first whole period to its last."""
    period = 2 * sum(delays)
    whole = math.floor((STOP - START) / period) - 1
    return whole * period / -math.log(1 - fall)


def test_decay_just_past_the_limit_is_still_and_just_short_oscillates():
    past = ring.measure_ring(*ring_waves(EVEN, decay=decay_for(ring.DECAY_LIMIT * 1.2)), START, STOP)
    short = ring.measure_ring(*ring_waves(EVEN, decay=decay_for(ring.DECAY_LIMIT * 0.8)), START, STOP)
    assert_still(past)
    assert short.oscillates


def test_a_window_short_of_the_least_periods_is_undecided_not_still():
    # 17 stages of 6 ps make a 204 ps period; 900 ps hold four whole periods
    slow = [6.0 * PS] * 17
    with pytest.raises(ring.UnsettledError, match="too short"):
        ring.measure_ring(*ring_waves(slow, stop=1100 * PS), START, 1100 * PS)
    assert ring.measure_ring(*ring_waves(slow, stop=1500 * PS), START, 1500 * PS).oscillates


def test_stages_at_different_periods_are_unsettled():
    time, stages = ring_waves(EVEN)
    other_time, other = ring_waves([3.1 * PS] * 17)
    stages[4] = other[4]
    with pytest.raises(ring.UnsettledError, match="periods differ"):
        ring.measure_ring(time, stages, START, STOP)


@pytest.mark.parametrize("spread, settled", [(0.0048, True), (0.0052, False)])
def test_period_spread_just_either_side_of_the_limit(spread, settled):
    periods = [100 * PS, 100 * PS * (1 + spread), 100.2 * PS]
    if settled:
        assert ring.common_period(periods) == pytest.approx(np.mean(periods))
    else:
        with pytest.raises(ring.UnsettledError, match="periods differ"):
            ring.common_period(periods)


@pytest.mark.parametrize("phase, settled", [(1.048, True), (0.952, True), (1.052, False), (2.94, False),
                                            (3.04, True)])
def test_loop_phase_just_either_side_of_the_slack(phase, settled):
    # 17 stages of 3 ps over a period that puts the loop phase where asked
    result = ring.RingResult(17, True, "", (), period=2 * 17 * 3 * PS / phase, delays=(3 * PS,) * 17)
    assert result.loop_phase == pytest.approx(phase)
    if settled:
        ring.check_mode(result)
    else:
        with pytest.raises(ring.UnsettledError, match="loop phase"):
            ring.check_mode(result)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def small_bench(stages=3):
    return ring.Bench(CELL, stages, 1, (), Path("cell.spice"), ring.BUFFER_PORTS)


def write_table(path, time, stages, supply):
    bench = small_bench(len(stages))
    columns = [time] + [wave for pair in stages for wave in pair] + list(supply)
    lines = [" ".join(["time", *bench.vectors()])]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return bench


def three_stage(stop=STOP):
    return ring_waves([6.0 * PS] * 3, stop=stop)


def test_table_is_read_and_measured(tmp_path):
    time, stages = three_stage()
    bench = write_table(tmp_path / "ring.txt", time, stages, supply_of(time, 4.5))
    result, _ = ring.measure_table(tmp_path / "ring.txt", bench, START, STOP)
    assert result.td_direct == pytest.approx(6.0 * PS, rel=1e-3)
    assert result.power == pytest.approx(HIGH * 4.5e-3, rel=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform table"):
        ring.measure_table(tmp_path / "ring.txt", small_bench(), START, STOP)


def test_garbled_table_fails(tmp_path):
    time, stages = three_stage()
    bench = write_table(tmp_path / "ring.txt", time, stages, supply_of(time))
    lines = (tmp_path / "ring.txt").read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    (tmp_path / "ring.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        ring.measure_table(tmp_path / "ring.txt", bench, START, STOP)


def test_table_without_a_stage_column_fails(tmp_path):
    time, stages = three_stage()
    write_table(tmp_path / "ring.txt", time, stages[:2], supply_of(time))
    with pytest.raises(measure.MeasureError, match="columns"):
        ring.measure_table(tmp_path / "ring.txt", small_bench(3), START, STOP)


def test_table_that_ends_early_fails(tmp_path):
    time, stages = three_stage(stop=900 * PS)
    bench = write_table(tmp_path / "ring.txt", time, stages, supply_of(time))
    with pytest.raises(measure.MeasureError, match="ends at"):
        ring.measure_table(tmp_path / "ring.txt", bench, START, STOP)


def test_supply_that_takes_power_fails():
    time, stages = ring_waves(EVEN)
    with pytest.raises(measure.MeasureError, match="delivers"):
        ring.measure_ring(time, stages, START, STOP, supply_of(time, -5.0))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

WIRE = fanout.Wire(2.0, 1e-15)
CROSSED = fanout.Wire(3.0, 2e-15)


def deck_bench(stages=5, fanout_count=2, vb=None, layout=False):
    bias = None if vb is not None else Path("bias.spice")
    if layout:
        return ring.Bench(ring.BLOCK, 17, 1, (".temp 27",), Path("ring.spice"), ring.BLOCK_PORTS, bias=bias,
                          bias_ports=("VB", "VCC", "VEE"), vb=vb, layout=True, blocks=(3.75, 3.76))
    return ring.Bench(CELL, stages, fanout_count, (".temp 27",), Path("cell.spice"), ring.BUFFER_PORTS, WIRE,
                      CROSSED, bias, ("VB", "VCC", "VEE"), vb)


def test_deck_exchanges_the_last_joint_only():
    text, _ = ring.deck(deck_bench(), 1e-9)
    lines = text.splitlines()
    assert "Rjs5 s5 in1_n 3" in lines and "Rjs5_n s5_n in1 3" in lines
    assert "Rjs1 s1 in2 2" in lines and "Rjs1_n s1_n in2_n 2" in lines
    assert "xs1 in1 in1_n s1 s1_n vb vcc 0 cml_buf_x1" in lines


def test_dummy_loads_sit_on_their_own_supply():
    text, _ = ring.deck(deck_bench(fanout_count=3), 1e-9)
    lines = text.splitlines()
    dummies = [line for line in lines if line.startswith("xd")]
    assert len(dummies) == 5 * 2
    assert all(line.split()[-3] == "vccd" for line in dummies)
    assert "xd2_1 l2_1 l2_1_n o2_1 o2_1_n vb vccd 0 cml_buf_x1" in lines
    assert any(line.startswith("Vvccd vccd 0 pwl(0 0 100p {vdd})") for line in lines)


def test_bias_cells_serve_twenty_gates_each():
    assert deck_bench(stages=17, fanout_count=1).bias_cells == 1
    assert deck_bench(stages=17, fanout_count=2).bias_cells == 2
    assert deck_bench(stages=21, fanout_count=1).bias_cells == 2
    text, _ = ring.deck(deck_bench(stages=17, fanout_count=2), 1e-9)
    assert "xbias2 vb vccb 0 cml_bias" in text.splitlines()


def test_ring_from_rest_ramps_every_supply():
    text, _ = ring.deck(deck_bench(vb=1.1), 1e-9)
    lines = text.splitlines()
    assert "Vvb vb 0 pwl(0 0 100p 1.1)" in lines and "Vvcc vcc 0 pwl(0 0 100p {vdd})" in lines
    assert not any(line.startswith(".ic") for line in lines)


@pytest.mark.parametrize("transitions, levels", [
    (1, [1] * 7),
    (3, [1, 1, 0, 0, 0, 1, 1]),
    (5, [1, 0, 0, 1, 0, 0, 1]),
])
def test_initial_levels_hold_the_transitions(transitions, levels):
    found = ring.initial_levels(7, transitions)
    assert found == levels
    # a transition is a joint whose two sides break the ring's rule, equal
    # across the exchanged joint and unequal elsewhere
    breaks = sum(found[index] != found[index + 1] for index in range(6)) + (found[0] == found[-1])
    assert breaks == transitions


@pytest.mark.parametrize("transitions", [0, 2, 9])
def test_impossible_transitions_are_refused(transitions):
    with pytest.raises(BuildError, match="odd number"):
        ring.initial_levels(7, transitions)


def test_started_ring_holds_steady_supplies_and_initial_levels():
    text, _ = ring.deck(deck_bench(vb=1.1), 1e-9, transitions=3)
    lines = text.splitlines()
    assert "Vvcc vcc 0 {vdd}" in lines
    ic = next(line for line in lines if line.startswith(".ic"))
    assert "v(s1)={vdd} v(s1_n)={vdd-0.3}" in ic and "v(s3)={vdd-0.3} v(s3_n)={vdd}" in ic


def test_block_deck_probes_its_inner_nets_behind_dc_blocks():
    bench = deck_bench(layout=True)
    text, vectors = ring.deck(bench, 1e-9)
    lines = text.splitlines()
    assert "xring y y_n vb vcc 0 cml_ring17" in lines
    assert "Vblky y yo pwl(0 0 100p 3.75)" in lines and "Rloady yo 0 50" in lines
    assert vectors[:2] == ["v(xring.s1)", "v(xring.s1_n)"] and vectors[-2:] == ["v(yo)", "v(yo_n)"]
    operating, _ = ring.operating_deck(bench)
    assert not any(line.startswith("Rload") for line in operating.splitlines())


def test_ports_that_the_ring_does_not_drive_are_refused():
    bench = ring.Bench(CELL, 3, 1, (), Path("cell.spice"), ring.BUFFER_PORTS + ("B",), WIRE, CROSSED, vb=1.1)
    with pytest.raises(BuildError, match="ports B"):
        ring.deck(bench, 1e-9)


def test_run_is_long_enough_for_the_least_periods_at_the_delay_limit():
    for stages, count in ((17, 1), (17, 2), (5, 3)):
        stop = ring.run_stop(stages, count)
        period = 2 * stages * ring.TD_LIMIT * count
        assert (stop - ring.SETTLE) / period == pytest.approx(ring.MIN_PERIODS + 2)


# ---------------------------------------------------------------------------
# Set-up checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, message", [
    ("cml_and2", "not a buffer"),
    ("cml_bias", "no logic function"),
    ("nocell", "no logic function"),
])
def test_a_cell_that_is_no_buffer_is_refused(cell, message):
    with pytest.raises(BuildError, match=message):
        ring.check_cell(cell)


@pytest.mark.parametrize("stages, count, vb, layout, message", [
    (2, 1, None, False, "at least 3 stages"),
    (17, 0, None, False, "fanout"),
    (17, 1, 4.2, False, "outside 0 to VCC"),
    (17, 1, -0.1, False, "outside 0 to VCC"),
    (15, 1, None, True, "17 stages at FO1"),
    (17, 2, None, True, "17 stages at FO1"),
])
def test_bad_requests_are_refused(stages, count, vb, layout, message):
    with pytest.raises(BuildError, match=message):
        ring.check_request(CELL, stages, count, vb, layout, 3.95)


def request(tmp_path, **changes):
    values = dict(cell=CELL, stages=17, fanout=1, corner=kit.corner("typ"), extracted=tmp_path)
    values.update(changes)
    return ring.Request(**values)


def test_missing_block_is_refused_as_not_built(tmp_path):
    with pytest.raises(BuildError, match="cml_ring17 is not built"):
        ring.sources(request(tmp_path, layout=True, lef=tmp_path))
    with pytest.raises(BuildError, match="cml_ring17 is not built"):
        ring.sources(request(tmp_path, layout=True, extracted=None, gds=tmp_path))


def test_missing_extracted_bias_is_refused(tmp_path):
    (tmp_path / f"{CELL}.spice").write_text("* empty\n")
    with pytest.raises(BuildError, match="cml_bias"):
        ring.sources(request(tmp_path, lef=ROOT / "lef"))


def test_netlist_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(BuildError, match="no .subckt cml_buf_x1"):
        ring.subckt_ports(path, CELL)


def test_tail_device_is_the_npn_on_vb(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cml_buf_x1 A A_N Y Y_N VB VCC VEE\n"
                    "Xqa Y_N A ea VEE npn13g2 nx=1\n"
                    "Xqt tc VB__label2xt0 te VEE npn13g2 nx=1\n"
                    "Rw0 VB VB__label2xt0 1.5\n"
                    ".ends\n")
    assert ring.tail_device(path, CELL) == "xqt"
    path.write_text(path.read_text().replace("VB__label2xt0 te", "VCC te"))
    with pytest.raises(BuildError, match="base on VB"):
        ring.tail_device(path, CELL)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_cli(arguments, capsys, monkeypatch, environment=None):
    from buildcml import cli
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    for name, value in (environment or {}).items():
        monkeypatch.setenv(name, value)
    status = cli.main(arguments)
    return status, capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["ring", "cml_and2"], "not a buffer"),
    (["ring", CELL, "--corner", "nocorner"], "unknown corner"),
    (["ring", CELL, "--layout", "--gds", "nowhere"], "cml_ring17 is not built"),
    (["ring", CELL, "--lef", "nowhere"], "cml_buf_x1 LEF"),
    (["ring", CELL, "--stages", "2"], "at least 3 stages"),
    (["ring", CELL, "--signoff"], "SIGNOFF_NETLIST"),
])
def test_command_refuses_in_one_line(arguments, message, capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    status, error = run_cli(arguments + ["--runs", str(tmp_path)], capsys, monkeypatch)
    assert status == 1
    assert error.startswith("buildcml: ") and message in error and len(error.strip().splitlines()) == 1


# ---------------------------------------------------------------------------
# Simulated rings
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    for view, path in BUILT.items():
        assert path.is_file(), f"{view} view {path} is missing: run make library first"
    folder = tmp_path_factory.mktemp("ring")
    return fanout.extract_cells([CELL, ring.BIAS], ROOT / "signoff" / "cml.toml", folder)


SHORT_SETTLE = 600e-12


@pytest.fixture(scope="module")
def typical(extracted, tmp_path_factory):
    """One FO1 run at typ with ngspice's own measure of the period beside it."""
    folder = tmp_path_factory.mktemp("typical")
    bench = ring.bench_for(CELL, 17, 1, fanout.corner_header("typ"), extracted / f"{CELL}.spice",
                           extracted / f"{ring.BIAS}.spice", macro=BUILT["lef"], tech_lef=kit.tech_lef())
    stop = ring.run_stop(17, 1, SHORT_SETTLE)
    extra = [f"meas tran first when v(s1)=v(s1_n) rise=1 td={SHORT_SETTLE * 1e12:g}p",
             f"meas tran last when v(s1)=v(s1_n) rise=6 td={SHORT_SETTLE * 1e12:g}p"]
    run, output = ring.simulate(bench, folder, settle=SHORT_SETTLE, stop=stop, tail=True, extra=extra)
    return run, spice.results(output, ["first", "last"])


def test_f0_matches_ngspice_measure_of_the_period(typical):
    run, measured = typical
    period = (measured["last"] - measured["first"]) / 5
    assert run.result.oscillates
    assert run.result.period == pytest.approx(period, rel=0.002)


def test_power_per_stage_matches_the_tail_current(typical):
    # Every stage draws its tail current from VCC through its loads, and
    # the base currents of the next stage come from the same supply.
    run, _ = typical
    per_stage = run.figures["power_per_stage_mW"] / kit.corner("typ").vcc
    assert per_stage == pytest.approx(run.figures["tail_mA"], rel=0.02)


def test_extracted_ring_runs_in_the_normal_mode_with_agreeing_methods(typical):
    run, _ = typical
    assert run.result.mode == 1
    assert run.figures["method_gap_pct"] < 1
    assert 2.0 < run.figures["td_direct_ps"] < 4.0


def test_block_path_runs_on_a_stand_in(tmp_path):
    # The stand-in has the block's ports and inner nets, with a spare
    # cml_buf_x1 as its output buffer. Its tail current switches into
    # 200 ohm on chip beside the outside 50 ohm, so the outside swing is a
    # fifth of a stage's swing into 200 ohm alone.
    assert BUILT["schematic"].is_file(), "run make library first"
    netlist_path = tmp_path / "cml_ring17.spice"
    netlist_path.write_text((CASES / "ring_block_stand_in.spice").read_text() + BUILT["schematic"].read_text())
    bench = ring.bench_for(CELL, 17, 1, fanout.corner_header("typ"), netlist_path, vb=1.13, layout=True)
    run, _ = ring.simulate(bench, tmp_path / "run", settle=SHORT_SETTLE)
    found = run.figures
    assert run.result.oscillates and run.result.mode == 1
    assert found["obuf_swing"] == pytest.approx(found["swing_min_mV"] * 1e-3 / 5, rel=0.15)
    assert "power_mW" in found and "power_per_stage_mW" not in found
