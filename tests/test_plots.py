import math

import numpy
import pytest
import skrf
from PIL import Image

from spirx import plots, rf, touchstone

COMPLEX_HEADER = ["frequency", "v(rf_in)", "v(rf_in)", "v(rf_out)", "v(rf_out)"]


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def write_wide(folder, s, frequency):
    """Wide sweeps of a constant two-port s = [[s11, s12], [s21, s22]], as the sparam bench writes them."""
    (s11, s12), (s21, s22) = s
    forward = ((1 + s11) / 2, s21 / 2)
    reverse = (s12 / 2, (1 + s22) / 2)
    for name, (v1, v2) in (("forward", forward), ("reverse", reverse)):
        write(folder / f"sparam_wide_{name}.txt", COMPLEX_HEADER,
              [(f, v1.real, v1.imag, v2.real, v2.imag) for f in frequency])


def write_supply(folder, from_supply, from_input, frequency):
    header = ["frequency", "v(rf_out)", "v(rf_out)"]
    write(folder / "supply_from_supply.txt", header, [(f, from_supply.real, from_supply.imag) for f in frequency])
    write(folder / "supply_from_input.txt", header, [(f, from_input.real, from_input.imag) for f in frequency])


def write_startup(folder, ramp, held, stop=120e-6):
    time = numpy.linspace(0, stop, 241)
    write(folder / "startup_currents.txt", ["time", "ramp_current", "held_current"],
          [(t, ramp * min(t / plots.RAMP_END, 1.0), held) for t in time])


WIDE = numpy.array(sorted({*numpy.geomspace(0.05e9, 25e9, 60), 0.1e9, 20e9}))
KNOWN = numpy.array([[0.2 - 0.1j, 0.01j], [3.0j, -0.3]])


# TOUCHSTONE

def test_touchstone_reads_back(tmp_path):
    write_wide(tmp_path, KNOWN, WIDE)
    output = tmp_path / "out" / "spirx_tt.s2p"
    touchstone.write(tmp_path, output, "known network")
    network = skrf.Network(str(output))
    assert network.f[0] == pytest.approx(0.1e9)
    assert network.f[-1] == pytest.approx(20e9)
    assert numpy.allclose(network.s, KNOWN, atol=1e-7)
    assert network.s[0, 1, 0] == pytest.approx(3.0j)
    assert network.s[0, 0, 1] == pytest.approx(0.01j)
    assert "known network" in output.read_text()


def test_touchstone_needs_the_whole_range(tmp_path):
    write_wide(tmp_path, KNOWN, numpy.geomspace(0.1e9, 10e9, 20))
    with pytest.raises(rf.MeasurementError):
        touchstone.wide_network(tmp_path)


def test_touchstone_missing_sweep_fails(tmp_path):
    write_wide(tmp_path, KNOWN, WIDE)
    (tmp_path / "sparam_wide_reverse.txt").unlink()
    assert touchstone.main([str(tmp_path.parent), str(tmp_path / "out"), tmp_path.name]) == 1
    assert not (tmp_path / "out").exists()


def test_touchstone_garbled_sweep_fails(tmp_path):
    write_wide(tmp_path, KNOWN, WIDE)
    path = tmp_path / "sparam_wide_forward.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasurementError):
        touchstone.wide_network(tmp_path)


def test_touchstone_sweeps_must_agree(tmp_path):
    write_wide(tmp_path, KNOWN, WIDE)
    reverse = tmp_path / "sparam_wide_reverse.txt"
    write(reverse, COMPLEX_HEADER, [(f, 0.0, 0.0, 0.5, 0.0) for f in numpy.geomspace(0.1e9, 20e9, 40)])
    with pytest.raises(rf.MeasurementError):
        touchstone.wide_network(tmp_path)


# SUPPLY RATIO

@pytest.mark.parametrize("from_supply, from_input, expected", [(0.02j, 0.5, 20 * math.log10(0.04)), (0.5, 0.02j, 20 * math.log10(25))])
def test_supply_ratio_known_answer(tmp_path, from_supply, from_input, expected):
    write_supply(tmp_path, from_supply, from_input, numpy.geomspace(0.1e9, 10e9, 9))
    frequency, ratio = plots.supply_ratio(tmp_path)
    assert len(frequency) == 9
    assert ratio == pytest.approx(numpy.full(9, expected), abs=1e-6)


def test_supply_ratio_needs_the_whole_sweep(tmp_path):
    write_supply(tmp_path, 0.02, 0.5, numpy.geomspace(1e9, 10e9, 9))
    with pytest.raises(rf.MeasurementError):
        plots.supply_ratio(tmp_path)


@pytest.mark.parametrize("name", ["supply_from_supply.txt", "supply_from_input.txt"])
def test_supply_ratio_missing_sweep_fails(tmp_path, name):
    write_supply(tmp_path, 0.02, 0.5, numpy.geomspace(0.1e9, 10e9, 9))
    (tmp_path / name).unlink()
    with pytest.raises(rf.MeasurementError):
        plots.supply_ratio(tmp_path)


def test_supply_ratio_garbled_sweep_fails(tmp_path):
    write_supply(tmp_path, 0.02, 0.5, numpy.geomspace(0.1e9, 10e9, 9))
    path = tmp_path / "supply_from_input.txt"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(rf.MeasurementError):
        plots.supply_ratio(tmp_path)


# NOISE FIGURE

def test_noise_band_known_answer(tmp_path):
    density = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * rf.Z0)
    frequency = numpy.linspace(2.38e9, 2.50e9, 13)
    write(tmp_path / "noise_band.txt", ["frequency", "inoise_spectrum"], [(f, density) for f in frequency])
    band, figure = plots.noise_band(tmp_path)
    assert band[0] == pytest.approx(2.40e9) and band[-1] == pytest.approx(2.48e9)
    assert figure == pytest.approx(numpy.full(len(band), 10 * math.log10(2)), abs=1e-6)


def test_noise_band_missing_fails(tmp_path):
    with pytest.raises(rf.MeasurementError):
        plots.noise_band(tmp_path)


# START-UP

def test_startup_currents_known_answer(tmp_path):
    write_startup(tmp_path, 10e-3, 11e-3)
    time, ramp, held = plots.startup_currents(tmp_path)
    assert time[-1] == pytest.approx(120e-6)
    assert numpy.interp(50e-6, time, ramp) == pytest.approx(5e-3)
    assert ramp[-1] == pytest.approx(10e-3)
    assert held[-1] == pytest.approx(11e-3)


def test_startup_short_run_fails(tmp_path):
    write_startup(tmp_path, 10e-3, 10e-3, stop=60e-6)
    with pytest.raises(rf.MeasurementError):
        plots.startup_currents(tmp_path)


def test_startup_garbled_run_fails(tmp_path):
    write_startup(tmp_path, 10e-3, 10e-3)
    path = tmp_path / "startup_currents.txt"
    path.write_text(path.read_text().replace("time ramp_current held_current", "time ramp_current"))
    with pytest.raises(rf.MeasurementError):
        plots.startup_currents(tmp_path)


# FIGURES

def test_supply_figure_names_its_generator(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / corner).mkdir()
        write_supply(tmp_path / corner, 0.02, 0.5, numpy.geomspace(0.1e9, 10e9, 9))
    output = tmp_path / "supply.png"
    assert plots.main([str(tmp_path), str(output), "--figure", "supply-ratio", "--corners", "tt", "ss_hot",
                       "--made-by", "make datasheet-plots"]) == 0
    assert "make datasheet-plots" in Image.open(output).info["Description"]


def test_startup_figure_needs_both_temperatures(tmp_path):
    (tmp_path / "tt_temp_-20").mkdir()
    write_startup(tmp_path / "tt_temp_-20", 10e-3, 10e-3)
    output = tmp_path / "startup.png"
    assert plots.main([str(tmp_path), str(output), "--figure", "startup-ramp", "--corners", "tt"]) == 1
    assert not output.exists()


def test_corner_figure_missing_corner_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    write_wide(tmp_path / "tt", KNOWN, WIDE)
    output = tmp_path / "sparam.png"
    assert plots.main([str(tmp_path), str(output), "--figure", "sparam-corners", "--corners", "tt", "ff_cold"]) == 1
    assert not output.exists()
