"""A published grid grown by refinement is written, read back and validated like the others."""

import re
from pathlib import Path

import numpy as np

from gapel import characterise, flow, liberty, validate
from gapel import spec as spec_module
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]


def coarse_spec(folder):
    # a coarse grid, so that bilinear interpolation misses between published points
    text = (ROOT / "tests/cases/spec.toml").read_text()
    text = re.sub(r"\[grid\.slew\]\nfirst = 0.01\nlast = 1.5\npoints = \d+",
                  "[grid.slew]\nfirst = 0.01\nlast = 1.5\npoints = 4", text)
    text = re.sub(r"\[grid\.load_x8\]\nfirst = 0.0005\nlast = 0.6\npoints = \d+",
                  "[grid.load_x8]\nfirst = 0.0005\nlast = 0.6\npoints = 4", text)
    path = folder / "spec.toml"
    path.write_text(text)
    return spec_module.load(path)


def test_off_grid_miss_grows_the_written_index(tmp_path):
    spec = coarse_spec(tmp_path)
    corner = spec.corner("tt_025C_1v80")
    models = flow.build_models(spec, corner, ["inv_8"], ROOT / "tests/cases/netlists")
    characterisers = {model.cell.name: model.characteriser for model in models}
    pool = Pool(ROOT / "build", cache=True)
    store = {}

    characterise.measure(pool, characterisers, [p for m in models for p in m.points()], store)
    path, _, _ = flow.write_library(spec, corner, models, store, tmp_path / "lib")
    records = validate.validate(path, spec.header, models, store, corner.vdd)
    off_grid = [r for r in records if r.kind == "off_grid" and not r.ok]
    assert off_grid, "the coarse grid was expected to miss between published points"

    assert flow.refine(models, [r for r in records if not r.ok])
    characterise.measure(pool, characterisers, [p for m in models for p in m.points()], store)
    path, _, _ = flow.write_library(spec, corner, models, store, tmp_path / "lib")
    grown = validate.validate(path, spec.header, models, store, corner.vdd)

    table = liberty.tables(liberty.read(path))[
        ("sky130_fd_sc_hd__inv_8", "Y", "A", "timing", "cell_fall", "")]
    assert len(table.index_1) == 5 and len(table.index_2) == 5
    worst = max(off_grid, key=lambda r: r.ratio)
    assert np.isclose(table.index_1, flow.midpoint(spec.slew_index(), worst.slew), rtol=1e-9).any()
    assert np.isclose(table.index_2, flow.midpoint(spec.load_index("inv_8"), worst.load), rtol=1e-9).any()

    # every point of the grown index was compared with a direct run
    published = {(r.slew, r.load) for r in grown if r.kind == "published" and r.table == "cell_fall"}
    assert len(published) == 25
    print(f"\ncoarse inv_8: {len(off_grid)} off-grid misses before, "
          f"{sum(not r.ok for r in grown if r.kind == 'off_grid')} after one round; "
          f"written index {len(table.index_1)} x {len(table.index_2)}")
