"""OpenSTA on one ebufn_2 with the committed library against ngspice runs of our own."""

import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib" / "gapel_tt_025C_1v80.lib"
VERILOG = ROOT / "tests" / "cases" / "sta" / "ebufn_2.v"
NETLIST = ROOT / "tests" / "cases" / "netlists" / "sky130_fd_sc_hd__ebufn_2.spice"
POWER_SCRIPT = ROOT / "sta" / "report_power_held.tcl"
CELL = "sky130_fd_sc_hd__ebufn_2"

# library units: ns and pF
SLEW = 0.1
LOADS = (0.0005, 0.005)
PERIOD = 10.0
ACTIVITY = 0.2

VDD = 1.8
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP = SLEW * 1e-9 / (SLEW_HIGH - SLEW_LOW)

# deck timing in seconds
OPTIONS = ".options method=trap reltol=1e-5 abstol=1e-14 chgtol=1e-18"
STEP = 2e-12
RISE = 0.5e-9               # every first input ramp starts here
FALL = RISE + RAMP + 2e-9   # A's falling ramp
LEAD = 0.05e-9              # an energy window opens this long before its ramp
WINDOW = 1.5e-9

# designs in ebufn_2.v: the switching pin, A's level and where Z starts
DESIGNS = {
    "a": ("ebufn_2_top", "A", None, None),
    "enable_high": ("ebufn_2_enable_high", "TE_B", 1, 0),
    "enable_low": ("ebufn_2_enable_low", "TE_B", 0, 1),
}

# report_dcalc arcs by design and Z edge
ARCS = {
    ("a", "rise"): ("A", "^", "Z", "^"),
    ("a", "fall"): ("A", "v", "Z", "v"),
    ("enable_high", "rise"): ("TE_B", "v", "Z", "Z1"),
    ("enable_low", "fall"): ("TE_B", "v", "Z", "Z0"),
}

DCALC_SCRIPT = """\
set_cmd_units -time ns -capacitance pF
read_liberty {liberty}
read_verilog {verilog}
link_design {top}
set_input_transition {slew!r} [all_inputs]
set_load {load!r} [all_outputs]
report_dcalc -from u1/{pin} -to u1/Z -digits 6
"""

DECK = """\
* ebufn_2 with {load:.3e} F on Z, one copy for each design
.lib "{models}" tt
.include "{netlist}"
.temp 25
{options}
{copies}
.control
set num_threads=1
tran {step:.3e} {stop:.6e} 0 {step:.3e}
{measures}
.endc
.end
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def existing(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing")
    return path


def ramp(start, level_from, level_to):
    return f"{level_from * VDD:g} {start:.6e} {level_from * VDD:g} {start + RAMP:.6e} {level_to * VDD:g}"


# parsing

DCALC_ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) (\^|v|Z0|Z1|0Z|1Z)$")
DCALC_FIGURE = re.compile(r"^(Delay|Slew) = ([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def dcalc_arcs(text):
    """Delay and slew of every arc in a report_dcalc report, by (from pin, edge, to pin, edge)."""
    arcs = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if "->" in line:
            match = DCALC_ARC.match(line)
            if not match or match.groups() in arcs:
                pytest.fail(f"report_dcalc line {line!r} is not a new arc")
            current = arcs[match.groups()] = {}
        elif line.startswith(("Delay", "Slew")):
            match = DCALC_FIGURE.match(line)
            if not match or current is None or match.group(1) in current:
                pytest.fail(f"report_dcalc line {line!r} cannot be read")
            current[match.group(1)] = float(match.group(2))
    if not arcs or any(set(figures) != {"Delay", "Slew"} for figures in arcs.values()):
        pytest.fail(f"report_dcalc gave no whole arc:\n{text}")
    return arcs


def instance_power(text):
    """Internal and switching power of u1 from report_power -instances, in W."""
    rows = [line.split() for line in text.splitlines() if line.split()[-1:] == ["u1"]]
    if len(rows) != 1 or len(rows[0]) != 5:
        pytest.fail(f"report_power gave {len(rows)} rows for u1:\n{text}")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0][:4])
    except ValueError:
        pytest.fail(f"report_power row {' '.join(rows[0])!r} cannot be read")
    return internal, switching


def results(output, names):
    """RESULT lines of a deck; every name once, as a finite number."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        try:
            name, value = words[1], float(words[2])
        except (IndexError, ValueError):
            pytest.fail(f"ngspice printed {line!r}")
        if len(words) != 3 or not math.isfinite(value) or name in values:
            pytest.fail(f"ngspice printed {line!r}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}")
    return values


# OpenSTA

def run_sta(script, settings=None):
    result = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)], cwd=ROOT,
                            env={**os.environ, **(settings or {})}, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode or re.search(r"\b(Warning|Error)\b", output):
        pytest.fail(f"sta exited with {result.returncode}:\n{output}")
    return result.stdout


@functools.cache
def sta_arc(folder, design, load, edge):
    top, pin, _, _ = DESIGNS[design]
    script = folder / f"dcalc_{design}_{load:g}.tcl"
    script.write_text(DCALC_SCRIPT.format(liberty=existing(LIBERTY), verilog=existing(VERILOG), top=top,
                                          slew=SLEW, load=load, pin=pin))
    arcs = dcalc_arcs(run_sta(script))
    if ARCS[design, edge] not in arcs:
        pytest.fail(f"report_dcalc of {top} has no arc {' '.join(ARCS[design, edge])}: {sorted(arcs)}")
    figures = arcs[ARCS[design, edge]]
    return figures["Delay"] * 1e-9, figures["Slew"] * 1e-9


def power_settings(load, held):
    return {"GAPEL_LIBERTY": str(existing(LIBERTY)), "GAPEL_VERILOG": str(existing(VERILOG)),
            "GAPEL_TOP": "ebufn_2_top", "GAPEL_SLEW": repr(SLEW), "GAPEL_LOAD": repr(load),
            "GAPEL_PERIOD": repr(PERIOD), "GAPEL_ACTIVITY": repr(ACTIVITY), "GAPEL_DUTY": "0.5",
            "GAPEL_HELD": held}


def sta_energy(load):
    """Internal plus switching energy of u1 per edge of A, in J."""
    internal, switching = instance_power(run_sta(existing(POWER_SCRIPT), power_settings(load, "u1/TE_B 0")))
    return (internal + switching) * PERIOD * 1e-9 / ACTIVITY


# ngspice

def measures(design):
    """Measure lines of one copy: Z's 50 % and 20 % to 80 % points, charges and levels."""
    half, low, high = f"{VDD / 2:g}", f"{SLEW_LOW * VDD:g}", f"{SLEW_HIGH * VDD:g}"
    a, te_b, z = (f"v({pin}_{design})" for pin in ("a", "te_b", "z"))
    if design == "a":
        lines = [f"delay_rise trig {a} val={half} rise=1 targ {z} val={half} rise=1",
                 f"delay_fall trig {a} val={half} fall=1 targ {z} val={half} fall=1",
                 f"slew_rise trig {z} val={low} rise=1 targ {z} val={high} rise=1",
                 f"slew_fall trig {z} val={high} fall=1 targ {z} val={low} fall=1"]
        for edge, start in (("rise", RISE), ("fall", FALL)):
            for supply in ("vpwr", "vpb"):
                lines += [f"q{supply}_{edge} integ i(v{supply}_a) from={start - LEAD:.6e} to={start + WINDOW:.6e}",
                          f"i{supply}_{edge} find i(v{supply}_a) at={start - LEAD:.6e}"]
            lines.append(f"vend_{edge} find {z} at={start + WINDOW:.6e}")
    else:
        direction = "rise" if DESIGNS[design][2] else "fall"
        lines = [f"delay trig {te_b} val={half} fall=1 targ {z} val={half} {direction}=1",
                 f"vstart find {z} at={RISE:.6e}",
                 f"vend find {z} at={RISE + WINDOW:.6e}"]
    names = [f"{line.split()[0]}_{design}" for line in lines]
    return [f"meas tran {name} {line.split(' ', 1)[1]}" for name, line in zip(names, lines)], names


def copy(design, ports, load):
    """One cell with supplies, sources and load of its own; node names end in the design."""
    _, _, a_level, z_start = DESIGNS[design]
    if design == "a":
        sources = {"a": f"pwl(0 {ramp(RISE, 0, 1)} {FALL:.6e} {VDD:g} {FALL + RAMP:.6e} 0)", "te_b": "0"}
    else:
        sources = {"a": f"{a_level * VDD:g}", "te_b": f"pwl(0 {ramp(RISE, 1, 0)})"}
    sources.update(vpwr=f"{VDD:g}", vpb=f"{VDD:g}")
    nodes = ["0" if port in ("VGND", "VNB") else f"{port.lower()}_{design}" for port in ports]
    lines = [f"V{pin}_{design} {pin}_{design} 0 {source}" for pin, source in sources.items()]
    lines += [f"Xu1_{design} {' '.join(nodes)} {CELL}", f"Cz_{design} z_{design} 0 {load * 1e-12:.6e}"]
    if z_start is not None:
        # Z is held at the rail opposite to its enabled level by .ic through the operating
        # point, and floats from time zero until TE_B falls.
        lines.append(f".ic v(z_{design})={z_start * VDD:g}")
    return "\n".join(lines) + "\n"


def deck(load):
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", Path(existing(NETLIST)).read_text(), re.M | re.I)
    if not match:
        pytest.fail(f"{NETLIST} has no .subckt {CELL}")
    ports = [port.upper() for port in match.group(1).split()]
    if sorted(ports) != ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]:
        pytest.fail(f"{NETLIST}: ports {ports} are not those of ebufn_2")

    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines, names = [], []
    for design in DESIGNS:
        design_lines, design_names = measures(design)
        lines += design_lines
        names += design_names
    lines += [f'echo "RESULT {name} $&{name}"' for name in names]
    text = DECK.format(load=load * 1e-12, models=existing(models), netlist=NETLIST, options=OPTIONS,
                       copies="\n".join(copy(design, ports, load) for design in DESIGNS), step=STEP,
                       stop=FALL + WINDOW + 10e-12, measures="\n".join(lines))
    return text, names


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("three_state_sta")


@pytest.fixture(scope="module")
def spice(folder):
    """A deck for each load, side by side with one thread each; results by design and load."""
    ngspice = tool("ngspice")
    started = {}
    for load in LOADS:
        name = f"load_{load:g}"
        text, names = deck(load)
        (folder / f"{name}.sp").write_text(text)
        process = subprocess.Popen([ngspice, "-b", "-n", f"{name}.sp"], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        started[load] = (name, names, process)
    values = {}
    for load, (name, names, process) in started.items():
        output, _ = process.communicate()
        (folder / f"{name}.log").write_text(output)
        if process.returncode:
            pytest.fail(f"ngspice failed on {name}.sp ({process.returncode}):\n{output}")
        numbers = results(output, names)
        for design in DESIGNS:
            values[design, load] = {name.removesuffix(f"_{design}"): value for name, value in numbers.items()
                                    if name.endswith(f"_{design}")}
    return values


def spice_energy(values):
    """Mean supply energy per edge of A from VPWR and VPB, less the leakage over each window, in J."""
    leakage = -VDD * sum(values[f"i{supply}_{edge}"] for supply in ("vpwr", "vpb") for edge in ("rise", "fall")) / 2
    charge = -sum(values[f"q{supply}_{edge}"] for supply in ("vpwr", "vpb") for edge in ("rise", "fall"))
    return (VDD * charge - 2 * leakage * (LEAD + WINDOW)) / 2


def bound(simulated, share, least):
    return max(share * abs(simulated), least)


def compare(label, sta, simulated, limit, unit, scale):
    numbers = (f"OpenSTA {sta / scale:.3f} {unit}, ngspice {simulated / scale:.3f} {unit}, "
               f"{abs(sta - simulated) / limit:.2f} of the bound {limit / scale:.3f} {unit}")
    print(f"\n{label}: {numbers}")
    assert abs(sta - simulated) <= limit, f"{label}: {numbers}"


def settled(values, name, level):
    assert abs(values[name] - level * VDD) <= 0.01 * VDD, f"Z is at {values[name]:.4f} V at {name}"


# figures

@pytest.mark.parametrize("figure", ["delay", "slew"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("load", LOADS, ids=lambda load: f"{load * 1000:g}fF")
def test_a_to_z(folder, spice, load, edge, figure):
    values = spice["a", load]
    settled(values, f"vend_{edge}", edge == "rise")
    delay, slew = sta_arc(folder, "a", load, edge)
    sta = delay if figure == "delay" else slew
    simulated = values[f"{figure}_{edge}"]
    compare(f"A to Z {edge} {figure} at {load * 1000:g} fF", sta, simulated, bound(simulated, 0.05, 2e-12),
            "ps", 1e-12)


@pytest.mark.parametrize("design, edge", [("enable_high", "rise"), ("enable_low", "fall")])
@pytest.mark.parametrize("load", LOADS, ids=lambda load: f"{load * 1000:g}fF")
def test_enable(folder, spice, load, design, edge):
    values = spice[design, load]
    z_start = DESIGNS[design][3]
    settled(values, "vstart", z_start)
    settled(values, "vend", 1 - z_start)
    delay, _ = sta_arc(folder, design, load, edge)
    compare(f"TE_B to Z enable {edge} delay at {load * 1000:g} fF", delay, values["delay"],
            bound(values["delay"], 0.05, 2e-12), "ps", 1e-12)


@pytest.mark.parametrize("load", LOADS, ids=lambda load: f"{load * 1000:g}fF")
def test_report_power(spice, load):
    simulated = spice_energy(spice["a", load])
    compare(f"energy per A edge at {load * 1000:g} fF", sta_energy(load), simulated,
            bound(simulated, 0.03, 0.5e-15), "fJ", 1e-15)


# parsers

DCALC_SAMPLE = """\
Arc type: combinational
A ^ -> Z ^
Table value = 0.117884
Delay = 0.117884

Slew = 0.058433
Driver waveform slew = 0.058433
A v -> Z v
Delay = 0.137932
Slew = 0.027407
"""


def test_dcalc_arcs_reads_a_report():
    arcs = dcalc_arcs(DCALC_SAMPLE)
    assert arcs == {("A", "^", "Z", "^"): {"Delay": 0.117884, "Slew": 0.058433},
                    ("A", "v", "Z", "v"): {"Delay": 0.137932, "Slew": 0.027407}}


@pytest.mark.parametrize("old, new", [("Delay = 0.137932", "Delay = 0.13x932"),
                                      ("Delay = 0.137932", "Delay = 0.137932 ns"),
                                      ("Slew = 0.027407", "Slew ="),
                                      ("Slew = 0.027407\n", ""),
                                      ("A v -> Z v", "A v -> Z ?"),
                                      ("A v -> Z v", "A ^ -> Z ^"),
                                      ("Delay = 0.137932", "Delay = 0.137932\nDelay = 0.137932"),
                                      (DCALC_SAMPLE, "No paths found.\n")])
def test_dcalc_arcs_fails_on_a_garbled_report(old, new):
    assert old in DCALC_SAMPLE
    with pytest.raises(pytest.fail.Exception):
        dcalc_arcs(DCALC_SAMPLE.replace(old, new))


POWER_SAMPLE = """\
       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 2.39092998e-07 1.19010409e-07 1.63930987e-11 3.58119820e-07 u1
"""


def test_instance_power_reads_a_report():
    assert instance_power(POWER_SAMPLE) == (2.39092998e-07, 1.19010409e-07)


@pytest.mark.parametrize("row", [" 2.39092998e-07 1.19010409e-07 1.63930987e-11 u1",
                                 " 2.39092998e-07 1.1901O409e-07 1.63930987e-11 3.58119820e-07 u1",
                                 " 2.39092998e-07 1.19010409e-07 1.63930987e-11 3.58119820e-07 u1\n" * 2,
                                 ""])
def test_instance_power_fails_on_a_garbled_report(row):
    text = POWER_SAMPLE.replace(" 2.39092998e-07 1.19010409e-07 1.63930987e-11 3.58119820e-07 u1\n", row)
    with pytest.raises(pytest.fail.Exception):
        instance_power(text)


@pytest.mark.parametrize("output", ["RESULT delay 1.2e-10\nRESULT delay 1.3e-10", "RESULT delay $&delay",
                                    "RESULT delay nan", "RESULT delay 1.2e-10 s", "RESULT slew 1e-11"])
def test_results_fail_on_a_garbled_line(output):
    with pytest.raises(pytest.fail.Exception):
        results(output, ["delay"])


# bounds and held pins

@pytest.mark.parametrize("simulated, limit", [(100e-12, 5e-12), (20e-12, 2e-12)])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_stops_just_past_the_bound(simulated, limit, sign):
    assert bound(simulated, 0.05, 2e-12) == pytest.approx(limit)
    compare("inside", simulated + sign * 0.999 * limit, simulated, bound(simulated, 0.05, 2e-12), "ps", 1e-12)
    with pytest.raises(AssertionError):
        compare("outside", simulated + sign * 1.001 * limit, simulated, bound(simulated, 0.05, 2e-12), "ps", 1e-12)


@pytest.mark.parametrize("held", ["u1/TE_B", "u1/TEB 0", "u1/TE_B 0.5", "u1/TE_B low", ""])
def test_report_power_held_stops_on_garbled_pins(held):
    result = subprocess.run([tool("sta"), "-no_splash", "-exit", str(existing(POWER_SCRIPT))], cwd=ROOT,
                            env={**os.environ, **power_settings(LOADS[0], held)}, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode != 0, f"sta took GAPEL_HELD '{held}':\n{output}"
    assert "GAPEL_HELD" in output
    assert not re.search(r"\bu1\s*$", result.stdout, re.M), f"sta reported power with GAPEL_HELD '{held}'"
