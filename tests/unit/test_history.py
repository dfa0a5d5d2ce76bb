"""The history check: each state once more after the opposite edge."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, characterise, flow, qa, spec, stored, validate
from gapel.characterise import Characteriser, MeasurementError
from gapel.qa import QAError
from gapel.spec import SpecError

from .conftest import CASES

CORNER = "tt_025C_1v80"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "tt_025C_1v20"]
VDD = 1.8
FLOOR_FJ = validate.ENERGY_FLOOR_J / 1e-15


# spec setting

@pytest.mark.parametrize("old, new", [
    ("history_interval_ns = 20.0\n", ""),
    ("history_interval_ns = 20.0", 'history_interval_ns = "20 ns"'),
    ("history_interval_ns = 20.0", "history_interval_ns = true"),
    ("history_interval_ns = 20.0", "history_interval_ns = 0"),
    ("history_interval_ns = 20.0", "history_interval_ns = -20.0"),
])
def test_bad_history_interval(unit_cases, tmp_path, old, new):
    text = (unit_cases / "spec_small.toml").read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpecError, match=rf"{re.escape(str(path))}: simulation setting history_interval_ns is "
                                        "missing or not a positive number"):
        spec.load(path)


def test_history_interval_is_read(unit_cases):
    assert spec.load(unit_cases / "spec_small.toml").simulation["history_interval_ns"] == 20.0


# deck

@pytest.fixture(scope="module")
def a21oi(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "a21oi_1")
    return Characteriser(kit_spec, kit_spec.corner(CORNER), cell, CASES / "netlists" / f"{cell.full_name}.spice")


def event_of(characteriser, label):
    return next(e for e in cells.enumerate_events(characteriser.cell) if e.label() == label)


def history_point(characteriser, label, output="", slew=0.1, load=0.0005):
    return characterise.Point("history", characteriser.cell.name, event_of(characteriser, label), output, slew, load)


def pwl(transient, pin):
    match = re.search(rf"alter @vin_{pin}\[pwl\] = \[ (.*?) \]", transient)
    assert match, f"no waveform of {pin}"
    values = [float(text) for text in match.group(1).split()]
    return values[0::2], values[1::2]


def measure_times(transient, name):
    return [float(value) for value in re.findall(rf"meas tran {name} \S+ \S+ (?:from|at)=(\S+)(?: to=(\S+))?",
                                                 transient)[0] if value]


@pytest.mark.parametrize("label, output, load", [("A1_A20B10", "", 0.0005), ("A1_A21B10", "Y", 0.005)])
@pytest.mark.parametrize("extension", [0, 2])
def test_measured_edge_follows_the_opposite_edge(a21oi, label, output, load, extension):
    point = history_point(a21oi, label, output, load=load)
    transients = a21oi.run_block(point, extension).split("\ntran ")
    interval = a21oi.settings["history_interval_ns"] * 1e-9
    ramp = 0.1e-9 / 0.6
    plain = a21oi.schedule(0.1, load, extension)
    for transient, after, rises in ((transients[0], transients[1], True), (transients[1], transients[2], False)):
        times, levels = pwl(transient, "a1")
        start, end = (0.0, VDD) if rises else (VDD, 0.0)
        # opposite edge, the interval, then the measured edge
        assert levels == [end, end, start, start, end]
        assert times[2] - times[1] == pytest.approx(ramp, rel=1e-6)
        assert times[3] - times[2] == pytest.approx(interval, rel=1e-6)
        assert times[4] - times[3] == pytest.approx(ramp, rel=1e-6)

        # the measured window opens just before the measured edge and is as long as a plain run's
        suffix = "a" if rises else "b"
        opened, closed = measure_times(after, f"qpwr_{suffix}")
        assert times[2] < opened < times[3]
        assert closed - opened == pytest.approx(plain["w1"] - plain["w0"], rel=1e-6)
        assert times[3] - opened == pytest.approx(plain["t1"] - plain["w0"], rel=1e-6)
        assert measure_times(after, f"ipwr_{suffix}") == pytest.approx([opened], rel=1e-9)
        third = measure_times(after, f"qpwr_third_{suffix}")
        assert third == pytest.approx([plain["wh"] - plain["w0"] + opened, plain["wq"] - plain["w0"] + opened],
                                      rel=1e-6)
    # held inputs break only at the close of the transient
    close = a21oi.times(point, extension)["tstop"]
    for pin in ("a2", "b1"):
        level = VDD if dict(point.event.side)[pin.upper()] else 0.0
        assert f"alter @vin_{pin}[pwl] = [ 0.000000e+00 {level:.6e} {close:.6e} {level:.6e} ]" in transients[0]
    assert f"alter cload_y = {load * 1e-12:.6e}" in transients[0]


def test_history_run_costs_more_than_its_partner(a21oi):
    point = history_point(a21oi, "A1_A20B10")
    assert a21oi.cost(point) > a21oi.cost(point.operating())
    assert point.operating().kind == "hidden" and point.operating().key()[1:] == point.key()[1:]


# conversion of a history run

def history_raw(before_a=1.8, before_b=0.0, end_a=0.0, end_b=1.8):
    """An a21oi_1 A1 arc (output falls on edge a), levels before and at the close of each edge."""
    raw = {key: 0.0 for key in characterise.HISTORY_KEYS}
    raw.update(qpwr_a=-1e-15, qpwr_b=-20e-15, vbefore_a=before_a, vbefore_b=before_b)
    for edge, end in (("a", end_a), ("b", end_b)):
        raw.update({f"vend_{edge}": end, f"vhalf_{edge}": end, f"vquarter_{edge}": end,
                    f"vmax_{edge}": max(end, raw[f"vbefore_{edge}"]), f"vmin_{edge}": min(end, raw[f"vbefore_{edge}"])})
    return raw


@pytest.mark.parametrize("edge", ["a", "b"])
def test_output_short_of_its_start_before_the_measured_edge_fails(a21oi, edge):
    point = history_point(a21oi, "A1_A21B10", "Y", load=0.005)
    limit = a21oi.settings["settle_share"] * VDD
    rail = {"a": VDD, "b": 0.0}[edge]
    toward = {"a": -1.0, "b": 1.0}[edge]
    inside = a21oi.convert(point, history_raw(**{f"before_{edge}": rail + toward * limit * 0.99}))
    assert (inside["rises_a"], inside["rises_b"]) == (False, True)
    assert inside["interval_ns"] == 20.0
    with pytest.raises(MeasurementError, match=rf"from its rail before edge {edge}, so the history interval"):
        a21oi.convert(point, history_raw(**{f"before_{edge}": rail + toward * limit * 1.01}))


def test_history_energy_is_read_as_its_partner_reads_it(a21oi):
    point = history_point(a21oi, "A1_A21B10", "Y", load=0.005)
    raw = history_raw()
    history = a21oi.convert(point, raw)
    partner_raw = {key: 0.0 for key in characterise.ARC_KEYS}
    partner_raw.update({key: value for key, value in raw.items() if key in partner_raw}, slew_a=1e-11, slew_b=1e-11,
                       passed_a=1.0, passed_b=1.0)
    partner = a21oi.convert(point.operating(), partner_raw)
    for edge in "ab":
        assert history[f"supply_{edge}"] == pytest.approx(partner[f"supply_{edge}"], rel=1e-12)


def test_history_arc_short_of_its_rail_at_the_close_is_unsettled(a21oi):
    point = history_point(a21oi, "A1_A21B10", "Y", load=0.005)
    assert a21oi.unsettled(point, history_raw()) == ""
    assert "from its rail at the close of edge b" in a21oi.unsettled(point, history_raw(end_b=1.7))


def test_hidden_history_that_moves_the_output_fails(a21oi):
    point = history_point(a21oi, "A1_A20B10")
    raw = history_raw(before_a=1.8, before_b=1.8, end_a=1.8, end_b=1.8)
    assert "supply_a" in a21oi.convert(point, raw)
    raw.update(vmin_b=0.5)
    with pytest.raises(MeasurementError, match="a hidden event moved the output"):
        a21oi.convert(point, raw)


class HistoryPool:
    """Settles each run once it has a number of doublings; records the doublings of every run."""

    def __init__(self, settles_at):
        self.settles_at = settles_at
        self.seen = []

    def run(self, runs, label=""):
        out = []
        for run in runs:
            found = re.search(r"settle x(\d+)", run.label)
            doublings = int(found.group(1)).bit_length() - 1 if found else 0
            self.seen.append(doublings)
            out.append(history_raw(end_b=1.8 if doublings >= self.settles_at else 1.7))
        return out


@pytest.mark.parametrize("start, settles_at, runs", [(2, 0, [2]), (2, 3, [2, 3]), (0, 1, [0, 1])])
def test_history_run_starts_from_its_partners_settle_time(a21oi, start, settles_at, runs):
    point = history_point(a21oi, "A1_A21B10", "Y", load=0.005)
    pool = HistoryPool(settles_at)
    store = characterise.measure(pool, {"a21oi_1": a21oi}, [point], {}, extensions={point.key(): start})
    assert pool.seen == runs
    assert store[point.key()]["settle_doublings"] == runs[-1]


def test_history_run_that_never_settles_fails(a21oi):
    point = history_point(a21oi, "A1_A21B10", "Y", load=0.005)
    limit = int(a21oi.settings["settle_extensions"])
    with pytest.raises(MeasurementError, match=f"never settled after {limit} doublings"):
        characterise.measure(HistoryPool(limit + 1), {"a21oi_1": a21oi}, [point], {},
                             extensions={point.key(): limit - 1})


# points of the flow

def test_one_history_point_for_each_state_in_the_middle_of_its_grid(kit_spec):
    [model] = stored.build_models(kit_spec, kit_spec.corner(CORNER), ["a21oi_1"], CASES / "netlists")
    slews, loads = kit_spec.slew_index(), kit_spec.load_index("a21oi_1")
    states = [(e.label(), output) for e in model.events for output in ([o for o, _ in e.outputs] or [""])]
    assert sorted((p.event.label(), p.output) for p in model.history) == sorted(states)
    for point in model.history:
        assert point.slew == slews[(len(slews) - 1) // 2]
        assert point.load == (loads[(len(loads) - 1) // 2] if point.output else loads[0])
        # the partner is a published point, so its run is in the store of every round
        published = {p.key() for group in model.arc_groups + model.hidden_groups for p in group.published_points()}
        assert point.operating().key() in published


def test_history_point_without_its_partner_fails(kit_spec):
    [model] = stored.build_models(kit_spec, kit_spec.corner(CORNER), ["inv_8"], CASES / "netlists")
    with pytest.raises(flow.FlowError, match="history inv_8 A Y at .*not among the measurements"):
        flow.history_runs([model], pool=None, store={}, label="history")


# history_dependent

CELL = SimpleNamespace(name="nand2", full_name="unit__nand2", inputs=["A", "B"])
HIDDEN = cells.Event("A", (("B", False),), ())
ARC = cells.Event("A", (("B", True),), (("Y", "negative_unate"),))
ARC_LOAD = 0.002     # pF; its load term is 3.24 fJ at 1.8 V


def hidden_history(slew=0.1):
    return characterise.Point("history", "nand2", HIDDEN, "", slew, 0.0005)


def arc_history(slew=0.1, load=ARC_LOAD):
    return characterise.Point("history", "nand2", ARC, "Y", slew, load)


def model(*points):
    return SimpleNamespace(cell=CELL, history=list(points))


def entries(header, point, history_fj, operating_fj):
    """Store entries of a history point and its partner from internal energies (rise, fall) in fJ."""
    to_unit = 1e-15 / header.energy_unit
    load_fj = point.load * header.cap_unit / 1e-15 * VDD ** 2 / 2 if point.output else 0.0
    out = {}
    for key, values, extra in ((point.key(), history_fj, {"interval_ns": 20.0}), (point.operating().key(), operating_fj, {})):
        out[key] = {"supply_a": (values[0] + load_fj) * to_unit, "supply_b": (values[1] + load_fj) * to_unit, **extra}
    return out


def findings(header, points_and_energies):
    store = {}
    for point, history, operating in points_and_energies:
        store.update(entries(header, point, history, operating))
    models = [model(point) for point, _, _ in points_and_energies]
    return qa.history_findings(models, store, "measurements.json", header, VDD)


def edge_values(edge, changed, other):
    return (changed, other) if edge == "rise" else (other, changed)


@pytest.mark.parametrize("operating, bound", [(3.0, 0.5), (-3.0, 0.5), (40.0, 1.2), (-40.0, 1.2)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("factor, found", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("make", [hidden_history, arc_history])
def test_difference_just_past_the_bound(header, operating, bound, edge, sign, factor, found, make):
    history = operating + sign * bound * factor
    point = make()
    result = findings(header, [(point, edge_values(edge, history, 1.0), edge_values(edge, operating, 1.0))])
    assert [(f.rule, f.severity, f.edge) for f in result] == ([("history_dependent", "miss", edge)] if found else [])
    if found:
        [finding] = result
        assert finding.value == pytest.approx(history) and finding.operating == pytest.approx(operating)
        assert finding.ratio == pytest.approx(factor)
        assert f"{history:.3f} fJ 20 ns after A {'fell' if edge == 'rise' else 'rose'}" in finding.detail
        assert f"{operating:.3f} fJ from the operating point" in finding.detail
        assert f"{factor:.2f} of the bound {bound:.3f} fJ" in finding.detail
        if point.output:
            assert (finding.cell, finding.pin, finding.related, finding.condition) == ("unit__nand2", "Y", "A", "B")
            assert finding.load == ARC_LOAD
        else:
            assert (finding.cell, finding.pin, finding.related, finding.condition) == ("unit__nand2", "A", "", "!B")
            assert np.isnan(finding.load)
        assert finding.slew == 0.1


def test_floor_and_percentage_of_the_bound(header):
    assert validate.ENERGY_PCT == 3.0 and FLOOR_FJ == pytest.approx(0.5)
    # the floor gives way to the percentage at 0.5 / 0.03 fJ
    edge = FLOOR_FJ / (validate.ENERGY_PCT / 100)
    for operating in (edge * 0.98, edge * 1.02):
        bound = max(FLOOR_FJ, operating * validate.ENERGY_PCT / 100)
        assert findings(header, [(hidden_history(), (operating + bound * 0.99, 1.0), (operating, 1.0))]) == []
        assert len(findings(header, [(hidden_history(), (operating + bound * 1.01, 1.0), (operating, 1.0))])) == 1


def test_arc_compares_energies_less_the_load_term(header):
    # at 0.05 pF the load term is 81 fJ, so 0.6 fJ apart is inside 3 % of the supply energies
    # but outside the 0.5 fJ floor of the internal energies
    result = findings(header, [(arc_history(load=0.05), (2.0, 1.0), (1.4, 1.0))])
    assert len(result) == 1 and result[0].value == pytest.approx(2.0) and result[0].operating == pytest.approx(1.4)


def two_findings(header, order):
    small = (hidden_history(0.1), (3.0 + 0.6, 1.0), (3.0, 1.0))      # 1.2 of the bound
    large = (arc_history(0.1), (1.0, 5.0 - 0.9), (1.0, 5.0))         # 1.8 of the bound
    return findings(header, [small, large] if order else [large, small])


def test_worst_of_two_findings_in_both_orders(header):
    first, second = two_findings(header, True), two_findings(header, False)
    assert len(first) == len(second) == 2
    for found in (first, second):
        worst = qa.worst_history(found)
        assert worst.state == "nand2 A to Y fall when B" and worst.ratio == pytest.approx(1.8)
        assert qa.worst_history(list(reversed(found))) is worst


def test_worst_of_two_equal_findings_in_both_orders(header):
    one = (hidden_history(0.1), (3.6, 1.0), (3.0, 1.0))
    other = (hidden_history(0.2), (3.6, 1.0), (3.0, 1.0))
    found = findings(header, [one, other])
    assert found[0].ratio == found[1].ratio
    assert qa.worst_history(found) is qa.worst_history(list(reversed(found)))
    assert qa.worst_history([]) is None


def test_missing_history_run_fails_naming_the_file(header):
    point = hidden_history()
    store = entries(header, point, (1.0, 1.0), (1.0, 1.0))
    del store[point.key()]
    with pytest.raises(QAError, match="measurements.json: no history run of history nand2 A_B0 at 0.1, 0.0005"):
        qa.history_findings([model(point)], store, "measurements.json", header, VDD)


def test_missing_partner_fails_naming_the_file(header):
    point = arc_history()
    store = entries(header, point, (1.0, 1.0), (1.0, 1.0))
    del store[point.operating().key()]
    with pytest.raises(QAError, match="measurements.json: no run from the operating point of history nand2 A_B1 Y"):
        qa.history_findings([model(point)], store, "measurements.json", header, VDD)


@pytest.mark.parametrize("change", [{"supply_b": "garbled"}, {"supply_b": float("nan")}, {"interval_ns": None}])
def test_garbled_history_entry_fails(header, change):
    point = hidden_history()
    store = entries(header, point, (1.0, 1.0), (1.0, 1.0))
    store[point.key()].update(change)
    store[point.key()] = {key: value for key, value in store[point.key()].items() if value is not None}
    with pytest.raises(QAError, match="measurements.json: history nand2 A_B0 at 0.1, 0.0005"):
        qa.history_findings([model(point)], store, "measurements.json", header, VDD)


# the pending row

def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{row}\n" for row in rows))
    return path


def worst_row(count=2, corner=CORNER, worst="nand2 A to Y fall when B: 4.10 fJ after the opposite edge against 5.00 fJ"):
    return f"plan:model:history_dependent    {count} findings at {corner}, worst {worst} from the operating point"


def test_row_with_count_and_worst(header, tmp_path):
    found = two_findings(header, True)
    assert qa.history_pending(found, CORNER, CORNERS, pending(tmp_path, worst_row())) == []
    assert qa.history_reason(found, CORNER) in worst_row()


def test_row_missing(header, tmp_path):
    found = two_findings(header, True)
    for path in (pending(tmp_path), tmp_path / "absent"):
        [problem] = qa.history_pending(found, CORNER, CORNERS, path)
        assert "2 history findings at tt_025C_1v80 and no row plan:model:history_dependent" in problem
        assert worst_row() in problem


@pytest.mark.parametrize("row", [worst_row(count=3), worst_row(count=12), worst_row(count=1),
                                 worst_row(worst="nand2 A fall when !B: 4.10 fJ against 5.00 fJ"),
                                 worst_row(worst="nand2 A to Y fall when B: 4.11 fJ against 5.00 fJ"),
                                 worst_row(worst="nand2 A to Y fall when B: 4.10 fJ against 5.01 fJ"),
                                 worst_row(corner="ss_100C_1v60")])
def test_row_with_wrong_count_worst_or_corner(header, tmp_path, row):
    assert len(qa.history_pending(two_findings(header, True), CORNER, CORNERS, pending(tmp_path, row))) == 1


def test_stale_row_with_no_findings(tmp_path):
    [problem] = qa.history_pending([], CORNER, CORNERS, pending(tmp_path, worst_row()))
    assert "the row must go" in problem
    # a row without a corner stands for every corner
    row = "plan:model:history_dependent    2 findings, worst nand2 A fall: 4.10 fJ against 5.00 fJ"
    assert len(qa.history_pending([], CORNER, CORNERS, pending(tmp_path, row))) == 1


def test_no_findings_and_no_row(tmp_path):
    assert qa.history_pending([], CORNER, CORNERS, pending(tmp_path)) == []
    # a row of another corner does not stand here
    assert qa.history_pending([], CORNER, CORNERS, pending(tmp_path, worst_row(corner="tt_025C_1v20"))) == []
