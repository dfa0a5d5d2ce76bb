"""Held inputs break only at the close of a transient, so no breakpoint lands inside an output edge."""

from pathlib import Path

from gapel import stored
from gapel import spec as spec_module
from gapel.characterise import Point
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]


def test_fa_1_run_that_stopped_on_a_breakpoint_now_runs(tmp_path, pool_workers):
    # fa_1's COUT from CIN with A high and B low, at a refinement point of a 9 by 5 grid: with a
    # breakpoint of the held inputs at 1 ns, ngspice stopped at 1 ns with a time step too small
    published = spec_module.load(ROOT / "tests/cases/spec.toml")
    slews, loads = spec_module.geometric(0.01, 1.5, 9), spec_module.geometric(0.0005, 0.15, 5)
    slew = float(slews[5] * (slews[4] / slews[5]) ** 0.25)
    load = float(loads[3] * (loads[2] / loads[3]) ** 0.25)
    corner = published.corner("tt_025C_1v80")
    [model] = stored.build_models(published, corner, ["fa_1"], ROOT / "tests/cases/netlists", tmp_path)
    event = next(e for e in model.events if e.label() == "CIN_A1B0")
    point = Point("arc", "fa_1", event, "COUT", slew, load)
    [run] = model.characteriser.runs([point])
    assert "1.000000e-09" not in run.block
    [measured] = Pool(tmp_path, workers=pool_workers).run([run])
    assert measured["delay_a"] > 0
