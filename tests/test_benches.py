# ---------------------------------------------------------------------------
# test_benches.py             Headroom, swing and bias benches and figures
# ---------------------------------------------------------------------------

import itertools
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from buildcml import benches, figures, kit, spice
from buildcml.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlists"
LIMITS = tomllib.loads((ROOT / "signoff" / "cml.limits.toml").read_text())


def limit(row, key):
    return next(spec[key] for spec in LIMITS["spec"] if spec["name"] == row)


@pytest.fixture(scope="module")
def library():
    return benches.load(NETLISTS)


# ---------------------------------------------------------------------------
# Vectors and decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 2, 3])
def test_gray_visits_every_vector_one_change_at_a_time(count):
    vectors = benches.gray(count)
    assert set(vectors) == set(itertools.product((0, 1), repeat=count))
    assert vectors[0] == vectors[-1]
    for before, after in zip(vectors, vectors[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_gray_needs_an_input():
    with pytest.raises(BuildError):
        benches.gray(0)


def test_input_pairs_in_port_order(library):
    assert benches.input_pairs(library, "cml_buf_x1") == ["A"]
    assert benches.input_pairs(library, "cml_and2") == ["A", "B"]
    assert benches.input_pairs(library, "cml_aoi21") == ["A1", "A2", "B"]


def test_every_npn_is_under_test(library):
    labels = [device.label for device in benches.devices(library)]
    assert len(labels) == len(set(labels)) == 2 * (5 + 9 + 16 + 13 + 4)
    assert {"xaoi21.qa1", "xbias.qo", "xaoi21_r.qa1", "xbias_r.qo"} <= set(labels)
    deck = benches.headroom_deck(library)
    for label in labels:
        instance, device = label.split(".")
        assert f"@q.{instance}.x{device}.qnpn13g2[ic]" in deck
        assert f" {label} " in deck


def test_committed_decks_are_current(library):
    for name, make in benches.DECKS.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == make(library), name


def test_missing_netlist_fails(tmp_path):
    for cell in benches.CELLS[1:]:
        shutil.copy(NETLISTS / f"{cell}.spice", tmp_path)
    with pytest.raises(BuildError, match="no schematic netlist"):
        benches.load(tmp_path)


def test_garbled_netlist_line_fails(tmp_path):
    for cell in benches.CELLS:
        shutil.copy(NETLISTS / f"{cell}.spice", tmp_path)
    path = tmp_path / "cml_and2.spice"
    path.write_text(path.read_text().replace("+ npn13G2", "+ npn13G9", 1))
    with pytest.raises(BuildError, match="cml_and2.spice.*unknown model"):
        benches.load(tmp_path)


# ---------------------------------------------------------------------------
# Headroom records
# ---------------------------------------------------------------------------

def record(lines, tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text("\n".join(["begin headroom", *lines, "end headroom"]) + "\n")
    return path


TWO = ["device cml_and2 xand2.qb 1 1.25 0.10 0.0015",
       "device cml_aoi21 xaoi21.qa1 1 1.30 0.05 0.0012"]


def test_headroom_reads_every_device(tmp_path):
    records = figures.read_headroom(record(TWO, tmp_path), ["xand2.qb", "xaoi21.qa1"])
    found = figures.headroom(records, 27.0)
    assert (found["vce_max"].value, found["vce_max"].label) == (1.30, "xaoi21.qa1")
    assert (found["vbc_max"].value, found["vbc_max"].label) == (0.10, "xand2.qb")


@pytest.mark.parametrize("order", [TWO, TWO[::-1]])
def test_headroom_worst_in_both_orders(order, tmp_path):
    records = figures.read_headroom(record(order, tmp_path), ["xand2.qb", "xaoi21.qa1"])
    found = figures.headroom(records, 100.0)
    assert found["vce_max"].label == "xaoi21.qa1"
    assert found["vbc_max"].label == "xand2.qb"
    assert found["tj_max"].label == "xand2.qb"


def test_value_just_past_each_limit_is_reported_as_such(tmp_path):
    vce = limit("vce_max", "max") + 0.001
    vbc = limit("vbc_max", "max") + 0.001
    power = (limit("tj_max", "max") - 100.0 + 0.01) / figures.rth(1)
    lines = [f"device cml_buf_x1 xbuf.qt 1 {vce} {vbc} {power}"]
    found = figures.headroom(figures.read_headroom(record(lines, tmp_path), ["xbuf.qt"]), 100.0)
    assert found["vce_max"].value > limit("vce_max", "max")
    assert found["vbc_max"].value > limit("vbc_max", "max")
    assert found["tj_max"].value > limit("tj_max", "max")


def test_missing_device_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no record of xbias.qo"):
        figures.read_headroom(record(TWO, tmp_path), ["xand2.qb", "xaoi21.qa1", "xbias.qo"])


@pytest.mark.parametrize("line", [
    "device cml_and2 xand2.qb 1 $&hr_vce 0.10 0.0015",     # a vector that ngspice never made
    "device cml_and2 xand2.qb 1 nan 0.10 0.0015",
    "device cml_and2 xand2.qb 1 1.25 0.10",
    "garbage",
])
def test_failed_measure_or_garbled_line_fails(line, tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_headroom(record([line], tmp_path), ["xand2.qb"])


def test_run_that_stopped_early_fails(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text("begin headroom\n" + TWO[0] + "\n")
    with pytest.raises(figures.FigureError, match="stopped early"):
        figures.read_headroom(path, ["xand2.qb"])
    with pytest.raises(figures.FigureError, match="no headroom record"):
        figures.read_headroom(tmp_path / "none.txt", ["xand2.qb"])


def test_junction_temperature_by_hand():
    # 2 mW in one Nx = 1 device: 3.26e3 * 4 ** 0.9 = 11351 K/W, so 22.7 K over ambient
    device = figures.DeviceRecord("cml_buf_x1", "xbuf.qt", 1, 1.0, 0.0, 2e-3)
    assert device.tj(100.0) == pytest.approx(122.70, abs=0.01)
    with pytest.raises(figures.FigureError):
        figures.rth(0)


def test_thermal_resistance_matches_the_kit():
    text = (kit.model_dir() / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    block = text[text.index(".subckt npn13G2 "):]
    line = re.search(r"rth = '1\*selft\*([\d.E+]+)\*\(4/Nx\)\*\*([\d.]+)'", block)
    assert line, "rth line of npn13G2 not found"
    assert float(line.group(1)) == figures.RTH_SCALE
    assert float(line.group(2)) == figures.RTH_EXPONENT


# ---------------------------------------------------------------------------
# Swing
# ---------------------------------------------------------------------------

def synthetic_swing(library, high=3.95, low=3.65, skew=None):
    """A waveform table whose levels follow each gate's logic."""
    times = np.linspace(0, benches.stop_time(library), 2001)
    table = {"time": times}
    for cell in benches.GATES:
        expected = figures.expected_outputs(library, cell)
        index = np.minimum((times // benches.HOLD).astype(int), len(expected) - 1)
        bits = np.array(expected)[index]
        for pin in benches.OUTPUTS:
            on = bits if pin == "Y" else 1 - bits
            lower = low - (skew or {}).get((cell, pin), 0.0)
            table[f"v({benches.tag(cell)}_{pin})".lower()] = np.where(on == 1, high, lower)
    return table


def test_swing_of_a_synthetic_run(library):
    table = synthetic_swing(library, skew={("cml_and2", "Y_N"): 0.02})
    swings = []
    for cell in benches.GATES:
        swings += figures.output_swings(library, table, cell)
    found = figures.swing_figures(swings)
    assert found["swing_min"][0] == pytest.approx(0.30)
    assert found["swing_max"][0] == pytest.approx(0.32)
    assert (found["swing_max"][1].cell, found["swing_max"][1].pin) == ("cml_and2", "Y_N")


@pytest.mark.parametrize("first, second", [(0.28, 0.31), (0.31, 0.28)])
def test_swing_least_and_most_in_both_orders(first, second):
    swings = [figures.Swing("cml_and2", "Y", first, first), figures.Swing("cml_aoi21", "Y", second, second)]
    found = figures.swing_figures(swings)
    assert found["swing_min"][0] == 0.28 and found["swing_max"][0] == 0.31


def test_swapped_sense_fails(library):
    table = synthetic_swing(library)
    name = "v(and2_y)"
    table[name] = 2 * 3.80 - table[name]
    with pytest.raises(figures.FigureError, match="logic is wrong"):
        figures.output_swings(library, table, "cml_and2")


def test_missing_output_fails(library):
    table = synthetic_swing(library)
    del table["v(aoi21_y_n)"]
    with pytest.raises(figures.FigureError, match="no waveform of cml_aoi21 Y_N"):
        figures.output_swings(library, table, "cml_aoi21")


def test_short_run_fails(library):
    table = synthetic_swing(library)
    cut = table["time"] < benches.stop_time(library) / 2
    short = {name: values[cut] for name, values in table.items()}
    with pytest.raises(figures.FigureError, match="outside the run"):
        figures.output_swings(library, short, "cml_aoi21")


def test_garbled_swing_table_fails(library, tmp_path):
    path = tmp_path / "swing.txt"
    names = " ".join(f"v({name})" for name in benches.swing_nodes(library))
    path.write_text(f"time {names}\n0 3.95 garbled\n")
    with pytest.raises(BuildError):
        figures.read_swing(library, path)


# ---------------------------------------------------------------------------
# Second opinions on the schematics, typ corner
# ---------------------------------------------------------------------------

# Hand values at 1.5 mA and 27 C: VBE 0.90 V, I RE 0.03 V, V_RT 0.25 V
VBE, IRE, V_RT = 0.90, 0.03, 0.25


def run(text, folder, names=None):
    deck = benches.schematic_deck(text, NETLISTS, "typ")
    output = spice.run(deck, folder, 600)
    return spice.results(output, names) if names else output


def test_bias_vrt_against_vb_less_vbe(library, tmp_path):
    found = run(benches.bias_deck(library), tmp_path, ["v_rt", "v_b", "tail_ma"])
    assert found["v_rt"] == pytest.approx(found["v_b"] - VBE, abs=0.015)
    assert found["tail_ma"] == pytest.approx(found["v_rt"] / 166.7 * 1e3, rel=0.03)


def test_tail_vce_against_the_stack(library, tmp_path):
    # cml_buf_x1 held with A high: VCE = VCC - 3 VBE - I RE - V_RT = 0.97 V
    devices = []
    ports = {"A": "a", "A_N": "an", "Y": "y", "Y_N": "yn"}
    for device in benches.npns(library, "cml_buf_x1", "xbuf"):
        nets = tuple(benches.node("xbuf", net, ports) for net in device.nets)
        devices.append(benches.Npn(device.cell, "xbuf", device.name, nets, device.nx))
    circuit = ["Vvcc vcc 0 {vdd}", "xbias vb vcc 0 cml_bias", "Va a 0 {vdd}", "Van an 0 {vdd-0.3}",
               "xbuf a an y yn vb vcc 0 cml_buf_x1"]
    control = ["save all " + " ".join(benches.current(device) for device in devices), "tran 1p 50p",
               *benches.headroom_control(devices),
               "let tail_rise = v(xbuf.xqt.t)[0]", "print tail_rise"]
    output = run(benches.deck_text("tail check", circuit, control), tmp_path)
    records = figures.read_headroom(tmp_path / benches.HEADROOM_FILE, [device.label for device in devices])
    tail = next(item for item in records if item.label == "xbuf.qt")
    assert tail.vce == pytest.approx(3.95 - 3 * VBE - IRE - V_RT, abs=0.05)

    # the model's own thermal node against VCE IC rth
    rise = spice.results(output, ["tail_rise"])["tail_rise"]
    assert tail.tj(27.0) - 27.0 == pytest.approx(rise, rel=0.03)


def test_swing_against_i_rl(library, tmp_path):
    # the same cml_bias feeds both benches, so the tail current carries over
    tail = run(benches.bias_deck(library), tmp_path / "bias", ["tail_ma"])["tail_ma"] * 1e-3
    run(benches.swing_deck(library), tmp_path / "swing")
    swings = figures.read_swing(library, tmp_path / "swing" / benches.SWING_FILE)
    buffer = next(swing for swing in swings if swing.cell == "cml_buf_x1" and swing.pin == "Y")
    assert buffer.least == pytest.approx(tail * 200.0, rel=0.04)


def test_reduced_copy_runs_21_mV_low(library):
    deck = benches.headroom_deck(library)
    assert "Vvcc_r vcc_r 0 {vdd-0.021}" in deck
    assert "xaoi21_r " in deck and " vb_r vcc_r 0 cml_aoi21" in deck
    assert "_r" not in benches.swing_deck(library)


def test_schedule_starts_on_the_complement(library):
    schedule = benches.vectors(library, "cml_aoi21")
    assert schedule[0] == (1, 1, 0) and schedule[1] == (0, 0, 1) and schedule[-1] == (0, 0, 1)
    assert set(schedule) == set(benches.gray(3))
    for before, after in zip(schedule[1:], schedule[2:]):
        assert sum(a != b for a, b in zip(before, after)) == 1
    assert benches.vectors(library, "cml_buf_x1") == [(0,), (1,), (0,), (1,)]


@pytest.mark.parametrize("inside, nanoamperes", [
    ("Cw0 VB VEE 1f\nCw1 VCC VEE 3.5f", 0.0),
    # a 1 Mohm leak from VCC to VEE draws 3.95 V / 1 Mohm, and one from
    # VB to VCC 2.8 V / 1 Mohm through both sources
    ("Rleak VCC VEE 1meg", 3950.0),
    ("Rleak VB VCC 1meg", 2 * (3.95 - benches.TAP_BIAS) * 1e3),
])
def test_tap_bench_reads_a_leak_by_hand(library, tmp_path, inside, nanoamperes):
    lines = benches.tap_deck(library).splitlines()
    deck = "\n".join([lines[0], ".param vdd=3.95", ".subckt cml_tap VB VCC VEE", inside, ".ends", *lines[1:]])
    found = spice.results(spice.run(deck + "\n", tmp_path, 60), ["leak_na"])["leak_na"]
    assert found == pytest.approx(nanoamperes, abs=0.01)
