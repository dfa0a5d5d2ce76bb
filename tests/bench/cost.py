"""Cost of one characterisation: CPU seconds of the workers against ngspice's own analysis time.

Run manually, never in CI, on an empty build folder so that nothing comes from the cache:

    .venv/bin/python tests/bench/cost.py --cells inv_8,a21oi_1 --corner tt_025C_1v80 [--ci-grid]
"""

import argparse
import resource
import sys
import tempfile
import time
from pathlib import Path

from gapel import flow
from gapel import spec as spec_module
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]
GOAL = 1.3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cells", default="inv_8,a21oi_1")
    parser.add_argument("--workers", type=int, default=0)
    parser.add_argument("--netlists", default=str(ROOT / "tests/cases/netlists"))
    parser.add_argument("--ci-grid", action="store_true", help="the spec's CI grids, as make test runs them")
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    with tempfile.TemporaryDirectory(prefix="gapel-cost-") as build:
        pool = Pool(build, workers=args.workers)
        start = time.monotonic()
        main_start = resource.getrusage(resource.RUSAGE_SELF)
        summary, _, _ = flow.run_corner(spec, args.corner, args.cells.split(","), build, pool, args.netlists)
        main_end = resource.getrusage(resource.RUSAGE_SELF)
        wall = time.monotonic() - start

    stats = pool.stats
    if not stats or pool.hits:
        print("error: the characterisation must run every point afresh", file=sys.stderr)
        return 2
    ngspice_cpu = sum(stat.cpu for stat in stats)
    worker_cpu = sum(stat.worker_cpu for stat in stats)
    analysis = sum(stat.analysis for stat in stats)
    unreported = sum(stat.unreported for stat in stats)
    if analysis <= 0 or unreported:
        print(f"error: ngspice reported no analysis time for {unreported} runs", file=sys.stderr)
        return 2
    runs = sum(stat.runs for stat in stats)
    ratio = (ngspice_cpu + worker_cpu) / analysis

    grid = "CI grid" if args.ci_grid else "published grid"
    print(f"characterisation of {args.cells} at {args.corner} on the {grid}, {pool.workers} workers")
    print(f"  rounds                      {len(summary['rounds'])}")
    print(f"  decks                       {len(stats)}")
    print(f"  runs                        {runs}")
    print(f"  model loads                 {len(stats)} (one ngspice process a deck)")
    print(f"  ngspice CPU seconds         {ngspice_cpu:.1f}")
    print(f"  worker CPU seconds          {worker_cpu:.1f} (writing decks, reading logs, caching)")
    print(f"  ngspice analysis seconds    {analysis:.1f} (rusage time after each run, summed)")
    print(f"  ratio CPU / analysis        {ratio:.3f} (goal at most {GOAL})")
    # the worker threads belong to this process, so their own seconds are taken off its total
    main_cpu = main_end.ru_utime - main_start.ru_utime + main_end.ru_stime - main_start.ru_stime - worker_cpu
    print(f"  main process CPU seconds    {main_cpu:.1f} (fits, Liberty, validation, QA)")
    print(f"  wall seconds                {wall:.1f}")
    print("  decks by group:")
    groups = {}
    for stat in stats:
        group = stat.name.rsplit("-", 1)[0]
        entry = groups.setdefault(group, [0, 0, 0.0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += stat.runs
        entry[2] += stat.cpu + stat.worker_cpu
        entry[3] += stat.analysis
        entry[4] += stat.expected
    print(f"    {'group':34s} {'decks':>5s} {'runs':>5s} {'CPU s':>8s} {'analysis s':>10s} {'expected s':>10s}")
    for group, (decks, count, cpu, analysed, expected) in sorted(groups.items()):
        print(f"    {group:34s} {decks:5d} {count:5d} {cpu:8.1f} {analysed:10.1f} {expected:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
