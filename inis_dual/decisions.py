"""Decision records written by the transistor-level benches.

A bench writes two files into its run folder: decisions.txt, the columns
time, v(qa), v(qb) from `wrdata`, and record.txt, lines of "key value" with
at least period, first_sample, cycles and vdd. Decision n is read at
first_sample + n * period, a quarter period into the phase after the strobe,
where the SR latches hold it.
"""

import math
import os

import numpy as np

REQUIRED_KEYS = ("period", "first_sample", "cycles", "vdd")


class RecordError(ValueError):
    """The decision record is missing, short or garbled."""


def read_meta(path):
    if not os.path.isfile(path):
        raise RecordError(f"missing record file {path}")
    meta = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise RecordError(f"{path}:{number}: expected 'key value', got {line.strip()!r}")
            try:
                value = float(words[1])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {words[1]!r} is not a number") from error
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {words[0]} is not finite")
            meta[words[0]] = value
    for key in REQUIRED_KEYS:
        if key not in meta:
            raise RecordError(f"{path}: no {key}")
    if meta["period"] <= 0 or meta["vdd"] <= 0 or meta["cycles"] < 1:
        raise RecordError(f"{path}: period, vdd and cycles must be positive")
    return meta


def read_waves(path):
    if not os.path.isfile(path):
        raise RecordError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] < 4:
        raise RecordError(f"{path}: expected columns time, v(qa) [time], v(qb)")
    # wrdata repeats the scale before every vector
    time, qa, qb = data[:, 0], data[:, 1], data[:, -1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time is not monotonic or a value is not finite")
    return time, qa, qb


def sample_codes(time, qa, qb, meta):
    """Logic levels of qa and qb at every decision instant, as two int arrays."""
    cycles = int(round(meta["cycles"]))
    instants = meta["first_sample"] + meta["period"] * np.arange(cycles)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError(f"record ends at {time[-1]:.4g} s, before decision {cycles - 1}")
    threshold = meta["vdd"] / 2.0
    level_a = np.interp(instants, time, qa)
    level_b = np.interp(instants, time, qb)
    # A level near mid-rail at a sampling instant means the latch was still moving
    margin = 0.2 * meta["vdd"]
    undecided = (np.abs(level_a - threshold) < margin) | (np.abs(level_b - threshold) < margin)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise RecordError(f"decision {first} is not at a logic level")
    return (level_a > threshold).astype(int), (level_b > threshold).astype(int)


def codes_to_output(code_a, code_b):
    """v = qa + qb - 1; (qa, qb) = (1, 0) cannot come from the two thresholds."""
    code_a = np.asarray(code_a)
    code_b = np.asarray(code_b)
    impossible = (code_a == 1) & (code_b == 0)
    if np.any(impossible):
        raise RecordError(f"impossible code (qa, qb) = (1, 0) at decision {int(np.argmax(impossible))}")
    return code_a + code_b - 1


def load(folder):
    """Read a bench's record and return (v, meta)."""
    meta = read_meta(os.path.join(folder, "record.txt"))
    time, qa, qb = read_waves(os.path.join(folder, "decisions.txt"))
    code_a, code_b = sample_codes(time, qa, qb, meta)
    return codes_to_output(code_a, code_b), meta
