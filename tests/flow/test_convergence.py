"""Convergence of the step control and the settle time: tighter tolerances and longer waits move nothing."""

import dataclasses
import math
from pathlib import Path

import pytest

from gapel import cells, characterise, convergence, stored
from gapel import spec as spec_module
from gapel.characterise import Characteriser, Point
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
# the slow and the low-voltage corner, where the drive is weaker than drive_kohm says
SLOW_CORNERS = ["ss_100C_1v60", "tt_025C_1v20"]

# every slew of the CI grid at the smallest load, every load at a middle slew, and the far
# corners, so the grid ends are covered, and the point of design review finding 13 (a21oi_1
# from A1 at 0.0927 ns and 75 fF, a published point)
ARCS = {"inv_8": ["A"], "a21oi_1": ["A1", "B1"]}
HIDDEN = {"a21oi_1": ["A1", "B1"]}
FINDING = ("a21oi_1", "A1", 0.0927, 0.075)
# at the slow corners: these arcs at the smallest slew and the largest load, where finding 27's
# looser setting put inv_8's falling energy 1.7 times its bound off
SLOW_ARCS = [("a21oi_1", "A1"), ("inv_8", "A")]

# one test a group, so that a failure names its group
GROUPS = [(CORNER, "inv_8"), (CORNER, "a21oi_1")] + [(corner, "") for corner in SLOW_CORNERS]


def tightened(spec):
    """trtol halved, chgtol and reltol divided by ten, and the step cap halved."""
    settings = dict(spec.simulation)
    settings["trtol"] /= 2
    settings["chgtol"] /= 10
    settings["reltol"] /= 10
    for name in ("step_cap_share", "step_cap_least_ps", "step_cap_greatest_ps"):
        settings[name] /= 2
    return dataclasses.replace(spec, simulation=settings)


def first_event(cell, pin, kind):
    return next(event for event in cells.enumerate_events(cell) if event.pin == pin and event.kind == kind)


def load_spec():
    return spec_module.load(ROOT / "tests/cases/spec.toml", ci_grid=True)


def finding_point(spec):
    name, pin, slew, load = FINDING
    published = spec_module.load(spec.path).slew_index()
    slew = min(published, key=lambda value: abs(math.log(value / slew)))
    event = first_event(cells.cell_from_spec(spec, name), pin, "arc")
    return Point("arc", name, event, event.outputs[0][0], float(slew), load)


def typical_points(spec, name):
    points = []
    slews = spec.slew_index()
    middle = slews[(len(slews) - 1) // 2]
    cell = cells.cell_from_spec(spec, name)
    loads = spec.load_index(name)
    pairs = ([(slew, loads[0]) for slew in slews] + [(middle, load) for load in loads[1:]]
             + [(slews[0], loads[-1]), (slews[-1], loads[-1])])
    for pin in ARCS.get(name, []):
        event = first_event(cell, pin, "arc")
        output = event.outputs[0][0]
        points += [Point("arc", name, event, output, float(slew), float(load)) for slew, load in pairs]
    for pin in HIDDEN.get(name, []):
        event = first_event(cell, pin, "hidden")
        for slew in (slews[0], slews[-1]):
            points.append(Point("hidden", name, event, "", float(slew), float(loads[0])))
    if name == FINDING[0]:
        points.append(finding_point(spec))
    return points


def history_points(spec):
    """The history runs of a21oi_1's hidden A1 and B1 states and its A1 arc, as gapel run places them."""
    cell = cells.cell_from_spec(spec, "a21oi_1")
    events = [first_event(cell, pin, "hidden") for pin in HIDDEN["a21oi_1"]] + [first_event(cell, "A1", "arc")]
    return characterise.history_points(cell, events, spec.slew_index("a21oi_1"), spec.load_index("a21oi_1"))


def slow_points(spec):
    """The finding's arc at its fastest point and at the finding, and each slow arc at the far load."""
    slews = spec.slew_index()
    cell = cells.cell_from_spec(spec, FINDING[0])
    event = first_event(cell, FINDING[1], "arc")
    loads = spec.load_index(FINDING[0])
    points = [Point("arc", cell.name, event, event.outputs[0][0], float(slews[0]), float(loads[0])),
              finding_point(spec)]
    for name, pin in SLOW_ARCS:
        event = first_event(cells.cell_from_spec(spec, name), pin, "arc")
        points.append(Point("arc", name, event, event.outputs[0][0], float(slews[0]),
                            float(spec.load_index(name)[-1])))
    return points


def group_points(spec, corner, name):
    return typical_points(spec, name) if corner == CORNER else slow_points(spec)


def corner_moves(spec, corner, points, pool):
    """Every figure of every point with the chosen settings, tightened, and with the settle time doubled."""
    header = spec.header
    netlists = ROOT / "tests/cases/netlists"
    library = stored.cut_library(spec, corner, netlists, ROOT / "build")
    chosen, tight = {}, {}
    for name in sorted({point.cell for point in points}):
        cell = cells.cell_from_spec(spec, name)
        netlist = netlists / f"{cell.full_name}.spice"
        chosen[name] = Characteriser(spec, corner, cell, netlist, library)
        tight[name] = Characteriser(tightened(spec), corner, cell, netlist, library)

    # the chosen settings, with their own settle extensions; a history run starts from its partner's
    store = {}
    plain = [point for point in points if point.kind != "history"]
    partners = [point.operating() for point in points if point.kind == "history"]
    characterise.measure(pool, chosen, plain + partners, store, label=f"convergence at {corner.name}, chosen")
    later = [point for point in points if point.kind == "history"]
    characterise.measure(pool, chosen, later, store, label=f"convergence at {corner.name}, history",
                         extensions={point.key(): store[point.operating().key()]["settle_doublings"]
                                     for point in later})
    extension = {point.key(): int(store[point.key()]["settle_doublings"]) for point in points}

    def rerun(characterisers, shift, label):
        runs = [run for point in points for run in characterisers[point.cell].runs(
            [point], [extension[point.key()] + shift])]
        raws = pool.run(runs, label=f"convergence at {corner.name}, {label}")
        return {point.key(): characterisers[point.cell].convert(point, raw, extension[point.key()] + shift)
                for point, raw in zip(points, raws)}

    variants = {"tightened": rerun(tight, 0, "tightened"), "settle doubled": rerun(chosen, 1, "settle doubled")}
    units = (corner.vdd, header.cap_unit, header.time_unit, header.energy_unit)
    out = {name: [] for name in variants}
    for point in points:
        base = convergence.figures(point, store[point.key()], *units)
        label = f"{corner.name} {chosen[point.cell].describe(point)}"
        for name, measured in variants.items():
            out[name] += convergence.moves(label, base, convergence.figures(point, measured[point.key()], *units))
    return out


def print_moves(variant, moves):
    for move in moves:
        scale = 1e15 if move.figure.startswith("energy") else 1e12
        print(f"{variant:15s} {move.label:74s} {move.figure:9s} {move.value * scale:10.4f} "
              f"{move.moved * scale:10.4f} {move.share:6.3f}")


def test_covers_the_grid_ends_the_finding_and_the_slow_corners():
    spec = load_spec()
    slews = spec.slew_index()
    finding = finding_point(spec)
    assert abs(finding.slew - 0.0927) < 1e-4 and finding.load == 0.075
    covered = {(corner, p.kind, p.cell, p.event.pin, p.slew, p.load)
               for corner, name in GROUPS for p in group_points(spec, corner, name)}
    for corner in [CORNER] + SLOW_CORNERS:
        assert (corner, "arc", finding.cell, finding.event.pin, finding.slew, finding.load) in covered
        assert (corner, "arc", "a21oi_1", "A1", float(slews[0]), float(spec.load_index("a21oi_1")[0])) in covered
        for name, pin in SLOW_ARCS:
            assert (corner, "arc", name, pin, float(slews[0]), float(spec.load_index(name)[-1])) in covered
    for name, pins in ARCS.items():
        loads = spec.load_index(name)
        for pin in pins:
            for slew in (slews[0], slews[-1]):
                for load in (loads[0], loads[-1]):
                    assert (CORNER, "arc", name, pin, float(slew), float(load)) in covered
    for name, pins in HIDDEN.items():
        for pin in pins:
            for slew in (slews[0], slews[-1]):
                assert (CORNER, "hidden", name, pin, float(slew), float(spec.load_index(name)[0])) in covered
    typical = sum(1 for item in covered if item[0] == CORNER)
    assert typical == 3 * (len(slews) + len(spec.load_index("inv_8")) - 1 + 2) + 1 + 4
    assert all(sum(1 for item in covered if item[0] == corner) == 4 for corner in SLOW_CORNERS)


def test_tightened_settings_move_the_settle_rule_nowhere():
    spec = load_spec()
    tight = tightened(spec).simulation
    for name in spec.simulation:
        if name not in ("trtol", "chgtol", "reltol", "step_cap_share", "step_cap_least_ps", "step_cap_greatest_ps"):
            assert tight[name] == spec.simulation[name], name


def judged(spec, corner, points, pool):
    failures = []
    for variant, rows in corner_moves(spec, spec.corner(corner), points, pool).items():
        print_moves(variant, rows)
        worst, passed = convergence.judge(rows)
        if not passed:
            failures.append(f"{variant}: {worst.label} {worst.figure} moved {worst.share:.3f} of its bound")
    return failures


@pytest.mark.parametrize("corner, name", GROUPS, ids=[f"{corner}-{name or 'slow'}" for corner, name in GROUPS])
def test_no_figure_moves_past_a_tenth_of_its_bound(corner, name, pool_workers):
    spec = load_spec()
    failures = judged(spec, corner, group_points(spec, corner, name), Pool(ROOT / "build", workers=pool_workers))
    assert not failures, "; ".join(failures)


# listed miss, on signoff/pending as plan:convergence:history_runs
@pytest.mark.xfail(strict=True, reason="tightening moves a21oi_1's A1 arc history energy by 0.195 of the bound; "
                                       "see signoff/pending")
def test_history_runs_move_no_figure_past_a_tenth_of_its_bound(pool_workers):
    spec = load_spec()
    points = history_points(spec)
    assert sorted(point.event.label() for point in points) == ["A1_A20B10", "A1_A21B10", "B1_A11A21"]
    failures = judged(spec, CORNER, points, Pool(ROOT / "build", workers=pool_workers))
    assert not failures, "; ".join(failures)
