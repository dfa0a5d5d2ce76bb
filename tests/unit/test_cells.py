import itertools
from types import SimpleNamespace

import pytest

from gapel import cells
from gapel.cells import LogicError

# truth tables written from each cell's logic
TRUTH = {
    ("inv_8", "Y"): (["A"], lambda v: not v["A"]),
    ("a21oi_1", "Y"): (["A1", "A2", "B1"], lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    ("mux2i_1", "Y"): (["A0", "A1", "S"], lambda v: not (v["A1"] if v["S"] else v["A0"])),
    ("fa_1", "COUT"): (["A", "B", "CIN"], lambda v: v["A"] + v["B"] + v["CIN"] >= 2),
    ("fa_1", "SUM"): (["A", "B", "CIN"], lambda v: (v["A"] + v["B"] + v["CIN"]) % 2 == 1),
    ("ebufn_2", "Z"): (["A"], lambda v: v["A"]),
    ("sdfxtp_1", "Q"): (["IQ"], lambda v: v["IQ"]),
}
NEXT_STATE = (["D", "SCD", "SCE"], lambda v: v["SCD"] if v["SCE"] else v["D"])
# conditions under which a three-state output is off
OFF = {
    ("ebufn_2", "Z"): (["TE_B"], lambda v: v["TE_B"]),
}


def assignments(pins):
    for bits in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, bits))


def check_truth(text, pins, expected):
    tree = cells.parse_function(text)
    assert cells.pins_of(tree) == set(pins)
    for values in assignments(pins):
        assert cells.evaluate(tree, values) == bool(expected(values)), (text, values)


def test_spec_functions(kit_spec):
    seen = set()
    for name, cell in kit_spec.cells.items():
        for output, text in cell["function"].items():
            pins, expected = TRUTH[(name, output)]
            check_truth(text, pins, expected)
            seen.add((name, output))
        for output, text in cell.get("three_state", {}).items():
            pins, expected = OFF[(name, output)]
            check_truth(text, pins, expected)
            seen.add((name, output, "off"))
    assert seen == set(TRUTH) | {key + ("off",) for key in OFF}
    check_truth(kit_spec.cells["sdfxtp_1"]["ff"]["next_state"], *NEXT_STATE)


@pytest.mark.parametrize("text, expected", [
    ("A B", lambda v: v["A"] and v["B"]),
    ("A * B + C", lambda v: (v["A"] and v["B"]) or v["C"]),
    ("A' | B", lambda v: not v["A"] or v["B"]),
    ("!(A ^ B) & C", lambda v: v["A"] == v["B"] and v["C"]),
    ("A | B & C", lambda v: v["A"] or (v["B"] and v["C"])),
])
def test_liberty_operators(text, expected):
    tree = cells.parse_function(text)
    for values in assignments(["A", "B", "C"]):
        assert cells.evaluate(tree, values) == bool(expected(values)), (text, values)


@pytest.mark.parametrize("text, message", [
    ("(A&B", "unbalanced parenthesis"),
    ("!((A1&A2) | B1", "unbalanced parenthesis"),
    ("A&B)", "trailing text"),
    ("A # B", "cannot parse"),
    ("A & $B", "cannot parse"),
    ("", "empty function"),
    ("   ", "empty function"),
    ("A &", "unexpected"),
])
def test_garbled_functions(text, message):
    with pytest.raises(LogicError, match=message):
        cells.parse_function(text)


def test_unknown_pin_value():
    with pytest.raises(LogicError, match="no value"):
        cells.evaluate(cells.parse_function("A & B"), {"A": True})


# events

@pytest.fixture(scope="module")
def a21oi(kit_spec):
    return cells.cell_from_spec(kit_spec, "a21oi_1")


def test_a21oi_events(a21oi):
    events = cells.enumerate_events(a21oi)
    arcs = [event for event in events if event.kind == "arc"]
    hidden = [event for event in events if event.kind == "hidden"]
    assert len(arcs) == 5
    assert len(hidden) == 7

    states = {pin: [dict(event.side) for event in arcs if event.pin == pin] for pin in a21oi.inputs}
    assert states["A1"] == [{"A2": True, "B1": False}]
    assert states["A2"] == [{"A1": True, "B1": False}]
    assert len(states["B1"]) == 3
    assert {"A1": True, "A2": True} not in states["B1"]
    for event in arcs:
        assert event.outputs == (("Y", "negative_unate"),)

    # a hidden event leaves the output where it was
    for event in hidden:
        side = dict(event.side)
        low = a21oi.output_values({**side, event.pin: False})
        high = a21oi.output_values({**side, event.pin: True})
        assert low == high


def truth_counts(name):
    """(arcs, hidden, events that move two outputs) of each input, counted from the truth tables."""
    outputs = [output for cell, output in TRUTH if cell == name]
    pins = TRUTH[(name, outputs[0])][0]
    counts = {}
    for pin in pins:
        arcs = hidden = double = 0
        for side in assignments([other for other in pins if other != pin]):
            moved = sum(TRUTH[(name, output)][1]({**side, pin: False}) != TRUTH[(name, output)][1]({**side, pin: True})
                        for output in outputs)
            arcs += moved > 0
            hidden += moved == 0
            double += moved > 1
        counts[pin] = (arcs, hidden, double)
    return counts


@pytest.mark.parametrize("name, expected", [
    ("mux2i_1", {"A0": (2, 2, 0), "A1": (2, 2, 0), "S": (2, 2, 0)}),
    ("fa_1", {"A": (4, 0, 2), "B": (4, 0, 2), "CIN": (4, 0, 2)}),
])
def test_events_of_the_later_cells(kit_spec, name, expected):
    assert truth_counts(name) == expected
    cell = cells.cell_from_spec(kit_spec, name)
    events = cells.enumerate_events(cell)
    for pin in cell.inputs:
        mine = [event for event in events if event.pin == pin]
        assert len(mine) == 2 ** (len(cell.inputs) - 1)
        arcs = sum(event.kind == "arc" for event in mine)
        hidden = sum(event.kind == "hidden" for event in mine)
        double = sum(len(event.outputs) > 1 for event in mine)
        assert (arcs, hidden, double) == expected[pin]


def test_mux2i_select_is_hidden_when_both_inputs_agree(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "mux2i_1")
    select = [event for event in cells.enumerate_events(cell) if event.pin == "S"]
    for event in select:
        side = dict(event.side)
        if side["A0"] == side["A1"]:
            assert event.kind == "hidden"
        else:
            # Y follows A1 once S rises, so S rising makes Y fall when A1 is high
            sense = "negative_unate" if side["A1"] else "positive_unate"
            assert event.outputs == (("Y", sense),)


def test_fa_1_books_sum_first(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "fa_1")
    assert cell.booking == ("SUM", "COUT")
    for event in cells.enumerate_events(cell):
        moved = [output for output, _ in event.outputs]
        assert cell.first_moved(event) == "SUM"
        assert not cell.books_second(event, "SUM")
        assert cell.books_second(event, "COUT") == ("COUT" in moved)


@pytest.mark.parametrize("first, message", [(None, "first_output"), ("Y", "first_output")])
def test_two_outputs_need_a_first_output(kit_spec, first, message):
    entry = dict(kit_spec.cells["fa_1"])
    entry.pop("first_output")
    if first:
        entry["first_output"] = first
    spec = SimpleNamespace(cells={"fa_1": entry}, full_name=kit_spec.full_name)
    with pytest.raises(LogicError, match=message):
        cells.cell_from_spec(spec, "fa_1")


def test_sequential_cell_is_refused(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "sdfxtp_1")
    with pytest.raises(LogicError, match="combinational"):
        cells.enumerate_events(cell)


# three-state events

def ebufn_2_z(values):
    """Z of ebufn_2 from its truth table: A while TE_B is low, high impedance (None) while TE_B is high."""
    off = OFF[("ebufn_2", "Z")][1]
    driven = TRUTH[("ebufn_2", "Z")][1]
    return None if off(values) else bool(driven(values))


def expected_events(pins, output, level):
    """(pin, side) -> (kind, outputs, released), with high impedance as a level of its own."""
    out = {}
    for pin in pins:
        for side in assignments([other for other in pins if other != pin]):
            low, high = level({**side, pin: False}), level({**side, pin: True})
            key = (pin, tuple(sorted(side.items())))
            if low == high:
                out[key] = ("hidden", (), ())
            elif high is None:
                out[key] = ("three_state", (), ((output, low),))
            elif low is None:
                out[key] = ("refused", (), ())
            else:
                out[key] = ("arc", ((output, "positive_unate" if high else "negative_unate"),), ())
    return out


@pytest.fixture(scope="module")
def ebufn(kit_spec):
    return cells.cell_from_spec(kit_spec, "ebufn_2")


def test_ebufn_2_levels_follow_the_truth_table(ebufn):
    assert set(ebufn.three_state) == {"Z"}
    for values in assignments(["A", "TE_B"]):
        assert ebufn.output_values(values) == {"Z": ebufn_2_z(values)}, values


def test_ebufn_2_events_against_the_truth_table(ebufn):
    expected = expected_events(["A", "TE_B"], "Z", ebufn_2_z)
    events = cells.enumerate_events(ebufn)
    found = {(event.pin, tuple(sorted(event.side))): (event.kind, event.outputs, event.released) for event in events}
    assert len(found) == len(events)
    assert found == expected

    # counts per pin and kind, worked out from the truth table
    for pin in ebufn.inputs:
        for kind in ("arc", "three_state", "hidden"):
            count = sum(key[0] == pin and value[0] == kind for key, value in expected.items())
            assert sum(event.pin == pin and event.kind == kind for event in events) == count, (pin, kind)
    assert sorted((event.label(), event.kind) for event in events) == [
        ("A_TE_B0", "arc"), ("A_TE_B1", "hidden"), ("TE_B_A0", "three_state"), ("TE_B_A1", "three_state")]

    # TE_B rising releases Z from the level that A drives, and its fall drives Z back there
    for event in events:
        if event.kind == "three_state":
            assert event.released == (("Z", dict(event.side)["A"]),)
        else:
            assert event.released == ()
    [arc] = [event for event in events if event.kind == "arc"]
    assert arc.outputs == (("Z", "positive_unate"),)


def three_state_cell(kit_spec, name="ebufn_2", **changes):
    entry = {**kit_spec.cells[name], **changes}
    spec = SimpleNamespace(cells={name: entry}, full_name=kit_spec.full_name)
    return cells.cell_from_spec(spec, name)


def test_pin_that_turns_an_output_on_as_it_rises_is_refused(kit_spec):
    cell = three_state_cell(kit_spec, three_state={"Z": "!TE_B"})
    with pytest.raises(LogicError, match="a rising TE_B turns Z on"):
        cells.enumerate_events(cell)


def test_edge_that_moves_one_output_and_releases_another_is_refused(kit_spec):
    cell = three_state_cell(kit_spec, outputs=["Y", "Z"], function={"Y": "TE_B", "Z": "A"}, first_output="Y")
    with pytest.raises(LogicError, match="one edge of TE_B both moves and releases outputs"):
        cells.enumerate_events(cell)


BAD_THREE_STATE = [
    ({}, "must be a table of outputs"),
    ("TE_B", "must be a table of outputs"),
    (["Z", "TE_B"], "must be a table of outputs"),
    ({"Z": ""}, "of Z is '', where a condition over its inputs was expected"),
    ({"Z": "  "}, "of Z is '  ', where a condition"),
    ({"Z": 1}, "of Z is 1, where a condition"),
    ({"Z": True}, "of Z is True, where a condition"),
    ({"Z": ["TE_B"]}, r"of Z is \['TE_B'\], where a condition"),
    ({"Z": {"when": "TE_B"}}, "where a condition"),
    ({"Z": "TE_B &"}, "of Z: unexpected"),
    ({"Z": "(TE_B"}, "of Z: unbalanced parenthesis"),
    ({"Z": "TE_B)"}, "of Z: trailing text"),
    ({"Z": "TE_B # A"}, "of Z: cannot parse"),
    ({"Z": "EN"}, "of Z uses EN, which are not its inputs"),
    ({"Z": "TE"}, "of Z uses TE, which are not its inputs"),
    ({"Z": "Z"}, "of Z uses Z, which are not its inputs"),
    ({"Y": "TE_B"}, "names Y, which is not one of its outputs"),
    ({"z": "TE_B"}, "names z, which is not one of its outputs"),
    ({"Z": "TE_B", "Y": "TE_B"}, "names Y, which is not one of its outputs"),
    ({"Z": "TE_B | !TE_B"}, r"'TE_B \| !TE_B', holds always, so Z is no three-state output"),
    ({"Z": "1"}, "holds always"),
    ({"Z": "A | !A | TE_B"}, "holds always"),
    ({"Z": "TE_B & !TE_B"}, "holds never"),
    ({"Z": "0"}, "holds never"),
    ({"Z": "A & !A & TE_B"}, "holds never"),
]


@pytest.mark.parametrize("table, message", BAD_THREE_STATE)
def test_missing_or_garbled_three_state_condition(kit_spec, table, message):
    with pytest.raises(LogicError, match=f"^cell ebufn_2: three_state .*{message}"):
        three_state_cell(kit_spec, three_state=table)


# one input assignment of four, and all but one, are just inside the limits of always and never
@pytest.mark.parametrize("text, off", [("TE_B & A", 1), ("TE_B | A", 3), ("!TE_B & !A", 1), ("A", 2)])
def test_condition_just_inside_always_and_never(kit_spec, text, off):
    cell = three_state_cell(kit_spec, three_state={"Z": text})
    assert sum(cell.output_values(values)["Z"] is None for values in assignments(["A", "TE_B"])) == off


def test_cell_without_three_state_has_none(kit_spec):
    assert cells.cell_from_spec(kit_spec, "inv_8").three_state == {}
    entry = dict(kit_spec.cells["ebufn_2"])
    entry.pop("three_state")
    cell = cells.cell_from_spec(SimpleNamespace(cells={"ebufn_2": entry}, full_name=kit_spec.full_name), "ebufn_2")
    assert cell.three_state == {}
    assert all(event.kind != "three_state" for event in cells.enumerate_events(cell))


# when conditions

def check_condition(states, pins):
    text = cells.condition(states, pins)
    chosen = [dict(state) for state in states]
    for values in assignments(pins):
        assert cells.covers(text, values) == (values in chosen), (text, values)
    return text


def test_condition_all_states_is_empty():
    pins = ["A", "B", "C"]
    assert cells.condition(list(assignments(pins)), pins) == ""
    assert cells.condition([(("A", True),), (("A", False),)], ["A"]) == ""


def test_condition_of_a21oi_groups(a21oi):
    events = cells.enumerate_events(a21oi)
    for pin in a21oi.inputs:
        others = [other for other in a21oi.inputs if other != pin]
        for kind in ("arc", "hidden"):
            states = [event.side for event in events if event.pin == pin and event.kind == kind]
            check_condition(states, others)
    b1_arcs = [event.side for event in events if event.pin == "B1" and event.kind == "arc"]
    assert cells.condition(b1_arcs, ["A1", "A2"]) == "!A1 | !A2"
    a1_arcs = [event.side for event in events if event.pin == "A1" and event.kind == "arc"]
    assert cells.condition(a1_arcs, ["A2", "B1"]) == "A2&!B1"


@pytest.mark.parametrize("chosen", [
    ["000", "001", "011", "111"],
    ["000", "011", "101", "110"],
    ["001", "010", "011", "100", "101", "110"],
    ["010"],
    ["000", "001", "010", "011", "100", "101", "110"],
])
def test_condition_minimised(chosen):
    pins = ["A", "B", "C"]
    states = [dict(zip(pins, (bit == "1" for bit in bits))) for bits in chosen]
    text = check_condition(states, pins)
    # merged terms must never outnumber the states they stand for
    assert len(text.split(" | ")) <= len(chosen)


def test_condition_minimises_fully():
    pins = ["A", "B", "C"]
    everything_but_one = [values for values in assignments(pins) if values != {"A": True, "B": True, "C": True}]
    assert cells.condition(everything_but_one, pins) == "!A | !B | !C"


def test_condition_needs_a_state():
    with pytest.raises(LogicError):
        cells.condition([], ["A"])
