import numpy as np
import pytest

from gapel import flow, liberty, qa, spec
from gapel.qa import QAError, reason_holds

VDD = 1.8


# reasons, in fJ, pF, fF and V

def test_split_holds_for_falling_output():
    assert reason_holds("split", "fall_power", True, 0.0, 0.005, 2.0, VDD)
    assert reason_holds("split", "fall_power", True, 0.8, 0.005, 2.0, VDD)


def test_split_fails():
    assert not reason_holds("split", "fall_power", True, -0.01, 0.005, 2.0, VDD)
    assert not reason_holds("split", "rise_power", True, 0.8, 0.005, 2.0, VDD)
    assert not reason_holds("split", "fall_power", False, 0.8, float("nan"), 2.0, VDD)


@pytest.mark.parametrize("table, output_pin, load", [
    ("fall_power", True, 0.005), ("rise_power", False, 0.0), ("fall_power", False, 0.0)])
def test_gate_return_bound(table, output_pin, load):
    c_in = 2.0
    limit = -c_in * VDD ** 2
    assert reason_holds("gate return", table, output_pin, limit, load, c_in, VDD)
    assert reason_holds("gate return", table, output_pin, 0.5 * limit, load, c_in, VDD)
    assert not reason_holds("gate return", table, output_pin, limit * (1 + 1e-9), load, c_in, VDD)
    assert not reason_holds("gate return", table, output_pin, 0.3, load, c_in, VDD)
    assert not reason_holds("gate return", table, output_pin, 0.0, load, c_in, VDD)


def test_gate_return_on_rising_output():
    # a rising output first draws C*VDD^2 for its load, which is 16.2 fJ for 0.005 pF at 1.8 V
    c_in, load = 2.0, 0.005
    drawn = load * 1e3 * VDD ** 2
    assert reason_holds("gate return", "rise_power", True, drawn - 3.0, load, c_in, VDD)
    assert not reason_holds("gate return", "rise_power", True, drawn - 7.0, load, c_in, VDD)
    assert not reason_holds("gate return", "rise_power", True, drawn + 0.5, load, c_in, VDD)


def test_unknown_reason_fails():
    assert not reason_holds("no reason", "fall_power", True, 0.8, 0.005, 2.0, VDD)


# negative_energy on a written file

SLEWS = np.array([0.01, 0.1])
LOADS = np.array([0.0005, 0.005])


def write_library(folder, header):
    corner = spec.Corner("tt_025C_1v80", "tt", VDD, 25.0, True)
    writer = liberty.Writer("gapel_unit", header, corner)
    rise = liberty.Table(SLEWS, LOADS, np.array([[0.0012, 0.0090], [0.0014, 0.0093]]))
    fall = liberty.Table(SLEWS, LOADS, np.array([[-0.0004, 0.0010], [0.0020, 0.0030]]))
    lines = ['cell ("unit__inv_1") {', "    area : 3.7536000000;",
             '    pin ("A") {', '        direction : "input";', "        capacitance : 0.0020000000;", "    }",
             '    pin ("Y") {', '        direction : "output";', '        function : "!A";',
             "        internal_power () {", '            related_pin : "A";']
    lines += writer.table("rise_power", "power_outputs", rise, 12)
    lines += writer.table("fall_power", "power_outputs", fall, 12)
    lines += ["        }", "    }", "}"]
    writer.add_cell(lines)
    path = folder / "gapel_unit.lib"
    path.write_text(writer.text())
    return path


def notes_file(folder, header, supply_pj, reason):
    """Notes with the one negative entry, -0.4 fJ at the smallest slew and load."""
    notes = [] if reason is None else [
        flow.Note("unit__inv_1", "Y", "A", "fall_power", 0.01, 0.0005, -0.0004, supply_pj, 0.002, reason)]
    path = folder / "gapel_unit.notes.csv"
    flow.write_notes(notes, path, header.energy_unit, header.cap_unit)
    return path


def test_entry_without_note(tmp_path, header):
    findings = qa.negative_energy(write_library(tmp_path, header), notes_file(tmp_path, header, 0.0, None))
    assert len(findings) == 1
    assert "unit__inv_1 Y from A fall_power" in findings[0] and "has no note" in findings[0]


@pytest.mark.parametrize("supply_pj, reason", [(-0.003, "split"), (-0.008, "gate return"), (0.0005, "gate return")])
def test_reason_that_does_not_hold(tmp_path, header, supply_pj, reason):
    findings = qa.negative_energy(write_library(tmp_path, header), notes_file(tmp_path, header, supply_pj, reason))
    assert len(findings) == 1
    assert f"reason '{reason}' does not hold" in findings[0]


def test_unknown_reason(tmp_path, header):
    findings = qa.negative_energy(write_library(tmp_path, header), notes_file(tmp_path, header, 0.0005, "none"))
    assert len(findings) == 1 and "has no reason" in findings[0]


@pytest.mark.parametrize("supply_pj, reason", [(0.0005, "split"), (-0.003, "gate return")])
def test_correct_note(tmp_path, header, supply_pj, reason):
    findings = qa.negative_energy(write_library(tmp_path, header), notes_file(tmp_path, header, supply_pj, reason))
    assert findings == []


def test_note_with_other_entry(tmp_path, header):
    notes = [flow.Note("unit__inv_1", "Y", "A", "fall_power", 0.01, 0.0005, -0.0007, 0.0005, 0.002, "split")]
    path = tmp_path / "gapel_unit.notes.csv"
    flow.write_notes(notes, path, header.energy_unit, header.cap_unit)
    findings = qa.negative_energy(write_library(tmp_path, header), path)
    assert len(findings) == 1 and "the note gives -0.700 fJ" in findings[0]


def test_notes_with_wrong_columns(tmp_path, header):
    path = tmp_path / "gapel_unit.notes.csv"
    path.write_text("cell,pin,related,table,slew,load,entry_fJ,supply_fJ,c_in_fF,reason\n")
    with pytest.raises(QAError, match="columns"):
        qa.negative_energy(write_library(tmp_path, header), path)


def test_notes_missing(tmp_path, header):
    with pytest.raises(QAError, match="missing"):
        qa.negative_energy(write_library(tmp_path, header), tmp_path / "absent.csv")


def test_notes_with_bad_number(tmp_path, header):
    path = notes_file(tmp_path, header, 0.0005, "split")
    path.write_text(path.read_text().replace("-0.4000", "minus"))
    with pytest.raises(QAError):
        qa.negative_energy(write_library(tmp_path, header), path)
