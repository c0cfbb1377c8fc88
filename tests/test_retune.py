import math

import pytest

from spirx import retune

SPARAM = "s11_guard_max_db={guard}, s11_bandwidth_pct=13, s12_drop_db=12.5, mu_min=1.02"
SPREAD = "s11_spread_max_db=-10.5, s12_drop_spread_db={drop}, s21_spread_db=12, mu_spread_min=1.01"


def printed(drops, guards):
    lines = []
    for corner, drop, guard in zip(retune.CORNERS, drops, guards):
        lines.append(f"sparam {corner} cp=1.3e-12 lg=9.9e-09: " + SPARAM.format(guard=guard))
        lines.append(f"spread {corner} cp=1.3e-12 lg=9.9e-09: " + SPREAD.format(drop=drop))
    lines.append("row s21, met: 12 dB (at least 11) at ss_cold cp=1.3e-12 lg=9.9e-09")
    return "\n".join(lines)


@pytest.mark.parametrize("drops", [(11.0, 10.2, 10.8, 10.5), (10.5, 10.8, 10.2, 11.0)])
def test_margin_is_the_worst_corner_in_either_order(drops):
    found = retune.margins(retune.figures_of(printed(drops, (-11, -11, -11, -11))))
    assert found["s12_drop_spread_db"] == pytest.approx(0.2)
    assert found["s11_guard_max_db"] == pytest.approx(1.0)
    assert found["s11_bandwidth_pct"] == pytest.approx(1.0)
    assert found["mu_spread_min"] == pytest.approx(0.1)
    assert retune.score(found) == pytest.approx(0.2)


def test_a_figure_under_its_floor_gives_a_negative_margin():
    found = retune.margins(retune.figures_of(printed((10.5,) * 4, (-11, -9.5, -11, -11))))
    assert found["s11_guard_max_db"] == pytest.approx(-0.5)
    assert retune.score(found) == pytest.approx(-0.5)


def test_missing_corner_fails():
    text = "\n".join(line for line in printed((10.5,) * 4, (-11,) * 4).splitlines() if "ff_cold" not in line)
    with pytest.raises(retune.RetuneError, match="ff_cold"):
        retune.margins(retune.figures_of(text))


def test_garbled_figure_fails():
    text = printed((10.5,) * 4, (-11,) * 4).replace("s21_spread_db=12", "s21_spread_db=twelve")
    with pytest.raises(retune.RetuneError, match="not a number"):
        retune.figures_of(text)


def test_missing_figure_fails():
    text = printed((10.5,) * 4, (-11,) * 4).replace(", s21_spread_db=12", "")
    with pytest.raises(retune.RetuneError, match="no s21_spread_db"):
        retune.margins(retune.figures_of(text))


def test_search_moves_towards_the_best_candidate(tmp_path):
    def runner(candidate, out, corners):
        distance = abs(math.log(candidate.lg / 10e-9)) + abs(math.log(candidate.cp / 1.2e-12))
        return {name: -distance for name in retune.LIMITS} | {name: 0.0 for name in retune.MU_FIGURES}

    best, results = retune.search(tmp_path, retune.Candidate(9.5e-9, 1.3e-12), rounds=2, jobs=1, runner=runner)
    assert best.lg == pytest.approx(9.5e-9 * 1.04 * 1.01, rel=1e-9)
    assert abs(best.cp / 1.2e-12 - 1) < 0.04
    assert len(results) > 25
