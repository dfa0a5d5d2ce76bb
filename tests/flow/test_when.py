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


def expected_states(entry, pin, output):
    """Side states in which an edge of pin moves output, or moves no output when output is ''."""
    functions = {out: cells.parse_function(text) for out, text in entry["function"].items()}
    others = [other for other in entry["inputs"] if other != pin]
    out = set()
    for side in states(others):
        moved = {name for name, tree in functions.items()
                 if cells.evaluate(tree, {**side, pin: False}) != cells.evaluate(tree, {**side, pin: True})}
        if (output in moved) if output else not moved:
            out.add(tuple(sorted(side.items())))
    return out


def written_states(when, others):
    return {tuple(sorted(side.items())) for side in states(others) if cells.covers(when, side)}


def power_groups(build):
    """(cell, pin, related pin, when) of every internal_power group of the written file."""
    return sorted({(key[0], key[1], key[2], key[5]) for key in build.tables if key[3] == "internal_power"})


def test_every_when_is_exact(build):
    checked = 0
    for full_name, pin, related, when in power_groups(build):
        name = full_name[len(PREFIX):]
        entry = build.spec.cells[name]
        switching = related or pin
        others = [other for other in entry["inputs"] if other != switching]
        expected = expected_states(entry, switching, pin if related else "")
        assert written_states(when, others) == expected, f"{name} {pin} from {related or '(hidden)'}: when {when!r}"
        checked += 1
    cells_written = {key[0] for key in power_groups(build)}
    assert {PREFIX + name for name in ("inv_8", "a21oi_1", "mux2i_1", "fa_1")} <= cells_written
    assert checked >= 19


@pytest.mark.parametrize("when, output, exact", [("!B&CIN | B&!CIN", "COUT", True), ("B&CIN", "COUT", False),
                                                 ("", "COUT", False), ("", "SUM", True)])
def test_a_wrong_when_is_seen(build, when, output, exact):
    entry = build.spec.cells["fa_1"]
    expected = expected_states(entry, "A", output)
    assert (written_states(when, ["B", "CIN"]) == expected) == exact
