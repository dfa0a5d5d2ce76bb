"""A three-state output's tables, indexed by the whole net that OpenSTA forms with the output's own capacitance."""

from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gapel import cells, fit, liberty, reference, validate
from gapel.validate import ValidationError

from .conftest import UNIT_CASES
from .test_validate import EBUF, LOADS, SLEWS, VDD

# Z's own capacitance in pF, unequal on its two edges, in both orders
OWN = [(0.0031, 0.0029), (0.0029, 0.0031)]
PIN_CAPS = {"rise_capacitance": 0.0021, "fall_capacitance": 0.0019, "capacitance": 0.0021}


# measures in ns and pJ that the fits reproduce exactly: each residual is the same at every point
def arc_measure(load):
    # A rising drives Z up (a), A falling drives it down (b)
    return {"delay_a": 0.05, "delay_b": 0.06, "slew_a": 0.04, "slew_b": 0.05, "rises_a": True, "rises_b": False,
            "supply_a": 0.012 + load * VDD ** 2, "supply_b": 0.009}


def enable_measure(level, load):
    # b is TE_B falling, which drives Z to the level; a is TE_B rising, which lets it go
    return {"delay_b": 0.07 + 0.01 * level, "slew_b": 0.03 + 0.01 * level, "rises_b": bool(level),
            "supply_b": 0.010 + 0.003 * level + load * VDD ** 2 * level, "supply_a": 0.004 + 0.001 * level}


def ebuf_model():
    events = cells.enumerate_events(EBUF)
    [arc] = fit.arc_groups(EBUF, events, SLEWS, LOADS)
    [three_state] = fit.three_state_groups(EBUF, events, SLEWS, LOADS)
    store = {}
    for point in arc.training_points() + arc.published_points() + arc.off_grid_points():
        store[point.key()] = arc_measure(point.load)
    for point in three_state.training_points() + three_state.published_points() + three_state.off_grid_points():
        level = int(three_state.level(point.event))
        store[point.key()] = ({"delay_a": 0.03 + 0.01 * level} if point.kind == "disable"
                              else enable_measure(level, point.load))
    spec = SimpleNamespace(cells={"ebuf": {"function": {"Z": "A"}, "three_state": {"Z": "TE_B"}}})
    model = SimpleNamespace(cell=EBUF, characteriser=SimpleNamespace(spec=spec), arc_groups=[arc],
                            three_state_groups=[three_state], hidden_groups=[])
    return model, store


def write_ebuf(folder, header, rise, fall):
    """Pin Z of the made-up buffer as the writer writes it; returns the file and the model."""
    model, store = ebuf_model()
    caps = {"A": PIN_CAPS, "TE_B": PIN_CAPS,
            "Z": {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}}
    writer = liberty.Writer("unit", header, SimpleNamespace(name="tt", temp=25.0, vdd=VDD))
    cell_writer = liberty.CellWriter(writer, header, VDD, [])
    writer.add_cell(['cell ("unit__ebuf") {', *cell_writer.output_pin(model, store, "Z", caps), "}"])
    path = folder / "unit.lib"
    path.write_text(writer.text())
    return path, model, store


def read(path):
    library = liberty.read(path)
    return liberty.tables(library), liberty.pin_attributes(library)


@pytest.mark.parametrize("rise, fall", OWN)
def test_each_index_is_the_load_plus_the_own_capacitance_of_its_edge(tmp_path, header, rise, fall):
    tables, pins = read(write_ebuf(tmp_path, header, rise, fall)[0])
    own = {"rise": rise, "fall": fall}
    zs = {key: table for key, table in tables.items() if key[1] == "Z" and key[3] != "three_state_disable"}
    # the A arc's four timing and two power tables, four enable tables and two power groups of two
    assert len(zs) == 14
    for (_, _, _, kind, name, _), table in zs.items():
        assert table.index_2 == pytest.approx(LOADS + own[liberty.table_edge(name)], rel=1e-12, abs=0), (kind, name)
    assert pins[("unit__ebuf", "Z")]["rise_capacitance"] == rise
    assert pins[("unit__ebuf", "Z")]["fall_capacitance"] == fall


@pytest.mark.parametrize("rise, fall", OWN)
def test_max_capacitance_is_reached_by_both_edges(tmp_path, header, rise, fall):
    library = liberty.read(write_ebuf(tmp_path, header, rise, fall)[0])
    [pin] = library.get_groups("cell")[0].get_groups("pin")
    assert float(pin.get("max_capacitance")) == pytest.approx(LOADS[-1] + min(rise, fall), rel=1e-12)


def test_energy_books_half_of_the_whole_index_by_hand(tmp_path, header):
    tables, _ = read(write_ebuf(tmp_path, header, 0.0031, 0.0029)[0])

    def entry(related, name, when=None):
        [table] = [t for key, t in tables.items() if key[:5] == ("unit__ebuf", "Z", related, "internal_power", name)
                   and when in (None, key[5])]
        return table.values[2, 1]

    # at 5 fF outside, the rising index is 8.1 fF: 12 fJ + 5 fF * 3.24 V^2 - 8.1 fF * 3.24 V^2 / 2
    assert entry("A", "rise_power") == pytest.approx(0.012 + 0.0162 - 0.013122, abs=1e-12)
    # the falling index is 7.9 fF: 9 fJ - 7.9 fF * 3.24 V^2 / 2
    assert entry("A", "fall_power") == pytest.approx(0.009 - 0.012798, abs=1e-12)
    # TE_B's enable with A high, and its disable, which moves no load
    assert entry("TE_B", "rise_power", "A") == pytest.approx(0.013 + 0.0162 - 0.013122, abs=1e-12)
    assert entry("TE_B", "fall_power", "A") == pytest.approx(0.005, abs=1e-12)
    assert entry("TE_B", "fall_power", "!A") == pytest.approx(0.010 - 0.012798, abs=1e-12)


def validate_z(path, header, model, store):
    tables, pins = read(path)
    own = liberty.own_capacitance(pins[("unit__ebuf", "Z")])
    records = validate.validate_arc(tables, header, "unit__ebuf", model.arc_groups[0], store, VDD, own)
    records += validate.validate_three_state(tables, header, "unit__ebuf", model.three_state_groups[0], store, VDD,
                                             own)
    return records


@pytest.mark.parametrize("rise, fall", OWN)
def test_validation_reads_each_point_at_its_external_load(tmp_path, header, rise, fall):
    path, model, store = write_ebuf(tmp_path, header, rise, fall)
    records = validate_z(path, header, model, store)
    assert records and all(record.ok for record in records)
    loads = {record.load for record in records if not np.isnan(record.load) and record.kind == "published"}
    assert sorted(loads) == pytest.approx(LOADS, rel=1e-12)


def test_swapped_own_capacitances_fail_validation(tmp_path, header):
    path, model, store = write_ebuf(tmp_path, header, 0.0031, 0.0029)
    text = path.read_text().replace("rise_capacitance : 0.0031", "rise_capacitance : 0.0029", 1)
    path.write_text(text.replace("fall_capacitance : 0.0029", "fall_capacitance : 0.0031", 1))
    with pytest.raises(ValidationError, match="was never simulated"):
        validate_z(path, header, model, store)


def test_energy_booked_on_the_external_load_alone_misses(tmp_path, header):
    # every entry that leaves out half of own*VDD^2 (5.0 fJ at 3.1 fF) lies outside its bound
    path, model, store = write_ebuf(tmp_path, header, 0.0031, 0.0029)
    tables, pins = read(path)
    own = liberty.own_capacitance(pins[("unit__ebuf", "Z")])
    shifted = {}
    for key, table in tables.items():
        cell, pin, related, kind, name, when = key
        three_state = liberty.three_state_tables(pins, cell, pin, related, when) if kind == "internal_power" else ()
        if kind == "internal_power" and (three_state is None or name == three_state[0]):
            table = liberty.Table(table.index_1, table.index_2, table.values + own[liberty.table_edge(name)] * VDD ** 2 / 2)
        shifted[key] = table
    records = validate.validate_arc(shifted, header, "unit__ebuf", model.arc_groups[0], store, VDD, own)
    records += validate.validate_three_state(shifted, header, "unit__ebuf", model.three_state_groups[0], store,
                                             VDD, own)
    missed = {(r.related, r.table, r.when) for r in records if not r.ok}
    assert missed == {("A", "rise_power", ""), ("A", "fall_power", ""), ("TE_B", "rise_power", "A"),
                      ("TE_B", "fall_power", "!A")}
    assert all(r.ratio > 1.5 for r in records if (r.related, r.table, r.when) in missed and r.kind == "published")


def test_sum_check_refuses_an_output_with_its_own_capacitance(header):
    model = SimpleNamespace(cell=EBUF, sums=[object()], arc_groups=[])
    with pytest.raises(ValidationError, match="no place for an output's own capacitance"):
        validate.validate_sums({}, header, model, {}, VDD, lambda output: {"rise": 0.003, "fall": 0.0})


# reading an output's own capacitance

@pytest.mark.parametrize("attributes, own", [
    ({}, {"rise": 0.0, "fall": 0.0}),
    ({"capacitance": 0.003}, {"rise": 0.003, "fall": 0.003}),
    ({"capacitance": 0.003, "rise_capacitance": 0.0031, "fall_capacitance": 0.0029}, {"rise": 0.0031, "fall": 0.0029}),
    ({"capacitance": 0.003, "fall_capacitance": 0.0029}, {"rise": 0.003, "fall": 0.0029}),
])
def test_own_capacitance_as_opensta_takes_it(attributes, own):
    assert liberty.own_capacitance(attributes) == own


@pytest.mark.parametrize("value", [-0.001, float("nan"), float("inf")])
def test_own_capacitance_that_cannot_be_added_fails(value):
    with pytest.raises(liberty.LibertyError, match="cannot be added to its load"):
        liberty.own_capacitance({"rise_capacitance": value, "fall_capacitance": 0.003})


@pytest.mark.parametrize("name, edge", [("cell_rise", "rise"), ("rise_transition", "rise"), ("rise_power", "rise"),
                                        ("cell_fall", "fall"), ("fall_transition", "fall"), ("fall_power", "fall")])
def test_table_edge(name, edge):
    assert liberty.table_edge(name) == edge


def test_table_without_an_edge_fails():
    with pytest.raises(liberty.LibertyError, match="has no output edge"):
        liberty.table_edge("rise_constraint")


def test_table_without_a_load_index_fails():
    with pytest.raises(liberty.LibertyError, match="has no load index"):
        liberty.external(liberty.Table(SLEWS, None, SLEWS), {"rise": 0.003, "fall": 0.003}, "cell_rise")


# the power comparison with the kit

HEADER = (UNIT_CASES / "header_ns_pj.lib").read_text().split("    cell (")[0]
OURS = HEADER + """    nom_voltage : 1.8;
    cell ("unit__ebuf") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("TE_B") { direction : "input"; capacitance : 0.002; }
        pin ("Z") {
            direction : "output";
            capacitance : 0.0031;
            rise_capacitance : 0.0031;
            fall_capacitance : 0.0029;
            function : "A";
            three_state : "TE_B";
            internal_power () {
                related_pin : "A";
                rise_power ("p") { index_1("0.01, 0.1"); index_2("0.0036, 0.0081"); values("0.001, 0.002", "0.003, 0.004"); }
                fall_power ("p") { index_1("0.01, 0.1"); index_2("0.0034, 0.0079"); values("-0.001, -0.002", "-0.003, -0.004"); }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                rise_power ("p") { index_1("0.01, 0.1"); index_2("0.0036, 0.0081"); values("0.001, 0.002", "0.003, 0.004"); }
                fall_power ("p") { index_1("0.01, 0.1"); index_2("0.0034, 0.0079"); values("0.005, 0.006", "0.007, 0.008"); }
            }
        }
    }
}
"""


def test_our_output_tables_move_onto_the_external_load(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(OURS)
    library = parse_liberty(OURS)
    units = reference.units_of(path)
    tables = reference.on_external_load(library, reference.power_tables(library, path, units), units, path)
    # half of 3.1 fF * 3.24 V^2 is 5.022 fJ, of 2.9 fF 4.698 fJ
    arc_rise = tables[("unit__ebuf", "Z", "A", "rise_power", "")]
    assert arc_rise.index_2 == pytest.approx([0.0005, 0.005], rel=1e-12)
    assert arc_rise.values == pytest.approx(np.array([[1.0, 2.0], [3.0, 4.0]]) + 5.022, rel=1e-12)
    arc_fall = tables[("unit__ebuf", "Z", "A", "fall_power", "")]
    assert arc_fall.index_2 == pytest.approx([0.0005, 0.005], rel=1e-12)
    assert arc_fall.values == pytest.approx(np.array([[-1.0, -2.0], [-3.0, -4.0]]) + 4.698, rel=1e-12)
    # with A high the enable drives Z up, and the disable (fall_power) moves no load
    assert tables[("unit__ebuf", "Z", "TE_B", "rise_power", "A")].values == pytest.approx(
        np.array([[1.0, 2.0], [3.0, 4.0]]) + 5.022, rel=1e-12)
    disable = tables[("unit__ebuf", "Z", "TE_B", "fall_power", "A")]
    assert disable.index_2 == pytest.approx([0.0005, 0.005], rel=1e-12)
    assert disable.values == pytest.approx(np.array([[5.0, 6.0], [7.0, 8.0]]), rel=1e-12)


def test_an_index_that_starts_inside_the_own_capacitance_fails(tmp_path):
    text = OURS.replace('index_2("0.0036, 0.0081")', 'index_2("0.0031, 0.0081")', 1)
    path = tmp_path / "ours.lib"
    path.write_text(text)
    library = parse_liberty(text)
    units = reference.units_of(path)
    with pytest.raises(reference.ReferenceError, match="starts at or below its own capacitance"):
        reference.on_external_load(library, reference.power_tables(library, path, units), units, path)
