import math
import shutil

import pytest

from gapel import ngspice
from gapel.ngspice import SimulationError

from .conftest import UNIT_CASES


def rc_deck(model, title="rc step", before="", extra=""):
    return f"""* {title}
.include "{model}"
.param vstep=1
V1 in 0 pwl(0 0 1n 0 1.01n {{vstep}})
X1 in out rcnet
.control
{before}
tran 10p 6n
meas tran t50 when v(out)=0.5 rise=1
meas tran vend find v(out) at=5n
{extra}
echo "GAPEL 0 t50=$&t50 vend=$&vend"
.endc
.end
"""


# result lines

def test_parse_results():
    output = "noise\nGAPEL 1 a=3 b=4e-9\n  GAPEL 0 a=1.5 b=-2  \nmore noise\n"
    results = ngspice.parse_results(output, 2, [["a", "b"], ["a", "b"]])
    assert results == [{"a": 1.5, "b": -2.0}, {"a": 3.0, "b": 4e-9}]


def test_parse_missing_run():
    with pytest.raises(SimulationError, match=r"no results for runs \[1\]"):
        ngspice.parse_results("GAPEL 0 a=1\n", 2, [["a"], ["a"]])


def test_parse_missing_key():
    with pytest.raises(SimulationError, match=r"run 0: measures \['b'\] missing"):
        ngspice.parse_results("GAPEL 0 a=1\n", 1, [["a", "b"]])


def test_parse_failed_measure():
    with pytest.raises(SimulationError, match="measure b failed"):
        ngspice.parse_results("GAPEL 0 a=1 b=\n", 1, [["a", "b"]])


def test_parse_no_output():
    with pytest.raises(SimulationError):
        ngspice.parse_results("", 1, [["a"]])


# runs of a small deck

def test_run_rc(tmp_path):
    [result] = ngspice.run(rc_deck(UNIT_CASES / "rc_model.inc"), tmp_path / "run", [["t50", "vend"]])
    # 50 % of a step through 1 kOhm and 1 pF is ln 2 time constants after the step
    assert result["t50"] == pytest.approx(1.005e-9 + math.log(2) * 1e-9, rel=0.01)
    assert result["vend"] == pytest.approx(1 - math.exp(-4), rel=0.01)
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_run_failed_measure(tmp_path):
    deck = rc_deck(UNIT_CASES / "rc_model.inc", extra="meas tran late when v(out)=2 rise=1").replace(
        "vend=$&vend", "vend=$&vend late=$&late")
    with pytest.raises(SimulationError, match="measure late failed"):
        ngspice.run(deck, tmp_path, [["t50", "vend", "late"]])


def test_run_missing_include_exits_nonzero(tmp_path):
    with pytest.raises(SimulationError, match="exited with"):
        ngspice.run(rc_deck(tmp_path / "absent.inc"), tmp_path / "run", [["t50", "vend"]])


def test_run_singular_matrix(tmp_path):
    # ngspice warns of a singular matrix in the loop of source and inductors, then prints a result
    deck = """* inductor loop
V1 a 0 1
L1 a b 1n
L2 b 0 1n
V2 b 0 1
.control
op
let va = v(a)
echo "GAPEL 0 va=$&va"
.endc
.end
"""
    with pytest.raises(SimulationError, match="singular matrix"):
        ngspice.run(deck, tmp_path, [["va"]])


def test_run_alterparam_is_honoured(tmp_path):
    deck = rc_deck(UNIT_CASES / "rc_model.inc", before="alterparam vstep=2\nreset")
    [result] = ngspice.run(deck, tmp_path, [["t50", "vend"]])
    assert result["vend"] == pytest.approx(2 * (1 - math.exp(-4)), rel=0.01)


def test_run_printed_error(tmp_path):
    # ngspice skips a mistyped alterparam with an error line and still prints results
    deck = rc_deck(UNIT_CASES / "rc_model.inc", before="alterparam vstpe=2\nreset")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, [["t50", "vend"]])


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
    deck = f'.include "{tmp_path / "models" / "top.inc"}"\n'
    before = ngspice.cache_key(deck)
    assert ngspice.cache_key(deck) == before
    nested = tmp_path / "models" / "nested" / "rc_nested.inc"
    nested.write_text(nested.read_text().replace("1p", "2p"))
    assert ngspice.cache_key(deck) != before
