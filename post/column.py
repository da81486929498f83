"""Column gains of the drawn core and the extracted capacitance on its photodiodes."""

import sys

from post.measures import (MeasureError, gain_mismatch_pct, print_figure, read_run_log, run_folder, run_post,
                           spice_value)

QUADRANTS = (1, 2, 3, 4)
CORE = "detector_core"


def gains(readings):
    """Fall of each column from t_R to t_S, in volts."""
    result = [readings[f"col{q}_reference"] - readings[f"col{q}_signal"] for q in QUADRANTS]
    if min(result) <= 0:
        raise ValueError(f"a column shows no signal: {result}")
    return result


def spread_pct(values):
    """Largest over smallest, less one, in %."""
    if min(values) <= 0:
        raise ValueError(f"spread of values that are not all positive: {values}")
    return 100.0 * (max(values) / min(values) - 1.0)


def subcircuit_lines(text, name):
    """The element lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    body = []
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def net_capacitance(text, nets, cell=CORE):
    """Sum of the capacitors of a subcircuit that touch each net, in farads."""
    totals = {net: 0.0 for net in nets}
    for words in subcircuit_lines(text, cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line too short: {' '.join(words)}")
        value = spice_value(words[3])
        for net in {words[1], words[2]}:
            if net in totals:
                totals[net] += value
    missing = [net for net, total in totals.items() if total <= 0]
    if missing:
        raise MeasureError("no extracted capacitance on " + ", ".join(missing))
    return totals


def pair_capacitance(text, nets, cell=CORE):
    """Capacitance between every pair of the given nets in a subcircuit, in farads, by sorted pair."""
    pairs = {tuple(sorted((a, b))): 0.0 for index, a in enumerate(nets) for b in nets[index + 1:]}
    for words in subcircuit_lines(text, cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line too short: {' '.join(words)}")
        key = tuple(sorted((words[1], words[2])))
        if key in pairs:
            pairs[key] += spice_value(words[3])
    return pairs


def report():
    readings = read_run_log([f"col{q}_{level}" for q in QUADRANTS for level in ("reference", "signal")])
    values = gains(readings)
    print_figure("gain_mismatch_pct", gain_mismatch_pct(values))
    print_figure("gain_spread_pct", spread_pct(values))
    for quadrant, value in zip(QUADRANTS, values):
        print_figure(f"gain_q{quadrant}_mv", 1e3 * value, 3)

    netlist = run_folder() / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist} does not exist")
    capacitance = net_capacitance(netlist.read_text(errors="replace"), [f"pd{q}" for q in QUADRANTS])
    for quadrant in QUADRANTS:
        print_figure(f"pd_cap_q{quadrant}_ff", 1e15 * capacitance[f"pd{quadrant}"], 3)
    print_figure("pd_cap_spread_pct", spread_pct(list(capacitance.values())))

    # coupling between the quadrants' photodiodes, which lets an over-range quadrant move its neighbours
    coupling = pair_capacitance(netlist.read_text(errors="replace"), [f"pd{q}" for q in QUADRANTS])
    for (first, second), value in coupling.items():
        print_figure(f"pd_coupling_{first}_{second}_ff", 1e15 * value, 3)
    print_figure("pd_coupling_max_ff", 1e15 * max(coupling.values()), 3)


def main():
    return run_post("column", report)


if __name__ == "__main__":
    sys.exit(main())
