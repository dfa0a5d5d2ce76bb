"""What gapel run says about the library of a corner, and the notes of a failed run."""

import json
import signal
from pathlib import Path
from types import SimpleNamespace

import pytest

from gapel import cli, flow
from gapel.pool import Interrupted, stop_on_signals

CORNER = "tt_025C_1v80"
GOOD = f"build/lib/{CORNER}/gapel_{CORNER}.lib"
FAILED = f"build/lib/{CORNER}/gapel_{CORNER}.failed.lib"


def test_library_moved_into_place(capsys):
    assert cli.report_library({"corner": CORNER, "problems": [], "library": GOOD}) == 0
    assert capsys.readouterr().out == f"  wrote {GOOD}\n"


def test_library_set_aside(capsys):
    summary = {"corner": CORNER, "problems": ["negative_energy: a", "validation: b"], "library": "",
               "set_aside": FAILED, "last_good": GOOD}
    assert cli.report_library(summary) == 1
    assert capsys.readouterr().out.splitlines() == [
        "error: negative_energy: a", "error: validation: b",
        f"error: {CORNER}: the library of this run failed its checks, and is set aside as {FAILED}; "
        f"{GOOD} is left as it was"]


def test_no_library_before_and_none_set_aside(capsys):
    summary = {"corner": CORNER, "problems": ["every cell missed validation, so no library was written"],
               "library": "", "set_aside": "", "last_good": ""}
    assert cli.report_library(summary) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        f"error: {CORNER}: the library of this run failed its checks; no library of this corner was written before")


def test_notes_of_an_error_are_printed(monkeypatch, capsys):
    def run_corner(*args):
        error = flow.FlowError("the run failed")
        error.add_note(f"{GOOD} is left as it was")
        raise error

    monkeypatch.setattr(flow, "run_corner", run_corner)
    assert cli.main(["run", "tests/cases/spec.toml", "--corner", CORNER, "--workers", "1"]) == 2
    assert capsys.readouterr().err == f"error: the run failed\n  {GOOD} is left as it was\n"


def test_a_stop_while_the_library_moves_waits_for_its_notes(tmp_path, monkeypatch):
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    (tmp_path / "report" / CORNER).mkdir(parents=True)
    for name, text in (("lib", "old library"), ("notes.csv", "old notes")):
        (folder / f"gapel_{CORNER}.{name}").write_text(text)

    def checked_corner(spec, corner, names, build, pool, netlists, unchecked):
        for path in unchecked:
            path.write_text("new")
        return {"corner": CORNER}, [], {}, []

    # the signal comes as the first of the two files is renamed into place
    renamed = []
    real = Path.replace

    def replace(self, target):
        renamed.append(Path(target).name)
        if len(renamed) == 1:
            signal.raise_signal(signal.SIGTERM)
        return real(self, target)

    monkeypatch.setattr(flow, "checked_corner", checked_corner)
    monkeypatch.setattr(Path, "replace", replace)
    spec = SimpleNamespace(corner=lambda name: SimpleNamespace(name=name))
    with pytest.raises(Interrupted) as stop:
        with stop_on_signals():
            flow.run_corner(spec, CORNER, [], tmp_path, None, None)
    assert stop.value.exit_code == 143
    assert renamed == [f"gapel_{CORNER}.lib", f"gapel_{CORNER}.notes.csv"]
    assert {path.name: path.read_text() for path in folder.iterdir()} == {
        f"gapel_{CORNER}.lib": "new", f"gapel_{CORNER}.notes.csv": "new"}
    assert "which was finished first" in stop.value.__notes__[0]
    assert json.loads((tmp_path / "report" / CORNER / "summary.json").read_text())["problems"] == []
