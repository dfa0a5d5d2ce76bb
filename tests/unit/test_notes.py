import math

import pytest

from gapel import notes
from gapel.notes import NotesError, holds, reason_for

VDD = 1.8


# reasons, in fJ, fF and V

def test_split_holds_for_falling_output():
    assert holds("split", 0.0, 5.0, 2.0, VDD, True, False)
    assert holds("split", 0.8, 5.0, 2.0, VDD, True, False)


def test_split_fails():
    assert not holds("split", -0.01, 5.0, 2.0, VDD, True, False)
    assert not holds("split", 0.8, 5.0, 2.0, VDD, True, True)
    assert not holds("split", 0.8, 0.0, 2.0, VDD, False, False)


@pytest.mark.parametrize("output_pin, output_rises, load_ff", [(True, False, 5.0), (False, True, 0.0), (False, False, 0.0)])
def test_gate_return_bound(output_pin, output_rises, load_ff):
    c_in = 2.0
    limit = -c_in * VDD ** 2
    assert holds("gate return", limit, load_ff, c_in, VDD, output_pin, output_rises)
    assert holds("gate return", 0.5 * limit, load_ff, c_in, VDD, output_pin, output_rises)
    assert not holds("gate return", limit * (1 + 1e-9), load_ff, c_in, VDD, output_pin, output_rises)
    assert not holds("gate return", 0.3, load_ff, c_in, VDD, output_pin, output_rises)
    assert not holds("gate return", 0.0, load_ff, c_in, VDD, output_pin, output_rises)


def test_gate_return_on_rising_output():
    # a rising output first draws C*VDD^2 for its load, which is 16.2 fJ for 5 fF at 1.8 V
    c_in, load = 2.0, 5.0
    drawn = load * VDD ** 2
    assert holds("gate return", drawn - 3.0, load, c_in, VDD, True, True)
    assert not holds("gate return", drawn - 7.0, load, c_in, VDD, True, True)
    assert not holds("gate return", drawn + 0.5, load, c_in, VDD, True, True)


def test_unknown_and_second_output_reasons_fail():
    assert not holds("no reason", 0.8, 5.0, 2.0, VDD, True, False)
    assert not holds("second output", 0.8, 5.0, 2.0, VDD, True, False)


def test_reason_for_picks_the_reason_that_holds():
    assert reason_for(0.0, -5.0, 5.0, 2.0, VDD, True, False) == ""
    assert reason_for(-0.1, 0.2, 5.0, 2.0, VDD, True, False) == "split"
    assert reason_for(-0.1, -1.0, 5.0, 2.0, VDD, True, False) == "gate return"
    assert reason_for(-0.1, -1.0, 0.0, 2.0, VDD, False, True) == "gate return"
    assert reason_for(-0.1, -7.0, 5.0, 2.0, VDD, True, False) == "none"


C_IN = 0.002                    # pF
RETURN = C_IN * VDD ** 2        # 6.48 fJ, in pJ


# reasons of negative entries, given in library units (pJ, pF) and decided in fJ and fF

@pytest.mark.parametrize("entry, supply, load, rises, reason", [
    # positive entries need no reason
    (0.0011, -0.0020, 0.005, False, ""),
    (0.0, -0.0020, 0.005, False, ""),
    # falling output whose supply energy is not negative
    (-0.0035, 0.0009, 0.005, False, "split"),
    (-0.0040, 0.0, 0.005, False, "split"),
    # charge back into VPWR, within C_in*VDD^2
    (-0.0021, -0.5 * RETURN, 0.005, False, "gate return"),
    (-0.0013, 0.005 * VDD ** 2 - 0.3 * RETURN, 0.005, True, "gate return"),
    (-0.0009, -0.9 * RETURN, 0.0, False, "gate return"),
    # more returned than the gate can hold
    (-0.0070, -1.5 * RETURN, 0.005, False, "none"),
    (-0.0030, 0.005 * VDD ** 2 - 2.0 * RETURN, 0.005, True, "none"),
    # a rising output cannot borrow the split
    (-0.0002, 0.005 * VDD ** 2 + 0.0004, 0.005, True, "none"),
])
def test_reason_in_library_units(entry, supply, load, rises, reason):
    assert reason_for(entry * 1e3, supply * 1e3, load * 1e3, C_IN * 1e3, VDD, True, rises) == reason


def test_gate_return_edge():
    assert reason_for(-1.0, -RETURN * 1e3, 0.0, C_IN * 1e3, VDD, True, False) == "gate return"
    assert reason_for(-1.0, -RETURN * 1e3 * 1.001, 0.0, C_IN * 1e3, VDD, True, False) == "none"


# the file

def sample(path):
    rows = [notes.Note("unit__inv_1", "Y", "A", "fall_power", 0.01, 0.0005, -0.4, 0.5, 2.0, "split"),
            notes.Note("unit__inv_1", "A", "", "rise_power", 0.01, float("nan"), -1.2, -1.2, 2.0, "gate return")]
    notes.write(rows, path)
    return rows


def test_round_trip(tmp_path):
    path = tmp_path / "gapel_unit.notes.csv"
    rows = sample(path)
    read = notes.read(path)
    assert set(read) == {row.key() for row in rows}
    hidden = read[rows[1].key()]
    assert math.isnan(hidden.load) and hidden.entry_fj == -1.2 and hidden.reason == "gate return"


def test_wrong_columns(tmp_path):
    path = tmp_path / "gapel_unit.notes.csv"
    path.write_text("cell,pin,related,table,slew,load,entry_fJ,supply_fJ,c_in_fF,reason\n")
    with pytest.raises(NotesError, match=f"{path}: columns"):
        notes.read(path)


def test_missing(tmp_path):
    with pytest.raises(NotesError, match="absent.csv is missing"):
        notes.read(tmp_path / "absent.csv")


def test_bad_number(tmp_path):
    path = tmp_path / "gapel_unit.notes.csv"
    sample(path)
    path.write_text(path.read_text().replace("-0.4000", "minus"))
    with pytest.raises(NotesError, match=f"{path}:2"):
        notes.read(path)


def test_when_round_trips_and_tells_states_apart(tmp_path):
    path = tmp_path / "gapel_unit.notes.csv"
    rows = [notes.Note("unit__ebuf", "Z", "TE_B", "rise_power", 0.01, 0.005, -0.4, 12.6, 3.3, "gate return", when)
            for when in ("A", "!A")]
    rows[1].entry_fj = -0.7
    notes.write(rows, path)
    read = notes.read(path)
    assert set(read) == {row.key() for row in rows} and len(read) == 2
    assert [(read[row.key()].when, read[row.key()].entry_fj) for row in rows] == [("A", -0.4), ("!A", -0.7)]


def test_notes_without_the_when_column(tmp_path):
    path = tmp_path / "gapel_unit.notes.csv"
    path.write_text("cell,pin,related_pin,table,slew,load,entry_fJ,supply_fJ,c_in_fF,reason\n"
                    "unit__ebuf,Z,TE_B,rise_power,0.0100000000,0.0050000000,-0.4000,12.6000,3.3000,gate return\n")
    with pytest.raises(NotesError, match=f"{path}: columns"):
        notes.read(path)
