import pytest

from spirx import datasheet, records, rf

LIMITS = """kind = "models"
[[spec]]
name = "gain"
figure = "sparam.s21_db"
min = 11
unit = "dB"

[[spec]]
name = "window"
figure = "compression.gain_change_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "agreement"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
"""


def write_case(tmp_path, rows):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return [(tmp_path / "config.toml", values)]


def test_margin_takes_the_nearer_limit():
    row = {"min": -1, "max": 1}
    assert datasheet.margin(row, -0.51) == pytest.approx(0.49)
    assert datasheet.margin(row, 0.8) == pytest.approx(0.2)
    assert datasheet.margin({"max": 0.5}, 0.7) == pytest.approx(-0.2)


@pytest.mark.parametrize("order", [("17.6", "15.9"), ("15.9", "17.6")])
def test_table_picks_the_worst_in_either_order(tmp_path, order):
    rows = [f"gain,tt sample {n},{value},dB,configured" for n, value in enumerate(order, start=1)]
    rows += ["window,tt,-0.37,dB,configured", "window,ss_cold,-0.51,dB,configured", "agreement,tt,0.03,dB,configured"]
    text = datasheet.table(write_case(tmp_path, rows))
    assert "15.90 (worst of 2)" in text
    assert "     - 4.9 dB" in text  # least margin of gain
    assert "     - 0.49 dB" in text  # window at ss_cold
    assert "model against extracted" in text


def test_row_without_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no value of row window"):
        datasheet.table(write_case(tmp_path, ["gain,tt,17.6,dB,configured", "agreement,tt,0.03,dB,configured"]))


@pytest.mark.parametrize("line", ["gain,tt,fast,dB,configured", "gain,tt,nan,dB,configured"])
def test_garbled_value_fails(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(write_case(tmp_path, [line]))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# MODEL RECORDS

def test_printed_figures_are_read(tmp_path):
    (tmp_path / "command.log").write_text("model bench\ns21_db = 17.61\ntransistor_s21_db = 17.58\n")
    assert records.printed_figures(tmp_path) == {"s21_db": 17.61, "transistor_s21_db": 17.58}


def test_garbled_printed_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text("s21_db = seventeen\n")
    with pytest.raises(rf.MeasurementError):
        records.printed_figures(tmp_path)
    with pytest.raises(rf.MeasurementError, match="missing"):
        records.printed_figures(tmp_path / "absent")


def test_agreement_table_needs_every_figure(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("s21_db = 17.61\ntransistor_s21_db = 17.58\n")
    with pytest.raises(rf.MeasurementError, match="s12_db"):
        records.agreement_table(tmp_path, ["tt"])


@pytest.mark.parametrize("order", [("17.6", "15.9"), ("15.9", "17.6")])
def test_summary_names_the_worst_corner_in_either_order(tmp_path, order):
    rows = [f"gain,{corner},{value},dB,configured" for corner, value in zip(("tt", "ss_cold"), order)]
    rows += ["window,tt,-0.37,dB,configured", "window,ss_cold,1.2,dB,configured", "agreement,tt,0.03,dB,configured"]
    text = datasheet.summary(write_case(tmp_path, rows), "a test run")
    worst_corner = "ss_cold" if order[1] == "15.9" else "tt"
    assert f"| `gain` | >= 11 dB | 15.90 dB | {worst_corner} |" in text
    assert "| `window` | -1 to 1 dB | 1.2 dB (not met) | ss_cold |" in text
    assert text.startswith("From a test run.")


def test_readme_section_is_replaced_between_its_markers():
    text = f"intro\n{datasheet.README_START}\nold\n{datasheet.README_END}\nrest\n"
    assert datasheet.replace_between(text, "new\n") == f"intro\n{datasheet.README_START}\nnew\n{datasheet.README_END}\nrest\n"


@pytest.mark.parametrize("text", ["no markers", f"{datasheet.README_END}\n{datasheet.README_START}\n"])
def test_readme_without_its_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_between(text, "new\n")
