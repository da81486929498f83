import importlib.util
from pathlib import Path

import pytest

from post.measures import MeasureError

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_wrdata_pairs_are_split(tmp_path):
    path = tmp_path / "loop_bode"
    path.write_text(" 1 50 1 -1\n 10 49 10 -5\n 100 40 100 -45\n")
    x, values = plots.read_columns(path)
    assert list(x) == [1, 10, 100]
    assert values.shape == (3, 2)
    assert list(values[:, 1]) == [-1, -5, -45]


def test_odd_column_count_fails(tmp_path):
    path = tmp_path / "settle_out"
    path.write_text(" 0 0.1 0.2\n 1 0.1 0.2\n")
    with pytest.raises(MeasureError, match="pairs"):
        plots.read_columns(path)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        plots.read_columns(tmp_path / "noise")


def test_missing_bench_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="make datasheet"):
        plots.run_folder(tmp_path, "transfer", "tt")


def test_full_scale_charge():
    # 41.4 nA for 100 cycles of 50 ns
    text = ".param tclk=50n\n.param cycle_reference=72 cycle_sample=172\n.param ifs=41.4n\n"
    assert plots.full_scale_charge_fc(text) == pytest.approx(207.0)


def test_full_scale_charge_of_the_benches():
    assert plots.full_scale_charge_fc((plots.ROOT / "benches" / "frame.inc").read_text()) == pytest.approx(230.0)


def test_frame_timing_without_full_scale_fails():
    with pytest.raises(MeasureError, match="ifs"):
        plots.full_scale_charge_fc(".param tclk=50n\n.param cycle_reference=72 cycle_sample=172\n")


VCD = """$scope module sequencer_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var reg 1 7 sync $end
$var reg 4 < read [4:1] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
07
b0 <
#400000
b10 <
#700000
17
#1000000
07
b1000 <
"""


def test_dump_levels_and_frame_start(tmp_path):
    path = tmp_path / "dump.vcd"
    path.write_text(VCD)
    changes = plots.read_vcd(path)
    assert plots.level(changes, "sync", 600000) == 0
    assert plots.level(changes, "sync", 800000) == 1
    assert plots.level(changes, "read[2]", 500000) == 1
    assert plots.level(changes, "read[1]", 500000) == 0
    assert plots.level(changes, "read[4]", 1100000) == 1
    # sync rises at 700 ns, six cycles of 50 ns after the frame starts
    assert plots.frame_start(changes) == 400000


def test_dump_without_sync_rise_fails(tmp_path):
    path = tmp_path / "dump.vcd"
    path.write_text(VCD.replace("#700000\n17\n", ""))
    with pytest.raises(MeasureError, match="never rises"):
        plots.frame_start(plots.read_vcd(path))
