import math

import pytest

from inis_dual import budget


def test_dynamic_range_known_answers():
    assert budget.dynamic_range_db(2, 2, 64) == pytest.approx(85.19, abs=0.01)
    assert budget.dynamic_range_db(2, 2, 16) == pytest.approx(55.09, abs=0.01)


def test_dynamic_range_catches_factor_of_two_in_osr():
    # OSR^5 doubles to 32 times: 15.05 dB
    step = budget.dynamic_range_db(2, 2, 128) - budget.dynamic_range_db(2, 2, 64)
    assert step == pytest.approx(50 * math.log10(2), abs=0.01)


def test_thermal_noise_single_capacitor():
    # 4kT/C at 300 K, 1 pF, OSR 1
    expected = 4 * 1.380649e-23 * 300.0 / 1e-12
    assert budget.thermal_noise_v2([1e-12], 1, 300.0 - 273.15) == pytest.approx(expected, rel=1e-9)


def test_thermal_noise_second_stage_is_shaped():
    first = budget.thermal_noise_v2([1.5e-12], 64, 125.0)
    both = budget.thermal_noise_v2([1.5e-12, 0.3e-12], 64, 125.0)
    # second term: pi^2 / (3 * 0.3 pF * 64^3) against 1 / (1.5 pF * 64)
    ratio = (math.pi ** 2 / (3 * 0.3e-12 * 64 ** 3)) / (1 / (1.5e-12 * 64))
    assert both / first == pytest.approx(1 + ratio, rel=1e-9)


def test_settling_time_known_answer():
    assert budget.settling_time(1e-9, math.exp(-5), 0.3, 150e6) == pytest.approx(7e-9, rel=1e-9)


def test_gbw_for_settling_round_trip():
    gbw = budget.gbw_for_settling(12.5e-9, 0.005, 0.6, 0.44, 150e6)
    tau = 1 / (2 * math.pi * 0.6 * gbw)
    assert budget.settling_time(tau, 0.005, 0.44, 150e6) == pytest.approx(12.5e-9, rel=1e-9)


def test_virtual_ground_kick_known_answer():
    # 0.5 V on 1 pF against 1 pF: half the step with nothing else on the node
    kick, wrong_way = budget.virtual_ground_kick(0.5, 1e-12, 2e-12, 2e-12, 0.0)
    assert kick == pytest.approx(0.25)
    assert wrong_way == pytest.approx(0.125)


def test_derived_design_point():
    figures = budget.derive()
    assert figures["cs1_min_f"] <= budget.CS1
    assert figures["thermal_narrow_v2"] == pytest.approx(3.45e-10, rel=0.01)
    assert 170 < figures["ota1_gbw_mhz"] < 200
    assert figures["ota1_gain_db"] == pytest.approx(60.56, abs=0.01)
    assert figures["ota1_tail_ua"] < 1200


@pytest.mark.parametrize("args", [("2", 2, 64), (2, 2, 0), (2, 2, float("nan")), (2, None, 64)])
def test_garbled_input_fails(args):
    with pytest.raises((TypeError, ValueError)):
        budget.dynamic_range_db(*args)


def test_missing_capacitor_fails():
    with pytest.raises(ValueError):
        budget.thermal_noise_v2([], 64, 27.0)
    with pytest.raises(ValueError):
        budget.settling_time(1e-9, 1.5, 0.3, 150e6)


def test_mode_power_known_answers():
    # all of it scaled: the narrow mode at 2/5, the wider mode twice the wide mode
    assert budget.mode_power_mw(1.0, 0.4, 2.0) == pytest.approx(2.0)
    # 0.1 mW fixed and 0.9 scaled
    assert budget.mode_power_mw(1.0, 0.46, 2.0) == pytest.approx(1.9)
    assert budget.mode_power_mw(1.0, 0.46, 0.4) == pytest.approx(0.46)


def test_mode_power_bad_input_fails():
    with pytest.raises(ValueError):
        budget.mode_power_mw(0.4, 1.0, 2.0)   # modes swapped
    with pytest.raises(ValueError):
        budget.mode_power_mw(1.0, 0.2, 2.0)   # narrow below its scaled share
    with pytest.raises((TypeError, ValueError)):
        budget.mode_power_mw(1.0, None, 2.0)


def test_wider_design_point():
    figures = budget.derive()
    # 0.4 Ts at 64 MHz less the 1 ns decision delay, and the GBW and slew 2.19 times the wide mode's
    assert figures["wider_window_ns"] == pytest.approx(5.25)
    assert figures["wider_ota1_scale"] == pytest.approx(11.5 / 5.25, rel=1e-6)
    assert figures["wider_ota1_slew_v_per_us"] / figures["ota1_slew_v_per_us"] == pytest.approx(11.5 / 5.25)
    assert 4.0 < figures["wider_power_mw"] < budget.WIDER_POWER_LIMIT_MW
    assert figures["wider_integrator1_ratio"] < 2.24
