"""CPU cost of a run of each of the six cells, and a projection of the six-cell CI sample.

Run manually, never in CI. Each cell's sample runs go in one deck on one core, and a grid
smaller than the spec file's can be projected:

    .venv/bin/python tests/bench/six_cell.py --grids 10x9,8x7 --fixed-seconds 900
"""

import argparse
import dataclasses
import itertools
import sys
import tempfile
from pathlib import Path
from string import Template

import numpy as np

from gapel import cells, fit, ngspice, stored
from gapel import spec as spec_module
from gapel.characterise import GUARD, START, Characteriser, arc_points, hidden_points, off_grid_pairs
from gapel.pool import Pool, Run

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
COMBINATIONAL = ["inv_8", "a21oi_1", "mux2i_1", "fa_1"]
WORKERS = 2

# arc and hidden states of the cells whose own decks come later
STATES = {"ebufn_2": (3, 1), "sdfxtp_1": (8, 72)}
CONSTRAINT_POINTS = 114
BISECTION_STEPS = 10

# On a shared machine the model load of a deck varies by a second or more, so each sample
# deck grows its spread sub-grid until it holds at least this many runs.
SAMPLE_RUNS = 80

# flip-flop capture runs
SETUP = 0.5e-9
CAPTURE = Template((Path(__file__).parent / "sdfxtp_1_capture.sp").read_text())
CAPTURE_KEYS = ("delay_a", "slew_a", "delay_b", "slew_b", "qpwr_a", "qpb_a", "qpwr_b", "qpb_b",
                "vend_a", "vend_b")


def spread(index, count):
    picks = np.linspace(0, len(index) - 1, min(count, len(index))).round().astype(int)
    return [float(index[pick]) for pick in picks]


def capture_block(characteriser, slew, load):
    """Q rises on a first clock edge that captures D high, and falls on a second that captures D low."""
    vdd = characteriser.corner.vdd
    header = characteriser.header
    times = characteriser.schedule(slew, load)
    ramp, settle = times["ramp"], times["settle"]
    rise_1 = START + ramp + SETUP
    end_1 = rise_1 + ramp + settle
    # the clock falls before D moves again, so the new D never races the closing slave
    data_2 = end_1 + ramp
    rise_2 = data_2 + ramp + SETUP
    end_2 = rise_2 + ramp + settle
    waves = {"clk": [0, 0, rise_1, 0, rise_1 + ramp, vdd, end_1, vdd, data_2, 0, rise_2, 0, rise_2 + ramp, vdd],
             "d": [0, 0, START, 0, START + ramp, vdd, data_2, vdd, data_2 + ramp, 0],
             "scd": [0, 0, 1e-9, 0], "sce": [0, 0, 1e-9, 0]}
    params = [f"alter @vin_{pin}[pwl] = [ " + " ".join(f"{v:.6e}" for v in wave) + " ]"
              for pin, wave in waves.items()]
    params.append(f"alter cload_q = {load * header.cap_unit:.6e}")
    fields = {name: f"{value:.6e}" for name, value in dict(
        tstep=times["tmax"], tmax=times["tmax"], tstop=end_2 + GUARD, c1=rise_1, c2=rise_2,
        wa0=START - GUARD, wa1=end_1, wb0=end_1, wb1=end_2).items()}
    levels = dict(vin=header.input_threshold["rise"], vout_rise=header.output_threshold["rise"],
                  vout_fall=header.output_threshold["fall"], rise_from=header.slew_lower["rise"],
                  rise_to=header.slew_upper["rise"], fall_from=header.slew_upper["fall"],
                  fall_to=header.slew_lower["fall"])
    fields.update({name: f"{share * vdd:.6g}" for name, share in levels.items()})
    return CAPTURE.substitute(fields, params="\n".join(params))


def cell_runs(spec, characteriser, events, size):
    """Runs of a cell on a spread size x size sub-grid of its published slews and loads."""
    cell = characteriser.cell
    name = cell.name
    slews, loads = spread(spec.slew_index(), size), spread(spec.load_index(name), size)
    if events:
        arcs = [event for event in events if event.kind == "arc"]
        hidden = [event for event in events if event.kind == "hidden"]
        points = (arc_points(cell, arcs, slews, loads)
                  + hidden_points(cell, hidden, slews, spec.load_index(name)[0]))
        return characteriser.runs(points)
    if name == "ebufn_2":
        enabled = cells.Event("A", (("TE_B", False),), (("Z", "positive_unate"),))
        return characteriser.runs(arc_points(cell, [enabled], slews, loads))
    # the slave latch has no reset, so its node (s in our twin) is set low for the
    # operating point, and the first capture always makes Q rise
    header = characteriser.deck_header().rstrip() + "\n.ic v(xdut.s)=0\n"
    return [Run(f"{name}-{characteriser.corner.name}", header, capture_block(characteriser, slew, load),
                CAPTURE_KEYS, f"capture {name} slew {slew:g} load {load:g}")
            for slew, load in itertools.product(slews, loads)]


def sample_runs(spec, characterisers, events):
    runs = {}
    largest = max(len(grid) for grid in spec.grids.values())
    for name, characteriser in characterisers.items():
        for size in range(3, largest + 1):
            runs[name] = cell_runs(spec, characteriser, events.get(name), size)
            if len(runs[name]) >= SAMPLE_RUNS:
                break
    return runs


def state_runs(slews, loads):
    """Runs of one arc state and of one hidden state on a grid."""
    group = fit.ArcGroup("", "", "", [], slews, loads)
    training_slews, training_loads = len(group.train_slews()), len(group.train_loads())
    # each state also has one history run
    arc = training_slews * training_loads + len(slews) * len(loads) + len(off_grid_pairs(slews, loads)) + 1
    return arc, training_slews + len(slews) + 1


def span(values, scale):
    return f"{min(values) * scale:.1f} to {max(values) * scale:.1f}"


def uniform(spec, slews, loads):
    """The spec with every grid given the same point counts between its ends."""
    grids = {}
    for name, grid in spec.grids.items():
        grids[name] = spec_module.geometric(grid[0], grid[-1], slews if name == "slew" else loads)
    return dataclasses.replace(spec, grids=grids, cell_grids={})


def grid_names(projected):
    sizes = sorted({f"{len(projected.slew_index(name))}x{len(projected.load_index(name))}" for name in projected.cells})
    return ", ".join(sizes)


def project(projected, corner, args, cost, model_load):
    """Runs of one characterisation round on the projected spec's grids, times the measured costs."""
    rows = []
    for model in stored.build_models(projected, corner, COMBINATIONAL, args.netlists):
        rows.append((model.cell.name, sum(len(group.states) for group in model.arc_groups),
                     sum(len(group.states) for group in model.hidden_groups), len(model.points()),
                     cost[model.cell.name]))
    for name, (arc_states, hidden_states) in STATES.items():
        arc, hidden = state_runs(projected.slew_index(name), projected.load_index(name))
        inputs = len(projected.cells[name]["inputs"])
        other = inputs * 2 ** (inputs - 1) + 2 ** inputs
        count = arc_states * arc + hidden_states * hidden + other
        rows.append((name, arc_states, hidden_states, count, cost[name]))
    rows.append(("sdfxtp_1 constraints", "-", "-", CONSTRAINT_POINTS * BISECTION_STEPS, cost["sdfxtp_1"]))

    rows.append(("model loads", "-", "-", WORKERS * len(cost), model_load))
    total = sum(count * per_run for *_, count, per_run in rows)
    minutes = total / WORKERS / 60 + args.fixed_seconds / 60
    print(f"\nprojected characterisation at {CORNER} on grids of {grid_names(projected)} points (slews x loads)")
    print(f"  {'cell':22s} {'arc states':>10s} {'hidden states':>13s} {'runs':>6s} {'s a run':>8s} {'CPU s':>8s}")
    for name, arc_states, hidden_states, count, per_run in rows:
        print(f"  {name:22s} {arc_states:>10} {hidden_states:>13} {count:6d} {per_run:8.3f} {count * per_run:8.1f}")
    print(f"  {'total':22s} {'':>10s} {'':>13s} {'':>6s} {'':>8s} {total:8.1f}")
    print(f"  minutes on {WORKERS} cores: {total / WORKERS / 60:.1f} characterisation "
          f"+ {args.fixed_seconds / 60:.1f} fixed = {minutes:.1f}")

    arc, hidden = state_runs(projected.slew_index("sdfxtp_1"), projected.load_index("sdfxtp_1"))
    print("\nassumptions:")
    print("  ebufn_2 has 3 arc states (A to Z, TE_B to Z enable and disable) and 1 hidden state; only A to Z "
          "with TE_B low is measured, and the enable and disable arcs are costed like the A arcs")
    print("  sdfxtp_1 has 8 arc states (CLK to Q, one for each D, SCD and SCE) and 72 hidden states, "
          "costed at the capture run")
    print(f"  an arc state costs the runs of one arc group of one state ({arc} on the sdfxtp_1 grid), "
          f"a hidden state those of one hidden group ({hidden})")
    print("  ebufn_2 and sdfxtp_1 add capacitance and leakage runs as for a combinational cell of as many inputs")
    print(f"  sdfxtp_1 constraints: {CONSTRAINT_POINTS} points (setup and hold of D, SCD and SCE for both data "
          f"edges on 3 x 3 tables, min_pulse_width of CLK high and low), each {BISECTION_STEPS} bisection steps "
          "(at most 20 to 1 ps)")
    print(f"  one round, without refinement or longer settle times; {WORKERS} workers, one model load per "
          "worker per cell")
    print(f"projection: {total:.0f} CPU s, {minutes:.1f} min on {WORKERS} cores")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default=str(ROOT / "tests/cases/spec.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "tests/cases/netlists"))
    parser.add_argument("--grids", default="",
                        help="grids to project, as SLEWSxLOADS points for every cell, comma-separated "
                             "(default: the spec's published grids and its CI grids)")
    parser.add_argument("--fixed-seconds", type=float, default=0.0,
                        help="wall seconds of CI outside characterisation")
    args = parser.parse_args(argv)

    spec = spec_module.load(args.spec)
    corner = spec.corner(CORNER)
    with tempfile.TemporaryDirectory(prefix="gapel-six-") as build:
        # the decks load the cut process section, as the characterisation's decks do
        models = stored.build_models(spec, corner, COMBINATIONAL, args.netlists, build)
        library = models[0].characteriser.library
        characterisers = {model.cell.name: model.characteriser for model in models}
        for name in STATES:
            cell = cells.cell_from_spec(spec, name)
            netlist = Path(args.netlists) / f"{cell.full_name}.spice"
            characterisers[name] = Characteriser(spec, corner, cell, netlist, library)
        runs = sample_runs(spec, characterisers, {model.cell.name: model.events for model in models})
        leakage = models[0].characteriser.runs(models[0].leakage[:1])

        # model load, then one deck a cell
        pool = Pool(build, workers=1, fresh=True)
        try:
            pool.run(leakage, label="model load")
            results = pool.run([run for cell_runs in runs.values() for run in cell_runs], label="sample")
        except ngspice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    load_stat, *stats = pool.stats
    decks = {stat.name.split("-")[0]: stat for stat in stats}
    if load_stat.unreported:
        print("error: ngspice reported no analysis time for the model load run", file=sys.stderr)
        return 2
    model_load = load_stat.cpu - load_stat.analysis
    cost = {}
    for name, stat in decks.items():
        cost[name] = (stat.cpu - model_load) / stat.runs
        if cost[name] <= 0:
            print(f"error: the {name} deck took {stat.cpu:.2f} s, less than one model load", file=sys.stderr)
            return 2

    print(f"sample decks at {CORNER}, from the spec's published grids, one deck a cell on one core")
    print("simulation settings: " + ", ".join(f"{key} {value}" for key, value in spec.simulation.items()))
    print(f"model load {model_load:.2f} s (a deck of one inv_8 leakage run, less its analysis time)")
    print(f"\n  {'cell':12s} {'runs':>5s} {'CPU s':>7s} {'analysis s':>10s} {'s a run':>8s}")
    for name in runs:
        stat = decks[name]
        print(f"  {name:12s} {stat.runs:5d} {stat.cpu:7.2f} {stat.analysis:10.2f} {cost[name]:8.3f}")

    captures = results[-len(runs["sdfxtp_1"]):]
    picked = {key: [run[key] for run in captures] for key in CAPTURE_KEYS}
    charge = {edge: [-(pwr + pb) for pwr, pb in zip(picked[f"qpwr_{edge}"], picked[f"qpb_{edge}"])]
              for edge in "ab"}
    off_rail = max(max(abs(corner.vdd - high), abs(low)) for high, low in zip(picked["vend_a"], picked["vend_b"]))
    print(f"\nsdfxtp_1 captures, {len(captures)} runs:")
    print(f"  CLK to Q rise {span(picked['delay_a'], 1e12)} ps, fall {span(picked['delay_b'], 1e12)} ps")
    print(f"  Q slew rise {span(picked['slew_a'], 1e12)} ps, fall {span(picked['slew_b'], 1e12)} ps")
    print(f"  supply charge rise {span(charge['a'], 1e15)} fC, fall {span(charge['b'], 1e15)} fC")
    print(f"  Q ends within {off_rail * 1e3:.2f} mV of its rail")

    if args.grids:
        projections = [uniform(spec, *(int(text) for text in size.split("x"))) for size in args.grids.split(",")]
    else:
        projections = [spec, spec_module.load(args.spec, ci_grid=True)]
    for projected in projections:
        project(projected, corner, args, cost, model_load)
    return 0


if __name__ == "__main__":
    sys.exit(main())
