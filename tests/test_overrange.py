import pytest

from post import frame, overrange
from post.measures import MeasureError

REFERENCE = 0.67
STEADY = (0.5, 0.3, 0.4)   # Q2 to Q4 of full scale
GAIN = 0.45                # volts at the pin per full scale


def overrange_readings(over_levels=(1.3, 1.2, 1.1), after_q1=0.8, steady_shift=None, floors=0.05):
    """Readings of an ideal chain: each slot is the reference minus gain x level."""
    frames = {"dark": (0.0, 0.0, 0.0, 0.0), "full": (1.0,) + STEADY, "after": (after_q1,) + STEADY,
              "steady": (0.8,) + STEADY, "flash": (0.8,) + STEADY}
    frames.update({name: (level,) + STEADY for name, level in zip(overrange.OVER_FRAMES, over_levels)})
    readings = {}
    for name, levels in frames.items():
        readings[f"{name}_ref"] = REFERENCE
        for quadrant, level in zip(frame.QUADRANTS, levels):
            readings[f"{name}_q{quadrant}"] = REFERENCE - GAIN * level
    for node in overrange.FLOOR_NODES:
        readings[f"{node}_min"] = floors
    if steady_shift:
        name, quadrant, volts = steady_shift
        readings[f"{name}_q{quadrant}"] -= volts
    return readings


def test_reading_ratio_is_the_smallest_over_range_signal():
    readings = overrange_readings(over_levels=(1.3, 0.9, 1.1))
    assert overrange.reading_ratio(readings) == pytest.approx(0.9)
    readings = overrange_readings(over_levels=(0.9, 1.3, 1.1))
    assert overrange.reading_ratio(readings) == pytest.approx(0.9)


def test_eclipsed_quadrant_reads_below_one():
    readings = overrange_readings(over_levels=(1.3, 1.2, 0.05))
    assert overrange.reading_ratio(readings) == pytest.approx(0.05)


def test_crosstalk_of_steady_quadrants():
    assert overrange.crosstalk_pct(overrange_readings()) == pytest.approx(0.0, abs=1e-9)
    # Q3 at 0.3 of full scale reads 1.35 mV more in the 1000 times frame: 1% of its 135 mV
    readings = overrange_readings(steady_shift=("over1000", 3, 0.00135))
    assert overrange.crosstalk_pct(readings) == pytest.approx(1.0)
    # the same shift downwards, and in the frame after, counts alike
    readings = overrange_readings(steady_shift=("after", 3, -0.00135))
    assert overrange.crosstalk_pct(readings) == pytest.approx(1.0)


def test_crosstalk_ignores_the_over_range_quadrant():
    readings = overrange_readings(over_levels=(5.0, 5.0, 5.0))
    assert overrange.crosstalk_pct(readings) == pytest.approx(0.0, abs=1e-9)


def test_recovery_position_of_the_true_spot():
    readings = overrange_readings()
    assert overrange.recovery_error_pct(readings) == pytest.approx(0.0, abs=1e-9)
    assert overrange.true_position() == pytest.approx((0.2, 0.3))


def test_recovery_error_of_a_memory_in_q1():
    # Q1 reads 0.9 of full scale in place of 0.8: x = (0.9 + 0.4 - 0.5 - 0.3) / 2.1
    readings = overrange_readings(after_q1=0.9)
    expected = 100.0 * max(abs(0.5 / 2.1 - 0.2), abs(0.6 / 2.1 - 0.3))
    assert overrange.recovery_error_pct(readings) == pytest.approx(expected)


def test_flash_shift_of_one_quadrant():
    assert overrange.flash_shift_pct(overrange_readings()) == pytest.approx(0.0, abs=1e-9)
    # Q3 reads 0.27 mV low while the flash begins: 0.2% of its 135 mV
    readings = overrange_readings(steady_shift=("flash", 3, 0.00027))
    assert overrange.flash_shift_pct(readings) == pytest.approx(0.2)
    # a rise counts as a fall does, and a shift of the steady frame as one of the flashed frame
    readings = overrange_readings(steady_shift=("steady", 3, -0.00027))
    assert overrange.flash_shift_pct(readings) == pytest.approx(0.2 / 0.998, rel=1e-6)


def test_flash_shift_picks_the_worst_quadrant_in_either_order():
    readings = overrange_readings(steady_shift=("flash", 2, 0.000225))   # 0.1% of Q2's 225 mV
    readings["flash_q4"] -= 0.00036                                      # 0.2% of Q4's 180 mV
    assert overrange.flash_shift_pct(readings) == pytest.approx(0.2)
    readings = overrange_readings(steady_shift=("flash", 2, 0.00045))    # 0.2% of Q2
    readings["flash_q4"] -= 0.00018                                      # 0.1% of Q4
    assert overrange.flash_shift_pct(readings) == pytest.approx(0.2)


def test_flash_shift_reference_reading_counts():
    # a reference slot that moves by 0.45 mV moves every signal, Q3's most: 0.33% of 135 mV
    readings = overrange_readings()
    readings["flash_ref"] += 0.00045
    assert overrange.flash_shift_pct(readings) == pytest.approx(100 * 0.00045 / 0.135)


def test_flash_shift_needs_a_steady_signal():
    readings = overrange_readings()
    readings["steady_q2"] = readings["steady_ref"]
    with pytest.raises(ValueError):
        overrange.flash_shift_pct(readings)


def test_floor_is_the_lowest_node():
    readings = overrange_readings()
    readings["x1_min"] = -0.02
    assert overrange.floor_mv(readings) == pytest.approx(-20.0)
    readings["x1_min"], readings["h1_min"] = 0.03, 0.01
    assert overrange.floor_mv(readings) == pytest.approx(10.0)


def test_missing_over_range_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overrange.main() == 1
    (tmp_path / "run.log").write_text("full_q1 = 0.2\nfull_ref = garbled\n")
    assert overrange.main() == 1


def test_dark_level_per_quadrant():
    readings = {"dark_ref": 0.67, "dark_q1": 0.6675, "dark_q2": 0.67, "dark_q3": 0.671, "dark_q4": 0.6695}
    assert frame.dark_level_mv(readings) == pytest.approx([2.5, 0.0, -1.0, 0.5])


def test_idle_pin_is_a_magnitude():
    assert frame.idle_pin_mv({"idle_out": 0.672, "bright2_ref": 0.670}) == pytest.approx(2.0)
    assert frame.idle_pin_mv({"idle_out": 0.668, "bright2_ref": 0.670}) == pytest.approx(2.0)


def test_idle_pin_missing_fails():
    with pytest.raises(KeyError):
        frame.idle_pin_mv({"bright2_ref": 0.670})
