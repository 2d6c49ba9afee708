import numpy as np
import pytest

from inis_dual import loop_gain
from inis_dual.decisions import RecordError

FREQ = np.logspace(4, 10, 121)
S = 2j * np.pi * FREQ


def network(gm, go=4e-6, co=1.5e-12, cf=3e-12, cs=1.5e-12, cin=0.3e-12, pole=None):
    """Integrator in phi2: OTA gm from the summing node to the output, Cf across it."""
    def solve(node, with_gm=True):
        result = []
        for s in S:
            gain = gm if pole is None else gm / (1 + s / (2 * np.pi * pole))
            y = np.array([[s * (cs + cin + cf) + 1e-9, -s * cf], [-s * cf, go + s * (co + cf)]], dtype=complex)
            if with_gm:
                y[1, 0] += gain
            current = np.zeros(2, dtype=complex)
            current[node] = 1
            result.append(np.linalg.solve(y, current))
        return np.array(result)

    out = solve(1)
    into = solve(0)
    measured = (out[:, 1], out[:, 0] / out[:, 1], into[:, 1] / into[:, 0], 1 / into[:, 0])
    reference = np.array([gm if pole is None else gm / (1 + s / (2 * np.pi * pole)) for s in S])
    return measured, reference * solve(1, with_gm=False)[:, 0]


def test_return_ratio_matches_direct_calculation():
    measured, expected = network(4e-3)
    assert np.allclose(loop_gain.return_ratio(*measured), expected, rtol=1e-9)


def test_ota_gain_known_answer():
    measured, _ = network(4e-3, go=4e-6)
    assert 20 * np.log10(loop_gain.ota_gain(*measured)) == pytest.approx(60.0, abs=0.01)
    measured, _ = network(4e-3, go=8e-6)
    assert 20 * np.log10(loop_gain.ota_gain(*measured)) == pytest.approx(53.98, abs=0.01)


def test_single_pole_margin_and_crossover():
    # beta = cf / (cf + cs + cin), crossover near gm beta / (2 pi (co + cf (1 - beta)))
    measured, _ = network(4e-3)
    frequency, margin = loop_gain.crossover(FREQ, loop_gain.return_ratio(*measured))
    beta = 3 / 4.8
    expected = 4e-3 * beta / (2 * np.pi * (1.5e-12 + 3e-12 * (1 - beta)))
    assert frequency == pytest.approx(expected, rel=0.03)
    assert margin == pytest.approx(90.0, abs=2.0)


def test_second_pole_lowers_margin():
    measured, _ = network(4e-3, pole=200e6)
    _, margin = loop_gain.crossover(FREQ, loop_gain.return_ratio(*measured))
    assert 35.0 < margin < 70.0


def test_loop_that_never_falls_through_one_fails():
    with pytest.raises(RecordError):
        loop_gain.crossover(FREQ, np.full(FREQ.size, 0.5 + 0j))
    with pytest.raises(RecordError):
        loop_gain.crossover(FREQ, np.full(FREQ.size, 5.0 + 0j))


def test_file_round_trip_and_garbled_file(tmp_path):
    dm, _ = network(4e-3)
    cm, _ = network(1e-3)
    # wrdata repeats the frequency before the real and imaginary part of every vector
    columns = []
    for wave in list(dm) + list(cm):
        columns += [FREQ, wave.real, wave.imag]
    data = np.column_stack(columns)
    np.savetxt(tmp_path / "loop.txt", data)
    freq, waves = loop_gain.read(tmp_path / "loop.txt")
    result = loop_gain.figures(freq, waves)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["phase_margin_deg"] == pytest.approx(90.0, abs=2.0)
    (tmp_path / "loop.txt").write_text("1 2 3\n")
    with pytest.raises(RecordError):
        loop_gain.read(tmp_path / "loop.txt")
    with pytest.raises(RecordError):
        loop_gain.read(tmp_path / "missing.txt")
