import math
from pathlib import Path

import numpy
import pytest

from spirx import intercept, post, records, rf

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = post.TWO_TONES
START, STOP = post.TWO_TONE_WINDOW


def two_tone_folder(path, fundamental_dbm, low_product_dbm, high_product_dbm, input_dbm=-30.0, stop=STOP, level=None):
    path.mkdir(exist_ok=True)
    time = numpy.linspace(0.0, stop, 200001)
    output = numpy.zeros(time.shape)
    for frequency, dbm, phase in ((LOW, fundamental_dbm, 0.3), (HIGH, fundamental_dbm, -1.2),
                                  (2 * LOW - HIGH, low_product_dbm, 2.0), (2 * HIGH - LOW, high_product_dbm, 0.7)):
        amplitude = math.sqrt(2 * rf.Z0 * 1e-3 * 10 ** (dbm / 10))
        output += amplitude * numpy.sin(2 * math.pi * frequency * time + phase)
    rows = "\n".join(f"{moment:.12e} {value:.9e}" for moment, value in zip(time, output))
    (path / "two_tone.txt").write_text(f"time v(rf_out)\n{rows}\n")
    (path / "two_tone_level.txt").write_text(level if level is not None else f"tone_dbm\n{input_dbm}\n")
    return path


# KNOWN INTERCEPT

@pytest.mark.parametrize("low_product, high_product", [(-66.0, -72.0), (-72.0, -66.0)])
def test_intercept_from_the_larger_product(tmp_path, low_product, high_product):
    figures = post.two_tone(two_tone_folder(tmp_path, -16.0, low_product, high_product))
    assert figures["iip3_dbm"] == pytest.approx(-30.0 + (-16.0 + 66.0) / 2, abs=0.01)
    assert figures["fundamental_low_dbm"] == pytest.approx(-16.0, abs=0.01)
    assert figures["fundamental_high_dbm"] == pytest.approx(-16.0, abs=0.01)
    assert figures["im3_low_dbm"] == pytest.approx(low_product, abs=0.01)
    assert figures["im3_high_dbm"] == pytest.approx(high_product, abs=0.01)


def test_intercept_follows_the_input_level(tmp_path):
    figures = post.two_tone(two_tone_folder(tmp_path, -26.0, -96.0, -97.0, input_dbm=-40.0))
    assert figures["iip3_dbm"] == pytest.approx(-40.0 + 35.0, abs=0.01)


def test_window_of_part_periods_fails():
    time = numpy.linspace(0.0, STOP, 100001)
    values = numpy.sin(2 * math.pi * LOW * time) + numpy.sin(2 * math.pi * HIGH * time)
    with pytest.raises(rf.MeasurementError, match="whole number"):
        rf.two_tone_intercept(time, values, post.TWO_TONES, START, START + 75e-9, -30.0)
    with pytest.raises(rf.MeasurementError, match="whole number"):
        rf.whole_periods([2.44e9], 0.0, 1e-9)
    rf.whole_periods([LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW], START, STOP)


def test_tones_one_window_period_apart_fail():
    time = numpy.linspace(0.0, 100e-9, 100001)
    values = numpy.sin(2 * math.pi * 2.42e9 * time) + numpy.sin(2 * math.pi * 2.44e9 * time)
    with pytest.raises(rf.MeasurementError, match="need a window"):
        rf.two_tone_intercept(time, values, (2.42e9, 2.44e9), 0.0, 50e-9, -30.0)


def test_hann_amplitude_beside_a_strong_tone_on_uneven_grid():
    generator = numpy.random.default_rng(11)
    time = numpy.sort(generator.uniform(0.0, 160e-9, 160000))
    values = 0.2 * numpy.sin(2 * math.pi * LOW * time + 0.5) + 2e-4 * numpy.cos(2 * math.pi * (2 * LOW - HIGH) * time)
    assert rf.hann_tone_amplitude(time, values, LOW, START, STOP) == pytest.approx(0.2, rel=1e-4)
    assert rf.hann_tone_amplitude(time, values, 2 * LOW - HIGH, START, STOP) == pytest.approx(2e-4, rel=1e-2)


def test_slow_drift_of_the_tones_stays_out_of_the_products():
    # 0.009 dB of drift over the window, products 50 dB under the tones
    time = numpy.linspace(START, STOP, 200001)
    envelope = 0.1 * (1 + 1e-3 * (time - START) / (STOP - START))
    values = envelope * (numpy.sin(2 * math.pi * LOW * time) + numpy.sin(2 * math.pi * HIGH * time + 1.0))
    product = 3.16e-4
    for frequency in rf.third_order_products(LOW, HIGH):
        values += product * numpy.sin(2 * math.pi * frequency * time + 2.0)
    figures = rf.two_tone_intercept(time, values, post.TWO_TONES, START, STOP, -30.0)
    assert figures["im3_low_dbm"] == pytest.approx(rf.power_dbm(product), abs=0.1)
    assert figures["im3_high_dbm"] == pytest.approx(rf.power_dbm(product), abs=0.1)
    plain = rf.tone_amplitude(time, values, 2 * LOW - HIGH, START, STOP)
    assert abs(rf.power_dbm(plain) - rf.power_dbm(product)) > 0.2


# MISSING AND GARBLED FILES

def test_missing_files_fail(tmp_path, capsys):
    assert post.main(["two_tone", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    two_tone_folder(tmp_path, -16.0, -66.0, -66.0)
    (tmp_path / "two_tone_level.txt").unlink()
    with pytest.raises(rf.MeasurementError, match="missing"):
        post.two_tone(tmp_path)


@pytest.mark.parametrize("level", ["tone_dbm\nloud\n", "tone_dbm\n-30\n-40\n", "power\n-30\n", ""])
def test_garbled_level_fails(tmp_path, level):
    two_tone_folder(tmp_path, -16.0, -66.0, -66.0, level=level)
    with pytest.raises(rf.MeasurementError):
        post.two_tone(tmp_path)


def test_garbled_or_short_run_fails(tmp_path):
    two_tone_folder(tmp_path, -16.0, -66.0, -66.0, stop=0.9 * STOP)
    with pytest.raises(rf.MeasurementError, match="outside the run"):
        post.two_tone(tmp_path)
    path = tmp_path / "two_tone.txt"
    path.write_text("time v(rf_out)\n0 0.1\n1e-12 nan\n")
    with pytest.raises(rf.MeasurementError):
        post.two_tone(tmp_path)
    path.write_text("time v(rf_out)\n0 0.1 0.2\n")
    with pytest.raises(rf.MeasurementError):
        post.two_tone(tmp_path)


# THE DECK ON A CUBIC STAND-IN

@pytest.mark.parametrize("level", [None, -40.0])
def test_deck_on_cubic_amplifier(ngspice, level):
    gain, intercept_dbm = 4.0, -5.0
    intercept_volts = math.sqrt(2 * rf.Z0 * 1e-3 * 10 ** (intercept_dbm / 10))
    cubic = 4 * gain / (3 * intercept_volts ** 2)
    lines = (ROOT / "benches" / "two_tone.sp").read_text().splitlines()[1:]
    bench = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    if level is not None:
        bench = bench.replace("\n.end", f"\n.param tone_dbm={level}\n.end")
    package = (ROOT / "lumped" / "package.sp").read_text()
    folder = ngspice("cubic_amplifier.sp", {"@BENCH@": bench, "@PACKAGE@": package,
                                            "@GAIN@": f"{gain}", "@CUBIC@": f"{cubic}"})
    input_dbm = -30.0 if level is None else level
    assert post.two_tone_level(folder) == input_dbm

    # Two tones of amplitude a give a tone of gain a - 9/4 cubic a^3 and products of 3/4 cubic a^3.
    amplitude = math.sqrt(2 * rf.Z0 * 1e-3 * 10 ** (input_dbm / 10))
    expected = input_dbm + 10 * math.log10((gain - 9 / 4 * cubic * amplitude ** 2) / (3 / 4 * cubic * amplitude ** 2))
    figures = post.two_tone(folder)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["fundamental_low_dbm"] == pytest.approx(input_dbm + 20 * math.log10(gain), abs=0.1)
    assert figures["im3_low_dbm"] == pytest.approx(figures["im3_high_dbm"], abs=0.05)


# LEVELS AND RECORDS

@pytest.mark.parametrize("weak_product, slope, weak_intercept", [(-96.0, 3.0, -5.0), (-86.0, 2.0, -10.0)])
def test_level_table_gives_the_slope(tmp_path, weak_product, slope, weak_intercept):
    two_tone_folder(tmp_path / "tt_tone_dbm_-30.0", -16.0, -66.0, -70.0, input_dbm=-30.0)
    two_tone_folder(tmp_path / "tt_tone_dbm_-40.0", -26.0, weak_product - 4.0, weak_product, input_dbm=-40.0)
    line = intercept.table(tmp_path, ["tt"], [-40.0, -30.0]).splitlines()[-1]
    assert line == f"| tt | -5.00 | {weak_intercept:.2f} | {weak_intercept + 5.0:+.2f} | {slope:.2f} |"


def test_level_table_needs_both_runs_at_their_levels(tmp_path):
    two_tone_folder(tmp_path / "tt_tone_dbm_-30.0", -16.0, -66.0, -70.0, input_dbm=-30.0)
    with pytest.raises(rf.MeasurementError, match="missing"):
        intercept.table(tmp_path, ["tt"], [-30.0, -40.0])
    two_tone_folder(tmp_path / "tt_tone_dbm_-40.0", -26.0, -96.0, -96.0, input_dbm=-30.0)
    with pytest.raises(rf.MeasurementError, match="not -40"):
        intercept.table(tmp_path, ["tt"], [-30.0, -40.0])
    assert intercept.main([str(tmp_path), "--corners", "tt"]) == 1


def test_records_table_sets_the_model_beside_the_transistors():
    record = {"small_signal_db": 13.0, "op1db_dbm": None, "iip3_dbm": 1.0, "model_gain_25_db": 12.9,
              "transient_gain_25_db": 12.8, "two_tone": {"iip3_dbm": -5.0}}
    line = records.table({"tt": record}).splitlines()[-1]
    assert line == "| tt | 13.00 | not reached | 1.0 | 14.0 | -5.0 | +6.0 | 12.90 | 12.80 | +0.10 |"
