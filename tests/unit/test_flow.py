import numpy as np
import pytest

from gapel import cells, characterise, flow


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
    assert flow.midpoint(INDEX, value) == pytest.approx(np.sqrt(low * high), rel=1e-12)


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
