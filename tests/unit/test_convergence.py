import math

import pytest

from gapel import cells, convergence
from gapel.characterise import Point
from gapel.convergence import ConvergenceError, Move


def moved_by(share, value, bound, sign=1):
    return Move("a21oi_1 A1", "delay_a", value, value + sign * share * bound, bound)


@pytest.mark.parametrize("sign", [1, -1])
def test_move_of_009_passes_and_011_fails(sign):
    inside = moved_by(0.09, 40e-12, 2e-12, sign)
    past = moved_by(0.11, 40e-12, 2e-12, sign)
    assert convergence.judge([inside]) == (inside, True)
    assert convergence.judge([past]) == (past, False)
    assert convergence.judge([inside, past])[1] is False


def test_worst_is_the_same_in_both_orders():
    small = moved_by(0.03, 1e-15, 0.5e-15)
    large = moved_by(0.07, 1e-15, 0.5e-15, -1)
    assert convergence.worst([small, large]) is large
    assert convergence.worst([large, small]) is large


def test_unreadable_move_is_the_worst_and_fails():
    good = moved_by(0.01, 40e-12, 2e-12)
    unread = Move("a21oi_1 A1", "slew_b", 40e-12, math.nan, 2e-12)
    assert convergence.judge([good, unread]) == (unread, False)
    assert convergence.judge([unread, good]) == (unread, False)


def test_nothing_to_judge_fails():
    with pytest.raises(ConvergenceError, match="no figures"):
        convergence.judge([])


def test_figure_missing_in_the_compared_run_fails():
    base = {"delay_a": (40e-12, 2e-12), "energy_a": (1e-15, 0.5e-15)}
    with pytest.raises(ConvergenceError, match="no energy_a"):
        convergence.moves("a21oi_1 A1", base, {"delay_a": (41e-12, 2e-12)})


def arc_measures(delay, supply):
    return {"delay_a": delay, "delay_b": delay, "slew_a": delay, "slew_b": delay,
            "supply_a": supply, "supply_b": supply}


def test_figures_take_the_validation_bounds(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "inv_8")
    event = next(e for e in cells.enumerate_events(cell) if e.kind == "arc")
    # 1 pF at 1 V books 0.5 pJ to each edge; in ns, pF and pJ
    point = Point("arc", "inv_8", event, "Y", 0.01, 1.0)
    figures = convergence.figures(point, arc_measures(0.1, 0.5 + 0.1), 1.0, 1e-12, 1e-9, 1e-12)
    # 100 ps: 5 % is 5 ps, above the 2 ps floor; 100 fJ: 3 % is 3 fJ, above the 0.5 fJ floor
    assert figures["delay_a"] == pytest.approx((100e-12, 5e-12))
    assert figures["energy_b"] == pytest.approx((100e-15, 3e-15))
    small = convergence.figures(point, arc_measures(0.03, 0.5 + 0.01), 1.0, 1e-12, 1e-9, 1e-12)
    # 30 ps and 10 fJ: the floors of 2 ps and 0.5 fJ
    assert small["slew_a"] == pytest.approx((30e-12, 2e-12))
    assert small["energy_a"] == pytest.approx((10e-15, 0.5e-15))


def test_hidden_figures_hold_energy_only(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "a21oi_1")
    event = next(e for e in cells.enumerate_events(cell) if e.kind == "hidden")
    point = Point("hidden", "a21oi_1", event, "", 0.01, 0.0005)
    figures = convergence.figures(point, {"supply_a": -0.003, "supply_b": 0.004}, 1.8, 1e-12, 1e-9, 1e-12)
    assert sorted(figures) == ["energy_a", "energy_b"]
    # no load term on a hidden edge
    assert figures["energy_a"][0] == pytest.approx(-3e-15)


def fa_1_event(kit_spec, label):
    cell = cells.cell_from_spec(kit_spec, "fa_1")
    return next(event for event in cells.enumerate_events(cell) if event.label() == label)


def test_sum_run_energy_takes_off_every_moved_load(kit_spec):
    both = fa_1_event(kit_spec, "A_B1CIN0")
    assert sorted(output for output, _ in both.outputs) == ["COUT", "SUM"]
    measured = {"supply_a": 0.045, "supply_b": 0.035}
    # SUM at 10 fF and COUT at 20 fF: 15 fJ of load to each edge at 1 V
    point = Point("sum", "fa_1", both, "SUM", 0.1, 0.01, (("COUT", 0.02),))
    figures = convergence.figures(point, measured, 1.0, 1e-12, 1e-9, 1e-12)
    assert sorted(figures) == ["energy_a", "energy_b"]
    assert figures["energy_a"] == pytest.approx((30e-15, 0.9e-15))
    assert figures["energy_b"] == pytest.approx((20e-15, 0.6e-15))

    # COUT holds its load but does not move
    alone = fa_1_event(kit_spec, "A_B0CIN0")
    point = Point("sum", "fa_1", alone, "SUM", 0.1, 0.01, (("COUT", 0.02),))
    assert convergence.figures(point, measured, 1.0, 1e-12, 1e-9, 1e-12)["energy_a"][0] == pytest.approx(40e-15)


def test_sum_run_without_a_load_for_a_moved_output_fails(kit_spec):
    point = Point("sum", "fa_1", fa_1_event(kit_spec, "A_B1CIN0"), "SUM", 0.1, 0.01)
    with pytest.raises(ConvergenceError, match="gives COUT no load"):
        convergence.figures(point, {"supply_a": 0.045, "supply_b": 0.035}, 1.0, 1e-12, 1e-9, 1e-12)


def energies(a, b):
    return {name: (value, convergence.bound(value, convergence.ENERGY_PCT, convergence.ENERGY_FLOOR_J))
            for name, value in (("energy_a", a), ("energy_b", b))}


def test_second_output_change_takes_its_own_bound():
    change = convergence.second_output(energies(3.2e-15, 30e-15), energies(3.0e-15, 50e-15))
    # 0.2 fJ takes the 0.5 fJ floor, -20 fJ takes 3 % of its size
    assert change["change_a"] == pytest.approx((0.2e-15, 0.5e-15))
    assert change["change_b"] == pytest.approx((-20e-15, 0.6e-15))


@pytest.mark.parametrize("moved, passed", [(0.045e-15, True), (0.055e-15, False)])
def test_second_output_move_is_judged_against_the_change(moved, passed):
    base, least = energies(30e-15, 20e-15), energies(29.8e-15, 20e-15)
    other = energies(30e-15 + moved, 20e-15)
    # well inside the 0.9 fJ bound of the whole energy, but 0.09 or 0.11 of the change's 0.5 fJ
    assert convergence.judge(convergence.moves("fa_1 A", base, other))[1] is True
    rows = convergence.moves("fa_1 A", convergence.second_output(base, least),
                             convergence.second_output(other, least))
    worst, judged = convergence.judge(rows)
    assert worst.figure == "change_a" and judged is passed


def test_second_output_without_an_energy_fails():
    with pytest.raises(ConvergenceError, match="no energy_b"):
        convergence.second_output({"energy_a": (1e-15, 0.5e-15)}, energies(1e-15, 1e-15))
