# ---------------------------------------------------------------------------
# fanout.py                   FO1 and FO2 stage bench
# ---------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import kit, lef, measure, netlist, parasitics, routes, spice
from buildcml.cells import FUNCTIONS, StageParams, function_inputs, sensitising_states, stage_sizes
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


BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")


@dataclass(frozen=True)
class Setup:
    cell:      str
    netlist:   Path      # the cell's subcircuit, extracted or schematic
    header:    tuple     # model, temperature and vdd lines
    wire:      Wire = None
    probes:    tuple = ()
    exchanged: bool = False   # each joint runs Y to A_N and Y_N to A
    ports:     tuple = BUFFER_PORTS
    switched:  str = "A"
    held:      tuple = ()     # (pin, 0 or 1) of every other input
    metered:   bool = False   # the cell under test on its own VCC source

    @property
    def inverting(self):
        return sensitised(self.cell, self.switched, dict(self.held))


# ---------------------------------------------------------------------------
# Gate inputs
# ---------------------------------------------------------------------------

def sensitised(cell, switched, held):
    """Whether Y inverts the switched input with the others held; refuses a held set that blocks it."""
    pins = function_inputs(cell)
    if switched not in pins:
        raise BuildError(f"{cell} has no input {switched}")
    others = sorted(pin for pin in pins if pin != switched)
    if sorted(held) != others:
        raise BuildError(f"{cell} {switched}: held inputs {' '.join(sorted(held)) or 'none'}, "
                         f"expected {' '.join(others) or 'none'}")
    if any(level not in (0, 1) for level in held.values()):
        raise BuildError(f"{cell} {switched}: held levels must be 0 or 1, got {held}")

    low, high = (FUNCTIONS[cell](**held, **{switched: level}) for level in (0, 1))
    if low == high:
        levels = ", ".join(f"{pin}={level}" for pin, level in sorted(held.items()))
        raise BuildError(f"{cell} {switched} does not switch Y with {levels}: Y stays {low}")
    return high == 0


def held_levels(cell, switched):
    """First setting of the other inputs, all low first, that lets the switched one move Y."""
    states = sensitising_states(cell, switched)
    if not states:
        raise BuildError(f"{cell} {switched}: no setting of the other inputs lets it switch Y")
    return states[0][0]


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


def held_lines(held):
    high, low = "{vdd}", f"{{vdd-{SWING}}}"
    lines = []
    for pin, level in held:
        node = f"h{pin.lower()}"
        true, complement = (high, low) if level else (low, high)
        lines += [f"V{node} {node} 0 {true}", f"V{node}n {node}n 0 {complement}"]
    return lines


def instance(name, setup, inputs, outputs, supply="vcc"):
    """One copy of the cell, its switched pair on inputs and its output pair on outputs."""
    nets = {setup.switched: inputs[0], f"{setup.switched}_N": inputs[1], "Y": outputs[0], "Y_N": outputs[1],
            "VB": "vb", "VCC": supply, "VEE": "0"}
    for pin, _ in setup.held:
        nets[pin], nets[f"{pin}_N"] = f"h{pin.lower()}", f"h{pin.lower()}n"
    unknown = [port for port in setup.ports if port not in nets]
    if unknown:
        raise BuildError(f"{setup.cell}: ports {' '.join(unknown)} are neither switched, held, output nor supply")
    return f"{name} {' '.join(nets[port] for port in setup.ports)} {setup.cell}"


def bias_replica():
    """VB from a replica of the tail, fed with the tail current from vcc."""
    tail = stage_sizes(StageParams()).tail
    return [
        f"Ibias vcc vbr {StageParams().tail_current:g}",
        "xqbias vbr vbr tbias 0 npn13G2 Nx=1",
        f"xrbias tbias 0 0 rppd w={tail.w:g}u l={tail.l:g}u",
        "Evb vb 0 vbr 0 1",
    ]


def deck(setup, fanout, table):
    cell = setup.cell
    lines = [f"* {cell} FO{fanout} stage bench", *setup.header, f".include {Path(setup.netlist).resolve()}", ""]

    # supply and a bias replica that sets 1.5 mA in a tail of the same sizes
    lines += [
        "Vvcc vcc 0 {vdd}",
        *(["Vdut vccdut 0 {vdd}"] if setup.metered else []),
        *bias_replica(),
        "",
    ]

    # The true input of the cell under test must rise first. An exchanged
    # joint or an inverting cell turns the driver's edge over, so the
    # stimulus then starts from the other level.
    start_high = setup.exchanged != setup.inverting
    lines += [
        stimulus("a", start_high=start_high),
        stimulus("an", start_high=not start_high),
        *held_lines(setup.held),
        instance("xdrv", setup, ("a", "an"), ("d0", "d0n")),
    ]
    true, complement = ("d0n", "d0") if setup.exchanged else ("d0", "d0n")
    lines += [*wire_lines("d", true, "d", setup.wire), *wire_lines("dn", complement, "dn", setup.wire)]
    lines.append(instance("xdut", setup, ("d", "dn"), ("y", "yn"), "vccdut" if setup.metered else "vcc"))
    for index in range(1, fanout + 1):
        inputs = (f"l{index}n", f"l{index}") if setup.exchanged else (f"l{index}", f"l{index}n")
        lines += [
            *wire_lines(f"y{index}", "y", f"l{index}", setup.wire),
            *wire_lines(f"yn{index}", "yn", f"l{index}n", setup.wire),
            instance(f"xload{index}", setup, inputs, (f"o{index}", f"o{index}n")),
        ]

    vectors = ["v(d)", "v(dn)", "v(y)", "v(yn)", *setup.probes, *(METER if setup.metered else ())]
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

# supply and current of the cell under test's own VCC source
METER = ("v(vccdut)", "i(vdut)")


@dataclass(frozen=True)
class Result:
    fanout:  int
    delays:  measure.StageDelays
    tail_vbc_max: float
    tail_vce_min: float
    power:   float = float("nan")    # W, of the cell under test


def mean_power(table):
    """Time average of the power the cell under test takes from its VCC source."""
    return measure.supply_power(table["time"], table[METER[0]], table[METER[1]])


def simulate(setup, fanout, run_dir):
    text, vectors = deck(setup, fanout, "stage.txt")
    spice.run(text, run_dir, timeout=TIME_LIMIT)
    table = measure.read_table(Path(run_dir) / "stage.txt", vectors)
    delays = measure.stage_delays(table, ("v(d)", "v(dn)"), ("v(y)", "v(yn)"), EDGES, inverting=setup.inverting)

    vbc_max = vce_min = float("nan")
    if setup.probes:
        collector, base, emitter = (table[name] for name in setup.probes)
        vbc_max = float(np.max(base - collector))
        vce_min = float(np.min(collector - emitter))
    power = mean_power(table) if setup.metered else float("nan")
    return Result(fanout, delays, vbc_max, vce_min, power)


def worker_count(jobs):
    return max(1, min(jobs, len(os.sched_getaffinity(0))))


def run_all(setups, run_root, workers=None):
    """Every (label, setup) at FO1 and FO2, one ngspice run a worker."""
    workers = workers or worker_count(len(setups) * len(FANOUTS))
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
JOIN_VIA   = "Via2"
OUTPUTS    = {"v(y)": "Y", "v(yn)": "Y_N"}


EXCHANGED_PAIRS = (("Y", "A_N"), ("Y_N", "A"))


def joining_wire(macro, tech_lef, pairs=parasitics.PAIRS, values=None):
    """The longer joining wire of the two pin pairs and its two Via2, as a pi section.

    Capacitance is the technology LEF's; resistance is the typical one of the
    kit's extraction rules, as signoff's RC extraction of the cells takes it.
    """
    values = values or routes.typical_resistances()
    length = max(parasitics.joining_wire_length(macro, output, input) for output, input in pairs)
    width = parasitics.layer_values(tech_lef, JOIN_LAYER)["width"]
    resistance = values[JOIN_LAYER] * length / width + parasitics.BRIDGE_VIAS * values[JOIN_VIA]
    capacitance = parasitics.wire_capacitance_per_um(tech_lef, JOIN_LAYER) * length
    return Wire(resistance, capacitance)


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


def output_figures(prefix, result):
    swing = result.delays.swing
    return {
        f"{prefix}_swing_Y_mV":   swing["v(y)"] * 1e3,
        f"{prefix}_swing_Y_N_mV": swing["v(yn)"] * 1e3,
        f"{prefix}_power_mW":     result.power * 1e3,
    }


def delay_ratio(laid, drawn):
    """Worst extracted stage delay over the worst schematic one."""
    return laid.worst()[1] / drawn.worst()[1]


def stage_bench(cell, extracted, schematic, header, macro_path, tech_lef, run_root, metered=False):
    """FO1 and FO2 of the extracted cell against its schematic, and the wiring budget."""
    extracted, schematic = Path(extracted), Path(schematic)
    macro = lef.read_macro(macro_path)
    wire = joining_wire(macro, tech_lef)
    probes = tuple(f"v({node(name, macro.pins)})" for name in tail_probes(schematic))

    crossed = joining_wire(macro, tech_lef, EXCHANGED_PAIRS)
    results = run_all([("extracted", Setup(cell, extracted, header, wire, probes, metered=metered)),
                       ("exchanged", Setup(cell, extracted, header, crossed, probes, exchanged=True)),
                       ("schematic", Setup(cell, schematic, header, None, probes, metered=metered))], run_root)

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

    if metered:
        for fanout in FANOUTS:
            figures.update(output_figures(f"fo{fanout}", results[("extracted", fanout)]))
            figures.update(output_figures(f"fo{fanout}_schematic", results[("schematic", fanout)]))
    return figures


def schematic_bench(cell, schematic, header, run_root, metered=False):
    """FO1 and FO2 of the schematic alone."""
    schematic = Path(schematic)
    ports = netlist.read_subckt(schematic.read_text()).ports
    probes = tuple(f"v({node(name, ports)})" for name in tail_probes(schematic))
    results = run_all([("schematic", Setup(cell, schematic, header, None, probes, metered=metered))], run_root)

    figures = {}
    for fanout in FANOUTS:
        figures.update(delay_figures(f"fo{fanout}_schematic", results[("schematic", fanout)]))
    figures.update(operating_figures(results[("schematic", 1)]))
    if metered:
        for fanout in FANOUTS:
            figures.update(output_figures(f"fo{fanout}_schematic", results[("schematic", fanout)]))
    return figures


# ---------------------------------------------------------------------------
# Gate bench
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    """One netlist of the cell in the gate bench; a layout netlist is joined by the wire."""
    label:   str
    netlist: Path
    wired:   bool


def gate_bench(cell, columns, schematic, header, macro_path, tech_lef, run_root, workers=None):
    """FO1 and FO2 of every netlist in columns, each input pair switched in turn."""
    ports = netlist.read_subckt(Path(schematic).read_text()).ports
    pins = netlist.input_pairs(ports)
    if sorted(pins) != sorted(function_inputs(cell)):
        raise BuildError(f"{cell}: input ports {' '.join(pins)} differ from the function's "
                         f"{' '.join(function_inputs(cell))}")
    macro = lef.read_macro(macro_path)

    setups = []
    for pin in pins:
        wire = joining_wire(macro, tech_lef, (("Y", pin), ("Y_N", f"{pin}_N")))
        for column in columns:
            setup = Setup(cell, Path(column.netlist), header, wire if column.wired else None, (), False, ports,
                          pin, held_levels(cell, pin), metered=True)
            setups.append((f"{column.label}_{pin}", setup))
    results = run_all(setups, run_root, workers)

    figures = {}
    for pin in pins:
        for fanout in FANOUTS:
            for column in columns:
                result = results[(f"{column.label}_{pin}", fanout)]
                prefix = f"{pin}_fo{fanout}_{column.label}"
                figures.update(delay_figures(prefix, result))
                figures.update(output_figures(prefix, result))
    return figures


# Internal nodes on the stage path of each input: follower and shift-diode
# outputs, and the common nodes between levels that its current passes.
STAGE_NODES = {
    "cml_and2":  {"A":  ("t1",),
                  "B":  ("b2", "b2n", "t2", "t1", "c1")},
    "cml_aoi21": {"B":  ("t1",),
                  "A1": ("a1s", "a1sn", "t2", "t1", "c1"),
                  "A2": ("fa2", "fa2n", "a2s", "a2sn", "t3", "t2", "c2", "t1", "c1")},
}


def stage_nodes(cell):
    try:
        table = STAGE_NODES[cell]
    except KeyError:
        raise BuildError(f"{cell}: no internal stage-path nodes are listed") from None
    if sorted(table) != sorted(function_inputs(cell)):
        raise BuildError(f"{cell}: stage-path nodes are listed for {' '.join(sorted(table))}, "
                         f"inputs are {' '.join(sorted(function_inputs(cell)))}")
    return table


def internal_node_figures(cell, extracted, drawn, values):
    """Extracted capacitance and drawn-path resistance of each internal stage-path node, worst per input."""
    figures = {}
    worst = None
    for pin, nodes in stage_nodes(cell).items():
        pin_worst = None
        for name in nodes:
            farads = parasitics.wiring_capacitance(extracted, name)
            ohms, start, end = routes.node_resistance(drawn, name, values)
            figures[f"node_{name}_fF"] = farads * 1e15
            figures[f"node_{name}_ohm"] = ohms
            pin_worst = ohms if pin_worst is None else max(pin_worst, ohms)
        figures[f"{pin}_int_node_r_ohm"] = pin_worst
        worst = pin_worst if worst is None else max(worst, pin_worst)
    figures["int_node_r_ohm"] = worst
    return figures


def gate_stage_figures(cell, extracted, macro, tech_lef):
    """Wiring figures of each input's stage path, and the worst over the inputs."""
    figures = {}
    for pin in function_inputs(cell):
        found = parasitics.stage_figures(extracted, extracted, macro, tech_lef, (("Y", pin), ("Y_N", f"{pin}_N")))
        for name in ("stage_wiring_fF", "pair_mismatch_pct", "pin_load_ohm", "join_um"):
            figures[f"{pin}_{name}"] = found[name]
            figures[name] = max(figures.get(name, found[name]), found[name])
        figures["re_series_ohm"] = found["re_series_ohm"]
    return figures


def gate_wiring(cell, extracted, macro_path, tech_lef, routes_path):
    """Stage-path wiring of every input and its internal nodes, from the extraction and the drawing."""
    netlist = parasitics.read_extracted(extracted)
    figures = gate_stage_figures(cell, netlist, lef.read_macro(macro_path), tech_lef)
    figures.update(internal_node_figures(cell, netlist, routes.read_routes(routes_path), routes.typical_resistances()))
    return figures


def gate_ratios(cell, figures, laid="extracted", drawn="schematic"):
    """Delay ratio of each input at FO1 and FO2, and the worst over the inputs."""
    found = {}
    for number in FANOUTS:
        worst = None
        for pin in function_inputs(cell):
            try:
                ratio = figures[f"{pin}_fo{number}_{laid}_ps"] / figures[f"{pin}_fo{number}_{drawn}_ps"]
            except KeyError as missing:
                raise BuildError(f"{cell}: no figure {missing.args[0]}") from None
            found[f"{pin}_fo{number}_ratio"] = ratio
            found[f"{pin}_fo{number}_ps"] = figures[f"{pin}_fo{number}_{laid}_ps"]
            worst = ratio if worst is None else max(worst, ratio)
        found[f"fo{number}_ratio"] = worst
    return found


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def extract_cells(cells, config, folder, cores=1):
    """The netlists that signoff extract writes for the cells, into folder."""
    folder = Path(folder)
    for cell in cells:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), *cells, "--to", str(folder), "--out", str(folder / "log"),
               "-j", str(cores)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BuildError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"signoff extract ran past {TIME_LIMIT} s on {' '.join(cells)}") from None
    missing = [cell for cell in cells if not (folder / f"{cell}.spice").is_file()]
    if done.returncode != 0 or missing:
        detail = (done.stdout + done.stderr).strip()[-2000:]
        raise BuildError(f"signoff extract failed on {' '.join(missing) or ' '.join(cells)} "
                         f"(exit {done.returncode}):\n{detail}")
    return folder


def extract(cell, config, run_root):
    """The netlist that signoff extract writes for one cell."""
    return extract_cells([cell], config, Path(run_root) / "extracted") / f"{cell}.spice"
