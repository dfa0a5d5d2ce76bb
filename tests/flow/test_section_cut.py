"""Decks on the cut process section print exactly what they print on the kit's whole library."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gapel import ngspice, stored
from gapel import spec as spec_module
from gapel.cli import CI_CELLS

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "tests/cases/netlists"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
# the only line that differs between two runs of one deck
TIMES = re.compile(r"^Total analysis time \(seconds\) = ")
FULL = re.compile(r"^\S+ = [-+]?\d\.\d{16,17}e[-+]\d+$")
SUPPLIES = "print " + " ".join(f"mean(i({source}))" for source in ("vpwr", "vpb", "vgnd", "vnb"))


def sample_points(model):
    """Both ends of the published grid of every arc and hidden group, every capacitance run, two leakage states."""
    points = []
    for group in model.arc_groups + model.hidden_groups:
        published = group.published_points()
        points += [published[0], published[-1]]
    return points + model.capacitance + [model.leakage[0], model.leakage[-1]]


def traced(block, keys):
    """The run with 17-digit prints: the mean of each supply current after every analysis, and every measure.

    ngspice keeps a meas result to 7 digits, so the means are the full-precision check of each waveform.
    The first transient's measures are printed before the second transient replaces them.
    """
    lines = ["set numdgt=17"]
    first = [key for key in keys if key.endswith("_a")]
    for line in block.strip().splitlines():
        if line.startswith("set keep_") and first:
            lines.append("print " + " ".join(first))
            first = []
        lines.append(line)
        if line.split()[0] in ("tran", "op"):
            lines.append(SUPPLIES)
    return "\n".join(lines + ["print " + " ".join(keys)])


def decks(tmp_path):
    """(name, deck on the kit's library, deck on the cut section, runs) for each built cell at each corner."""
    spec = spec_module.load(ROOT / "tests/cases/spec.toml", ci_grid=True)
    out = []
    for corner_name in CORNERS:
        corner = spec.corner(corner_name)
        kit = stored.build_models(spec, corner, CI_CELLS, NETLISTS)
        cut = stored.build_models(spec, corner, CI_CELLS, NETLISTS, tmp_path / "build")
        for whole, own in zip(kit, cut, strict=True):
            points = sample_points(whole)
            runs = [(run.label, traced(run.block, run.keys), run.keys) for run in whole.characteriser.runs(points)]
            assert [run.block for run in own.characteriser.runs(points)] == [
                run.block for run in whole.characteriser.runs(points)]
            kinds = {point.kind for point in points}
            assert {"arc", "capacitance", "leakage"} <= kinds
            assert ("hidden" in kinds) == bool(whole.hidden_groups)
            out.append((f"{whole.cell.name}-{corner_name}", whole.characteriser.deck_header(),
                        own.characteriser.deck_header(), runs))
    return out


def printed(folder):
    lines = (Path(folder) / "ngspice.log").read_text().splitlines()
    return [line for line in lines if not TIMES.match(line)]


def test_cut_section_prints_the_same_measures(tmp_path):
    cases = decks(tmp_path)
    jobs = []
    for name, kit_header, cut_header, runs in cases:
        kit_lines = kit_header.splitlines()
        cut_lines = cut_header.splitlines()
        changed = [(a, b) for a, b in zip(kit_lines, cut_lines, strict=True) if a != b]
        assert len(changed) == 1 and changed[0][0].startswith(".lib ") and changed[0][1].startswith(".lib "), changed
        assert "/models/" in changed[0][1]
        keys = [run[2] for run in runs]
        for label, header in (("kit", kit_header), ("cut", cut_header)):
            jobs.append((name, label, ngspice.deck(header, runs), tmp_path / label / name, keys))

    def simulate(job):
        _, _, text, folder, keys = job
        return ngspice.run(text, folder, keys)

    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as executor:
        outcomes = list(executor.map(simulate, jobs))
    for (name, label, _, _, keys), outcome in zip(jobs, outcomes):
        assert not outcome.errors, f"{name} on the {label} library: {outcome.errors}"
        assert len(outcome.results) == len(keys)

    for name, _, _, runs in cases:
        kit = printed(tmp_path / "kit" / name)
        cut = printed(tmp_path / "cut" / name)
        results = [line for line in kit if line.startswith("GAPEL ")]
        assert len(results) == len(runs)
        assert [line for line in cut if line.startswith("GAPEL ")] == results, name
        full = [line for line in kit if FULL.match(line)]
        assert len(full) >= sum(len(keys) for _, _, keys in runs), f"{name}: the 17-digit prints are missing"
        differing = [(kit_line, cut_line) for kit_line, cut_line in zip(kit, cut) if kit_line != cut_line]
        assert len(kit) == len(cut) and not differing, f"{name}: {len(kit)} and {len(cut)} lines, first " \
                                                       f"differences {differing[:5]}"

