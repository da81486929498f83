"""Buffer settling to 0.4 mV after the falling read edge and the rising precharge edge."""

import sys

import numpy as np

from post.measures import MeasureError, print_figure, read_curve, run_folder, run_post

BAND_V = 0.4e-3             # 0.1% of a 400 mV step
MIN_STEP_V = 0.3            # a smaller step means the bench did not move the bus
FINAL_BEFORE_END_S = 0.5e-9

# EDGES
# As the .param line of benches/settle.sp: the falling step starts at the low level's read edge,
# the rising one at the precharge edge after it, and each level is held for HOLD_S.
FALL_EDGE_S = 1700e-9
RISE_EDGE_S = 2900e-9
HOLD_S = 1200e-9
STEPS = {"rise": (RISE_EDGE_S, RISE_EDGE_S + HOLD_S), "fall": (FALL_EDGE_S, RISE_EDGE_S)}


def settling_time(time, out, edge, end):
    """Time from the edge to the last exit from the band around the value at the end of the hold.

    The search runs over the whole hold, so a tail that settles late is seen however long it is.
    A waveform that never enters the band before the end gives the whole hold.
    """
    if time[0] > edge or time[-1] < end:
        raise MeasureError(f"waveform covers {time[0]:g} to {time[-1]:g} s, not {edge:g} to {end:g} s")
    final = np.interp(end - FINAL_BEFORE_END_S, time, out)
    start = np.interp(edge, time, out)
    if abs(final - start) < MIN_STEP_V:
        raise MeasureError(f"step of {1e3 * abs(final - start):.1f} mV at {edge:g} s is too small")
    inside = (time >= edge) & (time <= end - FINAL_BEFORE_END_S)
    span_time, error = time[inside], np.abs(out[inside] - final)
    outside = np.nonzero(error > BAND_V)[0]
    if outside.size == 0:
        return 0.0, final - start
    last = outside[-1]
    if last + 1 >= span_time.size:
        return end - edge, final - start
    # crossing into the band, between the last sample outside and the next one inside
    t0, t1 = span_time[last], span_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - BAND_V) / (e0 - e1) * (t1 - t0)
    return crossing - edge, final - start


def report():
    time, out = read_curve(run_folder() / "settle_out", 100)
    for name, (edge, end) in STEPS.items():
        settle, step = settling_time(time, out, edge, end)
        if name == "fall" and step > 0 or name == "rise" and step < 0:
            raise MeasureError(f"{name}ing step of {1e3 * step:.1f} mV has the wrong sign")
        print_figure("settle_ns", 1e9 * settle, 2)
        print_figure("step_mv", 1e3 * abs(step), 2)


def main():
    return run_post("settle", report)


if __name__ == "__main__":
    sys.exit(main())
