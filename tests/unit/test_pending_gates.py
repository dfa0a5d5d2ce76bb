"""CI's guard that no built accuracy gate stands on the pending list."""

import subprocess

import pytest

from .conftest import REPO

GUARD = REPO / ".ci" / "pending_gates"
ITEM = "ci:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80"


def guard(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# Open items\n" + "".join(f"{row}\n" for row in rows))
    return subprocess.run([str(GUARD), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("row", [
    f"{ITEM}/energy/Z    sign-off compares energy within a factor",
    f"{ITEM}/capacitance/A    within a factor",
    f"{ITEM}/delay/A-Z/rise    tool: the check puts the index on Z as the external capacitor",
    f"{ITEM}/slew/TE_B-Z/rise/between    tool: the same",
    "plan:timing:paths    not built",
    "ci:liberty:sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/present    not characterised yet",
])
def test_rows_that_may_stand(tmp_path, row):
    result = guard(tmp_path, [row])
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("row", [
    f"{ITEM}/delay/A-Z/rise    the table misses",
    f"{ITEM}/delay/A-Z/rise    reason: tool: not at the start",
    f"{ITEM}/delay/*    tool: one row for many items",
    f"{ITEM}/energy/*    one row for many items",
    "ci:arcs    tool: the whole check",
    "ci:reference    tool: the median",
    "ci:reference:tt_025C_1v80    tool: the median",
    "plan:kit_median    not met",
    "plan:validation:inv_8    not met",
])
def test_gates_that_may_not_stand(tmp_path, row):
    result = guard(tmp_path, [f"{ITEM}/energy/Z    within a factor", row])
    assert result.returncode == 1 and "a built accuracy check stands on" in result.stderr
    assert row in result.stdout


def test_missing_list_fails(tmp_path):
    result = subprocess.run([str(GUARD), str(tmp_path / "pending")], capture_output=True, text=True)
    assert result.returncode == 2 and "is missing" in result.stderr
