"""The CI sample at tt_025C_1v80, built once per session."""

import fcntl
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from gapel import liberty, stored
from gapel import spec as spec_module

ROOT = Path(__file__).resolve().parents[2]
SPEC = "tests/cases/spec.toml"
CORNER = "tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"


@dataclass
class Build:
    root: Path
    spec: spec_module.Spec
    liberty_path: Path
    notes_path: Path
    report: Path
    tables: dict
    pins: dict
    store: dict
    vdd: float
    time_unit: float        # seconds
    cap_unit: float         # farads
    voltage_unit: float     # volts

    @property
    def energy_unit(self):
        return self.cap_unit * self.voltage_unit ** 2

    def table(self, cell, pin, related, kind, name):
        matches = [table for key, table in self.tables.items()
                   if key[:5] == (PREFIX + cell, pin, related, kind, name)]
        assert len(matches) == 1, f"{cell} {pin} from {related}: {len(matches)} {name} tables"
        return matches[0]

    def run(self, kind, cell, label, output, slew, load=None):
        """The one stored run of an event at a slew (and load), matched to 1e-9."""
        matches = [values for key, values in self.store.items()
                   if key[0] == kind and key[1:4] == (cell, label, output)
                   and np.isclose(key[4], slew, rtol=1e-9, atol=0)
                   and (load is None or np.isclose(key[5], load, rtol=1e-9, atol=0))]
        assert len(matches) <= 1, f"{kind} {cell} {label}: {len(matches)} runs at {slew:g}, {load}"
        return matches[0] if matches else None

    def gapel(self, *args):
        return subprocess.run([str(gapel_command()), *map(str, args)], cwd=self.root,
                              capture_output=True, text=True)

    def output_edge(self, measure, rises):
        """Suffix of the edge of an arc run whose output rises (or falls)."""
        edges = [edge for edge in ("a", "b") if bool(measure[f"rises_{edge}"]) == rises]
        assert len(edges) == 1, f"run has {len(edges)} {'rising' if rises else 'falling'} output edges"
        return edges[0]


def gapel_command():
    command = Path(sys.executable).with_name("gapel")
    if not command.is_file():
        pytest.fail(f"the gapel command is not installed beside {sys.executable}")
    return command


def run_flow(workers):
    result = subprocess.run([str(gapel_command()), "run", SPEC, "--corner", CORNER, "--ci-grid",
                             "--workers", str(workers)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"gapel run failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")


def unit(text, name, pattern, scale):
    match = re.search(pattern, text)
    if not match:
        pytest.fail(f"the written Liberty file has no readable {name}")
    return float(match.group(1)) * scale[match.group(2).lower()]


@pytest.fixture(scope="session")
def build(pool_workers):
    report = ROOT / "build" / "report" / CORNER

    # Only one process may build a missing sample. The xdist workers take the lock in turn,
    # and those that come later find the summary written, which gapel run does last.
    lock = ROOT / "build" / ".sample.lock"
    lock.parent.mkdir(exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if not (report / "summary.json").is_file():
            run_flow(pool_workers)

    liberty_path = ROOT / "build" / "lib" / CORNER / f"gapel_{CORNER}.lib"
    notes_path = liberty_path.with_suffix(".notes.csv")
    text = liberty_path.read_text()
    library = liberty.read(liberty_path)

    # units and supply of the written file
    nominal = re.search(r"nom_voltage\s*:\s*([0-9.]+)\s*;", text)
    if not nominal:
        pytest.fail("the written Liberty file has no nom_voltage")

    return Build(
        root=ROOT,
        spec=spec_module.load(ROOT / SPEC, ci_grid=True),
        liberty_path=liberty_path,
        notes_path=notes_path,
        report=report,
        tables=liberty.tables(library),
        pins=liberty.pin_attributes(library),
        store=stored.load_store(report / "measurements.json"),
        vdd=float(nominal.group(1)),
        voltage_unit=unit(text, "voltage_unit", r'voltage_unit\s*:\s*"([0-9.]+)\s*(V|mV)"', {"v": 1.0, "mv": 1e-3}),
        time_unit=unit(text, "time_unit", r'time_unit\s*:\s*"([0-9.]+)\s*(ns|ps)"', {"ns": 1e-9, "ps": 1e-12}),
        cap_unit=unit(text, "capacitive_load_unit", r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(pf|ff)"?\s*\)',
                      {"pf": 1e-12, "ff": 1e-15}),
    )

