# ---------------------------------------------------------------------------
# test_parasitics.py          extracted wiring and stage figure checks
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from buildcml import lef, parasitics
from buildcml.errors import BuildError

CASES = Path(__file__).parent / "cases"
TECH = CASES / "parasitics_tech.lef"

# Metal3 of the tech case, F per um
METAL3 = (0.20 * 1.20e-5 + 2 * 4.48e-5) * 1e-12

# Hand sums of parasitics_stage.spice in fF, partner coupling Cw1 and Cw5 doubled
Y_OUT = 2 * 0.3 + 1.2316 + 0.2
Y_N_OUT = 2 * 0.3 + 0.96118
A_IN = 2 * 0.1 + 1.0
A_N_IN = 2 * 0.1 + 1.0


def case(name):
    return CASES / f"parasitics_{name}"


def extracted(name):
    return parasitics.read_extracted(case(f"{name}.spice"))


def prefix(path, marker):
    lines = Path(path).read_text().splitlines()
    number = next(index for index, line in enumerate(lines, start=1) if marker in line)
    return f"{path}:{number}:"


@pytest.fixture(scope="module")
def stage():
    return extracted("stage")


@pytest.fixture(scope="module")
def swapped():
    return extracted("stage_swapped")


@pytest.fixture(scope="module")
def loads():
    return extracted("loads")


# ---------------------------------------------------------------------------
# Reader, accepted
# ---------------------------------------------------------------------------

def test_stage_read(stage):
    assert stage.name == "stage"
    assert stage.ports == ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")
    assert [device.name for device in stage.devices] == ["XCP", "XREA", "XREB", "XRLB", "XRLA", "Xqb", "Xqa", "Xqt"]
    assert len(stage.resistors) == 13
    assert len(stage.capacitors) == 9

    load = stage.devices[3]
    assert load.model == "rppd"
    assert load.nodes == ("VCC__load", "Y__load", "VEE")
    assert load.params == {"l": "0.695u", "w": "1.25u", "b": "0", "postsim": "1"}
    assert stage.devices[6].model == "npn13g2"
    assert stage.devices[0].nodes == ("eb__plate", "ea__plate")

    assert stage.resistors[5] == parasitics.Resistor("Rw5", "Y__via", "Y__load", 9.0)
    assert stage.capacitors[0].farads == pytest.approx(0.5e-15)
    assert stage.capacitors[5].farads == pytest.approx(1e-16)
    assert stage.ties == (parasitics.Resistor("Rfloat0", "net_2_1", "0", 1e15),)


def test_continued_subckt_line(loads):
    assert loads.ports == ("Y", "Y_N", "W", "Z", "VCC", "VEE")
    assert loads.devices[2].model == "rppd"


@pytest.mark.parametrize("text, value", [
    ("10",       10.0),
    ("9.0e+00",  9.0),
    ("8.22494e+06", 8.22494e6),
    ("1e15",     1e15),
    (".5",       0.5),
    ("-2.5",     -2.5),
    ("0.5f",     0.5e-15),
    ("2.2p",     2.2e-12),
    ("3n",       3e-9),
    ("1.585u",   1.585e-6),
    ("4m",       4e-3),
    ("4M",       4e-3),
    ("1.5k",     1.5e3),
    ("2meg",     2e6),
    ("2MEG",     2e6),
])
def test_numbers(text, value):
    assert parasitics.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.4.5", "abc", "1e", "nan", "inf", "5x", "2megs", ""])
def test_numbers_refused(text):
    with pytest.raises(ValueError):
        parasitics.number(text)


# ---------------------------------------------------------------------------
# Reader, refused
# ---------------------------------------------------------------------------

#   case                          line holding the fault     key words
FAULTS = [
    ("value.spice",               "3.4.5",                   "'3.4.5' is not a number"),
    ("statement.spice",           "L1",                      "unknown statement 'L1'"),
    ("param.spice",               "w=",                      "XRL: garbled parameter 'w='"),
    ("fields.spice",              "Cw0",                     "Cw0: a capacitor needs a name, two nodes and a value, got 3 fields"),
    ("zero.spice",                "Rw1",                     "Rw1: resistance 0 is not positive"),
    ("negative.spice",            "Rw1",                     "Rw1: resistance -2.5 is not positive"),
    ("negative_cap.spice",        "Cw0",                     "Cw0: capacitance -1.2e-16 is negative"),
    ("nodes.spice",               "Xqa",                     "Xqa: npn13g2 needs 4 nodes, got 3"),
    ("model.spice",               "Xm1",                     "Xm1: unknown model 'nmos'"),
    ("twice.spice",               "Rw0 Y__via",              "Rw0 given twice (first on line"),
    ("noends.spice",              ".subckt",                 ".subckt fault has no .ends"),
    ("otherends.spice",           ".ends other",             "does not close .subckt fault"),
    ("nosubckt.spice",            "XRL",                     "statement ahead of the .subckt"),
    ("after.spice",               "Rw1",                     "statement after .ends"),
]


@pytest.mark.parametrize("name, marker, words", FAULTS)
def test_fault_refused(name, marker, words):
    path = case(name)
    with pytest.raises(BuildError) as caught:
        parasitics.read_extracted(path)
    message = str(caught.value)
    assert message.startswith(prefix(path, marker))
    assert words in message


def test_no_subckt_refused():
    with pytest.raises(BuildError, match="no .subckt"):
        parasitics.read_extracted(case("empty.spice"))


def test_missing_file_refused():
    with pytest.raises(BuildError, match="parasitics_none.spice: no such file"):
        parasitics.read_extracted(case("none.spice"))


# ---------------------------------------------------------------------------
# Nets and capacitance
# ---------------------------------------------------------------------------

def test_pieces(stage):
    assert parasitics.pieces(stage, "Y") == ("Y", "Y__load", "Y__via")
    assert parasitics.pieces(stage, "Y_N") == ("Y_N", "Y_N__load")
    assert parasitics.pieces(stage, "A") == ("A",)


def test_pieces_of_unknown_net(stage):
    with pytest.raises(BuildError, match="no node Q"):
        parasitics.pieces(stage, "Q")


def test_partner_counted_twice(stage):
    # Cw0 lies within Y and is left out, Cw1 couples Y to Y_N
    assert parasitics.wiring_capacitance(stage, "Y") == pytest.approx((0.3 + 1.2316 + 0.2) * 1e-15)
    assert parasitics.wiring_capacitance(stage, "Y", partner="Y_N") == pytest.approx(Y_OUT * 1e-15)
    assert parasitics.wiring_capacitance(stage, "Y_N", partner="Y") == pytest.approx(Y_N_OUT * 1e-15)
    assert parasitics.wiring_capacitance(stage, "A_N", partner="A") == pytest.approx(A_N_IN * 1e-15)


@pytest.mark.parametrize("partner, words", [("Y", "own partner"), ("Q", "no node Q")])
def test_bad_partner_refused(stage, partner, words):
    with pytest.raises(BuildError, match=words):
        parasitics.wiring_capacitance(stage, "Y", partner=partner)


def test_total_wiring_capacitance(stage):
    total = 0.5 + 0.3 + 1.2316 + 0.2 + 0.96118 + 0.1 + 1.0 + 1.0 + 2.0
    assert parasitics.total_wiring_capacitance(stage) == pytest.approx(total * 1e-15)


# ---------------------------------------------------------------------------
# Resistance
# ---------------------------------------------------------------------------

def test_series_and_parallel(stage):
    # Rw4 in series with Rw5 parallel to Rw6
    expected = 4.05 + 9 * 18 / (9 + 18)
    assert parasitics.resistance(stage, "Y", "Y__load") == pytest.approx(expected)
    assert parasitics.resistance(stage, "Y__load", "Y") == pytest.approx(expected)


def test_balanced_bridge(stage):
    # Rw12 carries no current, so the two arms are in parallel
    assert parasitics.resistance(stage, "VCC", "VCC__load") == pytest.approx(3 * 6 / (3 + 6))


def test_same_node(stage):
    assert parasitics.resistance(stage, "Y__via", "Y__via") == 0.0


@pytest.mark.parametrize("node_a, node_b, words", [
    ("Y",   "Q",        "no node Q"),
    ("Q",   "Q",        "no node Q"),
    ("Y",   "VCC",      "not joined"),
    ("A",   "A_N",      "not joined"),
])
def test_resistance_refused(stage, node_a, node_b, words):
    with pytest.raises(BuildError, match=words):
        parasitics.resistance(stage, node_a, node_b)


def test_open_piece_refused(loads):
    with pytest.raises(BuildError, match="Z and Z__open are not joined"):
        parasitics.resistance(loads, "Z", "Z__open")


# ---------------------------------------------------------------------------
# Load path
# ---------------------------------------------------------------------------

def test_load_path(stage, swapped):
    assert parasitics.load_path_resistance(stage, "Y") == ("XRLB", pytest.approx(10.05))
    assert parasitics.load_path_resistance(stage, "Y_N") == ("XRLA", pytest.approx(7.5))
    assert parasitics.load_path_resistance(swapped, "Y") == ("XRLB", pytest.approx(7.5))
    assert parasitics.load_path_resistance(swapped, "Y_N") == ("XRLA", pytest.approx(10.05))


def test_far_load_picked_in_both_orders(loads):
    assert parasitics.load_path_resistance(loads, "Y") == ("XRL2", pytest.approx(5.0))
    assert parasitics.load_path_resistance(loads, "Y_N") == ("XRL3", pytest.approx(5.0))


def test_load_on_main_node(loads):
    assert parasitics.load_path_resistance(loads, "W") == ("XRL5", 0.0)


def test_open_load_refused(loads):
    with pytest.raises(BuildError, match="not joined"):
        parasitics.load_path_resistance(loads, "Z")


def test_no_load_refused(stage):
    with pytest.raises(BuildError, match="no rppd on A"):
        parasitics.load_path_resistance(stage, "A")
    with pytest.raises(BuildError, match="no rsil on Y"):
        parasitics.load_path_resistance(stage, "Y", model="rsil")


# ---------------------------------------------------------------------------
# Emitter series resistance
# ---------------------------------------------------------------------------

def test_series_resistance(stage, swapped):
    found = parasitics.series_resistance(stage)
    assert found == {"XREA": pytest.approx(1.32 + 0.7), "XREB": pytest.approx(0.8 + 0.7)}
    assert parasitics.worst_series_resistance(stage) == ("XREA", pytest.approx(2.02))
    assert parasitics.worst_series_resistance(swapped) == ("XREB", pytest.approx(2.02))


def test_floating_terminal_refused():
    with pytest.raises(BuildError, match="net_3_7 is a floating piece"):
        parasitics.series_resistance(extracted("floating"))


def test_no_emitter_resistor_refused(loads):
    with pytest.raises(BuildError, match="no rsil in loads"):
        parasitics.worst_series_resistance(loads)


# ---------------------------------------------------------------------------
# Macro and joining wire
# ---------------------------------------------------------------------------

def test_read_macro():
    macro = lef.read_macro(case("stage.lef"))
    assert macro.name == "stage"
    assert macro.size == (10.0, 18.9)
    assert list(macro.pins) == ["A", "A_N", "Y", "Y_N", "VCC", "VEE"]
    assert macro.pins["A"] == (("Metal2", 0.5, 9.0, 0.7, 11.0), ("Metal3", 0.0, 9.5, 1.5, 9.7))
    assert macro.pins["VEE"] == (("Metal1", 0.0, -1.2, 10.0, 1.2),)


@pytest.mark.parametrize("name, marker, words", [
    ("norect.lef",  "END A",               "pin A has no RECT"),
    ("rect.lef",    "RECT 9.3 13 9.5 ;",   "garbled RECT"),
])
def test_macro_fault_refused(name, marker, words):
    path = case(name)
    with pytest.raises(BuildError) as caught:
        lef.read_macro(path)
    assert str(caught.value).startswith(prefix(path, marker))
    assert words in str(caught.value)


@pytest.mark.parametrize("name, words", [
    ("nomacro.lef", "no MACRO"),
    ("none.lef",    "no such file"),
])
def test_macro_file_refused(name, words):
    with pytest.raises(BuildError, match=words):
        lef.read_macro(case(name))


def test_joining_wire():
    # Y at (9.4, 14) to A at (10 + 0.6, 10), Y_N at (8.9, 14) to A_N at (10 + 1.1, 10)
    macro = lef.read_macro(case("stage.lef"))
    assert parasitics.joining_wire_length(macro, "Y", "A") == pytest.approx(1.2 + 4.0)
    assert parasitics.joining_wire_length(macro, "Y_N", "A_N") == pytest.approx(2.2 + 4.0)
    mirrored = lef.read_macro(case("stage_swapped.lef"))
    assert parasitics.joining_wire_length(mirrored, "Y", "A") == pytest.approx(2.2 + 4.0)
    assert parasitics.joining_wire_length(mirrored, "Y_N", "A_N") == pytest.approx(1.2 + 4.0)


def test_joining_wire_is_never_shorter_than_the_bridge():
    # Y moved to 0.24 um from A across the edge, on A's row, still takes a 0.48 um Metal3 bridge
    macro = lef.read_macro(case("stage.lef"))
    in_x, in_y = parasitics.pin_centre(macro, "A")
    out_x, out_y = parasitics.pin_centre(macro, "Y")
    dx, dy = in_x + macro.size[0] - 0.24 - out_x, in_y - out_y
    moved = tuple((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for layer, x1, y1, x2, y2 in macro.pins["Y"])
    near = dataclasses.replace(macro, pins={**macro.pins, "Y": moved})
    assert parasitics.joining_wire_length(near, "Y", "A") == pytest.approx(parasitics.LEAST_BRIDGE)
    assert parasitics.joining_wire_length(macro, "Y", "A") > parasitics.LEAST_BRIDGE


@pytest.mark.parametrize("output, input_pin", [("VCC", "A"), ("Y", "VEE"), ("Q", "A")])
def test_joining_wire_without_metal2_refused(output, input_pin):
    macro = lef.read_macro(case("stage.lef"))
    with pytest.raises(BuildError, match="0 Metal2 rectangles"):
        parasitics.joining_wire_length(macro, output, input_pin)


# ---------------------------------------------------------------------------
# Wire capacitance per length
# ---------------------------------------------------------------------------

def test_metal3_per_um():
    assert parasitics.wire_capacitance_per_um(TECH, "Metal3") == pytest.approx(9.2e-17)


@pytest.mark.parametrize("layer, words", [
    ("Metal2",     "0 definitions of LAYER Metal2"),
    ("Metal4",     "LAYER Metal4 has no EDGECAPACITANCE"),
    ("Metal5",     "LAYER Metal5 has a garbled CAPACITANCE CPERSQDIST"),
    ("TopMetal1",  "LAYER TopMetal1 gives EDGECAPACITANCE twice"),
])
def test_layer_refused(layer, words):
    with pytest.raises(BuildError, match=words):
        parasitics.wire_capacitance_per_um(TECH, layer)


def test_tech_file_missing():
    with pytest.raises(BuildError, match="no such file"):
        parasitics.wire_capacitance_per_um(case("none.lef"), "Metal3")


# ---------------------------------------------------------------------------
# Stage figures
# ---------------------------------------------------------------------------

def figures(netlist, macro):
    return parasitics.stage_figures(netlist, netlist, lef.read_macro(case(macro)), TECH)


def test_stage_figures(stage):
    found = figures(stage, "stage.lef")
    wiring_y = Y_OUT + 5.2 * METAL3 * 1e15 + A_IN
    wiring_y_n = Y_N_OUT + 6.2 * METAL3 * 1e15 + A_N_IN
    assert found == {
        "wiring_Y_fF":        pytest.approx(wiring_y),
        "wiring_Y_N_fF":      pytest.approx(wiring_y_n),
        "stage_wiring_fF":    pytest.approx(wiring_y),
        "pair_mismatch_pct":  pytest.approx(100 * (wiring_y - wiring_y_n) / wiring_y),
        "pin_load_ohm":       pytest.approx(10.05),
        "re_series_ohm":      pytest.approx(2.02),
        "join_um":            pytest.approx(6.2),
    }


def test_mirrored_stage_figures(stage, swapped):
    found = figures(stage, "stage.lef")
    mirrored = figures(swapped, "stage_swapped.lef")
    assert mirrored["wiring_Y_fF"] == pytest.approx(found["wiring_Y_N_fF"])
    assert mirrored["wiring_Y_N_fF"] == pytest.approx(found["wiring_Y_fF"])
    for name in ("stage_wiring_fF", "pair_mismatch_pct", "pin_load_ohm", "re_series_ohm", "join_um"):
        assert mirrored[name] == pytest.approx(found[name])


@pytest.mark.parametrize("netlist, macro", [("stage", "stage.lef"), ("stage_swapped", "stage_swapped.lef")])
def test_just_past_the_budget(netlist, macro):
    found = figures(extracted(netlist), macro)
    assert found["pin_load_ohm"] == pytest.approx(10.05) and found["pin_load_ohm"] > 10
    assert found["re_series_ohm"] == pytest.approx(2.02) and found["re_series_ohm"] > 2
    assert found["pair_mismatch_pct"] == pytest.approx(10.2) and found["pair_mismatch_pct"] > 10
    assert found["stage_wiring_fF"] == pytest.approx(3.71) and found["stage_wiring_fF"] > 3.7


def test_stage_without_inputs_refused(stage, loads):
    macro = lef.read_macro(case("stage.lef"))
    with pytest.raises(BuildError, match="no node A"):
        parasitics.stage_figures(stage, loads, macro, TECH)
    with pytest.raises(BuildError, match="two output-input pairs"):
        parasitics.stage_figures(stage, stage, macro, TECH, pairs=(("Y", "A"),))
    with pytest.raises(BuildError, match="no such file"):
        parasitics.stage_figures(stage, stage, macro, case("none.lef"))
