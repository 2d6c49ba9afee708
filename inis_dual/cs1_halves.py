"""Charge gain of the two Cs1 halves from the cs1_halves bench.

The differential x1 is averaged over a window just before each step and
before the end. Half A's step is the change across step_a, half B's the
change across step_b, and each gain is that step over twice vref (one
half's plates swing by vref on both sides). The bench sends the steps in
opposite directions, so the ratio is A's step over minus B's.
"""

import os
import sys

import numpy as np

from .decisions import RecordError, read_meta, read_table

WINDOW = 8e-9
GUARD = 2e-9
MIN_STEP = 0.05


def window_mean(time, wave, end):
    inside = (time >= end - GUARD - WINDOW) & (time <= end - GUARD)
    if np.count_nonzero(inside) < 5:
        raise RecordError(f"fewer than 5 points in the window before {end:.4g} s")
    return float(np.mean(wave[inside]))


def half_gains(time, x1, step_a, step_b, end, vref):
    """Charge gains of halves A and B, and A over B."""
    if not step_a < step_b < end <= time[-1] + 1e-12:
        raise RecordError("the steps and the end are out of order or past the record")
    if vref <= 0:
        raise RecordError("vref must be positive")
    before, middle, after = (window_mean(time, x1, t) for t in (step_a, step_b, end))
    step_one, step_two = middle - before, after - middle
    if abs(step_one) < MIN_STEP or abs(step_two) < MIN_STEP:
        raise RecordError(f"x1 stepped only {step_one:.4f} and {step_two:.4f} V")
    if step_one * step_two > 0:
        raise RecordError("both steps go the same way; the decision lines are not as the bench sets them")
    gain_a = abs(step_one) / (2 * vref)
    gain_b = abs(step_two) / (2 * vref)
    return gain_a, gain_b, gain_a / gain_b


def load(folder):
    meta = read_meta(os.path.join(folder, "record.txt"), ("step_a", "step_b", "end", "vref"))
    data = read_table(os.path.join(folder, "halves.txt"), 4, min_rows=20)
    return data[:, 0], data[:, 1] - data[:, 3], meta


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, x1, meta = load(folder)
        gain_a, gain_b, ratio = half_gains(time, x1, meta["step_a"], meta["step_b"], meta["end"], meta["vref"])
    except ValueError as error:
        print(f"cs1_halves: {error}", file=sys.stderr)
        return 1
    print(f"gain_a = {gain_a:.7f}")
    print(f"gain_b = {gain_b:.7f}")
    print(f"ratio_a_b = {ratio:.7f}")
    print(f"mismatch_pct = {100 * (ratio - 1):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
