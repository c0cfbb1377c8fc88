import math

import pytest

from spirx import retune

SPARAM = {"s11_guard_max_db": -11, "s11_bandwidth_pct": 13, "s12_drop_db": 12.5, "s22_max_db": -10.5,
          "s21_db": 12.4, "mu_min": 1.02}
SPREAD = {"s11_spread_max_db": -10.5, "s12_drop_spread_db": 10.5, "s21_spread_db": 12, "mu_spread_min": 1.01}
START = retune.Candidate(lg=10.8, cp=1.2, ct=21.0, rf=1.4, cg=24.0)


def found(drops=(10.5,) * 4, guards=(-11,) * 4):
    result = {}
    for corner, drop, guard in zip(retune.CORNERS, drops, guards):
        result[("sparam", corner)] = SPARAM | {"s11_guard_max_db": guard}
        result[("spread", corner)] = SPREAD | {"s12_drop_spread_db": drop}
    return result


@pytest.mark.parametrize("drops", [(11.0, 10.2, 10.8, 10.5), (10.5, 10.8, 10.2, 11.0)])
def test_margin_is_the_worst_corner_in_either_order(drops):
    margins = retune.margins(found(drops))
    assert margins["s12_drop_spread_db"] == pytest.approx(0.2)
    assert margins["s11_guard_max_db"] == pytest.approx(1.0)
    assert margins["s22_max_db"] == pytest.approx(0.5)
    assert margins["mu_spread_min"] == pytest.approx(0.1)
    assert retune.score(margins) == (10, pytest.approx(0.1), pytest.approx(0.1))


def test_a_row_that_misses_counts_apart():
    margins = retune.margins(found(guards=(-11, -9.5, -11, -11)))
    assert margins["s11_guard_max_db"] == pytest.approx(-0.5)
    assert retune.score(margins) == (9, pytest.approx(0.1), pytest.approx(-0.5))


def test_more_rows_met_outrank_a_larger_least_margin():
    wide = retune.margins(found(guards=(-12,) * 4)) | {"s11_bandwidth_pct": -3.0}
    narrow = retune.margins(found()) | {"s11_bandwidth_pct": -2.0, "s11_spread_max_db": -0.1}
    assert retune.score(wide) > retune.score(narrow)


def test_missing_corner_fails():
    result = {key: value for key, value in found().items() if key[1] != "ff_cold"}
    with pytest.raises(retune.RetuneError, match="ff_cold"):
        retune.margins(result)


def test_missing_figure_fails():
    result = found()
    result[("spread", "tt")] = {name: value for name, value in SPREAD.items() if name != "s21_spread_db"}
    with pytest.raises(retune.RetuneError, match="no s21_spread_db"):
        retune.margins(result)


def test_post_lines_are_read_and_a_garbled_one_fails():
    assert retune.figures_of("s22_max_db = -10.5\nnot a figure\nmu_min = 1.02", "case") == \
        {"s22_max_db": -10.5, "mu_min": 1.02}
    with pytest.raises(retune.RetuneError, match="not a number"):
        retune.figures_of("s21_db = twelve", "case")


def test_each_edit_must_match_one_line():
    cells = ("X1056 drain vdd_stage cap_cmim l=21u w=21u\n"
             "X934 xbuf_gate xbuf_drain vss rppd l=1.4u w=2u\n"
             "X528 xbuf_gate vss_buf cap_cmim l=24u w=23.4u\n")
    candidate = retune.Candidate(lg=10.5, cp=1.25, ct=20.0, rf=1.3, cg=27.0)
    text = cells
    for pattern, replacement in retune.edits(candidate)["cells.spice"]:
        text = retune.edit(text, pattern, replacement, "cells")
    assert "X1056 drain vdd_stage cap_cmim l=20u w=20u" in text
    assert "X934 xbuf_gate xbuf_drain vss rppd l=1.3u w=2u" in text
    assert "X528 xbuf_gate vss_buf cap_cmim l=27u w=23.4u" in text
    pattern, replacement = retune.edits(candidate)["cells.spice"][0]
    with pytest.raises(retune.RetuneError, match="2 lines match"):
        retune.edit(cells + cells, pattern, replacement, "cells")


def test_start_is_the_committed_design():
    start = retune.committed()
    assert start.lg > 5 and 0.5 < start.cp < 3
    assert 10 < start.ct < 40 and 0.5 < start.rf < 5 and 5 < start.cg < 75


def test_search_moves_towards_the_best_candidate():
    target = retune.Candidate(lg=10.5, cp=1.25, ct=22.0, rf=1.3, cg=26.0)

    def runner(candidate):
        distance = sum(abs(math.log(getattr(candidate, name) / getattr(target, name))) for name in
                       ("lg", "cp", "ct", "rf", "cg"))
        return {name: -distance for name in retune.LIMITS} | {name: 0.0 for name in retune.MU_FIGURES}

    best, results = retune.search(START, rounds=2, jobs=1, runner=runner)
    assert best.ct == pytest.approx(22.0)
    assert best.rf == pytest.approx(1.3)
    assert best.lg < START.lg
    assert len(results) > 243
