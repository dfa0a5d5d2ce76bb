"""QA rules on a written Liberty file."""

import csv
import re
from pathlib import Path

import numpy as np

from . import liberty

REASONS = ("split", "gate return", "second output")


class QAError(Exception):
    pass


def read_notes(path):
    path = Path(path)
    if not path.is_file():
        raise QAError(f"notes file {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["cell", "pin", "related_pin", "table", "slew", "load", "entry_fJ", "supply_fJ",
                    "c_in_fF", "reason"]
        if reader.fieldnames != expected:
            raise QAError(f"{path}: columns {reader.fieldnames} are not {expected}")
        rows = {}
        for number, row in enumerate(reader, start=2):
            try:
                load = float(row["load"]) if row["load"] else float("nan")
                key = (row["cell"], row["pin"], row["related_pin"], row["table"],
                       round(float(row["slew"]), 6), round(load, 9) if row["load"] else "")
                rows[key] = dict(row, entry=float(row["entry_fJ"]), supply=float(row["supply_fJ"]),
                                 c_in=float(row["c_in_fF"]), load_value=load)
            except ValueError as error:
                raise QAError(f"{path}:{number}: {error}") from error
    return rows


def reason_holds(reason, table, output_pin, supply, load_pf, c_in, vdd):
    """Whether the measured numbers (fJ, pF, fF, V) bear out a stated reason."""
    rises = table == "rise_power" and output_pin
    beyond_load = supply - (load_pf * 1e3 * vdd ** 2 if rises else 0.0)
    if reason == "split":
        return output_pin and table == "fall_power" and supply >= 0
    if reason == "gate return":
        return -c_in * vdd ** 2 <= beyond_load < 0
    return False


def negative_energy(liberty_path, notes_path):
    """Findings for negative entries with no reason, or a reason the numbers do not bear out."""
    library = liberty.read(liberty_path)
    text = Path(liberty_path).read_text()
    match = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    if not match:
        raise QAError(f"{liberty_path}: no nom_voltage")
    vdd = float(match.group(1))
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text) or \
            not re.search(r'voltage_unit\s*:\s*"?1V"?\s*;', text):
        raise QAError(f"{liberty_path}: the re-check reads loads in pF, volts in V and energies in pJ")
    notes = read_notes(notes_path)
    pins = liberty.pin_attributes(library)
    findings = []
    for (cell, pin, related, kind, table_name, _), table in liberty.tables(library).items():
        if kind != "internal_power":
            continue
        output_pin = pins[(cell, pin)]["direction"] == "output"
        for position, value in np.ndenumerate(table.values):
            if value >= 0:
                continue
            slew = table.index_1[position[0]]
            load = table.index_2[position[1]] if table.index_2 is not None else None
            key = (cell, pin, related, table_name, round(slew, 6), round(load, 9) if load is not None else "")
            where = f"{cell} {pin}" + (f" from {related}" if related else "") + \
                f" {table_name} at {slew:g} ns" + (f", {load:g} pF" if load is not None else "")
            note = notes.get(key)
            if note is None:
                findings.append(f"{where}: {value * 1e3:.3f} fJ has no note")
                continue
            if abs(note["entry"] - value * 1e3) > 1e-3 * max(1.0, abs(value * 1e3)):
                findings.append(f"{where}: the note gives {note['entry']:.3f} fJ, the table {value * 1e3:.3f} fJ")
                continue
            if note["reason"] not in REASONS:
                findings.append(f"{where}: {value * 1e3:.3f} fJ has no reason (supply {note['supply']:.3f} fJ)")
                continue
            if not reason_holds(note["reason"], table_name, output_pin, note["supply"], load or 0.0,
                                note["c_in"], vdd):
                findings.append(f"{where}: reason '{note['reason']}' does not hold for supply "
                                f"{note['supply']:.3f} fJ and C_in {note['c_in']:.3f} fF")
    return findings
