"""An interrupted gapel run stops with its ngspice, writes no library and keeps what it cached."""

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
LIBRARY = f"gapel_{CORNER}.lib"
# The first deck of inv_8 on the CI grid takes about 15 s on a machine without other load, and
# several times that while other flow tests share the cores; the count is a ceiling that only a
# run that hangs reaches, since a run that ends before the moment to interrupt fails at once.
POLLS = 60000
PAUSE = 0.01        # seconds between polls


def command(build, *extra):
    gapel = Path(sys.executable).with_name("gapel")
    return [str(gapel), "run", "tests/cases/spec.toml", "--corner", CORNER, "--cells", "inv_8", "--ci-grid",
            "--workers", "2", "--build", str(build), *extra]


def start(build, *extra):
    # a session of its own, so that every process it starts can be found by the session id
    return subprocess.Popen(command(build, *extra), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, stdin=subprocess.DEVNULL, start_new_session=True)


def session(sid, name=None):
    """Live processes of the session, by pid, optionally of one name only; zombies are not counted."""
    found = []
    for path in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = path.read_text()
        except OSError:
            continue
        command = text[text.index("(") + 1:text.rindex(")")]
        state, _, _, session_id = text[text.rindex(")") + 2:].split()[:4]
        if int(session_id) == sid and state not in "ZX" and name in (None, command):
            found.append(int(path.parent.name))
    return found


def kill_session(sid):
    for pid in session(sid):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def poll(condition, what):
    for _ in range(POLLS):
        if condition():
            return
        time.sleep(PAUSE)
    pytest.fail(f"{what} after {POLLS} polls")


def cached(build):
    return len(list((build / "cache" / "points").glob("*/*.json")))


def finish(process):
    """The exit code and output of a process that was told to stop."""
    poll(lambda: process.poll() is not None, "gapel run had not stopped")
    out, err = process.communicate()
    return process.returncode, out, err


def stopped(process, number, to_group, when):
    """Send the signal once when() holds, and check that the run stopped cleanly; its stderr."""
    try:
        poll(lambda: when() or process.poll() is not None, "the moment to interrupt never came")
        if not when():
            out, err = process.communicate()
            pytest.fail(f"gapel run ended with {process.returncode} before the moment to interrupt:\n{out}{err}")
        if to_group:
            os.killpg(process.pid, number)
        else:
            os.kill(process.pid, number)
        code, _, err = finish(process)
    finally:
        kill_session(process.pid)
        process.wait()
    assert code == 128 + number, err
    assert session(process.pid) == []
    assert f"interrupted by {signal.Signals(number).name}" in err
    assert f"no library of {CORNER} was written" in err
    return err


def simulated(out):
    match = re.search(r"\((\d+) simulated in \d+ decks", out)
    assert match, out
    return int(match.group(1))


def rerun(build):
    """Run to the end: the runs it simulated, and the runs cached before and after it."""
    before = cached(build)
    result = subprocess.run(command(build), cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (build / "lib" / CORNER / LIBRARY).is_file()
    return simulated(result.stdout), before, cached(build)


def no_library(build):
    return sorted(str(path) for pattern in ("*.lib", "*.csv") for path in (build / "lib").rglob(pattern))


def test_stopped_runs_write_nothing_and_a_rerun_simulates_the_rest(tmp_path):
    build = tmp_path / "build"
    library = build / "lib" / CORNER / LIBRARY

    # Ctrl-C, as a terminal sends it to the whole group, once the first deck has started
    process = start(build)
    err = stopped(process, signal.SIGINT, True, lambda: session(process.pid, "ngspice"))
    assert no_library(build) == []
    assert f"{library} was never written" in err
    first = cached(build)
    assert f"; {first} runs of this invocation were simulated and cached" in err

    # SIGTERM to the main process alone, once this run has cached some runs of its own
    process = start(build)
    err = stopped(process, signal.SIGTERM, False, lambda: cached(build) > first)
    assert no_library(build) == []
    assert f"; {cached(build) - first} runs of this invocation were simulated and cached" in err

    # SIGINT once this run has written its unchecked library, which must go with it
    second = cached(build)
    unchecked = library.with_name(f"gapel_{CORNER}.unchecked.lib")
    process = start(build)
    err = stopped(process, signal.SIGINT, True, unchecked.is_file)
    assert no_library(build) == []
    assert f"; {cached(build) - second} runs of this invocation were simulated and cached" in err

    count, before, after = rerun(build)
    assert before >= second > first
    assert count == after - before > 0

    # a stopped run leaves the last good library and its notes as they were
    written = {path.name: path.read_bytes() for path in library.parent.iterdir()}
    process = start(build, "--fresh")
    err = stopped(process, signal.SIGINT, True, lambda: session(process.pid, "ngspice"))
    assert {path.name: path.read_bytes() for path in library.parent.iterdir()} == written
    assert f"{library} is left as it was" in err


def deck_ended(folder):
    """Whether the deck in the run folder printed the result of its last run."""
    runs = (folder / "deck.sp").read_text().count('echo "GAPEL_RUN ')
    log = folder / "ngspice.log"
    return log.is_file() and re.search(rf"^GAPEL {runs - 1} ", log.read_text(), re.M) is not None


def test_sigkill_of_the_main_process_takes_its_ngspice_along(tmp_path):
    build = tmp_path / "build"
    process = start(build)
    try:
        poll(lambda: len(session(process.pid, "ngspice")) == 2, "two ngspice never ran")
        os.kill(process.pid, signal.SIGKILL)
        process.wait()
        poll(lambda: session(process.pid) == [], "a process of the killed run was left")
    finally:
        kill_session(process.pid)
        process.wait()
    # an ngspice left to itself would have run its deck to the end
    folders = list((build / "runs").iterdir())
    assert len(folders) == 2
    assert not any(deck_ended(folder) for folder in folders)
    assert cached(build) == 0
