# ---------------------------------------------------------------------------
# test_study_estimate.py      gate-delay hand estimate
# ---------------------------------------------------------------------------

import dataclasses
import math

import pytest

from buildcml.study import StudyError, estimate
from buildcml.study.estimate import PAPER, DelayInputs, gate_delay

PS = 1e-12
TIGHT = 1e-9


# ---------------------------------------------------------------------------
# The paper's own figure
# ---------------------------------------------------------------------------

def test_paper_estimate_from_its_own_inputs():
    # (100 mV/4 mA + 43 ohm) x 19 fF + 43 ohm x 0.42 ps x (4 mA/100 mV)
    # = 68 ohm x 19 fF + 0.7224 ps = 1.292 ps + 0.7224 ps = 2.0144 ps
    total = gate_delay(PAPER).total
    assert total == pytest.approx(2.0144 * PS, rel=TIGHT)
    assert round(total / PS, 2) == round(estimate.PAPER_PRINTED / PS, 2)


def test_each_term_of_the_paper_estimate():
    terms = gate_delay(PAPER)
    assert terms.swing_charging == pytest.approx(25 * 19e-15, rel=TIGHT)         # 0.475 ps
    assert terms.base_charging == pytest.approx(43 * 19e-15, rel=TIGHT)          # 0.817 ps
    assert terms.stored_charge == pytest.approx(43 * 0.42 * PS * 0.04, rel=TIGHT)  # 0.7224 ps


def test_a_swapped_or_dropped_term_is_caught():
    # each wrong form lands far outside the tolerance of the tests above
    right = gate_delay(PAPER).total
    inverted_swing = (0.004 / 0.100 + 43) * 19e-15 + 43 * 0.42 * PS * 0.04
    inverted_charge = (25 + 43) * 19e-15 + 43 * 0.42 * PS * 25
    dropped = [right - term for term in dataclasses.astuple(gate_delay(PAPER))]
    for wrong in [inverted_swing, inverted_charge, *dropped]:
        assert abs(wrong - right) > 1e3 * TIGHT * right


def test_unequal_capacitances_add_in_either_order():
    swapped = dataclasses.replace(PAPER, collector_base=PAPER.emitter_base, emitter_base=PAPER.collector_base)
    assert gate_delay(swapped).total == pytest.approx(gate_delay(PAPER).total, rel=TIGHT)
    # the transit time and the base resistance are not interchangeable with them
    heavier = dataclasses.replace(PAPER, base_resistance=86.0)
    assert gate_delay(heavier).total - gate_delay(PAPER).total == pytest.approx(43 * 19e-15 + 0.7224 * PS, rel=1e-6)


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

def paper_values():
    return {field.name: getattr(PAPER, field.name) for field in dataclasses.fields(DelayInputs)}


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(DelayInputs)])
def test_missing_input_is_refused(name):
    values = paper_values()
    del values[name]
    with pytest.raises(StudyError, match=f"missing: {name}"):
        DelayInputs.from_mapping(values)


def test_unknown_input_is_refused():
    values = paper_values()
    values["emitter_resistance"] = 5.0
    with pytest.raises(StudyError, match="unknown"):
        DelayInputs.from_mapping(values)


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, None, "13f", True])
@pytest.mark.parametrize("name", ["swing", "collector_current", "base_resistance", "collector_base",
                                  "emitter_base", "transit_time"])
def test_non_positive_or_garbled_input_is_refused(name, value):
    values = paper_values()
    values[name] = value
    with pytest.raises(StudyError, match=name):
        DelayInputs.from_mapping(values)


def test_smallest_positive_input_is_taken():
    values = paper_values()
    values["transit_time"] = 1e-300
    assert gate_delay(DelayInputs.from_mapping(values)).stored_charge > 0
