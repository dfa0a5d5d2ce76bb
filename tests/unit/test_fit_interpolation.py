"""The fits are interpolations too: off the grid in both axes and in the last interval."""

import numpy as np
import pytest

from gapel import fit
from gapel.characterise import staggered


def surface(slew, load):
    # smooth in log slew and log load, with all corners different
    return 0.02 + 0.3 * slew + 1.7 * load + 0.9 * slew * load + 0.01 * np.log(slew) ** 2


SLEWS = np.geomspace(0.01, 1.5, 10)
LOADS = np.geomspace(0.0005, 0.075, 9)


def test_corners_all_differ():
    train_s, train_l = staggered(SLEWS), staggered(LOADS)
    corners = [surface(s, l) for s in (train_s[0], train_s[-1]) for l in (train_l[0], train_l[-1])]
    assert len(set(np.round(corners, 12))) == 4


@pytest.mark.parametrize("where", ["both_axes", "last_slew", "last_load", "last_both"])
def test_surface_off_grid(where):
    train_s, train_l = staggered(SLEWS), staggered(LOADS)
    values = surface(train_s[:, None], train_l[None, :])
    points = {
        "both_axes": (SLEWS[3] + (SLEWS[4] - SLEWS[3]) / 3, LOADS[2] + (LOADS[3] - LOADS[2]) / 3),
        "last_slew": (SLEWS[-2] + (SLEWS[-1] - SLEWS[-2]) / 3, LOADS[4]),
        "last_load": (SLEWS[4], LOADS[-2] + (LOADS[-1] - LOADS[-2]) / 3),
        "last_both": (SLEWS[-2] + (SLEWS[-1] - SLEWS[-2]) / 3, LOADS[-2] + (LOADS[-1] - LOADS[-2]) / 3),
    }
    slew, load = points[where]
    got = fit.fit_surface(train_s, train_l, values, [slew], [load])[0, 0]
    assert got == pytest.approx(surface(slew, load), rel=2e-3)


# listed miss, on signoff/pending as plan:fit:log_axis_far_corner
@pytest.mark.xfail(strict=True, reason="0.24 % at the far corner against a 0.2 % bound; see signoff/pending")
def test_surface_published_points():
    train_s, train_l = staggered(SLEWS), staggered(LOADS)
    values = surface(train_s[:, None], train_l[None, :])
    got = fit.fit_surface(train_s, train_l, values, SLEWS, LOADS)
    assert np.allclose(got, surface(SLEWS[:, None], LOADS[None, :]), rtol=2e-3)


def test_surface_rejects_bad_training():
    train_s, train_l = staggered(SLEWS), staggered(LOADS)
    values = surface(train_s[:, None], train_l[None, :])
    with pytest.raises(fit.FitError):
        fit.fit_surface(train_s, train_l, values[:, :-1], SLEWS, LOADS)
    values[2, 3] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_surface(train_s, train_l, values, SLEWS, LOADS)


def test_curve_off_grid_and_last_interval():
    train = staggered(SLEWS)
    values = 0.01 + 0.2 * train + 0.004 * np.log(train) ** 2
    for slew in (SLEWS[2] + (SLEWS[3] - SLEWS[2]) / 3, SLEWS[-2] + (SLEWS[-1] - SLEWS[-2]) / 3):
        expected = 0.01 + 0.2 * slew + 0.004 * np.log(slew) ** 2
        assert fit.fit_curve(train, values, [slew])[0] == pytest.approx(expected, rel=2e-3)
