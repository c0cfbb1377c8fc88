import gdstk
import pytest

from spirx import transformer_drc
from spirx.transformer_drc import DrcError

from conftest import ROOT

TM2 = 134


def strip(path, width):
    cell = gdstk.Cell("transformer")
    cell.add(gdstk.rectangle((0, 0), (40, width), layer=TM2))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_narrow_top_metal_fails(tmp_path):
    found = transformer_drc.run(strip(tmp_path / "narrow.gds", 1.0), tmp_path / "narrow")
    assert found.get("TM2.a") == 1


def test_wide_top_metal_passes(tmp_path):
    assert transformer_drc.run(strip(tmp_path / "wide.gds", 4.0), tmp_path / "wide") == {}


def test_missing_gds_fails(tmp_path):
    with pytest.raises(DrcError, match="missing"):
        transformer_drc.run(tmp_path / "absent.gds", tmp_path / "absent")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "main.lyrdb"
    report.write_text("<report-database><items><item><values/></item></items></report-database>")
    with pytest.raises(DrcError, match="without a rule"):
        transformer_drc.violations(report)
    with pytest.raises(DrcError, match="no report"):
        transformer_drc.violations(tmp_path / "absent.lyrdb")
