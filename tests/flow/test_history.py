"""History runs of the CI sample, and the pending row that their findings need."""

import json

import numpy as np

from gapel import cells

SPEC = "tests/cases/spec.toml"
CORNER = "tt_025C_1v80"


def built_cells(build):
    summary = json.loads((build.report / "summary.json").read_text())
    prefix = build.spec.prefix
    return [name[len(prefix):] for name in summary["cells"] if name not in summary["left_out"]]


def test_one_history_point_for_every_state(build):
    names = built_cells(build)
    assert names
    total = 0
    for name in names:
        cell = cells.cell_from_spec(build.spec, name)
        slews, loads = build.spec.slew_index(), build.spec.load_index(name)
        middle = (slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2])
        # each state and output, with the kind of its run from the operating point
        states = {}
        for event in cells.enumerate_events(cell):
            if event.kind == "hidden":
                states[(event.label(), "")] = (middle[0], loads[0], "hidden")
            for output, _ in event.outputs + event.released:
                states[(event.label(), output)] = middle + (event.kind,)
        found = [key for key in build.store if key[0] == "history" and key[1] == name]
        assert sorted(key[2:4] for key in found) == sorted(states), name
        for key in found:
            slew, load, kind = states[key[2:4]]
            assert np.isclose(key[4], slew, rtol=1e-9, atol=0) and np.isclose(key[5], load, rtol=1e-9, atol=0)
            partner = (kind,) + key[1:]
            assert partner in build.store, f"{key}: no run from the operating point"
            assert build.store[key]["settle_doublings"] >= build.store[partner]["settle_doublings"]
        total += len(found)
    assert total == sum(key[0] == "history" for key in build.store)


def test_qa_demands_the_pending_row(build, tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("")
    result = build.gapel("qa", SPEC, "--corner", CORNER, "--ci-grid", "--pending", empty)
    summary = [line for line in result.stdout.splitlines() if line.startswith("history_dependent: ")][-1]
    print(f"\n{summary}")
    if summary == "history_dependent: no findings":
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode == 1, result.stdout + result.stderr
        assert "and no row plan:model:history_dependent in" in result.stdout

    # the project's own list holds the row that this run needs
    result = build.gapel("qa", SPEC, "--corner", CORNER, "--ci-grid")
    assert result.returncode == 0, result.stdout + result.stderr
