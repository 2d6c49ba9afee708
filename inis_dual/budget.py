"""Noise, capacitor and OTA budget of inis-dual.

Run as `python3 -m inis_dual.budget` to print the budget and the ideal loop figures.
"""

import math
import sys

BOLTZMANN = 1.380649e-23


def dynamic_range_db(order, levels_minus_one, osr):
    """DR = 1.5 (2L+1) M^2 OSR^(2L+1) / pi^(2L), in dB."""
    _check_positive(order=order, levels_minus_one=levels_minus_one, osr=osr)
    ratio = (1.5 * (2 * order + 1) * levels_minus_one ** 2 * osr ** (2 * order + 1)
             / math.pi ** (2 * order))
    return 10.0 * math.log10(ratio)


def thermal_noise_v2(sampling_caps, osr, temp_c):
    """Shaped kT/C sum, sum over i of 4kT pi^(2(i-1)) / ((2i-1) Cs_i OSR^(2i-1)), in V^2."""
    _check_positive(osr=osr)
    if not sampling_caps:
        raise ValueError("no sampling capacitor given")
    kt4 = 4.0 * BOLTZMANN * (temp_c + 273.15)
    total = 0.0
    for i, cap in enumerate(sampling_caps, start=1):
        _check_positive(cap=cap)
        total += kt4 * math.pi ** (2 * (i - 1)) / ((2 * i - 1) * cap * osr ** (2 * i - 1))
    return total


def settling_time(tau, error, v_final, slew):
    """Linear settling plus slewing, tau ln(1/eps) + V_final / SR."""
    _check_positive(tau=tau, v_final=v_final, slew=slew)
    if not 0.0 < error < 1.0:
        raise ValueError("error must lie between 0 and 1")
    return tau * math.log(1.0 / error) + v_final / slew


def gbw_for_settling(window, error, beta, v_final, slew):
    """Least GBW (Hz) that settles to error within window after slewing V_final at SR."""
    _check_positive(window=window, beta=beta)
    linear = window - v_final / slew
    if linear <= 0.0:
        raise ValueError("slewing alone takes the whole window")
    return math.log(1.0 / error) / (2.0 * math.pi * beta * linear)


def virtual_ground_kick(step, cs, ci, load, parasitic):
    """Step at the virtual ground when a DAC step lands on Cs before the OTA responds.

    The output node is held only by its load, so Ci reaches ground in series with it.
    Returns (kick at the virtual ground, wrong-way move of the output).
    """
    _check_positive(step=step, cs=cs, ci=ci, load=load)
    ci_series = ci * load / (ci + load)
    kick = step * cs / (cs + parasitic + ci_series)
    return kick, kick * ci / (ci + load)


def integrator_gain_db(osr, beta, margin):
    """Least OTA gain that keeps the integrator leak, about 1/(A beta), at margin below 1/OSR."""
    _check_positive(osr=osr, beta=beta, margin=margin)
    return 20.0 * math.log10(margin * osr / beta)


def mode_power_mw(wide_mw, narrow_mw, scale, narrow_scale=0.4):
    """Power at a bias and clock scale of the wide mode's, from the two measured modes.

    Every block splits into a part that scales with the bias current and the clock (both 2/5 of
    the wide mode's in the narrow mode) and a fixed part:
        P(s) = P_fixed + s P_scaled,  P_scaled = (P_wide - P_narrow) / (1 - narrow_scale)
    """
    _check_positive(wide_mw=wide_mw, narrow_mw=narrow_mw, scale=scale, narrow_scale=narrow_scale)
    if narrow_scale >= 1.0:
        raise ValueError("the narrow mode must run below the wide mode's scale")
    scaled = (wide_mw - narrow_mw) / (1.0 - narrow_scale)
    fixed = wide_mw - scaled
    # a fixed part a little below zero is the rounding of two printed figures
    if fixed < -0.01 * wide_mw or scaled < 0:
        raise ValueError(f"{wide_mw} and {narrow_mw} mW do not split into fixed and scaled parts")
    return fixed + scale * scaled


def _check_positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TypeError(f"{name} must be a number")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and positive")


# Design point
VREF = 0.5                  # V, differential full scale
CLOCK_WIDE = 32e6
CLOCK_NARROW = 12.8e6
CLOCK_WIDER = 64e6
WIDER_SCALE = 2.0           # bias and clock of the wider mode against the wide mode's
OSR_WIDE = 16
OSR_NARROW = 64
TEMP_HOT = 125.0
CAP_WCS = 1.1               # cap_cmim worst case against typical

QUANT_NOISE_NARROW = 8.0e-10    # V^2, ideal loop at -3 dBFS in the narrow mode
OTA_NOISE_FACTOR = 1.5          # OTA noise on top of switch kT/C, estimate
OTHER_ERRORS_MARGIN = 2.0       # room left for half mismatch and leakage
NARROW_STRETCH_DB = 76.0

CS1 = 1.5e-12
CI1 = 3.0e-12
CS2 = 0.3e-12
CI2 = 0.5e-12
LOAD1 = 1.5e-12             # OTA1 load in phi2, typical
PARASITIC1 = 0.1e-12        # OTA1 input and switch capacitance
BETA1 = 0.6
BETA2 = 0.59
SETTLING_ERROR = 0.005      # first integrator, at 0.4 Ts
DECISION_DELAY = 1.0e-9     # comparator to DAC connection, slow_cold
SLEW_SHARE = 0.25           # share of the window given to slewing
X1_STEP = 0.25              # V a side, x1' from -0.5 to +0.5
DAC_STEP = 0.5              # V a side, input at +FS and DAC at -1
LEAK_MARGIN = 10.0          # integrator leak an order below 1/OSR
WIDER_POWER_LIMIT_MW = 4.5

# Supply power by block at tt, wide and narrow mode, mW (bench power_blocks, redrawn integrator1
# extracted, other blocks schematic, 2026-12-21, commit afc2921)
POWER_BY_BLOCK_MW = {
    "integrator1": (1.549, 0.655),
    "integrator2": (0.298, 0.126),
    "quantizer": (0.159, 0.072),
    "clock_gen": (0.103, 0.041),
    "bias_gen": (0.057, 0.024),
}


def narrow_signal_power(dbfs=-3.0):
    amplitude = VREF * 10.0 ** (dbfs / 20.0)
    return amplitude ** 2 / 2.0


def derive():
    """Cs1, OTA1 and OTA2 figures from the noise and settling budget."""
    result = {}
    result["dr_narrow_db"] = dynamic_range_db(2, 2, OSR_NARROW)
    result["dr_wide_db"] = dynamic_range_db(2, 2, OSR_WIDE)

    # Cs1 from the thermal share of the narrow stretch figure at 125 C
    allowed = narrow_signal_power() / 10.0 ** (NARROW_STRETCH_DB / 10.0) - QUANT_NOISE_NARROW
    thermal_allowed = allowed / (OTA_NOISE_FACTOR * OTHER_ERRORS_MARGIN)
    kt4 = 4.0 * BOLTZMANN * (TEMP_HOT + 273.15)
    result["cs1_min_f"] = kt4 / (OSR_NARROW * thermal_allowed)
    result["cs1_f"] = CS1
    thermal = thermal_noise_v2([CS1, CS2], OSR_NARROW, TEMP_HOT) * OTA_NOISE_FACTOR
    result["thermal_narrow_v2"] = thermal
    result["narrow_predicted_db"] = 10.0 * math.log10(
        narrow_signal_power() / (QUANT_NOISE_NARROW + thermal))

    # OTA1 in the wide mode, caps at wcs
    kick, wrong_way = virtual_ground_kick(DAC_STEP, CS1 * CAP_WCS, CI1 * CAP_WCS,
                                          LOAD1 * CAP_WCS, PARASITIC1)
    travel = X1_STEP + wrong_way
    window = 0.4 / CLOCK_WIDE - DECISION_DELAY
    slew = travel / (SLEW_SHARE * window)
    result["kick_v"] = kick
    result["ota1_travel_v"] = travel
    result["ota1_slew_v_per_us"] = slew / 1e6
    result["ota1_gbw_mhz"] = gbw_for_settling(window, SETTLING_ERROR, BETA1, travel, slew) \
        * CAP_WCS / 1e6
    result["ota1_tail_ua"] = 2.0 * slew * (LOAD1 + CI1 * (1.0 - BETA1)) * CAP_WCS / 1e-6
    result["ota1_gain_db"] = integrator_gain_db(OSR_NARROW, BETA1, LEAK_MARGIN)

    # OTA2: 1 % within the same window, its errors shaped by the first integrator
    result["ota2_gbw_mhz"] = math.log(1.0 / 0.01) / (2.0 * math.pi * BETA2 * window) \
        * CAP_WCS / 1e6
    result["ota2_gain_db"] = integrator_gain_db(OSR_NARROW, BETA2, 1.0)

    # Wider mode: the same travel in 0.4 Ts at 64 MHz, with the decision delay unchanged
    window = 0.4 / CLOCK_WIDER - DECISION_DELAY
    slew = travel / (SLEW_SHARE * window)
    result["wider_window_ns"] = window / 1e-9
    result["wider_ota1_slew_v_per_us"] = slew / 1e6
    result["wider_ota1_gbw_mhz"] = gbw_for_settling(window, SETTLING_ERROR, BETA1, travel, slew) \
        * CAP_WCS / 1e6
    result["wider_ota1_tail_ua"] = 2.0 * slew * (LOAD1 + CI1 * (1.0 - BETA1)) * CAP_WCS / 1e-6
    result["wider_ota1_scale"] = result["wider_ota1_gbw_mhz"] / result["ota1_gbw_mhz"]
    result["wider_ota2_gbw_mhz"] = math.log(1.0 / 0.01) / (2.0 * math.pi * BETA2 * window) \
        * CAP_WCS / 1e6

    # Wider-mode power from the measured power by block
    total = 0.0
    for block, (wide_mw, narrow_mw) in POWER_BY_BLOCK_MW.items():
        power = mode_power_mw(wide_mw, narrow_mw, WIDER_SCALE)
        result[f"wider_{block}_mw"] = power
        total += power
    result["wider_power_mw"] = total
    result["wider_power_margin_mw"] = WIDER_POWER_LIMIT_MW - total
    result["wider_integrator1_ratio"] = result["wider_integrator1_mw"] / POWER_BY_BLOCK_MW["integrator1"][0]
    return result


def main(argv=None):
    from . import loop, spectrum

    figures = derive()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in ideal_figures(loop, spectrum).items():
        print(f"{name} = {value:.2f}")
    return 0


def ideal_figures(loop, spectrum, cycles=32768):
    """Ideal-loop SNDR at the named tones (coherent bin nearest BW/5, Hann)."""
    out = {}
    u, tone = loop.coherent_tone(cycles, 20e3, CLOCK_NARROW, -3.0)
    out["ideal_narrow_sndr_db"] = spectrum.sndr_db(loop.run(u, g=loop.G_NARROW), tone,
                                                    cycles // (2 * OSR_NARROW))
    for label, g in (("ideal_wide_peak_sndr_db", loop.G_WIDE),
                     ("ideal_wide_peak_no_resonator_db", 0.0)):
        best = -math.inf
        for step in range(23):
            u, tone = loop.coherent_tone(cycles, 200e3, CLOCK_WIDE, -12.0 + 0.5 * step)
            best = max(best, spectrum.sndr_db(loop.run(u, g=g), tone, cycles // (2 * OSR_WIDE)))
        out[label] = best
    return out


if __name__ == "__main__":
    sys.exit(main())
