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

# Every slew of the cell's CI grid at the smallest load, every load at a middle slew, and the
# far corners, so the grid ends are covered, and the point of design review finding 13 (a21oi_1
# from A1 at 0.0927 ns and 75 fF, a published point). Events go by label, and an arc is measured
# at every output that it moves: mux2i_1's S in both senses, and fa_1's A with B high and CIN
# low, which moves SUM and COUT.
ARCS = {"inv_8": ["A"], "a21oi_1": ["A1_A21B10", "B1_A10A20"], "mux2i_1": ["S_A01A10", "S_A00A11"],
        "fa_1": ["A_B1CIN0"], "ebufn_2": ["A_TE_B0"]}
HIDDEN = {"a21oi_1": ["A1_A20B10", "B1_A11A21"], "mux2i_1": ["S_A00A10"], "ebufn_2": ["A_TE_B1"]}
# ebufn_2's three-state events: the enable and disable run at the same points as an arc, and the
# disable delay with Z held at mid-rail at every slew
THREE_STATE = {"ebufn_2": ["TE_B_A0", "TE_B_A1"]}
FINDING = ("a21oi_1", "A1_A21B10", 0.0927, 0.075)
# at the slow corners: these arcs at the smallest slew and the largest load, where finding 27's
# looser setting put inv_8's falling energy 1.7 times its bound off
SLOW_ARCS = [("a21oi_1", "A1_A21B10", "Y"), ("inv_8", "A", "Y"), ("fa_1", "A_B1CIN0", "COUT")]

# one test a group, so that a failure names its group; the sum runs of every cell with more than
# one output make a group of their own
GROUPS = [(CORNER, name) for name in ARCS] + [(CORNER, "sums")] + [(corner, "") for corner in SLOW_CORNERS]
# listed misses, on signoff/pending as plan:convergence:fa_1 and plan:convergence:ebufn_2
MISSES = {(CORNER, "fa_1"): "plan:convergence:fa_1: doubling the wait moves fa_1's energy of A falling with B high "
                            "and CIN low at 0.01 ns and 0.5 fF from 23.216 fJ to 23.304 fJ (0.127 of the bound); "
                            "see signoff/pending",
          (CORNER, "ebufn_2"): "plan:convergence:ebufn_2: doubling the wait moves ebufn_2's hidden energy of A rising "
                               "with TE_B high at 0.01 ns from 2.611 fJ to 2.663 fJ (0.106 of the bound); see "
                               "signoff/pending"}


def tightened(spec):
    """trtol halved, chgtol and reltol divided by ten, and the step cap halved."""
    settings = dict(spec.simulation)
    settings["trtol"] /= 2
    settings["chgtol"] /= 10
    settings["reltol"] /= 10
    for name in ("step_cap_share", "step_cap_least_ps", "step_cap_greatest_ps"):
        settings[name] /= 2
    return dataclasses.replace(spec, simulation=settings)


def named_event(cell, label):
    events = [event for event in cells.enumerate_events(cell) if event.label() == label]
    assert len(events) == 1, f"{cell.name} has {len(events)} events {label}"
    return events[0]


def load_spec():
    return spec_module.load(ROOT / "tests/cases/spec.toml", ci_grid=True)


def finding_point(spec):
    name, label, slew, load = FINDING
    published = spec_module.load(spec.path).slew_index()
    slew = min(published, key=lambda value: abs(math.log(value / slew)))
    event = named_event(cells.cell_from_spec(spec, name), label)
    return Point("arc", name, event, event.outputs[0][0], float(slew), load)


def typical_points(spec, name):
    points = []
    slews = spec.slew_index(name)
    middle = slews[(len(slews) - 1) // 2]
    cell = cells.cell_from_spec(spec, name)
    loads = spec.load_index(name)
    pairs = ([(slew, loads[0]) for slew in slews] + [(middle, load) for load in loads[1:]]
             + [(slews[0], loads[-1]), (slews[-1], loads[-1])])
    for label in ARCS.get(name, []):
        event = named_event(cell, label)
        for output, _ in event.outputs:
            points += [Point("arc", name, event, output, float(slew), float(load)) for slew, load in pairs]
    for label in HIDDEN.get(name, []):
        event = named_event(cell, label)
        for slew in (slews[0], slews[-1]):
            points.append(Point("hidden", name, event, "", float(slew), float(loads[0])))
    for label in THREE_STATE.get(name, []):
        event = named_event(cell, label)
        for output, _ in event.released:
            points += [Point("three_state", name, event, output, float(slew), float(load)) for slew, load in pairs]
            points += [Point("disable", name, event, output, float(slew), float(loads[0])) for slew in slews]
    if name == FINDING[0]:
        points.append(finding_point(spec))
    return points


def sum_points(spec):
    """The sum runs of every cell, as gapel run places them."""
    points = []
    for name in ARCS:
        cell = cells.cell_from_spec(spec, name)
        points += characterise.sum_points(cell, cells.enumerate_events(cell), spec.slew_index(name),
                                          spec.load_index(name))
    return points


def history_points(spec):
    """The history runs of a21oi_1's hidden A1 and B1 states and its A1 arc, as gapel run places them."""
    cell = cells.cell_from_spec(spec, "a21oi_1")
    events = [named_event(cell, label) for label in HIDDEN["a21oi_1"] + [FINDING[1]]]
    return characterise.history_points(cell, events, spec.slew_index("a21oi_1"), spec.load_index("a21oi_1"))


def slow_points(spec):
    """The finding's arc at its fastest point and at the finding, and each slow arc at the far load."""
    cell = cells.cell_from_spec(spec, FINDING[0])
    event = named_event(cell, FINDING[1])
    slew, load = spec.slew_index(cell.name)[0], spec.load_index(cell.name)[0]
    points = [Point("arc", cell.name, event, event.outputs[0][0], float(slew), float(load)), finding_point(spec)]
    for name, label, output in SLOW_ARCS:
        event = named_event(cells.cell_from_spec(spec, name), label)
        points.append(Point("arc", name, event, output, float(spec.slew_index(name)[0]),
                            float(spec.load_index(name)[-1])))
    return points


def least_partner(spec, point):
    """The run at the smallest load from which an output booked second takes its change."""
    return dataclasses.replace(point, load=float(spec.load_index(point.cell)[0]))


def books_second(spec, point):
    return point.kind == "arc" and cells.cell_from_spec(spec, point.cell).books_second(point.event, point.output)


def group_points(spec, corner, name):
    """A group's points, with the partner of every output booked second."""
    if corner != CORNER:
        points = slow_points(spec)
    else:
        points = sum_points(spec) if name == "sums" else typical_points(spec, name)
    keys = {point.key() for point in points}
    for point in list(points):
        partner = least_partner(spec, point)
        if books_second(spec, point) and partner.key() not in keys:
            points.append(partner)
            keys.add(partner.key())
    return points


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
    base = {point.key(): convergence.figures(point, store[point.key()], *units) for point in points}
    out = {name: [] for name in variants}
    for name, measured in variants.items():
        other = {point.key(): convergence.figures(point, measured[point.key()], *units) for point in points}
        for point in points:
            label = f"{corner.name} {chosen[point.cell].describe(point)}"
            out[name] += convergence.moves(label, base[point.key()], other[point.key()])
            # an output booked second is judged by its change from the smallest load too
            if books_second(spec, point):
                least = least_partner(spec, point).key()
                out[name] += convergence.moves(label, convergence.second_output(base[point.key()], base[least]),
                                               convergence.second_output(other[point.key()], other[least]))
    return out


def print_moves(variant, moves):
    for move in moves:
        scale = 1e12 if move.figure.startswith(("delay", "slew")) else 1e15
        print(f"{variant:15s} {move.label:74s} {move.figure:9s} {move.value * scale:10.4f} "
              f"{move.moved * scale:10.4f} {move.share:6.3f}")


def test_covers_the_grid_ends_the_finding_and_the_slow_corners():
    spec = load_spec()
    finding = finding_point(spec)
    assert abs(finding.slew - 0.0927) < 1e-4 and finding.load == 0.075
    groups = {(corner, name): group_points(spec, corner, name) for corner, name in GROUPS}
    covered = {(corner, point.key()) for (corner, _), points in groups.items() for point in points}

    def arc(cell, label, output, slew, load):
        event = named_event(cells.cell_from_spec(spec, cell), label)
        return Point("arc", cell, event, output, float(slew), float(load)).key()

    # the finding and the slow arcs at every corner
    for corner in [CORNER] + SLOW_CORNERS:
        assert (corner, finding.key()) in covered
        slews, loads = spec.slew_index("a21oi_1"), spec.load_index("a21oi_1")
        assert (corner, arc("a21oi_1", FINDING[1], "Y", slews[0], loads[0])) in covered
        for name, label, output in SLOW_ARCS:
            slews, loads = spec.slew_index(name), spec.load_index(name)
            assert (corner, arc(name, label, output, slews[0], loads[-1])) in covered
        # COUT is booked second, so its run at the smallest load comes too
        slews, loads = spec.slew_index("fa_1"), spec.load_index("fa_1")
        assert (corner, arc("fa_1", "A_B1CIN0", "COUT", slews[0], loads[0])) in covered

    # both kinds of three-state run at the grid ends
    slews, loads = spec.slew_index("ebufn_2"), spec.load_index("ebufn_2")
    for label in THREE_STATE["ebufn_2"]:
        event = named_event(cells.cell_from_spec(spec, "ebufn_2"), label)
        for slew in (slews[0], slews[-1]):
            assert (CORNER, Point("disable", "ebufn_2", event, "Z", float(slew), float(loads[0])).key()) in covered
            for load in (loads[0], loads[-1]):
                assert (CORNER, Point("three_state", "ebufn_2", event, "Z", float(slew), float(load)).key()) in covered

    # grid ends of every arc at every output that it moves, and the hidden events
    for name, labels in ARCS.items():
        slews, loads = spec.slew_index(name), spec.load_index(name)
        for label in labels:
            event = named_event(cells.cell_from_spec(spec, name), label)
            for output, _ in event.outputs:
                for slew in (slews[0], slews[-1]):
                    for load in (loads[0], loads[-1]):
                        assert (CORNER, arc(name, label, output, slew, load)) in covered
    for name, labels in HIDDEN.items():
        slews, loads = spec.slew_index(name), spec.load_index(name)
        for label in labels:
            event = named_event(cells.cell_from_spec(spec, name), label)
            for slew in (slews[0], slews[-1]):
                assert (CORNER, Point("hidden", name, event, "", float(slew), float(loads[0])).key()) in covered

    # mux2i_1's S in both senses, fa_1's A moving both outputs, and fa_1's sum runs
    senses = {sense for point in groups[(CORNER, "mux2i_1")] if point.kind == "arc" for _, sense in point.event.outputs}
    assert senses == {"positive_unate", "negative_unate"}
    assert {point.output for point in groups[(CORNER, "fa_1")] if point.kind == "arc"} == {"SUM", "COUT"}
    fa_1 = cells.cell_from_spec(spec, "fa_1")
    sums = characterise.sum_points(fa_1, cells.enumerate_events(fa_1), spec.slew_index("fa_1"),
                                   spec.load_index("fa_1"))
    assert len(sums) == 12
    assert {point.key() for point in sums} == {point.key() for point in groups[(CORNER, "sums")]}

    # points a cell at tt_025C_1v80: every slew, the other loads and two far corners for each
    # arc and output (9 + 7 + 2, fa_1 7 + 5 + 2), two a hidden event, and the finding
    # ebufn_2: its A arc, two hidden runs, and for each TE_B state 18 three-state runs and 9 disable runs
    counts = {"inv_8": 18, "a21oi_1": 2 * 18 + 4 + 1, "mux2i_1": 2 * 18 + 2, "fa_1": 2 * 14,
              "ebufn_2": 18 + 2 + 2 * (18 + 9)}
    assert {name: len(groups[(CORNER, name)]) for name in ARCS} == counts
    assert {name: len({point.key() for point in groups[(CORNER, name)]}) for name in ARCS} == counts
    # a21oi_1 from A1 at its fastest point and at the finding, the slow arcs, and fa_1's COUT partner
    assert all(len(groups[(corner, "")]) == 6 for corner in SLOW_CORNERS)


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


def group_cases():
    for corner, name in GROUPS:
        # a crash is no listed miss, so only the failed judgement is expected
        marks = []
        if (corner, name) in MISSES:
            marks.append(pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[(corner, name)]))
        yield pytest.param(corner, name, marks=marks, id=f"{corner}-{name or 'slow'}")


@pytest.mark.parametrize("corner, name", list(group_cases()))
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
