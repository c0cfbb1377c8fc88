"""Known-answer runs of the bench measurements on small ngspice decks."""

import math
from pathlib import Path

import pytest

from spirx import post, transformer, transformer_solve

ROOT = Path(__file__).resolve().parent.parent


def test_pad_sparam(ngspice):
    folder = ngspice("pad_sparam.sp")
    figures = post.scattering(folder)
    assert figures["s21_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["s21_min_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["s12_max_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["s11_max_db"] < -40
    assert figures["s12_drop_db"] == pytest.approx(6.0206 - 3.0103, abs=0.01)
    assert figures["mu_min"] == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("celsius", [16.85, 85.0])
def test_pad_noise_figure(ngspice, celsius):
    folder = ngspice("pad_noise.sp", {"@TEMPERATURE@": f"{celsius}"})
    loss = 10 ** (3.0103 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    figures = post.noise(folder)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.01)


def test_ringdown_sees_unstable_tank(ngspice):
    folder = ngspice("unstable_tank.sp")
    assert post.compression(folder)["ringdown_mv"] > 1.0


def test_coarse_step_hides_unstable_tank(ngspice):
    folder = ngspice("unstable_tank.sp", {"0 2p": "0 10p"})
    assert post.compression(folder)["ringdown_mv"] < 1.0


def test_transformer_coupling_from_z(ngspice):
    folder = ngspice("transformer_z.sp", files=["lumped/transformer.sp", "lumped/transformer_drawn.sp"])
    frequency, (v_primary, v_secondary) = post.rf.read_complex(folder / "z_primary.txt", 2)
    _, (v_reverse_primary, v_reverse_secondary) = post.rf.read_complex(folder / "z_secondary.txt", 2)
    coupling = transformer.coupling_from_z(frequency[0], v_primary[0], v_secondary[0], v_reverse_secondary[0])
    assert coupling == pytest.approx(-0.7, abs=0.005)
    assert v_secondary[0] == pytest.approx(v_reverse_primary[0], rel=1e-6)


def test_run_sets_the_transformer_inductances(ngspice):
    """Palace's L1 and L2 set after the lumped file, where signoff sim --at places them, with R1
    following L1 at the lumped file's Q1 of 10."""
    drawn = transformer_solve.read_values(ROOT / "lumped" / "transformer_drawn.sp")
    late = f".param l1={drawn['palace_l1']!r}\n.param l2={drawn['palace_l2']!r}\n"
    folder = ngspice("transformer_z.sp", {".endc\n.end": f".endc\n{late}.end"},
                     files=["lumped/transformer.sp", "lumped/transformer_drawn.sp"])
    frequency, (z11, _) = post.rf.read_complex(folder / "z_primary.txt", 2)
    _, (_, z22) = post.rf.read_complex(folder / "z_secondary.txt", 2)
    omega = 2 * math.pi * frequency[0]
    assert z11[0].imag / omega == pytest.approx(drawn["palace_l1"], rel=1e-3)
    assert z22[0].imag / omega == pytest.approx(drawn["palace_l2"], rel=1e-3)
    assert z11[0].real == pytest.approx(2 * math.pi * 2.44e9 * drawn["palace_l1"] / 10, rel=1e-3)


@pytest.mark.parametrize("device", ["rppd", "rhigh"])
def test_poly_resistors_make_noise(ngspice, device):
    folder = ngspice("poly_noise.sp", {"@DEVICE@": device}, kit=True)
    resistance = float(next(line for line in ngspice.stdout.splitlines() if line.startswith("resistance")).split("=")[1])
    _, (density,) = post.rf.read_real(folder / "poly_noise.txt", 1)
    expected = math.sqrt(4 * post.rf.BOLTZMANN * 300.15 * resistance)
    assert density == pytest.approx(expected, rel=0.03)


def bench_lines(name, keep):
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if keep(line))


def test_power_bench_current_and_power(ngspice):
    bench = bench_lines("power.sp", lambda line: not line.lower().startswith(".include"))
    package = (ROOT / "lumped" / "package.sp").read_text()
    ngspice("resistive_amplifier.sp", {"@BENCH@": bench, "@PACKAGE@": package})
    printed = dict(line.split(" = ") for line in ngspice.stdout.splitlines() if line.startswith(("current_ma", "power_mw")))
    current = 1.2 / (0.5 + 100 + 0.1)  # supply bond, stand-in, vss bond
    assert float(printed["current_ma"]) == pytest.approx(1e3 * current, rel=1e-3)
    assert float(printed["power_mw"]) == pytest.approx(1e3 * 1.2 * current, rel=1e-3)


@pytest.mark.parametrize("start, before", [(None, 0.0), ("0", 6.325e-3)])
def test_amplify_tone_starts_at_tone_start(ngspice, start, before):
    tone = bench_lines("amplify.sp", lambda line: line.startswith((".param tone_start", "btone")))
    if start is not None:
        tone += f"\n.param tone_start={start}"
    folder = ngspice("tone_start.sp", {"@TONE@": tone})
    time, (source,) = post.rf.read_real(folder / "tone.txt", 1)
    periods = 40 / post.CENTRE
    assert post.rf.tone_amplitude(time, source, post.CENTRE, 1.281e-6, 1.281e-6 + periods) == pytest.approx(before, abs=1e-5)
    assert post.rf.tone_amplitude(time, source, post.CENTRE, 1.301e-6, 1.301e-6 + periods) == pytest.approx(6.325e-3, abs=1e-5)
