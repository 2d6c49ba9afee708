import numpy as np
import pytest

from inis_dual import agreement_post, decisions, loop, sine_post

PERIOD = 31.25e-9
FIRST = 0.25 * PERIOD + PERIOD
VDD = 1.2


def write_record(folder, v, first=FIRST, extra=None, cycles=None):
    """Waveforms as a latch would give them: decision n settles 0.4 periods before its instant."""
    v = np.asarray(v)
    code_a = (v == 1).astype(float)
    code_b = (v >= 0).astype(float)
    times, level_a, level_b = [0.0], [0.0], [0.0]
    for index, (a, b) in enumerate(zip(code_a, code_b)):
        edge = first + index * PERIOD - 0.4 * PERIOD
        times += [edge, edge + 50e-12]
        level_a += [level_a[-1], a * VDD]
        level_b += [level_b[-1], b * VDD]
    times.append(first + len(v) * PERIOD)
    level_a.append(level_a[-1])
    level_b.append(level_b[-1])
    with open(folder / "decisions.txt", "w") as handle:
        for t, a, b in zip(times, level_a, level_b):
            handle.write(f" {t:.9e} {a:.6e} {t:.9e} {b:.6e}\n")
    lines = [f"period {PERIOD}", f"first_sample {first}",
             f"cycles {len(v) if cycles is None else cycles}", f"vdd {VDD}"]
    lines += [f"{key} {value}" for key, value in (extra or {}).items()]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")


def test_codes_read_back_exactly(tmp_path):
    v = np.array([-1, 0, 1, 1, 0, -1, 0, 1] * 4)
    write_record(tmp_path, v)
    read, _ = decisions.load(tmp_path)
    assert np.array_equal(read, v)


def test_early_instant_reads_previous_decision(tmp_path):
    # half a period early lands before the latch update: every code shifts by one
    v = np.array([-1, 0, 1, 1, 0, -1, 0, 1] * 4)
    write_record(tmp_path, v, first=FIRST)
    meta = decisions.read_meta(tmp_path / "record.txt")
    meta["first_sample"] -= 0.5 * PERIOD
    time, qa, qb = decisions.read_waves(tmp_path / "decisions.txt")
    code_a, code_b = decisions.sample_codes(time, qa, qb, meta)
    shifted = decisions.codes_to_output(code_a, code_b)
    assert np.array_equal(shifted[1:], v[:-1])


def test_impossible_code_fails():
    with pytest.raises(decisions.RecordError):
        decisions.codes_to_output([0, 1], [0, 0])


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(decisions.RecordError):
        decisions.load(tmp_path)
    write_record(tmp_path, [0, 1, 0, -1])
    (tmp_path / "record.txt").write_text("period 3.125e-8\nfirst_sample oops\ncycles 4\nvdd 1.2\n")
    with pytest.raises(decisions.RecordError):
        decisions.load(tmp_path)
    (tmp_path / "record.txt").write_text("period 3.125e-8\ncycles 4\nvdd 1.2\n")
    with pytest.raises(decisions.RecordError):
        decisions.load(tmp_path)
    (tmp_path / "decisions.txt").write_text("garbage line\n")
    with pytest.raises(decisions.RecordError):
        decisions.read_waves(tmp_path / "decisions.txt")


def test_record_shorter_than_its_cycles_fails(tmp_path):
    write_record(tmp_path, [0, 1, 0, -1], cycles=10)
    with pytest.raises(decisions.RecordError):
        decisions.load(tmp_path)


def test_mid_rail_level_fails(tmp_path):
    write_record(tmp_path, [0, 1, 0, -1])
    meta = decisions.read_meta(tmp_path / "record.txt")
    time = np.array([0.0, 1e-6])
    half = np.full(2, VDD / 2)
    with pytest.raises(decisions.RecordError):
        decisions.sample_codes(time, half, half, meta)


def test_sine_figure_of_an_ideal_loop(tmp_path):
    u, tone_bin = loop.coherent_tone(512, 7 / 512 * 32e6, 32e6, -6.0)
    assert tone_bin == 7
    v = loop.run(u)
    write_record(tmp_path, v)
    read, _ = decisions.load(tmp_path)
    sndr = sine_post.sndr_from_record(read)
    assert 40.0 < sndr < 70.0
    with pytest.raises(decisions.RecordError):
        sine_post.sndr_from_record(read[:511])


def test_tracking_error_known_answer():
    v = np.array([1, 0, 0, 0] * 32)
    assert agreement_post.tracking_error_pct(v, 0.25) == pytest.approx(0.0)
    assert agreement_post.tracking_error_pct(v, 0.0) == pytest.approx(25.0)
    assert agreement_post.tracking_error_pct(v, 0.5) == pytest.approx(25.0)
    assert agreement_post.tracking_error_pct(-v, -0.2) == pytest.approx(5.0)


def test_tracking_error_bad_input_fails():
    with pytest.raises(decisions.RecordError):
        agreement_post.tracking_error_pct(np.zeros(100), 0.0)
    with pytest.raises(decisions.RecordError):
        agreement_post.tracking_error_pct(np.zeros(128), 3.0)
