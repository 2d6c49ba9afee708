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


def read_meta(path, required=REQUIRED_KEYS):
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
    for key in required:
        if key not in meta:
            raise RecordError(f"{path}: no {key}")
    for key in ("period", "vdd", "cycles"):
        if key in meta and meta[key] <= 0:
            raise RecordError(f"{path}: {key} must be positive")
    return meta


def read_table(path, columns, min_rows=2):
    """Numbers written by wrdata, exactly columns wide, all finite."""
    if not os.path.isfile(path):
        raise RecordError(f"missing file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != columns or data.shape[0] < min_rows:
        raise RecordError(f"{path}: expected {columns} columns and {min_rows} rows at least")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: the scale is not monotonic or a value is not finite")
    return data


def read_waves(path):
    # wrdata repeats the scale before every vector
    data = read_table(path, 4)
    return data[:, 0], data[:, 1], data[:, 3]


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


def load(folder, needs=()):
    """Read a bench's record and return (v, meta); needs names keys that record.txt must hold too."""
    meta = read_meta(os.path.join(folder, "record.txt"), REQUIRED_KEYS + tuple(needs))
    time, qa, qb = read_waves(os.path.join(folder, "decisions.txt"))
    code_a, code_b = sample_codes(time, qa, qb, meta)
    return codes_to_output(code_a, code_b), meta
