"""QA rules on the CI sample, clean and with one fault patched into a copy of its files."""

import csv

from gapel import qa, stored

CORNER = "tt_025C_1v80"
SPEC = "tests/cases/spec.toml"


def cell_span(text, cell):
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    return start, closing(text, text.index("{", start))


def closing(text, opening):
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return position + 1
    raise AssertionError("unbalanced braces")


def in_cell(text, cell, change):
    start, end = cell_span(text, cell)
    changed = change(text[start:end])
    assert changed != text[start:end], f"the patch changed nothing in {cell}"
    return text[:start] + changed + text[end:]


def drop_hidden_group(block, pin):
    start = block.index(f'pin ("{pin}")')
    group = block.index("internal_power () {", start)
    end = closing(block, block.index("{", group))
    return block[:group] + block[end:]


def swap_tables(block, first, second):
    return block.replace(f"{first} (", "@@").replace(f"{second} (", f"{first} (").replace("@@", f"{second} (")


def findings(build, tmp_path, liberty_text=None, notes_text=None, change_store=None):
    liberty_path = tmp_path / f"gapel_{CORNER}.lib"
    notes_path = tmp_path / f"gapel_{CORNER}.notes.csv"
    liberty_path.write_text(liberty_text if liberty_text is not None else build.liberty_path.read_text())
    notes_path.write_text(notes_text if notes_text is not None else build.notes_path.read_text())
    models, store = stored.written_models(build.spec, CORNER, build.root / "build", build.root / "tests/cases/netlists")
    if change_store:
        change_store(models, store)
    return [f for f in qa.check(build.spec, liberty_path, notes_path, models, store, "measurements.json")
            if f.severity == "error"]


def rules(found):
    return sorted({f.rule for f in found})


def test_clean_sample_has_no_error(build, tmp_path):
    assert findings(build, tmp_path) == []


def test_command_writes_findings_with_info_rows(build):
    result = build.gapel("qa", SPEC, "--corner", CORNER, "--ci-grid")
    assert result.returncode == 0, result.stdout + result.stderr
    with open(build.report / "findings.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    # besides the info rows, only the listed misses of the history check
    assert rows and all(row["severity"] == "info" or (row["severity"], row["rule"]) == ("miss", "history_dependent")
                        for row in rows)
    hidden = [row for row in rows if row["cell"].endswith("a21oi_1") and row["pin"] == "A1"
              and row["rule"] == "hidden_energy"]
    # A1 is hidden in three side states, each with both edges at every published slew
    assert len(hidden) == 3 * 2 * len(build.spec.slew_index())
    misses = sum(row["severity"] == "miss" for row in rows)
    print(f"\n{len(rows) - misses} info rows, {misses} listed misses, 0 errors")


def test_dropped_hidden_group(build, tmp_path):
    text = in_cell(build.liberty_path.read_text(), "a21oi_1", lambda block: drop_hidden_group(block, "A1"))
    found = findings(build, tmp_path, liberty_text=text)
    missing = [f for f in found if f.rule == "missing_hidden_power"]
    assert missing and {f.pin for f in missing} == {"A1"}
    assert all(abs(f.value) > 0.5 for f in missing)


def test_swapped_inverter_power(build, tmp_path):
    text = in_cell(build.liberty_path.read_text(), "inv_8", lambda block: swap_tables(block, "rise_power", "fall_power"))
    found = [f for f in findings(build, tmp_path, liberty_text=text) if f.rule == "rise_fall_swapped"]
    assert {(f.cell, f.pin, f.edge) for f in found} == {("sky130_fd_sc_hd__inv_8", "Y", "rise"),
                                                        ("sky130_fd_sc_hd__inv_8", "Y", "fall")}


def test_swapped_delay_tables(build, tmp_path):
    text = in_cell(build.liberty_path.read_text(), "inv_8", lambda block: swap_tables(block, "cell_rise", "cell_fall"))
    found = [f for f in findings(build, tmp_path, liberty_text=text) if f.rule == "rise_fall_swapped"]
    assert {f.unit for f in found} == {"ps"} and len(found) == 2


def test_narrowed_when(build, tmp_path):
    text = in_cell(build.liberty_path.read_text(), "a21oi_1",
                   lambda block: block.replace('when : "!A2 | B1";', 'when : "!A2";'))
    found = [f for f in findings(build, tmp_path, liberty_text=text) if f.rule == "uncovered_when"]
    assert [(f.pin, f.condition) for f in found] == [("A1", "A2&B1")]


def test_reason_removed_from_notes(build, tmp_path):
    lines = build.notes_path.read_text().splitlines()
    assert lines[1].endswith(",gate return")
    lines[1] = lines[1][:-len("gate return")]
    found = findings(build, tmp_path, notes_text="\n".join(lines) + "\n")
    assert rules(found) == ["negative_energy"] and len(found) == 1


# C_in of the notes

def note_rows(build):
    with open(build.notes_path, newline="") as handle:
        return list(csv.DictReader(handle))


def notes_text(rows):
    lines = [",".join(rows[0].keys())] + [",".join(row.values()) for row in rows]
    return "\n".join(lines) + "\n"


def measured(build):
    models, store = stored.written_models(build.spec, CORNER, build.root / "build", build.root / "tests/cases/netlists")
    return qa.measured_capacitances(models, store, build.spec.header, "measurements.json")


def test_note_with_the_capacitance_of_the_other_edge(build, tmp_path):
    rows = note_rows(build)
    # a21oi_1's Y falls as A1 rises, so its fall_power notes take A1's rise capacitance
    number = next(i for i, row in enumerate(rows) if row["cell"].endswith("a21oi_1") and row["related_pin"] == "A1"
                  and row["table"] == "fall_power")
    caps = measured(build)[(rows[number]["cell"], "A1")]
    assert abs(float(rows[number]["c_in_fF"]) - caps["rise"]) <= 0.5e-4
    rows[number]["c_in_fF"] = f"{caps['fall']:.4f}"
    found = [f for f in findings(build, tmp_path, notes_text=notes_text(rows)) if f.rule == "negative_energy"]
    assert [(f.cell, f.pin, f.related, f.edge) for f in found] == [(rows[number]["cell"], "Y", "A1", "fall")]
    assert f"{caps['fall']:.4f} fF in the note against {caps['rise']:.5f} fF measured for A1 rise" in found[0].detail


def exchange_edges(cell, pin):
    def change(models, store):
        for model in models:
            for point in model.capacitance:
                if (model.cell.name, point.event.pin) == (cell, pin):
                    values = store[point.key()]
                    values["cap_rise"], values["cap_fall"] = values["cap_fall"], values["cap_rise"]
    return change


def test_exchanged_capacitances_flag_every_note_that_they_feed(build, tmp_path):
    rows = note_rows(build)
    fed = {(row["pin"], row["related_pin"], row["table"], row["slew"], row["load"]) for row in rows
           if row["cell"].endswith("a21oi_1") and ("A1" in (row["related_pin"], row["pin"]))}
    assert len(fed) > 10
    found = [f for f in findings(build, tmp_path, change_store=exchange_edges("a21oi_1", "A1"))
             if f.rule == "negative_energy"]
    flagged = {(f.pin, f.related, f"{f.edge}_power") for f in found}
    assert all(f.cell.endswith("a21oi_1") for f in found)
    assert flagged == {(pin, related, table) for pin, related, table, _, _ in fed}
    assert len(found) == len(fed)
