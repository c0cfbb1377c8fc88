import math
import stat
from pathlib import Path

import pytest

from spirx import wiring_groups

CASE = Path(__file__).resolve().parent / "cases" / "wiring_core.spice"


@pytest.fixture
def found():
    text, capacitors, roles = wiring_groups.read(CASE)
    return text, {group.name: group for group in wiring_groups.groups(capacitors, roles)}


def test_nets_take_their_roles():
    _, _, roles = wiring_groups.read(CASE)
    assert roles["net_12_5"] == "floating"
    assert roles["xbuf_drain"] == "signal"
    assert roles["xdecap_damp"] == "supply"
    assert roles["vss_stage"] == "ground"


@pytest.mark.parametrize("name, femtofarads, capacitors", [
    ("signal_wiring", 3 + 0.5 + 10 + 44 + 87 + 11 + 0.4 + 6 + 48 + 1, 10),
    ("stage_nets", 3 + 0.5 + 44 + 87 + 11 + 0.4 + 48 + 1, 8),
    ("signals_to_vss", 44 + 11, 2),
    ("signals_to_vss_stage", 87 + 1, 2),
    ("signals_to_vdd_stage", 48, 1),
    ("signal_to_signal", 3 + 0.4 + 6, 3),
    ("floating_metal", 0.5 + 10, 2),
    ("ground_to_ground", 680, 1),
    ("supply_wiring", 336 + 1130, 2),
    ("rfin-vss_stage", 88, 2),
    ("gate-vss", 44, 1),
    ("drain-gate", 3, 1),
    ("xdecap_damp-vss", 1130, 1),
])
def test_groups_hold_their_capacitors(found, name, femtofarads, capacitors):
    group = found[1][name]
    assert group.femtofarads == pytest.approx(femtofarads)
    assert len(group.lines) == capacitors


def test_small_and_floating_pairs_stay_in_the_aggregates(found):
    names = set(found[1])
    assert "gate-source" not in names
    assert not any("net_12_5" in name for name in names)
    assert not {"signals_to_vss_buf", "signals_to_vdd"} & names


def test_removal_leaves_every_other_line(found):
    text, groups = found
    kept = wiring_groups.without(text, groups["rfin-vss_stage"]).splitlines()
    removed = [line for line in text.splitlines() if line.startswith(("Cw4 ", "Cw12 "))]
    assert len(removed) == 2
    assert kept == [line for line in text.splitlines() if line not in removed]
    assert wiring_groups.without(text, groups["ground_to_ground"]).count("\n") == text.count("\n") - 1


@pytest.mark.parametrize("line", [
    "Cw20 drain vss",
    "Cw20 drain vss 4x",
    "Cw20 drain vss 4f m=2",
    "Cw20 drain vss -4f",
    "+ 4f",
])
def test_garbled_capacitor_fails(line):
    text = CASE.read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(wiring_groups.WiringError):
        wiring_groups.parse(text)


def test_missing_or_bare_netlist_fails(tmp_path, capsys):
    assert wiring_groups.main([str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt core a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(wiring_groups.WiringError, match="no wiring"):
        wiring_groups.read(bare)


PRINTED = ("sparam tt: s21_db=13.805, s21_min_db=13.665, s11_max_db=-11.762, s12_max_db=-47.979, "
           "s12_drop_db=6.6305, mu_min=1.0301\nrow s12_neutralised, missed: 6.63051 dB (at least 10) at tt\n")


def test_figures_come_from_the_printed_line():
    figures = wiring_groups.figures_of(PRINTED, "tt")
    assert figures == {"s12_drop_db": 6.6305, "s21_db": 13.805, "s11_max_db": -11.762, "s12_max_db": -47.979}


@pytest.mark.parametrize("output", [
    PRINTED.replace("s12_drop_db=6.6305, ", ""),
    PRINTED.replace("6.6305", "nan"),
    "sparam tt: x.spice is not an extraction of this cell: it holds 0 fF of wiring\n",
    "",
    PRINTED + PRINTED,
])
def test_a_run_without_a_drop_is_an_error(output):
    with pytest.raises(wiring_groups.WiringError):
        wiring_groups.figures_of(output, "tt")


def test_a_run_that_printed_no_drop_fails_the_table(tmp_path, capsys):
    stub = tmp_path / "signoff"
    stub.write_text("#!/bin/sh\necho 'sparam tt: s21_db=13.8, s11_max_db=-11.7, s12_max_db=-47.9'\nexit 1\n")
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    table = tmp_path / "runs" / "wiring_groups.rst"
    assert wiring_groups.main([str(CASE), "--out", str(tmp_path / "groups"), "--table", str(table),
                               "--signoff", str(stub), "--jobs", "1"]) == 1
    assert "printed no s12_drop_db" in capsys.readouterr().err
    assert "0.00" not in [line.split(",")[4] for line in table.with_suffix(".csv").read_text().splitlines()[1:]]
    assert "no value" in table.read_text()


def test_change_is_against_the_base(found):
    _, groups = found
    results = {
        "base": (None, {"s12_drop_db": 6.6, "s21_db": 13.8, "s11_max_db": -11.8, "s12_max_db": -48.0}),
        "gate-vss": (groups["gate-vss"], {"s12_drop_db": 7.9, "s21_db": 13.9, "s11_max_db": -11.5, "s12_max_db": -49.0}),
        "signal_wiring": (groups["signal_wiring"], {"s12_drop_db": 12.0, "s21_db": 14.0, "s11_max_db": -11.0, "s12_max_db": -52.0}),
        "rfin-vss_stage": (groups["rfin-vss_stage"], {"s12_drop_db": 4.0, "s21_db": 13.8, "s11_max_db": -11.8, "s12_max_db": -46.0}),
    }
    table = wiring_groups.rows(results)
    assert [row["group"] for row in table] == ["base", "signal_wiring", "rfin-vss_stage", "gate-vss"]
    changes = {row["group"]: row["drop_change_db"] for row in table}
    assert changes["base"] == 0
    assert changes["gate-vss"] == pytest.approx(1.3)
    assert changes["rfin-vss_stage"] == pytest.approx(-2.6)
    assert math.isclose(table[1]["capacitance_ff"], groups["signal_wiring"].femtofarads)
