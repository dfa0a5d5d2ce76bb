"""ebufn_2's Z capacitance, TE_B delays and TE_B energies against simulations of our own."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gapel import cells, characterise, liberty, ngspice, stored, validate

CELL = "ebufn_2"
FULL_NAME = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


@pytest.fixture(scope="module")
def ebufn(build):
    """ebufn_2's model on the build's cut section, with the grids of the last run."""
    corner = build.spec.corner(CORNER)
    [model] = stored.build_models(build.spec, corner, [CELL], build.root / "tests" / "cases" / "netlists",
                                  build.root / "build")
    stored.restore_grids([model], build.report / "grids.json")
    return model


def stored_run(build, point):
    measure = build.store.get(point.key())
    if measure is None:
        pytest.fail(f"the CI sample holds no run {point.label()} at {point.slew:g}, {point.load:g}")
    return measure


def middle(index):
    return float(index[(len(index) - 1) // 2])


def check_thresholds(header):
    """The decks below assume the kit's thresholds: 50 % for timing, 20 % and 80 % for slews."""
    shares = (set(header.input_threshold.values()), set(header.output_threshold.values()),
              set(header.slew_lower.values()), set(header.slew_upper.values()), header.slew_derate)
    if shares != ({0.5}, {0.5}, {SLEW_LOW}, {SLEW_HIGH}, 1.0):
        pytest.fail(f"the kit header's thresholds are {shares}, where 50 %, 20 % and 80 % were expected")


def plain_header(build, title):
    """The start of a deck of our own: the kit's whole library, the cell and the corner."""
    corner = build.spec.corner(CORNER)
    netlist = build.root / "tests" / "cases" / "netlists" / f"{FULL_NAME}.spice"
    return [f"* {title}", f'.lib "{build.spec.models}" {corner.process}', f'.include "{netlist}"',
            f".temp {corner.temp:g}"]


def cell_ports(build):
    """The port order of the cell's netlist."""
    netlist = build.root / "tests" / "cases" / "netlists" / f"{FULL_NAME}.spice"
    match = re.search(rf"^\.subckt\s+{FULL_NAME}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not match:
        pytest.fail(f"{netlist} has no .subckt {FULL_NAME}")
    ports = [port.upper() for port in match.group(1).split()]
    if sorted(ports) != ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]:
        pytest.fail(f"{netlist}: ports {ports} are not those of ebufn_2")
    return ports


def instance(ports, name, nodes):
    """An instance of the cell; nodes maps each port but the grounds to a node."""
    return f"X{name} " + " ".join("0" if port in ("VGND", "VNB") else nodes[port] for port in ports) + f" {FULL_NAME}"


def run_plain(text, folder, name):
    """Run a deck of our own with one thread; its output is the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        pytest.fail(f"ngspice failed on {name}.sp ({result.returncode}); see {log}")
    return result.stdout, log


def parse(output, log, names):
    """RESULT lines into numbers; every name must be printed once as a finite number."""
    results = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        try:
            name, value = words[1], float(words[2])
        except (IndexError, ValueError):
            pytest.fail(f"ngspice printed {line!r}; see {log}")
        if not math.isfinite(value) or name in results:
            pytest.fail(f"ngspice printed {line!r}; see {log}")
        results[name] = value
    missing = [name for name in names if name not in results]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}; see {log}")
    return results


def read_columns(path, names):
    """A wrdata file with one time column and a header line, as columns by vector name."""
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != ["time", *names]:
        pytest.fail(f"{path} has columns {header}, where {['time', *names]} were expected")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        pytest.fail(f"{path} cannot be read: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        pytest.fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} finite numbers")
    times = data[:, 0]
    if not np.all(np.diff(times) > 0):
        pytest.fail(f"{path}: the times do not increase")
    return {"time": times, **{name: data[:, k + 1] for k, name in enumerate(names)}}


def compare(label, measured, direct, bound, unit, scale):
    numbers = (f"gapel {measured / scale:.4f} {unit}, our simulation {direct / scale:.4f} {unit}, "
               f"bound {bound / scale:.4f} {unit}")
    print(f"\n{label}: {numbers}")
    assert abs(measured - direct) <= bound, f"{label}: {numbers}"


# Z capacitance with the driver off

# A 1 mV source at 1 MHz on Z over each DC level gives C as the imaginary part of its current
# over 2*pi*f*1 mV. The frequency matters: the means over the swing came out 1 % to 2 % higher at
# 0.1 MHz and about 1 % lower at 10 MHz. gapel's rise and fall figures of one state differ by up
# to 7 %, and the mean at 1 MHz lies between them, 4.4 % from the fall figure with A high.
FREQUENCY = 1e6
AC_VOLTS = 1e-3
LEVEL_STEP = 0.1
CAPACITANCE_SHARE = 0.05


def capacitance_deck(build, te_b):
    """Copies of the cell at each DC level of Z and each level of A, with TE_B high (off) or low."""
    vdd = build.spec.corner(CORNER).vdd
    ports = cell_ports(build)
    steps = round(vdd / LEVEL_STEP)
    lines = plain_header(build, f"ebufn_2 Z capacitance by small signal, TE_B {'high' if te_b else 'low'}")
    lines += [".options reltol=1e-6", f"Vvpwr vpwr 0 {vdd:g}", "Va_low a_low 0 0", f"Va_high a_high 0 {vdd:g}",
              f"Vte_b te_b 0 {vdd if te_b else 0:g}"]
    names = []
    for a in (0, 1):
        for step in range(steps + 1):
            name = f"a{a}_{step}"
            node = f"z_{name}"
            lines.append(instance(ports, name, {"A": "a_high" if a else "a_low", "TE_B": "te_b", "VPB": "vpwr",
                                                "VPWR": "vpwr", "Z": node}))
            lines.append(f"Vz_{name} {node} 0 dc {vdd * step / steps:.6g} ac {AC_VOLTS:g}")
            names.append(name)
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let c_{name} = -imag(i(vz_{name}))/(2*pi*{FREQUENCY:g}*{AC_VOLTS:g})" for name in names]
    lines += [f"let g_{name} = -real(i(vz_{name}))/{AC_VOLTS:g}" for name in names]
    lines += [f'echo "RESULT {kind}_{name} $&{kind}_{name}"' for kind in ("c", "g") for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), steps


def swing_means(results, steps, vdd, kind="c"):
    """For each level of A: the DC levels of Z, C (or G) at each, and the trapezoidal mean over the swing."""
    levels = np.linspace(0.0, vdd, steps + 1)
    out = {}
    for a in (0, 1):
        values = np.array([results[f"{kind}_a{a}_{step}"] for step in range(steps + 1)])
        out[a] = (levels, values, float(np.trapezoid(values, levels) / vdd))
    return out


@pytest.fixture(scope="module")
def small_signal(build, tmp_path_factory):
    """Mean C over the swing for each level of A, with TE_B high and with TE_B low."""
    folder = tmp_path_factory.mktemp("z_capacitance")
    vdd = build.spec.corner(CORNER).vdd
    started = {}
    for te_b in (True, False):
        text, steps = capacitance_deck(build, te_b)
        name = f"te_b_{'high' if te_b else 'low'}"
        (folder / f"{name}.sp").write_text(text)
        started[te_b] = (name, steps, subprocess.Popen(
            ["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, text=True, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1")))
    out = {}
    for te_b, (name, steps, process) in started.items():
        output, _ = process.communicate()
        log = folder / f"{name}.log"
        log.write_text(output)
        if process.returncode:
            pytest.fail(f"ngspice failed on {name}.sp ({process.returncode}); see {log}")
        names = [f"{kind}_a{a}_{step}" for kind in ("c", "g") for a in (0, 1) for step in range(steps + 1)]
        results = parse(output, log, names)
        out[te_b] = swing_means(results, steps, vdd)
        out[("g", te_b)] = swing_means(results, steps, vdd, "g")
    for te_b, means in out.items():
        if isinstance(te_b, tuple):
            continue
        for a, (levels, values, mean) in means.items():
            print(f"\nZ with TE_B {'high' if te_b else 'low'}, A {'high' if a else 'low'}: mean {mean * 1e15:.4f} fF; "
                  + " ".join(f"{level:.1f} V {value * 1e15:.3f}" for level, value in zip(levels, values)))
    return out


def written_capacitance(build):
    attributes = build.pins.get((FULL_NAME, "Z"))
    if not attributes or attributes.get("capacitance") is None:
        pytest.fail("the written Liberty file gives Z of ebufn_2 no capacitance")
    return float(attributes["capacitance"]) * build.cap_unit


def output_capacitance_point(ebufn, a):
    label = f"Z_A{a}TE_B1"
    points = [point for point in ebufn.capacitance if point.kind == "output_capacitance"
              and point.event.label() == label]
    if len(points) != 1:
        pytest.fail(f"ebufn_2 has {len(points)} output capacitance runs {label}")
    return points[0]


@pytest.mark.parametrize("a", [0, 1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_z_capacitance_of_each_state(build, ebufn, small_signal, a, edge):
    measure = stored_run(build, output_capacitance_point(ebufn, a))
    measured = measure[f"cap_{edge}"] * build.cap_unit
    _, _, direct = small_signal[True][a]
    compare(f"ebufn_2 Z {edge} capacitance with A {'high' if a else 'low'} and TE_B high", measured, direct,
            CAPACITANCE_SHARE * direct, "fF", 1e-15)


def test_z_capacitance_is_the_greater_state(build, small_signal):
    direct = max(mean for _, _, mean in small_signal[True].values())
    written = written_capacitance(build)
    compare("ebufn_2 Z capacitance", written, direct, CAPACITANCE_SHARE * direct, "fF", 1e-15)


# listed miss
@pytest.mark.xfail(strict=True, reason="the imaginary current leaves out the driver's conductance: with TE_B low "
                                       "the mean over the swing is 2.60 fF (A low) and 2.05 fF (A high) against the "
                                       "written 3.17 fF; see plan:checks:z_capacitance_driver_on in signoff/pending")
@pytest.mark.parametrize("a", [0, 1])
def test_driver_left_on_more_than_doubles_the_small_signal_capacitance(build, small_signal, a):
    _, _, driven = small_signal[False][a]
    written = written_capacitance(build)
    print(f"\nZ with TE_B low, A {'high' if a else 'low'}: {driven * 1e15:.4f} fF against {written * 1e15:.4f} fF")
    assert driven > 2 * written


@pytest.mark.parametrize("a", [0, 1])
def test_driver_left_on_shows_as_a_conductance(build, small_signal, a):
    # The imaginary current leaves out a driver left on, but its real part holds the driver's
    # conductance, thousands of times the capacitive admittance at 1 MHz. With the driver off
    # the conductance is that of devices that are off.
    capacitive = 2 * math.pi * FREQUENCY * written_capacitance(build)
    _, _, off = small_signal[("g", True)][a]
    _, _, on = small_signal[("g", False)][a]
    print(f"\nZ with A {'high' if a else 'low'}: G {off:.4g} S with TE_B high and {on:.4g} S with TE_B low, "
          f"against 2*pi*f*C {capacitive:.4g} S")
    assert abs(off) < 0.1 * capacitive
    assert on > 100 * capacitive


def gapel_run(characteriser, point, extension, folder, lines=(), transient=1, keys=()):
    """One of gapel's own runs, with lines added after one of its transients and their measures printed."""
    block = characteriser.run_block(point, extension)
    if lines:
        block = after_transient(block, transient, lines)
    names = tuple(characterise.KEYS[point.kind]) + tuple(keys)
    label = characteriser.describe(point, extension)
    outcome = ngspice.run(ngspice.deck(characteriser.deck_header(), [(label, block, names)]), folder, [names])
    try:
        [values] = outcome.values()
    except ngspice.SimulationError as error:
        pytest.fail(f"{label}: {error}")
    return values


def after_transient(block, transient, lines):
    """The run block with lines after its given transient, counted from 1."""
    out, count = [], 0
    for line in block.splitlines():
        out.append(line)
        if line.startswith("tran "):
            count += 1
            if count == transient:
                out += list(lines)
    if count < transient:
        pytest.fail(f"the run block has {count} transients, where a transient {transient} was expected")
    return "\n".join(out)


@pytest.mark.parametrize("a", [0, 1])
def test_output_capacitance_run_with_the_driver_on_is_far_off(build, ebufn, tmp_path, a):
    # gapel's own deck of the stored state gives the stored figures, and the same deck with TE_B
    # low drives Z against the hold source, which the capacitance bound sees many times over
    point = output_capacitance_point(ebufn, a)
    measure = stored_run(build, point)
    characteriser = ebufn.characteriser
    extension = int(measure["settle_doublings"])
    again = characteriser.convert(point, gapel_run(characteriser, point, extension, tmp_path / "off"), extension)
    assert again["cap_rise"] == pytest.approx(measure["cap_rise"], rel=1e-5)
    assert again["cap_fall"] == pytest.approx(measure["cap_fall"], rel=1e-5)

    event = cells.Event("Z", (("A", bool(a)), ("TE_B", False)), ())
    driven = characterise.Point("output_capacitance", CELL, event, "Z", point.slew, 0.0)
    on = characteriser.convert(driven, gapel_run(characteriser, driven, 0, tmp_path / "on"))
    written = written_capacitance(build) / build.cap_unit
    print(f"\nZ with A {'high' if a else 'low'} and TE_B low in gapel's deck: rise {on['cap_rise']:.4g}, "
          f"fall {on['cap_fall']:.4g} against {written:.4g} (library units)")
    assert abs(on["cap_rise"]) > 2 * written and abs(on["cap_fall"]) > 2 * written


# TE_B delays read by hand

# The two printed times lie this far either side of the crossing found in the dense print, and the
# delay read between them must match the stored measurement to within DELAY_TOLERANCE.
HALF_BRACKET = 0.5e-12
DELAY_TOLERANCE = 0.05e-12
# a disable delay ends where the current into the mid-rail source has fallen to a tenth of its value before the edge
DISABLE_SHARE = 0.1
DENSE = "dense.txt"
VECTORS = ["v(te_b)", "v(z)", "i(vhold_z)"]


def first_crossing(times, values, level, after, falling):
    """The first crossing of a level after a time, linear between printed points."""
    keep = times >= after
    times, values = times[keep], values[keep]
    side = (values - level) * (-1.0 if falling else 1.0)
    found = np.nonzero((side[:-1] < 0) & (side[1:] >= 0))[0]
    if not len(found):
        pytest.fail(f"no {'falling' if falling else 'rising'} crossing of {level:.6g} after {after:.6g} s")
    k = found[0]
    return times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])


def hand_crossing(early, late, level):
    """The crossing read linearly between two printed (time, value) pairs, which must bracket it."""
    (t0, v0), (t1, v1) = early, late
    if not (t0 < t1 and (v0 - level) * (v1 - level) < 0):
        pytest.fail(f"the printed points ({t0:.6e}, {v0:.6g}) and ({t1:.6e}, {v1:.6g}) do not bracket {level:.6g}")
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class Reading:
    """The thresholds of one delay, and where its crossings lie in the dense print."""

    def __init__(self, point, times, vdd, dense):
        self.dense = dense
        self.after = times["w0"]
        self.disable = point.kind == "disable"
        # TE_B rises to disable Z and falls to enable it
        self.input_falls = not self.disable
        if self.disable:
            self.start = float(np.interp(times["w0"], dense["time"], dense["i(vhold_z)"]))
            self.output, self.level = "i(vhold_z)", DISABLE_SHARE * self.start
            self.output_falls = self.start > 0
        else:
            self.output, self.level = "v(z)", 0.5 * vdd
            self.output_falls = not dict(point.event.released)["Z"]
        self.input_level = 0.5 * vdd

    def estimates(self, input_level=None, level=None):
        """The crossings of TE_B and of the output, at the given levels or at the thresholds."""
        input_level = self.input_level if input_level is None else input_level
        level = self.level if level is None else level
        times = self.dense["time"]
        return (first_crossing(times, self.dense["v(te_b)"], input_level, self.after, self.input_falls),
                first_crossing(times, self.dense[self.output], level, self.after, self.output_falls))


def delay_cases():
    for kind in ("three_state", "disable"):
        for label in ("TE_B_A0", "TE_B_A1"):
            yield pytest.param(kind, label, id=f"{kind}-{label}")


@pytest.mark.parametrize("kind, label", list(delay_cases()))
def test_delay_read_by_hand(build, ebufn, tmp_path, kind, label):
    check_thresholds(build.spec.header)
    [group] = ebufn.three_state_groups
    [event] = [state for state in group.states if state.label() == label]
    slew = middle(group.slews)
    point = group.point(event, slew, middle(group.loads)) if kind == "three_state" else group.disable_point(event, slew)
    measure = stored_run(build, point)
    extension = int(measure["settle_doublings"])
    characteriser = ebufn.characteriser
    times = characteriser.times(point, extension)
    transient = 2 if kind == "three_state" else 1
    stored_delay = measure["delay_b" if kind == "three_state" else "delay_a"] * build.time_unit
    vdd = build.spec.corner(CORNER).vdd

    # a dense print of the measured transient
    dense_lines = ["set wr_singlescale", "set wr_vecnames", f"wrdata {DENSE} {' '.join(VECTORS)}"]
    gapel_run(characteriser, point, extension, tmp_path / "dense", dense_lines, transient)
    reading = Reading(point, times, vdd, read_columns(tmp_path / "dense" / DENSE, VECTORS))
    start, end = reading.estimates()

    # two printed times around each crossing, and the current before the edge
    pairs = {"te_b": ("v(te_b)", start), "out": (reading.output, end)}
    lines, keys, at = [], [], {}
    for name, (vector, estimate) in pairs.items():
        for side, time in (("early", estimate - HALF_BRACKET), ("late", estimate + HALF_BRACKET)):
            text = f"{time:.6e}"
            at[(name, side)] = float(text)
            lines.append(f"meas tran hand_{name}_{side} find {vector} at={text}")
            keys.append(f"hand_{name}_{side}")
    lines.append(f"meas tran hand_before find i(vhold_z) at={times['w0']:.6e}")
    keys.append("hand_before")
    printed = gapel_run(characteriser, point, extension, tmp_path / "printed", lines, transient, keys)

    level = reading.level
    if reading.disable:
        level = DISABLE_SHARE * printed["hand_before"]
        assert level == pytest.approx(reading.level, rel=1e-4)
    crossings = {}
    for name, threshold in (("te_b", reading.input_level), ("out", level)):
        early, late = at[(name, "early")], at[(name, "late")]
        crossings[name] = hand_crossing((early, printed[f"hand_{name}_early"]), (late, printed[f"hand_{name}_late"]),
                                        threshold)
        assert late - early <= 2 * HALF_BRACKET * 1.001
    # TE_B's ramp crosses half of VDD halfway
    assert crossings["te_b"] == pytest.approx(times["t1"] + times["ramp"] / 2, abs=1e-15)
    delay = crossings["out"] - crossings["te_b"]
    print(f"\n{point.label()} slew {slew:g}: by hand {delay * 1e12:.4f} ps, stored {stored_delay * 1e12:.4f} ps")
    assert abs(delay - stored_delay) <= DELAY_TOLERANCE

    # a wrong threshold or the other state's edge would show
    shifted = []
    for input_share in (0.4, 0.6):
        start_off, end_off = reading.estimates(input_level=input_share * vdd)
        shifted.append(end_off - start_off)
    if reading.disable:
        shares = [share * reading.start for share in (0.05, 0.2)]
    else:
        shares = [share * vdd for share in (0.4, 0.6)]
    for share in shares:
        start_off, end_off = reading.estimates(level=share)
        shifted.append(end_off - start_off)
    [other] = [state for state in group.states if state is not event]
    other_point = (group.point(other, slew, point.load) if kind == "three_state"
                   else group.disable_point(other, slew))
    shifted.append(stored_run(build, other_point)["delay_b" if kind == "three_state" else "delay_a"]
                   * build.time_unit)
    print("  wrong thresholds and the other state: " + ", ".join(f"{value * 1e12:.3f} ps" for value in shifted))
    for value in shifted:
        assert abs(value - stored_delay) > 4 * DELAY_TOLERANCE


# TE_B energies at one published point

# Before an enable edge Z floats from a level set by .ic, so no switch or hold source takes
# part. The deck's integration settings differ from gapel's on purpose, as in the second
# simulation of the other cells' energies.
ENERGY_OPTIONS = ".options method=trap reltol=1e-5 chgtol=1e-18"
ENERGY_STEP = 2e-12
EDGE = 0.2e-9               # every TE_B ramp starts here
LEAD = 0.05e-9              # the window opens this long before the ramp, as gapel's does
ENERGY_SHARE = 0.03
ENERGY_FLOOR = 0.5e-15
SUPPLIES = "supplies.txt"


def energy_deck(build, copies):
    """Each copy: (name, A, TE_B rises, Z at the start or None for a driven Z, load in F, slew in s)."""
    vdd = build.spec.corner(CORNER).vdd
    ports = cell_ports(build)
    lines = plain_header(build, "ebufn_2 TE_B energies with Z floating") + [ENERGY_OPTIONS, ""]
    vectors = []
    for name, a, rises, start, load, slew in copies:
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        before, after = (0.0, vdd) if rises else (vdd, 0.0)
        nodes = {port: f"{port.lower()}_{name}" for port in ("A", "TE_B", "VPB", "VPWR", "Z")}
        lines += [f"Vvpwr_{name} vpwr_{name} 0 {vdd:g}", f"Vvpb_{name} vpb_{name} 0 {vdd:g}",
                  f"Va_{name} a_{name} 0 {vdd if a else 0:g}",
                  f"Vte_b_{name} te_b_{name} 0 pwl(0 {before:g} {EDGE:.6e} {before:g} {EDGE + ramp:.6e} {after:g})",
                  instance(ports, name, nodes), f"Cz_{name} z_{name} 0 {load:.6e}"]
        if start is not None:
            lines.append(f".ic v(z_{name})={start:g}")
        lines.append("")
        vectors += [f"i(vvpwr_{name})", f"i(vvpb_{name})"]
    stop = max(EDGE + slew / (SLEW_HIGH - SLEW_LOW) for *_, slew in copies) + 2e-9
    lines += [".control", "set num_threads=1", f"tran {ENERGY_STEP:.3e} {stop:.6e} 0 {ENERGY_STEP:.3e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {SUPPLIES} {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def supply_energy(columns, name, start, end, vdd):
    """VDD times the charge that VPWR and VPB give over the window, less the leakage at its start, in J."""
    times = columns["time"]
    if not times[0] <= start < end <= times[-1]:
        pytest.fail(f"the window {start:.6e} s to {end:.6e} s lies outside the printed {times[0]:.6e} s to "
                    f"{times[-1]:.6e} s")
    current = -(columns[f"i(vvpwr_{name})"] + columns[f"i(vvpb_{name})"])
    inside = (times > start) & (times < end)
    span = np.concatenate([[start], times[inside], [end]])
    charge = np.trapezoid(np.interp(span, times, current), span)
    leak = vdd * np.interp(start, times, current)
    return vdd * charge - leak * (end - start)


def energy_bound(value):
    return max(ENERGY_SHARE * abs(value), ENERGY_FLOOR)


@pytest.fixture(scope="module")
def energies(build, ebufn, tmp_path_factory):
    """Enable and disable energies of both states at the middle published point, ours and gapel's."""
    check_thresholds(build.spec.header)
    [group] = ebufn.three_state_groups
    slew, load = middle(group.slews), middle(group.loads)
    vdd = build.spec.corner(CORNER).vdd
    copies, windows, stored_values = [], {}, {}
    for event in group.states:
        a = dict(event.side)["A"]
        measure = stored_run(build, group.point(event, slew, load))
        settle = measure["settle_ns"] * 1e-9
        ramp = slew * build.time_unit / (SLEW_HIGH - SLEW_LOW)
        for edge, rises, start in (("disable", True, None), ("enable", False, 0.0 if a else vdd)):
            name = f"{edge}_a{int(a)}"
            copies.append((name, a, rises, start, load * build.cap_unit, slew * build.time_unit))
            # the stored run's window, so that both take off the leakage over the same span
            windows[name] = (EDGE - LEAD, EDGE + ramp + settle)
            stored_values[name] = measure["supply_a" if edge == "disable" else "supply_b"] * build.energy_unit
    text, vectors = energy_deck(build, copies)
    folder = tmp_path_factory.mktemp("te_b_energies")
    run_plain(text, folder, "energies")
    columns = read_columns(folder / SUPPLIES, vectors)
    ours = {name: supply_energy(columns, name, *windows[name], vdd) for name in windows}
    return ours, stored_values, (slew, load)


@pytest.mark.parametrize("a", [0, 1])
@pytest.mark.parametrize("edge", ["enable", "disable"])
def test_te_b_energy(energies, edge, a):
    ours, stored_values, (slew, load) = energies
    name = f"{edge}_a{a}"
    other = f"{'disable' if edge == 'enable' else 'enable'}_a{a}"
    direct = ours[name]
    bound = energy_bound(direct)
    # the bound would see a factor of 2 and the two edges swapped
    assert bound < abs(direct) / 2
    assert bound < abs(direct - ours[other]) / 2
    compare(f"ebufn_2 TE_B {edge} with A {'high' if a else 'low'} at {slew:g} ns, {load:g} pF",
            stored_values[name], direct, bound, "fJ", 1e-15)


@pytest.mark.parametrize("a", [0, 1])
@pytest.mark.parametrize("edge", ["enable", "disable"])
def test_written_te_b_entry(build, energies, edge, a):
    # The written entry against our own simulation under the energy convention: the enable edge
    # less half of C*VDD^2 of the whole index, which holds Z's own capacitance of the table's edge
    # on top of the load, and the disable edge as supplied. A load term on the disable table, its
    # own capacitance left out, or the two tables of a group exchanged, is many bounds away here.
    ours, _, (slew, load) = energies
    vdd = build.spec.corner(CORNER).vdd
    direct = ours[f"{edge}_a{a}"]
    name = "rise_power" if (a == 1) == (edge == "enable") else "fall_power"
    own = liberty.own_capacitance(build.pins[(FULL_NAME, "Z")])[liberty.table_edge(name)]
    assert own > 0
    index = load + own
    if edge == "enable":
        direct -= index * build.cap_unit * vdd ** 2 / 2
    when = "A" if a else "!A"
    found = [table for key, table in build.tables.items()
             if key == (FULL_NAME, "Z", "TE_B", "internal_power", name, when)]
    if len(found) != 1:
        pytest.fail(f"the written file has {len(found)} {name} tables of Z from TE_B when {when}")
    written = validate.entry(found[0], slew, index, f"Z from TE_B {name} when {when}") * build.energy_unit
    bound = energy_bound(direct)
    assert bound < min(load, own) * build.cap_unit * vdd ** 2 / 2
    compare(f"ebufn_2 written {name} when {when} ({edge}) at {slew:g} ns, {load:g} pF", written, direct, bound,
            "fJ", 1e-15)


# the helpers above, on made-up numbers

def test_first_crossing_in_either_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising = np.array([0.0, 0.2, 0.6, 1.0, 1.0])
    assert first_crossing(times, rising, 0.4, 0.0, False) == pytest.approx(1.5)
    assert first_crossing(times, rising[::-1].copy(), 0.4, 0.0, True) == pytest.approx(2.5)
    # a crossing before the given time is not counted
    with pytest.raises(pytest.fail.Exception, match="no rising crossing"):
        first_crossing(times, rising, 0.4, 2.0, False)
    with pytest.raises(pytest.fail.Exception, match="no falling crossing"):
        first_crossing(times, rising, 0.4, 0.0, True)


def test_hand_crossing_needs_a_bracket():
    assert hand_crossing((1.0, 0.2), (2.0, 0.6), 0.4) == pytest.approx(1.5)
    assert hand_crossing((1.0, 0.6), (2.0, 0.2), 0.5) == pytest.approx(1.25)
    for early, late in (((1.0, 0.5), (2.0, 0.6)), ((1.0, 0.1), (2.0, 0.3)), ((2.0, 0.2), (1.0, 0.6))):
        with pytest.raises(pytest.fail.Exception, match="do not bracket"):
            hand_crossing(early, late, 0.4)


def test_missing_or_garbled_print_fails(tmp_path):
    path = tmp_path / "dense.txt"
    with pytest.raises(pytest.fail.Exception, match="wrote no"):
        read_columns(path, VECTORS)
    good = " time v(te_b) v(z) i(vhold_z)\n 0 0 0 0\n 1e-12 0.1 0.2 1e-6\n"
    path.write_text(good)
    assert read_columns(path, VECTORS)["v(z)"] == pytest.approx([0.0, 0.2])
    for text in (good.replace("v(z)", "v(a)"), good.replace("1e-6", "x"), good.replace("1e-6", "nan"),
                 " time v(te_b) v(z) i(vhold_z)\n 0 0 0 0\n", good.replace("1e-12", "0"), ""):
        path.write_text(text)
        with pytest.raises(pytest.fail.Exception):
            read_columns(path, VECTORS)


def test_missing_or_garbled_result_fails(tmp_path):
    assert parse("RESULT c_a0_0 2.5e-15\nother\n", tmp_path, ["c_a0_0"]) == {"c_a0_0": 2.5e-15}
    for text in ("RESULT c_a0_0", "RESULT c_a0_0 $&c_a0_0", "RESULT c_a0_0 nan",
                 "RESULT c_a0_0 1e-15\nRESULT c_a0_0 1e-15", "RESULT c_a0_1 1e-15"):
        with pytest.raises(pytest.fail.Exception):
            parse(text, tmp_path, ["c_a0_0"])


def test_swing_mean_is_the_charge_over_the_swing():
    # C falling linearly from 4 fF to 2 fF over 1.8 V holds 5.4 fC, 3 fF over the swing
    steps = 18
    results = {f"c_a{a}_{step}": (4 - 2 * step / steps) * 1e-15 * (1 + a) for a in (0, 1) for step in range(steps + 1)}
    means = swing_means(results, steps, 1.8)
    assert means[0][2] == pytest.approx(3e-15) and means[1][2] == pytest.approx(6e-15)


def test_supply_energy_less_the_leakage():
    times = np.linspace(0.0, 4e-9, 401)
    # 1 uA of leakage throughout and 10 uA more for 1 ns, drawn from VPWR
    current = np.full_like(times, 1e-6) + np.where((times >= 1e-9) & (times <= 2e-9), 10e-6, 0.0)
    columns = {"time": times, "i(vvpwr_x)": -current, "i(vvpb_x)": np.zeros_like(times)}
    assert supply_energy(columns, "x", 0.5e-9, 3e-9, 1.8) == pytest.approx(1.8 * 10e-6 * 1e-9, rel=1e-2)
    with pytest.raises(pytest.fail.Exception, match="outside"):
        supply_energy(columns, "x", 0.5e-9, 5e-9, 1.8)
