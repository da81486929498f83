"""Quadrant gains of four clamps on the bus, from a dark frame and a frame with a column step."""

import sys

from post.measures import gain_mismatch_pct, print_figure, read_run_log, run_post

QUADRANTS = (1, 2, 3, 4)


def column_steps(readings):
    """Fall of each column from before the step to t_S, in volts."""
    result = [readings[f"col{q}_before"] - readings[f"col{q}_after"] for q in QUADRANTS]
    if min(result) <= 0:
        raise ValueError(f"a column does not fall: {result}")
    return result


def gains(readings):
    """Fall of each quadrant's slot from the dark frame to the step frame, over its column's fall."""
    result = []
    for quadrant, step in zip(QUADRANTS, column_steps(readings)):
        result.append((readings[f"dark_q{quadrant}"] - readings[f"step_q{quadrant}"]) / step)
    if min(result) <= 0:
        raise ValueError(f"a quadrant shows no signal: {result}")
    return result


def measure_names():
    names = [f"col{q}_{level}" for q in QUADRANTS for level in ("before", "after")]
    return names + [f"{frame}_q{q}" for frame in ("dark", "step") for q in QUADRANTS]


def report():
    values = gains(read_run_log(measure_names()))
    print_figure("gain_mismatch_pct", gain_mismatch_pct(values))
    for quadrant, value in zip(QUADRANTS, values):
        print_figure(f"gain{quadrant}", value, 5)


def main():
    return run_post("clamp", report)


if __name__ == "__main__":
    sys.exit(main())
