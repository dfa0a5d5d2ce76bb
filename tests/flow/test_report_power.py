"""OpenSTA report_power on one a21oi_1 against the measured event energies."""

import itertools
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

CELL = "a21oi_1"
OUTPUT = "Y"
TOP = "a21oi_1_top"
SLEW_POSITION = 4
LOAD_POSITION = 4

# every input toggles 0.2 times per 10 ns period and is high half the time
PERIOD = 10.0
ACTIVITY = 0.2
DUTY = 0.5

ROW = re.compile(r"^\s*((?:[-+0-9.eE]+\s+){4})u1\s*$", re.M)


def report_power(build, slew, load):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    settings = {
        "GAPEL_LIBERTY": str(build.liberty_path),
        "GAPEL_VERILOG": str(build.root / "tests" / "cases" / "sta" / f"{CELL}.v"),
        "GAPEL_TOP": TOP,
        "GAPEL_SLEW": repr(float(slew)),
        "GAPEL_LOAD": repr(float(load)),
        "GAPEL_PERIOD": repr(PERIOD),
        "GAPEL_ACTIVITY": repr(ACTIVITY),
        "GAPEL_DUTY": repr(DUTY),
        "GAPEL_DIGITS": "8",
    }
    result = subprocess.run([sta, "-no_splash", "-exit", str(build.root / "sta" / "report_power.tcl")],
                            cwd=build.root, env={**os.environ, **settings},
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"sta exited with {result.returncode}:\n{output}"
    assert not re.search(r"\b(Warning|Error)\b", output), f"OpenSTA complained:\n{output}"
    rows = ROW.findall(result.stdout)
    assert len(rows) == 1, f"expected one report_power row for u1, found {len(rows)}:\n{output}"
    internal, switching, leakage, total = (float(value) for value in rows[0].split())
    return internal, switching


def side_states(build, pin):
    inputs = build.spec.cells[CELL]["inputs"]
    others = [other for other in inputs if other != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        label = f"{pin}_" + "".join(f"{other}{bit}" for other, bit in zip(others, bits))
        probability = np.prod([DUTY if bit else 1 - DUTY for bit in bits])
        yield label, probability


def hand_sum(build, slew, load):
    """Internal power (W) from the measured supply energy of every event, less the load's share."""
    rate = ACTIVITY / (PERIOD * build.time_unit)
    supply_power = 0.0
    output_rate = 0.0
    for pin in build.spec.cells[CELL]["inputs"]:
        for label, probability in side_states(build, pin):
            arc = build.run("arc", CELL, label, OUTPUT, slew, load)
            # Hidden edges are run at the smallest load only. Their output
            # holds, so the load does not enter.
            hidden = build.run("hidden", CELL, label, "", slew)
            assert (arc is None) != (hidden is None), f"{label} at {slew:g} ns: arc {arc}, hidden {hidden}"
            measure = arc or hidden

            # half the pin's toggles are rising edges (a), half falling (b)
            energy = (measure["supply_a"] + measure["supply_b"]) / 2 * build.energy_unit
            supply_power += rate * probability * energy
            if arc is not None:
                output_rate += rate * probability

    # a rising output takes C*VDD^2 from the supply, which report_power books
    # as switching power at C*VDD^2/2 for each output toggle
    load_power = output_rate * load * build.cap_unit * (build.vdd * build.voltage_unit) ** 2 / 2
    return supply_power - load_power, load_power, output_rate


def test_report_power_matches_event_energies(build):
    index = build.table(CELL, OUTPUT, "A1", "internal_power", "fall_power")
    slew, load = float(index.index_1[SLEW_POSITION]), float(index.index_2[LOAD_POSITION])
    internal, switching = report_power(build, slew, load)
    expected, load_power, output_rate = hand_sum(build, slew, load)

    print(f"\nreport_power {CELL} at {slew:g} ns, {load:g} pF, activity {ACTIVITY} per {PERIOD:g} ns, "
          f"duty {DUTY}: internal {internal:.6e} W (hand sum {expected:.6e} W, "
          f"{(internal - expected) / expected * 100:+.3f} %), switching {switching:.6e} W "
          f"(hand {load_power:.6e} W at {output_rate:.4g} output toggles/s)")
    assert abs(switching - load_power) <= 0.01 * load_power
    assert abs(internal - expected) <= 0.01 * abs(expected)
