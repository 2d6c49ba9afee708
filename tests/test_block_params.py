import json
import math

import numpy as np
import pytest

from inis_dual import block_params as bp
from inis_dual.decisions import RecordError


@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=3\n.temp 27\n.param vdd=1.2\n.param vrefp=0.85\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return bp.Setup(str(tmp_path), str(header), str(netlist), 0.85, 0.35, 27.0)


# deck assembly

def test_compose_drops_cells_and_sets_parameters_last(setup):
    deck = ("title line\n.include $ROOT/blocks/bias_gen.spice\n.include $ROOT/blocks/integrator2.spice\n"
            ".param narrow=0\n.control\nrun\n.endc\n.end\n")
    text = bp.compose_deck(deck, setup, {"narrow": 1, "swing": -1})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {setup.header}"
    assert lines[2] == f".include {setup.netlist}"
    assert "blocks/bias_gen.spice" not in text and "blocks/integrator2.spice" not in text
    end = lines.index(".end")
    assert lines[end - 1] == ".param swing=-1.0"
    assert lines[end - 2] == ".param narrow=1.0"
    assert lines[end - 3] == ".param vrefp=0.85"
    assert lines.index(".param narrow=0") < lines.index(".param narrow=1.0")


def test_compose_inlines_other_includes(setup):
    deck = "title\n.include $ROOT/benches/supplies.spice\n.end\n"
    text = bp.compose_deck(deck, setup, {})
    assert "vrefp_source vrefp_s 0 {vrefp}" in text
    assert "$ROOT" not in text


def test_compose_keeps_a_block_that_is_not_a_cell(setup):
    deck = "title\n.include $ROOT/blocks/dsm_core.spice\n.end\n"
    assert ".subckt dsm_core" in bp.compose_deck(deck, setup, {})


def test_compose_fails_without_end_or_with_a_missing_include(setup):
    with pytest.raises(bp.SimulationError):
        bp.compose_deck("title\nr1 a 0 1\n", setup, {})
    with pytest.raises(bp.SimulationError):
        bp.compose_deck("title\n.include $ROOT/benches/nothing_here.spice\n.end\n", setup, {})
    with pytest.raises(bp.SimulationError):
        bp.compose_deck("title\n.end\n", setup, {"narrow": math.nan})


def test_check_log():
    bp.check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 121\n", "run")
    for text in ("Error: no such vector dm_z\n",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                 "tran simulation(s) aborted\n"):
        with pytest.raises(bp.SimulationError):
            bp.check_log(text, "run")
    with pytest.raises(bp.SimulationError):
        bp.check_log("fine\n", "run", status=1)


def test_read_figures():
    text = "offset_a = -0.02\nsum_gain_mv = 48.7\noffset_a = 0.0125\nnoise\n"
    assert bp.read_figures(text, ("offset_a", "sum_gain_mv")) == {"offset_a": 0.0125, "sum_gain_mv": 48.7}
    with pytest.raises(bp.SimulationError):
        bp.read_figures(text, ("offset_b",))
    with pytest.raises(bp.SimulationError):
        bp.read_figures("offset_a = nan\n", ("offset_a",))
    with pytest.raises(bp.SimulationError):
        bp.read_figures("offset_a = 1.2.3\n", ("offset_a",))


# capacitors

NETLIST = """* cells
.subckt integrator2 a b
xcip sum_p outp cap_cmim w=18.21u l=18.21u $ 0.5 pF
xm1 a b c d sg13_lv_nmos w=1u l=0.13u
.ends integrator2
.subckt ota1 a b
xcsensep outp cmfb cap_cmim w=8u l=8u
.ends ota1
"""


def test_netlist_capacitors():
    found = bp.netlist_capacitors(NETLIST, ("integrator2", "quantizer"))
    assert found == {("integrator2", "xcip"): (pytest.approx(18.21e-6), pytest.approx(18.21e-6))}
    with pytest.raises(bp.SimulationError):
        bp.netlist_capacitors(".subckt quantizer a\nxc a b cap_cmim l=2u\n.ends\n", ("quantizer",))
    with pytest.raises(bp.SimulationError):
        bp.netlist_capacitors(".subckt quantizer a\nxc a b cap_cmim w=2x l=2u\n.ends\n", ("quantizer",))


def charges(scale=1.0):
    values = {}
    for cell, side_p, side_n in bp.CAPACITORS.values():
        for instance in side_p:
            values[f"cap_{cell}_{instance}"] = 1e-13 * scale
        for instance in side_n:
            values[f"cap_{cell}_{instance}"] = 3e-13 * scale
    return values


def test_capacitor_values_mean_of_sides_and_sum_of_units():
    values = bp.capacitor_values(charges())
    assert values["cs1_a"] == pytest.approx(4e-13)
    assert values["ci1"] == pytest.approx(16e-13)
    assert bp.capacitor_values(charges(2.0))["cu_b"] == pytest.approx(4e-13)


def test_capacitor_values_missing_or_negative_fails():
    broken = charges()
    del broken["cap_quantizer_xcth_bn"]
    with pytest.raises(bp.SimulationError):
        bp.capacitor_values(broken)
    broken = charges()
    broken["cap_integrator1_xcsap2"] = -1e-13
    with pytest.raises(bp.SimulationError):
        bp.capacitor_values(broken)


def test_capacitor_deck_has_every_instance():
    deck = bp.capacitor_deck({("integrator2", "xcip"): (18.21e-6, 18.21e-6), ("quantizer", "xcu_ap"): (5.72e-6, 5.72e-6)})
    assert deck.count("cap_cmim") == 2
    assert 'echo "cap_integrator2_xcip = $&q0"' in deck
    assert 'echo "cap_quantizer_xcu_ap = $&q1"' in deck


# OTA figures

def test_parasitic_from_beta_known_answer():
    beta = 3.0 / (3.0 + 1.564 + 0.33)
    assert bp.parasitic_from_beta(beta, 3e-12, 1.564e-12) == pytest.approx(0.33e-12, rel=1e-6)
    with pytest.raises(RecordError):
        bp.parasitic_from_beta(0.9, 3e-12, 1.564e-12)


def test_feedback_factor_read_at_one_frequency():
    freq = np.logspace(4, 10, 121)
    b = np.where(freq < 1e6, 0.5, 0.25)
    assert bp.feedback_factor(freq, b) == pytest.approx(0.25)
    with pytest.raises(RecordError):
        bp.feedback_factor(freq, 1.5 * np.ones_like(freq))
    with pytest.raises(RecordError):
        bp.feedback_factor(freq[:20], b[:20])


def test_integrate_noise_known_answer():
    freq = np.linspace(0.0, 1e9, 1001)
    assert bp.integrate_noise(freq, np.full_like(freq, 1e-8)) == pytest.approx(1e-7)
    assert bp.integrate_noise(freq, np.full_like(freq, 2e-8)) == pytest.approx(4e-7)
    ramp = bp.integrate_noise(freq, np.sqrt(freq * 1e-25))
    assert ramp == pytest.approx(0.5e-25 * 1e18, rel=1e-9)


def test_integrate_noise_bad_input_fails():
    freq = np.linspace(1e3, 1e9, 11)
    with pytest.raises(RecordError):
        bp.integrate_noise(freq, -np.ones_like(freq))
    with pytest.raises(RecordError):
        bp.integrate_noise(freq[::-1], np.ones_like(freq))
    with pytest.raises(RecordError):
        bp.integrate_noise(freq, np.full_like(freq, np.nan))


def step_record(rate, kick, direction=-1.0):
    """A wrong-way kick that decays in 0.1 ns, a slewing ramp from 0.6 ns on, then 0.4 V settled."""
    time = np.linspace(0.0, 12e-9, 2401)
    since = np.clip(time - 1e-9, 0.0, None)
    ramp = np.clip(rate * (since - 0.6e-9), 0.0, 0.4)
    kick_part = kick * np.exp(-since / 0.1e-9) * (time > 1e-9)
    return time, direction * (ramp - kick_part)


def test_slew_rate_known_answer_and_sign():
    time, wave = step_record(3e8, kick=0.8)
    assert bp.slew_rate(time, wave, 1e-9) == pytest.approx(3e8, rel=0.02)
    time, wave = step_record(1.5e8, kick=0.8, direction=1.0)
    assert bp.slew_rate(time, wave, 1e-9) == pytest.approx(1.5e8, rel=0.02)


def test_slew_rate_ignores_the_kick():
    time, wave = step_record(3e8, kick=0.0)
    plain = bp.slew_rate(time, wave, 1e-9)
    time, wave = step_record(3e8, kick=0.8)
    assert bp.slew_rate(time, wave, 1e-9) == pytest.approx(plain, rel=0.02)


def test_slew_rate_bad_input_fails():
    time = np.linspace(0.0, 12e-9, 100)
    with pytest.raises(RecordError):
        bp.slew_rate(time, np.zeros_like(time), 1e-9)
    time, wave = step_record(3e8, kick=0.0)
    with pytest.raises(RecordError):
        bp.slew_rate(time, wave, 20e-9)
    wave[5] = np.nan
    with pytest.raises(RecordError):
        bp.slew_rate(time, wave, 1e-9)


def test_worst_gain_either_order():
    assert bp.worst_gain(1088.0, 1200.0) == 1088.0
    assert bp.worst_gain(1200.0, 1088.0) == 1088.0


def test_read_loop_and_slew_from_files(tmp_path):
    path = tmp_path / "loop.txt"
    rows = [[f, 1.0, 0.5, f, 0.6, 0.0, f, 100.0, -1.0, f, 1e-3, 0.0] for f in (1e4, 2e4)]
    np.savetxt(path, rows)
    freq, waves = bp.read_loop(str(path), 1)
    assert freq.tolist() == [1e4, 2e4]
    assert waves[0][0] == 1.0 + 0.5j and waves[2][1] == 100.0 - 1.0j
    path.write_text("1e4 1 2\n")
    with pytest.raises(RecordError):
        bp.read_loop(str(path), 1)
    with pytest.raises(RecordError):
        bp.read_slew(str(tmp_path / "missing.txt"), 1e-9)


# comparators

def test_sum_load_known_answer():
    # 50 fF of Cu into 500 fF in all gives a gain of 0.1
    assert bp.sum_load(0.1, 50e-15, 200e-15, 166.6e-15, 25e-15) == pytest.approx(58.4e-15, rel=1e-6)
    assert bp.sum_load(0.05, 50e-15, 200e-15, 166.6e-15, 25e-15) == pytest.approx(558.4e-15, rel=1e-6)
    for gain in (0.0, 1.2, 0.16):
        with pytest.raises(bp.SimulationError):
            bp.sum_load(gain, 50e-15, 200e-15, 166.6e-15, 25e-15)


# dead time

def timing_record(connect_a, connect_b, period=31.25e-9, vdd=1.2):
    """phi2 high from 0.5 T + 0.5 ns to T - 0.5 ns of each cycle; each half connects after phi2 rises."""
    time = np.arange(0.0, 4.75 * period, 10e-12)
    phase = np.mod(time, period)
    phi2 = np.where((phase > 0.5 * period + 0.5e-9) & (phase < period - 0.5e-9), vdd, 0.0)
    rise = 0.5 * period + 0.5e-9
    wave_a = np.where((phase > rise + connect_a) & (phase < period - 0.5e-9), vdd, 0.0)
    wave_b = np.where((phase > rise + connect_b) & (phase < period - 0.5e-9), vdd, 0.0)
    return time, phi2, wave_a, wave_b


def test_dead_time_known_answer():
    period = 31.25e-9
    time, phi2, wave_a, wave_b = timing_record(0.2e-9, 0.3e-9)
    # window = T/2 - 1 ns - 0.3 ns, so the dead time is 1.3 ns
    value = bp.dead_time(time, phi2, wave_a, wave_b, 1.2, period, after=2 * period)
    assert value == pytest.approx(1.3e-9, abs=0.03e-9)


def test_dead_time_takes_the_later_half_in_either_order():
    period = 31.25e-9
    first = bp.dead_time(*timing_record(0.2e-9, 0.6e-9), 1.2, period, after=2 * period)
    second = bp.dead_time(*timing_record(0.6e-9, 0.2e-9), 1.2, period, after=2 * period)
    assert first == pytest.approx(1.6e-9, abs=0.03e-9)
    assert second == pytest.approx(first, abs=1e-12)


def test_dead_time_without_a_connection_fails():
    period = 31.25e-9
    time, phi2, wave_a, _ = timing_record(0.2e-9, 0.3e-9)
    with pytest.raises(RecordError):
        bp.dead_time(time, phi2, wave_a, np.zeros_like(time), 1.2, period, after=2 * period)
    with pytest.raises(RecordError):
        bp.dead_time(time, phi2, wave_a, wave_a, 1.2, period, after=10 * period)


# the whole set

def full_set():
    params = {name: 1e-13 for name in bp.KEYS}
    params["mode"] = "wide"
    return params


def test_check_params():
    assert list(bp.check_params(full_set())) == list(bp.KEYS)
    missing = full_set()
    del missing["cp2"]
    with pytest.raises(bp.SimulationError):
        bp.check_params(missing)
    extra = full_set()
    extra["cp3"] = 1e-13
    with pytest.raises(bp.SimulationError):
        bp.check_params(extra)
    bad = full_set()
    bad["offset_a"] = math.inf
    with pytest.raises(bp.SimulationError):
        bp.check_params(bad)


def test_setup_from_environment(setup):
    environ = {"SIGNOFF_DIR": setup.folder, "SIGNOFF_HEADER": setup.header, "SIGNOFF_NETLIST": setup.netlist,
               "SIGNOFF_VREFP": "0.79", "SIGNOFF_VREFN": "0.29", "SIGNOFF_TEMP": "125"}
    result = bp.Setup.from_environment(environ)
    assert result.vrefp - result.vrefn == pytest.approx(0.5)
    assert result.temp == 125.0
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        broken = dict(environ)
        del broken[name]
        with pytest.raises(bp.SimulationError):
            bp.Setup.from_environment(broken)
    broken = dict(environ, SIGNOFF_VREFP="high")
    with pytest.raises(bp.SimulationError):
        bp.Setup.from_environment(broken)


def test_capacitor_charge_deck_in_ngspice(tmp_path):
    # cap_cmim is 1.5 fF/um2 and 40 aF/um of perimeter at typ
    import os
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n")
    setup = bp.Setup(str(tmp_path), str(header), str(tmp_path / "cells.spice"), 0.85, 0.35, 27.0)
    sizes = {("integrator1", "xcsap"): (22.3e-6, 22.3e-6), ("quantizer", "xcu_ap"): (5.72e-6, 5.72e-6)}
    deck = bp.capacitor_deck(sizes).replace("\n", "\n" + header.read_text(), 1)
    text = bp.run_ngspice(deck, str(tmp_path / "run"))
    values = bp.read_figures(text, ("cap_integrator1_xcsap", "cap_quantizer_xcu_ap"))
    assert values["cap_integrator1_xcsap"] == pytest.approx(1.5e-3 * 22.3 ** 2 * 1e-12 + 40e-18 * 4 * 22.3, rel=2e-3)
    assert values["cap_quantizer_xcu_ap"] == pytest.approx(1.5e-3 * 5.72 ** 2 * 1e-12 + 40e-18 * 4 * 5.72, rel=2e-3)


# noise spectra of the devices

def write_raw(path, names, data, points=None, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes())


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_n.xint1.xota.xinp.nsg13_lv_pmos", "onoise_n.xint1.xota.xinp.nsg13_lv_pmos_idid",
               "onoise_n.xint1.xota.xinp.nsg13_lv_pmos_flicker", "onoise_n.xint1.xsump.nsg13_lv_nmos",
               "onoise_r.xint1.xota.xcsensep.r1", "onoise_r.xint1.xota.xcsensep.r1_thermal"]


def noise_data(ota=3e-9, switch=4e-9, resistor=0.0):
    freq = np.linspace(1e3, 1e9, 11)
    column = np.ones_like(freq)
    total = np.sqrt(ota ** 2 + switch ** 2 + resistor ** 2)
    parts = [freq, column, total * column, ota * column, 0.8 * ota * column, 0.6 * ota * column,
             switch * column, resistor * column, resistor * column]
    return np.column_stack(parts)


def test_device_noise_sums_the_totals_of_the_chosen_devices(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NOISE_NAMES, noise_data())
    names, data = bp.read_raw(str(path))
    freq, density = bp.device_noise(names, data, ".xint1.xota.")
    assert np.allclose(density, 3e-9)
    assert bp.read_noise(str(path), ".xint1.xota.") == pytest.approx((3e-9) ** 2 * (1e9 - 1e3))
    assert bp.read_noise(str(path), ".xint1.xsump.") == pytest.approx((4e-9) ** 2 * (1e9 - 1e3))
    write_raw(path, NOISE_NAMES, noise_data(ota=6e-9))
    assert bp.read_noise(str(path), ".xint1.xota.") == pytest.approx(4 * (3e-9) ** 2 * (1e9 - 1e3))


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    data = noise_data()
    data[:, 2] *= 2
    with pytest.raises(RecordError):
        bp.device_noise(NOISE_NAMES, data, ".xint1.xota.")
    with pytest.raises(RecordError):
        bp.device_noise(NOISE_NAMES, noise_data(), ".xint2.xota.")


def test_read_raw_garbled_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NOISE_NAMES, noise_data()[:, :-1])
    with pytest.raises(RecordError):
        bp.read_raw(str(path))
    write_raw(path, NOISE_NAMES, noise_data(), points=12)
    with pytest.raises(RecordError):
        bp.read_raw(str(path))
    write_raw(path, NOISE_NAMES, noise_data(), flags="complex")
    with pytest.raises(RecordError):
        bp.read_raw(str(path))
    path.write_text("Title: test\nValues:\n0 1\n")
    with pytest.raises(RecordError):
        bp.read_raw(str(path))
    with pytest.raises(RecordError):
        bp.read_raw(str(tmp_path / "missing.raw"))


def test_device_noise_under_either_path_of_a_flat_cell():
    names = ["frequency", "onoise_spectrum", "onoise_n.xint1.xota_m3.nsg13_lv_pmos",
             "onoise_n.xint1.xm7.nsg13_lv_nmos", "onoise_n.xint2.xota.xinp.nsg13_lv_pmos"]
    freq = np.linspace(1e3, 1e9, 11)
    column = np.ones_like(freq)
    data = np.column_stack([freq, np.sqrt(2 ** 2 + 3 ** 2 + 5 ** 2) * column, 2 * column, 3 * column, 5 * column])
    _, density = bp.device_noise(names, data, (".xint1.xota.", ".xint1.xota_"))
    assert np.allclose(density, 2.0)
    _, density = bp.device_noise(names, data, (".xint2.xota.", ".xint2.xota_"))
    assert np.allclose(density, 5.0)
    with pytest.raises(RecordError, match="xint3"):
        bp.device_noise(names, data, (".xint3.xota.", ".xint3.xota_"))


# paths into an extracted cell

FLAT_NETLIST = """* cells
.subckt ota1 inp outp
m1 outp inp 0 0 nch
.ends ota1
.subckt integrator2 a b
xota a b ota1
.ends integrator2
.subckt integrator1 a b
X0 xota_cmfb a b 0 sg13_lv_nmos w=1u l=1u
.ends integrator1
"""


def test_flatten_paths_into_an_extracted_cell_only():
    deck = ["xint1 a b", "+ integrator1", "xint2 c d integrator2",
            "lcmfb1 n1 xint1.xota.cmfb 1meg", "lcmfb2 n2 xint2.xota.cmfb 1meg",
            ".save v(xint1.xota.cmfb) v(xint1.sum_p) @n.xint1.xota.x.p[gm]",
            "* xint1.xota.cmfb in a comment"]
    lines = bp.flatten_paths(deck, FLAT_NETLIST)
    assert lines[3] == "lcmfb1 n1 xint1.xota_cmfb 1meg"
    assert lines[4] == "lcmfb2 n2 xint2.xota.cmfb 1meg"
    assert lines[5] == ".save v(xint1.xota_cmfb) v(xint1.sum_p) @n.xint1.xota.x.p[gm]"
    assert lines[6] == deck[6]


def test_flatten_paths_through_a_block_of_the_deck():
    deck = [".subckt core a b", "xi1 a b integrator1", "xi2 a b integrator2", ".ends core",
            "xdsm a b core", "rprobe xdsm.xi1.xota.x.n 0 1g", "rkeep xdsm.xi2.xota.n 0 1g"]
    lines = bp.flatten_paths(deck, FLAT_NETLIST)
    assert lines[5] == "rprobe xdsm.xi1.xota_x_n 0 1g"
    assert lines[6] == "rkeep xdsm.xi2.xota.n 0 1g"


# sharing between benches

def shared_full_set(mode, offset=0.0):
    params = {name: 1e-13 for name in bp.KEYS}
    params.update(mode=mode, offset_a=offset)
    return params


def test_key_ignores_the_row_parameters_only(setup, tmp_path):
    key = bp.share_key(setup, "wide")
    header = tmp_path / "header.spice"
    text = header.read_text()
    header.write_text(text.replace("* tt", "* tt dc_input=0.25 narrow=0")
                      + ".param dc_input=0.25\n.param narrow=0\n.param WIDER=1\n")
    assert bp.share_key(setup, "wide") == key
    assert bp.share_key(setup, "wider") != key
    header.write_text(text.replace("seed=3", "seed=4"))
    assert bp.share_key(setup, "wide") != key
    header.write_text(text + ".param vdd=1.08\n")
    assert bp.share_key(setup, "wide") != key


def test_key_follows_the_netlist(setup, tmp_path):
    key = bp.share_key(setup, "wide")
    (tmp_path / "cells.spice").write_text("* The cells of bench agreement\n* cells\n")
    assert bp.share_key(setup, "wide") == key
    (tmp_path / "cells.spice").write_text(".subckt quantizer a b c\n.ends\n")
    assert bp.share_key(setup, "wide") != key


def test_one_measurement_for_two_asks(setup, tmp_path, monkeypatch):
    calls = []

    def measure(setup, mode, capacitors=None):
        calls.append(mode)
        return shared_full_set(mode, offset=0.5 * len(calls))

    monkeypatch.setattr(bp, "measure", measure)
    folder = str(tmp_path / "shared")
    first, where_first = bp.measure_shared(setup, "wide", folder=folder)
    second, where_second = bp.measure_shared(setup, "wide", folder=folder)
    assert calls == ["wide"]
    assert first == second and first["offset_a"] == 0.5
    assert where_first == where_second == setup.folder
    bp.measure_shared(setup, "narrow", folder=folder)
    assert calls == ["wide", "narrow"]


def test_garbled_or_wrong_store_is_measured_again(setup, tmp_path, monkeypatch):
    calls = []

    def measure(setup, mode, capacitors=None):
        calls.append(mode)
        return shared_full_set(mode)

    monkeypatch.setattr(bp, "measure", measure)
    folder = tmp_path / "shared"
    folder.mkdir()
    path = folder / f"{bp.share_key(setup, 'wide')}.json"
    path.write_text("{not json")
    bp.measure_shared(setup, "wide", folder=str(folder))
    broken = shared_full_set("wide")
    broken["ota1_gain"] = None
    path.write_text(json.dumps({"params": broken, "measured_in": "elsewhere"}))
    bp.measure_shared(setup, "wide", folder=str(folder))
    path.write_text(json.dumps({"params": shared_full_set("narrow"), "measured_in": "elsewhere"}))
    params, _ = bp.measure_shared(setup, "wide", folder=str(folder))
    assert calls == ["wide", "wide", "wide"] and params["mode"] == "wide"


def test_a_failed_measurement_stores_nothing(setup, tmp_path, monkeypatch):
    def broken(setup, mode, capacitors=None):
        raise bp.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(bp, "measure", broken)
    folder = tmp_path / "shared"
    with pytest.raises(bp.SimulationError):
        bp.measure_shared(setup, "wide", folder=str(folder))
    assert not list(folder.glob("*.json"))
