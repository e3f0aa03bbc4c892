# ---------------------------------------------------------------------------
# __init__.py                 buildcml cell generators
# ---------------------------------------------------------------------------

import inspect
import itertools

from buildcml.cells.bias import bias_schematic, cml_bias
from buildcml.cells.buf import buf_schematic, cml_buf_x1
from buildcml.cells.gates import aoi21_schematic, and2_schematic, cml_and2, cml_aoi21
from buildcml.cells.obuf import ObufParams, cml_obuf, obuf_schematic
from buildcml.cells.ring import cml_ring17, ring_block
from buildcml.cells.stage import StageParams, stage_sizes
from buildcml.cells.tap import cml_tap, tap_schematic
from buildcml.errors import BuildError

# name         Hdl21 module
CELLS = {
    "cml_buf_x1": cml_buf_x1,
    "cml_and2":   cml_and2,
    "cml_aoi21":  cml_aoi21,
    "cml_bias":   cml_bias,
    "cml_tap":    cml_tap,
    "cml_obuf":   cml_obuf,
    "cml_ring17": cml_ring17,
}

# name         plain device table, for writing netlists without hdl21
SCHEMATICS = {
    "cml_buf_x1": buf_schematic,
    "cml_and2":   and2_schematic,
    "cml_aoi21":  aoi21_schematic,
    "cml_bias":   bias_schematic,
    "cml_tap":    tap_schematic,
    "cml_obuf":   obuf_schematic,
    "cml_ring17": ring_block,
}

# name         logic function of Y, with each input 0 or 1
FUNCTIONS = {
    "cml_buf_x1": lambda A: A,
    "cml_and2":   lambda A, B: A & B,
    "cml_aoi21":  lambda A1, A2, B: 1 - ((A1 & A2) | B),
    "cml_obuf":   lambda A: A,
}

# name         Liberty functions of Y and Y_N
EXPRESSIONS = {
    "cml_buf_x1": ("A", "!A"),
    "cml_and2":   ("A & B", "!(A & B)"),
    "cml_aoi21":  ("!((A1 & A2) | B)", "(A1 & A2) | B"),
    "cml_obuf":   ("A", "!A"),
}



def function_inputs(cell):
    """True inputs of a gate, in the order of its function."""
    if cell not in FUNCTIONS:
        raise BuildError(f"no logic function for {cell}")
    return list(inspect.signature(FUNCTIONS[cell]).parameters)


def sensitising_states(cell, switched):
    """Each setting of the other inputs, counting up from all low, in which the switched one moves Y.

    Each comes as ((pin, level), ...) with whether Y follows the switched input.
    """
    names = function_inputs(cell)
    if switched not in names:
        raise BuildError(f"{cell} has no input {switched}")
    others = [name for name in names if name != switched]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        held = dict(zip(others, levels))
        low, high = (FUNCTIONS[cell](**held, **{switched: level}) for level in (0, 1))
        if low != high:
            found.append((tuple(held.items()), high > low))
    return found


__all__ = ["CELLS", "EXPRESSIONS", "FUNCTIONS", "ObufParams", "SCHEMATICS", "StageParams", "cml_and2", "cml_aoi21", "cml_bias",
           "cml_buf_x1", "cml_obuf", "cml_ring17", "cml_tap", "function_inputs", "sensitising_states", "stage_sizes"]
