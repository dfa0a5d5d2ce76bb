"""Whether a run depends on its place in a deck, and what a reset before each run costs.

Run by hand, never in CI. Three decks of the same 40 a21oi_1 arc runs are simulated one after
another on one core: in the pool's order, shuffled with a fixed seed, and with a reset before
each run.

    taskset -c 3 .venv/bin/python tests/bench/deck_order.py
"""

import random
import sys
import tempfile
from pathlib import Path

from gapel import ngspice, stored
from gapel import spec as spec_module

ROOT = Path(__file__).resolve().parents[2]
RUNS = 40


def simulate(header, runs, folder):
    outcome = ngspice.run(ngspice.deck(header, runs), folder, [keys for _, _, keys in runs])
    results = outcome.values()
    return {label: result for (label, _, _), result in zip(runs, results)}, outcome


def main():
    spec = spec_module.load(ROOT / "tests/cases/spec.toml")
    corner = spec.corner("tt_025C_1v80")
    [model] = stored.build_models(spec, corner, ["a21oi_1"], ROOT / "tests/cases/netlists")
    characteriser = model.characteriser
    points = [point for point in model.points() if point.kind == "arc"][:RUNS]
    runs = [(run.label, run.block, run.keys) for run in characteriser.runs(points)]
    header = characteriser.deck_header()
    shuffled = list(runs)
    random.Random(1).shuffle(shuffled)
    with_reset = [(label, "reset\n" + block, keys) for label, block, keys in runs]

    with tempfile.TemporaryDirectory(prefix="gapel-order-") as folder:
        decks = {}
        for name, deck_runs in (("pool order", runs), ("shuffled", shuffled), ("reset each run", with_reset)):
            decks[name] = simulate(header, deck_runs, Path(folder) / name.replace(" ", "_"))

    base, base_outcome = decks["pool order"]
    print(f"{RUNS} a21oi_1 arc runs in one deck")
    for name, (results, outcome) in decks.items():
        differing = sum(results[label][key] != base[label][key] for label in base for key in base[label])
        analysis = sum(outcome.analysis)
        print(f"  {name:15s} CPU {outcome.cpu:6.2f} s, analysis {analysis:6.2f} s, "
              f"{differing} of {RUNS * len(runs[0][2])} measures differ from the pool order")
    extra = (decks["reset each run"][1].cpu - base_outcome.cpu) / RUNS
    print(f"  reset costs {extra * 1e3:.0f} ms a run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
