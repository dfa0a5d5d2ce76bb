"""Whether ngspice's reported analysis time is CPU time or wall time.

Run manually, never in CI. One deck of a build runs alone on one core, then COPIES of it run
side by side on the same core. CPU time stays put when the core is shared and wall time grows
with the copies, so the reported analysis time shows which of the two it follows:

    .venv/bin/python tests/bench/analysis_clock.py --core 5 --copies 3
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from gapel import ngspice

ROOT = Path(__file__).resolve().parents[2]


def start(deck, folder, core):
    folder.mkdir()
    shutil.copy(deck, folder / "deck.sp")
    return subprocess.Popen(["taskset", "-c", str(core), ngspice.executable(), "-b", "-n", "-o", "ngspice.log",
                             "deck.sp"], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def finish(process, folder):
    """CPU seconds of the ngspice process and the analysis seconds that it reported for its deck."""
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise ngspice.SimulationError(f"ngspice failed in {folder}")
    times = [float(match.group(1)) for match in map(ngspice.ANALYSIS.match, (folder / "ngspice.log").read_text()
                                                    .splitlines()) if match]
    if not times:
        raise ngspice.SimulationError(f"ngspice reported no analysis time in {folder}")
    # the figure adds up over the runs of one circuit, so the last one is the deck's
    return usage.ru_utime + usage.ru_stime, times[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", help="a deck of a build (default: the first under build/runs)")
    parser.add_argument("--core", type=int, default=0)
    parser.add_argument("--copies", type=int, default=3)
    args = parser.parse_args(argv)

    decks = [Path(args.deck)] if args.deck else sorted((ROOT / "build" / "runs").glob("*/deck.sp"))
    if not decks or not decks[0].is_file():
        print("error: no deck; run gapel run first or give --deck", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory(prefix="gapel-clock-") as scratch:
        alone = Path(scratch) / "alone"
        cpu, analysis = finish(start(decks[0], alone, args.core), alone)
        print(f"{decks[0]}")
        print(f"  alone on core {args.core}: CPU {cpu:.2f} s, analysis {analysis:.2f} s")
        folders = [Path(scratch) / f"copy{number}" for number in range(args.copies)]
        processes = [start(decks[0], folder, args.core) for folder in folders]
        for number, (process, folder) in enumerate(zip(processes, folders)):
            cpu, analysis = finish(process, folder)
            print(f"  copy {number} of {args.copies} on core {args.core}: CPU {cpu:.2f} s, analysis {analysis:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
