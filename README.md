# GAPEL

GAPEL characterises our sky130 cell twins (inv_8, a21oi_1, mux2i_1, fa_1, ebufn_2 and sdfxtp_1) in ngspice and writes one Liberty file per corner, with internal power on every output arc and hidden power on inputs. Every table comes from our own ngspice runs on the transistor netlists in `tests/cases/netlists/`, fitted on a staggered grid and then checked against direct runs at every published point. This first release covers inv_8 and a21oi_1 at tt_025C_1v80. Everything else in the plan stands on `signoff/pending`.

## Commands

On a fresh machine these two commands do all the set-up (a virtual environment in `.venv` from `pyproject.toml`):

    make run     # the main job on the default inputs in tests/cases/
    make test    # the tests, as CI runs them

`make run` writes `build/lib/CORNER/gapel_CORNER.lib`, its notes file of negative entries and `build/report/CORNER/` (validation against direct runs, measurements, summary) on the published grids of `tests/cases/spec.toml` (10 slews by 9 loads). Every ngspice run is cached in `build/cache/points/` under a key made of its own deck lines, the bytes of the models and netlist it reaches and ngspice's version, so a second `make run` simulates only what changed. `gapel run --fresh` simulates every run again.

`make test` characterises the CI sample afresh, validates the written library, re-checks the reason of every negative energy, runs pytest and ends with `signoff run signoff/ci.toml`. The CI sample uses the spec file's smaller CI grid (`gapel run --ci-grid`, 9 slews by 8 loads between the same ends), with every point of it validated like a published one, because the six cells on the published grids are projected past the 45 minutes on 2 cores that the plan allows CI. On the CI grid they are still projected past it, so `plan:budget:six_cell_ci` stays open (`doc/results.rst`). The committed sample `lib/gapel_tt_025C_1v80.lib` is the CI sample's library.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the sky130A models of `$PDK_ROOT` |
| OpenSTA (`sta`) | the report_power test, and sign-off |
| Yosys | sign-off reads the Liberty with it |
| `signoff` | the project's sign-off command |
| Python 3.11 | numpy, scipy, joblib, matplotlib, tqdm, liberty-parser and pytest, pinned in `pyproject.toml` |

`PDK_ROOT` must point at a tree holding `sky130A`. The sign-off command is a tool the project needs, and its last line is its verdict: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which also lists every part of the specification not built yet, so no release is cut while it holds a row.

## Layout

| Path | Holds |
|---|---|
| `gapel/` | the package (`spec`, `cells`, `characterise`, `ngspice`, `pool`, `fit`, `flow`, `liberty`, `validate`, `qa`, `cli`) |
| `gapel/decks/` | SPICE deck templates with `${name}` fields |
| `tests/cases/` | inputs written here: netlists, `spec.toml`, the one-cell design for OpenSTA |
| `tests/bench/` | benchmarks and trials run by hand, never in CI: the cost of a characterisation against ngspice's analysis time, the six-cell cost projection, the deck-order trial, and the step and settle scans |
| `sta/` | Tcl for OpenSTA |
| `signoff/` | sign-off configuration, its limits and the pending list |
| `lib/` | a small committed Liberty sample, the CI sample's library as `make test` writes it, compared with the rebuilt one at sign-off |
| `doc/` | `method.rst`, `results.rst`, `design_review.rst` |
