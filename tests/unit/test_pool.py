import shutil

import pytest

from gapel import ngspice
from gapel.pool import Job, Pool

from .conftest import UNIT_CASES
from .test_ngspice import rc_deck

KEYS = [["t50", "vend"]]


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "models" / "rc_model.inc"
    path.parent.mkdir()
    shutil.copy(UNIT_CASES / "rc_model.inc", path)
    return path


@pytest.fixture
def pool(tmp_path):
    return Pool(tmp_path / "build", workers=1)


def run_once(pool, job):
    """Result of one job, and whether ngspice ran (seen from the run folders)."""
    shutil.rmtree(pool.runs, ignore_errors=True)
    [[result]] = pool.run([job])
    ran = pool.runs.is_dir() and any(pool.runs.glob("w*/ngspice.log"))
    return result, ran


def test_unchanged_deck_hits(pool, model):
    job = Job("rc", rc_deck(model), KEYS)
    assert not pool.cached(job)
    first, ran = run_once(pool, job)
    assert ran
    assert pool.cached(job)
    again, ran = run_once(pool, job)
    assert not ran
    assert again == first


def test_cache_survives_a_new_pool(tmp_path, pool, model):
    job = Job("rc", rc_deck(model), KEYS)
    first, _ = run_once(pool, job)
    fresh = Pool(tmp_path / "build", workers=1)
    assert fresh.cached(job)
    again, ran = run_once(fresh, job)
    assert not ran and again == first


def test_changed_deck_misses(pool, model):
    run_once(pool, Job("rc", rc_deck(model), KEYS))
    changed = Job("rc", rc_deck(model, title="rc step, second title"), KEYS)
    assert not pool.cached(changed)
    _, ran = run_once(pool, changed)
    assert ran


def test_job_name_is_not_part_of_the_key(pool, model):
    run_once(pool, Job("rc", rc_deck(model), KEYS))
    assert pool.cached(Job("renamed", rc_deck(model), KEYS))


def test_changed_model_byte_misses(pool, model):
    job = Job("rc", rc_deck(model), KEYS)
    first, _ = run_once(pool, job)
    text = model.read_text()
    assert text.count("R1 in out 1k") == 1
    model.write_text(text.replace("R1 in out 1k", "R1 in out 2k"))
    assert len(model.read_text()) == len(text)
    assert not pool.cached(job)
    second, ran = run_once(pool, job)
    assert ran
    # twice the resistance, twice the time constant after the step
    assert second["t50"] - 1.005e-9 == pytest.approx(2 * (first["t50"] - 1.005e-9), rel=0.02)


def test_failed_run_is_not_cached(pool, model):
    deck = rc_deck(model, extra="meas tran late when v(out)=2 rise=1").replace("vend=$&vend", "vend=$&vend late=$&late")
    job = Job("rc-late", deck, [["t50", "vend", "late"]])
    with pytest.raises(ngspice.SimulationError, match="deck rc-late: .*late failed"):
        pool.run([job])
    assert not pool.cached(job)
    with pytest.raises(ngspice.SimulationError):
        pool.run([job])
    assert not pool.cached(job)


def test_ngspice_exit_is_not_cached(pool, tmp_path):
    job = Job("rc-absent", rc_deck(tmp_path / "models" / "absent.inc"), KEYS)
    # the key cannot be formed without the model, so nothing can be stored under it
    with pytest.raises(ngspice.SimulationError, match="absent.inc"):
        pool.run([job])
    with pytest.raises(ngspice.SimulationError, match="absent.inc"):
        pool.cached(job)
