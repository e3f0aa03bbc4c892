# ---------------------------------------------------------------------------
# compile.py                  stick file to GDS through klayout
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

from buildcml.stick.parse import StickError, read

ROOT = Path(__file__).resolve().parents[2]
DRAWER = Path(__file__).resolve().parent / "draw.py"
TIME_LIMIT = 600

# centre lines, cut counts and terminals as drawn, for the drawn-path resistance
ROUTES = "routes.json"


def klayout_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout"


def build(path, out_dir="build/gds", run_root="build/stick"):
    spec = read(path)
    cell = spec["cell"]
    if Path(path).stem != cell:
        raise StickError(f"{path}: cell '{cell}' must be in a file named {cell}.stick")

    run_dir = Path(run_root) / cell
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    spec_path = run_dir / "spec.json"
    spec_path.write_text(json.dumps(spec, indent=1, sort_keys=True))
    drawn = run_dir / f"{cell}.gds"

    # The kit's PCell library writes preprocessed modules into the temporary
    # folder, so each run gets its own to keep parallel runs apart.
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()), TMPDIR=str(run_dir.resolve()))
    if shutil.which("klayout") is None:
        raise StickError("klayout is not on PATH")
    command = ["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", f"spec={spec_path.resolve()}",
               "-rd", f"out={drawn.resolve()}", "-rd", f"routes={(run_dir / ROUTES).resolve()}", "-r", str(DRAWER)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise StickError(f"{path}: klayout did not finish within {TIME_LIMIT} s") from None
    (run_dir / "klayout.out").write_text(result.stdout + result.stderr)

    for line in result.stdout.splitlines():
        if line.startswith("STICK-ERROR "):
            raise StickError(line[len("STICK-ERROR "):])
    if result.returncode != 0 or not drawn.exists() or not (run_dir / ROUTES).exists() or "ERROR" in result.stderr:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise StickError(f"{path}: klayout failed (exit {result.returncode}):\n{tail}")

    target = Path(out_dir)
    target.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(drawn, target / f"{cell}.gds")
    return target / f"{cell}.gds"
