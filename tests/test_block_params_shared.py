import json

import pytest

from inis_dual import block_params


@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt quantizer a b\n.ends\n")
    return block_params.Setup(str(tmp_path / "run"), str(header), str(netlist), 0.85, 0.35, 27.0)


def full_set(mode, offset=0.0):
    params = {name: 1e-13 for name in block_params.KEYS}
    params.update(mode=mode, offset_a=offset)
    return params


def test_key_ignores_the_row_parameters_only(setup, tmp_path):
    key = block_params.share_key(setup, "wide")
    header = tmp_path / "header.spice"
    text = header.read_text()
    header.write_text(text + ".param dc_input=0.25\n.param narrow=0\n.param WIDER=1\n")
    assert block_params.share_key(setup, "wide") == key
    assert block_params.share_key(setup, "wider") != key
    header.write_text(text.replace("seed=1", "seed=2"))
    assert block_params.share_key(setup, "wide") != key
    header.write_text(text + ".param vdd=1.08\n")
    assert block_params.share_key(setup, "wide") != key


def test_key_follows_the_netlist(setup, tmp_path):
    key = block_params.share_key(setup, "wide")
    (tmp_path / "cells.spice").write_text(".subckt quantizer a b c\n.ends\n")
    assert block_params.share_key(setup, "wide") != key


def test_one_measurement_for_two_asks(setup, tmp_path, monkeypatch):
    calls = []

    def measure(setup, mode, capacitors=None):
        calls.append(mode)
        return full_set(mode, offset=0.5 * len(calls))

    monkeypatch.setattr(block_params, "measure", measure)
    folder = str(tmp_path / "shared")
    first, where_first = block_params.measure_shared(setup, "wide", folder=folder)
    second, where_second = block_params.measure_shared(setup, "wide", folder=folder)
    assert calls == ["wide"]
    assert first == second and first["offset_a"] == 0.5
    assert where_first == where_second == setup.folder
    block_params.measure_shared(setup, "narrow", folder=folder)
    assert calls == ["wide", "narrow"]


def test_garbled_or_wrong_store_is_measured_again(setup, tmp_path, monkeypatch):
    calls = []

    def measure(setup, mode, capacitors=None):
        calls.append(mode)
        return full_set(mode)

    monkeypatch.setattr(block_params, "measure", measure)
    folder = tmp_path / "shared"
    folder.mkdir()
    path = folder / f"{block_params.share_key(setup, 'wide')}.json"
    path.write_text("{not json")
    block_params.measure_shared(setup, "wide", folder=str(folder))
    broken = full_set("wide")
    broken["ota1_gain"] = None
    path.write_text(json.dumps({"params": broken, "measured_in": "elsewhere"}))
    block_params.measure_shared(setup, "wide", folder=str(folder))
    path.write_text(json.dumps({"params": full_set("narrow"), "measured_in": "elsewhere"}))
    params, _ = block_params.measure_shared(setup, "wide", folder=str(folder))
    assert calls == ["wide", "wide", "wide"] and params["mode"] == "wide"


def test_a_failed_measurement_stores_nothing(setup, tmp_path, monkeypatch):
    def broken(setup, mode, capacitors=None):
        raise block_params.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(block_params, "measure", broken)
    folder = tmp_path / "shared"
    with pytest.raises(block_params.SimulationError):
        block_params.measure_shared(setup, "wide", folder=str(folder))
    assert not list(folder.glob("*.json"))
