"""A broken input stops `gapel run` with a message that names the file, and leaves the library already written."""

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


def broken_run(good, spec=None, netlists=None, cells="inv_8"):
    folder, good_spec, good_netlists, library, before, workers = good
    result = gapel("run", str(spec or good_spec), "--corner", "tt_025C_1v80", "--cells", cells,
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
    assert f"{tmp_path / CELL}.spice:2: this is not a transistor" in message


def test_netlist_without_ends(good, tmp_path):
    text = (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text().replace(".ends", "")
    (tmp_path / f"{CELL}.spice").write_text(text)
    message = broken_run(good, netlists=tmp_path)
    assert f"{tmp_path / CELL}.spice:2: .subckt {CELL} has no .ends" in message


def test_wrong_ports(good, tmp_path):
    text = (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text().replace(" VPWR Y", " VPWR Z", 1)
    (tmp_path / f"{CELL}.spice").write_text(text)
    message = broken_run(good, netlists=tmp_path)
    assert f"{tmp_path / CELL}.spice:2: ports A VGND VNB VPB VPWR Z are not in the kit cell's order" in message


def test_ports_in_another_order(good, tmp_path):
    # the sign-off command wires the netlist in the kit cell's port order
    name = "sky130_fd_sc_hd__a21oi_1"
    text = (ROOT / "tests/cases/netlists" / f"{name}.spice").read_text()
    netlists = netlists_with(tmp_path, (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text())
    (netlists / f"{name}.spice").write_text(text.replace(" A1 A2 B1 VGND", " B1 A2 A1 VGND", 1))
    message = broken_run(good, netlists=netlists, cells="a21oi_1")
    assert (f"{netlists / name}.spice:2: ports B1 A2 A1 VGND VNB VPB VPWR Y are not in the kit cell's order "
            "A1 A2 B1 VGND VNB VPB VPWR Y") in message
    assert "is left as it was" in message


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
    assert f"{netlists / CELL}.spice:3: device XN0 names nokit_nfet, which section tt of the kit's model" in message


def test_transistor_without_its_model(good, tmp_path):
    text = (ROOT / "tests/cases/netlists" / f"{CELL}.spice").read_text()
    text = text.replace("XN1 VGND A Y VNB sky130_fd_pr__nfet_01v8", "XN1 VGND A Y VNB", 1)
    netlists = netlists_with(tmp_path, text)
    message = broken_run(good, netlists=netlists)
    assert f"{netlists / CELL}.spice:4: device XN1 names VNB, which section tt of the kit's model" in message
    # no deck was built
    assert not (good[0] / "build" / "runs").exists()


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


def test_process_that_the_kit_lacks(good, tmp_path):
    text = small_spec(tmp_path).read_text().replace('process = "tt"', 'process = "nokit"', 1)
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    message = broken_run(good, spec=spec)
    assert (f"{spec}: corner tt_025C_1v80 names process 'nokit', which is no section of the kit's model library"
            in message)


def test_grid_without_points(good, tmp_path):
    text = small_spec(tmp_path).read_text()
    spec = tmp_path / "spec.toml"
    spec.write_text(re.sub(r"points = 3", "points = 0", text, count=1))
    message = broken_run(good, spec=spec)
    assert f"{spec}: grid slew needs at least two points, and has 0" in message
