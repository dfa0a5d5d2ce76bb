"""Candidate CI grids of one cell: refinement rounds, runs and time of a fresh characterisation each.

Run manually, never in CI. Every point of each candidate grid is validated as in gapel run:

    .venv/bin/python tests/bench/ci_grid.py fa_1 --grids 9x8,7x6,6x5 --workers 2
"""

import argparse
import dataclasses
import resource
import sys
import tempfile
import time
from pathlib import Path

from gapel import characterise, flow, ngspice
from gapel import spec as spec_module
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]


def with_grid(spec, cell, slews, loads):
    # a CI grid keeps the ends of the published one
    slew, load = spec.grids["slew"], spec.grids[spec.cells[cell]["load"]]
    grids = dict(spec.cell_grids)
    grids[cell] = {"slew": spec_module.geometric(slew[0], slew[-1], slews),
                   "load": spec_module.geometric(load[0], load[-1], loads)}
    return dataclasses.replace(spec, cell_grids=grids)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--grids", default="9x8,7x6,6x5", help="SLEWSxLOADS points, comma-separated")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "tests/cases/netlists"))
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec, ci_grid=True)
    rows, failures = [], []
    for size in args.grids.split(","):
        slews, loads = (int(text) for text in size.split("x"))
        candidate = with_grid(spec, args.cell, slews, loads)
        with tempfile.TemporaryDirectory(prefix="gapel-grid-") as build:
            pool = Pool(build, workers=args.workers, fresh=True)
            start = time.monotonic()
            before = resource.getrusage(resource.RUSAGE_SELF)
            try:
                summary, models, _ = flow.run_corner(candidate, args.corner, [args.cell], build, pool,
                                                     args.netlists)
            except (characterise.MeasurementError, ngspice.SimulationError, flow.FlowError) as error:
                # a candidate that cannot be characterised is a result, not the end of the bench
                failures.append((size, str(error), sum(stat.cpu for stat in pool.stats)))
                continue
            after = resource.getrusage(resource.RUSAGE_SELF)
            wall = time.monotonic() - start
        largest = max(models[0].arc_groups, key=lambda group: len(group.slews) * len(group.loads))
        grown = f"{len(largest.slews)}x{len(largest.loads)}"
        rows.append((size, len(summary["rounds"]) - 1, grown, summary["runs"],
                     pool.simulated, sum(stat.cpu for stat in pool.stats),
                     after.ru_utime - before.ru_utime, wall, summary["left_out"],
                     max(entry["ratio"] for entry in summary["worst"].values())))

    print(f"{args.cell} at {args.corner}, {args.workers} workers, every point validated")
    print(f"  {'grid':6s} {'rounds':>6s} {'largest':>8s} {'runs':>6s} {'simulated':>9s} {'ngspice CPU s':>13s} "
          f"{'main CPU s':>10s} {'wall s':>7s} {'worst share':>11s}  left out")
    for size, rounds, grown, runs, simulated, cpu, main_cpu, wall, left_out, worst in rows:
        print(f"  {size:6s} {rounds:6d} {grown:>8s} {runs:6d} {simulated:9d} {cpu:13.1f} {main_cpu:10.1f} "
              f"{wall:7.1f} {worst:11.2f}  {', '.join(left_out) or 'none'}")
    for size, error, cpu in failures:
        print(f"  {size:6s} failed after {cpu:.1f} ngspice CPU s: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
