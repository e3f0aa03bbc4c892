# ---------------------------------------------------------------------------
# sweep.py                    tail-current sweep for the ring's mode jump
# ---------------------------------------------------------------------------

import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from buildcml import parasitics, ring
from buildcml.cells import StageParams
from buildcml.errors import BuildError

# ---------------------------------------------------------------------------
# Grid and runs
# ---------------------------------------------------------------------------

# VB from 0.88 to 1.18 V spans about 0.3 to 1.6 mA of tail current at typ,
# from below the point where the ring stops to above the nominal 1.5 mA.
GRID     = (0.88, 0.94, 1.00, 1.06, 1.12, 1.18)
STEPS    = 4
STARTS   = (1, 3)           # transitions in the ring at t = 0
WORKERS  = 3

SETTLE   = 600e-12
STEP     = 0.5e-12

NORMAL, HIGHER, STILL, UNSETTLED = "normal", "higher", "still", "unsettled"

# ---------------------------------------------------------------------------
# Swing bound
# ---------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# Emitter resistance of one npn13G2 of Nx = 1 in the kit's VBIC model:
# re = 7.13 ohm * 4 / Nx * vbic_re, at the model's nominal 27 C.
DEVICE_RE = 7.13 * 4
VBIC_RE   = {"typ": 1.0, "bcs": 0.73, "wcs": 1.27}


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def emitter_resistance(hbt):
    """Drawn RE plus the device's own emitter resistance at the corner's HBT models."""
    if hbt not in VBIC_RE:
        raise BuildError(f"no emitter resistance for HBT corner '{hbt}', expected one of {', '.join(VBIC_RE)}")
    return StageParams().degeneration_resistance + DEVICE_RE * VBIC_RE[hbt]


def swing_bound(celsius, rex, current):
    """Least logic swing 6 (kT/q + Rex Ic)."""
    return 6 * (thermal_voltage(celsius) + rex * current)


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    vb:        float
    start:     int              # transitions at t = 0
    state:     str              # normal, higher, still or unsettled
    frequency: float = math.nan # Hz
    mode:      int = 0          # half-turns of loop phase
    current:   float = math.nan # A, tail of one stage
    swing:     float = math.nan # V, least single-ended peak to peak
    note:      str = ""

    @property
    def normal(self):
        return self.state == NORMAL


@dataclass(frozen=True)
class Edge:
    """Where the normal mode ends, going down in VB from the first normal point."""
    start: int
    above: Point                # lowest VB still in the normal mode
    below: Point                # highest VB below it that is not

    @property
    def jump(self):
        return self.below.state == HIGHER

    @property
    def ratio(self):
        return self.below.frequency / self.above.frequency if self.jump else math.nan


def point_from(vb, start, run):
    """A sweep point from one ring run; an unsettled ring is a state, not a pass."""
    result = run.result
    if not result.oscillates:
        return Point(vb, start, STILL, current=run.tail, swing=run.figures["swing_min_mV"] * 1e-3, note=result.reason)
    state = NORMAL if result.mode == 1 else HIGHER
    return Point(vb, start, state, result.frequency, result.mode, run.tail, run.figures["swing_min_mV"] * 1e-3)


def edge(points):
    """The edge of the normal mode among one start's points, or None."""
    ordered = sorted(points, key=lambda point: point.vb, reverse=True)
    if len({point.start for point in ordered}) > 1:
        raise BuildError("an edge is sought among the points of one start, not several")
    if len({point.vb for point in ordered}) != len(ordered):
        raise BuildError("two points of one start share a VB")
    above = None
    for point in ordered:
        if point.normal:
            above = point
        elif above is not None:
            return Edge(point.start, above, point)
    return None


def bisect(found, run, steps):
    """Halve the VB interval of an edge steps times, with runs of its start."""
    for _ in range(steps):
        middle = run((found.above.vb + found.below.vb) / 2, found.start)
        found = Edge(found.start, middle, found.below) if middle.normal else Edge(found.start, found.above, middle)
    return found


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def check_grid(grid, vdd):
    outside = [value for value in grid if not 0 < value < vdd]
    if outside:
        raise BuildError(f"VB of {', '.join(f'{value:g}' for value in outside)} V lies outside 0 to VCC ({vdd:g} V)")


@dataclass(frozen=True)
class Sweep:
    points: tuple               # every run, grid and bisection
    edges:  dict                # start -> Edge or None


def sweep(run, grid=GRID, starts=STARTS, steps=STEPS, workers=WORKERS):
    """Coarse grid at every start, then bisection of each start's edge.

    run(vb, start) returns a Point, and any error it raises ends the sweep.
    """
    grid = sorted(set(grid))
    if len(grid) < 2:
        raise BuildError(f"a sweep needs at least two VB values, got {len(grid)}")
    if steps < 0:
        raise BuildError(f"bisection steps must be 0 or more, got {steps}")

    log = []

    def logged(vb, start):
        point = run(vb, start)
        if not isinstance(point, Point) or point.start != start or not math.isclose(point.vb, vb):
            raise BuildError(f"run at VB {vb:g} V from {start} transitions returned {point!r}")
        log.append(point)
        return point

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(logged, vb, start) for start in starts for vb in grid]
        for job in jobs:
            job.result()
        coarse = {start: edge([point for point in log if point.start == start]) for start in starts}
        halves = {start: pool.submit(bisect, found, logged, steps)
                  for start, found in coarse.items() if found is not None}
        edges = {start: (halves[start].result() if start in halves else None) for start in starts}
    return Sweep(tuple(sorted(log, key=lambda point: (point.start, -point.vb))), edges)


# ---------------------------------------------------------------------------
# Ring runs
# ---------------------------------------------------------------------------

def ring_runner(bench, run_root):
    """run(vb, start) on the ring bench with VB from an ideal source."""
    def run(vb, start):
        folder = Path(run_root) / f"vb{vb:.5f}_start{start}"
        trial = dataclasses.replace(bench, vb=vb, bias=None, bias_ports=(), blocks=())
        try:
            result, _ = ring.simulate(trial, folder, transitions=start, settle=SETTLE, tail=True, step=STEP)
        except ring.UnsettledError as error:
            return Point(vb, start, UNSETTLED, current=getattr(error, "tail", math.nan), note=str(error))
        return point_from(vb, start, result)
    return run


def extracted_resistance(path):
    """Mean wiring resistance in series with each RE of the netlist."""
    found = parasitics.series_resistance(parasitics.read_extracted(path))
    return sum(found.values()) / len(found)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def figures(result, corner, rex, wiring):
    """Figures of a sweep as name = value."""
    found = {}
    jumps = [found_edge for found_edge in result.edges.values() if found_edge is not None and found_edge.jump]
    found["jump"] = 1 if jumps else 0
    for start, found_edge in result.edges.items():
        if found_edge is None:
            continue
        prefix = f"start{start}"
        found[f"{prefix}_normal_min_mA"] = found_edge.above.current * 1e3
        if math.isfinite(found_edge.below.current):
            found[f"{prefix}_below_mA"] = found_edge.below.current * 1e3
        found[f"{prefix}_swing_mV"] = found_edge.above.swing * 1e3
        if found_edge.jump:
            found[f"{prefix}_jump_ratio"] = found_edge.ratio
    if jumps:
        highest = max(jumps, key=lambda found_edge: found_edge.above.current)
        found["threshold_mA"] = highest.above.current * 1e3
        found["threshold_swing_mV"] = highest.above.swing * 1e3
        found["jump_ratio"] = highest.ratio
        current = highest.above.current
    else:
        edges = [found_edge for found_edge in result.edges.values() if found_edge is not None]
        if not edges:
            return found
        current = max(found_edge.above.current for found_edge in edges)
    found["swing_bound_mV"] = swing_bound(corner.temp, rex, current) * 1e3
    found["swing_bound_wired_mV"] = swing_bound(corner.temp, rex + wiring, current) * 1e3
    return found


def describe(found_edge):
    above, below = found_edge.above, found_edge.below
    text = (f"from {found_edge.start} transition{'s' if found_edge.start > 1 else ''}: normal mode down to "
            f"{above.current * 1e3:.3f} mA (VB {above.vb:.4f} V, {above.frequency * 1e-9:.3f} GHz, "
            f"swing {above.swing * 1e3:.1f} mV); at VB {below.vb:.4f} V ")
    if below.state == HIGHER:
        return text + (f"mode {below.mode} at {below.frequency * 1e-9:.3f} GHz, "
                       f"{found_edge.ratio:.2f} times the normal frequency")
    if below.state == STILL:
        return text + f"the ring does not oscillate ({below.note})"
    return text + f"the ring has not settled ({below.note})"


def report_lines(title, result, corner, rex, wiring, found, stop):
    lines = [title, f"runs start from {' and '.join(str(start) for start in sorted(result.edges))} transitions "
             f"with steady supplies and VB from an ideal source; measured from {SETTLE * 1e12:g} "
             f"to {stop * 1e12:g} ps, step {STEP * 1e12:g} ps", ""]
    lines.append(f"{'VB, V':>8s} {'start':>5s} {'tail, mA':>9s} {'state':>10s} {'mode':>4s} {'f, GHz':>8s} "
                 f"{'swing, mV':>9s}")
    for point in result.points:
        values = [f"{point.vb:8.4f}", f"{point.start:5d}", fixed(point.current * 1e3, 9, 3), f"{point.state:>10s}",
                  f"{point.mode:4d}" if point.mode else f"{'':>4s}", fixed(point.frequency * 1e-9, 8, 3),
                  fixed(point.swing * 1e3, 9, 1)]
        lines.append(" ".join(values))
    lines.append("")

    for start, found_edge in sorted(result.edges.items()):
        if found_edge is None:
            states = {point.state for point in result.points if point.start == start}
            lines.append(f"from {start} transition{'s' if start > 1 else ''}: no edge of the normal mode on the grid "
                         f"(states seen: {', '.join(sorted(states))})")
        else:
            lines.append(describe(found_edge))
    if found["jump"]:
        lines.append(f"jump to the higher mode below {found['threshold_mA']:.3f} mA of tail current, "
                     f"swing {found['threshold_swing_mV']:.1f} mV there")
    else:
        lines.append("no jump to a higher mode was seen")

    if "swing_bound_mV" in found:
        current = found.get("threshold_mA", max(
            (found_edge.above.current * 1e3 for found_edge in result.edges.values() if found_edge), default=math.nan))
        lines += ["", f"bound 6 (kT/q + Rex Ic) at Ic = {current:.3f} mA, {corner.temp:g} C ambient: "
                  f"kT/q {thermal_voltage(corner.temp) * 1e3:.2f} mV, Rex {rex:.2f} ohm "
                  f"(RE {StageParams().degeneration_resistance:g} ohm and the device's own "
                  f"{rex - StageParams().degeneration_resistance:.2f} ohm), bound {found['swing_bound_mV']:.1f} mV",
                  f"with the {wiring:.2f} ohm of extracted wiring in series with each RE as well: "
                  f"{found['swing_bound_wired_mV']:.1f} mV"]
    lines += [""] + [f"{name} = {value:.6g}" for name, value in found.items()]
    return lines


def fixed(value, width, places):
    return f"{value:{width}.{places}f}" if math.isfinite(value) else f"{'-':>{width}s}"
