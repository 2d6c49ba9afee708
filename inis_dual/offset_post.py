"""Input-referred offset of integrator1 from the offset bench's waveforms.

x1 is read near the end of each integration phase, at first_sample plus a
whole number of periods. The first SETTLE samples after reset release are
left out, a line is fitted through the rest, and its slope, the drift of x1
a cycle, is referred to the input through the charge gain Cs1/Ci1 = a1.
"""

import os
import sys

import numpy as np

from .decisions import RecordError, read_meta, read_table

A1 = 0.5
SETTLE = 4
MIN_CYCLES = 16


def drift_per_cycle(time, x1, first_sample, period, cycles):
    """Slope of x1 (V a cycle) over the samples after SETTLE, and the rms residual of the fit."""
    count = int(round(cycles))
    if count - SETTLE < MIN_CYCLES + 1:
        raise RecordError(f"{count} samples leave fewer than {MIN_CYCLES} cycles after the first {SETTLE}")
    instants = first_sample + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError("the record does not cover every sample instant")
    values = np.interp(instants, time, x1)[SETTLE:]
    index = np.arange(len(values), dtype=float)
    slope, intercept = np.polyfit(index, values, 1)
    residual = values - (slope * index + intercept)
    return float(slope), float(np.sqrt(np.mean(residual ** 2)))


def load(folder):
    meta = read_meta(os.path.join(folder, "record.txt"))
    # wrdata repeats the time before each of the two waves
    data = read_table(os.path.join(folder, "offset.txt"), 4, min_rows=20)
    return data[:, 0], data[:, 1] - data[:, 3], meta


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, x1, meta = load(folder)
        slope, residual = drift_per_cycle(time, x1, meta["first_sample"], meta["period"], meta["cycles"])
    except ValueError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"drift_mv_per_cycle = {1e3 * slope:.5f}")
    print(f"fit_residual_mv = {1e3 * residual:.5f}")
    print(f"input_mv = {1e3 * slope / A1:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
