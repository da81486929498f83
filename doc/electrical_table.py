"""The datasheet's electrical table, printed in Markdown from the values of a whole signoff run.

Run it on the spec/values.csv files that `signoff run` leaves under build/signoff/NAME/, with the
locked limits and the project's own configuration, and paste its output into doc/datasheet.md
with the commit of that run.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot")

# What each bench simulates
SOURCES = {
    "frame": "chain, every block extracted",
    "transfer": "chain, every block extracted",
    "mismatch": "chain, every block extracted",
    "power": "chain, every block extracted, kit-cell sequencer",
    "overrange": "chain, every block extracted",
    "model": "model against the chain, every block extracted",
    "column": "extracted core with bias and clamp loads",
    "clamp": "four extracted clamps with buffer and bias loads",
    "settle": "extracted clamps, buffer and bias",
    "loop": "extracted buffer",
    "follower": "extracted buffer",
    "vref": "extracted bias with clamp loads",
    "noise": "extracted blocks, .noise estimate",
    "sequencer": "RTL and kit-cell netlist in Icarus",
    "flow": "OpenROAD, routed",
}

# Logic runs at no corner of the analog channel
LOGIC_CORNERS = {
    "sequencer": "none (logic)",
    "flow": "the flow's slow and fast Liberty",
}


def read_limits(path):
    with open(path, "rb") as stream:
        text = tomllib.load(stream)
    limits = {}
    for row in text.get("spec", []):
        bound = []
        if "min" in row:
            bound.append(f"at least {row['min']:g}")
        if "max" in row:
            bound.append(f"at most {row['max']:g}")
        limits[row["name"]] = {
            "about": row["about"],
            "bench": row["figure"].split(".")[0],
            "limit": " and ".join(bound) + (" (stretch)" if row.get("stretch") else ""),
            "unit": row.get("unit", ""),
        }
    return limits


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path}: unreadable value in {record}") from error
            corner = record["where"].split()[0].strip(",")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def number(value):
    return f"{value:.4g}"


def typical(values):
    """Every value at tt, in the order the bench printed them (a rising and a falling edge, say)."""
    return " / ".join(number(value) for value in values) if values else ""


def table(limits, values):
    lines = ["| Row | Limit | Unit | Minimum | Typical (tt) | Maximum | Corners | Simulated |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in limits.items():
        measured = values.get(name)
        if not measured:
            lines.append(f"| {row['about']} | {row['limit']} | {row['unit']} | not measured | | | | |")
            continue
        numbers = [value for values in measured.values() for value in values]
        where = LOGIC_CORNERS.get(row["bench"]) or ", ".join(corner for corner in CORNERS if corner in measured)
        lines.append(f"| {row['about']} | {row['limit']} | {row['unit']} | {number(min(numbers))} | "
                     f"{typical(measured.get('tt'))} | {number(max(numbers))} | {where} | "
                     f"{SOURCES.get(row['bench'], row['bench'])} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+",
                        help="LIMITS.toml[,MORE.toml]=values.csv, one pair a configuration")
    args = parser.parse_args()
    try:
        for pair in args.pairs:
            limits_path, _, values_path = pair.partition("=")
            if not values_path:
                raise ValueError(f"'{pair}' is not LIMITS=VALUES")
            limits = {}
            for path in limits_path.split(","):
                limits.update(read_limits(Path(path)))
            print(table(limits, read_values(Path(values_path))))
            print()
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"electrical_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
