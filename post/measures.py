"""Reading ngspice measurements back from a bench run."""

import math
import os
import re
import sys
from pathlib import Path

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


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
