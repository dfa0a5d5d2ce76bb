"""inv_8's falling output at 10 ps and 0.5 fF: a negative entry with the reason gate return."""

import csv

import numpy as np

from gapel import notes, qa, stored

CELL = "inv_8"
CORNER = "tt_025C_1v80"
FULL_NAME = "sky130_fd_sc_hd__inv_8"
SLEW = 0.01
LOAD = 0.0005

# figures quoted in GAPEL architecture (Energy convention), to the digit given
QUOTED_SUPPLY_FJ = -15.9
QUOTED_ENTRY_FJ = -16.7
QUOTED_DIGIT_FJ = 0.05


def note(build):
    with open(build.notes_path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if (row["cell"], row["pin"], row["related_pin"], row["table"]) == (FULL_NAME, "Y", "A", "fall_power")
                and row["load"] and np.isclose(float(row["slew"]), SLEW) and np.isclose(float(row["load"]), LOAD)]
    assert len(rows) == 1, f"{len(rows)} notes for {FULL_NAME} fall_power at {SLEW} ns, {LOAD} pF"
    return rows[0]


def test_gate_return_note(build):
    row = note(build)
    measure = build.run("arc", CELL, "A", "Y", SLEW, LOAD)
    assert measure is not None, f"no direct run of {CELL} at {SLEW} ns, {LOAD} pF"
    to_fj = build.energy_unit / 1e-15
    measured = measure[f"supply_{build.output_edge(measure, rises=False)}"] * to_fj
    supply = float(row["supply_fJ"])
    c_in = build.pins[(FULL_NAME, "A")]["rise_capacitance"] * build.cap_unit / 1e-15
    bound = -c_in * (build.vdd * build.voltage_unit) ** 2

    print(f"\n{CELL} fall at {SLEW * 1e3:g} ps, {LOAD * 1e3:g} fF: reason '{row['reason']}', supply "
          f"{supply:.4f} fJ in the notes, {measured:.4f} fJ measured, floor -C_in*VDD^2 = {bound:.2f} fJ")
    assert row["reason"] == "gate return"
    assert abs(supply - measured) <= 1e-4
    assert abs(supply - QUOTED_SUPPLY_FJ) <= QUOTED_DIGIT_FJ
    assert bound <= supply < 0


def test_gate_return_entry_hand_value(build):
    measure = build.run("arc", CELL, "A", "Y", SLEW, LOAD)
    assert measure is not None, f"no direct run of {CELL} at {SLEW} ns, {LOAD} pF"
    to_fj = build.energy_unit / 1e-15
    supply = measure[f"supply_{build.output_edge(measure, rises=False)}"] * to_fj

    # the falling output draws nothing for its load, and the split model books
    # half of C*VDD^2 to it
    load_term = LOAD * build.cap_unit * (build.vdd * build.voltage_unit) ** 2 / 2 / 1e-15
    hand_value = supply - load_term

    table = build.table(CELL, "Y", "A", "internal_power", "fall_power")
    i = int(np.flatnonzero(np.isclose(table.index_1, SLEW))[0])
    j = int(np.flatnonzero(np.isclose(table.index_2, LOAD))[0])
    entry = table.values[i, j] * to_fj

    print(f"\n{CELL} fall at {SLEW * 1e3:g} ps, {LOAD * 1e3:g} fF: {supply:.4f} - {load_term:.4f} = "
          f"{hand_value:.4f} fJ from the hand calculation, {entry:.4f} fJ in the table ({entry - hand_value:+.4f} fJ)")
    assert abs(entry - hand_value) <= 0.1
    assert abs(hand_value - QUOTED_ENTRY_FJ) <= QUOTED_DIGIT_FJ


def test_negative_energy_recheck_passes(build):
    stated = notes.read(build.notes_path)
    models, _ = stored.written_models(build.spec, CORNER, build.root / "build", build.root / "tests/cases/netlists")
    findings = qa.negative_findings(qa.read_written(build.liberty_path), stated, qa.second_groups(models))
    negative = list(stated.values())

    print(f"\nnegative_energy: {len(findings)} findings over {len(negative)} negative entries")
    assert negative and findings == []
    assert {entry.reason for entry in negative} == {"split", "gate return", "second output"}
