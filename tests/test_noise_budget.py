import math

import pytest

from spirx import noise_budget
from spirx.noise_budget import BudgetError

from conftest import CASES, ROOT

SHARES = {"match": 20, "m1": 25, "cex": 10, "secondary": 5, "primary": 10, "gate_feed": 5, "rd": 5, "buffer": 15, "rest": 5}


# Output noise of each device in 1e-20 V^2/Hz, flat over the band, and an input noise that
# gives F = 2 against the noiseless 50 ohm port at 290 K. The _thermal and _idid entries are
# parts of their device's total, so the output is the sum of the totals alone.
DEVICE_NOISE = {
    "onoise_r.xdut.xmatch.rg": 2000, "onoise_r.xdut.xmatch.rg_thermal": 2000,
    "onoise_n.xdut.xcore.xm1.nsg13_lv_nmos": 2500, "onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_idid": 2500,
    "onoise_n.xdut.xcore.xcex.nsg13_lv_nmos": 1000, "onoise_r.xdut.xtr.r2": 500, "onoise_r.xdut.xtr.r1": 1000,
    "onoise_n.xdut.xcore.xrgate.nr1": 300, "onoise_n.xdut.xcore.xmmir.nsg13_lv_pmos": 200,
    "onoise_n.xdut.xcore.xrd.nr1": 500, "onoise_n.xdut.xcore.xmn.nsg13_lv_nmos": 500,
    "onoise_n.xdut.xcore.xmp.nsg13_lv_pmos": 500, "onoise_n.xdut.xcore.xrstop.nr1": 500,
    "onoise_r.xpackage.rpad1": 400, "onoise_r.xdut.xcore.rfloat0": 100,
}
OUTPUT_NOISE = 10000
INPUT_NOISE = math.sqrt(4 * 1.380649e-23 * 290 * 50)


def raw_case():
    """An ASCII noise raw file of ngspice's layout, at 2.40, 2.44 and 2.48 GHz."""
    names = ["inoise_spectrum", *DEVICE_NOISE, "onoise_spectrum"]
    densities = [INPUT_NOISE, *(math.sqrt(power * 1e-20) for power in DEVICE_NOISE.values()),
                 math.sqrt(OUTPUT_NOISE * 1e-20)]
    lines = ["Title: * noise budget test", "Date: Thu Dec 24 12:00:00  2026", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names) + 1}",
             "No. Points: 3", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, frequency in enumerate((2.40e9, 2.44e9, 2.48e9)):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in densities]
        lines.append("")
    return "\n".join(lines) + "\n"


def read(raw=None, cells=None):
    raw = raw if raw is not None else raw_case()
    cells = cells if cells is not None else (CASES / "noise_budget_cells.spice").read_text()
    names, data = noise_budget.read_raw(raw)
    return noise_budget.budget(names, data, noise_budget.read_core(cells))


# KNOWN ANSWER
def test_shares_and_total():
    """The case's inoise gives F = 2, and its devices hold the shares above in per cent."""
    result = read()
    rows = {name: (count, share, added) for name, count, share, added in result.rows()}
    assert list(rows) == list(noise_budget.CONTRIBUTORS)
    for name, share in SHARES.items():
        assert rows[name][1] == pytest.approx(share, abs=1e-9)
    assert rows["gate_feed"][0] == 2 and rows["buffer"][0] == 3 and rows["rest"][0] == 2
    assert result.nf_db == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert result.summed_nf_db() == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert rows["match"][2] == pytest.approx(10 * math.log10(1.2), abs=1e-9)
    assert sum(row[2] for row in rows.values()) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_sum_against_the_bench():
    result = read()
    assert noise_budget.check_sum(result, 3.03)[0]
    assert not noise_budget.check_sum(result, 3.07)[0]
    table = noise_budget.list_table(result, 3.07, "the test's case")
    assert "is NOT within 0.05 dB" in table


# FAILURES
@pytest.mark.parametrize("old, new, message", [
    ("\t2.440000000000000e+09", "\t2.44e+09 Hz", "is not a number"),
    ("\t5.000000000000000e-09\n\t5.000000000000000e-09\n\t3.16", "\t5.000000000000000e-09\n\tnan\n\t3.16", "not finite"),
    ("No. Points: 3", "No. Points: 4", "the values end"),
    ("Noise Spectral Density Curves", "Integrated Noise", "expected 'Noise Spectral"),
    ("xdut.xtr.r2", "xdut.xtr.r3", "no device of transformer secondary"),
    ("\t1.000000000000000e-08", "\t1.100000000000000e-08", "the devices' noise adds"),
    ("xcore.xm1.", "xcore.xm9.", "the core's cells hold no xm9"),
])
def test_garbled_raw_fails(old, new, message):
    raw = raw_case()
    assert old in raw
    with pytest.raises(BudgetError, match=message):
        read(raw=raw.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("xcex source gate source", "xcex source gate drain", "2 devices of M1"),
    ("xcex source gate source", "xcex source gate vss", "no device of Cex"),
    ("xmmir xfeed_replica", "xmmir replica", "gate feed .* holds no sg13_lv_pmos"),
    ("xrstop xbuf_gate", "+ xrstop xbuf_gate", "continuation lines"),
    (".subckt spirx_core", ".subckt other_core", "no .subckt spirx_core"),
])
def test_garbled_cells_fail(old, new, message):
    cells = (CASES / "noise_budget_cells.spice").read_text()
    assert old in cells
    with pytest.raises(BudgetError, match=message):
        read(cells=cells.replace(old, new))


def test_m1_with_drain_and_source_swapped_is_read():
    cells = (CASES / "noise_budget_cells.spice").read_text()
    swapped = cells.replace("xm1 drain gate source vss", "xm1 source gate drain vss")
    assert swapped != cells
    assert read(cells=swapped).rows() == read(cells=cells).rows()


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(BudgetError, match="missing"):
        noise_budget.read_run(tmp_path)


def test_printed_figures():
    output = "noise tt: nf_max_db=3.5646, nf_db=3.5349\nnoise_budget tt: nf_db=3.5349\n"
    assert noise_budget.figure_of(output, "noise") == pytest.approx(3.5349)
    with pytest.raises(BudgetError, match="expected one"):
        noise_budget.figure_of(output, "sparam")
    with pytest.raises(BudgetError, match="printed no nf_db"):
        noise_budget.figure_of("noise tt: nf_max_db=3.5\n", "noise")
    with pytest.raises(BudgetError, match="not a number"):
        noise_budget.figure_of("noise tt: nf_db=none\n", "noise")


# DECK VARIANT
def test_variant_of_the_bench():
    deck = noise_budget.variant_deck((ROOT / "benches" / "noise.sp").read_text())
    lines = deck.splitlines()
    noise = [line for line in lines if line.startswith("noise ")]
    assert len(noise) == 1 and noise[0].endswith(" 1")
    assert lines.index(f"write {noise_budget.VARIANT}.raw") == lines.index(".endc") - 1
    assert "xpackage" in deck


def test_variant_needs_one_noise_line():
    with pytest.raises(BudgetError, match="0 noise lines"):
        noise_budget.variant_deck("title\n.control\nac dec 10 1 10\n.endc\n.end\n")
    with pytest.raises(BudgetError, match="2 noise lines"):
        noise_budget.variant_deck("title\n.control\nnoise v(a) v1 lin 3 1 2\nnoise v(a) v1 lin 3 1 2\n.endc\n.end\n")
