# ---------------------------------------------------------------------------
# test_kit.py                 kit paths, corners and environments
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from buildcml import kit

ROOT = Path(__file__).parent.parent


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_dir("nokit")


def test_kit_paths_exist():
    assert kit.lvs_script().exists()
    assert (kit.model_dir() / "cornerHBT.lib").exists()


def test_corners_follow_the_specification():
    assert kit.corner("slow").vcc == 3.871 and kit.corner("slow").temp == 100
    assert kit.corner("fast").hbt == "bcs"
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("nocorner")


def test_pex_environment_runs():
    kpex = ROOT / ".venv-pex" / "bin" / "kpex"
    assert kpex.exists(), "klayout-pex environment missing: run make pex-venv"
    result = subprocess.run([str(kpex), "--help"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
