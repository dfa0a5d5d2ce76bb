"""Spec file and kit header."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cells_module


class SpecError(Exception):
    pass


QA_KEYS = ("hidden_energy_fj",)
REFERENCE_KEYS = ("power_median_pct", "energy_floor_fj", "group_info_pct")
SIMULATION_KEYS = ("transition_factor", "settle_factor", "settle_min_ns", "settle_share", "settle_energy_share",
                   "settle_energy_fj", "settle_extensions", "capacitance_slew", "history_interval_ns")
# ngspice's tolerances, the step cap and the settle share, each with its least and greatest value
SIMULATION_RANGES = {
    "reltol": (1e-6, 1e-3),
    "chgtol": (1e-21, 1e-14),
    "trtol": (0.05, 7.0),
    "step_cap_share": (0.01, 1.0),
    "step_cap_least_ps": (0.01, 10.0),
    "step_cap_greatest_ps": (1.0, 1000.0),
    # At most half of characterise.PASSED, so a settled output lies well inside the band where
    # the deck measures timing. At least ten times ngspice's vntol (1 uV) at a 1 V supply, so
    # the rule never asks for a gap that the solver cannot resolve.
    "settle_share": (1e-5, 0.05),
}
# ngspice's integration method, one of these
METHODS = ("trap", "gear")
# written into every deck's .options line
TOLERANCES = ("reltol", "chgtol", "trtol")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_ships: bool
    reason: str = ""


@dataclass
class Header:
    """Conventions read from the kit's Liberty header."""

    time_unit: float          # seconds
    voltage_unit: float       # volts
    cap_unit: float           # farads
    leakage_unit: float       # watts
    input_threshold: dict     # edge -> share of VDD
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float
    split_model: bool
    text: str = field(repr=False, default="")

    @property
    def energy_unit(self):
        return self.cap_unit * self.voltage_unit ** 2


@dataclass
class Spec:
    path: Path
    models: Path
    header_path: Path
    kit_netlist: Path           # the kit's SPICE netlist of its cells, for their port order
    kit_liberty: str
    prefix: str
    corners: dict
    grids: dict
    cells: dict
    simulation: dict
    qa: dict
    reference: dict
    header: Header
    cell_grids: dict = field(default_factory=dict)     # CI grids of a cell's own

    def corner(self, name):
        if name not in self.corners:
            raise SpecError(f"{self.path}: no corner named {name!r}")
        return self.corners[name]

    def slew_index(self, cell=None):
        if cell in self.cell_grids:
            return self.cell_grids[cell]["slew"]
        return self.grids["slew"]

    def load_index(self, cell):
        if cell in self.cell_grids:
            return self.cell_grids[cell]["load"]
        return self.grids[self.cells[cell]["load"]]

    def full_name(self, cell):
        return self.prefix + cell


def expand(text):
    out = os.path.expandvars(text)
    if "$" in out:
        raise SpecError(f"unset variable in {text!r}")
    return Path(out)


def library_sections(path):
    """Names of the sections (.lib NAME ... .endl) of a SPICE model library, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"kit model library {path} is missing")
    names = set()
    for line in path.read_bytes().decode("latin-1").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.add(words[1].lower())
    return names


def grid_points(path, name, points):
    if isinstance(points, bool) or not isinstance(points, int):
        raise SpecError(f"{path}: grid {name} points = {points!r} is not a whole number")
    if points < 2:
        raise SpecError(f"{path}: grid {name} needs at least two points, and has {points}")
    return points


# Liberty's index is written to 10 decimals. Every index value that can be published (a grid
# point here, a midpoint that refinement adds, a staggered training point that such a midpoint
# replaces) is rounded to them, so the written index reads back as the simulated value.
INDEX_DECIMALS = 10


def geometric(first, last, points):
    return np.round(np.geomspace(first, last, points), INDEX_DECIMALS)


UNIT_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
              "v": 1.0, "mv": 1e-3, "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12,
              "f": 1.0, "pf": 1e-12, "ff": 1e-15}


def _unit(text, name):
    match = re.search(rf'\b{name}\s*:\s*"?\s*([0-9.]+)\s*([a-zA-Z]+)\s*"?\s*;', text)
    if not match:
        raise SpecError(f"kit header has no {name}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


def _number(text, name):
    match = re.search(rf'\b{name}\s*:\s*([-+0-9.eE]+)\s*;', text)
    if not match:
        raise SpecError(f"kit header has no {name}")
    return float(match.group(1))


def read_header(path):
    """Read units, thresholds and the split model from a Liberty header."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"kit Liberty {path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read(200_000)
    cut = re.search(r'^\s*cell\s*\(', text, re.M)
    if not cut:
        raise SpecError(f"{path}: no cell group after the header, so the header cannot be delimited")
    text = text[:cut.start()]
    if not re.match(r'\s*library\s*\(', text):
        raise SpecError(f"{path}: does not start with a library group")

    cap = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not cap:
        raise SpecError(f"{path}: kit header has no capacitive_load_unit")
    split = re.search(r'switching_power_split_model\s*:\s*"?(\w+)"?\s*;', text)
    if not split:
        raise SpecError(f"{path}: kit header has no switching_power_split_model")
    edges = ("rise", "fall")
    header = Header(
        time_unit=_unit(text, "time_unit"),
        voltage_unit=_unit(text, "voltage_unit"),
        cap_unit=float(cap.group(1)) * UNIT_SCALE[cap.group(2).lower()],
        leakage_unit=_unit(text, "leakage_power_unit"),
        input_threshold={e: _number(text, f"input_threshold_pct_{e}") / 100 for e in edges},
        output_threshold={e: _number(text, f"output_threshold_pct_{e}") / 100 for e in edges},
        slew_lower={e: _number(text, f"slew_lower_threshold_pct_{e}") / 100 for e in edges},
        slew_upper={e: _number(text, f"slew_upper_threshold_pct_{e}") / 100 for e in edges},
        slew_derate=_number(text, "slew_derate_from_library"),
        split_model=split.group(1).lower() == "true",
        text=text,
    )
    for name, table in (("input", header.input_threshold), ("output", header.output_threshold),
                        ("slew lower", header.slew_lower), ("slew upper", header.slew_upper)):
        if not all(0 < share < 1 for share in table.values()):
            raise SpecError(f"{path}: {name} threshold out of range: {table}")
    return header


def load(path, ci_grid=False):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"spec file {path} is missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from error

    try:
        kit = data["kit"]
        corners = {}
        for entry in data["corner"]:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), bool(entry["kit_ships"]), entry.get("reason", ""))
            corners[corner.name] = corner
        grids = {}
        for name, grid in data["grid"].items():
            points = grid_points(path, name, grid["points"])
            if ci_grid:
                # the CI sample keeps each grid's ends with fewer points
                key = "slew_points" if name == "slew" else "load_points"
                points = grid_points(path, f"{name} ([ci_grid] {key})", data["ci_grid"][key])
            if not 0 < grid["first"] < grid["last"]:
                raise SpecError(f"{path}: grid {name} is not increasing")
            grids[name] = geometric(grid["first"], grid["last"], points)
        cells = data["cell"]
        cell_grids = {}
        own = {key: value for key, value in data.get("ci_grid", {}).items() if isinstance(value, dict)}
        for name, counts in own.items():
            if name not in cells:
                raise SpecError(f"{path}: [ci_grid.{name}] names no cell of the spec")
            for key in ("slew_points", "load_points"):
                points = counts.get(key)
                if isinstance(points, bool) or not isinstance(points, int) or points < 2:
                    raise SpecError(f"{path}: [ci_grid.{name}] {key} is missing or less than 2")
            if ci_grid:
                # a cell of the CI sample with grids of its own, between the same ends
                slew, load = data["grid"]["slew"], data["grid"][cells[name]["load"]]
                cell_grids[name] = {"slew": geometric(slew["first"], slew["last"], counts["slew_points"]),
                                    "load": geometric(load["first"], load["last"], counts["load_points"])}
        for name, cell in cells.items():
            for key in ("inputs", "outputs", "function", "load", "area", "drive_kohm"):
                if key not in cell:
                    raise SpecError(f"{path}: cell {name} has no {key}")
            if cell["load"] not in grids:
                raise SpecError(f"{path}: cell {name} names an unknown grid {cell['load']!r}")
            outputs = list(cell["outputs"])
            if len(outputs) > 1 and cell.get("first_output") not in outputs:
                raise SpecError(f"{path}: cell {name} has outputs {', '.join(outputs)} and its first_output, "
                                f"the output that carries the whole energy of an edge that moves more than "
                                f"one, is missing or not one of them")
            try:
                cells_module.three_state_conditions(name, cell)
            except cells_module.LogicError as error:
                raise SpecError(f"{path}: {error}") from error
        simulation = data["simulation"]
        for key in SIMULATION_KEYS + tuple(SIMULATION_RANGES):
            value = simulation.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SpecError(f"{path}: simulation setting {key} is missing or not a positive number")
        if simulation.get("method") not in METHODS:
            raise SpecError(f"{path}: simulation setting method is missing or not one of {', '.join(METHODS)}")
        for key, (least, greatest) in SIMULATION_RANGES.items():
            if not least <= simulation[key] <= greatest:
                raise SpecError(f"{path}: simulation setting {key} = {simulation[key]:g} lies outside "
                                f"{least:g} to {greatest:g}")
        for section, keys in (("qa", QA_KEYS), ("reference", REFERENCE_KEYS)):
            for key in keys:
                value = data[section].get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    raise SpecError(f"{path}: {section} setting {key} is missing or not a positive number")
        if not simulation["step_cap_least_ps"] < simulation["step_cap_greatest_ps"]:
            raise SpecError(f"{path}: step_cap_least_ps must lie below step_cap_greatest_ps")
        if "slew" not in grids:
            raise SpecError(f"{path}: no slew grid")
        header_path = expand(kit["header"])
        models = expand(kit["models"])
        kit_netlist = expand(kit["netlist"])
        kit_liberty, prefix = kit["liberty"], kit["prefix"]
    except KeyError as error:
        raise SpecError(f"{path}: missing key {error}") from error

    if not models.is_file():
        raise SpecError(f"{path}: the kit's model library {models} is missing")
    sections = library_sections(models)
    for corner in corners.values():
        if corner.process.lower() not in sections:
            raise SpecError(f"{path}: corner {corner.name} names process {corner.process!r}, which is no "
                            f"section of the kit's model library {models}")
    if not kit_netlist.is_file():
        raise SpecError(f"{path}: the kit's cell netlist {kit_netlist} is missing")
    return Spec(path=path, models=models, header_path=header_path, kit_netlist=kit_netlist,
                kit_liberty=kit_liberty, prefix=prefix, corners=corners, grids=grids,
                cells=cells, simulation=simulation, qa=data["qa"], reference=data["reference"],
                header=read_header(header_path), cell_grids=cell_grids)
