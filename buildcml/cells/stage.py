# ---------------------------------------------------------------------------
# stage.py                    CML stage sizing
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

# Sizes are in micrometres, currents in amperes, resistances in ohms and
# capacitances in farads.

GRID = 0.005
V_RT = 0.25

# Nominal supply, for the levels that set follower pull-downs (architecture
# section 2, typ corner).
VCC_NOMINAL = 3.95

# Float division leaves results such as 1.2500000000000002, which must not
# round up to the next 0.01 um step.
ROUNDING_SLACK = 1e-6


# ---------------------------------------------------------------------------
# Resistor kinds
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorKind:
    model:           str
    sheet:           float    # ohm per square
    width_bias:      float    # um added to the drawn width
    head:            float    # ohm um, each of the two heads
    current_density: float    # A per um of width
    design_width:    float    # um, floor of the width rule
    min_width:       float
    min_length:      float

    def resistance(self, width, length):
        return self.sheet * length / (width + self.width_bias) + 2 * self.head / width


#                    model   sheet  bias   head  A/um    floor  min w  min l
RPPD = ResistorKind("rppd", 260.0, 0.006, 35.0, 1.2e-3, 0.5,   0.5,   0.5)
RSIL = ResistorKind("rsil", 7.0,   0.01,  4.5,  2.0e-3, 1.0,   0.5,   0.5)


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

# cmim_core in capacitors_mod.lib with the cap_typ corner
CMIM_AREA       = 1.5e-15     # F per um2
CMIM_PERIMETER  = 40e-18      # F per um
CMIM_MIN_SIDE   = 1.14


def cmim_capacitance(width, length):
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


# ---------------------------------------------------------------------------
# Rounding
# ---------------------------------------------------------------------------

def snap(value):
    return round(math.floor(value / GRID + 0.5) * GRID, 3)


def round_up(value, step=0.01):
    return round(math.ceil(value / step - ROUNDING_SLACK) * step, 3)


def require_positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{label} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive and finite, got {value!r}")


# ---------------------------------------------------------------------------
# Device sizing
# ---------------------------------------------------------------------------

def resistor_width(kind, current):
    require_positive(f"{kind.model} current", current)
    return round_up(max(kind.design_width, current / kind.current_density))


def resistor_length(kind, resistance, width, device=None):
    label = f"{kind.model} {device}" if device else kind.model
    require_positive(f"{label} resistance", resistance)
    require_positive(f"{label} width", width)
    if width < kind.min_width:
        raise ValueError(f"{label}: width {width} um is under the {kind.min_width} um minimum")

    length = (resistance - 2 * kind.head / width) * (width + kind.width_bias) / kind.sheet
    if length < kind.min_length - ROUNDING_SLACK:
        raise ValueError(
            f"{label}: {resistance:g} ohm at w = {width} um needs l = {length:.4f} um, "
            f"under the {kind.min_length} um minimum"
        )
    return snap(length)


def resistor_size(kind, resistance, current, device=None):
    """Narrowest width that carries `current` and leaves room for the minimum length."""
    width = resistor_width(kind, current)
    while kind.resistance(width, kind.min_length) > resistance + ROUNDING_SLACK:
        width = round(width + 0.01, 3)
        if width > 100:
            raise ValueError(f"{kind.model} {device or ''}: {resistance:g} ohm is too small to draw")
    return Size(width, resistor_length(kind, resistance, width, device))


def cmim_side(capacitance, device=None):
    label = f"cap_cmim {device}" if device else "cap_cmim"
    require_positive(f"{label} capacitance", capacitance)

    # square plate: area * s^2 + 4 * perimeter * s = C
    fringe = 4 * CMIM_PERIMETER
    side = (-fringe + math.sqrt(fringe ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    if side < CMIM_MIN_SIDE - ROUNDING_SLACK:
        raise ValueError(
            f"{label}: {capacitance * 1e15:g} fF needs a side of {side:.4f} um, "
            f"under the {CMIM_MIN_SIDE} um minimum"
        )
    return snap(side)


# ---------------------------------------------------------------------------
# Stage parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class StageParams:
    tail_current:            float = 1.5e-3
    load_resistance:         float = 200.0
    degeneration_resistance: float = 20.0
    peaking_capacitance:     float = 20e-15
    follower_current:        float = 1.0e-3

    def __post_init__(self):
        for field in fields(self):
            require_positive(field.name, getattr(self, field.name))

    @property
    def tail_resistance(self):
        return V_RT / self.tail_current


@dataclass(frozen=True)
class Size:
    w: float
    l: float


@dataclass(frozen=True)
class StageSizes:
    load: Size
    degeneration: Size
    tail: Size
    peaking: Size


def stage_sizes(params=None):
    params = params or StageParams()

    # RL and RT each carry up to the whole tail current, and so does each RE
    # when the pair is fully switched.
    rppd_width = resistor_width(RPPD, params.tail_current)
    rsil_width = resistor_width(RSIL, params.tail_current)
    side = cmim_side(params.peaking_capacitance, "CP")

    return StageSizes(
        load=Size(rppd_width, resistor_length(RPPD, params.load_resistance, rppd_width, "RL")),
        degeneration=Size(rsil_width, resistor_length(RSIL, params.degeneration_resistance, rsil_width, "RE")),
        tail=Size(rppd_width, resistor_length(RPPD, params.tail_resistance, rppd_width, "RT")),
        peaking=Size(side, side),
    )


# ---------------------------------------------------------------------------
# Emitter followers, shift diodes and level diodes
# ---------------------------------------------------------------------------

# Lower levels are driven through emitter followers (and a shift diode for
# level 3) at 1.0 mA with resistive pull-downs to VEE (architecture section
# 2). VBE_FOLLOWER is that of npn13G2 Nx=1 at 1.0 mA, typ, 27 C
# (tests/test_gates.py simulates it).
FOLLOWER_CURRENT = 1.0e-3
VBE_FOLLOWER     = 0.88

# kT/q at 27 C, for VBE at other follower currents
THERMAL_VOLTAGE = 0.02585


def follower_vbe(current=FOLLOWER_CURRENT):
    """VBE of npn13G2 Nx=1 at a follower current, from VBE_FOLLOWER at 1.0 mA (hand formula)."""
    require_positive("follower current", current)
    return VBE_FOLLOWER + THERMAL_VOLTAGE * math.log(current / FOLLOWER_CURRENT)


# A resistor under each tail collector takes up the stack's rise in VCE at
# the hot corner, because its drop does not fall with temperature. A bleed
# holds a node whose path has lost its current (a common-base emitter, a
# pair's common node) near its working level, so that it does not float up.
TAIL_COLLECTOR_RESISTANCE = 80.0
BLEED_RESISTANCE          = 5000.0
BLEED_CURRENT             = 50e-6


@dataclass(frozen=True)
class FollowerSizes:
    level2: Size      # pull-down of a follower output, one VBE under the input
    level3: Size      # pull-down under a shift diode, two VBE under the input
    diode:  Size      # pull-down of the level diode that holds a level-2 base at VCC - VBE


def pulldown_resistance(drops, swing, current=FOLLOWER_CURRENT):
    """Resistance that draws `current` from a node `drops` VBE under the input's mid-level."""
    level = VCC_NOMINAL - swing / 2 - drops * follower_vbe(current)
    return level / current


def follower_sizes(params=None):
    params = params or StageParams()
    swing = params.tail_current * params.load_resistance
    current = params.follower_current

    def size(drops, swing, current, device):
        width = resistor_width(RPPD, current)
        return Size(width, resistor_length(RPPD, pulldown_resistance(drops, swing, current), width, device))

    # The level diode feeds only a common-base base, so it stays at 1.0 mA
    # whatever the followers draw.
    return FollowerSizes(
        level2=size(1, swing, current, "RF2"),
        level3=size(2, swing, current, "RF3"),
        diode=size(1, 0.0, FOLLOWER_CURRENT, "RFD"),
    )
