# ---------------------------------------------------------------------------
# npn.py                      npn13G2 figures for the gate-delay estimate
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import fanout, kit, spice
from buildcml.cells import StageParams
from buildcml.study import StudyError

SWING      = 0.30
CURRENT    = StageParams().tail_current
TIME_LIMIT = 300

# The kit's npn13G2 is a subcircuit around one VBIC device, whose
# operating-point variables ngspice prints by these names.
DEVICE = "q.xq.qnpn13g2"
MODEL  = "xq:npn13g2_nx_vbic"

# base sweep that finds the bias, V
SWEEP_FROM = 0.60
SWEEP_TO   = 1.10
SWEEP_STEP = 0.5e-3
CURRENT_TOLERANCE = 0.005

# two-port frequencies: Ccb where Cbe charging through Rbb is negligible,
# Rbb and the input time constant where Cbe has shorted out gpi
LOW  = 1e9
HIGH = 10e9

KELVIN = 273.15

OPERATING = ("gm", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "vbe", "vbc")
CARD      = ("rbx", "xrbx", "tnom", "cbeo", "cbco", "cje", "pe", "me", "fc")
PORTS     = ("y11", "y21", "y12", "y22")


# ---------------------------------------------------------------------------
# Corners and the working point of the switching device in cml_buf_x1
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """A corner as the decks see it: name, ambient in C and header lines."""
    name:   str
    temp:   float
    header: tuple


def kit_point(name):
    return Point(name, kit.corner(name).temp, fanout.corner_header(name))


def signoff_point(name, temp, header):
    return Point(name, temp, fanout.signoff_header(header))


def deck(title, point, circuit, control):
    lines = [f"* {title}", *point.header, "", *circuit, "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class WorkingPoint:
    vce:   float
    vbe:   float
    vbc:   float
    power: float    # W, the cell alone, from its own VCC source


def working_point_deck(point, netlist):
    circuit = [
        f".include {Path(netlist).resolve()}",
        "Vvcc vcc 0 {vdd}",
        "Vdut vccdut 0 {vdd}",
        *fanout.bias_replica(),
        "Va a 0 {vdd}",
        f"Van an 0 {{vdd-{SWING:g}}}",
        "xdut a an y yn vb vccdut 0 cml_buf_x1",
    ]
    # A high turns on xqa, whose collector is Y_N and emitter ea in the
    # schematic and in the extraction alike
    control = [
        "op",
        "let on_vce = v(yn) - v(xdut.ea)",
        "let on_vbe = v(a) - v(xdut.ea)",
        "let on_vbc = v(a) - v(yn)",
        "let cell_power = -v(vccdut) * i(vdut)",
        "print on_vce on_vbe on_vbc cell_power",
    ]
    return deck("cml_buf_x1 working point of the switching pair", point, circuit, control)


def working_point(point, netlist, run_dir):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no netlist of cml_buf_x1")
    found = spice.measure(working_point_deck(point, netlist), run_dir,
                          ["on_vce", "on_vbe", "on_vbc", "cell_power"], timeout=TIME_LIMIT)
    working = WorkingPoint(found["on_vce"], found["on_vbe"], found["on_vbc"], found["cell_power"])
    if working.vce <= 0 or working.power <= 0:
        raise StudyError(f"cml_buf_x1 switching device at VCE {working.vce:.4g} V, cell power {working.power:.4g} W")
    return working


# ---------------------------------------------------------------------------
# Device bench
# ---------------------------------------------------------------------------

def device_deck(point, vce, transit=True):
    """npn13G2 Nx=1 at VCE and the x1 current, its operating point and two-port.

    With transit False the kit's transit-time factor is set to 0, which
    leaves the depletion charge alone in Cbe at the same DC point.
    """
    # ngspice keeps the last .param of a name, so this one overrides the
    # corner's vbic_tf = 1.0. altermod does not hold, because the card's tf
    # depends on temper and is evaluated again at each analysis.
    circuit = [
        *([] if transit else [".param vbic_tf = 0"]),
        f"vc c 0 dc {vce:.6g} ac 0",
        f"vb b 0 dc {(SWEEP_FROM + SWEEP_TO) / 2:g} ac 1",
        "xq c b 0 0 npn13G2 Nx=1",
    ]

    lines = [
        f"dc vb {SWEEP_FROM:g} {SWEEP_TO:g} {SWEEP_STEP:g}",
        f"meas dc vbe_bias find v(b) when i(vc)=-{CURRENT:g}",
        "alter vb dc = $&vbe_bias",
        "op",
        "let collector_current = -i(vc)",
        "let heating = v(xq.t)",
        *(f"let op_{name} = @{DEVICE}[{name}]" for name in OPERATING),
        *(f"let card_{name} = @{MODEL}[{name}]" for name in CARD),
        "print collector_current heating " + " ".join(f"op_{name}" for name in OPERATING),
        "print " + " ".join(f"card_{name}" for name in CARD),
    ]

    # each port driven in turn, the other held at AC ground
    for driven, (first, second) in (("vb", ("y11", "y21")), ("vc", ("y12", "y22"))):
        if driven == "vc":
            lines += ["alter vb acmag = 0", "alter vc acmag = 1"]
        lines.append(f"ac dec 1 {LOW:g} {HIGH:g}")
        for name, source in ((first, "vb"), (second, "vc")):
            lines += [f"let {name}_re = real(-i({source}))", f"let {name}_im = imag(-i({source}))"]
        lines.append("print " + " ".join(f"{name}_{part}[{index}]" for name in (first, second)
                                         for part in ("re", "im") for index in (0, 1)))
    title = "npn13G2 x1 bias point" + ("" if transit else ", no transit time")
    return deck(title, point, circuit, lines)


@dataclass(frozen=True)
class DeviceRun:
    vbe_bias:          float
    collector_current: float
    heating:           float    # K, rise of the device over ambient
    operating:         dict     # op_* without the prefix
    card:              dict     # model card values, Nx applied
    ports:             dict     # y11 ... y22 -> (value at LOW, value at HIGH)


def result_names():
    names = ["vbe_bias", "collector_current", "heating"]
    names += [f"op_{name}" for name in OPERATING] + [f"card_{name}" for name in CARD]
    names += [f"{name}_{part}[{index}]" for name in PORTS for part in ("re", "im") for index in (0, 1)]
    return names


def read_device(values):
    ports = {name: tuple(complex(values[f"{name}_re[{index}]"], values[f"{name}_im[{index}]"]) for index in (0, 1))
             for name in PORTS}
    return DeviceRun(
        vbe_bias=values["vbe_bias"],
        collector_current=values["collector_current"],
        heating=values["heating"],
        operating={name: values[f"op_{name}"] for name in OPERATING},
        card={name: values[f"card_{name}"] for name in CARD},
        ports=ports,
    )


def device_run(point, vce, run_dir, transit=True):
    values = spice.measure(device_deck(point, vce, transit), run_dir, result_names(), timeout=TIME_LIMIT)
    run = read_device(values)
    if abs(run.collector_current - CURRENT) > CURRENT_TOLERANCE * CURRENT:
        raise StudyError(f"npn13G2 biased at {run.collector_current * 1e3:.4f} mA, not {CURRENT * 1e3:g} mA")
    return run


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceFigures:
    emitter_base:    float    # F, depletion only
    collector_base:  float    # F
    base_resistance: float    # ohm
    transit_time:    float    # s


def device_temperature(point, run):
    return point.temp + KELVIN + run.heating


def operating_figures(point, full, bare):
    """Product figures from the operating-point variables of the two runs."""
    if abs(full.collector_current - bare.collector_current) > 1e-6 * full.collector_current:
        raise StudyError("the runs with and without transit time sit at different currents")
    card = full.card
    depletion = bare.operating["cbe"] + bare.operating["cbex"] + card["cbeo"]
    collector_base = bare.operating["cbc"] + bare.operating["cbcx"] + bare.operating["cbep"] + card["cbco"]
    diffusion = (full.operating["cbe"] + full.operating["cbex"]) - (bare.operating["cbe"] + bare.operating["cbex"])
    if diffusion <= 0:
        raise StudyError(f"no diffusion capacitance left once the transit time is removed ({diffusion:.4g} F)")
    if full.operating["gx"] <= 0 or full.operating["gm"] <= 0:
        raise StudyError("npn13G2 gives no base or transconductance at the bias point")

    # rbx follows the device temperature, self-heating included; the
    # intrinsic part is 1/gx, which ngspice gives already scaled by qb
    ratio = device_temperature(point, full) / (card["tnom"] + KELVIN)
    base = card["rbx"] * ratio ** card["xrbx"] + 1 / full.operating["gx"]
    return DeviceFigures(depletion, collector_base, base, diffusion / full.operating["gm"])


def matrix(ports, index):
    return np.array([[ports["y11"][index], ports["y12"][index]],
                     [ports["y21"][index], ports["y22"][index]]])


def input_time(ports, index, frequency):
    """Im[(y11 + y12)/(y21 - y12)]/w, Cpi over gm free of the emitter resistance."""
    y = matrix(ports, index)
    return ((y[0, 0] + y[0, 1]) / (y[1, 0] - y[0, 1])).imag / (2 * math.pi * frequency)


def depletion_by_hand(voltage, card):
    """Cbe from the model card's junction at the internal VBE, with the linear extension above fc pe."""
    cje, pe, me, fc = (card[name] for name in ("cje", "pe", "me", "fc"))
    if voltage < fc * pe:
        junction = cje * (1 - voltage / pe) ** -me
    else:
        junction = cje * (1 - fc * (1 + me) + me * voltage / pe) / (1 - fc) ** (1 + me)
    return junction + card["cbeo"]


def two_port_figures(full, bare):
    """Second opinion: Ccb, Rbb and the transit time from the two-port, depletion Cbe from the card's formula."""
    low, high = 0, 1
    y_low = matrix(full.ports, low)
    collector_base = float(-y_low[0, 1].imag / (2 * math.pi * LOW))
    # Re(z11 - z12) is rb in a hybrid-pi whose whole Ccb sits at the internal
    # base. The kit's device puts part of Ccb at its extrinsic base and part
    # at the terminal, and there this reads below rbx + 1/gx and does not
    # follow rb one for one.
    z_high = np.linalg.inv(matrix(full.ports, high))
    base = float((z_high[0, 0] - z_high[0, 1]).real)
    transit = float(input_time(full.ports, high, HIGH) - input_time(bare.ports, high, HIGH))
    return DeviceFigures(depletion_by_hand(bare.operating["vbe"], bare.card), collector_base, base, transit)


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Extraction:
    point:   Point
    working: WorkingPoint
    figures: DeviceFigures
    second:  DeviceFigures
    heating: float


def extract(point, netlist, run_root):
    """Device figures at the VCE that the switching device of cml_buf_x1 sees in netlist."""
    if isinstance(point, str):
        point = kit_point(point)
    run_root = Path(run_root)
    working = working_point(point, netlist, run_root / "working")
    full = device_run(point, working.vce, run_root / "device", transit=True)
    bare = device_run(point, working.vce, run_root / "depletion", transit=False)
    return Extraction(point, working, operating_figures(point, full, bare), two_port_figures(full, bare),
                      full.heating)
