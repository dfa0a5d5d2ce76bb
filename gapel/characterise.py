"""Decks for the events of a cell, and their measurements in library units."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import cells as logic
from .pool import Job

DECKS = Path(__file__).parent / "decks"
GUARD = 0.05e-9
START = 0.1e-9
RUNS_PER_DECK = 24

ARC_KEYS = ["delay_a", "slew_a", "delay_b", "slew_b", "qpwr_a", "qpb_a", "qpwr_b", "qpb_b",
            "ipwr_a", "ipb_a", "ipwr_b", "ipb_b", "qin_a", "qin_b", "vend_a", "vend_b"]
HIDDEN_KEYS = ["qpwr_a", "qpb_a", "qpwr_b", "qpb_b", "ipwr_a", "ipb_a", "ipwr_b", "ipb_b",
               "qin_a", "qin_b", "vmax", "vmin"]
CAPACITANCE_KEYS = ["qin_a", "qin_b", "iin_a", "iin_b"]
LEAKAGE_KEYS = ["leak"]
KEYS = {"arc": ARC_KEYS, "hidden": HIDDEN_KEYS, "capacitance": CAPACITANCE_KEYS,
        "leakage": LEAKAGE_KEYS}


class MeasurementError(Exception):
    pass


def template(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise MeasurementError(f"deck template {path} is missing")
    return Template(path.read_text())


@dataclass(frozen=True)
class Point:
    """One simulation: an event of a cell at an input slew and output load (library units)."""

    kind: str
    cell: str
    event: logic.Event
    output: str
    slew: float
    load: float

    def key(self):
        return (self.kind, self.cell, self.event.label(), self.output,
                round(self.slew, 12), round(self.load, 12))

    def label(self):
        return f"{self.kind} {self.cell} {self.event.label()} {self.output}"


@dataclass(frozen=True)
class LeakagePoint:
    kind: str
    cell: str
    state: tuple        # ((pin, value), ...)

    def key(self):
        return (self.kind, self.cell, tuple(self.state))

    def label(self):
        return f"leakage {self.cell} " + " ".join(f"{p}={int(v)}" for p, v in self.state)


def netlist_ports(path, full_name):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"netlist {path} is missing")
    text = path.read_text()
    match = re.search(rf"^\s*\.subckt\s+{re.escape(full_name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise MeasurementError(f"{path}: no .subckt {full_name}")
    if not re.search(r"^\s*\.ends", text, re.M | re.I):
        raise MeasurementError(f"{path}: .subckt {full_name} has no .ends")
    if not re.search(r"^\s*[XM]\S*\s", text[match.end():], re.M | re.I):
        raise MeasurementError(f"{path}: .subckt {full_name} holds no device")
    return match.group(1).split()


class Characteriser:
    """Builds decks for one cell at one corner and turns ngspice results into library units."""

    def __init__(self, spec, corner, cell, netlist):
        self.spec = spec
        self.corner = corner
        self.cell = cell
        self.netlist = Path(netlist).resolve()
        self.header = spec.header
        self.ports = netlist_ports(self.netlist, cell.full_name)
        expected = set(cell.inputs) | set(cell.outputs) | {"VPWR", "VPB", "VGND", "VNB"}
        if set(self.ports) != expected:
            raise MeasurementError(f"{self.netlist}: ports {self.ports} differ from the spec's {sorted(expected)}")
        if not self.header.split_model:
            raise MeasurementError("the kit header does not use the split switching-power model, "
                                   "which is the only energy convention GAPEL writes")
        self.settings = spec.simulation
        self.drive = float(spec.cells[cell.name]["drive_kohm"]) * 1e3

    # timing of one run, in seconds

    def ramp(self, slew):
        lower, upper = self.header.slew_lower["rise"], self.header.slew_upper["rise"]
        return slew * self.header.time_unit * self.header.slew_derate / (upper - lower)

    def schedule(self, slew, load):
        ramp = self.ramp(slew)
        settle = (self.settings["settle_factor"] * self.drive * load * self.header.cap_unit
                  + self.settings["settle_min_ns"] * 1e-9)
        t1 = START
        t2 = t1 + ramp + settle
        end = t2 + ramp + settle
        tstop = end + GUARD
        step = min(max(self.settings["step_share"] * ramp, self.settings["step_min_ps"] * 1e-12),
                   self.settings["step_max_ps"] * 1e-12)
        return dict(ramp=ramp, t1=t1, t2=t2, tstop=tstop, tmax=step, tstep=step,
                    wa0=t1 - GUARD, wa1=t2 - GUARD, wb0=t2 - GUARD, wb1=end)

    # deck text

    def body(self, kind, count, runs):
        nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
        ports = " ".join(nodes.get(port, port.lower()) for port in self.ports)
        sources = []
        params = []
        for pin in self.cell.inputs:
            node = pin.lower()
            params.append(f"lo_{node}=0 hi_{node}=0")
            sources.append(f"Vin_{node} {node} 0 pwl(0 {{lo_{node}}} {{t1}} {{lo_{node}}} {{t1+ramp}} "
                           f"{{hi_{node}}} {{t2}} {{hi_{node}}} {{t2+ramp}} {{lo_{node}}})")
        loads = []
        for out in self.cell.outputs:
            params.append(f"cl_{out.lower()}=1f")
            loads.append(f"Cload_{out.lower()} {out.lower()} 0 {{cl_{out.lower()}}}")
        return template("cell").substitute(
            kind=kind, cell=self.cell.full_name, corner=self.corner.name, count=count,
            models=self.spec.models, process=self.corner.process, netlist=self.netlist,
            temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            level_params=" ".join(params), input_sources="\n".join(sources), ports=ports,
            loads="\n".join(loads), runs="\n".join(runs))

    def levels(self, event, switching=True):
        vdd = self.corner.vdd
        lines = []
        side = dict(event.side)
        for pin in self.cell.inputs:
            node = pin.lower()
            if pin == event.pin and switching:
                low, high = 0.0, vdd
            else:
                low = high = vdd if side[pin] else 0.0
            lines.append(f"alterparam lo_{node}={low:g}")
            lines.append(f"alterparam hi_{node}={high:g}")
        return lines

    def run_block(self, index, point):
        vdd = self.corner.vdd
        times = self.schedule(point.slew, point.load)
        params = [f"alterparam ramp={times['ramp']:.6e}", f"alterparam t1={times['t1']:.6e}",
                  f"alterparam t2={times['t2']:.6e}"]
        params += self.levels(point.event)
        small = self.spec.load_index(self.cell.name)[0]
        for out in self.cell.outputs:
            load = point.load if out == point.output else small
            params.append(f"alterparam cl_{out.lower()}={load * self.header.cap_unit:.6e}")
        fields = {name: f"{value:.6e}" for name, value in times.items()}
        fields.update(index=index, label=point.event.label(), slew=f"{point.slew:g}",
                      load=f"{point.load:g}", params="\n".join(params), pin=point.event.pin.lower(),
                      out=(point.output or self.cell.outputs[0]).lower())
        if point.kind == "arc":
            sense = dict(point.event.outputs)[point.output]
            dir_a = "fall" if sense == "negative_unate" else "rise"
            dir_b = "rise" if dir_a == "fall" else "fall"
            threshold = self.header
            for edge, direction, input_edge in (("a", dir_a, "rise"), ("b", dir_b, "fall")):
                fields[f"dir_{edge}"] = direction
                fields[f"vin_{edge}"] = f"{threshold.input_threshold[input_edge] * vdd:.6g}"
                fields[f"vout_{edge}"] = f"{threshold.output_threshold[direction] * vdd:.6g}"
                low = threshold.slew_lower[direction] * vdd
                high = threshold.slew_upper[direction] * vdd
                start, end = (low, high) if direction == "rise" else (high, low)
                fields[f"slew_from_{edge}"] = f"{start:.6g}"
                fields[f"slew_to_{edge}"] = f"{end:.6g}"
        return template(f"{point.kind}_run").substitute(fields)

    def leakage_block(self, index, point):
        vdd = self.corner.vdd
        params = []
        power = []
        for pin, value in point.state:
            level = vdd if value else 0.0
            params.append(f"alterparam lo_{pin.lower()}={level:g}")
            params.append(f"alterparam hi_{pin.lower()}={level:g}")
            if value:
                power.append(f" + {vdd:g}*i(vin_{pin.lower()})")
        return template("leakage_run").substitute(
            index=index, label=point.label(), params="\n".join(params), vdd=f"{vdd:g}",
            input_power="".join(power))

    def jobs(self, points):
        """Decks of at most RUNS_PER_DECK runs each, one kind per deck, in a fixed order."""
        jobs = []
        by_kind = {}
        for point in points:
            by_kind.setdefault(point.kind, []).append(point)
        for kind in sorted(by_kind):
            group = sorted(by_kind[kind], key=lambda p: p.key())
            for start in range(0, len(group), RUNS_PER_DECK):
                chunk = group[start:start + RUNS_PER_DECK]
                if kind == "leakage":
                    blocks = [self.leakage_block(i, p) for i, p in enumerate(chunk)]
                else:
                    blocks = [self.run_block(i, p) for i, p in enumerate(chunk)]
                deck = self.body(kind, len(chunk), blocks)
                name = f"{self.cell.name}-{self.corner.name}-{kind}-{start // RUNS_PER_DECK}"
                jobs.append((Job(name, deck, [KEYS[kind]] * len(chunk)), chunk))
        return jobs

    # measurements in library units

    def convert(self, point, raw):
        vdd = self.corner.vdd
        header = self.header
        energy_unit = header.energy_unit
        cap_unit = header.cap_unit
        if point.kind == "leakage":
            return {"leakage": raw["leak"] / header.leakage_unit}
        times = self.schedule(point.slew, point.load)
        out = {}
        if point.kind == "capacitance":
            # charge that the source gives the pin, over the swing
            out["cap_rise"] = -raw["qin_a"] / vdd / cap_unit
            out["cap_fall"] = raw["qin_b"] / vdd / cap_unit
            return out

        for edge, start, end in (("a", times["wa0"], times["wa1"]), ("b", times["wb0"], times["wb1"])):
            leak = -vdd * (raw[f"ipwr_{edge}"] + raw[f"ipb_{edge}"])
            supply = -vdd * (raw[f"qpwr_{edge}"] + raw[f"qpb_{edge}"]) - leak * (end - start)
            out[f"supply_{edge}"] = supply / energy_unit
            out[f"leak_{edge}"] = leak
        if point.kind == "hidden":
            rail_low, rail_high = raw["vmin"], raw["vmax"]
            if rail_high - rail_low > 0.5 * vdd:
                raise MeasurementError(f"{point.label()} slew {point.slew:g}: a hidden event moved "
                                       f"the output from {rail_low:.3f} V to {rail_high:.3f} V")
            return out

        sense = dict(point.event.outputs)[point.output]
        rises_on_a = sense == "positive_unate"
        for edge, output_rises in (("a", rises_on_a), ("b", not rises_on_a)):
            rail = vdd if output_rises else 0.0
            settled = abs(raw[f"vend_{edge}"] - rail)
            if settled > self.settings["settle_share"] * vdd:
                raise MeasurementError(
                    f"{point.label()} slew {point.slew:g} load {point.load:g}: output is "
                    f"{settled * 1e3:.1f} mV from its rail at the end of the window; drive_kohm "
                    f"of {self.cell.name} is too small for this load")
            out[f"delay_{edge}"] = raw[f"delay_{edge}"] / header.time_unit
            out[f"slew_{edge}"] = raw[f"slew_{edge}"] / header.time_unit / header.slew_derate
            out[f"rises_{edge}"] = output_rises
            # a delay may be negative under a slow input, a slew may not
            if not out[f"slew_{edge}"] > 0:
                raise MeasurementError(f"{point.label()}: slew {out[f'slew_{edge}']} is not positive")
        return out


def arc_points(cell, events, slews, loads):
    points = []
    for event in events:
        for output, _ in event.outputs:
            for slew, load in itertools.product(slews, loads):
                points.append(Point("arc", cell.name, event, output, float(slew), float(load)))
    return points


def hidden_points(cell, events, slews, load):
    return [Point("hidden", cell.name, event, "", float(slew), float(load))
            for event in events for slew in slews]


def capacitance_points(cell, events, slew, load):
    return [Point("capacitance", cell.name, event, "", float(slew), float(load)) for event in events]


def leakage_points(cell):
    points = []
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        points.append(LeakagePoint("leakage", cell.name, tuple(zip(cell.inputs, bits))))
    return points


def measure(pool, characterisers, points, store, label="decks"):
    """Simulate the points not yet in store, and add their converted results."""
    todo = {}
    for point in points:
        if point.key() not in store:
            todo.setdefault(point.cell, {})[point.key()] = point
    jobs = []
    for cell_name, group in todo.items():
        jobs.extend((characterisers[cell_name], job, chunk)
                    for job, chunk in characterisers[cell_name].jobs(list(group.values())))
    if not jobs:
        return store
    results = pool.run([job for _, job, _ in jobs], label=label)
    for (characteriser, job, chunk), result in zip(jobs, results):
        for point, raw in zip(chunk, result):
            store[point.key()] = characteriser.convert(point, raw)
    return store


def staggered(index):
    """Geometric midpoints of an index plus half a step beyond each end."""
    index = np.asarray(index, dtype=float)
    logs = np.log(index)
    middle = (logs[:-1] + logs[1:]) / 2
    first = logs[0] - (logs[1] - logs[0]) / 2
    last = logs[-1] + (logs[-1] - logs[-2]) / 2
    return np.exp(np.concatenate([[first], middle, [last]]))


def off_grid(index):
    """Points a third of the way into each interval."""
    index = np.asarray(index, dtype=float)
    return index[:-1] + (index[1:] - index[:-1]) / 3


def off_grid_pairs(slews, loads):
    """Diagonal and anti-diagonal intervals, so both axes and both last intervals are covered."""
    slew_points, load_points = off_grid(slews), off_grid(loads)
    count = min(len(slew_points), len(load_points))
    pairs = set()
    for k in range(count):
        pairs.add((k, k))
        pairs.add((k, count - 1 - k))
    pairs.add((len(slew_points) - 1, len(load_points) - 1))
    return sorted((float(slew_points[i]), float(load_points[j])) for i, j in pairs)

