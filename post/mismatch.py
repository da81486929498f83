"""Quadrant offset and conversion-gain mismatch of one mismatch sample."""

import sys

from post.measures import gain_mismatch_pct as mismatch_of_gains
from post.measures import print_figure, read_run_log, run_post

QUADRANTS = (1, 2, 3, 4)


def offset_mv(readings):
    """Dark output of Q1 minus the mean of Q2 to Q4, signed, in mV."""
    others = [readings[f"dark_q{q}"] for q in QUADRANTS[1:]]
    return 1e3 * (readings["dark_q1"] - sum(others) / len(others))


def gains(readings):
    """Signal of the lit frame minus the dark frame, each as reference slot minus quadrant slot."""
    result = []
    for quadrant in QUADRANTS:
        dark = readings["dark_ref"] - readings[f"dark_q{quadrant}"]
        light = readings["light_ref"] - readings[f"light_q{quadrant}"]
        result.append(light - dark)
    if min(result) <= 0:
        raise ValueError(f"a quadrant shows no signal: {result}")
    return result


def gain_mismatch_pct(readings):
    """100 (G1 / mean(G2, G3, G4) - 1), signed, from the slot readings."""
    return mismatch_of_gains(gains(readings))


def measure_names():
    return [f"{frame}_{slot}" for frame in ("dark", "light") for slot in ("q1", "q2", "q3", "q4", "ref")]


def report():
    readings = read_run_log(measure_names())
    print_figure("offset_mv", offset_mv(readings))
    print_figure("gain_mismatch_pct", gain_mismatch_pct(readings))


def main():
    return run_post("mismatch", report)


if __name__ == "__main__":
    sys.exit(main())
