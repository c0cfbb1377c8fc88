import pytest

from spirx import merge

HEADER = ".subckt core d g s vdd vss\n"
FOOTER = "C0 d vss 1.5f\n.ends\n"


def netlist(*devices):
    return HEADER + "".join(line + "\n" for line in devices) + FOOTER


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_merge_either_way_round():
    text, before, after = merge.merge(netlist(
        "X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2.5u l=0.13u pre_layout=0",
        "X1 s g d vss sg13_lv_nmos ad=0.6p pd=3u as=0.4p ps=2u w=2.5u l=0.13u pre_layout=0",
        "X2 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0 ps=0 w=2.5u l=0.13u pre_layout=0"))
    assert (before, after) == (3, 1)
    (fields,) = devices(text)
    values = parameters(fields)
    assert fields[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(7.5e-6)
    assert values["ng"] == "3"
    assert float(values["ad"]) == pytest.approx(0.4e-12 + 0.4e-12 + 0.4e-12)
    assert float(values["as"]) == pytest.approx(0.6e-12 + 0.6e-12)
    assert float(values["pd"]) == pytest.approx(6e-6)
    assert float(values["ps"]) == pytest.approx(6e-6)
    assert "C0 d vss 1.5f" in text


def test_unlike_fingers_stay_apart():
    text, before, after = merge.merge(netlist(
        "X0 d g s vss sg13_lv_nmos w=2.5u l=0.13u",
        "X1 d g s vss sg13_lv_nmos w=2.5u l=0.3u",
        "X2 d vdd s vss sg13_lv_nmos w=2.5u l=0.13u",
        "X3 d g s vdd sg13_lv_pmos w=2u l=0.3u"))
    assert (before, after) == (4, 4)


def test_shorted_device_splits_its_junction():
    text, _, _ = merge.merge(netlist(
        "X0 s g s vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2.5u l=0.3u",
        "X1 s g s vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2.5u l=0.3u"))
    values = parameters(devices(text)[0])
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["as"]) == pytest.approx(2e-12)
    assert float(values["pd"]) == pytest.approx(6e-6)


@pytest.mark.parametrize("line", [
    "X0 d g s vss sg13_lv_nmos w=2.5u l=0.13u as",
    "X0 d g s vss sg13_lv_nmos w=2.5x l=0.13u",
    "X0 d g s vss sg13_lv_nmos l=0.13u",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(line))


def test_missing_or_empty_netlist_fails(tmp_path, capsys):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(netlist())
    assert merge.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert "no MOS device" in capsys.readouterr().err
