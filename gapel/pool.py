"""Deck pool: joblib processes, one run folder a worker, and a cache keyed by deck and models."""

import os
from dataclasses import dataclass
from pathlib import Path

from joblib import Memory, Parallel, delayed
from tqdm import tqdm

from . import ngspice


@dataclass
class Job:
    name: str
    deck: str
    keys: list          # expected measure names, one list per run


def _simulate(deck, key, keys, runs_folder, name):
    # key is part of the cache's hash, not of the simulation
    folder = Path(runs_folder) / f"w{os.getpid()}"
    try:
        return ngspice.run(deck, folder, keys)
    except ngspice.SimulationError as error:
        raise ngspice.SimulationError(f"deck {name}: {error}") from None


class Pool:
    def __init__(self, build, workers=0, cache=True):
        self.build = Path(build)
        # the cores this process may use, which taskset can narrow
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.runs = self.build / "runs"
        self.memory = Memory(self.build / "cache" if cache else None, verbose=0)
        self.simulate = self.memory.cache(_simulate, ignore=["runs_folder", "name"])

    def run(self, jobs, label="decks"):
        digests = {}
        keys = [ngspice.cache_key(job.deck, digests) for job in jobs]
        calls = (delayed(self.simulate)(job.deck, key, job.keys, str(self.runs), job.name)
                 for job, key in zip(jobs, keys))
        workers = min(self.workers, max(1, len(jobs)))
        parallel = Parallel(n_jobs=workers, backend="loky", return_as="generator")
        results = []
        bar = tqdm(total=len(jobs), desc=label, disable=len(jobs) < 4, leave=False)
        for result in parallel(calls):
            results.append(result)
            bar.update()
        bar.close()
        return results

    def cached(self, job):
        """Whether this job's result is already in the cache."""
        key = ngspice.cache_key(job.deck)
        return self.simulate.check_call_in_cache(job.deck, key, job.keys, str(self.runs), job.name)
