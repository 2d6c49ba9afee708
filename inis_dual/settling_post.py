"""First-integrator settling error from the settling bench's waveforms.

The step cycle's phi2 rise is the step_edge-th rising crossing of phi2 at
half supply. x1 is read 0.2 ns before it (start), 0.4 Ts after it (sample)
and 80 ns after it (final, with the clock stopped in phi2), and the error
is |final - sample| as a share of the step |final - start|.
"""

import os
import sys

import numpy as np

from .decisions import RecordError, read_meta, read_table

BEFORE = 0.2e-9
SAMPLE_SHARE = 0.4
HELD = 80e-9


def rising_crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_error_pct(time, x1, phi2, dac_crossed, period, step_edge, vdd):
    """Error in % of the step, and the three x1 values."""
    edges = rising_crossings(time, phi2, vdd / 2)
    if len(edges) < step_edge:
        raise RecordError(f"phi2 rose {len(edges)} times, the step is at rise {step_edge}")
    rise = edges[step_edge - 1]
    instants = np.array([rise - BEFORE, rise + SAMPLE_SHARE * period, rise + HELD])
    if instants[-1] > time[-1]:
        raise RecordError("the record ends before the held final value")
    start, sample, final = np.interp(instants, time, x1)
    for name, wave in dac_crossed.items():
        if np.interp(instants[1], time, wave) < vdd / 2:
            raise RecordError(f"{name} is low at the sample, so the DAC is not at -1")
    step = abs(final - start)
    if step < 0.05:
        raise RecordError(f"x1 stepped only {step:.4f} V")
    return 100.0 * abs(final - sample) / step, (start, sample, final)


def load(folder):
    meta = read_meta(os.path.join(folder, "record.txt"), ("period", "step_edge", "vdd"))
    # wrdata repeats the time before each of the five waves
    data = read_table(os.path.join(folder, "settling.txt"), 10, min_rows=10)
    time = data[:, 0]
    x1 = data[:, 1] - data[:, 3]
    return time, x1, data[:, 5], {"da_n": data[:, 7], "db_n": data[:, 9]}, meta


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, x1, phi2, dac, meta = load(folder)
        error, (start, sample, final) = settling_error_pct(
            time, x1, phi2, dac, meta["period"], int(meta["step_edge"]), meta["vdd"])
    except ValueError as error_text:
        print(f"settling_post: {error_text}", file=sys.stderr)
        return 1
    print(f"x1_start = {start:.6f}")
    print(f"x1_sample = {sample:.6f}")
    print(f"x1_final = {final:.6f}")
    print(f"error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
