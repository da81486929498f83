"""Datasheet curves from the bench runs that `make datasheet` makes with signoff sim.

The PNGs in doc/figures/ are written by this script; regenerate them with `make datasheet`.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from post import settle  # noqa: E402
from post.measures import MeasureError, full_scale_charge, parse_measures  # noqa: E402
from post.transfer import LEVELS, inl_pct, measure_names, quadrant_signals  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER_STYLE = {"tt": "-", "ss_cold": "--", "ss_hot": "-.", "ff_hot": ":", "fs_hot": (0, (5, 1, 1, 1, 1, 1))}
WAVES = {
    "loop": "wrdata loop_bode mag_low phase_low mag_high phase_high",
}


def full_scale_charge_fc(text):
    return 1e15 * full_scale_charge(text)


def run_folder(runs, bench, corner):
    folder = Path(runs) / f"warpquad.sim.{bench}" / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise MeasureError(f"no run of {bench} at {corner} in {runs}; run `make datasheet`")
    return folder


def figure_style():
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110, "axes.grid": True, "grid.alpha": 0.3})


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# RERUN WITH WAVEFORMS
# signoff's resolved deck is run again with one wrdata line before its .endc, because the
# benches save no waveform of their own.

def waveform(runs, bench, corner, work):
    source = run_folder(runs, bench, corner)
    folder = Path(work) / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(runs) / f"warpquad.sim.{bench}" / "spice" / ".spiceinit", folder / ".spiceinit")
    deck = (source / "run.sp").read_text()
    if deck.count(".endc") != 1:
        raise MeasureError(f"{bench}: expected one .endc in the resolved deck")
    (folder / "run.sp").write_text(deck.replace(".endc", WAVES[bench] + "\n.endc"))
    for extra in source.glob("cells.spice"):
        shutil.copy(extra, folder / extra.name)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"{bench} rerun failed, see {folder / 'run.log'}")
    return read_columns(folder / WAVES[bench].split()[1])


def read_columns(path):
    """wrdata output: one x column and one y column for every vector."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] % 2:
        raise MeasureError(f"{path}: expected pairs of columns, got {data.shape}")
    return data[:, 0], data[:, 1::2]


# TRANSFER

def transfer(runs, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    full_scale = full_scale_charge_fc((ROOT / "benches" / "frame.inc").read_text())
    charge = full_scale * np.asarray(LEVELS)
    run_folder(runs, "transfer", "tt")
    for index, (corner, style) in enumerate(CORNER_STYLE.items()):
        color = f"C{index}"
        try:
            folder = run_folder(runs, "transfer", corner)
        except MeasureError:
            print(f"transfer: no run at {corner}, left out of the plot")
            continue
        readings = parse_measures((folder / "run.log").read_text(errors="replace"), measure_names())
        signals = quadrant_signals(readings)
        signal = 1e3 * np.asarray(signals[1])
        linear = np.asarray(LEVELS) <= 1.0 + 1e-9
        slope, intercept = np.polyfit(charge[linear], signal[linear], 1)
        span = signal[linear][-1] - signal[0]
        top.plot(charge, signal, linestyle=style, marker=".", color=color, label=corner)
        bottom.plot(charge, 100 * (signal - (slope * charge + intercept)) / span, linestyle=style, marker=".",
                    color=color)
        print(f"transfer {corner}: deviation up to full scale, worst quadrant "
              f"{max(inl_pct(LEVELS, value) for value in signals.values()):.2f} %")
    top.set_ylabel("signal (mV)")
    top.set_title("Q1 signal against charge, dark frame subtracted")
    for axis in (top, bottom):
        axis.axvline(full_scale, color="grey", linewidth=0.8)
    top.legend(loc="upper left")
    bottom.set_ylabel("deviation from line\nto full scale (% of span)")
    bottom.set_xlabel("integrated charge (fC)")
    bottom.axhspan(-3, 3, color="green", alpha=0.08)
    bottom.set_ylim(-6, 6)
    save(figure, Path(output) / "transfer.png")


# SETTLING

def settling(runs, work, output):
    time, values = read_columns(run_folder(runs, "settle", "tt") / "settle_out")
    out = values[:, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    window = (time > settle.FALL_EDGE_S - 150e-9) & (time < settle.RISE_EDGE_S + 600e-9)
    top.plot(1e9 * time[window], out[window])
    top.set_ylabel("out (V)")
    top.set_title("Buffer into 2 pF, read of the low and the high level, tt")
    for edge, end in settle.STEPS.values():
        span = (time >= edge) & (time <= min(end, edge + 600e-9))
        final = np.interp(end - settle.FINAL_BEFORE_END_S, time, out)
        bottom.semilogy(1e9 * time[span], 1e3 * np.abs(out[span] - final) + 1e-4)
    bottom.axhline(1e3 * settle.BAND_V, color="red", linewidth=0.8)
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_ylabel("|out - final| (mV)")
    bottom.set_xlabel("time (ns)")
    save(figure, Path(output) / "settling.png")


# LOOP GAIN

def loop_gain(runs, work, output):
    frequency, values = waveform(runs, "loop", "tt", work)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for column, label in ((0, "out = 0.15 V"), (2, "out at vclamp")):
        top.semilogx(frequency, values[:, column], label=label)
        bottom.semilogx(frequency, values[:, column + 1], label=label)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Output buffer loop gain into 2 pF, tt")
    top.legend()
    bottom.axhline(-180 + 55, color="red", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(figure, Path(output) / "loop_gain.png")


# TIMING DIAGRAM
# The sequencer testbench runs with a dump, and the diagram shows the first run frame whose slot
# carries sync, from its cycle 0 to the start of the next frame.
TIMING_SIGNALS = ("rstb", "gateb", "clamp", "sample", "pre", "read[1]", "read[2]", "read[3]", "read[4]", "sync")
PERIOD_PS = 50_000


def read_vcd(path):
    """{signal: [(time in ps, value)]} for the dut's one-bit outputs and its read vector."""
    codes, changes, time = {}, {}, 0
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "$var" and len(parts) >= 5:
            codes.setdefault(parts[3], []).append(parts[4])
        elif parts[0].startswith("#"):
            time = int(parts[0][1:])
        elif parts[0][0] in "01xz" and parts[0][1:] in codes:
            for name in codes[parts[0][1:]]:
                changes.setdefault(name, []).append((time, parts[0][0]))
        elif parts[0][0] == "b" and len(parts) == 2 and parts[1] in codes:
            for name in codes[parts[1]]:
                changes.setdefault(name, []).append((time, parts[0][1:]))
    return changes


def level(changes, name, time):
    """Value of a signal at a time; read[q] is bit q of the read vector."""
    if name.startswith("read["):
        quadrant = int(name[5])
        vector = level(changes, "read", time)
        vector = vector.rjust(4, "0")
        return int(vector[4 - quadrant]) if vector[4 - quadrant] in "01" else None
    value = None
    for change_time, change in changes.get(name, []):
        if change_time > time:
            break
        value = change
    if value is None:
        raise MeasureError(f"{name} is not in the dump")
    return value if name == "read" else (int(value) if value in "01" else None)


def frame_start(changes):
    rises = [time for (time, value), (_, before) in zip(changes["sync"][1:], changes["sync"])
             if value == "1" and before == "0"]
    if not rises:
        raise MeasureError("sync never rises in the dump")
    return rises[0] - 6 * PERIOD_PS


def timing(work, output):
    folder = Path(work) / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    program, dump = folder / "sequencer_tb.vvp", folder / "sequencer.vcd"
    for command in (["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", "sequencer_tb", "-o", str(program),
                     str(ROOT / "tb" / "sequencer_tb.sv"), str(ROOT / "rtl" / "sequencer.sv")],
                    ["vvp", "-n", str(program), f"+vcd={dump}"]):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode:
            raise MeasureError(f"{command[0]} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    changes = read_vcd(dump)
    start = frame_start(changes)
    cycles = np.arange(0, 180)
    figure, axis = plt.subplots(figsize=(7.0, 3.6))
    for row, name in enumerate(TIMING_SIGNALS):
        values = [level(changes, name, start + cycle * PERIOD_PS + PERIOD_PS // 2) for cycle in cycles]
        base = len(TIMING_SIGNALS) - 1 - row
        axis.step(cycles, [base + 0.7 * (value or 0) for value in values], where="post", linewidth=1.0)
        axis.text(-2, base + 0.3, name, ha="right", va="center")
    for cycle in (6, 30, 70, 72, 172, 174):
        axis.axvline(cycle, color="grey", linewidth=0.5)
    axis.text(72.5, len(TIMING_SIGNALS) - 0.2, "t_R", fontsize=7)
    axis.text(172.5, len(TIMING_SIGNALS) - 0.2, "t_S", fontsize=7)
    axis.set_xticks((0, 6, 30, 70, 172))
    axis.set_yticks([])
    axis.set_xlim(-1, 179)
    axis.grid(False)
    axis.set_xlabel("clock cycle of the frame (50 ns)")
    axis.set_title("One run frame, from the sequencer testbench in Icarus")
    save(figure, Path(output) / "frame_timing.png")


# NOISE

def noise(runs, output):
    folder = run_folder(runs, "noise", "tt")
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    labels = {"column_noise": "column (col1)", "reference_noise": "pin, precharge on",
              "read_noise": "pin, read gate on", "vclamp_noise": "vclamp"}
    for name, label in labels.items():
        frequency, values = read_columns(folder / name)
        axis.loglog(frequency, 1e9 * values[:, 0], label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.set_title(".noise spectra at tt (estimate, no sampling)")
    axis.legend()
    save(figure, Path(output) / "noise.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff's build folder with the sim runs")
    parser.add_argument("output", help="folder for the PNGs")
    parser.add_argument("--work", default="build/datasheet", help="folder for the reruns")
    args = parser.parse_args()
    Path(args.output).mkdir(parents=True, exist_ok=True)
    figure_style()
    try:
        transfer(args.runs, args.output)
        settling(args.runs, args.work, args.output)
        loop_gain(args.runs, args.work, args.output)
        noise(args.runs, args.output)
        timing(args.work, args.output)
    except (MeasureError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
