# ---------------------------------------------------------------------------
# test_study_npn.py           npn13G2 figures and their second opinion
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from buildcml import kit, spice
from buildcml.study import AGREEMENT, StudyError, gap, npn, require_agreement
from buildcml.study.estimate import gate_delay
from buildcml.study.tables import device_inputs

ROOT = Path(__file__).parent.parent
SCHEMATIC = ROOT / "netlists" / "cml_buf_x1.spice"


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_past_the_limit_in_both_senses(sign):
    assert require_agreement("x", 1 + sign * (AGREEMENT - 1e-6), 1.0) == pytest.approx(sign * AGREEMENT, abs=1e-5)
    with pytest.raises(StudyError, match="outside 25%"):
        require_agreement("x", 1 + sign * (AGREEMENT + 1e-6), 1.0)


def test_factor_of_two_is_caught_either_way():
    for value, reference in ((2.0, 1.0), (1.0, 2.0)):
        with pytest.raises(StudyError):
            require_agreement("x", value, reference)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_gap_refuses_what_it_cannot_compare(value, reference):
    with pytest.raises(StudyError, match="cannot compare"):
        gap(value, reference)


# ---------------------------------------------------------------------------
# Two-port arithmetic on a hybrid-pi with known elements
# ---------------------------------------------------------------------------

HYBRID = dict(rb=70.0, re=28.0, rc=60.0, cpi=11e-15, cmu=2e-15, gm=0.040, gpi=1e-4, go=1e-6)


def hybrid_y(frequency, rb, re, rc, cpi, cmu, gm, gpi, go):
    """Two-port Y of base B, collector C and grounded emitter, by nodal analysis."""
    omega = 2 * math.pi * frequency
    nodes = np.zeros((5, 5), complex)    # B, Bi, Ei, Ci, C

    def branch(first, second, admittance):
        nodes[first, first] += admittance
        if second is not None:
            nodes[second, second] += admittance
            nodes[first, second] -= admittance
            nodes[second, first] -= admittance

    branch(0, 1, 1 / rb)
    branch(2, None, 1 / re)
    branch(3, 4, 1 / rc)
    branch(1, 2, gpi + 1j * omega * cpi)
    branch(1, 3, 1j * omega * cmu)
    branch(3, 2, go)
    nodes[3, 1] += gm
    nodes[3, 2] -= gm
    nodes[2, 1] -= gm
    nodes[2, 2] += gm
    ports, inner = [0, 4], [1, 2, 3]
    return (nodes[np.ix_(ports, ports)]
            - nodes[np.ix_(ports, inner)] @ np.linalg.solve(nodes[np.ix_(inner, inner)], nodes[np.ix_(inner, ports)]))


def synthetic_run(transit, vbe=0.86):
    elements = dict(HYBRID)
    elements["cpi"] += elements["gm"] * transit
    matrices = [hybrid_y(frequency, **elements) for frequency in (npn.LOW, npn.HIGH)]
    ports = {name: tuple(matrix[row, column] for matrix in matrices)
             for name, (row, column) in (("y11", (0, 0)), ("y12", (0, 1)), ("y21", (1, 0)), ("y22", (1, 1)))}
    card = dict(rbx=25.0, xrbx=0.9, tnom=27.0, cbeo=0.2e-15, cbco=0.6e-15, cje=2.2e-15, pe=0.92, me=0.12, fc=0.8)
    operating = dict(gm=0.040, gx=0.0225, cbe=3e-15 + 0.040 * transit, cbex=0.0, cbc=0.5e-15, cbcx=0.0,
                     cbep=1.0e-15, vbe=vbe, vbc=0.46)
    return npn.DeviceRun(0.906, 1.5e-3, 10.0, operating, card, ports)


def test_two_port_figures_of_a_known_hybrid_pi():
    full, bare = synthetic_run(0.21e-12), synthetic_run(0.0)
    second = npn.two_port_figures(full, bare)
    # exact with go = 0; the output conductance moves it by under 0.01%
    assert second.base_resistance == pytest.approx(HYBRID["rb"], rel=1e-3)
    assert second.transit_time == pytest.approx(0.21e-12, rel=1e-6)
    # rc in series with the collector moves Im(y12) by a fraction of a percent at 1 GHz
    assert second.collector_base == pytest.approx(HYBRID["cmu"], rel=1e-2)


def test_operating_figures_by_hand():
    point = npn.Point("typ", 27.0, ())
    full, bare = synthetic_run(0.21e-12), synthetic_run(0.0)
    figures = npn.operating_figures(point, full, bare)
    assert figures.emitter_base == pytest.approx(3e-15 + 0.2e-15, rel=1e-12)
    assert figures.collector_base == pytest.approx(0.5e-15 + 1.0e-15 + 0.6e-15, rel=1e-12)
    # rbx at 27 C plus 10 K of self-heating, and 1/gx
    assert figures.base_resistance == pytest.approx(25.0 * (310.15 / 300.15) ** 0.9 + 1 / 0.0225, rel=1e-12)
    assert figures.transit_time == pytest.approx(0.21e-12, rel=1e-9)


def test_operating_figures_refuse_a_transit_time_left_in():
    point = npn.Point("typ", 27.0, ())
    full = synthetic_run(0.21e-12)
    with pytest.raises(StudyError, match="no diffusion capacitance"):
        npn.operating_figures(point, full, full)


def test_operating_figures_refuse_runs_at_different_currents():
    point = npn.Point("typ", 27.0, ())
    full, bare = synthetic_run(0.21e-12), synthetic_run(0.0)
    moved = npn.DeviceRun(bare.vbe_bias, bare.collector_current * 1.01, bare.heating, bare.operating, bare.card,
                          bare.ports)
    with pytest.raises(StudyError, match="different currents"):
        npn.operating_figures(point, full, moved)


def test_depletion_by_hand_on_both_sides_of_fc():
    card = dict(cje=2.0e-15, pe=0.9, me=0.12, fc=0.8, cbeo=0.2e-15)
    assert npn.depletion_by_hand(0.5, card) == pytest.approx(2.0e-15 * (1 - 0.5 / 0.9) ** -0.12 + 0.2e-15)
    edge = 0.8 * 0.9
    below, above = npn.depletion_by_hand(edge - 1e-9, card), npn.depletion_by_hand(edge + 1e-9, card)
    assert below == pytest.approx(above, rel=1e-6)
    # a straight line above fc pe, 0.1 V past it
    slope = 2.0e-15 * 0.12 / 0.9 / 0.2 ** 1.12
    assert npn.depletion_by_hand(edge + 0.1, card) - above == pytest.approx(slope * 0.1, rel=1e-5)


def test_missing_vector_in_the_output_fails():
    lines = [f"{name} = 1.0" for name in npn.result_names()]
    spice.results("\n".join(lines), npn.result_names())
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.results("\n".join(lines[:-1]), npn.result_names())
    lines[3] = lines[3].replace("1.0", "nan")
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        spice.results("\n".join(lines), npn.result_names())


# ---------------------------------------------------------------------------
# Simulation at typ
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return npn.extract("typ", SCHEMATIC, tmp_path_factory.mktemp("npn"))


def test_second_opinion_agrees_at_typ(typical):
    for key in ("emitter_base", "collector_base", "base_resistance", "transit_time"):
        assert abs(gap(getattr(typical.second, key), getattr(typical.figures, key))) <= AGREEMENT, key


def test_working_point_by_hand(typical):
    # the conducting device's collector sits one swing (1.5 mA in 200 ohm)
    # below its base at VCC, so VCE is its VBE less that swing
    assert typical.working.vbc == pytest.approx(1.5e-3 * 200, rel=0.03)
    assert typical.working.vce == pytest.approx(typical.working.vbe - 0.30, rel=0.02)
    # the whole cell draws about the tail current from VCC
    assert typical.working.power == pytest.approx(kit.corner("typ").vcc * 1.5e-3, rel=0.05)


@pytest.fixture(scope="module")
def heavier(tmp_path_factory):
    # the kit scales rbx and rbi together by vbic_rbx
    point = npn.kit_point("typ")
    doubled = npn.Point(point.name, point.temp, point.header + (".param vbic_rbx = 2",))
    return npn.extract(doubled, SCHEMATIC, tmp_path_factory.mktemp("heavier"))


def test_doubled_base_resistance_doubles_the_product_figure(typical, heavier):
    assert heavier.figures.base_resistance / typical.figures.base_resistance == pytest.approx(2, rel=0.02)
    assert heavier.figures.collector_base == pytest.approx(typical.figures.collector_base, rel=0.01)


@pytest.mark.xfail(strict=True, reason="Re(z11 - z12) of the kit's VBIC device rises only 1.48 times when "
                                       "vbic_rbx doubles rbx and rbi, so the two-port figure does not follow "
                                       "the base resistance one for one")
def test_doubled_base_resistance_doubles_the_second_opinion(typical, heavier):
    assert heavier.second.base_resistance / typical.second.base_resistance == pytest.approx(2, rel=0.1)


def test_estimate_of_npn13g2_is_the_formula(typical):
    figures = typical.figures
    expected = ((0.30 / 1.5e-3 + figures.base_resistance) * (figures.collector_base + figures.emitter_base)
                + figures.base_resistance * figures.transit_time * 1.5e-3 / 0.30)
    assert gate_delay(device_inputs(typical)).total == pytest.approx(expected, rel=1e-12)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no netlist"):
        npn.working_point(npn.kit_point("typ"), tmp_path / "nocell.spice", tmp_path)
