# ---------------------------------------------------------------------------
# test_resistor_sim.py        Netlisted device values in ngspice
# ---------------------------------------------------------------------------

import pytest

from buildcml import netlist, spice
from buildcml.cells.stage import V_RT

TIMEOUT = 120
FREQUENCY = 1e6

#          device  target
TARGETS = {
    "rla": 200.0,
    "rlb": 200.0,
    "rea": 20.0,
    "reb": 20.0,
    "rt":  V_RT / 1.5e-3,
    "cp":  20e-15,
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    netlist.write_all(["cml_buf_x1"], out_dir=folder)
    return folder / "cml_buf_x1.spice"


@pytest.fixture(scope="module")
def instances(written):
    return {item.name: item for item in netlist.read_subckt(written.read_text()).instances}


# ---------------------------------------------------------------------------
# Device decks
# ---------------------------------------------------------------------------

def card(item, nets, params=None):
    params = params or item.params
    values = " ".join(f"{key}='{value}'" for key, value in params.items())
    return f"X{item.name} {' '.join(nets)} {item.model} {values}"


def device_values(items, run_dir, params=None):
    """Force 1 mA through each resistor, and 1 V at 1 MHz across each capacitor."""
    params = params or {}
    circuit, operating, small_signal = [], ["op"], []
    for item in items:
        node = f"n_{item.name}"
        if item.model == "cap_cmim":
            circuit += [card(item, (node, "0"), params.get(item.name)), f"V_{item.name} {node} 0 dc 0 ac 1"]
            small_signal += [f"let c_{item.name} = abs(i(v_{item.name})) / (2 * pi * {FREQUENCY:g})",
                             f"print c_{item.name}"]
        else:
            circuit += [card(item, (node, "0", "0"), params.get(item.name)), f"I_{item.name} 0 {node} dc 1m"]
            operating += [f"let r_{item.name} = v({node}) / 1m", f"print r_{item.name}"]
    if small_signal:
        small_signal.insert(0, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")

    text = spice.deck("netlisted devices", "\n".join(circuit), "\n".join(operating + small_signal))
    names = [f"{'c' if item.model == 'cap_cmim' else 'r'}_{item.name}" for item in items]
    values = spice.measure(text, run_dir, names, TIMEOUT)
    return {item.name: values[name] for item, name in zip(items, names)}


def test_device_values(instances, tmp_path):
    values = device_values([instances[name] for name in TARGETS], tmp_path)
    for name, target in TARGETS.items():
        assert values[name] == pytest.approx(target, rel=0.02), f"{name}: {values[name]:.4g}, target {target:.4g}"


def test_bare_sizes_miss(instances, tmp_path):
    # The same cards with the micro prefix dropped, as vlsirtools writes a
    # plain number. The kit then reads metres and the check must fail.
    items = [instances[name] for name in ("rla", "rea", "cp")]
    bare = {item.name: {key: value.rstrip("u") for key, value in item.params.items()} for item in items}
    values = device_values(items, tmp_path, bare)
    for item in items:
        assert values[item.name] != pytest.approx(TARGETS[item.name], rel=0.02)


# ---------------------------------------------------------------------------
# Whole cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("high, sign", [("a", 1), ("a_n", -1)])
def test_cell_switches(written, tmp_path, high, sign):
    low = "a_n" if high == "a" else "a"
    circuit = "\n".join([
        f".include {written}",
        "Xdut a a_n y y_n vb vcc 0 cml_buf_x1",
        "Vcc vcc 0 3.95",
        "Vb vb 0 1.15",
        f"V{high} {high} 0 3.95",
        f"V{low} {low} 0 3.65",
    ])
    control = "\n".join([
        "op",
        "let swing = v(y) - v(y_n)",
        "let vrt = v(xdut.te)",
        "print swing",
        "print vrt",
    ])
    values = spice.measure(spice.deck("cml_buf_x1 switching", circuit, control), tmp_path,
                           ["swing", "vrt"], TIMEOUT)
    assert sign * values["swing"] > 0.25
    assert values["vrt"] == pytest.approx(V_RT, abs=0.02)
