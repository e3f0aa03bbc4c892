# ---------------------------------------------------------------------------
# test_lef.py                 LEF writer checks
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from buildcml import frame, lef
from buildcml.errors import BuildError
from buildcml.stick import compile as stick_compile

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap")
    return stick_compile.build(ROOT / "cells" / "cml_tap.stick", out_dir=folder / "gds", run_root=folder / "stick")


def write_gds(path, height=frame.CELL_HEIGHT, labels=("VB",), pin_layer=(30, 2)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cml_tap")
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 0.96, height))
    cell.shapes(layout.layer(30, 0)).insert(db.DBox(0, 2.78, 0.96, 4.04))
    cell.shapes(layout.layer(*pin_layer)).insert(db.DBox(0, 2.78, 0.96, 4.04))
    for index, label in enumerate(labels):
        cell.shapes(layout.layer(30, 25)).insert(db.DText(label, db.DTrans(db.DVector(0.3 + 0.1 * index, 3.4))))
    layout.write(str(path))
    return path


def write_netlist(path, ports="VB"):
    path.write_text(f"* cml_tap\n.SUBCKT cml_tap\n+ {ports} \n.ENDS\n")
    return path


def test_tap_abstract(tap_gds, tmp_path):
    out = tmp_path / "cml_tap.lef"
    lef.write_cell(tap_gds, "cml_tap", ROOT / "netlists" / "cml_tap.spice", out)
    text = out.read_text()
    assert "SIZE 8.64 BY 18.9 ;" in text
    assert "SITE CMLSite ;" in text
    assert re.findall(r"^  PIN (\S+)", text, re.MULTILINE) == ["VB", "VCC", "VEE"]

    # VB is Metal3 rail plus the Metal4 strap landing; Metal5 rail strips go under OBS
    vb = text[text.index("PIN VB"):text.index("END VB")]
    assert "LAYER Metal3" in vb and "LAYER Metal4" in vb
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal5" in obs


def test_site(tmp_path):
    lef.write_site(tmp_path / "site.lef")
    text = (tmp_path / "site.lef").read_text()
    assert "SITE CMLSite" in text and "SIZE 0.48 BY 18.9 ;" in text


def test_pin_without_label_fails(tmp_path):
    gds = write_gds(tmp_path / "cml_tap.gds", labels=())
    with pytest.raises(BuildError, match="not one"):
        lef.write_cell(gds, "cml_tap", write_netlist(tmp_path / "cml_tap.spice"), tmp_path / "out.lef")


def test_pin_with_two_labels_fails(tmp_path):
    gds = write_gds(tmp_path / "cml_tap.gds", labels=("VB", "VCC"))
    with pytest.raises(BuildError, match="not one"):
        lef.write_cell(gds, "cml_tap", write_netlist(tmp_path / "cml_tap.spice", "VB VCC"), tmp_path / "out.lef")


def test_label_not_a_port_fails(tmp_path):
    gds = write_gds(tmp_path / "cml_tap.gds", labels=("VX",))
    with pytest.raises(BuildError, match="no port"):
        lef.write_cell(gds, "cml_tap", write_netlist(tmp_path / "cml_tap.spice"), tmp_path / "out.lef")


def test_port_without_pin_fails(tmp_path):
    gds = write_gds(tmp_path / "cml_tap.gds")
    with pytest.raises(BuildError, match="no pin for VCC"):
        lef.write_cell(gds, "cml_tap", write_netlist(tmp_path / "cml_tap.spice", "VB VCC"), tmp_path / "out.lef")


@pytest.mark.parametrize("height", [frame.CELL_HEIGHT - 0.005, frame.CELL_HEIGHT + 0.005])
def test_height_just_off_fails(tmp_path, height):
    gds = write_gds(tmp_path / "cml_tap.gds", height=height)
    with pytest.raises(BuildError, match="tall"):
        lef.write_cell(gds, "cml_tap", write_netlist(tmp_path / "cml_tap.spice"), tmp_path / "out.lef")


def test_missing_gds_fails(tmp_path):
    write_netlist(tmp_path / "cml_tap.spice")
    with pytest.raises(BuildError, match="does not exist"):
        lef.write_all(["cml_tap"], gds_dir=tmp_path, out_dir=tmp_path / "lef", netlist_dir=tmp_path)


def test_netlist_without_subckt_fails(tmp_path):
    gds = write_gds(tmp_path / "cml_tap.gds")
    garbled = tmp_path / "cml_tap.spice"
    garbled.write_text("* nothing here\nR1 a b 1k\n")
    with pytest.raises(BuildError, match="cml_tap.spice: unexpected statement: R1 a b 1k"):
        lef.write_cell(gds, "cml_tap", garbled, tmp_path / "out.lef")


# ---------------------------------------------------------------------------
# Pins on the block's Metal2 tracks
# ---------------------------------------------------------------------------

COMMITTED = sorted(path for path in (Path(__file__).resolve().parents[1] / "lef").glob("*.lef")
                   if path.name != "cml_site.lef")


def test_every_committed_lef_is_read():
    names = {path.stem for path in COMMITTED}
    assert {"cml_buf_x1", "cml_and2", "cml_aoi21", "cml_obuf", "cml_ring17"} <= names


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_committed_signal_pins_sit_on_the_metal2_tracks(path):
    assert lef.track_faults(lef.read_macro(path)) == []


def moved_pin(shift, pin="A"):
    macro = lef.read_macro(Path(__file__).resolve().parents[1] / "lef" / "cml_buf_x1.lef")
    shapes = tuple((layer, x1 + shift, y1, x2 + shift, y2) for layer, x1, y1, x2, y2 in macro.pins[pin])
    return dataclasses.replace(macro, pins={**macro.pins, pin: shapes})


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_a_pin_just_off_its_track_fails(shift):
    faults = lef.track_faults(moved_pin(shift))
    assert len(faults) == 1 and "cml_buf_x1/A" in faults[0]


def test_a_pin_moved_by_a_whole_pitch_stays_on_a_track():
    assert lef.track_faults(moved_pin(0.48)) == []


def test_a_signal_pin_without_metal2_fails(tmp_path):
    source = Path(__file__).resolve().parents[1] / "lef" / "cml_buf_x1.lef"
    path = tmp_path / "cml_buf_x1.lef"
    text = source.read_text()
    start = text.index("  PIN A\n")
    end = text.index("  END A\n")
    path.write_text(text[:start] + text[start:end].replace("LAYER Metal2 ;", "LAYER Metal3 ;") + text[end:])
    faults = lef.track_faults(lef.read_macro(path))
    assert faults == ["cml_buf_x1/A has no Metal2 shape"]


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("MACRO cml_buf_x1\n  SIZE 18.24 BY\n", "garbled SIZE"),
    ("MACRO cml_buf_x1\n  SIZE 18.24 BY 18.9 ;\n", "no END"),
])
def test_a_missing_or_garbled_lef_fails(tmp_path, text, words):
    path = tmp_path / "cml_buf_x1.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BuildError, match=words):
        lef.track_faults(lef.read_macro(path))
