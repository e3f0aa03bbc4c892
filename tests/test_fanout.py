# ---------------------------------------------------------------------------
# test_fanout.py              stage bench and its second opinions
# ---------------------------------------------------------------------------

import json
import subprocess
from pathlib import Path

import pytest

from buildcml import fanout, kit, lef, measure, parasitics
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


def test_joining_wire_is_metal3_from_the_lef():
    # The fixture is 10 um wide with Y_N at (8.9, 14) and A_N at (1.1, 10), so
    # the longer wire runs 10 - 8.9 + 1.1 + 4 = 6.2 um. Metal3 is
    # 0.103 ohm/sq at 0.20 um and 0.2 * 1.2e-5 + 2 * 4.48e-5 pF/um.
    macro = lef.read_macro(CASES / "parasitics_stage.lef")
    wire = fanout.joining_wire(macro, CASES / "parasitics_tech.lef")
    assert wire.resistance == pytest.approx(0.515 * 6.2)
    assert wire.capacitance == pytest.approx(9.2e-17 * 6.2)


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


def test_sim_refuses_klayout_pex_until_built(capsys, monkeypatch):
    status, error = run_cli(["sim", CELL, "--pex", "klayout-pex"], capsys, monkeypatch)
    assert status == 1 and "klayout-pex is not built" in error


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
