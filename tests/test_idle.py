import numpy as np
import pytest

from inis_dual import decisions, idle_post


def test_repeat_period_finds_the_shortest():
    pattern = np.array([1, 0, -1, 0, 0, 1, -1, 0])
    assert idle_post.repeat_period(np.tile(pattern, 8)) == 8
    assert idle_post.repeat_period(np.tile([1, -1], 20)) == 2
    assert idle_post.repeat_period(np.zeros(20)) == 1


def test_no_repeat_gives_zero():
    rng = np.random.default_rng(3)
    assert idle_post.repeat_period(rng.integers(-1, 2, 512)) == 0
    # a pattern longer than the search
    assert idle_post.repeat_period(np.tile(rng.integers(-1, 2, 200), 3), max_period=128) == 0


def test_largest_tone_of_a_known_sine():
    n = np.arange(1024)
    v = 0.5 * np.sin(2 * np.pi * 8 * n / 1024)
    assert idle_post.largest_tone_dbfs(v, 1 / 32) == pytest.approx(-6.02, abs=0.05)
    # bin 40 lies outside the OSR 64 band (16 bins) and inside the OSR 16 band (32 bins)
    w = 0.1 * np.sin(2 * np.pi * 20 * n / 1024)
    assert idle_post.largest_tone_dbfs(w, 1 / 32) == pytest.approx(-20.0, abs=0.05)
    assert idle_post.largest_tone_dbfs(w, 1 / 128) < -40


def test_bad_records_fail():
    with pytest.raises(decisions.RecordError):
        idle_post.repeat_period(np.zeros(2))
    with pytest.raises(decisions.RecordError):
        idle_post.largest_tone_dbfs(np.zeros(32), 1 / 32)
    with pytest.raises(decisions.RecordError):
        idle_post.largest_tone_dbfs(np.full(1024, np.nan), 1 / 32)
