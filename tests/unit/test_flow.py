import numpy as np
import pytest

from gapel import cells, characterise, flow
from gapel.flow import classify

VDD = 1.8
C_IN = 0.002                    # pF
RETURN = C_IN * VDD ** 2        # 6.48 fJ, in pJ


# reasons of negative entries, in library units (pJ, pF)

@pytest.mark.parametrize("entry, supply, load, rises, reason", [
    # positive entries need no reason
    (0.0011, -0.0020, 0.005, False, ""),
    (0.0, -0.0020, 0.005, False, ""),
    # falling output whose supply energy is not negative
    (-0.0035, 0.0009, 0.005, False, "split"),
    (-0.0040, 0.0, 0.005, False, "split"),
    # charge back into VPWR, within C_in*VDD^2
    (-0.0021, -0.5 * RETURN, 0.005, False, "gate return"),
    (-0.0013, 0.005 * VDD ** 2 - 0.3 * RETURN, 0.005, True, "gate return"),
    (-0.0009, -0.9 * RETURN, 0.0, False, "gate return"),
    # more returned than the gate can hold
    (-0.0070, -1.5 * RETURN, 0.005, False, "none"),
    (-0.0030, 0.005 * VDD ** 2 - 2.0 * RETURN, 0.005, True, "none"),
    # a rising output cannot borrow the split
    (-0.0002, 0.005 * VDD ** 2 + 0.0004, 0.005, True, "none"),
])
def test_classify(entry, supply, load, rises, reason):
    assert classify(entry, supply, load, VDD, rises, C_IN) == reason


def test_classify_gate_return_edge():
    assert classify(-0.001, -RETURN, 0.0, VDD, False, C_IN) == "gate return"
    assert classify(-0.001, -RETURN * 1.001, 0.0, VDD, False, C_IN) == "none"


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
    def __init__(self, points):
        self._points = points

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
    counts = flow.settle_doublings([SettleModel(points + [leakage])], store)
    assert counts == {"arc x2": 1, "arc x4": 1, "hidden x2": 1}
