"""Ideal CIFF loop of inis-dual, in units of Vref (full scale is 1)."""

import numpy as np

# Resonator feedback of the wide mode (Cg against Ci1, scaled by b2)
G_WIDE = 0.0128
G_NARROW = 0.0

# Scaled states held by the circuit: x1' = A1 x1, x2' = A1 B2 x2
A1 = 0.5
B2 = 0.6


def quantize(y):
    """Three-level quantizer with thresholds at +/-0.5: v = [y > 0.5] + [y > -0.5] - 1."""
    return int(y > 0.5) + int(y > -0.5) - 1


def run(u, g=G_WIDE, x1=0.0, x2=0.0, clip=None):
    """Run the loop over the input samples u and return the decisions v.

        x1(n+1) = x1(n) + u(n) - v(n) - g x2(n)
        x2(n+1) = x2(n) + x1(n)
        y(n)    = u(n) + 2 x1(n) + x2(n)

    clip, when given, bounds |x1'| and |x2'| of the scaled circuit states.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")
    v = np.empty(u.size, dtype=int)
    for n, un in enumerate(u):
        vn = quantize(un + 2.0 * x1 + x2)
        v[n] = vn
        x1, x2 = x1 + un - vn - g * x2, x2 + x1
        if clip is not None:
            x1 = float(np.clip(x1, -clip / A1, clip / A1))
            x2 = float(np.clip(x2, -clip / (A1 * B2), clip / (A1 * B2)))
    return v


def ntf_zeros(g):
    """Zeros of NTF = (1 - 2 z^-1 + (1 + g) z^-2) / (1 + g z^-2)."""
    return np.roots([1.0, -2.0, 1.0 + g])


def coherent_tone(cycles, frequency, clock, amplitude_dbfs, odd=True):
    """Coherent sine at the bin nearest the wanted frequency; returns (u, bin)."""
    if cycles < 16 or clock <= 0 or not 0 < frequency < clock / 2:
        raise ValueError("bad record length or tone frequency")
    tone_bin = int(round(frequency / clock * cycles))
    if odd and tone_bin % 2 == 0:
        tone_bin += 1
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    n = np.arange(cycles)
    return amplitude * np.sin(2.0 * np.pi * tone_bin * n / cycles), tone_bin
