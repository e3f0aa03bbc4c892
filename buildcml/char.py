# ---------------------------------------------------------------------------
# char.py                     Liberty characterisation of the gates
# ---------------------------------------------------------------------------

import itertools
import os
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from buildcml import edges, fanout, kit, lef, liberty, measure, spice
from buildcml.cells import EXPRESSIONS, FUNCTIONS, function_inputs, sensitising_states
from buildcml.errors import BuildError

GATES   = ("cml_buf_x1", "cml_and2", "cml_aoi21", "cml_obuf")
PLAIN   = ("cml_bias", "cml_tap")

# cml_obuf swings 0.40 V into its own loads but takes its inputs from a gate,
# so its inputs are driven, measured and stated at the gate's levels.
DRIVEN_BY = {"cml_obuf": "cml_buf_x1"}
BIAS    = "cml_bias"
CORNERS = ("typ", "slow", "fast")
OUTPUTS = ("Y", "Y_N")

# table axes: 20-80% input transition, and the load on each output of the pair
SLEWS = (2e-12, 5e-12, 10e-12, 20e-12)
LOADS = (2e-15, 8e-15, 20e-15, 50e-15)

# The operating points drive the nominal swing; the tables then drive each
# corner's own swing, between the pseudo-ground and VCC.
NOMINAL_SWING = 0.30

START   = 20e-12     # first input edge begins
SETTLE  = 160e-12    # each edge is followed by this much settling
STEP    = 0.25e-12
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# The operating points are solved at a tenth of the tables' relative
# tolerance. At 1e-3 the slow-corner point of cml_aoi21 with B alone high
# went to NaN inside an rppd model during gmin stepping and never converged.
OPERATING_OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
TIME_LIMIT = 1800    # seconds for one ngspice process


class CharError(BuildError):
    pass


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

def inputs(cell):
    if cell not in FUNCTIONS:
        raise CharError(f"{cell} has no logic function")
    return function_inputs(cell)


def value(cell, levels):
    return FUNCTIONS[cell](**levels)


@dataclass(frozen=True)
class Arc:
    """One switched input pair of a gate, with the other inputs held."""
    cell:     str
    pin:      str
    side:     tuple      # ((pin, level), ...)
    positive: bool       # Y follows the pin

    @property
    def name(self):
        return "_".join([self.pin, *(f"{pin}{level}" for pin, level in self.side)])


def arcs(cell):
    """Every input and side state in which the input moves Y."""
    return [Arc(cell, pin, side, positive) for pin in inputs(cell) for side, positive in sensitising_states(cell, pin)]


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

def node(port):
    return {"VEE": "0", "VCC": "vcc", "VB": "vb"}.get(port, port.lower())


def ports(path, cell):
    """Port order of a subcircuit in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", path.read_text())
    if not match:
        raise CharError(f"{path}: no .subckt {cell}")
    return match.group(1).split()


def header(corner):
    return [*corner.lib_lines(), f".temp {corner.temp:g}"]


def circuit(cell, extracted, corner):
    """The cell under test and its bias cell, each on its own VCC source.

    The bias cell serves a whole row, so its current is kept out of the
    cell's power by feeding it from a second source.
    """
    names = ports(Path(extracted) / f"{cell}.spice", cell)
    ports(Path(extracted) / f"{BIAS}.spice", BIAS)
    return [
        f".include {(Path(extracted) / f'{cell}.spice').resolve()}",
        f".include {(Path(extracted) / f'{BIAS}.spice').resolve()}",
        f"vvcc vcc 0 {corner.vcc:g}",
        f"vbias vccb 0 {corner.vcc:g}",
        f"xbias vb vccb 0 {BIAS}",
        f"xdut {' '.join(node(name) for name in names)} {cell}",
    ]


def level(bit, vcc, swing):
    return vcc if bit else vcc - swing


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """DC figures of one input vector."""
    vector: tuple
    outputs: dict        # pin -> V
    vb:     float
    power:  float        # W, from VCC and the input sources


@dataclass(frozen=True)
class Operating:
    cell:   str
    corner: str
    vcc:    float
    points: tuple

    @property
    def low(self):
        """The pseudo-ground: the mean low output level over every vector."""
        lows = [min(point.outputs.values()) for point in self.points]
        return float(np.mean(lows))

    @property
    def swing(self):
        return self.vcc - self.low

    @property
    def power(self):
        return float(np.mean([point.power for point in self.points]))

    @property
    def vb(self):
        return float(np.mean([point.vb for point in self.points]))


def operating_deck(cell, extracted, corner):
    names = inputs(cell)
    vectors = list(itertools.product((0, 1), repeat=len(names)))
    lines = [f"* {cell} operating points at {corner.name}", *header(corner), *circuit(cell, extracted, corner)]
    for pin in names:
        for port in (pin, f"{pin}_N"):
            lines.append(f"v{node(port)} {node(port)} 0 {corner.vcc:g}")
    lines += [f".option {OPERATING_OPTIONS}", "", ".control"]

    prints = []
    for index, vector in enumerate(vectors):
        for pin, bit in zip(names, vector):
            lines.append(f"alter v{node(pin)} dc = {level(bit, corner.vcc, NOMINAL_SWING):.6g}")
            lines.append(f"alter v{node(pin)}_n dc = {level(1 - bit, corner.vcc, NOMINAL_SWING):.6g}")
        lines.append("op")
        sources = ["vvcc", *(f"v{node(port)}" for pin in names for port in (pin, f"{pin}_N"))]
        drawn = " + ".join(f"v({source[1:]}) * -i({source})" for source in sources)
        figures = {f"p{index}_y": "v(y)", f"p{index}_y_n": "v(y_n)", f"p{index}_vb": "v(vb)",
                   f"p{index}_power": drawn}
        for name, expression in figures.items():
            lines += [f"let {name} = {expression}", f"print {name}"]
            prints.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, prints


def operating(cell, extracted, corner, run_dir):
    text, vectors, names = operating_deck(cell, extracted, corner)
    found = spice.measure(text, run_dir, names, timeout=TIME_LIMIT)
    points = []
    for index, vector in enumerate(vectors):
        outputs = {"Y": found[f"p{index}_y"], "Y_N": found[f"p{index}_y_n"]}
        points.append(Point(vector, outputs, found[f"p{index}_vb"], found[f"p{index}_power"]))
    result = Operating(cell, corner.name, corner.vcc, tuple(points))
    check_levels(result)
    return result


def check_levels(result):
    """Each vector must give its function, with the outputs at least half the nominal swing apart."""
    names = inputs(result.cell)
    for point in result.points:
        wanted = value(result.cell, dict(zip(names, point.vector)))
        high, low = ("Y", "Y_N") if wanted else ("Y_N", "Y")
        apart = point.outputs[high] - point.outputs[low]
        if apart < 0.5 * NOMINAL_SWING:
            raise CharError(f"{result.cell} at {result.corner}: vector {point.vector} gives {high} only "
                            f"{apart * 1e3:.1f} mV above {low}")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def ramp(slew):
    """Full length of a straight ramp whose 20-80% part lasts slew."""
    return slew / (edges.UPPER - edges.LOWER)


STIMULI = ("rise", "fall")


@dataclass(frozen=True)
class Timing:
    """Stimulus times of one edge of the true input."""
    slew: float

    @property
    def start(self):
        return START

    @property
    def stop(self):
        return START + ramp(self.slew) + SETTLE


def pwl(timing, stimulus, low, high):
    """(time, volts) corners of one straight ramp of the true input."""
    first, second = (low, high) if stimulus == "rise" else (high, low)
    return [(0.0, first), (timing.start, first), (timing.start + ramp(timing.slew), second)]


def pwl_text(points):
    return " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points)


def grid():
    return [(slew, load) for slew in SLEWS for load in LOADS]


def arc_deck(arc, extracted, corner, low):
    """Every point of one arc's table in one ngspice process.

    Each edge of each point is a transient of its own from the operating
    point before it. The inner nodes of a path that is off drift for
    nanoseconds, so an edge that followed the other one after a short wait
    would leave a gate faster than it is after a long dwell.
    """
    vcc = corner.vcc
    swing = vcc - low
    pin = arc.pin
    complement = {"rise": "fall", "fall": "rise"}
    lines = [f"* {arc.cell} {arc.name} at {corner.name}", *header(corner), *circuit(arc.cell, extracted, corner)]
    for other, bit in arc.side:
        lines.append(f"v{node(other)} {node(other)} 0 {level(bit, vcc, swing):.6g}")
        lines.append(f"v{node(other)}_n {node(other)}_n 0 {level(1 - bit, vcc, swing):.6g}")
    first = Timing(SLEWS[0])
    lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl_text(pwl(first, 'rise', low, vcc))})")
    lines.append(f"v{node(pin)}_n {node(pin)}_n 0 pwl({pwl_text(pwl(first, 'fall', low, vcc))})")
    lines += [f"cy y 0 {LOADS[0]:g}", f"cy_n y_n 0 {LOADS[0]:g}", f".option {OPTIONS}", "", ".control",
              "set wr_singlescale", "set wr_vecnames"]

    vectors = [f"v({node(pin)})", f"v({node(pin)}_n)", "v(y)", "v(y_n)",
               f"i(v{node(pin)})", f"i(v{node(pin)}_n)"]
    files = []
    for index, (slew, load) in enumerate(grid()):
        timing = Timing(slew)
        names = {}
        for stimulus in STIMULI:
            names[stimulus] = f"point{index}_{stimulus}.txt"
            lines += [
                f"alter @v{node(pin)}[pwl] = [ {pwl_text(pwl(timing, stimulus, low, vcc))} ]",
                f"alter @v{node(pin)}_n[pwl] = [ {pwl_text(pwl(timing, complement[stimulus], low, vcc))} ]",
                f"alter cy = {load:g}",
                f"alter cy_n = {load:g}",
                f"tran {STEP * 1e12:g}p {timing.stop * 1e12:.6g}p",
                f"wrdata {names[stimulus]} {' '.join(vectors)}",
                "destroy all",
            ]
        files.append(names)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, files


@dataclass
class ArcResult:
    arc:     Arc
    single:  dict = field(default_factory=dict)   # (output, sense, "delay"|"transition") -> 4x4 s
    differential: dict = field(default_factory=dict)   # sense of Y -> 4x4 s
    charge:  dict = field(default_factory=dict)   # (input port, sense) -> C at the first point


def senses(arc, stimulus):
    """Senses of Y and Y_N when the true input makes the stimulus edge."""
    other = {"rise": "fall", "fall": "rise"}
    y = stimulus if arc.positive else other[stimulus]
    return y, other[y]


def point_figures(arc, tables, levels, timing, input_levels=None):
    """Edges of one table point: both outputs at each edge of the true input.

    tables holds the waveforms of the rising and of the falling input, and
    the input swings between input_levels where they differ from the outputs'.
    """
    input_levels = input_levels or levels
    pin = node(arc.pin)
    found, differential, charges = {}, {}, {}
    other = {"rise": "fall", "fall": "rise"}
    for stimulus in STIMULI:
        table = tables[stimulus]
        time = table["time"]
        true_in, comp_in = table[f"v({pin})"], table[f"v({pin}_n)"]
        start, stop = timing.start, timing.stop
        launched = measure.crossing(time, true_in, input_levels.at(0.5), stimulus, start, stop)
        y_sense, y_n_sense = senses(arc, stimulus)
        for output, sense in (("Y", y_sense), ("Y_N", y_n_sense)):
            edge = edges.output_edge(time, table[f"v({node(output)})"], levels, sense, launched, start, stop)
            found[(output, sense, "delay")] = edge.delay
            found[(output, sense, "transition")] = edge.transition
        differential[y_sense] = edges.differential_delay(
            time, (true_in, comp_in), (table["v(y)"], table["v(y_n)"]), (stimulus, y_sense), start, stop)
        # ngspice gives a source's current into its positive node, so the
        # charge it delivers to the pin is the negative of that.
        for port, sense in ((arc.pin, stimulus), (f"{arc.pin}_N", other[stimulus])):
            delivered = -edges.charge(time, table[f"i(v{node(port)})"], start, stop)
            charges[(port, sense)] = abs(delivered) / input_levels.swing
    return found, differential, charges


def read_arc(arc, run_dir, vectors, files, levels, corner_name, input_levels=None):
    """The tables of one arc from the waveform files of its points."""
    result = ArcResult(arc)
    shape = (len(SLEWS), len(LOADS))
    points = grid()
    if len(files) != len(points):
        raise CharError(f"{arc.cell} {arc.name}: {len(files)} waveform files for {len(points)} points")
    for index, ((slew, load), names) in enumerate(zip(points, files)):
        try:
            tables = {stimulus: measure.read_table(Path(run_dir) / names[stimulus], vectors) for stimulus in STIMULI}
            found, differential, charges = point_figures(arc, tables, levels, Timing(slew), input_levels)
        except BuildError as error:
            raise CharError(f"{arc.cell} {arc.name} at {corner_name}, slew {slew * 1e12:g} ps, "
                            f"load {load * 1e15:g} fF: {error}") from None
        row, column = divmod(index, len(LOADS))
        for key, seconds in found.items():
            result.single.setdefault(key, np.zeros(shape))[row, column] = seconds
        for key, seconds in differential.items():
            result.differential.setdefault(key, np.zeros(shape))[row, column] = seconds
        if index == 0:
            result.charge = charges
    return result


def run_arc(arc, extracted, corner, low, run_dir, input_low=None):
    """One arc's tables; the inputs swing down to input_low where it is given."""
    input_low = low if input_low is None else input_low
    text, vectors, files = arc_deck(arc, extracted, corner, input_low)
    spice.run(text, run_dir, timeout=TIME_LIMIT)
    result = read_arc(arc, run_dir, vectors, files, edges.Levels(low, corner.vcc), corner.name,
                      edges.Levels(input_low, corner.vcc))
    for names in files:
        for name in names.values():
            (Path(run_dir) / name).unlink()
    return result


# ---------------------------------------------------------------------------
# Cell views
# ---------------------------------------------------------------------------

def slowest(results, key, kind="single"):
    """Entry-wise greatest over side states, the slowest that a table allows."""
    tables = [getattr(result, kind)[key] for result in results]
    return np.maximum.reduce(tables)


def timing_groups(cell, results):
    """Liberty timing groups of one gate: each output from each input port."""
    groups = []
    for pin in inputs(cell):
        mine = [result for result in results if result.arc.pin == pin]
        positive = mine[0].arc.positive
        if any(result.arc.positive != positive for result in mine):
            raise CharError(f"{cell}: {pin} is not unate")
        for output in OUTPUTS:
            follows = positive == (output == "Y")
            tables = {
                "cell_rise":       slowest(mine, (output, "rise", "delay")),
                "cell_fall":       slowest(mine, (output, "fall", "delay")),
                "rise_transition": slowest(mine, (output, "rise", "transition")),
                "fall_transition": slowest(mine, (output, "fall", "transition")),
            }
            groups.append(liberty.Timing(output, pin, "positive_unate" if follows else "negative_unate", tables))
            groups.append(liberty.Timing(output, f"{pin}_N", "negative_unate" if follows else "positive_unate", tables))
    return groups


def capacitances(cell, results):
    found = {}
    for pin in inputs(cell):
        first = next(result for result in results if result.arc.pin == pin)
        for port in (pin, f"{pin}_N"):
            found[port] = (first.charge[(port, "rise")], first.charge[(port, "fall")])
    return found


def area(lef_dir, cell):
    macro = lef.read_macro(Path(lef_dir) / f"{cell}.lef")
    return macro.size[0] * macro.size[1]


def gate_view(cell, results, point, lef_dir, input_low=None):
    return liberty.Cell(
        name=cell,
        area=area(lef_dir, cell),
        low=point.low,
        power=point.power,
        inputs=capacitances(cell, results),
        outputs=dict(zip(OUTPUTS, EXPRESSIONS[cell])),
        timings=timing_groups(cell, results),
        max_capacitance=LOADS[-1],
        input_low=input_low,
    )


def crossing_rows(cell, results):
    """Single-ended and differential delays of each input and Y edge, side by side."""
    rows = []
    for pin in inputs(cell):
        mine = [result for result in results if result.arc.pin == pin]
        for y_sense in ("rise", "fall"):
            y_n_sense = "fall" if y_sense == "rise" else "rise"
            rows.append((cell, pin, "Y", y_sense, "single", slowest(mine, ("Y", y_sense, "delay"))))
            rows.append((cell, pin, "Y_N", y_n_sense, "single", slowest(mine, ("Y_N", y_n_sense, "delay"))))
            rows.append((cell, pin, "Y-Y_N", y_sense, "differential", slowest(mine, y_sense, "differential")))
    return rows


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def workers():
    """One worker for each core that this process may use, as nproc counts them."""
    return max(1, len(os.sched_getaffinity(0)))


def characterise(cells=GATES, corners=CORNERS, config="signoff/cml.toml", lef_dir="build/lef",
                 run_root="build/char", out_dir="build/lib", extracted=None, log=print):
    """Liberty and crossing tables of the gates at each corner."""
    began = clock.monotonic()
    run_root = Path(run_root)
    for cell in cells:
        if cell not in GATES:
            raise CharError(f"{cell} is no gate; buildcml char characterises {' '.join(GATES)}")
    drivers = [DRIVEN_BY[cell] for cell in cells if cell in DRIVEN_BY]
    needed = list(dict.fromkeys([*cells, *drivers]))
    if extracted is None:
        extracted = fanout.extract_cells([*needed, BIAS], config, run_root / "extracted", workers())
    corners = [kit.corner(name) for name in corners]
    count = workers()

    # operating points first, since each table drives its corner's swing
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = {(cell, corner.name): pool.submit(operating, cell, extracted, corner,
                                                  run_root / corner.name / cell / "op")
                for cell in needed for corner in corners}
        points = {key: job.result() for key, job in jobs.items()}

    def input_low(cell, corner_name):
        driver = DRIVEN_BY.get(cell)
        return points[(driver, corner_name)].low if driver else None

    # the longest tables go first
    work = sorted(((cell, corner, arc) for cell in cells for corner in corners for arc in arcs(cell)),
                  key=lambda item: -len(inputs(item[0])))
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = {(cell, corner.name, arc): pool.submit(run_arc, arc, extracted, corner,
                                                      points[(cell, corner.name)].low,
                                                      run_root / corner.name / cell / arc.name,
                                                      input_low(cell, corner.name))
                for cell, corner, arc in work}
        results = {key: job.result() for key, job in jobs.items()}

    written = []
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        views, rows = [], []
        for cell in cells:
            mine = [result for (name, where, _), result in results.items() if name == cell and where == corner.name]
            views.append(gate_view(cell, mine, points[(cell, corner.name)], lef_dir, input_low(cell, corner.name)))
            rows += crossing_rows(cell, mine)
        vb = float(np.mean([points[(cell, corner.name)].vb for cell in cells]))
        plain = [liberty.Plain(name, area(lef_dir, name), name == BIAS) for name in PLAIN]
        library = liberty.Library(f"cml_{corner.name}", corner.name, corner.vcc, corner.temp, vb,
                                  SLEWS, LOADS, views, plain)
        path = out / f"cml_{corner.name}.lib"
        path.write_text(liberty.render(library))
        crossings = out / f"cml_{corner.name}.crossing.csv"
        crossings.write_text(liberty.render_crossings(library, rows))
        written += [path, crossings]
    log(f"characterised {' '.join(cells)} at {' '.join(c.name for c in corners)} with {count} workers "
        f"in {clock.monotonic() - began:.0f} s")
    return written
