import copy
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from spirx import model, model_bench

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY

# a plain device: no bulk, junction or transcapacitance terms
DEVICE = model.Device(gm=40e-3, gmb=0.0, gds=2e-3, cgs=400e-15, cgd=100e-15, cgb=0.0, cdb=0.0, csb=0.0)
COILS = model.Coils(l1=1.5e-9, l2=0.24e-9, k=0.0, r1=2.3, r2=0.53)


def closed_form_stage(device, coils):
    """Grounded-source Y of the device, the source coil in series feedback, the drain coil in shunt."""
    device_y = numpy.array([[1j * OMEGA * (device.cgs + device.cgd), -1j * OMEGA * device.cgd],
                            [device.gm - 1j * OMEGA * device.cgd, device.gds + 1j * OMEGA * device.cgd]])
    source = coils.r2 + 1j * OMEGA * coils.l2
    stage_y = numpy.linalg.inv(numpy.linalg.inv(device_y) + source * numpy.ones((2, 2)))
    stage_y[1, 1] += 1 / (coils.r1 + 1j * OMEGA * coils.l1)
    return stage_y


# STAGE

def test_plain_common_source_matches_closed_form():
    assert numpy.allclose(model.stage_two_port(FREQUENCY, DEVICE, COILS), closed_form_stage(DEVICE, COILS), rtol=1e-9)


def test_grounded_source_gives_the_device_alone():
    coils = replace(COILS, l2=1e-18, r2=0.0)
    stage = model.stage_two_port(FREQUENCY, DEVICE, coils)
    assert stage[1, 0] == pytest.approx(DEVICE.gm - 1j * OMEGA * DEVICE.cgd, rel=1e-6)
    assert stage[0, 1] == pytest.approx(-1j * OMEGA * DEVICE.cgd, rel=1e-6)


def stage_s12(k, device=DEVICE):
    coils = replace(COILS, k=k, r1=0.0, r2=0.0)
    return abs(model.y_to_s(model.stage_two_port(FREQUENCY, device, coils))[0, 1])


def test_neutralisation_null_at_n_over_k():
    # A small gm keeps the leakage rotation w Ls (1 - k^2) gm low, so the null is deep. The source
    # coil with Cgs moves it from n/k = -Cgs/Cgd by the factor 1 - w^2 Ls (1 - k^2) Cgs.
    device = replace(DEVICE, gm=2e-3)
    n = math.sqrt(COILS.l1 / COILS.l2)
    expected = -n * device.cgd / device.cgs
    for _ in range(20):
        expected = -n * device.cgd / device.cgs * (1 - OMEGA ** 2 * COILS.l2 * (1 - expected ** 2) * device.cgs)
    assert expected == pytest.approx(-0.616, abs=0.002)
    grid = numpy.linspace(-0.95, 0.95, 1901)
    s12 = numpy.array([stage_s12(k, device) for k in grid])
    assert grid[numpy.argmin(s12)] == pytest.approx(expected, abs=0.002)
    floor = stage_s12(expected, device)
    assert 20 * math.log10(stage_s12(0.0, device) / floor) > 30
    assert stage_s12(expected - 0.1, device) > 3 * floor
    assert stage_s12(expected + 0.1, device) > 3 * floor


def test_positive_coupling_does_not_neutralise():
    device = replace(DEVICE, gm=2e-3)
    k = math.sqrt(COILS.l1 / COILS.l2) * device.cgd / device.cgs
    assert stage_s12(k, device) > stage_s12(0.0, device) > stage_s12(-k, device)


# NOISE

@pytest.mark.parametrize("resistance", [5.0, 20.0])
def test_noise_figure_of_a_lossy_coil(resistance):
    inductance = 5e-9
    series = resistance + 1j * OMEGA * inductance
    network = model.Network(("port", "out"))
    network.admittance("port", model.GROUND, 1 / model.Z0)
    network.admittance("port", "out", 1 / series)
    network.admittance("out", model.GROUND, 1 / model.Z0)
    gain = network.solve({"port": 1 / model.Z0})["out"]
    transfer = network.transfer_to("out")
    output = model.series_noise(model.T0, resistance, series) * abs(transfer @ network.vector({"port": 1, "out": -1})) ** 2
    assert model.noise_factor(output, gain) == pytest.approx(1 + resistance / model.Z0, rel=1e-9)


# LINEARITY

def cubic_series(g1, g2, g3):
    step = numpy.linspace(-0.3, 0.3, 301)
    current = 1e-3 + g1 * step + g2 * step ** 2 + g3 * step ** 3
    return model.power_series({"vg": step.tolist(), "id": current.tolist()}, "test")


def test_power_series_recovers_the_coefficients():
    series = cubic_series(0.04, 0.2, -0.5)
    assert (series.g1, series.g2, series.g3) == pytest.approx((0.04, 0.2, -0.5), rel=1e-6)


@pytest.mark.parametrize("g3", [-0.5, 0.3])
def test_describing_gm_of_a_cubic(g3):
    series = cubic_series(0.04, 0.0, g3)
    amplitude = 0.1
    assert model.describing_gm(series, amplitude, hold_mean=False) == pytest.approx(0.04 + 0.75 * g3 * amplitude ** 2, rel=1e-4)


def test_held_mean_current_shifts_the_bias():
    # With the mean held, a square law moves the gate by a shift s that solves
    # g2 s^2 + g1 s + g2 A^2 / 2 = 0, and the fundamental gm is then g1 + 2 g2 s.
    g1, g2, amplitude = 0.04, 0.2, 0.05
    shift = (-g1 + math.sqrt(g1 ** 2 - 2 * g2 ** 2 * amplitude ** 2)) / (2 * g2)
    series = cubic_series(g1, g2, 0.0)
    assert model.describing_gm(series, amplitude, hold_mean=True) == pytest.approx(g1 + 2 * g2 * shift, rel=1e-4)
    assert model.describing_gm(series, amplitude, hold_mean=False) == pytest.approx(g1, rel=1e-4)


# the model bench's grid: 60 mV of vgs and 100 mV of vds either side of the bias, 5 mV steps
GRID_VGS, GRID_VDS = (step.ravel() for step in numpy.meshgrid(numpy.linspace(-0.06, 0.06, 25), numpy.linspace(-0.1, 0.1, 41)))
KNOWN = dict(g1=0.04, gds=2.5e-3, g2=0.1, x11=0.0136, gd2=-1.2e-3, g3=0.0066, x21=0.025, x12=-0.012, gd3=1.5e-3)


def grid(coefficients, higher=0.0, bias=5e-3):
    """Drain current on the bench's grid from known coefficients, plus terms of orders 4 to 7."""
    u, w = GRID_VGS, GRID_VDS
    current = bias + sum(value * u ** model.SERIES_TERMS[name][0] * w ** model.SERIES_TERMS[name][1]
                         for name, value in coefficients.items())
    current = current + higher * (0.5 * u ** 4 - 0.3 * u ** 2 * w ** 2 + 0.2 * u ** 5 + 0.05 * w ** 5 - 0.4 * u ** 3 * w ** 4)
    return {"vgs": u.tolist(), "vds": w.tolist(), "id": current.tolist()}


def test_drain_series_recovers_known_coefficients():
    series = model.drain_series(grid(KNOWN, higher=1.0), "test")
    for name, value in KNOWN.items():
        assert getattr(series, name) == pytest.approx(value, rel=1e-6), name


def test_drain_series_of_an_exponential_gate_and_a_linear_drain():
    # I0 exp(a u) (1 + lambda w): g1 = I0 a, g2 = I0 a^2 / 2, g3 = I0 a^3 / 6, gds = I0 lambda,
    # x11 = I0 a lambda, x21 = I0 a^2 lambda / 2, and no terms in w^2 or w^3.
    bias, slope, modulation = 2e-3, 10.0, 0.3
    current = bias * numpy.exp(slope * GRID_VGS) * (1 + modulation * GRID_VDS)
    series = model.drain_series({"vgs": GRID_VGS.tolist(), "vds": GRID_VDS.tolist(), "id": current.tolist()}, "test")
    assert series.g1 == pytest.approx(bias * slope, rel=1e-6)
    assert series.g2 == pytest.approx(bias * slope ** 2 / 2, rel=1e-5)
    assert series.g3 == pytest.approx(bias * slope ** 3 / 6, rel=1e-4)
    assert series.gds == pytest.approx(bias * modulation, rel=1e-6)
    assert series.x11 == pytest.approx(bias * slope * modulation, rel=1e-5)
    assert series.x21 == pytest.approx(bias * slope ** 2 * modulation / 2, rel=1e-4)
    assert abs(series.gd2) < 1e-9 and abs(series.x12) < 1e-8 and abs(series.gd3) < 1e-8


@pytest.mark.parametrize("change, message", [
    ("cut_short", "not a full grid"),
    ("narrow", "does not span"),
    ("noisy", "misfit"),
    ("not_a_number", "not finite"),
    ("lengths", "garbled"),
    ("flat", "misfit .* range of 0"),
])
def test_garbled_grid_fails(change, message):
    data = grid(KNOWN)
    if change == "cut_short":
        data = {name: values[:-3] for name, values in data.items()}
    elif change == "narrow":
        keep = [abs(u) <= 0.045 for u in data["vgs"]]
        data = {name: [value for value, kept in zip(values, keep) if kept] for name, values in data.items()}
    elif change == "noisy":
        noise = numpy.random.default_rng(1).normal(0, 1e-6, len(data["id"]))
        data["id"] = (numpy.array(data["id"]) + noise).tolist()
    elif change == "not_a_number":
        data["id"][7] = float("nan")
    elif change == "lengths":
        data["vds"] = data["vds"][:-1]
    elif change == "flat":
        data["id"] = [1e-3] * len(data["id"])
    with pytest.raises(model.ModelError, match=message):
        model.drain_series(data, "test")


def test_grid_away_from_the_bias_fails():
    series = model.drain_series(grid(KNOWN), "test")
    assert model.checked_slopes(series, 0.0401, 2.49e-3, "test") is series
    with pytest.raises(model.ModelError, match="gm"):
        model.checked_slopes(series, 0.05, 2.5e-3, "test")
    with pytest.raises(model.ModelError, match="gds"):
        model.checked_slopes(series, 0.04, 2.0e-3, "test")


def resistive_stage(series, load):
    """One device with its gate driven by 1 V and its drain on a conductance `load`, by Volterra terms.

    Returns the drain's voltage at the tone and at 2 f1 - f2.
    """
    total = load + series.gds
    first = {"device": (1.0, -series.g1 / total)}

    def second_order(key, currents):
        return {"device": (0.0, -currents["device"] / total)}

    product = model.intermodulation({"device": series}, first, second_order)["device"]
    return first["device"][1], -product / total


def test_drain_cross_term_sets_the_intercept():
    # With x11 alone the drain's own swing mixes with the gate: the products at f1 - f2 and at
    # 2 f1 sum to 3/2 of a x11 u^2 / G, so the intercept's gate amplitude is u^2 = 4 G^2 / (3 x11^2).
    series = model.DrainSeries(g1=0.04, gds=2.5e-3, x11=0.0136)
    load = 1 / 300
    tone, product = resistive_stage(series, load)
    total = load + series.gds
    assert abs(tone / product) == pytest.approx(4 * total ** 2 / (3 * series.x11 ** 2), rel=1e-9)
    assert abs(tone / product) == pytest.approx(0.24530, rel=1e-4)


def test_cubic_term_sets_the_intercept():
    series = model.DrainSeries(g1=0.04, gds=2.5e-3, g3=0.0066)
    tone, product = resistive_stage(series, 1 / 300)
    assert abs(tone / product) == pytest.approx(4 * series.g1 / (3 * series.g3), rel=1e-9)


@pytest.mark.parametrize("sign, factor", [(-1, 0.0), (1, 2.0)])
def test_cross_term_adds_to_the_cubic_with_its_sign(sign, factor):
    # x11 alone gives a product equal to a cubic term g3 = g1 x11^2 / G^2, so the two cancel
    # or add depending on the sign of g3.
    load, cross = 1 / 300, 0.0136
    total = load + 2.5e-3
    equivalent = 0.04 * cross ** 2 / total ** 2
    _, alone = resistive_stage(model.DrainSeries(g1=0.04, gds=2.5e-3, x11=cross), load)
    _, both = resistive_stage(model.DrainSeries(g1=0.04, gds=2.5e-3, x11=cross, g3=sign * equivalent), load)
    assert abs(both) == pytest.approx(factor * abs(alone), abs=1e-12 * abs(alone))


def test_product_turns_with_the_phase_of_the_tones():
    # Delaying both tones by a phase p delays 2 f1 - f2 by p as well, so a misplaced conjugate shows.
    series = model.DrainSeries(**KNOWN)
    gate = {"difference": 20.0, "second": 5.0 - 8.0j}  # ohms from the second-order drain current
    drain = {"difference": -150.0, "second": -40.0 + 60.0j}

    def product(phase):
        turn = numpy.exp(1j * phase)
        first = {"device": (0.02 * turn, (-0.15 + 0.05j) * turn)}
        return model.intermodulation({"device": series}, first, lambda key, currents: {
            "device": (gate[key] * currents["device"], drain[key] * currents["device"])})["device"]

    assert abs(product(0.0)) > 1e-7
    assert product(0.7) == pytest.approx(product(0.0) * numpy.exp(0.7j), rel=1e-9)


@pytest.mark.parametrize("name", ["g3", "x21", "x12", "gd3"])
def test_cubic_terms_with_the_drain_in_step_with_the_gate(name):
    # With w = c u and both real, every cubic term acts as a g3 of value coefficient c^j.
    ratio, amplitude = -2.5, 0.02
    series = model.DrainSeries(g1=0.04, gds=2.5e-3, **{name: 0.01})
    current = series.third(amplitude, ratio * amplitude, 0.0, 0.0, 0.0, 0.0)
    assert current == pytest.approx(0.75 * 0.01 * ratio ** model.SERIES_TERMS[name][1] * amplitude ** 3, rel=1e-12)


def test_output_compression_point():
    input_dbm = numpy.arange(-40.0, 1.0, 1.0)
    gains = 15 - 2 * numpy.clip(input_dbm + 10, 0, None) / 10  # falls 0.2 dB a dB above -10 dBm
    assert model.output_compression_dbm(input_dbm, gains) == pytest.approx(-5 + 15 - 1, abs=1e-9)
    assert model.output_compression_dbm(input_dbm, numpy.full(input_dbm.shape, 15.0)) is None


# PACKAGE

def package():
    return model.package_from(ROOT / "lumped" / "package.sp", ROOT / model.PACKAGE_DECK)


def test_package_bonds_from_the_netlist():
    bonds = {bond.name: bond for bond in package()}
    supply = bonds["supply"]
    assert (supply.chip, supply.board, supply.inductance, supply.resistance) == ("vdd", model.BENCH_SUPPLY, 1e-9, 0.5)
    chips = ("vss_stage", "vss_stage", "vss_stage", "vss", "vss_buf", "vss")
    for number, chip in enumerate(chips, start=1):
        bond = bonds[f"pad{number}"]
        assert (bond.chip, bond.board, bond.inductance, bond.resistance) == (chip, model.GROUND, 0.5e-9, 0.1)
        neighbours = {f"pad{other}" for other in (number - 1, number + 1) if 1 <= other <= 6}
        if number == 6:
            neighbours.add("supply")
        assert {name for name, _ in bond.mutual} == neighbours
        assert all(value == pytest.approx(0.15e-9) for name, value in bond.mutual if name != "supply")
    assert dict(bonds["supply"].mutual)["pad6"] == pytest.approx(0.3 * math.sqrt(0.5e-9 * 1e-9))


def test_coupled_bonds_in_parallel():
    # Two 0.5 nH bonds coupled by 0.3 in parallel act as 0.5 nH (1 + 0.3) / 2, with 0.05 ohm.
    bonds = (model.Bond("a", "vss", model.GROUND, 0.5e-9, 0.1, (("b", 0.15e-9),)),
             model.Bond("b", "vss", model.GROUND, 0.5e-9, 0.1, (("a", 0.15e-9),)))
    network = model.Network(("vss",))
    network.branches([(bond.chip, model.GROUND) for bond in bonds], model.bond_admittance(bonds, OMEGA))
    assert 1 / network.y[0, 0] == pytest.approx(0.05 + 1j * OMEGA * 0.325e-9, rel=1e-9)


def test_coupling_of_a_resistor_fails(tmp_path):
    text = (ROOT / "lumped" / "package.sp").read_text().replace("kpad12 lpad1 lpad2", "kpad12 rpad1 lpad2")
    (tmp_path / "package.sp").write_text(text)
    with pytest.raises(model.ModelError, match="not two bonds' inductors"):
        model.package_from(tmp_path / "package.sp", ROOT / model.PACKAGE_DECK)


def test_two_ground_bonds_in_parallel():
    # 0.5 nH is j7.665 ohm at 2.44 GHz, so the two bonds of vss give 1 / (0.05 + j3.833).
    network = model.Network(("vss",))
    for bond in package():
        if bond.chip == "vss":
            network.admittance(bond.chip, model.GROUND, 1 / bond.impedance(OMEGA))
    assert 1 / network.y[0, 0] == pytest.approx(0.05 + 3.8327j, abs=1e-4)


def test_source_returned_through_the_bonds():
    # With k = 0, a source coil that returns to vss_stage and its bond from there to the board
    # act as one series impedance in the source: L2 plus the bond, R2 plus the bond.
    bonds = [model.Bond("pad", "vss_stage", model.GROUND, 0.5e-9, 0.1)]
    network = model.Network(("gate", "drain", "source", "vss_stage"))
    model.stamp_stage(network, OMEGA, DEVICE, COILS, supply=model.GROUND, ground="vss_stage", bulk=model.GROUND)
    for bond in bonds:
        network.admittance("vss_stage", model.GROUND, 1 / bond.impedance(OMEGA))
    y = network.y
    outer, inner = [0, 1], [2, 3]
    stage = y[numpy.ix_(outer, outer)] - y[numpy.ix_(outer, inner)] @ numpy.linalg.solve(
        y[numpy.ix_(inner, inner)], y[numpy.ix_(inner, outer)])
    assert len(bonds) == 1
    coils = replace(COILS, l2=COILS.l2 + 0.5e-9, r2=COILS.r2 + 0.1)
    assert numpy.allclose(stage, closed_form_stage(DEVICE, coils), rtol=1e-9)
    assert not numpy.allclose(stage, closed_form_stage(DEVICE, COILS), rtol=1e-2)


def test_noise_of_a_shunt_bond():
    # A bond from the port to the board, with a noiseless load: F = 1 + Z0 Re(1/Z).
    bond = model.Bond("pad", "port", model.GROUND, 0.5e-9, 0.1)
    network = model.Network(("port",))
    network.admittance("port", model.GROUND, 2 / model.Z0 + 1 / bond.impedance(OMEGA))
    gain = network.solve({"port": 1 / model.Z0})["port"]
    transfer = network.transfer_to("port")
    output = model.series_noise(model.T0, bond.resistance, bond.impedance(OMEGA)) * abs(transfer @ network.vector({"port": 1})) ** 2
    expected = 1 + model.Z0 * 0.1 / (0.1 ** 2 + (OMEGA * 0.5e-9) ** 2)
    assert expected == pytest.approx(1.0851, abs=1e-4)
    assert model.noise_factor(output, gain) == pytest.approx(expected, rel=1e-9)


# PARAMETER FILE

def synthetic_parameters():
    """A parameter file whose blocks are small conductances, enough to solve the network."""
    frequency = [2.40e9, 2.44e9, 2.48e9]
    ports = {name: list(names) for name, names in model_bench.BLOCK_PORTS.items()}

    def entry(points, size, value):
        matrix = numpy.zeros((points, size, size), dtype=complex)
        matrix += value * numpy.eye(size) - value / 2 * (numpy.ones((size, size)) - numpy.eye(size))
        return {"real": matrix.real.tolist(), "imag": matrix.imag.tolist()}

    blocks = {name: {"ports": names, "band": entry(3, len(names), 1e-3 + 1e-3j),
                     "difference": entry(1, len(names), 1e-3), "second": entry(1, len(names), 1e-3 + 2e-3j)}
              for name, names in ports.items()}
    internal = {key: {"gate_real": [[0.5, 0.1, 0.0, 0.0, 0.0, 0.0, -10.0]] * points, "gate_imag": [[0.0] * 7] * points,
                      "pgate_real": [[0.4, 0.1, 0.0, 0.0, 0.0, 0.0, -8.0]] * points, "pgate_imag": [[0.0] * 7] * points,
                      "drain_real": [[0.1, 0.6, 0.0, 0.0, 0.0, 0.0, -40.0]] * points, "drain_imag": [[0.0] * 7] * points,
                      "drive_real": [[0.0, -0.5, 0.0, 0.0, 0.0, 0.5]] * points, "drive_imag": [[0.0] * 6] * points}
                for key, points in (("band", 3), ("difference", 1), ("second", 1))}
    step = numpy.linspace(-0.45, 0.6, 526)
    sweep = {"vg": step.tolist(), "id": (3e-3 + 0.04 * step + 0.1 * step ** 2).tolist()}
    m1 = dict(ids=3e-3, gm=0.04, gmb=4e-3, gds=2e-3, cgs=50e-15, cgd=0.0, cgb=15e-15, cdg=17e-15, cdb=2e-15,
              csb=4e-15, cgsol=130e-15, cgdol=110e-15, cjs=99e-15, cjd=72e-15, sid=7e-22)
    return {"corner": "tt", "temperature_c": 27.0, "vdd": 1.2, "frequency_hz": frequency,
            "extra_frequency_hz": {"difference": 1e6, "second": 4.88e9}, "voltages": {}, "m1": m1,
            "buffer_op": {"ids": 5e-3, "gm": 0.04, "gds": 2.5e-3}, "pmos_op": {"ids": 5e-3, "gm": 0.04, "gds": 2.5e-3},
            "blocks": blocks, "buffer_internal": internal,
            "buffer_noise": {"output_v2": [1e-18] * 3, "input_v2": [1e-18] * 3},
            "m1_sweep": sweep, "buffer_sweep": sweep,
            "grids": {"m1": grid({**KNOWN, "gds": 2e-3}), "mbuf": grid(KNOWN), "mbufp": grid(KNOWN)}}


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_synthetic_parameters_solve(tmp_path):
    amplifier = model.read_parameters(write(tmp_path / "parameters.json", synthetic_parameters()), ROOT)
    assert amplifier.m1.cgs == pytest.approx(180e-15)
    assert amplifier.coils.k == pytest.approx(-0.7)
    assert [bond.chip for bond in amplifier.package] == ["vdd", "vss_stage", "vss_stage", "vss_stage", "vss", "vss_buf", "vss"]
    assert numpy.all(numpy.isfinite(model.s_parameters(amplifier)))
    assert numpy.all(numpy.isfinite(model.noise_figure(amplifier)))
    assert math.isfinite(model.iip3_dbm(amplifier))
    assert amplifier.drain_series["buffer"].x11 == pytest.approx(KNOWN["x11"], rel=1e-6)


def test_pmos_gate_follows_the_buffer(tmp_path):
    amplifier = model.read_parameters(write(tmp_path / "parameters.json", synthetic_parameters()), ROOT)
    voltages = {node: 0.0 for node in model.NODES}
    voltages["drain"] = 1.0
    controls = model.controls(amplifier, "band", 1, voltages)
    assert controls["pmos"] == pytest.approx((0.4, 0.1))
    assert controls["buffer"] == pytest.approx((0.5, 0.1))
    voltages = {node: 0.0 for node in model.NODES}
    voltages["vdd"] = 1.0
    assert model.controls(amplifier, "second", 0, voltages, probe=0.01)["pmos"] == pytest.approx((-1.08, -1.4))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_parameters(tmp_path / "absent.json", ROOT)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic_parameters())[:-40])
    with pytest.raises(model.ModelError):
        model.read_parameters(path, ROOT)


@pytest.mark.parametrize("change", ["no_m1_gm", "nan_block", "short_sweep", "wrong_shape", "no_band_point",
                                    "no_pmos_grid", "pmos_grid_off_bias", "no_buffer_drain", "buffer_drain_short",
                                    "no_pmos_gate", "pmos_gate_short"])
def test_incomplete_parameter_file_fails(tmp_path, change):
    data = copy.deepcopy(synthetic_parameters())
    if change == "no_m1_gm":
        del data["m1"]["gm"]
    elif change == "nan_block":
        data["blocks"]["ct"]["band"]["real"][0][0][0] = float("nan")
    elif change == "short_sweep":
        data["m1_sweep"] = {"vg": [0.0, 0.01], "id": [1e-3, 1.1e-3]}
    elif change == "wrong_shape":
        data["blocks"]["buffer"]["band"] = {"real": [[[0.0]]] * 3, "imag": [[[0.0]]] * 3}
    elif change == "no_band_point":
        data["frequency_hz"] = [2.40e9, 2.45e9, 2.48e9]
    elif change == "no_pmos_grid":
        del data["grids"]["mbufp"]
    elif change == "pmos_grid_off_bias":
        data["pmos_op"]["gm"] = 0.03
    elif change == "no_buffer_drain":
        del data["buffer_internal"]["second"]["drain_real"]
    elif change == "buffer_drain_short":
        data["buffer_internal"]["band"]["drain_real"] = [[0.1] * 6] * 3
    elif change == "no_pmos_gate":
        del data["buffer_internal"]["band"]["pgate_imag"]
    elif change == "pmos_gate_short":
        data["buffer_internal"]["difference"]["pgate_real"] = [[0.4, 0.1]]
    path = write(tmp_path / "parameters.json", data)
    with pytest.raises(model.ModelError):
        amplifier = model.read_parameters(path, ROOT)
        model.figures(amplifier)


def copy_root(tmp_path):
    for name in ("lumped/transformer.sp", "lumped/transformer_drawn.sp", "lumped/input_match.sp", "lumped/package.sp",
                 "benches/model/amplifier.sp"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    return tmp_path


@pytest.mark.parametrize("old, new, message", [
    ("rpad3 pad3_bond 0 0.1", "", "ends or branches at pad3_bond"),
    ("lpad2 pad2 pad2_bond {lbond}", "lpad2 pad2 pad2_bond half", "not a number"),
    ("lpad4 pad4 pad4_bond {lbond}", "lpad4 pad4 pad4_bond", "not a bond's inductor"),
    (".param lbond=0.5n", "", "missing lbond"),
    ("kpad45 lpad4 lpad5 {kbond}", "kpad45 lpad4 lpad5 1.2", "coupling of lpad4 and lpad5"),
    ("rsupply supply_bond vdd 0.5", "rsupply supply_bond 0 0.5", "supply"),
    ("lpad4 pad4 pad4_bond {lbond}\nrpad4 pad4_bond 0 0.1", "", "no bond at pad4"),
])
def test_garbled_package_fails(tmp_path, old, new, message):
    root = copy_root(tmp_path)
    path = root / "lumped" / "package.sp"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(write(tmp_path / "parameters.json", synthetic_parameters()), root)


def test_missing_package_fails(tmp_path):
    root = copy_root(tmp_path)
    (root / "lumped" / "package.sp").unlink()
    with pytest.raises(model.ModelError, match="package.sp: missing"):
        model.read_parameters(write(tmp_path / "parameters.json", synthetic_parameters()), root)


def test_package_instance_must_be_in_the_bench(tmp_path):
    root = copy_root(tmp_path)
    deck = root / "benches" / "model" / "amplifier.sp"
    deck.write_text(deck.read_text().replace("xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package", ""))
    with pytest.raises(model.ModelError, match="0 instances of package"):
        model.read_parameters(write(tmp_path / "parameters.json", synthetic_parameters()), root)


def test_missing_lumped_value_fails(tmp_path):
    (tmp_path / "lumped").mkdir()
    (tmp_path / "lumped" / "transformer.sp").write_text((ROOT / "lumped" / "transformer.sp").read_text())
    lines = (ROOT / "lumped" / "transformer_drawn.sp").read_text().splitlines()
    (tmp_path / "lumped" / "transformer_drawn.sp").write_text("\n".join(line for line in lines if not line.startswith(".param q2=")))
    (tmp_path / "lumped" / "input_match.sp").write_text((ROOT / "lumped" / "input_match.sp").read_text())
    with pytest.raises(model.ModelError, match="q2"):
        model.read_parameters(write(tmp_path / "parameters.json", synthetic_parameters()), tmp_path)


# MODEL BENCH

def test_partition_of_a_flat_core():
    devices = model_bench.read_core(ROOT / "tests/cases/flat_core.spice")
    amplifier, buffer_device, blocks = model_bench.partition(devices)
    assert amplifier.name == "Xmerged2" and buffer_device.name == "Xmerged12"
    names = {name: sorted(device.name for device in members) for name, members in blocks.items()}
    assert names["cex"] == ["Xmerged8"] and names["ct"] == ["X23"] and names["rd"] == ["X849"] and names["cin"] == ["X715"]
    assert names["buffer"] == ["X1212", "X1213", "X1306", "X978", "Xmerged12", "Xmerged7"]
    assert names["feed"] == ["X30", "X31", "X32", "X33"] and names["decap"] == ["X148", "X150"]
    assert names["bias"] == ["X348", "X349"] and names["shunt"] == ["X500", "Xmerged20"]
    assert names["modes"] == ["Cw8", "X600", "X601", "X602"]
    assert names["stage_supply"] == ["X402", "X403"]
    assert names["wiring"] == ["Cw0", "Cw5", "Cw6", "Cw7"] and names["floating"] == ["Cw1", "Rfloat2"]


def test_block_cut_keeps_the_grounds_as_ports():
    devices = model_bench.read_core(ROOT / "tests/cases/flat_core.spice")
    _, _, blocks = model_bench.partition(devices)
    text = model_bench.block_subcircuit("rd", blocks["rd"], model_bench.BLOCK_PORTS["rd"])
    assert text.splitlines() == [".subckt block_rd drain vdd_stage vss", "X849 drain vdd_stage vss rppd l=23.7u w=4u",
                                 ".ends block_rd"]
    buffer = model_bench.block_subcircuit("buffer", blocks["buffer"], model_bench.BLOCK_PORTS["buffer"])
    assert buffer.startswith(".subckt block_buffer drain rfout vdd pbias vss vss_buf xbuf_drain xbuf_gate xbuf_pgate\n")
    with pytest.raises(model_bench.BenchError, match="touches vss,"):
        model_bench.block_subcircuit("rd", blocks["rd"], ("drain", "vdd_stage"))


def replaced_core(tmp_path, old, new):
    text = (ROOT / "tests/cases/flat_core.spice").read_text()
    assert old in text
    (tmp_path / "core.spice").write_text(text.replace(old, new))
    return tmp_path / "core.spice"


def test_partition_without_the_amplifying_device_fails(tmp_path):
    path = replaced_core(tmp_path, "Xmerged2 source gate drain", "Xmerged2 source gate xother")
    with pytest.raises(model_bench.BenchError, match="amplifying device"):
        model_bench.partition(model_bench.read_core(path))


def test_device_of_no_block_fails(tmp_path):
    path = replaced_core(tmp_path, "Cw5 drain source", "Cw5 drain xstray")
    with pytest.raises(model_bench.BenchError, match="no block"):
        model_bench.partition(model_bench.read_core(path))


def test_inner_net_in_two_blocks_fails(tmp_path):
    path = replaced_core(tmp_path, "X148 vdd vss", "X148 xbuf_gate xfeed_filter")
    with pytest.raises(model_bench.BenchError, match="xfeed_filter lies in blocks"):
        model_bench.partition(model_bench.read_core(path))


def test_core_with_the_old_ports_fails(tmp_path):
    path = replaced_core(tmp_path, "rfout vdd vdd_stage vss vss_stage vss_buf enable low_gain", "rfout vdd vss")
    with pytest.raises(model_bench.BenchError, match="ports"):
        model_bench.read_core(path)


def test_block_runs_drive_one_port_of_each_block():
    text = model_bench.block_run_deck({"vdd": 1.2, "enable": 1.2, "enable_b": 0.0, "lg_on": 0.0})
    runs = text.split(".control")[1].split("ac lin 9 2.40g 2.48g")[:-1]
    assert len(runs) == model_bench.RUNS == 12
    driven = [re.findall(r"alter @(\w+)\[acmag\]=1", run) for run in runs]
    assert driven[0] == [f"v{name}_{ports[0]}" for name, ports in model_bench.BLOCK_PORTS.items()]
    assert driven[5] == ["vwiring_pbias", "vbuffer_vss_buf"]
    assert driven[10] == ["vwiring_vss_buf"] and driven[11] == ["ibuffer_probe"]
    assert "ibuffer_probe buffer_probe buffer_vss_buf dc 0 ac 0" in text
    assert "buffer_vss_buf buffer_probe buffer_gate buffer_pgate block_buffer" in text
    assert "vstage_supply_vdd_stage stage_supply_vdd_stage 0 dc {v_vdd_stage} ac 0" in text
    # mode nets ride on the rail that drives them
    assert "vbias_enable bias_enable bias_vdd dc {v_enable - v_vdd}" in text
    assert "vfeed_lg_on feed_lg_on feed_vss dc {v_lg_on - v_vss}" in text
    assert "xshunt shunt_drain shunt_vss_stage shunt_vss shunt_lg_on block_shunt" in text


def test_block_on_a_mode_net_that_is_not_its_own_fails(tmp_path):
    path = replaced_core(tmp_path, "X148 vdd vss cap_cmim", "X148 vdd lg_on cap_cmim")
    _, _, blocks = model_bench.partition(model_bench.read_core(path))
    stray = [device for device in blocks["modes"] if device.name == "X148"]
    assert len(stray) == 1
    with pytest.raises(model_bench.BenchError, match="mode net lg_on"):
        model_bench.block_subcircuit("decap", stray, model_bench.BLOCK_PORTS["decap"])


def test_block_closed_on_its_ports():
    series = 1j * OMEGA * 1e-12 * numpy.array([[[1, -1], [-1, 1]]])
    model_bench.closed_on_ports("ct", "band", series)
    model_bench.closed_on_ports("wiring", "band", numpy.zeros((1, 2, 2)))
    grounded = series + numpy.array([[[0, 0], [0, 1e-3]]])
    with pytest.raises(model_bench.BenchError, match="global ground"):
        model_bench.closed_on_ports("ct", "band", grounded)


# FLATTENING

def test_flattening_of_a_hierarchical_core():
    devices = model_bench.read_core(ROOT / "tests/cases/hierarchical_core.spice")
    assert [device.line for device in devices] == [
        "xa_xr rfin xa_mid vss rppd w=1u l=2u",
        "xa_xc xa_mid drain cap_cmim w=10u l=10u",
        "xb_xinner_xr rfout xb_xinner_mid vss rppd w=1u l=2u",
        "xb_xinner_xc xb_xinner_mid vdd cap_cmim w=10u l=10u",
        "cxb_c1 rfout 0 1f",
        "xm1 drain gate source vss sg13_lv_nmos w=1u l=0.13u ng=1",
    ]


def test_flat_core_reads_unchanged():
    text = (ROOT / "tests/cases/flat_core.spice").read_text().splitlines()
    devices = model_bench.read_core(ROOT / "tests/cases/flat_core.spice")
    assert [device.line for device in devices] == text[2:-1]


def test_schematic_of_the_project_partitions(tmp_path):
    # the cells that signoff hands a command bench on the schematic view
    cells = ["lna_stage", "cgm_bias", "gate_feed", "out_buffer", "decap", "mode_drivers", "spirx_core"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "netlist" / f"{cell}.sp").read_text() for cell in cells))
    amplifier, buffer_device, blocks = model_bench.partition(model_bench.read_core(path))
    assert amplifier.line == "xstage_xm1 drain gate source vss sg13_lv_nmos w=200u l=0.13u ng=80"
    assert buffer_device.line == "xbuf_xmn xbuf_drain xbuf_gate vss_buf vss sg13_lv_nmos w=250u l=0.13u ng=50"
    assert model_bench.buffer_pmos(blocks).line == "xbuf_xmp xbuf_drain xbuf_pgate vdd vdd sg13_lv_pmos w=188u l=0.3u ng=94"
    names = {name: sorted(device.name for device in members) for name, members in blocks.items()}
    assert names["buffer"] == ["xbuf_xcc", "xbuf_xcg", "xbuf_xco1", "xbuf_xco2", "xbuf_xcp", "xbuf_xmn", "xbuf_xmp",
                               "xbuf_xrf", "xbuf_xrp"]
    assert names["stage_supply"] == ["xstage_xcstage1", "xstage_xcstage2", "xstage_xcstage3", "xstage_xcstage4",
                                     "xstage_xcstage5", "xstage_xcstage6", "xstage_xrfilt"]
    assert len(names["decap"]) == 14 and len(names["bias"]) == 12 and len(names["feed"]) == 8
    assert names["shunt"] == ["xstage_xclg1", "xstage_xclg2", "xstage_xmlg"] and len(names["modes"]) == 6
    assert "xbias_sense" in {net for device in blocks["bias"] for net in device.nets}
    assert names["wiring"] == [] and names["floating"] == []


@pytest.mark.parametrize("old, new, message", [
    (".subckt pair a b vss", ".subckt couple a b vss", "no subcircuit pair"),
    ("xa rfin drain vss pair", "xa rfin drain pair", "2 nets for the 3 ports"),
    (".ends wrap", "", "nested|inside wrap"),
    (".ends spirx_core", "", "no .ends"),
    ("xinner in out vss pair", "xinner in out vss wrap", "instantiates itself"),
    ("xa rfin drain vss pair", "xa rfin drain vss pair m=2", "parameters of pair"),
    ("c1 in 0 1f", "c1 in 0 1f\n.param x=1", ".param inside wrap"),
    ("xm1 drain gate", "xm1 drain gate source vss sg13_lv_nmos w = 1u\nxm2 drain gate", "name=value"),
    (".subckt pair a b vss", "rstray a b 1\n.subckt pair a b vss", "outside any subcircuit"),
])
def test_garbled_hierarchy_fails(tmp_path, old, new, message):
    text = (ROOT / "tests/cases/hierarchical_core.spice").read_text()
    assert old in text
    (tmp_path / "core.spice").write_text(text.replace(old, new, 1))
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_core(tmp_path / "core.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_core(tmp_path / "absent.spice")


@pytest.mark.parametrize("log", ["m1_gm = 0.05\nm1_gm = 0.05\n", "m1_gm = fast\n", "", "m1_gm = nan\n"])
def test_echoed_value_must_be_one_finite_number(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log, ("gm",), "m1_")


def test_drain_grid_is_read(tmp_path):
    (tmp_path / "mbuf_grid.txt").write_text(" v-sweep v(g,b) v(d,b) i(vd)\n"
                                            "-0.06 -0.06 -0.1 -1.5e-3\n0.06 0.06 -0.1 -6.0e-3\n")
    grid_read = model_bench.drain_grid(tmp_path, "mbuf_grid.txt")
    assert grid_read == {"vgs": [-0.06, 0.06], "vds": [-0.1, -0.1], "id": [1.5e-3, 6.0e-3]}


@pytest.mark.parametrize("text", [None, "", " v-sweep v(g,b) v(d,b)\n-0.06 -0.06 -0.1\n",
                                  " v-sweep v(g,b) v(d,b) i(vd)\n-0.06 -0.06 -0.1 nan\n"])
def test_missing_or_garbled_drain_grid_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "mbuf_grid.txt").write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.drain_grid(tmp_path, "mbuf_grid.txt")


def test_buffer_pmos_is_found():
    _, _, blocks = model_bench.partition(model_bench.read_core(ROOT / "tests/cases/flat_core.spice"))
    pmos = model_bench.buffer_pmos(blocks)
    assert pmos.name == "Xmerged7" and pmos.nets[1] == "xbuf_pgate"


@pytest.mark.parametrize("new, message", [
    ("Xmerged7 vdd xbuf_pgate xbuf_drain xbuf_well", "bulk on vdd"),
    ("Xmerged7 vdd pbias xbuf_drain vdd", "not gated inside the buffer"),
    ("Xmerged7 vdd xbuf_pgate xbuf_other vdd", "found 0"),
])
def test_misplaced_buffer_pmos_fails(tmp_path, new, message):
    path = replaced_core(tmp_path, "Xmerged7 vdd xbuf_pgate xbuf_drain vdd", new)
    _, _, blocks = model_bench.partition(model_bench.read_core(path))
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.buffer_pmos(blocks)


def test_echoed_values_are_read():
    assert model_bench.echoed("x\nm1_gm = 0.0468\nm1_gds = 1.7E-3\n", ("gm", "gds"), "m1_") == {"gm": 0.0468, "gds": 1.7e-3}


def test_run_sets_the_transformer_coupling(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n.param k=-0.62\n.param q1=7.5\n.param kc=3\n")
    settings = model_bench.transformer_settings(header)
    assert settings == {"k": -0.62, "q1": 7.5}
    lumped = model.coils_from(ROOT / "lumped" / "transformer.sp")
    drawn = model.coils_from(ROOT / "lumped" / "transformer.sp", settings)
    assert lumped.k == pytest.approx(-0.7)
    assert drawn.k == pytest.approx(-0.62)
    assert drawn.r1 == pytest.approx(lumped.r1 * 10 / 7.5)
    assert drawn.l2 == lumped.l2


def test_run_sets_the_transformer_inductances(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n.param q1=7.5\n.param l1=1.9176n\n.param l2=0.2786n\n")
    settings = model_bench.transformer_settings(header)
    assert settings == {"q1": 7.5, "l1": pytest.approx(1.9176e-9), "l2": pytest.approx(0.2786e-9)}
    drawn = model.coils_from(ROOT / "lumped" / "transformer.sp", settings)
    assert drawn.l1 == pytest.approx(1.9176e-9)
    assert drawn.l2 == pytest.approx(0.2786e-9)
    assert drawn.r1 == pytest.approx(2 * math.pi * 2.44e9 * 1.9176e-9 / 7.5)


def test_header_without_settings_keeps_the_lumped_values(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    assert model_bench.transformer_settings(header) == {}
