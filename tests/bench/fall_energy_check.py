#!/usr/bin/env python3
"""a21oi_1 Y edge energy from our own ngspice decks, beside GAPEL's table and the kit's.

Run by hand, never in CI. It uses neither the gapel package nor its decks:

    python tests/bench/fall_energy_check.py
"""

import argparse
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "sky130_fd_sc_hd__a21oi_1"
MODELS = PDK / "sky130A/libs.tech/combined/sky130.lib.spice"
TWIN = ROOT / "tests/cases/netlists" / f"{CELL}.spice"
LAYOUT = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/mag" / f"{CELL}.mag"
MAGICRC = PDK / "sky130A/libs.tech/magic/sky130A.magicrc"
KIT_LIBERTY = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OUR_LIBERTY = ROOT / "build/lib/tt_025C_1v80/gapel_tt_025C_1v80.lib"

PINS = ("A1", "A2", "B1")
VDD = 1.8
SLEW = 10e-12                 # 20 % to 80 %
RAMP = SLEW / 0.6
EDGE = 1.5e-9                 # leaves room for the earlier events of the history runs
STEP = 0.5e-12
LOADS = (0.5e-15, 1.150387e-15, 2.646783e-15)    # the kit's first three load points
WINDOWS = (0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9)
WINDOW = 5e-9
SUPPLIES = ("vpwr", "vpb", "vgnd", "vnb")
NODES = ("y", "nstack", "pshare")


# netlists

def extract(folder):
    """The kit layout through magic, with its internal nets renamed to the twin's names."""
    if not (shutil.which("magic") and LAYOUT.is_file()):
        return None
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(LAYOUT, folder)
    script = folder / "extract.tcl"
    script.write_text(f"load {CELL}\nextract all\next2spice lvs\next2spice cthresh 0\n"
                      "ext2spice format ngspice\next2spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                   cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=True)
    text = (folder / f"{CELL}.spice").read_text()

    # magic names the stack nets by position, so we tell them apart by device polarity
    renames = {}
    for net in sorted(set(re.findall(r"a_\d+_\d+#", text))):
        nmos = any(net in line and "nfet" in line for line in text.splitlines())
        renames[net] = "nstack" if nmos else "pshare"
    if sorted(renames.values()) != ["nstack", "pshare"]:
        raise RuntimeError(f"unexpected internal nets in the extracted {CELL}: {renames}")
    for old, new in renames.items():
        text = text.replace(old, new)
    path = folder / "extracted.spice"
    path.write_text(text)
    return path


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[(model, gate, frozenset((drain, source)))] = (drain, values)
    return found


def diffusion_only(extracted, folder):
    """The twin with the extracted drain and source areas on its devices and no wiring capacitance."""
    layout = devices(extracted.read_text())
    lines = []
    for line in TWIN.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            key = (words[5], words[2], frozenset((words[1], words[3])))
            drain, values = layout[key]
            if drain == words[1]:
                words += [f"{name}={values[name]}" for name in ("ad", "as", "pd", "ps")]
            else:
                words += [f"ad={values['as']}", f"as={values['ad']}", f"pd={values['ps']}", f"ps={values['pd']}"]
            line = " ".join(words)
        lines.append(line)
    path = folder / "diffusion.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# decks

@dataclass
class Run:
    label: str
    netlist: Path
    load: float
    levels: dict                  # pin -> level at time zero
    edges: list                   # (time, pin, level) after time zero, the measured one last
    windows: tuple = (WINDOW,)
    step: float = STEP
    options: str = ""
    leak_from: str = ""           # label of the run whose settled supply current stands for leakage
    results: dict = field(default_factory=dict)

    @property
    def edge(self):
        return self.edges[-1][0]

    @property
    def pin(self):
        return self.edges[-1][1]

    def wave(self, pin):
        level = self.levels[pin]
        points = [(0.0, level)]
        for time, name, target in self.edges:
            if name == pin:
                points += [(time, level), (time + RAMP, target)]
                level = target
        return " ".join(f"{time:.6e} {value * VDD:g}" for time, value in points)

    def deck(self):
        lines = [f"* {CELL} edge energy: {self.label}",
                 f'.lib "{MODELS}" tt',
                 f'.include "{self.netlist}"',
                 ".temp 25",
                 self.options,
                 f"Vpwr vpwr 0 {VDD}",
                 f"Vpb vpb 0 {VDD}",
                 "Vgnd vgnd 0 0",
                 "Vnb vnb 0 0"]
        lines += [f"V{pin.lower()} {pin.lower()} 0 pwl({self.wave(pin)})" for pin in PINS]
        lines += [f"Xdut a1 a2 b1 vgnd vnb vpb vpwr y {CELL}",
                  f"Cload y 0 {self.load:.6e}",
                  "", ".control", "set num_threads=1"]

        end = self.edge + max(self.windows)
        before = self.edge - 1e-12
        after = self.edge + WINDOW
        lines.append(f"tran {self.step:.3e} {end + 10e-12:.6e} 0 {self.step:.3e}")
        measures = []

        # supply current and nodes around the edge
        for supply in SUPPLIES:
            measures.append((f"i_{supply}", f"avg i({supply}) from={self.edge - 100e-12:.6e} to={before:.6e}"))
        for node in NODES:
            name = node if node == "y" else f"xdut.{node}"
            measures.append((f"v0_{node}", f"find v({name}) at={before:.6e}"))
            measures.append((f"v1_{node}", f"find v({name}) at={after:.6e}"))

        # charge over each window
        sources = SUPPLIES + (f"v{self.pin.lower()}",)
        for index, window in enumerate(self.windows):
            for source in sources:
                measures.append((f"q{index}_{source}",
                                 f"integ i({source}) from={self.edge:.6e} to={self.edge + window:.6e}"))

        for name, text in measures:
            lines.append(f"meas tran {name} {text}")
        lines += [f'echo "RESULT {name} $&{name}"' for name, _ in measures]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def simulate(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(run.deck())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "-n", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "RESULT":
            try:
                run.results[words[1]] = float(words[2])
            except ValueError:
                pass
    missing = [key for key in ("i_vpwr", "q0_vpwr") if key not in run.results]
    if done.returncode or missing:
        raise RuntimeError(f"{run.label}: ngspice failed, see {folder / 'ngspice.log'}")
    return run


# energy

def leakage(run, side):
    names = ("vpwr", "vpb") if side == "supply" else ("vgnd", "vnb")
    sign = -1 if side == "supply" else 1
    return sign * VDD * sum(run.results[f"i_{name}"] for name in names)


def energy(run, window, side="supply", leak_run=None):
    """Edge energy in fJ: charge times VDD, less leakage over the window and C*VDD^2/2."""
    index = run.windows.index(window)
    leak = leakage(leak_run or run, side)
    if side == "supply":
        charge = -sum(run.results[f"q{index}_{name}"] for name in ("vpwr", "vpb"))
    else:
        charge = sum(run.results[f"q{index}_{name}"] for name in ("vgnd", "vnb"))
    return (VDD * charge - leak * window - run.load * VDD ** 2 / 2) * 1e15


def input_energy(run, window):
    """What a driver on VPWR would draw to give the switched pin its charge, in fJ."""
    index = run.windows.index(window)
    return -VDD * run.results[f"q{index}_v{run.pin.lower()}"] * 1e15


# liberty

def group_end(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return position
    raise ValueError("unbalanced braces")


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def output_tables(path, kind):
    """related_pin -> (when, index_1, index_2, rows) of the cell's Y internal_power tables."""
    text = path.read_text()
    start = re.search(rf'cell\s*\(\s*"?{CELL}"?\s*\)', text).start()
    cell = text[start:group_end(text, start)]
    pin = re.search(r'pin\s*\(\s*"?Y"?\s*\)', cell).start()
    output = cell[pin:group_end(cell, pin)]
    tables = {}
    for match in re.finditer(r"internal_power\s*\(\s*\)", output):
        group = output[match.start():group_end(output, match.start())]
        related = re.search(r'related_pin\s*:\s*"(\w+)"', group).group(1)
        when = re.search(r'when\s*:\s*"([^"]*)"', group)
        table = re.search(rf"{kind}_power\s*\(", group)
        body = group[table.start():group_end(group, table.start())]
        index_1 = numbers(re.search(r"index_1\s*\(([^)]*)\)", body).group(1))
        index_2 = numbers(re.search(r"index_2\s*\(([^)]*)\)", body).group(1))
        values = numbers(re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))
        rows = [values[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]
        tables[related] = (when.group(1) if when else "", index_1, index_2, rows)
    return tables


def first_row(tables, related, load):
    """The table at its first slew point (10 ps), linear in load, in fJ."""
    if related not in tables:
        return None
    _, _, index_2, rows = tables[related]
    load_pf = load * 1e12
    row = rows[0]
    for left in range(len(index_2) - 1):
        if index_2[left] <= load_pf <= index_2[left + 1] or left == len(index_2) - 2:
            share = (load_pf - index_2[left]) / (index_2[left + 1] - index_2[left])
            return (row[left] + share * (row[left + 1] - row[left])) * 1e3
    return None


# runs

def fall(label, netlist, load, windows=WINDOWS, pin="A1", levels=None, before=(), **options):
    levels = levels or {"A1": 0, "A2": 1, "B1": 0}
    return Run(label, netlist, load, dict(levels), list(before) + [(EDGE, pin, 1)],
               windows, **options)


def rise(label, netlist, load, windows=(WINDOW,)):
    return Run(label, netlist, load, {"A1": 1, "A2": 1, "B1": 0}, [(EDGE, "A1", 0)], windows)


def plan(netlists):
    runs = []
    for name, netlist in netlists.items():
        for load in LOADS:
            runs.append(fall(f"fall {name} {load * 1e15:.2f}", netlist, load))
            runs.append(rise(f"rise {name} {load * 1e15:.2f}", netlist, load))

    twin = netlists["twin"]
    load = LOADS[0]
    base = f"fall twin {load * 1e15:.2f}"
    runs.append(fall("operating point, 0.1 ps step, reltol 1e-5", twin, load, (WINDOW,), step=0.1e-12,
                     options=".options reltol=1e-5 abstol=1e-15 chgtol=1e-18", leak_from=base))

    # the measured edge after an earlier event, with a short wait
    for gap in (10e-12, 50e-12, 200e-12, 1e-9):
        runs.append(fall(f"after A1 fall, wait {gap * 1e12:g} ps", twin, load, (WINDOW,),
                         levels={"A1": 1, "A2": 1, "B1": 0},
                         before=[(EDGE - gap - RAMP, "A1", 0)], leak_from=base))
        runs.append(fall(f"after B1 pulse, wait {gap * 1e12:g} ps", twin, load, (WINDOW,),
                         before=[(EDGE - gap - RAMP - 300e-12, "B1", 1), (EDGE - gap - RAMP, "B1", 0)],
                         leak_from=base))
        runs.append(fall(f"after A2 rise, wait {gap * 1e12:g} ps", twin, load, (WINDOW,),
                         levels={"A1": 0, "A2": 0, "B1": 0},
                         before=[(EDGE - gap - RAMP, "A2", 1)], leak_from=base))

    # the other fall arcs, B1 in each side state
    for name, netlist in netlists.items():
        runs.append(fall(f"A2 fall {name}", netlist, load, (WINDOW,), pin="A2", levels={"A1": 1, "A2": 0, "B1": 0}))
        for a1, a2 in ((0, 0), (0, 1), (1, 0)):
            runs.append(fall(f"B1 fall {name} A1={a1} A2={a2}", netlist, load, (WINDOW,), pin="B1",
                             levels={"A1": a1, "A2": a2, "B1": 0}))
    return runs


# report

def volts(run, node):
    return f"{run.results[f'v0_{node}']:.3f}>{run.results[f'v1_{node}']:.3f}"


def figure(value):
    return "-" if value is None else f"{value:+.2f}"


def print_table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    for row in [header] + rows:
        print("  ".join(str(cell).rjust(width) if column else str(cell).ljust(width)
                        for column, (cell, width) in enumerate(zip(row, widths))))


def report(runs, netlists):
    by_label = {run.label: run for run in runs}
    kit = {kind: output_tables(KIT_LIBERTY, kind) for kind in ("fall", "rise")}
    ours = {kind: output_tables(OUR_LIBERTY, kind) for kind in ("fall", "rise")} if OUR_LIBERTY.is_file() else {}
    window = f"{WINDOW * 1e9:g} ns window"

    rows = []
    for name in netlists:
        for kind in ("fall", "rise"):
            for load in LOADS:
                run = by_label[f"{kind} {name} {load * 1e15:.2f}"]
                rows.append([f"Y {kind}", name, f"{load * 1e15:.2f}", figure(energy(run, WINDOW)),
                             figure(first_row(ours.get(kind, {}), "A1", load)),
                             figure(first_row(kit[kind], "A1", load)),
                             volts(run, "nstack"), volts(run, "pshare"), volts(run, "y")])
    print_table(f"Y from A1 (A2=1, B1=0), 10 ps slew, {window}, VPWR+VPB, fJ; nodes before > after the window",
                ["edge", "netlist", "load fF", "deck", "GAPEL", "kit", "nstack V", "pshare V", "Y V"], rows)

    rows = []
    for name in netlists:
        for load in LOADS:
            run = by_label[f"fall {name} {load * 1e15:.2f}"]
            rows.append([name, f"{load * 1e15:.2f}"] + [figure(energy(run, length)) for length in WINDOWS])
    print_table("Y fall from A1 against the window, which starts with the A1 ramp, fJ",
                ["netlist", "load fF"] + [f"{length * 1e9:g} ns" for length in WINDOWS], rows)

    rows = []
    for name in netlists:
        for load in LOADS:
            run = by_label[f"fall {name} {load * 1e15:.2f}"]
            rows.append([name, f"{load * 1e15:.2f}", figure(energy(run, WINDOW)),
                         figure(energy(run, WINDOW, "ground")),
                         figure(energy(run, WINDOW) + input_energy(run, WINDOW)),
                         figure(first_row(kit["fall"], "A1", load))])
    print_table(f"Y fall from A1, other accountings, {window}, fJ",
                ["netlist", "load fF", "VPWR+VPB", "VGND+VNB", "VPWR+VPB+VDD*Q(A1)", "kit"], rows)

    base = by_label[f"fall twin {LOADS[0] * 1e15:.2f}"]
    rows = [["from the operating point", figure(energy(base, WINDOW)), volts(base, "nstack"), volts(base, "pshare")]]
    for run in runs:
        if run.leak_from:
            rows.append([run.label, figure(energy(run, WINDOW, leak_run=by_label[run.leak_from])),
                         volts(run, "nstack"), volts(run, "pshare")])
    print_table(f"Y fall from A1 after an earlier event, twin, {LOADS[0] * 1e15:g} fF, {window}, fJ",
                ["start", "deck", "nstack V", "pshare V"], rows)

    rows = []
    for run in runs:
        if run.label.startswith(("A2 fall", "B1 fall")):
            rows.append([run.label, figure(energy(run, WINDOW)),
                         figure(energy(run, WINDOW) + input_energy(run, WINDOW)),
                         figure(first_row(ours.get("fall", {}), run.pin, run.load)),
                         figure(first_row(kit["fall"], run.pin, run.load)),
                         volts(run, "nstack"), volts(run, "pshare")])
    print_table(f"Y fall from A2 and B1, 10 ps slew, {LOADS[0] * 1e15:g} fF, {window}, fJ",
                ["arc", "VPWR+VPB", "+VDD*Q(pin)", "GAPEL", "kit", "nstack V", "pshare V"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--keep", help="folder for the decks and logs (default: a temporary one)")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="fall_energy_") as temporary:
        folder = Path(args.keep or temporary)
        netlists = {"twin": TWIN}
        extracted = extract(folder / "extract")
        if extracted:
            netlists["diffusion"] = diffusion_only(extracted, folder)
            netlists["extracted"] = extracted
        else:
            print("magic or the kit layout is missing, so only the twin is run")

        runs = plan(netlists)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda pair: simulate(pair[1], folder / f"run{pair[0]:02d}"), enumerate(runs)))
        report(runs, netlists)


if __name__ == "__main__":
    main()
