import pytest

from inis_dual import cost_post


def test_known_time():
    assert cost_post.seconds_per_cycle("Total analysis time (seconds) = 48.0\n") == pytest.approx(3.0)


def test_other_timers_are_not_read():
    text = "Transient analysis time = 10\nTotal analysis time (seconds) = 16\nMatrix load time = 4\n"
    assert cost_post.seconds_per_cycle(text) == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = soon\n",
                                  "Total analysis time (seconds) = 0\n",
                                  "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"])
def test_missing_or_garbled_time_fails(text):
    with pytest.raises(ValueError):
        cost_post.seconds_per_cycle(text)
