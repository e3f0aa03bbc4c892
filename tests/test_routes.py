# ---------------------------------------------------------------------------
# test_routes.py              drawn-path resistance of internal nodes
# ---------------------------------------------------------------------------

import json

import pytest

from buildcml import routes
from buildcml.errors import BuildError

VALUES = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Via1": 9.0, "Via2": 9.0}


def terminal(device, name, net, layer, box):
    return {"device": device, "terminal": name, "net": net, "layer": layer, "box": list(box)}


def wire(net, layer, width, *points):
    return {"net": net, "layer": layer, "width": width, "line": 1, "points": [list(point) for point in points]}


def stack(net, x, y, *levels, half=0.2):
    pad = [x - half, y - half, x + half, y + half]
    return {"net": net, "x": x, "y": y, "line": 1,
            "levels": [{"cut": cut, "lower": lower, "upper": upper, "cuts": cuts} for cut, lower, upper, cuts in levels],
            "pads": {layer: pad for _, lower, upper, _ in levels for layer in (lower, upper)}}


def write(tmp_path, terminals, wires, stacks=()):
    path = tmp_path / "routes.json"
    path.write_text(json.dumps({"cell": "cut", "terminals": terminals, "wires": wires, "stacks": list(stacks)}))
    return routes.read_routes(path)


# follower emitter on Metal2 at x = 0, a base on Metal1 at x = 10, a pull-down head on Metal1 at x = 4
FOLLOWER = terminal("qf", "e", "b2", "Metal2", (-0.2, -0.2, 0.2, 0.2))
BASE     = terminal("qb", "b", "b2", "Metal1", (9.8, -0.2, 10.2, 0.2))
HEAD     = terminal("rf", "a", "b2", "Metal1", (3.8, 1.8, 4.2, 2.2))


def test_hand_calculation_of_a_wire_and_a_via(tmp_path):
    # 10 um of Metal2 at 0.5 um: 0.088 * 10 / 0.5 = 1.76 ohm; two Via1 cuts: 4.5 ohm
    drawn = write(tmp_path, [FOLLOWER, BASE],
                  [wire("b2", "Metal2", 0.5, (0, 0), (10, 0))],
                  [stack("b2", 10, 0, ("Via1", "Metal1", "Metal2", 2))])
    ohms, start, end = routes.node_resistance(drawn, "b2", VALUES)
    assert ohms == pytest.approx(1.76 + 4.5)
    assert {start, end} == {"qf.e", "qb.b"}


def test_a_single_cut_counts_in_full(tmp_path):
    drawn = write(tmp_path, [FOLLOWER, BASE],
                  [wire("b2", "Metal2", 0.5, (0, 0), (10, 0))],
                  [stack("b2", 10, 0, ("Via1", "Metal1", "Metal2", 1))])
    assert routes.node_resistance(drawn, "b2", VALUES)[0] == pytest.approx(1.76 + 9.0)


def test_branch_splits_the_wire_and_the_far_terminal_is_the_worst(tmp_path):
    # The head hangs off x = 4 on Metal1 at 0.2 um, which lands on the via pad
    # at y = 0.05 and on the head at y = 1.95 (the middles of the overlaps):
    # 1.9 um, 1.045 ohm. Follower to head 0.704 + 1.045, follower to base
    # 1.76, head to base 1.056 + 1.045, each with 0.001 ohm of cuts.
    for order in ((FOLLOWER, BASE, HEAD), (HEAD, BASE, FOLLOWER)):
        drawn = write(tmp_path, list(order),
                      [wire("b2", "Metal2", 0.5, (0, 0), (10, 0)),
                       wire("b2", "Metal1", 0.2, (4, 0), (4, 2)),
                       wire("b2", "Metal1", 0.2, (10, 0), (10, 0.1))],
                      [stack("b2", 4, 0, ("Via1", "Metal1", "Metal2", 9000)),
                       stack("b2", 10, 0, ("Via1", "Metal1", "Metal2", 9000))])
        ohms, start, end = routes.node_resistance(drawn, "b2", VALUES)
        assert ohms == pytest.approx(1.056 + 1.045 + 0.002)
        assert {start, end} == {"rf.a", "qb.b"}


def test_two_paths_in_parallel_halve_the_resistance(tmp_path):
    one = write(tmp_path, [FOLLOWER, terminal("qb", "b", "b2", "Metal2", (9.8, -0.2, 10.2, 0.2))],
                [wire("b2", "Metal2", 0.5, (0, 0), (10, 0))])
    single = routes.node_resistance(one, "b2", VALUES)[0]
    two = write(tmp_path, [FOLLOWER, terminal("qb", "b", "b2", "Metal2", (9.8, -0.2, 10.2, 0.2))],
                [wire("b2", "Metal2", 0.5, (0, 0), (10, 0)),
                 wire("b2", "Metal2", 0.5, (0, 0), (0, 3), (10, 3), (10, 0))])
    assert routes.node_resistance(two, "b2", VALUES)[0] < single
    assert single == pytest.approx(1.76)


def test_a_via_pad_that_overlaps_a_wire_off_its_centre_line_joins_it(tmp_path):
    # the stack sits 0.26 from the Metal1 wire's centre line, inside its 0.4 pad
    drawn = write(tmp_path, [FOLLOWER, terminal("qb", "b", "b2", "Metal1", (11.8, -0.46, 12.2, -0.06))],
                  [wire("b2", "Metal2", 0.5, (0, 0), (10, 0)),
                   wire("b2", "Metal1", 0.5, (10, -0.26), (12, -0.26))],
                  [stack("b2", 10, 0, ("Via1", "Metal1", "Metal2", 2))])
    assert routes.node_resistance(drawn, "b2", VALUES)[0] == pytest.approx(1.76 + 4.5 + 0.11 * 2 / 0.5)


def test_a_wire_that_passes_over_a_terminal_lands_on_it(tmp_path):
    drawn = write(tmp_path, [terminal("qf", "e", "b2", "Metal2", (-0.2, -0.2, 0.2, 0.2)),
                             terminal("qb", "b", "b2", "Metal2", (4.8, -0.2, 5.2, 0.2))],
                  [wire("b2", "Metal2", 0.5, (0, 0), (10, 0))])
    assert routes.node_resistance(drawn, "b2", VALUES)[0] == pytest.approx(0.88)


def test_an_open_node_fails(tmp_path):
    drawn = write(tmp_path, [FOLLOWER, BASE], [wire("b2", "Metal2", 0.5, (0, 0), (8, 0))])
    with pytest.raises(BuildError, match="not joined"):
        routes.node_resistance(drawn, "b2", VALUES)


def test_a_node_with_one_terminal_fails(tmp_path):
    drawn = write(tmp_path, [FOLLOWER], [wire("b2", "Metal2", 0.5, (0, 0), (8, 0))])
    with pytest.raises(BuildError, match="too few"):
        routes.node_resistance(drawn, "b2", VALUES)


def test_a_layer_without_a_value_fails(tmp_path):
    drawn = write(tmp_path, [FOLLOWER, BASE], [wire("b2", "Metal4", 0.5, (0, 0), (10, 0))])
    with pytest.raises(BuildError, match="Metal4"):
        routes.node_resistance(drawn, "b2", VALUES)


@pytest.mark.parametrize("text, words", [
    ("{", "garbled"),
    ('{"cell": "x", "terminals": [], "wires": []}', "garbled"),
    ('{"cell": "x", "terminals": [], "stacks": [], "wires": [{"net": "a", "layer": "Metal1", "width": "w", '
     '"points": [[0, 0], [1, 0]]}]}', "garbled"),
    ('{"cell": "x", "terminals": [], "stacks": [], "wires": [{"net": "a", "layer": "Metal1", "width": 0.2, '
     '"points": [[0, 0]]}]}', "two points"),
    ('{"cell": "x", "terminals": [], "wires": [], "stacks": [{"net": "a", "x": 0, "y": 0, "levels": '
     '[{"cut": "Via1", "lower": "Metal1", "upper": "Metal2", "cuts": 0}], "pads": {}}]}', "no cut"),
    ('{"cell": "x", "terminals": [], "wires": [], "stacks": [{"net": "a", "x": 0, "y": 0, "levels": '
     '[{"cut": "Via1", "lower": "Metal1", "upper": "Metal2", "cuts": 1}], "pads": {"Metal1": [0, 0, 1, 1]}}]}',
     "pads on Metal1, not on Metal1 Metal2"),
])
def test_garbled_routes_fail(tmp_path, text, words):
    path = tmp_path / "routes.json"
    path.write_text(text)
    with pytest.raises(BuildError, match=words):
        routes.read_routes(path)


def test_missing_routes_fail(tmp_path):
    with pytest.raises(BuildError, match="no drawn routes"):
        routes.read_routes(tmp_path / "routes.json")


# ---------------------------------------------------------------------------
# Values of the kit's extraction rules
# ---------------------------------------------------------------------------

RULES = """extract
 style ngspice variants (),(lvs),(hrhc)
variants (),(lvs)
 resist (allm1)/metal1           110
 resist (allm2)/metal2            88
 resist (allm3)/metal3            88
 resist (allm4)/metal4            88
 resist (allm5)/metal5            88
 resist (allm6)/metal6            18
 resist (allm7)/metal7            11
 contact via1           9000
 contact via2           9000
 contact via3           9000
 contact via4           9000
 contact via5           2200
 contact via6           1100
variants (hrhc)
 resist (allm1)/metal1           135
 contact via1          20000
end
"""


def test_typical_variant_is_read_in_ohms(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text(RULES)
    values = routes.typical_resistances(path)
    assert values["Metal1"] == pytest.approx(0.110)
    assert values["Via1"] == pytest.approx(9.0)
    assert values["TopVia2"] == pytest.approx(1.1)


def test_the_kit_rules_give_the_typical_cut():
    values = routes.typical_resistances()
    assert values["Via2"] == pytest.approx(9.0)
    assert values["Metal3"] == pytest.approx(0.088)


@pytest.mark.parametrize("old, new, words", [
    (" contact via6           1100\n", "", "TopVia2"),
    (" contact via2           9000\n", " contact via2           nine\n", "garbled"),
    (" contact via2           9000\n", " contact via2           -9000\n", "positive"),
    (" contact via2           9000\n", " contact via2           9000\n contact via2 9000\n", "twice"),
])
def test_broken_rules_fail(tmp_path, old, new, words):
    path = tmp_path / "extract.tech"
    path.write_text(RULES.replace(old, new, 1))
    with pytest.raises(BuildError, match=words):
        routes.typical_resistances(path)


def test_missing_rules_fail(tmp_path):
    with pytest.raises(BuildError, match="no Magic extraction rules"):
        routes.typical_resistances(tmp_path / "none.tech")


def test_a_node_just_past_the_budget_reads_past_it(tmp_path):
    # 113.75 um of Metal2 at 1.0 um is 10.01 ohm, over the 10 ohm of int_node_r
    drawn = write(tmp_path, [FOLLOWER, terminal("qb", "b", "b2", "Metal2", (113.55, -0.2, 113.95, 0.2))],
                  [wire("b2", "Metal2", 1.0, (0, 0), (113.75, 0))])
    ohms = routes.node_resistance(drawn, "b2", VALUES)[0]
    assert ohms == pytest.approx(10.01)
    assert ohms > 10
