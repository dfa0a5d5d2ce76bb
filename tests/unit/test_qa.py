import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, fit, liberty, notes, qa, spec, stored
from gapel.characterise import capacitance_points
from gapel.qa import QAError
from gapel.stored import StoredError

VDD = 1.8
SLEWS = np.array([0.01, 0.1])
LOADS = np.array([0.0005, 0.002, 0.005, 0.01])
CELL = SimpleNamespace(name="nand2", full_name="unit__nand2", inputs=["A", "B"])

# A switches Y only with B high; with B low it is hidden
HIDDEN = cells.Event("A", (("B", False),), ())
ARC = cells.Event("A", (("B", True),), (("Y", "negative_unate"),))


def power_table(name, values, indent=12, index_2=LOADS):
    return name, liberty.Table(SLEWS, index_2, np.asarray(values, dtype=float)), indent


def write_library(folder, header, hidden_when=None, output_when="B", rise=None, fall=None, timing=True):
    """unit__nand2 with an optional hidden group on A and one output group from A."""
    corner = spec.Corner("tt_025C_1v80", "tt", VDD, 25.0, True)
    writer = liberty.Writer("gapel_unit", header, corner)
    rise = np.tile(0.9 * LOADS + 0.002, (2, 1)) if rise is None else rise
    fall = np.tile(-0.9 * LOADS + 0.001, (2, 1)) if fall is None else fall
    lines = ['cell ("unit__nand2") {', "    area : 3.7536000000;",
             '    pin ("A") {', '        direction : "input";', "        capacitance : 0.0020000000;"]
    if hidden_when is not None:
        lines.append("        internal_power () {")
        if hidden_when:
            lines.append(f'            when : "{hidden_when}";')
        lines += writer.table("rise_power", "power_inputs", liberty.Table(SLEWS, None, np.array([0.001, 0.001])), 12)
        lines += writer.table("fall_power", "power_inputs", liberty.Table(SLEWS, None, np.array([0.001, 0.001])), 12)
        lines.append("        }")
    lines += ["    }", '    pin ("B") {', '        direction : "input";', "        capacitance : 0.0020000000;", "    }",
              '    pin ("Y") {', '        direction : "output";', '        function : "!(A&B)";',
              "        internal_power () {", '            related_pin : "A";']
    if output_when:
        lines.append(f'            when : "{output_when}";')
    lines += writer.table("rise_power", "power_outputs", liberty.Table(SLEWS, LOADS, rise), 12)
    lines += writer.table("fall_power", "power_outputs", liberty.Table(SLEWS, LOADS, fall), 12)
    lines.append("        }")
    if timing:
        lines += ["        timing () {", '            related_pin : "A";', '            timing_sense : "negative_unate";']
        lines += writer.table("cell_rise", "delay", liberty.Table(SLEWS, LOADS, np.full((2, 4), 0.05)), 12)
        lines.append("        }")
    lines += ["    }", "}"]
    writer.add_cell(lines)
    path = folder / "gapel_unit.lib"
    path.write_text(writer.text())
    return path


def model(*events):
    return SimpleNamespace(cell=CELL, events=list(events))


def runs(header, energies_fj, slews=(0.01, 0.1), event=HIDDEN):
    """Hidden runs of an event, one a slew, with rise and fall energies in fJ."""
    to_unit = 1e-15 / header.energy_unit
    store = {("hidden", "nand2", event.label(), "", slew, 0.0005): {"supply_a": rise * to_unit, "supply_b": fall * to_unit}
             for slew, (rise, fall) in zip(slews, energies_fj)}
    return qa.Runs(store, "measurements.json", header)


# missing_hidden_power

@pytest.mark.parametrize("energy, found", [(0.49, False), (0.51, True), (-0.49, False), (-0.51, True)])
def test_hidden_energy_just_past_limit(tmp_path, header, energy, found):
    written = qa.read_written(write_library(tmp_path, header))
    findings = qa.hidden_findings([model(HIDDEN, ARC)], written, runs(header, [(energy, 0.1), (0.2, 0.1)]), 0.5)
    assert [(f.rule, f.edge) for f in findings] == ([("missing_hidden_power", "rise")] if found else [])
    if found:
        assert findings[0].value == pytest.approx(energy) and findings[0].condition == "!B"


@pytest.mark.parametrize("energies, slew, value", [([(0.3, 0.0), (-0.6, 0.0)], 0.1, -0.6),
                                                   ([(-0.6, 0.0), (0.3, 0.0)], 0.01, -0.6)])
def test_hidden_energy_greatest_in_both_orders(tmp_path, header, energies, slew, value):
    written = qa.read_written(write_library(tmp_path, header))
    findings = qa.hidden_findings([model(HIDDEN)], written, runs(header, energies), 0.5)
    assert len(findings) == 1
    assert findings[0].slew == slew and findings[0].value == pytest.approx(value)


@pytest.mark.parametrize("when, found", [("B", True), ("!B", False), ("", False), ("A&!B", False)])
def test_hidden_group_covers_state(tmp_path, header, when, found):
    written = qa.read_written(write_library(tmp_path, header, hidden_when=when))
    findings = qa.hidden_findings([model(HIDDEN)], written, runs(header, [(0.8, 0.9), (0.8, 0.9)]), 0.5)
    assert len(findings) == (2 if found else 0)


def test_hidden_event_without_runs_fails(tmp_path, header):
    written = qa.read_written(write_library(tmp_path, header))
    with pytest.raises(QAError, match="measurements.json: no hidden run of nand2 A_B0"):
        qa.hidden_findings([model(HIDDEN)], written, qa.Runs({}, "measurements.json", header), 0.5)


# rise_fall_swapped

@pytest.mark.parametrize("slope, rise_found, fall_found", [(0.01, False, True), (-0.01, True, False), (0.0, False, False)])
def test_energy_slope_either_side_of_midpoint(tmp_path, header, slope, rise_found, fall_found):
    # the midpoint between +VDD^2/2 and -VDD^2/2 is a slope of zero
    table = np.tile(slope * LOADS + 0.003, (2, 1))
    written = qa.read_written(write_library(tmp_path, header, rise=table, fall=table))
    found = {f.edge for f in qa.slope_findings(written)}
    assert found == {edge for edge, flag in (("rise", rise_found), ("fall", fall_found)) if flag}


def test_energy_slope_uses_upper_half_of_loads(tmp_path, header):
    # a steep negative start at small loads does not count, only the upper half of the index
    rise = np.tile([0.05, 0.0, 1.62 * 0.005, 1.62 * 0.01], (2, 1))
    written = qa.read_written(write_library(tmp_path, header, rise=rise))
    assert qa.slope_findings(written) == []
    table = next(t for k, t in written.tables.items() if k[4] == "rise_power")
    assert qa.load_slope(table, written.header) == pytest.approx(1.62)


@pytest.mark.parametrize("value, own, other, nearer", [(1.0, 1.62, -1.62, False), (-1.0, 1.62, -1.62, True),
                                                       (-1.0, -1.62, 1.62, False), (1.0, -1.62, 1.62, True)])
def test_nearer_other_in_both_orders(value, own, other, nearer):
    assert qa.nearer_other(value, own, other) is nearer


# uncovered_when

def arc_runs(header):
    store = {("arc", "nand2", ARC.label(), "Y", 0.01, 0.0005):
             {"supply_a": 0.001, "supply_b": 0.002, "rises_a": False, "rises_b": True},
             ("hidden", "nand2", HIDDEN.label(), "", 0.01, 0.0005): {"supply_a": 1e-4, "supply_b": 1e-4}}
    return qa.Runs(store, "measurements.json", header)


@pytest.mark.parametrize("output_when, found", [("B", []), ("", []), ("!B", [("Y", "A", "B")])])
def test_uncovered_arc_state(tmp_path, header, output_when, found):
    written = qa.read_written(write_library(tmp_path, header, hidden_when="", output_when=output_when))
    findings = qa.uncovered_findings([model(ARC, HIDDEN)], written, arc_runs(header))
    assert [(f.pin, f.related, f.condition) for f in findings] == found


def test_uncovered_hidden_state_and_missing_timing_group(tmp_path, header):
    written = qa.read_written(write_library(tmp_path, header, hidden_when="B", timing=False))
    findings = qa.uncovered_findings([model(ARC, HIDDEN)], written, arc_runs(header))
    details = sorted(f.detail for f in findings)
    assert len(findings) == 2
    assert "no internal_power group on A covers this hidden state" in details
    assert "no timing group of Y related to A covers this state" in details


# negative_energy

def negative_library(folder, header):
    """The fall table's one negative entry is -0.4 fJ at the smallest slew and load."""
    fall = np.full((2, 4), 0.001)
    fall[0, 0] = -0.0004
    return write_library(folder, header, fall=fall)


def notes_file(folder, supply_fj, reason):
    """Notes with the one negative entry, -0.4 fJ at the smallest slew and load."""
    rows = [] if reason is None else [notes.Note("unit__nand2", "Y", "A", "fall_power", 0.01, 0.0005, -0.4,
                                                 supply_fj, 2.0, reason, "B")]
    path = folder / "gapel_unit.notes.csv"
    notes.write(rows, path)
    return notes.read(path)


def negative(tmp_path, header, supply_fj, reason):
    written = qa.read_written(negative_library(tmp_path, header))
    return qa.negative_findings(written, notes_file(tmp_path, supply_fj, reason))


def test_entry_without_note(tmp_path, header):
    findings = negative(tmp_path, header, 0.0, None)
    assert len(findings) == 1 and findings[0].detail == "negative entry with no note"
    assert (findings[0].cell, findings[0].pin, findings[0].related, findings[0].edge) == ("unit__nand2", "Y", "A", "fall")
    assert findings[0].value == pytest.approx(-0.4)


@pytest.mark.parametrize("supply_fj, reason", [(-3.0, "split"), (-8.0, "gate return"), (0.5, "gate return")])
def test_reason_that_does_not_hold(tmp_path, header, supply_fj, reason):
    findings = negative(tmp_path, header, supply_fj, reason)
    assert len(findings) == 1 and f"reason '{reason}' does not hold" in findings[0].detail


def test_unknown_reason(tmp_path, header):
    findings = negative(tmp_path, header, 0.5, "none")
    assert len(findings) == 1 and "no reason" in findings[0].detail


@pytest.mark.parametrize("supply_fj, reason", [(0.5, "split"), (-3.0, "gate return")])
def test_correct_note(tmp_path, header, supply_fj, reason):
    assert negative(tmp_path, header, supply_fj, reason) == []


def test_note_with_other_entry(tmp_path, header):
    written = qa.read_written(negative_library(tmp_path, header))
    path = tmp_path / "gapel_unit.notes.csv"
    notes.write([notes.Note("unit__nand2", "Y", "A", "fall_power", 0.01, 0.0005, -0.7, 0.5, 2.0, "split", "B")],
                path)
    findings = qa.negative_findings(written, notes.read(path))
    assert len(findings) == 1 and findings[0].detail == "the note gives -0.700 fJ"


# missing and garbled inputs

def check(kit_spec, build, liberty_path, notes_path):
    """The rules on a run read back from its report folder, as gapel qa runs them."""
    models, store = stored.written_models(kit_spec, "tt_025C_1v80", build, "tests/cases/netlists")
    return qa.check(kit_spec, liberty_path, notes_path, models, store, "measurements.json")


def empty_run(build):
    report = build / "report" / "tt_025C_1v80"
    report.mkdir(parents=True)
    (report / "summary.json").write_text(json.dumps({"cells": [], "left_out": []}))
    (report / "grids.json").write_text("[]")
    return report


def test_library_that_does_not_parse(tmp_path, kit_spec):
    path = tmp_path / "gapel_tt_025C_1v80.lib"
    path.write_text('library ("broken") {\n    cell ("x") {\n')
    with pytest.raises(QAError, match=str(path)):
        qa.check(kit_spec, path, tmp_path / "gapel_tt_025C_1v80.notes.csv", [], {}, "measurements.json")


def test_notes_missing(tmp_path, kit_spec):
    path = write_library(tmp_path, kit_spec.header)
    with pytest.raises(QAError, match="absent.notes.csv is missing"):
        qa.check(kit_spec, path, tmp_path / "absent.notes.csv", [], {}, "measurements.json")


def test_summary_missing(tmp_path, kit_spec):
    path = write_library(tmp_path, kit_spec.header)
    notes.write([], tmp_path / "gapel_unit.notes.csv")
    with pytest.raises(StoredError, match=str(tmp_path / "build/report/tt_025C_1v80/summary.json")):
        check(kit_spec, tmp_path / "build", path, tmp_path / "gapel_unit.notes.csv")


def test_measurements_missing(tmp_path, kit_spec):
    path = write_library(tmp_path, kit_spec.header)
    notes.write([], tmp_path / "gapel_unit.notes.csv")
    report = empty_run(tmp_path / "build")
    with pytest.raises(StoredError, match=str(report / "measurements.json")):
        check(kit_spec, tmp_path / "build", path, tmp_path / "gapel_unit.notes.csv")


def test_measurements_garbled(tmp_path, kit_spec):
    path = write_library(tmp_path, kit_spec.header)
    notes.write([], tmp_path / "gapel_unit.notes.csv")
    report = empty_run(tmp_path / "build")
    (report / "measurements.json").write_text('[{"values": {}}]')
    with pytest.raises(StoredError, match="cannot read the measurements"):
        check(kit_spec, tmp_path / "build", path, tmp_path / "gapel_unit.notes.csv")


def test_grids_missing(tmp_path, kit_spec):
    path = write_library(tmp_path, kit_spec.header)
    notes.write([], tmp_path / "gapel_unit.notes.csv")
    report = empty_run(tmp_path / "build")
    (report / "grids.json").unlink()
    with pytest.raises(StoredError, match=str(report / "grids.json")):
        check(kit_spec, tmp_path / "build", path, tmp_path / "gapel_unit.notes.csv")


def test_cell_not_in_run(tmp_path, kit_spec):
    path = write_library(tmp_path, kit_spec.header)
    notes.write([], tmp_path / "gapel_unit.notes.csv")
    report = empty_run(tmp_path / "build")
    (report / "measurements.json").write_text("[]")
    with pytest.raises(QAError, match=r"cells \['unit__nand2'\] are not among the run's cells"):
        check(kit_spec, tmp_path / "build", path, tmp_path / "gapel_unit.notes.csv")


# C_in of each note against the measured capacitance of its edge

A_RISE_FF, A_FALL_FF = 2.0222, 2.0362


def capacitance_model(sense="negative_unate", rise_ff=(A_RISE_FF,), fall_ff=(A_FALL_FF,)):
    """unit__nand2 with capacitance runs of A in one state each, and one arc from A to Y."""
    to_unit = 1e-15 / 1e-12
    points, store = [], {}
    for number, (rise, fall) in enumerate(zip(rise_ff, fall_ff)):
        event = cells.Event("A", (("B", bool(number)),), ())
        point = SimpleNamespace(event=event, key=lambda event=event: ("capacitance", "nand2", event.label()))
        points.append(point)
        store[point.key()] = {"cap_rise": rise * to_unit, "cap_fall": fall * to_unit}
    arc = SimpleNamespace(output="Y", pin="A", sense=sense)
    return SimpleNamespace(cell=CELL, capacitance=points, arc_groups=[arc], three_state_groups=[]), store


def note(table, c_in_ff, pin="Y", related="A"):
    load = float("nan") if not related else 0.002
    entry = notes.Note("unit__nand2", pin, related, table, 0.01, load, -0.5, 0.4, c_in_ff, "gate return")
    return {entry.key(): entry}


def note_findings(header, model_and_store, table, c_in_ff, pin="Y", related="A"):
    model, store = model_and_store
    return qa.note_capacitance_findings([model], store, note(table, c_in_ff, pin, related), header,
                                        "measurements.json")


@pytest.mark.parametrize("table, own, other", [("rise_power", A_FALL_FF, A_RISE_FF),
                                               ("fall_power", A_RISE_FF, A_FALL_FF)])
def test_note_of_a_negative_arc_takes_the_opposite_input_edge(header, table, own, other):
    assert note_findings(header, capacitance_model(), table, own) == []
    [finding] = note_findings(header, capacitance_model(), table, other)
    assert (finding.rule, finding.severity, finding.cell, finding.pin, finding.related, finding.edge) == \
        ("negative_energy", "error", "unit__nand2", "Y", "A", table.split("_")[0])
    assert f"{other:.4f} fF in the note" in finding.detail and f"{own:.5f} fF measured" in finding.detail


@pytest.mark.parametrize("table, own", [("rise_power", A_RISE_FF), ("fall_power", A_FALL_FF)])
def test_note_of_a_positive_arc_takes_the_same_input_edge(header, table, own):
    assert note_findings(header, capacitance_model("positive_unate"), table, own) == []
    assert len(note_findings(header, capacitance_model("negative_unate"), table, own)) == 1


def test_note_of_a_non_unate_arc_takes_the_greater_edge(header):
    for table in ("rise_power", "fall_power"):
        assert note_findings(header, capacitance_model("non_unate"), table, A_FALL_FF) == []
        assert len(note_findings(header, capacitance_model("non_unate"), table, A_RISE_FF)) == 1


@pytest.mark.parametrize("table, own", [("rise_power", A_RISE_FF), ("fall_power", A_FALL_FF)])
def test_note_of_a_hidden_entry_takes_its_own_edge(header, table, own):
    assert note_findings(header, capacitance_model(), table, own, pin="A", related="") == []
    other = A_FALL_FF if own == A_RISE_FF else A_RISE_FF
    [finding] = note_findings(header, capacitance_model(), table, other, pin="A", related="")
    assert (finding.pin, finding.related) == ("A", "")


def test_exchanged_edges_in_the_measurements_flag_every_note(header):
    model, store = capacitance_model(rise_ff=(A_FALL_FF,), fall_ff=(A_RISE_FF,))
    written = {**note("rise_power", A_FALL_FF), **note("fall_power", A_RISE_FF),
               **note("rise_power", A_RISE_FF, pin="A", related=""),
               **note("fall_power", A_FALL_FF, pin="A", related="")}
    found = qa.note_capacitance_findings([model], store, written, header, "measurements.json")
    assert sorted((f.pin, f.edge) for f in found) == [("A", "fall"), ("A", "rise"), ("Y", "fall"), ("Y", "rise")]


@pytest.mark.parametrize("offset, flagged", [(0.49e-4, False), (-0.49e-4, False), (0.51e-4, True),
                                             (-0.51e-4, True)])
def test_note_rounding_is_half_a_unit_of_its_last_digit(header, offset, flagged):
    found = note_findings(header, capacitance_model(), "rise_power", A_FALL_FF + offset)
    assert bool(found) == flagged


@pytest.mark.parametrize("order", [(1.9, 2.0362), (2.0362, 1.9)])
def test_note_takes_the_greatest_state_in_either_order(header, order):
    model = capacitance_model(rise_ff=(2.0, 2.0222), fall_ff=order)
    assert note_findings(header, model, "rise_power", A_FALL_FF) == []
    assert len(note_findings(header, model, "rise_power", min(order))) == 1


def test_note_without_a_capacitance_run_fails(header):
    model, store = capacitance_model()
    store.clear()
    with pytest.raises(QAError, match=r"unit__nand2 has no capacitance run or measure \('capacitance', 'nand2', 'A_B0'\)"):
        qa.note_capacitance_findings([model], store, note("rise_power", A_FALL_FF), header, "measurements.json")


def test_garbled_capacitance_run_fails(header):
    model, store = capacitance_model()
    for values in store.values():
        values["cap_rise"] = "wide"
    with pytest.raises(QAError, match="a capacitance run of unit__nand2 is unreadable"):
        qa.note_capacitance_findings([model], store, note("rise_power", A_FALL_FF), header, "measurements.json")


def test_note_of_an_arc_that_the_run_lacks_fails(header):
    with pytest.raises(QAError, match="names unit__nand2 Y from B, which is no arc of the run"):
        note_findings(header, capacitance_model(), "rise_power", A_FALL_FF, related="B")


def test_note_of_a_pin_without_capacitance_fails(header):
    with pytest.raises(QAError, match="pin C, whose capacitance the run did not measure"):
        note_findings(header, capacitance_model(), "rise_power", A_FALL_FF, pin="C", related="")


def test_note_of_a_non_unate_arc_follows_a_change_of_one_edge(header):
    # exchanging the two edges leaves the greater in place, so only one edge is moved here
    assert note_findings(header, capacitance_model("non_unate", rise_ff=(A_FALL_FF,), fall_ff=(A_RISE_FF,)),
                         "rise_power", A_FALL_FF) == []
    [finding] = note_findings(header, capacitance_model("non_unate", rise_ff=(2.05,)), "rise_power", A_FALL_FF)
    assert "2.05000 fF measured for the greater of A's two edges" in finding.detail


def test_notes_written_at_a_half_way_value_pass(header):
    # values that lie half a unit of the last digit from the written one, where binary error
    # alone could put the difference a hair past half a unit
    misses = []
    for step in range(0, 400000, 997):
        value = step * 1e-4 + 0.5e-4
        written = float(f"{value:.4f}")
        model = capacitance_model(rise_ff=(value,), fall_ff=(value,))
        if note_findings(header, model, "rise_power", written):
            misses.append(value)
    assert misses == []


# three-state outputs

# Z follows A and is off while TE_B is high
EBUF = cells.Cell("ebuf", "unit__ebuf", ["A", "TE_B"], ["Z"], {"Z": cells.parse_function("A")}, 1.0, True,
                  ("Z",), {"Z": cells.parse_function("TE_B")})
EBUF_EVENTS = [event for event in cells.enumerate_events(EBUF) if event.kind == "three_state"]
HALF = VDD ** 2 / 2
TE_RISE_FF, TE_FALL_FF = 3.2101, 3.3241


def slope_table(slope):
    return np.tile(slope * LOADS + 0.003, (2, 1))


def state_power(level, enable_slope=None, disable_slope=0.0):
    """The two power tables of one state: the enable edge moves Z to the level, the disable edge loads nothing."""
    enable, disable = ("rise_power", "fall_power") if level else ("fall_power", "rise_power")
    if enable_slope is None:
        enable_slope = HALF if level else -HALF
    return {enable: slope_table(enable_slope), disable: slope_table(disable_slope)}


def three_state_library(folder, header, power=None, enable=True, disable=True, three_state="TE_B"):
    """unit__ebuf with one TE_B power group per `when` in power, and its enable and disable timing groups."""
    power = {"A": state_power(True), "!A": state_power(False)} if power is None else power
    corner = spec.Corner("tt_025C_1v80", "tt", VDD, 25.0, True)
    writer = liberty.Writer("gapel_unit", header, corner)
    lines = ['cell ("unit__ebuf") {', "    area : 10.0100000000;"]
    for pin in ("A", "TE_B"):
        lines += [f'    pin ("{pin}") {{', '        direction : "input";', "        capacitance : 0.0030000000;", "    }"]
    lines += ['    pin ("Z") {', '        direction : "output";', '        function : "A";']
    if three_state:
        lines.append(f'        three_state : "{three_state}";')
    for when, tables in power.items():
        lines += ["        internal_power () {", '            related_pin : "TE_B";']
        if when:
            lines.append(f'            when : "{when}";')
        for name, values in tables.items():
            lines += writer.table(name, "power_outputs", liberty.Table(SLEWS, LOADS, values), 12)
        lines.append("        }")
    if enable:
        lines += ["        timing () {", '            related_pin : "TE_B";', '            timing_sense : "negative_unate";',
                  '            timing_type : "three_state_enable";']
        lines += writer.table("cell_rise", "delay", liberty.Table(SLEWS, LOADS, np.full((2, 4), 0.05)), 12)
        lines.append("        }")
    if disable:
        lines += ["        timing () {", '            related_pin : "TE_B";', '            timing_sense : "positive_unate";',
                  '            timing_type : "three_state_disable";']
        lines += writer.table("cell_rise", "delay", liberty.Table(SLEWS, None, np.array([0.03, 0.04])), 12)
        lines.append("        }")
    lines += ["    }", "}"]
    writer.add_cell(lines)
    path = folder / "gapel_unit.lib"
    path.write_text(writer.text())
    return path


# the enable and disable tables of a TE_B group

@pytest.mark.parametrize("when, tables", [("A", ("rise_power", "fall_power")), ("!A", ("fall_power", "rise_power")),
                                          ("A&!TE_B", ("rise_power", "fall_power")),
                                          ("!A&TE_B", ("fall_power", "rise_power"))])
def test_three_state_tables_by_level(tmp_path, header, when, tables):
    written = qa.read_written(three_state_library(tmp_path, header))
    assert qa.three_state_tables(written, "unit__ebuf", "Z", "TE_B", when) == tables


@pytest.mark.parametrize("when", ["", "TE_B", "!TE_B", "A|!A"])
def test_three_state_when_that_does_not_fix_the_level(tmp_path, header, when):
    written = qa.read_written(three_state_library(tmp_path, header))
    with pytest.raises(QAError, match="does not fix the level that Z is driven to"):
        qa.three_state_tables(written, "unit__ebuf", "Z", "TE_B", when)


@pytest.mark.parametrize("when", ["A&", "!(A", "A+"])
def test_three_state_garbled_when(tmp_path, header, when):
    written = qa.read_written(three_state_library(tmp_path, header))
    with pytest.raises(QAError, match=re.escape(f'unit__ebuf Z from TE_B when "{when}"')):
        qa.three_state_tables(written, "unit__ebuf", "Z", "TE_B", when)


def test_three_state_garbled_condition(tmp_path, header):
    written = qa.read_written(three_state_library(tmp_path, header, three_state="TE_B&"))
    with pytest.raises(QAError, match="unit__ebuf Z from TE_B"):
        qa.three_state_tables(written, "unit__ebuf", "Z", "TE_B", "A")


@pytest.mark.parametrize("pin, related, three_state", [("Z", "A", "TE_B"), ("A", "TE_B", "TE_B"), ("Z", "TE_B", ""),
                                                       ("Y", "TE_B", "TE_B")])
def test_no_three_state_group(tmp_path, header, pin, related, three_state):
    written = qa.read_written(three_state_library(tmp_path, header, three_state=three_state))
    assert qa.three_state_tables(written, "unit__ebuf", pin, related, "A") is None


# rise_fall_swapped on TE_B groups

def test_three_state_slopes_in_place(tmp_path, header):
    written = qa.read_written(three_state_library(tmp_path, header))
    assert qa.slope_findings(written) == []


@pytest.mark.parametrize("when", ["A", "!A"])
def test_three_state_power_exchanged(tmp_path, header, when):
    power = {"A": state_power(True), "!A": state_power(False)}
    power[when] = {"rise_power": power[when]["fall_power"], "fall_power": power[when]["rise_power"]}
    written = qa.read_written(three_state_library(tmp_path, header, power))
    assert sorted((f.condition, f.edge) for f in qa.slope_findings(written)) == [(when, "fall"), (when, "rise")]


# the limit lies half way between the expected slope and the other table's
@pytest.mark.parametrize("when, table, slope, found", [
    ("A", "rise_power", HALF / 2 + 0.01, False), ("A", "rise_power", HALF / 2 - 0.01, True),
    ("A", "fall_power", HALF / 2 - 0.01, False), ("A", "fall_power", HALF / 2 + 0.01, True),
    ("!A", "fall_power", -HALF / 2 - 0.01, False), ("!A", "fall_power", -HALF / 2 + 0.01, True),
    ("!A", "rise_power", -HALF / 2 + 0.01, False), ("!A", "rise_power", -HALF / 2 - 0.01, True)])
def test_three_state_slope_just_either_side_of_the_limit(tmp_path, header, when, table, slope, found):
    power = {"A": state_power(True), "!A": state_power(False)}
    power[when][table] = slope_table(slope)
    written = qa.read_written(three_state_library(tmp_path, header, power))
    findings = qa.slope_findings(written)
    assert [(f.condition, f.edge) for f in findings] == ([(when, table.split("_")[0])] if found else [])


# negative_energy on TE_B groups

def flat_power():
    return {when: {"rise_power": np.full((2, 4), 0.001), "fall_power": np.full((2, 4), 0.001)} for when in ("A", "!A")}


def three_state_negative(tmp_path, header, entries, rows):
    """entries: (when, table) -> fJ at 0.01 ns and 5 fF; rows: (when, table, entry, supply) notes with C_in 2 fF."""
    power = flat_power()
    for (when, table), entry in entries.items():
        power[when][table][0, 2] = entry / 1e3
    written = qa.read_written(three_state_library(tmp_path, header, power))
    path = tmp_path / "gapel_unit.notes.csv"
    notes.write([notes.Note("unit__ebuf", "Z", "TE_B", table, 0.01, 0.005, entry, supply, 2.0, "gate return", when)
                 for when, table, entry, supply in rows], path)
    return qa.negative_findings(written, notes.read(path))


# C_in*VDD^2 is 6.48 fJ, and a 5 fF load draws 16.2 fJ as Z rises
@pytest.mark.parametrize("when, supply, holds", [
    ("!A", -6.47, True), ("!A", -6.49, False), ("!A", 16.2 - 6.47, False),
    ("A", 16.2 - 6.47, True), ("A", 16.2 - 6.49, False), ("A", -6.47, False)])
def test_gate_return_on_a_rising_three_state_entry(tmp_path, header, when, supply, holds):
    # rise_power is the disable table of !A, which moves no load, and the enable table of A
    findings = three_state_negative(tmp_path, header, {(when, "rise_power"): -0.4},
                                    [(when, "rise_power", -0.4, supply)])
    assert [f.detail.split(" for")[0] for f in findings] == ([] if holds else ["reason 'gate return' does not hold"])


def test_notes_of_two_states_at_one_point(tmp_path, header):
    entries = {("A", "rise_power"): -0.4, ("!A", "rise_power"): -0.7}
    rows = [("A", "rise_power", -0.4, 16.2 - 3.0), ("!A", "rise_power", -0.7, -3.0)]
    assert three_state_negative(tmp_path, header, entries, rows) == []

    exchanged = [("!A", "rise_power", -0.4, 16.2 - 3.0), ("A", "rise_power", -0.7, -3.0)]
    findings = three_state_negative(tmp_path, header, entries, exchanged)
    assert sorted((f.condition, f.detail) for f in findings) == [("!A", "the note gives -0.400 fJ"),
                                                                 ("A", "the note gives -0.700 fJ")]

    one = three_state_negative(tmp_path, header, entries, rows[:1])
    assert [(f.condition, f.detail) for f in one] == [("!A", "negative entry with no note")]


def test_note_on_a_group_of_no_level_fails(tmp_path, header):
    power = {"": {"rise_power": np.full((2, 4), 0.001), "fall_power": np.full((2, 4), 0.001)}}
    power[""]["rise_power"][0, 2] = -0.0004
    written = qa.read_written(three_state_library(tmp_path, header, power))
    path = tmp_path / "gapel_unit.notes.csv"
    notes.write([notes.Note("unit__ebuf", "Z", "TE_B", "rise_power", 0.01, 0.005, -0.4, -3.0, 2.0, "gate return")],
                path)
    with pytest.raises(QAError, match="does not fix the level"):
        qa.negative_findings(written, notes.read(path))


# C_in of a three-state note: TE_B falls to turn Z on and rises to turn it off

def three_state_model(rise_ff=TE_RISE_FF, fall_ff=TE_FALL_FF, disable_kept=True):
    events = cells.enumerate_events(EBUF)
    [group] = fit.three_state_groups(EBUF, events, SLEWS, LOADS)
    group.disable_kept = disable_kept
    points = [point for point in capacitance_points(EBUF, events, 0.01, 0.0005) if point.event.pin == "TE_B"]
    store = {point.key(): {"cap_rise": rise_ff * 1e-3, "cap_fall": fall_ff * 1e-3} for point in points}
    model = SimpleNamespace(cell=EBUF, capacitance=points, arc_groups=[], three_state_groups=[group],
                            events=EBUF_EVENTS)
    return model, store


def three_state_note(table, when, c_in_ff):
    entry = notes.Note("unit__ebuf", "Z", "TE_B", table, 0.01, 0.005, -0.5, -3.0, c_in_ff, "gate return", when)
    return {entry.key(): entry}


@pytest.mark.parametrize("rise_ff, fall_ff", [(TE_RISE_FF, TE_FALL_FF), (TE_FALL_FF, TE_RISE_FF)])
@pytest.mark.parametrize("when, table, edge", [("A", "rise_power", "fall"), ("A", "fall_power", "rise"),
                                               ("!A", "fall_power", "fall"), ("!A", "rise_power", "rise")])
def test_three_state_note_takes_the_edge_of_its_table(header, rise_ff, fall_ff, when, table, edge):
    model, store = three_state_model(rise_ff, fall_ff)
    [note_entry] = three_state_note(table, when, 0.0).values()
    assert qa.input_edge([model], note_entry) == edge
    own, other = (fall_ff, rise_ff) if edge == "fall" else (rise_ff, fall_ff)

    def findings(c_in):
        return qa.note_capacitance_findings([model], store, three_state_note(table, when, c_in), header,
                                            "measurements.json")

    assert findings(own) == []
    [finding] = findings(other)
    assert (finding.pin, finding.related) == ("Z", "TE_B") and f"TE_B {edge}" in finding.detail


@pytest.mark.parametrize("when", ["", "TE_B", "B", "A&!A"])
def test_three_state_note_of_no_state_fails(header, when):
    model, store = three_state_model()
    with pytest.raises(QAError, match=re.escape(f'when "{when}", which is no state of its three-state arcs')):
        qa.note_capacitance_findings([model], store, three_state_note("rise_power", when, TE_FALL_FF), header,
                                     "measurements.json")


# uncovered_when on three-state events

def three_state_runs(header, supplies_fj=((0.01, 2.0), (0.1, 3.0))):
    to_unit = 1e-15 / header.energy_unit
    store = {("three_state", "ebuf", event.label(), "Z", slew, 0.0005): {"supply_a": 0.0, "supply_b": supply * to_unit}
             for event in EBUF_EVENTS for slew, supply in supplies_fj}
    return qa.Runs(store, "measurements.json", header)


def test_three_state_events_covered(tmp_path, header):
    written = qa.read_written(three_state_library(tmp_path, header))
    assert qa.uncovered_findings([three_state_model()[0]], written, three_state_runs(header)) == []


@pytest.mark.parametrize("left, found", [
    ({"power": {"!A": state_power(False)}}, [("A", "internal_power")]),
    ({"power": {"A": state_power(True)}}, [("!A", "internal_power")]),
    ({"enable": False}, [("!A", "three_state_enable"), ("A", "three_state_enable")]),
    ({"disable": False}, [("!A", "three_state_disable"), ("A", "three_state_disable")])])
def test_three_state_event_uncovered(tmp_path, header, left, found):
    written = qa.read_written(three_state_library(tmp_path, header, **left))
    findings = qa.uncovered_findings([three_state_model()[0]], written, three_state_runs(header))
    assert sorted((f.condition, f.detail.split()[1]) for f in findings) == found
    assert all((f.rule, f.pin, f.related, f.edge) == ("uncovered_when", "Z", "TE_B", "fall") for f in findings)


def test_left_out_disable_arc_needs_no_group(tmp_path, header):
    written = qa.read_written(three_state_library(tmp_path, header, disable=False))
    model = three_state_model(disable_kept=False)[0]
    assert qa.uncovered_findings([model], written, three_state_runs(header)) == []


@pytest.mark.parametrize("supplies, slew, value", [(((0.01, 0.3), (0.1, -0.6)), 0.1, -0.6),
                                                   (((0.01, -0.6), (0.1, 0.3)), 0.01, -0.6)])
def test_uncovered_three_state_takes_the_greatest_run_in_both_orders(tmp_path, header, supplies, slew, value):
    written = qa.read_written(three_state_library(tmp_path, header, enable=False))
    findings = qa.uncovered_findings([three_state_model()[0]], written, three_state_runs(header, supplies))
    assert [(f.slew, f.value) for f in findings] == [(slew, pytest.approx(value))] * 2


def test_uncovered_three_state_without_runs_fails(tmp_path, header):
    written = qa.read_written(three_state_library(tmp_path, header, enable=False))
    with pytest.raises(QAError, match="measurements.json: no three_state run of ebuf TE_B_A0 Z"):
        qa.uncovered_findings([three_state_model()[0]], written, qa.Runs({}, "measurements.json", header))
