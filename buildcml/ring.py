# ---------------------------------------------------------------------------
# ring.py                     ring oscillator bench and measurement
# ---------------------------------------------------------------------------

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import fanout, kit, lef, measure, netlist, parasitics, spice
from buildcml.cells import FUNCTIONS, function_inputs
from buildcml.errors import BuildError
from buildcml.measure import MeasureError

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# The supplies and VB rise from 0 over RAMP, and the ring grows out of the
# small imbalance between the two nodes of each extracted pair. SETTLE
# leaves room for a start with several edges, which can take 500 ps to
# merge into one.
RAMP         = 100e-12
SETTLE       = 800e-12
STEP         = 0.25e-12
TD_LIMIT     = 4e-12      # slowest FO1 stage delay that a run is long enough for, scaled by the fanout
TIME_LIMIT   = 1800
TABLE        = "ring.txt"

# The sparse KLU solver runs an extracted ring about three times faster
# than the default one.
OPTIONS      = ".option klu"

SWING        = 0.30       # V, initial levels of a ring started with transitions
BIAS_GROUP   = 20         # gates served by one cml_bias
BIAS         = "cml_bias"
BLOCK        = "cml_ring17"
BLOCK_CELL   = "cml_buf_x1"
BLOCK_STAGES = 17
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")
BLOCK_PORTS  = ("Y", "Y_N", "VB", "VCC", "VEE")
OUTSIDE_LOAD = 50.0       # ohm, behind each DC block of the block's outputs

# ---------------------------------------------------------------------------
# Oscillation
# ---------------------------------------------------------------------------

MIN_PERIODS   = 4       # whole periods in the window, with one more for pairing
MIN_SWING     = 0.020   # V peak to peak, on every stage node
DECAY_LIMIT   = 0.02    # fall of the differential amplitude, first whole period to last
PERIOD_SPREAD = 0.005   # largest difference between the periods of two stages
MODE_SLACK    = 0.05    # largest distance of the loop phase from an odd number of half-turns


class UnsettledError(MeasureError):
    pass


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(time, values, level=0.0):
    """Every crossing of level, as times and senses (+1 rising, -1 falling)."""
    values = np.asarray(values, dtype=float)
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = values[index] - level, values[index + 1] - level
    times = time[index] + (-before / (after - before)) * (time[index + 1] - time[index])
    senses = np.where(above[index + 1], 1, -1)
    return times, senses


def following(launched, arrived, what):
    """Delay from each launched crossing to the next arrived one."""
    index = np.searchsorted(arrived, launched, side="right")
    if np.any(index >= len(arrived)):
        raise MeasureError(f"{what}: a crossing has no crossing after it on the next stage")
    return arrived[index] - launched


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RingResult:
    stages:       int
    oscillates:   bool
    reason:       str                    # why the ring does not oscillate
    swings:       tuple                  # (Y, Y_N) peak to peak of each stage, V
    power:        float = math.nan       # W from the ring supply, over every stage
    span:         tuple = ()             # whole periods measured, s
    period:       float = math.nan
    delays:       tuple = ()             # single-ended delay of each stage, from the previous output
    differential: float = math.nan       # mean differential delay
    growth:       float = math.nan       # differential amplitude, last whole period over first

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def td_f0(self):
        return self.period / (2 * self.stages)

    @property
    def td_direct(self):
        return float(np.mean(self.delays))

    @property
    def gap_pct(self):
        return 100 * abs(self.td_direct - self.td_f0) / self.td_f0

    @property
    def loop_phase(self):
        """Half-turns of phase around the ring: 1 in the normal mode, 3 in the next."""
        return 2 * self.stages * self.td_direct / self.period

    @property
    def mode(self):
        return 2 * round((self.loop_phase - 1) / 2) + 1 if self.oscillates else 0


def run_stop(stages, fanout_count, settle=SETTLE):
    """End of a run that holds enough whole periods at TD_LIMIT."""
    return settle + (MIN_PERIODS + 2) * 2 * stages * TD_LIMIT * fanout_count


def check_window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"window start {start:.4g} s is not before its stop {stop:.4g} s")
    if time[0] > start:
        raise MeasureError(f"table starts at {time[0]:.4g} s, after the window start {start:.4g} s")
    if time[-1] < stop:
        raise MeasureError(f"table ends at {time[-1]:.4g} s, before the window stop {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {np.count_nonzero(inside)} samples")
    return inside


def period_amplitudes(time, difference, rising):
    """Peak to peak of the differential voltage in each whole period."""
    amplitudes = []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = (time >= first) & (time <= last)
        amplitudes.append(float(np.ptp(difference[inside])) if np.any(inside) else 0.0)
    return amplitudes


def joint_delays(time, waves, count, levels=None):
    """Mean delay from each wave's crossings to the next crossing of the following wave, whatever its sense."""
    found = []
    for number, wave in enumerate(waves):
        level = 0.0 if levels is None else levels[number]
        found.append(crossings(time, wave, level)[0])
    delays = []
    for number, launched in enumerate(found):
        if len(launched) < count:
            raise UnsettledError(f"stage {number + 1}: {len(launched)} crossings in the window, expected {count}")
        arrived = found[(number + 1) % len(found)]
        delays.append(float(np.mean(following(launched[:count], arrived, f"stage {number + 1}"))))
    return np.array(delays)


def measure_ring(time, stages, start, stop, supply=None, least_swing=MIN_SWING):
    """Oscillation, period and stage delays of a ring between start and stop.

    stages holds the (Y, Y_N) waveforms of every stage in ring order, stage
    k driving stage k + 1 and the last driving the first. supply is the
    (voltage, current) of the source that feeds the ring stages alone, with
    ngspice's sense of current. A stage node that swings less than
    least_swing makes the ring still.
    """
    time = np.asarray(time, dtype=float)
    if len(stages) < 3:
        raise MeasureError(f"a ring needs at least 3 stages, got {len(stages)}")
    for number, pair in enumerate(stages, start=1):
        if len(pair) != 2 or any(np.shape(wave) != time.shape for wave in pair):
            raise MeasureError(f"stage {number}: expected two waveforms of {len(time)} samples")
    inside = check_window(time, start, stop)
    window = time[inside]
    trues = [np.asarray(pair[0], dtype=float)[inside] for pair in stages]
    complements = [np.asarray(pair[1], dtype=float)[inside] for pair in stages]
    differences = [true - complement for true, complement in zip(trues, complements)]

    def swings_over(mask):
        return tuple((float(np.ptp(true[mask])), float(np.ptp(complement[mask])))
                     for true, complement in zip(trues, complements))

    def still(reason):
        power = mean_power(time, supply, start, stop) if supply is not None else math.nan
        return RingResult(len(stages), False, reason, swings_over(slice(None)), power)

    # sustained, over enough whole periods and above the least swing
    least = min(min(pair) for pair in swings_over(slice(None)))
    if least < least_swing:
        return still(f"a stage node swings {least * 1e3:.1f} mV, under {least_swing * 1e3:.0f} mV")
    risings = []
    growth = math.inf
    for number, difference in enumerate(differences, start=1):
        times, senses = crossings(window, difference)
        rising = times[senses > 0]
        if len(rising) < 2:
            return still(f"stage {number} makes no whole period in the window")
        amplitudes = period_amplitudes(window, difference, rising)
        growth = min(growth, amplitudes[-1] / amplitudes[0])
        risings.append(rising)
    if growth < 1 - DECAY_LIMIT:
        return still(f"the differential amplitude falls to {growth * 100:.1f}% over the window")
    fewest = min(len(rising) for rising in risings) - 1
    if fewest < MIN_PERIODS + 1:
        raise UnsettledError(f"window holds {fewest} whole periods of a stage, under {MIN_PERIODS + 1}: "
                             "the run is too short for this ring")

    period = common_period([(rising[-1] - rising[0]) / (len(rising) - 1) for rising in risings])
    whole = int((stop - start) / period) - 1
    if whole < MIN_PERIODS:
        raise UnsettledError(f"window holds {whole} whole periods with one to spare, under {MIN_PERIODS}")

    # Every node gives the same number of crossings, as many rising as
    # falling, so that each joint and each edge weighs the same in the mean.
    count = 2 * whole
    joints = np.zeros(len(stages))
    for waves in (trues, complements):
        levels = [(float(np.max(wave)) + float(np.min(wave))) / 2 for wave in waves]
        joints += joint_delays(window, waves, count, levels) / 2
    delays = np.roll(joints, 1)
    differential = float(np.mean(joint_delays(window, differences, count)))

    span = (float(risings[0][0]), float(risings[0][0] + whole * period))
    power = mean_power(time, supply, *span) if supply is not None else math.nan
    result = RingResult(len(stages), True, "", swings_over((window >= span[0]) & (window <= span[1])), power,
                        span, period, tuple(float(delay) for delay in delays), differential, growth)
    check_mode(result)
    return result


def single_ended(time, waves, start, stop):
    """Stage pairs for measure_ring from one waveform a stage, each paired with its mirror about its own middle.

    The mirror crosses the middle with the wave, so the single-ended and the
    differential crossings are those of the wave itself.
    """
    time = np.asarray(time, dtype=float)
    inside = check_window(time, start, stop)
    pairs = []
    for number, wave in enumerate(waves, start=1):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"stage {number}: {wave.size} samples against {time.size} times")
        middle = (float(np.max(wave[inside])) + float(np.min(wave[inside]))) / 2
        pairs.append((wave, 2 * middle - wave))
    return pairs


def common_period(periods):
    """Mean period of the stages, which must agree."""
    period = float(np.mean(periods))
    spread = (max(periods) - min(periods)) / period
    if spread > PERIOD_SPREAD:
        raise UnsettledError(f"stage periods differ by {spread * 100:.2f}%: the ring has not settled")
    return period


def check_mode(result):
    if abs(result.loop_phase - result.mode) > MODE_SLACK:
        raise UnsettledError(f"the loop phase is {result.loop_phase:.3f} half-turns, not an odd number: "
                             "the ring has not settled")


def mean_power(time, supply, start, stop):
    """Mean power from a (voltage, current) supply between start and stop."""
    return measure.supply_power(time, *supply, start, stop)


def figures(result, layout=False):
    """Figures of a ring as name = value; a still ring has no period or delay."""
    found = {"oscillates": 1 if result.oscillates else 0}
    if result.oscillates:
        found.update({
            "f0_ghz":          result.frequency * 1e-9,
            "td_f0_ps":        result.td_f0 * 1e12,
            "td_direct_ps":    result.td_direct * 1e12,
            "td_diff_ps":      result.differential * 1e12,
            "method_gap_pct":  result.gap_pct,
            "mode":            result.mode,
            "td_stage_min_ps": min(result.delays) * 1e12,
            "td_stage_max_ps": max(result.delays) * 1e12,
            "growth_pct":      (result.growth - 1) * 100,
        })
    found["swing_min_mV"] = min(min(pair) for pair in result.swings) * 1e3
    found["swing_max_mV"] = max(max(pair) for pair in result.swings) * 1e3
    if math.isfinite(result.power):
        if layout:
            found["power_mW"] = result.power * 1e3
        else:
            found["power_per_stage_mW"] = result.power / result.stages * 1e3
    return found


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    cell:       str
    stages:     int
    fanout:     int
    header:     tuple
    netlist:    Path            # extracted stage cell, or the block with layout
    ports:      tuple           # port order of that netlist's subcircuit
    wire:       fanout.Wire = None
    crossed:    fanout.Wire = None
    bias:       Path = None     # extracted cml_bias; None with an ideal VB
    bias_ports: tuple = ()
    vb:         float = None
    layout:     bool = False
    blocks:     tuple = ()      # DC-block voltages on the block's Y and Y_N

    def node(self, number, complement=False):
        name = f"s{number}_n" if complement else f"s{number}"
        return f"xring.{name}" if self.layout else name

    def stage_vectors(self):
        return [(f"v({self.node(number)})", f"v({self.node(number, True)})") for number in range(1, self.stages + 1)]

    def vectors(self):
        names = [name for pair in self.stage_vectors() for name in pair]
        return names + ["v(vcc)", "i(vvcc)"] + (["v(yo)", "v(yo_n)"] if self.layout else [])

    @property
    def gates(self):
        return self.stages * self.fanout

    @property
    def bias_cells(self):
        if self.bias is None:
            return 0
        return 1 if self.layout else max(1, math.ceil(self.gates / BIAS_GROUP))


def supply(name, plus, minus, value, ramped):
    if ramped:
        return f"V{name} {plus} {minus} pwl(0 0 {RAMP * 1e12:g}p {value})"
    return f"V{name} {plus} {minus} {value}"


def connect(ports, nets, cell):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BuildError(f"{cell}: ports {' '.join(missing)} have no net in the ring")
    return " ".join(nets[port] for port in ports)


def stage_lines(bench):
    lines = []
    last = bench.stages
    for number in range(1, last + 1):
        nets = {"A": f"in{number}", "A_N": f"in{number}_n", "Y": f"s{number}", "Y_N": f"s{number}_n",
                "VB": "vb", "VCC": "vcc", "VEE": "0"}
        lines.append(f"xs{number} {connect(bench.ports, nets, bench.cell)} {bench.cell}")

        # The last joint is exchanged (Y to A_N, Y_N to A), which closes an
        # inverting loop of non-inverting stages.
        if number == last:
            pairs, wire = (("s{0}", "in1_n"), ("s{0}_n", "in1")), bench.crossed
        else:
            pairs, wire = (("s{0}", "in{1}"), ("s{0}_n", "in{1}_n")), bench.wire
        for start, end in pairs:
            start, end = start.format(number, number + 1), end.format(number, number + 1)
            lines += fanout.wire_lines(start, start, end, wire)

        for dummy in range(1, bench.fanout):
            label = f"{number}_{dummy}"
            lines += fanout.wire_lines(f"l{label}", f"s{number}", f"l{label}", bench.wire)
            lines += fanout.wire_lines(f"l{label}n", f"s{number}_n", f"l{label}_n", bench.wire)
            nets = {"A": f"l{label}", "A_N": f"l{label}_n", "Y": f"o{label}", "Y_N": f"o{label}_n",
                    "VB": "vb", "VCC": "vccd", "VEE": "0"}
            lines.append(f"xd{label} {connect(bench.ports, nets, bench.cell)} {bench.cell}")
        lines.append("")
    return lines


def block_lines(bench, ramped, loaded=True):
    nets = {"Y": "y", "Y_N": "y_n", "VB": "vb", "VCC": "vcc", "VEE": "0"}
    lines = [f"xring {connect(bench.ports, nets, BLOCK)} {BLOCK}"]
    if not loaded:
        return lines

    # Each output reaches a grounded 50 ohm through an ideal DC block, a
    # source held at the output's balanced operating-point level. A large
    # capacitor would ring at the start with the trapezoidal method.
    levels = bench.blocks or (0.0, 0.0)
    for (pad, load), level in zip((("y", "yo"), ("y_n", "yo_n")), levels):
        lines.append(supply(f"blk{pad}", pad, load, f"{level:.6g}", ramped))
        lines.append(f"Rload{pad} {load} 0 {OUTSIDE_LOAD:g}")
    return lines


def initial_levels(stages, transitions):
    """Logic level of each stage output with the given odd number of transitions in the ring."""
    if transitions < 1 or transitions % 2 == 0 or transitions > stages:
        raise BuildError(f"a ring of {stages} stages holds an odd number of transitions up to {stages}, "
                         f"not {transitions}")
    # Edges sit after stages round(i n / t) and at the exchanged joint,
    # where equal levels on both sides make a transition.
    bounds = {round(index * stages / transitions) for index in range(1, transitions)}
    level, levels = 1, []
    for number in range(1, stages + 1):
        levels.append(level)
        if number in bounds:
            level = 1 - level
    return levels


def circuit(bench, ramped, loaded=True):
    title = BLOCK if bench.layout else f"{bench.cell} ring of {bench.stages} stages at FO{bench.fanout}"
    lines = [f"* {title}", *bench.header, OPTIONS, f".include {Path(bench.netlist).resolve()}"]
    if bench.bias is not None and Path(bench.bias).resolve() != Path(bench.netlist).resolve():
        lines.append(f".include {Path(bench.bias).resolve()}")
    lines.append("")

    # ring, dummy loads and bias cells each on a supply of their own
    lines.append(supply("vcc", "vcc", "0", "{vdd}", ramped))
    if bench.fanout > 1:
        lines.append(supply("vccd", "vccd", "0", "{vdd}", ramped))
    if bench.bias is None:
        lines.append(supply("vb", "vb", "0", f"{bench.vb:.6g}", ramped))
    else:
        lines.append(supply("vccb", "vccb", "0", "{vdd}", ramped))
        nets = {"VB": "vb", "VCC": "vccb", "VEE": "0"}
        for number in range(1, bench.bias_cells + 1):
            lines.append(f"xbias{number} {connect(bench.bias_ports, nets, BIAS)} {BIAS}")
    lines.append("")
    return lines + (block_lines(bench, ramped, loaded) if bench.layout else stage_lines(bench))


def deck(bench, stop, transitions=None, extra=(), probes=(), step=STEP):
    """The ring from rest with ramped supplies, or started with transitions and steady supplies."""
    ramped = transitions is None
    lines = circuit(bench, ramped)
    if not ramped:
        # Without uic every piece of an extracted net follows its main node.
        high, low = "{vdd}", f"{{vdd-{SWING}}}"
        values = []
        for number, level in enumerate(initial_levels(bench.stages, transitions), start=1):
            true, complement = (high, low) if level else (low, high)
            values += [f"v({bench.node(number)})={true}", f"v({bench.node(number, True)})={complement}"]
        lines.append(".ic " + " ".join(values))

    vectors = bench.vectors() + list(probes)
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {step * 1e12:g}p {stop * 1e12:g}p",
        *extra,
        f"wrdata {TABLE} {' '.join(vectors)}",
    ]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end"]) + "\n", vectors


def operating_deck(bench):
    """Balanced operating point of the block's outputs with no outside load, for the DC blocks."""
    lines = circuit(bench, ramped=False, loaded=False)
    names = {"block_y": "v(y)", "block_y_n": "v(y_n)"}
    control = ["op", *(f"let {name} = {value}" for name, value in names.items()),
               *(f"print {name}" for name in names)]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end"]) + "\n", list(names)


# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

def check_cell(cell):
    """A ring stage must be a buffer: one input pair that Y follows."""
    try:
        pins = function_inputs(cell)
    except BuildError:
        raise BuildError(f"{cell} has no logic function, so it cannot be a ring stage") from None
    if pins != ["A"] or FUNCTIONS[cell](A=0) != 0 or FUNCTIONS[cell](A=1) != 1:
        raise BuildError(f"{cell} is not a buffer (Y = A on one input pair), so it cannot be a ring stage")


def check_request(cell, stages, fanout_count, vb, layout, vdd):
    check_cell(cell)
    if layout:
        if cell != BLOCK_CELL:
            raise BuildError(f"{BLOCK} holds {BLOCK_CELL} stages, not {cell}")
        if stages != BLOCK_STAGES or fanout_count != 1:
            raise BuildError(f"{BLOCK} is a ring of {BLOCK_STAGES} stages at FO1, not {stages} at FO{fanout_count}")
    if stages < 3:
        raise BuildError(f"a ring needs at least 3 stages, not {stages}")
    if fanout_count < 1:
        raise BuildError(f"fanout must be 1 or more, not {fanout_count}")
    if vb is not None and not 0 < vb < vdd:
        raise BuildError(f"VB of {vb:g} V lies outside 0 to VCC ({vdd:g} V)")


def subckt_ports(path, name):
    """Port order of a subcircuit in a netlist; fails when it is absent."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no such netlist")
    try:
        found = netlist.numbered_statements(path.read_text())
    except BuildError as error:
        raise BuildError(f"{path}: {error}") from None
    for _, statement in found:
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return tuple(words[2:])
    raise BuildError(f"{path}: no .subckt {name}")


def bench_for(cell, stages, fanout_count, header, cell_netlist, bias_netlist=None, vb=None, layout=False,
              macro=None, tech_lef=None):
    """A ring of extracted cells joined as in an abutted row, or the extracted block."""
    if (bias_netlist is None) == (vb is None):
        raise BuildError("VB comes from either a cml_bias netlist or an ideal source, one of the two")
    name = BLOCK if layout else cell
    ports = subckt_ports(cell_netlist, name)
    expected = BLOCK_PORTS if layout else BUFFER_PORTS
    if sorted(ports) != sorted(expected):
        raise BuildError(f"{cell_netlist}: {name} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    bias_ports = subckt_ports(bias_netlist, BIAS) if bias_netlist is not None else ()

    wire = crossed = None
    if not layout:
        shape = lef.read_macro(macro)
        wire = fanout.joining_wire(shape, tech_lef)
        crossed = fanout.joining_wire(shape, tech_lef, fanout.EXCHANGED_PAIRS)
    return Bench(name, stages, fanout_count, tuple(header), Path(cell_netlist), ports, wire, crossed,
                 Path(bias_netlist) if bias_netlist is not None else None, bias_ports, vb, layout)


def tail_device(path, name):
    """First npn13G2 of Nx = 1 with its base on VB, by its name in the netlist."""
    extracted = parasitics.read_extracted(path)
    if extracted.name.lower() != name.lower():
        raise BuildError(f"{path}: holds {extracted.name}, not {name}")
    for device in extracted.devices:
        if device.model == "npn13g2" and parasitics.owner(extracted, device.nodes[1]) == "VB" \
                and device.params.get("nx", "1") == "1":
            return device.name.lower()
    raise BuildError(f"{path}: {name} has no npn13G2 of Nx = 1 with its base on VB")


def tail_probe(bench):
    """Collector current of one tail: stage 1's in a netlist ring, the first found in the block."""
    instance = "xring" if bench.layout else "xs1"
    return f"@q.{instance}.{tail_device(bench.netlist, bench.cell)}.qnpn13g2[ic]"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    result:   RingResult
    figures:  dict
    tail:     float = math.nan      # A, mean collector current of the probed tail
    obuf:     float = math.nan      # V, smaller output swing into the outside 50 ohm


def block_levels(bench, run_dir):
    text, names = operating_deck(bench)
    found = spice.measure(text, Path(run_dir) / "op", names, timeout=TIME_LIMIT)
    return tuple(found[name] for name in names)


def measure_stages(table, bench, settle, stop):
    stages = [(table[true], table[complement]) for true, complement in bench.stage_vectors()]
    return measure_ring(table["time"], stages, settle, stop, (table["v(vcc)"], table["i(vvcc)"]))


def measure_table(path, bench, settle, stop, probes=()):
    """The ring figures from a table that deck's wrdata wrote; returns them with the table."""
    table = measure.read_table(path, bench.vectors() + list(probes))
    return measure_stages(table, bench, settle, stop), table


def window_mean(table, name, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return float(np.mean(table[name][inside]))


def simulate(bench, run_dir, transitions=None, settle=SETTLE, stop=None, tail=False, extra=(), step=STEP):
    """One transient of the ring and its figures; returns the Run and the ngspice output."""
    run_dir = Path(run_dir)
    stop = run_stop(bench.stages, bench.fanout, settle) if stop is None else stop
    if bench.layout and not bench.blocks:
        bench = dataclasses.replace(bench, blocks=block_levels(bench, run_dir))
    probes = (tail_probe(bench),) if tail else ()
    text, _ = deck(bench, stop, transitions, extra, probes, step)
    output = spice.run(text, run_dir, timeout=TIME_LIMIT)
    table = measure.read_table(run_dir / TABLE, bench.vectors() + list(probes))
    try:
        result = measure_stages(table, bench, settle, stop)
    except UnsettledError as error:
        # the sweep still reports the tail current of an unsettled ring
        error.tail = window_mean(table, probes[0], settle, stop) if tail else math.nan
        raise
    found = figures(result, bench.layout)
    span = result.span or (settle, stop)

    current = math.nan
    if tail:
        current = window_mean(table, probes[0], *span)
        found["tail_mA"] = current * 1e3
    swing = math.nan
    if bench.layout:
        inside = (table["time"] >= span[0]) & (table["time"] <= span[1])
        swing = min(float(np.ptp(table[name][inside])) for name in ("v(yo)", "v(yo_n)"))
        found["obuf_swing"] = swing
    return Run(result, found, current, swing), output


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Request:
    cell:      str
    stages:    int
    fanout:    int
    corner:    object           # kit.Corner
    vb:        float = None     # ideal VB source instead of cml_bias
    layout:    bool = False
    extracted: Path = None      # folder of extracted netlists instead of signoff extract
    config:    Path = Path("signoff/cml.toml")
    gds:       Path = Path("build/gds")
    lef:       Path = Path("build/lef")

    @property
    def name(self):
        return BLOCK if self.layout else self.cell

    @property
    def base(self):
        if self.layout:
            return f"{BLOCK}_{self.corner.name}"
        return f"{self.cell}_{self.stages}_fo{self.fanout}_{self.corner.name}"

    @property
    def label(self):
        return self.base if self.vb is None else f"{self.base}_vb{self.vb:g}"


def require(path, what):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{what}: no {path}")
    return path


def sources(request):
    """Every file that the request reads, checked before any tool starts."""
    request_cells = [request.name] + ([BIAS] if request.vb is None else [])
    check_request(request.cell, request.stages, request.fanout, request.vb, request.layout, request.corner.vcc)

    found = {}
    if not request.layout:
        found["lef"] = require(Path(request.lef) / f"{request.cell}.lef", f"{request.cell} LEF")
        found["tech_lef"] = require(kit.tech_lef(), "technology LEF")
    for name in request_cells:
        if request.extracted is not None:
            path = Path(request.extracted) / f"{name}.spice"
        else:
            path = Path(request.gds) / f"{name}.gds"
            require(request.config, "signoff configuration")
        if not path.is_file():
            if name == BLOCK:
                raise BuildError(f"{BLOCK} is not built: no {path}")
            raise BuildError(f"{name}: no {path}")
        found[name] = path
    return found


def prepare(request, run_dir, header=None):
    """Extract what the request needs, unless given, and build its bench."""
    found = sources(request)
    names = [request.name] + ([BIAS] if request.vb is None else [])
    if request.extracted is None:
        folder = fanout.extract_cells(names, request.config, Path(run_dir) / "extracted")
        paths = {name: folder / f"{name}.spice" for name in names}
    else:
        paths = {name: found[name] for name in names}
    if header is None:
        header = fanout.corner_header(request.corner.name, temp=request.corner.temp, vcc=request.corner.vcc)
    return bench_for(request.cell, request.stages, request.fanout, header, paths[request.name],
                     paths.get(BIAS), request.vb, request.layout, found.get("lef"), found.get("tech_lef"))


def report_lines(request, bench, run, settle=SETTLE, stop=None):
    corner = request.corner
    result = run.result
    stop = run_stop(bench.stages, bench.fanout, settle) if stop is None else stop
    lines = []
    if bench.layout:
        lines.append(f"{BLOCK} at {corner.name}: VCC {corner.vcc:.3f} V, {corner.temp:g} C")
    else:
        lines.append(f"{bench.cell} ring of {bench.stages} stages at FO{bench.fanout}, {corner.name}: "
                     f"VCC {corner.vcc:.3f} V, {corner.temp:g} C")
    lines.append(f"netlist {bench.netlist}")
    if bench.bias is None:
        lines.append(f"VB {bench.vb:g} V from an ideal source")
    else:
        lines.append(f"VB from {bench.bias_cells} cml_bias on a supply of their own")
    if bench.fanout > 1:
        lines.append(f"{bench.fanout - 1} dummy load{'s' if bench.fanout > 2 else ''} on every stage, "
                     "on a supply of their own")
    lines.append(f"supplies ramp from 0 in {RAMP * 1e12:g} ps; measured from {settle * 1e12:g} "
                 f"to {stop * 1e12:g} ps, step {STEP * 1e12:g} ps")
    lines.append("")

    rows = [
        ("oscillates",                  "oscillates",         "{:.0f}"),
        ("f0, GHz",                     "f0_ghz",             "{:.4f}"),
        ("Td from f0, ps",              "td_f0_ps",           "{:.4f}"),
        ("Td measured, ps",             "td_direct_ps",       "{:.4f}"),
        ("gap, %",                      "method_gap_pct",     "{:.3f}"),
        ("Td differential, ps",         "td_diff_ps",         "{:.4f}"),
        ("mode",                        "mode",               "{:.0f}"),
        ("stage Td least, ps",          "td_stage_min_ps",    "{:.4f}"),
        ("stage Td most, ps",           "td_stage_max_ps",    "{:.4f}"),
        ("amplitude change, %",         "growth_pct",         "{:.3f}"),
        ("swing least, mV",             "swing_min_mV",       "{:.1f}"),
        ("swing most, mV",              "swing_max_mV",       "{:.1f}"),
        ("power per stage, mW",         "power_per_stage_mW", "{:.3f}"),
        ("block power, mW",             "power_mW",           "{:.3f}"),
        ("obuf swing, V",               "obuf_swing",         "{:.4f}"),
    ]
    lines.append(f"{'figure':26s} {'name':20s} {'value':>10s}")
    for label, name, form in rows:
        if name in run.figures:
            lines.append(f"{label:26s} {name:20s} {form.format(run.figures[name]):>10s}")
    if not result.oscillates:
        lines += ["", f"no oscillation: {result.reason}"]
        return lines

    lines += ["", "Td of a stage runs from the previous stage's output to its own, each node at its own 50% level;",
              f"stage {bench.stages} drives stage 1 through the exchanged joint.", "",
              f"{'stage':>5s} {'Td, ps':>10s} {'swing Y, mV':>12s} {'swing Y_N, mV':>14s}"]
    for number, (delay, (true, complement)) in enumerate(zip(result.delays, result.swings), start=1):
        lines.append(f"{number:5d} {delay * 1e12:10.4f} {true * 1e3:12.1f} {complement * 1e3:14.1f}")
    return lines


def signoff_bench(request, netlist_path, header, run_dir):
    """The bench on the netlist that signoff hands over, with cml_bias from it or extracted beside it."""
    check_request(request.cell, request.stages, request.fanout, request.vb, request.layout, request.corner.vcc)
    netlist_path = Path(netlist_path)
    bias = None
    if request.vb is None:
        try:
            subckt_ports(netlist_path, BIAS)
            bias = netlist_path
        except BuildError:
            bias = fanout.extract(BIAS, request.config, run_dir)
    lef_path = tech = None
    if not request.layout:
        lef_path = require(Path(request.lef) / f"{request.cell}.lef", f"{request.cell} LEF")
        tech = require(kit.tech_lef(), "technology LEF")
    return bench_for(request.cell, request.stages, request.fanout, header, netlist_path, bias, request.vb,
                     request.layout, lef_path, tech)
