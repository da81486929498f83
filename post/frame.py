"""Spot position and dark drift from the frame bench."""

import sys

from post.measures import MeasureError, print_figure, read_run_log, run_post, supply_voltage

QUADRANTS = (1, 2, 3, 4)
SPOTS = ("dim", "bright1", "bright2", "restart")
SPOT_TRUE = (0.2, 0.4)   # Q1 0.8, Q2 0.6, Q3 0.2, Q4 0.4 of full scale
SYNC_CHECKS = {"sync_first": 0, "sync_second": 1, "sync_restart_first": 0, "sync_restart_second": 1}


def signals(readings, frame):
    """Reference slot minus quadrant slot, for quadrants 1 to 4 of one frame, in volts."""
    reference = readings[f"{frame}_ref"]
    return [reference - readings[f"{frame}_q{quadrant}"] for quadrant in QUADRANTS]


def position(signal):
    """Spot position (x, y) from the four quadrant signals, quadrants numbered as in the plane."""
    s1, s2, s3, s4 = signal
    total = s1 + s2 + s3 + s4
    if total <= 0:
        raise ValueError(f"no light in the spot (sum {total:g} V)")
    return (s1 + s4 - s2 - s3) / total, (s1 + s2 - s3 - s4) / total


def position_error_pct(readings, spots=SPOTS, truth=SPOT_TRUE):
    """Largest |x - x_true| or |y - y_true| over the spots, dark frame subtracted, in % of half range."""
    dark = signals(readings, "dark")
    worst = 0.0
    for spot in spots:
        light = [value - offset for value, offset in zip(signals(readings, spot), dark)]
        x, y = position(light)
        worst = max(worst, abs(x - truth[0]), abs(y - truth[1]))
    return 100.0 * worst


def dark_shift_mv(readings):
    """Largest change of a clamp node X over the dark frame's integration, as a magnitude."""
    return 1e3 * max(abs(readings[f"dark_x{q}_end"] - readings[f"dark_x{q}_start"]) for q in QUADRANTS)


def dark_level_mv(readings):
    """Reference slot minus quadrant slot in the dark frame, per quadrant, in mV."""
    return [1e3 * value for value in signals(readings, "dark")]


def idle_pin_mv(readings):
    """Pin with en low against the reference slot of the frame before, as a magnitude."""
    return 1e3 * abs(readings["idle_out"] - readings["bright2_ref"])


def check_sync(readings, vdd):
    for name, level in SYNC_CHECKS.items():
        value = readings[name]
        if level and value < 0.9 * vdd or not level and value > 0.1 * vdd:
            raise MeasureError(f"{name} is {value:.3f} V, expected {'high' if level else 'low'}")


def measure_names():
    names = []
    for frame in ("dark", "full") + SPOTS:
        names += [f"{frame}_q{quadrant}" for quadrant in QUADRANTS] + [f"{frame}_ref"]
    names += [f"dark_x{q}_{end}" for q in QUADRANTS for end in ("start", "end")]
    return names + list(SYNC_CHECKS) + ["idle_out"]


def report():
    readings = read_run_log(measure_names())
    check_sync(readings, supply_voltage())
    dark = signals(readings, "dark")
    for spot in SPOTS:
        light = [value - offset for value, offset in zip(signals(readings, spot), dark)]
        x, y = position(light)
        print(f"{spot} spot, signals in mV: "
              + " ".join(f"Q{q} {1e3 * s:.2f}" for q, s in zip(QUADRANTS, light))
              + f", position x {x:.4f} y {y:.4f}")
    dark = dark_level_mv(readings)
    print("dark level, reference minus quadrant slot, in mV: "
          + " ".join(f"Q{q} {value:.3f}" for q, value in zip(QUADRANTS, dark)))
    print_figure("position_error_pct", position_error_pct(readings))
    print_figure("dark_shift_mv", dark_shift_mv(readings))
    print_figure("dark_level_mv", sum(dark) / len(dark), digits=3)
    print_figure("idle_pin_mv", idle_pin_mv(readings), digits=3)


def main():
    return run_post("frame", report)


if __name__ == "__main__":
    sys.exit(main())
