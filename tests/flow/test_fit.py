"""inv_8's falling-output tables: the staggered fit, and a sparse fit that misses."""

import numpy as np
import pytest

from gapel import fit, validate

CELL = "inv_8"
SLEW_POSITION = 4
LOAD_POSITION = 4
TABLES = ("cell_fall", "fall_transition", "fall_power")


def bound_of(build, name):
    """Percent and floor (library units) of a table's validation bound."""
    if name.endswith("_power"):
        return validate.ENERGY_PCT, validate.ENERGY_FLOOR_J / build.energy_unit
    return validate.TIMING_PCT, validate.TIMING_FLOOR_S / build.time_unit


def written(build, name):
    kind = "internal_power" if name.endswith("_power") else "timing"
    return build.table(CELL, "Y", "A", kind, name)


def direct_runs(build, slews, loads):
    """Delay, transition and supply energy of the falling output, from the direct runs."""
    out = {name: np.zeros((len(slews), len(loads))) for name in ("delay", "transition", "supply")}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            measure = build.run("arc", CELL, "A", "Y", slew, load)
            assert measure is not None, f"no direct run of {CELL} at {slew:g} ns, {load:g} pF"
            edge = build.output_edge(measure, rises=False)
            out["delay"][i, j] = measure[f"delay_{edge}"]
            out["transition"][i, j] = measure[f"slew_{edge}"]
            out["supply"][i, j] = measure[f"supply_{edge}"]
    return out


def published(build):
    table = written(build, "cell_fall")
    slews, loads = table.index_1, table.index_2
    runs = direct_runs(build, slews, loads)
    load_term = loads[None, :] * build.vdd ** 2 / 2
    direct = {"cell_fall": runs["delay"], "fall_transition": runs["transition"],
              "fall_power": runs["supply"] - load_term}
    return slews, loads, runs, load_term, direct


def misses(build, name, values, direct, points):
    percent, floor = bound_of(build, name)
    return [(i, j) for i, j in points if not validate.within(values[i, j], direct[i, j], percent, floor)]


def every_other(index, grid=None):
    """Positions in the written index of every other point of the grid, by default the index itself."""
    grid = index if grid is None else grid
    return np.array([int(np.flatnonzero(np.isclose(index, value, rtol=1e-9, atol=0))[0]) for value in grid[::2]])


def sparse_split(slews, loads, grids=(None, None)):
    """Every other point on each axis of the written index, or of the given grids, for training,
    and the rest of the written index left out."""
    train = (every_other(slews, grids[0]), every_other(loads, grids[1]))
    left_out = [(i, j) for i in range(len(slews)) for j in range(len(loads))
                if i not in train[0] or j not in train[1]]
    # points past the last training slew or load would be extrapolated, not fitted
    inside = [(i, j) for i, j in left_out if i <= train[0][-1] and j <= train[1][-1]]
    return train, left_out, inside


def test_fit_at_mid_point_against_direct_run(build):
    table = written(build, "cell_fall")
    slew, load = table.index_1[SLEW_POSITION], table.index_2[LOAD_POSITION]
    measure = build.run("arc", CELL, "A", "Y", slew, load)
    assert measure is not None, f"no direct run of {CELL} at {slew:g} ns, {load:g} pF"
    direct = measure[f"delay_{build.output_edge(measure, rises=False)}"]
    value = table.values[SLEW_POSITION, LOAD_POSITION]
    percent, floor = bound_of(build, "cell_fall")

    print(f"\n{CELL} cell_fall at {slew:g} ns, {load:g} pF: table {value:.6f} ns, direct {direct:.6f} ns, "
          f"error {abs(value - direct) * 1e3:.3f} ps against {validate.bound(direct, percent, floor) * 1e3:.3f} ps")
    assert validate.within(value, direct, percent, floor)


# listed miss: signoff/pending row plan:fit:sparse_written_index
WRITTEN_DENSE = ("inv_8's written index grew to 12 slews by 13 loads in refinement, and a fit through every other "
                 "point of it meets every left-out point")


@pytest.mark.parametrize("grid", [pytest.param("written", marks=pytest.mark.xfail(strict=True, reason=WRITTEN_DENSE)),
                                  "spec_grid"])
def test_sparse_training_misses(build, grid):
    slews, loads, runs, load_term, direct = published(build)
    grids = (None, None) if grid == "written" else (build.spec.slew_index(CELL), build.spec.load_index(CELL))
    (train_slews, train_loads), left_out, inside = sparse_split(slews, loads, grids)
    sparse_train = np.ix_(train_slews, train_loads)

    counts = {}
    for name in TABLES:
        # energy is fitted with the load term taken off, as the product does
        values = runs["supply"] if name == "fall_power" else direct[name]
        fitted = fit.fit_surface(slews[train_slews], loads[train_loads], values[sparse_train], slews, loads)
        if name == "fall_power":
            fitted = fitted - load_term
        counts[name] = len(misses(build, name, fitted, direct[name], inside))
    staggered = {name: len(misses(build, name, written(build, name).values, direct[name], left_out))
                 for name in TABLES}

    print(f"\n{CELL} sparse fit through {len(train_slews)} x {len(train_loads)} published points, misses at "
          f"{len(inside)} left-out points inside its span: {counts}; written tables, misses at all "
          f"{len(left_out)} left-out points: {staggered}")
    assert sum(counts.values()) >= 1
    assert sum(staggered.values()) == 0


def test_energy_fitted_without_load_term_misses_fewer(build):
    slews, loads, runs, load_term, direct = published(build)
    (train_slews, train_loads), left_out, inside = sparse_split(slews, loads)
    sparse_train = np.ix_(train_slews, train_loads)
    energy = direct["fall_power"]

    as_internal = fit.fit_surface(slews[train_slews], loads[train_loads], energy[sparse_train], slews, loads)
    load_off = fit.fit_surface(slews[train_slews], loads[train_loads], runs["supply"][sparse_train],
                               slews, loads) - load_term
    internal_misses = len(misses(build, "fall_power", as_internal, energy, inside))
    load_off_misses = len(misses(build, "fall_power", load_off, energy, inside))

    print(f"\n{CELL} fall_power, sparse fit at {len(inside)} left-out points: {internal_misses} misses fitted "
          f"as internal energy, {load_off_misses} with the load term taken off")
    assert internal_misses > load_off_misses
