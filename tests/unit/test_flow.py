from types import SimpleNamespace

import numpy as np
import pytest

from gapel import cells, characterise, fit, flow, validate


# refinement steps

INDEX = np.array([0.01, 0.02, 0.04, 0.08, 0.16])


def test_quarter_steps_inside():
    np.testing.assert_allclose(flow.quarter_steps(INDEX, 0.04), [0.04 * 2 ** -0.25, 0.04 * 2 ** 0.25])


def test_quarter_steps_at_ends():
    np.testing.assert_allclose(flow.quarter_steps(INDEX, 0.01), [0.01 * 2 ** 0.25])
    np.testing.assert_allclose(flow.quarter_steps(INDEX, 0.16), [0.16 * 2 ** -0.25])


def test_quarter_steps_on_uneven_index():
    index = np.array([0.1, 0.3, 2.7])
    np.testing.assert_allclose(flow.quarter_steps(index, 0.3), [0.3 * 3 ** -0.25, 0.3 * 9 ** 0.25])


@pytest.mark.parametrize("value, low, high", [(0.013, 0.01, 0.02), (0.05, 0.04, 0.08), (0.12, 0.08, 0.16)])
def test_midpoint(value, low, high):
    assert flow.midpoint(INDEX, value) == pytest.approx(np.sqrt(low * high), rel=0, abs=0.5e-10)


def test_midpoint_of_a_small_load_reads_back_from_the_written_index():
    # 1.46310422 fF has more digits than the file's 10 decimals of a pF
    index = np.array([0.0010229165, 0.0020927163])
    value = flow.midpoint(index, 0.0014)
    assert value == float(f"{value:.10f}") == 0.0014631042


def test_midpoint_of_off_grid_points():
    for position, value in enumerate(characterise.off_grid(INDEX)):
        assert flow.midpoint(INDEX, value) == pytest.approx(np.sqrt(INDEX[position] * INDEX[position + 1]))


class SettleModel:
    def __init__(self, points, history=()):
        self._points = points
        self.history = list(history)

    def points(self):
        return self._points


def test_settle_doublings_are_counted_by_kind():
    event = cells.Event("A", (), (("Y", "negative_unate"),))
    points = [characterise.Point(kind, "inv_1", event, "Y", slew, 0.001)
              for kind in ("arc", "hidden") for slew in (0.01, 0.1, 1.0)]
    doublings = [0, 1, 2, 0, 0, 1]
    store = {point.key(): {"settle_doublings": count} for point, count in zip(points, doublings)}
    leakage = characterise.LeakagePoint("leakage", "inv_1", (("A", False),))
    store[leakage.key()] = {"leakage": 1.0}
    history = characterise.Point("history", "inv_1", event, "Y", 0.1, 0.001)
    store[history.key()] = {"settle_doublings": 1}
    counts = flow.settle_doublings([SettleModel(points + [leakage], [history])], store)
    assert counts == {"arc x2": 1, "arc x4": 1, "hidden x2": 1, "history x2": 1}


# a three-state disable arc that misses is left out alone

EBUF = cells.Cell("ebuf", "unit__ebuf", ["A", "TE_B"], ["Z"], {"Z": cells.parse_function("A")}, 1.0, True,
                  ("Z",), {"Z": cells.parse_function("TE_B")})


def three_state_model(full_name):
    [group] = fit.three_state_groups(EBUF, cells.enumerate_events(EBUF), INDEX, [0.0005, 0.005])
    return SimpleNamespace(cell=SimpleNamespace(full_name=full_name), three_state_groups=[group])


def miss(ratio, timing_type="three_state_disable", cell="unit__ebuf", table="cell_fall", when=""):
    load = float("nan") if timing_type == "three_state_disable" else 0.005
    return validate.Record(cell, "Z", "TE_B", table, "off_grid", 0.0333, load, 0.05 + 0.002 * ratio, 0.05, 0.002,
                           timing_type=timing_type, when=when)


@pytest.mark.parametrize("ratios", [(1.1, 1.5), (1.5, 1.1)])
def test_left_out_arc_takes_the_worst_disable_miss(ratios):
    models = [three_state_model("unit__ebuf"), three_state_model("unit__ebuf_other")]
    misses = [miss(ratio) for ratio in ratios]
    arcs = flow.left_out_arcs(models, misses)
    assert list(arcs) == [("unit__ebuf", "three_state_disable/TE_B->Z")]
    ratio, found = arcs[("unit__ebuf", "three_state_disable/TE_B->Z")]
    assert ratio == pytest.approx(1.5) and found == misses
    assert [model.three_state_groups[0].disable_kept for model in models] == [False, True]


@pytest.mark.parametrize("other", [miss(1.3, "three_state_enable"), miss(1.3, "", table="rise_power", when="A"),
                                   miss(1.3, "", table="cell_fall"), miss(1.3, cell="unit__ebuf_other")])
def test_other_misses_leave_no_arc_out(other):
    model = three_state_model("unit__ebuf")
    assert flow.left_out_arcs([model], [other]) == {}
    assert model.three_state_groups[0].disable_kept
