# GAPEL

GAPEL characterises our sky130 cell twins (inv_8, a21oi_1, mux2i_1, fa_1, ebufn_2 and sdfxtp_1) in ngspice and writes one Liberty file per corner, with internal power on every output arc and hidden power on inputs. Every table comes from our own ngspice runs on the transistor netlists in `tests/cases/netlists/`, fitted on a staggered grid and then checked against direct runs at every published point. It covers inv_8, a21oi_1, mux2i_1, fa_1 and ebufn_2 at tt_025C_1v80 so far, ebufn_2 without its disable arc, which missed validation and is left out. Everything else in the plan stands on `signoff/pending`.

## Commands

On a fresh machine these two commands do all the set-up (a virtual environment in `.venv` from `pyproject.toml`):

    make run     # the main job on the default inputs in tests/cases/
    make test    # the tests, as CI runs them

`make run` writes `build/lib/CORNER/gapel_CORNER.lib`, its notes file of negative entries and `build/report/CORNER/` (validation against direct runs, measurements, summary) on the published grids of `tests/cases/spec.toml` (10 slews by 9 loads). The decks load a copy of the kit's process section cut to the device kinds of the cells, which `gapel run` writes under `build/models/` and which prints the same figures as the kit's own library, digit for digit. Every ngspice run is cached in `build/cache/points/` under a key made of its own deck lines (ngspice's tolerances among them), the bytes of the models and netlist it reaches and ngspice's version, so a second `make run` simulates only what changed. `gapel run --fresh` simulates every run again.

`make test` characterises the CI sample afresh, validates the written library, runs the QA rules (`gapel qa`) and the power comparison with the kit's tables (`gapel reference`), runs pytest with one pytest-xdist worker for each core that it may use (among its tests, a second simulation of one point of every figure kind that sign-off does not simulate edge by edge, with decks of its own), runs `signoff run signoff/ci.toml` and ends with the error histograms (`gapel histograms`), which read the sign-off run's comparison of delays and slews with the kit. The CI sample uses the spec file's smaller CI grids (`gapel run --ci-grid`, 9 slews by 8 loads between the same ends, and 7 by 6 for fa_1 and sdfxtp_1), with every point of them validated like a published one, because the six cells on the published grids are projected past the 45 minutes on 2 cores that the plan allows CI. On the CI grids the whole six-cell CI run is still projected past it, so `plan:budget:six_cell_ci` stays open (`doc/results.rst`). The committed sample `lib/gapel_tt_025C_1v80.lib` is the CI sample's library.

| Command | Reads | Writes |
|---|---|---|
| `gapel run SPEC --corner C` | the spec file, the netlists, the kit's models, cell netlist and header | `build/lib/C/gapel_C.lib` and its notes once they pass validation and the QA rules (otherwise `gapel_C.failed.lib` beside the last good one), `build/report/C/` (validation, measurements, grids, summary, findings) |
| `gapel validate SPEC LIB --corner C` | the Liberty file and the cached direct runs | nothing; prints each miss |
| `gapel write SPEC --corner C` | `summary.json`, `grids.json`, `measurements.json` | the Liberty file and its notes again, with no simulation |
| `gapel qa SPEC [LIB] --corner C` | the Liberty file, its notes, the run's measurements and grids | `build/report/C/findings.csv` |
| `gapel reference SPEC [LIB] --corner C` | the Liberty file and the kit's Liberty of corner C | `build/report/C/power_vs_kit.csv`, `power_vs_kit_entries.csv` and `power_vs_kit_cycles.csv` |
| `gapel histograms SPEC --corner C` | the power comparison, `validation.csv` and `build/signoff/ci/models/reference.C.csv` | three PNG histograms in `build/report/C/` |

`gapel qa` exits with 1 on any finding of its four rules (missing_hidden_power, negative_energy, rise_fall_swapped, uncovered_when). Its history check runs each state once more after the opposite edge, and a state that moves past its bound is a listed miss, so `gapel qa` also exits with 1 unless `signoff/pending` gives the count of those findings and the worst one in the row `plan:model:history_dependent`, or when that row stands with no finding. `gapel reference` exits with 1 when the median error of power against the kit is above 40 % or a cell has no matched entry. A group whose own median error is above 100 % is printed as an `info:` line, and the error of each whole cycle (rise_power plus fall_power) is reported, but neither changes the exit code. `gapel run` exits with 1 when its library misses validation or a rule finds an error, and then leaves the last good library in place and its own beside it as `gapel_C.failed.lib`. Stopped by SIGINT (Ctrl-C) or SIGTERM, `gapel run` kills its ngspice processes, keeps the runs that it has cached, writes no library and no notes, leaves the last good library in place, prints how many runs it cached and exits with 130 (SIGINT) or 143 (SIGTERM). Any command exits with 2 when an input is missing or garbled, and names the file (and the line of a netlist, whose ports must come in the kit cell's order and whose devices must name the kit's models). `doc/method.rst` describes each rule and check. The make targets `write`, `validate`, `qa`, `reference` and `histograms` run one step on the CI sample's last run, and run the package of the folder they are in, which is what the sign-off command's copies for the planted faults need.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the sky130A models of `$PDK_ROOT` |
| OpenSTA (`sta`) | the report_power test, and sign-off |
| Yosys | sign-off reads the Liberty with it |
| `signoff` | the project's sign-off command |
| `setpriv` (util-linux) | starts each ngspice so that it dies with gapel |
| Python 3.11 | numpy, scipy, matplotlib, tqdm, liberty-parser, pytest and pytest-xdist, pinned in `pyproject.toml` |

`PDK_ROOT` must point at a tree holding `sky130A`. The sign-off command is a tool the project needs, and its last line is its verdict: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which also lists every part of the specification not built yet, so no release is cut while it holds a row. `.ci/pending_gates` fails CI when a built accuracy gate stands there. Sign-off's delays, slews and kit median are such gates, except a single arcs item whose reason starts with `tool:`, where the command cannot serve the design and a check of our own stands in and fails CI when it misses.

## Layout

| Path | Holds |
|---|---|
| `gapel/` | the package (`spec`, `netlist`, `cells`, `characterise`, `section`, `ngspice`, `pool`, `fit`, `stored`, `flow`, `liberty`, `notes`, `validate`, `convergence`, `qa`, `reference`, `report`, `cli`); only `cli` imports `flow`, and `stored` reads a run back from its report folder |
| `gapel/decks/` | SPICE deck templates with `${name}` fields |
| `tests/cases/` | inputs written here: netlists, `spec.toml`, the one-cell design for OpenSTA, small Liberty files for the unit tests |
| `tests/faults/` | the planted faults, patches that the sign-off command applies to a copy of the project (`[[fault]]` in `signoff/ci.toml`) |
| `tests/bench/` | benchmarks and trials run manually, never in CI: the study that chose ngspice's tolerances and the step cap, the cost of a characterisation against ngspice's analysis time, the model load of the cut process section, the six-cell cost projection, candidate CI grids of one cell, the deck-order trial, the step and settle scans, a check of a21oi_1's edge energies with decks written apart from the package, the second simulation's figures against its window, and whether ngspice's analysis time follows CPU or wall time |
| `sta/` | Tcl for OpenSTA |
| `signoff/` | sign-off configuration, its limits and the pending list |
| `lib/` | a small committed Liberty sample, the CI sample's library as `make test` writes it, compared with the rebuilt one at sign-off |
| `doc/` | `method.rst`, `results.rst`, `design_review.rst` |
