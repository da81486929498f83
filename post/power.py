"""Supply power of the readout from two simultaneous runs: the kit-cell sequencer and the analog chain."""

import os
import re
import subprocess
import sys
from pathlib import Path

from post.measures import MeasureError, kit_file, parse_measures, print_figure, run_folder, run_post, supply_voltage

PARTS = ("sequencer", "chain")
INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
COSIM_FILE = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.I)
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|unable to open|"
                           r"unknown subckt|undefined parameter|no such vector|^warning( from checkvalid| ?: (upper|lower) limit)",
                           re.I | re.M)


def deck_path(part):
    return Path("benches") / f"power_{part}.sp"


def flatten(path, root, parents=()):
    """The deck with $ROOT filled in and the project's own includes read in, since ngspice expands neither."""
    path = Path(path)
    if path in parents:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line.strip())
        target = Path(match.group(1)) if match else None
        if target and target.is_absolute() and target.is_relative_to(root):
            if not target.is_file():
                raise MeasureError(f"{path}: {target} does not exist")
            lines.append(flatten(target, root, (*parents, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def link_cosim_files(text, folder):
    """ngspice lowers the case of a path in sim_args, so each model file is linked into the run folder."""

    def link(match):
        source = Path(match.group(2))
        place = Path(folder) / source.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(source.resolve())
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    return COSIM_FILE.sub(link, text)


def missing_cells(deck_text, netlist_text):
    defined = {name.lower() for name in SUBCIRCUIT.findall(deck_text + "\n" + netlist_text)}
    return sorted({name.lower() for name in KIT_CELL.findall(deck_text)} - defined)


def kit_library():
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_cells(names, library):
    """The kit's own subcircuits of the named cells, which synthesis picks and the bench does not list."""
    blocks, current = {}, None
    for line in Path(library).read_text(errors="replace").splitlines():
        match = SUBCIRCUIT.match(line)
        if match and match.group(1).lower() in names:
            current = match.group(1).lower()
            blocks[current] = []
        if current:
            blocks[current].append(line)
            if line.strip().lower().startswith(".ends"):
                current = None
    if absent := sorted(set(names) - set(blocks)):
        raise MeasureError("no subcircuit in the netlist or the kit library for " + ", ".join(absent))
    return "\n".join("\n".join(blocks[name]) for name in sorted(blocks))


def run_deck(part, root, folder, header, netlist):
    """Writes the run deck of one part: its title, signoff's header and cells, then the bench."""
    title, _, body = flatten(root / deck_path(part), root).partition("\n")
    netlist_text = Path(netlist).read_text()
    cells = ""
    if missing := missing_cells(body, netlist_text):
        cells = kit_cells(missing, kit_library()) + "\n"
    body = link_cosim_files(body, folder)
    text = f'{title}\n.include "{header}"\n.include "{netlist}"\n{cells}{body}\n'
    path = Path(folder) / f"power_{part}.sp"
    path.write_text(text)
    return path


def simulate(decks, folder):
    """Runs every deck at once, one ngspice thread each, and returns {part: log text}."""
    running = {}
    for part, deck in decks.items():
        log = open(Path(folder) / f"{deck.stem}.log", "w")
        command = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
        running[part] = (subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)
    logs, failed = {}, []
    for part, (process, log) in running.items():
        code = process.wait()
        log.close()
        logs[part] = Path(log.name).read_text(errors="replace")
        if code:
            failed.append(f"{part} (exit code {code})")
    if failed:
        raise MeasureError("ngspice failed: " + ", ".join(failed))
    return logs


def check_log(part, text):
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise MeasureError(f"{part}: ngspice reported '{errors[0]}'")


def part_power_mw(part, text, vdd):
    """Average power from the part's supply source over the first run frame, in mW."""
    check_log(part, text)
    readings = parse_measures(text, ["supply_current", "sync_rise"])
    power = -readings["supply_current"] * vdd * 1e3
    if power <= 0:
        raise MeasureError(f"{part}: the supply source takes in {-power:.4g} mW instead of delivering it")
    return power


def powers(logs, vdd):
    parts = {part: part_power_mw(part, logs.get(part, ""), vdd) for part in PARTS}
    return parts, sum(parts.values())


def report():
    root, folder = Path.cwd().resolve(), run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = supply_voltage()

    decks = {part: run_deck(part, root, folder, header, netlist) for part in PARTS}
    parts, total = powers(simulate(decks, folder), vdd)

    for part in PARTS:
        print_figure(f"{part}_power_mw", parts[part], 5)
    print_figure("power_mw", total, 5)


def main():
    return run_post("power", report)


if __name__ == "__main__":
    sys.exit(main())
