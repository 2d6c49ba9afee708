import numpy as np
import pytest

from inis_dual import decisions, overload_post


def states(outside_until, cycles=80, overload=32):
    """x1 above its limit of 1 up to the given decision, then inside."""
    x1 = np.full(cycles, 0.5)
    x1[:outside_until] = 2.0
    return x1, np.zeros(cycles)


def test_recovery_counts_from_the_end_of_the_overload():
    v = np.zeros(80)
    v[:32] = 1
    x1, x2 = states(40)
    cycles, mean, recovered = overload_post.recovery(v, x1, x2, 32, 1.0, 1.0)
    assert (cycles, mean, recovered) == (8, 0.0, True)


def test_recovery_reads_either_state():
    v = np.zeros(80)
    x1, x2 = states(0)
    x2[:45] = -3.0
    assert overload_post.recovery(v, x1, x2, 32, 1.0, 1.0)[0] == 13
    assert overload_post.recovery(v, x2, x1, 32, 1.0, 1.0)[0] == 13
    # a limit is taken against its own state
    assert overload_post.recovery(v, x1, x2, 32, 1.0, 4.0)[0] == 0


def test_a_late_excursion_restarts_the_count():
    v = np.zeros(80)
    x1, x2 = states(34)
    x1[50] = 1.5
    assert overload_post.recovery(v, x1, x2, 32, 1.0, 1.0)[0] == 19


def test_mean_code_of_the_sixteen_after_recovery():
    v = np.zeros(80)
    v[42:58] = [1, 0] * 8
    v[58:] = -1
    x1, x2 = states(42)
    cycles, mean, _ = overload_post.recovery(v, x1, x2, 32, 1.0, 1.0)
    assert cycles == 10 and mean == pytest.approx(0.5)


def test_no_recovery_reports_the_whole_record():
    v = np.zeros(80)
    v[-16:] = -1
    x1, x2 = states(70)
    cycles, mean, recovered = overload_post.recovery(v, x1, x2, 32, 1.0, 1.0)
    assert (cycles, mean, recovered) == (48, -1.0, False)


def test_bad_input_fails():
    with pytest.raises(decisions.RecordError):
        overload_post.recovery(np.zeros(80), np.zeros(79), np.zeros(80), 32, 1.0, 1.0)
    with pytest.raises(decisions.RecordError):
        overload_post.recovery(np.zeros(80), np.zeros(80), np.zeros(80), 80, 1.0, 1.0)
    with pytest.raises(decisions.RecordError):
        overload_post.recovery(np.zeros(80), np.zeros(80), np.zeros(80), 32, 0.0, 1.0)


def test_swing_limits_of_the_ideal_loop():
    peak1, peak2 = overload_post.swing_limits()
    # x1' and x2' of the scaled circuit, in Vref, under a -1 dBFS tone
    assert peak1 == pytest.approx(0.552, abs=0.01)
    assert peak2 == pytest.approx(0.948, abs=0.01)
    quieter1, _ = overload_post.swing_limits(level_dbfs=-20.0)
    assert quieter1 < peak1


def test_missing_states_fail(tmp_path):
    meta = {"cycles": 4, "first_sample": 1e-9, "period": 1e-9}
    with pytest.raises(decisions.RecordError):
        overload_post.read_states(str(tmp_path), meta)
    (tmp_path / "states.txt").write_text("0 0.1 0 0.2\n2e-9 0.1 2e-9 0.2\n")
    with pytest.raises(decisions.RecordError):
        overload_post.read_states(str(tmp_path), meta)


def test_states_one_period_before_each_decision(tmp_path):
    (tmp_path / "states.txt").write_text("0 0 0 1\n10e-9 1 10e-9 -1\n")
    x1, x2 = overload_post.read_states(str(tmp_path), {"cycles": 3, "first_sample": 5e-9, "period": 2.5e-9})
    assert np.allclose(x1, [0.25, 0.5, 0.75]) and np.allclose(x2, [0.5, 0.0, -0.5])
    # the first decision needs the states a period before it
    with pytest.raises(decisions.RecordError):
        overload_post.read_states(str(tmp_path), {"cycles": 3, "first_sample": 1e-9, "period": 2.5e-9})
