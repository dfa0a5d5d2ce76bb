"""Fits on the staggered grid, and the tables of each Liberty group."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from . import cells as logic
from .characterise import Point, off_grid, off_grid_pairs, staggered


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


def load_term(load, vdd, rises):
    """What the load adds to an output's internal energy beyond the residual, under the split model."""
    return np.asarray(load) * vdd ** 2 * ((1.0 if rises else 0.0) - 0.5)


def booked(remainder, least_remainder, loads, least, vdd, rises, second, others, own=0.0):
    """Internal energy that a group books for one state, from its supply residual over the loads.

    A state that books this output first carries the whole event, less half of C*VDD^2 of its
    own load, of the output's own capacitance and of the smallest load of each other output that
    it moves. A state that books it second carries only the change from the smallest load, so its
    entries start at zero.
    """
    loads = np.asarray(loads, dtype=float)[None, :]
    if second:
        return (remainder - np.asarray(least_remainder)[:, None] + load_term(loads, vdd, rises)
                - load_term(least, vdd, rises))
    return remainder + load_term(loads, vdd, rises) - (others * least + own) * vdd ** 2 / 2


def own_edges(own):
    """The output's own capacitance for each output edge, zero where it has none."""
    own = own or {}
    return {edge: float(own.get(edge, 0.0)) for edge in ("rise", "fall")}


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
    # per state: whether it books this output second, and how many other outputs it moves
    seconds: tuple = ()
    others: tuple = ()
    least: float = float("nan")

    def __post_init__(self):
        self.seconds = tuple(self.seconds) or (False,) * len(self.states)
        self.others = tuple(self.others) or (0,) * len(self.states)
        if np.isnan(self.least):
            self.least = float(self.loads[0])

    @property
    def sense(self):
        senses = {dict(event.outputs)[self.output] for event in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    @property
    def second(self):
        """Whether every state of the group books its output second."""
        return all(self.seconds)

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

    def state_values(self, store, event, slews, loads, vdd, energy=True):
        """Per output edge: arrays of delay, transition, supply and its residual over the points."""
        out = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                measure = store[self.point(event, slew, load).key()]
                for edge in ("a", "b"):
                    direction = output_edge(measure, edge)
                    rises = direction == "rise"
                    values = [("delay", measure[f"delay_{edge}"]), ("transition", measure[f"slew_{edge}"])]
                    if energy:
                        values += [("residual", residual(measure[f"supply_{edge}"], load, vdd, rises)),
                                   ("supply", measure[f"supply_{edge}"])]
                    for name, value in values:
                        out.setdefault((name, direction), np.zeros((len(slews), len(loads))))[i, j] = value
        return out

    def tables(self, store, vdd, own=None):
        """Published tables from the fits: the slowest state for timing, the mean state for energy.

        own gives the output's own capacitance by output edge, which the energy books with the load.
        """
        own = own_edges(own)
        per_state = []
        loads = np.concatenate([[self.least], self.loads])
        for event, second, others in zip(self.states, self.seconds, self.others, strict=True):
            train = self.state_values(store, event, self.train_slews(), self.train_loads(), vdd)
            fitted = {}
            for (name, direction), values in train.items():
                if name == "supply":
                    continue
                surface = fit_surface(self.train_slews(), self.train_loads(), values, self.slews, loads)
                if name == "residual":
                    fitted[("internal", direction)] = booked(surface[:, 1:], surface[:, 0], self.loads, self.least,
                                                             vdd, direction == "rise", second, others,
                                                             own[direction])
                else:
                    fitted[(name, direction)] = surface[:, 1:]
            per_state.append(fitted)
        return combine(per_state)

    def direct_tables(self, store, vdd, slews=None, loads=None, energy=True, own=None):
        """The same tables from direct runs at the given points; timing only where energy is false.

        A state that books its output second takes its change from the run at the smallest
        load and the same slew, which only the published slews have.
        """
        own = own_edges(own)
        slews = self.slews if slews is None else slews
        loads = self.loads if loads is None else loads
        per_state = []
        for event, second, others in zip(self.states, self.seconds, self.others, strict=True):
            values = self.state_values(store, event, slews, loads, vdd, energy)
            if energy:
                least = self.state_values(store, event, slews, [self.least], vdd) if second else None
                for direction in ("rise", "fall"):
                    if ("residual", direction) not in values:
                        continue
                    rises = direction == "rise"
                    least_residual = least[("residual", direction)][:, 0] if second else None
                    values[("internal", direction)] = booked(values[("residual", direction)], least_residual,
                                                             loads, self.least, vdd, rises, second, others,
                                                             own[direction])
                    if second:
                        values[("supply", direction)] = (values[("supply", direction)]
                                                         - least[("supply", direction)][:, :1])
            per_state.append(values)
        return combine(per_state)


def combine(per_state):
    """Timing of the slowest state and energy of the mean state, for each output edge."""
    tables = {}
    for direction in ("rise", "fall"):
        if ("delay", direction) not in per_state[0]:
            raise FitError(f"no {direction} edge among the runs")
        tables[f"cell_{direction}"] = np.stack([state[("delay", direction)] for state in per_state]).max(axis=0)
        tables[f"{direction}_transition"] = np.stack(
            [state[("transition", direction)] for state in per_state]).max(axis=0)
        for name, table in (("internal", f"{direction}_power"), ("supply", f"{direction}_supply")):
            if (name, direction) in per_state[0]:
                tables[table] = np.stack([state[(name, direction)] for state in per_state]).mean(axis=0)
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



@dataclass
class ThreeStateGroup:
    """The enable and disable arcs of a three-state output from the pin that turns it off and on,
    and the energy of each side state.

    Each state is one level that the output is driven to. Its enable edge (the pin falling) runs
    with the output starting at the other rail and only the load on it, which gives the enable
    delay, slew and energy; its disable edge (the pin rising) runs in the same run, which gives the
    disable energy. The disable delay comes from a run of its own with the output held at
    mid-rail, and depends on the slew only.
    """

    cell: str
    pin: str
    output: str
    states: list
    slews: np.ndarray
    loads: np.ndarray
    extra_slews: list = field(default_factory=list)
    extra_loads: list = field(default_factory=list)
    # false once the disable arc missed validation and is left out of the written library
    disable_kept: bool = True

    @property
    def disable_arc(self):
        """The disable arc's name where it is left out (summary.json, left_out.csv, signoff/pending)."""
        return f"three_state_disable/{self.pin}->{self.output}"

    def level(self, event):
        return dict(event.released)[self.output]

    @staticmethod
    def when(event):
        """The `when` of a state's power group: the state of every other input."""
        return logic.condition([event.side], [pin for pin, _ in event.side])

    def disable_name(self, event):
        """Liberty's delay table of a state's disable: cell_rise is 0 to Z, cell_fall 1 to Z."""
        return "cell_fall" if self.level(event) else "cell_rise"

    def train_slews(self):
        return training_axis(self.slews, self.extra_slews)

    def train_loads(self):
        return training_axis(self.loads, self.extra_loads)

    def point(self, event, slew, load):
        return Point("three_state", self.cell, event, self.output, float(slew), float(load))

    def disable_point(self, event, slew):
        # the source holds the output, so the load plays no part; the smallest is on it
        return Point("disable", self.cell, event, self.output, float(slew), float(self.loads[0]))

    def training_points(self):
        return ([self.point(e, s, l) for e in self.states for s in self.train_slews() for l in self.train_loads()]
                + [self.disable_point(e, s) for e in self.states for s in self.train_slews()])

    def published_points(self):
        return ([self.point(e, s, l) for e in self.states for s in self.slews for l in self.loads]
                + [self.disable_point(e, s) for e in self.states for s in self.slews])

    def off_grid_points(self):
        return ([self.point(e, s, l) for e in self.states for s, l in off_grid_pairs(self.slews, self.loads)]
                + [self.disable_point(e, s) for e in self.states for s in off_grid(self.slews)])

    def state_values(self, store, event, slews, loads, vdd):
        """Enable delay, slew and residual, and disable supply energy, of one state over the points."""
        rises = self.level(event)
        out = {name: np.zeros((len(slews), len(loads))) for name in ("delay", "transition", "residual",
                                                                      "enable_supply", "disable")}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                measure = store[self.point(event, slew, load).key()]
                out["delay"][i, j] = measure["delay_b"]
                out["transition"][i, j] = measure["slew_b"]
                out["enable_supply"][i, j] = measure["supply_b"]
                out["residual"][i, j] = residual(measure["supply_b"], load, vdd, rises)
                out["disable"][i, j] = measure["supply_a"]
        return out

    def disable_delays(self, store, event, slews):
        return np.asarray([store[self.disable_point(event, slew).key()]["delay_a"] for slew in slews])

    def state_tables(self, event, values, loads, vdd, own=None):
        """Liberty's names for one state's enable and power tables: the enable edge is the direction
        that the output moves, and the disable edge takes the other power table."""
        rises = self.level(event)
        on, off = ("rise", "fall") if rises else ("fall", "rise")
        internal = (values["residual"] + load_term(np.asarray(loads)[None, :], vdd, rises)
                    - own_edges(own)[on] * vdd ** 2 / 2)
        return {"enable": {f"cell_{on}": values["delay"], f"{on}_transition": values["transition"]},
                "power": {f"{on}_power": internal, f"{off}_power": values["disable"]},
                "supply": {f"{on}_power": values["enable_supply"], f"{off}_power": values["disable"]}}

    def tables(self, store, vdd, own=None):
        """Published tables from the fits, keyed as direct_tables keys them."""
        train_s, train_l = self.train_slews(), self.train_loads()
        out = {"enable": {}, "disable": {}, "power": {}, "supply": {}}
        for event in self.states:
            train = self.state_values(store, event, train_s, train_l, vdd)
            fitted = {name: fit_surface(train_s, train_l, values, self.slews, self.loads)
                      for name, values in train.items()}
            named = self.state_tables(event, fitted, self.loads, vdd, own)
            out["enable"].update(named["enable"])
            out["disable"][self.disable_name(event)] = fit_curve(train_s, self.disable_delays(store, event, train_s),
                                                              self.slews)
            out["power"][event.side] = named["power"]
            out["supply"][event.side] = named["supply"]
        return out

    def direct_tables(self, store, vdd, slews=None, loads=None, energy=True, own=None):
        """The same tables from direct runs at the given points; timing only where energy is false."""
        slews = self.slews if slews is None else slews
        loads = self.loads if loads is None else loads
        out = {"enable": {}, "disable": {}, "power": {}, "supply": {}}
        for event in self.states:
            named = self.state_tables(event, self.state_values(store, event, slews, loads, vdd), loads, vdd, own)
            out["enable"].update(named["enable"])
            out["disable"][self.disable_name(event)] = self.disable_delays(store, event, slews)
            if energy:
                out["power"][event.side] = named["power"]
                out["supply"][event.side] = named["supply"]
        return out

    def disable_direct(self, store, slews):
        """The disable delays alone at the given slews."""
        return {self.disable_name(event): self.disable_delays(store, event, slews) for event in self.states}


def three_state_groups(cell, events, slews, loads):
    groups = {}
    for event in events:
        for output, _ in event.released:
            groups.setdefault((event.pin, output), []).append(event)
    return [ThreeStateGroup(cell.name, pin, output, states, np.asarray(slews), np.asarray(loads))
            for (pin, output), states in groups.items()]


def arc_groups(cell, events, slews, loads):
    groups = {}
    for event in events:
        for output, _ in event.outputs:
            groups.setdefault((event.pin, output), []).append(event)
    return [ArcGroup(cell.name, pin, output, states, np.asarray(slews), np.asarray(loads),
                     seconds=tuple(cell.books_second(event, output) for event in states),
                     others=tuple(len(event.outputs) - 1 for event in states), least=float(loads[0]))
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
