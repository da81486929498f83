"""Linearity and linear swing from the transfer bench."""

import sys

import numpy as np

from post.measures import print_figure, read_run_log, run_post

QUADRANTS = (1, 2, 3, 4)
LEVELS = (0.0, 0.25, 0.5, 0.75, 0.9, 1.0, 1.1, 1.2, 1.3, 1.45, 1.6)   # of full scale, frames 1 to 11
LIMIT_PCT = 3.0


def deviation_pct(levels, signal):
    """Largest deviation from the least-squares line, in % of the span from the first to the last point."""
    levels = np.asarray(levels, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(levels) != len(signal) or len(levels) < 2:
        raise ValueError("need matching levels and signals, at least two")
    span = signal[-1] - signal[0]
    if span <= 0:
        raise ValueError(f"signal does not grow with light (span {span:g})")
    slope, intercept = np.polyfit(levels, signal, 1)
    return 100.0 * np.max(np.abs(signal - (slope * levels + intercept))) / span


def inl_pct(levels, signal, top=1.0):
    """Deviation over the frames up to the given level of full scale."""
    count = sum(1 for level in levels if level <= top + 1e-9)
    return deviation_pct(levels[:count], signal[:count])


def swing(levels, signal, limit=LIMIT_PCT):
    """Span from dark at which the deviation over the frames up to each level reaches the limit.

    The crossing is interpolated between frames. A signal that never reaches the limit has no
    swing figure, because the span of its last frame is only a lower bound.
    """
    previous_span, previous_deviation = None, None
    for count in range(3, len(levels) + 1):
        deviation = deviation_pct(levels[:count], signal[:count])
        span = signal[count - 1] - signal[0]
        if deviation >= limit:
            if previous_span is None:
                return span * limit / deviation
            share = (limit - previous_deviation) / (deviation - previous_deviation)
            return previous_span + share * (span - previous_span)
        previous_span, previous_deviation = span, deviation
    raise ValueError(f"the deviation stays under {limit}% up to {levels[-1]} of full scale "
                     f"({previous_deviation:.2f}%), so the swing is not crossed")


def quadrant_signals(readings):
    """Reference slot minus quadrant slot for every frame, dark frame subtracted, in volts."""
    signals = {}
    for quadrant in QUADRANTS:
        raw = [readings[f"level{frame}_ref"] - readings[f"level{frame}_q{quadrant}"]
               for frame in range(1, len(LEVELS) + 1)]
        signals[quadrant] = [value - raw[0] for value in raw]
    return signals


def measure_names():
    return [f"level{frame}_{slot}" for frame in range(1, len(LEVELS) + 1)
            for slot in ("q1", "q2", "q3", "q4", "ref")]


def crossed_swing(levels, signal):
    """The swing, or None where the 3% point is not crossed within the levels."""
    try:
        return swing(levels, signal)
    except ValueError:
        return None


def worst(signals, levels=LEVELS):
    """Largest deviation and smallest swing over the quadrants; no swing unless every quadrant crosses."""
    linearity = max(inl_pct(levels, signal) for signal in signals.values())
    spans = [crossed_swing(levels, signal) for signal in signals.values()]
    return linearity, None if None in spans else min(spans)


def full_scale_span(signals, levels=LEVELS):
    """Smallest signal over the quadrants at 1.0 of full scale, as quadrant_signals gives them."""
    index = levels.index(1.0)
    return min(signal[index] for signal in signals.values())


def report():
    signals = quadrant_signals(read_run_log(measure_names()))
    for quadrant, signal in signals.items():
        span = crossed_swing(LEVELS, signal)
        print(f"Q{quadrant}: span at full scale {1e3 * signal[LEVELS.index(1.0)]:.1f} mV, deviation "
              f"{inl_pct(LEVELS, signal):.3f} %, "
              + (f"swing {1e3 * span:.1f} mV" if span is not None else
                 f"3 % not crossed by {LEVELS[-1]} of full scale ({deviation_pct(LEVELS, signal):.2f} %), no swing figure"))
    linearity, span = worst(signals)
    print_figure("inl_pct", linearity)
    print_figure("full_scale_mv", 1e3 * full_scale_span(signals), digits=2)
    if span is not None:
        print_figure("swing_mv", 1e3 * span, digits=2)


def main():
    return run_post("transfer", report)


if __name__ == "__main__":
    sys.exit(main())
