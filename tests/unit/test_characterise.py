import dataclasses
import re

import numpy as np
import pytest

from gapel import cells, characterise, spec, stored
from gapel.characterise import Characteriser, MeasurementError
from gapel.ngspice import SimulationError
from gapel.pool import MODEL_LOAD_S, Pool, plan_decks, run_keys

from .conftest import CASES

INDEX = np.array([0.01, 0.02, 0.04, 0.08, 0.16])


# staggered training grid

def test_staggered_points():
    points = characterise.staggered(INDEX)
    half = np.sqrt(2)
    expected = [0.01 / half, np.sqrt(0.01 * 0.02), np.sqrt(0.02 * 0.04), np.sqrt(0.04 * 0.08),
                np.sqrt(0.08 * 0.16), 0.16 * half]
    np.testing.assert_allclose(points, expected, rtol=0, atol=0.5e-10)


def test_staggered_points_read_back_from_the_written_index():
    points = characterise.staggered(np.geomspace(0.0005, 0.075, 8))
    written = [float(f"{value:.10f}") for value in points]
    assert list(points) == written and points[1] != np.sqrt(0.0005 * 0.0005 * 150 ** (1 / 7))


def test_staggered_on_uneven_index():
    index = np.array([0.5, 1.0, 4.0])
    np.testing.assert_allclose(characterise.staggered(index),
                               [0.5 / np.sqrt(2), np.sqrt(0.5), 2.0, 8.0], rtol=0, atol=0.5e-10)


def test_published_points_sit_between_training_points(kit_spec):
    for index in (kit_spec.slew_index(), kit_spec.load_index("inv_8")):
        training = np.log(characterise.staggered(index))
        assert len(training) == len(index) + 1
        published = np.log(index)
        np.testing.assert_array_less(training[:-1], published)
        np.testing.assert_array_less(published, training[1:])
        # half a step each side on a geometric index
        step = published[1] - published[0]
        np.testing.assert_allclose(published - training[:-1], step / 2, rtol=1e-6)
        np.testing.assert_allclose(training[1:] - published, step / 2, rtol=1e-6)


# off-grid points

def third(index, value):
    position = np.searchsorted(index, value) - 1
    return position, (value - index[position]) / (index[position + 1] - index[position])


@pytest.mark.parametrize("lengths", [(10, 9), (4, 4), (3, 6), (7, 3)])
def test_off_grid_pairs_cover_every_interval_cell_once(lengths):
    slews = np.geomspace(0.01, 1.5, lengths[0])
    loads = np.geomspace(0.0005, 0.075, lengths[1])
    pairs = characterise.off_grid_pairs(slews, loads)
    located = []
    for slew, load in pairs:
        slew_interval, slew_share = third(slews, slew)
        load_interval, load_share = third(loads, load)
        assert slew_share == pytest.approx(1 / 3) and load_share == pytest.approx(1 / 3)
        located.append((slew_interval, load_interval))
    assert sorted(located) == [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def test_off_grid_pairs_cover_spec_grids(kit_spec):
    slews, loads = kit_spec.slew_index(), kit_spec.load_index("a21oi_1")
    pairs = characterise.off_grid_pairs(slews, loads)
    assert {third(slews, slew)[0] for slew, _ in pairs} == set(range(len(slews) - 1))
    assert {third(loads, load)[0] for _, load in pairs} == set(range(len(loads) - 1))


# schedule of one run

@pytest.fixture(scope="module")
def a21oi(kit_spec):
    cell = cells.cell_from_spec(kit_spec, "a21oi_1")
    corner = kit_spec.corner("tt_025C_1v80")
    return Characteriser(kit_spec, corner, cell, CASES / "netlists" / f"{cell.full_name}.spice")


def threshold_time(characteriser, slew):
    header = characteriser.header
    ramp = characteriser.ramp(slew)
    return ramp * (header.slew_upper["rise"] - header.slew_lower["rise"])


@pytest.mark.parametrize("slew", [0.01, 0.1, 1.5])
def test_ramp_matches_slew_index(a21oi, slew):
    header = a21oi.header
    assert (header.slew_lower["rise"], header.slew_upper["rise"], header.slew_derate) == (0.2, 0.8, 1.0)
    schedule = a21oi.schedule(slew, 0.005)
    assert schedule["ramp"] == pytest.approx(slew * 1e-9 / 0.6, rel=1e-12)
    assert threshold_time(a21oi, slew) == pytest.approx(slew * 1e-9, rel=1e-12)


def test_ramp_follows_thresholds_and_derate(kit_spec, a21oi):
    # a library that measures 10-90 % and stores its slews derated by 0.8
    header = dataclasses.replace(kit_spec.header, slew_lower={"rise": 0.1, "fall": 0.1},
                                 slew_upper={"rise": 0.9, "fall": 0.9}, slew_derate=0.8)
    other = Characteriser(dataclasses.replace(kit_spec, header=header), a21oi.corner, a21oi.cell, a21oi.netlist)
    assert other.ramp(0.1) == pytest.approx(0.1e-9 * 0.8 / 0.8, rel=1e-12)
    assert threshold_time(other, 0.1) == pytest.approx(0.1e-9 * 0.8, rel=1e-12)


@pytest.mark.parametrize("slew", [0.01, 0.2, 1.5])
@pytest.mark.parametrize("load", [0.0005, 0.01, 0.075])
def test_window_holds_ramp_and_settle(a21oi, slew, load):
    times = a21oi.schedule(slew, load)
    assert 0 < times["w0"] < times["t1"]
    assert times["w1"] == pytest.approx(times["t1"] + times["ramp"] + a21oi.settle(load), rel=1e-12)
    assert times["w1"] < times["tstop"]
    settings = a21oi.settings
    assert settings["step_cap_least_ps"] * 1e-12 <= times["tmax"] <= settings["step_cap_greatest_ps"] * 1e-12
    longer = a21oi.schedule(slew, load, extension=2)
    assert longer["settle"] == pytest.approx(4 * times["settle"], rel=1e-12)
    assert longer["tmax"] == times["tmax"]


def test_deck_carries_both_ramps(a21oi, kit_spec):
    events = cells.enumerate_events(a21oi.cell)
    event = next(e for e in events if e.pin == "A1" and e.kind == "arc")
    point = characterise.Point("arc", "a21oi_1", event, "Y", 0.1, 0.005)
    block = a21oi.run_block(point)
    times = a21oi.schedule(0.1, 0.005)
    t1, ramp = times["t1"], 0.1e-9 / 0.6
    first, second = block.split("\ntran ")[:2]
    rising = [0, 0, t1, 0, t1 + ramp, 1.8]
    falling = [0, 1.8, t1, 1.8, t1 + ramp, 0]
    assert "alter @vin_a1[pwl] = [ " + " ".join(f"{v:.6e}" for v in rising) + " ]" in first
    assert "alter @vin_a1[pwl] = [ " + " ".join(f"{v:.6e}" for v in falling) + " ]" in second
    side = dict(event.side)
    for pin in ("A2", "B1"):
        level = 1.8 if side[pin] else 0.0
        # a held input breaks only at the close of the transient
        assert (f"alter @vin_{pin.lower()}[pwl] = [ 0.000000e+00 {level:.6e} {times['tstop']:.6e} {level:.6e} ]"
                in first)
    assert "alter cload_y = 5.000000e-15" in first
    # timing is measured only on an output that has passed its thresholds (A1 rising pulls Y down)
    assert "if abs(vend_a - 0) <= 0.18" in second
    assert "if abs(vend_b - 1.8) <= 0.18" in block.split("\ntran ")[2]
    # each edge prints whether it passed, and fills in the timing that it did not measure
    for edge, part in (("a", second), ("b", block.split("\ntran ")[2])):
        passed, missed = part.split("\nelse\n")
        assert f"  let passed_{edge} = 1\n  meas tran delay_{edge} trig" in passed
        assert missed.startswith(f"  let passed_{edge} = 0\n")
        assert f"  let delay_{edge} = 0\n  let slew_{edge} = 0\nend\n" in missed
    # the first transient's measures outlive the second transient's plot
    assert 'set keep_delay_a = "$&delay_a"' in second
    assert "let delay_a = $keep_delay_a" in block.split("\ntran ")[2]


# step cap

def step_settings(characteriser, **changes):
    settings = dict(characteriser.settings, **changes)
    spec = dataclasses.replace(characteriser.spec, simulation=settings)
    return Characteriser(spec, characteriser.corner, characteriser.cell, characteriser.netlist)


def output_edge(characteriser, load):
    return characteriser.settings["transition_factor"] * 6e3 * load * 1e-12


@pytest.mark.parametrize("bound, factor", [("step_cap_least_ps", 0.99), ("step_cap_least_ps", 1.01),
                                           ("step_cap_greatest_ps", 0.99), ("step_cap_greatest_ps", 1.01)])
def test_cap_just_past_a_bound_gets_the_bound(a21oi, bound, factor):
    share = a21oi.settings["step_cap_share"]
    edge = a21oi.settings[bound] * 1e-12
    ramp = edge / share * factor
    past = factor < 1 if bound == "step_cap_least_ps" else factor > 1
    expected = edge if past else share * ramp
    assert a21oi.step(ramp, 0.0) == pytest.approx(expected, rel=1e-12)


def test_cap_follows_the_larger_of_ramp_and_output_edge(a21oi):
    share = a21oi.settings["step_cap_share"]
    ramp = 50e-12
    # a load whose output edge is a little slower than the ramp, and one a little faster
    slower = ramp * 1.2 / output_edge(a21oi, 1.0)
    faster = ramp * 0.8 / output_edge(a21oi, 1.0)
    assert a21oi.step(ramp, slower) == pytest.approx(share * output_edge(a21oi, slower), rel=1e-12)
    assert a21oi.step(ramp, faster) == pytest.approx(share * ramp, rel=1e-12)
    # the same two figures given the other way round
    edge = output_edge(a21oi, 0.004)
    assert a21oi.step(edge * 1.2, 0.004) == pytest.approx(share * edge * 1.2, rel=1e-12)
    assert a21oi.step(edge * 0.8, 0.004) == pytest.approx(share * edge, rel=1e-12)


def test_halved_cap_halves_every_step(a21oi):
    names = ("step_cap_share", "step_cap_least_ps", "step_cap_greatest_ps")
    halved = step_settings(a21oi, **{name: a21oi.settings[name] / 2 for name in names})
    for slew in (0.001, 0.01, 0.1, 1.5, 10.0):
        for load in (0.0, 0.005, 0.075, 1.0):
            ramp = a21oi.ramp(slew)
            assert halved.step(ramp, load) == pytest.approx(a21oi.step(ramp, load) / 2, rel=1e-12)


def test_deck_header_sets_the_tolerances(a21oi):
    header = a21oi.deck_header()
    settings = a21oi.settings
    line = (f".options reltol={settings['reltol']:g} chgtol={settings['chgtol']:g} trtol={settings['trtol']:g} "
            f"method={settings['method']}")
    assert line in header.splitlines()


@pytest.mark.parametrize("name", ["reltol", "chgtol", "trtol", "method"])
def test_a_tolerance_changes_the_key_and_the_same_settings_keep_it(a21oi, name):
    point = arc_point(a21oi)
    [before] = run_keys(a21oi.runs([point]))
    [again] = run_keys(step_settings(a21oi).runs([point]))
    other = {"trap": "gear", "gear": "trap"}[a21oi.settings["method"]] if name == "method" else a21oi.settings[name] / 2
    [after] = run_keys(step_settings(a21oi, **{name: other}).runs([point]))
    assert before == again
    assert after != before


# window rule

def arc_point(characteriser, pin="A1", slew=0.1, load=0.005):
    event = next(e for e in cells.enumerate_events(characteriser.cell) if e.pin == pin and e.kind == "arc")
    return characterise.Point("arc", characteriser.cell.name, event, "Y", slew, load)


def hidden_point(characteriser, pin="A1", slew=0.1):
    event = next(e for e in cells.enumerate_events(characteriser.cell) if e.pin == pin and e.kind == "hidden")
    return characterise.Point("hidden", characteriser.cell.name, event, "", slew, 0.0005)


def tail(raw, edge, third, last):
    """Supply energies in joules over the last two quarters of an edge's settle time."""
    raw.update({f"qpwr_third_{edge}": -third / 1.8, f"qpwr_last_{edge}": -last / 1.8})
    return raw


def arc_raw(end_a=0.0, end_b=1.8):
    """An a21oi_1 arc run (output falls on edge a, rises on edge b) with the given closing levels."""
    raw = {key: 0.0 for key in characterise.ARC_KEYS}
    raw.update(delay_a=20e-12, slew_a=15e-12, delay_b=40e-12, slew_b=30e-12, qpwr_a=-1e-15, qpwr_b=-20e-15,
               passed_a=1.0, passed_b=1.0)
    for edge, end in (("a", end_a), ("b", end_b)):
        raw.update({f"vend_{edge}": end, f"vhalf_{edge}": end, f"vquarter_{edge}": end})
    return raw


def hidden_raw():
    raw = {key: 0.0 for key in characterise.HIDDEN_KEYS}
    raw.update(qpwr_a=-2e-15, qpwr_b=-2e-15, vmax_a=0.01, vmax_b=0.01)
    return raw


@pytest.mark.parametrize("edge", ["a", "b"])
def test_output_just_short_of_its_rail_extends_the_window(a21oi, edge):
    point = arc_point(a21oi)
    limit = a21oi.settings["settle_share"] * 1.8
    rail = {"a": 0.0, "b": 1.8}[edge]
    toward = {"a": 1.0, "b": -1.0}[edge]
    short = arc_raw(**{f"end_{edge}": rail + toward * limit * 1.01})
    inside = arc_raw(**{f"end_{edge}": rail + toward * limit * 0.99})
    assert f"from its rail at the close of edge {edge}" in a21oi.unsettled(point, short)
    assert a21oi.unsettled(point, inside) == ""


def test_output_at_the_wrong_rail_or_unread_is_unsettled(a21oi):
    point = arc_point(a21oi)
    assert "edge a" in a21oi.unsettled(point, arc_raw(end_a=1.8))
    assert "edge b" in a21oi.unsettled(point, arc_raw(end_b=float("nan")))


def allowed_tail(characteriser, energy):
    settings = characteriser.settings
    return max(settings["settle_energy_share"] * abs(energy), settings["settle_energy_fj"] * 1e-15)


@pytest.mark.parametrize("third, last, foreseen", [
    (4.0, 1.0, 1.0 / 3),        # shrinking by a quarter a step
    (1.0, 4.0, 16.0),           # growing: four quarters of the last
    (0.405, 0.288, 0.288 * 0.288 / 0.405 / (1 - 0.288 / 0.405)),   # 1/t tail
    (1.0, 1.0, 4.0),            # not shrinking
    (0.0, 1.0, 4.0),
    (1.0, -0.5, 2.0),           # changing sign
    (-4.0, -1.0, 1.0 / 3),
])
def test_foreseen_gain(third, last, foreseen):
    assert characterise.foreseen_gain(third, last) == pytest.approx(foreseen, rel=1e-12)


@pytest.mark.parametrize("edge", ["a", "b"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_hidden_energy_still_moving_extends_the_window(a21oi, edge, sign):
    point = hidden_point(a21oi)
    limit = allowed_tail(a21oi, 2e-15 * 1.8)
    # a tail that does not shrink foresees four times its last quarter
    moving = tail(hidden_raw(), edge, sign * limit / 4 * 1.02, sign * limit / 4 * 1.02)
    still = tail(hidden_raw(), edge, sign * limit / 4 * 0.98, sign * limit / 4 * 0.98)
    assert f"edge {edge} would gain" in a21oi.unsettled(point, moving)
    assert a21oi.unsettled(point, still) == ""


def test_shrinking_tail_settles_earlier(a21oi):
    point = hidden_point(a21oi)
    limit = allowed_tail(a21oi, 2e-15 * 1.8)
    # a last quarter twice the limit that shrinks tenfold a quarter foresees 0.22 of the limit
    assert a21oi.unsettled(point, tail(hidden_raw(), "a", 20 * limit, 2 * limit)) == ""
    assert a21oi.unsettled(point, tail(hidden_raw(), "a", 2.5 * limit, 2 * limit)) != ""


def test_large_edge_allows_its_share_of_energy(a21oi):
    point = hidden_point(a21oi)
    raw = hidden_raw()
    raw.update(qpwr_a=-100e-15)
    limit = allowed_tail(a21oi, 100e-15 * 1.8)
    assert limit > a21oi.settings["settle_energy_fj"] * 1e-15
    assert a21oi.unsettled(point, tail(dict(raw), "a", limit / 4 * 0.98, limit / 4 * 0.98)) == ""
    assert a21oi.unsettled(point, tail(dict(raw), "a", limit / 4 * 1.02, limit / 4 * 1.02)) != ""


@pytest.mark.parametrize("edge", ["a", "b"])
def test_arc_energy_still_moving_extends_the_window(a21oi, edge):
    point = arc_point(a21oi)
    energies = a21oi.energies(point, arc_raw())
    limit = allowed_tail(a21oi, energies[edge] - point.load * 1e-12 * 1.8 ** 2 / 2)
    assert f"edge {edge} would gain" in a21oi.unsettled(point, tail(arc_raw(), edge, limit / 4 * 1.02, limit / 4 * 1.02))
    assert a21oi.unsettled(point, tail(arc_raw(), edge, limit / 4 * 0.98, limit / 4 * 0.98)) == ""


def test_charge_of_a_rising_output_is_not_counted_as_tail(a21oi):
    # edge b rises 5 mV in each quarter, and the supply gave the load that charge
    point = arc_point(a21oi, load=0.075)
    step = 0.075e-12 * 1.8 * 5e-3
    raw = tail(arc_raw(), "b", step, step)
    raw.update(vhalf_b=1.8 - 10e-3, vquarter_b=1.8 - 5e-3)
    energy = a21oi.energies(point, raw)["b"] - 0.075e-12 * 1.8 ** 2 / 2
    assert 4 * step > 2 * allowed_tail(a21oi, energy)
    assert a21oi.unsettled(point, raw) == ""
    raw.update(vhalf_b=1.8, vquarter_b=1.8)
    assert "edge b would gain" in a21oi.unsettled(point, raw)


def short_raw(edge):
    """An arc run whose output stopped 0.15 of VDD short of its rail on one edge, as the deck prints it."""
    rail = {"a": 0.0, "b": 1.8}[edge]
    toward = {"a": 1.0, "b": -1.0}[edge]
    raw = arc_raw(**{f"end_{edge}": rail + toward * 0.15 * 1.8})
    raw.update({f"passed_{edge}": 0.0, f"delay_{edge}": 0.0, f"slew_{edge}": 0.0})
    return raw


class SettlePool:
    """Gives each run the closing level of a cell that settles after a number of doublings."""

    def __init__(self, doublings, unsettled=lambda: arc_raw(end_b=1.7)):
        self.doublings = doublings
        self.unsettled = unsettled
        self.labels = []

    def run(self, runs, label=""):
        self.labels.append(label)
        out = []
        for run in runs:
            extension = int(re.search(r"settle x(\d+)", run.label).group(1)).bit_length() - 1 \
                if "settle x" in run.label else 0
            settled = extension >= self.doublings.get(run.label.split(" settle")[0], 0)
            out.append(arc_raw() if settled else self.unsettled())
        return out


def test_unsettled_run_is_repeated_with_doubled_settle(a21oi):
    quick, slow = arc_point(a21oi, load=0.0005), arc_point(a21oi, load=0.075)
    pool = SettlePool({a21oi.describe(slow): 2})
    store = characterise.measure(pool, {"a21oi_1": a21oi}, [quick, slow], {})
    assert store[quick.key()]["settle_ns"] == pytest.approx(a21oi.settle(quick.load) * 1e9)
    assert store[slow.key()]["settle_ns"] == pytest.approx(4 * a21oi.settle(slow.load) * 1e9)
    assert (store[quick.key()]["settle_doublings"], store[slow.key()]["settle_doublings"]) == (0, 2)
    assert len(pool.labels) == 3


def test_run_that_never_settles_fails_and_names_its_point(a21oi):
    slow = arc_point(a21oi, load=0.075)
    limit = int(a21oi.settings["settle_extensions"])
    pool = SettlePool({a21oi.describe(slow): limit + 1})
    with pytest.raises(MeasurementError, match=rf"a21oi_1 A1_A21B10 Y slew 0.1 load 0.075 .*never settled after {limit}"):
        characterise.measure(pool, {"a21oi_1": a21oi}, [slow], {})
    assert len(pool.labels) == limit + 1

    # one doubling fewer settles on the last try
    pool = SettlePool({a21oi.describe(slow): limit})
    store = characterise.measure(pool, {"a21oi_1": a21oi}, [slow], {})
    assert store[slow.key()]["settle_ns"] == pytest.approx(2 ** limit * a21oi.settle(slow.load) * 1e9)


# passed flag

@pytest.mark.parametrize("edge", ["a", "b"])
def test_output_short_of_its_thresholds_is_unsettled_under_a_loose_settle_share(a21oi, edge):
    loose = step_settings(a21oi, settle_share=0.2)
    assert loose.settings["settle_share"] > spec.SIMULATION_RANGES["settle_share"][1]
    point = arc_point(loose)
    raw = short_raw(edge)
    # 0.15 of VDD from its rail is inside 0.2, so only the flag holds the run back
    assert loose.unsettled(point, raw) == f"output had not passed its thresholds at the close of edge {edge}"
    with pytest.raises(MeasurementError, match=rf"^arc a21oi_1 A1_A21B10 Y slew 0.1 load 0.005: the output had not "
                                               rf"passed its thresholds at the close of edge {edge}, so it has no"):
        loose.convert(point, raw)


@pytest.mark.parametrize("edge", ["a", "b"])
def test_output_short_of_its_thresholds_is_run_again_and_then_fails(a21oi, edge):
    loose = step_settings(a21oi, settle_share=0.2)
    point = arc_point(loose, load=0.075)
    limit = int(loose.settings["settle_extensions"])
    pool = SettlePool({loose.describe(point): limit + 1}, lambda: short_raw(edge))
    with pytest.raises(MeasurementError, match=rf"a21oi_1 A1_A21B10 Y slew 0.1 load 0.075 settle x{2 ** limit} never "
                                               rf"settled after {limit} doublings of its settle time: output had not "
                                               rf"passed its thresholds at the close of edge {edge} \(1 runs"):
        characterise.measure(pool, {"a21oi_1": loose}, [point], {})
    assert len(pool.labels) == limit + 1

    # a run that passes after one doubling keeps its measured timing
    pool = SettlePool({loose.describe(point): 1}, lambda: short_raw(edge))
    store = characterise.measure(pool, {"a21oi_1": loose}, [point], {})
    measured = store[point.key()]
    assert measured["settle_doublings"] == 1
    assert (measured["delay_a"], measured["delay_b"]) == pytest.approx((0.02, 0.04), rel=1e-12)


@pytest.mark.parametrize("share", [0.001, 0.05])
def test_passed_run_converts_as_before(a21oi, share):
    least, greatest = spec.SIMULATION_RANGES["settle_share"]
    assert least <= share <= greatest
    characteriser = step_settings(a21oi, settle_share=share)
    point = arc_point(characteriser)
    raw = arc_raw()
    assert characteriser.unsettled(point, raw) == ""
    measured = characteriser.convert(point, raw)
    assert (measured["delay_a"], measured["slew_a"]) == pytest.approx((0.02, 0.015), rel=1e-12)
    assert (measured["delay_b"], measured["slew_b"]) == pytest.approx((0.04, 0.03), rel=1e-12)
    assert (measured["rises_a"], measured["rises_b"]) == (False, True)


@pytest.mark.parametrize("edge", ["a", "b"])
@pytest.mark.parametrize("flag, message", [(None, "is missing"), (0.5, "reads 0.5"), (2.0, "reads 2.0"),
                                           (-1.0, "reads -1.0"), (float("nan"), "reads nan")])
def test_missing_or_garbled_passed_flag_fails(a21oi, edge, flag, message):
    point = arc_point(a21oi)
    raw = arc_raw()
    if flag is None:
        del raw[f"passed_{edge}"]
    else:
        raw[f"passed_{edge}"] = flag
    expected = rf"a21oi_1 A1_A21B10 Y slew 0.1 load 0.005: passed_{edge} {message}, where the deck writes 1 or 0"
    with pytest.raises(MeasurementError, match=expected):
        a21oi.unsettled(point, raw)
    with pytest.raises(MeasurementError, match=expected):
        a21oi.convert(point, raw)


def test_cache_entry_short_of_a_passed_flag_is_refused(a21oi, tmp_path):
    [run] = a21oi.runs([arc_point(a21oi)])
    assert run.keys == tuple(characterise.ARC_KEYS)
    pool = Pool(tmp_path, workers=1, simulate=False)
    [key] = pool.keys([run])
    whole = {name: 1.0 for name in run.keys}
    pool.cache.put(key, whole, run.label)
    assert pool.run([run]) == [whole]
    pool.cache.put(key, {name: value for name, value in whole.items() if name != "passed_a"}, run.label)
    with pytest.raises(SimulationError, match=r"is garbled \(no passed_a\)"):
        pool.run([run])


def test_deck_header_holds_no_run(a21oi):
    header = a21oi.deck_header()
    assert ".control" not in header and "tran" not in header
    assert header.startswith("* GAPEL deck: sky130_fd_sc_hd__a21oi_1 at tt_025C_1v80\n")


def test_run_cost_counts_both_transients(a21oi):
    events = cells.enumerate_events(a21oi.cell)
    event = next(e for e in events if e.pin == "A1" and e.kind == "arc")
    point = characterise.Point("arc", "a21oi_1", event, "Y", 0.01, 0.0005)
    times = a21oi.schedule(0.01, 0.0005)
    steps = times["tstop"] / times["tmax"]
    per_transient = characterise.DEVICE_EDGE_S + characterise.DEVICE_STEP_S * steps
    assert a21oi.cost(point) == pytest.approx(characterise.RUN_FIXED_S + 2 * 6 * per_transient)
    assert a21oi.cost(point) < a21oi.cost(point, extension=1)
    assert a21oi.devices == 6


# decks of the CI sample

@pytest.fixture(scope="module")
def sample(kit_spec):
    corner = kit_spec.corner("tt_025C_1v80")
    models = stored.build_models(kit_spec, corner, ["inv_8", "a21oi_1"], CASES / "netlists")
    return [(model, model.characteriser.runs(model.points())) for model in models]


def sample_decks(sample, workers):
    keys = run_keys([run for _, runs in sample for run in runs])
    pairs = list(zip(keys, [run for _, runs in sample for run in runs]))
    return pairs, plan_decks(pairs, workers)


def test_one_worker_gives_one_deck_for_each_cell(sample):
    # every kind of run of a cell shares the cell's deck header, so a cell needs only one model load
    _, decks = sample_decks(sample, workers=1)
    assert sorted(deck.name for deck in decks) == ["a21oi_1-tt_025C_1v80-0", "inv_8-tt_025C_1v80-0"]
    for deck in decks:
        kinds = {run.block.splitlines()[-1].split()[0] for _, run in deck.runs}
        assert kinds == {"meas", "let"}


@pytest.mark.parametrize("workers", [2, 8])
def test_sample_gets_at_most_one_deck_a_worker_for_each_cell(sample, workers):
    pairs, decks = sample_decks(sample, workers)
    # as many decks as workers, unless the cell's work would not pay for that many model loads
    for model, runs in sample:
        work = sum(run.cost for run in runs)
        expected = max(1, min(workers, int(work // MODEL_LOAD_S)))
        assert len([deck for deck in decks if deck.name.startswith(model.cell.name)]) == expected
    assert sorted(key for deck in decks for key, _ in deck.runs) == sorted(key for key, _ in pairs)
    for cell in ("inv_8", "a21oi_1"):
        costs = [deck.cost for deck in decks if deck.name.startswith(cell)]
        assert max(costs) - min(costs) < 0.05 * max(costs)


@pytest.mark.parametrize("name", ["a21oi_1", "fa_1"])
def test_every_run_sets_every_source_and_load(kit_spec, name):
    # alter leaves a value in place until a later run sets it again, so no run may skip one
    corner = kit_spec.corner("tt_025C_1v80")
    [model] = stored.build_models(kit_spec, corner, [name], CASES / "netlists")
    cell = model.cell
    wanted = ({f"@vin_{pin.lower()}[pwl]" for pin in cell.inputs}
              | {f"cload_{out.lower()}" for out in cell.outputs})
    for run in model.characteriser.runs(model.points()):
        first, *later = run.block.split("\ntran ")
        altered = re.findall(r"^alter (\S+) =", first, re.M)
        assert sorted(altered) == sorted(wanted), run.label
        # the second transient changes only the switching pin
        again = [name for part in later for name in re.findall(r"^alter (\S+) =", part, re.M)]
        assert len(again) <= 1 and set(again) <= wanted, run.label


# decks of a three-state cell

@pytest.fixture(scope="module")
def ebufn(kit_spec):
    corner = kit_spec.corner("tt_025C_1v80")
    [model] = stored.build_models(kit_spec, corner, ["ebufn_2"], CASES / "netlists")
    return model


@pytest.fixture(scope="module")
def inv_8(kit_spec):
    corner = kit_spec.corner("tt_025C_1v80")
    [model] = stored.build_models(kit_spec, corner, ["inv_8"], CASES / "netlists")
    return model


HOLD_LINES = ["Vhold_z hold_z 0 pwl(0 0 1n 0)", "Vctl_z ctl_z 0 pwl(0 0 1n 0)", "Shold_z z hold_z ctl_z 0 gapel_hold",
              ".model gapel_hold sw vt=0.5 vh=0.1 ron=1 roff=1e14"]


def event_of(model, label):
    [event] = [event for event in model.events if event.label() == label]
    return event


def transients(block):
    """The alter lines of each transient of a run block, by the vector or element that they set."""
    parts = re.split(r"^(?:tran .*|op)$", block, flags=re.M)
    assert len(parts) in (2, 3), f"a run block with {len(parts) - 1} analyses"
    out = []
    for part in parts[:-1]:
        # the lines after the last kept measure of edge a belong to edge b
        own = part.split("\nset keep_")[-1] if out else part
        lines = re.findall(r"^alter (\S+) = (.*)$", own, re.M)
        out.append({name: [float(word) for word in value.strip("[] ").split()] for name, value in lines})
    return out


def held(model, point, extension=0):
    """What each transient of a run sets, with the first transient's settings still in place in the second."""
    parts = transients(model.characteriser.run_block(point, extension))
    return [parts[0]] + [{**parts[0], **later} for later in parts[1:]], parts


def test_three_state_header_holds_the_output_through_a_switch(ebufn, inv_8):
    lines = ebufn.characteriser.deck_header().splitlines()
    for line in HOLD_LINES:
        assert lines.count(line) == 1, line

    other = inv_8.characteriser.deck_header()
    assert "hold" not in other.lower() and "ctl" not in other.lower()


def test_other_cells_keep_their_run_blocks(inv_8):
    # edge b of an inv_8 arc run changes the pin alone, as before three-state cells, so its cache keys stay
    [group] = inv_8.arc_groups
    point = group.published_points()[0]
    block = inv_8.characteriser.run_block(point)
    _, second = transients(block)
    assert list(second) == ["@vin_a[pwl]"]
    assert "hold" not in block and "ctl" not in block
    for run in inv_8.characteriser.runs(inv_8.points()):
        assert "hold" not in run.block and "ctl" not in run.block, run.label


def test_disable_run_holds_z_at_mid_rail(ebufn):
    [group] = ebufn.three_state_groups
    for label, level in (("TE_B_A0", 0.0), ("TE_B_A1", 1.8)):
        point = group.disable_point(event_of(ebufn, label), 0.1)
        times = ebufn.characteriser.times(point)
        block = ebufn.characteriser.run_block(point)
        assert block.count("\ntran ") == 1
        [setting] = transients(block)
        close = times["tstop"]
        assert setting["@vhold_z[pwl]"] == pytest.approx([0, 0.9, close, 0.9], rel=1e-6)
        assert setting["@vctl_z[pwl]"] == pytest.approx([0, 1, close, 1], rel=1e-6)
        assert setting["@vin_te_b[pwl]"] == pytest.approx([0, 0, times["t1"], 0, times["t1"] + times["ramp"], 1.8],
                                                          rel=1e-6)
        assert setting["@vin_a[pwl]"] == pytest.approx([0, level, close, level], rel=1e-6)
        # the current into the source before the edge, and the threshold at a tenth of it
        assert f"meas tran ihold_a find i(vhold_z) at={times['w0']:.6e}" in block
        assert "let ithreshold = 0.1*ihold_a" in block


def release_wave(times):
    release = times["w0"] - characterise.RELEASE_LEAD
    return [0, 1, release, 1, release + 1e-12, 0, times["tstop"], 0]


@pytest.mark.parametrize("label, rail", [("TE_B_A0", 1.8), ("TE_B_A1", 0.0)])
@pytest.mark.parametrize("kind", ["three_state", "capacitance"])
def test_enable_edge_starts_z_at_the_opposite_rail(ebufn, kind, label, rail):
    [group] = ebufn.three_state_groups
    event = event_of(ebufn, label)
    if kind == "three_state":
        point = group.point(event, 0.1, 0.005)
    else:
        [point] = [point for point in ebufn.capacitance if point.event == event]
    times = ebufn.characteriser.times(point)
    (first, second), (_, changed) = held(ebufn, point)
    close = times["tstop"]

    # the disable edge leaves Z to the cell, with the switch open
    assert first["@vctl_z[pwl]"] == pytest.approx([0, 0, close, 0], rel=1e-6)
    assert first["@vin_te_b[pwl]"][1] == 0.0 and first["@vin_te_b[pwl]"][-1] == pytest.approx(1.8)

    # the enable edge holds Z at the other rail, and opens the switch before the window
    assert second["@vin_te_b[pwl]"][1] == pytest.approx(1.8) and second["@vin_te_b[pwl]"][-1] == 0.0
    assert second["@vhold_z[pwl]"] == pytest.approx([0, rail, close, rail], rel=1e-6, abs=1e-12)
    assert second["@vctl_z[pwl]"] == pytest.approx(release_wave(times), rel=1e-6)
    assert "@vctl_z[pwl]" in changed
    opened = second["@vctl_z[pwl]"][4]
    assert 0 < opened < times["w0"] < times["t1"]
    assert times["w0"] - opened == pytest.approx(characterise.RELEASE_LEAD - 1e-12, rel=1e-6)


@pytest.mark.parametrize("kind", ["hidden", "capacitance", "history"])
def test_a_with_te_b_high_holds_z_at_ground_on_both_edges(ebufn, kind):
    event = event_of(ebufn, "A_TE_B1")
    if kind == "hidden":
        [group] = ebufn.hidden_groups
        point = group.published_points()[0]
    else:
        [point] = [point for point in getattr(ebufn, kind) if point.event == event]
    assert point.event == event
    times = ebufn.characteriser.times(point)
    settings, _ = held(ebufn, point)
    assert len(settings) == 2
    for setting in settings:
        assert setting["@vhold_z[pwl]"] == pytest.approx([0, 0, times["tstop"], 0], rel=1e-6)
        assert setting["@vctl_z[pwl]"] == pytest.approx([0, 1, times["tstop"], 1], rel=1e-6)
        assert setting["@vin_te_b[pwl]"] == pytest.approx([0, 1.8, times["tstop"], 1.8], rel=1e-6)


def test_a_with_te_b_low_leaves_z_to_the_cell(ebufn):
    [group] = ebufn.arc_groups
    point = group.published_points()[0]
    assert point.event == event_of(ebufn, "A_TE_B0")
    times = ebufn.characteriser.times(point)
    for setting in held(ebufn, point)[0]:
        assert setting["@vctl_z[pwl]"] == pytest.approx([0, 0, times["tstop"], 0], rel=1e-6)


@pytest.mark.parametrize("label", ["Z_A0TE_B1", "Z_A1TE_B1"])
def test_output_capacitance_run_ramps_the_hold_source(ebufn, label):
    [point] = [point for point in ebufn.capacitance if point.kind == "output_capacitance"
               and point.event.label() == label]
    assert point.output == "Z" and point.load == 0.0
    times = ebufn.characteriser.times(point)
    block = ebufn.characteriser.run_block(point)
    (first, second), (_, changed) = held(ebufn, point)
    t1, end, close = times["t1"], times["t1"] + times["ramp"], times["tstop"]
    assert times["ramp"] == pytest.approx(ebufn.characteriser.ramp(ebufn.characteriser.settings["capacitance_slew"]))

    assert first["@vhold_z[pwl]"] == pytest.approx([0, 0, t1, 0, end, 1.8, close, 1.8], rel=1e-6)
    assert second["@vhold_z[pwl]"] == pytest.approx([0, 1.8, t1, 1.8, end, 0, close, 0], rel=1e-6)
    assert list(changed) == ["@vhold_z[pwl]"]
    for setting in (first, second):
        assert setting["@vctl_z[pwl]"] == pytest.approx([0, 1, close, 1], rel=1e-6)
        assert setting["cload_z"] == [0.0]
        # the inputs hold the state in which Z is off
        a = 1.8 if label == "Z_A1TE_B1" else 0.0
        assert setting["@vin_a[pwl]"] == pytest.approx([0, a, close, a], rel=1e-6)
        assert setting["@vin_te_b[pwl]"] == pytest.approx([0, 1.8, close, 1.8], rel=1e-6)
    for edge in "ab":
        assert f"meas tran qout_{edge} integ i(vhold_z) from={times['w0']:.6e} to={times['w1']:.6e}" in block


def test_every_ebufn_2_run_sets_every_source_load_and_hold(ebufn):
    # alter leaves a value in place until a later run sets it again, so no run may skip one
    wanted = {"@vin_a[pwl]", "@vin_te_b[pwl]", "cload_z", "@vhold_z[pwl]", "@vctl_z[pwl]"}
    kinds = set()
    points = ebufn.points() + ebufn.history
    for point, run in zip(points, ebufn.characteriser.runs(points), strict=True):
        kinds.add(point.kind)
        first, *later = transients(run.block)
        assert set(first) == wanted, run.label
        # a later transient changes the switching pin, the hold and the switch control at most
        for changed in later:
            allowed = {"@vhold_z[pwl]", "@vctl_z[pwl]"}
            if point.kind != "output_capacitance":
                allowed.add(f"@vin_{point.event.pin.lower()}[pwl]")
            assert set(changed) <= allowed, run.label
    assert kinds == {"arc", "hidden", "three_state", "disable", "capacitance", "output_capacitance", "leakage",
                     "history"}


@pytest.mark.parametrize("label, level", [("TE_B_A0", 0.0), ("TE_B_A1", 1.8)])
def test_history_of_a_three_state_event(ebufn, label, level):
    # before the disable, an enable at t0 from the other rail; before the enable, a disable at t0
    # and then another driver taking Z to the other rail until just before the window
    event = event_of(ebufn, label)
    [point] = [point for point in ebufn.history if point.event == event]
    assert point.output == "Z"
    times = ebufn.characteriser.times(point)
    (first, second), _ = held(ebufn, point)
    close, rail = times["tstop"], 1.8 - level
    interval = ebufn.characteriser.settings["history_interval_ns"] * 1e-9

    assert first["@vin_te_b[pwl]"][:6] == pytest.approx([0, 1.8, times["t0"], 1.8, times["t0"] + times["ramp"], 0],
                                                        rel=1e-6)
    assert first["@vhold_z[pwl]"] == pytest.approx([0, rail, close, rail], rel=1e-6, abs=1e-12)
    release = times["t0"] - characterise.GUARD - characterise.RELEASE_LEAD
    assert first["@vctl_z[pwl]"] == pytest.approx([0, 1, release, 1, release + 1e-12, 0, close, 0], rel=1e-6)

    assert second["@vin_te_b[pwl]"][:6] == pytest.approx([0, 0, times["t0"], 0, times["t0"] + times["ramp"], 1.8],
                                                         rel=1e-6)
    take = times["t0"] + times["ramp"] + interval / 4
    release = times["w0"] - characterise.RELEASE_LEAD
    assert second["@vhold_z[pwl]"] == pytest.approx([0, rail, close, rail], rel=1e-6, abs=1e-12)
    assert second["@vctl_z[pwl]"] == pytest.approx([0, 0, take, 0, take + 1e-12, 1, release, 1, release + 1e-12, 0,
                                                    close, 0], rel=1e-6)
    assert times["t0"] + times["ramp"] < take < release < times["w0"] < times["t1"]


@pytest.mark.parametrize("edge", ["a", "b"])
def test_history_of_a_three_state_event_needs_its_start(ebufn, edge):
    event = event_of(ebufn, "TE_B_A1")
    [point] = [point for point in ebufn.history if point.event == event]
    raw = {key: 0.0 for key in characterise.HISTORY_KEYS}
    raw.update(vbefore_a=1.8, vbefore_b=0.0)
    settle_share = ebufn.characteriser.settings["settle_share"] * 1.8
    out = ebufn.characteriser.convert(point, dict(raw))
    assert out["level"] is True
    # just inside the settle share, and just past it
    raw[f"vbefore_{edge}"] += (-1 if edge == "a" else 1) * settle_share * 0.99
    ebufn.characteriser.convert(point, dict(raw))
    raw[f"vbefore_{edge}"] += (-1 if edge == "a" else 1) * settle_share * 0.02
    with pytest.raises(characterise.MeasurementError, match=f"before edge {edge}"):
        ebufn.characteriser.convert(point, dict(raw))
