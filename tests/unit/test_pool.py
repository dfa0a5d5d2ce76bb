import json
import os
import resource
import shutil
import signal
import threading
import time
from pathlib import Path

import pytest

from gapel import ngspice
from gapel.pool import Interrupted, Pool, PointCache, Run, plan_decks, signals_held, stop_on_signals

from .conftest import UNIT_CASES
from .test_ngspice import rc_block, rc_header

KEYS = ("t50", "vend")


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "models" / "rc_model.inc"
    path.parent.mkdir()
    shutil.copy(UNIT_CASES / "rc_model.inc", path)
    return path


@pytest.fixture
def pool(tmp_path):
    return Pool(tmp_path / "build", workers=1)


def rc_run(model, step=1.0, extra="", keys=KEYS, group="rc"):
    return Run(group, rc_header(model), rc_block(step, extra), keys, f"rc step {step:g}")


def simulated(pool, runs):
    """Results of the runs, and how many ngspice ran."""
    before = pool.simulated
    results = pool.run(runs)
    return results, pool.simulated - before


# deck sizing

def made_up(costs, group="cell-kind"):
    return [(f"{group}-{n:02d}", Run(group, "* header", f"block {n}", ("a",), f"run {n}", cost))
            for n, cost in enumerate(costs)]


def split(decks):
    return [[key for key, _ in deck.runs] for deck in decks]


def test_unequal_costs_in_both_orders_give_one_split():
    runs = made_up([8, 1, 1, 1, 1, 1, 1, 1, 1, 3, 5])
    forward = plan_decks(runs, workers=3, load_cost=1)
    backward = plan_decks(list(reversed(runs)), workers=3, load_cost=1)
    assert split(forward) == split(backward)
    assert [deck.name for deck in forward] == [deck.name for deck in backward]


def test_split_is_balanced():
    decks = plan_decks(made_up([8, 1, 1, 1, 1, 1, 1, 1, 1]), workers=2, load_cost=1)
    assert sorted(deck.cost - 1 for deck in decks) == [8, 8]
    decks = plan_decks(made_up([1, 1, 1, 1, 1, 1, 1, 1, 8]), workers=2, load_cost=1)
    assert sorted(deck.cost - 1 for deck in decks) == [8, 8]


def test_one_worker_gives_one_deck_for_each_group():
    runs = (made_up([3, 2, 1], "inv_8-arc") + made_up([1, 1], "inv_8-leakage")
            + made_up([5, 5, 5, 5], "a21oi_1-arc"))
    decks = plan_decks(runs, workers=1, load_cost=0.1)
    assert sorted(deck.name for deck in decks) == ["a21oi_1-arc-0", "inv_8-arc-0", "inv_8-leakage-0"]
    assert sum(len(deck.runs) for deck in decks) == 9


def test_many_workers_give_one_deck_a_worker_for_each_group():
    decks = plan_decks(made_up([4] * 40, "inv_8-arc") + made_up([4] * 40, "a21oi_1-arc"), workers=8,
                       load_cost=1)
    assert len(decks) == 16
    assert {deck.cost for deck in decks} == {21}


def test_no_runs_give_no_deck():
    assert plan_decks([], workers=4) == []


def test_never_more_decks_than_runs():
    assert len(plan_decks(made_up([50, 50, 50]), workers=8, load_cost=1)) == 3


def test_small_work_is_not_split_below_one_model_load():
    # nine runs of 0.5 s against a 2 s model load: two decks, not eight
    assert len(plan_decks(made_up([0.5] * 9), workers=8, load_cost=2)) == 2
    assert len(plan_decks(made_up([0.5] * 3), workers=8, load_cost=2)) == 1


def test_largest_decks_come_first():
    decks = plan_decks(made_up([1, 1], "small") + made_up([9, 9], "large"), workers=2, load_cost=1)
    assert [deck.cost for deck in decks] == sorted((deck.cost for deck in decks), reverse=True)


def test_group_with_two_headers_is_refused():
    runs = made_up([1, 1])
    runs[1] = (runs[1][0], Run("cell-kind", "* another header", "block", ("a",), "run", 1))
    with pytest.raises(ngspice.SimulationError, match="2 different deck headers"):
        plan_decks(runs, workers=2)


# cache

def test_unchanged_run_hits(pool, model):
    run = rc_run(model)
    assert not pool.cached(run)
    first, count = simulated(pool, [run])
    assert count == 1 and pool.cached(run)
    again, count = simulated(pool, [run])
    assert count == 0 and again == first


def test_cache_survives_a_new_pool(tmp_path, pool, model):
    first, _ = simulated(pool, [rc_run(model)])
    fresh = Pool(tmp_path / "build", workers=1)
    again, count = simulated(fresh, [rc_run(model)])
    assert count == 0 and again == first and fresh.hits == 1


def test_only_new_runs_are_simulated(pool, model):
    simulated(pool, [rc_run(model, 1.0), rc_run(model, 2.0)])
    results, count = simulated(pool, [rc_run(model, 1.0), rc_run(model, 2.0), rc_run(model, 3.0)])
    assert count == 1 and pool.hits == 2
    assert results[2]["vend"] == pytest.approx(3 * results[0]["vend"], rel=1e-5)


def test_models_in_another_folder_hit(tmp_path, pool, model):
    simulated(pool, [rc_run(model)])
    other = tmp_path / "elsewhere" / "models" / "rc_model.inc"
    other.parent.mkdir(parents=True)
    shutil.copy(model, other)
    _, count = simulated(pool, [rc_run(other)])
    assert count == 0


def test_changed_block_misses(pool, model):
    simulated(pool, [rc_run(model)])
    assert not pool.cached(rc_run(model, extra="* another line"))


def test_label_is_not_part_of_the_key(pool, model):
    simulated(pool, [rc_run(model)])
    run = rc_run(model)
    assert pool.cached(Run("other", run.header, run.block, run.keys, "renamed", 99.0))


def test_changed_model_byte_misses(pool, model):
    [first], _ = simulated(pool, [rc_run(model)])
    text = model.read_text()
    assert text.count("R1 in out 1k") == 1
    model.write_text(text.replace("R1 in out 1k", "R1 in out 2k"))
    assert len(model.read_text()) == len(text)
    assert not pool.cached(rc_run(model))
    [second], count = simulated(pool, [rc_run(model)])
    assert count == 1
    # twice the resistance, twice the time constant after the step
    assert second["t50"] - 1.005e-9 == pytest.approx(2 * (first["t50"] - 1.005e-9), rel=0.02)


def test_fresh_pool_simulates_again(tmp_path, pool, model):
    simulated(pool, [rc_run(model)])
    fresh = Pool(tmp_path / "build", workers=1, fresh=True)
    _, count = simulated(fresh, [rc_run(model)])
    assert count == 1


def test_cache_only_pool_refuses_a_miss(tmp_path, model):
    lookup = Pool(tmp_path / "build", workers=1, simulate=False)
    with pytest.raises(ngspice.SimulationError, match="1 runs were never simulated"):
        lookup.run([rc_run(model)])
    assert lookup.simulated == 0


def test_garbled_cache_entry_fails(pool, model):
    run = rc_run(model)
    simulated(pool, [run])
    [key] = pool.keys([run])
    pool.cache.path(key).write_text("{not json")
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        pool.run([run])


def test_cache_entry_holds_the_label(pool, model):
    run = rc_run(model)
    simulated(pool, [run])
    [key] = pool.keys([run])
    entry = json.loads(pool.cache.path(key).read_text())
    assert entry["label"] == run.label and set(entry["values"]) == set(KEYS)


def test_point_cache_writes_whole_files(tmp_path):
    cache = PointCache(tmp_path)
    cache.put("ab12", {"a": 1.5}, "one")
    assert cache.get("ab12", ("a",)) == {"a": 1.5}
    assert [path.name for path in tmp_path.rglob("*")] == ["ab", "ab12.json"]


@pytest.mark.parametrize("values", [{}, {"t50": 1.7e-9}, {"t50": 1.7e-9, "vend": float("inf")}])
def test_cache_entry_short_of_a_measure_fails(pool, model, values):
    run = rc_run(model)
    simulated(pool, [run])
    [key] = pool.keys([run])
    pool.cache.path(key).write_text(json.dumps({"label": run.label, "values": values}))
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        pool.run([run])


# a failed run

def test_failed_run_fails_alone_and_the_rest_are_cached(pool, model):
    good = [rc_run(model, 1.0), rc_run(model, 2.0)]
    # a misspelt vector in one block, so that its measure finds nothing
    bad = rc_run(model, 1.5, extra="meas tran late when v(outt)=0.5 rise=1", keys=KEYS + ("late",))
    with pytest.raises(ngspice.SimulationError) as caught:
        pool.run([good[0], bad, good[1]])
    message = str(caught.value)
    assert "1 of 3 runs failed" in message
    assert "deck rc-0" in message and "rc step 1.5" in message and "late" in message
    assert pool.cached(good[0]) and pool.cached(good[1])
    assert not pool.cached(bad)
    # the rerun simulates only the failed run, and fails again
    before = pool.simulated
    with pytest.raises(ngspice.SimulationError, match="rc step 1.5"):
        pool.run([good[0], bad, good[1]])
    assert pool.simulated == before and pool.hits == 2
    assert pool.stats[-1].runs == 1 and pool.stats[-1].failed == 1


def test_missing_model_is_refused_before_any_run(pool, tmp_path):
    run = rc_run(tmp_path / "models" / "absent.inc")
    # the key cannot be formed without the model, so nothing can be stored under it
    with pytest.raises(ngspice.SimulationError, match="absent.inc"):
        pool.run([run])
    with pytest.raises(ngspice.SimulationError, match="absent.inc"):
        pool.cached(run)


# threads, their ngspice and a stop

# about 8 s of CPU, which a stop cuts short
SLOW = rc_block().replace("tran 10p 6n", "tran 0.01p 20n 0 0.01p")


def children(name="ngspice"):
    """Processes of the name whose parent is this process."""
    found = []
    for path in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = path.read_text()
        except OSError:
            continue
        command = text[text.index("(") + 1:text.rindex(")")]
        parent = int(text[text.rindex(")") + 2:].split()[1])
        if command == name and parent == os.getpid():
            found.append(int(path.parent.name))
    return found


def signal_when(condition, number, polls=6000):
    """A thread that sends the signal to the main thread once condition holds."""
    sent = threading.Event()

    def watch():
        for _ in range(polls):
            if condition():
                sent.set()
                signal.pthread_kill(threading.main_thread().ident, number)
                return
            time.sleep(0.01)

    thread = threading.Thread(target=watch)
    thread.start()
    return thread, sent


def test_each_deck_has_its_own_cpu_seconds(tmp_path, model):
    # Two decks of equal work side by side. Together they must make up the CPU of every child
    # that the run reaped, and a figure that took in the other deck would be nearly all of it.
    # Two equal decks have come out up to 1.6 times apart on a busy machine.
    fine = rc_block().replace("tran 10p 6n", "tran 0.1p 6n 0 0.1p")
    pool = Pool(tmp_path / "build", workers=2)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pool.run([Run("first", rc_header(model), fine, KEYS, "first"),
              Run("second", rc_header(model), fine + "* the same work", KEYS, "second")])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    assert sorted(stat.name for stat in pool.stats) == ["first-0", "second-0"]
    first, second = sorted(stat.cpu for stat in pool.stats)
    assert 0.05 < first and abs(first + second - total) < 0.02 * total
    assert second < 0.8 * total
    assert all(0 < stat.worker_cpu < stat.cpu for stat in pool.stats)


def test_each_worker_has_its_own_run_folder(tmp_path, model):
    pool = Pool(tmp_path / "build", workers=2)
    pool.run([rc_run(model, 1.0, group="first"), rc_run(model, 2.0, group="second")])
    folders = sorted(path.parent.name for path in (tmp_path / "build" / "runs").glob("*/deck.sp"))
    assert folders == [f"w{os.getpid()}-0", f"w{os.getpid()}-1"]


def test_missing_setpriv_fails(tmp_path, model, monkeypatch):
    # a PATH that holds ngspice alone
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "ngspice").symlink_to(ngspice.executable())
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ngspice.SimulationError, match="setpriv"):
        Pool(tmp_path / "build", workers=1).run([rc_run(model)])


def test_interrupt_kills_the_live_deck_and_keeps_the_finished_one(tmp_path, model):
    # a model load that no work pays for, so that each group gets one deck
    pool = Pool(tmp_path / "build", workers=2, load_cost=100)
    finished = rc_run(model, group="quick")
    slow = Run("slow", rc_header(model), SLOW, KEYS, "slow")
    # a run that ends before the slow one starts in the same deck, which runs in key order
    [slow_key] = pool.keys([slow])
    early = next(run for run in (rc_run(model, extra=f"* early {n}", group="slow") for n in range(40))
                 if pool.keys([run])[0] < slow_key)
    [finished_key] = pool.keys([finished])
    before = signal.getsignal(signal.SIGINT)

    def slow_run_started():
        logs = (tmp_path / "build" / "runs").glob("*/ngspice.log")
        return pool.cache.path(finished_key).is_file() and any("GAPEL_RUN 1" in log.read_text() for log in logs)

    thread, sent = signal_when(slow_run_started, signal.SIGINT)
    with pytest.raises(Interrupted) as caught:
        with stop_on_signals():
            pool.run([finished, early, slow])
    thread.join()
    assert sent.is_set()
    assert caught.value.number == signal.SIGINT and caught.value.exit_code == 130
    assert pool.simulated == 1
    assert [stat.name for stat in pool.stats] == ["quick-0"]
    assert pool.cached(finished)
    assert not pool.cached(early) and not pool.cached(slow)
    # killed in its slow run, which never printed its result
    logs = [log.read_text() for log in (tmp_path / "build" / "runs").glob("*/ngspice.log")]
    assert sum("GAPEL 0 " in log and "GAPEL_RUN 1" in log for log in logs) == 1
    assert not any("GAPEL 1 " in log for log in logs)
    assert children() == [] and children("setpriv") == []
    assert signal.getsignal(signal.SIGINT) is before


def test_interrupt_before_any_deck_ends_caches_nothing(tmp_path, model):
    pool = Pool(tmp_path / "build", workers=2)
    runs = [Run("slow", rc_header(model), SLOW, KEYS, "slow"),
            Run("slow", rc_header(model), SLOW.replace("tran 0.01p", "tran 0.011p"), KEYS, "slower")]
    thread, sent = signal_when(lambda: len(children()) == 2, signal.SIGTERM)
    with pytest.raises(Interrupted) as caught:
        with stop_on_signals():
            pool.run(runs)
    thread.join()
    assert sent.is_set()
    assert caught.value.exit_code == 143
    assert pool.simulated == 0 and pool.stats == []
    assert not any(pool.cached(run) for run in runs)
    assert not list((tmp_path / "build" / "cache").rglob("*.json*"))
    assert children() == []


def test_interrupt_starts_no_further_deck(tmp_path, model):
    pool = Pool(tmp_path / "build", workers=1)
    runs = [Run("first", rc_header(model), SLOW, KEYS, "slow first", cost=2.0),
            Run("second", rc_header(model), SLOW.replace("tran 0.01p", "tran 0.011p"), KEYS, "slow second")]
    thread, sent = signal_when(lambda: len(children()) == 1, signal.SIGINT)
    with pytest.raises(Interrupted):
        with stop_on_signals():
            pool.run(runs)
    thread.join()
    assert sent.is_set()
    [deck] = (tmp_path / "build" / "runs").glob("*/deck.sp")
    assert "slow first" in deck.read_text() and "slow second" not in deck.read_text()
    assert pool.stats == [] and children() == []


def test_a_signal_that_lands_on_a_worker_thread_stops_the_pool(tmp_path, model):
    # The kernel may hand a signal for the process to any thread that does not block it. The
    # main thread must then wake at once, not when the deck that it waits for ends.
    pool = Pool(tmp_path / "build", workers=2)
    runs = [Run("slow", rc_header(model), SLOW, KEYS, "slow"),
            Run("slow", rc_header(model), SLOW.replace("tran 0.01p", "tran 0.011p"), KEYS, "slower")]
    sent = threading.Event()

    def watch():
        for _ in range(6000):
            workers = [thread for thread in threading.enumerate() if thread.name.startswith("gapel worker")]
            if len(children()) == 2 and workers:
                sent.set()
                signal.pthread_kill(workers[0].ident, signal.SIGINT)
                return
            time.sleep(0.01)

    thread = threading.Thread(target=watch)
    thread.start()
    with pytest.raises(Interrupted) as caught:
        with stop_on_signals():
            pool.run(runs)
    thread.join()
    assert sent.is_set() and caught.value.exit_code == 130
    # had the main thread slept on, the decks would have ended and been cached
    assert pool.stats == [] and not any(pool.cached(run) for run in runs)
    assert children() == []


def test_a_second_signal_is_ignored_while_stopping():
    before = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)}
    with pytest.raises(Interrupted):
        with stop_on_signals():
            try:
                signal.raise_signal(signal.SIGTERM)
            except Interrupted:
                assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
                signal.raise_signal(signal.SIGINT)
                signal.raise_signal(signal.SIGTERM)
                raise
    assert {number: signal.getsignal(number) for number in before} == before


def test_a_stop_while_held_comes_after_the_block():
    moved = []
    with pytest.raises(Interrupted) as stop:
        with stop_on_signals():
            with signals_held():
                moved.append("library")
                signal.raise_signal(signal.SIGINT)
                moved.append("notes")
            moved.append("after")
    assert moved == ["library", "notes"] and stop.value.exit_code == 130


def test_a_block_held_without_a_signal_raises_nothing():
    with stop_on_signals():
        with signals_held():
            pass
        with signals_held():
            with signals_held():
                pass


def test_an_error_in_a_held_block_drops_the_put_off_stop():
    with stop_on_signals():
        with pytest.raises(OSError):
            with signals_held():
                signal.raise_signal(signal.SIGTERM)
                raise OSError("disk full")
        with signals_held():
            pass
