"""Convergence of the step and window rules: half the step and twice the settle time move nothing."""

import dataclasses
import math
from pathlib import Path

import pytest

from gapel import cells, characterise, flow
from gapel import spec as spec_module
from gapel.characterise import Characteriser, Point
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
SHARE = 0.1
TIMING = (0.05, 2e-12)
ENERGY = (0.03, 0.5e-15)

# every slew of the CI grid at the smallest load, every load at a middle slew, and the far
# corners, so the grid ends and the change between the step's two parts are covered, and the
# point of design review finding 13 (a21oi_1 from A1 at 0.0927 ns and 75 fF, a published point)
ARCS = {"inv_8": ["A"], "a21oi_1": ["A1", "B1"]}
HIDDEN = {"a21oi_1": ["A1", "B1"]}
FINDING = ("a21oi_1", "A1", 0.0927, 0.075)
# the slow and the low-voltage corner, where the drive is weaker than drive_kohm says
SLOW_CORNERS = ["ss_100C_1v60", "tt_025C_1v20"]


def halved(spec):
    settings = dict(spec.simulation)
    for name in ("step_ramp_share", "step_output_share", "step_least_ps", "step_ramp_greatest_ps", "step_greatest_ps"):
        settings[name] = settings[name] / 2
    return dataclasses.replace(spec, simulation=settings)


def first_event(cell, pin, kind):
    return next(event for event in cells.enumerate_events(cell) if event.pin == pin and event.kind == kind)


def convergence_points(spec):
    points = []
    slews = spec.slew_index()
    middle = slews[(len(slews) - 1) // 2]
    for name, pins in ARCS.items():
        cell = cells.cell_from_spec(spec, name)
        loads = spec.load_index(name)
        pairs = ([(slew, loads[0]) for slew in slews] + [(middle, load) for load in loads[1:]]
                 + [(slews[0], loads[-1]), (slews[-1], loads[-1])])
        for pin in pins:
            event = first_event(cell, pin, "arc")
            output = event.outputs[0][0]
            points += [Point("arc", name, event, output, float(slew), float(load)) for slew, load in pairs]
    points.append(finding_point(spec))
    for name, pins in HIDDEN.items():
        cell = cells.cell_from_spec(spec, name)
        for pin in pins:
            event = first_event(cell, pin, "hidden")
            for slew in (slews[0], slews[-1]):
                points.append(Point("hidden", name, event, "", float(slew), float(spec.load_index(name)[0])))
    return points


def finding_point(spec):
    name, pin, slew, load = FINDING
    published = spec_module.load(spec.path).slew_index()
    slew = min(published, key=lambda value: abs(math.log(value / slew)))
    event = first_event(cells.cell_from_spec(spec, name), pin, "arc")
    return Point("arc", name, event, event.outputs[0][0], float(slew), load)


def figures(point, measured, vdd, cap_unit, time_unit, energy_unit):
    """Delay, slew and energy of each edge in seconds and joules, with their bounds."""
    out = {}
    load = point.load * cap_unit if point.kind == "arc" else 0.0
    for edge in ("a", "b"):
        energy = measured[f"supply_{edge}"] * energy_unit - load * vdd ** 2 / 2
        out[f"energy_{edge}"] = (energy, max(ENERGY[0] * abs(energy), ENERGY[1]))
        if point.kind == "arc":
            for name in ("delay", "slew"):
                value = measured[f"{name}_{edge}"] * time_unit
                out[f"{name}_{edge}"] = (value, max(TIMING[0] * abs(value), TIMING[1]))
    return out


def slow_points(spec):
    """The finding's arc at its fastest point and at the finding, for the corners that drive weakly."""
    cell = cells.cell_from_spec(spec, FINDING[0])
    event = first_event(cell, FINDING[1], "arc")
    slews, loads = spec.slew_index(), spec.load_index(FINDING[0])
    fastest = Point("arc", cell.name, event, event.outputs[0][0], float(slews[0]), float(loads[0]))
    return [fastest, finding_point(spec)]


def corner_rows(spec, corner, points, pool):
    header = spec.header
    netlists = ROOT / "tests/cases/netlists"
    library = flow.cut_library(spec, corner, netlists, ROOT / "build")
    chosen, fine = {}, {}
    for name in sorted({point.cell for point in points}):
        cell = cells.cell_from_spec(spec, name)
        netlist = netlists / f"{cell.full_name}.spice"
        chosen[name] = Characteriser(spec, corner, cell, netlist, library)
        fine[name] = Characteriser(halved(spec), corner, cell, netlist, library)

    # the chosen rule, with its own settle extensions
    store = {}
    characterise.measure(pool, chosen, points, store, label=f"convergence at {corner.name}, chosen rule")
    extension = {point.key(): store[point.key()]["settle_doublings"] for point in points}

    # every step halved, and every settle time doubled
    def rerun(characterisers, shift, label):
        runs = [run for point in points for run in characterisers[point.cell].runs(
            [point], [extension[point.key()] + shift])]
        raws = pool.run(runs, label=f"convergence at {corner.name}, {label}")
        return {point.key(): characterisers[point.cell].convert(point, raw, extension[point.key()] + shift)
                for point, raw in zip(points, raws)}

    variants = {"step halved": rerun(fine, 0, "step halved"),
                "settle doubled": rerun(chosen, 1, "settle doubled")}
    units = (corner.vdd, header.cap_unit, header.time_unit, header.energy_unit)
    rows = []
    for point in points:
        base = figures(point, store[point.key()], *units)
        for variant, measured in variants.items():
            moved = figures(point, measured[point.key()], *units)
            for name, (value, bound) in base.items():
                label = f"{corner.name} {chosen[point.cell].describe(point)}"
                rows.append((variant, label, name, value, moved[name][0],
                             abs(moved[name][0] - value) / bound, point, corner.name))
    return rows


@pytest.fixture(scope="module")
def convergence():
    spec = spec_module.load(ROOT / "tests/cases/spec.toml", ci_grid=True)
    pool = Pool(ROOT / "build")
    rows = corner_rows(spec, spec.corner(CORNER), convergence_points(spec), pool)
    for name in SLOW_CORNERS:
        rows += corner_rows(spec, spec.corner(name), slow_points(spec), pool)
    return rows


def print_rows(rows):
    for variant, label, name, value, moved, ratio, _, _ in rows:
        scale = 1e12 if not name.startswith("energy") else 1e15
        print(f"{variant:15s} {label:74s} {name:9s} {value * scale:10.4f} {moved * scale:10.4f} {ratio:6.3f}")


def test_covers_the_grid_ends_and_the_finding(convergence):
    spec = spec_module.load(ROOT / "tests/cases/spec.toml", ci_grid=True)
    slews = spec.slew_index()
    finding = finding_point(spec)
    assert abs(finding.slew - 0.0927) < 1e-4 and finding.load == 0.075
    for corner in [CORNER] + SLOW_CORNERS:
        covered = {(p.kind, p.cell, p.event.pin, p.slew, p.load) for p in (row[6] for row in convergence
                                                                             if row[7] == corner)}
        assert ("arc", finding.cell, finding.event.pin, finding.slew, finding.load) in covered
        assert ("arc", "a21oi_1", "A1", float(slews[0]), float(spec.load_index("a21oi_1")[0])) in covered
        if corner != CORNER:
            assert len(covered) == 2
            continue
        for name, pins in ARCS.items():
            loads = spec.load_index(name)
            for pin in pins:
                for slew in (slews[0], slews[-1]):
                    for load in (loads[0], loads[-1]):
                        assert ("arc", name, pin, float(slew), float(load)) in covered
        assert len(covered) == 3 * (len(slews) + len(spec.load_index("inv_8")) - 1 + 2) + 1 + 4


@pytest.mark.parametrize("variant", ["step halved", "settle doubled"])
def test_variant_moves_nothing_past_a_tenth_of_its_bound(convergence, variant):
    rows = [row for row in convergence if row[0] == variant]
    print_rows(rows)
    worst = max(rows, key=lambda row: row[5])
    assert worst[5] <= SHARE, f"{variant}: {worst[1]} {worst[2]} moved {worst[5]:.3f} of its bound"
