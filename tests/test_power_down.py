import math

import pytest

from spirx import post


def settle_time(tau):
    """Time for 1 - exp(-t / tau) to reach 0.5 dB under its final value."""
    return tau * math.log(1 / (1 - 10 ** (-post.SETTLE_DB / 20)))


@pytest.mark.parametrize("first_tau, second_tau", [(100e-9, 120e-9), (100e-9, 100e-9), (150e-9, 100e-9)])
def test_wake_times_from_envelopes(ngspice, first_tau, second_tau):
    folder = ngspice("wake_envelope.sp", {"@TAU1@": f"{first_tau!r}", "@TAU2@": f"{second_tau!r}"})
    figures = post.wake_up(folder)
    first, second = settle_time(first_tau), settle_time(second_tau)
    assert figures["wake_first_us"] == pytest.approx(1e6 * first, abs=0.005)
    assert figures["wake_second_us"] == pytest.approx(1e6 * second, abs=0.005)
    assert figures["wake_up_us"] == pytest.approx(1e6 * max(first, second), abs=0.005)
    assert figures["wake_repeat_pct"] == pytest.approx(100 * abs(second - first) / first, abs=1.5)
    assert figures["gain_first_db"] == pytest.approx(figures["gain_second_db"], abs=0.02)


def test_cycles_out_of_order_fail(ngspice):
    folder = ngspice("wake_envelope.sp", {"@TAU1@": "100n", "@TAU2@": "100n"})
    (folder / "wake_up_edges.txt").write_text("rise fall\n1.5e-06 2.5e-06\n2e-07 1.2e-06\n")
    with pytest.raises(post.rf.MeasurementError, match="do not follow"):
        post.wake_up(folder)


def test_missing_cycle_fails(ngspice):
    folder = ngspice("wake_envelope.sp", {"@TAU1@": "100n", "@TAU2@": "100n"})
    (folder / "wake_up_edges.txt").write_text("rise fall\n2e-07 1.2e-06\n")
    with pytest.raises(post.rf.MeasurementError, match="two cycles"):
        post.wake_up(folder)


def test_run_cut_short_fails(ngspice):
    folder = ngspice("wake_envelope.sp", {"@TAU1@": "100n", "@TAU2@": "100n"})
    path = folder / "wake_up.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 9 // 10]) + "\n")
    with pytest.raises(post.rf.MeasurementError, match="outside the run"):
        post.wake_up(folder)
