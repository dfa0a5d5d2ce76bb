"""Deck pool: a cache entry for every run, decks sized to the workers, one thread a worker."""

import json
import math
import os
import resource
import select
import signal
import threading
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from . import ngspice

# CPU seconds of one ngspice process loading the cut process section and instantiating
# inv_8, at tt and ss (tests/bench/model_load.py); the kit's whole library takes 6 s to 10 s
MODEL_LOAD_S = 0.3


@dataclass(frozen=True)
class Run:
    """One simulation: its own lines, and the deck header that it needs."""

    group: str          # runs of one group share a header and may share a deck
    header: str
    block: str
    keys: tuple         # measure names that the run prints
    label: str
    cost: float = 1.0   # expected CPU seconds


@dataclass
class Deck:
    name: str
    header: str
    runs: list          # (key, Run) in deck order
    cost: float         # expected CPU seconds, model load included


@dataclass
class DeckStat:
    name: str
    runs: int
    failed: int
    cpu: float          # ngspice's user and system seconds
    worker_cpu: float   # the worker's own seconds, writing the deck and reading the log
    analysis: float     # analysis seconds that ngspice reported for its runs
    unreported: int     # runs whose analysis time could not be read
    expected: float     # expected CPU seconds of the deck, model load included


def plan_decks(pending, workers, load_cost=MODEL_LOAD_S):
    """Split (key, Run) pairs into decks, at most one per worker for each group, balanced by cost.

    A group gets fewer decks when its work would not pay for one model load a deck. Runs are
    placed longest first on the lightest deck, with ties broken by key, so the split depends
    only on the set of runs and the worker count.
    """
    groups = {}
    for key, run in pending:
        groups.setdefault(run.group, {})[key] = run
    decks = []
    for group in sorted(groups):
        members = sorted(groups[group].items(), key=lambda item: (-item[1].cost, item[0]))
        headers = {run.header for _, run in members}
        if len(headers) != 1:
            raise ngspice.SimulationError(f"runs of group {group} have {len(headers)} different deck headers")
        header = headers.pop()
        work = sum(run.cost for _, run in members)
        count = max(1, min(workers, len(members), int(work // load_cost)))
        bins = [[] for _ in range(count)]
        totals = [0.0] * count
        for item in members:
            lightest = min(range(count), key=lambda number: (totals[number], number))
            bins[lightest].append(item)
            totals[lightest] += item[1].cost
        for number in range(count):
            decks.append(Deck(f"{group}-{number}", header, sorted(bins[number], key=lambda item: item[0]),
                              load_cost + totals[number]))
    # longest decks first, so that the last to finish are short
    return sorted(decks, key=lambda deck: (-deck.cost, deck.name))


def run_keys(runs):
    keys = ngspice.Keys()
    return [keys.run(run.header, run.block, run.keys) for run in runs]


class PointCache:
    """One small JSON file for each run's measures, written whole or not at all."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, names):
        """The cached measures of a run, which must hold every one of names as a finite number."""
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            values = {name: float(value) for name, value in entry["values"].items()}
            absent = [name for name in names if name not in values]
            if absent:
                raise ValueError(f"no {', '.join(absent)}")
            if not all(math.isfinite(value) for value in values.values()):
                raise ValueError("a value is not finite")
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise ngspice.SimulationError(f"cache entry {path} is garbled ({error}); remove it to simulate "
                                          f"the run again") from None
        return values

    def put(self, key, values, label):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(json.dumps({"label": label, "values": values}))
        partial.replace(path)


class Interrupted(BaseException):
    """A stop by SIGINT or SIGTERM; the process then exits with 128 plus the signal number."""

    def __init__(self, number):
        self.number = number
        self.name = signal.Signals(number).name
        self.simulated = 0      # runs of this invocation simulated and cached before the stop, which
                                # the owner of the pool fills in
        super().__init__(f"interrupted by {self.name}")

    @property
    def exit_code(self):
        return 128 + self.number


class Hold:
    depth = 0       # nested signals_held blocks
    pending = None  # the signal that came while held


HOLD = Hold()


class Wakeup:
    fd = None       # read end of the pipe that Python writes a byte to on each signal


WAKEUP = Wakeup()


def drain(fd):
    try:
        while os.read(fd, 4096):
            pass
    except BlockingIOError:
        pass


def wait_readable(fds):
    """Sleep until one of the pipes, or the pipe of the signal wakeup, has a byte.

    The kernel may hand a signal to any thread, and then Python runs its handler only when
    the main thread next wakes. A lock wait would sleep until the deck ends, so the main
    thread sleeps in select on the wakeup pipe as well.
    """
    watched = list(fds) + ([WAKEUP.fd] if WAKEUP.fd is not None else [])
    readable, _, _ = select.select(watched, [], [])
    for fd in readable:
        drain(fd)


@contextmanager
def signals_held():
    """Put off a stop until the block ends, so that files it moves together stay together."""
    HOLD.depth += 1
    try:
        yield
    except BaseException:
        if HOLD.depth == 1:
            HOLD.pending = None
        raise
    finally:
        HOLD.depth -= 1
    if HOLD.depth == 0 and HOLD.pending is not None:
        number, HOLD.pending = HOLD.pending, None
        raise Interrupted(number)


@contextmanager
def stop_on_signals(numbers=(signal.SIGINT, signal.SIGTERM)):
    """Raise Interrupted in the main thread on the first of the signals."""
    def stop(number, frame):
        # later signals are ignored, so that the cleanup of the first one runs to its end
        for each in numbers:
            signal.signal(each, signal.SIG_IGN)
        if HOLD.depth:
            HOLD.pending = number
            return
        raise Interrupted(number)

    previous = {number: signal.signal(number, stop) for number in numbers}
    read, write = os.pipe()
    for fd in (read, write):
        os.set_blocking(fd, False)
    previous_fd = signal.set_wakeup_fd(write, warn_on_full_buffer=False)
    WAKEUP.fd = read
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        signal.set_wakeup_fd(previous_fd)
        WAKEUP.fd = None
        os.close(read)
        os.close(write)


def _simulate(deck, folder, cache, processes):
    start = resource.getrusage(resource.RUSAGE_THREAD)
    text = ngspice.deck(deck.header, [(run.label, run.block, run.keys) for _, run in deck.runs])
    outcome = ngspice.run(text, folder, [run.keys for _, run in deck.runs], processes)
    for (key, run), result in zip(deck.runs, outcome.results):
        if result is not None:
            cache.put(key, result, run.label)
    end = resource.getrusage(resource.RUSAGE_THREAD)
    worker_cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    return outcome, worker_cpu


class Workers:
    """Threads that take the decks in their order, each with a run folder of its own."""

    def __init__(self, pool, decks, count):
        self.pool = pool
        self.decks = decks
        self.processes = ngspice.Processes()
        self.outcomes = [None] * len(decks)
        self.errors = [None] * len(decks)
        self.done = [threading.Event() for _ in decks]
        # a byte for each deck that ends, for the main thread's select
        self.ended, self.ending = os.pipe()
        os.set_blocking(self.ended, False)
        self.taken = 0
        self.lock = threading.Lock()
        # the pid keeps apart the folders of processes that share a build folder
        self.threads = [threading.Thread(target=self.work, args=(pool.runs / f"w{os.getpid()}-{slot}",),
                                         name=f"gapel worker {slot}") for slot in range(count)]

    def start(self):
        for thread in self.threads:
            thread.start()

    def work(self, folder):
        while True:
            with self.lock:
                index = self.taken
                if self.processes.stopped or index == len(self.decks):
                    return
                self.taken += 1
            deck = self.decks[index]
            try:
                outcome, worker_cpu = _simulate(deck, folder, self.pool.cache, self.processes)
                # counted here, where no signal handler can break in between caching and counting
                self.pool.count(deck, outcome, worker_cpu)
                self.outcomes[index] = outcome
            except BaseException as error:
                self.errors[index] = error
            finally:
                self.done[index].set()
                os.write(self.ending, b".")

    def outcome(self, index):
        while not self.done[index].is_set():
            wait_readable([self.ended])
        if self.errors[index] is not None:
            raise self.errors[index]
        return self.outcomes[index]

    def close(self):
        """Kill every live ngspice, take no further deck and wait for the threads."""
        with self.lock:
            self.processes.stop()
        for thread in self.threads:
            # a thread that is only starting takes no deck now
            if thread.is_alive():
                thread.join()
        os.close(self.ended)
        os.close(self.ending)


class Pool:
    def __init__(self, build, workers=0, fresh=False, simulate=True, load_cost=MODEL_LOAD_S):
        self.build = Path(build)
        # the cores this process may use, which taskset can narrow
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.runs = self.build / "runs"
        self.cache = PointCache(self.build / "cache" / "points")
        self.fresh = fresh              # simulate every run again, and store the new results
        self.simulate = simulate        # False: every run must come from the cache
        self.load_cost = load_cost
        self.stats = []                 # every deck this pool ran, in the order they ended
        self.hits = 0
        self.simulated = 0              # runs simulated and cached
        self.lock = threading.Lock()

    def keys(self, runs):
        return run_keys(runs)

    def cached(self, run):
        """Whether this run's result is already in the cache."""
        [key] = self.keys([run])
        return self.cache.get(key, run.keys) is not None

    def count(self, deck, outcome, worker_cpu):
        analysed = [time for time in outcome.analysis if time is not None]
        stat = DeckStat(deck.name, len(deck.runs), len(outcome.errors), outcome.cpu, worker_cpu, sum(analysed),
                        len(deck.runs) - len(analysed), deck.cost)
        with self.lock:
            self.stats.append(stat)
            self.simulated += len(deck.runs) - len(outcome.errors)

    def run(self, runs, label="decks"):
        """Results of the runs in their order, from the cache or from new decks.

        A run that fails fails alone: the finished runs of its deck are cached, and the error
        raised at the end names the deck and the run.
        """
        keys = self.keys(runs)
        unique = dict(zip(keys, runs))
        results = {}
        if not self.fresh:
            for key, run in unique.items():
                value = self.cache.get(key, run.keys)
                if value is not None:
                    results[key] = value
        self.hits += len(results)
        pending = [(key, run) for key, run in unique.items() if key not in results]
        if pending and not self.simulate:
            first = pending[0][1].label
            raise ngspice.SimulationError(f"{len(pending)} runs were never simulated (first: {first})")

        failures = []
        if pending:
            decks = plan_decks(pending, self.workers, self.load_cost)
            bar = tqdm(total=len(pending), desc=label, disable=len(decks) < 4, leave=False)
            workers = Workers(self, decks, min(self.workers, len(decks)))
            try:
                workers.start()
                for index, deck in enumerate(decks):
                    outcome = workers.outcome(index)
                    for place, ((key, run), result) in enumerate(zip(deck.runs, outcome.results)):
                        if result is None:
                            failures.append(f"deck {deck.name}, run {place} ({run.label}): "
                                            f"{outcome.errors[place]}")
                        else:
                            results[key] = result
                    bar.update(len(deck.runs))
            finally:
                # on a stop or an error this kills the live decks, which then cache nothing
                workers.close()
                bar.close()
        if failures:
            shown = "\n  ".join(failures[:5])
            more = f"\n  and {len(failures) - 5} more" if len(failures) > 5 else ""
            raise ngspice.SimulationError(f"{len(failures)} of {len(pending)} runs failed; the other runs "
                                          f"of their decks are cached:\n  {shown}{more}")
        return [results[key] for key in keys]
