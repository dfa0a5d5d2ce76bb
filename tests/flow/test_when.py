"""Each written `when` covers exactly the side states of its group, from the spec's functions.

OpenSTA 3.1.0 takes the probability of an output group from the function and not from its
`when`, so report_power cannot see a wrong `when` on an output group (it does read the
`when` of a hidden group). This test reads every `when` of the written file instead.
"""

import itertools

import pytest

from gapel import cells

PREFIX = "sky130_fd_sc_hd__"


def states(pins):
    for bits in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, bits))


def level(entry, functions, output, values):
    """An output's level, or None while its three-state condition holds."""
    off = entry.get("three_state", {}).get(output)
    if off is not None and cells.evaluate(cells.parse_function(off), values):
        return None
    return cells.evaluate(functions[output], values)


def expected_states(entry, pin, output):
    """Side states in which an edge of pin moves output (between 0 and 1, or on and off), or
    moves no output when output is ''."""
    functions = {out: cells.parse_function(text) for out, text in entry["function"].items()}
    others = [other for other in entry["inputs"] if other != pin]
    out = set()
    for side in states(others):
        moved = {name for name in functions
                 if level(entry, functions, name, {**side, pin: False}) != level(entry, functions, name,
                                                                                 {**side, pin: True})}
        if (output in moved) if output else not moved:
            out.add(tuple(sorted(side.items())))
    return out


def three_state_group(entry, pin, related):
    off = entry.get("three_state", {}).get(pin)
    return off is not None and related in cells.pins_of(cells.parse_function(off))


def written_states(when, others):
    return {tuple(sorted(side.items())) for side in states(others) if cells.covers(when, side)}


def power_groups(build):
    """(cell, pin, related pin, when) of every internal_power group of the written file."""
    return sorted({(key[0], key[1], key[2], key[5]) for key in build.tables if key[3] == "internal_power"})


def test_every_when_is_exact(build):
    checked = 0
    # a three-state output has one group of each state of the pin that turns it off and on
    three_state = {}
    for full_name, pin, related, when in power_groups(build):
        name = full_name[len(PREFIX):]
        entry = build.spec.cells[name]
        switching = related or pin
        others = [other for other in entry["inputs"] if other != switching]
        expected = expected_states(entry, switching, pin if related else "")
        written = written_states(when, others)
        if related and three_state_group(entry, pin, related):
            assert len(written) == 1 and written <= expected, f"{name} {pin} from {related}: when {when!r}"
            three_state.setdefault((name, pin, related, frozenset(expected)), []).append(written)
        else:
            assert written == expected, f"{name} {pin} from {related or '(hidden)'}: when {when!r}"
        checked += 1
    for (name, pin, related, expected), groups in three_state.items():
        assert set().union(*groups) == expected and len(groups) == len(expected), f"{name} {pin} from {related}"
    cells_written = {key[0] for key in power_groups(build)}
    assert {PREFIX + name for name in ("inv_8", "a21oi_1", "mux2i_1", "fa_1", "ebufn_2")} <= cells_written
    assert ("ebufn_2", "Z", "TE_B") in {key[:3] for key in three_state}
    assert checked >= 23


@pytest.mark.parametrize("when, output, exact", [("!B&CIN | B&!CIN", "COUT", True), ("B&CIN", "COUT", False),
                                                 ("", "COUT", False), ("", "SUM", True)])
def test_a_wrong_when_is_seen(build, when, output, exact):
    entry = build.spec.cells["fa_1"]
    expected = expected_states(entry, "A", output)
    assert (written_states(when, ["B", "CIN"]) == expected) == exact
