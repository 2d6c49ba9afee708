"""Behavioural model of the inis-dual loop with the circuit's error terms.

The model runs the CIFF loop of inis_dual.loop with each integrator written
as the charge balance of its summing node and each comparator as the charge
sum of its own feedforward capacitors. Every error term can be switched off
by name, and with all of them off the decisions equal those of loop.run bit
for bit, which is why the states are kept as the loop's own x1 and x2 rather
than the circuit's x1' and x2'. The equations are written out in the
document Behavioural model.

Run as `python3 -m inis_dual.model PARAMS.json [--seeds N]`.
"""

import argparse
import dataclasses
import json
import math
import sys
import time

import numpy as np

from . import loop, spectrum

BOLTZMANN = 1.380649e-23

TERMS = ("leak", "settling", "ktc", "ota_noise", "offset", "half_mismatch", "ratios")

# Swing ends of the scaled states at -1 dBFS, where the *_gain_swing_end figures are taken
X1_END = 0.5
X2_END = 0.81

# Output loads in phi2, a side, estimated from the OTA netlists: the CMFB sense and switched
# capacitors, the cascode drains and wire. They set the wrong-way step of each kick; the
# feedforward plates and the next stage's sampling capacitor are off the outputs in phi2.
OTA1_LOAD = 0.35e-12
OTA2_LOAD = 0.15e-12

# Record lengths: see the note on scatter below
MODES = {
    "wide": {"clock_hz": 32e6, "band_hz": 1e6, "osr": 16, "g": loop.G_WIDE, "cycles": 131072,
             "levels_dbfs": tuple(-12.0 + 0.5 * step for step in range(23))},
    "narrow": {"clock_hz": 12.8e6, "band_hz": 100e3, "osr": 64, "g": loop.G_NARROW, "cycles": 262144,
               "levels_dbfs": (-3.0,)},
    "wider": {"clock_hz": 64e6, "band_hz": 2e6, "osr": 16, "g": loop.G_WIDE, "cycles": 131072,
              "levels_dbfs": tuple(-12.0 + 0.5 * step for step in range(23))},
}

# Modes in which Cg closes the resonator
RESONATOR_MODES = ("wide", "wider")

# Scatter between noise seeds. Part of it is the loop's own quantization pattern, which does not
# fall as 1/sqrt(cycles). With every term on (parameter files in tests/cases), seeds 1 to 8 spread
# by 0.35 dB for the wide peak at 131,072 cycles and 0.42 dB for the narrow figure at 262,144,
# against 0.56 and 0.67 dB at 65,536 (highest less lowest, 2026-12-21).
DEFAULT_SEEDS = (1, 2, 3, 4)

# Noise is drawn in blocks of this many cycles, so a seed gives the same record on every machine
NOISE_BLOCK = 4096

# name: (low, high), inclusive; None for the mode string
RANGES = {
    "mode": None,
    "clock_hz": (1e6, 1e9),
    "temp_c": (-273.15, 200.0),
    "vref_v": (0.05, 2.0),
    "dead_time_s": (0.0, 1.0),
    "cs1_a": (1e-15, 1e-10), "cs1_b": (1e-15, 1e-10),
    "ci1": (1e-15, 1e-10), "cg": (0.0, 1e-10), "cs2": (1e-15, 1e-10), "ci2": (1e-15, 1e-10),
    "cp1": (0.0, 1e-10), "cp2": (0.0, 1e-10),
    "cu_a": (1e-16, 1e-10), "c1_a": (1e-16, 1e-10), "c2_a": (1e-16, 1e-10), "cth_a": (1e-16, 1e-10),
    "cu_b": (1e-16, 1e-10), "c1_b": (1e-16, 1e-10), "c2_b": (1e-16, 1e-10), "cth_b": (1e-16, 1e-10),
    "csum_a": (0.0, 1e-10), "csum_b": (0.0, 1e-10),
    "cs1_half_ratio_mean": (0.9, 1.1),
    "ota1_gain": (1.0, 1e12), "ota2_gain": (1.0, 1e12),
    "ota1_gain_swing_end": (1.0, 1e12), "ota2_gain_swing_end": (1.0, 1e12),
    "ota1_unity_hz": (1e5, 1e13), "ota2_unity_hz": (1e5, 1e13),
    "ota1_slew_v_per_s": (1e3, 1e15), "ota2_slew_v_per_s": (1e3, 1e15),
    "ota1_noise_v2": (0.0, 1e-4), "ota2_noise_v2": (0.0, 1e-4),
    "offset_a": (-0.25, 0.25), "offset_b": (-0.25, 0.25),
}


@dataclasses.dataclass(frozen=True)
class Params:
    """One parameter set (SI units) and the error terms that are switched on."""

    values: dict
    terms: frozenset = frozenset(TERMS)

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None

    def without(self, *names):
        _check_terms(names)
        return dataclasses.replace(self, terms=self.terms - set(names))

    def only(self, *names):
        _check_terms(names)
        return dataclasses.replace(self, terms=frozenset(names))

    @property
    def settings(self):
        return MODES[self.values["mode"]]


def _check_terms(names):
    unknown = set(names) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown error term {sorted(unknown)}")


def load_params(source):
    """Parameters from a params.json path or a dict; a bad or missing value raises ValueError."""
    if isinstance(source, dict):
        raw = dict(source)
    else:
        try:
            with open(source) as handle:
                raw = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read parameters from {source}: {error}") from error
        if not isinstance(raw, dict):
            raise ValueError(f"{source} does not hold one JSON object")

    missing = sorted(set(RANGES) - set(raw))
    unknown = sorted(set(raw) - set(RANGES))
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")
    if unknown:
        raise ValueError(f"unknown parameter {', '.join(unknown)}")

    values = {}
    for name, limits in RANGES.items():
        value = raw[name]
        if limits is None:
            if value not in MODES:
                raise ValueError(f"mode must be one of {sorted(MODES)}, not {value!r}")
            values[name] = value
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be a number, not {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        if not limits[0] <= value <= limits[1]:
            raise ValueError(f"{name} = {value:g} is outside {limits[0]:g} to {limits[1]:g}")
        values[name] = value

    clock = MODES[values["mode"]]["clock_hz"]
    if abs(values["clock_hz"] - clock) > 1e-9 * clock:
        raise ValueError(f"clock_hz = {values['clock_hz']:g} does not match the {values['mode']} mode")
    if values["dead_time_s"] >= 0.5 / clock:
        raise ValueError("dead_time_s leaves no integration window")
    return Params(values)


@dataclasses.dataclass(frozen=True)
class Coefficients:
    """Loop coefficients on the loop's own states x1 = x1'/a1 and x2 = x2'/(a1 b2), units of Vref."""

    half_a: float           # Cs1 half A / (a1 Ci1), 0.5 when ideal
    half_b: float
    resonator: float        # Cg b2 / Ci1 in the wide mode, g when ideal
    b2: float               # Cs2 / (b2 Ci2), 1 when ideal
    weights_a: tuple        # C1 a1 / Cu and C2 a1 b2 / Cu of comparator A, 2 and 1 when ideal
    weights_b: tuple
    threshold_a: float      # 0.5 + offset, in y
    threshold_b: float
    leak1: tuple            # (1/A mid, 1/A end, Cp/Ci, (Cp + Cs + Cg)/Ci, a1 / x1' end), None when off
    leak2: tuple
    settle1: tuple          # (window / tau, slew * tau, kick), None when off
    settle2: tuple
    noise: tuple            # sigmas of y at A and B, and of the charges into integrators 1 and 2


def coefficients(params):
    p, terms = params, params.terms
    wide = p.mode in RESONATOR_MODES
    vref = p.vref_v
    a1, b2 = loop.A1, loop.B2
    kt = BOLTZMANN * (p.temp_c + 273.15)

    # Cs1 halves: drawn values from the block runs, the systematic ratio split evenly
    if "half_mismatch" in terms:
        root = math.sqrt(p.cs1_half_ratio_mean)
        cs_a, cs_b = p.cs1_a * root, p.cs1_b / root
    else:
        cs_a = cs_b = 0.5 * (p.cs1_a + p.cs1_b)
    cg = p.cg if wide else 0.0

    if "ratios" in terms:
        half_a, half_b = cs_a / (a1 * p.ci1), cs_b / (a1 * p.ci1)
        resonator = cg * b2 / p.ci1
        b2_loop = p.cs2 / (b2 * p.ci2)
        weights_a = (p.c1_a * a1 / p.cu_a, p.c2_a * a1 * b2 / p.cu_a)
        weights_b = (p.c1_b * a1 / p.cu_b, p.c2_b * a1 * b2 / p.cu_b)
        # The offset bench measures each threshold on the whole quantizer, Cth against Cu
        # included, so Cth sets no threshold here and enters only the noise of the sum.
        threshold_a, threshold_b = 0.5, -0.5
    else:
        half_a = cs_a / (cs_a + cs_b)
        half_b = cs_b / (cs_a + cs_b)
        resonator = p.settings["g"]
        b2_loop = 1.0
        weights_a = weights_b = (2.0, 1.0)
        threshold_a, threshold_b = 0.5, -0.5
    if "offset" in terms:
        threshold_a += p.offset_a
        threshold_b += p.offset_b

    if "leak" in terms:
        leak1 = (1.0 / p.ota1_gain, 1.0 / p.ota1_gain_swing_end, p.cp1 / p.ci1,
                 (p.cp1 + cs_a + cs_b + cg) / p.ci1, a1 / X1_END)
        leak2 = (1.0 / p.ota2_gain, 1.0 / p.ota2_gain_swing_end, p.cp2 / p.ci2,
                 (p.cp2 + p.cs2) / p.ci2, a1 * b2 / X2_END)
    else:
        leak1 = leak2 = None

    if "settling" in terms:
        # Kick: the charge lands on the summing node, where Ci is in series with the output load
        series1 = p.ci1 * OTA1_LOAD / (p.ci1 + OTA1_LOAD)
        kick1 = p.ci1 / (cs_a + cs_b + cg + p.cp1 + series1) * p.ci1 / (p.ci1 + OTA1_LOAD)
        series2 = p.ci2 * OTA2_LOAD / (p.ci2 + OTA2_LOAD)
        kick2 = p.ci2 / (p.cs2 + p.cp2 + series2) * p.ci2 / (p.ci2 + OTA2_LOAD)
        window = 0.5 / p.clock_hz - p.dead_time_s
        tau1 = 1.0 / (2.0 * math.pi * p.ota1_unity_hz)
        tau2 = 1.0 / (2.0 * math.pi * p.ota2_unity_hz)
        settle1 = (window / tau1, p.ota1_slew_v_per_s / (vref * a1) * tau1, kick1)
        settle2 = (window / tau2, p.ota2_slew_v_per_s / (vref * a1 * b2) * tau2, kick2)
    else:
        settle1 = settle2 = None

    # Sampled noise, both phases and both sides of every sampling capacitor
    ktc = 4.0 * kt if "ktc" in terms else 0.0
    var_q1 = ktc * (cs_a + cs_b + cg) / (a1 * p.ci1 * vref) ** 2
    var_q2 = ktc * p.cs2 / (a1 * b2 * p.ci2 * vref) ** 2
    if "ota_noise" in terms:
        var_q1 += ((cs_a + cs_b) / (a1 * p.ci1)) ** 2 * p.ota1_noise_v2 / vref ** 2
        var_q2 += (p.cs2 / (b2 * p.ci2)) ** 2 * p.ota2_noise_v2 / vref ** 2
    total_a = p.cu_a + p.c1_a + p.c2_a + p.cth_a + p.csum_a
    total_b = p.cu_b + p.c1_b + p.c2_b + p.cth_b + p.csum_b
    var_y_a = ktc * total_a / (p.cu_a * vref) ** 2
    var_y_b = ktc * total_b / (p.cu_b * vref) ** 2
    noise = tuple(math.sqrt(value) for value in (var_y_a, var_y_b, var_q1, var_q2))

    return Coefficients(half_a, half_b, resonator, b2_loop, weights_a, weights_b, threshold_a,
                        threshold_b, leak1, leak2, settle1, settle2, noise)


def _leaky(state, charge, leak):
    """Charge balance of each summing node with the gain at the present swing."""
    inverse_mid, inverse_step, parasitic, loaded, ones = leak
    inverse_gain = inverse_mid + inverse_step * (state * state)
    return (state + inverse_gain * parasitic * state + charge) / (ones + inverse_gain * loaded)


def _settle(state, target, charge, settle):
    """Kick the wrong way, slew down to slew * tau from the target, then settle linearly."""
    window, slew_tau, kick, slew_window, inverse_slew_tau, zeros = settle
    distance = target - state + kick * charge
    travel = np.abs(distance)
    slewing = np.maximum(travel - slew_tau, zeros) * inverse_slew_tau
    left = np.where(slewing >= window, travel - slew_window,
                    np.minimum(travel, slew_tau) * np.exp(slewing - window))
    return target - np.copysign(left, distance)


def simulate(params, u, seed):
    """Decisions v (-1, 0, 1) for the input u, from reset, shape as u: (cycles,) or (levels, cycles)."""
    u = np.asarray(u, dtype=float)
    if u.ndim not in (1, 2) or u.size == 0:
        raise ValueError("input must have shape (cycles,) or (levels, cycles)")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a value that is not finite")
    v = _run(params, np.atleast_2d(u), [seed])[0]
    return v[0] if u.ndim == 1 else v


def _run(params, u, seeds):
    """Decisions of shape (seeds, levels, cycles); each seed has its own generator and rows."""
    c = coefficients(params)
    levels, cycles = u.shape
    rows = levels * len(seeds)
    drive = np.ascontiguousarray(np.tile(u, (len(seeds), 1)).T)
    generators = [np.random.default_rng(seed) for seed in seeds]
    sigmas = np.array(c.noise)[:, None]
    noisy = bool(np.any(sigmas > 0))

    # Every coefficient as a full array: numpy multiplies two arrays faster than an array and a float.
    # Comparators A and B share one (2, rows) array, and so do the integrators (x1, x2).
    def pair(first, second):
        return np.array([np.full(rows, first, dtype=float), np.full(rows, second, dtype=float)])

    weights_x1 = pair(c.weights_a[0], c.weights_b[0])
    weights_x2 = pair(c.weights_a[1], c.weights_b[1])
    thresholds = pair(c.threshold_a, c.threshold_b)
    steps = pair(2.0 * c.half_a, 2.0 * c.half_b)
    base = (c.half_a + c.half_b) * drive
    zero = np.full(rows, c.half_a + c.half_b)
    resonator, b2 = pair(c.resonator, c.b2)

    leak = settle = None
    if c.leak1 is not None:
        mid, end, parasitic, loaded, swing = (pair(first, second) for first, second in zip(c.leak1, c.leak2))
        leak = (mid, (end - mid) * swing * swing, 1.0 + parasitic, 1.0 + loaded, np.ones((2, rows)))
    if c.settle1 is not None:
        window, slew_tau, kick = (pair(first, second) for first, second in zip(c.settle1, c.settle2))
        settle = (window, slew_tau, kick, slew_tau * window, 1.0 / slew_tau, np.zeros((2, rows)))
    exact = leak is None and settle is None

    decisions = np.empty((cycles, 2, rows), dtype=bool)
    state = np.zeros((2, rows))
    charge = np.empty((2, rows))
    levels_on = np.empty((2, rows))
    block_thresholds = np.broadcast_to(thresholds, (NOISE_BLOCK, 2, rows))

    for start in range(0, cycles, NOISE_BLOCK):
        stop = min(start + NOISE_BLOCK, cycles)
        if noisy:
            block = np.concatenate([rng.standard_normal((stop - start, 4, levels)) for rng in generators],
                                   axis=2) * sigmas
            # y + noise > threshold, taken as y > threshold - noise for the whole block
            block_thresholds = thresholds - block[:, :2]
            block_charges = block[:, 2:]
        for n in range(start, stop):
            un = drive[n]
            x1 = state[0]
            x2 = state[1]

            # quantizer, each comparator on its own feedforward sum
            y = un + weights_x1 * x1 + weights_x2 * x2
            decision = np.greater(y, block_thresholds[n - start], out=decisions[n])

            # DAC of each half follows its own comparator, +/-1 Vref
            np.multiply(decision, steps, out=levels_on)

            # integrators, from the states of the previous phase
            if exact:
                dac = levels_on[0] + levels_on[1] - zero
                state = np.array([x1 + base[n] - dac - resonator * x2, x2 + b2 * x1])
                if noisy:
                    state += block_charges[n - start]
                continue
            np.subtract(base[n] + zero, levels_on[0], out=charge[0])
            charge[0] -= levels_on[1]
            charge[0] -= resonator * x2
            np.multiply(b2, x1, out=charge[1])
            if noisy:
                charge += block_charges[n - start]
            target = state + charge if leak is None else _leaky(state, charge, leak)
            state = target if settle is None else _settle(state, target, charge, settle)

    if not np.all(np.isfinite(state)):
        raise ValueError("the loop states are not finite")
    v = decisions[:, 0].astype(np.int8) + decisions[:, 1].astype(np.int8) - 1
    return v.T.reshape(len(seeds), levels, cycles)


def mean_code(params, dc_input, cycles=128, seed=1):
    """Mean of v over the first decisions from reset at a DC input."""
    return float(simulate(params, np.full(cycles, float(dc_input)), seed).mean())


def _tones(mode, levels_dbfs, cycles):
    settings = MODES[mode]
    rows, tone_bin = [], None
    for level in levels_dbfs:
        u, tone_bin = loop.coherent_tone(cycles, settings["band_hz"] / 5.0, settings["clock_hz"], level)
        rows.append(u)
    return np.array(rows), tone_bin, cycles // (2 * settings["osr"])


def seed_figures(params, seeds, cycles=None):
    """Figure of each seed: the peak over the sweep (wide) or the -3 dBFS figure (narrow).

    Returns (figures, levels), one of each per seed. Every seed and level runs in one state array.
    """
    seeds = list(seeds)
    if not seeds:
        raise ValueError("at least one seed is needed")
    settings = params.settings
    cycles = settings["cycles"] if cycles is None else cycles
    levels_dbfs = settings["levels_dbfs"]
    u, tone_bin, band_bins = _tones(params.mode, levels_dbfs, cycles)
    v = _run(params, u, seeds)
    sndr = np.array([[spectrum.sndr_db(record, tone_bin, band_bins) for record in by_seed] for by_seed in v])
    best = np.argmax(sndr, axis=1)
    return sndr[np.arange(len(seeds)), best], [levels_dbfs[index] for index in best]


def worst_over_seeds(figures, seeds):
    """Lowest figure and its seed; figures and seeds in the same order."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size == 0 or figures.size != len(seeds):
        raise ValueError("one figure for each seed is needed")
    if not np.all(np.isfinite(figures)):
        raise ValueError("a figure is not finite")
    index = int(np.argmin(figures))
    return float(figures[index]), seeds[index]


def _worst(params, mode, seeds, cycles):
    if params.mode != mode:
        raise ValueError(f"this figure needs {mode}-mode parameters, not {params.mode}")
    seeds = list(seeds)
    figures, levels = seed_figures(params, seeds, cycles)
    worst, seed = worst_over_seeds(figures, seeds)
    return worst, levels[seeds.index(seed)]


def wide_peak_sndr_db(params, seeds=DEFAULT_SEEDS, cycles=None):
    """Worst over the seeds of the peak SNDR over -12 to -1 dBFS; returns (dB, level of that peak)."""
    return _worst(params, "wide", seeds, cycles)


def wider_peak_sndr_db(params, seeds=DEFAULT_SEEDS, cycles=None):
    """As wide_peak_sndr_db, for the wider mode (2 MHz band at 64 MHz)."""
    return _worst(params, "wider", seeds, cycles)


def narrow_sndr_db(params, seeds=DEFAULT_SEEDS, cycles=None):
    """Worst over the seeds of the SNDR at -3 dBFS; returns (dB, -3.0)."""
    return _worst(params, "narrow", seeds, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m inis_dual.model")
    parser.add_argument("params")
    parser.add_argument("--seeds", type=int, default=len(DEFAULT_SEEDS), help="seeds 1 to N")
    parser.add_argument("--cycles", type=int, help="record length (default: the mode's)")
    parser.add_argument("--ideal", action="store_true", help="every error term off")
    parser.add_argument("--only", action="append", default=[], choices=TERMS,
                        help="this error term alone (may repeat)")
    parser.add_argument("--per-seed", action="store_true", help="print each seed's figure too")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")

    started = time.process_time()
    try:
        params = load_params(args.params)
        if args.ideal:
            params = params.only()
        elif args.only:
            params = params.only(*args.only)
        seeds = list(range(1, args.seeds + 1))
        cycles = params.settings["cycles"] if args.cycles is None else args.cycles
        figures, levels = seed_figures(params, seeds, cycles)
        worst, seed = worst_over_seeds(figures, seeds)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    name = "narrow_sndr_db" if params.mode == "narrow" else f"{params.mode}_peak_sndr_db"
    print(f"{name} = {worst:.3f}")
    print(f"{params.mode}_level_dbfs = {levels[seeds.index(seed)]:.1f}")
    print(f"worst_seed = {seed}")
    if args.per_seed:
        for each, figure, level in zip(seeds, figures, levels):
            print(f"seed_{each}_sndr_db = {figure:.3f}")
            print(f"seed_{each}_level_dbfs = {level:.1f}")
        print(f"seed_spread_db = {figures.max() - figures.min():.3f}")
    print(f"seeds = {len(seeds)}")
    print(f"cycles = {cycles}")
    for key, value in params.values.items():
        if key != "mode":
            print(f"{key} = {value:.6g}")
    for term in TERMS:
        print(f"term_{term} = {int(term in params.terms)}")
    print("note: ota1_noise_v2 and ota2_noise_v2 are estimates from .noise")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
