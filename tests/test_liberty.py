# ---------------------------------------------------------------------------
# test_liberty.py             Liberty writer, reader and committed views
# ---------------------------------------------------------------------------

import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from buildcml import liberty, verilog

PS = 1e-12
FF = 1e-15
ROOT = Path(__file__).resolve().parents[1]
SLEWS = (2 * PS, 5 * PS, 10 * PS, 20 * PS)
LOADS = (2 * FF, 8 * FF, 20 * FF, 50 * FF)


def grid(base):
    """A table that grows by 1 ps a slew step and 2 ps a load step, from base."""
    rows = np.arange(4)[:, None] * 1.0 + np.arange(4)[None, :] * 2.0
    return (base + rows) * PS


def timing(pin, related, sense, base=3.0):
    tables = {name: grid(base + offset) for offset, name in enumerate(liberty.TABLES)}
    return liberty.Timing(pin, related, sense, tables)


def buffer(**changes):
    cell = liberty.Cell(
        name="cml_buf_x1", area=344.736, low=3.661, power=5.55e-3,
        inputs={"A": (9.5 * FF, 9.6 * FF), "A_N": (9.2 * FF, 9.2 * FF)},
        outputs={"Y": "A", "Y_N": "!A"},
        timings=[timing("Y", "A", "positive_unate"), timing("Y", "A_N", "negative_unate"),
                 timing("Y_N", "A", "negative_unate"), timing("Y_N", "A_N", "positive_unate")],
        max_capacitance=50 * FF)
    return replace(cell, **changes)


def library(cells=None, **changes):
    found = liberty.Library("cml_typ", "typ", 3.95, 27, 1.141, SLEWS, LOADS, cells or [buffer()],
                            [liberty.Plain("cml_bias", 381.024, True), liberty.Plain("cml_tap", 163.296)])
    return replace(found, **changes)


# ---------------------------------------------------------------------------
# Writer and reader
# ---------------------------------------------------------------------------

def test_round_trip_keeps_every_figure():
    text = liberty.render(library())
    assert text.startswith("/* ----")
    parsed = liberty.parse(text)
    assert parsed.args == ["cml_typ"]
    maps = {args[0]: float(args[1]) for args in parsed.attributes["voltage_map"]}
    assert maps == {"VCC": 3.95, "VEE": 0.0, "VB": 1.141, "VL_cml_buf_x1": 3.661}
    cell = parsed.one("cell", "cml_buf_x1")
    assert float(cell.attributes["area"]) == pytest.approx(344.736)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(5550.0)
    assert float(cell.one("pin", "A").attributes["rise_capacitance"]) == pytest.approx(9.5)
    assert cell.one("pin", "A").attributes["related_ground_pin"] == "VL"
    timings = cell.one("pin", "Y").all("timing")
    assert [group.attributes["related_pin"] for group in timings] == ["A", "A_N"]
    table = liberty.read_table(timings[0].one("cell_fall"), parsed, "Y fall")
    assert np.allclose(table.values, grid(4.0))
    assert np.allclose(table.slews, SLEWS) and np.allclose(table.loads, LOADS)


def test_input_pseudo_ground_of_a_buffer():
    cell = buffer(name="cml_obuf", low=3.545, input_low=3.661)
    parsed = liberty.parse(liberty.render(library([buffer(), cell])))
    maps = {args[0]: float(args[1]) for args in parsed.attributes["voltage_map"]}
    assert maps["VL_cml_obuf"] == 3.545 and maps["VLI_cml_obuf"] == 3.661
    found = parsed.one("cell", "cml_obuf")
    grounds = {group.args[0]: group.attributes for group in found.all("pg_pin")}
    assert grounds["VLI"]["voltage_name"] == "VLI_cml_obuf" and grounds["VL"]["voltage_name"] == "VL_cml_obuf"
    assert found.one("pin", "A").attributes["related_ground_pin"] == "VLI"
    assert found.one("pin", "Y").attributes["related_ground_pin"] == "VL"
    plain = parsed.one("cell", "cml_buf_x1")
    assert "VLI" not in [group.args[0] for group in plain.all("pg_pin")]
    with pytest.raises(liberty.LibertyError, match="input pseudo-ground"):
        liberty.render(library([buffer(input_low=3.96)]))


def test_table_interpolation_by_hand():
    table = liberty.Table(np.array(SLEWS), np.array(LOADS), grid(3.0))
    # 7.5 ps lies half way from 5 to 10 ps (rows 1 and 2), 14 fF half way
    # from 8 to 20 fF (columns 1 and 2): 3 + 1.5 + 3 = 7.5 ps.
    assert table.at(7.5 * PS, 14 * FF) / PS == pytest.approx(7.5)
    assert table.at(2 * PS, 50 * FF) / PS == pytest.approx(9.0)
    with pytest.raises(liberty.LibertyError, match="outside"):
        table.at(25 * PS, 8 * FF)


@pytest.mark.parametrize("change, message", [
    ({"timings": []}, "no timing"),
    ({"low": 3.96}, "outside"),
    ({"power": float("nan")}, "not a finite number"),
    ({"inputs": {"A": (0.0, 9.0 * FF), "A_N": (9.2 * FF, 9.2 * FF)}}, "zero or less"),
])
def test_bad_cell_is_refused(change, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.render(library([buffer(**change)]))


def test_bad_tables_are_refused():
    broken = timing("Y", "A", "positive_unate")
    for name, values in (("cell_rise", grid(3.0)[:3]), ("rise_transition", grid(-3.0)),
                         ("cell_fall", np.where(grid(3.0) > 5 * PS, np.nan, grid(3.0)))):
        bad = liberty.Timing("Y", "A", "positive_unate", {**broken.tables, name: values})
        with pytest.raises(liberty.LibertyError):
            liberty.render(library([buffer(timings=[bad])]))
    missing = liberty.Timing("Y", "A", "positive_unate", {"cell_rise": grid(3.0)})
    with pytest.raises(liberty.LibertyError, match="no cell_fall"):
        liberty.render(library([buffer(timings=[missing])]))
    stranger = timing("Y", "B", "positive_unate")
    with pytest.raises(liberty.LibertyError, match="no input"):
        liberty.render(library([buffer(timings=[stranger])]))
    with pytest.raises(liberty.LibertyError, match="sense"):
        liberty.render(library([buffer(timings=[timing("Y", "A", "non_unate")])]))


def test_bad_library_is_refused():
    with pytest.raises(liberty.LibertyError, match="twice"):
        liberty.render(library([buffer(), buffer()]))
    with pytest.raises(liberty.LibertyError, match="rise through"):
        liberty.render(library(slews=(2 * PS, 2 * PS, 10 * PS, 20 * PS)))


@pytest.mark.parametrize("text, message", [
    ("library (x) { area : 1 ;", "ends inside"),
    ("library (x) { area 1 ; }", "followed by"),
    ("library (x) { } cell (y) { }", "after the library"),
    ("library (x) { area : 1 ; } }", "after the library"),
    ("", "ends inside"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text)


def test_garbled_table_numbers_fail():
    text = liberty.render(library()).replace("5.0000, 7.0000", "5.0000, 7.0O00", 1)
    parsed = liberty.parse(text)
    group = parsed.one("cell", "cml_buf_x1").one("pin", "Y").all("timing")[0].one("cell_rise")
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.read_table(group, parsed, "Y rise")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="No such file"):
        liberty.read(tmp_path / "cml_typ.lib")


def test_crossing_rows_are_written_and_checked():
    text = liberty.render_crossings(library(), [("cml_buf_x1", "A", "Y", "rise", "single", grid(3.0))])
    assert text.splitlines()[3].startswith("cml_buf_x1,A,Y,rise,single,3.0000,5.0000")
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.render_crossings(library(), [("cml_buf_x1", "A", "Y", "rise", "single", grid(3.0)[:2])])


# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

def test_specify_delay_is_the_table_at_its_point(tmp_path):
    path = tmp_path / "cml_typ.lib"
    path.write_text(liberty.render(library()))
    written = {file.name: file.read_text() for file in verilog.write_all(path, tmp_path / "verilog")}
    assert set(written) == {"buildcml_udp.v", "cml_buf_x1.v", "cml_bias.v", "cml_tap.v"}
    # The load is the mean input capacitance of A, 9.55 fF, which lies 1.55
    # of 12 fF past column 1, and the slew 5 ps is row 1. cell_rise starts
    # at 3 ps, so it gives 3 + 1 + 2 * (1 + 1.55 / 12) ps, and cell_fall
    # 1 ps more.
    rise = 3 + 1 + 2 * (1 + 1.55 / 12)
    assert f"(A => Y) = ({rise:.3f}, {rise + 1:.3f});" in written["cml_buf_x1.v"]
    assert f"(A_N => Y) = ({rise:.3f}, {rise + 1:.3f});" in written["cml_buf_x1.v"]


def test_yosys_reads_each_cell_model(tmp_path):
    path = tmp_path / "cml_typ.lib"
    path.write_text(liberty.render(library()))
    files = [str(file) for file in verilog.write_all(path, tmp_path) if file.stem != verilog.PRIMITIVES]
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {' '.join(files)}"], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stdout.strip() and not done.stderr.strip(), done.stdout + done.stderr


def test_verilog_function_refuses_strangers():
    assert verilog.expression("!((A1 & A2) | B)", ["A1", "A2", "B"]) == "~((level_A1 & level_A2) | level_B)"
    with pytest.raises(verilog.VerilogError, match="no input"):
        verilog.expression("A & C", ["A", "B"])
    with pytest.raises(verilog.VerilogError, match="operator"):
        verilog.expression("A ^ B", ["A", "B"])


def test_models_decode_each_pair(tmp_path):
    path = tmp_path / "cml_typ.lib"
    path.write_text(liberty.render(library()))
    verilog.write_all(path, tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("""
module bench;
  reg a, a_n;
  wire y, y_n;
  cml_buf_x1 dut (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n));
  initial begin
    a = 1; a_n = 0; #100 $display("%b%b", y, y_n);
    a = 0; a_n = 1; #100 $display("%b%b", y, y_n);
    a = 1; a_n = 1; #100 $display("%b%b", y, y_n);
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench),
                    str(tmp_path / "buildcml_udp.v"), str(tmp_path / "cml_buf_x1.v")], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    assert done.stdout.split() == ["10", "01", "xx"]


# ---------------------------------------------------------------------------
# Committed views
# ---------------------------------------------------------------------------

def committed(corner):
    return liberty.read(ROOT / "lib" / f"cml_{corner}.lib")


def test_committed_pseudo_grounds_sit_near_the_design_swing():
    # The swing is the tail current times RL, 1.5 mA by 200 ohm at the
    # design point (8 mA by 50 ohm for cml_obuf), and each corner moves it
    # by some percent only. cml_obuf's inputs sit at its driver's levels.
    for corner, vcc in (("typ", 3.95), ("slow", 3.871), ("fast", 4.029)):
        maps = {args[0]: float(args[1]) for args in committed(corner).attributes["voltage_map"]}
        assert maps["VCC"] == pytest.approx(vcc)
        for name, volts in maps.items():
            if name == "VL_cml_obuf":
                assert 0.36 <= vcc - volts <= 0.44, (corner, name)
            elif name.startswith("VL_"):
                assert 0.27 <= vcc - volts <= 0.33, (corner, name)
        assert maps["VLI_cml_obuf"] == maps["VL_cml_buf_x1"]


def test_committed_bias_is_one_vbe_over_the_tail_emitter():
    # VB is V_RT (0.25 V) plus the VBE of a tail, about 0.89 V at 27 C.
    maps = {args[0]: float(args[1]) for args in committed("typ").attributes["voltage_map"]}
    assert maps["VB"] == pytest.approx(0.25 + 0.89, abs=0.04)


def crossing_groups(corner):
    """{(cell, input, edge of Y): {(output, kind): delays}} of a committed crossing table."""
    lines = (ROOT / "lib" / f"cml_{corner}.crossing.csv").read_text().splitlines()
    rows = [line.split(",") for line in lines if not line.startswith("#")][1:]
    other = {"rise": "fall", "fall": "rise"}
    groups = {}
    for cell, pin, output, edge, kind, *values in rows:
        y_edge = other[edge] if output == "Y_N" else edge
        groups.setdefault((cell, pin, y_edge), {})[(output, kind)] = [float(value) for value in values]
    return groups


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_differential_crossing_lies_between_the_single_ended_ones(corner):
    # Y and Y_N move straight past each other, so their difference crosses
    # zero between the two 50% points of the same edge.
    groups = crossing_groups(corner)
    assert len(groups) == 2 * (1 + 2 + 3 + 1)
    for key, group in groups.items():
        for y, y_n, both in zip(group[("Y", "single")], group[("Y_N", "single")], group[("Y-Y_N", "differential")]):
            assert min(y, y_n) - 0.05 <= both <= max(y, y_n) + 0.05, key


def test_committed_static_power_is_vcc_times_the_currents():
    # At typ the tail carries 1.41 mA (the bias bench) and each in-cell
    # follower 1.0 mA, all from VCC: cml_buf_x1 has none and cml_and2 two.
    # The same bias puts 8 mA x 1.41 / 1.5 in the tail of cml_obuf, beside
    # four followers and 0.75 mA in its base strings.
    cells = {cell.args[0]: cell for cell in committed("typ").all("cell")}
    for name, milliamperes in (("cml_buf_x1", 1.41), ("cml_and2", 1.41 + 2 * 1.0),
                               ("cml_obuf", 8 * 1.41 / 1.5 + 4 * 1.0 + 0.75)):
        microwatts = float(cells[name].attributes["cell_leakage_power"])
        assert microwatts == pytest.approx(3.95 * milliamperes * 1e3, rel=0.05), name
