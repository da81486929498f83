"""Buffer follower error span and the pair and tail headroom at both ends of the clamp range."""

import sys
from pathlib import Path

import numpy as np

from post.measures import MeasureError, print_figure, run_folder, run_post

COLUMNS = ("input", "error", "pair1_vsd", "pair2_vsd", "tail_vsd")
BOTTOM_V = 0.15
BOTTOM_TOLERANCE_V = 2e-3
MIN_RANGE_V = 0.3           # the clamp range is 0.45 V or more at every corner
MIN_POINTS = 20


def read_sweep(path):
    """The follower_out columns of the bench, by name.

    wrdata writes the sweep value before every vector, so the file has two columns a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < MIN_POINTS:
        raise MeasureError(f"{path}: expected {2 * len(COLUMNS)} columns of at least {MIN_POINTS} points, "
                           f"got {data.shape}")
    sweep = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    if not all(np.all(np.isfinite(values)) for values in sweep.values()):
        raise MeasureError(f"{path}: values not finite")
    return sweep


def figures(sweep):
    """Error span and end voltages, in volts, from a sweep that starts at 0.15 V."""
    if np.any(np.diff(sweep["input"]) <= 0):
        raise MeasureError("input not rising")
    low, high = sweep["input"][0], sweep["input"][-1]
    if abs(low - BOTTOM_V) > BOTTOM_TOLERANCE_V:
        raise MeasureError(f"sweep starts at {low:.4f} V, not {BOTTOM_V} V")
    if high - low < MIN_RANGE_V:
        raise MeasureError(f"sweep covers {low:.3f} to {high:.3f} V only")
    error = sweep["error"]
    pair = np.minimum(sweep["pair1_vsd"], sweep["pair2_vsd"])
    return {
        "error_span": float(error.max() - error.min()),
        "pair_vsd_low": float(pair[0]),
        "pair_vsd_high": float(pair[-1]),
        "tail_vsd_low": float(sweep["tail_vsd"][0]),
        "tail_vsd_high": float(sweep["tail_vsd"][-1]),
    }


def report():
    for name, value in figures(read_sweep(run_folder() / "follower_out")).items():
        print_figure(f"{name}_mv", 1e3 * value, 3)


def main():
    return run_post("follower", report)


if __name__ == "__main__":
    sys.exit(main())
