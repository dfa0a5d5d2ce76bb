"""How far a change of the simulation settings moves the measured figures, against their bounds."""

import math
from dataclasses import dataclass

from .characterise import MeasurementError
from .validate import ENERGY_FLOOR_J, ENERGY_PCT, TIMING_FLOOR_S, TIMING_PCT, bound

# a setting has converged when no figure moves by more than this share of its validation bound
SHARE = 0.1


class ConvergenceError(Exception):
    pass


@dataclass
class Move:
    label: str          # the point, as its characteriser describes it
    figure: str         # delay_a, slew_b, energy_a, ...
    value: float        # seconds or joules, with the settings judged against
    moved: float        # the same figure with the other settings
    bound: float

    @property
    def share(self):
        return abs(self.moved - self.value) / self.bound


def booked_load(point):
    """The load in library units whose half C*VDD^2 each edge of a run books outside its energy.

    A sum run takes off the load of every output that its edge moves, as the sum check of
    validation does. An arc run takes off its own output's load only, so on an edge that moves
    two outputs its energy keeps the half C*VDD^2 of the other output's smallest load.
    """
    if point.kind == "sum":
        try:
            return point.moved_load()
        except MeasurementError as error:
            raise ConvergenceError(str(error)) from error
    return point.load if point.event_kind in ("arc", "three_state") else 0.0


def figures(point, measured, vdd, cap_unit, time_unit, energy_unit):
    """Delay, slew and internal energy of each edge in seconds and joules, with their bounds.

    The bound is the validation bound of the first figure, so a move reads as a share of it.
    """
    out = {}
    if point.kind == "disable":
        value = measured["delay_a"] * time_unit
        return {"delay_a": (value, bound(value, TIMING_PCT, TIMING_FLOOR_S))}
    # a history run of an arc books the load term as its arc does, and measures no timing; a
    # three-state run's disable edge (a) moves no load, and its enable edge (b) is timed
    load = booked_load(point) * cap_unit
    timed = {"arc": ("a", "b"), "three_state": ("b",)}.get(point.kind, ())
    for edge in ("a", "b"):
        booked = 0.0 if point.event_kind == "three_state" and edge == "a" else load
        energy = measured[f"supply_{edge}"] * energy_unit - booked * vdd ** 2 / 2
        out[f"energy_{edge}"] = (energy, bound(energy, ENERGY_PCT, ENERGY_FLOOR_J))
        if edge in timed:
            for name in ("delay", "slew"):
                value = measured[f"{name}_{edge}"] * time_unit
                out[f"{name}_{edge}"] = (value, bound(value, TIMING_PCT, TIMING_FLOOR_S))
    return out


def second_output(base, least):
    """Energy figures of an output that its edge moves second, from its figures and those at the smallest load.

    The library books only the change from the run at the smallest load and the same slew on
    such an output, so that change is judged against its own bound.
    """
    out = {}
    for edge in ("a", "b"):
        name = f"energy_{edge}"
        if name not in base or name not in least:
            raise ConvergenceError(f"no {name} to form the second output's change from")
        value = base[name][0] - least[name][0]
        out[f"change_{edge}"] = (value, bound(value, ENERGY_PCT, ENERGY_FLOOR_J))
    return out


def moves(label, base, other):
    """One move for each figure of base, which other must hold as well."""
    missing = sorted(set(base) - set(other))
    if missing:
        raise ConvergenceError(f"{label}: no {', '.join(missing)} in the compared run")
    return [Move(label, name, value, other[name][0], limit) for name, (value, limit) in base.items()]


def worst(rows):
    """The move with the largest share of its bound; ties keep the first."""
    if not rows:
        raise ConvergenceError("no figures to judge")
    unread = [row for row in rows if not math.isfinite(row.share)]
    return unread[0] if unread else max(rows, key=lambda row: row.share)


def judge(rows, share=SHARE):
    """The worst move and whether it lies within share of its bound."""
    row = worst(rows)
    return row, row.share <= share
