import math
import re
from pathlib import Path

import numpy as np
import pytest

from post import frame, noise, transfer
from post.measures import MeasureError, parse_measures, read_run_log

ROOT = Path(__file__).resolve().parent.parent

# MEASUREMENT LOG


def test_parse_measures_reads_ngspice_lines():
    text = "dark_q1             =  6.100000e-01\nother = 3\nlight_q1 = -2.5e-03 at= 1e-6\n"
    assert parse_measures(text, ["dark_q1", "light_q1"]) == {"dark_q1": 0.61, "light_q1": -2.5e-3}


def test_parse_measures_missing_name_fails():
    with pytest.raises(MeasureError, match="light_q1"):
        parse_measures("dark_q1 = 1.0\n", ["dark_q1", "light_q1"])


def test_parse_measures_garbled_value_fails():
    with pytest.raises(MeasureError):
        parse_measures("dark_q1 = failed\n", ["dark_q1"])
    with pytest.raises(MeasureError):
        parse_measures("dark_q1 = nan\n", ["dark_q1"])


def test_parse_measures_conflicting_repeat_fails():
    with pytest.raises(MeasureError):
        parse_measures("dark_q1 = 1.0\ndark_q1 = 2.0\n", ["dark_q1"])


def test_read_run_log_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run_log(["dark_q1"], folder=tmp_path)


# FRAME


def frame_readings(spot_levels, gain=0.4, reference=0.666, dark_offsets=(0.0, 0.0, 0.0, 0.0)):
    """Readings for an ideal chain: each slot is the reference minus gain x level plus an offset."""
    readings = {}
    frames = {"dark": (0, 0, 0, 0), "full": (1, 1, 1, 1)}
    frames.update({spot: spot_levels for spot in frame.SPOTS})
    for name, levels in frames.items():
        readings[f"{name}_ref"] = reference
        for quadrant, level, offset in zip(frame.QUADRANTS, levels, dark_offsets):
            readings[f"{name}_q{quadrant}"] = reference - gain * level + offset
    return readings


def test_position_of_the_true_spot():
    readings = frame_readings((0.8, 0.6, 0.2, 0.4), dark_offsets=(0.01, -0.02, 0.003, 0.0))
    assert frame.position_error_pct(readings) == pytest.approx(0.0, abs=1e-9)


def test_position_sign_and_axes():
    assert frame.position((1, 0, 0, 0)) == (1, 1)
    assert frame.position((0, 1, 0, 0)) == (-1, 1)
    assert frame.position((0, 0, 0, 1)) == (1, -1)


def test_swapped_q2_and_q4_is_caught():
    readings = frame_readings((0.8, 0.4, 0.2, 0.6))
    # x and y exchange: 0.4 and 0.2 for a true 0.2 and 0.4
    assert frame.position_error_pct(readings) == pytest.approx(20.0, rel=1e-9)


def test_quadrant_at_double_gain_is_caught():
    readings = frame_readings((0.8, 0.6, 0.2, 0.4))
    for spot in frame.SPOTS:
        readings[f"{spot}_q1"] = readings[f"{spot}_ref"] - 2 * 0.4 * 0.8
    # S = 2.8 x gain: x = (1.6 + 0.4 - 0.8) / 2.8, y = (1.6 + 0.6 - 0.6) / 2.8
    expected = 100 * max(abs(1.2 / 2.8 - 0.2), abs(1.6 / 2.8 - 0.4))
    assert frame.position_error_pct(readings) == pytest.approx(expected, rel=1e-9)


def test_position_error_takes_the_worst_spot_in_either_order():
    good = frame_readings((0.8, 0.6, 0.2, 0.4))
    for first, second in (("dim", "restart"), ("restart", "dim")):
        readings = dict(good)
        readings[f"{first}_q1"] -= 0.02
        readings[f"{second}_q1"] -= 0.01
        light = [0.4 * 0.8 + 0.02, 0.4 * 0.6, 0.4 * 0.2, 0.4 * 0.4]
        x, y = frame.position(light)
        assert frame.position_error_pct(readings) == pytest.approx(100 * max(abs(x - 0.2), abs(y - 0.4)))


def test_dark_spot_fails():
    with pytest.raises(ValueError):
        frame.position((0, 0, 0, 0))


def test_dark_shift_is_the_largest_magnitude_in_either_order():
    readings = {f"dark_x{q}_{end}": 0.6 for q in frame.QUADRANTS for end in ("start", "end")}
    readings["dark_x2_end"] = 0.6 - 0.0015
    readings["dark_x3_end"] = 0.6 + 0.0007
    assert frame.dark_shift_mv(readings) == pytest.approx(1.5)
    readings["dark_x2_end"], readings["dark_x3_end"] = 0.6 + 0.0007, 0.6 - 0.0015
    assert frame.dark_shift_mv(readings) == pytest.approx(1.5)


def test_sync_in_the_wrong_frame_fails():
    readings = {"sync_first": 0.0, "sync_second": 1.8, "sync_restart_first": 1.8, "sync_restart_second": 1.8}
    with pytest.raises(MeasureError, match="sync_restart_first"):
        frame.check_sync(readings, 1.8)
    readings["sync_restart_first"] = 0.01
    frame.check_sync(readings, 1.8)


def test_frame_main_fails_on_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert frame.main() == 1


# TRANSFER


def test_straight_line_has_no_deviation():
    signal = [0.45 * level for level in transfer.LEVELS]
    assert transfer.inl_pct(transfer.LEVELS, signal) == pytest.approx(0.0, abs=1e-9)


def test_deviation_of_a_known_bow():
    levels = (0.0, 0.5, 1.0)
    signal = (0.0, 0.25 + 0.03, 0.5)
    # The line through three points leaves residuals -0.01, +0.02, -0.01 of a 0.5 span
    assert transfer.deviation_pct(levels, signal) == pytest.approx(4.0)


def test_deviation_of_a_falling_signal_fails():
    with pytest.raises(ValueError):
        transfer.deviation_pct((0.0, 0.5, 1.0), (0.0, -0.2, -0.4))


def test_swing_interpolates_the_crossing():
    levels = transfer.LEVELS
    clip = 0.9
    signal = [0.5 * min(level, clip) for level in levels]
    span = transfer.swing(levels, signal)
    deviations = [transfer.deviation_pct(levels[:n], signal[:n]) for n in range(3, len(levels) + 1)]
    index = next(i for i, value in enumerate(deviations) if value >= 3.0)
    low, high = deviations[index - 1], deviations[index]
    span_low, span_high = signal[index + 1], signal[index + 2]
    expected = span_low + (3.0 - low) / (high - low) * (span_high - span_low)
    assert span == pytest.approx(expected)
    assert 0.5 * 0.9 * 0.9 < span <= 0.5 * 0.9


def test_swing_that_is_never_crossed_fails():
    signal = [0.5 * level for level in transfer.LEVELS]
    with pytest.raises(ValueError, match="not crossed"):
        transfer.swing(transfer.LEVELS, signal)


def test_worst_quadrant_in_either_order():
    early = [0.5 * min(level, 0.8) for level in transfer.LEVELS]
    late = [0.5 * min(level, 1.3) for level in transfer.LEVELS]
    for order in ((early, late), (late, early)):
        inl, span = transfer.worst(dict(zip((1, 2), order)))
        assert inl == pytest.approx(transfer.inl_pct(transfer.LEVELS, early))
        assert span == pytest.approx(transfer.swing(transfer.LEVELS, early))
        assert span < transfer.swing(transfer.LEVELS, late)


def test_no_swing_figure_where_a_quadrant_never_crosses():
    straight = [0.5 * level for level in transfer.LEVELS]
    clipped = [0.5 * min(level, 0.8) for level in transfer.LEVELS]
    for order in ((straight, clipped), (clipped, straight)):
        inl, span = transfer.worst(dict(zip((1, 2), order)))
        assert span is None
        assert inl == pytest.approx(transfer.inl_pct(transfer.LEVELS, clipped))


def write_transfer_log(folder, slot, missing=None):
    """A transfer run log with the reference slot at 0.67 V and every quadrant's slot at slot(level)."""
    lines = []
    for frame, level in enumerate(transfer.LEVELS, start=1):
        lines.append(f"level{frame}_ref = 0.67")
        lines += [f"level{frame}_q{q} = {slot(level)}" for q in transfer.QUADRANTS if (level, q) != missing]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_report_prints_linearity_without_a_crossing(tmp_path, monkeypatch, capsys):
    write_transfer_log(tmp_path, lambda level: 0.67 - 0.4 * level)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main() == 0
    printed = capsys.readouterr().out
    assert "inl_pct = 0.0000" in printed and "swing_mv" not in printed


def test_full_scale_span_takes_the_weakest_quadrant_in_either_order():
    strong = [0.44 * level for level in transfer.LEVELS]
    weak = [0.38 * level for level in transfer.LEVELS]
    for order in ((strong, weak), (weak, strong)):
        assert transfer.full_scale_span(dict(zip((1, 2), order))) == pytest.approx(0.38, abs=1e-12)


def test_full_scale_span_is_read_after_the_dark_frame(tmp_path, monkeypatch, capsys):
    # 10 mV of dark level under a 440 mV full-scale signal
    write_transfer_log(tmp_path, lambda level: 0.66 - 0.44 * min(level, 1.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main() == 0
    assert "full_scale_mv = 440.00" in capsys.readouterr().out


def test_transfer_without_its_full_scale_frame_fails(tmp_path, monkeypatch):
    write_transfer_log(tmp_path, lambda level: 0.67 - 0.4 * level, missing=(1.0, 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main() == 1


def test_transfer_levels_match_the_deck():
    deck = (ROOT / "benches" / "transfer.sp").read_text()
    found = dict(re.findall(r"\blevel(\d+)=([0-9.]+)", deck))
    assert [float(found[str(k)]) for k in range(1, len(found) + 1)] == list(transfer.LEVELS)


# SCRIPT ENTRY POINTS


def test_noise_main_fails_without_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main() == 1
