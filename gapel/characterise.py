"""Decks for the events of a cell, and their measurements in library units."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import cells as logic
from .pool import Run

DECKS = Path(__file__).parent / "decks"
GUARD = 0.05e-9
START = 0.1e-9

# expected CPU seconds of a run, from tests/bench/cost.py on the CI sample: a small fixed
# part, and a part for each device and each maximum time step of a transient
RUN_FIXED_S = 0.02
DEVICE_STEP_S = 12e-6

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


def netlist_devices(path, full_name):
    """Number of device lines inside the cell's .subckt."""
    text = Path(path).read_text()
    body = re.search(rf"^\s*\.subckt\s+{re.escape(full_name)}\b.*?$(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    return len(re.findall(r"^\s*[XM]\S*\s", body.group(1), re.M | re.I)) if body else 0


class Characteriser:
    """Builds decks for one cell at one corner and turns ngspice results into library units."""

    def __init__(self, spec, corner, cell, netlist):
        self.spec = spec
        self.corner = corner
        self.cell = cell
        self.netlist = Path(netlist).resolve()
        self.header = spec.header
        self.ports = netlist_ports(self.netlist, cell.full_name)
        self.devices = netlist_devices(self.netlist, cell.full_name)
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

    def deck_header(self):
        """The deck text before its runs: models, netlist, sources and loads."""
        nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
        ports = " ".join(nodes.get(port, port.lower()) for port in self.ports)
        # each run sets the waveforms and loads with alter, so the header holds placeholders
        sources = [f"Vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)" for pin in self.cell.inputs]
        loads = [f"Cload_{out.lower()} {out.lower()} 0 1f" for out in self.cell.outputs]
        return template("cell").substitute(
            cell=self.cell.full_name, corner=self.corner.name,
            models=self.spec.models, process=self.corner.process, netlist=self.netlist,
            temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            input_sources="\n".join(sources), ports=ports, loads="\n".join(loads))

    def stimulus(self, side, pin=None, times=None, load=None, output=None):
        """alter lines for every input waveform and output load of one run.

        pin switches up at t1 and down at t2; the other inputs hold their side levels.
        """
        vdd = self.corner.vdd
        lines = []
        for name in self.cell.inputs:
            if name == pin:
                t1, t2, ramp = times["t1"], times["t2"], times["ramp"]
                wave = [0, 0, t1, 0, t1 + ramp, vdd, t2, vdd, t2 + ramp, 0]
            else:
                level = vdd if side[name] else 0.0
                wave = [0, level, 1e-9, level]
            lines.append(f"alter @vin_{name.lower()}[pwl] = [ " + " ".join(f"{v:.6e}" for v in wave) + " ]")
        small = self.spec.load_index(self.cell.name)[0]
        for out in self.cell.outputs:
            value = load if out == output and load is not None else small
            lines.append(f"alter cload_{out.lower()} = {value * self.header.cap_unit:.6e}")
        return lines

    def run_block(self, point):
        vdd = self.corner.vdd
        times = self.schedule(point.slew, point.load)
        params = self.stimulus(dict(point.event.side), point.event.pin, times, point.load, point.output)
        fields = {name: f"{value:.6e}" for name, value in times.items()}
        fields.update(params="\n".join(params), pin=point.event.pin.lower(),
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

    def leakage_block(self, point):
        vdd = self.corner.vdd
        power = [f" + {vdd:g}*i(vin_{pin.lower()})" for pin, value in point.state if value]
        return template("leakage_run").substitute(
            params="\n".join(self.stimulus(dict(point.state))), vdd=f"{vdd:g}", input_power="".join(power))

    def cost(self, point):
        """Expected CPU seconds of one run."""
        if point.kind == "leakage":
            return RUN_FIXED_S
        times = self.schedule(point.slew, point.load)
        return RUN_FIXED_S + DEVICE_STEP_S * self.devices * times["tstop"] / times["tmax"]

    def runs(self, points):
        """One pool run for each point; every run of this cell and corner can share a deck."""
        header = self.deck_header()
        out = []
        for point in points:
            block = self.leakage_block(point) if point.kind == "leakage" else self.run_block(point)
            out.append(Run(f"{self.cell.name}-{self.corner.name}", header, block, tuple(KEYS[point.kind]),
                           self.describe(point), self.cost(point)))
        return out

    def describe(self, point):
        if point.kind == "leakage":
            return point.label()
        load = f" load {point.load:g}" if point.kind == "arc" else ""
        return f"{point.label()} slew {point.slew:g}{load}"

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
    """Add the converted results of the points not yet in store, from the cache or new runs."""
    by_cell = {}
    for point in points:
        if point.key() not in store:
            by_cell.setdefault(point.cell, {})[point.key()] = point
    if not by_cell:
        return store
    todo = [point for group in by_cell.values() for point in group.values()]
    runs = [run for cell, group in by_cell.items() for run in characterisers[cell].runs(list(group.values()))]
    results = pool.run(runs, label=label)
    for point, raw in zip(todo, results):
        store[point.key()] = characterisers[point.cell].convert(point, raw)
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

