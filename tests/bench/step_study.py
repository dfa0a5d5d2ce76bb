"""Convergence study of ngspice's tolerances and the step cap, against a reference ten times tighter.

Run manually, never in CI. Every candidate runs the same points at the settle times that the
reference needed, so only the step control differs:

    .venv/bin/python tests/bench/step_study.py --workers 4
"""

import argparse
import dataclasses
import itertools
import sys
import tempfile
from pathlib import Path

from gapel import cells, convergence, stored
from gapel import spec as spec_module
from gapel.characterise import Characteriser, Point, measure
from gapel.pool import Pool, Run

sys.path.insert(0, str(Path(__file__).parent))
import six_cell  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
SLOW_CORNERS = ["ss_100C_1v60", "tt_025C_1v20"]
CELLS = ["inv_8", "a21oi_1", "mux2i_1", "fa_1"]
SLOW_ARCS = [("a21oi_1", "A1"), ("inv_8", "A")]

# ngspice's own defaults, which the rule before this study left in place
DEFAULTS = {"reltol": 1e-3, "chgtol": 1e-14, "trtol": 7.0, "method": "trap"}

# candidates: tolerances, integration method and step cap; "today" is the step rule that the study replaces
CANDIDATES = {
    "today": dict(DEFAULTS, rule="today"),
    "finding 27": dict(reltol=1e-3, chgtol=1e-17, trtol=1.0, method="trap", rule="tstop/50"),
    "1e-3, 1e-18, 1, cap 1": dict(reltol=1e-3, chgtol=1e-18, trtol=1.0, method="trap", step_cap_share=1.0),
    "1e-4, 1e-18, 1, cap 1": dict(reltol=1e-4, chgtol=1e-18, trtol=1.0, method="trap", step_cap_share=1.0),
    "1e-3, 1e-18, 0.5, cap 0.5": dict(reltol=1e-3, chgtol=1e-18, trtol=0.5, method="trap", step_cap_share=0.5),
    "2e-4, 1e-18, 0.5, cap 0.5": dict(reltol=2e-4, chgtol=1e-18, trtol=0.5, method="trap", step_cap_share=0.5),
    "1e-4, 1e-18, 0.5, cap 1": dict(reltol=1e-4, chgtol=1e-18, trtol=0.5, method="trap", step_cap_share=1.0),
    "1e-4, 1e-18, 0.5, cap 0.5": dict(reltol=1e-4, chgtol=1e-18, trtol=0.5, method="trap", step_cap_share=0.5),
    "1e-4, 1e-18, 0.5, cap 0.25": dict(reltol=1e-4, chgtol=1e-18, trtol=0.5, method="trap", step_cap_share=0.25),
    "1e-4, 1e-17, 0.5, cap 0.5": dict(reltol=1e-4, chgtol=1e-17, trtol=0.5, method="trap", step_cap_share=0.5),
    "gear, 1e-4, 1e-18, 0.5, cap 0.5": dict(reltol=1e-4, chgtol=1e-18, trtol=0.5, method="gear",
                                            step_cap_share=0.5),
    "gear, 1e-4, 1e-18, 1, cap 0.5": dict(reltol=1e-4, chgtol=1e-18, trtol=1.0, method="gear",
                                          step_cap_share=0.5),
    "gear, 1e-4, 1e-17, 0.5, cap 0.5": dict(reltol=1e-4, chgtol=1e-17, trtol=0.5, method="gear",
                                            step_cap_share=0.5),
    "gear, 1e-3, 1e-18, 0.5, cap 0.5": dict(reltol=1e-3, chgtol=1e-18, trtol=0.5, method="gear",
                                            step_cap_share=0.5),
}
# ten times tighter than the tightest candidate, and half its cap
REFERENCE = dict(reltol=1e-5, chgtol=1e-19, trtol=0.05, method="trap", step_cap_share=0.125, step_cap_least_ps=0.5,
                 step_cap_greatest_ps=50.0)


class TodayRule(Characteriser):
    """The step rule before this study: a share of the ramp, or of the expected output edge."""

    def step(self, ramp, load):
        transition = 2.0 * self.drive * load * self.header.cap_unit
        by_ramp = min(max(0.02 * ramp, 0.5e-12), 2e-12)
        return max(by_ramp, min(0.05 * transition, 10e-12))


class StopShare(Characteriser):
    """A cap of tstop / 50, as in the trial of design review finding 27."""

    def schedule(self, slew, load, extension=0):
        times = super().schedule(slew, load, extension)
        times["tmax"] = times["tstep"] = times["tstop"] / 50
        return times


def settings_of(spec, candidate):
    changes = {key: value for key, value in candidate.items() if key != "rule"}
    return dataclasses.replace(spec, simulation=dict(spec.simulation, **changes))


def characterisers(spec, corner, candidate, netlists, build):
    kind = {"today": TodayRule, "tstop/50": StopShare}.get(candidate.get("rule"), Characteriser)
    changed = settings_of(spec, candidate)
    library = stored.cut_library(spec, corner, netlists, build)
    out = {}
    for name in CELLS + ["sdfxtp_1"]:
        cell = cells.cell_from_spec(changed, name)
        out[name] = kind(changed, corner, cell, Path(netlists) / f"{cell.full_name}.spice", library)
    return out


def ends_and_middle(index):
    return sorted({float(index[0]), float(index[(len(index) - 1) // 2]), float(index[-1])})


def study_points(spec):
    points = {CORNER: []}
    slews = ends_and_middle(spec.slew_index())
    for name in CELLS:
        cell = cells.cell_from_spec(spec, name)
        loads = ends_and_middle(spec.load_index(name))
        for event in cells.enumerate_events(cell):
            if event.kind == "arc":
                for (output, _), slew, load in itertools.product(event.outputs, slews, loads):
                    points[CORNER].append(Point("arc", name, event, output, slew, load))
            else:
                smallest = float(spec.load_index(name)[0])
                points[CORNER] += [Point("hidden", name, event, "", slew, smallest) for slew in slews]
    for corner in SLOW_CORNERS:
        points[corner] = []
        for name, pin in SLOW_ARCS:
            cell = cells.cell_from_spec(spec, name)
            event = next(e for e in cells.enumerate_events(cell) if e.pin == pin and e.kind == "arc")
            points[corner].append(Point("arc", name, event, event.outputs[0][0], float(spec.slew_index()[0]),
                                        float(spec.load_index(name)[-1])))
    return points


def capture_runs(spec, characteriser):
    slews, loads = spec.slew_index(), spec.load_index("sdfxtp_1")
    pairs = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
             (slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2])]
    header = characteriser.deck_header().rstrip() + "\n.ic v(xdut.s)=0\n"
    return [Run(f"sdfxtp_1-{characteriser.corner.name}", header,
                six_cell.capture_block(characteriser, float(slew), float(load)), six_cell.CAPTURE_KEYS,
                f"capture sdfxtp_1 slew {slew:g} load {load:g}") for slew, load in pairs]


def capture_figures(raw, vdd):
    out = {}
    for edge in ("a", "b"):
        energy = -vdd * (raw[f"qpwr_{edge}"] + raw[f"qpb_{edge}"])
        out[f"energy_{edge}"] = (energy, convergence.bound(energy, convergence.ENERGY_PCT, convergence.ENERGY_FLOOR_J))
        for name in ("delay", "slew"):
            value = raw[f"{name}_{edge}"]
            out[f"{name}_{edge}"] = (value, convergence.bound(value, convergence.TIMING_PCT, convergence.TIMING_FLOOR_S))
    return out


def simulate(spec, candidate, points, extensions, pool, netlists, fresh=True):
    """Figures of every point and capture run, and the analysis and CPU seconds of the candidate.

    Candidates run fresh, because two candidates whose caps meet at a bound give some runs the
    same deck text, and a run served from the cache would not count in the candidate's time.
    """
    pool.fresh = fresh
    first = len(pool.stats)
    out = {}
    for corner_name, corner_points in points.items():
        corner = spec.corner(corner_name)
        chosen = characterisers(spec, corner, candidate, netlists, pool.build)
        runs = [run for point in corner_points
                for run in chosen[point.cell].runs([point], [extensions[(corner_name, point.key())]])]
        if corner_name == CORNER:
            captures = capture_runs(spec, chosen["sdfxtp_1"])
            runs += captures
        raws = pool.run(runs, label=f"{corner_name}")
        units = (corner.vdd, spec.header.cap_unit, spec.header.time_unit, spec.header.energy_unit)
        for point, raw in zip(corner_points, raws):
            character = chosen[point.cell]
            measured = character.convert(point, raw, extensions[(corner_name, point.key())])
            label = f"{corner_name} {character.describe(point)}"
            out[label] = (point, convergence.figures(point, measured, *units))
        if corner_name == CORNER:
            for run, raw in zip(captures, raws[len(corner_points):]):
                out[f"{corner_name} {run.label}"] = (None, capture_figures(raw, corner.vdd))
    stats = pool.stats[first:]
    by_cell = {}
    for stat in stats:
        cell = stat.name.split("-")[0]
        by_cell[cell] = by_cell.get(cell, 0.0) + stat.analysis
    return out, sum(stat.analysis for stat in stats), sum(stat.cpu for stat in stats), len(stats), by_cell


def family(label, point, figure):
    if point is None:
        return "capture " + figure.split("_")[0]
    if point.kind == "hidden":
        return "hidden energy"
    corner = label.split()[0]
    where = "" if corner == CORNER else " (slow corners)"
    return figure.split("_")[0] + where


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "tests/cases/netlists"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", default="", help="comma-separated candidate names (default: all)")
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec, ci_grid=True)
    points = study_points(spec)
    names = args.only.split(",") if args.only else list(CANDIDATES)
    with tempfile.TemporaryDirectory(prefix="gapel-study-") as build:
        # the reference's figures come from the runs that chose its settle times
        pool = Pool(build, workers=args.workers)
        extensions = {}
        for corner_name, corner_points in points.items():
            store = {}
            measure(pool, characterisers(spec, spec.corner(corner_name), REFERENCE, args.netlists, build),
                    corner_points, store, label=f"reference settle at {corner_name}")
            for point in corner_points:
                extensions[(corner_name, point.key())] = int(store[point.key()]["settle_doublings"])
        reference, *_ = simulate(spec, REFERENCE, points, extensions, pool, args.netlists, fresh=False)
        ref_analysis = sum(stat.analysis for stat in pool.stats)
        ref_cpu = sum(stat.cpu for stat in pool.stats)
        results = {name: simulate(spec, CANDIDATES[name], points, extensions, pool, args.netlists)
                   for name in names}

    count = sum(len(value) for value in points.values())
    doubled = sum(1 for value in extensions.values() if value)
    print(f"points: {count} arc and hidden, 5 sdfxtp_1 captures; {doubled} needed a doubled settle time")
    print(f"reference {REFERENCE}: analysis {ref_analysis:.1f} s, ngspice CPU {ref_cpu:.1f} s, "
          "with its doubled settle times")
    families = sorted({family(label, point, figure) for label, (point, figs) in reference.items() for figure in figs})
    for name in names:
        figures, analysis, cpu, decks, by_cell = results[name]
        rows = {}
        for label, (point, base) in reference.items():
            for move in convergence.moves(label, base, figures[label][1]):
                rows.setdefault(family(label, point, move.figure), []).append(move)
        every = [move for group in rows.values() for move in group]
        worst, passed = convergence.judge(every)
        print(f"\n{name}: {CANDIDATES[name]}")
        print(f"  analysis {analysis:.1f} s, ngspice CPU {cpu:.1f} s in {decks} decks; worst move "
              f"{worst.share:.3f} of its bound, {'within' if passed else 'past'} {convergence.SHARE}")
        print("  analysis by cell: " + ", ".join(f"{cell} {seconds:.1f} s" for cell, seconds in sorted(by_cell.items())))
        for key in families:
            move = convergence.worst(rows[key])
            scale = 1e15 if move.figure.startswith("energy") else 1e12
            print(f"  {key:24s} {move.share:7.3f}  {move.label} {move.figure}: "
                  f"{move.value * scale:.4f} against {move.moved * scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
