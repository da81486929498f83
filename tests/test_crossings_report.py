import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)


def values(*entries):
    return [{"row": row, "where": where, "value": str(value)} for row, where, value in entries]


def test_worst_of_a_minimum_row_in_either_order():
    row = {"name": "phase_margin", "min": 55}
    for pair in ((70.9, 85.2), (85.2, 70.9)):
        found = report.worst_by_corner(row, values(*(("phase_margin", "ff_hot", v) for v in pair)))
        assert found == {"ff_hot": pytest.approx(70.9)}


def test_worst_of_a_maximum_row_in_either_order():
    row = {"name": "settling", "max": 200}
    for pair in ((91.7, 110.5), (110.5, 91.7)):
        found = report.worst_by_corner(row, values(*(("settling", "ss_cold", v) for v in pair)))
        assert found == {"ss_cold": pytest.approx(110.5)}


def test_miss_against_each_kind_of_limit():
    assert report.misses({"min": 55}, 54.9) and not report.misses({"min": 55}, 55.1)
    assert report.misses({"max": 0.5}, 0.51) and not report.misses({"max": 0.5}, 0.49)


def test_limit_without_a_unit():
    assert report.limit_text({"min": 1}) == "at least 1"
    assert report.limit_text({"max": 5, "unit": "%"}) == "at most 5 %"


def test_extracted_cells_are_read_from_the_netlists(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "detector_core.spice").write_text("* detector_core, extracted by Magic\n")
    (tmp_path / "netlists" / "bias.schematic.spice").write_text(".subckt bias VDD VSS\n")
    assert report.extracted_cells(tmp_path) == ["detector_core"]


def test_missing_run_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.load_run(tmp_path)
