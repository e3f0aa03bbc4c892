# ---------------------------------------------------------------------------
# test_stick.py               stick reader and compiler tests
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from buildcml.stick.compile import build
from buildcml.stick.parse import StickError, read

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BASE = CASES / "stick_base.stick"


def prefix(path, marker):
    lines = Path(path).read_text().splitlines()
    number = next(index for index, line in enumerate(lines, start=1) if marker in line)
    return f"{path}:{number}:"


def variant(tmp_path, old, new):
    text = BASE.read_text()
    assert old in text
    path = tmp_path / BASE.name
    path.write_text(text.replace(old, new, 1))
    return path


def refused(path, marker, words):
    with pytest.raises(StickError) as caught:
        read(path)
    message = str(caught.value)
    assert message.startswith(prefix(path, marker))
    assert words in message


def folders(tmp_path):
    return {"out_dir": tmp_path / "gds", "run_root": tmp_path / "stick"}


# ---------------------------------------------------------------------------
# Reader, accepted
# ---------------------------------------------------------------------------

def test_base_read():
    spec = read(BASE)
    assert spec["cell"] == "stick_base"
    assert spec["width"] == pytest.approx(9.60)
    assert sorted(spec["devices"]) == ["qa", "rl", "tap"]
    assert spec["devices"]["rl"]["nets"] == {"a": "Y", "b": "VCC"}
    assert [(stack["net"], stack["x"]) for stack in spec["stacks"]] == [
        ("VCC", 2.00), ("VCC", 6.64), ("VEE", 2.00), ("VEE", 6.64)]
    assert [pin["layer"] for pin in spec["pins"]] == ["Metal2"]


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_inside_range(tmp_path, nx):
    spec = read(variant(tmp_path, "Nx=1", f"Nx={nx}"))
    assert spec["devices"]["qa"]["params"]["Nx"] == nx


def test_on_grid_accepted(tmp_path):
    spec = read(variant(tmp_path, "x=1.20", "x=1.235"))
    assert spec["wires"][2]["points"][1] == {"x": 1.235}


@pytest.mark.parametrize("stacks", ["1.165 6.64", "2.00 8.435", "3.00 4.97"])
def test_stacks_at_limits(tmp_path, stacks):
    spec = read(variant(tmp_path, "stack  VCC  2.00 6.64", f"stack  VCC  {stacks}"))
    assert len(spec["stacks"]) == 4


# ---------------------------------------------------------------------------
# Reader, refused
# ---------------------------------------------------------------------------

#   case                       line holding the fault   key words
FAULTS = [
    ("stick_garbled.stick",    "e VEE",                 "expected key=value, found 'e'"),
    ("stick_statement.stick",  "route",                 "unknown statement 'route'"),
    ("stick_kind.stick",       "nmos",                  "unknown statement 'nmos'"),
    ("stick_net.stick",        "wire   Z",              "net 'Z' is on no device terminal or rail"),
    ("stick_device.stick",     "@qz.c",                 "unknown device 'qz'"),
    ("stick_terminal.stick",   "@qa.x",                 "device qa has no terminal 'x'"),
    ("stick_other_net.stick",  "wire   A",              "qa.c is on net Y, not A"),
    ("stick_duplicate.stick",  "x=8.00",                "device 'qa' defined twice (first on line 12)"),
    ("stick_pins.stick",       "pin    A",              "net 'A' has more than one pin"),
]


@pytest.mark.parametrize("name, marker, words", FAULTS)
def test_fault_refused(name, marker, words):
    refused(CASES / name, marker, words)


@pytest.mark.parametrize("nx, words", [
    ("0",   "Nx = 0 is outside the kit's range 1 to 10"),
    ("11",  "Nx = 11 is outside the kit's range 1 to 10"),
    ("1.5", "Nx '1.5' is not a whole number"),
])
def test_nx_refused(tmp_path, nx, words):
    refused(variant(tmp_path, "Nx=1", f"Nx={nx}"), "npn", words)


def test_off_grid_refused(tmp_path):
    refused(variant(tmp_path, "x=1.20", "x=1.2345"), "x=1.2345", "x 1.2345 is off the 0.005 um grid")


@pytest.mark.parametrize("stacks, words", [
    ("1.16 6.64",  "stack at x = 1.16 is too near the cell edge"),
    ("2.00 8.44",  "stack at x = 8.44 is too near the cell edge"),
    ("3.00 4.965", "stacks at x = 3.0 and 4.965 are too close"),
])
def test_stacks_past_limits(tmp_path, stacks, words):
    refused(variant(tmp_path, "stack  VCC  2.00 6.64", f"stack  VCC  {stacks}"), "stack  VCC", words)


# ---------------------------------------------------------------------------
# Frame rules: pin grid and substrate ties
# ---------------------------------------------------------------------------

def test_pin_on_grid_accepted(tmp_path):
    text = BASE.read_text().replace("1.20,10.52", "1.68,10.52")
    path = tmp_path / BASE.name
    path.write_text(text)
    assert read(path)["pins"][0]["point"]["x"] == 1.68


def test_pin_off_grid_refused(tmp_path):
    refused(variant(tmp_path, "pin    A     1.20,10.52", "pin    A     1.25,10.52"), "pin    A",
            "pin x = 1.25 is off the pin grid (0.24 + 0.48 k)")


TIE = "ptap   tap   x=0.84  y=0.20   w=7.92 l=1.00   t=VEE"


@pytest.mark.parametrize("tie", [
    "ptap   tap   x=5.00  y=0.20   w=3.76 l=1.00   t=VEE",
    "ptap   tap   x=0.84  y=0.20   w=3.76 l=1.00   t=VEE",
])
def test_ties_at_edge_limits(tmp_path, tie):
    assert read(variant(tmp_path, TIE, tie))["devices"]["tap"]["kind"] == "ptap"


@pytest.mark.parametrize("tie, words", [
    ("ptap   tap   x=5.005 y=0.20   w=3.755 l=1.00  t=VEE", "the first ptap tie starts 5.005 um from the left edge"),
    ("ptap   tap   x=0.84  y=0.20   w=3.755 l=1.00  t=VEE", "the last ptap tie ends 5.005 um from the right edge"),
    ("ptap   tap   x=0.84  y=0.25   w=7.92 l=1.00   t=VEE", "a ptap tie must sit at y = 0.2 without rotation"),
])
def test_ties_past_limits(tmp_path, tie, words):
    refused(variant(tmp_path, TIE, tie), "ptap", words)


def wide_variant(tmp_path, second):
    ties = ("ptap   tap   x=0.84  y=0.20   w=1.00 l=1.00   t=VEE\n"
            f"ptap   tap2  x={second}  y=0.20   w=1.00 l=1.00   t=VEE\n"
            "ptap   tap3  x=19.00  y=0.20   w=4.20 l=1.00   t=VEE")
    text = BASE.read_text().replace("width  20", "width  50").replace(TIE, ties)
    path = tmp_path / BASE.name
    path.write_text(text)
    return path


def test_ties_ten_apart_accepted(tmp_path):
    assert len([d for d in read(wide_variant(tmp_path, "11.84"))["devices"].values() if d["kind"] == "ptap"]) == 3


def test_ties_past_ten_apart_refused(tmp_path):
    refused(wide_variant(tmp_path, "11.845"), "tap2", "ptap ties 10.005 um apart, more than 10.0")


def test_no_tie_refused(tmp_path):
    path = variant(tmp_path, TIE, "")
    with pytest.raises(StickError, match="no ptap tie under the bottom rail"):
        read(path)


def test_stack_off_a_rail_refused(tmp_path):
    refused(variant(tmp_path, "stack  VCC  2.00 6.64", "stack  Y  2.00 6.64"), "stack  Y", "stack on Y, which is no rail")


@pytest.mark.parametrize("statement, words", [
    ("current  Y  0",   "must be a positive number of mA"),
    ("current  Y  -1",  "must be a number of mA"),
    ("current  Y  1.5\ncurrent  Y  1.0", "current of net 'Y' given twice"),
    ("current  Y",      "current takes a net and its largest DC current in mA"),
])
def test_current_refused(tmp_path, statement, words):
    text = BASE.read_text() + statement.replace("\\n", "\n") + "\n"
    path = tmp_path / BASE.name
    path.write_text(text)
    with pytest.raises(StickError) as caught:
        read(path)
    assert words in str(caught.value)


@pytest.mark.parametrize("statement", ["cell", "width", "rails", "bias", "stack"])
def test_missing_statement(tmp_path, statement):
    lines = BASE.read_text().splitlines()
    path = tmp_path / BASE.name
    path.write_text("\n".join("" if line.startswith(statement + " ") else line for line in lines) + "\n")
    with pytest.raises(StickError) as caught:
        read(path)

    # a missing statement is reported on the line after the last one
    assert str(caught.value).startswith(f"{path}:{len(lines) + 1}:")
    assert f"'{statement}' statement" in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "stick_absent.stick"
    with pytest.raises(StickError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}: cannot read")


def test_bytes_not_text(tmp_path):
    path = tmp_path / "stick_bytes.stick"
    path.write_bytes(b"cell   stick_bytes\nwidth  \xff\n")
    with pytest.raises(StickError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}:2:")
    assert "UTF-8" in str(caught.value)


# ---------------------------------------------------------------------------
# Compiler
# ---------------------------------------------------------------------------

def test_file_name_must_match_cell(tmp_path):
    with pytest.raises(StickError, match="must be in a file named cml_renamed.stick"):
        build(CASES / "stick_renamed.stick", **folders(tmp_path))
    assert not (tmp_path / "stick").exists()


def test_tap_compiles(tmp_path):
    gds = build(ROOT / "cells" / "cml_tap.stick", **folders(tmp_path))
    assert gds == tmp_path / "gds" / "cml_tap.gds"
    assert gds.stat().st_size > 0


# Each case below is one klayout run of a few seconds.
@pytest.mark.parametrize("name, marker, words", [
    ("stick_short.stick",     "wire   VEE",  "VEE shorts to VCC"),
    ("stick_abut.stick",      "wire   VEE",  "VEE shorts to VCC"),
    ("stick_diagonal.stick",  "wire   VCC",  "is neither horizontal nor vertical"),
    ("stick_narrow.stick",    "w=1.20",      "Metal1 wire of Y is 1.2 um wide for 1.5 mA, needs 1.50 um"),
    ("stick_cuts.stick",      "rows=3",      "Via1 of Y has 3 cuts for 1.5 mA, needs 4"),
    ("stick_cap.stick",       "cmim",        "cp: TopMetal1 plate spans y = 2.835 to 5.355, outside 2.84 to 16.06"),
])
def test_drawer_refuses(tmp_path, name, marker, words):
    path = CASES / name
    with pytest.raises(StickError) as caught:
        build(path, **folders(tmp_path))
    assert str(caught.value).startswith(prefix(path, marker))
    assert words in str(caught.value)
    assert not (tmp_path / "gds" / f"{path.stem}.gds").exists()


# ---------------------------------------------------------------------------
# Turned devices
# ---------------------------------------------------------------------------

def test_turned_devices_keep_their_terminals(tmp_path):
    # The collector of the mirrored npn13G2 lies below its emitter and the
    # turned rppd has its heads left and right; the wires of the case reach
    # them only there, so a terminal taken from the unturned PCell would
    # short or open.
    import klayout.db as db

    gds = build(CASES / "stick_rotated.stick", **folders(tmp_path))
    layout = db.Layout()
    layout.read(str(gds))
    placed = {}
    for instance in layout.top_cell().each_inst():
        placed[instance.cell.basic_name()] = instance.dcplx_trans
    assert placed["npn13G2"].is_mirror() and placed["npn13G2"].angle == 0
    assert not placed["rppd"].is_mirror() and placed["rppd"].angle == 90
