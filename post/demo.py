"""Quadrant outputs and spot position of one frame."""

import sys

from post.frame import QUADRANTS, position, signals
from post.measures import read_run_log, run_post


def report():
    readings = read_run_log([f"spot_q{q}" for q in QUADRANTS] + ["spot_ref"])
    light = signals(readings, "spot")
    x, y = position(light)
    print(f"reference slot {readings['spot_ref']:.4f} V")
    for quadrant, value in zip(QUADRANTS, light):
        print(f"Q{quadrant} slot {readings[f'spot_q{quadrant}']:.4f} V, signal {1e3 * value:.1f} mV")
    print(f"spot position x {x:.4f} (0.2 true), y {y:.4f} (0.4 true)")


def main():
    return run_post("demo", report)


if __name__ == "__main__":
    sys.exit(main())
