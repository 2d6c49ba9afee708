import numpy as np
import pytest

from inis_dual import datasheet


def tone(amplitude, cycles=4096, tone_bin=37):
    return amplitude * np.sin(2.0 * np.pi * tone_bin * np.arange(cycles) / cycles)


@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.02)])
def test_full_scale_sine_reads_zero_dbfs(amplitude, expected):
    psd = datasheet.psd_dbfs(tone(amplitude))
    assert np.argmax(psd) == 37
    assert psd[37] == pytest.approx(expected, abs=0.01)


def test_short_record_fails():
    with pytest.raises(ValueError):
        datasheet.psd_dbfs(np.ones(10))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.load_mode_params(str(tmp_path), "wide")


def test_main_fails_without_runs(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), str(tmp_path), str(tmp_path)]) == 1
