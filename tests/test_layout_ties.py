import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "layout_tie_spacing.patch"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def draw(folder):
    """Runs the core's layout script in folder, as make layout does."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    environment = dict(os.environ, KLAYOUT_PATH=os.environ.get("KLAYOUT_PATH", str(KIT)))
    return subprocess.run([python, "layout/core.py", str(folder / "core.gds")], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def copy(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "core.py", tmp_path / "layout" / "core.py")
    return tmp_path


def test_drawn_core_keeps_every_diffusion_within_reach_of_a_tie(tmp_path):
    done = draw(copy(tmp_path))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "core.gds").stat().st_size > 0


def test_long_devices_without_their_own_tie_are_refused(tmp_path):
    folder = copy(tmp_path)
    subprocess.run(["git", "apply", str(PATCH)], cwd=folder, check=True, timeout=60)
    done = draw(folder)
    assert done.returncode != 0
    assert "more than 20 um from a substrate tie" in done.stderr
    assert not (folder / "core.gds").exists()
