"""Cell models of a corner, and a run's measurements and grids as its report folder keeps them."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as logic
from . import fit, section
from .characterise import (Characteriser, capacitance_points, history_points, leakage_points,
                           output_capacitance_points, sum_points)


class StoredError(Exception):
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
    sums: list = field(default_factory=list)
    three_state_groups: list = field(default_factory=list)

    def direct_points(self):
        """The points that validation compares the written tables with."""
        out = []
        for group in self.arc_groups + self.three_state_groups:
            out += group.published_points() + group.off_grid_points()
        for group in self.hidden_groups:
            out += group.published_points()
        return out + self.sums

    def points(self):
        out = []
        for group in self.arc_groups + self.three_state_groups:
            out += group.training_points() + group.published_points() + group.off_grid_points()
        for group in self.hidden_groups:
            out += group.training_points() + group.published_points()
        return out + self.sums + self.capacitance + self.leakage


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
            capacitance_points(cell, events, spec.simulation["capacitance_slew"], loads[0])
            + output_capacitance_points(cell, spec.simulation["capacitance_slew"]),
            leakage_points(cell),
            history_points(cell, events, slews, loads),
            sum_points(cell, events, slews, loads),
            fit.three_state_groups(cell, events, slews, loads)))

    # the cut reads the netlist of every cell in the spec, so the named cells are checked first
    if build is not None:
        library = cut_library(spec, corner, netlists, build).resolve()
        for model in models:
            model.characteriser.library = library
    return models


def report_folder(build, corner_name):
    return Path(build) / "report" / corner_name


# measurements

def save_store(store, path):
    rows = [{"key": list(key), "values": {k: (bool(v) if isinstance(v, (bool, np.bool_)) else float(v))
                                          for k, v in values.items()}}
            for key, values in store.items()]
    Path(path).write_text(json.dumps(rows, default=str))


def load_store(path):
    path = Path(path)
    if not path.is_file():
        raise StoredError(f"measurements {path} are missing; run gapel run first")
    store = {}
    try:
        for row in json.loads(path.read_text()):
            key = row["key"]
            if key[0] == "leakage":
                key = (key[0], key[1], tuple(tuple(pair) for pair in key[2]))
            elif key[0] == "sum":
                key = tuple(key[:4]) + (float(key[4]), float(key[5]),
                                        tuple((str(output), float(load)) for output, load in key[6]))
            else:
                key = tuple(key[:4]) + (float(key[4]), float(key[5]))
            store[key] = row["values"]
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise StoredError(f"{path}: cannot read the measurements: {error}") from error
    return store


# grids

def save_grids(models, path):
    """Published index and refinement lines of every group, so a written file can be made again."""
    rows = []
    for model in models:
        for group in model.arc_groups:
            rows.append({"cell": model.cell.name, "kind": "arc", "pin": group.pin, "output": group.output,
                         "slews": list(map(float, group.slews)), "loads": list(map(float, group.loads)),
                         "extra_slews": list(map(float, group.extra_slews)),
                         "extra_loads": list(map(float, group.extra_loads))})
        for group in model.three_state_groups:
            rows.append({"cell": model.cell.name, "kind": "three_state", "pin": group.pin, "output": group.output,
                         "slews": list(map(float, group.slews)), "loads": list(map(float, group.loads)),
                         "extra_slews": list(map(float, group.extra_slews)),
                         "extra_loads": list(map(float, group.extra_loads)), "disable_kept": group.disable_kept})
        for group in model.hidden_groups:
            rows.append({"cell": model.cell.name, "kind": "hidden", "pin": group.pin, "output": "",
                         "slews": list(map(float, group.slews)), "extra_slews": list(map(float, group.extra_slews))})
    Path(path).write_text(json.dumps(rows, indent=1))


def restore_grids(models, path):
    path = Path(path)
    if not path.is_file():
        raise StoredError(f"grids {path} are missing; run gapel run first")
    try:
        rows = {(row["cell"], row["kind"], row["pin"], row["output"]): row for row in json.loads(path.read_text())}
    except (ValueError, KeyError, TypeError) as error:
        raise StoredError(f"{path}: cannot read the grids: {error}") from error
    for model in models:
        groups = [("arc", group.pin, group.output, group) for group in model.arc_groups]
        groups += [("three_state", group.pin, group.output, group) for group in model.three_state_groups]
        groups += [("hidden", group.pin, "", group) for group in model.hidden_groups]
        for kind, pin, output, group in groups:
            row = rows.get((model.cell.name, kind, pin, output))
            if row is None:
                raise StoredError(f"{path}: no grid for {model.cell.name} {kind} {pin} {output}".rstrip())
            try:
                group.slews = np.asarray(row["slews"], dtype=float)
                group.extra_slews = list(row["extra_slews"])
                if kind in ("arc", "three_state"):
                    group.loads = np.asarray(row["loads"], dtype=float)
                    group.extra_loads = list(row["extra_loads"])
                if kind == "three_state":
                    if not isinstance(row["disable_kept"], bool):
                        raise TypeError(f"disable_kept is {row['disable_kept']!r}, not true or false")
                    group.disable_kept = row["disable_kept"]
            except (ValueError, KeyError, TypeError) as error:
                raise StoredError(f"{path}: cannot read the grid of {model.cell.name} {kind} {pin} "
                                  f"{output}: {error}".replace("  ", " ")) from error


# the last run of a corner

def mark_left_out_arcs(models, build, corner_name):
    """Mark the disable arcs that the last run of the corner left out, from its summary, which
    only models with three-state outputs need."""
    if not any(model.three_state_groups for model in models):
        return
    path = report_folder(build, corner_name) / "summary.json"
    if not path.is_file():
        raise StoredError(f"summary {path} is missing; run gapel run first")
    try:
        arcs = {(row["cell"], row["arc"]) for row in json.loads(path.read_text())["left_out_arcs"]}
    except (ValueError, KeyError, TypeError) as error:
        raise StoredError(f"{path}: cannot read the arcs left out: {error}") from error
    for model in models:
        for group in model.three_state_groups:
            if (model.cell.full_name, group.disable_arc) in arcs:
                group.disable_kept = False


def written_models(spec, corner_name, build, netlists):
    """The models of the cells that the last gapel run wrote, with its grids and measurements."""
    report = report_folder(build, corner_name)
    summary_path = report / "summary.json"
    if not summary_path.is_file():
        raise StoredError(f"summary {summary_path} is missing; run gapel run first")
    try:
        summary = json.loads(summary_path.read_text())
        names = [full[len(spec.prefix):] for full in summary["cells"] if full not in summary["left_out"]]
    except (ValueError, KeyError, TypeError) as error:
        raise StoredError(f"{summary_path}: cannot read the summary: {error}") from error
    models = build_models(spec, spec.corner(corner_name), names, netlists, build)
    restore_grids(models, report / "grids.json")
    return models, load_store(report / "measurements.json")
