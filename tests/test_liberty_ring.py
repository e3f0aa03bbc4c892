# ---------------------------------------------------------------------------
# test_liberty_ring.py        Liberty stage delay against the ring
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from buildcml import liberty, liberty_ring, parasitics
from buildcml.cells import ring
from buildcml.errors import BuildError

PS = 1e-12
FF = 1e-15
SLEWS = (2 * PS, 5 * PS, 10 * PS, 20 * PS)
LOADS = (2 * FF, 8 * FF, 20 * FF, 50 * FF)


def flat(value):
    return np.full((4, 4), value)


def linear(base, per_slew, per_load):
    """Tables linear in slew (s/s) and load (s/F), exact under bilinear interpolation."""
    return base + per_slew * np.array(SLEWS)[:, None] + per_load * np.array(LOADS)[None, :]


def cell(delay, transition, name="cml_buf_x1", pin_cap=10 * FF):
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": transition, "fall_transition": transition}
    timings = [liberty.Timing(output, related, sense, tables)
               for output, related, sense in (("Y", "A", "positive_unate"), ("Y", "A_N", "negative_unate"),
                                              ("Y_N", "A", "negative_unate"), ("Y_N", "A_N", "positive_unate"))]
    return liberty.Cell(name=name, area=1.0, low=3.65, power=1e-3,
                        inputs={"A": (pin_cap, pin_cap), "A_N": (pin_cap, pin_cap)},
                        outputs={"Y": "A", "Y_N": "!A"}, timings=timings, max_capacitance=50 * FF)


def parsed(*cells):
    library = liberty.Library("cml_typ", "typ", 3.95, 27, 1.14, SLEWS, LOADS, list(cells), [])
    return liberty.parse(liberty.render(library))


# ---------------------------------------------------------------------------
# Fixed point of the transition
# ---------------------------------------------------------------------------

def test_fixed_point_by_hand():
    # transition = 2 ps + 0.5 slew + 0.1 ps/fF load: at 10 fF the fixed point
    # is s = 2 + 0.5 s + 1, so s = 6 ps; delay = 1 ps + 0.2 s + 0.15 ps/fF
    # load = 1 + 1.2 + 1.5 = 3.7 ps.
    tables = liberty_ring.arcs(parsed(cell(linear(1 * PS, 0.2, 0.15 * PS / FF),
                                           linear(2 * PS, 0.5, 0.1 * PS / FF))), "cml_buf_x1")
    delay, slew = liberty_ring.stage_delay(tables, 10 * FF)
    assert slew / PS == pytest.approx(6.0, abs=1e-3)
    assert delay / PS == pytest.approx(3.7, abs=1e-3)


def test_fixed_point_outside_the_tables_fails():
    # transition = 2 ps + 1.2 slew runs past the 20 ps edge of the tables
    tables = liberty_ring.arcs(parsed(cell(flat(3 * PS), linear(2 * PS, 1.2, 0.0))), "cml_buf_x1")
    with pytest.raises(liberty.LibertyError, match="outside the table"):
        liberty_ring.stage_delay(tables, 10 * FF)


def test_fixed_point_that_never_settles_fails():
    # 20 ps at the two fast rows and 2 ps at the two slow ones: the transition
    # swings between the two for ever
    swinging = np.array([[20 * PS] * 4, [20 * PS] * 4, [2 * PS] * 4, [2 * PS] * 4])
    tables = liberty_ring.arcs(parsed(cell(flat(3 * PS), swinging)), "cml_buf_x1")
    with pytest.raises(BuildError, match="does not settle"):
        liberty_ring.stage_delay(tables, 10 * FF)


def test_missing_arc_fails():
    library = parsed(cell(flat(3 * PS), flat(5 * PS)))
    with pytest.raises(BuildError, match="0 timing groups from B"):
        liberty_ring.arcs(library, "cml_buf_x1", pin="B")


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match="0 cell"):
        liberty_ring.arcs(parsed(cell(flat(3 * PS), flat(5 * PS))), "cml_obuf")


# ---------------------------------------------------------------------------
# Loads from the extracted ring
# ---------------------------------------------------------------------------

def extracted(name, ports, caps):
    capacitors = tuple(parasitics.Capacitor(f"c{index}", a, b, farads) for index, (a, b, farads) in enumerate(caps))
    return parasitics.Extracted(name, name, tuple(ports), (), (), capacitors, ())


def stage_cell():
    # output wiring 1 fF a node plus 0.2 fF between them (counted twice),
    # input wiring 0.5 fF a node
    return extracted("cml_buf_x1", ring.STAGE_PORTS,
                     [("Y", "0", 1 * FF), ("Y_N", "0", 1 * FF), ("Y", "Y_N", 0.2 * FF),
                      ("A", "0", 0.5 * FF), ("A_N", "0", 0.5 * FF)])


def output_cell():
    return extracted("cml_obuf", ring.STAGE_PORTS, [("A", "0", 0.3 * FF), ("A_N", "0", 0.3 * FF)])


def ring_netlist(route):
    caps = []
    for stage in range(1, ring.STAGES + 1):
        net, complement = ring.stage_nets(stage)
        extra = 0.3 * FF if net in ("s17", "s17_n") else 0.0
        for node in (net, complement):
            caps.append((node, "0", 1 * FF + 0.5 * FF + route + extra))
        caps.append((net, complement, 0.2 * FF))
    return extracted("cml_ring17", ring.PORTS, caps)


def test_route_is_the_ring_wiring_less_the_cells():
    library = parsed(cell(flat(3 * PS), flat(5 * PS), pin_cap=9 * FF),
                     cell(flat(3 * PS), flat(5 * PS), name="cml_obuf", pin_cap=2 * FF))
    loads = liberty_ring.stage_loads(ring_netlist(0.8 * FF), {"cml_buf_x1": stage_cell(), "cml_obuf": output_cell()},
                                     library)
    assert [load.stage for load in loads] == list(range(1, 18))
    for load in loads:
        assert load.route / FF == pytest.approx(0.8)
        assert load.pins / FF == pytest.approx(11.0 if load.stage == 17 else 9.0)


def test_route_below_the_cells_fails():
    library = parsed(cell(flat(3 * PS), flat(5 * PS)), cell(flat(3 * PS), flat(5 * PS), name="cml_obuf"))
    with pytest.raises(BuildError, match="less than the cells' own"):
        liberty_ring.stage_loads(ring_netlist(-0.5 * FF), {"cml_buf_x1": stage_cell(), "cml_obuf": output_cell()},
                                 library)


def test_missing_cell_netlist_fails():
    library = parsed(cell(flat(3 * PS), flat(5 * PS)))
    with pytest.raises(BuildError, match="no extracted netlist of cml_obuf"):
        liberty_ring.stage_loads(ring_netlist(0.8 * FF), {"cml_buf_x1": stage_cell()}, library)


def test_estimate_is_the_mean_of_the_stages():
    library = parsed(cell(linear(1 * PS, 0.0, 0.1 * PS / FF), flat(5 * PS)))
    loads = [liberty_ring.StageLoad(1, 1 * FF, 9 * FF), liberty_ring.StageLoad(2, 11 * FF, 9 * FF)]
    mean, each = liberty_ring.ring_estimate(library, loads)
    assert [value / PS for value in each] == pytest.approx([2.0, 3.0])
    assert mean / PS == pytest.approx(2.5)
    mean_reversed, _ = liberty_ring.ring_estimate(library, loads[::-1])
    assert mean_reversed == pytest.approx(mean)


@pytest.mark.parametrize("liberty_delay, ring_delay, gap", [
    (3.3 * PS, 3.0 * PS, 10.0),
    (2.7 * PS, 3.0 * PS, 10.0),
    (3.0 * PS, 3.0 * PS, 0.0),
])
def test_gap_percent(liberty_delay, ring_delay, gap):
    assert liberty_ring.gap_percent(liberty_delay, ring_delay) == pytest.approx(gap)


def test_gap_refuses_a_ring_that_gave_no_delay():
    with pytest.raises(BuildError, match="must be positive"):
        liberty_ring.gap_percent(3 * PS, 0.0)


def test_pair_mismatch_picks_the_worst_stage_either_way():
    caps = []
    for stage in range(1, ring.STAGES + 1):
        net, complement = ring.stage_nets(stage)
        caps += [(net, "0", 2 * FF), (complement, "0", 2 * FF)]
    caps[2 * 4] = ("s5", "0", 2.2 * FF)            # s5 10% over its partner
    caps[2 * 10 + 1] = ("s11_n", "0", 2.4 * FF)    # s11_n 20% over its partner
    share, stage = liberty_ring.pair_mismatch(extracted("cml_ring17", ring.PORTS, caps))
    assert (round(share, 6), stage) == (round(100 * 0.4 / 2.4, 6), 11)
    caps[2 * 10 + 1] = ("s11_n", "0", 2 * FF)
    assert liberty_ring.pair_mismatch(extracted("cml_ring17", ring.PORTS, caps))[1] == 5


def test_joint_figures_split_the_wired_stages():
    delays = [2.8 * PS] * ring.STAGES
    delays[8], delays[12], delays[16] = 3.5 * PS, 3.4 * PS, 4.0 * PS
    delays[0], delays[1] = 2.7 * PS, 2.9 * PS
    found = liberty_ring.joint_figures(delays)
    assert found["td_abutted_median_ps"] == pytest.approx(2.8)
    assert (found["td_stage9_ps"], found["td_stage13_ps"], found["td_stage17_ps"]) == pytest.approx((3.5, 3.4, 4.0))
    assert liberty_ring.joint_figures(delays[::-1], wired=(1, 5, 9))["td_stage1_ps"] == pytest.approx(4.0)


def test_joint_figures_refuse_a_short_list():
    with pytest.raises(BuildError, match="16 stage delays"):
        liberty_ring.joint_figures([2.8 * PS] * 16)
