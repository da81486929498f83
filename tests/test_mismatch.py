import pytest

from post import mismatch

# A CHAIN WITH A KNOWN ANSWER
# 155.25 fC into every quadrant. Each quadrant has its own column gain, dark column fall, clamp
# coupling and pin-per-column gain, and its own dark offsets at X and at the pin.
CHARGE = 155.25e-15
COLUMN_GAIN = 2.32e12
EVEN = (1.0, 1.0, 1.0, 1.0)


def readings(column=EVEN, coupling=(0.85,) * 4, clamp=(0.785,) * 4, column_dark=(8e-3,) * 4,
             x_dark=(7e-3,) * 4, pin_dark=(5e-3,) * 4, reference=0.6):
    values = {"light_charge": CHARGE, "dark_ref": reference, "light_ref": reference + 1e-4}
    for quadrant, scale, share, read, fall, x_fall, offset in zip(
            mismatch.QUADRANTS, column, coupling, clamp, column_dark, x_dark, pin_dark):
        signal = COLUMN_GAIN * scale * CHARGE
        values[f"dark_col{quadrant}_reference"] = values[f"light_col{quadrant}_reference"] = 1.0
        values[f"dark_col{quadrant}_signal"] = 1.0 - fall
        values[f"light_col{quadrant}_signal"] = 1.0 - fall - signal
        values[f"dark_x{quadrant}_reference"] = values[f"light_x{quadrant}_reference"] = 0.6
        values[f"dark_x{quadrant}_signal"] = 0.6 - x_fall
        values[f"light_x{quadrant}_signal"] = 0.6 - x_fall - share * signal
        values[f"dark_q{quadrant}"] = reference - offset
        values[f"light_q{quadrant}"] = reference + 1e-4 - offset - read * signal
    return values


# PIN

def test_offset_sign_and_size():
    assert mismatch.offset_mv(readings(pin_dark=(0.010, 0.013, 0.013, 0.013))) == pytest.approx(3.0, abs=1e-9)


def test_pin_gain_mismatch_sign_and_size():
    assert mismatch.gain_mismatch_pct(readings(column=(1.01, 1, 1, 1))) == pytest.approx(1.0, abs=1e-9)
    assert mismatch.gain_mismatch_pct(readings(column=(0.5, 1, 1, 1))) == pytest.approx(-50.0, abs=1e-9)


def test_pin_gain_subtracts_each_quadrant_dark():
    values = readings(pin_dark=(4e-3, 6e-3, 5e-3, 3e-3))
    assert mismatch.gains(values) == pytest.approx([0.785 * COLUMN_GAIN * CHARGE] * 4, abs=1e-9)


# PARTS

@pytest.mark.parametrize("column, expected", [((1.01, 1, 1, 1), 1.0), ((1, 1.01, 1, 1), 100 * (3 / 3.01 - 1)),
                                              ((1, 1, 1, 1.01), 100 * (3 / 3.01 - 1))])
def test_column_gain_mismatch_takes_q1_against_the_others(column, expected):
    values = readings(column=column)
    assert mismatch.column_gains(values)[column.index(1.01)] == pytest.approx(1.01 * COLUMN_GAIN, rel=1e-9)
    assert mismatch.gain_mismatch_pct(values) == pytest.approx(expected, abs=1e-9)
    assert mismatch.mismatch_of_gains(mismatch.column_gains(values)) == pytest.approx(expected, abs=1e-9)
    assert mismatch.mismatch_of_gains(mismatch.clamp_gains(values)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("clamp, expected", [((0.7943, 0.785, 0.785, 0.785), 100 * (0.7943 / 0.785 - 1)),
                                             ((0.785, 0.7943, 0.785, 0.785), 100 * (0.785 / (2.3643 / 3) - 1))])
def test_clamp_gain_mismatch_in_both_orders(clamp, expected):
    values = readings(clamp=clamp)
    assert mismatch.clamp_gains(values) == pytest.approx(list(clamp), abs=1e-12)
    assert mismatch.mismatch_of_gains(mismatch.clamp_gains(values)) == pytest.approx(expected, abs=1e-9)
    assert mismatch.gain_mismatch_pct(values) == pytest.approx(expected, abs=1e-9)
    assert mismatch.mismatch_of_gains(mismatch.column_gains(values)) == pytest.approx(0.0, abs=1e-9)


def test_coupling_of_each_clamp():
    values = readings(coupling=(0.84, 0.85, 0.86, 0.85), x_dark=(6e-3, 7e-3, 8e-3, 9e-3))
    assert mismatch.coupling_gains(values) == pytest.approx([0.84, 0.85, 0.86, 0.85], abs=1e-12)


def test_dark_column_fall_is_no_gain_mismatch():
    # Q1's column falls 0.1 mV more in the dark: its drop alone reads high, its gain does not
    values = readings(column_dark=(8.1e-3, 8e-3, 8e-3, 8e-3))
    drop = COLUMN_GAIN * CHARGE
    assert mismatch.mismatch_of_gains(mismatch.column_gains(values)) == pytest.approx(0.0, abs=1e-9)
    expected = 100 * ((drop + 8.1e-3) / (drop + 8e-3) - 1)
    assert mismatch.mismatch_of_gains(mismatch.column_drops(values, "light")) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(0.0272, abs=1e-4)


def test_charge_that_is_not_positive_fails():
    values = readings()
    values["light_charge"] = 0.0
    with pytest.raises(ValueError, match="charge"):
        mismatch.column_gains(values)


def test_column_without_signal_fails():
    values = readings()
    values["light_col3_signal"] = values["dark_col3_signal"]
    with pytest.raises(ValueError, match="column signal"):
        mismatch.column_gains(values)


def test_quadrant_without_signal_fails():
    values = readings()
    values["light_q2"] = values["light_ref"] - (values["dark_ref"] - values["dark_q2"])
    with pytest.raises(ValueError, match="signal"):
        mismatch.gain_mismatch_pct(values)


# SCRIPT

def write_log(folder, values):
    (folder / "run.log").write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def test_main_prints_every_part(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, readings(column=(1.01, 1, 1, 1), pin_dark=(0.010, 0.013, 0.013, 0.013)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"offset_mv": 3.0, "gain_mismatch_pct": 1.0, "column_gain_mismatch_pct": 1.0,
                "clamp_gain_mismatch_pct": 0.0, "coupling_mismatch_pct": 0.0, "column_gain_q1_uv_per_fc": 2343.2,
                "column_gain_q2_uv_per_fc": 2320.0, "clamp_gain_q4": 0.785}
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("light_x3_signal =", "light_x3_signal failed ="),    # a measure missing
    lambda text: text.replace("dark_col2_reference = ", "dark_col2_reference = x"),  # not a number
    lambda text: text.replace("light_charge = ", "light_charge = nan #"),
    lambda text: "",
])
def test_main_fails_on_a_missing_or_garbled_log(tmp_path, monkeypatch, edit):
    write_log(tmp_path, readings())
    log = tmp_path / "run.log"
    log.write_text(edit(log.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main() == 1


def test_main_fails_without_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main() == 1
