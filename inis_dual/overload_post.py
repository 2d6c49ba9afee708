"""Recovery of the transistor-level modulator from an overload, from the overload bench's records.

The integrator outputs are read with every decision, as the states that it was made from. The modulator has recovered once
both stay, to the end of the record, within the largest swing that a -1 dBFS tone gives them
in the ideal loop. recover_cycles counts the decisions from the end of the overload to that
point, and mean_code is the mean of the 16 decisions that follow it.
"""

import os
import sys

import numpy as np

from . import decisions, loop

MEAN_CYCLES = 16

# record of the ideal loop that sets the swing, a tone near a fifth of the wide band
SWING_CYCLES = 65536
SWING_LEVEL_DBFS = -1.0


def swing_limits(cycles=SWING_CYCLES, level_dbfs=SWING_LEVEL_DBFS):
    """Largest |x1'| and |x2'| of the ideal wide loop under a tone, in units of Vref."""
    u, _ = loop.coherent_tone(cycles, 200e3, 32e6, level_dbfs)
    x1 = x2 = 0.0
    peak1 = peak2 = 0.0
    for un in u:
        vn = loop.quantize(un + 2.0 * x1 + x2)
        x1, x2 = x1 + un - vn - loop.G_WIDE * x2, x2 + x1
        peak1 = max(peak1, abs(loop.A1 * x1))
        peak2 = max(peak2, abs(loop.A1 * loop.B2 * x2))
    return peak1, peak2


def recovery(v, x1, x2, overload_cycles, limit1, limit2, mean_cycles=MEAN_CYCLES):
    """(recover_cycles, mean_code, recovered) from decisions and states at the same instants.

    If the states never settle inside the limits with mean_cycles decisions left, recover_cycles
    is the whole record after the overload and the mean is taken over its last mean_cycles.
    """
    v = np.asarray(v, dtype=float)
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    if not v.shape == x1.shape == x2.shape or v.ndim != 1:
        raise decisions.RecordError("decisions and states differ in length")
    if not 0 < overload_cycles < v.size:
        raise decisions.RecordError(f"overload of {overload_cycles} cycles in a record of {v.size}")
    if limit1 <= 0 or limit2 <= 0:
        raise decisions.RecordError("the swing limits must be positive")
    outside = (np.abs(x1) > limit1) | (np.abs(x2) > limit2)
    late = np.nonzero(outside[overload_cycles:])[0]
    recover = 0 if late.size == 0 else int(late[-1]) + 1
    start = overload_cycles + recover
    after = v.size - overload_cycles
    if start + mean_cycles > v.size:
        return after, float(np.mean(v[-mean_cycles:])), False
    return recover, float(np.mean(v[start:start + mean_cycles])), True


def read_states(folder, meta):
    """x1 and x2, differential volts, that decision n was made from.

    Decision n is read a quarter into the phase after its strobe, where the integrators already
    hold the states that it produced, so the states before it are read one period earlier.
    """
    data = decisions.read_table(os.path.join(folder, "states.txt"), 4)
    time = data[:, 0]
    cycles = int(round(meta["cycles"]))
    instants = meta["first_sample"] + meta["period"] * (np.arange(cycles) - 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise decisions.RecordError(f"the states end at {time[-1]:.4g} s, before decision {cycles - 1}")
    return np.interp(instants, time, data[:, 1]), np.interp(instants, time, data[:, 3])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        v, meta = decisions.load(folder, needs=("vref", "overload_cycles"))
        x1, x2 = read_states(folder, meta)
        peak1, peak2 = swing_limits()
        limit1, limit2 = peak1 * meta["vref"], peak2 * meta["vref"]
        cycles, mean, recovered = recovery(v, x1, x2, int(round(meta["overload_cycles"])), limit1, limit2)
    except ValueError as error:
        print(f"overload_post: {error}", file=sys.stderr)
        return 1
    overload = int(round(meta["overload_cycles"]))
    print(f"x1_limit_v = {limit1:.4f}")
    print(f"x2_limit_v = {limit2:.4f}")
    print(f"x1_peak_v = {np.max(np.abs(x1)):.4f}")
    print(f"x2_peak_v = {np.max(np.abs(x2)):.4f}")
    print(f"x1_end_v = {np.max(np.abs(x1[-MEAN_CYCLES:])):.4f}")
    print(f"x2_end_v = {np.max(np.abs(x2[-MEAN_CYCLES:])):.4f}")
    print(f"overload_mean_code = {np.mean(v[:overload]):.4f}")
    if not recovered:
        print(f"note: the states did not stay inside the swing with {MEAN_CYCLES} decisions left; "
              f"recover_cycles is the whole record after the overload and mean_code its last {MEAN_CYCLES}")
    print(f"recover_cycles = {cycles}")
    print(f"mean_code = {mean:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
