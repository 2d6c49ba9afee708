import json
import math
import os

import numpy as np
import pytest

from inis_dual import loop, model

# The parameter files in tests/cases are set by hand from the architecture's plan (capacitors,
# OTA budgets, offset budget at one sigma), not taken from a simulation.
CASES = os.path.join(os.path.dirname(__file__), "cases")
SHORT = 32768


def case(mode):
    with open(os.path.join(CASES, f"model_params_{mode}.json")) as handle:
        return json.load(handle)


def nominal(mode, **changes):
    """Case values with the capacitors at their exact plan ratios."""
    values = case(mode)
    values.update(cs1_a=0.75e-12, cs1_b=0.75e-12, cs1_half_ratio_mean=1.0, cg=3e-12 * loop.G_WIDE / loop.B2)
    for side in ("a", "b"):
        values.update({f"c1_{side}": 200e-15, f"c2_{side}": 50e-15 * 10 / 3, f"cth_{side}": 25e-15})
    values.update(changes)
    return values


def ideal(mode, **changes):
    return model.load_params(nominal(mode, **changes)).only()


def ratios_only(mode, **changes):
    return model.load_params(nominal(mode, **changes)).only("ratios")


# ideal loop

@pytest.mark.parametrize("mode, g", [("wide", loop.G_WIDE), ("narrow", loop.G_NARROW)])
def test_ideal_model_equals_loop(mode, g):
    u, _ = loop.coherent_tone(SHORT, 20e3 if mode == "narrow" else 200e3, model.MODES[mode]["clock_hz"], -2.5)
    v = model.simulate(ideal(mode), u, seed=5)
    assert np.array_equal(v, loop.run(u, g=g))


def test_ideal_rows_equal_single_runs():
    levels = [loop.coherent_tone(4096, 200e3, 32e6, level)[0] for level in (-6.0, -1.0)]
    both = model.simulate(ideal("wide"), np.array(levels), seed=1)
    assert both.shape == (2, 4096)
    for row, u in zip(both, levels):
        assert np.array_equal(row, loop.run(u, g=loop.G_WIDE))


def test_ideal_figures():
    # the ideal loop's own figures at 32,768 cycles (tests/test_loop.py)
    wide, level = model.wide_peak_sndr_db(ideal("wide"), seeds=[1], cycles=SHORT)
    assert wide == pytest.approx(53.6, abs=0.3)
    assert -3.0 <= level <= -2.0
    narrow, _ = model.narrow_sndr_db(ideal("narrow"), seeds=[1], cycles=SHORT)
    assert narrow == pytest.approx(77.9, abs=0.3)


def test_resonator_sign():
    with_resonator, _ = model.wide_peak_sndr_db(ratios_only("wide"), seeds=[1], cycles=SHORT)
    without, _ = model.wide_peak_sndr_db(ratios_only("wide", cg=0.0), seeds=[1], cycles=SHORT)
    assert without == pytest.approx(49.5, abs=0.3)
    assert with_resonator - without > 3.0


# DC tracking, 128 decisions from reset

@pytest.mark.parametrize("mode", ["wide", "narrow"])
@pytest.mark.parametrize("dc", [-0.25, 0.0, 0.25])
def test_mean_code_tracks_dc(mode, dc):
    assert abs(model.mean_code(model.load_params(case(mode)), dc) - dc) < 0.0078
    assert abs(model.mean_code(ideal(mode), dc) - dc) < 0.0078


# comparators

@pytest.mark.parametrize("offset_a, first", [(0.1, 0), (-0.1, 1)])
def test_offset_a_sign(offset_a, first):
    # y = u at reset, so 0.55 is above 0.5 - 0.1 and below 0.5 + 0.1
    params = model.load_params(nominal("wide", offset_a=offset_a)).only("offset")
    assert model.simulate(params, [0.55, 0.0], seed=1)[0] == first


@pytest.mark.parametrize("offset_b, first", [(0.1, -1), (-0.1, 0)])
def test_offset_b_sign(offset_b, first):
    params = model.load_params(nominal("wide", offset_b=offset_b)).only("offset")
    assert model.simulate(params, [-0.55, 0.0], seed=1)[0] == first


def test_threshold_from_the_offset_alone():
    # The offset bench sees a wrong Cth as offset_a; Cth itself moves no threshold
    assert model.simulate(ratios_only("wide", cth_a=50e-15), [0.6], seed=1)[0] == 1
    moved = model.load_params(nominal("wide", offset_a=0.2)).only("offset")
    assert model.simulate(moved, [0.6], seed=1)[0] == 0


@pytest.mark.parametrize("change, below", [({"c1_a": 400e-15, "c1_b": 400e-15}, 6.0), ({"cg": 128e-15}, 3.0)])
def test_capacitor_doubled_moves_the_wide_peak(change, below):
    # C1 doubled puts x1 at twice its weight in y; Cg doubled moves the NTF zeros out of place
    doubled, _ = model.wide_peak_sndr_db(ratios_only("wide", **change), seeds=[1], cycles=SHORT)
    assert doubled < 53.6 - below


def test_feedforward_attenuation_does_not_move_decisions():
    u, _ = loop.coherent_tone(4096, 200e3, 32e6, -3.0)
    loaded = model.simulate(ratios_only("wide", csum_a=2e-12, csum_b=2e-12), u, seed=1)
    assert np.array_equal(loaded, model.simulate(ratios_only("wide"), u, seed=1))


# first integrator

def test_half_b_halved():
    # at v = 0 the halves take +1 and -1, so a short half B leaves charge on every zero decision
    params = model.load_params(nominal("narrow", cs1_b=0.375e-12)).only("ratios", "half_mismatch")
    halved, _ = model.narrow_sndr_db(params, seeds=[1], cycles=SHORT)
    assert halved < 77.9 - 10.0


def test_each_half_follows_its_own_comparator():
    # u = 0 from reset: A decides 0 (half A at -1) and B decides 1 (half B at +1), so x1 takes
    # (Cs_A - Cs_B) / (a1 Ci1) = 1/3 and the next y is 2/3, above comparator A's threshold
    params = model.load_params(nominal("wide", cs1_a=1.0e-12, cs1_b=0.5e-12)).only("ratios", "half_mismatch")
    assert list(model.simulate(params, [0.0, 0.0], seed=1)) == [0, 1]
    swapped = model.load_params(nominal("wide", cs1_a=0.5e-12, cs1_b=1.0e-12)).only("ratios", "half_mismatch")
    assert list(model.simulate(swapped, [0.0, 0.0], seed=1)) == [0, -1]


def test_half_ratio_mean_acts_like_drawn_halves():
    drawn = model.load_params(nominal("narrow", cs1_a=0.7503e-12, cs1_b=0.7497e-12)).only("half_mismatch")
    mean = model.load_params(nominal("narrow", cs1_half_ratio_mean=0.7503 / 0.7497)).only("half_mismatch")
    first, second = model.coefficients(drawn), model.coefficients(mean)
    assert first.half_a / first.half_b == pytest.approx(second.half_a / second.half_b, rel=1e-12)
    assert first.half_a + first.half_b == pytest.approx(1.0, rel=1e-12)


def test_leak_known_answer():
    # 1/A = 0.01, Cp = 0, (Cp + Cs)/Ci = 0.5: from 0 with a unit charge, x = 1 / (1 + 0.015)
    leak = (0.01, 0.0, 1.0, 1.5, 1.0)
    assert model._leaky(np.array([0.0]), np.array([1.0]), leak)[0] == pytest.approx(1 / 1.015, rel=1e-12)
    assert model._leaky(np.array([1.0]), np.array([0.0]), leak)[0] == pytest.approx(1.01 / 1.015, rel=1e-12)


def test_gain_falls_to_swing_end():
    values = nominal("wide", ota1_gain=1000.0, ota1_gain_swing_end=250.0, cp1=0.0, cg=0.0)
    c = model.coefficients(model.load_params(values).only("leak"))
    inverse_mid, inverse_end, parasitic, loaded, swing = c.leak1
    assert (inverse_mid, inverse_end, parasitic, loaded) == pytest.approx((1e-3, 4e-3, 0.0, 0.5))
    # x1 = 1 is x1' = 0.5, the end of the swing
    assert swing == pytest.approx(1.0)


def test_ota1_gain_leak_is_caught():
    # the leak 0.5/A against the band edge pi/64 adds about 4 dB of noise at A = 10 and 9 dB at A = 5
    strong = model.load_params(nominal("narrow", ota1_gain=10.0, ota1_gain_swing_end=10.0)).only("leak")
    weak = model.load_params(nominal("narrow", ota1_gain=5.0, ota1_gain_swing_end=5.0)).only("leak")
    first, _ = model.narrow_sndr_db(strong, seeds=[1], cycles=SHORT)
    second, _ = model.narrow_sndr_db(weak, seeds=[1], cycles=SHORT)
    assert first < 77.9 - 2.5
    assert first - second > 3.0


def test_settling_known_answers():
    # window 4.6 tau leaves 1 %; slewing at 0.1 per tau for 5 tau covers 0.5 of 1
    linear = (np.array([math.log(100.0)]), np.array([10.0]), np.array([0.0]), np.array([10.0 * math.log(100.0)]),
              np.array([0.1]), np.zeros(1))
    assert model._settle(np.array([0.0]), np.array([1.0]), np.array([1.0]), linear)[0] == pytest.approx(0.99)
    assert model._settle(np.array([0.0]), np.array([-1.0]), np.array([-1.0]), linear)[0] == pytest.approx(-0.99)
    slewing = (np.array([5.0]), np.array([0.1]), np.array([0.0]), np.array([0.5]), np.array([10.0]), np.zeros(1))
    assert model._settle(np.array([0.0]), np.array([1.0]), np.array([1.0]), slewing)[0] == pytest.approx(0.5)


def test_settling_coefficients():
    # wide case: window 15.625 - 2 ns, tau 1/(2 pi 120 MHz); slew 300 V/us over Vref a1 = 0.25 V per unit of x1
    window, slew_tau, kick = model.coefficients(model.load_params(case("wide")).only("settling")).settle1
    tau = 1 / (2 * math.pi * 120e6)
    assert window == pytest.approx(13.625e-9 / tau, rel=1e-9)
    assert slew_tau == pytest.approx(3e8 / 0.25 * tau, rel=1e-9)
    # Ci1 over Cs1 + Cp1 + Cg + Ci1 in series with the load, times Ci1 over Ci1 plus the load
    load = model.OTA1_LOAD
    node = 1.5e-12 + 0.1e-12 + 64e-15 + 3e-12 * load / (3e-12 + load)
    assert kick == pytest.approx(3e-12 / node * 3e-12 / (3e-12 + load), rel=1e-9)


def test_kick_adds_to_travel():
    # a kick of half the charge starts the output 0.5 the wrong way, so 1.5 is left to settle
    kicked = (np.array([math.log(100.0)]), np.array([10.0]), np.array([0.5]), np.array([10.0 * math.log(100.0)]),
              np.array([0.1]), np.zeros(1))
    assert model._settle(np.array([0.0]), np.array([1.0]), np.array([1.0]), kicked)[0] == pytest.approx(0.985)


# noise

def test_ktc_sigma():
    c = model.coefficients(model.load_params(nominal("narrow", temp_c=125.0)).only("ktc"))
    kt = 1.380649e-23 * 398.15
    # Cs1 1.5 pF against a1 Ci1 = 1.5 pF at Vref = 0.5 V, both phases and both sides
    assert c.noise[2] == pytest.approx(math.sqrt(4 * kt * 1.5e-12) / (1.5e-12 * 0.5), rel=1e-9)
    assert c.noise[3] == pytest.approx(math.sqrt(4 * kt * 0.3e-12) / (0.5 * 0.6 * 0.5e-12 * 0.5), rel=1e-9)
    # feedforward sum of 50 + 200 + 166.7 + 25 + 320 fF, referred to y through Cu = 50 fF
    total = (50 + 200 + 500 / 3 + 25 + 320) * 1e-15
    assert c.noise[0] == pytest.approx(math.sqrt(4 * kt * total) / (50e-15 * 0.5), rel=1e-9)


def test_ota_noise_known_answer():
    # white noise at the input: SNDR = (A^2 / 2) / (sigma^2 251 / 16384) with sigma^2 in Vref^2
    v2 = 4e-5
    params = model.load_params(nominal("narrow", ota1_noise_v2=v2)).only("ota_noise")
    figure, _ = model.narrow_sndr_db(params, seeds=[1], cycles=SHORT)
    expected = 10 * math.log10(10 ** (-3 / 10) / 2 / (v2 / 0.25 * 251 / 16384))
    assert figure == pytest.approx(expected, abs=0.5)


def test_seed_fixes_the_noise():
    params = model.load_params(case("narrow"))
    u, _ = loop.coherent_tone(2048, 20e3, 12.8e6, -3.0)
    assert np.array_equal(model.simulate(params, u, 7), model.simulate(params, u, 7))
    assert not np.array_equal(model.simulate(params, u, 7), model.simulate(params, u, 8))


# worst over seeds

def test_worst_over_seeds_either_order():
    assert model.worst_over_seeds([50.1, 49.3, 51.0], [1, 2, 3]) == (49.3, 2)
    assert model.worst_over_seeds([51.0, 49.3, 50.1], [3, 2, 1]) == (49.3, 2)
    assert model.worst_over_seeds([49.3, 50.1], [2, 1]) == (49.3, 2)
    assert model.worst_over_seeds([50.1, 49.3], [1, 2]) == (49.3, 2)


def test_worst_seed_of_the_model():
    params = model.load_params(case("narrow"))
    figures, _ = model.seed_figures(params, [1, 2, 3], cycles=8192)
    assert len(set(np.round(figures, 6))) == 3
    forward, _ = model.narrow_sndr_db(params, seeds=[1, 2, 3], cycles=8192)
    backward, _ = model.narrow_sndr_db(params, seeds=[3, 2, 1], cycles=8192)
    assert forward == backward == pytest.approx(figures.min())


def test_worst_over_seeds_bad_input():
    with pytest.raises(ValueError):
        model.worst_over_seeds([], [])
    with pytest.raises(ValueError):
        model.worst_over_seeds([50.0, math.nan], [1, 2])
    with pytest.raises(ValueError):
        model.worst_over_seeds([50.0], [1, 2])


# parameters

def test_case_files_load():
    for mode in ("wide", "narrow"):
        params = model.load_params(os.path.join(CASES, f"model_params_{mode}.json"))
        assert params.mode == mode
        assert params.terms == frozenset(model.TERMS)


@pytest.mark.parametrize("change", [
    {"ci1": None},
    {"spare_cap": 1e-12},
    {"ota1_gain": math.nan},
    {"ota1_gain": math.inf},
    {"ota1_gain": "60 dB"},
    {"ota1_gain": True},
    {"offset_a": 0.3},
    {"cs1_a": -0.75e-12},
    {"mode": "medium"},
    {"clock_hz": 12.8e6},
    {"dead_time_s": 20e-9},
])
def test_bad_parameter_fails(change):
    values = case("wide")
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(ValueError):
        model.load_params(values)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "params.json"
    garbled.write_text('{"mode": "wide", "clock_hz": 32e6,')
    with pytest.raises(ValueError):
        model.load_params(str(garbled))
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ValueError):
        model.load_params(str(listed))
    with pytest.raises(ValueError):
        model.load_params(str(tmp_path / "missing.json"))


def test_unknown_term_fails():
    with pytest.raises(ValueError):
        model.load_params(case("wide")).without("jitter")


def test_bad_input_fails():
    params = model.load_params(case("wide"))
    with pytest.raises(ValueError):
        model.simulate(params, [], seed=1)
    with pytest.raises(ValueError):
        model.simulate(params, [0.1, math.nan], seed=1)
    with pytest.raises(ValueError):
        model.wide_peak_sndr_db(model.load_params(case("narrow")), seeds=[1], cycles=4096)
    with pytest.raises(ValueError):
        model.narrow_sndr_db(model.load_params(case("narrow")), seeds=[], cycles=4096)


def test_command_line(capsys, tmp_path):
    path = os.path.join(CASES, "model_params_narrow.json")
    assert model.main([path, "--seeds", "2", "--cycles", "8192"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert math.isfinite(float(lines["narrow_sndr_db"]))
    assert float(lines["narrow_level_dbfs"]) == -3.0
    assert float(lines["ota1_noise_v2"]) == pytest.approx(7.3e-9)
    garbled = tmp_path / "params.json"
    garbled.write_text("mode = wide")
    assert model.main([str(garbled)]) == 1


# wider mode

def wider(**changes):
    """The wide case moved to the wider mode's clock."""
    values = nominal("wide", clock_hz=64e6, **changes)
    values["mode"] = "wider"
    return values


def test_ideal_wider_equals_the_wide_loop():
    u, _ = loop.coherent_tone(SHORT, 400e3, 64e6, -2.5)
    v = model.simulate(model.load_params(wider()).only(), u, seed=5)
    assert np.array_equal(v, loop.run(u, g=loop.G_WIDE))
    figure, _ = model.wider_peak_sndr_db(model.load_params(wider()).only(), seeds=[1], cycles=SHORT)
    wide, _ = model.wide_peak_sndr_db(ideal("wide"), seeds=[1], cycles=SHORT)
    assert figure == pytest.approx(wide, abs=1e-9)


def test_wider_keeps_the_resonator():
    with_cg, _ = model.wider_peak_sndr_db(model.load_params(wider()).only("ratios"), seeds=[1], cycles=SHORT)
    without, _ = model.wider_peak_sndr_db(model.load_params(wider(cg=0.0)).only("ratios"), seeds=[1], cycles=SHORT)
    assert with_cg - without > 3.0


def test_wider_settling_window_is_half_the_wide_one():
    window, _, _ = model.coefficients(model.load_params(wider()).only("settling")).settle1
    tau = 1 / (2 * math.pi * 120e6)
    assert window == pytest.approx((7.8125e-9 - 2e-9) / tau, rel=1e-9)


def test_wider_needs_its_own_clock_and_parameters():
    with pytest.raises(ValueError):
        model.load_params({**nominal("wide"), "mode": "wider"})
    with pytest.raises(ValueError):
        model.wider_peak_sndr_db(model.load_params(case("wide")), seeds=[1], cycles=4096)
    with pytest.raises(ValueError):
        model.wide_peak_sndr_db(model.load_params(wider()), seeds=[1], cycles=4096)
