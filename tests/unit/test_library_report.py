"""What gapel run says about the library of a corner, and the notes of a failed run."""

from gapel import cli, flow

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
