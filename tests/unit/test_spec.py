import re

import numpy as np
import pytest

from gapel import cells, characterise, spec
from gapel.spec import SpecError

from .conftest import CASES


def variant(unit_cases, tmp_path, old, new, name="spec.toml"):
    text = (unit_cases / "spec_small.toml").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def header_variant(unit_cases, tmp_path, old, new):
    text = (unit_cases / "header_ns_pj.lib").read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_small_spec_loads(unit_cases):
    loaded = spec.load(unit_cases / "spec_small.toml")
    assert list(loaded.corners) == ["tt_025C_1v80"]
    assert loaded.corner("tt_025C_1v80").vdd == 1.8
    np.testing.assert_allclose(loaded.slew_index(), np.geomspace(0.01, 1.5, 4))
    assert loaded.full_name("inv_1") == "unit__inv_1"
    assert loaded.header.split_model


def test_missing_spec_file(tmp_path):
    with pytest.raises(SpecError, match="spec file .* is missing"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_toml(unit_cases, tmp_path):
    path = variant(unit_cases, tmp_path, "[grid.slew]", "[grid.slew\nfirst = = 0.01")
    with pytest.raises(SpecError, match="spec.toml"):
        spec.load(path)


def test_missing_table(unit_cases, tmp_path):
    path = variant(unit_cases, tmp_path, "[simulation]", "[simulation_settings]")
    with pytest.raises(SpecError, match="missing key 'simulation'"):
        spec.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("settle_share = 0.001", 'settle_share = "0.001"', "settle_share is missing or not a positive"),
    ("settle_extensions = 4", "settle_extensions = 0", "settle_extensions is missing or not a positive"),
    ("step_cap_greatest_ps = 100.0", "step_cap_greatest_ps = 1.0", "step_cap_least_ps must lie below"),
])
def test_bad_simulation_setting(unit_cases, tmp_path, old, new, message):
    path = variant(unit_cases, tmp_path, old, new)
    with pytest.raises(SpecError, match=message):
        spec.load(path)


@pytest.mark.parametrize("line", ['', 'method = "euler"', "method = 2", 'method = "Gear"'])
def test_method_missing_or_unknown(unit_cases, tmp_path, line):
    path = variant(unit_cases, tmp_path, 'method = "gear"', line)
    with pytest.raises(SpecError, match=r"spec\.toml: simulation setting method is missing or not one of trap, gear"):
        spec.load(path)


def test_either_method_is_read(unit_cases, tmp_path):
    assert spec.load(unit_cases / "spec_small.toml").simulation["method"] == "gear"
    assert spec.load(variant(unit_cases, tmp_path, 'method = "gear"', 'method = "trap"')).simulation["method"] == "trap"


RANGED_LINES = {"reltol": "reltol = 1e-4", "chgtol": "chgtol = 1e-18", "trtol": "trtol = 0.5",
                "step_cap_share": "step_cap_share = 0.5", "step_cap_least_ps": "step_cap_least_ps = 1.0",
                "step_cap_greatest_ps": "step_cap_greatest_ps = 100.0", "settle_share": "settle_share = 0.001"}


def test_every_ranged_setting_is_tested():
    assert set(RANGED_LINES) == set(spec.SIMULATION_RANGES)


def test_settle_share_stays_tighter_than_passed():
    least, greatest = spec.SIMULATION_RANGES["settle_share"]
    assert 0 < least < greatest < characterise.PASSED


@pytest.mark.parametrize("key", sorted(RANGED_LINES))
@pytest.mark.parametrize("value", ["", '"{least}"', "0", "-1"])
def test_ranged_setting_missing_or_garbled(unit_cases, tmp_path, key, value):
    least, _ = spec.SIMULATION_RANGES[key]
    text = f"{key} = {value.format(least=least)}\n" if value else ""
    path = variant(unit_cases, tmp_path, RANGED_LINES[key] + "\n", text)
    with pytest.raises(SpecError, match=rf"spec\.toml: simulation setting {key} is missing or not a positive"):
        spec.load(path)


@pytest.mark.parametrize("key", sorted(RANGED_LINES))
@pytest.mark.parametrize("end", [0, 1])
def test_ranged_setting_just_inside_and_just_past_its_range(unit_cases, tmp_path, key, end):
    limit = spec.SIMULATION_RANGES[key][end]
    inside, past = (limit * 1.01, limit * 0.99) if end == 0 else (limit * 0.99, limit * 1.01)
    loaded = spec.load(variant(unit_cases, tmp_path, RANGED_LINES[key], f"{key} = {inside!r}"))
    assert loaded.simulation[key] == inside
    with pytest.raises(SpecError, match=rf"past\.toml: simulation setting {key} = .* lies outside"):
        spec.load(variant(unit_cases, tmp_path, RANGED_LINES[key], f"{key} = {past!r}", name="past.toml"))


def test_ci_grid_keeps_the_ends_with_fewer_points(unit_cases, tmp_path):
    path = variant(unit_cases, tmp_path, "[simulation]", "[ci_grid]\nslew_points = 3\nload_points = 2\n\n[simulation]")
    published, small = spec.load(path), spec.load(path, ci_grid=True)
    np.testing.assert_allclose(small.slew_index(), np.geomspace(0.01, 1.5, 3))
    np.testing.assert_allclose(small.load_index("inv_1"), [0.0005, 0.075])
    assert len(published.slew_index()) == 4


def test_ci_grid_missing_or_too_small(unit_cases, tmp_path):
    with pytest.raises(SpecError, match="missing key 'ci_grid'"):
        spec.load(unit_cases / "spec_small.toml", ci_grid=True)
    path = variant(unit_cases, tmp_path, "[simulation]", "[ci_grid]\nslew_points = 1\nload_points = 2\n\n[simulation]")
    spec.load(path)
    with pytest.raises(SpecError, match=r"grid slew \(\[ci_grid\] slew_points\) needs at least two points, and has 1"):
        spec.load(path, ci_grid=True)


def own_grid(unit_cases, tmp_path, table, name="spec.toml"):
    text = "[ci_grid]\nslew_points = 3\nload_points = 3\n\n" + table + "\n[simulation]"
    return variant(unit_cases, tmp_path, "[simulation]", text, name)


def test_cell_with_a_ci_grid_of_its_own(unit_cases, tmp_path):
    path = own_grid(unit_cases, tmp_path, "[ci_grid.inv_1]\nslew_points = 2\nload_points = 4\n")
    small, published = spec.load(path, ci_grid=True), spec.load(path)
    np.testing.assert_allclose(small.slew_index("inv_1"), [0.01, 1.5])
    np.testing.assert_allclose(small.load_index("inv_1"), np.geomspace(0.0005, 0.075, 4))
    # other cells and the published grids keep theirs
    np.testing.assert_allclose(small.slew_index(), np.geomspace(0.01, 1.5, 3))
    assert len(published.slew_index("inv_1")) == 4 and published.cell_grids == {}


@pytest.mark.parametrize("table, message", [
    ("[ci_grid.nand_9]\nslew_points = 3\nload_points = 3\n", r"\[ci_grid.nand_9\] names no cell"),
    ("[ci_grid.inv_1]\nslew_points = 3\n", r"\[ci_grid.inv_1\] load_points is missing or less than 2"),
    ("[ci_grid.inv_1]\nslew_points = 1\nload_points = 3\n", r"\[ci_grid.inv_1\] slew_points is missing or less than 2"),
    ("[ci_grid.inv_1]\nslew_points = 2.5\nload_points = 3\n", r"\[ci_grid.inv_1\] slew_points is missing or less than 2"),
])
def test_bad_ci_grid_of_a_cell(unit_cases, tmp_path, table, message):
    path = own_grid(unit_cases, tmp_path, table)
    for ci_grid in (False, True):
        with pytest.raises(SpecError, match=rf"spec\.toml: {message}"):
            spec.load(path, ci_grid=ci_grid)


def test_cell_without_area(unit_cases, tmp_path):
    path = variant(unit_cases, tmp_path, "area = 3.7536\n", "")
    with pytest.raises(SpecError, match="cell inv_1 has no area"):
        spec.load(path)


@pytest.mark.parametrize("first", ["", 'first_output = "Z"\n'])
def test_two_outputs_without_a_first_output(unit_cases, tmp_path, first):
    path = variant(unit_cases, tmp_path, 'outputs = ["Y"]\n', f'outputs = ["Y", "YB"]\n{first}')
    with pytest.raises(SpecError, match="cell inv_1 has outputs Y, YB and its first_output"):
        spec.load(path)


def test_two_outputs_with_a_first_output(unit_cases, tmp_path):
    path = variant(unit_cases, tmp_path, 'outputs = ["Y"]\n', 'outputs = ["Y", "YB"]\nfirst_output = "YB"\n')
    assert spec.load(path).cells["inv_1"]["first_output"] == "YB"


def test_unknown_corner(unit_cases):
    loaded = spec.load(unit_cases / "spec_small.toml")
    with pytest.raises(SpecError, match="no corner named 'ss_100C_1v60'"):
        loaded.corner("ss_100C_1v60")


@pytest.mark.parametrize("old, new", [
    ("first = 0.01\nlast = 1.5", "first = 1.5\nlast = 0.01"),
    ("first = 0.01\nlast = 1.5", "first = 0.01\nlast = 0.01"),
    ("first = 0.01\nlast = 1.5", "first = 0.0\nlast = 1.5"),
])
def test_grid_not_increasing(unit_cases, tmp_path, old, new):
    path = variant(unit_cases, tmp_path, old, new)
    with pytest.raises(SpecError, match="grid slew is not increasing"):
        spec.load(path)


@pytest.mark.parametrize("points, message", [
    ("1", "grid slew needs at least two points, and has 1"),
    ("0", "grid slew needs at least two points, and has 0"),
    ("-3", "grid slew needs at least two points, and has -3"),
    ("10.5", "grid slew points = 10.5 is not a whole number"),
    ('"ten"', "grid slew points = 'ten' is not a whole number"),
    ("true", "grid slew points = True is not a whole number"),
])
def test_grid_needs_two_points(unit_cases, tmp_path, points, message):
    path = variant(unit_cases, tmp_path, "last = 1.5\npoints = 4", f"last = 1.5\npoints = {points}")
    with pytest.raises(SpecError, match=f"spec.toml: {message}"):
        spec.load(path)


def test_grid_of_two_points_is_read(unit_cases, tmp_path):
    loaded = spec.load(variant(unit_cases, tmp_path, "last = 1.5\npoints = 4", "last = 1.5\npoints = 2"))
    np.testing.assert_allclose(loaded.slew_index(), [0.01, 1.5])


def test_process_that_the_model_library_lacks(unit_cases, tmp_path):
    path = variant(unit_cases, tmp_path, 'process = "tt"', 'process = "nokit"')
    with pytest.raises(SpecError, match=r"spec.toml: corner tt_025C_1v80 names process 'nokit', which is no section "
                                        r"of the kit's model library .*corners.lib"):
        spec.load(path)


def test_process_of_every_corner_is_checked(unit_cases, tmp_path):
    corner = '\n[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\nkit_ships = true\n'
    path = variant(unit_cases, tmp_path, "\n[grid.slew]", corner + "\n[grid.slew]")
    with pytest.raises(SpecError, match="corner ss_100C_1v60 names process 'ss'"):
        spec.load(path)


def test_section_names_ignore_case_and_includes(tmp_path):
    library = tmp_path / "nokit.lib.spice"
    library.write_text('.LIB TT\n.lib "other.spice" ss\n.endl tt\n')
    assert spec.library_sections(library) == {"tt"}


@pytest.mark.parametrize("key", ["models", "netlist"])
def test_kit_file_missing(unit_cases, tmp_path, key):
    text = (unit_cases / "spec_small.toml").read_text()
    text = "\n".join(f'{key} = "{tmp_path}/nokit.spice"' if line.startswith(f"{key} =") else line
                     for line in text.splitlines())
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=r"spec.toml: the kit's .* .*nokit.spice is missing"):
        spec.load(path)


@pytest.mark.parametrize("key", ["models", "netlist", "header", "prefix"])
def test_kit_key_missing(unit_cases, tmp_path, key):
    text = (unit_cases / "spec_small.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(f"{key} =")))
    with pytest.raises(SpecError, match=f"spec.toml: missing key '{key}'"):
        spec.load(path)


def test_kit_header_missing(unit_cases, tmp_path):
    absent = tmp_path / "nokit" / "libs.ref" / "nokit" / "lib" / "nokit__tt_025C_1v80.lib"
    path = variant(unit_cases, tmp_path, 'header = "$UNIT_CASES/header_ns_pj.lib"', f'header = "{absent}"')
    with pytest.raises(SpecError, match="kit Liberty .*nokit__tt_025C_1v80.lib is missing"):
        spec.load(path)
    with pytest.raises(SpecError, match="is missing"):
        spec.read_header(absent)


def test_unset_variable(unit_cases, tmp_path, monkeypatch):
    monkeypatch.delenv("UNIT_CASES")
    with pytest.raises(SpecError, match="unset variable"):
        spec.load(unit_cases / "spec_small.toml")


def test_header_without_load_unit(unit_cases, tmp_path):
    path = header_variant(unit_cases, tmp_path, 'capacitive_load_unit(1.0000000000, "pf");', "")
    with pytest.raises(SpecError, match="no capacitive_load_unit"):
        spec.read_header(path)


def test_header_without_split_model(unit_cases, tmp_path):
    path = header_variant(unit_cases, tmp_path, 'switching_power_split_model : "true";', "")
    with pytest.raises(SpecError, match="no switching_power_split_model"):
        spec.read_header(path)


def test_header_without_time_unit(unit_cases, tmp_path):
    path = header_variant(unit_cases, tmp_path, 'time_unit : "1ns";', "")
    with pytest.raises(SpecError, match="no time_unit"):
        spec.read_header(path)


def test_spec_with_broken_header(unit_cases, tmp_path):
    broken = header_variant(unit_cases, tmp_path, 'switching_power_split_model : "true";', "")
    path = variant(unit_cases, tmp_path, 'header = "$UNIT_CASES/header_ns_pj.lib"', f'header = "{broken}"')
    with pytest.raises(SpecError, match="no switching_power_split_model"):
        spec.load(path)


def test_split_model_false_is_read(unit_cases, tmp_path):
    path = header_variant(unit_cases, tmp_path, 'switching_power_split_model : "true";',
                          'switching_power_split_model : "false";')
    assert not spec.read_header(path).split_model


@pytest.mark.parametrize("old, new, message", [
    ("hidden_energy_fj = 0.5", "", "qa setting hidden_energy_fj is missing"),
    ("hidden_energy_fj = 0.5", 'hidden_energy_fj = "half"', "qa setting hidden_energy_fj is missing or not a positive"),
    ("power_median_pct = 40.0", "power_median_pct = 0", "reference setting power_median_pct is missing or not a positive"),
    ("energy_floor_fj = 0.5", "energy_floor_fj = true", "reference setting energy_floor_fj is missing or not a positive"),
    ("group_info_pct = 100.0", "", "reference setting group_info_pct is missing"),
    ("group_info_pct = 100.0", "group_info_pct = -100.0", "reference setting group_info_pct is missing or not a positive"),
    ("[reference]", "[references]", "missing key 'reference'"),
])
def test_bad_qa_or_reference_setting(unit_cases, tmp_path, old, new, message):
    path = variant(unit_cases, tmp_path, old, new)
    with pytest.raises(SpecError, match=message):
        spec.load(path)


def test_qa_and_reference_settings(unit_cases):
    loaded = spec.load(unit_cases / "spec_small.toml")
    assert loaded.qa["hidden_energy_fj"] == 0.5
    assert loaded.reference == {"power_median_pct": 40.0, "energy_floor_fj": 0.5, "group_info_pct": 100.0}


# three-state conditions of the kit spec

THREE_STATE_LINE = 'three_state = { Z = "TE_B" }\n'


def kit_variant(tmp_path, line):
    text = (CASES / "spec.toml").read_text()
    assert text.count(THREE_STATE_LINE) == 1
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(THREE_STATE_LINE, line + "\n"))
    return path


@pytest.mark.parametrize("line, message", [
    ("three_state = {}", "must be a table of outputs and their conditions"),
    ('three_state = "TE_B"', "must be a table of outputs and their conditions"),
    ('three_state = { Z = "" }', "of Z is '', where a condition over its inputs was expected"),
    ('three_state = { Z = " " }', "of Z is ' ', where a condition over its inputs was expected"),
    ("three_state = { Z = 1 }", "of Z is 1, where a condition over its inputs was expected"),
    ("three_state = { Z = false }", "of Z is False, where a condition over its inputs was expected"),
    ('three_state = { Z = { when = "TE_B" } }', "where a condition over its inputs was expected"),
    ('three_state = { Z = "TE_B &" }', "of Z: unexpected"),
    ('three_state = { Z = "!(TE_B" }', "of Z: unbalanced parenthesis"),
    ('three_state = { Z = "EN" }', "of Z uses EN, which are not its inputs"),
    ('three_state = { Y = "TE_B" }', "names Y, which is not one of its outputs"),
    ('three_state = { Z = "TE_B | !TE_B" }', "holds always, so Z is no three-state output"),
    ('three_state = { Z = "TE_B & !TE_B" }', "holds never, so Z is no three-state output"),
])
def test_missing_or_garbled_three_state_condition(tmp_path, line, message):
    path = kit_variant(tmp_path, line)
    with pytest.raises(SpecError, match=rf"^{re.escape(str(path))}: cell ebufn_2: three_state .*{message}"):
        spec.load(path)


# one input assignment of four, and all but one, are just inside the limits of always and never
@pytest.mark.parametrize("condition, off", [("TE_B & A", 1), ("TE_B | A", 3)])
def test_three_state_condition_just_inside_always_and_never(tmp_path, condition, off):
    loaded = spec.load(kit_variant(tmp_path, f'three_state = {{ Z = "{condition}" }}'))
    cell = cells.cell_from_spec(loaded, "ebufn_2")
    states = [{"A": a, "TE_B": b} for a in (False, True) for b in (False, True)]
    assert sum(cell.output_values(state)["Z"] is None for state in states) == off


def test_three_state_of_the_kit_spec(tmp_path):
    loaded = spec.load(CASES / "spec.toml")
    assert loaded.cells["ebufn_2"]["three_state"] == {"Z": "TE_B"}
    assert all("three_state" not in entry for name, entry in loaded.cells.items() if name != "ebufn_2")
    # without the key, Z is an ordinary output
    assert "three_state" not in spec.load(kit_variant(tmp_path, "")).cells["ebufn_2"]
