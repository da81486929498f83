"""Channel model against transistors on conversion gain, at the corner of the run."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import warpquad
from post.column import spice_value, subcircuit_lines
from post.measures import MeasureError, parse_measures, print_figure, run_folder, run_post, supply_voltage
from post.power import check_log, flatten, kit_cells, kit_library, link_cosim_files, missing_cells, simulate

BLOCKS = ("pixel", "clamp", "buffer")
PARTS = ("frame",) + BLOCKS          # the whole-chain frame is the longest run, so it starts first
CONCURRENT_RUNS = 2
CLAMP_FRAMES = (1, 2, 3, 4, 5)       # column steps from dark up
LEVELS = (0.25, 0.5, 0.75, 1.0)      # of full scale, Q1 to Q4 in the graded frame
FOLLOWER_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
POINTS = re.compile(r"^\s*(\w+?)_points\s*=\s*(\S+)", re.M)
CLAMP_SERIES = ("col_release", "col_reference", "col_open", "col_signal", "x_reference", "vclamp_reference",
                "x_open", "x_signal", "charge", "hold", "bus_reference", "bus_quadrant")


def deck_path(part):
    return Path("benches") / f"model_{part}.sp"


# RUNS

def write_deck(part, root, folder, header, netlist):
    """The run deck of one part: its title, signoff's header and cells, then the bench."""
    title, _, body = flatten(root / deck_path(part), root).partition("\n")
    cells = ""
    if missing := missing_cells(body, Path(netlist).read_text()):
        cells = kit_cells(missing, kit_library()) + "\n"
    body = link_cosim_files(body, folder)
    path = Path(folder) / f"model_{part}.sp"
    path.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{cells}{body}\n')
    return path


def run_decks(decks, folder):
    """Runs the decks two at a time and returns {part: log text}."""
    with ThreadPoolExecutor(max_workers=CONCURRENT_RUNS) as pool:
        jobs = {part: pool.submit(simulate, {part: deck}, folder) for part, deck in decks.items()}
        return {part: job.result()[part] for part, job in jobs.items()}


def part_log(logs, part):
    text = logs.get(part)
    if not text:
        raise MeasureError(f"{part}: no log")
    check_log(part, text)
    return text


# BLOCK RESULTS

def point_count(text, block):
    counts = [match.group(2) for match in POINTS.finditer(text) if match.group(1) == block]
    if len(counts) != 1:
        raise MeasureError(f"{block}: {len(counts)} lines of {block}_points, expected one")
    try:
        count = float(counts[0])
    except ValueError as error:
        raise MeasureError(f"{block}_points: '{counts[0]}' is not a number") from error
    if count != int(count) or count < 5:
        raise MeasureError(f"{block}: {counts[0]} points, expected a whole number of at least 5")
    return int(count)


def sweep(text, block, series):
    """{series: array} from the lines block_<series><k> = number, k from 0 to the printed count less one."""
    count = point_count(text, block)
    readings = parse_measures(text, [f"{block}_{name}{index}" for name in series for index in range(count)])
    return {name: np.array([readings[f"{block}_{name}{index}"] for index in range(count)]) for name in series}


def pixel_from_log(text, supply):
    """The quadrant's sweeps and control charges.

    The floor charge is taken with pd held at the supply, where the source also feeds the leakage,
    so the leakage over that window is added back.
    """
    values = sweep(text, "pixel", ("pd", "col", "cap", "leak", "pdclamped", "colclamped"))
    charges = parse_measures(text, ["pixel_release_charge", "pixel_floor_charge", "pixel_floor_window"])
    leakage = float(np.interp(supply, values["pd"], values["leak"]))
    return warpquad.Pixel(values["pd"], values["col"], values["cap"], values["leak"],
                          release_charge=charges["pixel_release_charge"],
                          floor_charge=charges["pixel_floor_charge"] + leakage * charges["pixel_floor_window"],
                          pd_clamped=values["pdclamped"], column_clamped=values["colclamped"])


def clamp_from_log(text):
    """The clamp from its frames: the dark one gives the pedestal, all of them the ratios and the read transfer."""
    readings = parse_measures(text, [f"clamp_{name}{frame}" for name in CLAMP_SERIES for frame in CLAMP_FRAMES])
    value = {name: np.array([readings[f"clamp_{name}{frame}"] for frame in CLAMP_FRAMES]) for name in CLAMP_SERIES}

    column_run = value["col_open"] - value["col_signal"]
    clamp_run = value["x_open"] - value["x_signal"]
    coupling = warpquad.line_fit(column_run, clamp_run)[0]
    draw = warpquad.line_fit(value["col_release"] - value["col_reference"],
                             value["vclamp_reference"] - value["x_reference"])[0]
    held = value["bus_reference"] - value["hold"]
    read = value["bus_reference"] - value["bus_quadrant"]

    # Cc from the charge that the column gave it in the brightest frame
    across = column_run[-1] - clamp_run[-1]
    if across <= 0:
        raise MeasureError(f"clamp: no voltage change across Cc in the brightest frame ({across:g} V)")
    capacitance = abs(value["charge"][-1]) / across

    return warpquad.Clamp(coupling=coupling, draw=draw, held_pedestal=float(held[0]), held=held, read=read,
                          reference=float(np.mean(value["bus_reference"])), coupling_capacitance=capacitance)


def buffer_from_log(text):
    values = sweep(text, "buffer", ("in", "out"))
    return warpquad.Buffer(values["in"], values["out"])


def build_channel(logs, supply, temperature):
    return warpquad.Channel(pixel_from_log(part_log(logs, "pixel"), supply),
                            clamp_from_log(part_log(logs, "clamp")),
                            buffer_from_log(part_log(logs, "buffer")), supply, temperature)


def follower_area_um2(netlist_text, node="pd1"):
    """Gate area of the follower fingers on one photodiode, from the core's netlist."""
    area = 0.0
    for words in subcircuit_lines(netlist_text, "detector_core"):
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if words[5].lower() != FOLLOWER_MODEL or words[2] != node:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"follower without w or l: {' '.join(words)}")
        area += spice_value(sizes["w"]) * spice_value(sizes["l"])
    if area <= 0:
        raise MeasureError(f"no {FOLLOWER_MODEL} with its gate on {node} in detector_core")
    return area


# TRANSISTOR FRAME

def frame_readings(text):
    names = ["frame_full_scale"] + [f"frame_level{quadrant}" for quadrant in warpquad.QUADRANTS]
    names += [f"{frame}_{slot}" for frame in ("dark", "graded") for slot in ("ref", "q1", "q2", "q3", "q4")]
    readings = parse_measures(text, names)
    lit = tuple(readings[f"frame_level{quadrant}"] for quadrant in warpquad.QUADRANTS)
    if lit != LEVELS:
        raise MeasureError(f"the frame deck lights {lit}, the bench expects {LEVELS}")
    if readings["frame_full_scale"] <= 0:
        raise MeasureError(f"full-scale photocurrent {readings['frame_full_scale']:g} A is not positive")
    return readings


# FIGURES

def report():
    start = time.monotonic()
    root, folder = Path.cwd().resolve(), run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist or temperature is None:
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set")
    vdd, temperature = supply_voltage(), float(temperature)

    decks = {part: write_deck(part, root, folder, header, netlist) for part in PARTS}
    logs = run_decks(decks, folder)

    # MODEL FROM THE BLOCKS
    channel = build_channel(logs, vdd, temperature)
    pixel, clamp, buffer = channel.pixel, channel.clamp, channel.buffer
    area = follower_area_um2(Path(netlist).read_text(errors="replace"))

    # TRANSISTORS
    readings = frame_readings(part_log(logs, "frame"))
    full_scale = readings["frame_full_scale"]
    charges, signals = warpquad.transistor_transfer(readings, LEVELS, full_scale)
    transistor_gain = warpquad.line_fit(charges, signals)[0]
    transistor_inl = warpquad.deviation_pct(charges, signals)
    transistor_dark, darkest = warpquad.worst(warpquad.quadrant_signals(readings, "dark"))

    # MODEL AT THE SAME LEVELS
    currents = [0.0] + [level * full_scale for level in LEVELS]
    model_gain = channel.gain(currents)
    model_signals = channel.transfer(currents)[1]
    full = channel.levels(full_scale)
    middle = 0.5 * (full.pd_reference + full.pd_signal)
    noise_dark = channel.noise(0.0, model_gain)
    noise_full = channel.noise(full_scale, model_gain)
    terms = channel.mismatch_terms(full_scale, area)

    # IP WITHOUT THE DUPLICATED CAPACITANCES
    # The extracted gain above holds Magic's n-well term on pd and its metal4-over-metal3 overlap on
    # every MIM unit. The first lowers the gain, the second raises it a little through the read share.
    ip_gain = warpquad.without_duplicates(channel).gain(currents)
    nwell_only = warpquad.without_duplicates(channel, unit_overlap=0.0).gain(currents)
    overlap_only = warpquad.without_duplicates(channel, pd_capacitance=0.0).gain(currents)

    print(f"pixel: C_pd {1e15 * pixel.capacitance_at(vdd):.1f} fF at the supply, "
          f"{1e15 * pixel.capacitance_at(middle):.1f} fF at {middle:.3f} V; follower slope "
          f"{pixel.follower_slope(full.pd_reference):.4f} to {pixel.follower_slope(full.pd_signal):.4f}, "
          f"body factor {pixel.body_factor(middle):.4f}; leakage {1e12 * pixel.leakage_at(vdd):.2f} pA; "
          f"release {1e15 * pixel.release_charge:.3f} fC, floor step {1e15 * pixel.floor_charge:.3f} fC")
    print(f"clamp: coupling {clamp.coupling:.4f}, release draw {clamp.draw:.4f}, read sharing {clamp.hold:.4f}, "
          f"hold pedestal {1e3 * clamp.held_pedestal:.3f} mV, bus reference {clamp.reference:.4f} V, "
          f"Cc {1e12 * clamp.coupling_capacitance:.3f} pF, Ch+Cx {1e12 * clamp.hold_capacitance:.3f} pF, "
          f"bus {1e15 * clamp.bus_capacitance:.1f} fF")
    print(f"buffer: gain {channel.buffer_gain:.5f} over the clamp range")
    print(f"full scale {1e9 * full_scale:.2f} nA: pd {full.pd_reference:.4f} to {full.pd_signal:.4f} V, column "
          f"{full.column_reference:.4f} to {full.column_signal:.4f} V, pin {1e3 * full.pin_signal:.2f} mV")
    print("signal in mV, model / transistors: " + ", ".join(
        f"{level:g} {1e3 * model:.2f} / {1e3 * transistor:.2f}"
        for level, model, transistor in zip(LEVELS, model_signals[1:], signals[1:])))
    print(f"noise estimate from sampled kT/C and shot noise, uV rms: clamp {1e6 * noise_dark.clamp:.1f}, "
          f"hold {1e6 * noise_dark.hold:.1f}, bus {1e6 * noise_dark.bus:.1f}, dark shot "
          f"{1e6 * noise_dark.dark_shot:.2f}, photon shot at full scale {1e6 * noise_full.photon_shot:.1f}")
    print("gain mismatch, sigma of one quadrant from the modelled sources, %: "
          + ", ".join(f"{name} {100 * value:.4f}" for name, value in terms.items())
          + f" (follower gate {area:.1f} um2); not estimated: pnp junction capacitance, follower gate "
            "capacitance, pd wiring, sink current")
    print(f"gain without Magic's duplicated capacitances, uV/fC: {1e-9 * ip_gain:.1f}; without the pd n-well term "
          f"alone ({1e15 * warpquad.CELLS * warpquad.NWELL_CELL_CAPACITANCE:.1f} fF) {1e-9 * nwell_only:.1f}, without the MIM overlap alone "
          f"({1e15 * warpquad.MIM_UNIT_OVERLAP:.0f} fF a unit) {1e-9 * overlap_only:.1f}")
    print(f"transistor dark level is the largest of the four quadrants, Q{warpquad.QUADRANTS[darkest]}")

    print_figure("gain_error_pct", warpquad.gain_error_pct(model_gain, transistor_gain))
    print_figure("gain_model_uv_per_fc", model_gain * 1e6 * 1e-15, 3)                 # as extracted
    print_figure("gain_transistor_uv_per_fc", transistor_gain * 1e6 * 1e-15, 3)
    print_figure("gain_without_duplicates_uv_per_fc", ip_gain * 1e6 * 1e-15, 3)   # the IP's, model only
    print_figure("model_inl_pct", channel.inl_pct(currents))
    print_figure("inl_pct", transistor_inl)
    print_figure("model_dark_level_mv", 1e3 * channel.dark_level(), 3)
    print_figure("dark_level_mv", 1e3 * transistor_dark, 3)
    print_figure("model_noise_dark_uv", 1e6 * noise_dark.dark, 1)
    print_figure("model_noise_full_scale_uv", 1e6 * noise_full.total, 1)
    print_figure("model_gain_mismatch_pct", channel.gain_mismatch_pct(full_scale, area), 5)
    print(f"bench wall time {time.monotonic() - start:.1f} s")


def main():
    return run_post("model", report)


if __name__ == "__main__":
    sys.exit(main())
