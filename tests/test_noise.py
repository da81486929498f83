import math
import re
from pathlib import Path

import numpy as np
import pytest

from post import noise
from post.measures import MeasureError, full_scale_charge

ROOT = Path(__file__).resolve().parent.parent


def white_band_power(density, low, high, interval):
    """Closed form of the integral of d^2 4 sin^2(pi f T) from low to high."""
    sines = math.sin(2 * math.pi * high * interval) - math.sin(2 * math.pi * low * interval)
    return density ** 2 * (2 * (high - low) - sines / (math.pi * interval))


# Cc, X, hold and bus as the fixture gives them: coupling 0.85, sharing 1/1.04
CLAMP = noise.Clamp(coupling_f=5.95e-12, node_f=7e-12, hold_f=1e-12, bus_f=40e-15)
CAPACITANCE_LOG = "cap_x_ff = 7000\ncap_cc_ff = 5950\ncap_h_ff = 1000\ncap_bus_ff = 40\n"


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.9e}\t{d:.9e}\n" for f, d in zip(frequency, density)))


# FRAME INTERVALS


def test_intervals_follow_the_frame():
    # t_R at cycle 72, t_S at 172, reference slot read at cycle 6 of the next 174-cycle frame
    assert noise.INTERVALS_S["column"] == pytest.approx(5.0e-6)
    assert noise.INTERVALS_S["vclamp"] == pytest.approx(108 * 50e-9 - 10e-9)
    assert noise.INTERVALS_S["vclamp"] == pytest.approx(5.39e-6)
    assert noise.INTERVALS_S["buffer"] == pytest.approx(1.2e-6)


def chain_parameters():
    text = (ROOT / "benches/frame.inc").read_text()
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"(\w+)=(\S+)", line))
    return values


def test_frame_numbers_match_the_chain_benches():
    values = chain_parameters()
    assert int(values["frame_cycles"]) == noise.FRAME_CYCLES
    assert int(values["cycle_reference"]) == noise.CYCLE_REFERENCE
    assert int(values["cycle_sample"]) == noise.CYCLE_SAMPLE
    assert int(values["slot_cycles"]) == noise.SLOT_CYCLES
    assert values["tclk"] == "50n" and noise.CLOCK_S == 50e-9
    read_line = re.search(r"\.func read_at\(k, slot\) \{(.*)\}", (ROOT / "benches/frame.inc").read_text())
    assert read_line and read_line.group(1).replace(" ", "") == "frame_at(k+1,(slot+1)*slot_cycles)-10n"


# DOUBLE SAMPLING


def test_white_band_matches_its_closed_form_on_a_coarse_grid():
    frequency = np.geomspace(1e3, 3e5, 51)   # 20 points a decade, as in the deck
    density = np.full_like(frequency, 2e-8)
    interval = 1.2e-6
    expected = math.sqrt(white_band_power(2e-8, 1e3, 3e5, interval))
    assert noise.double_sampled_rms(frequency, density, interval) == pytest.approx(expected, rel=1e-9)
    # twice the interval gives 36% more over this band, far outside the tolerance above
    doubled = math.sqrt(white_band_power(2e-8, 1e3, 3e5, 2 * interval))
    assert doubled / expected == pytest.approx(1.36, abs=0.01)


def test_double_sampling_of_wide_white_noise_doubles_its_power():
    frequency = np.logspace(0, 9, 181)
    density = np.full_like(frequency, 1e-8)
    # Band much wider than 1/T: the two samples are uncorrelated, 2 x S x B
    expected = math.sqrt(2 * 1e-16 * (1e9 - 1))
    assert noise.double_sampled_rms(frequency, density, 5e-6) == pytest.approx(expected, rel=1e-3)


def test_double_sampling_of_slow_noise_follows_its_high_pass():
    frequency = np.linspace(1, 100, 2000)
    density = np.full_like(frequency, 1e-6)
    # Where f T is small, |H|^2 = (2 pi f T)^2, so the rms is d 2 pi T sqrt((F^3 - 1) / 3)
    expected = 1e-6 * 2 * math.pi * 5e-6 * math.sqrt((100 ** 3 - 1) / 3)
    assert noise.double_sampled_rms(frequency, density, 5e-6) == pytest.approx(expected, rel=1e-3)


# ESTIMATE


SOURCE_DENSITIES = {"column": 1e-6, "vclamp": 2e-6, "reference": 3e-6, "read": 5e-6}
LOW_BAND = (1.0, 2e4)   # where the double sampling still depends strongly on T


def source_spectra():
    frequency = np.geomspace(*LOW_BAND, 81)
    return [(frequency, np.full_like(frequency, SOURCE_DENSITIES[name]))
            for name in ("column", "vclamp", "reference", "read")]


def expected_parts(intervals):
    buffer_power = 0.5 * (SOURCE_DENSITIES["reference"] ** 2 + SOURCE_DENSITIES["read"] ** 2)
    column = math.sqrt(white_band_power(SOURCE_DENSITIES["column"], *LOW_BAND, intervals["column"]))
    return {
        "column": 0.85 / 1.04 * column,
        "vclamp": math.sqrt(white_band_power(SOURCE_DENSITIES["vclamp"], *LOW_BAND, intervals["vclamp"])),
        "buffer": math.sqrt(white_band_power(math.sqrt(buffer_power), *LOW_BAND, intervals["buffer"])),
    }


def parts_match(parts, expected):
    return all(parts[name] == pytest.approx(value, rel=1e-6) for name, value in expected.items())


def test_each_source_takes_its_own_interval():
    frame = {"column": 5.0e-6, "vclamp": 5.39e-6, "buffer": 1.2e-6}
    total, parts = noise.estimate_uv(*source_spectra(), 27, CLAMP)
    expected = expected_parts(frame)
    assert parts_match(parts, expected)
    ktc = noise.sampled_ktc_rms(27, CLAMP)
    assert total == pytest.approx(1e6 * math.sqrt(sum(v ** 2 for v in expected.values()) + ktc ** 2))


@pytest.mark.parametrize("mistake", [
    {"vclamp": 2 * 5.39e-6},
    {"vclamp": 5.39e-6 / 2},
    {"buffer": 2 * 1.2e-6},
    {"column": 5.0e-6 / 2},
    {"vclamp": 1.2e-6, "buffer": 5.39e-6},
    {"vclamp": 5.0e-6, "column": 5.39e-6},
    {"column": 1.2e-6, "buffer": 5.0e-6},
])
def test_a_wrong_interval_misses_the_known_answer(mistake):
    wrong = dict(noise.INTERVALS_S, **mistake)
    _, parts = noise.estimate_uv(*source_spectra(), 27, CLAMP, intervals=wrong)
    assert not parts_match(parts, expected_parts({"column": 5.0e-6, "vclamp": 5.39e-6, "buffer": 1.2e-6}))


def test_ktc_at_room_temperature():
    kt = 1.380649e-23 * 300.15
    clamp = math.sqrt(kt / 7e-12)
    hold = math.sqrt(kt / 1e-12)
    bus = math.sqrt(kt * 40e-15) / 1.04e-12
    expected = math.sqrt((clamp / 1.04) ** 2 + (hold / 1.04) ** 2 + bus ** 2)
    assert noise.sampled_ktc_rms(27, CLAMP) == pytest.approx(expected)
    assert noise.sampled_ktc_rms(85, CLAMP) > noise.sampled_ktc_rms(-20, CLAMP)


# CLAMP FROM THE FIXTURE


def test_clamp_from_the_fixture_readings():
    clamp = noise.clamp_from_readings({"cap_cc_ff": 5950, "cap_x_ff": 7000, "cap_h_ff": 1000, "cap_bus_ff": 40})
    assert clamp.coupling_ratio == pytest.approx(0.85)
    assert clamp.sharing == pytest.approx(1 / 1.04)


@pytest.mark.parametrize("readings", [
    {"cap_cc_ff": 7000, "cap_x_ff": 5950, "cap_h_ff": 1000, "cap_bus_ff": 40},
    {"cap_cc_ff": 5950, "cap_x_ff": 1000, "cap_h_ff": 7000, "cap_bus_ff": 40},
    {"cap_cc_ff": 5950, "cap_x_ff": 7000, "cap_h_ff": 1000, "cap_bus_ff": 0},
])
def test_clamp_capacitances_out_of_order_fail(readings):
    with pytest.raises(MeasureError):
        noise.clamp_from_readings(readings)


def test_a_larger_bus_shares_less_and_samples_less_kt_c_on_the_hold():
    wider = noise.Clamp(5.95e-12, 7e-12, 1e-12, 80e-15)
    assert wider.sharing == pytest.approx(1 / 1.08)
    assert noise.sampled_ktc_rms(27, wider) != pytest.approx(noise.sampled_ktc_rms(27, CLAMP), rel=1e-3)


# PHOTON SHOT NOISE

FULL_SCALE_C = 41.4e-9 * 5e-6


def test_photon_shot_noise_at_full_scale():
    # 1137 electrons rms at 0.50 uV each on 321 fF at mid-swing, 0.88 through the follower and
    # 0.82 through the clamp: 407 uV
    value = noise.photon_shot_rms(FULL_SCALE_C, CLAMP, 1.8, 27, "tt")
    assert value == pytest.approx(407e-6, rel=0.03)


def test_photon_shot_noise_grows_with_the_root_of_the_charge_and_the_clamp_ratio():
    quarter = noise.photon_shot_rms(FULL_SCALE_C / 4, CLAMP, 1.8, 27, "tt")
    full = noise.photon_shot_rms(FULL_SCALE_C, CLAMP, 1.8, 27, "tt")
    assert 1.8 < full / quarter < 2.2
    halved = noise.Clamp(2.975e-12, 7e-12, 1e-12, 40e-15)
    assert noise.photon_shot_rms(FULL_SCALE_C, halved, 1.8, 27, "tt") == pytest.approx(full / 2)


def test_skewed_corners_take_the_follower_letter():
    assert noise.follower_process("sf") == "ss"
    assert noise.follower_process("fs") == "ff"
    with pytest.raises(MeasureError):
        noise.follower_process("xx")
    with pytest.raises(MeasureError):
        noise.photon_shot_rms(0.0, CLAMP, 1.8, 27, "tt")


def test_mean_spectrum_adds_in_power():
    frequency = np.logspace(0, 9, 181)
    quiet = (frequency, np.full_like(frequency, 3e-8))
    loud = (frequency, np.full_like(frequency, 4e-8))
    assert noise.mean_spectrum(quiet, loud)[1][0] == pytest.approx(math.sqrt((9e-16 + 16e-16) / 2))


def test_mean_spectrum_of_unlike_grids_fails():
    first = (np.logspace(0, 9, 100), np.ones(100))
    second = (np.logspace(0, 8, 100), np.ones(100))
    with pytest.raises(MeasureError):
        noise.mean_spectrum(first, second)


# SPECTRUM FILES


FULL_BAND = np.logspace(0, 9, 181)


def test_spectrum_reads_back(tmp_path):
    write_spectrum(tmp_path / "column_noise", FULL_BAND, np.full_like(FULL_BAND, 1e-8))
    frequency, density = noise.read_spectrum(tmp_path / "column_noise")
    assert len(frequency) == 181 and density[5] == pytest.approx(1e-8)


@pytest.mark.parametrize("content", [
    "1 2\nthree four\n",
    "".join(f"{100 - i} 1e-8\n" for i in range(20)),
    "".join(f"{f:.6e} nan\n" for f in FULL_BAND),
    "".join(f"{f:.6e} -1e-8\n" for f in FULL_BAND),
    "".join(f"{f:.6e} 1e-8 0\n" for f in FULL_BAND),
    "".join(f"{f:.6e} 1e-8\n" for f in FULL_BAND[:100]),
    "",
])
def test_garbled_or_short_spectrum_fails(tmp_path, content):
    path = tmp_path / "vclamp_noise"
    path.write_text(content)
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "absent")


def write_run(folder, skip=(), log=CAPACITANCE_LOG):
    (folder / "run.log").write_text(log)
    for stem in ("column_noise", "vclamp_noise", "reference_noise", "read_noise"):
        if stem not in skip:
            write_spectrum(folder / stem, FULL_BAND, np.full_like(FULL_BAND, 1e-9))


def test_main_prints_the_estimate(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    set_corner(monkeypatch, tmp_path)
    assert noise.main() == 0
    printed = capsys.readouterr().out
    spectrum = (FULL_BAND, np.full_like(FULL_BAND, 1e-9))
    total, _ = noise.estimate_uv(spectrum, spectrum, spectrum, spectrum, 27, CLAMP)
    charge = full_scale_charge((ROOT / "benches/frame.inc").read_text())
    photon = 1e6 * noise.photon_shot_rms(charge, CLAMP, 1.8, 27, "tt")
    assert f"noise_uv = {total:.2f}" in printed
    assert f"photon_shot_uv = {photon:.2f}" in printed
    assert f"full_scale_noise_uv = {math.hypot(total, photon):.2f}" in printed
    assert "second time" in printed and "reset transistor's kT/C" in printed


def set_corner(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")


def test_main_fails_without_the_vclamp_spectrum(tmp_path, monkeypatch):
    write_run(tmp_path, skip=("vclamp_noise",))
    set_corner(monkeypatch, tmp_path)
    assert noise.main() == 1


def test_main_fails_without_a_capacitance(tmp_path, monkeypatch):
    write_run(tmp_path, log=CAPACITANCE_LOG.replace("cap_h_ff = 1000\n", ""))
    set_corner(monkeypatch, tmp_path)
    assert noise.main() == 1


def test_main_fails_without_the_corner(tmp_path, monkeypatch):
    write_run(tmp_path)
    set_corner(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    assert noise.main() == 1
