# ---------------------------------------------------------------------------
# fanout.py                   FO1 and FO2 stage bench
# ---------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import kit, lef, measure, netlist, parasitics, spice
from buildcml.cells import StageParams, stage_sizes
from buildcml.errors import BuildError

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

# The ideal source swings the nominal 300 mV with 10 ps ramps. The driver
# copy of the cell reshapes it, so the DUT sees a real CML edge.
SWING       = 0.30
RAMP        = 10e-12
EDGES       = measure.Edges(rise=60e-12, fall=200e-12, stop=340e-12, settle=20e-12)
STEP        = 0.05e-12
TAIL_DEVICE = "qt"
TIME_LIMIT  = 900

FANOUTS = (1, 2)


@dataclass(frozen=True)
class Wire:
    """Joining wire between two abutted cells, as one pi section."""
    resistance:  float
    capacitance: float


@dataclass(frozen=True)
class Setup:
    cell:      str
    netlist:   Path      # the cell's subcircuit, extracted or schematic
    header:    tuple     # model, temperature and vdd lines
    wire:      Wire = None
    probes:    tuple = ()
    exchanged: bool = False   # each joint runs Y to A_N and Y_N to A


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------

def corner_header(name, temp=None, vcc=None):
    corner = kit.corner(name)
    temp = corner.temp if temp is None else temp
    vcc = corner.vcc if vcc is None else vcc
    return tuple(corner.lib_lines()) + (f".temp {temp:g}", f".param vdd={vcc:g}")


def signoff_header(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no signoff header")
    return (f".include {path.resolve()}",)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def tail_probes(schematic):
    """Collector, base and emitter nets of the tail in the schematic."""
    subckt = netlist.read_subckt(Path(schematic).read_text())
    for instance in subckt.instances:
        if instance.name == TAIL_DEVICE:
            return instance.nets[:3]
    raise BuildError(f"{schematic}: no tail device {TAIL_DEVICE}")


def node(name, ports, instance="xdut"):
    bench = {"VB": "vb", "VCC": "vcc", "VEE": "0"}
    if name in bench:
        return bench[name]
    if name in ports:
        raise BuildError(f"probe on signal port {name}: probe the bench node instead")
    return f"{instance}.{name}"


def wire_lines(name, start, end, wire):
    if wire is None:
        return [f"Vj{name} {start} {end} 0"]
    half = wire.capacitance / 2
    return [
        f"Rj{name} {start} {end} {wire.resistance:.6g}",
        f"Cj{name}a {start} 0 {half:.6g}",
        f"Cj{name}b {end} 0 {half:.6g}",
    ]


def stimulus(name, start_high):
    high, low = "{vdd}", f"{{vdd-{SWING}}}"
    first, second = (high, low) if start_high else (low, high)
    points = [(0, first), (EDGES.rise, first), (EDGES.rise + RAMP, second),
              (EDGES.fall, second), (EDGES.fall + RAMP, first)]
    text = " ".join(f"{time * 1e12:g}p {value}" for time, value in points)
    return f"V{name} {name} 0 pwl({text})"


def deck(setup, fanout, table):
    cell = setup.cell
    tail = stage_sizes(StageParams()).tail
    lines = [f"* {cell} FO{fanout} stage bench", *setup.header, f".include {Path(setup.netlist).resolve()}", ""]

    # supply and a bias replica that sets 1.5 mA in a tail of the same sizes
    lines += [
        "Vvcc vcc 0 {vdd}",
        f"Ibias vcc vbr {StageParams().tail_current:g}",
        "xqbias vbr vbr tbias 0 npn13G2 Nx=1",
        f"xrbias tbias 0 0 rppd w={tail.w:g}u l={tail.l:g}u",
        "Evb vb 0 vbr 0 1",
        "",
        # an exchanged joint inverts, so the stimulus starts from the other level
        stimulus("a", start_high=setup.exchanged),
        stimulus("an", start_high=not setup.exchanged),
        f"xdrv a an d0 d0n vb vcc 0 {cell}",
    ]
    true, complement = ("d0n", "d0") if setup.exchanged else ("d0", "d0n")
    lines += [*wire_lines("d", true, "d", setup.wire), *wire_lines("dn", complement, "dn", setup.wire)]
    lines.append(f"xdut d dn y yn vb vcc 0 {cell}")
    for index in range(1, fanout + 1):
        inputs = f"l{index}n l{index}" if setup.exchanged else f"l{index} l{index}n"
        lines += [
            *wire_lines(f"y{index}", "y", f"l{index}", setup.wire),
            *wire_lines(f"yn{index}", "yn", f"l{index}n", setup.wire),
            f"xload{index} {inputs} o{index} o{index}n vb vcc 0 {cell}",
        ]

    vectors = ["v(d)", "v(dn)", "v(y)", "v(yn)", *setup.probes]
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP * 1e12:g}p {EDGES.stop * 1e12:g}p",
        f"wrdata {table} {' '.join(vectors)}",
    ]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end"]) + "\n", vectors


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    fanout:  int
    delays:  measure.StageDelays
    tail_vbc_max: float
    tail_vce_min: float


def simulate(setup, fanout, run_dir):
    text, vectors = deck(setup, fanout, "stage.txt")
    spice.run(text, run_dir, timeout=TIME_LIMIT)
    table = measure.read_table(Path(run_dir) / "stage.txt", vectors)
    delays = measure.stage_delays(table, ("v(d)", "v(dn)"), ("v(y)", "v(yn)"), EDGES)

    vbc_max = vce_min = float("nan")
    if setup.probes:
        collector, base, emitter = (table[name] for name in setup.probes)
        vbc_max = float(np.max(base - collector))
        vce_min = float(np.min(collector - emitter))
    return Result(fanout, delays, vbc_max, vce_min)


def run_all(setups, run_root, workers=None):
    """Every (label, setup) at FO1 and FO2, one ngspice run a worker."""
    workers = workers or max(1, min(len(setups) * len(FANOUTS), os.cpu_count() or 1))
    jobs = [(label, setup, fanout) for label, setup in setups for fanout in FANOUTS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(label, fanout): pool.submit(simulate, setup, fanout, Path(run_root) / f"{label}_fo{fanout}")
                   for label, setup, fanout in jobs}
        return {key: future.result() for key, future in futures.items()}


# ---------------------------------------------------------------------------
# Stage bench
# ---------------------------------------------------------------------------

# A row cell is loaded through the wire that joins it to the next cell.
JOIN_LAYER = "Metal3"
OUTPUTS    = {"v(y)": "Y", "v(yn)": "Y_N"}


EXCHANGED_PAIRS = (("Y", "A_N"), ("Y_N", "A"))


def joining_wire(macro, tech_lef, pairs=parasitics.PAIRS):
    """The longer joining wire of the two pin pairs, as a pi section."""
    length = max(parasitics.joining_wire_length(macro, output, input) for output, input in pairs)
    resistance = parasitics.wire_resistance_per_um(tech_lef, JOIN_LAYER) * length
    capacitance = parasitics.wire_capacitance_per_um(tech_lef, JOIN_LAYER) * length
    # A wire of no length is a short; the pi section still needs a resistor.
    return Wire(max(resistance, 1e-3), capacitance)


def delay_figures(prefix, result):
    delays = result.delays
    figures = {}
    for (node, sense), value in sorted(delays.single.items()):
        figures[f"{prefix}_{OUTPUTS[node]}_{sense}_ps"] = value * 1e12
    for sense, value in sorted(delays.differential.items()):
        figures[f"{prefix}_diff_{sense}_ps"] = value * 1e12
    figures[f"{prefix}_ps"] = delays.worst()[1] * 1e12
    return figures


def operating_figures(result):
    low, high = result.delays.swing_range()
    return {
        "swing_min_mV":    low * 1e3,
        "swing_max_mV":    high * 1e3,
        "tail_vbc_max_mV": result.tail_vbc_max * 1e3,
        "tail_vce_min_mV": result.tail_vce_min * 1e3,
    }


def delay_ratio(laid, drawn):
    """Worst extracted stage delay over the worst schematic one."""
    return laid.worst()[1] / drawn.worst()[1]


def stage_bench(cell, extracted, schematic, header, macro_path, tech_lef, run_root):
    """FO1 and FO2 of the extracted cell against its schematic, and the wiring budget."""
    extracted, schematic = Path(extracted), Path(schematic)
    macro = lef.read_macro(macro_path)
    wire = joining_wire(macro, tech_lef)
    probes = tuple(f"v({node(name, macro.pins)})" for name in tail_probes(schematic))

    crossed = joining_wire(macro, tech_lef, EXCHANGED_PAIRS)
    results = run_all([("extracted", Setup(cell, extracted, header, wire, probes)),
                       ("exchanged", Setup(cell, extracted, header, crossed, probes, exchanged=True)),
                       ("schematic", Setup(cell, schematic, header, None, probes))], run_root)

    figures = {}
    for fanout in FANOUTS:
        laid, drawn = results[("extracted", fanout)], results[("schematic", fanout)]
        figures.update(delay_figures(f"fo{fanout}", laid))
        figures.update(delay_figures(f"fo{fanout}_schematic", drawn))
        figures[f"fo{fanout}_ratio"] = delay_ratio(laid.delays, drawn.delays)

    exchanged = results[("exchanged", 1)]
    figures.update(delay_figures("fo1_exchanged", exchanged))
    figures["fo1_exchanged_ratio"] = delay_ratio(exchanged.delays, results[("schematic", 1)].delays)
    figures["join_exchanged_um"] = max(parasitics.joining_wire_length(macro, output, input)
                                       for output, input in EXCHANGED_PAIRS)

    figures.update(operating_figures(results[("extracted", 1)]))

    netlist = parasitics.read_extracted(extracted)
    figures.update(parasitics.stage_figures(netlist, netlist, macro, tech_lef))
    figures["join_fF"] = wire.capacitance * 1e15
    return figures


def schematic_bench(cell, schematic, header, run_root):
    """FO1 and FO2 of the schematic alone."""
    schematic = Path(schematic)
    ports = netlist.read_subckt(schematic.read_text()).ports
    probes = tuple(f"v({node(name, ports)})" for name in tail_probes(schematic))
    results = run_all([("schematic", Setup(cell, schematic, header, None, probes))], run_root)

    figures = {}
    for fanout in FANOUTS:
        figures.update(delay_figures(f"fo{fanout}_schematic", results[("schematic", fanout)]))
    figures.update(operating_figures(results[("schematic", 1)]))
    return figures


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def extract(cell, config, run_root):
    """The netlist that signoff extract writes for one cell."""
    folder = Path(run_root)
    path = folder / "extracted" / f"{cell}.spice"
    path.unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), cell, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BuildError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"signoff extract ran past {TIME_LIMIT} s on {cell}") from None
    if done.returncode != 0 or not path.is_file():
        detail = (done.stdout + done.stderr).strip()[-2000:]
        raise BuildError(f"signoff extract failed on {cell} (exit {done.returncode}):\n{detail}")
    return path
