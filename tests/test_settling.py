import numpy as np
import pytest

from inis_dual import settling_post
from inis_dual.decisions import RecordError

PERIOD = 31.25e-9
VDD = 1.2


def waves(tau, step_edge=3, start=-0.25, final=0.25, period=PERIOD):
    """phi2 rising at the middle of every period, x1 settling exponentially after the last rise."""
    time = np.linspace(0, (step_edge - 0.5) * period + 90e-9, 40001)
    phase = (time % period) / period
    phi2 = np.where(phase >= 0.5, VDD, 0.0)
    rise = (step_edge - 1) * period + 0.5 * period
    x1 = np.where(time < rise, start, final + (start - final) * np.exp(-(time - rise) / tau))
    high = np.full_like(time, VDD)
    return time, x1, phi2, {"da_n": high, "db_n": high}


def test_known_exponential():
    tau = PERIOD * 0.4 / np.log(100.0)
    time, x1, phi2, dac = waves(tau)
    error, _ = settling_post.settling_error_pct(time, x1, phi2, dac, PERIOD, 3, VDD)
    assert error == pytest.approx(1.0, rel=0.02)


def test_wider_mode_samples_at_its_own_period():
    # at 64 MHz 0.4 Ts is 6.25 ns: a tau that settles to 1 % there reads 1 %, and read with the
    # 32 MHz period it would read 0.01 %
    period = PERIOD / 2
    tau = period * 0.4 / np.log(100.0)
    time, x1, phi2, dac = waves(tau, period=period)
    error, _ = settling_post.settling_error_pct(time, x1, phi2, dac, period, 3, VDD)
    assert error == pytest.approx(1.0, rel=0.02)
    error, _ = settling_post.settling_error_pct(time, x1, phi2, dac, PERIOD, 3, VDD)
    assert error == pytest.approx(0.01, rel=0.05)


def test_catches_factor_of_two_in_tau():
    tau = PERIOD * 0.4 / np.log(100.0)
    time, x1, phi2, dac = waves(2 * tau)
    error, _ = settling_post.settling_error_pct(time, x1, phi2, dac, PERIOD, 3, VDD)
    assert error == pytest.approx(10.0, rel=0.02)


def test_falling_edge_is_not_the_step():
    # timed from the fall of phi2 the start is already settled, and the step vanishes
    tau = PERIOD * 0.4 / np.log(100.0)
    time, x1, phi2, dac = waves(tau)
    with pytest.raises(RecordError):
        settling_post.settling_error_pct(time, x1, VDD - phi2, dac, PERIOD, 3, VDD)


def test_negative_step_reads_the_same():
    tau = PERIOD * 0.4 / np.log(100.0)
    time, x1, phi2, dac = waves(tau, start=0.25, final=-0.25)
    error, _ = settling_post.settling_error_pct(time, x1, phi2, dac, PERIOD, 3, VDD)
    assert error == pytest.approx(1.0, rel=0.02)


def test_dac_not_crossed_fails():
    time, x1, phi2, dac = waves(1e-9)
    dac["db_n"] = np.zeros_like(time)
    with pytest.raises(RecordError):
        settling_post.settling_error_pct(time, x1, phi2, dac, PERIOD, 3, VDD)


def test_missing_edge_or_short_record_fails():
    time, x1, phi2, dac = waves(1e-9)
    with pytest.raises(RecordError):
        settling_post.settling_error_pct(time, x1, phi2, dac, PERIOD, 9, VDD)
    cut = time < 3.1 * PERIOD
    with pytest.raises(RecordError):
        settling_post.settling_error_pct(time[cut], x1[cut], phi2[cut],
                                         {k: v[cut] for k, v in dac.items()}, PERIOD, 3, VDD)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(RecordError):
        settling_post.load(tmp_path)
    (tmp_path / "record.txt").write_text("period 3.125e-8\nstep_edge twelve\nvdd 1.2\n")
    with pytest.raises(RecordError):
        settling_post.load(tmp_path)
    (tmp_path / "record.txt").write_text("period 3.125e-8\nstep_edge 12\nvdd 1.2\n")
    (tmp_path / "settling.txt").write_text("1 2 3\n")
    with pytest.raises(RecordError):
        settling_post.load(tmp_path)
