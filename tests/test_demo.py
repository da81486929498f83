import pytest

from post import demo


def spot_readings(levels, gain=0.4, reference=0.666):
    readings = {"spot_ref": reference}
    for quadrant, level in enumerate(levels, start=1):
        readings[f"spot_q{quadrant}"] = reference - gain * level
    return readings


def test_true_spot_has_no_error():
    assert demo.position_error_pct(spot_readings((0.8, 0.6, 0.2, 0.4))) == pytest.approx(0.0, abs=1e-9)


def test_swapped_q2_and_q4_is_caught():
    # x and y exchange: 0.4 and 0.2 for a true 0.2 and 0.4
    assert demo.position_error_pct(spot_readings((0.8, 0.4, 0.2, 0.6))) == pytest.approx(20.0)


def test_quadrant_at_double_gain_is_caught():
    # S = 2.8: x = (1.6 + 0.4 - 0.8) / 2.8, y = (1.6 + 0.6 - 0.6) / 2.8
    expected = 100 * max(abs(1.2 / 2.8 - 0.2), abs(1.6 / 2.8 - 0.4))
    assert demo.position_error_pct(spot_readings((1.6, 0.6, 0.2, 0.4))) == pytest.approx(expected)


def test_larger_axis_error_wins_in_either_order():
    right = spot_readings((0.9, 0.6, 0.2, 0.5))   # x = 0.6 / 2.2, y = 0.8 / 2.2
    top = spot_readings((0.9, 0.7, 0.2, 0.4))     # x = 0.4 / 2.2, y = 1.0 / 2.2
    assert demo.position_error_pct(right) == pytest.approx(100 * (0.6 / 2.2 - 0.2))
    assert demo.position_error_pct(top) == pytest.approx(100 * (1.0 / 2.2 - 0.4))


def test_main_prints_the_error(tmp_path, monkeypatch, capsys):
    readings = spot_readings((0.8, 0.4, 0.2, 0.6))
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:.9e}\n" for name, value in readings.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demo.main() == 0
    output = capsys.readouterr().out
    assert "position_error_pct = 20.0000" in output
    assert "power sum S 800.0 mV" in output   # 0.4 V a unit of light over 2.0 units


def test_main_fails_on_a_missing_slot(tmp_path, monkeypatch):
    readings = spot_readings((0.8, 0.6, 0.2, 0.4))
    del readings["spot_ref"]
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:.9e}\n" for name, value in readings.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demo.main() == 1


def test_main_fails_on_a_dark_frame(tmp_path, monkeypatch):
    readings = spot_readings((0, 0, 0, 0))
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:.9e}\n" for name, value in readings.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demo.main() == 1
