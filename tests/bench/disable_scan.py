"""ebufn_2's disable delay over a fine run of input slews, with Z held at mid-rail.

Run by hand, never in CI. Each slew is one disable run, as gapel run builds it, at the
smallest load; the table prints the delay and the current into the holding source at the
end of the TE_B ramp, as a share of its value before the edge:

    .venv/bin/python tests/bench/disable_scan.py --level 1 --first 0.029 --last 0.036 --points 15
"""

import argparse
import tempfile
from pathlib import Path

import numpy as np

from gapel import cells
from gapel import spec as spec_module
from gapel.characterise import DISABLE_SHARE, Characteriser, Point
from gapel.pool import Pool, Run

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--level", type=int, choices=(0, 1), default=1, help="the level that A drives Z to")
    parser.add_argument("--first", type=float, default=0.029, help="ns")
    parser.add_argument("--last", type=float, default=0.036, help="ns")
    parser.add_argument("--points", type=int, default=15)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec)
    corner = spec.corner(args.corner)
    cell = cells.cell_from_spec(spec, "ebufn_2")
    characteriser = Characteriser(spec, corner, cell, ROOT / "tests/cases/netlists" / f"{cell.full_name}.spice")
    event = next(e for e in cells.enumerate_events(cell) if e.kind == "three_state" and dict(e.side)["A"] == args.level)
    load = float(spec.load_index("ebufn_2")[0])
    slews = np.linspace(args.first, args.last, args.points)
    points = [Point("disable", cell.name, event, "Z", float(slew), load) for slew in slews]

    # the deck's own measures, and the held current at the end of the ramp
    runs = []
    for point in points:
        times = characteriser.times(point)
        block = characteriser.run_block(point) + (
            f"\nmeas tran iramp_a find i(vhold_z) at={times['t1'] + times['ramp']:.6e}")
        runs.append(Run(f"{cell.name}-{corner.name}", characteriser.deck_header(), block,
                        ("ihold_a", "iend_a", "passed_a", "delay_a", "iramp_a"), characteriser.describe(point)))
    with tempfile.TemporaryDirectory(prefix="gapel-disable-") as build:
        raws = Pool(build, workers=2).run(runs, label="disable scan")

    print(f"ebufn_2 disable, Z driven to {args.level}, at {corner.name}; delay to {DISABLE_SHARE:g} of the held current")
    print(f"{'slew ns':>9s} {'delay ps':>9s} {'current at ramp end':>20s}")
    for point, raw in zip(points, raws):
        measured = characteriser.convert(point, raw)
        print(f"{point.slew:9.4f} {measured['delay_a'] * spec.header.time_unit / 1e-12:9.2f} "
              f"{raw['iramp_a'] / raw['ihold_a']:20.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
