"""A cell left out of the library must stand on the pending list with its measured error."""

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
