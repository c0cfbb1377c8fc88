"""Figures of the spirx benches, read from the wrdata files that each deck leaves."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from . import rf
from .transformer import TransformerError, parse_value

BAND = (2.40e9, 2.48e9)
GUARD = (2.36e9, 2.52e9)  # the band with 40 MHz on each side for the match's parts and wiring
CENTRE = 2.44e9
TONE_PERIOD = 1 / CENTRE
CLOCK_PERIOD = 1 / 32e6

# spread bench: Lg and Cp each 3 % high or low, every ground bond at 0.4 or 0.6 nH
SPREAD_CASES = tuple(f"{lg}_{cp}_{bond}" for bond in ("short", "long") for lg in ("lg_high", "lg_low")
                     for cp in ("cp_high", "cp_low"))

# A resonant match whose reactance reaches R/3 at the edges has |S11| = -10 dB there,
# so its Q seen from the 50 ohm port is (2/3) f0 / BW.
MATCH_Q_FACTOR = 2 / 3

# compression bench: tone of 98 periods, gain over the last 24, ringdown 20 ns later
TONE_STOP = 98 * TONE_PERIOD
GAIN_WINDOW = (74 * TONE_PERIOD, TONE_STOP)
RINGDOWN_WINDOW = (TONE_STOP + 20e-9, TONE_STOP + 30e-9)
SMALL_DBM, LARGE_DBM = -45.0, -25.0
LOW_GAIN_DBM = (-30.0, -10.0)  # the low-gain mode up to BLE's largest input

# amplify bench: 305 tone periods and 4 clock periods, 125 ns, once the gate has settled
AMPLIFY_DBM = -40.0
AMPLIFY_WINDOW = (2.875e-6, 3.0e-6)
CLOCK_DELAY = 1e-6
SETTLE_DB = 0.5

# mode-change bench: -30 dBm in, low_gain up at 0.2 us and down at 1.4 us, windows of 12 tone periods
MODE_DBM = -30.0
MODE_EDGES = (0.2e-6, 1.4e-6)
MODE_END = 2.6e-6
MODE_WINDOW = 12 * TONE_PERIOD

# startup bench: the zero-state copy against the held copy over the whole run
STARTUP_END = 120e-6
ZERO_START_TOLERANCE = 0.02

# wake-up bench: gain over 60 tone periods, stepped by 10 ns, against the last window before enable falls
WAKE_WINDOW = 60 * TONE_PERIOD
WAKE_STEP = 10e-9

# two-tone bench: tones 20 MHz apart, products over 100 ns from 50 ns
TWO_TONES = (2.43e9, 2.45e9)
TWO_TONE_WINDOW = (50e-9, 150e-9)


def sparam(folder):
    return {**scattering(folder), **match(folder)}


def scattering(folder, prefix="sparam"):
    frequency, forward = rf.read_complex(folder / f"{prefix}_band_forward.txt", 2)
    reverse_frequency, reverse = rf.read_complex(folder / f"{prefix}_band_reverse.txt", 2)
    uncoupled_frequency, uncoupled = rf.read_complex(folder / f"{prefix}_band_uncoupled.txt", 2)
    for other in (reverse_frequency, uncoupled_frequency):
        if other.shape != frequency.shape or not numpy.allclose(other, frequency):
            raise rf.MeasurementError("band sweeps differ in frequency")
    network = rf.two_port(frequency, forward, reverse)
    reference = rf.two_port(frequency, forward, uncoupled)
    in_band = rf.band(frequency, *BAND)
    s11 = rf.db20(network.s[:, 0, 0])
    s21 = rf.db20(network.s[:, 1, 0])
    s12 = rf.db20(network.s[:, 0, 1])
    s22 = rf.db20(network.s[:, 1, 1])
    s12_uncoupled = rf.db20(reference.s[:, 0, 1])

    wide_frequency, wide_forward = rf.read_complex(folder / f"{prefix}_wide_forward.txt", 2)
    wide_reverse_frequency, wide_reverse = rf.read_complex(folder / f"{prefix}_wide_reverse.txt", 2)
    if wide_reverse_frequency.shape != wide_frequency.shape or not numpy.allclose(wide_reverse_frequency, wide_frequency):
        raise rf.MeasurementError("wide sweeps differ in frequency")
    wide = rf.two_port(wide_frequency, wide_forward, wide_reverse)
    mu = rf.mu_factor(wide)[rf.band(wide_frequency, 0.1e9, 20e9)]

    return {
        "s21_db": rf.value_at(frequency, s21, CENTRE),
        "s21_min_db": rf.worst_low(s21[in_band]),
        "s11_max_db": rf.worst_high(s11[in_band]),
        "s12_max_db": rf.worst_high(s12[in_band]),
        "s22_max_db": rf.worst_high(s22[in_band]),
        "s12_drop_db": rf.worst_low((s12_uncoupled - s12)[in_band]),
        "mu_min": rf.worst_low(mu),
    }


def spread(folder):
    """Worst of each figure over the spread cases, and the case that gave it."""
    cases = {case: scattering(folder, f"spread_{case}") for case in SPREAD_CASES}
    figures = {}
    for name, figure, worst in (("s11_spread_max_db", "s11_max_db", max), ("s12_drop_spread_db", "s12_drop_db", min),
                                ("s21_spread_db", "s21_db", min), ("mu_spread_min", "mu_min", min)):
        case = worst(cases, key=lambda case: cases[case][figure])
        figures[name] = cases[case][figure]
        figures[f"{name}_case"] = SPREAD_CASES.index(case) + 1
    return figures


def match(folder):
    frequency, (v1, _) = rf.read_complex(folder / "sparam_match_forward.txt", 2)
    s11 = rf.db20(2 * v1 - 1)
    low, high = rf.crossing_band(frequency, s11, -10.0, CENTRE)
    figures = {
        "s11_guard_max_db": rf.worst_high(s11[rf.band(frequency, *GUARD)]),
        "s11_band_low_ghz": low / 1e9,
        "s11_band_high_ghz": high / 1e9,
        "s11_bandwidth_pct": 100 * (high - low) / CENTRE,
    }
    if high > low:
        figures["loaded_q"] = MATCH_Q_FACTOR * CENTRE / (high - low)
    return figures


def low_gain(folder):
    """Both modes' S21 at 2.44 GHz, and the low-gain mode's match, isolation and stability."""
    frequency, high = rf.read_complex(folder / "low_gain_high_forward.txt", 2)
    band_frequency, forward = rf.read_complex(folder / "low_gain_band_forward.txt", 2)
    _, reverse = rf.read_complex(folder / "low_gain_band_reverse.txt", 2)
    wide_frequency, wide_forward = rf.read_complex(folder / "low_gain_wide_forward.txt", 2)
    _, wide_reverse = rf.read_complex(folder / "low_gain_wide_reverse.txt", 2)
    if frequency.shape != band_frequency.shape or not numpy.allclose(frequency, band_frequency):
        raise rf.MeasurementError("the two modes' sweeps differ in frequency")
    high_s21 = rf.value_at(frequency, rf.db20(2 * high[1]), CENTRE)
    network = rf.two_port(band_frequency, forward, reverse)
    wide = rf.two_port(wide_frequency, wide_forward, wide_reverse)
    in_band = rf.band(band_frequency, *BAND)
    low_s21 = rf.value_at(band_frequency, rf.db20(network.s[:, 1, 0]), CENTRE)
    return {
        "s21_high_db": high_s21,
        "s21_low_db": low_s21,
        "gain_step_db": high_s21 - low_s21,
        "s11_low_max_db": rf.worst_high(rf.db20(network.s[:, 0, 0])[in_band]),
        "s22_low_max_db": rf.worst_high(rf.db20(network.s[:, 1, 1])[in_band]),
        "s12_low_max_db": rf.worst_high(rf.db20(network.s[:, 0, 1])[in_band]),
        "mu_low_min": rf.worst_low(rf.mu_factor(wide)[rf.band(wide_frequency, 0.1e9, 20e9)]),
    }


def noise(folder):
    frequency, (inoise,) = rf.read_real(folder / "noise_band.txt", 1)
    figure = rf.noise_figure_db(inoise)
    return {
        "nf_max_db": rf.worst_high(figure[rf.band(frequency, *BAND)]),
        "nf_db": rf.value_at(frequency, figure, CENTRE),
    }


def compression(folder, prefix="compression", levels=(SMALL_DBM, LARGE_DBM)):
    gains = {}
    for name, dbm in zip(("small", "large"), levels):
        time, (output,) = rf.read_real(folder / f"{prefix}_{name}.txt", 1)
        amplitude = rf.tone_amplitude(time, output, CENTRE, *GAIN_WINDOW)
        gains[name] = rf.db20(2 * amplitude / rf.available_power_emf(dbm))
        if name == "large":
            ringdown = rf.peak_to_peak(time, output, *RINGDOWN_WINDOW)
    return {
        "gain_small_db": float(gains["small"]),
        "gain_change_db": float(gains["large"] - gains["small"]),
        "ringdown_mv": 1e3 * ringdown,
    }


def compression_low(folder):
    figures = compression(folder, "compression_low", LOW_GAIN_DBM)
    return {"gain_small_low_db": figures["gain_small_db"], "gain_change_low_db": figures["gain_change_db"],
            "ringdown_low_mv": figures["ringdown_mv"]}


def mode_change(folder):
    """Time from each low_gain edge until the output tone stays within SETTLE_DB of its level at
    the next edge."""
    time, (output,) = rf.read_real(folder / "mode_change.txt", 1)
    figures = {}
    for name, edge, end in (("to_low", MODE_EDGES[0], MODE_EDGES[1]), ("to_high", MODE_EDGES[1], MODE_END)):
        final = (end - MODE_WINDOW, end)
        settled = rf.settling_time(time, output, CENTRE, final, MODE_WINDOW, SETTLE_DB, start=edge)
        figures[f"settle_{name}_us"] = 1e6 * (settled - edge)
        level = rf.tone_amplitude(time, output, CENTRE, *final)
        figures[f"level_{name}_db"] = float(rf.db20(2 * level / rf.available_power_emf(MODE_DBM)))
    figures["mode_change_us"] = max(figures["settle_to_low_us"], figures["settle_to_high_us"])
    return figures


def amplify(folder):
    time, (output, core_supply, aggressor_current) = rf.read_real(folder / "amplify.txt", 3)
    amplitude = rf.tone_amplitude(time, output, CENTRE, *AMPLIFY_WINDOW)
    charge = rf.mean_over(time, aggressor_current, *AMPLIFY_WINDOW) * CLOCK_PERIOD
    figures = {
        "gain_db": float(rf.db20(2 * amplitude / rf.available_power_emf(AMPLIFY_DBM))),
        "vdd_ripple_mv": 1e3 * rf.peak_to_peak(time, core_supply, *AMPLIFY_WINDOW),
        "burst_mv": 1e3 * rf.residual_peak_to_peak(time, output, CENTRE, *AMPLIFY_WINDOW),
        "aggressor_charge_pc": 1e12 * charge,
        "aggressor_cap_pf": 1e12 * charge / rf.mean_over(time, core_supply, *AMPLIFY_WINDOW),
        "aggressor_peak_ma": 1e3 * float(numpy.max(aggressor_current[rf.window(time, *AMPLIFY_WINDOW)])),
    }

    # bursts per clock edge, each over the half period that follows it
    rising = CLOCK_DELAY + CLOCK_PERIOD * numpy.arange(math.ceil((AMPLIFY_WINDOW[1] - CLOCK_DELAY) / CLOCK_PERIOD) + 1)
    for name, edges in (("burst_rise_mv", rising), ("burst_fall_mv", rising + CLOCK_PERIOD / 2)):
        figures[name] = 1e3 * rf.burst_after_edges(time, output, CENTRE, *AMPLIFY_WINDOW, edges, CLOCK_PERIOD / 2)

    # A tone that starts after the supply ramp would time its own arrival, not the bias, so
    # the settling time is printed only for a run whose tone starts with the ramp at t = 0.
    if tone_start() == 0:
        # 125 ns windows stepped by a clock period hold 305 tone periods and 4 clock periods wherever they start
        settle = rf.settling_time(time, output, CENTRE, AMPLIFY_WINDOW, CLOCK_PERIOD, SETTLE_DB)
        figures["gain_settle_us"] = 1e6 * settle
    return figures


def startup(folder):
    time, (held, zero) = rf.read_real(folder / "startup_zero.txt", 2)
    return {"zero_start_us": 1e6 * rf.time_within(time, held, zero, ZERO_START_TOLERANCE, STARTUP_END)}


def two_tone(folder):
    time, (output,) = rf.read_real(folder / "two_tone.txt", 1)
    return rf.two_tone_intercept(time, output, TWO_TONES, *TWO_TONE_WINDOW, two_tone_level(folder))


def two_tone_level(folder):
    """Available power of each tone in dBm, as the deck wrote it."""
    path = folder / "two_tone_level.txt"
    header, data = rf.read_wrdata(path, 1)
    if header != ["tone_dbm"] or data.shape != (1, 1):
        raise rf.MeasurementError(f"{path}: expected the line tone_dbm and one value")
    return float(data[0, 0])


def wake_up(folder):
    time, (output,) = rf.read_real(folder / "wake_up.txt", 1)
    (first_rise, first_fall), (second_rise, second_fall) = wake_edges(folder)
    first = wake_time(time, output, first_rise, first_fall)
    second = wake_time(time, output, second_rise, second_fall)
    return {
        "wake_first_us": 1e6 * first,
        "wake_second_us": 1e6 * second,
        "wake_up_us": 1e6 * max(first, second),
        "wake_repeat_pct": 100 * abs(second - first) / first,
        "gain_first_db": settled_gain_db(time, output, first_fall),
        "gain_second_db": settled_gain_db(time, output, second_fall),
    }


def wake_edges(folder):
    """Times of enable's rising edge and of the end of its high phase, for both cycles."""
    path = folder / "wake_up_edges.txt"
    header, data = rf.read_wrdata(path, 2)
    if header != ["rise", "fall"] or data.shape != (2, 2):
        raise rf.MeasurementError(f"{path}: expected the line rise fall and two cycles")
    (first_rise, first_fall), (second_rise, second_fall) = data
    if not 0 < first_rise < first_fall <= second_rise < second_fall:
        raise rf.MeasurementError(f"{path}: the cycles do not follow one another")
    return [(float(first_rise), float(first_fall)), (float(second_rise), float(second_fall))]


def wake_time(time, output, rise, fall):
    """Time from enable's rising edge until the tone at the output stays within SETTLE_DB of its
    amplitude in the last window before fall."""
    settled = rf.settling_time(time, output, CENTRE, (fall - WAKE_WINDOW, fall), WAKE_STEP, SETTLE_DB, start=rise)
    return settled - rise


def settled_gain_db(time, output, fall):
    amplitude = rf.tone_amplitude(time, output, CENTRE, fall - WAKE_WINDOW, fall)
    return float(rf.db20(2 * amplitude / rf.available_power_emf(AMPLIFY_DBM)))


def tone_start():
    """The amplify bench's tone_start in seconds where the run sets it, or None for the deck's own."""
    text = os.environ.get("SIGNOFF_TONE_START", "").strip()
    if not text:
        return None
    try:
        return parse_value(text)
    except TransformerError:
        raise rf.MeasurementError(f"tone_start = {text} is not a number") from None


BENCHES = {"sparam": sparam, "noise": noise, "compression": compression, "amplify": amplify, "startup": startup,
           "two_tone": two_tone, "spread": spread, "low_gain": low_gain,
           "compression_low": compression_low, "mode_change": mode_change, "wake_up": wake_up}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except rf.MeasurementError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
