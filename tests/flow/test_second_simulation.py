"""Written energies, capacitances and leakage against a second simulation of our own."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import pytest

from gapel import cells, liberty
from gapel import spec as spec_module

SPEC = Path(__file__).resolve().parents[2] / "tests" / "cases" / "spec.toml"

# The deck below shares nothing with gapel's templates, its schedule or its bookkeeping. It
# loads the kit's combined library itself, places one copy of the cell for every state and
# edge in a single circuit, each copy with supplies of its own, and runs one transient. Its
# integration settings differ from gapel's on purpose (the trapezoidal rule, tighter
# tolerances and a fixed cap), so a shared numerical error would have to survive both.
OPTIONS = ".options method=trap reltol=1e-5 chgtol=1e-18"
STEP = 2e-12
EDGE = 1e-9                 # every input ramp starts here, or the opposite edge of a history copy
# Charge is integrated from just before the ramp to 1 ns after its start, about as long as
# gapel's window at the smallest load. Some figures keep moving long after the edge, because
# a floating stack node drifts on a logarithmic time scale. From a window of 0.7 ns to one
# of 20 ns (tests/bench/second_window.py), a21oi_1's hidden A1 rise with A2 and B1 low went
# from -3.25 fJ to -3.12 fJ and A1's rise capacitance from 2.022 fF to 2.029 fF, so both
# simulations must close their windows soon after the edge. gapel's settle rule bounds that
# drift for each doubling of the wait.
WINDOW = 1e-9
LEAD = 0.05e-9              # the window opens this long before the ramp
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
PREFIX = "sky130_fd_sc_hd__"
CORNER = "tt_025C_1v80"

# a21oi_1's A1 is hidden while Y stays high: A2 low, or B1 high
A1_HIDDEN = ({"A2": 0, "B1": 0}, {"A2": 0, "B1": 1}, {"A2": 1, "B1": 1})
A1_ARC = {"A2": 1, "B1": 0}
B1_HIDDEN = {"A1": 1, "A2": 1}
A1_STATES = ({"A2": 0, "B1": 0}, {"A2": 0, "B1": 1}, {"A2": 1, "B1": 0}, {"A2": 1, "B1": 1})

# mux2i_1's S moves Y when A0 and A1 differ and is hidden when they agree
S_ARC = ({"A0": 1, "A1": 0}, {"A0": 0, "A1": 1})
S_HIDDEN = ({"A0": 0, "A1": 0}, {"A0": 1, "A1": 1})
# fa_1's A moves COUT, which rises with A, when B and CIN differ, and moves SUM on every edge
A_COUT = ({"B": 0, "CIN": 1}, {"B": 1, "CIN": 0})


@dataclass
class Copy:
    name: str
    cell: str
    levels: dict                # input pin -> 0 or 1 at time zero
    pin: str = ""               # the switching pin; none for a leakage copy
    rises: bool = True
    slew: float = 0.0           # s, 20 % to 80 %
    load: float = 0.0           # F on every output not named in loads
    interval: float = 0.0       # s from the end of the opposite edge to the measured one; 0 for none
    loads: dict = field(default_factory=dict)   # output -> F

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    @property
    def edge(self):
        """Start of the measured ramp."""
        return EDGE + self.ramp + self.interval if self.interval else EDGE

    def source(self, pin, vdd):
        node = f"{pin.lower()}_{self.name}"
        if pin != self.pin:
            # a held input gets a source too, whose current counts in leakage
            return f"V{node} {node} 0 {self.levels[pin] * vdd:g}"
        start, end = (0.0, vdd) if self.rises else (vdd, 0.0)
        points = [(0.0, start), (self.edge, start), (self.edge + self.ramp, end)]
        if self.interval:
            points = [(0.0, end), (EDGE, end), (EDGE + self.ramp, start)] + points[1:]
        return f"V{node} {node} 0 pwl({' '.join(f'{time:.6e} {level:g}' for time, level in points)})"


@dataclass
class Bench:
    vdd: float
    results: dict = field(default_factory=dict)

    def value(self, name):
        if name not in self.results:
            pytest.fail(f"the second simulation printed no {name}")
        return self.results[name]

    def leakage(self, copy):
        """Power drawn just before the measured edge from VPWR, VPB and every input held at VDD, in W."""
        held = [pin.lower() for pin, level in copy.levels.items() if level]
        return -self.vdd * sum(self.value(f"i0_{source}_{copy.name}") for source in ["vpwr", "vpb"] + held)

    def supply_energy(self, copy):
        """VDD times the charge that VPWR and VPB give over the window, less the leakage before the edge, in J."""
        charge = -sum(self.value(f"q_{source}_{copy.name}") for source in ("vpwr", "vpb"))
        before = -self.vdd * sum(self.value(f"i0_{source}_{copy.name}") for source in ("vpwr", "vpb"))
        return self.vdd * charge - before * (WINDOW + LEAD)

    def input_charge(self, copy):
        """Charge that the switching pin's source gives the pin over the window, in C."""
        return -self.value(f"q_{copy.pin.lower()}_{copy.name}")


def ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist_text, re.M | re.I)
    if not match:
        pytest.fail(f"the netlist has no .subckt {cell}")
    return match.group(1).split()


def deck(build, copies):
    corner = build.spec.corners[CORNER]
    netlists = {copy.cell for copy in copies}
    lines = [f"* second simulation of written figures at {corner.name}",
             f'.lib "{build.spec.models}" {corner.process}']
    texts = {}
    for cell in sorted(netlists):
        path = build.root / "tests" / "cases" / "netlists" / f"{cell}.spice"
        texts[cell] = path.read_text()
        lines.append(f'.include "{path}"')
    lines += [f".temp {corner.temp:g}", OPTIONS, ""]

    vdd = corner.vdd
    for copy in copies:
        names = ports(texts[copy.cell], copy.cell)
        nodes = []
        for port in names:
            upper = port.upper()
            if upper in ("VGND", "VNB"):
                nodes.append("0")
            else:
                nodes.append(f"{upper.lower()}_{copy.name}")
        lines += [f"Vvpwr_{copy.name} vpwr_{copy.name} 0 {vdd:g}", f"Vvpb_{copy.name} vpb_{copy.name} 0 {vdd:g}"]
        lines += [copy.source(pin, vdd) for pin in copy.levels]
        lines.append(f"X{copy.name} {' '.join(nodes)} {copy.cell}")
        for output in build.spec.cells[copy.cell.removeprefix(PREFIX)]["outputs"]:
            if output not in [port.upper() for port in names]:
                pytest.fail(f"the netlist of {copy.cell} has no output {output}")
            node = f"{output.lower()}_{copy.name}"
            lines.append(f"C{node} {node} 0 {copy.loads.get(output, copy.load):.6e}")
        lines.append("")

    # measures
    measures = []
    for copy in copies:
        sources = ["vpwr", "vpb"] + [pin.lower() for pin in copy.levels]
        for source in sources:
            measures.append((f"i0_{source}_{copy.name}", f"find i(v{source}_{copy.name}) at={copy.edge - 1e-12:.6e}"))
            if copy.pin:
                measures.append((f"q_{source}_{copy.name}", f"integ i(v{source}_{copy.name}) "
                                 f"from={copy.edge - LEAD:.6e} to={copy.edge + WINDOW:.6e}"))
    stop = max(copy.edge for copy in copies) + WINDOW + 10e-12
    lines += [".control", "set num_threads=1", f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}"]
    lines += [f"meas tran {name} {text}" for name, text in measures]
    lines += [f'echo "RESULT {name} $&{name}"' for name, _ in measures]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, log):
    """RESULT lines into numbers; a measure that ngspice could not take prints no number and fails."""
    results = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        try:
            name, value = words[1], float(words[2])
        except (IndexError, ValueError):
            pytest.fail(f"the second simulation printed {line!r}; see {log}")
        if not math.isfinite(value):
            pytest.fail(f"the second simulation printed {line!r}; see {log}")
        results[name] = value
    return results


def simulate(build, decks, folder):
    """Run each named list of copies as a deck of its own, side by side; one Bench for them all."""
    started = {}
    for name, copies in decks.items():
        (folder / f"{name}.sp").write_text(deck(build, copies))
        started[name] = subprocess.Popen(["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, text=True,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    bench = Bench(build.spec.corners[CORNER].vdd)
    for name, process in started.items():
        output, _ = process.communicate()
        log = folder / f"{name}.log"
        log.write_text(output)
        if process.returncode:
            pytest.fail(f"ngspice failed on the second simulation ({process.returncode}); see {log}")
        bench.results.update(parse(output, log))
    return bench


def check_slew_thresholds(build):
    """The ramps assume the kit's slew thresholds, which the written header copies."""
    header = spec_module.read_header(build.liberty_path)
    if (set(header.slew_lower.values()) != {SLEW_LOW} or set(header.slew_upper.values()) != {SLEW_HIGH}
            or header.slew_derate != 1):
        pytest.fail("the written Liberty file does not give slew thresholds of 20 % and 80 % and a derate of 1")


# the chosen points

def middle(index):
    return float(index[(len(index) - 1) // 2])


@pytest.fixture(scope="module")
def second(build, tmp_path_factory):
    hidden = build.table("a21oi_1", "A1", "", "internal_power", "rise_power")
    arc = build.table("a21oi_1", "Y", "A1", "internal_power", "rise_power")
    smallest = float(arc.index_2[0]) * build.cap_unit
    points = {
        "smallest": smallest,
        "hidden_slew": middle(hidden.index_1) * build.time_unit,
        "arc_slew": middle(arc.index_1) * build.time_unit,
        "arc_load": middle(arc.index_2) * build.cap_unit,
        "capacitance_slew": build.spec.simulation["capacitance_slew"] * 1e-9,
    }

    cell = PREFIX + "a21oi_1"
    copies = {}
    for rises in (True, False):
        edge = "rise" if rises else "fall"
        for number, side in enumerate(A1_HIDDEN):
            copies[f"hidden_{edge}_{number}"] = Copy(f"hidden_{edge}_{number}", cell, {"A1": 0 if rises else 1, **side},
                                                     "A1", rises, points["hidden_slew"], smallest)
        copies[f"arc_{edge}"] = Copy(f"arc_{edge}", cell, {"A1": 0 if rises else 1, **A1_ARC}, "A1", rises,
                                     points["arc_slew"], points["arc_load"])
        for number, side in enumerate(A1_STATES):
            copies[f"cap_{edge}_{number}"] = Copy(f"cap_{edge}_{number}", cell, {"A1": 0 if rises else 1, **side},
                                                  "A1", rises, points["capacitance_slew"], smallest)
    copies["leak_high"] = Copy("leak_high", PREFIX + "inv_8", {"A": 1})
    copies["leak_low"] = Copy("leak_low", PREFIX + "inv_8", {"A": 0})

    # the history check's worst state: B1 with A1 and A2 high, after the opposite edge
    interval = build.spec.simulation["history_interval_ns"] * 1e-9
    points["history_interval"] = interval
    history = {}
    for rises in (True, False):
        name = f"history_{'rise' if rises else 'fall'}"
        history[name] = Copy(name, cell, {"B1": 0 if rises else 1, **B1_HIDDEN}, "B1", rises,
                             points["hidden_slew"], smallest, interval)

    check_slew_thresholds(build)
    folder = tmp_path_factory.mktemp("second_simulation")
    bench = simulate(build, {"second": list(copies.values()), "history": list(history.values())}, folder)
    return bench, {**copies, **history}, points


# The later cells' copies keep the window of 1 ns. gapel's first windows close 0.84 ns after
# the ramp starts for mux2i_1's hidden S, 1.43 ns for its Y from S at 8.76 fF, and 0.83 ns and
# 1.10 ns for fa_1's runs with COUT at 0.5 fF and 4.9 fF, so both simulations close soon after
# the edge, as above. Y's rising edges from S are slow at 8.76 fF: in tests/bench/second_window.py
# their copies gained 0.66 fJ from a window of 0.7 ns to one of 1 ns and at most 0.14 fJ from
# there to 20 ns, so the window must not be shortened.
@pytest.fixture(scope="module")
def later(build, tmp_path_factory):
    arc = build.table("mux2i_1", "Y", "S", "internal_power", "rise_power")
    hidden = build.table("mux2i_1", "S", "", "internal_power", "rise_power")
    second_output = build.table("fa_1", "COUT", "A", "internal_power", "rise_power")
    points = {
        "mux_smallest": float(arc.index_2[0]) * build.cap_unit,
        "mux_hidden_slew": middle(hidden.index_1) * build.time_unit,
        "mux_arc_slew": middle(arc.index_1) * build.time_unit,
        "fa_smallest": float(second_output.index_2[0]) * build.cap_unit,
        "fa_slew": middle(second_output.index_1) * build.time_unit,
        "fa_load": middle(second_output.index_2) * build.cap_unit,
    }
    # Y's fall_power from S is 0.85 fJ at the middle load, on its way through zero, where no
    # bound of 0.5 fJ could see a factor of 2, so the arc copies take the next load up.
    points["mux_arc_load"] = float(arc.index_2[(len(arc.index_2) - 1) // 2 + 1]) * build.cap_unit

    mux, fa = PREFIX + "mux2i_1", PREFIX + "fa_1"
    multiplexer, adder = {}, {}
    for rises in (True, False):
        edge = "rise" if rises else "fall"
        for number, side in enumerate(S_ARC):
            name = f"mux_arc_{edge}_{number}"
            multiplexer[name] = Copy(name, mux, {"S": 0 if rises else 1, **side}, "S", rises,
                                     points["mux_arc_slew"], points["mux_arc_load"])
        for number, side in enumerate(S_HIDDEN):
            name = f"mux_hidden_{edge}_{number}"
            multiplexer[name] = Copy(name, mux, {"S": 0 if rises else 1, **side}, "S", rises,
                                     points["mux_hidden_slew"], points["mux_smallest"])

        # each state twice, COUT at the chosen load and at its smallest, SUM at its smallest in both
        for number, side in enumerate(A_COUT):
            for at, load in (("load", points["fa_load"]), ("least", points["fa_smallest"])):
                name = f"fa_{edge}_{number}_{at}"
                adder[name] = Copy(name, fa, {"A": 0 if rises else 1, **side}, "A", rises, points["fa_slew"],
                                   loads={"COUT": load, "SUM": points["fa_smallest"]})

    check_slew_thresholds(build)
    folder = tmp_path_factory.mktemp("second_simulation_later")
    bench = simulate(build, {"mux2i_1": list(multiplexer.values()), "fa_1": list(adder.values())}, folder)
    return bench, {**multiplexer, **adder}, points


# bounds

# An energy must lie within the validation bound, 3 % or 0.5 fJ, of the second simulation.
# The table meets that bound against gapel's own runs at a published point. Each case also
# asserts that the bound is less than half of the value and less than half of the gap
# between the two edges, so that a factor of 2 either way, a flipped sign and the two edges
# swapped would each fail.
ENERGY_SHARE = 0.03
ENERGY_FLOOR = 0.5e-15

# Both simulations integrate the charge into the pin over about 1 ns. The rise and fall capacitances of a21oi_1's A1 differ by about 0.7 %, so a swap
# is seen only with a bound below half of that gap, which the case asserts.
CAPACITANCE_SHARE = 0.0025

# Both simulations take the supply current at the operating point of the same state, and
# inv_8's two states differ by more than 40 %.
LEAKAGE_SHARE = 0.01


def energy_bound(value):
    return max(ENERGY_SHARE * abs(value), ENERGY_FLOOR)


def largest_capacitance(bench, copies, edge):
    """The largest charge over swing of a21oi_1's A1 over its states, for one edge, in F."""
    sign = 1 if edge == "rise" else -1
    return max(sign * bench.input_charge(copies[f"cap_{edge}_{number}"]) / bench.vdd
               for number in range(len(A1_STATES)))


def y_rises(side, s_rises):
    """Whether mux2i_1's Y rises on an edge of S; Y goes from !A0 to !A1 as S rises."""
    return bool(side["A0"]) == s_rises


def increment(bench, at_load, at_least):
    """fa_1's COUT entry for one state: how far the edge's energy less half of COUT's C*VDD^2 has moved
    from its value at COUT's smallest load."""
    def internal(copy):
        return bench.supply_energy(copy) - copy.loads["COUT"] * bench.vdd ** 2 / 2

    return internal(at_load) - internal(at_least)


def discriminates(bound, value, other):
    assert bound < abs(value) / 2, "the bound would not see a factor of 2 at this point"
    assert bound < abs(value - other) / 2, "the bound would not see the two edges swapped at this point"


UNITS = {"fJ": 1e-15, "fF": 1e-15, "pW": 1e-12}


def compare(label, written, direct, bound, unit):
    scale = UNITS[unit]
    numbers = (f"written {written / scale:.4f} {unit}, second simulation {direct / scale:.4f} {unit}, "
               f"bound {bound / scale:.4f} {unit}")
    print(f"\n{label}: {numbers}")
    assert abs(written - direct) <= bound, f"{label}: {numbers}"


def read_leakage(path, cell, when):
    """A leakage_power value of a cell of a written file in W, or its cell_leakage_power when `when` is empty."""
    text = path.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"([0-9.]+)\s*(nW|pW|uW)"', text)
    if not unit:
        pytest.fail("the written Liberty file has no readable leakage_power_unit")
    scale = float(unit.group(1)) * {"nW": 1e-9, "pW": 1e-12, "uW": 1e-6}[unit.group(2)]
    found = [group for group in liberty.read(path).get_groups("cell")
             if str(group.args[0]).strip('"') == PREFIX + cell]
    if len(found) != 1:
        pytest.fail(f"the written Liberty file has {len(found)} cells {cell}")

    # with no condition, the cell's own cell_leakage_power
    if not when:
        values = [found[0].get("cell_leakage_power")]
    else:
        values = [group.get("value") for group in found[0].get_groups("leakage_power")
                  if str(group.get("when")).strip('"').replace(" ", "") == when]
    if len(values) != 1 or values[0] is None:
        pytest.fail(f"{cell} has {len(values)} leakage values when {when or '(cell)'}")
    return float(values[0]) * scale


# cases

@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_hidden_energy_of_a21oi_1_a1(build, second, name):
    bench, copies, points = second
    table = build.table("a21oi_1", "A1", "", "internal_power", name)
    position = list(table.index_1 * build.time_unit).index(points["hidden_slew"])
    written = table.values[position] * build.energy_unit

    # the group holds the mean over the hidden states
    def mean(edge):
        runs = [copies[f"hidden_{edge}_{number}"] for number in range(len(A1_HIDDEN))]
        return sum(bench.supply_energy(run) for run in runs) / len(runs)

    direct, other = (mean("rise"), mean("fall")) if name == "rise_power" else (mean("fall"), mean("rise"))
    bound = energy_bound(direct)
    discriminates(bound, direct, other)
    compare(f"a21oi_1 A1 hidden {name} at {points['hidden_slew'] * 1e9:.4g} ns", written, direct, bound, "fJ")


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_output_energy_of_a21oi_1_y_from_a1(build, second, name):
    bench, copies, points = second
    table = build.table("a21oi_1", "Y", "A1", "internal_power", name)
    row = list(table.index_1 * build.time_unit).index(points["arc_slew"])
    column = list(table.index_2 * build.cap_unit).index(points["arc_load"])
    written = table.values[row, column] * build.energy_unit

    # Y falls as A1 rises; half of the load's C*VDD^2 is booked to each output edge
    half = points["arc_load"] * bench.vdd ** 2 / 2
    rise = bench.supply_energy(copies["arc_fall"]) - half
    fall = bench.supply_energy(copies["arc_rise"]) - half
    direct, other = (rise, fall) if name == "rise_power" else (fall, rise)
    bound = energy_bound(direct)
    discriminates(bound, direct, other)
    compare(f"a21oi_1 Y {name} from A1 at {points['arc_slew'] * 1e9:.4g} ns, "
            f"{points['arc_load'] * 1e15:.4g} fF", written, direct, bound, "fJ")


@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
def test_capacitance_of_a21oi_1_a1(build, second, name):
    bench, copies, points = second
    written = build.pins[(PREFIX + "a21oi_1", "A1")][name] * build.cap_unit

    rise, fall = (largest_capacitance(bench, copies, edge) for edge in ("rise", "fall"))
    direct, other = (rise, fall) if name == "rise_capacitance" else (fall, rise)
    bound = CAPACITANCE_SHARE * direct
    discriminates(bound, direct, other)
    compare(f"a21oi_1 A1 {name} at {points['capacitance_slew'] * 1e9:g} ns", written, direct, bound, "fF")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_history_energy_of_a21oi_1_b1(build, second, edge):
    bench, copies, points = second
    # the history run of B1 with A1 and A2 high, as gapel qa reads it from the measurements
    stored = build.run("history", "a21oi_1", "B1_A11A21", "", points["hidden_slew"] / build.time_unit,
                       points["smallest"] / build.cap_unit)
    if stored is None:
        pytest.fail("the CI sample holds no history run of a21oi_1's B1 with A1 and A2 high")
    assert stored["interval_ns"] == pytest.approx(points["history_interval"] * 1e9)
    written = stored["supply_a" if edge == "rise" else "supply_b"] * build.energy_unit

    direct = bench.supply_energy(copies[f"history_{edge}"])
    other = bench.supply_energy(copies[f"history_{'fall' if edge == 'rise' else 'rise'}"])
    bound = energy_bound(direct)
    discriminates(bound, direct, other)
    compare(f"a21oi_1 B1 {edge} when A1&A2, {points['history_interval'] * 1e9:g} ns after the opposite edge",
            written, direct, bound, "fJ")


def test_capacitance_of_a21oi_1_a1_is_the_larger_edge(build, second):
    bench, copies, points = second
    written = build.pins[(PREFIX + "a21oi_1", "A1")]["capacitance"] * build.cap_unit
    direct = max(largest_capacitance(bench, copies, edge) for edge in ("rise", "fall"))
    compare(f"a21oi_1 A1 capacitance at {points['capacitance_slew'] * 1e9:g} ns", written, direct,
            CAPACITANCE_SHARE * direct, "fF")


def test_leakage_of_inv_8_with_a_high(build, second):
    bench, copies, _ = second
    written = read_leakage(build.liberty_path, "inv_8", "A")
    direct = bench.leakage(copies["leak_high"])
    bound = LEAKAGE_SHARE * direct
    discriminates(bound, direct, bench.leakage(copies["leak_low"]))
    compare("inv_8 leakage with A high", written, direct, bound, "pW")


def test_cell_leakage_of_inv_8_is_the_mean_of_its_states(build, second):
    bench, copies, _ = second
    written = read_leakage(build.liberty_path, "inv_8", "")
    direct = (bench.leakage(copies["leak_high"]) + bench.leakage(copies["leak_low"])) / 2
    compare("inv_8 cell_leakage_power", written, direct, LEAKAGE_SHARE * direct, "pW")


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_hidden_energy_of_mux2i_1_s(build, later, name):
    bench, copies, points = later
    table = build.table("mux2i_1", "S", "", "internal_power", name)
    position = list(table.index_1 * build.time_unit).index(points["mux_hidden_slew"])
    written = table.values[position] * build.energy_unit

    def mean(edge):
        runs = [copies[f"mux_hidden_{edge}_{number}"] for number in range(len(S_HIDDEN))]
        return sum(bench.supply_energy(run) for run in runs) / len(runs)

    direct, other = (mean("rise"), mean("fall")) if name == "rise_power" else (mean("fall"), mean("rise"))
    bound = energy_bound(direct)
    discriminates(bound, direct, other)
    compare(f"mux2i_1 S hidden {name} at {points['mux_hidden_slew'] * 1e9:.4g} ns", written, direct, bound, "fJ")


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_output_energy_of_mux2i_1_y_from_s(build, later, name):
    bench, copies, points = later
    table = build.table("mux2i_1", "Y", "S", "internal_power", name)
    row = list(table.index_1 * build.time_unit).index(points["mux_arc_slew"])
    column = list(table.index_2 * build.cap_unit).index(points["mux_arc_load"])
    written = table.values[row, column] * build.energy_unit

    # The group is non-unate, so each state gives the table the edge of S that moves Y its way.
    # Sorted by the direction of S instead, each mean would hold one rising and one falling Y,
    # and the bound must see that too.
    half = points["mux_arc_load"] * bench.vdd ** 2 / 2
    arcs = [copy for key, copy in copies.items() if key.startswith("mux_arc_")]

    def mean(keep):
        runs = [copy for copy in arcs if keep(copy)]
        assert len(runs) == len(S_ARC), f"{len(runs)} arc copies of mux2i_1 where {len(S_ARC)} were expected"
        return sum(bench.supply_energy(run) - half for run in runs) / len(runs)

    rising = name == "rise_power"
    direct = mean(lambda copy: y_rises(copy.levels, copy.rises) == rising)
    other = mean(lambda copy: y_rises(copy.levels, copy.rises) != rising)
    by_input = mean(lambda copy: copy.rises == rising)
    bound = energy_bound(direct)
    discriminates(bound, direct, other)
    assert bound < abs(direct - by_input) / 2, "the bound would not see the edges of S booked as those of Y"
    compare(f"mux2i_1 Y {name} from S at {points['mux_arc_slew'] * 1e9:.4g} ns, "
            f"{points['mux_arc_load'] * 1e15:.4g} fF", written, direct, bound, "fJ")


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_second_output_increment_of_fa_1_cout_from_a(build, later, name):
    bench, copies, points = later
    table = build.table("fa_1", "COUT", "A", "internal_power", name)
    row = list(table.index_1 * build.time_unit).index(points["fa_slew"])
    column = list(table.index_2 * build.cap_unit).index(points["fa_load"])
    written = table.values[row, column] * build.energy_unit

    # The increment is close to the change of half of COUT's C*VDD^2, positive as COUT rises
    # and negative as it falls. An entry that kept the whole C*VDD^2 of the added load would be
    # about twice the rise and near zero on the fall, and both fail the bound.
    def mean(edge):
        entries = [increment(bench, copies[f"fa_{edge}_{number}_load"], copies[f"fa_{edge}_{number}_least"])
                   for number in range(len(A_COUT))]
        return sum(entries) / len(entries)

    direct, other = (mean("rise"), mean("fall")) if name == "rise_power" else (mean("fall"), mean("rise"))
    bound = energy_bound(direct)
    discriminates(bound, direct, other)
    compare(f"fa_1 COUT {name} from A at {points['fa_slew'] * 1e9:.4g} ns, {points['fa_load'] * 1e15:.4g} fF "
            f"over {points['fa_smallest'] * 1e15:.4g} fF", written, direct, bound, "fJ")


# the helpers above, on made-up numbers

def test_compare_just_inside_and_just_past_the_bound():
    compare("inside", 1.0e-15, 1.0e-15 + 0.999 * ENERGY_FLOOR, ENERGY_FLOOR, "fJ")
    compare("inside, below", 1.0e-15, 1.0e-15 - 0.999 * ENERGY_FLOOR, ENERGY_FLOOR, "fJ")
    with pytest.raises(AssertionError):
        compare("past", 1.0e-15, 1.0e-15 + 1.001 * ENERGY_FLOOR, ENERGY_FLOOR, "fJ")
    with pytest.raises(AssertionError):
        compare("past, below", 1.0e-15, 1.0e-15 - 1.001 * ENERGY_FLOOR, ENERGY_FLOOR, "fJ")


def test_energy_bound_takes_the_larger_of_share_and_floor():
    assert energy_bound(-10e-15) == pytest.approx(ENERGY_FLOOR)
    assert energy_bound(20e-15) == pytest.approx(0.6e-15)
    assert energy_bound(-20e-15) == pytest.approx(0.6e-15)


def test_discriminates_refuses_a_bound_that_would_miss_a_fault():
    discriminates(0.49, 1.0, -0.1)
    with pytest.raises(AssertionError, match="factor of 2"):
        discriminates(0.51, 1.0, -1.0)
    with pytest.raises(AssertionError, match="swapped"):
        discriminates(0.3, 1.0, 0.5)


@pytest.mark.parametrize("charges", [(1.0, 3.0, 2.0, 0.5), (0.5, 2.0, 3.0, 1.0)])
def test_largest_capacitance_in_either_order(charges):
    copies = {f"cap_rise_{number}": Copy(f"cap_rise_{number}", "cell", {"A1": 0}, "A1", True, 0.1e-9)
              for number in range(len(A1_STATES))}
    results = {}
    for number, charge in enumerate(charges):
        name = f"cap_rise_{number}"
        results[f"q_a1_{name}"] = -charge * 1e-15
    bench = Bench(1.0, results)
    assert largest_capacitance(bench, copies, "rise") == pytest.approx(3.0e-15)


def test_a_missing_or_garbled_result_fails(tmp_path):
    assert parse("RESULT q_vpwr_x -1.5e-15\nother line\n", tmp_path) == {"q_vpwr_x": -1.5e-15}
    for garbled in ("RESULT q_vpwr_x", "RESULT q_vpwr_x $&q_vpwr_x", "RESULT q_vpwr_x nan"):
        with pytest.raises(pytest.fail.Exception):
            parse(garbled, tmp_path)
    with pytest.raises(pytest.fail.Exception, match="printed no q_vpb_x"):
        Bench(1.8, {"q_vpwr_x": 1.0}).value("q_vpb_x")


LEAKAGE_TEXT = """library ("x") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_8") {
        cell_leakage_power : 0.0377;
        leakage_power () {
            value : 0.0277;
            when : "!A";
        }
        leakage_power () {
            value : 0.0477;
            when : "A";
        }
    }
}
"""


def test_read_leakage_and_its_failures(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LEAKAGE_TEXT)
    assert read_leakage(path, "inv_8", "A") == pytest.approx(47.7e-12)
    assert read_leakage(path, "inv_8", "!A") == pytest.approx(27.7e-12)
    assert read_leakage(path, "inv_8", "") == pytest.approx(37.7e-12)

    for text, cell in ((LEAKAGE_TEXT.replace('leakage_power_unit : "1nW";', ""), "inv_8"),
                       (LEAKAGE_TEXT.replace('when : "!A";', 'when : "A";'), "inv_8"),
                       (LEAKAGE_TEXT, "a21oi_1")):
        path.write_text(text)
        with pytest.raises(pytest.fail.Exception):
            read_leakage(path, cell, "A")


def test_chosen_states_follow_the_spec_functions():
    functions = {(cell, output): cells.parse_function(text)
                 for cell, entry in tomllib.loads(SPEC.read_text())["cell"].items() if cell in ("mux2i_1", "fa_1")
                 for output, text in entry["function"].items()}

    def edge(cell, output, pin, side, rises):
        """The output's level before and after the pin's edge."""
        return tuple(cells.evaluate(functions[(cell, output)], {**side, pin: level}) for level in (not rises, rises))

    for rises in (True, False):
        for side in S_ARC:
            before, after = edge("mux2i_1", "Y", "S", side, rises)
            assert before != after and y_rises(side, rises) == after
        for side in S_HIDDEN:
            before, after = edge("mux2i_1", "Y", "S", side, rises)
            assert before == after
        for side in A_COUT:
            assert edge("fa_1", "COUT", "A", side, rises) == (not rises, rises)
            before, after = edge("fa_1", "SUM", "A", side, rises)
            assert before != after


def made_up_bench(energies, vdd=1.8):
    """A Bench whose copies drew the given supply energies (J) with no leakage."""
    results = {}
    for name, energy in energies.items():
        results.update({f"q_vpwr_{name}": -energy / vdd, f"q_vpb_{name}": 0.0,
                        f"i0_vpwr_{name}": 0.0, f"i0_vpb_{name}": 0.0})
    return Bench(vdd, results)


def test_increment_subtracts_the_run_at_the_smallest_load():
    at_load = Copy("at_load", "cell", {"A": 0}, "A", True, 0.1e-9, loads={"COUT": 5e-15, "SUM": 0.5e-15})
    at_least = Copy("at_least", "cell", {"A": 0}, "A", True, 0.1e-9, loads={"COUT": 0.5e-15, "SUM": 0.5e-15})
    bench = made_up_bench({"at_load": 25e-15, "at_least": 11e-15}, vdd=2.0)
    # (25 - 10) - (11 - 1) fJ
    assert increment(bench, at_load, at_least) == pytest.approx(5e-15)
    assert increment(bench, at_least, at_load) == pytest.approx(-5e-15)
    with pytest.raises(pytest.fail.Exception, match="printed no"):
        increment(made_up_bench({"at_load": 25e-15}), at_load, at_least)


def made_up_build(root, outputs):
    netlists = root / "tests" / "cases" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / f"{PREFIX}cell.spice").write_text(f".subckt {PREFIX}cell A VGND VNB VPB VPWR COUT SUM\n.ends\n")
    corner = SimpleNamespace(name=CORNER, process="tt", vdd=1.8, temp=25)
    spec = SimpleNamespace(corners={CORNER: corner}, models="models.lib", cells={"cell": {"outputs": outputs}})
    return SimpleNamespace(root=root, spec=spec)


def test_deck_loads_each_output_and_fails_on_a_missing_one(tmp_path):
    copy = Copy("x", PREFIX + "cell", {"A": 0}, "A", True, 0.1e-9, 2e-15, loads={"COUT": 4e-15})
    text = deck(made_up_build(tmp_path / "both", ["COUT", "SUM"]), [copy])
    assert "Ccout_x cout_x 0 4.000000e-15" in text
    assert "Csum_x sum_x 0 2.000000e-15" in text

    with pytest.raises(pytest.fail.Exception, match="no output CARRY"):
        deck(made_up_build(tmp_path / "missing", ["COUT", "CARRY"]), [copy])
