import math

import numpy
import pytest

from spirx import post, rf

FREQUENCY = numpy.linspace(2.40e9, 2.48e9, 5)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def constant_two_port(s11, s21, s12, s22, frequency=FREQUENCY):
    forward = ((1 + s11) / 2 * numpy.ones(len(frequency)), s21 / 2 * numpy.ones(len(frequency)))
    reverse = (s12 / 2 * numpy.ones(len(frequency)), (1 + s22) / 2 * numpy.ones(len(frequency)))
    return rf.two_port(frequency, forward, reverse)


# TWO-PORTS

def test_matched_pad_mu_is_one_over_gain():
    loss = 10 ** (-3.0103 / 20)
    network = constant_two_port(0, loss, loss, 0)
    assert rf.db20(network.s[0, 1, 0]) == pytest.approx(-3.0103, abs=1e-4)
    assert rf.mu_factor(network) == pytest.approx(2.0, rel=1e-4)


def test_unilateral_mu():
    network = constant_two_port(0.5, 2.0, 0.0, 0.25)
    assert rf.mu_factor(network) == pytest.approx(1 / 0.25)


def test_mu_below_one_for_loop_gain_over_one():
    network = constant_two_port(0, 2.5, 0.5, 0)
    assert rf.mu_factor(network) == pytest.approx(0.8)


def test_two_port_reads_each_port_voltage():
    frequency = numpy.array([1e9])
    network = rf.two_port(frequency, (numpy.array([0.3]), numpy.array([-0.4j])), (numpy.array([0.1]), numpy.array([0.6])))
    assert network.s[0, 0, 0] == pytest.approx(-0.4)
    assert network.s[0, 1, 0] == pytest.approx(-0.8j)
    assert network.s[0, 0, 1] == pytest.approx(0.2)
    assert network.s[0, 1, 1] == pytest.approx(0.2)


# PICKING

@pytest.mark.parametrize("values", [[-12.0, -8.0], [-8.0, -12.0]])
def test_worst_high_either_order(values):
    assert rf.worst_high(values) == -8.0


@pytest.mark.parametrize("values", [[14.0, 11.5], [11.5, 14.0]])
def test_worst_low_either_order(values):
    assert rf.worst_low(values) == 11.5


def test_band_must_be_covered():
    with pytest.raises(rf.MeasurementError):
        rf.band(numpy.array([2.41e9, 2.47e9]), 2.40e9, 2.48e9)


@pytest.mark.parametrize("rising", [True, False])
def test_sparam_picks_worst_s11_in_either_order(tmp_path, rising):
    frequency = FREQUENCY
    s11 = numpy.linspace(0.1, 0.3, len(frequency))
    if not rising:
        s11 = s11[::-1]
    v1 = (1 + s11) / 2
    v2 = numpy.full(len(frequency), 2.0)
    header = ["frequency", "v(rf_in)", "v(rf_in)", "v(rf_out)", "v(rf_out)"]
    for name, first, second in (("band_forward", v1, v2), ("band_reverse", numpy.full(len(frequency), 0.005), numpy.full(len(frequency), 0.55)),
                                ("band_uncoupled", numpy.full(len(frequency), 0.05), numpy.full(len(frequency), 0.5))):
        write(tmp_path / f"sparam_{name}.txt", header, [(f, a.real, 0.0, b.real, 0.0) for f, a, b in zip(frequency, first, second)])
    wide = numpy.geomspace(0.1e9, 20e9, 9)
    write(tmp_path / "sparam_wide_forward.txt", header, [(f, 0.5, 0.0, 2.0, 0.0) for f in wide])
    write(tmp_path / "sparam_wide_reverse.txt", header, [(f, 0.005, 0.0, 0.5, 0.0) for f in wide])
    figures = post.scattering(tmp_path)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3))
    assert figures["s21_db"] == pytest.approx(20 * math.log10(4.0))
    assert figures["s12_max_db"] == pytest.approx(-40.0)
    assert figures["s12_drop_db"] == pytest.approx(20.0)
    assert figures["s22_max_db"] == pytest.approx(-20.0)
    assert figures["mu_min"] == pytest.approx(1 / 0.04)


def series_resonance(path, q, centre=2.44e9):
    """Forward sweep of a series RLC of 50 ohm at the port, Q = w L / 50."""
    frequency = numpy.linspace(1.9e9, 3.0e9, 441)
    inductance = q * 50 / (2 * math.pi * centre)
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    impedance = 50 + 1j * (2 * math.pi * frequency * inductance - 1 / (2 * math.pi * frequency * capacitance))
    v1 = (1 + (impedance - 50) / (impedance + 50)) / 2
    header = ["frequency", "v(rf_in)", "v(rf_in)", "v(rf_out)", "v(rf_out)"]
    write(path / "sparam_match_forward.txt", header, [(f, v.real, v.imag, 0.0, 0.0) for f, v in zip(frequency, v1)])


@pytest.mark.parametrize("q", [3.0, 6.0, 8.6])
def test_match_bandwidth_of_series_resonance(tmp_path, q):
    series_resonance(tmp_path, q)
    figures = post.match(tmp_path)
    assert figures["loaded_q"] == pytest.approx(q, rel=2e-3)
    assert figures["s11_bandwidth_pct"] == pytest.approx(100 * 2 / 3 / q, rel=2e-3)
    assert figures["s11_band_low_ghz"] < 2.44 < figures["s11_band_high_ghz"]


@pytest.mark.parametrize("centre, worst_edge", [(2.40e9, 2.52e9), (2.48e9, 2.36e9), (2.44e9, 2.36e9)])
def test_match_guard_takes_the_worse_edge(tmp_path, centre, worst_edge):
    q = 3.0
    series_resonance(tmp_path, q, centre)
    reactance = 50 * q * (worst_edge / centre - centre / worst_edge)
    expected = 20 * math.log10(abs(reactance) / math.hypot(reactance, 100))
    assert post.match(tmp_path)["s11_guard_max_db"] == pytest.approx(expected, abs=1e-6)


def test_match_guard_needs_its_edges(tmp_path):
    series_resonance(tmp_path, 3.0)
    path = tmp_path / "sparam_match_forward.txt"
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 2.5e9 or float(line.split()[0]) > 2.53e9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(rf.MeasurementError, match="do not reach"):
        post.match(tmp_path)


def test_match_bandwidth_needs_a_band(tmp_path):
    series_resonance(tmp_path, 0.5)
    with pytest.raises(rf.MeasurementError, match="end of the sweep"):
        post.match(tmp_path)
    series_resonance(tmp_path, 6.0, centre=2.9e9)
    figures = post.match(tmp_path)
    assert figures["s11_bandwidth_pct"] == 0.0
    assert "loaded_q" not in figures


# NOISE

def test_noise_figure_of_source_noise_alone_is_3_db():
    density = math.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_rejects_negative_density():
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db([-1e-9])


# TRANSIENTS

def test_tone_amplitude_on_uneven_grid():
    generator = numpy.random.default_rng(7)
    time = numpy.sort(generator.uniform(0, 130e-9, 40000))
    clock = 32e6
    values = 0.3 + 0.25 * numpy.sin(2 * math.pi * 2.44e9 * time + 0.4) + 0.1 * numpy.sin(2 * math.pi * clock * time)
    amplitude = rf.tone_amplitude(time, values, 2.44e9, 2e-9, 2e-9 + 4 / clock)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_peak_to_peak_and_window():
    time = numpy.linspace(0, 10e-9, 1001)
    values = 1e-3 * numpy.sin(2 * math.pi * 1e9 * time)
    assert rf.peak_to_peak(time, values, 2e-9, 8e-9) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(rf.MeasurementError):
        rf.peak_to_peak(time, values, 5e-9, 12e-9)


@pytest.mark.parametrize("burst", [0.0, 0.05])
def test_residual_takes_out_the_tone_alone(burst):
    time = numpy.linspace(0, 125e-9, 250001)
    ringing = burst * numpy.sin(2 * math.pi * 400e6 * time) * ((time > 20e-9) & (time < 30e-9))
    values = 0.1 * numpy.sin(2 * math.pi * 2.44e9 * time + 1.1) + 0.2 + ringing
    residual = rf.residual_peak_to_peak(time, values, 2.44e9, 0.0, 125e-9)
    assert residual == pytest.approx(2 * burst, abs=2e-3)


def test_available_power_emf():
    assert rf.available_power_emf(-25) == pytest.approx(35.57e-3, rel=1e-3)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(rf.MeasurementError):
        rf.read_complex(tmp_path / "absent.txt", 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sparam_band_forward.txt"
    path.write_text("frequency v(rf_in) v(rf_in) v(rf_out) v(rf_out)\n2.4e9 0.5 0.0 nan 0.0\n")
    with pytest.raises(rf.MeasurementError):
        rf.read_complex(path, 2)
    path.write_text("frequency v(rf_in) v(rf_in) v(rf_out) v(rf_out)\n2.4e9 0.5 0.0 1.0\n")
    with pytest.raises(rf.MeasurementError):
        rf.read_complex(path, 2)
    path.write_text("2.4e9 0.5 0.0 1.0 0.0\n")
    with pytest.raises(rf.MeasurementError):
        rf.read_complex(path, 2)


def test_post_fails_without_its_files(tmp_path, capsys):
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def tone_file(path, amplitude, stop, extra=None, start=0.0, points=60000):
    time = numpy.linspace(start, stop, points)
    columns = [amplitude * numpy.sin(2 * math.pi * post.CENTRE * time)]
    columns += [] if extra is None else [function(time) for function in extra]
    names = ["time", "v(rf_out)", "v(vdd)", "i(vsense)"][: 1 + len(columns)]
    write(path, names, zip(time, *columns))


def test_compression_known_gain_change(tmp_path):
    small = 10 ** (15 / 20) * rf.available_power_emf(post.SMALL_DBM) / 2
    large = 10 ** (14 / 20) * rf.available_power_emf(post.LARGE_DBM) / 2
    tone_file(tmp_path / "compression_small.txt", small, 70.2e-9)
    tone_file(tmp_path / "compression_large.txt", large, 70.2e-9)
    figures = post.compression(tmp_path)
    assert figures["gain_small_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["gain_change_db"] == pytest.approx(-1.0, abs=0.01)


def test_amplify_known_figures(tmp_path):
    amplitude = 10 ** (12 / 20) * rf.available_power_emf(post.AMPLIFY_DBM) / 2
    supply = lambda time: 1.1 + 0.05 * numpy.sin(2 * math.pi * 32e6 * time)
    current = lambda time: 2e-3 + 0.5e-3 * numpy.cos(2 * math.pi * 32e6 * time)
    tone_file(tmp_path / "amplify.txt", amplitude, 3.0e-6, extra=[supply, current], start=2.8e-6, points=200000)
    figures = post.amplify(tmp_path)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["vdd_ripple_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["aggressor_charge_pc"] == pytest.approx(2e-3 / 32e6 * 1e12, rel=1e-3)
    assert figures["aggressor_cap_pf"] == pytest.approx(2e-3 / 32e6 / 1.1 * 1e12, rel=1e-3)
    assert figures["aggressor_peak_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["burst_mv"] < 1e-3


# SETTLING AND BURSTS

SETTLE_FINAL = (2.875e-6, 3.0e-6)


def settling_tone(envelope, stop=3.0e-6, points=300000):
    time = numpy.linspace(0, stop, points)
    clock = 0.05 * numpy.sin(2 * math.pi * 32e6 * time)
    return time, envelope(time) * numpy.sin(2 * math.pi * 2.44e9 * time + 0.3) + clock


@pytest.mark.parametrize("tau", [100e-9, 250e-9])
def test_settling_time_of_exponential_tone(tau):
    time, values = settling_tone(lambda time: 0.2 * (1 - numpy.exp(-time / tau)))
    expected = tau * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    settle = rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5)
    assert settle == pytest.approx(expected, abs=31.25e-9)


def test_settling_time_of_tone_that_is_settled_from_the_start():
    time, values = settling_tone(lambda time: numpy.full(time.shape, 0.2))
    assert rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5) == pytest.approx(62.5e-9)


def test_settling_time_counts_from_zero_with_a_late_start():
    time, values = settling_tone(lambda time: 0.2 * (time > 1.3e-6))
    settle = rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5, start=1.0e-6)
    assert 1.3e-6 < settle < 1.3e-6 + 125e-9


def test_dying_tone_never_settles():
    time, values = settling_tone(lambda time: 0.2 * numpy.exp(-time / 200e-9))
    with pytest.raises(rf.MeasurementError, match="before the end"):
        rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5)


def test_settling_time_rejects_garbled_input():
    time, values = settling_tone(lambda time: numpy.full(time.shape, 0.2))
    values[1000] = numpy.nan
    with pytest.raises(rf.MeasurementError):
        rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5)
    time, values = settling_tone(lambda time: numpy.full(time.shape, 0.2), stop=2.95e-6)
    with pytest.raises(rf.MeasurementError):
        rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5)
    time, _ = settling_tone(lambda time: numpy.zeros(time.shape))
    with pytest.raises(rf.MeasurementError, match="no tone"):
        rf.settling_time(time, numpy.zeros(time.shape), 2.44e9, SETTLE_FINAL, 31.25e-9, 0.5)
    with pytest.raises(rf.MeasurementError):
        rf.settling_time(time, values, 2.44e9, SETTLE_FINAL, 0.0, 0.5)


# ZERO-STATE START

def zero_start_file(path, zero, held=lambda time: numpy.full(time.shape, 9e-3), stop=120e-6, points=12001):
    time = numpy.linspace(0, stop, points)
    write(path / "startup_zero.txt", ["time", "held_current", "zero_current"], zip(time, held(time), zero(time)))


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_zero_start_of_exponential_rise(tmp_path, tau):
    zero_start_file(tmp_path, lambda time: 9e-3 * (1 - numpy.exp(-time / tau)))
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(1e6 * tau * math.log(50), abs=0.011)


def test_zero_start_follows_a_moving_reference(tmp_path):
    held = lambda time: 9e-3 * (1 + 0.5 * (time > 20e-6))
    zero_start_file(tmp_path, lambda time: 9e-3 * numpy.ones(time.shape), held=held)
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(120.0)
    zero_start_file(tmp_path, held, held=held)
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_start_takes_the_last_excursion_either_way(tmp_path, sign):
    # in the band from 2 us, out by 3 % from 30 to 31 us, in again
    bump = lambda time: 1 + sign * 0.03 * ((time >= 30e-6) & (time < 31e-6))
    zero_start_file(tmp_path, lambda time: 9e-3 * (time >= 2e-6) * bump(time))
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(31.0, abs=0.011)


def test_zero_start_inside_the_band_is_not_late(tmp_path):
    zero_start_file(tmp_path, lambda time: 9e-3 * (1 + 0.019 * (time >= 2e-6)) * (time >= 1e-6))
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(1.0, abs=0.011)


def test_zero_start_that_never_settles_gives_the_run_length(tmp_path):
    zero_start_file(tmp_path, lambda time: 9e-3 * time / 200e-6)
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(120.0)
    zero_start_file(tmp_path, lambda time: numpy.zeros(time.shape))
    assert post.startup(tmp_path)["zero_start_us"] == pytest.approx(120.0)


def test_zero_start_rejects_missing_and_garbled_input(tmp_path, capsys):
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    zero_start_file(tmp_path, lambda time: numpy.full(time.shape, 9e-3), stop=60e-6)
    with pytest.raises(rf.MeasurementError, match="before"):
        post.startup(tmp_path)
    zero_start_file(tmp_path, lambda time: numpy.full(time.shape, 9e-3), held=lambda time: numpy.zeros(time.shape))
    with pytest.raises(rf.MeasurementError, match="not positive"):
        post.startup(tmp_path)
    path = tmp_path / "startup_zero.txt"
    path.write_text("time held_current zero_current\n0 9e-3 nan\n1.2e-4 9e-3 9e-3\n")
    with pytest.raises(rf.MeasurementError):
        post.startup(tmp_path)
    path.write_text("time held_current zero_current\n0 9e-3\n1.2e-4 9e-3 9e-3\n")
    with pytest.raises(rf.MeasurementError):
        post.startup(tmp_path)


def edge_bursts(time, rising_sizes, falling_sizes, first_edge=2.875e-6, period=31.25e-9):
    """Two whole 400 MHz cycles from 1 ns after each edge, one size per edge in turn."""
    values = numpy.zeros(time.shape)
    for index, (rising, falling) in enumerate(zip(rising_sizes, falling_sizes)):
        for edge, size in ((first_edge + index * period, rising), (first_edge + (index + 0.5) * period, falling)):
            inside = (time >= edge + 1e-9) & (time <= edge + 6e-9)
            values[inside] += size * numpy.sin(2 * math.pi * 400e6 * (time[inside] - edge - 1e-9))
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_burst_after_edges_takes_the_largest_of_each_edge(order):
    time = numpy.linspace(2.875e-6, 3.0e-6, 250001)
    rising_sizes = [0.010, 0.030, 0.020, 0.015][::order]
    falling_sizes = [0.050, 0.080, 0.060, 0.070][::order]
    values = 0.1 * numpy.sin(2 * math.pi * 2.44e9 * time + 1.1) + edge_bursts(time, rising_sizes, falling_sizes)
    rising = 2.875e-6 + 31.25e-9 * numpy.arange(4)
    assert rf.burst_after_edges(time, values, 2.44e9, 2.875e-6, 3.0e-6, rising, 15.625e-9) == pytest.approx(0.060, abs=2e-3)
    assert rf.burst_after_edges(time, values, 2.44e9, 2.875e-6, 3.0e-6, rising + 15.625e-9, 15.625e-9) == pytest.approx(0.160, abs=2e-3)


def test_burst_after_edges_needs_an_edge_in_the_window():
    time = numpy.linspace(0, 125e-9, 250001)
    values = numpy.sin(2 * math.pi * 2.44e9 * time)
    with pytest.raises(rf.MeasurementError):
        rf.burst_after_edges(time, values, 2.44e9, 0.0, 125e-9, [120e-9, 200e-9], 15.625e-9)


def amplify_file(path, envelope, bursts=None, start=0.0, points=150000):
    time = numpy.linspace(start, 3.0e-6, points)
    output = envelope(time) * numpy.sin(2 * math.pi * post.CENTRE * time)
    if bursts is not None:
        output = output + bursts(time)
    supply = 1.1 + 0.05 * numpy.sin(2 * math.pi * 32e6 * time)
    current = 2e-3 + 0.5e-3 * numpy.cos(2 * math.pi * 32e6 * time)
    write(path / "amplify.txt", ["time", "v(rf_out)", "v(vdd)", "i(vsense)"], zip(time, output, supply, current))


@pytest.mark.parametrize("rising, falling", [(0.004, 0.03), (0.03, 0.004)])
def test_amplify_bursts_follow_the_clock_edges(tmp_path, monkeypatch, rising, falling):
    monkeypatch.delenv("SIGNOFF_TONE_START", raising=False)
    amplitude = 10 ** (12 / 20) * rf.available_power_emf(post.AMPLIFY_DBM) / 2
    amplify_file(tmp_path, lambda time: numpy.full(time.shape, amplitude), lambda time: edge_bursts(time, [rising] * 4, [falling] * 4), start=2.8e-6)
    figures = post.amplify(tmp_path)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["burst_rise_mv"] == pytest.approx(2e3 * rising, abs=1.0)
    assert figures["burst_fall_mv"] == pytest.approx(2e3 * falling, abs=1.0)
    assert "gain_settle_us" not in figures


def test_amplify_settling_only_for_a_tone_from_zero(tmp_path, monkeypatch):
    tau = 150e-9
    amplify_file(tmp_path, lambda time: 0.05 * (1 - numpy.exp(-time / tau)))
    expected = 1e6 * tau * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    monkeypatch.setenv("SIGNOFF_TONE_START", "0.0")
    assert post.amplify(tmp_path)["gain_settle_us"] == pytest.approx(expected, abs=0.03125)
    monkeypatch.setenv("SIGNOFF_TONE_START", "1.3u")
    assert "gain_settle_us" not in post.amplify(tmp_path)
    monkeypatch.setenv("SIGNOFF_TONE_START", "soon")
    with pytest.raises(rf.MeasurementError):
        post.amplify(tmp_path)


def spread_case(folder, case, s11, s21, s12, s12_uncoupled):
    """Constant band and wide sweeps of one spread case, with S22 of 0.1."""
    header = ["frequency", "v(rf_in)", "v(rf_in)", "v(rf_out)", "v(rf_out)"]
    band = numpy.linspace(2.40e9, 2.48e9, 81)
    wide = numpy.geomspace(0.1e9, 20e9, 9)
    for name, frequency, first, second in (("band_forward", band, (1 + s11) / 2, s21 / 2),
                                           ("band_reverse", band, s12 / 2, 0.55),
                                           ("band_uncoupled", band, s12_uncoupled / 2, 0.55),
                                           ("wide_forward", wide, (1 + s11) / 2, s21 / 2),
                                           ("wide_reverse", wide, s12 / 2, 0.55)):
        write(folder / f"spread_{case}_{name}.txt", header, [(f, first, 0.0, second, 0.0) for f in frequency])


@pytest.mark.parametrize("worst", [0, 7])
def test_spread_takes_the_worst_case_of_each_figure(tmp_path, worst):
    for number, case in enumerate(post.SPREAD_CASES):
        bad = number == worst
        spread_case(tmp_path, case, s11=0.4 if bad else 0.2, s21=3.0 if bad else 5.0, s12=0.02 if bad else 0.01,
                    s12_uncoupled=0.1)
    figures = post.spread(tmp_path)
    assert figures["s11_spread_max_db"] == pytest.approx(20 * math.log10(0.4))
    assert figures["s21_spread_db"] == pytest.approx(20 * math.log10(3.0))
    assert figures["s12_drop_spread_db"] == pytest.approx(20 * math.log10(0.1 / 0.02))
    for name in ("s11_spread_max_db", "s21_spread_db", "s12_drop_spread_db"):
        assert figures[f"{name}_case"] == worst + 1
    assert len(post.SPREAD_CASES) == 8


def test_spread_with_a_case_missing_fails(tmp_path):
    for case in post.SPREAD_CASES[:-1]:
        spread_case(tmp_path, case, s11=0.2, s21=5.0, s12=0.01, s12_uncoupled=0.1)
    with pytest.raises(rf.MeasurementError):
        post.spread(tmp_path)
