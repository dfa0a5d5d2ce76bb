"""The second simulation's figures against the length of its window, on the CI sample's build.

Run manually, never in CI, after make test has built the sample:

    taskset -c 2,3 .venv/bin/python tests/bench/second_window.py 0.7 1 5 20
"""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "flow"))

import conftest                         # noqa: E402
import test_second_simulation as second  # noqa: E402
from gapel import liberty               # noqa: E402
from gapel import spec as spec_module   # noqa: E402

LIBRARY = ROOT / "build" / "lib" / conftest.CORNER / f"gapel_{conftest.CORNER}.lib"


class Folders:
    def __init__(self, root):
        self.root = Path(root)

    def mktemp(self, name):
        folder = self.root / name
        folder.mkdir(parents=True)
        return folder


def build():
    if not LIBRARY.is_file():
        sys.exit(f"{LIBRARY} is missing; run make test first")
    library = liberty.read(LIBRARY)
    return conftest.Build(root=ROOT, spec=spec_module.load(ROOT / conftest.SPEC, ci_grid=True), liberty_path=LIBRARY,
                          notes_path=None, report=None, tables=liberty.tables(library),
                          pins=liberty.pin_attributes(library), store={}, vdd=1.8, time_unit=1e-9, cap_unit=1e-12,
                          voltage_unit=1.0)


def figures(sample, window, folder):
    # the module reads its window when the decks are written and the energies formed
    second.WINDOW = window
    bench, copies, _ = second.second.__wrapped__(sample, Folders(folder))
    rows = {name: bench.supply_energy(copy) * 1e15 for name, copy in copies.items() if name.startswith("hidden")}
    for edge in ("rise", "fall"):
        rows[f"A1 {edge}_capacitance fF"] = second.largest_capacitance(bench, copies, edge) * 1e15

    # the later cells, one row per copy and one per state of fa_1's COUT increment
    bench, copies, _ = second.later.__wrapped__(sample, Folders(folder))
    half = {copy.name: copy.load * bench.vdd ** 2 / 2 for copy in copies.values() if copy.name.startswith("mux_arc")}
    for name, copy in copies.items():
        if name.startswith("mux_"):
            rows[name] = (bench.supply_energy(copy) - half.get(name, 0.0)) * 1e15
    for name in copies:
        if name.startswith("fa_") and name.endswith("_load"):
            state = name.removesuffix("_load")
            rows[f"{state} increment"] = second.increment(bench, copies[name], copies[f"{state}_least"]) * 1e15
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("windows", nargs="+", type=float, help="window lengths in ns")
    args = parser.parse_args(argv)
    sample = build()
    with tempfile.TemporaryDirectory(prefix="second_window_") as temporary:
        # one window at a time, because the module holds the window as a global
        results = [figures(sample, window * 1e-9, Path(temporary) / f"w{number}")
                   for number, window in enumerate(args.windows)]
    names = list(results[0])
    print("figure (fJ unless named)".ljust(32) + "".join(f"{window:>10g} ns" for window in args.windows))
    for name in names:
        print(name.ljust(32) + "".join(f"{result[name]:>13.4f}" for result in results))


if __name__ == "__main__":
    main()
