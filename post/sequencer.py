"""Sequencer testbench and reset test in Icarus, on the RTL and on its synthesised kit cells."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from post.measures import MeasureError, kit_file, parse_measures, print_figure, run_folder, run_post

RTL = Path("rtl/sequencer.sv")
SYNTHESIS = Path("flow/synth.tcl")
CELL_MODELS = "libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = {
    "bench": (Path("tb/sequencer_tb.sv"), "sequencer_tb", ["checks", "failures"]),
    "reset": (Path("tb/sequencer_reset_tb.sv"), "sequencer_reset_tb", ["reset_checks", "unknown_outputs"]),
}
VIEWS = ("rtl", "netlist")
TIME_LIMIT = 300   # seconds for one tool run; both benches take well under one


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not installed")
    return path


def run(command, log, environment=None):
    """Runs one tool into its log and fails on a non-zero exit or a time-out."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIME_LIMIT, env=environment)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{Path(command[0]).name} timed out after {TIME_LIMIT} s") from error
    Path(log).write_text(result.stdout)
    if result.returncode:
        raise MeasureError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def synthesise(folder):
    """The bench synthesises its own netlist from the RTL of this checkout."""
    liberty = kit_file("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    netlist = Path(folder) / "sequencer_netlist.v"
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(netlist), TMPDIR="/tmp")
    run([tool("yosys"), "-q", "-c", str(SYNTHESIS)], Path(folder) / "synthesis.log", environment)
    if not netlist.is_file():
        raise MeasureError("synthesis wrote no netlist")
    return netlist


def sources(view, netlist):
    if view == "rtl":
        return [], [str(RTL)]
    models = kit_file(CELL_MODELS)
    return (["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
            [str(netlist), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")])


def simulate(name, view, folder, netlist):
    bench, top, figures = BENCHES[name]
    defines, design = sources(view, netlist)
    program = Path(folder) / f"{name}_{view}.vvp"
    run([tool("iverilog"), "-g2012", "-I", str(bench.parent), *defines, "-s", top, "-o", str(program), str(bench),
         *design],
        Path(folder) / f"{name}_{view}_compile.log")
    output = run([tool("vvp"), "-n", str(program)], Path(folder) / f"{name}_{view}.log")
    return parse_measures(output, figures)


def totals(results):
    """Sums over both views, and fails a bench that checked nothing."""
    for (name, view), figures in results.items():
        count = figures["checks" if name == "bench" else "reset_checks"]
        if count <= 0:
            raise MeasureError(f"the {name} run on the {view} made no checks")
    return {
        "failures": sum(results["bench", view]["failures"] for view in VIEWS),
        "unknown_outputs": sum(results["reset", view]["unknown_outputs"] for view in VIEWS),
    }


def report():
    folder = run_folder()
    netlist = synthesise(folder)
    results = {(name, view): simulate(name, view, folder, netlist) for name in BENCHES for view in VIEWS}
    for view in VIEWS:
        print_figure(f"checks_{view}", results["bench", view]["checks"], 0)
        print_figure(f"failures_{view}", results["bench", view]["failures"], 0)
        print_figure(f"unknown_outputs_{view}", results["reset", view]["unknown_outputs"], 0)
    for name, value in totals(results).items():
        print_figure(name, value, 0)


def main():
    return run_post("sequencer", report)


if __name__ == "__main__":
    sys.exit(main())
