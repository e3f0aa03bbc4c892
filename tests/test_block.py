# ---------------------------------------------------------------------------
# test_block.py               ring block: netlist, placement, routing, LEF
# ---------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from buildcml import block, frame, lef, merge, netlist, place
from buildcml.cells import SCHEMATICS, ring
from buildcml.cells.schematic import Block, Part
from buildcml.errors import BuildError

REPO = Path(__file__).resolve().parents[1]
CELL_PORTS = {cell: len(ports) for cell, ports in ring.CELL_PORTS.items()}


# ---------------------------------------------------------------------------
# Ring netlist
# ---------------------------------------------------------------------------

def stages():
    return [part for part in ring.ring_block().parts if part.cell == ring.STAGE]


def test_every_stage_net_has_one_driver():
    drivers = Counter(net for part in ring.ring_block().parts for net in part.nets[2:4] if part.cell == ring.STAGE)
    assert len(drivers) == 2 * ring.STAGES
    assert set(drivers.values()) == {1}


def test_stage_takes_previous_output():
    for part in stages():
        number = int(part.name[1:])
        previous = ring.STAGES if number == 1 else number - 1
        assert set(part.nets[:2]) == {f"s{previous}", f"s{previous}_n"}


def test_odd_count_of_exchanged_joints():
    exchanged = [part.name for part in stages() if part.nets[0].endswith("_n")]
    assert len(exchanged) % 2 == 1
    assert exchanged == ["s1", "s10", "s14"]


def test_output_buffer_beside_first_stage():
    parts = {part.name: part for part in ring.ring_block().parts}
    assert parts["obuf"].nets[:2] == parts["s1"].nets[:2]
    assert parts["obuf"].nets[2:4] == ("Y", "Y_N")


def test_plain_writer_agrees_with_hdl21():
    assert netlist.render_plain(SCHEMATICS[ring.NAME]()) == netlist.render(ring.NAME)


def test_reader_takes_cell_instances():
    subckt = netlist.read_subckt(netlist.render(ring.NAME), CELL_PORTS)
    assert subckt.ports == ring.PORTS
    assert Counter(item.model for item in subckt.instances) == {ring.STAGE: 17, ring.OUTPUT: 1}


@pytest.mark.parametrize("cells, message", [
    (None,                     "unknown model 'cml_buf_x1'"),
    ({ring.STAGE: 6, ring.OUTPUT: 7}, "needs 6 nets, got 7"),
])
def test_reader_refuses_cell_instances(cells, message):
    with pytest.raises(BuildError, match=message):
        netlist.read_subckt(netlist.render(ring.NAME), cells)


def test_block_module_refuses_wrong_port_count():
    bad = Block("b", ("VCC",), (Part("s1", "cell", ("VCC",)),))
    with pytest.raises(ValueError, match="has 2 ports, got 1"):
        ring.to_block_module(bad, {"cell": ("VCC", "VEE")})


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def macro(name, sites_wide):
    pins = {port: (("Metal2", 0.62, 13.87, 0.82, 15.13),) for port in ring.STAGE_PORTS}
    return lef.Macro(name, (sites_wide * frame.SITE_WIDTH, frame.CELL_HEIGHT), pins)


MACROS = {ring.STAGE: macro(ring.STAGE, 38), ring.OUTPUT: macro(ring.OUTPUT, 90), ring.TAP: macro(ring.TAP, 18)}


def placed_ring():
    return {item.name: item for item in place.place_rows(ring.ROWS, ring.RIGHT_ALIGNED,
                                                         MACROS, bottom=1.2)}


def test_crossings_stand_over_their_partners():
    found = placed_ring()
    assert found["s10"].x == pytest.approx(found["s9"].x)
    assert found["tap4"].x == pytest.approx(found["tap1"].x)
    assert found["s17"].x - found["s1"].x == pytest.approx(0.96)
    assert found["s1"].x == pytest.approx(90 * frame.SITE_WIDTH)
    assert (found["s10"].y, found["s9"].y) == (1.2, pytest.approx(20.1))


def test_orientations():
    found = placed_ring()
    assert (found["obuf"].orient, found["s1"].orient, found["s17"].orient, found["tap4"].orient) == ("FN", "N", "S", "S")
    assert found["s1"].rails() == ("VEE", "VCC") and found["s17"].rails() == ("VCC", "VEE")


@pytest.mark.parametrize("orient, expected", [
    ("N",  (10.72, 14.5)),
    ("FN", (27.52, 14.5)),
    ("S",  (27.52, 4.4)),
    ("FS", (10.72, 4.4)),
])
def test_pin_point(orient, expected):
    item = place.Placement("p", "c", 10.0, 0.0, 18.24, orient)
    assert item.pin_point(0.72, 14.5) == pytest.approx(expected)


def test_rows_refuse_a_slot_twice():
    upper = (*ring.UPPER_ROW, ring.UPPER_ROW[1])
    with pytest.raises(BuildError, match="placed twice"):
        place.place_rows((ring.LOWER_ROW, upper), ring.RIGHT_ALIGNED, MACROS)


def test_rows_refuse_a_slot_turned_otherwise():
    upper = (*ring.UPPER_ROW[:3], ring.Slot("odd", ring.STAGE, False, False), *ring.UPPER_ROW[3:])
    with pytest.raises(BuildError, match="odd is turned otherwise than its row"):
        place.place_rows((ring.LOWER_ROW, upper), ring.RIGHT_ALIGNED, MACROS)


def test_rows_refuse_two_upright_rows_that_meet():
    with pytest.raises(BuildError, match="share one rail"):
        place.place_rows((ring.UPPER_ROW, ring.UPPER_ROW), ("tap1", "tap1"), MACROS)


def test_rows_refuse_a_missing_aligned_slot():
    with pytest.raises(BuildError, match="aligned slot tap9"):
        place.place_rows(ring.ROWS, ("tap9", "tap1"), MACROS)


def test_width_off_the_site_grid_fails():
    odd = dict(MACROS, cml_tap=lef.Macro("cml_tap", (8.65, frame.CELL_HEIGHT), {}))
    with pytest.raises(BuildError, match="no whole number of sites"):
        place.place_rows(ring.ROWS, ring.RIGHT_ALIGNED, odd)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(BuildError, match="no LEF for cml_obuf"):
        place.macros_for(["cml_obuf"], tmp_path)


def test_def_holds_every_part_and_net(tmp_path):
    found = place.place_rows(ring.ROWS, ring.RIGHT_ALIGNED, MACROS, bottom=1.2)
    path = tmp_path / "ring.def"
    nets = place.write_def(ring.ring_block(), found, MACROS, ring.CELL_PORTS, path, [("Metal4", (1, 2, 3, 4))], margin=1.2)
    text = path.read_text()
    assert "COMPONENTS 22 ;" in text
    assert "- obuf cml_obuf + FIXED ( 0 20100 ) FN ;" in text
    assert "ROW ROW_0 CMLSite 0 1200 FS" in text and "ROW ROW_1 CMLSite 0 20100 N" in text
    assert "DIEAREA ( 0 0 ) ( 216000 40200 ) ;" in text
    assert "- LAYER Metal4 RECT ( 1000 2000 ) ( 3000 4000 ) ;" in text
    assert len(nets) == 2 * ring.STAGES
    assert sorted(nets["s17_n"]) == [("obuf", "A"), ("s1", "A"), ("s17", "Y_N")]
    assert "( * VCC )" not in text and "( s1 VCC )" in text


def test_def_refuses_an_unplaced_part(tmp_path):
    found = place.place_rows(ring.ROWS, ring.RIGHT_ALIGNED, MACROS)
    with pytest.raises(BuildError, match="have no place"):
        place.write_def(ring.ring_block(), [item for item in found if item.name != "s5"], MACROS, ring.CELL_PORTS,
                        tmp_path / "x.def")


def test_def_refuses_a_pin_the_lef_lacks(tmp_path):
    pins = dict(MACROS[ring.STAGE].pins)
    pins["Z"] = pins.pop("A")
    odd = dict(MACROS, cml_buf_x1=lef.Macro(ring.STAGE, MACROS[ring.STAGE].size, pins))
    found = place.place_rows(ring.ROWS, ring.RIGHT_ALIGNED, odd)
    with pytest.raises(BuildError, match="no LEF pin A"):
        place.write_def(ring.ring_block(), found, odd, ring.CELL_PORTS, tmp_path / "x.def")


# ---------------------------------------------------------------------------
# Straps and rails
# ---------------------------------------------------------------------------

def test_rail_centres():
    found = list(placed_ring().values())
    assert block.rail_centres(found, "VCC") == [1.2, 39.0]
    assert block.rail_centres(found, "VEE") == [20.1]


def test_straps_over_the_tap_columns():
    found = list(placed_ring().values())
    straps = {(strap.net, round(strap.box[0], 3)): strap for strap in block.straps(found, 40.2)}
    tap = placed_ring()["tap1"]
    vb = straps["VB", round(tap.x + 4.32 - 0.5, 3)]
    assert vb.layer == "Metal4"
    assert vb.box[1] == pytest.approx(20.1 - 3.41 - 0.63)
    assert vb.box[3] == pytest.approx(20.1 + 3.41 + 0.63)
    vcc = straps["VCC", round(tap.x + 4.32 - 3.0, 3)]
    assert vcc.cuts == (("TopVia2", 1.2), ("TopVia2", 39.0))
    assert sum(1 for strap in straps.values() if strap.net == "VEE") == 3
    obuf = placed_ring()["obuf"]
    assert straps["VEE", round(obuf.x + obuf.width / 2 - 15.0, 3)].cuts == (("TopVia2", 20.1),)
    assert straps["VCC", round(obuf.x + obuf.width / 2 + 9.0, 3)].cuts == (("TopVia2", 39.0),)


def test_rails_under_a_strap_only():
    found = list(placed_ring().values())
    obuf = placed_ring()["obuf"]
    assert block.rail_centres(found, "VCC", obuf.x + 1, obuf.x + 7) == [39.0]
    assert block.rail_centres(found, "VCC", obuf.x + obuf.width - 1, obuf.x + obuf.width + 5) == []


@pytest.mark.parametrize("width, count", [(6.0, 3), (4.9, 2), (2.8, 1)])
def test_cut_row(width, count):
    cuts = merge.cut_row("TopVia2", 0.0, width, 5.0)
    assert len(cuts) == count
    assert cuts[0][0] - 0.45 >= 0.5 - 1e-9 and width - cuts[-1][0] - 0.45 >= 0.5 - 1e-9


def test_cut_row_refuses_a_narrow_strap():
    with pytest.raises(BuildError, match="no TopVia2 cut fits"):
        merge.cut_row("TopVia2", 0.0, 1.8, 5.0)


# ---------------------------------------------------------------------------
# Routing results
# ---------------------------------------------------------------------------

ROUTED = """NETS 2 ;
    - s1 ( s1 Y ) ( s2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 17520 14880 0 ) ( * 15360 ) ;
    - s2 ( s2 Y ) ( s3 A ) + USE SIGNAL ;
END NETS
"""


def test_unrouted_names_a_net_without_wire(tmp_path):
    path = tmp_path / "routed.def"
    path.write_text(ROUTED)
    assert block.unrouted(path, ["s1", "s2"]) == ["s2"]
    assert block.unrouted(path, ["s1"]) == []


def test_unrouted_refuses_a_def_without_nets(tmp_path):
    path = tmp_path / "routed.def"
    path.write_text("DESIGN x ;\nEND DESIGN\n")
    with pytest.raises(BuildError, match="no NETS section"):
        block.unrouted(path, ["s1"])


@pytest.mark.parametrize("log, message", [
    ("[INFO DRT-0199]   Number of violations = 1.", "left 1 violations"),
    ("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 1.", "left 1"),
    ("Complete detail routing.", "no violation count"),
])
def test_route_violations_fail(log, message):
    with pytest.raises(BuildError, match=message):
        block.check_violations(log, "run")


def test_route_without_violations_passes():
    block.check_violations("Number of violations = 4.\nNumber of violations = 0.", "run")


def test_unknown_block_is_refused():
    with pytest.raises(BuildError, match="unknown block 'noblock'"):
        block.build("noblock")


# ---------------------------------------------------------------------------
# Block LEF
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pin, side", [
    (db.Box(100, 5000, 300, 6000), (0, 5000, 300, 6000)),
    (db.Box(9700, 5000, 9900, 6000), (9700, 5000, 10000, 6000)),
    (db.Box(4000, 100, 4200, 600), (4000, 0, 4200, 600)),
    (db.Box(4000, 19000, 4200, 19800), (4000, 19000, 4200, 20000)),
])
def test_channel_runs_to_the_nearest_edge(pin, side):
    found = lef.channel(pin, db.Box(0, 0, 10000, 20000))
    assert (found.left, found.bottom, found.right, found.top) == side


def small_block(tmp_path, offset=0, label="Y"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    top.shapes(layout.layer(8, 0)).insert(db.Box(offset, 0, 5000, 3000))
    for layer in ((10, 0), (10, 2)):
        top.shapes(layout.layer(*layer)).insert(db.Box(200, 1000, 400, 2000))
    top.shapes(layout.layer(10, 25)).insert(db.Text(label, db.Trans(300, 1500)))
    path = tmp_path / "blk.gds"
    layout.write(str(path))
    return path


def test_block_lef(tmp_path):
    out = tmp_path / "blk.lef"
    lef.write_block(small_block(tmp_path), "blk", ["Y"], out)
    text = out.read_text()
    assert "CLASS BLOCK ;" in text and "SIZE 5 BY 3 ;" in text and "SITE" not in text
    assert "RECT 0.2 1 0.4 2 ;" in text
    read = lef.read_macro(out)
    assert read.pins["Y"] == (("Metal2", 0.2, 1.0, 0.4, 2.0),)


def test_block_lef_refuses_an_offset_outline(tmp_path):
    with pytest.raises(BuildError, match="not at the origin"):
        lef.write_block(small_block(tmp_path, offset=-100), "blk", ["Y"], tmp_path / "blk.lef")


def test_block_lef_refuses_a_missing_pin(tmp_path):
    with pytest.raises(BuildError, match="no pin for Y_N"):
        lef.write_block(small_block(tmp_path), "blk", ["Y", "Y_N"], tmp_path / "blk.lef")


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------

MACRO_LEF = """VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE CMLSite
  CLASS CORE ;
  SIZE 0.48 BY 18.9 ;
END CMLSite
MACRO {name}
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN {name} 0 0 ;
  SIZE 4.8 BY 18.9 ;
  SITE CMLSite ;
END {name}
END LIBRARY
"""

PLACED_DEF = """VERSION 5.8 ;
DESIGN blk ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 18900 ) ;
COMPONENTS 2 ;
  - a ca + FIXED ( 0 0 ) N ;
  - b cb + FIXED ( 4800 0 ) N ;
END COMPONENTS
END DESIGN
"""


def cell_gds(path, name, box):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    sub = layout.create_cell("npn13G2")
    sub.shapes(layout.layer(1, 0)).insert(box)
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def placed_block(folder):
    """The DEF of two placed cells, ca and cb, and their LEF files."""
    lefs = []
    for name in ("ca", "cb"):
        lefs.append(folder / f"{name}.lef")
        lefs[-1].write_text(MACRO_LEF.format(name=name))
    (folder / "blk.def").write_text(PLACED_DEF)
    return lefs


def test_merge_keeps_same_named_subcells_apart(tmp_path):
    lefs = placed_block(tmp_path)
    gds = [cell_gds(tmp_path / "ca.gds", "ca", db.Box(0, 0, 1000, 1000)),
           cell_gds(tmp_path / "cb.gds", "cb", db.Box(0, 0, 3000, 500))]
    out = merge.merge("blk", tmp_path / "blk.def", lefs, gds, tmp_path / "blk.gds")
    layout = db.Layout()
    layout.read(str(out))
    shapes = {}
    for name in ("ca", "cb"):
        cell = layout.cell(name)
        shapes[name] = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
    assert shapes["ca"] == db.Box(0, 0, 1000, 1000)
    assert shapes["cb"] == db.Box(0, 0, 3000, 500)


def test_merge_refuses_a_cell_without_gds(tmp_path):
    lefs = placed_block(tmp_path)
    gds = [cell_gds(tmp_path / "ca.gds", "ca", db.Box(0, 0, 1000, 1000))]
    with pytest.raises(BuildError, match="cells cb have no GDS"):
        merge.merge("blk", tmp_path / "blk.def", lefs, gds, tmp_path / "blk.gds")


def test_merge_refuses_a_missing_file(tmp_path):
    with pytest.raises(BuildError, match="no such file"):
        merge.merge("blk", tmp_path / "blk.def", [], [], tmp_path / "blk.gds")
