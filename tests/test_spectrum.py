import numpy as np
import pytest

from inis_dual import spectrum

N = 512
n = np.arange(N)


def tone(bin_number, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_number * n / N)


def test_known_tone_ratio():
    record = tone(7, 0.5) + tone(12, 0.005)
    assert spectrum.sndr_db(record, 7, 16) == pytest.approx(40.0, abs=0.05)


def test_catches_factor_of_two():
    record = tone(7, 0.5) + tone(12, 0.01)
    assert spectrum.sndr_db(record, 7, 16) == pytest.approx(33.98, abs=0.05)


def test_out_of_band_tone_is_not_noise():
    record = tone(7, 0.5) + tone(12, 0.005) + tone(40, 0.3)
    assert spectrum.sndr_db(record, 7, 16) == pytest.approx(40.0, abs=0.05)


def test_signal_lobe_is_excluded_from_noise():
    # a second tone whose lobe stays inside bins 5 to 9 counts as signal
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / N)
    lobe = np.abs(np.fft.rfft((tone(7, 0.5) + tone(8, 0.1)) * window))[5:10] ** 2
    spur = np.abs(np.fft.rfft(tone(12, 0.005) * window))[11:14] ** 2
    expected = 10 * np.log10(lobe.sum() / spur.sum())
    record = tone(7, 0.5) + tone(8, 0.1) + tone(12, 0.005)
    assert spectrum.sndr_db(record, 7, 16) == pytest.approx(expected, abs=0.01)


def test_no_noise_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(7, 0.5) + tone(40, 0.1), 7, 16)


def test_short_or_bad_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(7, 0.5)[:20], 7, 16)
    bad = tone(7, 0.5)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(bad, 7, 16)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(2, 0.5), 2, 16)
