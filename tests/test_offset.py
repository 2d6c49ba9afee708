import numpy as np
import pytest

from inis_dual import offset_post
from inis_dual.decisions import RecordError

PERIOD, FIRST, CYCLES = 31.25e-9, 5 * 31.25e-9 - 1e-9, 24


def record(drift, start=0.004, glitch=0.02):
    """x1 steps by drift each period, with a settling glitch in the first samples."""
    time = np.linspace(0, FIRST + CYCLES * PERIOD, 40001)
    cycles = np.floor((time - FIRST) / PERIOD + 0.5)
    x1 = start + drift * np.clip(cycles, 0, None)
    x1 += glitch * np.exp(-np.clip(time - FIRST, 0, None) / (PERIOD / 2)) * (time > FIRST - PERIOD)
    return time, x1


@pytest.mark.parametrize("drift", [-1.98e-3, 0.73e-3, 2e-5])
def test_slope_and_sign(drift):
    time, x1 = record(drift, glitch=0.0)
    slope, residual = offset_post.drift_per_cycle(time, x1, FIRST, PERIOD, CYCLES)
    assert slope == pytest.approx(drift, rel=1e-6, abs=1e-9)
    assert residual < 1e-9


def test_settling_samples_left_out():
    time, x1 = record(1e-4, glitch=0.05)
    slope, _ = offset_post.drift_per_cycle(time, x1, FIRST, PERIOD, CYCLES)
    # the glitch decays by exp(-2) a sample, so it weighs about 1e-5 V on the fit after four samples
    assert slope == pytest.approx(1e-4, rel=0.1)


def test_too_few_cycles():
    time, x1 = record(1e-3)
    with pytest.raises(RecordError):
        offset_post.drift_per_cycle(time, x1, FIRST, PERIOD, offset_post.SETTLE + offset_post.MIN_CYCLES)


def test_record_too_short():
    time, x1 = record(1e-3)
    keep = time < FIRST + (CYCLES - 2) * PERIOD
    with pytest.raises(RecordError):
        offset_post.drift_per_cycle(time[keep], x1[keep], FIRST, PERIOD, CYCLES)


def write_run(folder, time, x1, cycles=CYCLES):
    np.savetxt(folder / "offset.txt", np.column_stack([time, x1 / 2, time, -x1 / 2]))
    (folder / "record.txt").write_text(f"period {PERIOD}\nfirst_sample {FIRST}\ncycles {cycles}\nvdd 1.2\n")


def test_main_prints_input_referred(tmp_path, monkeypatch, capsys):
    time, x1 = record(-1.98e-3, glitch=0.0)
    write_run(tmp_path, time, x1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["input_mv"]) == pytest.approx(-3.96, abs=1e-3)
    assert float(figures["drift_mv_per_cycle"]) == pytest.approx(-1.98, abs=1e-4)


def test_main_fails_on_missing_waves(tmp_path, monkeypatch):
    (tmp_path / "record.txt").write_text(f"period {PERIOD}\nfirst_sample {FIRST}\ncycles {CYCLES}\nvdd 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main() == 1


def test_main_fails_on_garbled_record(tmp_path, monkeypatch):
    time, x1 = record(1e-3)
    write_run(tmp_path, time, x1)
    (tmp_path / "record.txt").write_text(f"period {PERIOD}\nfirst_sample soon\ncycles {CYCLES}\nvdd 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main() == 1
