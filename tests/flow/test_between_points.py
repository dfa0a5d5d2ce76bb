"""Delay tables of the committed library read between published points, against ngspice."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gapel import liberty

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib" / "gapel_tt_025C_1v80.lib"
NETLISTS = ROOT / "tests" / "cases" / "netlists"
PREFIX = "sky130_fd_sc_hd__"

# cell, switching pin, slew (ns), external load (pF); Y falls in every case
CASES = {
    "inv_8_1231ps": ("inv_8", "A", 1.2311, 0.01654),
    "inv_8_1283ps": ("inv_8", "A", 1.2826, 0.01732),
    "a21oi_1_1097ps": ("a21oi_1", "B1", 1.0967, 0.00299),
}

# levels of the other inputs; a21oi_1 keeps Y high with B1 low in three states of A1 and A2
SIDES = {"inv_8": [{}], "a21oi_1": [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]}

# one copy in the deck for each case and side state
COPIES = [("_".join([case] + [str(level) for level in side.values()]), case, side)
          for case, (cell, *_) in CASES.items() for side in SIDES[cell]]

VDD = 1.8
OPTIONS = ".options method=trap reltol=1e-5 abstol=1e-14 chgtol=1e-18"
STEP = 2e-12
RISE = 0.5e-9
SETTLE = 1e-9

DECK = """\
* Y falling between published points, one copy for each case and side state
.lib "{models}" tt
{includes}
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


def ramp_time(slew):
    return slew * 1e-9 / 0.6


# the test's own table read

def bilinear(index_1, index_2, values, x, y):
    """Bilinear read inside the interval of each axis that holds the point; outside the index fails."""
    def interval(index, value):
        if len(index) < 2 or np.any(np.diff(index) <= 0):
            pytest.fail(f"index {list(index)} is not rising")
        if not index[0] <= value <= index[-1]:
            pytest.fail(f"{value} is outside the index {index[0]} to {index[-1]}")
        position = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
        return position, (value - index[position]) / (index[position + 1] - index[position])

    i, u = interval(np.asarray(index_1, dtype=float), x)
    j, v = interval(np.asarray(index_2, dtype=float), y)
    values = np.asarray(values, dtype=float)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def table_delay(cell, pin, slew, load):
    """The cell_fall of Y from pin at an external load, read where OpenSTA reads the net, in seconds."""
    text = Path(existing(LIBERTY)).read_text()
    if not re.search(r'time_unit\s*:\s*"1ns"', text) or not re.search(r'capacitive_load_unit\(1\.0+, "pf"\)', text):
        pytest.fail(f"{LIBERTY} is not in ns and pF")
    library = liberty.read(LIBERTY)
    key = (PREFIX + cell, "Y", pin, "timing", "cell_fall", "")
    tables = liberty.tables(library)
    if key not in tables:
        pytest.fail(f"{LIBERTY} has no cell_fall of {cell} Y from {pin}")
    table = tables[key]
    own = liberty.own_capacitance(liberty.pin_attributes(library)[PREFIX + cell, "Y"])
    return bilinear(table.index_1, table.index_2, table.values, slew, load + own["fall"]) * 1e-9


# ngspice

def results(output, names):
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


def ports(cell):
    netlist = existing(NETLISTS / f"{PREFIX}{cell}.spice")
    match = re.search(rf"^\.subckt\s+{PREFIX}{cell}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        pytest.fail(f"{netlist} has no .subckt {PREFIX}{cell}")
    return netlist, [port.upper() for port in match.group(1).split()]


def copy_lines(name, case, side):
    cell, pin, slew, load = CASES[case]
    _, names = ports(cell)
    end = RISE + ramp_time(slew)
    sources = {pin: f"pwl(0 0 {RISE:.6e} 0 {end:.6e} {VDD:g})", "VPWR": f"{VDD:g}", "VPB": f"{VDD:g}"}
    sources.update({side_pin: f"{level * VDD:g}" for side_pin, level in side.items()})
    if set(sources) | {"VGND", "VNB", "Y"} != set(names):
        pytest.fail(f"{cell}: ports {names} do not match the sources {sorted(sources)}")
    nodes = ["0" if port in ("VGND", "VNB") else f"{port.lower()}_{name}" for port in names]
    lines = [f"V{port.lower()}_{name} {port.lower()}_{name} 0 {source}" for port, source in sources.items()]
    lines += [f"Xu_{name} {' '.join(nodes)} {PREFIX}{cell}", f"Cy_{name} y_{name} 0 {load * 1e-12:.6e}"]
    half, y = f"{VDD / 2:g}", f"v(y_{name})"
    measures = [f"meas tran delay_{name} trig v({pin.lower()}_{name}) val={half} rise=1 targ {y} val={half} fall=1",
                f"meas tran ystart_{name} find {y} at={RISE:.6e}",
                f"meas tran yend_{name} find {y} at={end + SETTLE:.6e}"]
    return lines, measures


def deck():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    includes = sorted({f'.include "{ports(cell)[0]}"' for cell, _, _, _ in CASES.values()})
    lines, measures = [], []
    for name, case, side in COPIES:
        copy, copy_measures = copy_lines(name, case, side)
        lines += copy
        measures += copy_measures
    names = [line.split()[2] for line in measures]
    measures += [f'echo "RESULT {name} $&{name}"' for name in names]
    stop = RISE + max(ramp_time(slew) for _, _, slew, _ in CASES.values()) + SETTLE + 10e-12
    return DECK.format(models=existing(models), includes="\n".join(includes), options=OPTIONS,
                       copies="\n".join(lines), step=STEP, stop=stop, measures="\n".join(measures)), names


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("between_points")
    text, names = deck()
    (folder / "between.sp").write_text(text)
    result = subprocess.run([tool("ngspice"), "-b", "-n", "between.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "between.log").write_text(result.stdout)
    if result.returncode:
        pytest.fail(f"ngspice failed on between.sp ({result.returncode}):\n{result.stdout}")
    return results(result.stdout, names)


def bound(simulated):
    return max(0.05 * abs(simulated), 2e-12)


def slowest(delays):
    return max(delays.values())


def settled(value, level, label):
    assert abs(value - level) <= 0.01 * VDD, f"Y of {label} is at {value:.4f} V"


def compare(label, table, simulated):
    limit = bound(simulated)
    numbers = (f"table {table * 1e12:.3f} ps, ngspice {simulated * 1e12:.3f} ps, "
               f"{abs(table - simulated) / limit:.2f} of the bound {limit * 1e12:.3f} ps")
    print(f"\n{label}: {numbers}")
    assert abs(table - simulated) <= limit, f"{label}: {numbers}"


@pytest.mark.parametrize("case", CASES)
def test_between_points(spice, case):
    cell, pin, slew, load = CASES[case]
    delays = {}
    for name, copy_case, _ in COPIES:
        if copy_case == case:
            settled(spice[f"ystart_{name}"], VDD, f"{name} before the edge")
            settled(spice[f"yend_{name}"], 0.0, f"{name} after the edge")
            delays[name] = spice[f"delay_{name}"]
    compare(f"{cell} {pin} to Y fall at {slew:g} ns, {load * 1000:g} fF", table_delay(cell, pin, slew, load),
            slowest(delays))


# the read, the bound and the parser

INDEX_1, INDEX_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 30.0]]


@pytest.mark.parametrize("x, y, expected", [(1.5, 12.5, 2.625), (3.5, 25.0, 17.1875), (4.0, 40.0, 30.0)])
def test_bilinear_reads_inside_the_index(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.999, 15.0), (4.001, 15.0), (1.5, 9.99), (1.5, 40.01)])
def test_bilinear_fails_outside_the_index(x, y):
    with pytest.raises(pytest.fail.Exception):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("simulated, limit", [(100e-12, 5e-12), (20e-12, 2e-12)])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_stops_just_past_the_bound(simulated, limit, sign):
    assert bound(simulated) == pytest.approx(limit)
    compare("inside", simulated + sign * 0.999 * limit, simulated)
    with pytest.raises(AssertionError):
        compare("outside", simulated + sign * 1.001 * limit, simulated)


@pytest.mark.parametrize("delays", [{"side_00": 50e-12, "side_01": 58e-12}, {"side_00": 58e-12, "side_01": 50e-12}])
def test_slowest_takes_the_largest_delay(delays):
    assert slowest(delays) == 58e-12


@pytest.mark.parametrize("output", ["RESULT delay 1.2e-10\nRESULT delay 1.3e-10", "RESULT delay $&delay",
                                    "RESULT delay nan", "RESULT delay 1.2e-10 s", "RESULT slew 1e-11", ""])
def test_results_fail_on_a_garbled_line(output):
    with pytest.raises(pytest.fail.Exception):
        results(output, ["delay"])


@pytest.mark.parametrize("level, sign", [(VDD, -1), (0.0, 1)])
def test_settled_stops_just_past_the_limit(level, sign):
    settled(level + sign * 0.999 * 0.01 * VDD, level, "inside")
    with pytest.raises(AssertionError):
        settled(level + sign * 1.001 * 0.01 * VDD, level, "outside")


@pytest.mark.parametrize("name, step", [("PATH", lambda: tool("ngspice")), ("PDK_ROOT", lambda: deck()),
                                        ("LIBERTY", lambda: table_delay("inv_8", "A", 1.2311, 0.01654)),
                                        ("NETLISTS", lambda: deck())],
                         ids=["ngspice", "pdk_root", "liberty", "netlists"])
def test_a_missing_input_fails(monkeypatch, tmp_path, name, step):
    if name in ("PATH", "PDK_ROOT"):
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.setitem(globals(), name, tmp_path / "missing")
    with pytest.raises(pytest.fail.Exception):
        step()
