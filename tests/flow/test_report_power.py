"""OpenSTA report_power on one-cell designs against the measured event energies."""

import itertools
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from gapel import cells as logic

# every input toggles 0.2 times per 10 ns period and is high half the time
PERIOD = 10.0
ACTIVITY = 0.2
DUTY = 0.5

ROW = re.compile(r"^\s*((?:[-+0-9.eE]+\s+){4})u1\s*$", re.M)


def sta_run(build, cell, slew, load, loads=""):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    settings = {
        "GAPEL_LIBERTY": str(build.liberty_path),
        "GAPEL_VERILOG": str(build.root / "tests" / "cases" / "sta" / f"{cell}.v"),
        "GAPEL_TOP": f"{cell}_top",
        "GAPEL_SLEW": repr(float(slew)),
        "GAPEL_LOAD": repr(float(load)),
        "GAPEL_PERIOD": repr(PERIOD),
        "GAPEL_ACTIVITY": repr(ACTIVITY),
        "GAPEL_DUTY": repr(DUTY),
        "GAPEL_DIGITS": "8",
    }
    environment = {**os.environ, **settings}
    environment.pop("GAPEL_LOADS", None)
    if loads:
        environment["GAPEL_LOADS"] = loads
    return subprocess.run([sta, "-no_splash", "-exit", str(build.root / "sta" / "report_power.tcl")],
                          cwd=build.root, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def report_power(build, cell, slew, load, loads=None):
    """Internal and switching power of u1; loads gives the outputs whose load is not load."""
    pairs = " ".join(f"{port} {float(value)!r}" for port, value in (loads or {}).items())
    result = sta_run(build, cell, slew, load, pairs)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"sta exited with {result.returncode}:\n{output}"
    assert not re.search(r"\b(Warning|Error)\b", output), f"OpenSTA complained:\n{output}"
    rows = ROW.findall(result.stdout)
    assert len(rows) == 1, f"expected one report_power row for u1, found {len(rows)}:\n{output}"
    internal, switching, leakage, total = (float(value) for value in rows[0].split())
    return internal, switching


def side_states(build, cell, pin):
    inputs = build.spec.cells[cell]["inputs"]
    others = [other for other in inputs if other != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        label = f"{pin}_" + "".join(f"{other}{bit}" for other, bit in zip(others, bits))
        probability = np.prod([DUTY if bit else 1 - DUTY for bit in bits])
        yield label, dict(zip(others, bits)), probability


def edge_energy(build, measure):
    """Mean supply energy (J) of a run's two edges; half the pin's toggles rise, half fall."""
    return (measure["supply_a"] + measure["supply_b"]) / 2 * build.energy_unit


def toggle_energy(build, load):
    """What one output toggle draws for its load on average, and report_power books as switching."""
    return load * build.cap_unit * (build.vdd * build.voltage_unit) ** 2 / 2


def report(cell, slew, loads, internal, expected, switching, load_power):
    text = ", ".join(f"{output} {load:g} pF" for output, load in loads.items())
    print(f"\nreport_power {cell} at {slew:g} ns, {text}, activity {ACTIVITY} per {PERIOD:g} ns, "
          f"duty {DUTY}: internal {internal:.6e} W (hand sum {expected:.6e} W, "
          f"{(internal - expected) / expected * 100:+.3f} %), switching {switching:.6e} W "
          f"(hand {load_power:.6e} W, {(switching - load_power) / load_power * 100:+.3f} %)")


# a21oi_1

A21OI_SLEW_POSITION = 4
A21OI_LOAD_POSITION = 4


def a21oi_hand_sum(build, slew, load):
    """Internal power (W) from the measured supply energy of every event, less the load's share."""
    cell, output = "a21oi_1", "Y"
    rate = ACTIVITY / (PERIOD * build.time_unit)
    supply_power = 0.0
    output_rate = 0.0
    for pin in build.spec.cells[cell]["inputs"]:
        for label, _, probability in side_states(build, cell, pin):
            arc = build.run("arc", cell, label, output, slew, load)
            # Hidden edges are run at the smallest load only. Their output
            # holds, so the load does not enter.
            hidden = build.run("hidden", cell, label, "", slew)
            assert (arc is None) != (hidden is None), f"{label} at {slew:g} ns: arc {arc}, hidden {hidden}"
            supply_power += rate * probability * edge_energy(build, arc or hidden)
            if arc is not None:
                output_rate += rate * probability

    load_power = output_rate * toggle_energy(build, load)
    return supply_power - load_power, load_power


def test_report_power_matches_event_energies(build):
    index = build.table("a21oi_1", "Y", "A1", "internal_power", "fall_power")
    slew, load = float(index.index_1[A21OI_SLEW_POSITION]), float(index.index_2[A21OI_LOAD_POSITION])
    internal, switching = report_power(build, "a21oi_1", slew, load)
    expected, load_power = a21oi_hand_sum(build, slew, load)

    report("a21oi_1", slew, {"Y": load}, internal, expected, switching, load_power)
    assert abs(switching - load_power) <= 0.01 * load_power
    assert abs(internal - expected) <= 0.01 * abs(expected)


# fa_1
#
# An edge of A always moves SUM, and moves COUT as well when B != CIN. Such a double event
# is booked once. SUM's group from A holds the mean over the four states of B and CIN of the
# whole event energy with COUT at its smallest load. COUT's group from A holds the mean over
# the two states with B != CIN of the change of the event energy as COUT's load grows from
# its smallest load, so it reads 0 there. The load share of every output that an event moves
# is taken out of its groups, since report_power books those as switching power.
#
# OpenSTA 3.1.0 charges a group of output O related to pin x at the density of x times the
# probability that x is sensitised to O, at the slew of x and the load of O. It takes that
# probability from the Boolean difference of O's function by x and reads no `when` on such a
# group. For COUT from A the difference is B != CIN, the group's own `when`, so COUT's group
# from A is charged on exactly the double events of A and SUM's on every edge of A, each
# state in proportion to its probability, as the hand sum counts them. A double event thus
# reaches OpenSTA as the whole event with COUT at its smallest load (SUM's group) plus the
# change with COUT's own load (COUT's group), which is its supply energy counted once. Had
# COUT's groups held the whole event as well, report_power would count every double event
# twice, and double events are half of all input edges.
#
# The two groups add up to one run only while one output sits at its smallest load, because
# COUT's change is measured with SUM at its smallest load. So we run one case with SUM at L
# and COUT at the smallest load, where every event is the stored SUM run at L, and one with
# COUT at L and SUM at the smallest load, where a double event is the stored COUT run at L
# and a SUM-only event the stored SUM run at the smallest load.

FA_SLEW_POSITION = 3
FA_LOAD_POSITION = 3


def fa_1_loads(build, loaded):
    """Slew, and the load of each output with loaded at L and the other at the smallest load."""
    index = build.table("fa_1", "SUM", "A", "internal_power", "rise_power")
    slew = float(index.index_1[FA_SLEW_POSITION])
    least, load = float(index.index_2[0]), float(index.index_2[FA_LOAD_POSITION])
    assert load > least
    outputs = build.spec.cells["fa_1"]["outputs"]
    return slew, least, {output: load if output == loaded else least for output in outputs}


def moved_outputs(cell, pin, side):
    low = cell.output_values({**side, pin: 0})
    high = cell.output_values({**side, pin: 1})
    return [output for output in cell.outputs if low[output] != high[output]]


def fa_1_hand_sum(build, slew, least, loads):
    """Internal power (W) with each event's measured supply energy counted once, less its load shares.

    An event is read from the stored run of an output that it moves and that has the case's
    larger load, or else from the run of its first output at the smallest load. Every other
    output stays at the smallest load in that run, as in the case.
    """
    cell = logic.cell_from_spec(build.spec, "fa_1")
    loaded = [output for output, load in loads.items() if load != least]
    assert len(loaded) == 1, f"one output must be above the smallest load: {loads}"
    rate = ACTIVITY / (PERIOD * build.time_unit)
    supply_power = 0.0
    load_power = 0.0
    doubles = 0
    for pin in cell.inputs:
        for label, side, probability in side_states(build, "fa_1", pin):
            moved = moved_outputs(cell, pin, side)
            for output in cell.outputs:
                run = build.run("arc", "fa_1", label, output, slew, least)
                assert (run is not None) == (output in moved), \
                    f"{label} moves {moved}, but the stored run of {output} is {run}"

            output = loaded[0] if loaded[0] in moved else cell.booking[0]
            assert output in moved, f"{label} moves {moved}, not {output}"
            measure = build.run("arc", "fa_1", label, output, slew, loads[output])
            assert measure is not None, f"no stored run of {label} {output} at {slew:g} ns, {loads[output]:g} pF"
            supply_power += rate * probability * edge_energy(build, measure)
            load_power += rate * probability * sum(toggle_energy(build, loads[out]) for out in moved)
            doubles += len(moved) > 1

    # an edge of each pin moves COUT in two of its four states
    assert doubles == 6, f"{doubles} double events in fa_1, expected 6"
    return supply_power - load_power, load_power


@pytest.mark.parametrize("loaded", ["SUM", "COUT"])
def test_report_power_counts_each_fa_1_event_once(build, loaded):
    slew, least, loads = fa_1_loads(build, loaded)
    internal, switching = report_power(build, "fa_1", slew, least, loads)
    expected, load_power = fa_1_hand_sum(build, slew, least, loads)

    report("fa_1", slew, loads, internal, expected, switching, load_power)
    assert abs(switching - load_power) <= 0.01 * load_power
    assert abs(internal - expected) <= 0.01 * abs(expected)


# per-output loads of the script

@pytest.mark.parametrize("loads", ["SUM", "SUM 0.01 COUT", "CARRY 0.01", "A 0.01", "SUM 1e-2x", "SUM -1e-9", "SUM {}"])
def test_report_power_stops_on_garbled_loads(build, loads):
    result = sta_run(build, "fa_1", 0.1, 0.0005, loads)
    output = result.stdout + result.stderr
    assert result.returncode != 0, f"sta took GAPEL_LOADS '{loads}':\n{output}"
    assert "GAPEL_LOADS" in output
    assert not ROW.search(result.stdout), f"sta reported power with GAPEL_LOADS '{loads}'"


def test_report_power_takes_loads_down_to_zero(build):
    internal, switching = report_power(build, "fa_1", 0.1, 0.0005, {"SUM": 0.0, "COUT": 0.0})
    assert internal > 0
    assert switching == 0.0
