import csv
import math
from collections import Counter

import numpy as np
import pytest

from gapel import cells, fit, liberty, validate
from gapel.characterise import off_grid, off_grid_pairs
from gapel.validate import Record, ValidationError, bound, limits, within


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


# the enable, disable and power tables of a three-state output

# Z follows A and is off while TE_B is high; states are TE_B's events with A low (level 0) and high (level 1)
EBUF = cells.Cell("ebuf", "unit__ebuf", ["A", "TE_B"], ["Z"], {"Z": cells.parse_function("A")}, 1.0, True,
                  ("Z",), {"Z": cells.parse_function("TE_B")})
SLEWS = np.array([0.01, 0.1, 0.5, 1.5])
LOADS = np.array([0.0005, 0.005, 0.05])
VDD = 1.8


# measures in ns and pJ, bilinear in slew and load so that the written tables interpolate them exactly
def enable_delay(level, slew, load):
    return 0.04 + 0.01 * level + 0.2 * slew + 3 * load + 0.5 * slew * load


def enable_slew(level, slew, load):
    return 0.02 + 0.005 * level + 0.1 * slew + 6 * load + 0.2 * slew * load


def enable_supply(level, slew, load):
    return 0.010 + 0.003 * level + 0.002 * slew + load * VDD ** 2 * level


def disable_supply(level, slew, load):
    return 0.004 + 0.001 * level + 0.0005 * slew


def straight_disable(level, slew):
    return 0.03 + 0.012 * level + 0.15 * slew


def curved_disable(level, slew):
    return 0.03 + 0.012 * level + 0.05 * np.sqrt(slew)


def three_state_store(disable_delay=straight_disable):
    [group] = fit.three_state_groups(EBUF, cells.enumerate_events(EBUF), SLEWS, LOADS)
    store = {}
    for point in group.published_points() + group.off_grid_points():
        level = int(group.level(point.event))
        if point.kind == "disable":
            store[point.key()] = {"delay_a": disable_delay(level, point.slew), "level": level}
            continue
        slew, load = point.slew, point.load
        store[point.key()] = {"delay_b": enable_delay(level, slew, load), "slew_b": enable_slew(level, slew, load),
                              "supply_b": enable_supply(level, slew, load),
                              "supply_a": disable_supply(level, slew, load), "rises_b": bool(level), "level": level}
    return group, store


def by_state(function, level):
    values = function(level, SLEWS[:, None], LOADS[None, :])
    return np.broadcast_to(values, (len(SLEWS), len(LOADS))).copy()


def written_three_state(disable_delay=straight_disable):
    """The tables as the writer names them, worked out in the test from the measures by the energy convention."""
    def key(kind, name, when=""):
        return ("unit__ebuf", "Z", "TE_B", kind, name, when)

    tables = {key("three_state_enable", "cell_rise"): by_state(enable_delay, 1),
              key("three_state_enable", "cell_fall"): by_state(enable_delay, 0),
              key("three_state_enable", "rise_transition"): by_state(enable_slew, 1),
              key("three_state_enable", "fall_transition"): by_state(enable_slew, 0),
              # the enable edge books half of C*VDD^2, the disable edge its supply energy alone
              key("internal_power", "rise_power", "A"): by_state(enable_supply, 1) - LOADS * VDD ** 2 / 2,
              key("internal_power", "fall_power", "A"): by_state(disable_supply, 1),
              key("internal_power", "fall_power", "!A"): by_state(enable_supply, 0) - LOADS * VDD ** 2 / 2,
              key("internal_power", "rise_power", "!A"): by_state(disable_supply, 0)}
    out = {name: liberty.Table(SLEWS.copy(), LOADS.copy(), values) for name, values in tables.items()}
    # cell_rise is 0 to Z, cell_fall 1 to Z
    out[key("three_state_disable", "cell_rise")] = liberty.Table(SLEWS.copy(), None, disable_delay(0, SLEWS))
    out[key("three_state_disable", "cell_fall")] = liberty.Table(SLEWS.copy(), None, disable_delay(1, SLEWS))
    return out


def validate_ebuf(header, tables, group, store):
    return validate.validate_three_state(tables, header, "unit__ebuf", group, store, VDD)


def test_three_state_tables_match_direct_runs(header):
    group, store = three_state_store()
    records = validate_ebuf(header, written_three_state(), group, store)
    assert all(record.ok for record in records)
    pairs = len(off_grid_pairs(SLEWS, LOADS))
    counted = Counter((r.timing_type, r.when, r.kind) for r in records)
    assert counted == {("three_state_enable", "", "published"): 4 * 12, ("three_state_enable", "", "off_grid"): 4 * pairs,
                       ("three_state_disable", "", "published"): 2 * 4, ("three_state_disable", "", "off_grid"): 2 * 3,
                       ("", "A", "published"): 2 * 12, ("", "!A", "published"): 2 * 12}
    assert all(math.isnan(r.load) for r in records if r.timing_type == "three_state_disable")


TABLE_KEYS = {"disable": ("three_state_disable", "cell_fall", ""), "enable": ("three_state_enable", "cell_rise", ""),
              "enable_power": ("internal_power", "fall_power", "!A"), "disable_power": ("internal_power", "fall_power", "A")}


@pytest.mark.parametrize("factor", [0.99, 1.01, -0.99, -1.01])
@pytest.mark.parametrize("which, position", [("disable", (2,)), ("enable", (1, 2)), ("enable_power", (3, 1)),
                                             ("disable_power", (0, 0))])
def test_three_state_entry_just_either_side_of_its_bound(header, which, position, factor):
    group, store = three_state_store()
    tables = written_three_state()
    kind, name, when = TABLE_KEYS[which]
    table = tables[("unit__ebuf", "Z", "TE_B", kind, name, when)]
    direct = table.values[position]
    table.values[position] += factor * validate.bound(direct, *limits(header, name))
    records = [r for r in validate_ebuf(header, tables, group, store) if r.kind == "published"]
    slew = SLEWS[position[0]]
    load = LOADS[position[1]] if len(position) == 2 else None
    [moved] = [r for r in records if (r.table, r.timing_type or kind, r.when, r.slew) == (name, kind, when, slew)
               and (load is None or r.load == load)]
    assert bool(moved.ok) is (abs(factor) < 1) and moved.ratio == pytest.approx(abs(factor))
    assert all(r.ok for r in records if r is not moved)


def test_three_state_garbled_entry_is_a_miss(header):
    group, store = three_state_store()
    tables = written_three_state()
    tables[("unit__ebuf", "Z", "TE_B", "three_state_disable", "cell_rise", "")].values[1] = math.nan
    missed = [r for r in validate_ebuf(header, tables, group, store) if not r.ok]
    # the published entry and the two intervals that interpolate it
    assert [(r.timing_type, r.table, r.kind) for r in missed] == [("three_state_disable", "cell_rise", "published")] + [
        ("three_state_disable", "cell_rise", "off_grid")] * 2
    assert [r.slew for r in missed] == pytest.approx([SLEWS[1]] + list(off_grid(SLEWS)[:2]))


def test_disable_delay_off_the_grid_is_interpolated_linearly(header):
    # the delay is curved in slew, so the interpolated table and the direct run part
    group, store = three_state_store(curved_disable)
    records = validate_ebuf(header, written_three_state(curved_disable), group, store)
    off = [r for r in records if r.timing_type == "three_state_disable" and r.kind == "off_grid"]
    assert len(off) == 2 * (len(SLEWS) - 1)
    for record in off:
        level = 0 if record.table == "cell_rise" else 1
        i = int(np.searchsorted(SLEWS, record.slew)) - 1
        assert record.slew == pytest.approx(SLEWS[i] + (SLEWS[i + 1] - SLEWS[i]) / 3, rel=1e-12)
        low, high = curved_disable(level, SLEWS[i]), curved_disable(level, SLEWS[i + 1])
        assert record.table_value == pytest.approx(low + (high - low) / 3, rel=1e-12)
        assert record.direct == pytest.approx(curved_disable(level, record.slew), rel=1e-12)
        assert record.table_value != pytest.approx(record.direct, rel=1e-3)


def test_disable_table_with_a_load_index_fails(header):
    group, store = three_state_store()
    tables = written_three_state()
    key = ("unit__ebuf", "Z", "TE_B", "three_state_disable", "cell_fall", "")
    tables[key] = liberty.Table(SLEWS.copy(), LOADS.copy(), np.tile(straight_disable(1, SLEWS)[:, None], (1, 3)))
    with pytest.raises(ValidationError, match="three_state_disable cell_fall: written with a load index"):
        validate_ebuf(header, tables, group, store)


def test_disable_table_on_the_scalar_template_fails(header):
    group, store = three_state_store()
    tables = written_three_state()
    key = ("unit__ebuf", "Z", "TE_B", "three_state_disable", "cell_rise", "")
    tables[key] = liberty.Table(np.zeros(0), None, np.array([straight_disable(0, SLEWS[0])]))
    with pytest.raises(ValidationError, match="three_state_disable cell_rise: written with no index"):
        validate_ebuf(header, tables, group, store)


@pytest.mark.parametrize("key, message", [
    (("three_state_enable", "cell_fall", ""), "expected one three_state_enable cell_fall table, found 0"),
    (("three_state_disable", "cell_rise", ""), "expected one three_state_disable cell_rise table, found 0"),
    (("internal_power", "fall_power", "A"), "expected one internal_power fall_power table when A, found 0")])
def test_three_state_missing_table_fails(header, key, message):
    group, store = three_state_store()
    tables = written_three_state()
    del tables[("unit__ebuf", "Z", "TE_B") + key]
    with pytest.raises(ValidationError, match=f"unit__ebuf TE_B->Z: {message}"):
        validate_ebuf(header, tables, group, store)


def test_three_state_index_never_simulated_fails(header):
    group, store = three_state_store()
    tables = written_three_state()
    tables[("unit__ebuf", "Z", "TE_B", "three_state_disable", "cell_rise", "")].index_1[2] = 0.55
    with pytest.raises(ValidationError, match="three_state_disable cell_rise: written index value 0.55 was never"):
        validate_ebuf(header, tables, group, store)


@pytest.mark.parametrize("kind", ["disable", "three_state"])
def test_three_state_without_its_direct_run_fails(header, kind):
    group, store = three_state_store()
    off = [point for point in group.off_grid_points() if point.kind == kind]
    del store[off[-1].key()]
    with pytest.raises(ValidationError, match="unit__ebuf TE_B->Z: no direct run at a validation point"):
        validate_ebuf(header, written_three_state(), group, store)


def test_left_out_disable_arc_gives_no_disable_records(header):
    group, store = three_state_store()
    group.disable_kept = False
    tables = {key: table for key, table in written_three_state().items() if key[3] != "three_state_disable"}
    records = validate_ebuf(header, tables, group, store)
    assert records and all(r.ok for r in records)
    assert {r.timing_type for r in records} == {"three_state_enable", ""}


def test_three_state_records_in_the_csv(tmp_path):
    records = [Record("unit__ebuf", "Z", "TE_B", "cell_fall", "off_grid", 0.04, math.nan, 0.05, 0.049, 0.002,
                      timing_type="three_state_disable"),
               Record("unit__ebuf", "Z", "TE_B", "rise_power", "published", 0.01, 0.005, 0.01, 0.01, 0.0005, when="!A")]
    validate.write_records(records, tmp_path / "validation.csv")
    with open(tmp_path / "validation.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["timing_type"], row["when"], row["table"], row["load"]) for row in rows] == [
        ("three_state_disable", "", "cell_fall", "nan"), ("", "!A", "rise_power", "0.005")]
    assert records[0].where() == "0.04 ns"


@pytest.mark.parametrize("ratios", [(1.2, 0.7), (0.7, 1.2)])
def test_worst_keeps_three_state_families_apart(ratios):
    records = [Record("unit__ebuf", "Z", "TE_B", "cell_fall", "off_grid", 0.04, math.nan, 0.05 + ratio * 0.002, 0.05,
                      0.002, timing_type="three_state_disable") for ratio in ratios]
    records.append(Record("unit__ebuf", "Z", "A", "cell_fall", "off_grid", 0.04, 0.005, 0.05 + 0.002 * 2.0, 0.05, 0.002))
    worst = validate.worst(records)
    assert worst[("three_state_disable delay", "off_grid")].ratio == pytest.approx(1.2)
    assert worst[("delay", "off_grid")].ratio == pytest.approx(2.0)


def test_disable_arc_left_out_but_written_fails(header):
    group, store = three_state_store()
    group.disable_kept = False
    with pytest.raises(ValidationError, match="the disable arc was left out, and the file holds its cell_rise, cell_fall"):
        validate_ebuf(header, written_three_state(), group, store)


def test_enable_table_on_the_scalar_template_fails(header):
    group, store = three_state_store()
    tables = written_three_state()
    key = ("unit__ebuf", "Z", "TE_B", "three_state_enable", "cell_rise", "")
    tables[key] = liberty.Table(np.zeros(0), None, np.array([0.05]))
    with pytest.raises(ValidationError, match="three_state_enable cell_rise: written with no index"):
        validate_ebuf(header, tables, group, store)
