import re

import numpy as np
import pytest

from post import follower
from post.measures import MeasureError


def sweep(error, top=0.66, points=256, pair=(0.25, 0.7), tail=(1.2, 0.3)):
    """A bench sweep from 0.15 V to top with the given error curve and linear headroom."""
    level = np.linspace(0.15, top, points)
    fraction = (level - level[0]) / (level[-1] - level[0])
    columns = {
        "input": level,
        "error": error(level),
        "pair1_vsd": pair[0] + (pair[1] - pair[0]) * fraction,
        "pair2_vsd": pair[0] + 0.01 + (pair[1] - pair[0]) * fraction,
        "tail_vsd": tail[0] + (tail[1] - tail[0]) * fraction,
    }
    return columns


def write(path, columns):
    data = np.column_stack([value for name in follower.COLUMNS for value in (columns["input"], columns[name])])
    np.savetxt(path / "follower_out", data)


def run_report(tmp_path, monkeypatch, capsys, columns):
    write(tmp_path, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert follower.main() == 0
    text = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", text)}


def test_straight_line_gives_its_span(tmp_path, monkeypatch, capsys):
    # 2 mV/V over 0.15 to 0.66 V is 1.02 mV
    figures = run_report(tmp_path, monkeypatch, capsys, sweep(lambda level: -0.7e-3 + 2e-3 * level))
    assert figures["error_span_mv"] == pytest.approx(1.02, abs=1e-3)


def test_falling_line_gives_the_same_span(tmp_path, monkeypatch, capsys):
    figures = run_report(tmp_path, monkeypatch, capsys, sweep(lambda level: 0.3e-3 - 2e-3 * level))
    assert figures["error_span_mv"] == pytest.approx(1.02, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_inside_the_range_sets_the_span(sign):
    # A dip of 1.5 mV in the middle is wider than the 0.2 mV between the ends.
    def error(level):
        return sign * (0.2e-3 * level - 1.5e-3 * np.exp(-((level - 0.4) / 0.02) ** 2))
    values = follower.figures(sweep(error))
    assert values["error_span"] == pytest.approx(1.5e-3 + 0.2e-3 * 0.4 - 0.2e-3 * 0.15, abs=2e-5)


@pytest.mark.parametrize("order", [(0.25, 0.24), (0.24, 0.25)])
def test_smaller_pair_voltage_is_taken_at_each_end(order):
    columns = sweep(lambda level: 0 * level)
    columns["pair1_vsd"] = np.full_like(columns["input"], order[0])
    columns["pair2_vsd"] = np.full_like(columns["input"], order[1])
    columns["pair1_vsd"][-1], columns["pair2_vsd"][-1] = order[1] + 0.5, order[0] + 0.5
    values = follower.figures(columns)
    assert values["pair_vsd_low"] == pytest.approx(0.24)
    assert values["pair_vsd_high"] == pytest.approx(0.74)


def test_ends_are_reported_in_order(tmp_path, monkeypatch, capsys):
    figures = run_report(tmp_path, monkeypatch, capsys, sweep(lambda level: 0 * level))
    assert figures["pair_vsd_low_mv"] == pytest.approx(250.0)
    assert figures["pair_vsd_high_mv"] == pytest.approx(700.0)
    assert figures["tail_vsd_low_mv"] == pytest.approx(1200.0)
    assert figures["tail_vsd_high_mv"] == pytest.approx(300.0)


def test_sweep_that_misses_the_bottom_fails():
    columns = sweep(lambda level: 0 * level)
    columns["input"] = columns["input"] + 0.05
    with pytest.raises(MeasureError, match="starts at"):
        follower.figures(columns)


def test_short_range_fails():
    with pytest.raises(MeasureError, match="covers"):
        follower.figures(sweep(lambda level: 0 * level, top=0.3))


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert follower.main() == 1
    (tmp_path / "follower_out").write_text("0.15 0.15 0.15 nan\n")
    assert follower.main() == 1
    write(tmp_path, sweep(lambda level: 0 * level))
    text = (tmp_path / "follower_out").read_text().splitlines()
    (tmp_path / "follower_out").write_text("\n".join(text[:5] + ["0.2 0.2 0.2 x 0.2 0.2 0.2 0.2 0.2 0.2"]))
    assert follower.main() == 1


def test_input_that_falls_back_fails():
    columns = sweep(lambda level: 0 * level)
    columns["input"][10] = columns["input"][9]
    with pytest.raises(MeasureError, match="not rising"):
        follower.figures(columns)
