import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# frame.inc name against the sequencer's parameter or localparam
PAIRS = {
    "frame_cycles": "FRAME_CYCLES",
    "prime_cycles": "PRIME_CYCLES",
    "slot_cycles": "SLOT_CYCLES",
    "pre_cycles": "PRE_CYCLES",
    "cycle_clamp": "CLAMP_ON",
    "cycle_hold": "SAMPLE_ON",
    "cycle_release": "RELEASE",
    "cycle_reference": "CLAMP_OFF",
    "cycle_sample": "SAMPLE_OFF",
}


def bench_numbers(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"(\w+)=(\S+)", line))
    return values


def rtl_numbers(text):
    values = {}
    for name, value in re.findall(r"\b([A-Z_]+)\s*=\s*(?:\d+')?d?(\d+)\b", text):
        values.setdefault(name, int(value))
    return values


def test_bench_frame_follows_the_sequencer():
    bench = bench_numbers((ROOT / "benches" / "frame.inc").read_text())
    rtl = rtl_numbers((ROOT / "rtl" / "sequencer.sv").read_text())
    for bench_name, rtl_name in PAIRS.items():
        assert int(bench[bench_name]) == rtl[rtl_name], bench_name


def test_a_moved_cycle_is_caught():
    rtl_text = re.sub(r"(CLAMP_OFF\s*=\s*8'd)(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 1),
                      (ROOT / "rtl" / "sequencer.sv").read_text())
    bench = bench_numbers((ROOT / "benches" / "frame.inc").read_text())
    assert int(bench["cycle_reference"]) != rtl_numbers(rtl_text)["CLAMP_OFF"]


def test_rtl_reader_finds_sized_and_plain_numbers():
    text = ("parameter int FRAME_CYCLES = 154,\n  localparam logic [7:0] RELEASE       = 8'd50;\n"
            "  localparam logic [2:0] PRE_CYCLES    = 3'd2;\n")
    assert rtl_numbers(text) == {"FRAME_CYCLES": 154, "RELEASE": 50, "PRE_CYCLES": 2}


def test_missing_bench_number_fails():
    with pytest.raises(KeyError):
        bench_numbers(".param tclk=50n\n")["cycle_clamp"]
