"""Quadrant outputs and spot position of one frame."""

import sys

from post.frame import QUADRANTS, SPOT_TRUE, position, signals
from post.measures import print_figure, read_run_log, run_post


def position_error_pct(readings):
    """Larger of |x - x_true| and |y - y_true| of the spot, in % of half range, no dark frame."""
    x, y = position(signals(readings, "spot"))
    return 100.0 * max(abs(x - SPOT_TRUE[0]), abs(y - SPOT_TRUE[1]))


def report():
    readings = read_run_log([f"spot_q{q}" for q in QUADRANTS] + ["spot_ref"])
    light = signals(readings, "spot")
    x, y = position(light)
    print(f"reference slot {readings['spot_ref']:.4f} V")
    for quadrant, value in zip(QUADRANTS, light):
        print(f"Q{quadrant} slot {readings[f'spot_q{quadrant}']:.4f} V, signal {1e3 * value:.1f} mV")
    print(f"spot position x {x:.4f} ({SPOT_TRUE[0]} true), y {y:.4f} ({SPOT_TRUE[1]} true)")
    print(f"power sum S {1e3 * sum(light):.1f} mV")
    print_figure("position_error_pct", position_error_pct(readings))


def main():
    return run_post("demo", report)


if __name__ == "__main__":
    sys.exit(main())
