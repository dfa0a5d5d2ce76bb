"""A quiet tail integrates smoothly, so the settle rule can judge it."""

from pathlib import Path

from gapel import characterise, stored
from gapel import spec as spec_module
from gapel.characterise import Point, staggered
from gapel.pool import Pool

ROOT = Path(__file__).resolve().parents[2]


def fa_1_point(spec, build):
    # fa_1's SUM from A with B and CIN low, at training point (0.0073 ns, 19.6 fF) of a 9 by 8 grid
    slew = float(staggered(spec_module.geometric(0.01, 1.5, 9))[0])
    load = float(staggered(spec_module.geometric(0.0005, 0.15, 8))[5])
    [model] = stored.build_models(spec, spec.corner("tt_025C_1v80"), ["fa_1"], ROOT / "tests/cases/netlists", build)
    event = next(e for e in model.events if e.label() == "A_B0CIN0")
    return model.characteriser, Point("arc", "fa_1", event, "SUM", slew, load)


def quarters(characteriser, point, raw, edge):
    vdd = characteriser.corner.vdd
    return [-vdd * (raw[f"qpwr_{part}_{edge}"] + raw[f"qpb_{part}_{edge}"]) for part in ("third", "last")]


def test_fa_1_tail_settles(tmp_path, pool_workers):
    # under the trapezoidal rule the VPB current rang in the long steps of this tail, and the run
    # never settled
    spec = spec_module.load(ROOT / "tests/cases/spec.toml")
    characteriser, point = fa_1_point(spec, tmp_path)
    store = {}
    characterise.measure(Pool(tmp_path, workers=pool_workers), {"fa_1": characteriser}, [point], store)
    assert store[point.key()]["settle_doublings"] <= 2


def test_fa_1_tail_quarters_shrink_without_changing_sign(tmp_path, pool_workers):
    # at four doublings, edge b's last two quarters took 0.040 fJ and -0.014 fJ under the
    # trapezoidal rule
    spec = spec_module.load(ROOT / "tests/cases/spec.toml")
    characteriser, point = fa_1_point(spec, tmp_path)
    [raw] = Pool(tmp_path, workers=pool_workers).run(characteriser.runs([point], [4]))
    for edge in ("a", "b"):
        third, last = quarters(characteriser, point, raw, edge)
        assert third * last >= 0 and abs(last) <= abs(third) + 0.01e-15, (edge, third, last)
