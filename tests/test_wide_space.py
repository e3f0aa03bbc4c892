# ---------------------------------------------------------------------------
# test_wide_space.py          wide-line spacing check
# ---------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from buildcml import wide_space
from buildcml.errors import BuildError
from buildcml.layers import OTHER, ROUTING, SHORT
from buildcml.stick import compile as stick_compile

ROOT = Path(__file__).parent.parent
FAULTS = ROOT / "tests" / "faults"

LAYERS = {short: ROUTING[name][0] for short, name in SHORT.items()} | {"IND": OTHER["IND"]}


def layout_of(*shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    return layout


def found(*shapes):
    return [(fault.rule, fault.centre) for fault in wide_space.faults(layout_of(*shapes), wide_space.kit_rules())]


def middle(run, space, limit):
    """Expected centre of a fault along a run that starts at 0, worked from
    the geometry: in the Euclidean metric the fault reaches
    sqrt(limit^2 - space^2) past the end of the run, on the 0.001 um grid."""
    end = round(run + math.sqrt(limit ** 2 - space ** 2), 3)
    return round(end / 2, 4)


# ---------------------------------------------------------------------------
# Rule values
# ---------------------------------------------------------------------------

def test_kit_values():
    rules = {rule.name: rule for rule in wide_space.kit_rules()}
    assert (rules["M1.e"].space, rules["M1.e"].width, rules["M1.e"].run) == (0.22, 0.3, 1.0)
    assert (rules["M3.e"].space, rules["M3.e"].width, rules["M3.e"].run) == (0.24, 0.39, 1.0)
    assert (rules["M5.f"].space, rules["M5.f"].width, rules["M5.f"].run) == (0.6, 10.0, 10.0)
    assert rules["M3.e"].layer == (30, 0)
    assert rules["TM2.bR"].exclude == ((27, 0),)
    assert rules["TM2.bR"].layer == (134, 0)


def kit_values():
    return json.loads(wide_space.kit.drc_rules().read_text())


def test_missing_values_fail(tmp_path):
    with pytest.raises(BuildError, match="are missing"):
        wide_space.kit_rules(tmp_path / "none.json")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_e": 0.22,')
    with pytest.raises(BuildError, match="not the kit's DRC rule values"):
        wide_space.kit_rules(path)


def test_missing_key_fails(tmp_path):
    values = kit_values()
    del values["drc_rules"]["Mn_e_cr"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    with pytest.raises(BuildError, match="no usable Mn_e, Mn_e_w and Mn_e_cr for M2.e"):
        wide_space.kit_rules(path)


def test_zero_value_fails(tmp_path):
    values = kit_values()
    values["drc_rules"]["M1_e"] = 0
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    with pytest.raises(BuildError, match="must be positive for M1.e"):
        wide_space.kit_rules(path)


# ---------------------------------------------------------------------------
# Metal1: 0.22 beside a line wider than 0.30 over a run of more than 1.0
# ---------------------------------------------------------------------------

def metal1_pair(width, space, run):
    return (("M1", (0, 0, width, 3.0)), ("M1", (width + space, 0, width + space + 0.16, run)))


def test_metal1_just_under_the_space():
    assert found(*metal1_pair(0.31, 0.215, 1.5)) == [("M1.e", (0.4175, middle(1.5, 0.215, 0.22)))]


def test_metal1_at_the_space():
    assert found(*metal1_pair(0.31, 0.22, 1.5)) == []


def test_metal1_line_at_the_width_is_not_wide():
    assert found(*metal1_pair(0.30, 0.215, 1.5)) == []


def test_metal1_run_at_the_limit():
    assert found(*metal1_pair(0.31, 0.215, 1.0)) == []


def test_metal1_run_just_over_the_limit():
    assert found(*metal1_pair(0.31, 0.215, 1.005)) == [("M1.e", (0.4175, middle(1.005, 0.215, 0.22)))]


def test_line_beside_a_rail():
    # both lines are wide, so the pair is found from either side and counted once
    rail = ("M1", (0, -1.2, 18.24, 1.2))
    line = ("M1", (6.15, 1.40, 14.72, 2.90))
    assert found(rail, line) == [("M1.e", (10.435, 1.3))]
    assert found(rail, ("M1", (6.15, 1.42, 14.72, 2.92))) == []


def test_two_pairs_on_one_rail_are_two_faults():
    rail = ("M1", (0, -1.2, 20.0, 1.2))
    assert found(rail, ("M1", (1.0, 1.40, 3.0, 2.0)), ("M1", (10.0, 1.41, 13.0, 2.0))) == [
        ("M1.e", (2.0, 1.3)), ("M1.e", (11.5, 1.305))]


def test_metal1_wide_rule():
    block = ("M1", (0, 0, 10.01, 12.0))
    assert found(block, ("M1", (10.605, 0, 10.905, 10.5))) == [("M1.f", (10.3075, middle(10.5, 0.595, 0.6)))]
    assert found(block, ("M1", (10.61, 0, 10.91, 10.5))) == []


# ---------------------------------------------------------------------------
# Metal2 to Metal5: 0.24 beside a line wider than 0.39 over more than 1.0
# ---------------------------------------------------------------------------

def metaln_pair(layer, width, space):
    return ((layer, (0, 0, width, 3.0)), (layer, (width + space, 0, width + space + 0.20, 1.5)))


@pytest.mark.parametrize("layer", ["M2", "M3", "M4", "M5"])
def test_metaln_just_under_the_space(layer):
    assert found(*metaln_pair(layer, 0.40, 0.235)) == [(f"{layer}.e", (0.5175, middle(1.5, 0.235, 0.24)))]


@pytest.mark.parametrize("layer", ["M2", "M3", "M4", "M5"])
def test_metaln_at_the_space(layer):
    assert found(*metaln_pair(layer, 0.40, 0.24)) == []


@pytest.mark.parametrize("layer", ["M2", "M3", "M4", "M5"])
def test_metaln_wide_rule(layer):
    block = (layer, (0, 0, 10.01, 12.0))
    assert found(block, (layer, (10.605, 0, 10.905, 10.5))) == [(f"{layer}.f", (10.3075, middle(10.5, 0.595, 0.6)))]
    assert found(block, (layer, (10.61, 0, 10.91, 10.5))) == []


def test_metal2_line_at_the_width_is_not_wide():
    assert found(*metaln_pair("M2", 0.39, 0.235)) == []


def test_layers_are_apart():
    assert found(("M2", (0, 0, 0.40, 3.0)), ("M3", (0.635, 0, 0.835, 1.5))) == []


# ---------------------------------------------------------------------------
# TopMetal2: 5.0 beside a line wider than 5.0 over more than 50.0
# ---------------------------------------------------------------------------

def test_topmetal2_recommended_space():
    strap = ("TM2", (0, 0, 5.01, 60.0))
    assert found(strap, ("TM2", (10.005, 0, 12.005, 50.5))) == [("TM2.bR", (7.5075, middle(50.5, 4.995, 5.0)))]
    assert found(strap, ("TM2", (10.01, 0, 12.01, 50.5))) == []


def test_topmetal2_inductor_is_left_out():
    strap = ("TM2", (0, 0, 5.01, 60.0))
    assert found(strap, ("TM2", (10.005, 0, 12.005, 50.5)), ("IND", (0, 0, 5.01, 60.0))) == []


# ---------------------------------------------------------------------------
# Layouts that can't be read
# ---------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        wide_space.read_layout(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(BuildError, match="unreadable layout"):
        wide_space.read_layout(path)


def test_two_top_cells_fail(tmp_path):
    layout = layout_of(("M1", (0, 0, 1, 1)))
    layout.create_cell("other")
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    with pytest.raises(BuildError, match="2 top cells, not one"):
        wide_space.read_layout(path)


def test_layout_without_metal1_fails(tmp_path):
    path = tmp_path / "cell.gds"
    layout_of(("M2", (0, 0, 1, 1))).write(str(path))
    with pytest.raises(BuildError, match="no Metal1"):
        wide_space.read_layout(path)


def test_check_sets_its_status(tmp_path, capsys):
    clean, faulty = tmp_path / "clean.gds", tmp_path / "faulty.gds"
    layout_of(*metal1_pair(0.31, 0.22, 1.5)).write(str(clean))
    layout_of(*metal1_pair(0.31, 0.215, 1.5)).write(str(faulty))
    assert wide_space.check([clean]) == 0
    assert wide_space.check([clean, faulty]) == 1
    assert "faulty: M1.e: 1 at (0.4175, 0.7735)" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Planted faults in the cells
# ---------------------------------------------------------------------------

PLANTED = [
    ("and2_vcc_near_rail.patch", "cml_and2",  [("M1.e", (31.355, 1.3)), ("M1.e", (31.505, 1.3))]),
    ("aoi21_a1s_near_qa1.patch", "cml_aoi21", [("M2.e", (36.4325, 9.4075)), ("M2.e", (36.4325, 14.6875))]),
]


@pytest.mark.parametrize("patch, cell, expected", PLANTED)
def test_planted_fault_is_found(tmp_path, patch, cell, expected):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    with open(FAULTS / patch) as text:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=text, check=True)
    stick_compile.build(tmp_path / "cells" / f"{cell}.stick", out_dir=tmp_path / "gds", run_root=tmp_path / "stick")
    layout = wide_space.read_layout(tmp_path / "gds" / f"{cell}.gds")
    assert [(fault.rule, fault.centre) for fault in wide_space.faults(layout, wide_space.kit_rules())] == expected
