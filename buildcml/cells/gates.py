# ---------------------------------------------------------------------------
# gates.py                    Series-gated gates cml_and2 and cml_aoi21
# ---------------------------------------------------------------------------

from buildcml.cells.schematic import Schematic, device, to_module
from buildcml.cells.stage import (BLEED_CURRENT, BLEED_RESISTANCE, RPPD, TAIL_COLLECTOR_RESISTANCE,
                                  StageParams, follower_sizes, resistor_size, stage_sizes)

# Every level is the degenerated, zero-peaked pair of cml_buf_x1: an rsil on
# each emitter and a cap_cmim across the two. Level 1 takes its input at the
# CML level, level 2 through an in-cell emitter follower and level 3 through
# a follower and a shift diode, each at 1.0 mA into an rppd pull-down.
#
# No collector skips a level (architecture section 2): a path from a lower
# device to the loads passes one common-base device at each level above it,
# with its base at that level's high input level, VCC at level 1 and a level
# diode (VCC - VBE) at level 2. Every gate has three VBE drops between VCC
# and its tail collector, padded with diodes where it has fewer levels.


# ---------------------------------------------------------------------------
# Building blocks
# ---------------------------------------------------------------------------

def loads(sizes):
    load = sizes.load
    return (
        device("rla", "rppd", ("VCC", "Y_N", "VEE"), w=load.w, l=load.l),
        device("rlb", "rppd", ("VCC", "Y",   "VEE"), w=load.w, l=load.l),
    )


def pair(name, true_in, complement_in, true_out, complement_out, common, sizes):
    """Degenerated pair: q{name} on the true input, q{name}n on its partner.

    The cap's TopMetal1 plate is on the complement emitter, as in cml_buf_x1.
    """
    degeneration, peaking = sizes.degeneration, sizes.peaking
    true_e, complement_e = f"e{name}", f"e{name}n"
    return (
        device(f"q{name}",   "npn13G2", (true_out,       true_in,       true_e,       "VEE"), Nx=1),
        device(f"q{name}n",  "npn13G2", (complement_out, complement_in, complement_e, "VEE"), Nx=1),
        device(f"re{name}",  "rsil",    (true_e,       common, "VEE"), w=degeneration.w, l=degeneration.l),
        device(f"re{name}n", "rsil",    (complement_e, common, "VEE"), w=degeneration.w, l=degeneration.l),
        device(f"cp{name}",  "cap_cmim", (complement_e, true_e), w=peaking.w, l=peaking.l),
    )


def follower(name, net_in, net_out, pulldown):
    """Emitter follower from VCC with its rppd pull-down to VEE."""
    return (
        device(f"qf{name}", "npn13G2", ("VCC", net_in, net_out, "VEE"), Nx=1),
        device(f"rf{name}", "rppd",    (net_out, "VEE", "VEE"), w=pulldown.w, l=pulldown.l),
    )


def shifted_follower(name, net_in, net_out, pulldown):
    """Follower and shift diode, two VBE under the input, one pull-down."""
    middle = f"f{name}"
    return (
        device(f"qf{name}", "npn13G2", ("VCC",  net_in, middle,  "VEE"), Nx=1),
        device(f"qs{name}", "npn13G2", (middle, middle, net_out, "VEE"), Nx=1),
        device(f"rf{name}", "rppd",    (net_out, "VEE", "VEE"), w=pulldown.w, l=pulldown.l),
    )


def tail(collector, sizes, rc):
    return (
        device("rc", "rppd",    (collector, "tq", "VEE"), w=rc.w, l=rc.l),
        device("qt", "npn13G2", ("tq", "VB", "te", "VEE"), Nx=1),
        device("rt", "rppd",    ("te", "VEE", "VEE"), w=sizes.tail.w, l=sizes.tail.l),
    )


# ---------------------------------------------------------------------------
# cml_and2: Y = A.B, Y_N is the NAND
# ---------------------------------------------------------------------------

AND2_PORTS = ("A", "A_N", "B", "B_N", "Y", "Y_N", "VB", "VCC", "VEE")


def and2_schematic(**values):
    params = StageParams(**values)
    sizes, pulldowns = stage_sizes(params), follower_sizes(params)
    rc = resistor_size(RPPD, TAIL_COLLECTOR_RESISTANCE, params.tail_current, "RC")

    devices = (
        *loads(sizes),

        # level 1: A steers the B current between Y_N (A high) and Y
        *pair("a", "A", "A_N", "Y_N", "Y", "t1", sizes),

        # level-1 common-base device on the B_N path
        device("qc1", "npn13G2", ("Y", "VCC", "c1", "VEE"), Nx=1),

        # level 2: B through followers
        *follower("b",  "B",   "b2",  pulldowns.level2),
        *follower("bn", "B_N", "b2n", pulldowns.level2),
        *pair("b", "b2", "b2n", "t1", "c1", "t2", sizes),

        # one pad diode makes the third VBE drop above the tail
        device("qd1", "npn13G2", ("t2", "t2", "tc", "VEE"), Nx=1),
        *tail("tc", sizes, rc),
    )
    return Schematic("cml_and2", AND2_PORTS, devices)


def cml_and2(**values):
    """Hdl21 module of the AND gate; keywords as StageParams, in SI units."""
    return to_module(and2_schematic(**values))


# ---------------------------------------------------------------------------
# cml_aoi21: Y = !(A1.A2 + B)
# ---------------------------------------------------------------------------

AOI21_PORTS = ("A1", "A1_N", "A2", "A2_N", "B", "B_N", "Y", "Y_N", "VB", "VCC", "VEE")


def aoi21_schematic(**values):
    params = StageParams(**values)
    sizes, pulldowns = stage_sizes(params), follower_sizes(params)
    rc = resistor_size(RPPD, TAIL_COLLECTOR_RESISTANCE, params.tail_current, "RC")
    bleed = resistor_size(RPPD, BLEED_RESISTANCE, BLEED_CURRENT, "RK")

    devices = (
        *loads(sizes),

        # level 1: B pulls Y low, B_N pulls Y_N low
        *pair("b", "B", "B_N", "Y", "Y_N", "t1", sizes),

        # level-1 common-base device on the A1 path, which pulls Y low
        device("qc1", "npn13G2", ("Y", "VCC", "c1", "VEE"), Nx=1),

        # level 2: A1 through followers; A1_N hands the current to B
        *follower("a1",  "A1",   "a1s",  pulldowns.level2),
        *follower("a1n", "A1_N", "a1sn", pulldowns.level2),
        *pair("a1", "a1s", "a1sn", "c1", "t1", "t2", sizes),

        # level-2 common-base device on the A2_N path, its base on a level
        # diode; rk and rk1 bleed the nodes that float when A1.A2 steers
        # the tail past them
        device("qdc", "npn13G2", ("VCC", "VCC", "vc2", "VEE"), Nx=1),
        device("rk",  "rppd",    ("c1", "vc2", "VEE"), w=bleed.w, l=bleed.l),
        device("rk1", "rppd",    ("t1", "vc2", "VEE"), w=bleed.w, l=bleed.l),
        device("rdc", "rppd",    ("vc2", "VEE", "VEE"), w=pulldowns.diode.w, l=pulldowns.diode.l),
        device("qc2", "npn13G2", ("t1", "vc2", "c2", "VEE"), Nx=1),

        # level 3: A2 through followers and shift diodes; A2_N hands the
        # current to B through qc2
        *shifted_follower("a2",  "A2",   "a2s",  pulldowns.level3),
        *shifted_follower("a2n", "A2_N", "a2sn", pulldowns.level3),
        *pair("a2", "a2s", "a2sn", "t2", "c2", "t3", sizes),

        *tail("t3", sizes, rc),
    )
    return Schematic("cml_aoi21", AOI21_PORTS, devices)


def cml_aoi21(**values):
    """Hdl21 module of the AND-OR-invert gate; keywords as StageParams, in SI units."""
    return to_module(aoi21_schematic(**values))
