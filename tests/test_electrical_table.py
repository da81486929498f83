import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "electrical_table", Path(__file__).resolve().parent.parent / "doc" / "electrical_table.py")
electrical_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(electrical_table)

LIMITS = {"settling": {"about": "Buffer settling", "bench": "settle", "limit": "at most 200", "unit": "ns"}}


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"settling,{where},{value},ns,schematic\n"
                                                             for where, value in rows))
    return path


@pytest.mark.parametrize("rows", [[("tt", 111.3), ("ss_cold", 88.4), ("ff_hot", 113.4)],
                                  [("ff_hot", 113.4), ("ss_cold", 88.4), ("tt", 111.3)]])
def test_least_typical_and_greatest_in_either_order(tmp_path, rows):
    line = electrical_table.table(LIMITS, electrical_table.read_values(values_file(tmp_path, rows))).splitlines()[2]
    assert "| 88.4 | 111.3 | 113.4 | tt, ss_cold, ff_hot | extracted clamps, buffer and bias |" in line


def test_two_values_at_one_corner_are_kept(tmp_path):
    rows = [("tt", 111.3), ("tt", 77.2), ("ss_cold", 106.1)]
    line = electrical_table.table(LIMITS, electrical_table.read_values(values_file(tmp_path, rows))).splitlines()[2]
    assert "| 77.2 | 111.3 / 77.2 | 111.3 | tt, ss_cold |" in line


def test_mismatch_corner_is_read_from_its_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nsettling,"tt vdd=1.62, sigma of 40 samples",0.0106,%,x\n')
    assert electrical_table.read_values(path) == {"settling": {"tt": [0.0106]}}


def test_unmeasured_row_is_said(tmp_path):
    line = electrical_table.table(LIMITS, {}).splitlines()[2]
    assert "not measured" in line


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        electrical_table.read_values(values_file(tmp_path, [("tt", "n/a")]))


def test_limits_of_the_project_are_read():
    limits = electrical_table.read_limits(Path(__file__).resolve().parent.parent / "signoff" / "warpquad.limits.toml")
    assert limits["settling"]["limit"] == "at most 200"
    assert limits["swing_stretch"]["limit"] == "at least 500 (stretch)"
