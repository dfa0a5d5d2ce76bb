"""One corner from netlists to a validated Liberty file."""

import csv
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as logic
from . import characterise as measure_module
from . import fit, liberty, validate
from .characterise import Characteriser, capacitance_points, leakage_points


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


def build_models(spec, corner, names, netlists):
    models = []
    for name in names:
        cell = logic.cell_from_spec(spec, name)
        netlist = Path(netlists) / f"{cell.full_name}.spice"
        characteriser = Characteriser(spec, corner, cell, netlist)
        events = logic.enumerate_events(cell)
        slews = spec.slew_index()
        loads = spec.load_index(name)
        models.append(CellModel(
            cell, characteriser, events,
            fit.arc_groups(cell, events, slews, loads),
            fit.hidden_groups(cell, events, slews, loads[0]),
            capacitance_points(cell, events, spec.simulation["capacitance_slew"], loads[0]),
            leakage_points(cell)))
    return models


def take_written_index(models, path):
    """Give each group the index written in the file, which refinement may have grown."""
    tables = liberty.tables(liberty.read(path))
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


# pin capacitance and leakage

def capacitances(model, store):
    out = {}
    for point in model.capacitance:
        measured = store[point.key()]
        entry = out.setdefault(point.event.pin, {"rise": [], "fall": []})
        entry["rise"].append(measured["cap_rise"])
        entry["fall"].append(measured["cap_fall"])
    return {pin: {"rise_capacitance": max(v["rise"]), "fall_capacitance": max(v["fall"]),
                  "capacitance": max(max(v["rise"]), max(v["fall"]))} for pin, v in out.items()}


def state_text(state):
    return "&".join(("" if value else "!") + pin for pin, value in state)


# negative entries

def classify(entry, supply, load, vdd, output_rises, c_in, output_pin=True):
    """Reason for a negative entry, from the measured supply energy (library units)."""
    if entry >= 0:
        return ""
    beyond_load = supply - (load * vdd ** 2 if output_rises else 0.0)
    if output_pin and not output_rises and beyond_load >= 0:
        return "split"
    if beyond_load < 0 and beyond_load >= -c_in * vdd ** 2:
        return "gate return"
    return "none"


@dataclass
class Note:
    cell: str
    pin: str
    related: str
    table: str
    slew: float
    load: float
    entry: float
    supply: float
    c_in: float
    reason: str


NOTE_FIELDS = ["cell", "pin", "related_pin", "table", "slew", "load", "entry_fJ", "supply_fJ", "c_in_fF", "reason"]


def write_notes(notes, path, energy_unit, cap_unit):
    to_fj = energy_unit / 1e-15
    to_ff = cap_unit / 1e-15
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(NOTE_FIELDS)
        for n in notes:
            writer.writerow([n.cell, n.pin, n.related, n.table, liberty.number(n.slew),
                             "" if np.isnan(n.load) else liberty.number(n.load), f"{n.entry * to_fj:.4f}",
                             f"{n.supply * to_fj:.4f}", f"{n.c_in * to_ff:.4f}", n.reason])


# Liberty text of one cell

def cell_lines(model, store, writer, vdd, notes):
    cell = model.cell
    caps = capacitances(model, store)
    leakage = {point.state: store[point.key()]["leakage"] for point in model.leakage}
    lines = [f'cell ("{cell.full_name}") {{', f"    area : {liberty.number(cell.area)};",
             f"    cell_leakage_power : {liberty.number(float(np.mean(list(leakage.values()))))};"]
    for state, value in leakage.items():
        lines += ["    leakage_power () {", f"        value : {liberty.number(value)};",
                  f'        when : "{state_text(state)}";', "    }"]
    lines += ["    " + line for line in liberty.pg_pins()]

    for pin in cell.inputs:
        pin_caps = caps[pin]
        lines += [f'    pin ("{pin}") {{', '        direction : "input";',
                  f"        max_transition : {liberty.number(float(model.characteriser.spec.slew_index()[-1]))};",
                  f"        capacitance : {liberty.number(pin_caps['capacitance'])};",
                  f"        rise_capacitance : {liberty.number(pin_caps['rise_capacitance'])};",
                  f"        fall_capacitance : {liberty.number(pin_caps['fall_capacitance'])};",
                  '        related_ground_pin : "VGND";', '        related_power_pin : "VPWR";']
        for group in model.hidden_groups:
            if group.pin != pin:
                continue
            tables = group.tables(store)
            direct = group.direct_tables(store)
            lines.append("        internal_power () {")
            when = fit.when(cell, group)
            if when:
                lines.append(f'            when : "{when}";')
            for name, c_in, in_rises in (("rise_power", pin_caps["rise_capacitance"], True),
                                         ("fall_power", pin_caps["fall_capacitance"], False)):
                table = liberty.Table(group.slews, None, tables[name])
                lines += writer.table(name, "power_inputs", table, 12)
                for i, slew in enumerate(group.slews):
                    reason = classify(tables[name][i], direct[name][i], 0.0, vdd, False, c_in,
                                      output_pin=False)
                    if reason:
                        notes.append(Note(cell.full_name, pin, "", name, slew, float("nan"),
                                          tables[name][i], direct[name][i], c_in, reason))
            lines.append("        }")
        lines.append("    }")

    for out in cell.outputs:
        # the characterised range is the limit
        largest = max(float(group.loads[-1]) for group in model.arc_groups if group.output == out)
        lines += [f'    pin ("{out}") {{', '        direction : "output";',
                  f"        max_capacitance : {liberty.number(largest)};",
                  f'        function : "{liberty.liberty_function(model.characteriser.spec.cells[cell.name]["function"][out])}";',
                  '        related_ground_pin : "VGND";', '        related_power_pin : "VPWR";']
        for group in model.arc_groups:
            if group.output != out:
                continue
            tables = group.tables(store, vdd)
            direct = group.direct_tables(store, vdd)
            lines += ["        internal_power () {", f'            related_pin : "{group.pin}";']
            when = fit.when(cell, group)
            if when:
                lines.append(f'            when : "{when}";')
            for name in ("rise_power", "fall_power"):
                rises = name == "rise_power"
                table = liberty.Table(group.slews, group.loads, tables[name])
                lines += writer.table(name, "power_outputs", table, 12)
                # the input edge that makes this output edge; either edge for a non-unate arc
                if group.sense == "non_unate":
                    c_in = caps[group.pin]["capacitance"]
                else:
                    input_rises = rises == (group.sense == "positive_unate")
                    c_in = caps[group.pin]["rise_capacitance" if input_rises else "fall_capacitance"]
                supply = direct[f"{'rise' if rises else 'fall'}_supply"]
                for i, slew in enumerate(group.slews):
                    for j, load in enumerate(group.loads):
                        reason = classify(tables[name][i, j], supply[i, j], load, vdd, rises, c_in)
                        if reason:
                            notes.append(Note(cell.full_name, out, group.pin, name, slew, load,
                                              tables[name][i, j], supply[i, j], c_in, reason))
            lines.append("        }")
            lines += ["        timing () {", f'            related_pin : "{group.pin}";',
                      f'            timing_sense : "{group.sense}";', '            timing_type : "combinational";']
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = liberty.Table(group.slews, group.loads, tables[name])
                lines += writer.table(name, "delay", table, 12)
            lines.append("        }")
        lines.append("    }")
    lines.append("}")
    return lines


def write_library(spec, corner, models, store, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"gapel_{corner.name}"
    writer = liberty.Writer(name, spec.header, corner)
    notes = []
    for model in models:
        writer.add_cell(cell_lines(model, store, writer, corner.vdd, notes))
    path = folder / f"{name}.lib"
    notes_path = folder / f"{name}.notes.csv"
    text = writer.text()
    # write beside and rename, so a failure leaves the last whole file in place
    partial = folder / f".{name}.lib.partial"
    partial.write_text(text)
    partial_notes = folder / f".{name}.notes.partial"
    write_notes(notes, partial_notes, spec.header.energy_unit, spec.header.cap_unit)
    partial.replace(path)
    partial_notes.replace(notes_path)
    return path, notes_path, notes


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


def settle_doublings(models, store):
    """Points that settled only after their settle time was doubled, by kind and number of doublings."""
    counts = {}
    for model in models:
        for point in model.points():
            doublings = int(store.get(point.key(), {}).get("settle_doublings", 0))
            if doublings:
                key = f"{point.kind} x{2 ** doublings}"
                counts[key] = counts.get(key, 0) + 1
    return dict(sorted(counts.items()))


def run_corner(spec, corner_name, names, build, pool, netlists):
    corner = spec.corner(corner_name)
    build = Path(build)
    models = build_models(spec, corner, names, netlists)
    characterisers = {model.cell.name: model.characteriser for model in models}
    store = {}
    rounds = int(spec.simulation["refine_rounds"])
    report = build / "report" / corner.name
    report.mkdir(parents=True, exist_ok=True)
    history = []

    for round_number in range(rounds + 1):
        points = [point for model in models for point in model.points()]
        measure_module.measure(pool, characterisers, points, store, label=f"{corner.name} round {round_number}")
        path, notes_path, _ = write_library(spec, corner, models, store, build / "lib" / corner.name)
        records = validate.validate(path, spec.header, models, store, corner.vdd)
        misses = [r for r in records if not r.ok]
        history.append({"round": round_number, "records": len(records), "misses": len(misses)})
        if not misses or round_number == rounds:
            break
        if not refine(models, misses):
            break

    left_out = sorted({r.cell for r in misses})
    if left_out:
        kept = [model for model in models if model.cell.full_name not in left_out]
        if kept:
            path, notes_path, _ = write_library(spec, corner, kept, store, build / "lib" / corner.name)
            records = validate.validate(path, spec.header, kept, store, corner.vdd)
        else:
            path.unlink()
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
    doublings = settle_doublings(models, store)
    worst_miss = {cell: max(r.ratio for r in misses if r.cell == cell) for cell in left_out}
    summary = {"corner": corner.name, "cells": [m.cell.full_name for m in models], "left_out": left_out,
               "left_out_ratio": worst_miss,
               "rounds": history, "runs": len(store), "settle_doublings": doublings,
               "worst": {f"{family}/{kind}": {"ratio": r.ratio, "table": r.table, "cell": r.cell,
                                              "related_pin": r.related, "slew": r.slew, "load": r.load,
                                              "table_value": r.table_value, "direct": r.direct}
                         for (family, kind), r in validate.worst(records).items()}}
    (report / "summary.json").write_text(json.dumps(summary, indent=2))
    return summary, models, store
