"""A broken input stops `gapel run` with a clear message and leaves the library already written."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__inv_8"


def small_spec(folder):
    """The project's spec with three-point grids, so a run takes a few decks."""
    text = (ROOT / "tests/cases/spec.toml").read_text()
    text = re.sub(r"points = \d+", "points = 3", text)
    path = folder / "spec.toml"
    path.write_text(text)
    return path


def gapel(*args, cwd):
    return subprocess.run([sys.executable, "-m", "gapel.cli", *args], cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.fixture
def good(tmp_path, pool_workers):
    """A build folder that already holds a library, which a broken run must leave as it is."""
    netlists = tmp_path / "netlists"
    shutil.copytree(ROOT / "tests/cases/netlists", netlists)
    spec = small_spec(tmp_path)
    library = tmp_path / "build/lib/tt_025C_1v80/gapel_tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(ROOT / "lib/gapel_tt_025C_1v80.lib", library)
    return tmp_path, spec, netlists, library, library.read_bytes(), pool_workers


def broken_run(good, spec=None, netlists=None):
    folder, good_spec, good_netlists, library, before, workers = good
    result = gapel("run", str(spec or good_spec), "--corner", "tt_025C_1v80", "--cells", "inv_8",
                   "--build", str(folder / "build"), "--netlists", str(netlists or good_netlists),
                   "--workers", str(workers), "--fresh", cwd=ROOT)
    assert result.returncode != 0
    assert library.read_bytes() == before
    return result.stderr


def test_missing_netlist(good, tmp_path):
    message = broken_run(good, netlists=tmp_path)
    assert "netlist" in message and "missing" in message


def test_garbled_netlist(good, tmp_path):
    (tmp_path / f"{CELL}.spice").write_text(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\nthis is not spice\n")
    message = broken_run(good, netlists=tmp_path)
    assert ".ends" in message or "no device" in message


def test_wrong_ports(good, tmp_path):
    text = (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text().replace(" VPWR Y", " VPWR Z", 1)
    (tmp_path / f"{CELL}.spice").write_text(text)
    message = broken_run(good, netlists=tmp_path)
    assert "ports" in message


def netlists_with(folder, text):
    """Every cell's netlist, with the inv_8 netlist replaced by text."""
    netlists = folder / "broken"
    shutil.copytree(ROOT / "tests/cases/netlists", netlists)
    (netlists / f"{CELL}.spice").write_text(text)
    return netlists


def test_failed_ngspice_run(good, tmp_path):
    # a device line one node short is read by the cut section as it is, and ngspice refuses it
    text = (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text()
    text = text.replace("XN0 VGND A Y VNB", "XN0 VGND A Y", 1)
    message = broken_run(good, netlists=netlists_with(tmp_path, text))
    assert "ngspice said" in message and "xn0" in message.lower()


def test_unknown_device(good, tmp_path):
    text = (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text()
    text = text.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet", 1)
    netlists = netlists_with(tmp_path, text)
    message = broken_run(good, netlists=netlists)
    assert f"device nokit_nfet in {netlists / CELL}.spice" in message


def test_garbled_spec(good, tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[kit\nmodels = 1\n")
    message = broken_run(good, spec=spec)
    assert "spec.toml" in message


def test_missing_kit_header(good, tmp_path):
    text = small_spec(tmp_path).read_text()
    text = re.sub(r'header = ".*"', 'header = "$PDK_ROOT/nokit/lib/nokit__tt_025C_1v80.lib"', text)
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    message = broken_run(good, spec=spec)
    assert "nokit" in message and "missing" in message


def test_missing_kit_models(good, tmp_path):
    text = small_spec(tmp_path).read_text()
    text = re.sub(r'models = ".*"', 'models = "$PDK_ROOT/nokit/models/nokit.lib.spice"', text)
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    message = broken_run(good, spec=spec)
    assert "nokit.lib.spice" in message and "missing" in message
