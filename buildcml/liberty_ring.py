# ---------------------------------------------------------------------------
# liberty_ring.py             Liberty stage delay against the ring's
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from buildcml import liberty, parasitics
from buildcml.cells import ring
from buildcml.errors import BuildError

# A stage of the ring drives the next stage's input pin through the route
# between them, so its Liberty delay is read at that pin's capacitance plus
# the route's. The route is the ring's extracted wiring on the stage net
# less the wiring that each cell's own extraction already holds (the
# driver's output wiring is in the tables, the receiver's input wiring in
# its pin capacitance). The input transition of every stage is the output
# transition of the one before, so it is found as the fixed point of the
# transition tables.

ITERATIONS = 50
CONVERGED  = 1e-16     # s


@dataclass(frozen=True)
class StageLoad:
    stage: int
    route: float       # F, wiring outside the cells
    pins:  float       # F, input pins on the net


@dataclass(frozen=True)
class Arcs:
    """Delay and transition tables of one output pair from one input."""
    delays:      tuple   # Table, rise and fall of each output
    transitions: tuple


def arcs(library, cell, pin="A"):
    group = library.one("cell", cell)
    delays, transitions = [], []
    for output in ("Y", "Y_N"):
        timings = [timing for timing in group.one("pin", output).all("timing")
                   if timing.attributes.get("related_pin") == pin]
        if len(timings) != 1:
            raise BuildError(f"{cell} {output}: {len(timings)} timing groups from {pin}, expected one")
        what = f"{cell} {output} from {pin}"
        for kind in ("cell_rise", "cell_fall"):
            delays.append(liberty.read_table(timings[0].one(kind), library, what))
        for kind in ("rise_transition", "fall_transition"):
            transitions.append(liberty.read_table(timings[0].one(kind), library, what))
    return Arcs(tuple(delays), tuple(transitions))


def pin_capacitance(library, cell, pin):
    value = library.one("cell", cell).one("pin", pin).attributes.get("capacitance")
    if value is None:
        raise BuildError(f"{cell} {pin} has no capacitance")
    return float(value) * liberty.LOAD


def stage_delay(tables, load):
    """Mean delay of one stage whose input transition is its own output transition at that load.

    A transition that leaves the tables' range is refused by the tables.
    """
    count = len(tables.transitions)
    slew = sum(table.slews[0] for table in tables.transitions) / count
    for _ in range(ITERATIONS):
        following = sum(table.at(slew, load) for table in tables.transitions) / count
        settled = abs(following - slew) < CONVERGED
        slew = following
        if settled:
            break
    else:
        raise BuildError(f"the stage transition does not settle at {load:.4g} F")
    return sum(table.at(slew, load) for table in tables.delays) / len(tables.delays), slew


def partner(pin):
    return pin[:-2] if pin.endswith("_N") else f"{pin}_N"


def stage_loads(ring_netlist, cell_netlists, library, cell=ring.STAGE):
    """Route and pin capacitance on every stage net of the extracted ring.

    cell_netlists holds the extracted netlist of each cell in the ring.
    """
    receivers = {}
    for part in ring.ring_block().parts:
        for port, net in zip(ring.STAGE_PORTS[:2], part.nets[:2]):
            receivers.setdefault(net, []).append((part.cell, port))
    missing = sorted({part.cell for part in ring.ring_block().parts} - set(cell_netlists))
    if missing:
        raise BuildError(f"no extracted netlist of {' '.join(missing)}")
    own_output = parasitics.wiring_capacitance(cell_netlists[cell], "Y", partner="Y_N")

    loads = []
    for stage in range(1, ring.STAGES + 1):
        net, complement = ring.stage_nets(stage)
        if not receivers.get(net):
            raise BuildError(f"stage net {net} drives no input")
        total = parasitics.wiring_capacitance(ring_netlist, net, partner=complement)
        pins, inner = 0.0, own_output
        for receiver, port in receivers[net]:
            pins += pin_capacitance(library, receiver, port)
            inner += parasitics.wiring_capacitance(cell_netlists[receiver], port, partner=partner(port))
        route = total - inner
        if route < 0:
            raise BuildError(f"stage net {net}: {total * 1e15:.3f} fF in the ring, less than the cells' own "
                             f"{inner * 1e15:.3f} fF")
        loads.append(StageLoad(stage, route, pins))
    return loads


def ring_estimate(library, loads, cell=ring.STAGE):
    """Mean Liberty stage delay over the ring, and each stage's delay."""
    tables = arcs(library, cell)
    delays = [stage_delay(tables, load.route + load.pins)[0] for load in loads]
    if not delays:
        raise BuildError("no stage to estimate")
    return sum(delays) / len(delays), delays


def gap_percent(liberty_delay, ring_delay):
    if ring_delay <= 0 or liberty_delay <= 0:
        raise BuildError(f"delays must be positive, got {liberty_delay:.4g} and {ring_delay:.4g} s")
    return 100 * abs(liberty_delay - ring_delay) / ring_delay


# ---------------------------------------------------------------------------
# Beside the ring bench
# ---------------------------------------------------------------------------

def library_path(corner, folder="lib"):
    return Path(folder) / f"cml_{corner}.lib"


def pair_mismatch(extracted):
    """Largest difference between the two nets of a stage pair, as a share of the larger, and its stage."""
    worst = None
    for stage in range(1, ring.STAGES + 1):
        net, complement = ring.stage_nets(stage)
        values = [parasitics.wiring_capacitance(extracted, name, partner=other)
                  for name, other in ((net, complement), (complement, net))]
        share = 100 * abs(values[0] - values[1]) / max(values)
        if worst is None or share > worst[0]:
            worst = (share, stage)
    return worst


def joint_figures(delays, wired=ring.EXCHANGED):
    """Stage delays split by the joint that each stage drives: abutted (median) or wired (each).

    Around the loop the delays add up to half a period whatever each one
    is, so the mean alone cannot show what the longer joints cost.
    """
    if len(delays) != ring.STAGES:
        raise BuildError(f"{len(delays)} stage delays, expected {ring.STAGES}")
    abutted = sorted(delay for stage, delay in enumerate(delays, start=1) if stage not in wired)
    middle = len(abutted) // 2
    median = abutted[middle] if len(abutted) % 2 else (abutted[middle - 1] + abutted[middle]) / 2
    found = {"td_abutted_median_ps": median * 1e12}
    for stage in wired:
        found[f"td_stage{stage}_ps"] = delays[stage - 1] * 1e12
    return found


def block_figures(ring_delay, ring_netlist, cell_netlists, lib_path):
    """The Liberty stage delay of the ring's stages and its gap from the ring's own, as name = value."""
    library = liberty.read(lib_path)
    extracted = {cell: parasitics.read_extracted(path) for cell, path in cell_netlists.items()}
    block = parasitics.read_extracted(ring_netlist)
    loads = stage_loads(block, extracted, library)
    estimate, _ = ring_estimate(library, loads)
    mismatch, stage = pair_mismatch(block)
    return {
        "liberty_td_ps":        estimate * 1e12,
        "liberty_gap_pct":      gap_percent(estimate, ring_delay),
        "route_mean_fF":        sum(load.route for load in loads) / len(loads) * 1e15,
        "route_max_fF":         max(load.route for load in loads) * 1e15,
        "pair_mismatch_pct":    mismatch,
        "pair_mismatch_stage":  stage,
    }
