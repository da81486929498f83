import pytest

from post import clamp

DARK = 0.671


def clamp_readings(gains, steps=(0.375, 0.375, 0.375, 0.375), reset=0.85):
    """Readings of ideal clamps: each slot falls by its gain times its own column's fall."""
    readings = {}
    for quadrant, gain, step in zip(clamp.QUADRANTS, gains, steps):
        readings[f"col{quadrant}_before"] = reset
        readings[f"col{quadrant}_after"] = reset - step
        readings[f"dark_q{quadrant}"] = DARK
        readings[f"step_q{quadrant}"] = DARK - gain * step
    return readings


def write_log(folder, readings):
    (folder / "run.log").write_text("".join(f"{name} = {value:.9e}\n" for name, value in readings.items()))


# GAINS


def test_gain_is_the_slot_fall_over_the_column_fall():
    values = clamp.gains(clamp_readings((0.78, 0.79, 0.80, 0.81)))
    assert values == pytest.approx([0.78, 0.79, 0.80, 0.81])


def test_each_quadrant_uses_its_own_column():
    # Q2's column falls twice as far and its slot with it, so its gain is unchanged
    values = clamp.gains(clamp_readings((0.8, 0.8, 0.8, 0.8), steps=(0.375, 0.75, 0.375, 0.375)))
    assert values == pytest.approx([0.8, 0.8, 0.8, 0.8])


def test_mismatch_sign_and_size():
    assert clamp.gain_mismatch_pct([0.808, 0.79, 0.80, 0.81]) == pytest.approx(1.0)
    assert clamp.gain_mismatch_pct([0.4, 0.8, 0.8, 0.8]) == pytest.approx(-50.0)
    assert clamp.gain_mismatch_pct([1.6, 0.8, 0.8, 0.8]) == pytest.approx(100.0)


def test_mismatch_compares_the_first_quadrant_only():
    assert clamp.gain_mismatch_pct([0.8, 0.808, 0.8, 0.8]) == pytest.approx(100 * (0.8 / ((0.808 + 0.8 + 0.8) / 3) - 1))
    assert clamp.gain_mismatch_pct([0.8, 0.8, 0.8, 0.808]) == pytest.approx(clamp.gain_mismatch_pct([0.8, 0.808, 0.8, 0.8]))


def test_swapped_frames_fail():
    readings = clamp_readings((0.8, 0.8, 0.8, 0.8))
    for quadrant in clamp.QUADRANTS:
        readings[f"dark_q{quadrant}"], readings[f"step_q{quadrant}"] = readings[f"step_q{quadrant}"], readings[f"dark_q{quadrant}"]
    with pytest.raises(ValueError):
        clamp.gains(readings)


def test_column_that_does_not_fall_fails():
    readings = clamp_readings((0.8, 0.8, 0.8, 0.8))
    readings["col3_after"] = readings["col3_before"]
    with pytest.raises(ValueError):
        clamp.gains(readings)


# RUN FOLDER


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, clamp_readings((0.808, 0.79, 0.80, 0.81)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clamp.main() == 0
    out = capsys.readouterr().out
    assert "gain_mismatch_pct = 1.0000" in out
    assert "gain1 = 0.80800" in out
    assert "gain4 = 0.81000" in out


def test_main_fails_on_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clamp.main() == 1


def test_main_fails_on_missing_measure(tmp_path, monkeypatch, capsys):
    readings = clamp_readings((0.8, 0.8, 0.8, 0.8))
    del readings["step_q4"]
    write_log(tmp_path, readings)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clamp.main() == 1
    assert "step_q4" in capsys.readouterr().err


def test_main_fails_on_garbled_measure(tmp_path, monkeypatch):
    write_log(tmp_path, clamp_readings((0.8, 0.8, 0.8, 0.8)))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("col2_after = ", "col2_after = failed", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clamp.main() == 1
