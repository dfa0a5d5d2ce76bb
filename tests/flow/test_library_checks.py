"""A library that fails its checks never takes the place of the last good one.

Each case reruns the CI sample's flow in a folder of its own, from the CI build's cache alone,
with one deliberate fault put into the writer for that case only.
"""

import dataclasses
import re

import numpy as np
import pytest

from gapel import flow, liberty, notes as notes_module
from gapel.cli import CI_CELLS
from gapel.pool import Pool

CORNER = "tt_025C_1v80"
CELLS = CI_CELLS
GOOD = f"gapel_{CORNER}"


@pytest.fixture
def rerun(build, tmp_path):
    """A build folder holding a good library, and a function that reruns the flow into it."""
    folder = tmp_path / "build"
    (folder / "lib" / CORNER).mkdir(parents=True)
    (folder / "cache").symlink_to(build.root / "build" / "cache")
    good = folder / "lib" / CORNER / f"{GOOD}.lib"
    good_notes = good.with_suffix(".notes.csv")
    good.write_bytes(build.liberty_path.read_bytes())
    good_notes.write_bytes(build.notes_path.read_bytes())

    def run(spec=None):
        pool = Pool(folder, workers=1, simulate=False)
        return flow.run_corner(spec or build.spec, CORNER, CELLS, folder, pool, build.root / "tests/cases/netlists")

    return folder, good, good_notes, run


def unchanged(build, good, good_notes):
    assert good.read_bytes() == build.liberty_path.read_bytes()
    assert good_notes.read_bytes() == build.notes_path.read_bytes()


def failed_files(good):
    return good.with_name(f"{GOOD}.failed.lib"), good.with_name(f"{GOOD}.failed.notes.csv")


def no_unchecked(good):
    assert not list(good.parent.glob("*.unchecked.*"))


def rewritten(monkeypatch, change):
    """Pass every table through change(group, table) before it is written."""
    original = liberty.Writer.table

    def table(self, group, kind, values, indent):
        return change(self, original, group, kind, values, indent)

    monkeypatch.setattr(liberty.Writer, "table", table)


def test_a_good_run_moves_its_library_into_place(build, rerun):
    folder, good, good_notes, run = rerun
    stale = failed_files(good)
    for path in stale:
        path.write_text("from an older run\n")
    good.write_text("an older library\n")
    good.with_name(f"{GOOD}.unchecked.lib").write_text("from a run that was stopped\n")

    summary, _, _ = run()
    assert summary["problems"] == [] and summary["library"] == str(good)
    unchanged(build, good, good_notes)
    assert not any(path.exists() for path in stale)
    no_unchecked(good)


def test_table_of_the_wrong_shape_in_the_file(build, rerun, monkeypatch):
    # cell_rise written with its values transposed, behind the index lines of the right table
    def change(self, original, group, kind, table, indent):
        if group != "cell_rise" or table.index_2 is None:
            return original(self, group, kind, table, indent)
        swapped = liberty.Table(table.index_2, table.index_1, np.asarray(table.values).T)
        lines = original(self, group, kind, swapped, indent)
        right = original(self, group, kind, table, indent)
        return [line if "index_" not in line else right[k] for k, line in enumerate(lines)]

    rewritten(monkeypatch, change)
    folder, good, good_notes, run = rerun
    with pytest.raises(liberty.LibertyError) as caught:
        run()
    message = str(caught.value)
    assert re.search(rf"{GOOD}.unchecked.lib: cell sky130_fd_sc_hd__\w+, pin Y from \w+: table cell_rise has "
                     r"shape \(8, 9\), expected \(9, 8\)", message), message
    failed, failed_notes = failed_files(good)
    assert f"the library that this run wrote is {failed}" in caught.value.__notes__
    assert f"{good} is left as it was" in caught.value.__notes__
    unchanged(build, good, good_notes)
    assert failed.is_file() and failed_notes.is_file()
    no_unchecked(good)


def test_writer_refuses_a_table_of_the_wrong_shape(build, rerun, monkeypatch):
    def change(self, original, group, kind, table, indent):
        if group == "rise_power" and table.index_2 is None:
            table = liberty.Table(table.index_1, None, np.append(table.values, 0.0))
        return original(self, group, kind, table, indent)

    rewritten(monkeypatch, change)
    folder, good, good_notes, run = rerun
    # failed files of an earlier run, and unchecked ones of a run that was stopped
    for path in failed_files(good):
        path.write_text("from an older run\n")
    good.with_name(f"{GOOD}.unchecked.lib").write_text("from a run that was stopped\n")
    with pytest.raises(liberty.LibertyError, match=rf"{GOOD}.unchecked.lib: cell sky130_fd_sc_hd__a21oi_1, input pin A1: "
                                                   r"table rise_power has shape \(10,\), expected \(9,\)") as caught:
        run()
    # nothing was written, so nothing is set aside
    assert caught.value.__notes__ == [f"{good} is left as it was"]
    unchanged(build, good, good_notes)
    assert all(path.read_text() == "from an older run\n" for path in failed_files(good))
    no_unchecked(good)


def test_writer_names_the_arc(build, rerun, monkeypatch):
    def change(self, original, group, kind, table, indent):
        if group == "fall_transition":
            values = np.array(table.values, dtype=float)
            values[0, 0] = np.nan
            table = liberty.Table(table.index_1, table.index_2, values)
        return original(self, group, kind, table, indent)

    rewritten(monkeypatch, change)
    folder, good, good_notes, run = rerun
    with pytest.raises(liberty.LibertyError, match=r"cell sky130_fd_sc_hd__inv_8, output pin Y: arc from A: "
                                                   "table fall_transition holds a value that is not a finite number"):
        run()
    unchanged(build, good, good_notes)


def test_every_cell_missing_validation_writes_no_library(build, rerun, monkeypatch):
    def change(self, original, group, kind, table, indent):
        if group == "cell_rise":
            table = liberty.Table(table.index_1, table.index_2, np.asarray(table.values) * 1.5)
        return original(self, group, kind, table, indent)

    rewritten(monkeypatch, change)
    folder, good, good_notes, run = rerun
    spec = dataclasses.replace(build.spec, simulation={**build.spec.simulation, "refine_rounds": 0})
    summary, _, _ = run(spec)
    assert summary["problems"] == ["every cell missed validation, so no library was written"]
    assert summary["left_out"] == [f"sky130_fd_sc_hd__{cell}" for cell in sorted(CELLS)]
    failed, _ = failed_files(good)
    assert summary["set_aside"] == str(failed) and summary["last_good"] == str(good)
    unchanged(build, good, good_notes)
    assert failed.is_file()
    no_unchecked(good)


def test_note_that_fails_the_qa_recheck(build, rerun, monkeypatch):
    def reason_for(entry_fj, *args):
        return "second output" if entry_fj < 0 else ""

    monkeypatch.setattr(notes_module, "reason_for", reason_for)
    folder, good, good_notes, run = rerun
    summary, _, _ = run()
    assert summary["problems"], summary
    assert all(problem.startswith("negative_energy: ") for problem in summary["problems"])
    assert "reason 'second output' does not hold" in summary["problems"][0]
    failed, failed_notes = failed_files(good)
    assert summary["library"] == "" and summary["set_aside"] == str(failed)
    unchanged(build, good, good_notes)
    assert "second output" in failed_notes.read_text()
    no_unchecked(good)
