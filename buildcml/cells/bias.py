# ---------------------------------------------------------------------------
# bias.py                     Bias cell cml_bias
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from buildcml.cells.schematic import Schematic, device, to_module
from buildcml.cells.stage import RPPD, VCC_NOMINAL, StageParams, resistor_size

# VB is a VCC-referenced divider voltage plus one VBE of a reference npn13G2
# at the tail current density, buffered by an emitter follower (architecture
# section 2.2):
#
#   VCC -- rx -- x -- qx -- y -- qr -- d -- r2 -- VEE      r1 from VCC to d
#   follower qo: base x, emitter VB, pull-down rpd
#   VB = x - VBE(qo) = d + VBE(qr) + VBE(qx) - VBE(qo) = d + VBE(qr)
#
# qr and qx carry the tail current in one Nx = 1 device each, and so does
# qo, so VB - VBE(tail) = d = V_RT. The divider's Thevenin resistance is
# small beside rx, so d follows VCC and the resistor ratio, and the chain
# current adds a fixed share to it. The follower's collector is fed from a
# node about two VBE below VCC, one diode qs and the resistor rs, because a
# follower at VB with its collector on VCC would see 2.8 V; the resistor
# takes part of the drop because its drop does not fall with temperature.

# VBE of npn13G2 Nx = 1 at 1.5 mA, typ, 27 C (tests/test_gates.py simulates it)
VBE_TAIL = 0.90

# divider's Thevenin resistance and the follower's target VCE
DIVIDER_RESISTANCE = 110.0
FOLLOWER_VCE       = 0.95

# The divider is set this far under V_RT. On the extracted netlists, where
# the wiring of the rppd heads lifts V_RT by about 6 mV over the schematic's,
# that centres V_RT of a replica tail between the slow and fast corners and
# keeps the tail current down at the fast models, 100 C and 4.029 V.
CENTRING = -0.021

PORTS = ("VB", "VCC", "VEE")


@dataclass(frozen=True)
class BiasValues:
    r1:  float     # VCC to the divider node d
    r2:  float     # d to VEE
    rx:  float     # VCC to the reference chain
    rpd: float     # follower pull-down
    rs:  float     # feed of the follower's collector, under qs


def bias_values(params=None):
    params = params or StageParams()
    current = params.tail_current
    v_rt = params.tail_resistance * current
    vb = v_rt + VBE_TAIL

    # d = VCC r2/(r1 + r2) + I rth with rth = r1 || r2, so VCC rth/r1 = d - I rth
    rth = DIVIDER_RESISTANCE
    divider = v_rt + CENTRING
    r1 = VCC_NOMINAL * rth / (divider - current * rth)
    r2 = 1 / (1 / rth - 1 / r1)
    top = v_rt + 2 * VBE_TAIL
    return BiasValues(
        r1=r1,
        r2=r2,
        rx=(VCC_NOMINAL - top) / current,
        rpd=vb / current,
        rs=(VCC_NOMINAL - VBE_TAIL - vb - FOLLOWER_VCE) / current,
    )


def bias_schematic(**values):
    params = StageParams(**values)
    current = params.tail_current
    v_rt = params.tail_resistance * current
    resistors = bias_values(params)

    r1 = resistor_size(RPPD, resistors.r1, (VCC_NOMINAL - v_rt) / resistors.r1, "R1")
    r2 = resistor_size(RPPD, resistors.r2, v_rt / resistors.r2, "R2")
    rx = resistor_size(RPPD, resistors.rx, current, "RX")
    rpd = resistor_size(RPPD, resistors.rpd, current, "RPD")
    rs = resistor_size(RPPD, resistors.rs, current, "RS")

    devices = (
        # divider
        device("r1",  "rppd",    ("VCC", "d",   "VEE"), w=r1.w, l=r1.l),
        device("r2",  "rppd",    ("d",   "VEE", "VEE"), w=r2.w, l=r2.l),

        # reference chain at the tail current density
        device("rx",  "rppd",    ("VCC", "x",   "VEE"), w=rx.w, l=rx.l),
        device("qx",  "npn13G2", ("x",   "x",   "y",   "VEE"), Nx=1),
        device("qr",  "npn13G2", ("y",   "y",   "d",   "VEE"), Nx=1),

        # follower and its collector feed
        device("qs",  "npn13G2", ("VCC", "VCC", "s",   "VEE"), Nx=1),
        device("rs",  "rppd",    ("s",   "f",   "VEE"), w=rs.w, l=rs.l),
        device("qo",  "npn13G2", ("f",   "x",   "VB",  "VEE"), Nx=1),
        device("rpd", "rppd",    ("VB",  "VEE", "VEE"), w=rpd.w, l=rpd.l),
    )
    return Schematic("cml_bias", PORTS, devices)


def cml_bias(**values):
    """Hdl21 module of the bias cell; keywords as StageParams, in SI units."""
    return to_module(bias_schematic(**values))
