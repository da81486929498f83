"""Routing violations and corner slack of the sequencer from the reports of its OpenROAD flow run."""

import os
import re
import sys
from pathlib import Path

from post.measures import MeasureError, print_figure, run_post

CORNERS = ("slow", "fast")
SIDES = ("max", "min")
DERATES = {"early": 0.95, "late": 1.05}

DRC_ENTRY = re.compile(r"^violation type:")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_ENTRY = re.compile(r"^Net[:\s]")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
SECTION = re.compile(r"^finish corner (\S+) report_checks -path_delay (\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")
FINISH_SETUP = re.compile(r"^worst slack max (\S+)\s*$")


def design_folders(work):
    tail = Path("sky130hd") / "sequencer" / "base"
    return {kind: Path(work) / kind / tail for kind in ("reports", "logs", "results")}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    return path.read_text(errors="replace")


def count(text, what):
    try:
        value = int(text)
    except ValueError as error:
        raise MeasureError(f"{what}: '{text}' is not a count") from error
    if value < 0:
        raise MeasureError(f"{what}: {value} is negative")
    return value


def last_count(log_text, pattern, what):
    found = [match.group(1) for match in map(pattern.search, log_text.splitlines()) if match]
    if not found:
        raise MeasureError(f"{what}: the route log has no count")
    return count(found[-1], what)


def drc_violations(report_text, log_text):
    """Entries of the detailed router's DRC report, which must agree with the count in its log."""
    entries = 0
    for line in report_text.splitlines():
        if DRC_ENTRY.match(line):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise MeasureError(f"DRC report: unexpected line '{line.strip()}'")
    logged = last_count(log_text, DRC_COUNT, "DRC violations")
    if logged != entries:
        raise MeasureError(f"DRC report lists {entries} violations and the route log {logged}")
    return entries


def antenna_violations(report_text, log_text):
    """Nets of the antenna report after routing, which must agree with the count in the route log."""
    nets = sum(1 for line in report_text.splitlines() if ANTENNA_ENTRY.match(line))
    logged = last_count(log_text, ANTENNA_COUNT, "antenna violations")
    if logged != nets:
        raise MeasureError(f"antenna report lists {nets} nets and the route log {logged}")
    if not nets and report_text.strip():
        raise MeasureError("antenna report has text but names no net")
    return nets


def check_derates(sdc_text):
    """The final constraints must carry the 5% derate, or the slack is not the figure's."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"final SDC: '{line.strip()}' has no number") from error
    for side, value in DERATES.items():
        if side not in found:
            raise MeasureError(f"final SDC has no {side} derate")
        if abs(found[side] - value) > 1e-6:
            raise MeasureError(f"final SDC derates {side} paths by {found[side]}, not {value}")


def corner_slacks(report_text):
    """{(corner, side): worst slack} for the setup (max) and hold (min) sections of the per-corner report."""
    slacks = {}
    section = None
    for line in report_text.splitlines():
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section in slacks:
                raise MeasureError(f"slack report repeats corner {section[0]} {section[1]}")
            slacks[section] = []
            continue
        if "slack" in line and section:
            match = SLACK.match(line)
            if not match:
                raise MeasureError(f"slack report: unparsed line '{line.strip()}'")
            try:
                slacks[section].append(float(match.group(1)))
            except ValueError as error:
                raise MeasureError(f"slack report: '{match.group(1)}' is not a number") from error
            continue
        match = PATH_CORNER.match(line)
        if match and section and match.group(1) != section[0]:
            raise MeasureError(f"slack report: a {match.group(1)} path under corner {section[0]}")
        if "No paths found" in line:
            raise MeasureError(f"slack report: no paths at corner {section[0] if section else '?'}")
    for corner in CORNERS:
        for side in SIDES:
            if not slacks.get((corner, side)):
                raise MeasureError(f"slack report has no {side} paths at corner {corner}")
    return {key: min(values) for key, values in slacks.items()}


def worst_by_corner(section_slacks):
    return {corner: min(section_slacks[(corner, side)] for side in SIDES) for corner in CORNERS}


def check_finish_setup(finish_text, section_slacks):
    """The stock final report's worst setup slack, over both corners, must be the one found here."""
    found = [match.group(1) for match in map(FINISH_SETUP.match, finish_text.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"final report has {len(found)} worst setup slack lines, not one")
    try:
        stock = float(found[0])
    except ValueError as error:
        raise MeasureError(f"final report: worst setup slack '{found[0]}' is not a number") from error
    ours = min(section_slacks[(corner, "max")] for corner in CORNERS)
    if abs(stock - ours) > 0.006:
        raise MeasureError(f"final report gives worst setup slack {stock} and the corner report {ours}")


def work_folder(arguments):
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "orfs" if folder else Path("build") / "orfs"


def main(arguments):
    folders = design_folders(work_folder(arguments))
    route_log = read_text(folders["logs"] / "5_2_route.log")
    drc = drc_violations(read_text(folders["reports"] / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read_text(folders["reports"] / "drt_antennas.log"), route_log)
    check_derates(read_text(folders["results"] / "6_final.sdc"))
    section_slacks = corner_slacks(read_text(folders["reports"] / "6_corner_slack.rpt"))
    check_finish_setup(read_text(folders["reports"] / "6_finish.rpt"), section_slacks)
    worst = worst_by_corner(section_slacks)
    print(f"flow: {drc} DRC and {antenna} antenna violations after routing", file=sys.stderr)
    print_figure("violations", drc + antenna, 0)
    for corner in CORNERS:
        print_figure(f"slack_{corner}_ns", worst[corner])


if __name__ == "__main__":
    sys.exit(run_post("flow", lambda: main(sys.argv[1:])))
