"""A cell or arc left out of the library must stand on the pending list with its measured error."""

import pytest

from gapel.cli import check_left_out

CELL = "sky130_fd_sc_hd__inv_8"
SUMMARY = {"corner": "tt_025C_1v80", "left_out": [CELL], "left_out_ratio": {CELL: 1.2345}}


def test_nothing_left_out(tmp_path):
    assert check_left_out({"corner": "tt_025C_1v80", "left_out": []}, tmp_path / "absent") == 0


def test_no_pending_file(tmp_path):
    assert check_left_out(SUMMARY, tmp_path / "absent") == 1


def test_row_without_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"ci:liberty:{CELL}/tt_025C_1v80/present    misses validation\n")
    assert check_left_out(SUMMARY, pending) == 1


def test_row_with_other_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"ci:liberty:{CELL}/tt_025C_1v80/present    1.24 of the bound\n")
    assert check_left_out(SUMMARY, pending) == 1


def test_row_with_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"ci:liberty:{CELL}/tt_025C_1v80/present    cell_fall 1.23 of the bound\n")
    assert check_left_out(SUMMARY, pending) == 0


def test_row_of_another_corner(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"ci:liberty:{CELL}/ss_100C_1v60/present    cell_fall 1.23 of the bound\n")
    assert check_left_out(SUMMARY, pending) == 1


# a three-state disable arc left out alone

EBUF = "sky130_fd_sc_hd__ebufn_2"
ARC_KEY = f"plan:left_out:{EBUF}/tt_025C_1v80/three_state_disable/TE_B->Z"


def arc_summary(ratio=1.2011, cells=()):
    return {"corner": "tt_025C_1v80", "left_out": list(cells), "left_out_ratio": {cell: 1.2345 for cell in cells},
            "left_out_arcs": [{"cell": EBUF, "arc": "three_state_disable/TE_B->Z", "ratio": ratio}]}


def test_arc_row_with_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{ARC_KEY}    the disable arc misses at 35 ps, 1.20 of the bound\n")
    assert check_left_out(arc_summary(), pending) == 0


@pytest.mark.parametrize("ratio, status", [(1.2049, 0), (1.2051, 1)])
def test_arc_error_rounds_to_two_places(tmp_path, ratio, status):
    pending = tmp_path / "pending"
    pending.write_text(f"{ARC_KEY}    1.20 of the bound\n")
    assert check_left_out(arc_summary(ratio), pending) == status


@pytest.mark.parametrize("rows", [
    "",
    f"{ARC_KEY}    misses validation\n",
    f"{ARC_KEY}    1.21 of the bound\n",
    f"plan:left_out:{EBUF}/ss_100C_1v60/three_state_disable/TE_B->Z    1.20 of the bound\n",
    f"plan:left_out:{EBUF}/tt_025C_1v80/three_state_enable/TE_B->Z    1.20 of the bound\n",
    f"plan:arcs:ebufn_2    left out as {ARC_KEY}, 1.20 of the bound\n",
    pytest.param(f"{ARC_KEY}    11.20 of the bound\n", id="longer_error")])
def test_arc_without_its_row(tmp_path, capsys, rows):
    pending = tmp_path / "pending"
    pending.write_text(rows)
    assert check_left_out(arc_summary(), pending) == 1
    assert f"has no pending row {ARC_KEY} giving that error" in capsys.readouterr().out


def test_arc_without_a_pending_file(tmp_path):
    assert check_left_out(arc_summary(), tmp_path / "absent") == 1


@pytest.mark.parametrize("rows, status", [((0, 1), 0), ((1,), 1), ((0,), 1)])
def test_cell_and_arc_rows(tmp_path, rows, status):
    lines = [f"ci:liberty:{CELL}/tt_025C_1v80/present    cell_fall 1.23 of the bound",
             f"{ARC_KEY}    1.20 of the bound"]
    pending = tmp_path / "pending"
    pending.write_text("".join(lines[row] + "\n" for row in rows))
    assert check_left_out(arc_summary(cells=[CELL]), pending) == status


def test_cell_row_with_a_longer_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"ci:liberty:{CELL}/tt_025C_1v80/present    cell_fall 11.23 of the bound\n")
    assert check_left_out(SUMMARY, pending) == 1
