"""The gapel command."""

import argparse
import re
import sys
import time
from pathlib import Path

from . import cells, characterise as characterise_module, fit, flow, liberty, ngspice, qa, reference, report
from . import netlist, section, spec as spec_module, stored, validate
from .pool import Interrupted, Pool, stop_on_signals

CI_CELLS = ["inv_8", "a21oi_1", "mux2i_1", "fa_1", "ebufn_2"]
ERRORS = (spec_module.SpecError, cells.LogicError, characterise_module.MeasurementError, fit.FitError,
          flow.FlowError, liberty.LibertyError, netlist.NetlistError, ngspice.SimulationError, qa.QAError,
          reference.ReferenceError, report.ReportError, section.SectionError, stored.StoredError,
          validate.ValidationError)


def characterise(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    pool = Pool(args.build, workers=args.workers or int(spec.simulation.get("workers", 0)), fresh=args.fresh)
    try:
        with stop_on_signals():
            return run_corners(args, spec, pool)
    except Interrupted as error:
        error.simulated = pool.simulated
        raise


def run_corners(args, spec, pool):
    cells = args.cells.split(",") if args.cells else CI_CELLS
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
        for arc in summary.get("left_out_arcs", []):
            print(f"  left out of the library: {arc['cell']} {arc['arc']}, {arc['ratio']:.2f} of the bound "
                  f"(see left_out.csv)")
        status |= check_left_out(summary, args.pending)
        status |= report_library(summary)
    return status


def report_library(summary):
    """Where the corner's library went; 1 when it failed its checks."""
    if not summary["problems"]:
        print(f"  wrote {summary['library']}")
        return 0
    for problem in summary["problems"]:
        print(f"error: {problem}")
    aside = f", and is set aside as {summary['set_aside']}" if summary["set_aside"] else ""
    good = (f"{summary['last_good']} is left as it was" if summary["last_good"]
            else "no library of this corner was written before")
    print(f"error: {summary['corner']}: the library of this run failed its checks{aside}; {good}")
    return 1


def check_left_out(summary, pending_path):
    """A cell or arc left out must stand on the pending list by name, with its measured error."""
    arcs = summary.get("left_out_arcs", [])
    if not summary["left_out"] and not arcs:
        return 0
    path = Path(pending_path)
    rows = path.read_text().splitlines() if path.is_file() else []
    status = 0
    parts = [(cell, f"NAME:liberty:{cell}/{summary['corner']}/present", summary["left_out_ratio"][cell])
             for cell in summary["left_out"]]
    parts += [(f"{arc['cell']} {arc['arc']}", f"plan:left_out:{arc['cell']}/{summary['corner']}/{arc['arc']}",
               arc["ratio"]) for arc in arcs]
    for name, key, ratio in parts:
        error = f"{ratio:.2f} of the bound"
        key_text = key.removeprefix("NAME")
        # the error as a whole number, so that 11.20 is not read as 1.20
        stated = re.compile(rf"(?<![\d.]){re.escape(error)}")
        if not any(row.split() and row.split()[0].endswith(key_text) and stated.search(row) for row in rows):
            print(f"error: {name} at {summary['corner']} missed validation ({error}) and has no pending "
                  f"row {key} giving that error")
            status = 1
    return status


def run_validate(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    corner = spec.corner(args.corner)
    cells = args.cells.split(",") if args.cells else CI_CELLS
    models = stored.build_models(spec, corner, cells, args.netlists, args.build)
    # the written index, which refinement may have grown, the arcs that the run left out, and
    # direct runs from the cache only
    flow.take_written_index(models, args.liberty)
    stored.mark_left_out_arcs(models, args.build, args.corner)
    store = flow.direct_runs(models, Pool(args.build, simulate=False))
    records = validate.validate(args.liberty, spec.header, models, store, corner.vdd)
    misses = [r for r in records if not r.ok]
    for record in misses:
        print(f"miss: {record.cell} {record.related}->{record.pin} {record.table} {record.kind} at "
              f"{record.where()}: table {record.table_value:.5g}, "
              f"ngspice {record.direct:.5g}, bound {record.bound:.3g}")
    print(f"{len(records)} points compared, {len(misses)} outside their bound")
    return 1 if misses else 0


def library_path(args):
    return Path(args.liberty) if args.liberty else Path(args.build) / "lib" / args.corner / f"gapel_{args.corner}.lib"


def run_write(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    path, notes_path, notes = flow.write_corner(spec, args.corner, args.build, args.netlists)
    print(f"wrote {path} and {notes_path} ({len(notes)} negative entries) from the stored measurements")
    return 0


def run_qa(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    path = library_path(args)
    notes_path = Path(args.notes) if args.notes else path.with_suffix(".notes.csv")
    spec.corner(args.corner)
    models, store = stored.written_models(spec, args.corner, args.build, args.netlists)
    report = stored.report_folder(args.build, args.corner)
    findings = qa.check(spec, path, notes_path, models, store, report / "measurements.json")
    out = report / "findings.csv"
    qa.write(findings, out)
    errors = [finding for finding in findings if finding.severity == "error"]
    misses = [finding for finding in findings if finding.rule in qa.MISS_RULES]
    for finding in errors + misses:
        print(f"{finding.rule}: {finding.cell} {finding.pin}" + (f" from {finding.related}" if finding.related else "")
              + f" {finding.edge} when {finding.condition or '(any)'}: {finding.value:.4g} {finding.unit}, "
              f"{finding.detail} ({finding.run})")
    counts = ", ".join(f"{sum(f.rule == rule for f in errors)} {rule}" for rule in qa.RULES)
    info = len(findings) - len(errors) - len(misses)
    print(f"{counts}; {len(misses)} listed misses; {info} info rows; written to {out}")
    worst = qa.worst_history(misses)
    if worst:
        print(f"history_dependent: {qa.history_reason(misses, args.corner)} ({worst.ratio:.2f} of the bound)")
    else:
        print("history_dependent: no findings")
    problems = qa.history_pending(misses, args.corner, list(spec.corners), args.pending)
    for problem in problems:
        print(f"error: {problem}")
    return 1 if errors or problems else 0


def run_reference(args):
    spec = spec_module.load(args.spec, ci_grid=args.ci_grid)
    corner = spec.corner(args.corner)
    if not corner.kit_ships:
        raise reference.ReferenceError(f"the kit ships no Liberty at {corner.name} ({corner.reason}), so power "
                                       "cannot be compared there")
    kit_path = spec_module.expand(spec.kit_liberty.format(corner=corner.name))
    result = reference.compare(library_path(args), kit_path, floor_fj=float(spec.reference["energy_floor_fj"]))
    out = Path(args.build) / "report" / corner.name
    info_limit = float(spec.reference["group_info_pct"])
    reference.write_report(result, out, info_limit)
    limit = float(spec.reference["power_median_pct"])
    for cell, median in result.cell_medians.items():
        print(f"{cell}: {result.cell_counts[cell]} matched entries, median {median:.2f} %")

    # groups far off the kit, and whole cycles, as information only
    findings = reference.group_findings(result, info_limit)
    for finding in findings:
        worst = finding.furthest
        print(f"info: {finding.cell} {finding.label}: median {finding.median_pct:.2f} % over "
              f"{len(finding.entries)} entries, above {info_limit:g} %; furthest {reference.describe(worst)} "
              f"({worst.error_pct:.2f} %)")
    if not findings:
        print(f"no matched group has a median above {info_limit:g} %")
    print("energy of a whole cycle (rise_power + fall_power) against the kit's sum at the same point:")
    for pair in reference.cycle_pairs(result):
        if pair.unpaired:
            print(f"  {pair.cell} {pair.label}: no cycle, {reference.describe_unpaired(pair)}")
            continue
        worst = pair.furthest
        print(f"  {pair.cell} {pair.label}: median {pair.median_pct:.2f} % over {len(pair.cycles)} points; "
              f"furthest {reference.describe_cycle(worst)} ({worst.error_pct:.2f} %)")

    print(f"power against the kit at {corner.name}: median {result.median_pct:.2f} % over "
          f"{result.matched} entries (at most {limit:g} %), {len(result.unmatched)} groups without a counterpart; "
          f"written to {out / 'power_vs_kit.csv'}")
    failures = reference.check(result, limit)
    for failure in failures:
        print(f"error: {failure}")
    return 1 if failures else 0


def run_histograms(args):
    spec = spec_module.load(args.spec)
    report_folder = Path(args.build) / "report" / args.corner
    _, summaries = report.histograms(report_folder, Path(args.signoff), args.corner,
                                     float(spec.reference["power_median_pct"]))
    for summary in summaries:
        print(f"wrote {summary}")
    return 0


# options that several subcommands share

def spec_argument(parser):
    parser.add_argument("spec", help="the spec file (tests/cases/spec.toml)")


def corner_argument(parser):
    parser.add_argument("--corner", required=True, help="corner name, as the spec gives it")


def cells_argument(parser):
    parser.add_argument("--cells", help="comma-separated short names (default: the CI sample, "
                                        f"{','.join(CI_CELLS)})")


def build_argument(parser, text="the build folder: cache, run folders, models, libraries and reports"):
    parser.add_argument("--build", default="build", help=f"{text} (default: %(default)s)")


def netlists_argument(parser):
    parser.add_argument("--netlists", default="tests/cases/netlists",
                        help="the folder of the cells' transistor netlists (default: %(default)s)")


def pending_argument(parser, text):
    parser.add_argument("--pending", default="signoff/pending", help=f"{text} (default: %(default)s)")


def ci_grid_argument(parser):
    parser.add_argument("--ci-grid", action="store_true", help="the spec's smaller CI grids instead of the "
                                                               "published ones")


def command_parser():
    parser = argparse.ArgumentParser(prog="gapel", description="Characterise the GAPEL cells in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise, fit, write and validate")
    spec_argument(run)
    run.add_argument("--corner", action="append", help="corner name; repeat for several (default: every corner "
                     "of the spec)")
    cells_argument(run)
    build_argument(run)
    netlists_argument(run)
    pending_argument(run, "the pending list, which must name every cell left out with its measured error")
    run.add_argument("--workers", type=int, default=0,
                     help="ngspice processes at a time (default: the spec's workers, else the cores this "
                          "process may use)")
    run.add_argument("--fresh", action="store_true", help="simulate every run again; the cache is still written")
    ci_grid_argument(run)
    run.set_defaults(handler=characterise)

    check = commands.add_parser("validate", help="validate a written Liberty file against the direct runs")
    spec_argument(check)
    check.add_argument("liberty", help="the Liberty file to validate")
    corner_argument(check)
    cells_argument(check)
    build_argument(check, "the build folder, whose cache must hold every direct run")
    netlists_argument(check)
    ci_grid_argument(check)
    check.set_defaults(handler=run_validate)

    write = commands.add_parser("write", help="write the Liberty file again from the stored measurements")
    spec_argument(write)
    corner_argument(write)
    build_argument(write, "the build folder of the run to write again")
    netlists_argument(write)
    ci_grid_argument(write)
    write.set_defaults(handler=run_write)

    rules = commands.add_parser("qa", help="QA rules on a written Liberty file; writes findings.csv")
    spec_argument(rules)
    rules.add_argument("liberty", nargs="?", help="the Liberty file (default: build/lib/CORNER/gapel_CORNER.lib)")
    corner_argument(rules)
    rules.add_argument("--notes", help="the notes file of its negative entries (default: the one beside the "
                                       "Liberty file)")
    build_argument(rules, "the build folder of the run that wrote the file")
    netlists_argument(rules)
    pending_argument(rules, "the pending list, which must give the history findings")
    ci_grid_argument(rules)
    rules.set_defaults(handler=run_qa)

    kit = commands.add_parser("reference", help="power against the kit's Liberty; writes power_vs_kit*.csv")
    spec_argument(kit)
    kit.add_argument("liberty", nargs="?", help="the Liberty file (default: build/lib/CORNER/gapel_CORNER.lib)")
    corner_argument(kit)
    build_argument(kit, "the build folder whose report folder gets the comparison")
    ci_grid_argument(kit)
    kit.set_defaults(handler=run_reference)

    pictures = commands.add_parser("histograms", help="error histograms, after signoff run")
    spec_argument(pictures)
    corner_argument(pictures)
    build_argument(pictures, "the build folder whose report folder holds the comparisons")
    pictures.add_argument("--signoff", default="build/signoff/ci",
                          help="the sign-off run's output folder (default: %(default)s)")
    pictures.set_defaults(handler=run_histograms)
    return parser


def main(argv=None):
    args = command_parser().parse_args(argv)
    try:
        return args.handler(args)
    except Interrupted as error:
        notes = "".join(f"; {note}" for note in getattr(error, "__notes__", []))
        print(f"error: {error}; {error.simulated} runs of this invocation were simulated and cached, the rest "
              f"were not{notes}", file=sys.stderr)
        return error.exit_code
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        for note in getattr(error, "__notes__", []):
            print(f"  {note}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

