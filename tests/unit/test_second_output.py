"""The booking of an edge that moves two outputs, on a made-up cell with known energies."""

from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, fit, liberty, notes, stored, validate
from gapel.characterise import Point, sum_points

VDD = 1.8
SLEWS = np.array([0.01, 0.1, 1.0])
LOADS = np.array([0.0005, 0.005, 0.05])
LEAST = LOADS[0]

# Every edge of A moves P and Q the opposite way. P is booked first. Supply energies in pJ
# are separable in the two loads: a fixed part, C*VDD^2 for the output that rises, and a
# part that changes with Q's load on its own.
BASE = {"a": 0.030, "b": 0.024}
Q_FALL_DROP = -0.002           # pJ per pF: Q's fall draws a little less as its load grows
Q_RISE_EXTRA = 0.004           # pJ per pF beyond C*VDD^2 as Q rises into a larger load


def two_output_cell():
    functions = {"P": cells.parse_function("A"), "Q": cells.parse_function("!A")}
    return cells.Cell("two", "unit__two", ["A"], ["P", "Q"], functions, 1.0, True, ("P", "Q"))


def supply(edge, load_p, load_q, slew):
    """Supply energy of A's rise (a: P rises, Q falls) or fall (b: P falls, Q rises)."""
    if edge == "a":
        return BASE["a"] + 0.001 * slew + load_p * VDD ** 2 + Q_FALL_DROP * load_q
    return BASE["b"] + 0.001 * slew + load_q * VDD ** 2 + Q_RISE_EXTRA * load_q


def measure(load_p, load_q, slew, p_measured):
    rises_a = p_measured
    return {"supply_a": supply("a", load_p, load_q, slew), "supply_b": supply("b", load_p, load_q, slew),
            "rises_a": rises_a, "rises_b": not rises_a, "delay_a": 0.05, "delay_b": 0.06,
            "slew_a": 0.04, "slew_b": 0.05}


@pytest.fixture
def model():
    cell = two_output_cell()
    events = cells.enumerate_events(cell)
    groups = fit.arc_groups(cell, events, SLEWS, LOADS)
    store = {}
    for group in groups:
        for point in group.published_points():
            own = point.load
            loads = (own, LEAST) if group.output == "P" else (LEAST, own)
            store[point.key()] = measure(*loads, point.slew, group.output == "P")
    sums = sum_points(cell, events, SLEWS, LOADS)
    return SimpleNamespace(cell=cell, events=events, arc_groups=groups, sums=sums), store


def group(model, output):
    return next(g for g in model.arc_groups if g.output == output)


def test_roles(model):
    model, _ = model
    assert group(model, "P").seconds == (False,) and group(model, "P").others == (1,)
    assert group(model, "Q").second


def test_second_output_starts_at_zero(model):
    model, store = model
    tables = group(model, "Q").direct_tables(store, VDD)
    np.testing.assert_allclose(tables["rise_power"][:, 0], 0.0, atol=1e-15)
    np.testing.assert_allclose(tables["fall_power"][:, 0], 0.0, atol=1e-15)

    # the change with Q's own load, less the booked half of the added C*VDD^2
    added = LOADS - LEAST
    np.testing.assert_allclose(tables["rise_power"][0], Q_RISE_EXTRA * added + added * VDD ** 2 / 2)
    np.testing.assert_allclose(tables["fall_power"][0], Q_FALL_DROP * added - added * VDD ** 2 / 2)
    np.testing.assert_allclose(tables["fall_supply"][0], Q_FALL_DROP * added)


def test_first_output_carries_the_whole_edge(model):
    model, store = model
    tables = group(model, "P").direct_tables(store, VDD)
    slew = SLEWS[1]
    expected = supply("a", LOADS, LEAST, slew) - LOADS * VDD ** 2 / 2 - LEAST * VDD ** 2 / 2
    np.testing.assert_allclose(tables["rise_power"][1], expected)


def test_negative_increment_has_the_reason_second_output(model):
    model, store = model
    tables = group(model, "Q").direct_tables(store, VDD)
    entry, supply_fj = tables["fall_power"][0, 2] * 1e3, tables["fall_supply"][0, 2] * 1e3
    assert entry < 0 and supply_fj < 0
    reason = notes.reason_for(entry, supply_fj, LOADS[2] * 1e3, 2.0, VDD, True, False, second=True)
    assert reason == "second output"

    # a whole-edge entry never takes it, and a second-output entry takes no other
    assert notes.reason_for(entry, supply_fj, LOADS[2] * 1e3, 2.0, VDD, True, False) != "second output"
    assert notes.reason_for(-1.0, 0.5, 5.0, 2.0, VDD, True, True, second=True) == "none"


@pytest.mark.parametrize("supply_fj, holds", [(-notes.SECOND_SLACK_FJ, True),
                                              (-notes.SECOND_SLACK_FJ - 0.01, False)])
def test_second_output_slack(supply_fj, holds):
    assert notes.holds("second output", supply_fj, 50.0, 2.0, VDD, True, False, second=True) == holds


def test_second_output_on_a_rising_edge_or_an_input_fails():
    assert not notes.holds("second output", 0.1, 50.0, 2.0, VDD, True, True, second=True)
    assert not notes.holds("second output", 0.1, 0.0, 2.0, VDD, False, False, second=True)
    assert not notes.holds("split", 0.1, 50.0, 2.0, VDD, True, False, second=True)


def test_sum_points_load_both_outputs_above_the_smallest(model):
    model, _ = model
    (point,) = model.sums
    loads = point.loads()
    assert point.kind == "sum" and point.output == "P"
    assert loads["P"] > LEAST and loads["Q"] > LEAST and loads["P"] != loads["Q"]
    assert point.slew == SLEWS[1]


def test_sum_key_survives_the_store(model, tmp_path):
    model, _ = model
    (point,) = model.sums
    path = tmp_path / "measurements.json"
    stored.save_store({point.key(): {"supply_a": 0.1}}, path)
    assert stored.load_store(path) == {point.key(): {"supply_a": 0.1}}


def written(model, store):
    """The groups' tables as the writer would put them in the file, keyed as liberty.tables keys them."""
    out = {}
    for g in model.arc_groups:
        tables = g.direct_tables(store, VDD)
        for name in ("rise_power", "fall_power"):
            out[(model.cell.full_name, g.output, g.pin, "internal_power", name, "")] = liberty.Table(
                g.slews, g.loads, tables[name])
    return out


def sum_record(model, store, header, share):
    """The sum record once the direct run with both loads lies share below what the groups book."""
    (point,) = model.sums
    loads = point.loads()
    tables = written(model, store)
    booked_mean = sum(validate.entry(tables[(model.cell.full_name, g.output, "A", "internal_power", name, "")],
                                     point.slew, loads[g.output], "test")
                      for g in model.arc_groups for name in ("rise_power", "fall_power")) / 2
    direct_mean = booked_mean / (1 + share)
    # split the run's supply so both edges together give the wanted internal energy
    store = dict(store)
    total = 2 * direct_mean + (loads["P"] + loads["Q"]) * VDD ** 2
    store[point.key()] = {"supply_a": total * 0.6, "supply_b": total * 0.4}
    (record,) = validate.validate_sums(tables, header, model, store, VDD)
    return record


@pytest.mark.parametrize("share, inside", [(0.029, True), (0.031, False), (-0.029, True), (-0.031, False)])
def test_sum_check_bound(model, header, share, inside):
    model, store = model
    record = sum_record(model, store, header, share)
    assert record.kind == "sum" and record.pin == "P+Q" and record.related == "A"
    # the energies are large enough that the 3 % side of the bound applies
    assert abs(record.direct) * 0.03 > validate.ENERGY_FLOOR_J / header.energy_unit
    assert record.ok == inside


def test_separable_energies_add_up(model, header):
    model, store = model
    (point,) = model.sums
    loads = point.loads()
    store = dict(store)
    store[point.key()] = measure(loads["P"], loads["Q"], point.slew, True)
    (record,) = validate.validate_sums(written(model, store), header, model, store, VDD)
    assert record.error < 1e-12


def test_sum_check_needs_its_run(model, header):
    model, store = model
    with pytest.raises(validate.ValidationError, match="no direct run"):
        validate.validate_sums(written(model, store), header, model, store, VDD)


def test_sum_check_needs_a_written_entry(model, header):
    model, store = model
    tables = written(model, store)
    key = (model.cell.full_name, "Q", "A", "internal_power", "rise_power", "")
    table = tables[key]
    tables[key] = liberty.Table(table.index_1, table.index_2 * 1.01, table.values)
    with pytest.raises(validate.ValidationError, match="no written entry"):
        validate.validate_sums(tables, header, model, store, VDD)


def test_point_of_a_sum_run_is_distinct():
    event = cells.Event("A", (), (("P", "positive_unate"), ("Q", "negative_unate")))
    arc = Point("arc", "two", event, "P", 0.1, 0.005)
    both = Point("sum", "two", event, "P", 0.1, 0.005, (("Q", 0.05),))
    assert arc.key() != both.key() and len(both.key()) == 7
    assert both.loads() == {"P": 0.005, "Q": 0.05}


def test_sum_record_names_both_loads():
    record = validate.Record("unit__two", "P+Q", "A", "sum_power", "sum", 0.1, 0.005, 1.0, 1.0, 0.03, other_load=0.05)
    assert record.where() == "0.1 ns, 0.005 pF and 0.05 pF"
    plain = validate.Record("unit__two", "P", "A", "rise_power", "published", 0.1, 0.005, 1.0, 1.0, 0.03)
    assert plain.where() == "0.1 ns, 0.005 pF"


def test_sum_run_without_the_second_load_fails(model, header):
    model, store = model
    (point,) = model.sums
    bare = Point("sum", point.cell, point.event, point.output, point.slew, point.load, (("R", 0.05),))
    store = {**store, bare.key(): {"supply_a": 0.1, "supply_b": 0.1}}
    model.sums = [bare]
    with pytest.raises(validate.ValidationError, match="gives Q no load"):
        validate.validate_sums(written(model, store), header, model, store, VDD)
