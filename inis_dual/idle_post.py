"""Idle tones of the transistor-level modulator at a DC input, from the idle bench's record.

Prints the mean code and its error against the input, the shortest exact repeat of the code
pattern over the second half of the record (0 when none up to MAX_PERIOD), and the largest
tone in the band of each mode against a full-scale sine, from a Hann-windowed spectrum.
"""

import os
import sys

import numpy as np

from . import decisions

MAX_PERIOD = 128
# decisions left out at the start, where the loop leaves reset
SKIP = 64
# band edge of each mode as a fraction of the clock (OSR 16 and 64)
BANDS = {"osr16": 1.0 / 32.0, "osr64": 1.0 / 128.0}


def repeat_period(v, max_period=MAX_PERIOD):
    """Shortest p such that v[n] == v[n + p] over the whole record, or 0."""
    v = np.asarray(v)
    if v.ndim != 1 or v.size < 4:
        raise decisions.RecordError("record too short for a repeat")
    for period in range(1, min(max_period, v.size // 2) + 1):
        if np.array_equal(v[period:], v[:-period]):
            return period
    return 0


def largest_tone_dbfs(v, band_fraction):
    """Largest bin from bin 2 to the band edge, in dB against a full-scale sine (amplitude 1)."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 64 or not np.all(np.isfinite(v)):
        raise decisions.RecordError("record too short or not finite")
    edge = int(band_fraction * v.size)
    if edge < 3:
        raise decisions.RecordError("the band holds fewer than two bins")
    n = np.arange(v.size)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * n / v.size)
    spectrum = np.abs(np.fft.rfft((v - v.mean()) * window)) / (0.25 * v.size)
    # a full-scale sine at a bin reads 1 with the Hann window's coherent gain of 1/2
    return float(20.0 * np.log10(max(np.max(spectrum[2:edge + 1]), 1e-12)))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        v, meta = decisions.load(folder, needs=("dc_input",))
        if v.size <= 2 * SKIP:
            raise decisions.RecordError(f"only {v.size} decisions")
        settled = v[SKIP:]
        period = repeat_period(settled[settled.size // 2:])
        tones = {name: largest_tone_dbfs(settled, fraction) for name, fraction in BANDS.items()}
    except ValueError as error:
        print(f"idle_post: {error}", file=sys.stderr)
        return 1
    mean = float(np.mean(settled))
    print(f"mean_code = {mean:.5f}")
    print(f"error_pct = {100.0 * (mean - meta['dc_input']):.4f}")
    print(f"repeat_period = {period}")
    for name, level in tones.items():
        print(f"largest_tone_{name}_dbfs = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
