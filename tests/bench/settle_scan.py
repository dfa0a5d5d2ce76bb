"""The second edge of one arc point against the settle time, in one transient and in two.

Run by hand, never in CI. The one-transient deck is the form that GAPEL used before each edge
got its own transient, and it is built here only for this comparison:

    .venv/bin/python tests/bench/settle_scan.py a21oi_1 A1 0.01 0.0005 --doublings 6
"""

import argparse
import tempfile
from pathlib import Path

from gapel import cells
from gapel import spec as spec_module
from gapel.characterise import Characteriser, Point
from gapel.pool import Pool, Run

ROOT = Path(__file__).resolve().parents[2]


def shared_block(characteriser, point, extension):
    """Both edges in one transient: the pin rises, waits, falls and waits again."""
    vdd = characteriser.corner.vdd
    times = characteriser.schedule(point.slew, point.load, extension)
    t1, ramp, settle = times["t1"], times["ramp"], times["settle"]
    t2 = t1 + ramp + settle
    lines = characteriser.stimulus(dict(point.event.side), point.event.pin, times, point.loads())
    pin, out = point.event.pin.lower(), point.output.lower()
    wave = [0, 0, t1, 0, t1 + ramp, vdd, t2, vdd, t2 + ramp, 0]
    lines = [line for line in lines if not line.startswith(f"alter @vin_{pin}[")]
    lines.append(f"alter @vin_{pin}[pwl] = [ " + " ".join(f"{value:.6e}" for value in wave) + " ]")
    header = characteriser.header
    sense = dict(point.event.outputs)[point.output]
    direction = "rise" if sense == "negative_unate" else "fall"
    stop = t2 + ramp + settle + 50e-12
    lines += [f"tran {times['tstep']:.6e} {stop:.6e} 0 {times['tmax']:.6e}",
              f"meas tran delay_b trig v({pin}) val={header.input_threshold['fall'] * vdd:.6g} td={t2 - 50e-12:.6e} "
              f"fall=1 targ v({out}) val={header.output_threshold[direction] * vdd:.6g} td={t2 - 50e-12:.6e} "
              f"{direction}=1"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("slew", type=float, help="ns")
    parser.add_argument("load", type=float, help="pF")
    parser.add_argument("--doublings", type=int, default=6)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec)
    corner = spec.corner(args.corner)
    cell = cells.cell_from_spec(spec, args.cell)
    characteriser = Characteriser(spec, corner, cell, ROOT / "tests/cases/netlists" / f"{cell.full_name}.spice")
    event = next(e for e in cells.enumerate_events(cell) if e.pin == args.pin and e.kind == "arc")
    point = Point("arc", cell.name, event, event.outputs[0][0], args.slew, args.load)

    extensions = list(range(args.doublings + 1))
    header = characteriser.deck_header()
    group = f"{cell.name}-{corner.name}"
    shared = [Run(group, header, shared_block(characteriser, point, k), ("delay_b",), f"shared x{2 ** k}")
              for k in extensions]
    own = characteriser.runs([point] * len(extensions), extensions)
    with tempfile.TemporaryDirectory(prefix="gapel-settle-") as build:
        raws = Pool(build, workers=2).run(shared + own, label="settle scan")

    ps = 1e-12
    fj = spec.header.energy_unit / 1e-15
    print(f"{characteriser.describe(point)} at {corner.name}")
    print(f"{'settle ns':>10s} {'one transient':>14s} {'two transients':>15s} {'supply a fJ':>12s} {'supply b fJ':>12s}")
    for k, shared_raw, own_raw in zip(extensions, raws[:len(extensions)], raws[len(extensions):]):
        measured = characteriser.convert(point, own_raw, k)
        print(f"{characteriser.settle(point.load, k) * 1e9:10.3f} {shared_raw['delay_b'] / ps:14.3f} "
              f"{measured['delay_b'] * spec.header.time_unit / ps:15.3f} {measured['supply_a'] * fj:12.4f} "
              f"{measured['supply_b'] * fj:12.4f}")
    print("delay of the falling input edge in ps")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
