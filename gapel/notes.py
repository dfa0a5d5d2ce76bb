"""Reasons of negative energy entries, and the notes file that lists them beside each Liberty file."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

REASONS = ("split", "gate return", "second output")
# A heavier load slows a falling output, so its pull-up conducts less while both devices are
# on, and the supply energy of the edge can drop a little as the load grows (fa_1's COUT: up to
# 0.17 fJ at 1.5 ns). A drop up to the energy floor of validation still leaves the booked half
# of the added C*VDD^2 as the cause of a negative second-output entry.
SECOND_SLACK_FJ = 0.5
# decimals of the C_in column
C_IN_DIGITS = 4
COLUMNS = ["cell", "pin", "related_pin", "when", "table", "slew", "load", "entry_fJ", "supply_fJ", "c_in_fF",
           "reason"]


class NotesError(Exception):
    pass


@dataclass
class Note:
    """One negative entry. Slew and load are in the Liberty file's units (load is NaN on an input pin)."""

    cell: str
    pin: str
    related: str
    table: str
    slew: float
    load: float
    entry_fj: float
    supply_fj: float
    c_in_ff: float
    reason: str
    when: str = ""      # the group's, which tells apart groups of one pin and related pin

    def key(self):
        return note_key(self.cell, self.pin, self.related, self.table, self.slew, self.load, self.when)


def note_key(cell, pin, related, table, slew, load, when=""):
    load = "" if load is None or math.isnan(load) else round(load, 9)
    return (cell, pin, related, when, table, round(slew, 6), load)


def beyond_load(supply_fj, load_ff, vdd, output_rises):
    """Supply energy less the C*VDD^2 that a rising output draws for its load (fJ)."""
    return supply_fj - (load_ff * vdd ** 2 if output_rises else 0.0)


def holds(reason, supply_fj, load_ff, c_in_ff, vdd, output_pin, output_rises, second=False):
    """Whether the measured numbers bear out a stated reason.

    The entry of a second-output group is a change from the smallest load, and so is its
    supply energy. Only the second-output reason speaks of such an entry: it holds on a falling
    output whose supply energy dropped by no more than SECOND_SLACK_FJ as the load grew.
    """
    if second:
        return (reason == "second output" and output_pin and not output_rises
                and supply_fj >= -SECOND_SLACK_FJ)
    remainder = beyond_load(supply_fj, load_ff, vdd, output_pin and output_rises)
    if reason == "split":
        return output_pin and not output_rises and supply_fj >= 0
    if reason == "gate return":
        return -c_in_ff * vdd ** 2 <= remainder < 0
    return False


def reason_for(entry_fj, supply_fj, load_ff, c_in_ff, vdd, output_pin, output_rises, second=False):
    """The reason of a negative entry, 'none' when no reason holds, '' for an entry that is not negative."""
    if entry_fj >= 0:
        return ""
    for reason in REASONS:
        if holds(reason, supply_fj, load_ff, c_in_ff, vdd, output_pin, output_rises, second):
            return reason
    return "none"


# the file

def number(value):
    return f"{value:.10f}" if abs(value) >= 1e-4 or value == 0 else f"{value:.6e}"


def write(notes, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for note in notes:
            writer.writerow([note.cell, note.pin, note.related, note.when, note.table, number(note.slew),
                             "" if math.isnan(note.load) else number(note.load), f"{note.entry_fj:.4f}",
                             f"{note.supply_fj:.4f}", f"{note.c_in_ff:.{C_IN_DIGITS}f}", note.reason])


def read(path):
    """Notes keyed by note_key; a missing file, other columns or a bad number is an error."""
    path = Path(path)
    if not path.is_file():
        raise NotesError(f"notes file {path} is missing")
    notes = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise NotesError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
        for line, row in enumerate(reader, start=2):
            try:
                note = Note(row["cell"], row["pin"], row["related_pin"], row["table"], float(row["slew"]),
                            float(row["load"]) if row["load"] else float("nan"), float(row["entry_fJ"]),
                            float(row["supply_fJ"]), float(row["c_in_fF"]), row["reason"], row["when"])
            except (TypeError, ValueError) as error:
                raise NotesError(f"{path}:{line}: {error}") from error
            notes[note.key()] = note
    return notes
