import sys

import pytest

from post import sequencer
from post.measures import MeasureError, parse_measures

BENCH_OUTPUT = """FAIL at 5050 ns: mid-cycle: got sync 0 read 0100, expected sync 0 read 0010
checks = 19180
failures = 3
sequencer_tb.sv:215: $finish called at 483175000 (1ps)
"""


def results(bench_rtl=(100, 0), bench_netlist=(100, 0), reset_rtl=(50, 0), reset_netlist=(50, 0)):
    return {
        ("bench", "rtl"): {"checks": bench_rtl[0], "failures": bench_rtl[1]},
        ("bench", "netlist"): {"checks": bench_netlist[0], "failures": bench_netlist[1]},
        ("reset", "rtl"): {"reset_checks": reset_rtl[0], "unknown_outputs": reset_rtl[1]},
        ("reset", "netlist"): {"reset_checks": reset_netlist[0], "unknown_outputs": reset_netlist[1]},
    }


def test_bench_output_is_read():
    figures = parse_measures(BENCH_OUTPUT, ["checks", "failures"])
    assert figures == {"checks": 19180, "failures": 3}


def test_failures_of_either_view_count():
    assert sequencer.totals(results(bench_rtl=(100, 4)))["failures"] == 4
    assert sequencer.totals(results(bench_netlist=(100, 7)))["failures"] == 7
    assert sequencer.totals(results(bench_rtl=(100, 4), bench_netlist=(100, 7)))["failures"] == 11


def test_unknown_outputs_of_either_view_count():
    assert sequencer.totals(results(reset_rtl=(50, 2)))["unknown_outputs"] == 2
    assert sequencer.totals(results(reset_netlist=(50, 9)))["unknown_outputs"] == 9
    assert sequencer.totals(results())["unknown_outputs"] == 0


@pytest.mark.parametrize("case", [dict(bench_rtl=(0, 0)), dict(reset_netlist=(0, 0))])
def test_a_run_that_checked_nothing_fails(case):
    with pytest.raises(MeasureError, match="no checks"):
        sequencer.totals(results(**case))


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="failures"):
        parse_measures(BENCH_OUTPUT.replace("failures = 3", ""), ["checks", "failures"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        parse_measures(BENCH_OUTPUT.replace("failures = 3", "failures = x"), ["checks", "failures"])


def test_tool_exit_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="exited with 3"):
        sequencer.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "run.log")


def test_missing_tool_fails():
    with pytest.raises(MeasureError, match="not installed"):
        sequencer.tool("nokit-simulator")


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer.main() == 1
