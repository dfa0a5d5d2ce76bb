import re
from pathlib import Path

import numpy as np
import pytest

from gapel import liberty, spec
from gapel.liberty import LibertyError, Table

X = np.array([0.1, 0.4, 1.0])
Y = np.array([0.01, 0.02, 0.05, 0.1])


def curved(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x ** 2


def plane(x, y):
    return 0.7 - 1.5 * x + 4 * y + 11 * x * y


def table_of(function):
    return Table(X, Y, function(X[:, None], Y[None, :]))


def by_hand(function, i, j, x, y):
    """Bilinear formula in cell (i, j), written out."""
    x0, x1, y0, y1 = X[i], X[i + 1], Y[j], Y[j + 1]
    f00, f10 = function(x0, y0), function(x1, y0)
    f01, f11 = function(x0, y1), function(x1, y1)
    return (f00 * (x1 - x) * (y1 - y) + f10 * (x - x0) * (y1 - y)
            + f01 * (x1 - x) * (y - y0) + f11 * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


def test_table_values_all_differ():
    values = table_of(curved).values
    assert values.shape == (3, 4)
    assert len(np.unique(values)) == values.size


# points with their cells, including the last interval of each axis and of both
POINTS = [(0.25, 0.03, 0, 1), (0.7, 0.015, 1, 0), (0.2, 0.08, 0, 2), (0.9, 0.07, 1, 2)]


@pytest.mark.parametrize("x, y, i, j", POINTS)
def test_bilinear_matches_hand_formula(x, y, i, j):
    value = liberty.bilinear(table_of(curved), x, y)
    assert value == pytest.approx(by_hand(curved, i, j, x, y), rel=1e-12)
    # the x^2 term is not reproduced, so the table really is interpolated
    assert abs(value - curved(x, y)) > 1e-4


@pytest.mark.parametrize("x, y, i, j", POINTS)
def test_bilinear_reproduces_a_bilinear_function(x, y, i, j):
    assert liberty.bilinear(table_of(plane), x, y) == pytest.approx(plane(x, y), rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.05, 0.03), (1.3, 0.03), (0.25, 0.004), (1.2, 0.15)])
def test_bilinear_extrapolates_linearly(x, y):
    assert liberty.bilinear(table_of(plane), x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_bilinear_on_grid_points():
    table = table_of(curved)
    for i, x in enumerate(X):
        for j, y in enumerate(Y):
            assert liberty.bilinear(table, x, y) == pytest.approx(table.values[i, j], rel=1e-12)


def test_bilinear_needs_two_axes():
    with pytest.raises(LibertyError):
        liberty.bilinear(Table(X, None, np.array([1.0, 2.0, 3.0])), 0.2, 0.03)


# reading

def test_read_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("text", [
    'library ("broken") {\n    cell ("x") {\n        area : 1.0;\n',
    'library ("broken") {\n    cell ("x") {{ area : ; }\n}\n',
    "this is not a Liberty file\n",
])
def test_read_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="cannot parse"):
        liberty.read(path)


CORNER = spec.Corner("tt_025C_1v80", "tt", 1.8, 25.0, True)


def written_library(header):
    writer = liberty.Writer("gapel_unit", header, CORNER)
    slews = np.array([0.01, 0.1, 1.5])
    loads = np.array([0.0005, 0.005])
    delay = Table(slews, loads, np.array([[0.0123456789, 0.05], [0.0456, 0.0789], [0.3125, 0.4]]))
    power = Table(slews, loads, np.array([[-0.0004, 2.5e-05], [0.001, 0.0015], [0.0021, 0.0032]]))
    hidden = Table(slews, None, np.array([3.5e-05, 0.0002, -0.00015]))
    lines = ['cell ("unit__inv_1") {', "    area : 3.7536000000;",
             '    pin ("A") {', '        direction : "input";', "        capacitance : 0.0020000000;",
             "        internal_power () {"]
    lines += writer.table("rise_power", "power_inputs", hidden, 12)
    lines += writer.table("fall_power", "power_inputs", hidden, 12)
    lines += ["        }", "    }",
              '    pin ("Y") {', '        direction : "output";', '        function : "!A";',
              "        internal_power () {", '            related_pin : "A";', '            when : "!B";']
    lines += writer.table("fall_power", "power_outputs", power, 12)
    lines += ["        }", "        timing () {", '            related_pin : "A";']
    lines += writer.table("cell_rise", "delay", delay, 12)
    lines += ["        }", "    }", "}"]
    writer.add_cell(lines)
    return writer.text(), {"delay": delay, "power": power, "hidden": hidden}


def test_tables_round_trip(tmp_path, header):
    text, written = written_library(header)
    path = tmp_path / "gapel_unit.lib"
    path.write_text(text)
    tables = liberty.tables(liberty.read(path))
    assert set(tables) == {
        ("unit__inv_1", "A", "", "internal_power", "rise_power", ""),
        ("unit__inv_1", "A", "", "internal_power", "fall_power", ""),
        ("unit__inv_1", "Y", "A", "internal_power", "fall_power", "!B"),
        ("unit__inv_1", "Y", "A", "timing", "cell_rise", ""),
    }
    for key, name in ((("unit__inv_1", "Y", "A", "timing", "cell_rise", ""), "delay"),
                      (("unit__inv_1", "Y", "A", "internal_power", "fall_power", "!B"), "power"),
                      (("unit__inv_1", "A", "", "internal_power", "rise_power", ""), "hidden")):
        read, source = tables[key], written[name]
        np.testing.assert_array_equal(read.index_1, source.index_1)
        np.testing.assert_array_equal(read.values, source.values)
        if source.index_2 is None:
            assert read.index_2 is None
        else:
            np.testing.assert_array_equal(read.index_2, source.index_2)


def test_writer_is_repeatable(header):
    assert written_library(header)[0] == written_library(header)[0]


def test_table_with_no_index_off_the_scalar_template_is_an_error(tmp_path, header):
    text, _ = written_library(header)
    text = text.replace('                cell_rise ("', '                cell_fall ("gapel_delay_1") {\n'
                        '                    values("0.05");\n                }\n                cell_rise ("', 1)
    path = tmp_path / "gapel_unit.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="cell_fall .* has no index_1 and is not on the scalar template"):
        liberty.tables(liberty.read(path))


def test_scalar_table_reads_as_its_one_value(tmp_path, header):
    text, _ = written_library(header)
    text = text.replace('                cell_rise ("', '                cell_fall ("scalar") {\n'
                        '                    values("0.05");\n                }\n                cell_rise ("', 1)
    path = tmp_path / "gapel_unit.lib"
    path.write_text(text)
    table = next(table for key, table in liberty.tables(liberty.read(path)).items() if key[4] == "cell_fall")
    assert table.index_1.size == 0 and table.index_2 is None and table.values.tolist() == [0.05]


def test_table_of_the_wrong_shape_names_cell_pin_and_file(tmp_path, header):
    text, written = written_library(header)
    rows = ", \\\n".join(f'"{liberty.row(values)}"' for values in written["delay"].values.T)
    text = re.sub(r'(cell_rise \("[^"]*"\) \{\s*index_1\("[^"]*"\);\s*index_2\("[^"]*"\);\s*values\()[^;]*\);',
                  lambda match: match.group(1) + rows + ");", text, count=1)
    path = tmp_path / "gapel_unit.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=rf"{path}: cell unit__inv_1, pin Y from A: table cell_rise has "
                                                   r"shape \(2, 3\), expected \(3, 2\)"):
        liberty.tables(liberty.read(path), path)


@pytest.mark.parametrize("values, message", [
    (np.zeros((2, 3)), r"table cell_rise has shape \(2, 3\), expected \(3, 2\)"),
    (np.zeros(6), r"table cell_rise has shape \(6,\), expected \(3, 2\)"),
    (np.array([[0.1, 0.2], [0.3, np.inf], [0.5, 0.6]]), "table cell_rise holds a value that is not a finite number"),
])
def test_writer_refuses_a_broken_table(header, values, message):
    writer = liberty.Writer("gapel_unit", header, CORNER)
    table = Table(np.array([0.01, 0.1, 1.0]), np.array([0.0005, 0.005]), values)
    with pytest.raises(liberty.LibertyError, match=message):
        writer.table("cell_rise", "delay", table, 12)


def test_writer_takes_a_table_of_the_right_shape(header):
    writer = liberty.Writer("gapel_unit", header, CORNER)
    table = Table(np.array([0.01, 0.1, 1.0]), np.array([0.0005, 0.005]), np.zeros((3, 2)))
    assert writer.table("cell_rise", "delay", table, 12)[0].startswith('            cell_rise ("gapel_delay_3x2_0")')


def test_library_paths():
    assert liberty.library_paths("lib", "tt_025C_1v80") == (
        Path("lib/gapel_tt_025C_1v80.lib"), Path("lib/gapel_tt_025C_1v80.notes.csv"))
    assert liberty.library_paths("lib", "tt_025C_1v80", "failed") == (
        Path("lib/gapel_tt_025C_1v80.failed.lib"), Path("lib/gapel_tt_025C_1v80.failed.notes.csv"))


# one-axis interpolation, on a table whose points all differ and lie on no line

LINE = Table(np.array([0.1, 0.4, 1.0, 2.0]), None, np.array([0.3, 0.5, 1.4, 1.1]))


def by_hand_line(i, x):
    x0, x1 = LINE.index_1[i], LINE.index_1[i + 1]
    return LINE.values[i] + (LINE.values[i + 1] - LINE.values[i]) * (x - x0) / (x1 - x0)


@pytest.mark.parametrize("x, i", [(0.2, 0), (0.6, 1), (1.7, 2), (0.05, 0), (2.6, 2)])
def test_linear_matches_hand_formula(x, i):
    # inside, in the last interval, and past either end along the outer interval
    assert liberty.linear(LINE, x) == pytest.approx(by_hand_line(i, x), rel=1e-12)


def test_linear_on_grid_points():
    for x, value in zip(LINE.index_1, LINE.values):
        assert liberty.linear(LINE, x) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("table", [Table(np.array([0.1]), None, np.array([0.3])),
                                   Table(np.zeros(0), None, np.array([0.3])),
                                   table_of(curved)])
def test_linear_needs_one_axis_of_two_points(table):
    with pytest.raises(LibertyError, match="one-axis table of two points or more"):
        liberty.linear(table, 0.2)
