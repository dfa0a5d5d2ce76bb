import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
PATCHES = sorted((REPO / "tests" / "faults").glob("*.patch"))


def test_every_fault_entry_names_a_patch_here():
    with open(REPO / "signoff" / "ci.toml", "rb") as handle:
        faults = tomllib.load(handle).get("fault", [])
    assert faults
    named = {REPO / fault["patch"] for fault in faults}
    assert named <= set(PATCHES)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_so_and_applies(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=REPO,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout + result.stderr
