import dataclasses
import re

import numpy as np
import pytest

from gapel import cells, characterise, flow
from gapel.characterise import Characteriser, MeasurementError
from gapel.pool import plan_decks, run_keys

from .conftest import CASES

INDEX = np.array([0.01, 0.02, 0.04, 0.08, 0.16])


# staggered training grid

def test_staggered_points():
    points = characterise.staggered(INDEX)
    half = np.sqrt(2)
    expected = [0.01 / half, np.sqrt(0.01 * 0.02), np.sqrt(0.02 * 0.04), np.sqrt(0.04 * 0.08),
                np.sqrt(0.08 * 0.16), 0.16 * half]
    np.testing.assert_allclose(points, expected, rtol=1e-12)


def test_staggered_on_uneven_index():
    index = np.array([0.5, 1.0, 4.0])
    np.testing.assert_allclose(characterise.staggered(index),
                               [0.5 / np.sqrt(2), np.sqrt(0.5), 2.0, 8.0], rtol=1e-12)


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
def test_off_grid_pairs_reach_last_intervals(lengths):
    slews = np.geomspace(0.01, 1.5, lengths[0])
    loads = np.geomspace(0.0005, 0.075, lengths[1])
    pairs = characterise.off_grid_pairs(slews, loads)
    located = []
    for slew, load in pairs:
        slew_interval, slew_share = third(slews, slew)
        load_interval, load_share = third(loads, load)
        assert slew_share == pytest.approx(1 / 3) and load_share == pytest.approx(1 / 3)
        located.append((slew_interval, load_interval))
    assert (len(slews) - 2, len(loads) - 2) in located
    assert (0, 0) in located
    assert len(set(located)) == len(located)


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
def test_windows_do_not_overlap(a21oi, slew, load):
    times = a21oi.schedule(slew, load)
    assert 0 < times["wa0"] < times["t1"]
    assert times["t1"] + times["ramp"] < times["wa1"]
    assert times["wa1"] <= times["wb0"] < times["t2"]
    assert times["t2"] + times["ramp"] < times["wb1"] <= times["tstop"]
    assert 0 < times["tmax"] <= 2e-12


def test_deck_carries_the_ramp(a21oi, kit_spec):
    events = cells.enumerate_events(a21oi.cell)
    event = next(e for e in events if e.pin == "A1" and e.kind == "arc")
    point = characterise.Point("arc", "a21oi_1", event, "Y", 0.1, 0.005)
    block = a21oi.run_block(point)
    times = a21oi.schedule(0.1, 0.005)
    t1, t2, ramp = times["t1"], times["t2"], 0.1e-9 / 0.6
    wave = [0, 0, t1, 0, t1 + ramp, 1.8, t2, 1.8, t2 + ramp, 0]
    assert "alter @vin_a1[pwl] = [ " + " ".join(f"{v:.6e}" for v in wave) + " ]" in block
    side = dict(event.side)
    for pin in ("A2", "B1"):
        level = 1.8 if side[pin] else 0.0
        assert f"alter @vin_{pin.lower()}[pwl] = [ 0.000000e+00 {level:.6e} 1.000000e-09 {level:.6e} ]" in block
    assert "alter cload_y = 5.000000e-15" in block


def test_deck_header_holds_no_run(a21oi):
    header = a21oi.deck_header()
    assert ".control" not in header and "tran" not in header
    assert header.startswith("* GAPEL deck: sky130_fd_sc_hd__a21oi_1 at tt_025C_1v80\n")


def test_run_cost_grows_with_steps(a21oi):
    events = cells.enumerate_events(a21oi.cell)
    event = next(e for e in events if e.pin == "A1" and e.kind == "arc")
    short = a21oi.cost(characterise.Point("arc", "a21oi_1", event, "Y", 0.01, 0.0005))
    long = a21oi.cost(characterise.Point("arc", "a21oi_1", event, "Y", 1.5, 0.075))
    assert 0 < short < long
    assert a21oi.devices == 6


# decks of the CI sample

@pytest.fixture(scope="module")
def sample(kit_spec):
    corner = kit_spec.corner("tt_025C_1v80")
    models = flow.build_models(kit_spec, corner, ["inv_8", "a21oi_1"], CASES / "netlists")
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
def test_sample_gets_one_deck_a_worker_for_each_cell(sample, workers):
    pairs, decks = sample_decks(sample, workers)
    assert len(decks) == 2 * workers
    assert sorted(key for deck in decks for key, _ in deck.runs) == sorted(key for key, _ in pairs)
    for cell in ("inv_8", "a21oi_1"):
        costs = [deck.cost for deck in decks if deck.name.startswith(cell)]
        assert max(costs) - min(costs) < 0.05 * max(costs)


@pytest.mark.parametrize("name", ["a21oi_1", "fa_1"])
def test_every_run_sets_every_source_and_load(kit_spec, name):
    # alter leaves a value in place until a later run sets it again, so no run may skip one
    corner = kit_spec.corner("tt_025C_1v80")
    [model] = flow.build_models(kit_spec, corner, [name], CASES / "netlists")
    cell = model.cell
    wanted = ({f"@vin_{pin.lower()}[pwl]" for pin in cell.inputs}
              | {f"cload_{out.lower()}" for out in cell.outputs})
    for run in model.characteriser.runs(model.points()):
        altered = re.findall(r"^alter (\S+) =", run.block, re.M)
        assert sorted(altered) == sorted(wanted), run.label


# netlist ports

SUBCKT = """* twin
.subckt unit__inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def test_netlist_ports(tmp_path):
    path = tmp_path / "unit__inv_1.spice"
    path.write_text(SUBCKT)
    assert characterise.netlist_ports(path, "unit__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_ports_of_twin():
    ports = characterise.netlist_ports(CASES / "netlists" / "sky130_fd_sc_hd__a21oi_1.spice",
                                       "sky130_fd_sc_hd__a21oi_1")
    assert ports == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        characterise.netlist_ports(tmp_path / "absent.spice", "unit__inv_1")


@pytest.mark.parametrize("old, new, message", [
    (".subckt unit__inv_1", ".subckt unit__inv_2", "no .subckt unit__inv_1"),
    (".ends\n", "", "has no .ends"),
])
def test_netlist_broken(tmp_path, old, new, message):
    path = tmp_path / "unit__inv_1.spice"
    path.write_text(SUBCKT.replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        characterise.netlist_ports(path, "unit__inv_1")


def test_netlist_without_devices(tmp_path):
    path = tmp_path / "unit__inv_1.spice"
    path.write_text(".subckt unit__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(MeasurementError, match="holds no device"):
        characterise.netlist_ports(path, "unit__inv_1")
