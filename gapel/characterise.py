"""Decks for the events of a cell, and their measurements in library units."""

import itertools
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import cells as logic
from . import netlist as netlist_module
from .pool import Run
from .spec import TOLERANCES

DECKS = Path(__file__).parent / "decks"
GUARD = 0.05e-9
START = 0.1e-9
# share of VDD from its rail within which an output has passed every timing threshold
PASSED = 0.1

# expected CPU seconds of a run, checked against tests/bench/cost.py on the CI sample: a small
# fixed part, and for each device of each of its two transients a part for the edge, whose
# steps the truncation-error control sets, and a part for each capped step of the window
RUN_FIXED_S = 0.01
DEVICE_EDGE_S = 2.5e-3
DEVICE_STEP_S = 5e-6

TAIL_KEYS = ["qpwr_third", "qpb_third", "qpwr_last", "qpb_last"]
ARC_KEYS = [f"{name}_{edge}" for edge in "ab" for name in
            ["passed", "delay", "slew", "qpwr", "qpb", "ipwr", "ipb", *TAIL_KEYS, "vhalf", "vquarter", "qin",
             "vend"]]
HIDDEN_KEYS = [f"{name}_{edge}" for edge in "ab" for name in
               ["qpwr", "qpb", "ipwr", "ipb", *TAIL_KEYS, "qin", "vmax", "vmin"]]
HISTORY_KEYS = [f"{name}_{edge}" for edge in "ab" for name in
                ["vbefore", "qpwr", "qpb", "ipwr", "ipb", *TAIL_KEYS, "vhalf", "vquarter", "vend", "qin",
                 "vmax", "vmin"]]
CAPACITANCE_KEYS = ["qin_a", "iin_a", "qin_b", "iin_b"]
LEAKAGE_KEYS = ["leak"]
KEYS = {"arc": ARC_KEYS, "sum": ARC_KEYS, "hidden": HIDDEN_KEYS, "history": HISTORY_KEYS,
        "capacitance": CAPACITANCE_KEYS, "leakage": LEAKAGE_KEYS}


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
    # ((output, load), ...) of the other outputs of a sum run, which are at the smallest
    # load of their index in every other run
    other_loads: tuple = ()

    def key(self):
        key = (self.kind, self.cell, self.event.label(), self.output, round(self.slew, 12), round(self.load, 12))
        if self.other_loads:
            key += (tuple((output, round(load, 12)) for output, load in self.other_loads),)
        return key

    def label(self):
        return f"{self.kind} {self.cell} {self.event.label()} {self.output}"

    @property
    def event_kind(self):
        """The kind of run that a history run repeats (arc or hidden); a sum run times an arc; any
        other run's own kind."""
        if self.kind == "sum":
            return "arc"
        return self.event.kind if self.kind == "history" else self.kind

    def loads(self):
        """The load of each output that has one of its own in this run."""
        return {self.output: self.load, **dict(self.other_loads)} if self.output else {}

    def moved_load(self):
        """The sum of the loads of the outputs that the edge moves, each of which must have one."""
        loads = self.loads()
        missing = [output for output, _ in self.event.outputs if output not in loads]
        if missing:
            raise MeasurementError(f"{self.label()}: the run gives {', '.join(missing)} no load")
        return sum(loads[output] for output, _ in self.event.outputs)

    def operating(self):
        """The run of the same state at the same point that starts from its operating point."""
        return Point(self.event_kind, self.cell, self.event, self.output, self.slew, self.load)


@dataclass(frozen=True)
class LeakagePoint:
    kind: str
    cell: str
    state: tuple        # ((pin, value), ...)

    def key(self):
        return (self.kind, self.cell, tuple(self.state))

    def label(self):
        return f"leakage {self.cell} " + " ".join(f"{p}={int(v)}" for p, v in self.state)


class Characteriser:
    """Builds decks for one cell at one corner and turns ngspice results into library units."""

    def __init__(self, spec, corner, cell, netlist, library=None):
        self.spec = spec
        self.corner = corner
        self.cell = cell
        self.netlist = Path(netlist).resolve()
        # the .lib file of the decks, the kit's own unless a cut copy of its section is given
        self.library = Path(library).resolve() if library else spec.models
        self.header = spec.header
        read = netlist_module.read_checked(self.netlist, cell.full_name, spec.kit_netlist, spec.models,
                                           corner.process)
        self.ports = read.ports
        self.devices = len(read.devices)
        expected = set(cell.inputs) | set(cell.outputs) | {"VPWR", "VPB", "VGND", "VNB"}
        if set(self.ports) != expected:
            raise MeasurementError(f"{self.netlist}:{read.line}: ports {' '.join(self.ports)} differ from the "
                                   f"spec's {' '.join(sorted(expected))} ({spec.path}, cell {cell.name})")
        if not self.header.split_model:
            raise MeasurementError("the kit header does not use the split switching-power model, "
                                   "which is the only energy convention GAPEL writes")
        self.settings = spec.simulation
        self.drive = float(spec.cells[cell.name]["drive_kohm"]) * 1e3

    # timing of one run, in seconds

    def ramp(self, slew):
        lower, upper = self.header.slew_lower["rise"], self.header.slew_upper["rise"]
        return slew * self.header.time_unit * self.header.slew_derate / (upper - lower)

    def step(self, ramp, load):
        """Maximum time step: a share of the larger of the input ramp and the expected output edge.

        ngspice's truncation-error control sets the step itself, with tolerances tight enough for
        these small nodes, so the cap only keeps it from striding over an edge. Tying it to the
        slower of input and output leaves the quiet tail of a fast edge to the error control.
        """
        settings = self.settings
        # the drive resistance only sizes the cap; a weaker corner gets a finer cap than it needs
        transition = settings["transition_factor"] * self.drive * load * self.header.cap_unit
        cap = settings["step_cap_share"] * max(ramp, transition)
        return min(max(cap, settings["step_cap_least_ps"] * 1e-12), settings["step_cap_greatest_ps"] * 1e-12)

    def settle(self, load, extension=0):
        """Settle time after each ramp: a first guess, doubled once for each extension."""
        first = (self.settings["settle_factor"] * self.drive * load * self.header.cap_unit
                 + self.settings["settle_min_ns"] * 1e-9)
        return first * 2 ** extension

    def schedule(self, slew, load, extension=0):
        """Times of each of the run's two transients, which share one schedule."""
        ramp = self.ramp(slew)
        settle = self.settle(load, extension)
        close = START + ramp + settle
        step = self.step(ramp, load)
        return dict(ramp=ramp, t1=START, w0=START - GUARD, w1=close, wh=close - settle / 2,
                    wq=close - settle / 4, tstop=close + GUARD, tmax=step, tstep=step, settle=settle)

    def history_schedule(self, slew, load, extension=0):
        """The schedule of a run, moved later so that the opposite edge at t0 comes first.

        The measured ramp starts history_interval_ns after the opposite ramp ends. Every window
        keeps its length, so energies and unsettled read a history run as they read its partner.
        """
        times = self.schedule(slew, load, extension)
        shift = times["ramp"] + self.settings["history_interval_ns"] * 1e-9
        moved = {name: times[name] + shift for name in ("t1", "w0", "w1", "wh", "wq", "tstop")}
        return {**times, **moved, "t0": START}

    @staticmethod
    def window_load(point):
        """The load that sizes a run's step cap and settle time: the largest of its outputs'."""
        return max([point.load, *point.loads().values()])

    def times(self, point, extension=0):
        if point.kind == "history":
            return self.history_schedule(point.slew, self.window_load(point), extension)
        return self.schedule(point.slew, self.window_load(point), extension)

    def unsettled(self, point, raw, extension=0):
        """Why a run's windows closed before the cell settled, or '' when both had settled.

        The energy that an edge would still gain if its settle time were doubled is foreseen
        from its last two quarters (less what the load took on a rising output). A tail that
        shrinks from one quarter to the next by a ratio r gains at most r / (1 - r) of the last
        quarter from then on, and no tail that shrinks at all gains more than four quarters in
        a doubling. That gain may be at most settle_energy_share of the edge's energy or
        settle_energy_fj, whichever is larger. An arc's output must also be within
        settle_share of VDD of its rail, and an arc run's output must have passed its timing
        thresholds, whatever settle_share allows.
        """
        if point.kind not in ("arc", "sum", "hidden", "history"):
            return ""
        vdd = self.corner.vdd
        settings = self.settings
        times = self.schedule(point.slew, self.window_load(point), extension)
        energies = self.energies(point, raw, extension)
        load = point.load * self.header.cap_unit if point.event_kind == "arc" else 0.0
        rails = {"a": None, "b": None}
        if point.event_kind == "arc":
            rises_on_a = dict(point.event.outputs)[point.output] == "positive_unate"
            rails = {"a": vdd if rises_on_a else 0.0, "b": 0.0 if rises_on_a else vdd}
        quarter = times["w1"] - times["wq"]
        reasons = []
        for edge, rail in rails.items():
            leak = energies[f"leak_{edge}"]
            gains = []
            for part, start, end in (("third", "vhalf", "vquarter"), ("last", "vquarter", "vend")):
                gain = -vdd * (raw[f"qpwr_{part}_{edge}"] + raw[f"qpb_{part}_{edge}"]) - leak * quarter
                if rail is not None and rail > 0:
                    gain -= load * vdd * (raw[f"{end}_{edge}"] - raw[f"{start}_{edge}"])
                gains.append(gain)
            foreseen = foreseen_gain(*gains)
            energy = energies[edge] - load * vdd ** 2 / 2
            allowed = max(settings["settle_energy_share"] * abs(energy), settings["settle_energy_fj"] * 1e-15)
            if not foreseen <= allowed:
                reasons.append(f"edge {edge} would gain about {foreseen * 1e15:.3g} fJ in a settle time twice as long")
            if point.kind in ("arc", "sum") and not self.passed(point, raw, edge, extension):
                reasons.append(f"output had not passed its thresholds at the close of edge {edge}")
            if rail is not None:
                gap = abs(raw[f"vend_{edge}"] - rail)
                if not gap <= settings["settle_share"] * vdd:
                    reasons.append(f"output {gap * 1e3:.3g} mV from its rail at the close of edge {edge}")
        return "; ".join(reasons)

    def passed(self, point, raw, edge, extension=0):
        """Whether an arc run's output passed its timing thresholds on an edge, by the deck's own flag."""
        flag = raw.get(f"passed_{edge}")
        if flag not in (0, 1):
            read = "is missing" if flag is None else f"reads {flag!r}"
            raise MeasurementError(f"{self.describe(point, extension)}: passed_{edge} {read}, where the deck "
                                   f"writes 1 or 0")
        return flag == 1

    def energies(self, point, raw, extension=0):
        """Supply energy of each edge in joules, less the leakage before the edge over the window."""
        vdd = self.corner.vdd
        times = self.schedule(point.slew, self.window_load(point), extension)
        out = {}
        for edge in ("a", "b"):
            leak = -vdd * (raw[f"ipwr_{edge}"] + raw[f"ipb_{edge}"])
            out[edge] = -vdd * (raw[f"qpwr_{edge}"] + raw[f"qpb_{edge}"]) - leak * (times["w1"] - times["w0"])
            out[f"leak_{edge}"] = leak
        return out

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
            models=self.library, process=self.corner.process, netlist=self.netlist,
            options=" ".join([f"{name}={self.settings[name]:g}" for name in TOLERANCES]
                             + [f"method={self.settings['method']}"]),
            temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            input_sources="\n".join(sources), ports=ports, loads="\n".join(loads))

    def stimulus(self, side, pin=None, times=None, loads=None, rising=True):
        """alter lines for every input waveform and output load of one transient.

        pin ramps at t1, up or down; the other inputs hold their side levels. Where times has a
        t0, pin first makes the opposite edge there. loads gives the outputs whose load is not
        the smallest of the cell's index.
        """
        vdd = self.corner.vdd
        lines = []
        for name in self.cell.inputs:
            if name == pin:
                start, end = (0.0, vdd) if rising else (vdd, 0.0)
                wave = [0, start, times["t1"], start, times["t1"] + times["ramp"], end]
                if "t0" in times:
                    wave = [0, end, times["t0"], end, times["t0"] + times["ramp"], start] + wave[2:]
            else:
                # A held input puts its one breakpoint at the close of the transient. One at 1 ns
                # landed inside an fa_1 output edge and failed the run with a time step too small.
                level = vdd if side[name] else 0.0
                wave = [0, level, times["tstop"] if times else 1e-9, level]
            lines.append(f"alter @vin_{name.lower()}[pwl] = [ " + " ".join(f"{v:.6e}" for v in wave) + " ]")
        small = self.spec.load_index(self.cell.name)[0]
        loads = loads or {}
        for out in self.cell.outputs:
            value = loads.get(out, small)
            lines.append(f"alter cload_{out.lower()} = {value * self.header.cap_unit:.6e}")
        return lines

    def run_block(self, point, extension=0):
        """Both edges of one point: the pin rises in one transient and falls in another.

        Each transient starts from its own operating point, so the second edge never sees a
        stack node still drifting after the first. The first transient's measures are kept
        in variables, because the second transient's plot replaces them. A history run makes
        the opposite edge first in each transient.
        """
        vdd = self.corner.vdd
        times = self.times(point, extension)
        side = dict(point.event.side)
        pin = point.event.pin
        params_a = self.stimulus(side, pin, times, point.loads(), rising=True)
        params_b = [line for line in self.stimulus(side, pin, times, point.loads(), rising=False)
                    if line.startswith(f"alter @vin_{pin.lower()}[")]
        first = [key for key in KEYS[point.kind] if key.endswith("_a")]
        fields = {name: f"{value:.6e}" for name, value in times.items()}
        fields.update(params_a="\n".join(params_a), params_b="\n".join(params_b), pin=pin.lower(),
                      out=(point.output or self.cell.outputs[0]).lower(),
                      keep="\n".join(f'set keep_{key} = "$&{key}"' for key in first),
                      restore="\n".join(f"let {key} = $keep_{key}" for key in first))
        if point.event_kind == "arc" and point.kind != "history":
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
                fields[f"rail_{edge}"] = f"{vdd if direction == 'rise' else 0.0:.6g}"
            # delay and slew are measured only once the output has passed every threshold, and
            # the deck's passed flag marks an edge that had not, so a window that closed too early
            # reads as unsettled and is not a failed run
            fields["passed"] = f"{PASSED * vdd:.6g}"
        # a sum run is an arc run with more than one output loaded
        return template(f"{'arc' if point.kind == 'sum' else point.kind}_run").substitute(fields)

    def leakage_block(self, point):
        vdd = self.corner.vdd
        power = [f" + {vdd:g}*i(vin_{pin.lower()})" for pin, value in point.state if value]
        return template("leakage_run").substitute(
            params="\n".join(self.stimulus(dict(point.state))), vdd=f"{vdd:g}", input_power="".join(power))

    def cost(self, point, extension=0):
        """Expected CPU seconds of one run."""
        if point.kind == "leakage":
            return RUN_FIXED_S
        times = self.times(point, extension)
        return RUN_FIXED_S + 2 * self.devices * (DEVICE_EDGE_S + DEVICE_STEP_S * times["tstop"] / times["tmax"])

    def runs(self, points, extensions=None):
        """One pool run for each point; every run of this cell and corner can share a deck."""
        header = self.deck_header()
        extensions = extensions or [0] * len(points)
        out = []
        for point, extension in zip(points, extensions, strict=True):
            if point.kind == "leakage":
                block = self.leakage_block(point)
            else:
                block = self.run_block(point, extension)
            out.append(Run(f"{self.cell.name}-{self.corner.name}", header, block, tuple(KEYS[point.kind]),
                           self.describe(point, extension), self.cost(point, extension)))
        return out

    def describe(self, point, extension=0):
        if point.kind == "leakage":
            return point.label()
        load = f" load {point.load:g}" if point.event_kind == "arc" else ""
        load += "".join(f", {output} {value:g}" for output, value in point.other_loads)
        longer = f" settle x{2 ** extension}" if extension else ""
        return f"{point.label()} slew {point.slew:g}{load}{longer}"

    # measurements in library units

    def convert(self, point, raw, extension=0):
        vdd = self.corner.vdd
        header = self.header
        energy_unit = header.energy_unit
        cap_unit = header.cap_unit
        if point.kind == "leakage":
            return {"leakage": raw["leak"] / header.leakage_unit}
        out = {"settle_ns": self.settle(self.window_load(point), extension) * 1e9, "settle_doublings": extension}
        if point.kind == "capacitance":
            # charge that the source gives the pin, over the swing
            out["cap_rise"] = -raw["qin_a"] / vdd / cap_unit
            out["cap_fall"] = raw["qin_b"] / vdd / cap_unit
            return out

        energies = self.energies(point, raw, extension)
        for edge in ("a", "b"):
            out[f"supply_{edge}"] = energies[edge] / energy_unit
            out[f"leak_{edge}"] = energies[f"leak_{edge}"]
        if point.kind == "history":
            return self.convert_history(point, raw, out)
        if point.kind == "hidden":
            rail_low = min(raw["vmin_a"], raw["vmin_b"])
            rail_high = max(raw["vmax_a"], raw["vmax_b"])
            if rail_high - rail_low > 0.5 * vdd:
                raise MeasurementError(f"{point.label()} slew {point.slew:g}: a hidden event moved "
                                       f"the output from {rail_low:.3f} V to {rail_high:.3f} V")
            return out

        sense = dict(point.event.outputs)[point.output]
        rises_on_a = sense == "positive_unate"
        for edge, output_rises in (("a", rises_on_a), ("b", not rises_on_a)):
            # the deck fills in delay and slew of an edge that had not passed, so they are refused
            if not self.passed(point, raw, edge, extension):
                raise MeasurementError(f"{self.describe(point, extension)}: the output had not passed its "
                                       f"thresholds at the close of edge {edge}, so it has no delay or slew")
            out[f"delay_{edge}"] = raw[f"delay_{edge}"] / header.time_unit
            out[f"slew_{edge}"] = raw[f"slew_{edge}"] / header.time_unit / header.slew_derate
            out[f"rises_{edge}"] = output_rises
            # a delay may be negative under a slow input, a slew may not
            if not out[f"slew_{edge}"] > 0:
                raise MeasurementError(f"{point.label()}: slew {out[f'slew_{edge}']} is not positive")
        return out

    def convert_history(self, point, raw, out):
        """A history run's energies, once its output was where the measured edge expects it."""
        vdd = self.corner.vdd
        out["interval_ns"] = float(self.settings["history_interval_ns"])
        if point.event_kind == "hidden":
            low = min(raw["vmin_a"], raw["vmin_b"], raw["vbefore_a"], raw["vbefore_b"])
            high = max(raw["vmax_a"], raw["vmax_b"], raw["vbefore_a"], raw["vbefore_b"])
            if high - low > 0.5 * vdd:
                raise MeasurementError(f"{self.describe(point)}: a hidden event moved the output from "
                                       f"{low:.3f} V to {high:.3f} V")
            return out
        rises_on_a = dict(point.event.outputs)[point.output] == "positive_unate"
        for edge, output_rises in (("a", rises_on_a), ("b", not rises_on_a)):
            out[f"rises_{edge}"] = output_rises
            start = 0.0 if output_rises else vdd
            gap = abs(raw[f"vbefore_{edge}"] - start)
            # the opposite edge must have brought the output to the measured edge's start
            if not gap <= self.settings["settle_share"] * vdd:
                raise MeasurementError(f"{self.describe(point)}: the output was {gap * 1e3:.3g} mV from its "
                                       f"rail before edge {edge}, so the history interval is too short")
        return out


def foreseen_gain(third, last):
    """Energy a tail gains over a doubled settle time, from its last two quarters (in joules)."""
    bound = 4 * abs(last)
    if third != 0 and 0 <= last / third < 1:
        ratio = last / third
        return min(bound, abs(last) * ratio / (1 - ratio))
    return bound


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


def history_points(cell, events, slews, loads):
    """One history point for each state in the middle of its grid; a hidden state at the smallest load."""
    slew = float(slews[(len(slews) - 1) // 2])
    load = float(loads[(len(loads) - 1) // 2])
    points = []
    for event in events:
        if event.kind == "hidden":
            points.append(Point("history", cell.name, event, "", slew, float(loads[0])))
        for output, _ in event.outputs:
            points.append(Point("history", cell.name, event, output, slew, load))
    return points


def sum_points(cell, events, slews, loads):
    """Runs with every output loaded, for each pin with an event that moves more than one output.

    Every arc event of such a pin runs once at the middle slew, with the outputs at loads
    above the smallest that differ from each other in booking order.
    """
    slew = float(slews[(len(slews) - 1) // 2])
    middle = len(loads) // 2
    check = {output: float(loads[min(middle + k, len(loads) - 1)]) for k, output in enumerate(cell.booking)}
    pins = {event.pin for event in events if len(event.outputs) > 1}
    points = []
    for event in events:
        if event.pin in pins and event.outputs:
            output = cell.first_moved(event)
            others = tuple((other, check[other]) for other in cell.outputs if other != output)
            points.append(Point("sum", cell.name, event, output, slew, check[output], others))
    return points


def capacitance_points(cell, events, slew, load):
    return [Point("capacitance", cell.name, event, "", float(slew), float(load)) for event in events]


def leakage_points(cell):
    points = []
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        points.append(LeakagePoint("leakage", cell.name, tuple(zip(cell.inputs, bits))))
    return points


def measure(pool, characterisers, points, store, label="decks", extensions=None):
    """Add the converted results of the points not yet in store, from the cache or new runs.

    A run whose windows closed before the cell settled is run again with every settle time
    doubled, up to settle_extensions doublings. extensions gives, by point key, the doublings
    that a point starts with (none where it is not given).
    """
    extensions = extensions or {}
    pending = {}
    for point in points:
        if point.key() not in store:
            pending.setdefault(point.cell, {})[point.key()] = (point, int(extensions.get(point.key(), 0)))
    limit = min((int(c.settings["settle_extensions"]) for c in characterisers.values()), default=0)
    while pending:
        todo = [item for group in pending.values() for item in group.values()]
        runs = [run for cell, group in pending.items()
                for run in characterisers[cell].runs([point for point, _ in group.values()],
                                                     [extension for _, extension in group.values()])]
        levels = sorted({extension for _, extension in todo})
        name = label if levels == [0] else f"{label}, settle x{2 ** levels[0]}"
        if len(levels) > 1:
            name += f" to x{2 ** levels[-1]}"
        results = pool.run(runs, label=name)
        again = {}
        unsettled = []
        for (point, extension), raw in zip(todo, results):
            characteriser = characterisers[point.cell]
            reason = characteriser.unsettled(point, raw, extension)
            if reason:
                again.setdefault(point.cell, {})[point.key()] = (point, extension + 1)
                unsettled.append((characteriser, point, extension, reason))
            else:
                store[point.key()] = characteriser.convert(point, raw, extension)
        spent = [item for item in unsettled if item[2] >= limit]
        if spent:
            characteriser, point, extension, reason = spent[0]
            raise MeasurementError(
                f"{characteriser.describe(point, extension)} never settled after {extension} doublings "
                f"of its settle time: {reason} ({len(spent)} runs in all)")
        pending = again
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

