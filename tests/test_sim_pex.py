# ---------------------------------------------------------------------------
# test_sim_pex.py             klayout-pex against signoff extraction
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from buildcml import fanout, kit, kpex

ROOT = Path(__file__).parent.parent
CELL = "cml_buf_x1"
BUILT = {
    "schematic": ROOT / "build" / "netlists" / f"{CELL}.spice",
    "lef":       ROOT / "build" / "lef" / f"{CELL}.lef",
    "gds":       ROOT / "build" / "gds" / f"{CELL}.gds",
}

# klayout-pex extracts capacitance only, so its delay is a second opinion
# and is held to a loose window around the signoff one.
LOOSE = (0.5, 2.0)


def test_klayout_pex_delays_beside_signoff(tmp_path, capsys):
    for view, path in BUILT.items():
        assert path.is_file(), f"{view} view {path} is missing: run make library first"

    signoff = fanout.extract(CELL, ROOT / "signoff" / "cml.toml", tmp_path / "signoff")
    second = kpex.extract(CELL, BUILT["gds"], BUILT["schematic"], tmp_path / "kpex")
    columns = [fanout.Column("extracted", signoff, wired=True), fanout.Column("kpex", second, wired=True)]
    figures = fanout.gate_bench(CELL, columns, BUILT["schematic"], fanout.corner_header("typ"), BUILT["lef"],
                                kit.tech_lef(), tmp_path / "sim", workers=1)

    with capsys.disabled():
        print()
        print(f"{CELL} at typ, worst single-ended delay (ps)")
        print(f"{'':6s} {'signoff':>10s} {'klayout-pex':>12s} {'ratio':>8s}")
        for number in fanout.FANOUTS:
            first, other = figures[f"A_fo{number}_extracted_ps"], figures[f"A_fo{number}_kpex_ps"]
            print(f"FO{number:<4d} {first:10.3f} {other:12.3f} {other / first:8.3f}")

    for name, value in figures.items():
        assert math.isfinite(value), f"{name} = {value}"
    for number in fanout.FANOUTS:
        first, other = figures[f"A_fo{number}_extracted_ps"], figures[f"A_fo{number}_kpex_ps"]
        assert first > 0 and other > 0
        assert LOOSE[0] < other / first < LOOSE[1], (number, first, other)
