import numpy as np
import pytest

from inis_dual import budget, loop, spectrum


def test_quantizer_levels():
    assert [loop.quantize(y) for y in (-0.9, -0.5, -0.1, 0.5, 0.51)] == [-1, -1, 0, 0, 1]


def test_ntf_zeros():
    assert np.allclose(loop.ntf_zeros(0.0), [1.0, 1.0])
    zeros = loop.ntf_zeros(loop.G_WIDE)
    assert np.allclose(np.abs(zeros), np.sqrt(1 + loop.G_WIDE))
    assert np.allclose(np.abs(np.angle(zeros)), np.arctan(np.sqrt(loop.G_WIDE)))


def test_dc_input_tracks():
    for u in (-0.25, 0.0, 0.25):
        v = loop.run(np.full(128, u), g=loop.G_WIDE)
        assert abs(v.mean() - u) < 0.0078


def test_ideal_figures_at_named_tones():
    figures = budget.ideal_figures(loop, spectrum)
    assert figures["ideal_narrow_sndr_db"] == pytest.approx(77.9, abs=0.3)
    assert figures["ideal_wide_peak_sndr_db"] == pytest.approx(53.6, abs=0.3)
    assert figures["ideal_wide_peak_no_resonator_db"] == pytest.approx(49.5, abs=0.3)
    assert figures["ideal_wide_peak_sndr_db"] - figures["ideal_wide_peak_no_resonator_db"] > 3


def test_bad_input_fails():
    with pytest.raises(ValueError):
        loop.run([])
    with pytest.raises(ValueError):
        loop.run([0.1, float("nan")])
    with pytest.raises(ValueError):
        loop.coherent_tone(512, 20e6, 32e6, -6)
