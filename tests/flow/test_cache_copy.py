"""A copy of the project and its build in another folder rebuilds the library from the cache alone."""

import shutil
import subprocess
import sys
from pathlib import Path

CORNER = "tt_025C_1v80"


def test_copy_rebuilds_without_simulation(build, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(build.root / "tests" / "cases", copy / "tests" / "cases")
    shutil.copytree(build.root / "build" / "cache", copy / "build" / "cache")
    # the pending list names every part that the run leaves out
    (copy / "signoff").mkdir()
    shutil.copy(build.root / "signoff" / "pending", copy / "signoff" / "pending")

    gapel = Path(sys.executable).with_name("gapel")
    result = subprocess.run([str(gapel), "run", "tests/cases/spec.toml", "--corner", CORNER, "--ci-grid"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "(0 simulated in 0 decks," in result.stdout, result.stdout
    rebuilt = copy / "build" / "lib" / CORNER / f"gapel_{CORNER}.lib"
    assert rebuilt.read_bytes() == build.liberty_path.read_bytes()
