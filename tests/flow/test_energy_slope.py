"""inv_8 energy against load, from the written table, next to the split model's VDD^2/2."""

import pytest

CELL = "inv_8"
SLEW_POSITION = 4

# The slope is taken between the two largest loads, where the internal energy
# changes by well under 1 % of the load term. A 5 % band around +-VDD^2/2 then
# fails a factor of 2 (50 % or 100 % off) and a swapped edge (the other sign,
# 200 % off).
TOLERANCE = 0.05


@pytest.mark.parametrize("name, sign", [("rise_power", 1.0), ("fall_power", -1.0)])
def test_inverter_energy_slope(build, name, sign):
    table = build.table(CELL, "Y", "A", "internal_power", name)
    loads = table.index_2
    slew = table.index_1[SLEW_POSITION]
    low, high = table.values[SLEW_POSITION, -2], table.values[SLEW_POSITION, -1]
    slope = (high - low) / (loads[-1] - loads[-2])
    expected = sign * build.vdd ** 2 / 2

    print(f"\n{CELL} {name} at {slew:g} ns from {loads[-2]:g} to {loads[-1]:g} pF: slope {slope:.5f} "
          f"V^2 against {expected:+.5f} ({(slope - expected) / abs(expected) * 100:+.2f} %)")
    assert abs(slope - expected) <= TOLERANCE * abs(expected)
