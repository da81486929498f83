"""Quadrant offset and conversion-gain mismatch of one mismatch sample, at the pin and at its parts."""

import sys

from post.measures import gain_mismatch_pct as mismatch_of_gains
from post.measures import print_figure, read_run_log, run_post

QUADRANTS = (1, 2, 3, 4)
FRAMES = ("dark", "light")


def offset_mv(readings):
    """Dark output of Q1 minus the mean of Q2 to Q4, signed, in mV."""
    others = [readings[f"dark_q{q}"] for q in QUADRANTS[1:]]
    return 1e3 * (readings["dark_q1"] - sum(others) / len(others))


def _lit_less_dark(values, what):
    """The lit frame's value less the dark frame's, each quadrant, which must be positive."""
    result = [light - dark for dark, light in zip(values["dark"], values["light"])]
    if min(result) <= 0:
        raise ValueError(f"a quadrant shows no {what}: {result}")
    return result


# PIN

def pin_signals(readings, frame):
    """Reference slot minus quadrant slot, Q1 to Q4, V."""
    return [readings[f"{frame}_ref"] - readings[f"{frame}_q{q}"] for q in QUADRANTS]


def gains(readings):
    """Signal of the lit frame minus the dark frame, each as reference slot minus quadrant slot."""
    return _lit_less_dark({frame: pin_signals(readings, frame) for frame in FRAMES}, "signal")


def gain_mismatch_pct(readings):
    """100 (G1 / mean(G2, G3, G4) - 1), signed, from the slot readings."""
    return mismatch_of_gains(gains(readings))


# COLUMNS AND CLAMPS

def column_drops(readings, frame):
    """Fall of each column from t_R to t_S, V."""
    return [readings[f"{frame}_col{q}_reference"] - readings[f"{frame}_col{q}_signal"] for q in QUADRANTS]


def column_signals(readings):
    return _lit_less_dark({frame: column_drops(readings, frame) for frame in FRAMES}, "column signal")


def column_gains(readings):
    """Column signal per integrated charge, V/C."""
    charge = readings["light_charge"]
    if charge <= 0:
        raise ValueError(f"integrated charge {charge:g} C is not positive")
    return [signal / charge for signal in column_signals(readings)]


def coupling_gains(readings):
    """Fall of each clamp node X from t_R to t_S per column signal, lit less dark."""
    falls = {frame: [readings[f"{frame}_x{q}_reference"] - readings[f"{frame}_x{q}_signal"] for q in QUADRANTS]
             for frame in FRAMES}
    return [fall / column for fall, column in zip(_lit_less_dark(falls, "clamp signal"), column_signals(readings))]


def clamp_gains(readings):
    """Pin signal per column signal: the clamp's coupling and read share, and the common buffer."""
    return [pin / column for pin, column in zip(gains(readings), column_signals(readings))]


def measure_names():
    names = [f"{frame}_{slot}" for frame in FRAMES for slot in ("q1", "q2", "q3", "q4", "ref")]
    names += [f"{frame}_{node}{q}_{level}" for frame in FRAMES for node in ("col", "x") for q in QUADRANTS
              for level in ("reference", "signal")]
    return names + ["light_charge"]


def report():
    readings = read_run_log(measure_names())
    print_figure("offset_mv", offset_mv(readings))
    print_figure("gain_mismatch_pct", gain_mismatch_pct(readings))

    # parts of the pin's gain, with the same formula
    columns, clamps = column_gains(readings), clamp_gains(readings)
    print_figure("column_gain_mismatch_pct", mismatch_of_gains(columns))
    print_figure("column_drop_mismatch_pct", mismatch_of_gains(column_drops(readings, "light")))
    print_figure("coupling_mismatch_pct", mismatch_of_gains(coupling_gains(readings)))
    print_figure("clamp_gain_mismatch_pct", mismatch_of_gains(clamps))
    for quadrant, pin, column, clamp in zip(QUADRANTS, gains(readings), columns, clamps):
        print_figure(f"pin_signal_q{quadrant}_mv", 1e3 * pin, 3)
        print_figure(f"column_gain_q{quadrant}_uv_per_fc", 1e-9 * column, 3)
        print_figure(f"clamp_gain_q{quadrant}", clamp, 6)


def main():
    return run_post("mismatch", report)


if __name__ == "__main__":
    sys.exit(main())
