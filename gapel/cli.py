"""The gapel command."""

import argparse
import sys
import time
from pathlib import Path

from . import cells, characterise as characterise_module, fit, flow, liberty, ngspice, qa
from . import spec as spec_module, validate
from .pool import Pool

CI_CELLS = ["inv_8", "a21oi_1"]
ERRORS = (spec_module.SpecError, cells.LogicError, characterise_module.MeasurementError, fit.FitError,
          flow.FlowError, liberty.LibertyError, ngspice.SimulationError, qa.QAError,
          validate.ValidationError)


def characterise(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    cells = args.cells.split(",") if args.cells else CI_CELLS
    pool = Pool(args.build, workers=args.workers or int(spec.simulation.get("workers", 0)), fresh=args.fresh)
    corners = args.corner or [name for name in spec.corners]
    status = 0
    for corner in corners:
        start = time.monotonic()
        hits, simulated, decks = pool.hits, pool.simulated, len(pool.stats)
        summary, _, _ = flow.run_corner(spec, corner, cells, args.build, pool, args.netlists)
        elapsed = time.monotonic() - start
        print(f"{corner}: {len(summary['cells'])} cells, {summary['runs']} runs "
              f"({pool.simulated - simulated} simulated in {len(pool.stats) - decks} decks, "
              f"{pool.hits - hits} from the cache), {len(summary['rounds']) - 1} refinement rounds, "
              f"{elapsed:.0f} s")
        doubled = ", ".join(f"{count} {kind}" for kind, count in summary["settle_doublings"].items())
        print(f"  settle time doubled: {doubled or 'none'}")
        for name, worst in sorted(summary["worst"].items()):
            print(f"  worst {name}: {worst['ratio']:.2f} of the bound ({worst['cell']} "
                  f"{worst['related_pin']} {worst['table']} at {worst['slew']:.4g} ns, {worst['load']:.4g} pF)")
        for cell in summary["left_out"]:
            print(f"  left out of the library: {cell} (see left_out.csv)")
        status |= check_left_out(summary, args.pending)
    return status


def check_left_out(summary, pending_path):
    """A cell left out must stand on the pending list by name, with its measured error."""
    if not summary["left_out"]:
        return 0
    path = Path(pending_path)
    rows = path.read_text().splitlines() if path.is_file() else []
    status = 0
    for cell in summary["left_out"]:
        key = f":liberty:{cell}/{summary['corner']}/present"
        error = f"{summary['left_out_ratio'][cell]:.2f} of the bound"
        if not any(key in row and error in row for row in rows):
            print(f"error: {cell} at {summary['corner']} missed validation ({error}) and has no pending "
                  f"row NAME{key} giving that error")
            status = 1
    return status


def run_validate(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    corner = spec.corner(args.corner)
    cells = args.cells.split(",") if args.cells else CI_CELLS
    models = flow.build_models(spec, corner, cells, args.netlists)
    # the written index, which refinement may have grown, and direct runs from the cache only
    flow.take_written_index(models, args.liberty)
    store = flow.direct_runs(models, Pool(args.build, simulate=False))
    records = validate.validate(args.liberty, spec.header, models, store, corner.vdd)
    misses = [r for r in records if not r.ok]
    for record in misses:
        print(f"miss: {record.cell} {record.related}->{record.pin} {record.table} {record.kind} at "
              f"{record.slew:.4g} ns, {record.load:.4g} pF: table {record.table_value:.5g}, "
              f"ngspice {record.direct:.5g}, bound {record.bound:.3g}")
    print(f"{len(records)} points compared, {len(misses)} outside their bound")
    return 1 if misses else 0


def run_notes(args):
    findings = qa.negative_energy(args.liberty, args.notes)
    for finding in findings:
        print(f"negative_energy: {finding}")
    print(f"{len(findings)} negative_energy findings")
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapel", description="Characterise the GAPEL cells in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise, fit, write and validate")
    run.add_argument("spec")
    run.add_argument("--corner", action="append", help="corner name; repeat for several (default: all)")
    run.add_argument("--cells", help="comma-separated short names (default: the CI sample)")
    run.add_argument("--build", default="build")
    run.add_argument("--netlists", default="tests/cases/netlists")
    run.add_argument("--pending", default="signoff/pending")
    run.add_argument("--workers", type=int, default=0)
    run.add_argument("--fresh", action="store_true", help="simulate every run again; the cache is still written")
    run.add_argument("--ci-grid", action="store_true", help="the spec's smaller CI grids instead of the published ones")
    run.set_defaults(handler=characterise)

    check = commands.add_parser("validate", help="validate a written Liberty file against the direct runs")
    check.add_argument("spec")
    check.add_argument("liberty")
    check.add_argument("--corner", required=True)
    check.add_argument("--cells")
    check.add_argument("--build", default="build")
    check.add_argument("--netlists", default="tests/cases/netlists")
    check.add_argument("--ci-grid", action="store_true", help="the spec's smaller CI grids")
    check.set_defaults(handler=run_validate)

    notes = commands.add_parser("negative-energy", help="re-check the reason of every negative entry")
    notes.add_argument("liberty")
    notes.add_argument("notes")
    notes.set_defaults(handler=run_notes)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

