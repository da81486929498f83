import math

import numpy as np
import pytest

from post import frame, mismatch, noise, transfer
from post.measures import MeasureError, parse_measures, read_run_log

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
    span, reached = transfer.swing(levels, signal)
    assert reached
    deviations = [transfer.deviation_pct(levels[:n], signal[:n]) for n in range(3, len(levels) + 1)]
    index = next(i for i, value in enumerate(deviations) if value >= 3.0)
    low, high = deviations[index - 1], deviations[index]
    span_low, span_high = signal[index + 1], signal[index + 2]
    expected = span_low + (3.0 - low) / (high - low) * (span_high - span_low)
    assert span == pytest.approx(expected)
    assert 0.5 * 0.9 * 0.9 < span <= 0.5 * 0.9


def test_swing_of_a_straight_line_is_a_lower_bound():
    signal = [0.5 * level for level in transfer.LEVELS]
    span, reached = transfer.swing(transfer.LEVELS, signal)
    assert not reached and span == pytest.approx(0.6)


def test_worst_quadrant_in_either_order():
    straight = [0.5 * level for level in transfer.LEVELS]
    clipped = [0.5 * min(level, 0.8) for level in transfer.LEVELS]
    for order in ((straight, clipped), (clipped, straight)):
        inl, span, _ = transfer.worst(dict(zip((1, 2), order)))
        assert inl == pytest.approx(transfer.inl_pct(transfer.LEVELS, clipped))
        assert span == pytest.approx(transfer.swing(transfer.LEVELS, clipped)[0])


# MISMATCH


def mismatch_readings(dark, gains, reference=0.6):
    readings = {"dark_ref": reference, "light_ref": reference}
    for quadrant, (offset, gain) in enumerate(zip(dark, gains), start=1):
        readings[f"dark_q{quadrant}"] = reference - offset
        readings[f"light_q{quadrant}"] = reference - offset - gain
    return readings


def test_offset_sign_and_size():
    readings = mismatch_readings((0.010, 0.013, 0.013, 0.013), (0.3, 0.3, 0.3, 0.3))
    assert mismatch.offset_mv(readings) == pytest.approx(3.0)


def test_gain_mismatch_sign_and_size():
    readings = mismatch_readings((0.0, 0.0, 0.0, 0.0), (0.303, 0.3, 0.29, 0.31))
    assert mismatch.gain_mismatch_pct(readings) == pytest.approx(1.0)
    readings = mismatch_readings((0.0, 0.0, 0.0, 0.0), (0.15, 0.3, 0.3, 0.3))
    assert mismatch.gain_mismatch_pct(readings) == pytest.approx(-50.0)


def test_quadrant_without_signal_fails():
    readings = mismatch_readings((0.0, 0.0, 0.0, 0.0), (0.3, 0.0, 0.3, 0.3))
    with pytest.raises(ValueError):
        mismatch.gain_mismatch_pct(readings)


# NOISE


def test_double_sampling_of_white_noise_doubles_its_power():
    frequency = np.logspace(0, 9, 20000)
    density = np.full_like(frequency, 1e-8)
    # Band much wider than 1/T: the two samples are uncorrelated, 2 x S x B
    expected = math.sqrt(2 * 1e-16 * (1e9 - 1))
    assert noise.double_sampled_rms(frequency, density, 5e-6) == pytest.approx(expected, rel=0.01)


def test_double_sampling_of_slow_noise_follows_its_high_pass():
    frequency = np.linspace(1, 100, 2000)
    density = np.full_like(frequency, 1e-6)
    # Where f T is small, |H|^2 = (2 pi f T)^2, so the rms is d 2 pi T sqrt((F^3 - 1) / 3)
    expected = 1e-6 * 2 * math.pi * 5e-6 * math.sqrt((100 ** 3 - 1) / 3)
    assert noise.double_sampled_rms(frequency, density, 5e-6) == pytest.approx(expected, rel=1e-3)


def test_ktc_at_room_temperature():
    kt = 1.380649e-23 * 300.15
    clamp = math.sqrt(kt / 7e-12)
    hold = math.sqrt(kt / 1e-12)
    bus = math.sqrt(kt * 40e-15) / 1.04e-12
    expected = math.sqrt((clamp / 1.04) ** 2 + (hold / 1.04) ** 2 + bus ** 2)
    assert noise.sampled_ktc_rms(27) == pytest.approx(expected)
    assert noise.sampled_ktc_rms(85) > noise.sampled_ktc_rms(-20)


def test_spectrum_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "absent")
    garbled = tmp_path / "column_noise"
    garbled.write_text("1 2\nthree four\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(garbled)
    falling = tmp_path / "buffer_noise"
    falling.write_text("\n".join(f"{100 - i} 1e-8" for i in range(20)))
    with pytest.raises(MeasureError):
        noise.read_spectrum(falling)


def test_mean_spectrum_and_estimate_add_in_power():
    frequency = np.logspace(0, 9, 2000)
    quiet = (frequency, np.full_like(frequency, 3e-8))
    loud = (frequency, np.full_like(frequency, 4e-8))
    mean = noise.mean_spectrum(quiet, loud)[1]
    assert mean[0] == pytest.approx(math.sqrt((9e-16 + 16e-16) / 2))
    silent = (frequency, np.zeros_like(frequency))
    total, parts = noise.estimate_uv(silent, loud, loud, 27)
    expected = math.hypot(noise.double_sampled_rms(*loud, 1.2e-6), noise.sampled_ktc_rms(27))
    assert total == pytest.approx(1e6 * expected)


def test_mean_spectrum_of_unlike_grids_fails():
    first = (np.logspace(0, 9, 100), np.ones(100))
    second = (np.logspace(0, 8, 100), np.ones(100))
    with pytest.raises(MeasureError):
        noise.mean_spectrum(first, second)


# SCRIPT ENTRY POINTS


def test_mismatch_main_prints_figures(tmp_path, monkeypatch, capsys):
    readings = mismatch_readings((0.010, 0.013, 0.013, 0.013), (0.303, 0.3, 0.29, 0.31))
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:.9e}\n" for name, value in readings.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main() == 0
    printed = capsys.readouterr().out
    assert "offset_mv = 3.0000" in printed and "gain_mismatch_pct = 1.0000" in printed


def test_mismatch_main_fails_on_garbled_log(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("dark_q1 = 0.6\nError: measure dark_q2 failed!\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main() == 1


def test_noise_main_fails_without_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main() == 1
