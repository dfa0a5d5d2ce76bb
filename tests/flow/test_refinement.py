"""A published grid grown by refinement is written, read back and validated like the others."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gapel import characterise, flow, liberty, stored, validate
from gapel import spec as spec_module
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"


def coarse_spec(folder):
    # a coarse grid, so that bilinear interpolation misses between published points
    text = (ROOT / "tests/cases/spec.toml").read_text()
    text = re.sub(r"\[grid\.slew\]\nfirst = 0.01\nlast = 1.5\npoints = \d+",
                  "[grid.slew]\nfirst = 0.01\nlast = 1.5\npoints = 4", text)
    text = re.sub(r"\[grid\.load_x8\]\nfirst = 0.0005\nlast = 0.6\npoints = \d+",
                  "[grid.load_x8]\nfirst = 0.0005\nlast = 0.6\npoints = 4", text)
    path = folder / "spec.toml"
    path.write_text(text)
    return path, spec_module.load(path)


def test_off_grid_miss_grows_the_written_index(tmp_path, pool_workers):
    spec_path, spec = coarse_spec(tmp_path)
    corner = spec.corner(CORNER)
    build = tmp_path / "build"
    models = stored.build_models(spec, corner, ["inv_8"], ROOT / "tests/cases/netlists", build)
    characterisers = {model.cell.name: model.characteriser for model in models}
    pool = Pool(build, workers=pool_workers)
    store = {}

    first_points = {p.key(): p for m in models for p in m.points()}
    characterise.measure(pool, characterisers, list(first_points.values()), store)
    assert pool.hits == 0 and pool.simulated == len(first_points)
    path, _, _ = liberty.write_library(spec, corner, models, store, tmp_path / "lib")
    records = validate.validate(path, spec.header, models, store, corner.vdd)
    off_grid = [r for r in records if r.kind == "off_grid" and not r.ok]
    assert off_grid, "the coarse grid was expected to miss between published points"

    assert flow.refine(models, [r for r in records if not r.ok])
    grown_points = {p.key(): p for m in models for p in m.points()}
    new = set(grown_points) - set(first_points)
    assert new

    # a new pool and an empty store: the earlier points all come from the cache, only the new ones run
    def run_keys(points):
        return set(pool.keys(characterisers["inv_8"].runs(points)))

    earlier = run_keys(list(first_points.values()))
    later = run_keys(list(grown_points.values()))
    again = Pool(build, workers=pool_workers)
    store = {}
    characterise.measure(again, characterisers, list(grown_points.values()), store)
    # the grown published index moves some training lines, so not every earlier run is needed again
    assert again.hits == len(later & earlier) > 0
    assert again.simulated == len(later - earlier) > 0

    path, _, _ = liberty.write_library(spec, corner, models, store, tmp_path / "lib")
    grown = validate.validate(path, spec.header, models, store, corner.vdd)
    table = liberty.tables(liberty.read(path))[
        ("sky130_fd_sc_hd__inv_8", "Y", "A", "timing", "cell_fall", "")]
    # the middle of every interval that held an off-grid miss, in slew and in load, each once
    slews = {flow.midpoint(spec.slew_index(), r.slew) for r in off_grid}
    loads = {flow.midpoint(spec.load_index("inv_8"), r.load) for r in off_grid}
    np.testing.assert_allclose(table.index_1, sorted([*spec.slew_index(), *slews]), rtol=1e-9)
    np.testing.assert_allclose(table.index_2, sorted([*spec.load_index("inv_8"), *loads]), rtol=1e-9)

    # every point of the grown index was compared with a direct run
    published = {(r.slew, r.load) for r in grown if r.kind == "published" and r.table == "cell_fall"}
    assert len(published) == len(table.index_1) * len(table.index_2)
    misses = sum(not r.ok for r in grown)
    print(f"\ncoarse inv_8: {len(off_grid)} off-grid misses before, "
          f"{sum(not r.ok for r in grown if r.kind == 'off_grid')} after one round; "
          f"written index {len(table.index_1)} x {len(table.index_2)}; {again.simulated} runs simulated "
          f"and {again.hits} from the cache after {len(first_points)} in the first round")

    # gapel validate reads the grown index from the file and the direct runs from the cache
    result = subprocess.run(
        [str(Path(sys.executable).with_name("gapel")), "validate", str(spec_path), str(path),
         "--corner", CORNER, "--cells", "inv_8", "--build", str(build),
         "--netlists", str(ROOT / "tests/cases/netlists")],
        capture_output=True, text=True, cwd=tmp_path)
    assert "never simulated" not in result.stderr, result.stderr
    assert f"{len(grown)} points compared, {misses} outside their bound" in result.stdout, \
        result.stdout + result.stderr
    assert result.returncode == (1 if misses else 0)


def test_validate_refuses_a_point_that_was_never_simulated(tmp_path):
    spec_path, spec = coarse_spec(tmp_path)
    library = ROOT / "lib" / f"gapel_{CORNER}.lib"
    # the committed library's index against an empty cache
    result = subprocess.run(
        [str(Path(sys.executable).with_name("gapel")), "validate", str(spec_path), str(library),
         "--corner", CORNER, "--cells", "inv_8", "--build", str(tmp_path / "empty"),
         "--netlists", str(ROOT / "tests/cases/netlists")],
        capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 2
    assert "never simulated" in result.stderr
