"""Reading ngspice measurements back from a bench run."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class MeasureError(RuntimeError):
    """A measurement the figure needs is missing, repeated or not a number."""


def parse_measures(text, names):
    """Return {name: value} for every name, from lines 'name = number' in a run log."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{name}: '{match.group(2)}' is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name}: printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing measurements: " + ", ".join(missing))
    return found


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def full_scale_charge(text):
    """ifs times the time from t_R to t_S, in coulombs, from the frame timing of the benches."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number in re.findall(r"(\w+)=([0-9.]\S*)", line):
                values[name] = spice_value(number)
    try:
        return values["ifs"] * (values["cycle_sample"] - values["cycle_reference"]) * values["tclk"]
    except KeyError as error:
        raise MeasureError(f"frame timing lacks {error}") from error


def read_curve(path, minimum_rows):
    """x and y of a two-column ngspice wrdata file, with x strictly rising and y finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < minimum_rows or data.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns of at least {minimum_rows} points, got {data.shape}")
    x, y = data[:, 0], data[:, 1]
    if np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{path}: first column not rising or values not finite")
    return x, y


def gain_mismatch_pct(values):
    """100 (G1 / mean(G2, G3, G4) - 1), signed."""
    first, *others = values
    return 100.0 * (first / (sum(others) / len(others)) - 1.0)


def run_folder():
    """The folder of the current bench run, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_run_log(names, folder=None):
    folder = Path(folder) if folder else run_folder()
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    return parse_measures(log.read_text(errors="replace"), [name.lower() for name in names])


def kit_file(relative):
    """A file or folder of the sky130A kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.exists():
        raise MeasureError(f"{path} does not exist")
    return path


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def run_post(name, body):
    """Run a post script's body and turn a missing or garbled input into a failed exit."""
    try:
        body()
    except (MeasureError, ValueError) as error:
        print(f"{name} post: {error}", file=sys.stderr)
        return 1
    return 0
