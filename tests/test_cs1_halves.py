import numpy as np
import pytest

from inis_dual import cs1_halves
from inis_dual.decisions import RecordError

STEP_A, STEP_B, END, VREF = 100e-9, 180e-9, 260e-9, 0.5


def record(gain_a, gain_b, tau=1e-9, offset=0.013):
    """x1 steps out by half A's charge at STEP_A and back by half B's at STEP_B."""
    time = np.linspace(0, END, 26001)
    x1 = np.full_like(time, offset)
    for at, size in ((STEP_A, gain_a * 2 * VREF), (STEP_B, -gain_b * 2 * VREF)):
        after = time > at
        x1[after] += size * (1 - np.exp(-(time[after] - at) / tau))
    return time, x1


def test_known_ratio():
    time, x1 = record(0.25, 0.2495)
    gain_a, gain_b, ratio = cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, VREF)
    assert gain_a == pytest.approx(0.25, rel=1e-6)
    assert gain_b == pytest.approx(0.2495, rel=1e-6)
    assert ratio == pytest.approx(0.25 / 0.2495, rel=1e-6)


def test_halves_in_both_orders():
    time, x1 = record(0.2495, 0.25)
    _, _, ratio = cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, VREF)
    assert ratio == pytest.approx(0.2495 / 0.25, rel=1e-6)


def test_resolves_a_hundredth_of_a_percent():
    time, x1 = record(0.25, 0.25 * (1 - 1e-4))
    _, _, ratio = cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, VREF)
    assert 100 * (ratio - 1) == pytest.approx(0.01, abs=1e-4)


def test_negative_steps_keep_the_ratio():
    time, x1 = record(-0.25, -0.2)
    gain_a, gain_b, ratio = cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, VREF)
    assert (gain_a, gain_b) == (pytest.approx(0.25), pytest.approx(0.2))
    assert ratio == pytest.approx(1.25)


def test_vref_scales_the_gain():
    time, x1 = record(0.25, 0.25)
    gain_a, _, _ = cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, 2 * VREF)
    assert gain_a == pytest.approx(0.125)


def test_steps_the_same_way_fail():
    time, x1 = record(0.25, -0.25)
    with pytest.raises(RecordError):
        cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, VREF)


def test_missing_step_fails():
    time, x1 = record(0.25, 0.0)
    with pytest.raises(RecordError):
        cs1_halves.half_gains(time, x1, STEP_A, STEP_B, END, VREF)


def test_short_record_fails():
    time, x1 = record(0.25, 0.25)
    keep = time < 200e-9
    with pytest.raises(RecordError):
        cs1_halves.half_gains(time[keep], x1[keep], STEP_A, STEP_B, END, VREF)


def test_missing_files_fail(tmp_path):
    with pytest.raises(RecordError):
        cs1_halves.load(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "record.txt").write_text(f"step_a {STEP_A}\nstep_b {STEP_B}\nend {END}\nvref {VREF}\n")
    (tmp_path / "halves.txt").write_text("0 0.1 0 nan\n" * 30)
    with pytest.raises(RecordError):
        cs1_halves.load(str(tmp_path))


def test_record_without_vref_fails(tmp_path):
    (tmp_path / "record.txt").write_text(f"step_a {STEP_A}\nstep_b {STEP_B}\nend {END}\n")
    time, x1 = record(0.25, 0.25)
    table = np.column_stack([time, x1, time, np.zeros_like(x1)])
    np.savetxt(tmp_path / "halves.txt", table)
    with pytest.raises(RecordError):
        cs1_halves.load(str(tmp_path))
