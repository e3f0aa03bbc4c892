# ---------------------------------------------------------------------------
# ring.py                     17-stage ring block cml_ring17
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from buildcml.cells.schematic import Block, Part, to_block_module

NAME   = "cml_ring17"
PORTS  = ("Y", "Y_N", "VB", "VCC", "VEE")
STAGE  = "cml_buf_x1"
OUTPUT = "cml_obuf"
TAP    = "cml_tap"

STAGES = 17

# cml_buf_x1 does not invert, so an odd number of joints is exchanged. The
# two joints between the rows are exchanged to keep their legs equal, and so
# is the one across the tap cells in the middle of the lower row.
EXCHANGED = (9, 13, 17)

STAGE_PORTS = ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")
CELL_PORTS  = {STAGE: STAGE_PORTS, OUTPUT: STAGE_PORTS}


def stage_nets(stage):
    """Output pair of a stage, true net first."""
    return f"s{stage}", f"s{stage}_n"


def input_nets(stage):
    """Input pair of a stage: the previous stage's outputs, exchanged after an exchanging joint."""
    previous = STAGES if stage == 1 else stage - 1
    true, complement = stage_nets(previous)
    return (complement, true) if previous in EXCHANGED else (true, complement)


def ring_block():
    parts = []
    for stage in range(1, STAGES + 1):
        (a, a_n), (y, y_n) = input_nets(stage), stage_nets(stage)
        parts.append(Part(f"s{stage}", STAGE, (a, a_n, y, y_n, "VB", "VCC", "VEE")))

    # The output buffer sits mirrored beside stage 1 and takes its inputs
    # from the same nets, so it loads the last stage.
    a, a_n = input_nets(1)
    parts.append(Part("obuf", OUTPUT, (a, a_n, "Y", "Y_N", "VB", "VCC", "VEE")))
    return Block(NAME, PORTS, tuple(parts))


def cml_ring17():
    """Hdl21 module of the ring, with the library cells as external modules."""
    return to_block_module(ring_block(), CELL_PORTS)


# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Slot:
    name:    str
    cell:    str
    upright: bool     # VEE at the bottom; otherwise the cell is turned by 180 degrees
    mirror:  bool     # mirrored in x as well (an upright cell's inputs on its right)


# Each row is listed from left to right, and the rows from the bottom up.
# The rows share their VEE rail, so that VB may be joined between them (the
# cell frame document, section 9). The upper row is upright and runs stage
# 1 to 9 left to right behind the mirrored output buffer; the lower row is
# turned and runs stage 10 to 17 right to left, so stage 10 sits under
# stage 9 and stage 17 under stage 1. Eight stages fill nine columns, so the
# gap left in the middle of the lower row holds two taps, and the joint
# across them is the ring's one long joint. The taps at the right end land
# the VB strap that joins the two rows.
UPPER_ROW = (
    Slot("obuf", OUTPUT, True, True),
    *(Slot(f"s{stage}", STAGE, True, False) for stage in range(1, 10)),
    Slot("tap1", TAP, True, False),
)
LOWER_ROW = (
    *(Slot(f"s{stage}", STAGE, False, False) for stage in range(17, 13, -1)),
    Slot("tap2", TAP, False, False),
    Slot("tap3", TAP, False, False),
    *(Slot(f"s{stage}", STAGE, False, False) for stage in range(13, 9, -1)),
    Slot("tap4", TAP, False, False),
)
ROWS = (LOWER_ROW, UPPER_ROW)

# cells whose right edges line up in the two rows, bottom row first; their
# taps land the VB strap that joins the rows
RIGHT_ALIGNED = ("tap4", "tap1")

# TopMetal2 supply straps: net, the slot under the strap's centre and an
# offset from that slot's centre in um. The output buffer draws 13 mA, so
# it has a strap of each supply over it.
SUPPLY_STRAPS = (
    ("VCC", "tap1", 0.0),
    ("VEE", "tap2", 0.0),
    ("VEE", "tap3", 0.0),
    ("VEE", "obuf", -12.0),
    ("VCC", "obuf", 12.0),
)
