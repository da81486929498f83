"""Output noise estimate: .noise spectra through the double sampling, plus the sampled kT/C.

ngspice has no periodic noise analysis, so the figure is an estimate. Each spectrum is weighted
by 4 sin^2(pi f T) with its own sampling interval T: the column from t_R to t_S, vclamp from t_R
to the reference slot of the next frame, and the buffer from the reference slot to the Q4 slot.
The estimate is conservative in two ways. The pin spectra carry the vclamp noise again, and the
quadrant-slot spectrum the column noise, so those sources are counted twice. The column spectrum
is taken with the pixel in reset, so it also holds the reset transistor's kT/C, which the double
sampling cancels.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from post.measures import MeasureError, print_figure, run_folder, run_post

BOLTZMANN = 1.380649e-23
COUPLING_F = 6e-12          # Cc
HOLD_F = 1e-12              # Ch
BUS_F = 40e-15              # bus at the buffer input, budget
COUPLING_RATIO = 0.85       # Cc / (Cc + Ch + Cx), column to X
SHARING = HOLD_F / (HOLD_F + BUS_F)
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
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns of at least 10 points, got {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError(f"{path}: frequencies not rising or densities not finite and positive")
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


def sampled_ktc_rms(temperature_c):
    """kT/C at the output from the clamp opening on Cc + Ch, the sample switch on Ch and the bus precharge."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    clamp = math.sqrt(kt / (COUPLING_F + HOLD_F))
    hold = math.sqrt(kt / HOLD_F)
    bus = math.sqrt(kt * BUS_F) / (BUS_F + HOLD_F)
    return math.sqrt((SHARING * clamp) ** 2 + (SHARING * hold) ** 2 + bus ** 2)


def mean_spectrum(first, second):
    """Root of the mean power of two spectra taken at the same frequencies."""
    if len(first[0]) != len(second[0]) or np.any(np.abs(first[0] / second[0] - 1) > 1e-6):
        raise MeasureError("the two pin spectra have different frequencies")
    return first[0], np.sqrt(0.5 * (first[1] ** 2 + second[1] ** 2))


def estimate_uv(column, vclamp, reference, read, temperature_c, intervals=INTERVALS_S):
    """Total output noise in uV rms and its parts in V rms, from the four spectra."""
    parts = {
        "column": COUPLING_RATIO * SHARING * double_sampled_rms(*column, intervals["column"]),
        "vclamp": double_sampled_rms(*vclamp, intervals["vclamp"]),
        "buffer": double_sampled_rms(*mean_spectrum(reference, read), intervals["buffer"]),
        "kTC": sampled_ktc_rms(temperature_c),
    }
    return 1e6 * math.sqrt(sum(value ** 2 for value in parts.values())), parts


def find_data(folder, stem):
    for name in (stem, stem + ".data"):
        if (folder / name).is_file():
            return folder / name
    raise MeasureError(f"{stem} was not written in {folder}")


def report():
    folder = run_folder()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    spectra = [read_spectrum(find_data(folder, stem))
               for stem in ("column_noise", "vclamp_noise", "reference_noise", "read_noise")]
    total, parts = estimate_uv(*spectra, float(temperature))

    print("estimate from .noise and sampled kT/C, not a periodic noise analysis, uV rms:")
    for name, value in parts.items():
        interval = INTERVALS_S.get(name)
        over = f" (double sampled over {1e6 * interval:.2f} us)" if interval else ""
        print(f"  {name} {1e6 * value:.1f}{over}")
    print("The estimate is conservative. The pin spectra count the vclamp noise a second time, and "
          "the quadrant slot the column noise. The column spectrum, taken with the pixel in reset, "
          "holds the reset transistor's kT/C, which the double sampling cancels.")
    print_figure("noise_uv", total, digits=2)


def main():
    return run_post("noise", report)


if __name__ == "__main__":
    sys.exit(main())
