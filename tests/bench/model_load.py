"""Model load of a deck on the kit's whole library and on the cut process section.

Run manually, never in CI. The load is the CPU seconds of a deck of one leakage run, less
the analysis time that ngspice reports for it, as in six_cell.py:

    taskset -c 2,3 .venv/bin/python tests/bench/model_load.py --repeats 5
"""

import argparse
import statistics
import sys
import tempfile
from pathlib import Path

from gapel import ngspice, stored
from gapel import spec as spec_module
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]


def loads(pool, runs, repeats):
    out = []
    for _ in range(repeats):
        pool.run(runs, label="model load")
        stat = pool.stats[-1]
        if stat.unreported:
            raise ngspice.SimulationError("ngspice reported no analysis time for the leakage run")
        out.append(stat.cpu - stat.analysis)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "tests/cases/netlists"))
    parser.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60")
    parser.add_argument("--cells", default="inv_8,a21oi_1")
    parser.add_argument("--repeats", type=int, default=3)
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec)
    print(f"model load in CPU seconds, {args.repeats} decks of one leakage run each, on one core")
    print(f"  {'corner':14s} {'cell':9s} {'library':8s} {'least':>6s} {'median':>7s} {'most':>6s}")
    with tempfile.TemporaryDirectory(prefix="gapel-load-") as build:
        pool = Pool(build, workers=1, fresh=True)
        for corner_name in args.corners.split(","):
            corner = spec.corner(corner_name)
            for library, folder in (("kit", None), ("cut", build)):
                models = stored.build_models(spec, corner, args.cells.split(","), args.netlists, folder)
                for model in models:
                    try:
                        seconds = loads(pool, model.characteriser.runs(model.leakage[:1]), args.repeats)
                    except ngspice.SimulationError as error:
                        print(f"error: {error}", file=sys.stderr)
                        return 2
                    print(f"  {corner_name:14s} {model.cell.name:9s} {library:8s} {min(seconds):6.2f} "
                          f"{statistics.median(seconds):7.2f} {max(seconds):6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
