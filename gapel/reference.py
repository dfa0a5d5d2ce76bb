"""Internal power of a written Liberty file against the kit's Liberty of the same corner."""

import csv
import itertools
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import cells, liberty, spec

POWER_TABLES = ("rise_power", "fall_power")
GRID_TOLERANCE = 1e-9
ENTRY_COLUMNS = ["cell", "pin", "related_pin", "table", "when", "slew_ns", "load_pf", "ours_fj", "kit_fj",
                 "error_pct"]
SUMMARY_COLUMNS = ["row", "cell", "group", "entries", "median_pct", "furthest_pct", "furthest"]
CYCLE_COLUMNS = ["cell", "pin", "related_pin", "when", "ours_when", "slew_ns", "load_pf", "ours_rise_fj",
                 "ours_fall_fj", "ours_fj", "kit_rise_fj", "kit_fall_fj", "kit_fj", "error_pct"]
# why a pair of groups forms no cycle
UNPAIRED = {
    "rise_only": "only rise_power matched",
    "fall_only": "only fall_power matched",
    "points_differ": "rise_power and fall_power matched at different kit points",
}

# strings and comments are skipped whole, braces are captured
SCAN = re.compile(r'[^{}"/]*(?:([{}])|"(?:[^"\\]|\\.)*"|/\*.*?\*/|/)', re.S)
CELL_HEAD = re.compile(r'\bcell\s*\(\s*"?([^"()\s]*)"?\s*\)\s*\Z')


class ReferenceError(Exception):
    pass


@dataclass
class Entry:
    cell: str
    pin: str
    related_pin: str
    table: str
    when: str               # the kit group's
    slew_ns: float
    load_pf: float | None   # None for a one-axis kit table
    ours_fj: float
    kit_fj: float
    error_pct: float
    ours_when: str = ""


@dataclass
class Unmatched:
    side: str               # "ours" or "kit"
    cell: str
    pin: str
    related_pin: str
    table: str
    when: str


@dataclass
class Result:
    cells: list             # our cells, in file order
    entries: list
    unmatched: list = field(default_factory=list)
    left_out: int = 0       # kit points outside our grid
    floor_fj: float = 0.5
    ours_path: Path | None = None
    kit_path: Path | None = None

    def cell_entries(self, cell=None):
        return [entry for entry in self.entries if cell is None or entry.cell == cell]

    @property
    def matched(self):
        return len(self.entries)

    @property
    def median_pct(self):
        return _median(self.entries)

    @property
    def cell_counts(self):
        return {cell: len(self.cell_entries(cell)) for cell in self.cells}

    @property
    def cell_medians(self):
        return {cell: _median(self.cell_entries(cell)) for cell in self.cells}

    def groups(self, cell):
        """The entries of each matched group of a cell, by its label, in the order compared."""
        out = {}
        for entry in self.cell_entries(cell):
            label = matched_label(entry.pin, entry.related_pin, entry.table, entry.when, entry.ours_when)
            out.setdefault(label, []).append(entry)
        return out

    def furthest(self, cell=None):
        return _furthest(self.cell_entries(cell))


@dataclass
class GroupFinding:
    """A matched group whose median error lies above the information limit."""

    cell: str
    label: str
    entries: list

    @property
    def median_pct(self):
        return _median(self.entries)

    @property
    def furthest(self):
        return _furthest(self.entries)


@dataclass
class Cycle:
    slew_ns: float
    load_pf: float | None
    ours_rise_fj: float
    ours_fall_fj: float
    kit_rise_fj: float
    kit_fall_fj: float
    error_pct: float

    @property
    def ours_fj(self):
        return self.ours_rise_fj + self.ours_fall_fj

    @property
    def kit_fj(self):
        return self.kit_rise_fj + self.kit_fall_fj


@dataclass
class Pair:
    """The rise_power and fall_power groups of one arc and condition, summed into whole cycles."""

    cell: str
    pin: str
    related_pin: str
    when: str
    ours_when: str
    counts: dict            # matched entries of each table
    cycles: list = field(default_factory=list)
    unpaired: str = ""      # a key of UNPAIRED when no cycle could be formed

    @property
    def label(self):
        return matched_label(self.pin, self.related_pin, "rise_power + fall_power", self.when, self.ours_when)

    @property
    def median_pct(self):
        return _median(self.cycles)

    @property
    def furthest(self):
        return _furthest(self.cycles)


def _median(items):
    # nan rather than None, so a cell with no entry still prints
    return statistics.median(item.error_pct for item in items) if items else math.nan


def _furthest(items):
    # ties keep the first
    chosen = None
    for item in items:
        if chosen is None or item.error_pct > chosen.error_pct:
            chosen = item
    return chosen


# reading

def _named(message, path):
    return message if str(path) in message else f"{path}: {message}"


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"Liberty file {path} is missing")
    return path.read_text(errors="replace")


def _parse(text, path):
    try:
        return parse_liberty(text)
    except Exception as error:  # the parser raises its own exception types
        raise ReferenceError(f"{path}: cannot parse: {error}") from error


def cut_cells(path, names):
    """Header and the named cells of a Liberty file, closed into a library that parses on its own.

    Cells the file does not have are left out.
    """
    path = Path(path)
    text = _read_text(path)
    wanted = set(names)
    found = {}
    header_end = None
    depth = 0
    start = name = None
    for match in SCAN.finditer(text):
        brace = match.group(1)
        if brace == "{":
            if depth == 1:
                head = CELL_HEAD.search(text, max(0, match.start(1) - 300), match.start(1))
                if head:
                    if header_end is None:
                        header_end = head.start()
                    if head.group(1) in wanted and head.group(1) not in found:
                        start, name = head.start(), head.group(1)
            depth += 1
        elif brace == "}":
            depth -= 1
            if depth == 1 and name is not None:
                found[name] = text[start:match.end(1)]
                name = None
            if depth <= 0:
                break
    if depth != 0:
        raise ReferenceError(f"{path}: braces do not balance")
    if header_end is None:
        raise ReferenceError(f"{path}: no cell group in the library")

    cut = [found[cell] for cell in names if cell in found]
    return text[:header_end] + "\n".join(cut) + "\n}\n"


def units_of(path):
    """Factors that take the file's slews to ns, loads to pF and energies to fJ."""
    try:
        header = spec.read_header(path)
    except (spec.SpecError, KeyError, ValueError) as error:
        raise ReferenceError(_named(f"no readable units: {error}", path)) from error
    return header.time_unit / 1e-9, header.cap_unit / 1e-12, header.energy_unit / 1e-15


def _name(group):
    return str(group.args[0]).strip('"') if group.args else ""


def _text(value):
    return str(value).strip('"') if value is not None else ""


def _check_templates(library, path):
    # index_1 is read as input slew and index_2 as output load below
    for template in library.get_groups("power_lut_template"):
        first, second = (_text(template.get(f"variable_{n}")) for n in (1, 2))
        if first != "input_transition_time" or second not in ("", "total_output_net_capacitance"):
            raise ReferenceError(f"{path}: power_lut_template {_name(template)} has variables "
                                 f"{first!r}, {second!r}, so its axes cannot be read as slew and load")


def _power_table(group, where, units):
    slew, load, energy = units
    try:
        index_1 = group.get_array("index_1").ravel() if group.get("index_1") is not None else None
        index_2 = group.get_array("index_2").ravel() if group.get("index_2") is not None else None
        values = np.asarray(group.get_array("values"), dtype=float)
    except (TypeError, ValueError, KeyError) as error:
        raise ReferenceError(f"{where}: cannot read the table: {error}") from error
    if index_1 is None:
        raise ReferenceError(f"{where} has no index_1, so there is no point to compare at")

    if index_2 is None:
        values = values.ravel()
        expected = (len(index_1),)
    else:
        expected = (len(index_1), len(index_2))
    if values.shape != expected:
        raise ReferenceError(f"{where} has values of shape {values.shape} for an index of {expected}")
    for axis in (index_1, index_2):
        if axis is not None and np.any(np.diff(axis) <= 0):
            raise ReferenceError(f"{where} has an index that does not increase")
    if not np.all(np.isfinite(values)):
        raise ReferenceError(f"{where} has a value that is not a number")
    return liberty.Table(index_1 * slew, None if index_2 is None else index_2 * load, values * energy)


def power_tables(library, path, units):
    """Internal power tables in ns, pF and fJ, keyed by (cell, pin, related_pin, table, when)."""
    out = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for power in pin.get_groups("internal_power"):
                related = _text(power.get("related_pin"))
                when = _text(power.get("when"))
                for name in POWER_TABLES:
                    for group in power.get_groups(name):
                        key = (_name(cell), _name(pin), related, name, when)
                        where = f"{path}: {key[0]} {group_label(*key[1:])}"
                        if when:
                            try:
                                cells.parse_function(when)
                            except cells.LogicError as error:
                                raise ReferenceError(f"{where}: {error}") from error
                        if key in out:
                            raise ReferenceError(f"{where} appears twice")
                        out[key] = _power_table(group, where, units)
    return out


def supply_of(library, path):
    """The file's supply in volts, from nom_voltage and its voltage unit."""
    try:
        return float(library.get("nom_voltage")) * spec.read_header(path).voltage_unit
    except (TypeError, ValueError, spec.SpecError, KeyError) as error:
        raise ReferenceError(_named(f"no readable nom_voltage: {error}", path)) from error


def on_external_load(library, tables, units, path):
    """Our tables of an output with a capacitance of its own, moved onto the kit's index.

    Our load index of such an output is the whole net, the external load plus the output's own
    capacitance on the table's edge, and an entry whose edge moves the load books half of C*VDD^2
    of the whole index. The kit indexes the power tables of its three-state output by the external
    load alone (its ebufn_2 starts them at 0.5 fF, and its timing tables of the same pin at 3.25 fF).
    Each of our entries is therefore compared at its index less the own capacitance, and an entry
    that moves the load is raised by half of own*VDD^2, so that it books the external load alone.
    """
    pins = liberty.pin_attributes(library)
    load = units[1]
    vdd = None
    out = {}
    for key, table in tables.items():
        cell, pin, related, name, when = key
        attributes = pins.get((cell, pin), {})
        if attributes.get("direction") != "output" or table.index_2 is None:
            out[key] = table
            continue
        where = f"{path}: {cell} {group_label(*key[1:])}"
        try:
            own = liberty.own_capacitance(attributes)[liberty.table_edge(name)] * load
            three_state = liberty.three_state_tables(pins, cell, pin, related, when)
        except liberty.LibertyError as error:
            raise ReferenceError(f"{where}: {error}") from error
        if own == 0:
            out[key] = table
            continue
        vdd = supply_of(library, path) if vdd is None else vdd
        moves_load = three_state is None or name == three_state[0]
        # pF times V^2 is pJ, so 1e3 gives fJ
        shift = own * 1e3 * vdd ** 2 / 2 if moves_load else 0.0
        index_2 = table.index_2 - own
        if not index_2[0] > 0:
            raise ReferenceError(f"{where}: its index starts at or below its own capacitance of {own:g} pF")
        out[key] = liberty.Table(table.index_1, index_2, table.values + shift)
    return out


def _load(path, names=None, external=False):
    """Cell names and power tables of one file; with names, only those cells are read. With
    external, an output's tables are moved onto the external load (on_external_load)."""
    path = Path(path)
    text = _read_text(path) if names is None else cut_cells(path, names)
    library = _parse(text, path)
    units = units_of(path)
    _check_templates(library, path)
    tables = power_tables(library, path, units)
    if external:
        tables = on_external_load(library, tables, units, path)
    return [_name(cell) for cell in library.get_groups("cell")], tables


# comparing

def group_label(pin, related_pin, table, when):
    return (pin + (f" from {related_pin}" if related_pin else "") + f" {table}"
            + (f" when {when}" if when else ""))


def matched_label(pin, related_pin, table, when, ours_when):
    label = group_label(pin, related_pin, table, when)
    if ours_when and ours_when != when:
        label += f" (ours when {ours_when})"
    return label


def same_function(first, second):
    """Whether two `when` texts give the same value on every assignment of the pins either names."""
    trees = [cells.parse_function(first), cells.parse_function(second)]
    pins = sorted(cells.pins_of(trees[0]) | cells.pins_of(trees[1]))
    for values in itertools.product((False, True), repeat=len(pins)):
        assignment = dict(zip(pins, values))
        if cells.evaluate(trees[0], assignment) != cells.evaluate(trees[1], assignment):
            return False
    return True


def linear(table, x):
    """Linear interpolation of a one-axis table, extrapolating past its ends as bilinear does."""
    index = table.index_1
    position = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    low, high = index[position], index[position + 1]
    share = (x - low) / (high - low)
    return float((1 - share) * table.values[position] + share * table.values[position + 1])


def _inside(axis, x):
    low, high = axis[0], axis[-1]
    return ((x >= low or math.isclose(x, low, rel_tol=GRID_TOLERANCE))
            and (x <= high or math.isclose(x, high, rel_tol=GRID_TOLERANCE)))


def _clip(axis, x):
    return min(max(x, axis[0]), axis[-1])


def _entries(key, ours, kit, ours_when, floor_fj, ours_path):
    """Entries of one kit table against one of ours, and the count of kit points left out."""
    where = f"{ours_path}: {key[0]} {group_label(*key[1:4], ours_when)}"
    if ours.index_2 is not None and kit.index_2 is None:
        raise ReferenceError(f"{where} has a load axis and the kit's table has none")
    if len(ours.index_1) < 2 or (ours.index_2 is not None and len(ours.index_2) < 2):
        raise ReferenceError(f"{where} needs two points on each axis to be interpolated")

    entries = []
    left_out = 0
    loads = [None] if kit.index_2 is None else kit.index_2
    for i, slew in enumerate(kit.index_1):
        for j, load in enumerate(loads):
            # a one-axis table of ours does not depend on load, so any kit load is inside it
            if not _inside(ours.index_1, slew) or (ours.index_2 is not None and not _inside(ours.index_2, load)):
                left_out += 1
                continue
            if ours.index_2 is None:
                value = linear(ours, _clip(ours.index_1, slew))
            else:
                value = float(liberty.bilinear(ours, _clip(ours.index_1, slew), _clip(ours.index_2, load)))
            kit_value = float(kit.values[i] if load is None else kit.values[i, j])
            error = abs(value - kit_value) / max(abs(kit_value), floor_fj) * 100
            entries.append(Entry(*key, float(slew), None if load is None else float(load), value, kit_value,
                                 error, ours_when))
    return entries, left_out


def compare(ours_path, kit_path, floor_fj=0.5):
    """Our internal power tables against the kit's, for the cells of our file."""
    if not floor_fj > 0:
        raise ValueError(f"floor_fj must be positive, not {floor_fj}")
    ours_path, kit_path = Path(ours_path), Path(kit_path)
    names, ours = _load(ours_path, external=True)
    _, kit = _load(kit_path, names)
    order = {name: position for position, name in enumerate(names)}

    def in_file_order(key):
        return (order[key[0]],) + key[1:]

    entries = []
    unmatched = []
    left_out = 0
    used = set()
    for key in sorted(kit, key=in_file_order):
        when = key[4]
        partners = sorted(other for other in ours
                          if other[:4] == key[:4] and (not when or (other[4] and same_function(other[4], when))))
        if not partners:
            unmatched.append(Unmatched("kit", *key))
        for partner in partners:
            found, missed = _entries(key, ours[partner], kit[key], partner[4], floor_fj, ours_path)
            entries += found
            left_out += missed
        used.update(partners)
    unmatched += [Unmatched("ours", *key) for key in ours if key not in used]
    unmatched.sort(key=lambda item: (order[item.cell], item.side, item.pin, item.related_pin, item.table,
                                     item.when))
    return Result(names, entries, unmatched, left_out, floor_fj, ours_path, kit_path)


def check(result, limit_pct):
    """Failure messages; an empty list is a pass."""
    failures = []
    if result.matched == 0:
        failures.append("no entry matched the kit; an empty comparison is not a pass")
    elif not result.median_pct <= limit_pct:
        failures.append(f"median internal power error {result.median_pct:.3f} % is above the {limit_pct:g} % limit")
    for cell, count in result.cell_counts.items():
        if count == 0:
            failures.append(f"{cell}: no entry matched the kit; an empty comparison is not a pass")
    return failures


def group_findings(result, limit_pct):
    """Matched groups whose median error is above limit_pct, in the order of Result.groups."""
    if not limit_pct > 0:
        raise ValueError(f"limit_pct must be positive, not {limit_pct}")
    findings = []
    for cell in result.cells:
        for label, entries in result.groups(cell).items():
            if not all(math.isfinite(entry.error_pct) for entry in entries):
                raise ReferenceError(f"{cell} {label} has an error that is not a number")
            if _median(entries) > limit_pct:
                findings.append(GroupFinding(cell, label, entries))
    return findings


def cycle_error(ours_rise, ours_fall, kit_rise, kit_fall, floor_fj):
    """Error in % of our energy of a whole cycle against the kit's, with energies in fJ."""
    values = (ours_rise, ours_fall, kit_rise, kit_fall, floor_fj)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ReferenceError(f"a cycle needs finite energies, not {values}")
    if not floor_fj > 0:
        raise ReferenceError(f"the energy floor must be positive, not {floor_fj}")
    kit = kit_rise + kit_fall
    return abs(ours_rise + ours_fall - kit) / max(abs(kit), floor_fj) * 100


def _same_point(first, second):
    if not math.isclose(first.slew_ns, second.slew_ns, rel_tol=GRID_TOLERANCE):
        return False
    if first.load_pf is None or second.load_pf is None:
        return first.load_pf is None and second.load_pf is None
    return math.isclose(first.load_pf, second.load_pf, rel_tol=GRID_TOLERANCE)


def cycle_pairs(result):
    """Every pair of matched rise_power and fall_power groups, in the order of the entries.

    A pair forms cycles only when both tables matched at exactly the same kit points. Otherwise it
    is kept with the reason, so that no group drops out of the report.
    """
    grouped = {}
    for entry in result.entries:
        key = (entry.cell, entry.pin, entry.related_pin, entry.when, entry.ours_when)
        grouped.setdefault(key, {table: [] for table in POWER_TABLES})[entry.table].append(entry)

    pairs = []
    for key, tables in grouped.items():
        rises, falls = tables["rise_power"], tables["fall_power"]
        pair = Pair(*key, {table: len(found) for table, found in tables.items()})
        pairs.append(pair)
        if not falls:
            pair.unpaired = "rise_only"
            continue
        if not rises:
            pair.unpaired = "fall_only"
            continue

        partners = [[fall for fall in falls if _same_point(rise, fall)] for rise in rises]
        if len(rises) != len(falls) or any(len(found) != 1 for found in partners):
            pair.unpaired = "points_differ"
            continue
        for rise, (fall,) in zip(rises, partners):
            error = cycle_error(rise.ours_fj, fall.ours_fj, rise.kit_fj, fall.kit_fj, result.floor_fj)
            pair.cycles.append(Cycle(rise.slew_ns, rise.load_pf, rise.ours_fj, fall.ours_fj, rise.kit_fj,
                                     fall.kit_fj, error))
    return pairs


# report

def _percent(value):
    return "" if value is None or math.isnan(value) else f"{value:.3f}"


def _point(item):
    text = f"at {item.slew_ns:.4f} ns"
    if item.load_pf is not None:
        text += f", {item.load_pf:.6f} pF"
    return text + f": ours {item.ours_fj:.3f} fJ, kit {item.kit_fj:.3f} fJ"


def describe(entry, with_cell=False):
    if entry is None:
        return ""
    text = (f"{entry.cell} " if with_cell else "") + matched_label(entry.pin, entry.related_pin, entry.table,
                                                                   entry.when, entry.ours_when)
    return f"{text} {_point(entry)}"


def describe_cycle(cycle):
    return "" if cycle is None else _point(cycle)


def describe_unpaired(pair):
    rises, falls = pair.counts["rise_power"], pair.counts["fall_power"]
    if pair.unpaired == "points_differ":
        return f"{UNPAIRED[pair.unpaired]} ({rises} and {falls})"
    return f"{UNPAIRED[pair.unpaired]} ({rises + falls} entries)"


def write_report(result, folder, info_pct):
    """Write power_vs_kit.csv, power_vs_kit_entries.csv and power_vs_kit_cycles.csv; returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary_path = folder / "power_vs_kit.csv"
    entries_path = folder / "power_vs_kit_entries.csv"
    cycles_path = folder / "power_vs_kit_cycles.csv"
    findings = group_findings(result, info_pct)
    pairs = cycle_pairs(result)

    rows = []
    for cell in result.cells:
        furthest = result.furthest(cell)
        rows.append(["cell", cell, "", result.cell_counts[cell], _percent(result.cell_medians[cell]),
                     _percent(furthest.error_pct if furthest else None), describe(furthest)])
        for label, entries in result.groups(cell).items():
            worst = max(entries, key=lambda entry: entry.error_pct)
            rows.append(["group", cell, label, len(entries), _percent(_median(entries)), _percent(worst.error_pct),
                         describe(worst)])
    furthest = result.furthest()
    rows.append(["overall", "", "", result.matched, _percent(result.median_pct),
                 _percent(furthest.error_pct if furthest else None), describe(furthest, with_cell=True)])
    for finding in findings:
        worst = finding.furthest
        rows.append(["group_above_info", finding.cell, finding.label, len(finding.entries),
                     _percent(finding.median_pct), _percent(worst.error_pct), describe(worst)])
    for pair in pairs:
        if pair.unpaired:
            rows.append([f"cycle_{pair.unpaired}", pair.cell, pair.label, "", "", "", describe_unpaired(pair)])
        else:
            worst = pair.furthest
            rows.append(["cycle", pair.cell, pair.label, len(pair.cycles), _percent(pair.median_pct),
                         _percent(worst.error_pct), describe_cycle(worst)])
    for item in result.unmatched:
        rows.append([f"only_{item.side}", item.cell, group_label(item.pin, item.related_pin, item.table, item.when),
                     "", "", "", ""])
    rows.append(["left_out", "", "", result.left_out, "", "", ""])
    with open(summary_path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SUMMARY_COLUMNS)
        writer.writerows(rows)

    with open(entries_path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(ENTRY_COLUMNS)
        for entry in result.entries:
            writer.writerow([entry.cell, entry.pin, entry.related_pin, entry.table, entry.when,
                             f"{entry.slew_ns:.10f}", "" if entry.load_pf is None else f"{entry.load_pf:.10f}",
                             f"{entry.ours_fj:.6f}", f"{entry.kit_fj:.6f}", f"{entry.error_pct:.4f}"])

    with open(cycles_path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CYCLE_COLUMNS)
        for pair in pairs:
            for cycle in pair.cycles:
                writer.writerow([pair.cell, pair.pin, pair.related_pin, pair.when, pair.ours_when,
                                 f"{cycle.slew_ns:.10f}", "" if cycle.load_pf is None else f"{cycle.load_pf:.10f}",
                                 f"{cycle.ours_rise_fj:.6f}", f"{cycle.ours_fall_fj:.6f}", f"{cycle.ours_fj:.6f}",
                                 f"{cycle.kit_rise_fj:.6f}", f"{cycle.kit_fall_fj:.6f}", f"{cycle.kit_fj:.6f}",
                                 f"{cycle.error_pct:.4f}"])
    return summary_path, entries_path, cycles_path
