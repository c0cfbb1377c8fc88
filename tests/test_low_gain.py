import numpy
import pytest

from spirx import post, rf

STEP = 5e-12


def write_tone(path, amplitude):
    """A 2.44 GHz tone at rf_out whose amplitude follows amplitude(time), as the deck writes it."""
    time = numpy.arange(0, post.MODE_END + STEP, STEP)
    values = amplitude(time) * numpy.sin(2 * numpy.pi * post.CENTRE * time)
    with open(path, "w") as file:
        file.write("time v(rf_out)\n")
        numpy.savetxt(file, numpy.column_stack([time, values]))


def levels(high, low, tau):
    """High gain, then low gain from the first edge and high again from the second, each
    approached with time constant tau."""
    first, second = post.MODE_EDGES

    def amplitude(time):
        to_low = low + (high - low) * numpy.exp(-numpy.clip(time - first, 0, None) / tau)
        to_high = high + (low - high) * numpy.exp(-numpy.clip(time - second, 0, None) / tau)
        return numpy.where(time < first, high, numpy.where(time < second, to_low, to_high))
    return amplitude


@pytest.mark.parametrize("tau", [20e-9, 80e-9])
def test_mode_change_times_follow_the_envelope(tmp_path, tau):
    high, low = 0.1, 0.02
    write_tone(tmp_path / "mode_change.txt", levels(high, low, tau))
    figures = post.mode_change(tmp_path)
    # the output is within 0.5 dB of the low level once (high - low) exp(-t / tau) < 0.059 low
    expected = tau * numpy.log((high - low) / (low * (10 ** (post.SETTLE_DB / 20) - 1)))
    window = post.MODE_WINDOW
    assert figures["settle_to_low_us"] == pytest.approx(1e6 * expected, abs=1e6 * window)
    assert figures["mode_change_us"] >= figures["settle_to_low_us"]
    assert figures["level_to_high_db"] - figures["level_to_low_db"] == pytest.approx(rf.db20(high / low), abs=0.05)


def test_slow_envelope_gives_a_long_mode_change(tmp_path):
    write_tone(tmp_path / "mode_change.txt", levels(0.1, 0.02, 0.5e-6))
    assert post.mode_change(tmp_path)["mode_change_us"] > 1.0


def test_gain_step_from_both_modes(tmp_path):
    frequency = numpy.linspace(2.40e9, 2.48e9, 81)
    wide = numpy.logspace(8, numpy.log10(20e9), 40)

    def write(name, scale, v1, v2):
        data = numpy.column_stack([scale, numpy.real(v1), numpy.imag(v1), numpy.real(v2), numpy.imag(v2)])
        with open(tmp_path / name, "w") as file:
            file.write("frequency v(rf_in) v(rf_in) v(rf_out) v(rf_out)\n")
            numpy.savetxt(file, data)

    # a matched two-port: S21 of 14 dB in high gain and 1 dB in low gain, S11 of -20 dB
    def matched(scale, s21, s12=0.01):
        half = numpy.ones_like(scale) / 2
        return (half * (1 + 0.1), half * 10 ** (s21 / 20)), (half * s12, half * (1 + 0.1))
    write("low_gain_high_forward.txt", frequency, *matched(frequency, 14.0)[0])
    for prefix, scale in (("band", frequency), ("wide", wide)):
        forward, reverse = matched(scale, 1.0)
        write(f"low_gain_{prefix}_forward.txt", scale, *forward)
        write(f"low_gain_{prefix}_reverse.txt", scale, *reverse)
    figures = post.low_gain(tmp_path)
    assert figures["gain_step_db"] == pytest.approx(13.0, abs=1e-6)
    assert figures["s11_low_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["mu_low_min"] > 1
