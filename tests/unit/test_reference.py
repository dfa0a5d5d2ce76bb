import math
import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gapel import cli, reference
from gapel.liberty import Table
from gapel.reference import Entry, ReferenceError, Result

CASES = Path(__file__).resolve().parents[1] / "cases" / "reference"
OURS = CASES / "ours_pj.lib"
OURS_FF = CASES / "ours_ff.lib"
KIT = CASES / "kit_pj.lib"
KIT_CORNER = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def result():
    return reference.compare(OURS, KIT)


def close(value, expected):
    return value is None if expected is None else value is not None and value == pytest.approx(expected)


def entry_at(result, cell, pin, table, slew, load=None):
    found = [entry for entry in result.entries
             if (entry.cell, entry.pin, entry.table) == (cell, pin, table)
             and close(entry.slew_ns, slew) and close(entry.load_pf, load)]
    assert len(found) == 1
    return found[0]


def by_hand(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    return (f00 * (x1 - x) * (y1 - y) + f10 * (x - x0) * (y1 - y)
            + f01 * (x1 - x) * (y - y0) + f11 * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


# interpolation

def test_two_axis_entry_off_both_axes(result):
    # ours Y rise_power around (0.02 ns, 0.005 pF), in fJ
    expected = by_hand(0.01, 0.1, 0.001, 0.01, 10.0, 12.0, 13.0, 16.0, 0.02, 0.005)
    entry = entry_at(result, "unit__inv_1", "Y", "rise_power", 0.02, 0.005)
    assert entry.ours_fj == pytest.approx(expected, rel=1e-12)
    assert entry.kit_fj == pytest.approx(11.0, rel=1e-12)
    assert entry.error_pct == pytest.approx(abs(expected - 11.0) / 11.0 * 100, rel=1e-12)


def test_two_axis_entry_in_last_interval_of_both_axes(result):
    expected = by_hand(0.1, 1.0, 0.01, 0.1, 16.0, 26.0, 46.0, 58.0, 0.5, 0.05)
    entry = entry_at(result, "unit__inv_1", "Y", "rise_power", 0.5, 0.05)
    assert entry.ours_fj == pytest.approx(expected, rel=1e-12)


def test_grid_end_within_tolerance_is_kept_and_points_outside_are_counted(result):
    entry = entry_at(result, "unit__inv_1", "Y", "rise_power", 1.0000000005, 0.005)
    assert entry.ours_fj == pytest.approx(by_hand(0.1, 1.0, 0.001, 0.01, 12.0, 20.0, 16.0, 26.0, 1.0, 0.005))
    assert not [entry for entry in result.entries if entry.slew_ns > 1.1 or (entry.load_pf or 0) > 0.11]
    # Y: 6 of 12 points outside for each table, A: 1 of 3 for each table
    assert result.left_out == 2 * 6 + 2 * 1


def test_small_kit_value_uses_the_floor(result):
    entry = entry_at(result, "unit__inv_1", "Y", "fall_power", 0.02, 0.05)
    assert entry.kit_fj == pytest.approx(0.2)
    assert entry.error_pct == pytest.approx(abs(entry.ours_fj - 0.2) / 0.5 * 100, rel=1e-12)


def test_linear_off_grid_and_in_last_interval():
    table = Table(np.array([0.01, 0.1, 1.0]), None, np.array([4.0, 6.0, 11.0]))
    assert reference.linear(table, 0.04) == pytest.approx(4.0 + (0.04 - 0.01) / (0.1 - 0.01) * (6.0 - 4.0))
    assert reference.linear(table, 0.7) == pytest.approx(6.0 + (0.7 - 0.1) / (1.0 - 0.1) * (11.0 - 6.0))
    assert reference.linear(table, 0.1) == pytest.approx(6.0)


def test_one_axis_entry(result):
    entry = entry_at(result, "unit__inv_1", "A", "rise_power", 0.5)
    assert entry.load_pf is None
    assert entry.ours_fj == pytest.approx(6.0 + (0.5 - 0.1) / 0.9 * 5.0, rel=1e-12)


# units

def test_femtofarad_file_gives_the_same_errors(result):
    other = reference.compare(OURS_FF, KIT)
    assert len(other.entries) == len(result.entries)
    for first, second in zip(result.entries, other.entries):
        assert (first.cell, first.pin, first.related_pin, first.table, first.when) == \
            (second.cell, second.pin, second.related_pin, second.table, second.when)
        assert second.slew_ns == pytest.approx(first.slew_ns, rel=1e-12)
        assert close(second.load_pf, first.load_pf)
        assert second.ours_fj == pytest.approx(first.ours_fj, rel=1e-9)
        assert second.error_pct == pytest.approx(first.error_pct, rel=1e-9, abs=1e-9)
    assert other.left_out == result.left_out
    assert other.unmatched == result.unmatched


# matching

def test_when_matches_the_same_function_only(result):
    pin_a = [entry for entry in result.entries if (entry.cell, entry.pin) == ("unit__and3_1", "A")]
    assert {(entry.when, entry.ours_when) for entry in pin_a} == {("!B | !C", "!(B&C)")}
    pin_x = [entry for entry in result.entries if (entry.cell, entry.pin) == ("unit__and3_1", "X")]
    assert {(entry.related_pin, entry.when, entry.ours_when) for entry in pin_x} == {("A", "B&C", "C&B")}


def test_kit_group_without_when_is_compared_with_each_of_ours(result):
    pin_b = [entry for entry in result.entries if (entry.cell, entry.pin) == ("unit__and3_1", "B")]
    assert sorted((entry.ours_when, entry.slew_ns) for entry in pin_b) == \
        [("!A | !C", 0.1), ("!A | !C", 0.5), ("A&C", 0.1), ("A&C", 0.5)]
    assert {entry.when for entry in pin_b} == {""}


def test_groups_without_a_counterpart_are_listed(result):
    listed = [(item.side, item.cell, item.pin, item.related_pin, item.table, item.when) for item in result.unmatched]
    assert listed == [
        ("kit", "unit__and3_1", "X", "B", "rise_power", "A&C"),
        ("ours", "unit__and3_1", "A", "", "rise_power", "B&C"),
        ("ours", "unit__and3_1", "X", "C", "rise_power", "A&B"),
        ("ours", "unit__or2_1", "X", "A", "rise_power", ""),
    ]


def test_same_function():
    assert reference.same_function("A&!B", "!B&A")
    assert reference.same_function("!B | !C", "!(B&C)")
    assert not reference.same_function("A&!B", "A&B")
    assert not reference.same_function("A", "A&B")


# check

def made_up(error, cell="unit__inv_1"):
    return Entry(cell, "Y", "A", "rise_power", "", 0.1, 0.01, 1.0, 1.0, error)


@pytest.mark.parametrize("middle, passes", [(39.9, True), (40.0, True), (40.1, False)])
def test_median_against_limit(middle, passes):
    result = Result(["unit__inv_1"], [made_up(5.0), made_up(middle), made_up(90.0)])
    assert result.median_pct == middle
    failures = reference.check(result, 40)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "median" in failures[0]


def test_cell_without_a_match_fails(result):
    assert reference.check(result, 1000) == \
        ["unit__or2_1: no entry matched the kit; an empty comparison is not a pass"]


def test_no_entry_at_all_fails():
    failures = reference.check(Result([], []), 40)
    assert len(failures) == 1 and "empty comparison" in failures[0]


def test_counts_and_medians_per_cell(result):
    assert result.cell_counts == {"unit__inv_1": 16, "unit__and3_1": 10, "unit__or2_1": 0}
    medians = result.cell_medians
    assert medians["unit__inv_1"] == pytest.approx(np.median([entry.error_pct for entry in result.entries
                                                              if entry.cell == "unit__inv_1"]))
    assert np.isnan(medians["unit__or2_1"])
    assert result.matched == 26


# errors

@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("name, message", [("nokit.lib", "missing"), ("unparsable.lib", "cannot parse"),
                                           ("bad_shape.lib", "shape")])
def test_bad_file_raises_with_its_name(side, name, message):
    paths = [OURS, KIT]
    paths[side] = CASES / name
    with pytest.raises(ReferenceError, match=message) as raised:
        reference.compare(*paths)
    assert str(CASES / name) in str(raised.value)


def test_file_without_units_raises(tmp_path):
    text = OURS.read_text()
    assert 'capacitive_load_unit(1.0000000000, "pf");' in text
    path = tmp_path / "no_units.lib"
    path.write_text(text.replace('capacitive_load_unit(1.0000000000, "pf");', ""))
    with pytest.raises(ReferenceError, match="units") as raised:
        reference.compare(path, KIT)
    assert str(path) in str(raised.value)


# report

@pytest.mark.parametrize("errors", [(12.5, 31.0), (31.0, 12.5)])
def test_furthest_entry(errors, tmp_path):
    result = Result(["unit__inv_1"], [made_up(error) for error in errors])
    assert result.furthest("unit__inv_1").error_pct == 31.0
    assert result.furthest().error_pct == 31.0
    summary, _, _ = reference.write_report(result, tmp_path, 100.0)
    rows = summary.read_text().splitlines()
    assert rows[1].startswith("cell,unit__inv_1,,2,21.750,31.000,")
    assert rows[2].startswith("group,unit__inv_1,Y from A rise_power,2,21.750,31.000,")
    assert rows[3].startswith("overall,,,2,21.750,31.000,")


def test_group_rows(result, tmp_path):
    summary, _, _ = reference.write_report(result, tmp_path, 100.0)
    groups = [row.split(",") for row in summary.read_text().splitlines() if row.startswith("group,")]
    assert sum(int(row[3]) for row in groups) == result.matched
    for cell in result.cells:
        for label, entries in result.groups(cell).items():
            row = next(row for row in groups if row[1] == cell and row[2] == label)
            assert float(row[4]) == pytest.approx(np.median([entry.error_pct for entry in entries]), abs=1e-3)


def test_report_is_repeatable(result, tmp_path):
    first = reference.write_report(result, tmp_path / "first", 100.0)
    second = reference.write_report(result, tmp_path / "second", 100.0)
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()
    entries = first[1].read_text().splitlines()
    assert entries[0] == "cell,pin,related_pin,table,when,slew_ns,load_pf,ours_fj,kit_fj,error_pct"
    assert len(entries) == 1 + len(result.entries)
    summary = first[0].read_text().splitlines()
    assert summary[-1] == "left_out,,,14,,,"
    assert sum(row.startswith("only_") for row in summary) == 4


# cutting cells out of a kit file

def test_cut_skips_comments_strings_and_absent_cells():
    text = reference.cut_cells(KIT, ["unit__inv_1", "nokit__inv_1"])
    library = parse_liberty(text)
    cells = library.get_groups("cell")
    assert [str(cell.args[0]).strip('"') for cell in cells] == ["unit__inv_1"]
    assert [str(pin.args[0]).strip('"') for pin in cells[0].get_groups("pin")] == ["A", "Y"]


def test_cut_from_the_kit_corner():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_CORNER
    assert path.is_file(), f"{path} is missing"
    library = parse_liberty(reference.cut_cells(path, ["sky130_fd_sc_hd__inv_8"]))
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == ["sky130_fd_sc_hd__inv_8"]
    tables = reference.power_tables(library, path, reference.units_of(path))
    assert {key[1:4] for key in tables} == {("Y", "A", "rise_power"), ("Y", "A", "fall_power")}
    assert all(table.values.shape == (len(table.index_1), len(table.index_2)) for table in tables.values())


# groups above the information limit

def group_entries(table, errors):
    return [Entry("unit__inv_1", "Y", "A", table, "", 0.1 * (index + 1), 0.01, 1.0, 1.0, error)
            for index, error in enumerate(errors)]


@pytest.mark.parametrize("middle, flagged", [(99.0, False), (100.0, False), (101.0, True)])
def test_group_median_against_info_limit(middle, flagged):
    result = Result(["unit__inv_1"], group_entries("rise_power", [5.0, middle, 300.0]))
    findings = reference.group_findings(result, 100.0)
    if flagged:
        assert [(finding.label, len(finding.entries), finding.median_pct) for finding in findings] == \
            [("Y from A rise_power", 3, middle)]
        assert findings[0].furthest.error_pct == 300.0
    else:
        assert findings == []


@pytest.mark.parametrize("order", [1, -1])
def test_group_finding_picks_the_same_group_in_either_order(order):
    groups = [group_entries("rise_power", [90.0, 160.0, 240.0][::order]),
              group_entries("fall_power", [20.0, 60.0, 110.0][::order])]
    result = Result(["unit__inv_1"], [entry for group in groups[::order] for entry in group])
    findings = reference.group_findings(result, 100.0)
    assert len(findings) == 1
    finding = findings[0]
    assert (finding.cell, finding.label, len(finding.entries)) == ("unit__inv_1", "Y from A rise_power", 3)
    assert finding.median_pct == 160.0
    assert finding.furthest.error_pct == 240.0


@pytest.mark.parametrize("limit", [0.0, -100.0, float("nan")])
def test_garbled_info_limit_raises(limit):
    result = Result(["unit__inv_1"], group_entries("rise_power", [5.0, 150.0, 300.0]))
    with pytest.raises(ValueError, match="limit_pct"):
        reference.group_findings(result, limit)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_group_with_an_error_that_is_not_a_number_raises(bad):
    result = Result(["unit__inv_1"], group_entries("rise_power", [5.0, bad, 300.0]))
    with pytest.raises(ReferenceError, match="Y from A rise_power has an error that is not a number"):
        reference.group_findings(result, 100.0)


def test_group_finding_row(tmp_path):
    result = Result(["unit__inv_1"], group_entries("rise_power", [5.0, 150.0, 300.0])
                    + group_entries("fall_power", [5.0, 20.0, 30.0]))
    summary, _, _ = reference.write_report(result, tmp_path, 100.0)
    rows = [row for row in summary.read_text().splitlines() if row.startswith("group_above_info,")]
    assert len(rows) == 1
    assert rows[0].startswith("group_above_info,unit__inv_1,Y from A rise_power,3,150.000,300.000,")
    assert "ours 1.000 fJ, kit 1.000 fJ" in rows[0]


# energy of a whole cycle

def power_entry(table, slew, ours, kit, load=0.01, floor_fj=0.5):
    error = abs(ours - kit) / max(abs(kit), floor_fj) * 100
    return Entry("unit__inv_1", "Y", "A", table, "", slew, load, ours, kit, error)


def test_cycle_error_against_a_hand_sum():
    # each edge is 1/11 off the kit, and the edges have opposite signs
    entries = [power_entry("rise_power", 0.1, 10.0, 11.0), power_entry("fall_power", 0.1, -6.0, -5.5)]
    assert [entry.error_pct for entry in entries] == [pytest.approx(100 / 11), pytest.approx(100 / 11)]
    pairs = reference.cycle_pairs(Result(["unit__inv_1"], entries))
    assert len(pairs) == 1 and pairs[0].unpaired == ""
    cycle, = pairs[0].cycles
    assert (cycle.ours_fj, cycle.kit_fj) == (pytest.approx(4.0), pytest.approx(5.5))
    assert cycle.error_pct == pytest.approx(1.5 / 5.5 * 100, rel=1e-12)
    assert reference.cycle_error(10.0, -6.0, 11.0, -5.5, 0.5) == pytest.approx(1.5 / 5.5 * 100, rel=1e-12)


@pytest.mark.parametrize("kit_fall, divisor", [(-0.2, 0.5), (0.19, 0.5), (0.21, 0.51)])
def test_cycle_error_floor(kit_fall, divisor):
    # the kit's sum is 0.1 fJ, 0.49 fJ and 0.51 fJ
    kit_sum = 0.3 + kit_fall
    expected = abs(0.9 - kit_sum) / divisor * 100
    assert reference.cycle_error(0.6, 0.3, 0.3, kit_fall, 0.5) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values", [(math.nan, 1.0, 1.0, 1.0, 0.5), (1.0, math.inf, 1.0, 1.0, 0.5),
                                    (1.0, 1.0, None, 1.0, 0.5), (1.0, 1.0, 1.0, "1.0", 0.5),
                                    (1.0, 1.0, 1.0, 1.0, 0.0)])
def test_garbled_cycle_raises(values):
    with pytest.raises(ReferenceError):
        reference.cycle_error(*values)


@pytest.mark.parametrize("tables, unpaired", [(["rise_power"], "rise_only"), (["fall_power"], "fall_only")])
def test_half_matched_pair_is_unpaired(tables, unpaired, tmp_path):
    entries = [power_entry(table, slew, 2.0, 1.0) for table in tables for slew in (0.1, 0.2)]
    result = Result(["unit__inv_1"], entries)
    pair, = reference.cycle_pairs(result)
    assert pair.unpaired == unpaired and pair.cycles == []
    assert math.isnan(pair.median_pct) and pair.furthest is None
    summary, _, cycles = reference.write_report(result, tmp_path, 100.0)
    rows = [row for row in summary.read_text().splitlines() if row.startswith("cycle")]
    assert rows == [f"cycle_{unpaired},unit__inv_1,Y from A rise_power + fall_power,,,,"
                    f"only {tables[0]} matched (2 entries)"]
    assert cycles.read_text().splitlines() == [",".join(reference.CYCLE_COLUMNS)]


@pytest.mark.parametrize("fall_points", [[(0.1, 0.01), (0.3, 0.01)], [(0.1, 0.01)], [(0.1, 0.01), (0.2, 0.02)],
                                         [(0.1, 0.01), (0.2, None)]])
def test_pair_at_different_points_is_unpaired(fall_points, tmp_path):
    entries = [power_entry("rise_power", slew, 2.0, 1.0) for slew in (0.1, 0.2)]
    entries += [power_entry("fall_power", slew, -1.0, -0.5, load) for slew, load in fall_points]
    result = Result(["unit__inv_1"], entries)
    pair, = reference.cycle_pairs(result)
    assert pair.unpaired == "points_differ" and pair.cycles == []
    summary, _, _ = reference.write_report(result, tmp_path, 100.0)
    rows = [row for row in summary.read_text().splitlines() if row.startswith("cycle")]
    assert rows == [f"cycle_points_differ,unit__inv_1,Y from A rise_power + fall_power,,,,"
                    f"rise_power and fall_power matched at different kit points (2 and {len(fall_points)})"]


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_median_and_furthest_in_either_order(order, tmp_path):
    # kit sums of 10 fJ, cycle errors of 10 %, 50 % and 20 %
    points = [(0.1, 6.0, 5.0), (0.2, 9.0, 6.0), (0.3, 6.0, 6.0)]
    entries = []
    for slew, ours_rise, ours_fall in points[::order]:
        entries.append(power_entry("rise_power", slew, ours_rise, 12.0))
    for slew, ours_rise, ours_fall in points[::order]:
        entries.append(power_entry("fall_power", slew, ours_fall, -2.0))
    result = Result(["unit__inv_1"], entries)
    pair, = reference.cycle_pairs(result)
    assert sorted(cycle.error_pct for cycle in pair.cycles) == \
        [pytest.approx(10.0), pytest.approx(20.0), pytest.approx(50.0)]
    assert pair.median_pct == pytest.approx(20.0)
    assert pair.furthest.slew_ns == 0.2 and pair.furthest.error_pct == pytest.approx(50.0)

    summary, _, cycles = reference.write_report(result, tmp_path, 100.0)
    rows = [row for row in summary.read_text().splitlines() if row.startswith("cycle")]
    assert rows == ['cycle,unit__inv_1,Y from A rise_power + fall_power,3,20.000,50.000,'
                    '"at 0.2000 ns, 0.010000 pF: ours 15.000 fJ, kit 10.000 fJ"']
    lines = cycles.read_text().splitlines()
    assert lines[0] == ("cell,pin,related_pin,when,ours_when,slew_ns,load_pf,ours_rise_fj,ours_fall_fj,ours_fj,"
                        "kit_rise_fj,kit_fall_fj,kit_fj,error_pct")
    assert len(lines) == 4
    assert "unit__inv_1,Y,A,,,0.2000000000,0.0100000000,9.000000,6.000000,15.000000,12.000000,-2.000000," \
        "10.000000,50.0000" in lines


def test_cycles_of_the_case_files(result):
    pairs = {(pair.cell, pair.label): pair for pair in reference.cycle_pairs(result)}
    inv_y = pairs[("unit__inv_1", "Y from A rise_power + fall_power")]
    inv_a = pairs[("unit__inv_1", "A rise_power + fall_power")]
    assert (len(inv_y.cycles), len(inv_a.cycles)) == (6, 2)
    for pair, pin in ((inv_y, "Y"), (inv_a, "A")):
        for cycle in pair.cycles:
            rise = entry_at(result, "unit__inv_1", pin, "rise_power", cycle.slew_ns, cycle.load_pf)
            fall = entry_at(result, "unit__inv_1", pin, "fall_power", cycle.slew_ns, cycle.load_pf)
            assert cycle.ours_fj == pytest.approx(rise.ours_fj + fall.ours_fj, rel=1e-12)
            assert cycle.kit_fj == pytest.approx(rise.kit_fj + fall.kit_fj, rel=1e-12)
    # the and3_1 case has rise_power groups only
    and3 = [pair for pair in pairs.values() if pair.cell == "unit__and3_1"]
    assert len(and3) == 4 and all(pair.unpaired == "rise_only" for pair in and3)
    assert sum(pair.counts["rise_power"] for pair in and3) == result.cell_counts["unit__and3_1"]


# the command

def kit_copy(path, factors):
    """unit__inv_1 of the kit case as a library of ours, with some tables scaled."""
    text = reference.cut_cells(KIT, ["unit__inv_1"])
    cell = parse_liberty(text).get_groups("cell")[0]
    for pin in cell.get_groups("pin"):
        for power in pin.get_groups("internal_power"):
            for table in reference.POWER_TABLES:
                factor = factors.get((str(pin.args[0]).strip('"'), table), 1.0)
                for group in power.get_groups(table):
                    group.set_array("values", group.get_array("values") * factor)
    # the parser writes the units in a form that the header reader does not take, so the header is kept as text
    header = text[:text.rindex('cell ("unit__inv_1")')]
    path.write_text(f"{header}{cell}\n}}\n")
    return path


@pytest.fixture
def command_spec(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cases" / "spec.toml").read_text()
    line = 'liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"'
    assert line in text
    (tmp_path / "kit_tt_025C_1v80.lib").write_text(KIT.read_text())
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(line, f'liberty = "{tmp_path}/kit_{{corner}}.lib"'))
    return path


@pytest.mark.parametrize("factors, status, infos", [
    ({}, 0, 0),
    # the sign of one group turned over: that group is far off, the median is not
    ({("Y", "fall_power"): -1.0}, 0, 1),
    ({(pin, table): 1.6 for pin in ("A", "Y") for table in reference.POWER_TABLES}, 1, 0),
], ids=["as the kit", "one group far off", "every table off"])
def test_command_exit_follows_the_median_only(factors, status, infos, command_spec, tmp_path, capsys):
    ours = kit_copy(tmp_path / "ours.lib", factors)
    build = tmp_path / "build"
    code = cli.main(["reference", str(command_spec), str(ours), "--corner", "tt_025C_1v80", "--build", str(build)])
    printed, complaints = capsys.readouterr()
    assert code == status, complaints
    info_lines = [line for line in printed.splitlines() if line.startswith("info:")]
    assert len(info_lines) == infos
    if infos:
        assert info_lines[0].startswith("info: unit__inv_1 Y from A fall_power: median ")
        assert "above 100 %" in info_lines[0]
    assert ("error: median internal power error" in printed) == (status == 1)
    folder = build / "report" / "tt_025C_1v80"
    summary = (folder / "power_vs_kit.csv").read_text()
    assert summary.count("\ngroup_above_info,") == infos
    assert summary.count("\ncycle,unit__inv_1,") == 2
    assert len((folder / "power_vs_kit_cycles.csv").read_text().splitlines()) == 1 + 3 + 12
