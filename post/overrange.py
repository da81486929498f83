"""Over-range reading, crosstalk into the other quadrants and recovery from the over-range bench."""

import sys

from post.frame import QUADRANTS, position, signals
from post.measures import print_figure, read_run_log, run_post

OVER_FRAMES = ("over10", "over100", "over1000")
CHECKED_FRAMES = OVER_FRAMES + ("after",)
AFTER_LEVELS = (0.8, 0.5, 0.3, 0.4)   # Q1 to Q4 in the frame after, of full scale
FLASH_FRAMES = ("steady", "flash")   # the same spot read without and with a flash in its read-out
FLOOR_NODES = ("pd1", "col1", "x1", "h1")


def true_position(levels=AFTER_LEVELS):
    return position(levels)


def reading_ratio(readings):
    """Smallest over-range signal of Q1 against its full-scale signal."""
    full = signals(readings, "full")[0]
    if full <= 0:
        raise ValueError(f"Q1 shows no full-scale signal ({full:g} V)")
    return min(signals(readings, frame)[0] for frame in OVER_FRAMES) / full


def crosstalk_pct(readings):
    """Largest change of a steady quadrant's signal against the full-scale frame, in % of that signal."""
    reference = signals(readings, "full")
    if min(reference[1:]) <= 0:
        raise ValueError(f"a steady quadrant shows no signal: {reference}")
    worst = 0.0
    for frame in CHECKED_FRAMES:
        moved = signals(readings, frame)
        for quadrant in range(1, len(QUADRANTS)):
            worst = max(worst, abs(moved[quadrant] / reference[quadrant] - 1.0))
    return 100.0 * worst


def recovery_error_pct(readings):
    """Position error of the frame after the over-range frames, dark frame subtracted."""
    dark = signals(readings, "dark")
    light = [value - offset for value, offset in zip(signals(readings, "after"), dark)]
    x, y = position(light)
    x_true, y_true = true_position()
    return 100.0 * max(abs(x - x_true), abs(y - y_true))


def flash_shift_pct(readings):
    """Largest change of a quadrant's signal read while a flash begins, against the same frame read without it."""
    reference = signals(readings, "steady")
    if min(reference) <= 0:
        raise ValueError(f"a quadrant shows no signal in the steady frame: {reference}")
    flashed = signals(readings, "flash")
    return 100.0 * max(abs(moved / steady - 1.0) for moved, steady in zip(flashed, reference))


def floor_mv(readings):
    """Lowest of the over-range quadrant's photodiode, column, clamp node and hold node."""
    return 1e3 * min(readings[f"{node}_min"] for node in FLOOR_NODES)


def measure_names():
    names = []
    for frame in ("dark", "full") + CHECKED_FRAMES + FLASH_FRAMES:
        names += [f"{frame}_q{quadrant}" for quadrant in QUADRANTS] + [f"{frame}_ref"]
    return names + [f"{node}_min" for node in FLOOR_NODES]


def report():
    readings = read_run_log(measure_names())
    for frame in ("full",) + CHECKED_FRAMES + FLASH_FRAMES:
        print(f"{frame}, signals in mV: "
              + " ".join(f"Q{q} {1e3 * s:.2f}" for q, s in zip(QUADRANTS, signals(readings, frame))))
    print("lowest nodes of Q1 in mV: "
          + " ".join(f"{node} {1e3 * readings[f'{node}_min']:.1f}" for node in FLOOR_NODES))
    print_figure("reading_ratio", reading_ratio(readings))
    print_figure("crosstalk_pct", crosstalk_pct(readings))
    print_figure("recovery_error_pct", recovery_error_pct(readings))
    print_figure("flash_shift_pct", flash_shift_pct(readings))
    print_figure("floor_mv", floor_mv(readings), digits=1)


def main():
    return run_post("overrange", report)


if __name__ == "__main__":
    sys.exit(main())
