"""Grids of a made-up three-state cell through grids.json."""

import json
from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, fit, stored
from gapel.stored import StoredError

# Z follows A and is off while TE_B is high
EBUF = cells.Cell("ebuf", "unit__ebuf", ["A", "TE_B"], ["Z"], {"Z": cells.parse_function("A")}, 1.0, True,
                  ("Z",), {"Z": cells.parse_function("TE_B")})
SLEWS = np.array([0.01, 0.1, 1.0])
LOADS = np.array([0.0005, 0.005, 0.05])


def model():
    groups = fit.three_state_groups(EBUF, cells.enumerate_events(EBUF), SLEWS, LOADS)
    return SimpleNamespace(cell=EBUF, arc_groups=[], hidden_groups=[], three_state_groups=groups)


@pytest.mark.parametrize("kept", [False, True])
def test_disable_kept_survives_the_grids(tmp_path, kept):
    written = model()
    [group] = written.three_state_groups
    group.disable_kept = kept
    group.slews = np.append(SLEWS, 1.5)
    group.extra_slews, group.extra_loads = [0.0316], [0.0016]
    stored.save_grids([written], tmp_path / "grids.json")

    read = model()
    stored.restore_grids([read], tmp_path / "grids.json")
    [back] = read.three_state_groups
    assert back.disable_kept is kept
    np.testing.assert_array_equal(back.slews, group.slews)
    np.testing.assert_array_equal(back.loads, LOADS)
    assert (back.extra_slews, back.extra_loads) == ([0.0316], [0.0016])


@pytest.mark.parametrize("value", ["false", 0, 1, None, "missing"])
def test_garbled_disable_kept_fails(tmp_path, value):
    path = tmp_path / "grids.json"
    stored.save_grids([model()], path)
    rows = json.loads(path.read_text())
    if value == "missing":
        del rows[0]["disable_kept"]
    else:
        rows[0]["disable_kept"] = value
    path.write_text(json.dumps(rows))
    with pytest.raises(StoredError, match=f"{path}: cannot read the grid of ebuf three_state TE_B Z: .*disable_kept"):
        stored.restore_grids([model()], path)


def test_grids_without_the_three_state_group_fail(tmp_path):
    path = tmp_path / "grids.json"
    path.write_text("[]")
    with pytest.raises(StoredError, match=f"{path}: no grid for ebuf three_state TE_B Z"):
        stored.restore_grids([model()], path)


# the disable arcs that a run left out, as gapel validate reads them back

def write_summary(build, arcs):
    folder = stored.report_folder(build, "tt_025C_1v80")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps({"left_out_arcs": arcs}))


@pytest.mark.parametrize("arcs, kept", [
    ([{"cell": "unit__ebuf", "arc": "three_state_disable/TE_B->Z", "ratio": 1.2}], False),
    ([], True),
    ([{"cell": "unit__other", "arc": "three_state_disable/TE_B->Z", "ratio": 1.2}], True),
    ([{"cell": "unit__ebuf", "arc": "three_state_disable/OE->Z", "ratio": 1.2}], True)])
def test_left_out_arcs_from_the_summary(tmp_path, arcs, kept):
    write_summary(tmp_path, arcs)
    read = model()
    stored.mark_left_out_arcs([read], tmp_path, "tt_025C_1v80")
    assert read.three_state_groups[0].disable_kept is kept


def test_left_out_arcs_need_the_summary(tmp_path):
    with pytest.raises(StoredError, match="summary .* is missing"):
        stored.mark_left_out_arcs([model()], tmp_path, "tt_025C_1v80")


@pytest.mark.parametrize("text", ['{"cells": []}', '{"left_out_arcs": [{"arc": "x"}]}', "{not json"])
def test_garbled_summary_of_left_out_arcs_fails(tmp_path, text):
    folder = stored.report_folder(tmp_path, "tt_025C_1v80")
    folder.mkdir(parents=True)
    (folder / "summary.json").write_text(text)
    with pytest.raises(StoredError, match="cannot read the arcs left out"):
        stored.mark_left_out_arcs([model()], tmp_path, "tt_025C_1v80")


def test_left_out_arcs_need_no_summary_without_a_three_state_output(tmp_path):
    plain = SimpleNamespace(cell=EBUF, arc_groups=[], hidden_groups=[], three_state_groups=[])
    stored.mark_left_out_arcs([plain], tmp_path, "tt_025C_1v80")
