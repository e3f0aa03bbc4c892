# ---------------------------------------------------------------------------
# test_fanout.py              stage bench and its second opinions
# ---------------------------------------------------------------------------

import json
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from buildcml import fanout, kit, kpex, lef, measure, netlist, parasitics
from buildcml.cells import FUNCTIONS, function_inputs
from buildcml.errors import BuildError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "cml_buf_x1"
BUILT = {
    "schematic": ROOT / "build" / "netlists" / f"{CELL}.spice",
    "lef":       ROOT / "build" / "lef" / f"{CELL}.lef",
    "gds":       ROOT / "build" / "gds" / f"{CELL}.gds",
}
RL = 200.0
ELMORE = 0.69


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def setup(wire=None):
    return fanout.Setup(CELL, Path("cell.spice"), (".temp 27", ".param vdd=3.95"), wire, ("v(xdut.tc)",))


def test_fo2_deck_has_two_loads_behind_the_wire():
    text, vectors = fanout.deck(setup(fanout.Wire(5.0, 2e-15)), 2, "stage.txt")
    lines = text.splitlines()
    assert sum(line.startswith("xload") for line in lines) == 2
    assert "Rjy1 y l1 5" in lines and "Cjy1a y 0 1e-15" in lines
    assert vectors[-1] == "v(xdut.tc)"


def test_exchanged_deck_crosses_every_joint():
    # Y drives A_N and Y_N drives A, so the cell under test sees the driver's
    # complement on its true input, and the stimulus starts high to keep the
    # true input rising first.
    text, _ = fanout.deck(fanout.Setup(CELL, Path("cell.spice"), (), fanout.Wire(1.0, 1e-15), (), exchanged=True),
                          1, "stage.txt")
    lines = text.splitlines()
    assert "Rjd d0n d 1" in lines and "Rjdn d0 dn 1" in lines
    assert any(line.startswith("xload1 l1n l1 o1 o1n") for line in lines)
    assert next(line for line in lines if line.startswith("Va ")).startswith("Va a 0 pwl(0p {vdd}")


def test_schematic_deck_joins_cells_without_wire():
    text, _ = fanout.deck(setup(), 1, "stage.txt")
    lines = text.splitlines()
    assert "Vjy1 y l1 0" in lines
    assert not any(line.startswith("Rj") or line.startswith("Cj") for line in lines)


AOI21_PORTS = ("A1", "A1_N", "A2", "A2_N", "B", "B_N", "Y", "Y_N", "VB", "VCC", "VEE")


def test_gate_deck_holds_the_other_inputs_and_meters_the_cell_under_test():
    # A1 of cml_aoi21 inverts, so the stimulus starts high to make the
    # driver's Y, the true input of the cell under test, rise first.
    gate = fanout.Setup("cml_aoi21", Path("cell.spice"), (), None, (), False, AOI21_PORTS, "A1",
                        (("A2", 1), ("B", 0)), metered=True)
    text, vectors = fanout.deck(gate, 1, "stage.txt")
    lines = text.splitlines()
    assert "Vha2 ha2 0 {vdd}" in lines and "Vhb hb 0 {vdd-0.3}" in lines and "Vhbn hbn 0 {vdd}" in lines
    assert "xdrv a an ha2 ha2n hb hbn d0 d0n vb vcc 0 cml_aoi21" in lines
    assert "xdut d dn ha2 ha2n hb hbn y yn vb vccdut 0 cml_aoi21" in lines
    assert "Vdut vccdut 0 {vdd}" in lines
    assert next(line for line in lines if line.startswith("Va ")).startswith("Va a 0 pwl(0p {vdd}")
    assert vectors[-2:] == ["v(vccdut)", "i(vdut)"]


def test_mean_power_is_vcc_times_the_mean_current():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    current = np.array([-1e-3, -2e-3, -2e-3, -1e-3])
    table = {"time": time, "v(vccdut)": np.full(4, 4.0), "i(vdut)": current}
    assert fanout.mean_power(table) == pytest.approx(4.0 * 1.75e-3)


def test_mean_power_refuses_a_source_that_takes_power():
    table = {"time": np.array([0.0, 1e-12]), "v(vccdut)": np.full(2, 4.0), "i(vdut)": np.full(2, 1e-3)}
    with pytest.raises(measure.MeasureError, match="takes"):
        fanout.mean_power(table)


TYPICAL = {"Metal3": 0.088, "Via2": 9.0}


def test_joining_wire_is_metal3_with_two_via2():
    # The fixture is 10 um wide with Y_N at (8.9, 14) and A_N at (1.1, 10), so
    # the longer wire runs 10 - 8.9 + 1.1 + 4 = 6.2 um. Metal3 is 0.20 um wide
    # and 0.2 * 1.2e-5 + 2 * 4.48e-5 pF/um in the LEF; at the typical
    # 0.088 ohm/sq and 9 ohm a Via2 cut it is 0.44 ohm/um and 18 ohm of cuts.
    macro = lef.read_macro(CASES / "parasitics_stage.lef")
    wire = fanout.joining_wire(macro, CASES / "parasitics_tech.lef", values=TYPICAL)
    assert wire.resistance == pytest.approx(0.44 * 6.2 + 18.0)
    assert wire.capacitance == pytest.approx(9.2e-17 * 6.2)


def test_joining_wire_takes_the_kit_values_by_default():
    macro = lef.read_macro(CASES / "parasitics_stage.lef")
    wire = fanout.joining_wire(macro, CASES / "parasitics_tech.lef")
    assert wire.resistance == pytest.approx(0.44 * 6.2 + 18.0)


def delays(**single):
    return measure.StageDelays({tuple(key.split("_", 1)[::-1]): value for key, value in single.items()}, {}, {})


def test_ratio_just_past_the_limit_stays_past_it():
    # 3.126 ps over 2.5 ps is 1.2504, which must not read as 1.25
    laid = delays(rise_y=3.126e-12, fall_y=3.0e-12)
    drawn = delays(rise_y=2.4e-12, fall_y=2.5e-12)
    assert fanout.delay_ratio(laid, drawn) == pytest.approx(1.2504)
    assert fanout.delay_ratio(laid, drawn) > 1.25


def test_ratio_takes_the_worst_edge_of_each_side_in_either_order():
    slow_rise = delays(rise_y=3.0e-12, fall_y=2.0e-12)
    slow_fall = delays(rise_y=2.0e-12, fall_y=3.0e-12)
    drawn_rise = delays(rise_y=2.4e-12, fall_y=1.2e-12)
    drawn_fall = delays(rise_y=1.2e-12, fall_y=2.4e-12)
    assert fanout.delay_ratio(slow_rise, drawn_fall) == pytest.approx(1.25)
    assert fanout.delay_ratio(slow_fall, drawn_rise) == pytest.approx(1.25)


def test_missing_tail_device_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".SUBCKT cell A Y\nxq1\n+ Y A e VEE\n+ npn13G2\n+ Nx='1' Ny='1' m='1'\n.ENDS\n")
    with pytest.raises(BuildError, match="no tail device"):
        fanout.tail_probes(path)


def test_probe_on_a_signal_port_fails():
    with pytest.raises(BuildError, match="signal port"):
        fanout.node("A", ("A", "VB"))


# ---------------------------------------------------------------------------
# Second opinions on the built cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for view, path in BUILT.items():
        assert path.is_file(), f"{view} view {path} is missing: run make library first"
    folder = tmp_path_factory.mktemp("stage")
    extracted = fanout.extract(CELL, ROOT / "signoff" / "cml.toml", folder)
    figures = fanout.stage_bench(CELL, extracted, BUILT["schematic"], fanout.corner_header("typ"),
                                 BUILT["lef"], kit.tech_lef(), folder)
    return extracted, figures


def test_delay_change_matches_elmore_estimate(built):
    # The extracted stage is slower than the schematic by roughly the load
    # resistor charging the added wiring, 0.69 RL C per node. Wiring R adds a
    # little on top, so the window is wide, but a factor of 2 falls outside.
    _, figures = built
    added = figures["fo1_ps"] - figures["fo1_schematic_ps"]
    estimate = ELMORE * RL * figures["stage_wiring_fF"] * 1e-3
    assert 0.7 < added / estimate < 1.45, (added, estimate)


def test_wiring_sum_matches_signoff_pex(built, tmp_path):
    extracted, _ = built
    done = subprocess.run(["signoff", "run", str(ROOT / "signoff" / "cml.toml"), "--only", "pex",
                           "--out", str(tmp_path / "pex")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    report = tmp_path / "pex" / "report.json"
    assert report.is_file(), done.stdout + done.stderr
    figure = json.loads(report.read_text())["figures"][f"{CELL}.wiring_fF"]
    total = parasitics.total_wiring_capacitance(parasitics.read_extracted(extracted)) * 1e15
    assert total == pytest.approx(figure, rel=0.01)


def test_bench_prints_every_budget_figure(built):
    _, figures = built
    for name in ("fo1_ratio", "stage_wiring_fF", "pair_mismatch_pct", "pin_load_ohm", "re_series_ohm"):
        assert name in figures and figures[name] > 0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_cli(arguments, capsys, monkeypatch, environment=None):
    from buildcml import cli
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for name, value in (environment or {}).items():
        monkeypatch.setenv(name, value)
    status = cli.main(arguments)
    return status, capsys.readouterr().err


def test_sim_refuses_a_signoff_netlist_for_klayout_pex(capsys, monkeypatch):
    status, error = run_cli(["sim", CELL, "--pex", "klayout-pex", "--netlist", "cell.spice"], capsys, monkeypatch)
    assert status == 1 and "klayout-pex always extracts afresh" in error


def test_sim_as_bench_needs_the_signoff_environment(capsys, monkeypatch):
    status, error = run_cli(["sim", CELL, "--signoff"], capsys, monkeypatch,
                            {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "."})
    assert status == 1 and "SIGNOFF_HEADER" in error


def test_sim_refuses_an_unknown_corner(capsys, monkeypatch):
    status, error = run_cli(["sim", CELL, "--corner", "nocorner"], capsys, monkeypatch)
    assert status == 1 and "unknown corner" in error


# ---------------------------------------------------------------------------
# Pin-to-load resistance from drawn squares and cuts
# ---------------------------------------------------------------------------

# Values of the kit's Magic extraction deck (typical variant) that signoff
# extract uses: ohms per square and per cut. Magic counts the contact bar of
# a 1.25 um rppd head as three poly contacts.
METAL1 = 0.110
METAL2 = 0.088
VIA = 9.0
HEAD = 15.0 / 3

# Drawn path of each output in cells/cml_buf_x1.stick, from the pin label to
# the rppd head: the 0.60 um Metal2 tap, a 2 x 2 Via1 array and the 1.50 um
# Metal1 load wire.
#          tap um  load wire um
PATHS = {
    "Y":   (17.52 - 14.90, 16.93 - 14.50),
    "Y_N": (17.52 - 16.345, 5.81 - 2.35),
}


@pytest.mark.parametrize("pin", sorted(PATHS))
def test_pin_load_resistance_matches_a_hand_sum(built, pin):
    tap, load = PATHS[pin]
    hand = METAL2 * tap / 0.60 + VIA / 4 + METAL1 * load / 1.50 + HEAD
    extracted, _ = built
    ohms = parasitics.load_path_resistance(parasitics.read_extracted(extracted), pin)[1]
    assert ohms == pytest.approx(hand, rel=0.15), (ohms, hand)


# ---------------------------------------------------------------------------
# Held inputs of the gate bench
# ---------------------------------------------------------------------------

GATE_INPUTS = [(cell, pin) for cell in ("cml_buf_x1", "cml_and2", "cml_aoi21") for pin in function_inputs(cell)]


@pytest.mark.parametrize("cell, pin", GATE_INPUTS)
def test_held_levels_let_the_input_switch_y(cell, pin):
    held = dict(fanout.held_levels(cell, pin))
    low, high = (FUNCTIONS[cell](**held, **{pin: level}) for level in (0, 1))
    assert low != high
    assert fanout.sensitised(cell, pin, held) == (high == 0)


def test_aoi21_b_is_switched_with_a1_and_a2_low():
    assert fanout.held_levels("cml_aoi21", "B") == (("A1", 0), ("A2", 0))


@pytest.mark.parametrize("cell, pin, held", [
    ("cml_and2",  "A",  {"B": 0}),
    ("cml_aoi21", "A1", {"A2": 1, "B": 1}),
    ("cml_aoi21", "A2", {"A1": 0, "B": 0}),
    ("cml_aoi21", "B",  {"A1": 1, "A2": 1}),
])
def test_a_held_level_that_blocks_the_input_is_refused(cell, pin, held):
    with pytest.raises(BuildError, match="does not switch Y"):
        fanout.sensitised(cell, pin, held)


def test_a_missing_or_unknown_held_input_is_refused():
    with pytest.raises(BuildError, match="expected A2 B"):
        fanout.sensitised("cml_aoi21", "A1", {"A2": 1})
    with pytest.raises(BuildError, match="no input"):
        fanout.sensitised("cml_and2", "C", {"A": 1, "B": 1})


def test_deck_refuses_a_blocking_held_level():
    gate = fanout.Setup("cml_and2", Path("cell.spice"), (), None, (), False,
                        ("A", "A_N", "B", "B_N", "Y", "Y_N", "VB", "VCC", "VEE"), "A", (("B", 0),))
    with pytest.raises(BuildError, match="does not switch Y"):
        fanout.deck(gate, 1, "stage.txt")


def test_input_pins_need_their_partners():
    assert netlist.input_pairs(AOI21_PORTS) == ["A1", "A2", "B"]
    with pytest.raises(BuildError, match="no partner B_N"):
        netlist.input_pairs(("A", "A_N", "B", "Y", "Y_N", "VB", "VCC", "VEE"))


# ---------------------------------------------------------------------------
# klayout-pex netlists
# ---------------------------------------------------------------------------

SCHEMATIC = """.SUBCKT cell A Y VEE
xq1
+ Y A e VEE
+ npn13G2
+ Nx='1' m='1'
xr1
+ e VEE VEE
+ rppd
+ w='1u' l='2u' m='1'
.ENDS
"""

# The device in a layout cell named after it, as klayout-pex writes it when
# it is given the schematic: a call of the local subcircuit and, for the
# npn13G2, an empty one beside the device itself.
KPEX = """* NGSPICE file created by KLayout-PEX
.SUBCKT cell VEE Y A
X$1 Y A \\$3 VEE npn13G2
X$1 Y A \\$3 VEE npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$2 \\$3 VEE VEE rppd
Cext_1 \\$3 A 0.25f
Cext_2 Y VEE 1.5f
.ENDS cell

.SUBCKT rppd \\$1 \\$2 sub!
X$1 \\$1 \\$2 sub! rppd w=1e-06 l=2e-06 ps=0 b=0 m=1
.ENDS rppd

.SUBCKT npn13G2 \\$1 \\$2 \\$3 sub!
.ENDS npn13G2
"""


def write_pair(folder, kpex_text):
    (folder / "schematic.spice").write_text(SCHEMATIC)
    (folder / "kpex.spice").write_text(kpex_text)
    return folder / "kpex.spice", folder / "schematic.spice"


def test_kpex_netlist_is_flattened_in_schematic_port_order(tmp_path):
    raw, schematic = write_pair(tmp_path, KPEX)
    lines = kpex.convert(raw, "cell", schematic, tmp_path / "cell.spice").read_text().splitlines()
    assert ".subckt cell A Y VEE" in lines
    assert "X0 Y A n3 VEE npn13G2 Nx=1 m=1" in lines
    assert "X1 n3 VEE VEE rppd w=1e-06 l=2e-06 b=0 m=1" in lines
    assert "C0 n3 A 2.5e-16" in lines and "C1 Y VEE 1.5e-15" in lines


def test_missing_kpex_netlist_fails(tmp_path):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    with pytest.raises(kpex.KpexError, match="no klayout-pex netlist"):
        kpex.convert(tmp_path / "absent.spice", "cell", tmp_path / "schematic.spice", tmp_path / "cell.spice")


@pytest.mark.parametrize("change, message", [
    (("Cext_2 Y VEE 1.5f", "Cext_2 Y VEE 1.5x"), "is not a number"),
    (("Cext_2 Y VEE 1.5f", "Cext_2 Y VEE"), "expected NAME NODE NODE VALUE"),
    (("Cext_2 Y VEE 1.5f", "M1 Y A VEE VEE nmos"), "unexpected statement"),
    (("X$2 \\$3 VEE VEE rppd", "X$2 \\$3 VEE VEE rhigh w=1u l=1u"), "no kit device"),
    (("X$2 \\$3 VEE VEE rppd", ""), "devices differ"),
    ((".SUBCKT cell VEE Y A", ".SUBCKT other VEE Y A"), "no .SUBCKT cell"),
    ((".SUBCKT cell VEE Y A", ".SUBCKT cell VEE Y A B"), "ports VEE Y A B differ"),
    ((".ENDS npn13G2", ""), "has no .ENDS"),
])
def test_garbled_kpex_netlist_fails(tmp_path, change, message):
    raw, schematic = write_pair(tmp_path, KPEX.replace(*change))
    with pytest.raises(kpex.KpexError, match=message):
        kpex.convert(raw, "cell", schematic, tmp_path / "cell.spice")


def test_kpex_netlist_without_parasitics_fails(tmp_path):
    text = "\n".join(line for line in KPEX.splitlines() if not line.startswith("Cext"))
    raw, schematic = write_pair(tmp_path, text)
    with pytest.raises(kpex.KpexError, match="no parasitic capacitance"):
        kpex.convert(raw, "cell", schematic, tmp_path / "cell.spice")


def test_kpex_not_installed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kpex, "ROOT", tmp_path)
    with pytest.raises(kpex.KpexError, match="run make pex-venv"):
        kpex.extract(CELL, BUILT["gds"], BUILT["schematic"], tmp_path / "run")


def test_kpex_layout_has_one_metal5_polygon_per_plate(tmp_path):
    # a MIM bottom plate in its own cell and a Via4 landing pad on it at top
    layout = db.Layout()
    layout.dbu = 0.001
    metal5 = layout.layer(67, 0)
    plate = layout.create_cell("cmim")
    plate.shapes(metal5).insert(db.Box(0, 0, 4800, 4800))
    top = layout.create_cell("cell")
    top.insert(db.CellInstArray(plate.cell_index(), db.Trans()))
    top.shapes(metal5).insert(db.Box(1200, 1200, 1970, 1970))
    layout.write(str(tmp_path / "cell.gds"))

    flat = db.Layout()
    flat.read(str(kpex.merged_layout(tmp_path / "cell.gds", "cell", tmp_path / "flat.gds")))
    shapes = flat.cell("cell").shapes(flat.layer(67, 0))
    assert shapes.size() == 1 and [cell.name for cell in flat.each_cell()] == ["cell"]
    with pytest.raises(kpex.KpexError, match="no cell other"):
        kpex.merged_layout(tmp_path / "cell.gds", "other", tmp_path / "other.gds")


# ---------------------------------------------------------------------------
# Gate delay ratios for signoff
# ---------------------------------------------------------------------------

def gate_figures(first, second):
    """cml_and2 figures with A and B at the given extracted FO1 delays, schematic 2 ps each."""
    figures = {}
    for pin, laid in (("A", first), ("B", second)):
        for number in fanout.FANOUTS:
            figures[f"{pin}_fo{number}_extracted_ps"] = laid * number
            figures[f"{pin}_fo{number}_schematic_ps"] = 2.0 * number
    return figures


@pytest.mark.parametrize("first, second", [(2.4, 3.0), (3.0, 2.4)])
def test_gate_ratio_is_the_worst_input_in_either_order(first, second):
    found = fanout.gate_ratios("cml_and2", gate_figures(first, second))
    assert found["fo1_ratio"] == pytest.approx(1.5)
    assert found["A_fo1_ratio"] == pytest.approx(first / 2.0)
    assert found["B_fo1_ps"] == pytest.approx(second)


def test_gate_ratio_with_a_missing_figure_fails():
    figures = gate_figures(2.4, 3.0)
    del figures["B_fo2_schematic_ps"]
    with pytest.raises(BuildError, match="B_fo2_schematic_ps"):
        fanout.gate_ratios("cml_and2", figures)


# ---------------------------------------------------------------------------
# Internal stage-path nodes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(fanout.STAGE_NODES))
def test_stage_nodes_are_nets_of_the_schematic(cell):
    from buildcml.cells import SCHEMATICS
    nets = {net for device in SCHEMATICS[cell]().devices for net in device.nets}
    for pin, nodes in fanout.stage_nodes(cell).items():
        assert nodes, pin
        for name in nodes:
            assert name in nets, f"{cell} {pin}: {name}"
            assert name not in ("VCC", "VEE", "VB")


def test_stage_nodes_refuse_an_unlisted_cell():
    with pytest.raises(BuildError, match="no internal stage-path nodes"):
        fanout.stage_nodes("cml_buf_x1")


def test_stage_nodes_refuse_a_table_that_misses_an_input(monkeypatch):
    monkeypatch.setitem(fanout.STAGE_NODES, "cml_and2", {"A": ("t1",)})
    with pytest.raises(BuildError, match="inputs are A B"):
        fanout.stage_nodes("cml_and2")


@pytest.mark.parametrize("first, second", [(4.0, 11.0), (11.0, 4.0)])
def test_internal_node_worst_is_picked_in_both_orders(monkeypatch, first, second):
    ohms = {"t1": first, "b2": second, "b2n": 2.0, "t2": 2.5, "c1": 3.0}
    monkeypatch.setattr(fanout.parasitics, "wiring_capacitance", lambda netlist, name: 1e-15)
    monkeypatch.setattr(fanout.routes, "node_resistance", lambda drawn, name, values: (ohms[name], "a", "b"))
    figures = fanout.internal_node_figures("cml_and2", None, None, None)
    assert figures["A_int_node_r_ohm"] == first
    assert figures["B_int_node_r_ohm"] == max(first, second)
    assert figures["int_node_r_ohm"] == max(first, second)
    assert figures["node_c1_fF"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(7.0, 4.5), (4.5, 7.0)])
def test_gate_stage_wiring_worst_is_picked_in_both_orders(monkeypatch, first, second):
    wiring = {"A": first, "B": second}

    def stage_figures(output_cell, input_cell, macro, tech_lef, pairs):
        pin = pairs[0][1]
        return {"stage_wiring_fF": wiring[pin], "pair_mismatch_pct": 10 * wiring[pin], "pin_load_ohm": 7.9,
                "join_um": 1.44, "re_series_ohm": 9.1}

    monkeypatch.setattr(fanout.parasitics, "stage_figures", stage_figures)
    figures = fanout.gate_stage_figures("cml_and2", None, None, None)
    assert figures["stage_wiring_fF"] == max(first, second)
    assert figures["pair_mismatch_pct"] == 10 * max(first, second)
    assert figures["A_stage_wiring_fF"] == first and figures["B_stage_wiring_fF"] == second
