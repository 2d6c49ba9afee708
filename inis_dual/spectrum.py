"""In-band SNDR of a decision record."""

import numpy as np


def sndr_db(v, tone_bin, band_bins, signal_halfwidth=2, first_bin=1):
    """SNDR of a coherent tone in a Hann-windowed record.

    Signal is the tone bin and signal_halfwidth bins either side; noise and
    distortion are every other bin from first_bin to band_bins inclusive.
    """
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 2 * band_bins + 2:
        raise ValueError("record too short for the band")
    if not np.all(np.isfinite(v)):
        raise ValueError("record holds a value that is not finite")
    lo, hi = tone_bin - signal_halfwidth, tone_bin + signal_halfwidth
    if lo <= first_bin or hi >= band_bins:
        raise ValueError("signal lobe must lie inside the band, clear of DC")
    n = np.arange(v.size)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * n / v.size)
    power = np.abs(np.fft.rfft((v - v.mean()) * window)) ** 2
    signal = power[lo:hi + 1].sum()
    band = np.arange(first_bin, band_bins + 1)
    noise = power[band[(band < lo) | (band > hi)]].sum()
    # Rounding leaves about 1e-30 of the signal in empty bins; below 1e-20 counts as none
    if not noise > 1e-20 * signal:
        raise ValueError("noise sum is not positive")
    result = 10.0 * np.log10(signal / noise)
    if not np.isfinite(result):
        raise ValueError("SNDR is not finite")
    return float(result)
