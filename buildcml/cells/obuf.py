# ---------------------------------------------------------------------------
# obuf.py                     50 ohm output buffer cml_obuf
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

from buildcml.cells.schematic import Schematic, device, to_module
from buildcml.cells.stage import (RPPD, V_RT, VBE_FOLLOWER, VCC_NOMINAL, StageParams, cmim_side,
                                  follower_sizes, require_positive, resistor_size)

# Two emitter followers take the input down two VBE, to the bases of a pair
# at level 3. Each pair collector reaches its on-chip load through a level-2
# and a level-1 common-base device, so no collector skips a level. The
# second followers draw their collector current through the diode qdf, one
# VBE under VCC, which holds their VCE to about one VBE.
#
# The pair is not degenerated. It takes the full gate swing and switches
# fully, its 25 ohm load sets the bandwidth, and an emitter resistor would
# take I RE off the tail's VBC margin at the cold corner.

PORTS = ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")

# Emitter current densities, A per emitter. The tail runs at about half the
# x1 density, because its thermal resistance falls with Nx and it carries
# the most power of any device at the fast models, 100 C and 4.029 V.
X1_DENSITY   = 1.5e-3
TAIL_DENSITY = 0.8e-3
MAX_NX       = 10

# Thermal voltage at 27 C, for the tail's VBE against the x1 reference of
# cml_bias.
THERMAL_VOLTAGE = 0.02585

# Behind a DC block the on-chip load carries the whole tail current, so the
# low output falls 0.40 V under VCC. The level-1 bases sit LEVEL1_DROP under
# VCC, which keeps that device's VBC near 0.2 V. The level-2 bases sit one
# diode under a node LEVEL2_DROP under VCC, so that the pair's collector
# sits 0.1 V higher than under a diode hung from the level-1 bases, and the
# pair and the level-2 device each take about 0.1 V of forward VBC. The
# level-1 bases hang from the level-2 bases through r12, whose current
# follows the diode's VBE and moves their drop by about 15% over the
# temperature range.
LEVEL1_DROP    = 0.20
LEVEL2_DROP    = 0.10
LEVEL1_CURRENT = 0.25e-3
LEVEL2_CURRENT = 0.5e-3

# The second followers charge the pair's bases on every edge, and their
# peak VCE IC sets their junction temperature, so they and the diode that
# feeds them get more emitters than their DC current needs.
SHIFT_NX = 3
FEED_NX  = 4
BASE_NX  = 2

# The level-2 bases take the base charge of a common-base device that turns
# on, which would pull them down by about 0.15 V for a few picoseconds and
# the pair's collector with them. A cap_cmim to VCC holds them.
BYPASS_CAPACITANCE = 100e-15


@dataclass(frozen=True)
class ObufParams:
    tail_current:    float = 8.0e-3
    load_resistance: float = 50.0

    def __post_init__(self):
        for field in fields(self):
            require_positive(field.name, getattr(self, field.name))

    @property
    def nx(self):
        return emitters(self.tail_current, X1_DENSITY)

    @property
    def tail_nx(self):
        return emitters(self.tail_current, TAIL_DENSITY)

    @property
    def tail_resistance(self):
        # cml_bias sets VB for the x1 density; the tail runs lower, so its
        # VBE is smaller and its emitter sits higher. Only the ideal-diode
        # part (16 mV) is taken here. The model's emitter resistance of the
        # Nx = 1 reference adds about 22 mV more (38 mV in all at 27 C), and
        # the extracted rt head about 2.7 ohm, which takes most of it back:
        # the extracted tail carries 7.74 mA at typ.
        density = self.tail_current / self.tail_nx
        return (V_RT + THERMAL_VOLTAGE * math.log(X1_DENSITY / density)) / self.tail_current


def emitters(current, density):
    count = math.ceil(current / density - 1e-9)
    if count > MAX_NX:
        raise ValueError(f"tail_current {current:g} A needs Nx = {count}, over the kit's {MAX_NX}")
    return count


def obuf_schematic(**values):
    params = ObufParams(**values)
    current, nx = params.tail_current, params.nx
    pulldowns = follower_sizes(StageParams())

    load   = resistor_size(RPPD, params.load_resistance, current, "RL")
    tail   = resistor_size(RPPD, params.tail_resistance, current, "RT")
    level2_base = VCC_NOMINAL - LEVEL2_DROP - VBE_FOLLOWER
    rb1    = resistor_size(RPPD, LEVEL1_DROP / LEVEL1_CURRENT, LEVEL1_CURRENT, "RB1")
    r12    = resistor_size(RPPD, (VBE_FOLLOWER - LEVEL2_DROP) / LEVEL1_CURRENT, LEVEL1_CURRENT, "R12")
    rb2    = resistor_size(RPPD, LEVEL2_DROP / LEVEL2_CURRENT, LEVEL2_CURRENT, "RB2")
    both   = LEVEL1_CURRENT + LEVEL2_CURRENT
    rv2    = resistor_size(RPPD, level2_base / both, both, "RV2")
    level2, level3 = pulldowns.level2, pulldowns.level3
    bypass = cmim_side(BYPASS_CAPACITANCE, "CB")

    devices = (
        # first followers, level 2
        device("qfa",  "npn13G2", ("VCC", "A",   "fa",  "VEE"), Nx=1),
        device("qfan", "npn13G2", ("VCC", "A_N", "fan", "VEE"), Nx=1),
        device("rfa",  "rppd",    ("fa",  "VEE", "VEE"), w=level2.w, l=level2.l),
        device("rfan", "rppd",    ("fan", "VEE", "VEE"), w=level2.w, l=level2.l),

        # second followers, level 3, fed from the diode node d
        device("qdf",  "npn13G2", ("VCC", "VCC", "d",   "VEE"), Nx=FEED_NX),
        device("qsa",  "npn13G2", ("d",   "fa",  "sa",  "VEE"), Nx=SHIFT_NX),
        device("qsan", "npn13G2", ("d",   "fan", "san", "VEE"), Nx=SHIFT_NX),
        device("rsa",  "rppd",    ("sa",  "VEE", "VEE"), w=level3.w, l=level3.l),
        device("rsan", "rppd",    ("san", "VEE", "VEE"), w=level3.w, l=level3.l),

        # common-base bases
        device("rb1",  "rppd",    ("VCC", "vc1", "VEE"), w=rb1.w, l=rb1.l),
        device("r12",  "rppd",    ("vc1", "vc2", "VEE"), w=r12.w, l=r12.l),
        device("rb2",  "rppd",    ("VCC", "vm",  "VEE"), w=rb2.w, l=rb2.l),
        device("qdb",  "npn13G2", ("vm",  "vm",  "vc2", "VEE"), Nx=BASE_NX),
        device("rv2",  "rppd",    ("vc2", "VEE", "VEE"), w=rv2.w, l=rv2.l),
        device("cb",   "cap_cmim", ("VCC", "vc2"), w=bypass, l=bypass),

        # loads and level-1 common-base devices
        device("rla",  "rppd",    ("VCC", "Y_N", "VEE"), w=load.w, l=load.l),
        device("rlb",  "rppd",    ("VCC", "Y",   "VEE"), w=load.w, l=load.l),
        device("qc1",  "npn13G2", ("Y_N", "vc1", "c1",  "VEE"), Nx=nx),
        device("qc1n", "npn13G2", ("Y",   "vc1", "c1n", "VEE"), Nx=nx),

        # level-2 common-base devices
        device("qc2",  "npn13G2", ("c1",  "vc2", "c2",  "VEE"), Nx=nx),
        device("qc2n", "npn13G2", ("c1n", "vc2", "c2n", "VEE"), Nx=nx),

        # pair at level 3, Y follows A
        device("qa",   "npn13G2", ("c2",  "sa",  "t",   "VEE"), Nx=nx),
        device("qan",  "npn13G2", ("c2n", "san", "t",   "VEE"), Nx=nx),

        # tail
        device("qt",   "npn13G2", ("t",  "VB",  "te",  "VEE"), Nx=params.tail_nx),
        device("rt",   "rppd",    ("te",  "VEE", "VEE"), w=tail.w, l=tail.l),
    )
    return Schematic("cml_obuf", PORTS, devices)


def cml_obuf(**values):
    """Hdl21 module of the output buffer; keywords as ObufParams, in SI units."""
    return to_module(obuf_schematic(**values))
