import math

import numpy
import pytest

from spirx.transformer import Transformer, TransformerError, parse_value, read

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
EXAMPLE = dict(l1=2e-9, l2=0.3e-9, c1=100e-15, c2=60e-15, cm=40e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_limits_match_closed_forms(sign):
    near = Transformer(k=sign * (1 - 1e-9), **EXAMPLE)
    frequency = numpy.array([1e9, 3e9, 6e9])
    assert numpy.allclose(near.input_impedance(frequency), near.limit_impedance(frequency, sign), rtol=1e-6)
    expected = 1 / (2 * math.pi * math.sqrt(EXAMPLE["l1"] * near.limit_capacitance(sign)))
    assert near.self_resonance() == pytest.approx(expected, rel=1e-6)


def test_negative_limit_is_not_the_printed_form():
    near = Transformer(k=-(1 - 1e-9), **EXAMPLE)
    assert near.self_resonance() / 1e9 == pytest.approx(8.25, abs=0.01)
    n = near.n
    printed = EXAMPLE["c1"] + n ** 2 * EXAMPLE["c2"] + (1 + n ** 2) * EXAMPLE["cm"]
    assert 1 / (2 * math.pi * math.sqrt(EXAMPLE["l1"] * printed)) / 1e9 == pytest.approx(9.04, abs=0.01)


def test_negative_coupling_resonates_lower():
    assert Transformer(k=-0.7, **EXAMPLE).self_resonance() < Transformer(k=0.7, **EXAMPLE).self_resonance()


def test_impedance_is_infinite_at_self_resonance():
    transformer = Transformer(k=-0.7, **EXAMPLE)
    resonance = transformer.self_resonance()
    assert abs(transformer.input_impedance(resonance * (1 - 1e-7))) > 1e6
    assert abs(transformer.input_impedance(resonance / 2)) < 1e4


def test_low_frequency_is_primary_inductance():
    transformer = Transformer(k=-0.7, **EXAMPLE)
    impedance = transformer.input_impedance(1e6)
    assert impedance.imag / (2 * math.pi * 1e6) == pytest.approx(EXAMPLE["l1"], rel=1e-4)


@pytest.mark.parametrize("k", [1.0, -1.0, 1.2])
def test_coupling_of_one_or_more_fails(k):
    with pytest.raises(TransformerError):
        Transformer(k=k, **EXAMPLE)


def test_negative_inductance_fails():
    with pytest.raises(TransformerError):
        Transformer(k=-0.7, **{**EXAMPLE, "l2": -0.3e-9})


def test_parse_value():
    assert parse_value("2.44g") == pytest.approx(2.44e9)
    assert parse_value("1.5meg") == pytest.approx(1.5e6)
    assert parse_value("-0.7") == -0.7
    assert parse_value("35f") == pytest.approx(35e-15)
    with pytest.raises(TransformerError):
        parse_value("1.2.3n")


def test_reads_project_transformer():
    transformer = read(ROOT / "lumped" / "transformer.sp")
    assert transformer.k == pytest.approx(-0.7)
    assert transformer.self_resonance() >= 10e9


def netlist(tmp_path, body):
    path = tmp_path / "transformer.sp"
    path.write_text(".subckt transformer d1 d2 s1 s2\n" + body + ".ends transformer\n")
    return path


GOOD = ".param l1=1.5n\n.param l2=0.25n\n.param k=-0.7\n.param c1=60f\n.param c2=40f\n.param cm=30f\n"


def test_reads_good_netlist(tmp_path):
    assert read(netlist(tmp_path, GOOD)).l2 == pytest.approx(0.25e-9)


@pytest.mark.parametrize("body", [
    GOOD.replace("cm=30f", "cm=thirty"),
    GOOD.replace(".param cm=30f\n", ""),
    GOOD.replace("k=-0.7", "k=-1.3"),
    GOOD.replace("l1=1.5n", "l1=-1.5n"),
    GOOD + ".param k=0.7\n",
    GOOD.replace(".param c1=60f", ".param c1 60f"),
])
def test_bad_netlist_fails(tmp_path, body):
    with pytest.raises(TransformerError):
        read(netlist(tmp_path, body))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TransformerError):
        read(tmp_path / "absent.sp")
