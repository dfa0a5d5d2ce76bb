"""Validation of a written Liberty file against direct ngspice runs."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty
from .characterise import MeasurementError, off_grid, off_grid_pairs

ENERGY_PCT = 3.0
ENERGY_FLOOR_J = 0.5e-15
TIMING_PCT = 5.0
TIMING_FLOOR_S = 2e-12


class ValidationError(Exception):
    pass


def bound(direct, percent, floor):
    return max(abs(direct) * percent / 100.0, floor)


def within(table_value, direct, percent, floor):
    """Whether a table value lies within the larger of percent of the direct value and floor."""
    for value in (table_value, direct):
        if value is None or not np.isfinite(value):
            raise ValidationError(f"cannot compare a missing or non-finite value ({table_value}, {direct})")
    return abs(table_value - direct) <= bound(direct, percent, floor)


@dataclass
class Record:
    cell: str
    pin: str
    related: str
    table: str
    kind: str           # published or off_grid
    slew: float
    load: float
    table_value: float
    direct: float
    bound: float
    other_load: float = float("nan")    # the second output's load of a sum record
    timing_type: str = ""               # of a timing table that is no combinational arc
    when: str = ""                      # of a power table of a three-state output's state

    def where(self):
        """The point as messages give it, with the second output's load of a sum record."""
        if np.isnan(self.load):
            return f"{self.slew:.4g} ns"
        loads = f"{self.load:.4g} pF" if np.isnan(self.other_load) else f"{self.load:.4g} pF and {self.other_load:.4g} pF"
        return f"{self.slew:.4g} ns, {loads}"

    @property
    def error(self):
        return abs(self.table_value - self.direct)

    @property
    def ratio(self):
        return self.error / self.bound

    @property
    def ok(self):
        return self.error <= self.bound


def limits(header, table):
    if table.endswith("_power"):
        return ENERGY_PCT, ENERGY_FLOOR_J / header.energy_unit
    return TIMING_PCT, TIMING_FLOOR_S / header.time_unit


def find_table(tables, cell, pin, related, kind, name):
    matches = [table for key, table in tables.items() if key[:5] == (cell, pin, related, kind, name)]
    if len(matches) != 1:
        raise ValidationError(f"{cell} {pin} from {related}: expected one {name} table, found {len(matches)}")
    return matches[0]


def snap(values, axis, what):
    """Map index values read back from the file onto the values that were simulated."""
    if values is None or len(values) == 0:
        raise ValidationError(f"{what}: written with no index where one was simulated")
    out = []
    for value in values:
        close = [a for a in axis if np.isclose(a, value, rtol=1e-8, atol=0)]
        if not close:
            raise ValidationError(f"{what}: written index value {value:g} was never simulated")
        out.append(float(close[0]))
    return np.asarray(out)


def external(table, own, name, what):
    """The table with its load index turned into the external load that each point simulated."""
    if table.index_2 is None or len(table.index_2) == 0:
        raise ValidationError(f"{what}: written with no index where one was simulated")
    return liberty.external(table, own, name)


def validate_arc(tables, header, full_name, group, store, vdd, own=None):
    """An arc's tables at the published points and off the grid. own is the output's capacitance
    by edge as the file gives it, which each load index holds on top of the external load."""
    own = own or {"rise": 0.0, "fall": 0.0}
    records = []
    for kind in ("timing", "internal_power"):
        names = (("cell_rise", "cell_fall", "rise_transition", "fall_transition") if kind == "timing"
                 else ("rise_power", "fall_power"))
        for name in names:
            what = f"{full_name} {group.pin}->{group.output} {name}"
            table = external(find_table(tables, full_name, group.output, group.pin, kind, name), own, name, what)
            table.index_1 = snap(table.index_1, group.slews, what)
            table.index_2 = snap(table.index_2, group.loads, what)
            percent, floor = limits(header, name)
            try:
                direct = group.direct_tables(store, vdd, table.index_1, table.index_2, own=own)[name]
            except KeyError as error:
                raise ValidationError(f"{full_name} {group.pin}->{group.output} {name}: no direct run "
                                      f"at a point of the written index") from error
            for i, slew in enumerate(table.index_1):
                for j, load in enumerate(table.index_2):
                    records.append(Record(full_name, group.output, group.pin, name, "published",
                                          slew, load, table.values[i, j], direct[i, j],
                                          bound(direct[i, j], percent, floor)))
            if kind == "timing":
                for slew, load in off_grid_pairs(table.index_1, table.index_2):
                    try:
                        direct = group.direct_tables(store, vdd, [slew], [load], energy=False)[name][0, 0]
                    except KeyError as error:
                        raise ValidationError(f"{full_name} {group.pin}->{group.output}: no direct run "
                                              f"at off-grid point {slew:g}, {load:g}") from error
                    records.append(Record(full_name, group.output, group.pin, name, "off_grid", slew, load,
                                          liberty.bilinear(table, slew, load), direct,
                                          bound(direct, percent, floor)))
    return records


def validate_hidden(tables, header, full_name, group, store):
    records = []
    for name in ("rise_power", "fall_power"):
        table = find_table(tables, full_name, group.pin, "", "internal_power", name)
        table.index_1 = snap(table.index_1, group.slews, f"{full_name} {group.pin} hidden {name}")
        percent, floor = limits(header, name)
        try:
            direct = group.direct_tables(store, table.index_1)[name]
        except KeyError as error:
            raise ValidationError(f"{full_name} {group.pin} hidden {name}: no direct run at a point "
                                  f"of the written index") from error
        for i, slew in enumerate(table.index_1):
            records.append(Record(full_name, group.pin, "", name, "published", slew, float("nan"),
                                  table.values[i], direct[i], bound(direct[i], percent, floor)))
    return records


def entry(table, slew, load, what):
    """The written entry at a published point, which must lie on the table's index."""
    rows = np.flatnonzero(np.isclose(table.index_1, slew, rtol=1e-8, atol=0))
    columns = np.flatnonzero(np.isclose(table.index_2, load, rtol=1e-8, atol=0))
    if len(rows) != 1 or len(columns) != 1:
        raise ValidationError(f"{what}: no written entry at {slew:g}, {load:g}")
    return float(table.values[rows[0], columns[0]])


def validate_sums(tables, header, model, store, vdd, own=None):
    """Energy that the library books for one toggle of a pin against direct runs with every output loaded.

    Each group of the pin weighs by its number of states, as OpenSTA weighs a group by the
    probability of its `when` at equal input probabilities, and both sides are divided by
    twice the number of events that move an output, so each is the mean energy of one edge.
    The check reads each entry at the output's load alone, so an output with a capacitance of its
    own (own gives it by output) is refused.
    """
    records = []
    cell = model.cell
    full_name = cell.full_name
    if model.sums and own is not None:
        for output in cell.booking:
            if any(own(output).values()):
                raise ValidationError(f"{full_name} {output}: the sum check has no place for an output's own "
                                      f"capacitance, which this output has")
    percent, floor = limits(header, "rise_power")
    for pin in sorted({point.event.pin for point in model.sums}, key=cell.inputs.index):
        points = [point for point in model.sums if point.event.pin == pin]
        loads = points[0].loads()
        slew = points[0].slew
        missing = [output for output in cell.booking if output not in loads]
        if missing:
            raise ValidationError(f"{full_name} {pin}: the sum run {points[0].label()} gives "
                                  f"{', '.join(missing)} no load")
        booked_sum = 0.0
        for group in (group for group in model.arc_groups if group.pin == pin):
            what = f"{full_name} {pin}->{group.output} sum check"
            both = sum(entry(find_table(tables, full_name, group.output, pin, "internal_power", name), slew,
                             loads[group.output], what) for name in ("rise_power", "fall_power"))
            booked_sum += len(group.states) * both
        direct_sum = 0.0
        for point in points:
            measure = store.get(point.key())
            if measure is None:
                raise ValidationError(f"{full_name} {pin}: no direct run of {point.label()} with every output loaded")
            try:
                moved = point.moved_load()
            except MeasurementError as error:
                raise ValidationError(f"{full_name} {pin}: {error}") from error
            direct_sum += measure["supply_a"] + measure["supply_b"] - moved * vdd ** 2
        library, direct = booked_sum / (2 * len(points)), direct_sum / (2 * len(points))
        first, second = cell.booking[0], cell.booking[1]
        records.append(Record(full_name, "+".join(cell.booking), pin, "sum_power", "sum", slew, loads[first],
                              library, direct, bound(direct, percent, floor), other_load=loads[second]))
    return records


def validate_three_state(tables, header, full_name, group, store, vdd, own=None):
    """The enable, disable and power tables of a three-state output against direct runs.

    The enable tables and the power tables of each state are compared at every published point
    and the enable tables also off the grid, as an arc's are, each at the external load that its
    index gives less the output's own capacitance (own, by edge). The disable delays, which depend
    on the slew alone, are compared at the published slews and a third of the way into each
    interval of the slew index, unless the disable arc was left out.
    """
    own = own or {"rise": 0.0, "fall": 0.0}
    records = []
    arc = f"{full_name} {group.pin}->{group.output}"

    def read(kind, name, when=""):
        matches = [table for key, table in tables.items()
                   if key == (full_name, group.output, group.pin, kind, name, when)]
        if len(matches) != 1:
            raise ValidationError(f"{arc}: expected one {kind} {name} table"
                                  + (f" when {when}" if when else "") + f", found {len(matches)}")
        return matches[0]

    def direct(slews, loads=None, energy=False):
        try:
            if loads is None:
                return group.disable_direct(store, slews)
            return group.direct_tables(store, vdd, slews, loads, energy, own)
        except KeyError as error:
            raise ValidationError(f"{arc}: no direct run at a validation point") from error

    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        what = f"{arc} three_state_enable {name}"
        table = external(read("three_state_enable", name), own, name, what)
        table.index_1 = snap(table.index_1, group.slews, what)
        table.index_2 = snap(table.index_2, group.loads, what)
        percent, floor = limits(header, name)
        values = direct(table.index_1, table.index_2)["enable"][name]
        for i, slew in enumerate(table.index_1):
            for j, load in enumerate(table.index_2):
                records.append(Record(full_name, group.output, group.pin, name, "published", slew, load,
                                      table.values[i, j], values[i, j], bound(values[i, j], percent, floor),
                                      timing_type="three_state_enable"))
        for slew, load in off_grid_pairs(table.index_1, table.index_2):
            value = direct([slew], [load])["enable"][name][0, 0]
            records.append(Record(full_name, group.output, group.pin, name, "off_grid", slew, load,
                                  liberty.bilinear(table, slew, load), value, bound(value, percent, floor),
                                  timing_type="three_state_enable"))
    if not group.disable_kept:
        written = [key for key in tables if key[:4] == (full_name, group.output, group.pin, "three_state_disable")]
        if written:
            raise ValidationError(f"{arc}: the disable arc was left out, and the file holds its "
                                  f"{', '.join(key[4] for key in written)}")
    for name in ("cell_rise", "cell_fall") if group.disable_kept else ():
        table = read("three_state_disable", name)
        if table.index_2 is not None:
            raise ValidationError(f"{arc} three_state_disable {name}: written with a load index, where the "
                                  f"disable delay depends on the slew alone")
        table.index_1 = snap(table.index_1, group.slews, f"{arc} three_state_disable {name}")
        percent, floor = limits(header, name)
        values = direct(table.index_1)[name]
        for i, slew in enumerate(table.index_1):
            records.append(Record(full_name, group.output, group.pin, name, "published", slew, float("nan"),
                                  table.values[i], values[i], bound(values[i], percent, floor),
                                  timing_type="three_state_disable"))
        for slew in off_grid(table.index_1):
            value = direct([slew])[name][0]
            records.append(Record(full_name, group.output, group.pin, name, "off_grid", slew, float("nan"),
                                  liberty.linear(table, slew), value, bound(value, percent, floor),
                                  timing_type="three_state_disable"))
    energies = direct(group.slews, group.loads, energy=True)["power"]
    for event in group.states:
        when = group.when(event)
        for name in ("rise_power", "fall_power"):
            what = f"{arc} {name} when {when}"
            table = external(read("internal_power", name, when), own, name, what)
            table.index_1 = snap(table.index_1, group.slews, what)
            table.index_2 = snap(table.index_2, group.loads, what)
            if not (np.array_equal(table.index_1, group.slews) and np.array_equal(table.index_2, group.loads)):
                raise ValidationError(f"{what}: the written index is not the group's")
            percent, floor = limits(header, name)
            values = energies[event.side][name]
            for i, slew in enumerate(table.index_1):
                for j, load in enumerate(table.index_2):
                    records.append(Record(full_name, group.output, group.pin, name, "published", slew, load,
                                          table.values[i, j], values[i, j], bound(values[i, j], percent, floor),
                                          when=when))
    return records


def output_capacitance(pins, path, full_name, output):
    """An output's own capacitance by edge, as the written file gives it."""
    if (full_name, output) not in pins:
        raise ValidationError(f"{path}: cell {full_name} has no pin {output}")
    try:
        return liberty.own_capacitance(pins[(full_name, output)])
    except liberty.LibertyError as error:
        raise ValidationError(f"{path}: cell {full_name}, pin {output}: {error}") from error


def validate(path, header, models, store, vdd):
    """Compare every table of the written file that the models describe with direct runs."""
    library = liberty.read(path)
    tables = liberty.tables(library, path)
    pins = liberty.pin_attributes(library)
    records = []
    for model in models:
        full_name = model.cell.full_name
        own = {output: output_capacitance(pins, path, full_name, output) for output in model.cell.outputs}.get
        for group in model.arc_groups:
            records += validate_arc(tables, header, full_name, group, store, vdd, own(group.output))
        for group in model.hidden_groups:
            records += validate_hidden(tables, header, full_name, group, store)
        for group in model.three_state_groups:
            records += validate_three_state(tables, header, full_name, group, store, vdd, own(group.output))
        records += validate_sums(tables, header, model, store, vdd, own)
    if not records:
        raise ValidationError(f"{path}: nothing was validated")
    return records


def write_records(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "pin", "related_pin", "timing_type", "when", "table", "point", "slew", "load",
                         "other_load", "table_value", "direct", "bound", "ratio", "ok"])
        for r in records:
            other = "" if np.isnan(r.other_load) else f"{r.other_load:.6g}"
            writer.writerow([r.cell, r.pin, r.related, r.timing_type, r.when, r.table, r.kind, f"{r.slew:.6g}",
                             f"{r.load:.6g}", other,
                             f"{r.table_value:.6g}", f"{r.direct:.6g}", f"{r.bound:.6g}",
                             f"{r.ratio:.3f}", "yes" if r.ok else "no"])


def family(record):
    """The kind of figure of a record: energy, delay or slew, with a timing type that is no
    combinational arc before it (three_state_enable delay)."""
    name = "energy" if record.table.endswith("_power") else (
        "delay" if record.table.startswith("cell_") else "slew")
    return f"{record.timing_type} {name}" if record.timing_type else name


def worst(records):
    """Worst record per table kind and point set, by its share of the bound."""
    out = {}
    for record in records:
        key = (family(record), record.kind)
        if key not in out or record.ratio > out[key].ratio:
            out[key] = record
    return out


__all__ = ["validate", "within", "bound", "Record", "worst", "write_records", "ValidationError"]
