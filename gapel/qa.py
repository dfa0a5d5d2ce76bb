"""QA rules on a written Liberty file, its notes and the measurements of the run that wrote it."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as logic
from . import liberty, notes as notes_module, spec as spec_module, validate
from .characterise import off_grid_pairs

RULES = ("missing_hidden_power", "negative_energy", "rise_fall_swapped", "uncovered_when")
# listed misses of the model: they stand on the pending list instead of failing
MISS_RULES = ("history_dependent",)
HISTORY_KEY = "plan:model:history_dependent"
COLUMNS = ["rule", "severity", "cell", "pin", "related_pin", "edge", "condition", "slew", "load", "value",
           "unit", "run", "detail"]
OTHER_EDGE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
              "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


class QAError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    severity: str       # error or info
    cell: str
    pin: str
    related: str
    edge: str
    condition: str
    slew: float         # library units, NaN where the finding has no one point
    load: float
    value: float
    unit: str
    run: str
    detail: str = ""

    def row(self):
        def text(value):
            return "" if value is None or np.isnan(value) else f"{value:.6g}"
        return [self.rule, self.severity, self.cell, self.pin, self.related, self.edge, self.condition,
                text(self.slew), text(self.load), f"{self.value:.6g}", self.unit, self.run, self.detail]


@dataclass
class HistoryFinding(Finding):
    """A state whose energy after the opposite edge is outside the validation bound of its own."""

    operating: float = float("nan")     # fJ, the same edge from the operating point
    ratio: float = float("nan")         # difference over the bound
    state: str = ""


@dataclass
class Written:
    """What the rules read of one written Liberty file."""

    path: Path
    tables: dict
    pins: dict
    header: spec_module.Header
    vdd: float

    @property
    def to_fj(self):
        return self.header.energy_unit / 1e-15

    def groups(self, cell, pin, kind):
        """(related_pin, when) of every group of a kind on a pin."""
        return sorted({(key[2], key[5]) for key in self.tables if key[:2] == (cell, pin) and key[3] == kind})


def three_state_tables(written, cell, pin, related, when):
    """(enable table, disable table) of a power group of a three-state output, or None for any other."""
    try:
        return liberty.three_state_tables(written.pins, cell, pin, related, when)
    except liberty.LibertyError as error:
        raise QAError(f"{written.path}: {error}") from error


def read_written(path):
    path = Path(path)
    try:
        library = liberty.read(path)
        header = spec_module.read_header(path)
        tables = liberty.tables(library)
    except (liberty.LibertyError, spec_module.SpecError) as error:
        raise QAError(f"{path}: {error}") from error
    voltages = [float(group.get("voltage")) for group in library.get_groups("operating_conditions")
                if group.get("voltage") is not None]
    if len(set(voltages)) != 1:
        raise QAError(f"{path}: expected one operating voltage, found {voltages}")
    return Written(path, tables, liberty.pin_attributes(library), header, voltages[0] * header.voltage_unit)


def covered(when, event):
    """Whether a `when` holds in the event's side state, with the switching pin at either level."""
    side = dict(event.side)
    try:
        return any(logic.covers(when, {**side, event.pin: level}) for level in (False, True))
    except logic.LogicError as error:
        raise QAError(f"when \"{when}\" of pin {event.pin}: {error}") from error


def condition(event):
    return liberty.state_text(event.side) or "(none)"


class Runs:
    """The stored runs of each event, by kind, cell, event and output, in the run's units."""

    def __init__(self, store, path, header):
        self.path = path
        self.to_fj = header.energy_unit / 1e-15
        self.cap_ff = header.cap_unit / 1e-15
        self.runs = {}
        for key, values in store.items():
            if key[0] in ("arc", "hidden", "three_state"):
                self.runs.setdefault(key[:4], []).append((key[4], key[5], values))

    def of(self, kind, cell, event, output=""):
        found = self.runs.get((kind, cell, event.label(), output))
        if not found:
            raise QAError(f"{self.path}: no {kind} run of {cell} {event.label()} {output}".rstrip())
        return sorted(found, key=lambda run: (run[0], run[1]))


def run_label(kind, cell, event, output, slew, load=None):
    text = f"{kind} {cell} {event.label()}" + (f" {output}" if output else "") + f" at {slew:g}"
    return text + (f", {load:g}" if load is not None else "")


# missing_hidden_power and the hidden energy of every state

def greatest(runs, edge, to_fj):
    """The hidden run whose energy on an input edge is greatest in magnitude: (slew, load, fJ)."""
    name = f"supply_{'a' if edge == 'rise' else 'b'}"
    slew, load, values = max(runs, key=lambda run: abs(run[2][name]))
    return slew, load, values[name] * to_fj


def hidden_findings(models, written, runs, threshold_fj):
    findings = []
    for model in models:
        cell = model.cell
        for event in (e for e in model.events if e.kind == "hidden"):
            found = runs.of("hidden", cell.name, event)
            groups = written.groups(cell.full_name, event.pin, "internal_power")
            for edge in ("rise", "fall"):
                slew, load, energy = greatest(found, edge, runs.to_fj)
                if abs(energy) <= threshold_fj or any(covered(when, event) for _, when in groups):
                    continue
                findings.append(Finding(
                    "missing_hidden_power", "error", cell.full_name, event.pin, "", edge, condition(event),
                    slew, float("nan"), energy, "fJ", run_label("hidden", cell.name, event, "", slew),
                    f"no internal_power group on {event.pin} covers this state; its greatest energy over "
                    f"{len(found)} runs is above {threshold_fj:g} fJ"))
    return findings


def hidden_energies(models, written, runs):
    """Info rows: the measured energy of every hidden state at each published slew of its pin."""
    rows = []
    for model in models:
        cell = model.cell
        published = {group.pin: group.slews for group in model.hidden_groups}
        for event in (e for e in model.events if e.kind == "hidden"):
            slews = published[event.pin]
            for slew, load, values in runs.of("hidden", cell.name, event):
                if not np.any(np.isclose(slews, slew, rtol=1e-9, atol=0)):
                    continue
                for edge, name in (("rise", "supply_a"), ("fall", "supply_b")):
                    rows.append(Finding("hidden_energy", "info", cell.full_name, event.pin, "", edge,
                                        condition(event), slew, float("nan"), values[name] * runs.to_fj,
                                        "fJ", run_label("hidden", cell.name, event, "", slew)))
    return rows


# negative_energy

def second_groups(models):
    """(cell, output, related pin) of every group that books its output second."""
    return frozenset((model.cell.full_name, group.output, group.pin)
                     for model in models for group in model.arc_groups if group.second)


def negative_findings(written, notes, seconds=frozenset()):
    """seconds holds (cell, output, related pin) of every group that books its output second."""
    findings = []
    for (cell, pin, related, kind, name, when), table in written.tables.items():
        if kind != "internal_power":
            continue
        output_pin = written.pins[(cell, pin)]["direction"] == "output"
        for position, value in np.ndenumerate(table.values):
            if value >= 0:
                continue
            slew = float(table.index_1[position[0]])
            load = float(table.index_2[position[1]]) if table.index_2 is not None else float("nan")
            entry = value * written.to_fj
            note = notes.get(notes_module.note_key(cell, pin, related, name, slew, load, when))
            edge = name.split("_")[0]

            def finding(detail, supply=float("nan")):
                run = f"notes of {written.path.name}" if np.isnan(supply) else f"supply {supply:.4f} fJ in the notes"
                return Finding("negative_energy", "error", cell, pin, related, edge, when, slew, load, entry,
                               "fJ", run, detail)

            if note is None:
                findings.append(finding("negative entry with no note"))
            elif abs(note.entry_fj - entry) > 1e-3 * max(1.0, abs(entry)):
                findings.append(finding(f"the note gives {note.entry_fj:.3f} fJ", note.supply_fj))
            elif note.reason not in notes_module.REASONS:
                findings.append(finding(f"no reason (the note says '{note.reason}')", note.supply_fj))
            else:
                # a three-state output's disable entry moves no load, so it is judged as an input's
                tables = three_state_tables(written, cell, pin, related, when) if output_pin else None
                moves_load = output_pin and (tables is None or name == tables[0])
                load_ff = 0.0 if np.isnan(load) or not moves_load else load * written.header.cap_unit / 1e-15
                if not notes_module.holds(note.reason, note.supply_fj, load_ff, note.c_in_ff, written.vdd,
                                          moves_load, edge == "rise", (cell, pin, related) in seconds):
                    findings.append(finding(f"reason '{note.reason}' does not hold for supply {note.supply_fj:.3f} "
                                            f"fJ and C_in {note.c_in_ff:.3f} fF", note.supply_fj))
    return findings


def measured_capacitances(models, store, header, source):
    """Each input pin's capacitance on each of its edges in fF, as the library takes it from the runs."""
    to_ff = header.cap_unit / 1e-15
    out = {}
    for model in models:
        name = model.cell.full_name
        try:
            for pin, caps in liberty.capacitances(model, store).items():
                out[(name, pin)] = {edge: float(caps[f"{edge}_capacitance"]) * to_ff for edge in ("rise", "fall")}
        except KeyError as error:
            raise QAError(f"{source}: {name} has no capacitance run or measure {error}") from error
        except (TypeError, ValueError) as error:
            raise QAError(f"{source}: a capacitance run of {name} is unreadable ({error})") from error
    return out


def input_edge(models, note):
    """The edge of the input pin that makes a note's energy edge: rise, fall, or either for a
    non-unate arc, whose note takes the greater of the two."""
    rises = note.table == "rise_power"
    if not note.related:
        return "rise" if rises else "fall"
    for model in models:
        if model.cell.full_name != note.cell:
            continue
        for group in model.three_state_groups:
            if (group.output, group.pin) != (note.pin, note.related):
                continue
            for event in group.states:
                if group.when(event) == note.when:
                    enable = "rise_power" if group.level(event) else "fall_power"
                    # the pin falls to turn the output on and rises to turn it off
                    return "fall" if note.table == enable else "rise"
            raise QAError(f"a note names {note.cell} {note.pin} from {note.related} when \"{note.when}\", "
                          f"which is no state of its three-state arcs")
        for group in model.arc_groups:
            if (group.output, group.pin) == (note.pin, note.related):
                if group.sense == "non_unate":
                    return "either"
                return "rise" if rises == (group.sense == "positive_unate") else "fall"
    raise QAError(f"a note names {note.cell} {note.pin} from {note.related}, which is no arc of the run")


def note_capacitance_findings(models, store, notes, header, source):
    """Each note's C_in against the capacitance that the run measured for the input edge that
    makes the note's edge, within half a unit of the last digit that the notes file writes."""
    measured = measured_capacitances(models, store, header, source)
    half = 0.5 * 10 ** -notes_module.C_IN_DIGITS
    findings = []
    for note in notes.values():
        pin = note.related or note.pin
        edge = input_edge(models, note)
        if (note.cell, pin) not in measured:
            raise QAError(f"a note names {note.cell} pin {pin}, whose capacitance the run did not measure")
        caps = measured[(note.cell, pin)]
        expected = max(caps.values()) if edge == "either" else caps[edge]
        # the slack covers the binary error of a value that lies exactly half a unit off
        if abs(note.c_in_ff - expected) <= half * (1 + 1e-9):
            continue
        which = f"the greater of {pin}'s two edges" if edge == "either" else f"{pin} {edge}"
        findings.append(Finding(
            "negative_energy", "error", note.cell, note.pin, note.related, note.table.split("_")[0], note.when,
            note.slew, note.load, note.c_in_ff, "fF", f"note of {note.table} at {note.slew:g}"
            + ("" if np.isnan(note.load) else f", {note.load:g}"),
            f"C_in {note.c_in_ff:.{notes_module.C_IN_DIGITS}f} fF in the note against {expected:.5f} fF "
            f"measured for {which}"))
    return findings


# rise_fall_swapped

def load_slope(table, header):
    """Mean over slews of the energy's slope against load over the upper half of the load index (J/F)."""
    loads = np.asarray(table.index_2, dtype=float) * header.cap_unit
    start = min(len(loads) // 2, len(loads) - 2)
    if start < 0:
        raise QAError(f"an energy table with {len(loads)} loads has no slope")
    values = np.asarray(table.values, dtype=float) * header.energy_unit
    return float(np.mean([np.polyfit(loads[start:], row[start:], 1)[0] for row in values]))


def nearer_other(value, own, other):
    """Whether a value lies further from its own expected value than from the other edge's."""
    return abs(value - own) > abs(value - other)


def slope_findings(written):
    findings = []
    half = written.vdd ** 2 / 2
    for (cell, pin, related, kind, name, when), table in written.tables.items():
        if kind != "internal_power" or table.index_2 is None:
            continue
        rises = name == "rise_power"
        slope = load_slope(table, written.header)
        own, other = (half, -half) if rises else (-half, half)
        # a three-state group's disable edge moves no load, and its enable edge is told from it
        tables = three_state_tables(written, cell, pin, related, when)
        if tables is not None:
            own, other = (own, 0.0) if name == tables[0] else (0.0, -own)
        if nearer_other(slope, own, other):
            findings.append(Finding(
                "rise_fall_swapped", "error", cell, pin, related, "rise" if rises else "fall", when,
                float("nan"), float("nan"), slope, "fJ/fF", f"{name} table of {written.path.name}",
                f"slope over the upper half of the load index lies nearer {other:+.3f} fJ/fF "
                f"than its own {own:+.3f} fJ/fF"))
    return findings


def timing_findings(models, written, store):
    """Delay and transition tables against both edges' direct runs at the validation points."""
    findings = []
    for model in models:
        full_name = model.cell.full_name
        for group in model.arc_groups:
            for name, other in OTHER_EDGE.items():
                try:
                    what = f"{full_name} {group.pin}->{group.output} {name}"
                    own = liberty.own_capacitance(written.pins.get((full_name, group.output), {}))
                    table = validate.external(validate.find_table(written.tables, full_name, group.output, group.pin,
                                                                  "timing", name), own, name, what)
                    table.index_1 = validate.snap(table.index_1, group.slews, what)
                    table.index_2 = validate.snap(table.index_2, group.loads, what)
                except (validate.ValidationError, liberty.LibertyError) as error:
                    raise QAError(f"{written.path}: {error}") from error
                points = [(i, j) for i in range(len(table.index_1)) for j in range(len(table.index_2))]
                distances = {name: [], other: []}
                try:
                    direct = group.direct_tables(store, written.vdd, table.index_1, table.index_2, energy=False)
                    for i, j in points:
                        for edge in (name, other):
                            distances[edge].append(abs(table.values[i, j] - direct[edge][i, j]))
                    for slew, load in off_grid_pairs(table.index_1, table.index_2):
                        off = group.direct_tables(store, written.vdd, [slew], [load], energy=False)
                        value = liberty.bilinear(table, slew, load)
                        for edge in (name, other):
                            distances[edge].append(abs(value - off[edge][0, 0]))
                except KeyError as error:
                    raise QAError(f"no direct run of {full_name} {group.pin}->{group.output} at a "
                                  f"validation point of {name}") from error
                own_mean, other_mean = np.mean(distances[name]), np.mean(distances[other])
                if other_mean < own_mean:
                    to_ps = written.header.time_unit / 1e-12
                    findings.append(Finding(
                        "rise_fall_swapped", "error", full_name, group.output, group.pin, name.split("_")[-1]
                        if name.startswith("cell") else name.split("_")[0], "", float("nan"), float("nan"),
                        own_mean * to_ps, "ps", f"direct runs at {len(distances[name])} validation points",
                        f"mean distance to its own direct runs {own_mean * to_ps:.3f} ps, to {other}'s "
                        f"{other_mean * to_ps:.3f} ps"))
    return findings


# uncovered_when

def event_energy(runs, edge_rises, to_fj, vdd, cap_ff):
    """The run whose internal energy on an output edge is greatest in magnitude: (slew, load, fJ)."""
    best = None
    for slew, load, values in runs:
        for suffix in ("a", "b"):
            if bool(values[f"rises_{suffix}"]) != edge_rises:
                continue
            energy = values[f"supply_{suffix}"] * to_fj - load * cap_ff * vdd ** 2 / 2
            if best is None or abs(energy) > abs(best[2]):
                best = (slew, load, energy)
    return best


def uncovered_findings(models, written, runs):
    findings = []
    for model in models:
        cell = model.cell
        for event in model.events:
            if event.kind == "hidden":
                groups = written.groups(cell.full_name, event.pin, "internal_power")
                if any(covered(when, event) for _, when in groups):
                    continue
                found = runs.of("hidden", cell.name, event)
                slew, _, energy = greatest(found, "rise", runs.to_fj)
                findings.append(Finding(
                    "uncovered_when", "error", cell.full_name, event.pin, "", "rise", condition(event), slew,
                    float("nan"), energy, "fJ", run_label("hidden", cell.name, event, "", slew),
                    f"no internal_power group on {event.pin} covers this hidden state"))
                continue
            if event.kind == "three_state":
                findings += uncovered_three_state(model, event, written, runs)
                continue
            for output, _ in event.outputs:
                for kind in ("internal_power", "timing"):
                    groups = [(related, when) for related, when in written.groups(cell.full_name, output, kind)
                              if related == event.pin]
                    if any(covered(when, event) for _, when in groups):
                        continue
                    found = runs.of("arc", cell.name, event, output)
                    slew, load, energy = event_energy(found, True, runs.to_fj, written.vdd, runs.cap_ff)
                    findings.append(Finding(
                        "uncovered_when", "error", cell.full_name, output, event.pin, "rise", condition(event),
                        slew, load, energy, "fJ", run_label("arc", cell.name, event, output, slew, load),
                        f"no {kind} group of {output} related to {event.pin} covers this state"))
    return findings


def uncovered_three_state(model, event, written, runs):
    """A three-state event must lie under a power group of each output that it turns off and on, and
    under its enable and disable timing groups (the disable one unless it was left out)."""
    cell = model.cell
    findings = []
    for output, _ in event.released:
        kept = all(group.disable_kept for group in model.three_state_groups
                   if (group.pin, group.output) == (event.pin, output))
        kinds = ["internal_power", "three_state_enable"] + (["three_state_disable"] if kept else [])
        for kind in kinds:
            groups = [when for related, when in written.groups(cell.full_name, output, kind) if related == event.pin]
            if any(covered(when, event) for when in groups):
                continue
            found = runs.of("three_state", cell.name, event, output)
            slew, load, values = max(found, key=lambda run: abs(run[2]["supply_b"]))
            findings.append(Finding(
                "uncovered_when", "error", cell.full_name, output, event.pin, "fall", condition(event), slew, load,
                values["supply_b"] * runs.to_fj, "fJ", run_label("three_state", cell.name, event, output, slew, load),
                f"no {kind} group of {output} related to {event.pin} covers this state"))
    return findings


# history_dependent

def state_text(cell, event, output, edge):
    arc = f" to {output}" if output else ""
    return f"{cell} {event.pin}{arc} {edge} when {condition(event)}"


def history_findings(models, store, path, header, vdd):
    """Each edge of each history run against the same edge from its operating point.

    An arc's energy, and a three-state enable's, is taken less its load term, as the table entry
    is formed from one state.
    """
    to_fj = header.energy_unit / 1e-15
    cap_ff = header.cap_unit / 1e-15
    floor_fj = validate.ENERGY_FLOOR_J / 1e-15
    findings = []
    for model in models:
        for point in model.history:
            where = f"{point.label().rstrip()} at {point.slew:g}, {point.load:g}"
            after = store.get(point.key())
            before = store.get(point.operating().key())
            if after is None or before is None:
                missing = "history run" if after is None else "run from the operating point"
                raise QAError(f"{path}: no {missing} of {where}")
            arc = point.event_kind in ("arc", "three_state")
            for suffix, edge, before_edge in (("a", "rise", "fell"), ("b", "fall", "rose")):
                # a three-state event's disable edge (a) moves no load
                moves_load = point.event_kind == "arc" or (point.event_kind == "three_state" and suffix == "b")
                load_fj = point.load * cap_ff * vdd ** 2 / 2 if moves_load else 0.0
                try:
                    history = float(after[f"supply_{suffix}"]) * to_fj - load_fj
                    operating = float(before[f"supply_{suffix}"]) * to_fj - load_fj
                    interval = float(after["interval_ns"])
                    if validate.within(history, operating, validate.ENERGY_PCT, floor_fj):
                        continue
                except (KeyError, TypeError, ValueError, validate.ValidationError) as error:
                    raise QAError(f"{path}: {where}, edge {edge}: unreadable energy ({error})") from error
                bound_fj = validate.bound(operating, validate.ENERGY_PCT, floor_fj)
                ratio = abs(history - operating) / bound_fj
                event = point.event
                findings.append(HistoryFinding(
                    "history_dependent", "miss", model.cell.full_name, point.output if arc else event.pin,
                    event.pin if arc else "", edge, condition(event), point.slew,
                    point.load if arc else float("nan"), history, "fJ", where,
                    f"{history:.3f} fJ {interval:g} ns after {event.pin} {before_edge}, {operating:.3f} fJ from the "
                    f"operating point ({history - operating:+.3f} fJ, {ratio:.2f} of the bound {bound_fj:.3f} fJ)",
                    operating=operating, ratio=ratio,
                    state=state_text(model.cell.name, event, point.output, edge)))
    return findings


def worst_history(findings):
    """The finding furthest outside its bound, the same in any order."""
    if not findings:
        return None
    return max(findings, key=lambda f: (f.ratio, f.state, f.run))


def history_reason(findings, corner):
    worst = worst_history(findings)
    return (f"{len(findings)} findings at {corner}, worst {worst.state}: {worst.value:.2f} fJ after the "
            f"opposite edge against {worst.operating:.2f} fJ from the operating point")


def history_pending(findings, corner, corners, path):
    """Why the pending list does not match the history findings of a corner; empty when it does.

    Every finding is a listed miss, so a row must give their count and the worst state with
    both its numbers. A row that names a corner applies to that corner only.
    """
    path = Path(path)
    rows = [line.split(None, 1) for line in path.read_text().splitlines()] if path.is_file() else []
    reasons = [row[1] if len(row) > 1 else "" for row in rows if row and row[0] == HISTORY_KEY]
    mine = [reason for reason in reasons if corner in reason or not any(name in reason for name in corners)]
    if not findings:
        if mine:
            return [f"{path}: {HISTORY_KEY} stands for {corner}, where the history check found nothing; "
                    "the row must go"]
        return []
    worst = worst_history(findings)
    wanted = [worst.state, f"{worst.value:.2f} fJ", f"{worst.operating:.2f} fJ"]
    count = re.compile(rf"(?<![\d.]){len(findings)} findings?\b")
    if any(count.search(reason) and all(part in reason for part in wanted) for reason in mine):
        return []
    return [f"{len(findings)} history findings at {corner} and no row {HISTORY_KEY} in {path} that gives "
            f"their count and the worst state with both its numbers, such as:\n  {HISTORY_KEY}    "
            f"{history_reason(findings, corner)}"]


# the whole list

def check(spec, liberty_path, notes_path, models, store, source):
    """Every finding of the four rules, and the info rows, for the cells of a written file.

    models and store are the run's own, as the flow holds them or as stored.written_models
    reads them back; source names them in messages.
    """
    written = read_written(liberty_path)
    units = ("time_unit", "cap_unit", "voltage_unit")
    if any(not np.isclose(getattr(written.header, unit), getattr(spec.header, unit)) for unit in units):
        raise QAError(f"{liberty_path}: written in other units than the kit header that its run used")
    try:
        notes = notes_module.read(notes_path)
    except notes_module.NotesError as error:
        raise QAError(str(error)) from error

    written_cells = {key[0] for key in written.tables}
    modelled = {model.cell.full_name for model in models}
    if written_cells - modelled:
        raise QAError(f"{liberty_path}: cells {sorted(written_cells - modelled)} are not among the run's cells")
    models = [model for model in models if model.cell.full_name in written_cells]
    if not models:
        raise QAError(f"{liberty_path}: holds no cell of the run")

    runs = Runs(store, source, spec.header)
    threshold = float(spec.qa["hidden_energy_fj"])
    errors = (hidden_findings(models, written, runs, threshold)
              + negative_findings(written, notes, second_groups(models))
              + note_capacitance_findings(models, store, notes, spec.header, source)
              + slope_findings(written) + timing_findings(models, written, store)
              + uncovered_findings(models, written, runs))
    errors.sort(key=lambda f: (RULES.index(f.rule), f.cell, f.pin, f.related, f.edge, f.condition))
    misses = history_findings(models, store, runs.path, spec.header, written.vdd)
    misses.sort(key=lambda f: (f.cell, f.pin, f.related, f.edge, f.condition))
    return errors + misses + hidden_energies(models, written, runs)


def write(findings, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for finding in findings:
            writer.writerow(finding.row())
