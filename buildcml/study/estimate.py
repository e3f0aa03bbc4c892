# ---------------------------------------------------------------------------
# estimate.py                 hand estimate of the CML gate delay
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

from buildcml.study import StudyError


@dataclass(frozen=True)
class DelayInputs:
    """Inputs of the gate-delay expression, in SI units."""
    swing:             float    # V, logic swing
    collector_current: float    # A
    base_resistance:   float    # ohm, Rbb
    collector_base:    float    # F, Ccb
    emitter_base:      float    # F, Cbe, depletion part only
    transit_time:      float    # s, tau_b + tau_c

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise StudyError(f"{field.name} must be a number, got {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise StudyError(f"{field.name} must be positive and finite, got {value!r}")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise StudyError(f"gate-delay inputs missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise StudyError(f"unknown gate-delay inputs: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})


@dataclass(frozen=True)
class DelayTerms:
    swing_charging: float    # (dV/Ic)(Ccb + Cbe), s
    base_charging:  float    # Rbb (Ccb + Cbe), s
    stored_charge:  float    # Rbb (tau_b + tau_c)(Ic/dV), s

    @property
    def total(self):
        return self.swing_charging + self.base_charging + self.stored_charge


def gate_delay(inputs):
    """Td = (dV/Ic + Rbb)(Ccb + Cbe) + Rbb (tau_b + tau_c)(Ic/dV)."""
    depletion = inputs.collector_base + inputs.emitter_base
    return DelayTerms(
        swing_charging=inputs.swing / inputs.collector_current * depletion,
        base_charging=inputs.base_resistance * depletion,
        stored_charge=inputs.base_resistance * inputs.transit_time * inputs.collector_current / inputs.swing,
    )


# 1 x 5 um2 InP HBT of InP HBT Ring Oscillator with 2.0ps/stage Gate Delay,
# section IV and Table 1, at 4 mA and a 100 mV swing
PAPER = DelayInputs(
    swing=0.100,
    collector_current=4e-3,
    base_resistance=43.0,
    collector_base=13e-15,
    emitter_base=6e-15,
    transit_time=0.42e-12,
)
PAPER_PRINTED = 2.01e-12
