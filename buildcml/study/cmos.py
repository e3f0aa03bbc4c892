# ---------------------------------------------------------------------------
# cmos.py                     sg13g2_inv_1 and sg13g2_and2_1 rings
# ---------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from buildcml import kit, measure, ring, spice
from buildcml.study import StudyError, npn, require_agreement

STAGES      = 17
TEMPERATURE = 27
CORNER      = "mos_tt"
TIME_LIMIT  = 600
WORKERS     = 3

# tran print step and largest internal step, s
STEP = 1e-12

# A ring is taken to oscillate only with a swing of most of the supply.
LEAST_SWING_SHARE = 0.8

NOMINAL = re.compile(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", re.MULTILINE)


def nominal_supply(liberty=None):
    """nom_voltage of the kit's typical standard-cell Liberty."""
    path = Path(liberty) if liberty else kit.stdcell_liberty()
    if not path.is_file():
        raise StudyError(f"{path}: no standard-cell Liberty")
    found = NOMINAL.findall(path.read_text())
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} nom_voltage lines, expected one")
    try:
        volts = float(found[0])
    except ValueError:
        raise StudyError(f"{path}: nom_voltage '{found[0]}' is not a number") from None
    if not volts > 0:
        raise StudyError(f"{path}: nom_voltage {volts:g} is not positive")
    return volts


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name:      str
    title:     str
    start:     float      # s, start of the measured window, after start-up
    stop:      float      # s, run length
    stages:    tuple      # output node of each ring stage, in ring order
    supplies:  tuple      # (source, stages it feeds)
    body:      tuple      # instance and source lines


def header(title, supply):
    return [
        f"* {title}",
        kit.mos_lib_line(CORNER),
        f".temp {TEMPERATURE}",
        f".include {kit.stdcell_spice()}",
        f".param vdd={supply:g}",
        "",
    ]


# Each run holds a start-up period before the window and, at mos_tt
# (T = 0.90 ns and 2.34 ns), the six whole periods with margin that the
# ring measurement asks for. A slower ring is refused as too short, not
# cut short.
def inverter_ring():
    nodes = tuple(f"n{index}" for index in range(STAGES))
    body = ["Vdd vdd 0 {vdd}"]
    body += [f"x{index} n{index} n{(index - 1) % STAGES} vdd 0 sg13g2_inv_1" for index in range(STAGES)]
    return Bench("inv", f"{STAGES}-stage ring of sg13g2_inv_1", 1e-9, 7.5e-9, nodes,
                 (("vdd", STAGES),), tuple(body))


def and_ring():
    """17 sg13g2_and2_1 on A, B held high, closed through one sg13g2_inv_1 on a supply of its own."""
    nodes = tuple(f"n{index}" for index in range(STAGES + 1))
    body = ["Vdd vdd 0 {vdd}", "Vinv vinv 0 {vdd}", f"xinv n0 n{STAGES} vinv 0 sg13g2_inv_1"]
    body += [f"x{index} n{index} n{index - 1} vdd vdd 0 sg13g2_and2_1" for index in range(1, STAGES + 1)]
    return Bench("and2", f"{STAGES} sg13g2_and2_1 closed through one sg13g2_inv_1", 2.5e-9, 19e-9, nodes,
                 (("vdd", STAGES), ("vinv", 1)), tuple(body))


def ring_vectors(bench):
    return [f"v({node})" for node in bench.stages] + [f"i({source})" for source, _ in bench.supplies]


def ring_deck(bench, supply, table):
    # The first node starts at 0 V, which the operating point holds and then
    # releases, so that the ring does not sit at its balance point.
    vectors = ring_vectors(bench)
    lines = header(bench.title, supply) + list(bench.body) + [f".ic v({bench.stages[0]})=0", ""]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP * 1e12:g}p {bench.stop * 1e9:g}n 0 {STEP * 1e12:g}p",
        f"wrdata {table} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


# One inverter between two others, on a supply of its own and driven
# through them by a slow pulse, for the stage delay and the energy of a
# cycle outside the ring.
CHAIN_EDGES = (100e-12, 600e-12)
CHAIN_STOP  = 1.1e-9
CHAIN_RAMP  = 20e-12


def chain_deck(supply, table):
    rise, fall = CHAIN_EDGES
    points = [(0, "0"), (rise, "0"), (rise + CHAIN_RAMP, "{vdd}"), (fall, "{vdd}"), (fall + CHAIN_RAMP, "0")]
    source = " ".join(f"{time * 1e12:g}p {value}" for time, value in points)
    lines = header("sg13g2_inv_1 between two of its own", supply) + [
        "Vdd vdd 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        f"Vin in 0 pwl({source})",
        "x1 a in vdd 0 sg13g2_inv_1",
        "x2 b a vdd 0 sg13g2_inv_1",
        "xdut c b vdut 0 sg13g2_inv_1",
        "x3 d c vdd 0 sg13g2_inv_1",
        "x4 e d vdd 0 sg13g2_inv_1",
        "",
    ]
    vectors = ["v(b)", "v(c)", "i(vdut)"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP * 1e12:g}p {CHAIN_STOP * 1e9:g}n 0 {STEP * 1e12:g}p",
        f"wrdata {table} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RingResult:
    bench:   Bench
    figures: object       # ring.RingResult
    power:   dict         # source -> W for each stage it feeds


def read_ring(bench, path, supply):
    """The CML ring's measurement on one node a stage, each read at its own 50% level."""
    table = measure.read_table(path, ring_vectors(bench))
    time = table["time"]
    stages = ring.single_ended(time, [table[f"v({node})"] for node in bench.stages], bench.start, bench.stop)
    figures = ring.measure_ring(time, stages, bench.start, bench.stop, least_swing=LEAST_SWING_SHARE * supply)
    if not figures.oscillates:
        return RingResult(bench, figures, {})

    level = np.full_like(time, supply)
    power = {source: measure.supply_power(time, level, table[f"i({source})"], *figures.span) / count
             for source, count in bench.supplies}
    return RingResult(bench, figures, power)


@dataclass(frozen=True)
class ChainResult:
    delay:  float     # s, mean of the output fall and rise
    energy: float     # J drawn by the inverter over one input cycle


def read_chain(path, supply):
    table = measure.read_table(path, ["v(b)", "v(c)", "i(vdut)"])
    time = table["time"]
    level = supply / 2
    rise, fall = CHAIN_EDGES
    delays = []
    for start, stop, sense in ((rise, fall, "rise"), (fall, CHAIN_STOP, "fall")):
        launched = measure.crossing(time, table["v(b)"], level, sense, start, stop)
        output = "fall" if sense == "rise" else "rise"
        delays.append(measure.crossing(time, table["v(c)"], level, output, launched, stop) - launched)

    # the cycle runs from before the first edge to the end, both edges settled
    start = rise / 2
    power = measure.supply_power(time, np.full_like(time, supply), table["i(vdut)"], start, CHAIN_STOP)
    return ChainResult(sum(delays) / 2, power * (CHAIN_STOP - start))


@dataclass(frozen=True)
class Context:
    supply:   float
    inverter: RingResult
    gate:     RingResult
    chain:    ChainResult
    cml:      npn.WorkingPoint    # cml_buf_x1, the CML stage set beside the rings
    point:    npn.Point

    def figures(self):
        """Figures as name = value; a ring that does not oscillate gives 0 and no delay."""
        found = {"vdd_V": self.supply, "cml_power_mW": self.cml.power * 1e3}
        for key, result in (("inv", self.inverter), ("and2", self.gate)):
            found[f"{key}_oscillates"] = 1 if result.figures.oscillates else 0
            found[f"{key}_f0_MHz"] = result.figures.frequency / 1e6 if result.figures.oscillates else 0.0
        if not (self.inverter.figures.oscillates and self.gate.figures.oscillates):
            return found

        inverter = self.inverter.figures
        found["inv_td_f0_ps"] = inverter.td_f0 * 1e12
        found["inv_td_measured_ps"] = inverter.td_direct * 1e12
        found["inv_power_uW"] = self.inverter.power["vdd"] * 1e6

        gate = self.gate.figures
        closing = gate.delays[0]
        found["and2_inv_td_ps"] = closing * 1e12
        found["and2_td_f0_ps"] = (1 / (2 * gate.frequency) - closing) / STAGES * 1e12
        found["and2_td_measured_ps"] = sum(gate.delays[1:]) / STAGES * 1e12
        found["and2_power_uW"] = self.gate.power["vdd"] * 1e6

        found["chain_td_ps"] = self.chain.delay * 1e12
        found["chain_power_uW"] = self.chain.energy * inverter.frequency * 1e6
        return found

    def check(self):
        """Inverter ring figures against the chain, a second simulation."""
        for result in (self.inverter, self.gate):
            if not result.figures.oscillates:
                raise StudyError(f"{result.bench.title} does not oscillate: {result.figures.reason}")
        found = self.figures()
        return {
            "td": require_agreement("inverter delay", found["chain_td_ps"], found["inv_td_measured_ps"]),
            "power": require_agreement("inverter power", found["chain_power_uW"], found["inv_power_uW"]),
        }


def run_ring(bench, supply, folder):
    text, _ = ring_deck(bench, supply, "ring.txt")
    spice.run(text, folder, timeout=TIME_LIMIT)
    return read_ring(bench, Path(folder) / "ring.txt", supply)


def run_chain(supply, folder):
    text, _ = chain_deck(supply, "chain.txt")
    spice.run(text, folder, timeout=TIME_LIMIT)
    return read_chain(Path(folder) / "chain.txt", supply)


def run(run_root, point, netlist, liberty=None):
    """Both rings, the chain and the power of cml_buf_x1 in netlist at point."""
    run_root = Path(run_root)
    supply = nominal_supply(liberty)
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist}: no netlist of cml_buf_x1")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        inverter = pool.submit(run_ring, inverter_ring(), supply, run_root / "inv")
        gate = pool.submit(run_ring, and_ring(), supply, run_root / "and2")
        single = pool.submit(run_chain, supply, run_root / "chain")
        cml = pool.submit(npn.working_point, point, netlist, run_root / "cml")
        return Context(supply, inverter.result(), gate.result(), single.result(), cml.result(), point)
