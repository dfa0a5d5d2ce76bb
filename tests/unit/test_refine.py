"""Refinement: training lines around a published miss, a published point for an off-grid miss."""

import dataclasses

import numpy as np
import pytest

from gapel import cells, characterise, fit, flow, validate

SLEWS = np.geomspace(0.01, 1.5, 5)
LOADS = np.geomspace(0.0005, 0.075, 4)
FULL = "sky130_fd_sc_hd__inv_8"


class Model:
    def __init__(self):
        self.cell = cells.Cell("inv_8", FULL, ["A"], ["Y"], {"Y": cells.parse_function("!A")}, 1.0, True)
        events = cells.enumerate_events(self.cell)
        self.arc_groups = fit.arc_groups(self.cell, events, SLEWS, LOADS)
        self.hidden_groups = []
        self.three_state_groups = []


def record(kind, slew, load, ratio):
    return validate.Record(FULL, "Y", "A", "cell_fall", kind, slew, load, ratio, 0.0, 1.0)


def test_published_miss_adds_quarter_steps():
    model = Model()
    assert flow.refine([model], [record("published", SLEWS[2], LOADS[1], 1.2)])
    group = model.arc_groups[0]
    assert np.allclose(sorted(group.extra_slews), [SLEWS[2] * (SLEWS[1] / SLEWS[2]) ** 0.25,
                                                   SLEWS[2] * (SLEWS[3] / SLEWS[2]) ** 0.25])
    assert np.allclose(sorted(group.extra_loads), [LOADS[1] * (LOADS[0] / LOADS[1]) ** 0.25,
                                                   LOADS[1] * (LOADS[2] / LOADS[1]) ** 0.25])
    assert np.array_equal(group.slews, SLEWS) and np.array_equal(group.loads, LOADS)


def test_training_never_on_a_published_point():
    model = Model()
    flow.refine([model], [record("published", SLEWS[2], LOADS[1], 1.2)])
    group = model.arc_groups[0]
    for train, published in ((group.train_slews(), group.slews), (group.train_loads(), group.loads)):
        assert not any(np.isclose(published, value, rtol=1e-6).any() for value in train)
        assert np.all(np.diff(train) > 0)


def third(index, position):
    return index[position] + (index[position + 1] - index[position]) / 3


def middle(index, position):
    return round(float(np.sqrt(index[position] * index[position + 1])), 10)


def test_every_off_grid_miss_adds_a_published_point_in_its_intervals():
    low = record("off_grid", third(SLEWS, 0), third(LOADS, 0), 1.1)
    high = record("off_grid", third(SLEWS, 3), third(LOADS, 2), 1.5)
    for misses in ([low, high], [high, low]):
        model = Model()
        assert flow.refine([model], misses)
        group = model.arc_groups[0]
        np.testing.assert_allclose(group.slews, sorted([*SLEWS, middle(SLEWS, 0), middle(SLEWS, 3)]), rtol=0, atol=1e-15)
        np.testing.assert_allclose(group.loads, sorted([*LOADS, middle(LOADS, 0), middle(LOADS, 2)]), rtol=0, atol=1e-15)


def test_misses_in_one_interval_add_its_point_once():
    # two loads of one slew interval, and a rise and a fall table at the same point
    misses = [record("off_grid", third(SLEWS, 1), third(LOADS, 0), 1.2),
              record("off_grid", third(SLEWS, 1), third(LOADS, 2), 1.3),
              dataclasses.replace(record("off_grid", third(SLEWS, 1), third(LOADS, 2), 1.4), table="cell_rise")]
    model = Model()
    assert flow.refine([model], misses)
    group = model.arc_groups[0]
    np.testing.assert_allclose(group.slews, sorted([*SLEWS, middle(SLEWS, 1)]), rtol=0, atol=1e-15)
    np.testing.assert_allclose(group.loads, sorted([*LOADS, middle(LOADS, 0), middle(LOADS, 2)]), rtol=0, atol=1e-15)


def test_off_grid_miss_in_the_last_intervals():
    model = Model()
    assert flow.refine([model], [record("off_grid", third(SLEWS, 3), third(LOADS, 2), 1.01)])
    group = model.arc_groups[0]
    assert group.slews[-2] == pytest.approx(middle(SLEWS, 3)) and group.loads[-2] == pytest.approx(middle(LOADS, 2))


def test_misses_of_another_group_change_nothing():
    model = Model()
    other = validate.Record("sky130_fd_sc_hd__a21oi_1", "Y", "A1", "cell_fall", "published",
                            SLEWS[2], LOADS[1], 1.2, 0.0, 1.0)
    assert not flow.refine([model], [other])
    assert model.arc_groups[0].extra_slews == [] and model.arc_groups[0].extra_loads == []


def test_repeated_miss_adds_nothing_new():
    model = Model()
    miss = record("published", SLEWS[2], LOADS[1], 1.2)
    assert flow.refine([model], [miss])
    assert not flow.refine([model], [miss])


def test_added_published_point_is_the_training_point_it_replaces():
    # the same key, so the run made for training serves the new published point
    index = np.geomspace(0.01, 1.5, 9)
    training = characterise.staggered(index)
    for position in range(len(index) - 1):
        value = index[position] * 1.3
        assert flow.midpoint(index, value) == training[position + 1]


# three-state groups

EBUF = cells.Cell("ebuf", "unit__ebuf", ["A", "TE_B"], ["Z"], {"Z": cells.parse_function("A")}, 1.0, True,
                  ("Z",), {"Z": cells.parse_function("TE_B")})


class ThreeStateModel:
    def __init__(self):
        self.cell = EBUF
        self.arc_groups = []
        self.hidden_groups = []
        [group] = fit.three_state_groups(EBUF, cells.enumerate_events(EBUF), SLEWS, LOADS)
        self.three_state_groups = [group]


def three_state_record(timing_type, table, slew, load):
    return validate.Record("unit__ebuf", "Z", "TE_B", table, "off_grid", slew, load, 1.3, 0.0, 1.0,
                           timing_type=timing_type)


def test_disable_miss_adds_a_slew_and_enable_misses_add_both_axes():
    misses = [three_state_record("three_state_disable", "cell_fall", third(SLEWS, 0), float("nan")),
              three_state_record("three_state_enable", "cell_rise", third(SLEWS, 2), third(LOADS, 1)),
              three_state_record("three_state_enable", "rise_transition", third(SLEWS, 3), third(LOADS, 1))]
    for order in (misses, misses[::-1]):
        model = ThreeStateModel()
        assert flow.refine([model], order)
        group = model.three_state_groups[0]
        np.testing.assert_allclose(group.slews, sorted([*SLEWS, middle(SLEWS, 0), middle(SLEWS, 2), middle(SLEWS, 3)]),
                                   rtol=0, atol=1e-15)
        np.testing.assert_allclose(group.loads, sorted([*LOADS, middle(LOADS, 1)]), rtol=0, atol=1e-15)


def test_disable_miss_alone_leaves_the_loads():
    model = ThreeStateModel()
    assert flow.refine([model], [three_state_record("three_state_disable", "cell_rise", third(SLEWS, 1), float("nan"))])
    group = model.three_state_groups[0]
    np.testing.assert_allclose(group.slews, sorted([*SLEWS, middle(SLEWS, 1)]), rtol=0, atol=1e-15)
    assert np.array_equal(group.loads, LOADS)
