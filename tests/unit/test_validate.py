import math

import pytest

from gapel import validate
from gapel.validate import ValidationError, bound, limits, within


def test_header_units(header):
    assert header.time_unit == pytest.approx(1e-9)
    assert header.energy_unit == pytest.approx(1e-12)


def test_limits_in_library_units(header):
    percent, floor = limits(header, "rise_power")
    assert percent == 3.0
    assert floor == pytest.approx(0.0005)
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        percent, floor = limits(header, table)
        assert percent == 5.0
        assert floor == pytest.approx(0.002)


# energy in pJ, where 3 % decides above 16.7 fJ and the floor below

@pytest.mark.parametrize("direct, error, inside", [
    (0.1, 0.0029, True), (0.1, 0.0031, False),
    (0.1, -0.0029, True), (0.1, -0.0031, False),
    (-0.1, 0.0029, True), (-0.1, 0.0031, False),
    (0.01, 0.00049, True), (0.01, 0.00051, False),
    (0.01, -0.00049, True), (0.01, -0.00051, False),
])
def test_energy_bound(header, direct, error, inside):
    percent, floor = limits(header, "fall_power")
    assert within(direct + error, direct, percent, floor) is inside


def test_energy_bound_sides(header):
    percent, floor = limits(header, "rise_power")
    assert bound(0.1, percent, floor) == pytest.approx(0.003)
    assert bound(0.01, percent, floor) == pytest.approx(0.0005)
    # the floor passes a point that the percentage alone would fail
    assert abs(0.00049) > 0.01 * percent / 100


# delay and slew in ns, where 5 % decides above 40 ps and the floor below

@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("direct, error, inside", [
    (0.2, 0.0099, True), (0.2, 0.0101, False),
    (0.2, -0.0099, True), (0.2, -0.0101, False),
    (0.02, 0.0019, True), (0.02, 0.0021, False),
    (0.02, -0.0019, True), (0.02, -0.0021, False),
    (-0.02, 0.0019, True), (-0.02, 0.0021, False),
])
def test_timing_bound(header, table, direct, error, inside):
    percent, floor = limits(header, table)
    assert within(direct + error, direct, percent, floor) is inside


def test_timing_bound_sides(header):
    percent, floor = limits(header, "cell_fall")
    assert bound(0.2, percent, floor) == pytest.approx(0.010)
    assert bound(0.02, percent, floor) == pytest.approx(0.002)


@pytest.mark.parametrize("table_value, direct", [
    (None, 0.1), (0.1, None), (math.nan, 0.1), (0.1, math.nan), (math.inf, 0.1),
])
def test_missing_value_raises(table_value, direct):
    with pytest.raises(ValidationError):
        within(table_value, direct, 3.0, 0.0005)


def test_record_follows_bound():
    inside = validate.Record("c", "Y", "A", "cell_rise", "published", 0.1, 0.01, 0.2099, 0.2, 0.01)
    past = validate.Record("c", "Y", "A", "cell_rise", "published", 0.1, 0.01, 0.2101, 0.2, 0.01)
    assert inside.ok and inside.ratio == pytest.approx(0.99)
    assert not past.ok and past.ratio == pytest.approx(1.01)
