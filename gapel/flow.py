"""One corner from netlists to a validated Liberty file."""

import csv
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as logic
from . import characterise as measure_module
from . import fit, liberty, section, validate
from .characterise import Characteriser, capacitance_points, history_points, leakage_points


class FlowError(Exception):
    pass


@dataclass
class CellModel:
    cell: logic.Cell
    characteriser: Characteriser
    events: list
    arc_groups: list
    hidden_groups: list
    capacitance: list
    leakage: list
    history: list

    def direct_points(self):
        """The points that validation compares the written tables with."""
        out = []
        for group in self.arc_groups:
            out += group.published_points() + group.off_grid_points()
        for group in self.hidden_groups:
            out += group.published_points()
        return out

    def points(self):
        out = []
        for group in self.arc_groups:
            out += group.training_points() + group.published_points() + group.off_grid_points()
        for group in self.hidden_groups:
            out += group.training_points() + group.published_points()
        return out + self.capacitance + self.leakage


def cut_library(spec, corner, netlists, build):
    """The corner's process section cut for the netlists of every cell in the spec, under build/models."""
    return section.write_cut(spec.models, corner.process, section.spec_netlists(spec, netlists),
                             Path(build) / "models")


def build_models(spec, corner, names, netlists, build=None):
    """Models of the cells; their decks load the cut section under build, or the kit's library without one."""
    models = []
    for name in names:
        cell = logic.cell_from_spec(spec, name)
        netlist = Path(netlists) / f"{cell.full_name}.spice"
        characteriser = Characteriser(spec, corner, cell, netlist)
        events = logic.enumerate_events(cell)
        slews = spec.slew_index(name)
        loads = spec.load_index(name)
        models.append(CellModel(
            cell, characteriser, events,
            fit.arc_groups(cell, events, slews, loads),
            fit.hidden_groups(cell, events, slews, loads[0]),
            capacitance_points(cell, events, spec.simulation["capacitance_slew"], loads[0]),
            leakage_points(cell),
            history_points(cell, events, slews, loads)))

    # the cut reads the netlist of every cell in the spec, so the named cells are checked first
    if build is not None:
        library = cut_library(spec, corner, netlists, build).resolve()
        for model in models:
            model.characteriser.library = library
    return models


def take_written_index(models, path):
    """Give each group the index written in the file, which refinement may have grown."""
    tables = liberty.tables(liberty.read(path), path)
    for model in models:
        name = model.cell.full_name
        for group in model.arc_groups:
            table = validate.find_table(tables, name, group.output, group.pin, "timing", "cell_rise")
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
    return float(np.exp((logs[0] + logs[1]) / 2))


def add_lines(extra, index, value):
    """Training lines a quarter step either side of value; whether any was new."""
    added = False
    for line in quarter_steps(index, value):
        if not np.any(np.isclose(extra, line)):
            extra.append(line)
            added = True
    return added


def refine(models, misses):
    """Training points at quarter steps around a published miss; a published point for an off-grid one."""
    changed = False
    for model in models:
        for group in model.arc_groups:
            mine = [r for r in misses if (r.cell, r.pin, r.related) == (model.cell.full_name, group.output, group.pin)]
            for record in mine:
                if record.kind == "published":
                    changed |= add_lines(group.extra_slews, group.slews, record.slew)
                    changed |= add_lines(group.extra_loads, group.loads, record.load)

            # one published point a round, in the interval of the worst off-grid miss
            off = [r for r in mine if r.kind == "off_grid"]
            if off:
                record = max(off, key=lambda r: r.ratio)
                slew, load = midpoint(group.slews, record.slew), midpoint(group.loads, record.load)
                group.slews = np.sort(np.append(group.slews, slew))
                group.loads = np.sort(np.append(group.loads, load))
                changed = True
        for group in model.hidden_groups:
            for record in misses:
                if (record.cell, record.pin, record.related) == (model.cell.full_name, group.pin, ""):
                    changed |= add_lines(group.extra_slews, group.slews, record.slew)
    return changed


# the corner

def save_store(store, path):
    rows = [{"key": list(key), "values": {k: (bool(v) if isinstance(v, (bool, np.bool_)) else float(v))
                                          for k, v in values.items()}}
            for key, values in store.items()]
    Path(path).write_text(json.dumps(rows, default=str))


def load_store(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"measurements {path} are missing; run gapel run first")
    store = {}
    for row in json.loads(path.read_text()):
        key = row["key"]
        if key[0] == "leakage":
            key = (key[0], key[1], tuple(tuple(pair) for pair in key[2]))
        else:
            key = tuple(key[:4]) + (float(key[4]), float(key[5]))
        store[key] = row["values"]
    return store


def save_grids(models, path):
    """Published index and refinement lines of every group, so a written file can be made again."""
    rows = []
    for model in models:
        for group in model.arc_groups:
            rows.append({"cell": model.cell.name, "kind": "arc", "pin": group.pin, "output": group.output,
                         "slews": list(map(float, group.slews)), "loads": list(map(float, group.loads)),
                         "extra_slews": list(map(float, group.extra_slews)),
                         "extra_loads": list(map(float, group.extra_loads))})
        for group in model.hidden_groups:
            rows.append({"cell": model.cell.name, "kind": "hidden", "pin": group.pin, "output": "",
                         "slews": list(map(float, group.slews)), "extra_slews": list(map(float, group.extra_slews))})
    Path(path).write_text(json.dumps(rows, indent=1))


def restore_grids(models, path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"grids {path} are missing; run gapel run first")
    try:
        rows = {(row["cell"], row["kind"], row["pin"], row["output"]): row for row in json.loads(path.read_text())}
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: cannot read the grids: {error}") from error
    for model in models:
        groups = [("arc", group.pin, group.output, group) for group in model.arc_groups]
        groups += [("hidden", group.pin, "", group) for group in model.hidden_groups]
        for kind, pin, output, group in groups:
            row = rows.get((model.cell.name, kind, pin, output))
            if row is None:
                raise FlowError(f"{path}: no grid for {model.cell.name} {kind} {pin} {output}".rstrip())
            group.slews = np.asarray(row["slews"], dtype=float)
            group.extra_slews = list(row["extra_slews"])
            if kind == "arc":
                group.loads = np.asarray(row["loads"], dtype=float)
                group.extra_loads = list(row["extra_loads"])


def written_models(spec, corner_name, build, netlists):
    """The models of the cells that the last gapel run wrote, with its grids and measurements."""
    report = Path(build) / "report" / corner_name
    summary_path = report / "summary.json"
    if not summary_path.is_file():
        raise FlowError(f"summary {summary_path} is missing; run gapel run first")
    summary = json.loads(summary_path.read_text())
    names = [full[len(spec.prefix):] for full in summary["cells"] if full not in summary["left_out"]]
    models = build_models(spec, spec.corner(corner_name), names, netlists, build)
    restore_grids(models, report / "grids.json")
    return models, load_store(report / "measurements.json")


def write_corner(spec, corner_name, build, netlists):
    """Write the Liberty file and notes again from the stored measurements, with no simulation."""
    models, store = written_models(spec, corner_name, build, netlists)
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


def library_checks(spec, corner, path, notes_path, build, netlists, records):
    """Why a written library may not take the place of the last good one: validation misses
    among its cells and the error findings of the QA rules, which also re-check every note."""
    from . import qa   # qa reads the stored run through this module, so it is imported late

    problems = [f"validation: {r.cell} {r.related}->{r.pin} {r.table} at {r.slew:.4g} ns, {r.load:.4g} pF "
                f"is {r.ratio:.2f} of its bound" for r in records if not r.ok]
    findings = qa.check(spec, corner.name, path, notes_path, build, netlists)
    report = Path(build) / "report" / corner.name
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
        if not isinstance(error, Exception):
            for path in unchecked:
                path.unlink(missing_ok=True)
            error.add_note(f"no library of {corner.name} was written")
        elif set_aside(unchecked, failed):
            error.add_note(f"the library that this run wrote is {failed[0]}")
        error.add_note(f"{final[0]} is left as it was" if final[0].is_file() else f"{final[0]} was never written")
        raise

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
    (build / "report" / corner.name / "summary.json").write_text(json.dumps(summary, indent=2))
    return summary, models, store


def checked_corner(spec, corner, names, build, pool, netlists, unchecked):
    models = build_models(spec, corner, names, netlists, build)
    characterisers = {model.cell.name: model.characteriser for model in models}
    store = {}
    rounds = int(spec.simulation["refine_rounds"])
    report = build / "report" / corner.name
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

    left_out = sorted({r.cell for r in misses})
    kept = [model for model in models if model.cell.full_name not in left_out]
    if left_out and kept:
        path, notes_path, _ = liberty.write_library(spec, corner, kept, store, folder, "unchecked")
        records = validate.validate(path, spec.header, kept, store, corner.vdd)
    elif left_out:
        records = []
    validate.write_records(records, report / "validation.csv")
    with open(report / "left_out.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cell", "corner", "worst_ratio", "table", "slew", "load", "table_value", "direct"])
        for cell in left_out:
            record = max((r for r in misses if r.cell == cell), key=lambda r: r.ratio)
            out.writerow([cell, corner.name, f"{record.ratio:.3f}", record.table, f"{record.slew:.6g}",
                          f"{record.load:.6g}", f"{record.table_value:.6g}", f"{record.direct:.6g}"])
    save_store(store, report / "measurements.json")
    save_grids(models, report / "grids.json")
    doublings = settle_doublings(models, store)
    worst_miss = {cell: max(r.ratio for r in misses if r.cell == cell) for cell in left_out}
    summary = {"corner": corner.name, "cells": [m.cell.full_name for m in models], "left_out": left_out,
               "left_out_ratio": worst_miss,
               "rounds": history, "runs": len(store), "history_points": len(checked),
               "settle_doublings": doublings,
               "worst": {f"{family}/{kind}": {"ratio": r.ratio, "table": r.table, "cell": r.cell,
                                              "related_pin": r.related, "slew": r.slew, "load": r.load,
                                              "table_value": r.table_value, "direct": r.direct}
                         for (family, kind), r in validate.worst(records).items()}}
    (report / "summary.json").write_text(json.dumps(summary, indent=2))

    if not kept:
        return summary, models, store, ["every cell missed validation, so no library was written"]
    problems = library_checks(spec, corner, path, notes_path, build, netlists, records)
    return summary, models, store, problems
