"""One corner from netlists to a validated Liberty file."""

import csv
import json
from pathlib import Path

import numpy as np

from . import characterise as measure_module
from . import liberty, qa, stored, validate
from .pool import Interrupted, signals_held
from .spec import INDEX_DECIMALS


class FlowError(Exception):
    pass


def take_written_index(models, path):
    """Give each group the index written in the file, which refinement may have grown, with each
    load index taken back to the external loads that were simulated."""
    library = liberty.read(path)
    tables = liberty.tables(library, path)
    pins = liberty.pin_attributes(library)
    for model in models:
        name = model.cell.full_name
        for kind, groups in (("timing", model.arc_groups), ("three_state_enable", model.three_state_groups)):
            for group in groups:
                what = f"{name} {group.pin}->{group.output} cell_rise"
                own = liberty.own_capacitance(pins.get((name, group.output), {}))
                table = validate.external(validate.find_table(tables, name, group.output, group.pin, kind, "cell_rise"),
                                          own, "cell_rise", what)
                group.slews = np.asarray(table.index_1, dtype=float)
                group.loads = np.asarray(table.index_2, dtype=float)
        for group in model.hidden_groups:
            table = validate.find_table(tables, name, group.pin, "", "internal_power", "rise_power")
            group.slews = np.asarray(table.index_1, dtype=float)


def direct_runs(models, pool):
    """Measurements at the points that validation needs, as the pool gives them."""
    characterisers = {model.cell.name: model.characteriser for model in models}
    points = [point for model in models for point in model.direct_points()]
    return measure_module.measure(pool, characterisers, points, {}, label="direct runs")


# refinement

def quarter_steps(index, value):
    index = np.asarray(index)
    position = int(np.argmin(np.abs(np.log(index / value))))
    out = []
    if position > 0:
        out.append(value * (index[position - 1] / value) ** 0.25)
    if position < len(index) - 1:
        out.append(value * (index[position + 1] / value) ** 0.25)
    return out


def midpoint(index, value):
    """Geometric midpoint of the interval that holds value, computed as the staggered grid does,
    so that a published point added there has the same key as the training point it replaces."""
    index = np.asarray(index)
    position = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
    logs = np.log(index[position:position + 2])
    return float(np.round(np.exp((logs[0] + logs[1]) / 2), INDEX_DECIMALS))


def add_lines(extra, index, value):
    """Training lines a quarter step either side of value; whether any was new."""
    added = False
    for line in quarter_steps(index, value):
        if not np.any(np.isclose(extra, line)):
            extra.append(line)
            added = True
    return added


def grown(index, values):
    """The index with the midpoint of every interval that holds one of the values, each once."""
    added = {midpoint(index, value) for value in values}
    return np.sort(np.concatenate([np.asarray(index, dtype=float), sorted(added)]))


def refine(models, misses):
    """Training points at quarter steps around a published miss, and a published point in the
    middle of every interval, in slew and in load, that holds an off-grid miss."""
    changed = False
    for model in models:
        for group in model.arc_groups:
            mine = [r for r in misses if (r.cell, r.pin, r.related) == (model.cell.full_name, group.output, group.pin)]
            for record in mine:
                if record.kind == "published":
                    changed |= add_lines(group.extra_slews, group.slews, record.slew)
                    changed |= add_lines(group.extra_loads, group.loads, record.load)

            off = [r for r in mine if r.kind == "off_grid"]
            if off:
                group.slews = grown(group.slews, [r.slew for r in off])
                group.loads = grown(group.loads, [r.load for r in off])
                changed = True
        for group in model.three_state_groups:
            mine = [r for r in misses if (r.cell, r.pin, r.related) == (model.cell.full_name, group.output, group.pin)]
            for record in mine:
                if record.kind == "published":
                    changed |= add_lines(group.extra_slews, group.slews, record.slew)
                    if not np.isnan(record.load):
                        changed |= add_lines(group.extra_loads, group.loads, record.load)
            off = [r for r in mine if r.kind == "off_grid"]
            if off:
                # a disable delay's miss has no load, and adds a published slew only
                group.slews = grown(group.slews, [r.slew for r in off])
                group.loads = grown(group.loads, [r.load for r in off if not np.isnan(r.load)])
                changed = True
        for group in model.hidden_groups:
            for record in misses:
                if (record.cell, record.pin, record.related) == (model.cell.full_name, group.pin, ""):
                    changed |= add_lines(group.extra_slews, group.slews, record.slew)
    return changed


# the corner

def left_out_arcs(models, misses):
    """Mark each three-state disable arc with a miss as left out; {(cell, arc): (worst ratio, records)}."""
    out = {}
    for model in models:
        for group in model.three_state_groups:
            found = [r for r in misses if r.timing_type == "three_state_disable"
                     and (r.cell, r.pin, r.related) == (model.cell.full_name, group.output, group.pin)]
            if found:
                group.disable_kept = False
                out[(model.cell.full_name, group.disable_arc)] = (
                    max(r.ratio for r in found), found)
    return out


def write_corner(spec, corner_name, build, netlists):
    """Write the Liberty file and notes again from the stored measurements, with no simulation."""
    models, store = stored.written_models(spec, corner_name, build, netlists)
    corner = spec.corner(corner_name)
    return liberty.write_library(spec, corner, models, store, Path(build) / "lib" / corner.name)


def settle_doublings(models, store):
    """Points that settled only after their settle time was doubled, by kind and number of doublings."""
    counts = {}
    for model in models:
        for point in model.points() + model.history:
            doublings = int(store.get(point.key(), {}).get("settle_doublings", 0))
            if doublings:
                key = f"{point.kind} x{2 ** doublings}"
                counts[key] = counts.get(key, 0) + 1
    return dict(sorted(counts.items()))


def history_runs(models, pool, store, label):
    """Each state once more after the opposite edge, from the settle time that its partner needed."""
    characterisers = {model.cell.name: model.characteriser for model in models}
    points = [point for model in models for point in model.history]
    extensions = {}
    for point in points:
        partner = store.get(point.operating().key())
        if partner is None:
            raise FlowError(f"{point.label()} at {point.slew:g}, {point.load:g}: the run from the operating "
                            "point at the same point is not among the measurements")
        extensions[point.key()] = int(partner["settle_doublings"])
    measure_module.measure(pool, characterisers, points, store, label=label, extensions=extensions)
    return points


def library_checks(spec, corner, path, notes_path, build, models, store, records):
    """Why a written library may not take the place of the last good one: validation misses
    among its cells and the error findings of the QA rules, which also re-check every note.
    The rules get the run's models and measurements as they are held here."""
    problems = [f"validation: {r.cell} {r.related}->{r.pin} {r.table} at {r.where()} "
                f"is {r.ratio:.2f} of its bound" for r in records if not r.ok]
    report = stored.report_folder(build, corner.name)
    findings = qa.check(spec, path, notes_path, models, store, "the measurements of this run")
    qa.write(findings, report / "findings.csv")
    for finding in findings:
        if finding.severity == "error":
            problems.append(f"{finding.rule}: {finding.cell} {finding.pin}"
                            + (f" from {finding.related}" if finding.related else "")
                            + f" {finding.edge}, {finding.detail}")
    return problems


def set_aside(unchecked, failed):
    """Rename the files of a run that failed, so the last good library stays where it was;
    whether there was a library to rename."""
    moved = False
    for source, target in zip(unchecked, failed):
        if source.is_file():
            source.replace(target)
            moved = moved or source.suffix == ".lib"
    return moved


def run_corner(spec, corner_name, names, build, pool, netlists):
    """Characterise, write and validate one corner.

    Every library of the run is written under an unchecked name. It takes the place of the last
    good library only when validation and the QA rules pass. Otherwise it is renamed to the
    failed name beside the good one, which stays as it was.
    """
    corner = spec.corner(corner_name)
    build = Path(build)
    folder = build / "lib" / corner.name
    final = liberty.library_paths(folder, corner.name)
    unchecked = liberty.library_paths(folder, corner.name, "unchecked")
    failed = liberty.library_paths(folder, corner.name, "failed")

    # unchecked files left by a run that was stopped
    for path in unchecked:
        path.unlink(missing_ok=True)

    try:
        summary, models, store, problems = checked_corner(spec, corner, names, build, pool, netlists, unchecked)
    except BaseException as error:
        # a stop by a signal or Ctrl-C is no failed library, so nothing of this run is kept
        if isinstance(error, (Interrupted, KeyboardInterrupt)):
            for path in unchecked:
                path.unlink(missing_ok=True)
            error.add_note(f"no library of {corner.name} was written")
        elif set_aside(unchecked, failed):
            error.add_note(f"the library that this run wrote is {failed[0]}")
        error.add_note(f"{final[0]} is left as it was" if final[0].is_file() else f"{final[0]} was never written")
        raise

    # a library and its notes move together, so a stop waits until both have moved
    try:
        with signals_held():
            if problems:
                summary["library"] = ""
                summary["set_aside"] = str(failed[0]) if set_aside(unchecked, failed) else ""
                summary["last_good"] = str(final[0]) if final[0].is_file() else ""
            else:
                for source, target in zip(unchecked, final):
                    source.replace(target)
                for stale in failed:
                    stale.unlink(missing_ok=True)
                summary["library"] = str(final[0])
            summary["problems"] = problems
            (stored.report_folder(build, corner.name) / "summary.json").write_text(json.dumps(summary, indent=2))
    except Interrupted as error:
        error.add_note(f"the stop came as the checked library of {corner.name} was put in its place, which was "
                       f"finished first: {summary['library'] or summary['set_aside'] or 'nothing was moved'}")
        raise
    return summary, models, store


def checked_corner(spec, corner, names, build, pool, netlists, unchecked):
    models = stored.build_models(spec, corner, names, netlists, build)
    characterisers = {model.cell.name: model.characteriser for model in models}
    store = {}
    rounds = int(spec.simulation["refine_rounds"])
    report = stored.report_folder(build, corner.name)
    report.mkdir(parents=True, exist_ok=True)
    folder = unchecked[0].parent
    history = []

    for round_number in range(rounds + 1):
        points = [point for model in models for point in model.points()]
        measure_module.measure(pool, characterisers, points, store, label=f"{corner.name} round {round_number}")
        path, notes_path, _ = liberty.write_library(spec, corner, models, store, folder, "unchecked")
        records = validate.validate(path, spec.header, models, store, corner.vdd)
        misses = [r for r in records if not r.ok]
        history.append({"round": round_number, "records": len(records), "misses": len(misses)})
        if not misses or round_number == rounds:
            break
        if not refine(models, misses):
            break

    # history runs change no table, so they run once after the last round
    checked = history_runs(models, pool, store, f"{corner.name} history")

    # a disable arc that misses is left out alone, since no timed path runs through it; any
    # other miss leaves its cell out
    arcs = left_out_arcs(models, misses)
    misses = [r for r in misses if r.timing_type != "three_state_disable"]
    left_out = sorted({r.cell for r in misses})
    kept = [model for model in models if model.cell.full_name not in left_out]
    if (left_out or arcs) and kept:
        path, notes_path, _ = liberty.write_library(spec, corner, kept, store, folder, "unchecked")
        records = validate.validate(path, spec.header, kept, store, corner.vdd)
    elif left_out:
        records = []
    validate.write_records(records, report / "validation.csv")
    with open(report / "left_out.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cell", "arc", "corner", "worst_ratio", "table", "slew", "load", "table_value", "direct"])
        parts = [(cell, "", [r for r in misses if r.cell == cell]) for cell in left_out]
        parts += [(cell, arc, found) for (cell, arc), (_, found) in sorted(arcs.items())]
        for cell, arc, found in parts:
            record = max(found, key=lambda r: r.ratio)
            out.writerow([cell, arc, corner.name, f"{record.ratio:.3f}", record.table, f"{record.slew:.6g}",
                          f"{record.load:.6g}", f"{record.table_value:.6g}", f"{record.direct:.6g}"])
    stored.save_store(store, report / "measurements.json")
    stored.save_grids(models, report / "grids.json")
    doublings = settle_doublings(models, store)
    worst_miss = {cell: max(r.ratio for r in misses if r.cell == cell) for cell in left_out}
    summary = {"corner": corner.name, "cells": [m.cell.full_name for m in models], "left_out": left_out,
               "left_out_ratio": worst_miss,
               "left_out_arcs": [{"cell": cell, "arc": arc, "ratio": ratio} for (cell, arc), (ratio, _) in
                                 sorted(arcs.items())],
               "rounds": history, "runs": len(store), "history_points": len(checked),
               "settle_doublings": doublings,
               "worst": {f"{family}/{kind}": {"ratio": r.ratio, "table": r.table, "cell": r.cell,
                                              "related_pin": r.related, "slew": r.slew, "load": r.load,
                                              "table_value": r.table_value, "direct": r.direct}
                         for (family, kind), r in validate.worst(records).items()}}
    (report / "summary.json").write_text(json.dumps(summary, indent=2))

    if not kept:
        return summary, models, store, ["every cell missed validation, so no library was written"]
    problems = library_checks(spec, corner, path, notes_path, build, kept, store, records)
    return summary, models, store, problems
