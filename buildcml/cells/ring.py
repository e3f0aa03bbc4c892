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
# is the one across the tap cells in the middle of the second row.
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
    name:   str
    cell:   str
    row:    int      # 0 is the lower row, 1 the flipped row above it
    mirror: bool     # the lower row's cell mirrored in x (inputs on its right)


# Each row is listed from left to right. The first row runs stage 1 to 9
# left to right behind the mirrored output buffer; the second row is turned
# over and runs stage 10 to 17 right to left, so stage 10 sits over stage 9
# and stage 17 over stage 1. Eight stages fill nine columns, so the gap left
# in the middle of the second row holds two taps, and the joint across them
# is the ring's one long joint. The taps at the right end land the VB strap
# that joins the two rows and a VEE strap.
FIRST_ROW = (
    Slot("obuf", OUTPUT, 0, True),
    *(Slot(f"s{stage}", STAGE, 0, False) for stage in range(1, 10)),
    Slot("tap1", TAP, 0, False),
)
SECOND_ROW = (
    *(Slot(f"s{stage}", STAGE, 1, False) for stage in range(17, 13, -1)),
    Slot("tap2", TAP, 1, False),
    Slot("tap3", TAP, 1, False),
    *(Slot(f"s{stage}", STAGE, 1, False) for stage in range(13, 9, -1)),
    Slot("tap4", TAP, 1, False),
)

# cells whose right edges line up in the two rows; their taps land the VB
# strap that joins the rows
RIGHT_ALIGNED = ("tap1", "tap4")

# TopMetal2 supply straps: net, the slot under the strap's centre and an
# offset from that slot's centre in um. The output buffer draws 13 mA, so
# it has a strap of each supply over it.
SUPPLY_STRAPS = (
    ("VEE", "tap1", 0.0),
    ("VCC", "tap2", 0.0),
    ("VCC", "tap3", 0.0),
    ("VEE", "obuf", -12.0),
    ("VCC", "obuf", 12.0),
)
