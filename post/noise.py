"""Output noise estimate: .noise spectra through the double sampling, plus the sampled kT/C."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from post.measures import MeasureError, print_figure, run_folder, run_post

BOLTZMANN = 1.380649e-23
INTEGRATION_S = 5.0e-6      # t_R to t_S
READ_TO_REFERENCE_S = 1.2e-6  # Q1 slot to the reference slot, the widest pair of samples
COUPLING_F = 6e-12          # Cc
HOLD_F = 1e-12              # Ch
BUS_F = 40e-15              # bus at the buffer input, budget
COUPLING_RATIO = 0.85       # Cc / (Cc + Ch + Cx), column to X
SHARING = HOLD_F / (HOLD_F + BUS_F)


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise MeasureError(f"{path}: too few points")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError(f"{path}: frequencies not rising or densities not finite and positive")
    return frequency, density


def double_sampled_rms(frequency, density, interval):
    """RMS of v(t) - v(t - interval) for a noise of the given density: |H|^2 = 4 sin^2(pi f interval)."""
    weight = 4.0 * np.sin(np.pi * frequency * interval) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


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


def estimate_uv(column, reference, read, temperature_c):
    """Total output noise in uV rms from the column spectrum and the pin spectra of both slots."""
    column_rms = COUPLING_RATIO * SHARING * double_sampled_rms(*column, INTEGRATION_S)
    buffer_rms = double_sampled_rms(*mean_spectrum(reference, read), READ_TO_REFERENCE_S)
    ktc_rms = sampled_ktc_rms(temperature_c)
    parts = {"column": column_rms, "buffer and reference": buffer_rms, "kTC": ktc_rms}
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
    column = read_spectrum(find_data(folder, "column_noise"))
    reference = read_spectrum(find_data(folder, "reference_noise"))
    read = read_spectrum(find_data(folder, "read_noise"))
    total, parts = estimate_uv(column, reference, read, float(temperature))
    print("estimate from .noise and sampled kT/C, uV rms: "
          + ", ".join(f"{name} {1e6 * value:.1f}" for name, value in parts.items()))
    print_figure("noise_uv", total, digits=2)


def main():
    return run_post("noise", report)


if __name__ == "__main__":
    sys.exit(main())
