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
    assert plots.full_scale_charge_fc((plots.ROOT / "benches" / "frame.inc").read_text()) == pytest.approx(207.0)


def test_frame_timing_without_full_scale_fails():
    with pytest.raises(MeasureError, match="ifs"):
        plots.full_scale_charge_fc(".param tclk=50n\n.param cycle_reference=72 cycle_sample=172\n")
