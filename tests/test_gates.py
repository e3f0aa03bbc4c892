# ---------------------------------------------------------------------------
# test_gates.py               Series-gated gates and bias cell schematics
# ---------------------------------------------------------------------------

import itertools

import hdl21
import pytest

from buildcml.cells import CELLS, FUNCTIONS, SCHEMATICS, StageParams, cml_and2, cml_aoi21, cml_bias
from buildcml.cells import bias as bias_cell
from buildcml.cells import stage
from buildcml.cells.stage import RPPD, Size


def table(cell):
    return {device.name: (device.model, device.nets) for device in SCHEMATICS[cell]().devices}


# ---------------------------------------------------------------------------
# Modules
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("make, ports", [
    (cml_and2,  ["A", "A_N", "B", "B_N", "Y", "Y_N", "VB", "VCC", "VEE"]),
    (cml_aoi21, ["A1", "A1_N", "A2", "A2_N", "B", "B_N", "Y", "Y_N", "VB", "VCC", "VEE"]),
    (cml_bias,  ["VB", "VCC", "VEE"]),
])
def test_module_ports(make, ports):
    module = make()
    assert isinstance(module, hdl21.Module)
    assert list(module.ports) == ports


def test_registry_holds_the_first_release():
    assert set(CELLS) == set(SCHEMATICS) == {"cml_buf_x1", "cml_and2", "cml_aoi21", "cml_bias", "cml_tap", "cml_obuf",
                                           "cml_ring17"}


@pytest.mark.parametrize("make", [cml_and2, cml_aoi21])
def test_impossible_params_raise(make):
    with pytest.raises(ValueError, match="RL"):
        make(load_resistance=100.0)


def test_bias_refuses_no_current():
    with pytest.raises(ValueError, match="tail_current"):
        cml_bias(tail_current=0)


# ---------------------------------------------------------------------------
# Topology
# ---------------------------------------------------------------------------

AND2 = {
    "qa":  ("npn13G2", ("Y_N", "A",   "ea",  "VEE")),
    "qan": ("npn13G2", ("Y",   "A_N", "ean", "VEE")),
    "qc1": ("npn13G2", ("Y",   "VCC", "c1",  "VEE")),
    "qfb": ("npn13G2", ("VCC", "B",   "b2",  "VEE")),
    "qb":  ("npn13G2", ("t1",  "b2",  "eb",  "VEE")),
    "qbn": ("npn13G2", ("c1",  "b2n", "ebn", "VEE")),
    "qd1": ("npn13G2", ("t2",  "t2",  "tc",  "VEE")),
    "rc":  ("rppd",    ("tc",  "tq",  "VEE")),
    "qt":  ("npn13G2", ("tq",  "VB",  "te",  "VEE")),
}

AOI21 = {
    "qb":    ("npn13G2", ("Y",   "B",    "eb",   "VEE")),
    "qbn":   ("npn13G2", ("Y_N", "B_N",  "ebn",  "VEE")),
    "qc1":   ("npn13G2", ("Y",   "VCC",  "c1",   "VEE")),
    "qa1":   ("npn13G2", ("c1",  "a1s",  "ea1",  "VEE")),
    "qa1n":  ("npn13G2", ("t1",  "a1sn", "ea1n", "VEE")),
    "qdc":   ("npn13G2", ("VCC", "VCC",  "vc2",  "VEE")),
    "qc2":   ("npn13G2", ("t1",  "vc2",  "c2",   "VEE")),
    "rk":    ("rppd",    ("c1",  "vc2",  "VEE")),
    "qfa2":  ("npn13G2", ("VCC", "A2",   "fa2",  "VEE")),
    "qsa2":  ("npn13G2", ("fa2", "fa2",  "a2s",  "VEE")),
    "qa2":   ("npn13G2", ("t2",  "a2s",  "ea2",  "VEE")),
    "qa2n":  ("npn13G2", ("c2",  "a2sn", "ea2n", "VEE")),
    "rc":    ("rppd",    ("t3",  "tq",   "VEE")),
    "qt":    ("npn13G2", ("tq",  "VB",   "te",   "VEE")),
}


@pytest.mark.parametrize("cell, expected", [("cml_and2", AND2), ("cml_aoi21", AOI21)])
def test_key_devices(cell, expected):
    devices = table(cell)
    for name, value in expected.items():
        assert devices[name] == value, name


def test_device_counts():
    def count(cell, model):
        return sum(1 for device in SCHEMATICS[cell]().devices if device.model == model)
    assert (count("cml_and2", "npn13G2"), count("cml_and2", "cap_cmim")) == (9, 2)
    assert (count("cml_aoi21", "npn13G2"), count("cml_aoi21", "cap_cmim")) == (16, 3)
    assert count("cml_bias", "npn13G2") == 4


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def test_follower_pulldowns():
    # mid-level of the node under 1.0 mA: 3.95 - 0.15 - n 0.88 V
    assert stage.pulldown_resistance(1, 0.3) == pytest.approx(2920.0)
    assert stage.pulldown_resistance(2, 0.3) == pytest.approx(2040.0)
    assert stage.pulldown_resistance(1, 0.0) == pytest.approx(3070.0)
    sizes = stage.follower_sizes()
    assert RPPD.resistance(sizes.level2.w, sizes.level2.l) == pytest.approx(2920.0, rel=0.005)
    assert sizes.level2.w == 0.84


def test_resistor_size_widens_a_short_resistor():
    size = stage.resistor_size(RPPD, 80.0, 1.5e-3)
    assert size == Size(2.5, 0.5)
    assert RPPD.resistance(size.w, size.l) == pytest.approx(80.0, rel=0.005)
    assert stage.resistor_size(RPPD, 5000.0, 50e-6).w == 0.5


def test_bias_divider_solves_its_own_target():
    values = bias_cell.bias_values()
    params = StageParams()
    rth = 1 / (1 / values.r1 + 1 / values.r2)
    divider = stage.VCC_NOMINAL * values.r2 / (values.r1 + values.r2) + params.tail_current * rth
    assert rth == pytest.approx(bias_cell.DIVIDER_RESISTANCE)
    assert divider == pytest.approx(stage.V_RT + bias_cell.CENTRING)
    assert values.rpd == pytest.approx((stage.V_RT + bias_cell.VBE_TAIL) / params.tail_current)


# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("a1, a2, b", list(itertools.product((0, 1), repeat=3)))
def test_aoi21_truth_table(a1, a2, b):
    assert FUNCTIONS["cml_aoi21"](A1=a1, A2=a2, B=b) == int(not (a1 and a2 or b))


@pytest.mark.parametrize("a, b", list(itertools.product((0, 1), repeat=2)))
def test_and2_truth_table(a, b):
    assert FUNCTIONS["cml_and2"](A=a, B=b) == int(a and b)


# ---------------------------------------------------------------------------
# VBE constants against the kit's model
# ---------------------------------------------------------------------------

def test_vbe_constants_match_the_model(tmp_path):
    from buildcml import spice
    circuit = "\n".join([
        "Ifollower 0 f 1.0m",
        "xqf f f 0 0 npn13G2 Nx=1",
        "Itail 0 t 1.5m",
        "xqt t t 0 0 npn13G2 Nx=1",
    ])
    deck = spice.deck("vbe check", circuit, "op\nprint v(f) v(t)", "typ")
    found = spice.results(spice.run(deck, tmp_path, 120), ["v(f)", "v(t)"])
    assert found["v(f)"] == pytest.approx(stage.VBE_FOLLOWER, abs=0.01)
    assert found["v(t)"] == pytest.approx(bias_cell.VBE_TAIL, abs=0.01)
