from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, fit, liberty, validate
from gapel.characterise import Point



def state(delay, transition, internal, supply):
    out = {}
    for direction in ("rise", "fall"):
        out[("delay", direction)] = np.array(delay[direction], dtype=float)
        out[("transition", direction)] = np.array(transition[direction], dtype=float)
        out[("internal", direction)] = np.array(internal[direction], dtype=float)
        out[("supply", direction)] = np.array(supply[direction], dtype=float)
    return out


# state one is slower at some points and state two at the others
ONE = state(delay={"rise": [[0.10, 0.30]], "fall": [[0.05, 0.21]]},
            transition={"rise": [[0.08, 0.50]], "fall": [[0.04, 0.33]]},
            internal={"rise": [[0.002, 0.004]], "fall": [[-0.001, 0.003]]},
            supply={"rise": [[0.005, 0.030]], "fall": [[0.001, 0.002]]})
TWO = state(delay={"rise": [[0.12, 0.25]], "fall": [[0.07, 0.20]]},
            transition={"rise": [[0.09, 0.45]], "fall": [[0.06, 0.31]]},
            internal={"rise": [[0.006, 0.010]], "fall": [[0.003, 0.001]]},
            supply={"rise": [[0.007, 0.036]], "fall": [[0.003, 0.004]]})


@pytest.mark.parametrize("order", [(ONE, TWO), (TWO, ONE)])
def test_combine_slowest_timing_mean_energy(order):
    tables = fit.combine(list(order))
    np.testing.assert_allclose(tables["cell_rise"], [[0.12, 0.30]])
    np.testing.assert_allclose(tables["cell_fall"], [[0.07, 0.21]])
    np.testing.assert_allclose(tables["rise_transition"], [[0.09, 0.50]])
    np.testing.assert_allclose(tables["fall_transition"], [[0.06, 0.33]])

    np.testing.assert_allclose(tables["rise_power"], [[0.004, 0.007]])
    np.testing.assert_allclose(tables["fall_power"], [[0.001, 0.002]])
    np.testing.assert_allclose(tables["rise_supply"], [[0.006, 0.033]])
    np.testing.assert_allclose(tables["fall_supply"], [[0.002, 0.003]])


def test_combine_needs_both_edges():
    only_rise = {key: value for key, value in ONE.items() if key[1] == "rise"}
    with pytest.raises(fit.FitError):
        fit.combine([only_rise])


def capacitance_model(values):
    """One pin A under two side states, with (cap_rise, cap_fall) for each."""
    points, store = [], {}
    for side, (rise, fall) in zip(((("B", False),), (("B", True),)), values):
        event = cells.Event("A", side, ())
        point = Point("capacitance", "unit", event, "", 0.1, 0.0005)
        points.append(point)
        store[point.key()] = {"cap_rise": rise, "cap_fall": fall}
    return SimpleNamespace(capacitance=points), store


@pytest.mark.parametrize("values", [[(0.0021, 0.0017), (0.0019, 0.0023)],
                                    [(0.0019, 0.0023), (0.0021, 0.0017)]])
def test_capacitances_take_largest_state(values):
    model, store = capacitance_model(values)
    caps = liberty.capacitances(model, store)["A"]
    assert caps["rise_capacitance"] == 0.0021
    assert caps["fall_capacitance"] == 0.0023
    assert caps["capacitance"] == 0.0023


def record(table, kind, error, bound=1.0):
    return validate.Record("unit", "Y", "A", table, kind, 0.1, 0.01, 1.0 + error, 1.0, bound)


def test_worst_per_family():
    records = [
        record("rise_power", "published", 0.2), record("fall_power", "published", 0.7),
        record("cell_rise", "published", 0.9), record("cell_fall", "published", 0.4),
        record("rise_transition", "published", 0.3), record("fall_transition", "published", 0.6),
        record("cell_rise", "off_grid", 0.5), record("cell_fall", "off_grid", 1.3),
        record("rise_transition", "off_grid", 0.8, bound=2.0),
        record("fall_transition", "off_grid", 0.5),
    ]
    for ordered in (records, records[::-1]):
        worst = validate.worst(ordered)
        assert set(worst) == {("energy", "published"), ("delay", "published"), ("slew", "published"),
                              ("delay", "off_grid"), ("slew", "off_grid")}
        assert worst[("energy", "published")].table == "fall_power"
        assert worst[("delay", "published")].table == "cell_rise"
        assert worst[("slew", "published")].table == "fall_transition"
        assert worst[("delay", "off_grid")].table == "cell_fall"
        # largest ratio, not largest error
        assert worst[("slew", "off_grid")].table == "fall_transition"


# non-unate timing

def select_group(kit_spec, reverse):
    cell = cells.cell_from_spec(kit_spec, "mux2i_1")
    events = cells.enumerate_events(cell)
    (group,) = [g for g in fit.arc_groups(cell, events, [0.1], [0.005]) if g.pin == "S"]
    if reverse:
        group.states = group.states[::-1]
    return group


def select_store(group):
    """Y rises on S's rising edge when A0 is low, and on its falling edge when A0 is high."""
    store = {}
    for event in group.states:
        a0_high = dict(event.side)["A0"]
        delays = {"rise": 0.140 if a0_high else 0.110, "fall": 0.070 if a0_high else 0.095}
        rises_a = not a0_high
        edges = {"a": "rise" if rises_a else "fall", "b": "fall" if rises_a else "rise"}
        store[group.point(event, 0.1, 0.005).key()] = {
            "rises_a": rises_a, "rises_b": not rises_a,
            **{f"delay_{edge}": delays[direction] for edge, direction in edges.items()},
            **{f"slew_{edge}": delays[direction] / 2 for edge, direction in edges.items()}}
    return store


@pytest.mark.parametrize("reverse", [False, True])
def test_non_unate_select_takes_the_slowest_state(kit_spec, reverse):
    group = select_group(kit_spec, reverse)
    assert group.sense == "non_unate"
    tables = group.direct_tables(select_store(group), 1.8, energy=False)
    np.testing.assert_allclose(tables["cell_rise"], [[0.140]])
    np.testing.assert_allclose(tables["cell_fall"], [[0.095]])
    np.testing.assert_allclose(tables["rise_transition"], [[0.070]])
    np.testing.assert_allclose(tables["fall_transition"], [[0.0475]])
