import json
from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, liberty, notes, qa, spec, stored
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
