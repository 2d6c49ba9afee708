"""Loop gain of an OTA in its held integrator from two shunt current injections.

Injecting a current at the loop output gives z = v(out)/i and b = v(in)/v(out);
injecting at the loop input gives m = v(out)/v(in) and y = i/v(in). With
t = b (b y z - m) / (1 - b m), the return ratio of the OTA is t / (1 - t).
"""

import os
import sys

import numpy as np

from .decisions import RecordError, read_table

COLUMNS = ("dm_z", "dm_b", "dm_m", "dm_y", "cm_z", "cm_b", "cm_m", "cm_y")


def return_ratio(z, b, m, y):
    t = b * (b * y * z - m) / (1.0 - b * m)
    return t / (1.0 - t)


def ota_gain(z, b, m, y):
    """Transconductance over output conductance at the first frequency point."""
    cap = b * y / (1.0 - b * m)
    out = 1.0 / (z * (1.0 - b * m)) - cap
    gm = cap - m * (out + cap)
    ratio = gm[0].real / out[0].real
    if not ratio > 0:
        raise RecordError("OTA gain at the lowest frequency is not positive")
    return float(ratio)


def crossover(freq, loop):
    """First frequency where |loop| falls through 1, and the phase margin there."""
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or below.size == 0:
        raise RecordError("the loop gain never falls through 1")
    k = below[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    frequency = np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k])))
    phase = np.unwrap(np.angle(loop))
    # a loop gain that is positive at low frequency starts at 0 degrees
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return float(frequency), float(180.0 + np.degrees(phase_at))


def read(path):
    # wrdata repeats the frequency before the real and imaginary part of every vector
    data = read_table(path, 3 * len(COLUMNS), min_rows=10)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise RecordError(f"{path}: frequency is not increasing")
    return freq, {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(COLUMNS)}


def figures(freq, waves):
    dm = [waves[name] for name in COLUMNS[:4]]
    cm = [waves[name] for name in COLUMNS[4:]]
    dm_loop = return_ratio(*dm)
    cm_loop = return_ratio(*cm)
    dm_cross, dm_margin = crossover(freq, dm_loop)
    cm_cross, cm_margin = crossover(freq, cm_loop)
    return {
        "dc_gain_db": 20.0 * np.log10(ota_gain(*dm)),
        "phase_margin_deg": dm_margin,
        "cm_phase_margin_deg": cm_margin,
        "loop_gain_db": 20.0 * np.log10(np.abs(dm_loop[0])),
        "cm_loop_gain_db": 20.0 * np.log10(np.abs(cm_loop[0])),
        "crossover_mhz": dm_cross / 1e6,
        "cm_crossover_mhz": cm_cross / 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(*read(os.path.join(folder, "loop.txt")))
    except ValueError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
