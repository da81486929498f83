import pytest

from post import column
from post.measures import MeasureError

# GAINS


def column_readings(gains, reference=1.0):
    readings = {}
    for quadrant, gain in zip(column.QUADRANTS, gains):
        readings[f"col{quadrant}_reference"] = reference
        readings[f"col{quadrant}_signal"] = reference - gain
    return readings


def test_gain_is_the_fall_from_reference_to_signal():
    assert column.gains(column_readings((0.37, 0.36, 0.35, 0.34))) == pytest.approx([0.37, 0.36, 0.35, 0.34])


def test_gain_mismatch_sign_and_size():
    values = column.gains(column_readings((0.303, 0.3, 0.29, 0.31)))
    assert column.gain_mismatch_pct(values) == pytest.approx(1.0)
    values = column.gains(column_readings((0.15, 0.3, 0.3, 0.3)))
    assert column.gain_mismatch_pct(values) == pytest.approx(-50.0)


def test_rising_column_fails():
    with pytest.raises(ValueError):
        column.gains(column_readings((0.3, -0.3, 0.3, 0.3)))


def test_spread_takes_the_extremes_in_either_order():
    assert column.spread_pct([0.30, 0.33, 0.31, 0.32]) == pytest.approx(10.0)
    assert column.spread_pct([0.33, 0.30, 0.32, 0.31]) == pytest.approx(10.0)
    assert column.spread_pct([0.3, 0.6, 0.3, 0.3]) == pytest.approx(100.0)


# PHOTODIODE CAPACITANCE

NETLIST = """* extracted
.subckt other pd1 VSS
C1 pd1 VSS 1p
.ends other
.subckt detector_core VDD VSS pd1 pd2 col1
X1 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
Cw1 VSS pd1 5e-14
Cw2 pd1 col1
+ 2f
Cw3 pd2 VSS 50.0e-15
Cw4 pd1 pd2 1e-16
Cw5 VDD col1 3e-15
.ends detector_core
"""


def test_capacitance_on_each_net():
    totals = column.net_capacitance(NETLIST, ["pd1", "pd2"])
    assert totals["pd1"] == pytest.approx(52.1e-15)
    assert totals["pd2"] == pytest.approx(50.1e-15)


def test_spice_suffixes():
    assert column.spice_value("2f") == pytest.approx(2e-15)
    assert column.spice_value("1.5pF") == pytest.approx(1.5e-12)
    assert column.spice_value("3meg") == pytest.approx(3e6)
    assert column.spice_value("4.2e-15") == pytest.approx(4.2e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        column.net_capacitance(NETLIST.replace("5e-14", "five"), ["pd1"])


def test_net_without_capacitance_fails():
    with pytest.raises(MeasureError, match="pd3"):
        column.net_capacitance(NETLIST, ["pd1", "pd3"])


def test_missing_or_unfinished_core_fails():
    with pytest.raises(MeasureError):
        column.net_capacitance(NETLIST.replace("detector_core", "pixel_array"), ["pd1"])
    with pytest.raises(MeasureError):
        column.net_capacitance(NETLIST.replace(".ends detector_core", ""), ["pd1"])


# RUN FOLDER


def test_main_fails_on_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column.main() == 1


def test_main_fails_without_netlist(tmp_path, monkeypatch, capsys):
    lines = [f"col{q}_{level} = {value}" for q in column.QUADRANTS for level, value in (("reference", 1.0), ("signal", 0.6))]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column.main() == 1
    assert "cells.spice" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    lines = [f"col{q}_reference = 1.0" for q in column.QUADRANTS]
    lines += [f"col{q}_signal = {1.0 - gain}" for q, gain in zip(column.QUADRANTS, (0.404, 0.4, 0.4, 0.4))]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    netlist = NETLIST.replace("pd1 pd2 col1", "pd1 pd2 pd3 pd4 col1") + ""
    netlist = netlist.replace("Cw5 VDD col1 3e-15", "Cw5 pd3 VSS 50e-15\nCw6 pd4 VSS 55e-15")
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column.main() == 0
    out = capsys.readouterr().out
    assert "gain_mismatch_pct = 1.0000" in out
    assert "gain_spread_pct = 1.0000" in out
    assert "pd_cap_q1_ff = 52.100" in out
    assert "pd_cap_spread_pct = 10.0000" in out
    assert "pd_coupling_pd1_pd2_ff = 0.100" in out
    assert "pd_coupling_pd3_pd4_ff = 0.000" in out
    assert "pd_coupling_max_ff = 0.100" in out


# PHOTODIODE COUPLING


def test_coupling_adds_both_orders_of_a_pair():
    netlist = NETLIST.replace("Cw5 VDD col1 3e-15", "Cw5 pd2 pd1 3e-16")
    pairs = column.pair_capacitance(netlist, ["pd1", "pd2"])
    assert pairs == {("pd1", "pd2"): pytest.approx(4e-16)}


def test_coupling_keeps_pairs_apart():
    netlist = NETLIST.replace("pd1 pd2 col1", "pd1 pd2 pd3 col1").replace("Cw5 VDD col1 3e-15", "Cw5 pd3 pd2 4.1e-16")
    pairs = column.pair_capacitance(netlist, ["pd1", "pd2", "pd3"])
    assert pairs[("pd1", "pd2")] == pytest.approx(1e-16)
    assert pairs[("pd2", "pd3")] == pytest.approx(4.1e-16)
    assert pairs[("pd1", "pd3")] == 0.0


def test_garbled_coupling_fails():
    with pytest.raises(MeasureError):
        column.pair_capacitance(NETLIST.replace("1e-16", "tiny"), ["pd1", "pd2"])
    with pytest.raises(MeasureError):
        column.pair_capacitance(NETLIST.replace(".ends detector_core", ""), ["pd1", "pd2"])
