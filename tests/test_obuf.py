# ---------------------------------------------------------------------------
# test_obuf.py                Output buffer schematic, layout and bench
# ---------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import hdl21
import pytest

from buildcml import benches, netlist, spice
from buildcml.cli import main
from buildcml.cells import FUNCTIONS, SCHEMATICS, ObufParams, cml_obuf
from buildcml.cells import obuf
from buildcml.cells.stage import RPPD, VBE_FOLLOWER, VCC_NOMINAL, cmim_capacitance
from buildcml.stick.parse import read as read_stick

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlists"


def table():
    return {device.name: device for device in SCHEMATICS["cml_obuf"]().devices}


def resistance(device):
    values = dict(device.params)
    return RPPD.resistance(values["w"], values["l"])


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def test_module_and_function():
    module = cml_obuf()
    assert isinstance(module, hdl21.Module)
    assert module.name == "cml_obuf"
    assert list(module.ports) == ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
    assert [FUNCTIONS["cml_obuf"](A=level) for level in (0, 1)] == [0, 1]


def test_device_counts():
    counts = Counter(device.model for device in table().values())
    assert counts == {"npn13G2": 13, "rppd": 11, "cap_cmim": 1}


# Every collector reaches its load through one device at each level above
# it, and Y follows A: A high turns qa on, which pulls Y_N down.
TOPOLOGY = {
    "qfa":  ("VCC", "A",   "fa"),
    "qsa":  ("d",   "fa",  "sa"),
    "qdf":  ("VCC", "VCC", "d"),
    "qa":   ("c2",  "sa",  "t"),
    "qc2":  ("c1",  "vc2", "c2"),
    "qc1":  ("Y_N", "vc1", "c1"),
    "qan":  ("c2n", "san", "t"),
    "qc1n": ("Y",   "vc1", "c1n"),
    "qt":   ("t",   "VB",  "te"),
    "qdb":  ("vm",  "vm",  "vc2"),
}


def test_topology():
    devices = table()
    for name, nets in TOPOLOGY.items():
        assert devices[name].nets[:3] == nets, name
    assert devices["rla"].nets[:2] == ("VCC", "Y_N")
    assert devices["rlb"].nets[:2] == ("VCC", "Y")
    assert devices["cb"].nets == ("VCC", "vc2")


def test_sizes():
    devices = table()
    nx = {name: dict(device.params)["Nx"] for name, device in devices.items() if device.model == "npn13G2"}
    assert nx == {"qfa": 1, "qfan": 1, "qdf": 4, "qsa": 3, "qsan": 3, "qdb": 2, "qc1": 6, "qc1n": 6,
                  "qc2": 6, "qc2n": 6, "qa": 6, "qan": 6, "qt": 10}

    # 8 mA into 50 ohm loads, the tail at V_RT plus its lower VBE (1.5/0.8 density)
    assert resistance(devices["rla"]) == pytest.approx(50.0, rel=0.005)
    tail = (0.25 + 0.02585 * 0.6286) / 8e-3
    assert resistance(devices["rt"]) == pytest.approx(tail, rel=0.005)
    assert 32.0 < tail < 33.5
    for name in ("rla", "rlb", "rt"):
        assert dict(devices[name].params)["w"] >= 8e-3 / RPPD.current_density - 1e-9

    # level-1 bases 0.2 V and the diode top 0.1 V under VCC
    assert resistance(devices["rb1"]) * obuf.LEVEL1_CURRENT == pytest.approx(0.20, rel=0.01)
    assert resistance(devices["rb2"]) * obuf.LEVEL2_CURRENT == pytest.approx(0.10, rel=0.01)
    level2 = VCC_NOMINAL - 0.10 - VBE_FOLLOWER
    assert resistance(devices["rv2"]) == pytest.approx(level2 / 0.75e-3, rel=0.005)
    side = dict(devices["cb"].params)["w"]
    assert cmim_capacitance(side, side) == pytest.approx(100e-15, rel=0.01)


def test_params_are_checked():
    assert ObufParams().nx == 6 and ObufParams().tail_nx == 10
    with pytest.raises(ValueError, match="tail_current"):
        cml_obuf(tail_current=0)
    with pytest.raises(TypeError, match="peaking"):
        cml_obuf(peaking_capacitance=20e-15)
    with pytest.raises(ValueError, match="Nx = 11"):
        cml_obuf(tail_current=16e-3)
    with pytest.raises(ValueError, match="RL"):
        cml_obuf(load_resistance=1.0)


def test_stage_bench_is_refused(capsys):
    assert main(["sim", "cml_obuf"]) == 1
    assert "no stage bench" in capsys.readouterr().err


def test_committed_netlist_is_the_generator():
    text = (NETLISTS / "cml_obuf.spice").read_text()
    subckt = netlist.read_subckt(text)
    assert subckt.name == "cml_obuf"
    assert Counter(item.model for item in subckt.instances) == {"npn13G2": 13, "rppd": 11, "cap_cmim": 1}
    assert text == netlist.render_plain(SCHEMATICS["cml_obuf"]())


# ---------------------------------------------------------------------------
# Layout source
# ---------------------------------------------------------------------------

def test_stick_matches_the_schematic_and_frame():
    spec = read_stick(ROOT / "cells" / "cml_obuf.stick")
    devices = table()
    drawn = {name: device for name, device in spec["devices"].items() if device["kind"] != "ptap"}
    assert set(drawn) == set(devices)
    for name, device in drawn.items():
        if device["kind"] == "npn":
            assert device["params"]["Nx"] == dict(devices[name].params)["Nx"], name

    pins = {pin["net"]: pin["point"] for pin in spec["pins"]}
    assert pins["A"] == {"x": 0.72, "y": 14.50} and pins["A_N"] == {"x": 0.72, "y": 5.81}

    # the two output pins mirror about the pair's axis
    assert pins["Y"]["y"] == pins["Y_N"]["y"]
    axis = (pins["Y"]["x"] + pins["Y_N"]["x"]) / 2
    assert axis == pytest.approx((drawn["qa"]["x"] + drawn["qan"]["x"] + 9.25) / 2)

    # one stack for every 0.4 mA that each rail carries
    current = spec["currents"]["VCC"]["milliamps"]
    for rail in ("VCC", "VEE"):
        assert sum(1 for stack in spec["stacks"] if stack["net"] == rail) >= current / 0.4


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    return benches.load(NETLISTS)


def test_headroom_deck_blocks_both_outputs(library):
    deck = benches.headroom_deck(library)
    lines = deck.splitlines()
    assert [line.split()[0] for line in lines if line.endswith(" cml_obuf")] == ["xobuf", "xobuf_r"]
    assert "Vbalance balance 0 0" in lines
    for suffix, vcc in (("", "vcc"), ("_r", "vcc_r")):
        for pin in ("a", "a_n"):
            assert (f"Bs_obuf{suffix}_{pin.upper()} sobuf{suffix}_{pin} 0 V = (1 - v(balance)) * "
                    f"v(sobuf{suffix}_{pin}_s) + v(balance) * (v({vcc}) - 0.15)") in lines
        for pin in ("y", "y_n"):
            output = f"obuf{suffix}_{pin}"
            assert f"Vblock_{output} {output} {output}_o 0" in lines
            assert f"Rload_{output} {output}_o 0 50" in lines

    # the blocks take the balanced level with nothing outside, before the run
    control = lines[lines.index(".control"):]
    order = [control.index(line) for line in ("alter rload_obuf_y = 1e+09", "alter vbalance dc = 1", "op",
                                               "alter vblock_obuf_y dc = block_obuf_y",
                                               "alter rload_obuf_y = 50", "alter vbalance dc = 0")]
    assert order == sorted(order)
    assert order[-1] < next(index for index, line in enumerate(control) if line.startswith("tran"))
    assert "cml_obuf" not in benches.swing_deck(library)


def test_obuf_devices_are_under_test(library):
    labels = [device.label for device in benches.devices(library)]
    assert sum(label.startswith("xobuf.") for label in labels) == 13
    assert sum(label.startswith("xobuf_r.") for label in labels) == 13


def test_block_holds_the_balanced_level(library, tmp_path):
    """The transient opens with each outside load at the level it had balanced."""
    lines = benches.obuf_deck(library).splitlines()
    run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    probe = ["let drop = v(obuf_y)[0] - v(obuf_y_o)[0]", "let idle = v(obuf_y_n)[0] - v(obuf_y_n_o)[0]",
             "print drop idle"]
    deck = "\n".join(lines[:run + 1] + probe + lines[run + 1:]) + "\n"
    found = spice.results(spice.run(benches.schematic_deck(deck, NETLISTS, "typ"), tmp_path, 300),
                          ["drop", "idle", "tail_ma", "block_drop_mv"])
    # both blocks hold one level, VCC less half the tail current in 50 ohm
    assert found["drop"] == pytest.approx(found["idle"], abs=1e-3)
    assert found["drop"] == pytest.approx(3.95 - found["block_drop_mv"] / 1000, abs=1e-4)
    assert found["block_drop_mv"] == pytest.approx(found["tail_ma"] / 2 * 50.0, rel=0.03)


def test_obuf_deck_figures(library):
    deck = benches.obuf_deck(library)
    assert "xobuf obuf_a obuf_a_n obuf_y obuf_y_n vb vcc_obuf 0 cml_obuf" in deck
    assert "print outside_swing_y_mv outside_swing_y_n_mv tail_ma power_mw block_drop_mv" in deck


def test_obuf_figures_against_hand_formulas(library, tmp_path):
    """Swing, tail current, block level and power against hand formulas, typ schematic."""
    lines = benches.obuf_deck(library).splitlines()
    run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    probe = ["let emitter = v(xobuf.te)[0]", "print emitter"]
    deck = "\n".join(lines[:run + 1] + probe + lines[run + 1:]) + "\n"
    found = spice.results(spice.run(benches.schematic_deck(deck, NETLISTS, "typ"), tmp_path, 300),
                          ["emitter", "outside_swing_y_mv", "outside_swing_y_n_mv", "tail_ma", "power_mw",
                           "block_drop_mv"])

    # the tail current is its emitter voltage over rt, less the base current
    tail = found["tail_ma"]
    assert tail == pytest.approx(found["emitter"] / resistance(table()["rt"]) * 1e3, rel=0.02)

    # each side switches the tail current into 50 ohm on chip beside 50 ohm outside
    for pin in ("y", "y_n"):
        assert found[f"outside_swing_{pin}_mv"] == pytest.approx(tail * 25.0, rel=0.03)

    # balanced, each load carries half the tail current
    assert found["block_drop_mv"] == pytest.approx(tail / 2 * 50.0, rel=0.03)

    # tail, four followers at 1.0 mA and the two base strings from 3.95 V
    assert found["power_mw"] == pytest.approx(3.95 * (tail + 4.0 + 0.75), rel=0.08)
