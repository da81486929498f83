"""Quadrant outputs and spot position of one frame."""

import sys

from post.frame import QUADRANTS, position, signals
from post.measures import MeasureError, read_run_log


def main():
    try:
        readings = read_run_log([f"spot_q{q}" for q in QUADRANTS] + ["spot_ref"])
        light = signals(readings, "spot")
        x, y = position(light)
    except (MeasureError, ValueError) as error:
        print(f"demo post: {error}", file=sys.stderr)
        return 1
    print(f"reference slot {readings['spot_ref']:.4f} V")
    for quadrant, value in zip(QUADRANTS, light):
        print(f"Q{quadrant} slot {readings[f'spot_q{quadrant}']:.4f} V, signal {1e3 * value:.1f} mV")
    print(f"spot position x {x:.4f} (0.2 true), y {y:.4f} (0.4 true)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
