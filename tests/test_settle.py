import math
import re
from pathlib import Path

import numpy as np
import pytest

from post import settle
from post.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.25, 0.666
TAU = 20e-9


def waveform(rise_tail_s=None, fall_tail_s=None, step=1e-10):
    """Bus read-out of the bench: high until the fall edge, low until the rise edge, high again.

    Each step settles exponentially. A tail, when one is asked for, is a ramp from 2 mV at the edge
    to zero, which enters the 0.4 mV band at the given time and is gone before the hold ends.
    """
    time = np.arange(0.0, 4200e-9, step)
    out = np.full_like(time, HIGH)
    for edge, end, start, final, tail in (
        (settle.FALL_EDGE_S, settle.RISE_EDGE_S, HIGH, LOW, fall_tail_s),
        (settle.RISE_EDGE_S, 4200e-9, LOW, HIGH, rise_tail_s),
    ):
        span = (time >= edge) & (time < end)
        elapsed = time[span] - edge
        out[span] = final + (start - final) * np.exp(-elapsed / TAU)
        if tail is not None:
            length = tail / 0.8
            out[span] += 2e-3 * np.clip(1 - elapsed / length, 0, None) * np.sign(final - start)
    return time, out


def expected_exponential():
    """Time for a 416 mV exponential step to reach 0.4 mV."""
    return TAU * math.log((HIGH - LOW) / settle.BAND_V)


def run_report(tmp_path, monkeypatch, capsys, time, out):
    np.savetxt(tmp_path / "settle_out", np.column_stack([time, out]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 0
    text = capsys.readouterr().out
    return [float(value) for value in re.findall(r"settle_ns = (\S+)", text)]


def test_clean_steps_give_their_exponential_time(tmp_path, monkeypatch, capsys):
    figures = run_report(tmp_path, monkeypatch, capsys, *waveform())
    assert figures == pytest.approx([1e9 * expected_exponential()] * 2, abs=0.2)


def test_tail_that_settles_at_250_ns_fails_the_row(tmp_path, monkeypatch, capsys):
    rise, fall = run_report(tmp_path, monkeypatch, capsys, *waveform(rise_tail_s=250e-9))
    assert rise == pytest.approx(250.0, abs=1.0)
    assert rise > 200.0
    assert fall == pytest.approx(1e9 * expected_exponential(), abs=0.2)


def test_falling_tail_past_the_read_slot_is_seen(tmp_path, monkeypatch, capsys):
    # The old bench searched only the 200 ns slot and could never report this.
    rise, fall = run_report(tmp_path, monkeypatch, capsys, *waveform(fall_tail_s=450e-9))
    assert fall == pytest.approx(450.0, abs=1.0)
    assert rise == pytest.approx(1e9 * expected_exponential(), abs=0.2)


def test_swapped_edges_fail(tmp_path, monkeypatch, capsys):
    time, out = waveform()
    np.savetxt(tmp_path / "settle_out", np.column_stack([time, LOW + HIGH - out]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1


def test_no_step_fails():
    time = np.arange(0.0, 4200e-9, 1e-9)
    with pytest.raises(MeasureError, match="too small"):
        settle.settling_time(time, np.full_like(time, HIGH), settle.RISE_EDGE_S, 4100e-9)


def test_short_waveform_fails():
    time, out = waveform()
    keep = time < 3000e-9
    with pytest.raises(MeasureError, match="covers"):
        settle.settling_time(time[keep], out[keep], settle.RISE_EDGE_S, 4100e-9)


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    (tmp_path / "settle_out").write_text("1e-9 0.5\nnot a number\n")
    assert settle.main() == 1


def test_edges_match_the_bench():
    deck = (ROOT / "benches" / "settle.sp").read_text()
    line = re.search(r"^\.param t_fall=(\S+)n t_rise=(\S+)n t_hold=(\S+)n$", deck, re.M)
    assert line, "settle.sp has no edge .param line"
    fall, rise, hold = (1e-9 * float(value) for value in line.groups())
    assert (fall, rise, hold) == pytest.approx((settle.FALL_EDGE_S, settle.RISE_EDGE_S, settle.HOLD_S))
