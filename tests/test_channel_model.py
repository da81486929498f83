import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import bench, warpquad
from model.warpquad import ModelError
from post.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# A CHAIN WITH A KNOWN ANSWER
# Constant 400 fF at pd, a follower of slope 0.85, clamp ratios 0.85 (coupling) and 0.4 (draw),
# a read transfer of 0.96 with 0.5 mV of step and a buffer of gain 0.99.
SUPPLY = 1.8
CAPACITANCE = 400e-15
SLOPE = 0.85
COUPLING = 0.85
DRAW = 0.4
HOLD = 0.96
BUFFER_GAIN = 0.99
PEDESTAL = 1e-3
COUPLING_CAPACITANCE = 6e-12
PD = np.arange(0.9, 1.85 + 1e-9, 0.025)


def make_pixel(column=None, capacitance=None, leakage=None, release=0.0, floor=0.0, pd=PD, lift=0.0):
    column = SLOPE * (pd - 0.45) if column is None else column
    return warpquad.Pixel(pd, column, np.full(len(pd), CAPACITANCE) if capacitance is None else capacitance,
                          np.zeros(len(pd)) if leakage is None else leakage, release, floor, pd, column + lift)


def make_clamp(read=None):
    held = np.array([PEDESTAL, 0.1, 0.2, 0.3, 0.5])
    return warpquad.Clamp(coupling=COUPLING, draw=DRAW, held_pedestal=PEDESTAL, held=held,
                          read=HOLD * held + 0.5e-3 if read is None else read, reference=0.6,
                          coupling_capacitance=COUPLING_CAPACITANCE)


def make_buffer():
    level = np.arange(0.05, 0.8 + 1e-9, 0.01)
    return warpquad.Buffer(level, BUFFER_GAIN * level - 1e-3)


def make_channel(pixel=None, clamp=None):
    return warpquad.Channel(pixel or make_pixel(), clamp or make_clamp(), make_buffer(), SUPPLY, 27.0)


FULL_SCALE = 40e-9
CURRENTS = [0.0, 10e-9, 20e-9, 30e-9, 40e-9]

# CONVERSION GAIN


def test_gain_by_hand():
    # 0.99 x 0.96 x 0.85 x (0.85 + 0.4 x 2/100) / 400 fF
    assert make_channel().gain(CURRENTS) == pytest.approx(1.7328168e12, rel=1e-6)


def test_gain_follows_capacitance():
    doubled = make_pixel(capacitance=np.full(len(PD), 2 * CAPACITANCE))
    assert make_channel(doubled).gain(CURRENTS) == pytest.approx(0.5 * 1.7328168e12, rel=1e-6)


def test_levels_by_hand():
    levels = make_channel().levels(FULL_SCALE)
    assert levels.pd_reference == pytest.approx(SUPPLY - 40e-9 * 100e-9 / CAPACITANCE, abs=1e-9)
    assert levels.pd_signal == pytest.approx(SUPPLY - 40e-9 * 5.1e-6 / CAPACITANCE, abs=1e-9)
    held = PEDESTAL + SLOPE * 40e-9 * (COUPLING * 5e-6 + DRAW * 100e-9) / CAPACITANCE
    assert levels.held_signal == pytest.approx(held, abs=1e-9)
    assert levels.pin_signal == pytest.approx(BUFFER_GAIN * (HOLD * held + 0.5e-3), abs=1e-9)


def test_body_effect_lowers_the_follower_slope():
    body = 0.15
    pixel = make_pixel(column=(PD - 0.45) / (1 + body))
    assert pixel.follower_slope(1.5) == pytest.approx(1 / 1.15, rel=1e-9)
    assert pixel.body_factor(1.5) == pytest.approx(body, rel=1e-9)
    expected = BUFFER_GAIN * HOLD * (COUPLING + DRAW * 0.02) / (1 + body) / CAPACITANCE
    assert make_channel(pixel).gain(CURRENTS) == pytest.approx(expected, rel=1e-6)


def test_discharge_through_a_capacitance_that_grows_as_pd_falls():
    # C = a + b pd, so the charge from top to bottom is a (top - bottom) + b/2 (top^2 - bottom^2)
    a, b = 600e-15, -150e-15
    pixel = make_pixel(capacitance=a + b * PD)
    bottom = pixel.discharge(1.8, 40e-9, 5e-6, 400)
    charge = a * (1.8 - bottom) + 0.5 * b * (1.8 ** 2 - bottom ** 2)
    assert charge == pytest.approx(40e-9 * 5e-6, rel=1e-7)
    assert 1.8 - bottom < 40e-9 * 5e-6 / (a + b * 1.8)   # C is smallest at the top


def test_leakage_draws_on_pd():
    pixel = make_pixel(leakage=np.full(len(PD), 10e-12))
    assert pixel.discharge(1.8, 0.0, 5e-6, 400) == pytest.approx(1.8 - 10e-12 * 5e-6 / CAPACITANCE, abs=1e-12)


def test_dark_level_from_the_control_charges():
    release, floor = 0.7e-15, -1.9e-15
    channel = make_channel(make_pixel(release=release, floor=floor))
    held = PEDESTAL + SLOPE * (COUPLING * -floor - DRAW * release) / CAPACITANCE
    assert channel.dark_level() == pytest.approx(BUFFER_GAIN * (HOLD * held + 0.5e-3), abs=1e-9)
    assert channel.gain(CURRENTS) == pytest.approx(1.7328168e12, rel=1e-6)


def test_column_floor_lift_reaches_x_after_t_r():
    lifted = make_channel(make_pixel(lift=2e-3))
    held = PEDESTAL + COUPLING * 2e-3
    assert lifted.dark_level() == pytest.approx(BUFFER_GAIN * (HOLD * held + 0.5e-3), abs=1e-9)
    assert lifted.gain(CURRENTS) == pytest.approx(1.7328168e12, rel=1e-6)


def test_read_transfer_is_interpolated_between_frames():
    held = np.array([PEDESTAL, 0.1, 0.2, 0.3, 0.5])
    clamp = make_clamp(read=np.array([0.0, 0.1, 0.19, 0.28, 0.45]))
    assert clamp.bus_signal(0.15) == pytest.approx(0.145, abs=1e-12)
    with pytest.raises(ModelError):
        clamp.bus_signal(0.51)
    with pytest.raises(ModelError):
        clamp.bus_signal(held[0] - 1e-4)


def test_release_above_the_clamped_sweep_fails():
    # pd at release is 1.8375 V, inside the plain sweep and above the clamped one
    short = PD[PD <= 1.825 + 1e-9]
    column = SLOPE * (PD - 0.45)
    pixel = warpquad.Pixel(PD, column, np.full(len(PD), CAPACITANCE), np.zeros(len(PD)), 15e-15, 0.0,
                           short, SLOPE * (short - 0.45))
    with pytest.raises(ModelError, match="clamp on"):
        make_channel(pixel).levels(0.0)


def test_release_above_the_sweep_fails():
    with pytest.raises(ModelError, match="above the swept range"):
        make_channel(make_pixel(release=30e-15)).levels(0.0)


@pytest.mark.parametrize("level", [0.9 - 1e-4, 1.85 + 1e-4])
def test_pixel_is_never_extrapolated(level):
    pixel = make_pixel()
    for read in (pixel.column_at, pixel.capacitance_at, pixel.leakage_at):
        with pytest.raises(ModelError, match="swept range"):
            read(level)


def test_pd_below_the_sweep_fails():
    with pytest.raises(ModelError, match="below the swept range"):
        make_channel().levels(400e-9)


def test_buffer_outside_its_sweep_fails():
    with pytest.raises(ModelError):
        make_buffer().output_at(0.9)


def test_negative_photocurrent_fails():
    with pytest.raises(ModelError):
        make_channel().levels(-1e-9)


# NOISE AND MISMATCH


def test_sampled_noise_by_hand():
    channel = make_channel()
    noise = channel.noise(FULL_SCALE, 2e12)
    kt = 1.380649e-23 * 300.15
    node = COUPLING_CAPACITANCE / COUPLING
    hold = node - COUPLING_CAPACITANCE
    bus = hold * (1 / HOLD - 1)
    assert noise.clamp == pytest.approx(math.sqrt(kt / node) * HOLD * BUFFER_GAIN, rel=1e-6)
    assert noise.hold == pytest.approx(math.sqrt(kt / hold) * HOLD * BUFFER_GAIN, rel=1e-6)
    assert noise.bus == pytest.approx(math.sqrt(kt * bus) / (bus + hold) * BUFFER_GAIN, rel=1e-6)
    assert noise.photon_shot == pytest.approx(math.sqrt(40e-9 * 5e-6 * 1.602176634e-19) * 2e12, rel=1e-9)
    assert noise.dark_shot == 0.0
    assert noise.total > noise.dark


def test_linear_follower_has_no_threshold_term():
    terms = make_channel().mismatch_terms(FULL_SCALE, 20.0)
    assert terms["follower_threshold"] == pytest.approx(0.0, abs=1e-12)
    # (1 - 0.85) x 0.47% / sqrt(6 pF / 2 fF/um2)
    assert terms["coupling_capacitor"] == pytest.approx(0.15 * 4.7e-3 / math.sqrt(3000), rel=1e-9)


def test_threshold_term_of_a_square_law_follower():
    pd = np.arange(0.9, 1.85 + 1e-9, 0.001)
    channel = make_channel(make_pixel(column=0.3 * pd ** 2, pd=pd))
    levels = channel.levels(FULL_SCALE)
    sigma = 5.456e-3 / math.sqrt(20.0)
    expected = 2 * sigma / (levels.pd_reference + levels.pd_signal)
    assert channel.mismatch_terms(FULL_SCALE, 20.0)["follower_threshold"] == pytest.approx(expected, rel=1e-3)


def test_mismatch_figure_is_the_ratio_to_the_other_three():
    channel = make_channel()
    terms = channel.mismatch_terms(FULL_SCALE, 20.0)
    one = math.sqrt(sum(value ** 2 for value in terms.values()))
    assert channel.gain_mismatch_pct(FULL_SCALE, 20.0) == pytest.approx(100 * one * math.sqrt(4 / 3), rel=1e-12)


# LINE FIT AND WORST


def test_slope_and_deviation_of_a_known_signal():
    x = np.arange(5.0)
    y = 2 * x + np.array([0, 0, 0.4, 0, 0])
    assert warpquad.line_fit(x, y) == pytest.approx((2.0, 0.08), abs=1e-12)
    assert warpquad.deviation_pct(x, y) == pytest.approx(4.0, abs=1e-9)
    assert warpquad.worst(warpquad.point_deviations_pct(x, y))[1] == 2


def test_straight_model_has_no_deviation():
    assert make_channel().inl_pct(CURRENTS) == pytest.approx(0.0, abs=1e-6)


def test_falling_signal_fails():
    with pytest.raises(ModelError):
        warpquad.deviation_pct([0, 1, 2], [0, -1, -2])


@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_worst_picks_the_largest_in_any_order(values, index):
    assert warpquad.worst(values) == (values[index], index)


@pytest.mark.parametrize("model, transistor", [(1.02, 1.0), (0.98, 1.0)])
def test_gain_error_is_a_magnitude(model, transistor):
    assert warpquad.gain_error_pct(model, transistor) == pytest.approx(2.0, abs=1e-9)


def test_gain_error_of_a_dead_chain_fails():
    with pytest.raises(ModelError):
        warpquad.gain_error_pct(1.0, 0.0)


# TRANSISTOR FRAME


def frame_readings(gain, darks, reference=0.672, full_scale=41.4e-9):
    readings = {"dark_ref": reference, "graded_ref": reference + 1e-4, "frame_full_scale": full_scale}
    for quadrant, level, dark in zip(warpquad.QUADRANTS, bench.LEVELS, darks):
        readings[f"dark_q{quadrant}"] = reference - dark
        readings[f"graded_q{quadrant}"] = reference + 1e-4 - dark - gain * level * full_scale * 5e-6
        readings[f"frame_level{quadrant}"] = level
    return readings


@pytest.mark.parametrize("darks", [(4e-3, 5e-3, 3e-3, 6e-3), (6e-3, 3e-3, 5e-3, 4e-3)])
def test_transistor_gain_subtracts_each_quadrant_dark(darks):
    readings = frame_readings(2e12, darks)
    charges, signals = warpquad.transistor_transfer(readings, bench.LEVELS, 41.4e-9)
    assert warpquad.line_fit(charges, signals)[0] == pytest.approx(2e12, rel=1e-9)
    assert warpquad.deviation_pct(charges, signals) == pytest.approx(0.0, abs=1e-6)
    dark, quadrant = warpquad.worst(warpquad.quadrant_signals(readings, "dark"))
    assert dark == pytest.approx(6e-3, abs=1e-12)
    assert quadrant == darks.index(6e-3)


def log_text(readings):
    return "".join(f"{name} = {value:.9e}\n" for name, value in readings.items())


def test_frame_log_is_read():
    readings = bench.frame_readings(log_text(frame_readings(2e12, (4e-3, 5e-3, 3e-3, 6e-3))))
    assert readings["frame_full_scale"] == pytest.approx(41.4e-9, rel=1e-9)


def test_frame_with_other_levels_fails():
    readings = frame_readings(2e12, (4e-3, 5e-3, 3e-3, 6e-3))
    readings["frame_level4"] = 0.9
    with pytest.raises(MeasureError, match="lights"):
        bench.frame_readings(log_text(readings))


def test_frame_with_a_failed_measure_fails():
    text = log_text(frame_readings(2e12, (4e-3, 5e-3, 3e-3, 6e-3))).replace("graded_q3 =", "graded_q3 failed! =")
    with pytest.raises(MeasureError, match="graded_q3"):
        bench.frame_readings(text)


# BLOCK LOGS


def pixel_log(pixel=None, release=0.7e-15, floor=-1.9e-15, window=5.01e-6):
    pixel = pixel or make_pixel()
    lines = [f"pixel_points = {len(pixel.pd)}"]
    for index in range(len(pixel.pd)):
        lines += [f"pixel_cap{index} = {pixel.capacitance[index]:.9e}", f"pixel_pd{index} = {pixel.pd[index]:.9e}",
                  f"pixel_col{index} = {pixel.column[index]:.9e}", f"pixel_leak{index} = {pixel.leakage[index]:.9e}",
                  f"pixel_pdclamped{index} = {pixel.pd[index]:.9e}",
                  f"pixel_colclamped{index} = {pixel.column_clamped[index]:.9e}"]
    lines += [f"pixel_release_charge = {release:.6e} from= 9.9e-07 to= 1.09e-06",
              f"pixel_floor_charge = {floor:.6e} from= 1.09e-06 to= 6.1e-06", f"pixel_floor_window = {window:g}"]
    return "\n".join(lines) + "\n"


def clamp_log(coupling=0.856, draw=0.41, hold=0.97, steps=(0.0, 0.15, 0.3, 0.45, 0.6)):
    lines = []
    for frame, step in zip(bench.CLAMP_FRAMES, steps):
        early = 0.02 * step
        values = {"col_release": 1.0, "col_reference": 1.0 - early, "col_open": 1.0 - early - 0.004 * step,
                  "vclamp_reference": 0.673, "bus_reference": 0.6731}
        values["col_signal"] = values["col_open"] - step
        values["x_reference"] = 0.673 - draw * early
        values["x_open"] = values["x_reference"] - 1e-3
        values["x_signal"] = values["x_open"] - coupling * step
        values["charge"] = 6e-12 * (1 - coupling) * step
        values["hold"] = values["x_signal"] - 2e-4
        values["bus_quadrant"] = 0.6731 - hold * (0.6731 - values["hold"]) - 3e-4
        lines += [f"clamp_{name}{frame} = {value:.9e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def buffer_log():
    level = np.arange(0.1, 0.72, 0.005)
    lines = [f"buffer_points = {len(level)}"]
    for index, value in enumerate(level):
        lines += [f"buffer_in{index} = {value:.9e}", f"buffer_out{index} = {BUFFER_GAIN * value - 1e-3:.9e}"]
    return "\n".join(lines) + "\n"


def test_block_logs_give_the_channel():
    logs = {"pixel": pixel_log(), "clamp": clamp_log(), "buffer": buffer_log()}
    channel = bench.build_channel(logs, SUPPLY, 27.0)
    assert np.allclose(channel.pixel.column, make_pixel().column, rtol=0, atol=1e-9)
    assert np.allclose(channel.pixel.column_clamped, make_pixel().column, rtol=0, atol=1e-9)
    assert channel.pixel.release_charge == pytest.approx(0.7e-15, rel=1e-6)
    assert channel.pixel.floor_charge == pytest.approx(-1.9e-15, rel=1e-6)
    assert channel.clamp.coupling == pytest.approx(0.856, rel=1e-6)
    assert channel.clamp.draw == pytest.approx(0.41, rel=1e-6)
    assert channel.clamp.hold == pytest.approx(0.97, rel=1e-6)
    assert channel.clamp.held_pedestal == pytest.approx(0.6731 - (0.673 - 1e-3 - 2e-4), abs=1e-9)
    assert channel.clamp.coupling_capacitance == pytest.approx(6e-12, rel=1e-6)
    assert channel.buffer_gain == pytest.approx(BUFFER_GAIN, rel=1e-6)


def test_floor_charge_gets_the_leakage_back():
    pixel = make_pixel(leakage=np.full(len(PD), 50e-12))
    read = bench.pixel_from_log(pixel_log(pixel, floor=-1.9e-15 - 50e-12 * 5.01e-6), SUPPLY)
    assert read.floor_charge == pytest.approx(-1.9e-15, rel=1e-6)


@pytest.mark.parametrize("part", ["pixel", "clamp", "buffer"])
def test_missing_block_log_fails(part):
    logs = {"pixel": pixel_log(), "clamp": clamp_log(), "buffer": buffer_log()}
    del logs[part]
    with pytest.raises(MeasureError, match=part):
        bench.build_channel(logs, SUPPLY, 27.0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("pixel_col7 = ", "pixel_column7 = "),          # a point missing
    lambda text: text.replace("pixel_cap3 = ", "pixel_cap3 = x"),             # not a number
    lambda text: re.sub(r"pixel_points = \d+\n", "", text),                 # no count
    lambda text: re.sub(r"pixel_points = \d+", "pixel_points = 7.5", text),  # count not whole
    lambda text: re.sub(r"pixel_floor_charge = \S+", "pixel_floor_charge = nan", text),
    lambda text: text.replace("pixel_pdclamped4 = ", "pixel_pdclamped4 = 1"),   # pd not rising
])
def test_garbled_pixel_log_fails(edit):
    with pytest.raises((MeasureError, ModelError)):
        bench.pixel_from_log(edit(pixel_log()), SUPPLY)


def test_clamp_log_missing_a_measure_fails():
    with pytest.raises(MeasureError, match="clamp_hold3"):
        bench.clamp_from_log(clamp_log().replace("clamp_hold3 =", "clamp_hold3 failed! ="))


def test_clamp_with_a_read_that_does_not_fall_fails():
    text = re.sub(r"clamp_bus_quadrant5 = \S+", "clamp_bus_quadrant5 = 0.6731", clamp_log())
    with pytest.raises(ModelError):
        bench.clamp_from_log(text)


def test_ngspice_error_in_a_block_log_fails():
    logs = {"pixel": pixel_log() + "Error: no such vector pd1\n", "clamp": clamp_log(), "buffer": buffer_log()}
    with pytest.raises(MeasureError, match="pixel"):
        bench.build_channel(logs, SUPPLY, 27.0)


def test_bench_without_its_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


# NETLIST AND DECKS

CORE = """.subckt detector_core VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4
X12 VDD vfloor pd1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.5
X164 col1 pd1 xarray_drain1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=1
X179 col1 pd1 xarray_drain1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=1
X188 xarray_drain1 pd1 col1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=1
X286 xarray_drain1 pd1 col1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=1.7 ps=10.68 w=5 l=1
X2 col4 pd4 xarray_drain4 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=1
X26 VDD rstb pd1 VDD sky130_fd_pr__pfet_01v8 ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.5
Cw22 VSS pd1 5.03595e-14
.ends detector_core
"""


def test_follower_area_from_the_core():
    assert bench.follower_area_um2(CORE) == pytest.approx(20.0, rel=1e-12)


def test_core_without_a_follower_fails():
    with pytest.raises(MeasureError):
        bench.follower_area_um2(re.sub(r"^(X\d+ \S+) pd1 ", r"\1 pdx ", CORE, flags=re.M))


def deck(part):
    return (ROOT / bench.deck_path(part)).read_text()


def test_frame_deck_lights_the_bench_levels():
    levels = dict(re.findall(r"level(\d)=([\d.]+)", deck("frame")))
    assert tuple(float(levels[str(quadrant)]) for quadrant in warpquad.QUADRANTS) == bench.LEVELS


def test_clamp_deck_measures_every_frame():
    text = deck("clamp")
    for frame in bench.CLAMP_FRAMES:
        assert f"step{frame}=" in text
        for name in bench.CLAMP_SERIES:
            assert re.search(rf"^\.meas tran clamp_{name}{frame} ", text, re.M), f"clamp_{name}{frame}"


def test_frame_timing_matches_the_frame_include():
    text = (ROOT / "benches/frame.inc").read_text()
    cycles = dict(re.findall(r"(cycle_\w+)=(\d+)", text))
    assert float(re.search(r"tclk=(\d+)n", text).group(1)) * 1e-9 == pytest.approx(warpquad.CYCLE, rel=1e-12)
    reference, sample, release = (int(cycles[name]) for name in ("cycle_reference", "cycle_sample", "cycle_release"))
    assert (sample - reference) * warpquad.CYCLE == pytest.approx(warpquad.INTEGRATION, rel=1e-12)
    assert (reference - release) * warpquad.CYCLE == pytest.approx(warpquad.RELEASE_TO_REFERENCE, rel=1e-12)


def test_block_decks_do_not_read_the_top_level():
    for part in bench.BLOCKS:
        assert "warpquad.spice" not in deck(part)


def test_buffer_sweep_starts_from_the_corner_vclamp():
    text = deck("buffer")
    sweep = dict(re.findall(r"(sweep_\w+)=(\S+)", re.search(r"^\.param sweep_.*$", text, re.M).group(0)))
    assert float(sweep["sweep_over"]) >= 0.02
    assert re.search(r"^op$", text, re.M)
    assert re.search(r"^let reference = v\(vclamp\)$", text, re.M)
    assert re.search(r"^let top = reference \+ sweep_over$", text, re.M)
    assert re.search(r"^dc vin \$&sweep_bottom \$&top \$&sweep_step$", text, re.M)
    assert not re.search(r"^\.dc ", text, re.M)


# WITHOUT THE DUPLICATED CAPACITANCES


def test_nwell_term_raises_the_gain_by_the_capacitance_ratio():
    channel = make_channel()
    corrected = warpquad.without_duplicates(channel, pd_capacitance=50e-15, unit_overlap=0.0)
    assert corrected.gain(CURRENTS) / channel.gain(CURRENTS) == pytest.approx(400 / 350, rel=1e-6)


def test_mim_overlap_lowers_the_gain_through_the_read_share():
    # Cc 6 pF, Cc + Ch + Cx 6/0.85 pF, bus from the 0.96 share, 15 pF on the node from release to t_R
    overlap = 44e-15
    hold = COUPLING_CAPACITANCE / COUPLING - COUPLING_CAPACITANCE
    bus = hold * (1 / HOLD - 1)
    coupling = (COUPLING_CAPACITANCE - 6 * overlap) / (COUPLING_CAPACITANCE / COUPLING - 7 * overlap)
    draw = (COUPLING_CAPACITANCE - 6 * overlap) / (COUPLING_CAPACITANCE / DRAW - 17 * overlap)
    share = (hold - overlap) / (hold - overlap + bus)
    expected = (share / HOLD) * (coupling + draw * 0.02) / (COUPLING + DRAW * 0.02)

    channel = make_channel()
    corrected = warpquad.without_duplicates(channel, pd_capacitance=0.0, unit_overlap=overlap)
    ratio = corrected.gain(CURRENTS) / channel.gain(CURRENTS)
    assert ratio == pytest.approx(expected, rel=1e-6)
    assert 0.997 < ratio < 0.999


def test_both_terms_together():
    channel = make_channel()
    ratio = warpquad.without_duplicates(channel).gain(CURRENTS) / channel.gain(CURRENTS)
    nwell = 400 / (400 - 64 * 0.79)
    assert ratio == pytest.approx(nwell * 0.99795, rel=2e-5)


def test_removing_more_than_the_photodiode_holds_fails():
    with pytest.raises(ModelError):
        warpquad.without_duplicates(make_channel(), pd_capacitance=CAPACITANCE)
