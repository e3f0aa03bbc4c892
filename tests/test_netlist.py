# ---------------------------------------------------------------------------
# test_netlist.py             Cell netlist checks
# ---------------------------------------------------------------------------

import re
from collections import Counter

import hdl21
import pytest

from buildcml import netlist
from buildcml.cells import CELLS, SCHEMATICS, cml_buf_x1, cml_tap
from buildcml.errors import BuildError

PORTS = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]

#            model       nets
EXPECTED = {
    "qa":   ("npn13G2",  ("Y_N", "A",   "ea",  "VEE")),
    "qb":   ("npn13G2",  ("Y",   "A_N", "eb",  "VEE")),
    "rla":  ("rppd",     ("VCC", "Y_N", "VEE")),
    "rlb":  ("rppd",     ("VCC", "Y",   "VEE")),
    "rea":  ("rsil",     ("ea",  "t",   "VEE")),
    "reb":  ("rsil",     ("eb",  "t",   "VEE")),
    "cp":   ("cap_cmim", ("eb",  "ea")),
    "qd1":  ("npn13G2",  ("t",   "t",   "p1",  "VEE")),
    "qd2":  ("npn13G2",  ("p1",  "p1",  "tc",  "VEE")),
    "qt":   ("npn13G2",  ("tc",  "VB",  "te",  "VEE")),
    "rt":   ("rppd",     ("te",  "VEE", "VEE")),
}

LENGTH = re.compile(r"\b([wl])\s*=\s*'?([^'\s]+)", re.IGNORECASE)


def lengths(text):
    return [value for _, value in LENGTH.findall(text)]


def unprefixed(text):
    return [value for value in lengths(text) if not re.fullmatch(r"[\d.]+(u|e-6)", value, re.IGNORECASE)]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    netlist.write_all([], out_dir=folder)
    return folder


# ---------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------

def test_module_ports():
    module = cml_buf_x1()
    assert isinstance(module, hdl21.Module)
    assert module.name == "cml_buf_x1"
    assert list(module.ports) == PORTS


def test_tap_module():
    module = cml_tap()
    assert module.name == "cml_tap"
    assert list(module.ports) == ["VB", "VCC", "VEE"]
    assert not module.instances


def test_registry():
    assert set(CELLS) == set(SCHEMATICS) == {"cml_buf_x1", "cml_and2", "cml_aoi21", "cml_bias", "cml_tap", "cml_obuf",
                                           "cml_ring17"}
    for name, make in CELLS.items():
        assert make().name == name


def test_impossible_params_raise():
    with pytest.raises(ValueError, match="RL"):
        cml_buf_x1(load_resistance=100.0)


# ---------------------------------------------------------------------------
# Written netlist
# ---------------------------------------------------------------------------

def test_banner(written):
    lines = (written / "cml_buf_x1.spice").read_text().splitlines()
    assert lines[0] == "* cml_buf_x1"
    banner = " ".join(lines[1:3])
    assert lines[1].startswith("*") and lines[2].startswith("*")
    assert "`buildcml netlist`" in banner and "buildcml/cells" in banner and "by hand" in banner


def test_ports_and_devices(written):
    subckt = netlist.read_subckt((written / "cml_buf_x1.spice").read_text())
    assert subckt.name == "cml_buf_x1"
    assert list(subckt.ports) == PORTS
    assert Counter(item.model for item in subckt.instances) == {"npn13G2": 5, "rppd": 3, "rsil": 2, "cap_cmim": 1}
    assert {item.name: (item.model, item.nets) for item in subckt.instances} == EXPECTED
    for item in subckt.instances:
        if item.model == "npn13G2":
            assert item.params["Nx"] == "1"


def test_only_own_subckt(written):
    for name in CELLS:
        text = (written / f"{name}.spice").read_text()
        assert re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE) == [name]
        assert not re.search(r"^\.(include|lib|model)\b", text, re.IGNORECASE | re.MULTILINE)


def test_lengths_carry_micro(written):
    text = (written / "cml_buf_x1.spice").read_text()
    assert len(lengths(text)) == 12
    assert unprefixed(text) == []


def test_bare_length_detected():
    text = "xrla\n+ VCC Y_N VEE\n+ rppd\n+ w='1.25' l=0.695u m='1'\n"
    assert unprefixed(text) == ["1.25"]


def test_deterministic(written, tmp_path):
    netlist.write_all(list(CELLS), out_dir=tmp_path)
    for name in CELLS:
        again = (tmp_path / f"{name}.spice").read_bytes()
        assert again == (written / f"{name}.spice").read_bytes()


def test_unknown_cell_raises(tmp_path):
    with pytest.raises(BuildError, match="nocell"):
        netlist.write_all(["nocell"], out_dir=tmp_path)
    assert not list(tmp_path.iterdir())


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def sizes(text):
    return {item.name: item.params for item in netlist.read_subckt(text).instances}


def test_smaller_load_is_shorter():
    default = sizes(netlist.render("cml_buf_x1"))
    smaller = sizes(netlist.render("cml_buf_x1", load_resistance=160.0))
    assert smaller["rla"]["w"] == default["rla"]["w"] == "1.25u"
    assert float(smaller["rla"]["l"][:-1]) < float(default["rla"]["l"][:-1])
    assert smaller["rla"] == smaller["rlb"]
    assert smaller["rt"] == default["rt"]


def test_tail_current_widens_resistors():
    params = sizes(netlist.render("cml_buf_x1", tail_current=2.0e-3, peaking_capacitance=40e-15))
    assert params["rla"]["w"] == params["rt"]["w"] == "1.67u"
    assert params["rea"]["w"] == "1u"
    assert params["cp"]["w"] == params["cp"]["l"] != "3.6u"


# ---------------------------------------------------------------------------
# Plain writer
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{}, {"load_resistance": 160.0, "tail_current": 2.2e-3,
                                         "degeneration_resistance": 35.0, "peaking_capacitance": 55e-15}])
def test_plain_writer_agrees(values):
    schematic = SCHEMATICS["cml_buf_x1"](**values)
    assert netlist.render_plain(schematic) == netlist.render("cml_buf_x1", **values)


def test_plain_writer_agrees_on_tap():
    assert netlist.render_plain(SCHEMATICS["cml_tap"]()) == netlist.render("cml_tap")


def test_write_without_hdl21(written, tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "hdl21", None)
    netlist.write_all([], out_dir=tmp_path)
    for name in CELLS:
        assert (tmp_path / f"{name}.spice").read_bytes() == (written / f"{name}.spice").read_bytes()


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

GOOD = ".SUBCKT c A B\nxr1\n+ A B B\n+ rppd\n+ w='1u' l='2u' m='1'\n.ENDS\n"


def test_reader_good():
    subckt = netlist.read_subckt(GOOD)
    assert subckt.ports == ("A", "B")
    assert subckt.instances[0].params == {"w": "1u", "l": "2u", "m": "1"}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("w='1u'", "w="),          "garbled"),
    (GOOD.replace("w='1u'", "w='1u"),       "garbled"),
    (GOOD.replace(".ENDS\n", ""),           "no complete"),
    (GOOD.replace("rppd", "rnone"),         "unknown model"),
    (GOOD.replace("+ A B B", "+ A B"),      "needs 3 nets"),
    (GOOD + GOOD,                           "more than one"),
    ("",                                    "no complete"),
    ("+ A B\n",                             "continuation"),
])
def test_reader_rejects(text, message):
    with pytest.raises(BuildError, match=message):
        netlist.read_subckt(text)
