"""Fits on the staggered grid, and the tables of each Liberty group."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from . import cells as logic
from .characterise import Point, off_grid_pairs, staggered


class FitError(Exception):
    pass


def fit_surface(train_slews, train_loads, values, slews, loads):
    """Cubic spline in log slew and log load through the training points."""
    train_slews, train_loads = np.asarray(train_slews), np.asarray(train_loads)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(train_slews), len(train_loads)):
        raise FitError(f"training values have shape {values.shape}, "
                       f"expected {(len(train_slews), len(train_loads))}")
    if not np.all(np.isfinite(values)):
        raise FitError("training values hold a non-finite number")
    order_s = min(3, len(train_slews) - 1)
    order_l = min(3, len(train_loads) - 1)
    spline = RectBivariateSpline(np.log(train_slews), np.log(train_loads), values,
                                 kx=order_s, ky=order_l, s=0)
    return spline(np.log(np.asarray(slews)), np.log(np.asarray(loads)))


def fit_curve(train_slews, values, slews):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise FitError("training values hold a non-finite number")
    return CubicSpline(np.log(train_slews), values)(np.log(np.asarray(slews)))


def training_axis(published, extra):
    """Staggered points and refinement lines, never on a published point and never doubled."""
    out = []
    for value in np.sort(np.concatenate([staggered(published), np.asarray(extra, dtype=float)])):
        if np.any(np.isclose(published, value, rtol=1e-6, atol=0)):
            continue
        if out and np.isclose(out[-1], value, rtol=1e-6, atol=0):
            continue
        out.append(float(value))
    return np.asarray(out)


def output_edge(measure, edge):
    return "rise" if measure[f"rises_{edge}"] else "fall"


def residual(supply, load, vdd, rises):
    """Supply energy less the exact C*VDD^2 that a rising output draws for its load."""
    return supply - (load * vdd ** 2 if rises else 0.0)


@dataclass
class ArcGroup:
    """Timing and internal power of one output against one related pin."""

    cell: str
    pin: str
    output: str
    states: list
    slews: np.ndarray
    loads: np.ndarray
    extra_slews: list = field(default_factory=list)
    extra_loads: list = field(default_factory=list)

    @property
    def sense(self):
        senses = {dict(event.outputs)[self.output] for event in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    def train_slews(self):
        return training_axis(self.slews, self.extra_slews)

    def train_loads(self):
        return training_axis(self.loads, self.extra_loads)

    def point(self, event, slew, load):
        return Point("arc", self.cell, event, self.output, float(slew), float(load))

    def training_points(self):
        return [self.point(e, s, l) for e in self.states
                for s in self.train_slews() for l in self.train_loads()]

    def published_points(self):
        return [self.point(e, s, l) for e in self.states for s in self.slews for l in self.loads]

    def off_grid_points(self):
        return [self.point(e, s, l) for e in self.states for s, l in off_grid_pairs(self.slews, self.loads)]

    def state_values(self, store, event, slews, loads, vdd):
        """Per output edge: arrays of delay, transition and energy residual over the points."""
        out = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                measure = store[self.point(event, slew, load).key()]
                for edge in ("a", "b"):
                    direction = output_edge(measure, edge)
                    rises = direction == "rise"
                    for name, value in (("delay", measure[f"delay_{edge}"]),
                                        ("transition", measure[f"slew_{edge}"]),
                                        ("residual", residual(measure[f"supply_{edge}"], load, vdd, rises)),
                                        ("supply", measure[f"supply_{edge}"])):
                        out.setdefault((name, direction), np.zeros((len(slews), len(loads))))[i, j] = value
        return out

    def tables(self, store, vdd):
        """Published tables from the fits: the slowest state for timing, the mean state for energy."""
        per_state = []
        for event in self.states:
            train = self.state_values(store, event, self.train_slews(), self.train_loads(), vdd)
            fitted = {}
            for (name, direction), values in train.items():
                if name == "supply":
                    continue
                fitted[(name, direction)] = fit_surface(self.train_slews(), self.train_loads(), values,
                                                        self.slews, self.loads)
            per_state.append(fitted)
        return combine(per_state, self.loads, vdd)

    def direct_tables(self, store, vdd, slews=None, loads=None):
        """The same tables from direct runs at the given points."""
        slews = self.slews if slews is None else slews
        loads = self.loads if loads is None else loads
        per_state = [self.state_values(store, event, slews, loads, vdd) for event in self.states]
        return combine(per_state, loads, vdd)


def combine(per_state, loads, vdd):
    tables = {}
    for direction in ("rise", "fall"):
        if ("delay", direction) not in per_state[0]:
            raise FitError(f"no {direction} edge among the runs")
        delay = np.stack([state[("delay", direction)] for state in per_state])
        transition = np.stack([state[("transition", direction)] for state in per_state])
        remainder = np.stack([state[("residual", direction)] for state in per_state])
        tables[f"cell_{direction}"] = delay.max(axis=0)
        tables[f"{direction}_transition"] = transition.max(axis=0)
        load_term = np.asarray(loads)[None, :] * vdd ** 2 * (1.0 if direction == "rise" else 0.0)
        tables[f"{direction}_power"] = (remainder.mean(axis=0) + load_term
                                        - np.asarray(loads)[None, :] * vdd ** 2 / 2)
        if ("supply", direction) in per_state[0]:
            tables[f"{direction}_supply"] = np.stack(
                [state[("supply", direction)] for state in per_state]).mean(axis=0)
    return tables


@dataclass
class HiddenGroup:
    """Hidden power of one input pin: the edges that switch no output."""

    cell: str
    pin: str
    states: list
    slews: np.ndarray
    load: float
    extra_slews: list = field(default_factory=list)

    def train_slews(self):
        return training_axis(self.slews, self.extra_slews)

    def point(self, event, slew):
        return Point("hidden", self.cell, event, "", float(slew), float(self.load))

    def training_points(self):
        return [self.point(e, s) for e in self.states for s in self.train_slews()]

    def published_points(self):
        return [self.point(e, s) for e in self.states for s in self.slews]

    def state_values(self, store, event, slews):
        values = {"rise_power": [], "fall_power": []}
        for slew in slews:
            measure = store[self.point(event, slew).key()]
            values["rise_power"].append(measure["supply_a"])
            values["fall_power"].append(measure["supply_b"])
        return {name: np.asarray(v) for name, v in values.items()}

    def tables(self, store):
        fitted = []
        for event in self.states:
            values = self.state_values(store, event, self.train_slews())
            fitted.append({name: fit_curve(self.train_slews(), v, self.slews) for name, v in values.items()})
        return {name: np.mean([f[name] for f in fitted], axis=0) for name in ("rise_power", "fall_power")}

    def direct_tables(self, store, slews=None):
        slews = self.slews if slews is None else slews
        per_state = [self.state_values(store, event, slews) for event in self.states]
        return {name: np.mean([s[name] for s in per_state], axis=0) for name in ("rise_power", "fall_power")}



def arc_groups(cell, events, slews, loads):
    groups = {}
    for event in events:
        for output, _ in event.outputs:
            groups.setdefault((event.pin, output), []).append(event)
    return [ArcGroup(cell.name, pin, output, states, np.asarray(slews), np.asarray(loads))
            for (pin, output), states in groups.items()]


def hidden_groups(cell, events, slews, load):
    groups = {}
    for event in events:
        if event.kind == "hidden":
            groups.setdefault(event.pin, []).append(event)
    return [HiddenGroup(cell.name, pin, states, np.asarray(slews), float(load))
            for pin, states in groups.items()]


def when(cell, group):
    """The `when` of an arc or hidden group: the OR of its side states."""
    others = [pin for pin in cell.inputs if pin != group.pin]
    return logic.condition([event.side for event in group.states], others)
