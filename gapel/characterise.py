"""Decks for the events of a cell, and their measurements in library units."""

import itertools
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import cells as logic
from . import netlist as netlist_module
from .pool import Run
from .spec import INDEX_DECIMALS, TOLERANCES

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
# a three-state run: the pin's rise turns the output off (edge a) and its fall turns it on (edge b)
THREE_STATE_KEYS = ([f"{name}_a" for name in ["qpwr", "qpb", "ipwr", "ipb", *TAIL_KEYS, "qin", "vbefore", "vend"]]
                    + [f"{name}_b" for name in ["vbefore", "vend", "passed", "delay", "slew", "qpwr", "qpb", "ipwr",
                                                "ipb", *TAIL_KEYS, "vhalf", "vquarter", "qin"]])
DISABLE_KEYS = ["ihold_a", "iend_a", "passed_a", "delay_a"]
OUTPUT_CAPACITANCE_KEYS = ["qout_a", "iout_a", "qout_b", "iout_b"]
KEYS = {"arc": ARC_KEYS, "sum": ARC_KEYS, "hidden": HIDDEN_KEYS, "history": HISTORY_KEYS,
        "capacitance": CAPACITANCE_KEYS, "leakage": LEAKAGE_KEYS, "three_state": THREE_STATE_KEYS,
        "disable": DISABLE_KEYS, "output_capacitance": OUTPUT_CAPACITANCE_KEYS}
# A disable delay runs from the pin's threshold to the moment the current that the output stage
# drives into the output, held at mid-rail by a source, falls to this share of its value before
# the edge (Architecture, Decks and measurements).
DISABLE_SHARE = 0.1
# A source holds a three-state output through a switch, which a run opens this long before its
# window starts where the output is to float from a chosen level.
RELEASE_LEAD = 0.025e-9
# the switch: about 1 ohm on; off, it passes at most 18 fA at 1.8 V
HOLD_SWITCH = ".model gapel_hold sw vt=0.5 vh=0.1 ron=1 roff=1e14"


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

    @property
    def timed(self):
        """Whether the run has an output edge whose delay and slew are read: arc, sum, three-state."""
        return self.kind in ("arc", "sum", "three_state")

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
        if point.kind == "disable":
            if self.passed(point, raw, "a", extension):
                return ""
            return (f"the current into the held output was {abs(raw['iend_a']):.3g} A at the close, above "
                    f"{DISABLE_SHARE:g} of its {abs(raw['ihold_a']):.3g} A before the edge")
        if point.kind not in ("arc", "sum", "hidden", "history", "three_state"):
            return ""
        vdd = self.corner.vdd
        settings = self.settings
        times = self.schedule(point.slew, self.window_load(point), extension)
        energies = self.energies(point, raw, extension)
        # the rail that each edge's output moves to, where it moves; the rail itself is judged
        # on combinational arcs only, since a released three-state output stays where it was
        rails = {"a": None, "b": None}
        judged = point.event_kind == "arc"
        if judged:
            rises_on_a = dict(point.event.outputs)[point.output] == "positive_unate"
            rails = {"a": vdd if rises_on_a else 0.0, "b": 0.0 if rises_on_a else vdd}
        elif point.event_kind == "three_state":
            rails["b"] = vdd if dict(point.event.released)[point.output] else 0.0
        quarter = times["w1"] - times["wq"]
        reasons = []
        for edge, rail in rails.items():
            load = point.load * self.header.cap_unit if rail is not None else 0.0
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
            if point.timed and rail is not None and not self.passed(point, raw, edge, extension):
                reasons.append(f"output had not passed its thresholds at the close of edge {edge}")
            if judged:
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
        # a three-state output gets a source that a run may connect through a switch
        for out in self.cell.three_state:
            node = out.lower()
            loads += [f"Vhold_{node} hold_{node} 0 pwl(0 0 1n 0)", f"Vctl_{node} ctl_{node} 0 pwl(0 0 1n 0)",
                      f"Shold_{node} {node} hold_{node} ctl_{node} 0 gapel_hold"]
        if self.cell.three_state:
            loads.append(HOLD_SWITCH)
        return template("cell").substitute(
            cell=self.cell.full_name, corner=self.corner.name,
            models=self.library, process=self.corner.process, netlist=self.netlist,
            options=" ".join([f"{name}={self.settings[name]:g}" for name in TOLERANCES]
                             + [f"method={self.settings['method']}"]),
            temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            input_sources="\n".join(sources), ports=ports, loads="\n".join(loads))

    def stimulus(self, side, pin=None, times=None, loads=None, rising=True, holds=None):
        """alter lines for every input waveform, output load and output hold of one transient.

        pin ramps at t1, up or down; the other inputs hold their side levels. Where times has a
        t0, pin first makes the opposite edge there. loads gives the outputs whose load is not
        the smallest of the cell's index. holds gives, for a three-state output that a source
        holds, the source's waveform and the switch control's; the switch of any other is open.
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
            lines.append(pwl_line(f"@vin_{name.lower()}[pwl]", wave))
        small = self.spec.load_index(self.cell.name)[0]
        loads = loads or {}
        for out in self.cell.outputs:
            value = loads.get(out, small)
            lines.append(f"alter cload_{out.lower()} = {value * self.header.cap_unit:.6e}")
        holds = holds or {}
        close = times["tstop"] if times else 1e-9
        for out in self.cell.three_state:
            hold, control = holds.get(out, ([0, 0.0, close, 0.0], [0, 0.0, close, 0.0]))
            lines.append(pwl_line(f"@vhold_{out.lower()}[pwl]", hold))
            lines.append(pwl_line(f"@vctl_{out.lower()}[pwl]", control))
        return lines

    def holds(self, point, edge, times):
        """How a source holds each three-state output in one transient (edge a or b) of a run.

        A disable run holds the output at mid-rail throughout, and an output capacitance run
        ramps it, up on edge a and down on edge b. An output that is off at both levels of the
        pin is held at VGND throughout, as another driver on a bus would hold it. An edge that
        turns an output on (edge b of a three-state event) starts with the output held at the
        rail opposite to the level that it will drive, and the switch opens RELEASE_LEAD before
        the window. A history run of a three-state event is held as history_hold says. Every
        other output floats or is driven by the cell.
        """
        vdd = self.corner.vdd
        close = times["tstop"]
        on = [0, 1.0, close, 1.0]
        out = {}
        side = dict(point.event.side)
        released = dict(point.event.released)
        for output in self.cell.three_state:
            if point.kind == "disable":
                out[output] = ([0, vdd / 2, close, vdd / 2], on)
            elif point.kind == "output_capacitance":
                start, end = (0.0, vdd) if edge == "a" else (vdd, 0.0)
                out[output] = ([0, start, times["t1"], start, times["t1"] + times["ramp"], end, close, end], on)
            elif all(self.cell.output_values({**side, point.event.pin: level})[output] is None
                     for level in (False, True)):
                out[output] = ([0, 0.0, close, 0.0], on)
            elif point.kind == "history" and output in released:
                out[output] = self.history_hold(times, edge, released[output])
            elif edge == "b" and output in released:
                rail = 0.0 if released[output] else vdd
                release = times["w0"] - RELEASE_LEAD
                out[output] = ([0, rail, close, rail], [0, 1.0, release, 1.0, release + 1e-12, 0.0, close, 0.0])
        return out

    def history_hold(self, times, edge, level):
        """The hold of a three-state output in a history run: (source waveform, switch control).

        Before a disable (edge a) the output is enabled at t0 from the rail opposite to level, as
        an enable run starts it. Before an enable (edge b) it is disabled at t0 while driven to
        level, and another driver then takes it to the other rail: the switch closes once the t0
        ramp has ended and a quarter of the interval has passed, and opens RELEASE_LEAD before the
        measured edge's window.
        """
        vdd = self.corner.vdd
        close = times["tstop"]
        rail = 0.0 if level else vdd
        if edge == "a":
            release = times["t0"] - GUARD - RELEASE_LEAD
            return [0, rail, close, rail], [0, 1.0, release, 1.0, release + 1e-12, 0.0, close, 0.0]
        take = times["t0"] + times["ramp"] + self.settings["history_interval_ns"] * 1e-9 / 4
        release = times["w0"] - RELEASE_LEAD
        return ([0, rail, close, rail],
                [0, 0.0, take, 0.0, take + 1e-12, 1.0, release, 1.0, release + 1e-12, 0.0, close, 0.0])

    def run_block(self, point, extension=0):
        """Both edges of one point: the pin rises in one transient and falls in another.

        Each transient starts from its own operating point, so the second edge never sees a
        stack node still drifting after the first. The first transient's measures are kept
        in variables, because the second transient's plot replaces them. A history run makes
        the opposite edge first in each transient. A disable run has only the rising edge.
        """
        vdd = self.corner.vdd
        times = self.times(point, extension)
        side = dict(point.event.side)
        pin = point.event.pin if point.kind != "output_capacitance" else None
        loads = point.loads()
        params_a = self.stimulus(side, pin, times, loads, True, self.holds(point, "a", times))
        # alter lines persist, so the second transient sets only what differs from the first
        params_b = [line for line in self.stimulus(side, pin, times, loads, False, self.holds(point, "b", times))
                    if line not in params_a]
        first = [key for key in KEYS[point.kind] if key.endswith("_a")]
        out = point.output or (next(iter(dict(point.event.released)), None) or self.cell.outputs[0])
        fields = {name: f"{value:.6e}" for name, value in times.items()}
        fields.update(params_a="\n".join(params_a), params_b="\n".join(params_b), pin=(pin or "").lower(),
                      out=out.lower(), keep="\n".join(f'set keep_{key} = "$&{key}"' for key in first),
                      restore="\n".join(f"let {key} = $keep_{key}" for key in first))
        threshold = self.header
        if point.kind == "three_state":
            # edge b turns the output on, to the level that the side state drives
            edges = [("b", "rise" if dict(point.event.released)[point.output] else "fall", "fall")]
        elif point.event_kind == "arc" and point.kind != "history":
            sense = dict(point.event.outputs)[point.output]
            dir_a = "fall" if sense == "negative_unate" else "rise"
            edges = [("a", dir_a, "rise"), ("b", "rise" if dir_a == "fall" else "fall", "fall")]
        else:
            edges = []
        for edge, direction, input_edge in edges:
            fields[f"dir_{edge}"] = direction
            fields[f"vin_{edge}"] = f"{threshold.input_threshold[input_edge] * vdd:.6g}"
            fields[f"vout_{edge}"] = f"{threshold.output_threshold[direction] * vdd:.6g}"
            low = threshold.slew_lower[direction] * vdd
            high = threshold.slew_upper[direction] * vdd
            start, end = (low, high) if direction == "rise" else (high, low)
            fields[f"slew_from_{edge}"] = f"{start:.6g}"
            fields[f"slew_to_{edge}"] = f"{end:.6g}"
            fields[f"rail_{edge}"] = f"{vdd if direction == 'rise' else 0.0:.6g}"
        if edges:
            # delay and slew are measured only once the output has passed every threshold, and
            # the deck's passed flag marks an edge that had not, so a window that closed too early
            # reads as unsettled and is not a failed run
            fields["passed"] = f"{PASSED * vdd:.6g}"
        if point.kind == "disable":
            fields["vin_a"] = f"{threshold.input_threshold['rise'] * vdd:.6g}"
            fields["share"] = f"{DISABLE_SHARE:g}"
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
        transients = 1 if point.kind == "disable" else 2
        return RUN_FIXED_S + transients * self.devices * (DEVICE_EDGE_S + DEVICE_STEP_S * times["tstop"] / times["tmax"])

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
        load = f" load {point.load:g}" if point.event_kind in ("arc", "three_state") or point.timed else ""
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
        if point.kind == "output_capacitance":
            # charge that the holding source gives the output, over the swing; the run gives the
            # output no load capacitor, so this is the cell's own
            out["cap_rise"] = -raw["qout_a"] / vdd / cap_unit
            out["cap_fall"] = raw["qout_b"] / vdd / cap_unit
            return out
        if point.kind == "disable":
            return self.convert_disable(point, raw, out, extension)

        energies = self.energies(point, raw, extension)
        for edge in ("a", "b"):
            out[f"supply_{edge}"] = energies[edge] / energy_unit
            out[f"leak_{edge}"] = energies[f"leak_{edge}"]
        if point.kind == "history":
            return self.convert_history(point, raw, out)
        if point.kind == "three_state":
            return self.convert_three_state(point, raw, out, extension)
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

    def convert_disable(self, point, raw, out, extension):
        """The disable delay: a driven level pushes current into the mid-rail source, a low one draws it."""
        level = dict(point.event.released)[point.output]
        current = raw["ihold_a"]
        if not (current > 0 if level else current < 0):
            raise MeasurementError(f"{self.describe(point, extension)}: {current:.3g} A flowed into the source that "
                                   f"holds {point.output} at mid-rail before the edge, where an output driven "
                                   f"{'high' if level else 'low'} {'pushes' if level else 'draws'} current")
        if not self.passed(point, raw, "a", extension):
            raise MeasurementError(f"{self.describe(point, extension)}: the current had not fallen to "
                                   f"{DISABLE_SHARE:g} of its value at the close, so the run has no delay")
        out["delay_a"] = raw["delay_a"] / self.header.time_unit
        out["level"] = level
        return out

    def three_state_starts(self, point, raw, extension=0):
        """The level that a three-state run drives, once its output started each edge where the run
        put it: driven to that level before the disable, and at the other rail before the enable."""
        vdd = self.corner.vdd
        level = dict(point.event.released)[point.output]
        driven = vdd if level else 0.0
        for edge, start, what in (("a", driven, "driven to its level"), ("b", vdd - driven, "at the other rail")):
            gap = abs(raw[f"vbefore_{edge}"] - start)
            if not gap <= self.settings["settle_share"] * vdd:
                raise MeasurementError(f"{self.describe(point, extension)}: {point.output} was {gap * 1e3:.3g} mV "
                                       f"from {start:g} V before edge {edge}, where it should start {what}")
        return level

    def convert_three_state(self, point, raw, out, extension):
        """A three-state run: the disable edge's energy, and the enable edge's delay, slew and energy."""
        level = self.three_state_starts(point, raw, extension)
        if not self.passed(point, raw, "b", extension):
            raise MeasurementError(f"{self.describe(point, extension)}: the output had not passed its thresholds "
                                   f"at the close of the enable edge, so it has no delay or slew")
        out["delay_b"] = raw["delay_b"] / self.header.time_unit
        out["slew_b"] = raw["slew_b"] / self.header.time_unit / self.header.slew_derate
        out["rises_b"] = level
        out["level"] = level
        if not out["slew_b"] > 0:
            raise MeasurementError(f"{point.label()}: slew {out['slew_b']} is not positive")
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
        if point.event_kind == "three_state":
            out["level"] = self.three_state_starts(point, raw)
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


def pwl_line(vector, wave):
    return f"alter {vector} = [ " + " ".join(f"{v:.6e}" for v in wave) + " ]"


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
    """One history point for each state in the middle of its grid; a hidden state at the smallest load.

    An arc state has one for each output that it moves, and a three-state one for each output
    that it turns off and on.
    """
    slew = float(slews[(len(slews) - 1) // 2])
    load = float(loads[(len(loads) - 1) // 2])
    points = []
    for event in events:
        if event.kind == "hidden":
            points.append(Point("history", cell.name, event, "", slew, float(loads[0])))
        for output, _ in event.outputs + event.released:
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


def output_capacitance_points(cell, slew):
    """Each three-state output with its driver off, under every assignment of the inputs that turns it off."""
    points = []
    for output, off in cell.three_state.items():
        for bits in itertools.product((False, True), repeat=len(cell.inputs)):
            values = dict(zip(cell.inputs, bits))
            if logic.evaluate(off, values):
                event = logic.Event(output, tuple(values.items()), ())
                points.append(Point("output_capacitance", cell.name, event, output, float(slew), 0.0))
    return points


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
    """Geometric midpoints of an index plus half a step beyond each end, rounded as a published
    index is, so that a run made for training serves a midpoint that refinement publishes."""
    index = np.asarray(index, dtype=float)
    logs = np.log(index)
    middle = (logs[:-1] + logs[1:]) / 2
    first = logs[0] - (logs[1] - logs[0]) / 2
    last = logs[-1] + (logs[-1] - logs[-2]) / 2
    return np.round(np.exp(np.concatenate([[first], middle, [last]])), INDEX_DECIMALS)


def off_grid(index):
    """Points a third of the way into each interval."""
    index = np.asarray(index, dtype=float)
    return index[:-1] + (index[1:] - index[:-1]) / 3


def off_grid_pairs(slews, loads):
    """A point a third of the way into every interval cell of a table, by slew then load."""
    return [(float(slew), float(load)) for slew in off_grid(slews) for load in off_grid(loads)]
