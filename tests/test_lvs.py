# ---------------------------------------------------------------------------
# test_lvs.py                 kit LVS design aid checks
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from buildcml import lvs
from buildcml.errors import BuildError
from buildcml.stick import compile as stick_compile

ROOT = Path(__file__).parent.parent
NETLISTS = ROOT / "netlists"


def test_reads_the_buffer():
    subckt = lvs.read_spice(NETLISTS / "cml_buf_x1.spice")
    assert subckt.name == "cml_buf_x1"
    assert subckt.ports == ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")
    assert len(subckt.instances) == 11


def test_cdl_forms(tmp_path):
    out = tmp_path / "buf.cdl"
    lvs.write_cdl(NETLISTS / "cml_buf_x1.spice", out)
    lines = out.read_text().splitlines()
    assert "Qqa Y_N A ea VEE npn13G2 le=900n we=70n Nx=1 m=1" in lines
    assert "Rrla VCC Y_N VEE rppd w=1.25u l=0.695u b=0 m=1" in lines
    assert "Ccp eb ea cap_cmim w=3.6u l=3.6u m=1" in lines


def write(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(".SUBCKT cell a b VEE\n" + body + ".ENDS\n")
    return path


#   body of the subcircuit                                         message
REFUSED = [
    ("xq1\n+ a b VEE VEE\n+ npn13G2\n+ Nx='1'\nthis is not spice\n",    r"cell.spice: unexpected statement: this is not spice"),
    ("xm1 a b VEE VEE sg13_lv_nmos w='1u' l='0.13u'\n",                   "unknown model 'sg13_lv_nmos'"),
    ("xr1 a b VEE rppd w='1u'\n",                                         "has no l"),
    ("xq1 a b VEE npn13G2 Nx='1'\n",                                      "npn13G2 needs 4 nets, got 3"),
]


@pytest.mark.parametrize("body, message", REFUSED)
def test_bad_schematic_fails(tmp_path, body, message):
    with pytest.raises(BuildError, match=message):
        lvs.write_cdl(write(tmp_path, body), tmp_path / "out.cdl")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        lvs.read_spice(tmp_path / "none.spice")


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvs")
    for cell in ("cml_buf_x1", "cml_and2", "cml_aoi21", "cml_bias", "cml_tap"):
        stick_compile.build(ROOT / "cells" / f"{cell}.stick", out_dir=folder / "gds", run_root=folder / "stick")
    return folder


@pytest.mark.parametrize("cell", ["cml_buf_x1", "cml_and2", "cml_aoi21", "cml_bias"])
def test_kit_lvs_matches_cell(gds_dir, cell):
    assert lvs.run(cell, gds_dir=gds_dir / "gds", netlist_dir=NETLISTS, run_root=gds_dir / "lvs") == 0


@pytest.mark.xfail(strict=True, reason="the kit's KLayout LVS extracts an empty netlist from a cell with no device "
                                       "and reports a mismatch; signoff's LVS matches cml_tap")
def test_kit_lvs_matches_tap(gds_dir):
    assert lvs.run("cml_tap", gds_dir=gds_dir / "gds", netlist_dir=NETLISTS, run_root=gds_dir / "lvs") == 0
