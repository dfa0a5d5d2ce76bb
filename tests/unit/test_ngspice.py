import math
import re
import shutil
import subprocess

import pytest

from gapel import ngspice
from gapel.ngspice import SimulationError

from .conftest import UNIT_CASES


def rc_header(model, title="rc step"):
    return f"""* {title}
.include "{model}"
V1 in 0 pwl(0 0 1n 0)
X1 in out rcnet
"""


def rc_block(step=1.0, extra=""):
    return f"""alter @v1[pwl] = [ 0 0 1n 0 1.01n {step:g} ]
tran 10p 6n
meas tran t50 when v(out)={step / 2:g} rise=1
meas tran vend find v(out) at=5n
{extra}"""


def rc_deck(model, blocks=None, keys=("t50", "vend")):
    blocks = blocks or [rc_block()]
    return ngspice.deck(rc_header(model), [(f"rc {n}", block, keys) for n, block in enumerate(blocks)])


# the log of a deck, run by run

LOG = """Circuit: * rc step
GAPEL_RUN 0
No. of Data Rows : 612
Total analysis time (seconds) = 0.25
GAPEL 0 a=1.5 b=-2
GAPEL_RUN 1
Total analysis time (seconds) = 0.75
GAPEL 1 a=3 b=4e-9
"""


def test_parse_log():
    outcome = ngspice.parse_log(LOG, [["a", "b"], ["a", "b"]])
    assert outcome.results == [{"a": 1.5, "b": -2.0}, {"a": 3.0, "b": 4e-9}]
    assert not outcome.errors
    # analysis time adds up over the runs of one circuit
    assert outcome.analysis == pytest.approx([0.25, 0.5])


@pytest.mark.parametrize("second", [0.125, 0.375])
def test_parse_log_after_reset(second):
    # a reset loads the circuit anew, so its figure is the run's own, whether or not it is the larger
    log = LOG.replace("GAPEL_RUN 1\n", "GAPEL_RUN 1\nReset re-loads circuit * rc step\n").replace(
        "= 0.75", f"= {second}")
    assert ngspice.parse_log(log, [["a", "b"], ["a", "b"]]).analysis == pytest.approx([0.25, second])


def test_parse_log_analysis_that_falls_is_not_read():
    log = LOG.replace("= 0.75", "= 0.125")
    assert ngspice.parse_log(log, [["a", "b"], ["a", "b"]]).analysis == [0.25, None]


def test_run_analysis_time_is_each_runs_own(tmp_path):
    # ten times the time points in the first run; a sum or a swap would put the larger figure second
    fine = rc_block().replace("tran 10p 6n", "tran 1p 6n 0 1p")
    coarse = rc_block().replace("tran 10p 6n", "tran 10p 6n 0 10p")
    outcome = ngspice.run(rc_deck(UNIT_CASES / "rc_model.inc", [fine, coarse]), tmp_path, [["t50", "vend"]] * 2)
    first, second = outcome.analysis
    assert first > 3 * second > 0


def test_parse_run_that_never_started():
    outcome = ngspice.parse_log(LOG, [["a", "b"]] * 3)
    assert outcome.results[:2] == [{"a": 1.5, "b": -2.0}, {"a": 3.0, "b": 4e-9}]
    assert outcome.results[2] is None
    assert "before this run started" in outcome.errors[2]
    with pytest.raises(SimulationError, match="run 2: ngspice stopped"):
        outcome.values()


def test_parse_missing_key():
    outcome = ngspice.parse_log(LOG, [["a", "b"], ["a", "b", "c"]])
    assert outcome.results[0] == {"a": 1.5, "b": -2.0}
    assert re.search(r"measures \['c'\] missing", outcome.errors[1])


def test_parse_failed_measure_fails_its_run_only():
    log = LOG.replace("GAPEL 0 a=1.5 b=-2", "Error: measure b: no such vector\nGAPEL 0 a=1.5 b=")
    outcome = ngspice.parse_log(log, [["a", "b"], ["a", "b"]])
    assert outcome.results[0] is None and outcome.results[1] == {"a": 3.0, "b": 4e-9}
    assert "measure b failed" in outcome.errors[0] and "no such vector" in outcome.errors[0]


def test_parse_error_line_fails_its_run():
    # ngspice skips a mistyped command with an error line and prints a full result
    log = LOG.replace("GAPEL_RUN 1\n", "GAPEL_RUN 1\nError: no such device or model name vin_q\n")
    outcome = ngspice.parse_log(log, [["a", "b"], ["a", "b"]])
    assert outcome.results[0] == {"a": 1.5, "b": -2.0}
    assert outcome.results[1] is None and "no such device" in outcome.errors[1]


def test_parse_error_before_the_first_run_fails_every_run():
    log = LOG.replace("Circuit: * rc step", "Error: unknown subckt: x1 in out nokit_rc")
    outcome = ngspice.parse_log(log, [["a", "b"], ["a", "b"]])
    assert outcome.results == [None, None]
    assert all("before the first run" in message for message in outcome.errors.values())


def test_parse_title_is_not_an_error_line():
    log = LOG.replace("Circuit: * rc step", "Circuit: * rc step, error and fatal cases")
    assert not ngspice.parse_log(log, [["a", "b"], ["a", "b"]]).errors


def test_parse_error_outside_the_log_fails_every_run():
    outcome = ngspice.parse_log(LOG, [["a", "b"], ["a", "b"]], stray="Fatal error: out of memory")
    assert outcome.results == [None, None]


def test_parse_nonzero_exit_fails_the_last_run_started():
    outcome = ngspice.parse_log(LOG, [["a", "b"], ["a", "b"]], returncode=1)
    assert outcome.results[0] == {"a": 1.5, "b": -2.0}
    assert outcome.results[1] is None and "exited with 1" in outcome.errors[1]


def test_parse_duplicate_result_line():
    log = LOG.replace("GAPEL 1 a=3 b=4e-9", "GAPEL 1 a=3 b=4e-9\nGAPEL 1 a=3 b=4e-9")
    assert "2 result lines" in ngspice.parse_log(log, [["a", "b"], ["a", "b"]]).errors[1]


def test_parse_empty_log():
    outcome = ngspice.parse_log("", [["a"]])
    assert outcome.results == [None] and 0 in outcome.errors


# runs of a small deck

def test_run_rc(tmp_path):
    outcome = ngspice.run(rc_deck(UNIT_CASES / "rc_model.inc"), tmp_path / "run", [["t50", "vend"]])
    [result] = outcome.values()
    # 50 % of a step through 1 kOhm and 1 pF is ln 2 time constants after the step
    assert result["t50"] == pytest.approx(1.005e-9 + math.log(2) * 1e-9, rel=0.01)
    assert result["vend"] == pytest.approx(1 - math.exp(-4), rel=0.01)
    assert outcome.analysis[0] > 0 and outcome.cpu > 0
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_run_alter_is_honoured(tmp_path):
    deck = rc_deck(UNIT_CASES / "rc_model.inc", [rc_block(1.0), rc_block(2.0), rc_block(1.0)])
    first, second, third = ngspice.run(deck, tmp_path, [["t50", "vend"]] * 3).values()
    assert second["vend"] == pytest.approx(2 * first["vend"], rel=1e-5)
    # a run does not depend on the one before it
    assert third == first


def test_run_failed_measure_fails_its_run_only(tmp_path):
    blocks = [rc_block(), rc_block(extra="meas tran late when v(out)=2 rise=1"), rc_block()]
    keys = [["t50", "vend"], ["t50", "vend", "late"], ["t50", "vend"]]
    deck = ngspice.deck(rc_header(UNIT_CASES / "rc_model.inc"),
                        [(f"rc {n}", block, key) for n, (block, key) in enumerate(zip(blocks, keys))])
    outcome = ngspice.run(deck, tmp_path, keys)
    assert outcome.results[0] is not None and outcome.results[2] is not None
    assert outcome.results[1] is None and "measure late failed" in outcome.errors[1]
    with pytest.raises(SimulationError, match="run 1: measure late failed"):
        outcome.values()


def test_run_missing_include_fails_every_run(tmp_path):
    outcome = ngspice.run(rc_deck(tmp_path / "absent.inc", [rc_block(), rc_block()]), tmp_path / "run",
                          [["t50", "vend"]] * 2)
    assert outcome.results == [None, None]
    assert "absent.inc" in outcome.errors[0] or "exit" in outcome.errors[0]


def test_run_singular_matrix(tmp_path):
    # ngspice warns of a singular matrix in the loop of source and inductors, then prints a result
    header = """* inductor loop
V1 a 0 1
L1 a b 1n
L2 b 0 1n
V2 b 0 1
"""
    deck = ngspice.deck(header, [("loop", "op\nlet va = v(a)", ("va",))])
    outcome = ngspice.run(deck, tmp_path, [["va"]])
    with pytest.raises(SimulationError, match="singular matrix"):
        outcome.values()


def test_run_printed_error(tmp_path):
    # ngspice skips an alter of a device that does not exist and still prints results
    deck = rc_deck(UNIT_CASES / "rc_model.inc", [rc_block(extra="alter @v9[pwl] = [ 0 0 1n 1 ]")])
    outcome = ngspice.run(deck, tmp_path, [["t50", "vend"]])
    assert outcome.results == [None]


# lines that ngspice prints and that must fail their run

@pytest.mark.parametrize("line", [
    "altr: no such command available in ngspice",
    "Warning : voltage source vin_a has non-increasing PWL time points.",
])
def test_parse_skipped_command_fails_its_run(line):
    log = LOG.replace("GAPEL_RUN 1\n", f"GAPEL_RUN 1\n{line}\n")
    outcome = ngspice.parse_log(log, [["a", "b"], ["a", "b"]])
    assert outcome.results[0] == {"a": 1.5, "b": -2.0}
    assert outcome.results[1] is None


def test_parse_infinite_measure_fails_its_run():
    log = LOG.replace("GAPEL 1 a=3 b=4e-9", "GAPEL 1 a=INF b=4e-9")
    assert ngspice.parse_log(log, [["a", "b"], ["a", "b"]]).results[1] is None


def test_run_misspelt_alter_fails_its_run(tmp_path):
    # the misspelt line is skipped, so run 1 would simulate run 0's step of 2 V
    blocks = [rc_block(2.0), rc_block(1.0).replace("alter", "altr")]
    deck = ngspice.deck(rc_header(UNIT_CASES / "rc_model.inc"),
                        [(f"rc {n}", block, ("t50", "vend")) for n, block in enumerate(blocks)])
    outcome = ngspice.run(deck, tmp_path, [["t50", "vend"]] * 2)
    assert outcome.results[0] is not None
    assert outcome.results[1] is None


# a model that ngspice refuses once, at the first analysis of the deck

CHECKED = """* nmos against a pull-up
.model nm nmos level=54 version=4.5 dvt1w=-0.01
Vdd vdd 0 1.8
Rl vdd out 10k
M1 out in 0 0 nm w=1u l=0.15u
V1 in 0 pwl(0 0 1n 0)
"""


def test_run_model_check_failure_fails_every_run(tmp_path):
    # BSIM4 checks its parameters once per circuit; the check's Fatal lines land in run 0 only
    block = "alter @v1[pwl] = [ 0 0 1n 0 1.01n 1.8 ]\ntran 10p 3n\nmeas tran vend find v(out) at=2.5n"
    deck = ngspice.deck(CHECKED, [(f"nmos {n}", block, ("vend",)) for n in range(3)])
    outcome = ngspice.run(deck, tmp_path, [["vend"]] * 3)
    assert "Dvt1w" in outcome.errors[0]
    assert outcome.results == [None, None, None]


# ngspice's own start-up file

def test_run_ignores_the_users_spiceinit(tmp_path, monkeypatch):
    deck = ngspice.deck(rc_header(UNIT_CASES / "rc_model.inc"), [("rc", rc_block(), ("t50", "vend"))])
    [plain] = ngspice.run(deck, tmp_path / "plain", [["t50", "vend"]]).values()
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("option method=gear maxord=2\n")
    monkeypatch.setenv("HOME", str(home))
    [changed] = ngspice.run(deck, tmp_path / "changed", [["t50", "vend"]]).values()
    assert changed == plain


# model files

def test_model_files_recursive():
    models = UNIT_CASES / "models"
    files = ngspice.model_files(f'.include "{models / "top.inc"}"\n')
    assert files == [(models / "top.inc").resolve(), (models / "sections.lib").resolve(),
                     (models / "nested" / "rc_nested.inc").resolve()]


def test_model_files_relative_base():
    files = ngspice.model_files(".inc top.inc\n", base=UNIT_CASES / "models")
    assert len(files) == 3


def test_model_files_missing_top(tmp_path):
    with pytest.raises(SimulationError, match="absent.inc"):
        ngspice.model_files(f'.include "{tmp_path / "absent.inc"}"\n')


def test_model_files_missing_nested(tmp_path):
    shutil.copytree(UNIT_CASES / "models", tmp_path / "models")
    (tmp_path / "models" / "nested" / "rc_nested.inc").unlink()
    with pytest.raises(SimulationError, match="rc_nested.inc"):
        ngspice.model_files(f'.include "{tmp_path / "models" / "top.inc"}"\n')


def test_model_files_missing_library(tmp_path):
    with pytest.raises(SimulationError, match="absent.lib"):
        ngspice.model_files(f'.lib "{tmp_path / "absent.lib"}" tt\n')


def test_cache_key_follows_models(tmp_path):
    shutil.copytree(UNIT_CASES / "models", tmp_path / "models")
    header = f'.include "{tmp_path / "models" / "top.inc"}"\n'
    before = ngspice.Keys().run(header, "op", ("a",))
    assert ngspice.Keys().run(header, "op", ("a",)) == before
    nested = tmp_path / "models" / "nested" / "rc_nested.inc"
    nested.write_text(nested.read_text().replace("1p", "2p"))
    assert ngspice.Keys().run(header, "op", ("a",)) != before


def test_cache_key_holds_no_folder(tmp_path):
    for name in ("one", "two"):
        shutil.copytree(UNIT_CASES / "models", tmp_path / name / "models")
    keys = [ngspice.Keys().run(f'.include "{tmp_path / name / "models" / "top.inc"}"\n', "op", ("a",))
            for name in ("one", "two")]
    assert keys[0] == keys[1]


def test_cache_key_follows_block_and_measures(tmp_path):
    header = f'.include "{UNIT_CASES / "rc_model.inc"}"\n'
    keys = ngspice.Keys()
    assert keys.run(header, "op", ("a",)) != keys.run(header, "op\nlet b = 1", ("a",))
    assert keys.run(header, "op", ("a",)) != keys.run(header, "op", ("a", "b"))


def test_without_paths():
    text = '.lib "/somewhere/models/sky130.lib.spice" tt\n.include /else/cell.spice\nR1 a b 1k'
    assert ngspice.without_paths(text) == '.lib sky130.lib.spice tt\n.include cell.spice\nR1 a b 1k'


def test_start_refuses_a_parent_that_is_gone(tmp_path):
    # pid 1 stands for the process that an orphan is handed to
    command = ngspice.parent_death(parent=1) + ["/bin/sh", "-c", "touch ran"]
    result = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL)
    assert result.returncode == ngspice.ORPHAN and not (tmp_path / "ran").exists()


def test_start_runs_the_command_for_its_own_parent(tmp_path):
    command = ngspice.parent_death() + ["/bin/sh", "-c", 'touch ran; exit "$1"', "sh", "7"]
    result = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL)
    assert result.returncode == 7 and (tmp_path / "ran").exists()
