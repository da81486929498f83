"""Output noise estimate: .noise spectra through the double sampling, plus the sampled kT/C.

ngspice has no periodic noise analysis, so the figure is an estimate. Each spectrum is weighted
by 4 sin^2(pi f T) with its own sampling interval T: the column from t_R to t_S, vclamp from t_R
to the reference slot of the next frame, and the buffer from the reference slot to the Q4 slot.
The estimate is conservative in two ways. The pin spectra carry the vclamp noise again, and the
quadrant-slot spectrum the column noise, so those sources are counted twice. The column spectrum
is taken with the pixel in reset, so it also holds the reset transistor's kT/C, which the double
sampling cancels.

The figure is the dark read noise. The photon shot noise at full scale is printed beside it with
the total, unjudged: its charge is the full-scale photocurrent's over the integration, and its
gain is the pixel model's at mid-swing times the clamp's coupling and sharing.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import pixel
from post.measures import (MeasureError, full_scale_charge, print_figure, read_curve, read_run_log, run_folder,
                           run_post)

BOLTZMANN = 1.380649e-23
BAND_HZ = (1.0, 1e9)        # the deck's .noise sweep

# FRAME
# Cycle numbers as in the sequencer. A slot is read 10 ns before its end, in the frame after the
# one whose signal it holds.
CLOCK_S = 50e-9
FRAME_CYCLES = 174
CYCLE_REFERENCE = 72        # clamp opens, t_R
CYCLE_SAMPLE = 172          # sample opens, t_S
SLOT_CYCLES = 6
READ_BEFORE_END_S = 10e-9
REFERENCE_SLOT = 0          # the reference slot comes first
FARTHEST_SLOT = 4           # Q4, the quadrant slot farthest from the reference


def read_time(slot):
    """Read instant of a slot, counted from the start of the frame that it reads out."""
    return (FRAME_CYCLES + (slot + 1) * SLOT_CYCLES) * CLOCK_S - READ_BEFORE_END_S


INTERVALS_S = {
    "column": (CYCLE_SAMPLE - CYCLE_REFERENCE) * CLOCK_S,
    "vclamp": read_time(REFERENCE_SLOT) - CYCLE_REFERENCE * CLOCK_S,
    "buffer": read_time(FARTHEST_SLOT) - read_time(REFERENCE_SLOT),
}


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from an ngspice wrdata file."""
    frequency, density = read_curve(path, 10)
    if np.any(density < 0):
        raise MeasureError(f"{path}: densities not positive")
    if frequency[0] > BAND_HZ[0] * 1.001 or frequency[-1] < BAND_HZ[1] * 0.999:
        raise MeasureError(f"{path}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    return frequency, density


def ramp_minus_sine(x):
    """x - sin(x), from its series where the difference would cancel."""
    series = x ** 3 / 6 - x ** 5 / 120 + x ** 7 / 5040
    return np.where(np.abs(x) < 1e-2, series, x - np.sin(x))


def weight_integral(low, high, interval):
    """Integral of 4 sin^2(pi f interval) over f from low to high, in closed form."""
    scale = 2 * np.pi * interval
    return (ramp_minus_sine(scale * high) - ramp_minus_sine(scale * low)) / (np.pi * interval)


def double_sampled_rms(frequency, density, interval):
    """RMS of v(t) - v(t - interval) for a noise of the given density: |H|^2 = 4 sin^2(pi f interval).

    The weight is integrated in closed form over each step of the grid, because above 1/interval
    it swings faster than a grid of 20 points a decade can follow. The power between two points
    is their mean, so a white density gives the exact answer on any grid.
    """
    power = np.asarray(density) ** 2
    frequency = np.asarray(frequency)
    steps = weight_integral(frequency[:-1], frequency[1:], interval)
    return math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * steps))


# CLAMP CAPACITANCES

@dataclass(frozen=True)
class Clamp:
    """Capacitances of one clamp and the bus, from the bench's AC fixture at the corner."""
    coupling_f: float       # Cc, column to X
    node_f: float           # X with the hold node, sample closed
    hold_f: float           # hold node alone
    bus_f: float            # bus at the buffer input, every read open

    @property
    def coupling_ratio(self):
        """Column to X with X floating: Cc over everything on X."""
        return self.coupling_f / self.node_f

    @property
    def sharing(self):
        return self.hold_f / (self.hold_f + self.bus_f)


CAPACITANCE_NAMES = ("cap_cc_ff", "cap_x_ff", "cap_h_ff", "cap_bus_ff")


def clamp_from_readings(readings):
    values = [1e-15 * readings[name] for name in CAPACITANCE_NAMES]
    clamp = Clamp(*values)
    if min(values) <= 0 or not clamp.hold_f < clamp.node_f or not clamp.coupling_f < clamp.node_f:
        raise MeasureError(f"clamp capacitances out of order: {dict(zip(CAPACITANCE_NAMES, values))}")
    return clamp


def sampled_ktc_rms(temperature_c, clamp):
    """kT/C at the output from the clamp opening on X, the sample switch on the hold node and the bus precharge."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    node = math.sqrt(kt / clamp.node_f)
    hold = math.sqrt(kt / clamp.hold_f)
    bus = math.sqrt(kt * clamp.bus_f) / (clamp.bus_f + clamp.hold_f)
    return math.sqrt((clamp.sharing * node) ** 2 + (clamp.sharing * hold) ** 2 + bus ** 2)


# PHOTON SHOT NOISE

def follower_process(process):
    """The follower is an nfet, so a skewed corner takes the nfet's letter."""
    if not process or process[0] not in "tsf":
        raise MeasureError(f"process {process!r} is not one of tt, ss, ff, sf, fs")
    return process[0] * 2


def photon_shot_rms(charge, clamp, supply, temperature_c, process):
    """Output rms of the shot noise of the given photocharge, with the model's gain at mid-swing."""
    if charge <= 0:
        raise MeasureError(f"full-scale charge {charge} C is not positive")
    pd_reference = pixel.pd_after(charge * pixel.RELEASE_TO_REFERENCE / pixel.INTEGRATION, supply, temperature_c)
    pd_signal = pixel.pd_after(charge, pd_reference, temperature_c)
    middle = 0.5 * (pd_reference + pd_signal)
    to_column = pixel.conversion_gain_column(middle, supply, temperature_c, follower_process(process))
    electrons = charge / pixel.ELECTRON
    return math.sqrt(electrons) * to_column * clamp.coupling_ratio * clamp.sharing


def mean_spectrum(first, second):
    """Root of the mean power of two spectra taken at the same frequencies."""
    if len(first[0]) != len(second[0]) or np.any(np.abs(first[0] / second[0] - 1) > 1e-6):
        raise MeasureError("the two pin spectra have different frequencies")
    return first[0], np.sqrt(0.5 * (first[1] ** 2 + second[1] ** 2))


def estimate_uv(column, vclamp, reference, read, temperature_c, clamp, intervals=INTERVALS_S):
    """Total output noise in uV rms and its parts in V rms, from the four spectra."""
    parts = {
        "column": clamp.coupling_ratio * clamp.sharing * double_sampled_rms(*column, intervals["column"]),
        "vclamp": double_sampled_rms(*vclamp, intervals["vclamp"]),
        "buffer": double_sampled_rms(*mean_spectrum(reference, read), intervals["buffer"]),
        "kTC": sampled_ktc_rms(temperature_c, clamp),
    }
    return 1e6 * math.sqrt(sum(value ** 2 for value in parts.values())), parts


def find_data(folder, stem):
    for name in (stem, stem + ".data"):
        if (folder / name).is_file():
            return folder / name
    raise MeasureError(f"{stem} was not written in {folder}")


def corner_setting(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


def report():
    folder = run_folder()
    temperature = float(corner_setting("SIGNOFF_TEMP"))
    supply = float(corner_setting("SIGNOFF_VDD"))
    process = corner_setting("SIGNOFF_PROCESS")
    clamp = clamp_from_readings(read_run_log(CAPACITANCE_NAMES, folder))
    spectra = [read_spectrum(find_data(folder, stem))
               for stem in ("column_noise", "vclamp_noise", "reference_noise", "read_noise")]
    total, parts = estimate_uv(*spectra, temperature, clamp)
    charge = full_scale_charge((Path(__file__).resolve().parent.parent / "benches" / "frame.inc").read_text())
    photon = photon_shot_rms(charge, clamp, supply, temperature, process)

    print(f"clamp from the fixture: Cc {1e15 * clamp.coupling_f:.0f} fF, X {1e15 * clamp.node_f:.0f} fF, "
          f"hold {1e15 * clamp.hold_f:.0f} fF, bus {1e15 * clamp.bus_f:.1f} fF, "
          f"coupling {clamp.coupling_ratio:.4f}, sharing {clamp.sharing:.4f}")
    print("dark read noise, estimate from .noise and sampled kT/C, not a periodic noise analysis, uV rms:")
    for name, value in parts.items():
        interval = INTERVALS_S.get(name)
        over = f" (double sampled over {1e6 * interval:.2f} us)" if interval else ""
        print(f"  {name} {1e6 * value:.1f}{over}")
    print("The estimate is conservative. The pin spectra count the vclamp noise a second time, and "
          "the quadrant slot the column noise. The column spectrum, taken with the pixel in reset, "
          "holds the reset transistor's kT/C, which the double sampling cancels.")
    print_figure("noise_uv", total, digits=2)
    print_figure("photon_shot_uv", 1e6 * photon, digits=2)
    print_figure("full_scale_noise_uv", math.sqrt(total ** 2 + (1e6 * photon) ** 2), digits=2)


def main():
    return run_post("noise", report)


if __name__ == "__main__":
    sys.exit(main())
