import os
import stat
from pathlib import Path

import pytest

from post import power
from post.measures import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def log(current, sync=1.19348e-05):
    return f"supply_current      =  {current} from=  4.226000e-06 to=  1.192600e-05\nsync_rise           =   {sync}\n"


# POWER FROM THE TWO RUNS


def test_known_answer():
    logs = {"sequencer": log("-2.000000e-05"), "chain": log("-1.250000e-04")}
    parts, total = power.powers(logs, 1.8)
    assert parts["sequencer"] == pytest.approx(0.036, rel=1e-9)
    assert parts["chain"] == pytest.approx(0.225, rel=1e-9)
    assert total == pytest.approx(0.261, rel=1e-9)


def test_source_taking_in_current_fails():
    logs = {"sequencer": log("2.000000e-05"), "chain": log("-1.250000e-04")}
    with pytest.raises(MeasureError, match="sequencer"):
        power.powers(logs, 1.8)


def test_missing_run_fails():
    with pytest.raises(MeasureError, match="missing"):
        power.powers({"chain": log("-1.250000e-04")}, 1.8)


def test_failed_sync_fails():
    text = "supply_current = -1.25e-04\nsync_rise failed!\n"
    with pytest.raises(MeasureError, match="sync_rise"):
        power.part_power_mw("sequencer", text, 1.8)


def test_garbled_current_fails():
    with pytest.raises(MeasureError):
        power.part_power_mw("chain", log("-1.25e-04x"), 1.8)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xsequencer.x076 sky130_fd_sc_hd__clkinv_1",
                                  "Warning from checkvalid: xchip.xbias.r1: resistance 0 is out of range"])
def test_ngspice_error_fails(line):
    with pytest.raises(MeasureError, match=line.split()[0]):
        power.part_power_mw("sequencer", log("-1.25e-04") + line + "\n", 1.8)


# DECKS


def test_flatten_reads_project_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a b $ROOT\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/inner.inc\n.include other.inc\n")
    text = power.flatten(tmp_path / "deck.sp", tmp_path)
    assert text == f"title\nr1 a b {tmp_path}\n.include other.inc"


def test_cell_missing_from_the_netlist_is_named():
    deck = "x1 a b sky130_fd_sc_hd__buf_2\nx2 a b sky130_fd_sc_hd__clkbuf_4\n"
    assert power.missing_cells(deck, ".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n") == ["sky130_fd_sc_hd__clkbuf_4"]


def test_missing_cells_come_from_the_kit_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\nx1 A X inner\n.ends\n"
                       ".SUBCKT sky130_fd_sc_hd__clkbuf_4 A X\nx1 A X inner\n.ENDS\n"
                       ".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    text = power.kit_cells(["sky130_fd_sc_hd__clkbuf_4"], library)
    assert text == ".SUBCKT sky130_fd_sc_hd__clkbuf_4 A X\nx1 A X inner\n.ENDS"


def test_cell_in_no_library_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n")
    with pytest.raises(MeasureError, match="sky130_fd_sc_hd__nokit_1"):
        power.kit_cells(["sky130_fd_sc_hd__nokit_1"], library)


def test_kit_library_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        power.kit_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="does not exist"):
        power.kit_library()


# WHOLE SCRIPT WITH A STAND-IN SIMULATOR


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder, and an ngspice on PATH that prints $FAKE_<PART> and exits with $FAKE_EXIT."""
    names = set()
    for part in power.PARTS:
        names |= {name.lower() for name in power.KIT_CELL.findall(power.flatten(ROOT / power.deck_path(part), ROOT))}
    (tmp_path / "cells.spice").write_text("".join(f".subckt {name} a\n.ends\n" for name in sorted(names)))
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\ncase "$2" in\n  power_sequencer.sp) printf "$FAKE_SEQUENCER" ;;\n'
                    '  power_chain.sp) printf "$FAKE_CHAIN" ;;\nesac\nexit "${FAKE_EXIT:-0}"\n')
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    for name, value in {"DIR": tmp_path, "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "VDD": "1.8"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("FAKE_SEQUENCER", log("-2.0e-05").replace("\n", "\\n"))
    monkeypatch.setenv("FAKE_CHAIN", log("-1.25e-04").replace("\n", "\\n"))
    return tmp_path


def test_script_prints_the_sum(bench, capsys):
    assert power.main() == 0
    printed = capsys.readouterr().out
    assert "sequencer_power_mw = 0.03600" in printed
    assert "chain_power_mw = 0.22500" in printed
    assert "power_mw = 0.26100" in printed.splitlines()


def test_script_fails_on_empty_output(bench, monkeypatch):
    monkeypatch.setenv("FAKE_CHAIN", "")
    assert power.main() == 1


def test_script_fails_on_simulator_exit_code(bench, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    assert power.main() == 1


def test_script_fails_without_signoff_netlist(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert power.main() == 1
