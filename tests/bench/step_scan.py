"""Delay, slew and energy of one arc point against a fixed step cap, with the spec's tolerances.

Run manually, never in CI:

    .venv/bin/python tests/bench/step_scan.py inv_8 A 0.0304492 0.0005 --steps 2,1,0.5,0.25
"""

import argparse
import dataclasses
import tempfile
from pathlib import Path

from gapel import cells
from gapel import spec as spec_module
from gapel.characterise import Characteriser, Point
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]


def fixed_step(spec, step_ps):
    # the cap's bounds meet, so every run gets the same cap
    settings = dict(spec.simulation, step_cap_least_ps=step_ps, step_cap_greatest_ps=step_ps)
    return dataclasses.replace(spec, simulation=settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("slew", type=float, help="ns")
    parser.add_argument("load", type=float, help="pF")
    parser.add_argument("--steps", default="4,2,1,0.5,0.25", help="maximum steps in ps")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec)
    corner = spec.corner(args.corner)
    cell = cells.cell_from_spec(spec, args.cell)
    netlist = ROOT / "tests/cases/netlists" / f"{cell.full_name}.spice"
    event = next(e for e in cells.enumerate_events(cell) if e.pin == args.pin and e.kind == "arc")
    point = Point("arc", cell.name, event, event.outputs[0][0], args.slew, args.load)

    steps = [float(text) for text in args.steps.split(",")]
    characterisers = [Characteriser(fixed_step(spec, step), corner, cell, netlist) for step in steps]
    runs = [run for characteriser in characterisers for run in characteriser.runs([point])]
    with tempfile.TemporaryDirectory(prefix="gapel-step-") as build:
        raws = Pool(build, workers=2).run(runs, label="step scan")

    print(f"{characterisers[0].describe(point)} at {corner.name}")
    print(f"{'step ps':>8s} {'delay a':>9s} {'slew a':>9s} {'delay b':>9s} {'slew b':>9s} {'supply a':>10s} {'supply b':>10s}")
    for step, characteriser, raw in zip(steps, characterisers, raws):
        measured = characteriser.convert(point, raw)
        ps = spec.header.time_unit / 1e-12
        fj = spec.header.energy_unit / 1e-15
        print(f"{step:8.3f} {measured['delay_a'] * ps:9.3f} {measured['slew_a'] * ps:9.3f} "
              f"{measured['delay_b'] * ps:9.3f} {measured['slew_b'] * ps:9.3f} "
              f"{measured['supply_a'] * fj:10.4f} {measured['supply_b'] * fj:10.4f}")
    print("delays and slews in ps, supply energies in fJ")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
