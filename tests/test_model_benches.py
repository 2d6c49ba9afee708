import math

import pytest

from inis_dual import agreement_bench, block_params, model_bench


def full_set(mode, offset=0.0):
    params = {name: 1e-13 for name in block_params.KEYS}
    params.update(mode=mode, offset_a=offset)
    return params


class StandIn:
    """Takes the place of inis_dual.model: its figures follow offset_a, so a swap shows."""

    def __init__(self, wide=(50.0, -2.0), narrow=(75.0, -3.0), wider=(49.0, -2.5)):
        self.wide = wide
        self.narrow = narrow
        self.wider = wider
        self.seeds = []

    def load_params(self, source):
        if set(source) != set(block_params.KEYS):
            raise ValueError("keys differ")
        return dict(source)

    def wide_peak_sndr_db(self, params, seeds):
        self.seeds.append(seeds)
        assert params["mode"] == "wide"
        return self.wide[0] + params["offset_a"], self.wide[1]

    def narrow_sndr_db(self, params, seeds):
        assert params["mode"] == "narrow"
        return self.narrow[0] + params["offset_a"], self.narrow[1]

    def wider_peak_sndr_db(self, params, seeds):
        assert params["mode"] == "wider"
        return self.wider[0] + params["offset_a"], self.wider[1]


def three_sets(wide=0.0, narrow=0.0, wider=0.0):
    return {"wide": full_set("wide", wide), "narrow": full_set("narrow", narrow), "wider": full_set("wider", wider)}


def test_model_figures_by_mode():
    model = StandIn()
    figures = model_bench.model_figures(model, three_sets(0.5, -1.0, 0.25))
    assert figures == {"wide": (50.5, -2.0), "narrow": (74.0, -3.0), "wider": (49.25, -2.5)}
    assert model.seeds == [model_bench.SEEDS]


def test_model_figures_not_finite_fails():
    sets = three_sets()
    with pytest.raises(ValueError):
        model_bench.model_figures(StandIn(wide=(math.nan, -2.0)), sets)
    with pytest.raises(ValueError):
        model_bench.model_figures(StandIn(narrow=(75.0, None)), sets)
    with pytest.raises(ValueError):
        model_bench.model_figures(StandIn(wider=(math.inf, -2.0)), sets)


def test_printed_lines_name_every_parameter_of_every_mode():
    figures = {"wide": (50.0, -2.0), "narrow": (75.0, -3.0), "wider": (49.0, -2.5)}
    lines = model_bench.figure_lines(figures) + model_bench.parameter_lines(three_sets())
    assert lines[0] == "wide_peak_sndr_db = 50.0000"
    assert lines[2] == "narrow_sndr_db = 75.0000"
    assert lines[4] == "wider_peak_sndr_db = 49.0000"
    assert lines[5] == "wider_peak_level_dbfs = -2.50"
    names = {line.split(" = ")[0] for line in lines if " = " in line}
    for key in block_params.KEYS:
        if key != "mode":
            assert {f"wide_{key}", f"narrow_{key}", f"wider_{key}"} <= names


def test_model_error_known_answer_either_order():
    assert agreement_bench.model_error_pct(0.25, 0.2421875) == pytest.approx(0.78125)
    assert agreement_bench.model_error_pct(0.2421875, 0.25) == pytest.approx(0.78125)
    assert agreement_bench.model_error_pct(-0.5, 0.5) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        agreement_bench.model_error_pct(1.5, 0.25)
    with pytest.raises(ValueError):
        agreement_bench.model_error_pct(math.nan, 0.25)


def test_operating_point():
    assert agreement_bench.operating_point({"SIGNOFF_DC_INPUT": "0.25", "SIGNOFF_NARROW": "0.0"}) == (0.25, "wide")
    assert agreement_bench.operating_point({"SIGNOFF_DC_INPUT": "-0.25", "SIGNOFF_NARROW": "1"}) == (-0.25, "narrow")
    assert agreement_bench.operating_point(
        {"SIGNOFF_DC_INPUT": "0", "SIGNOFF_NARROW": "0", "SIGNOFF_WIDER": "1.0"}) == (0.0, "wider")
    for environ in ({"SIGNOFF_DC_INPUT": "0.25"},
                    {"SIGNOFF_DC_INPUT": "0.25", "SIGNOFF_NARROW": "0.5"},
                    {"SIGNOFF_DC_INPUT": "0.25", "SIGNOFF_NARROW": "0", "SIGNOFF_WIDER": "2"},
                    {"SIGNOFF_DC_INPUT": "0.25", "SIGNOFF_NARROW": "1", "SIGNOFF_WIDER": "1"},
                    {"SIGNOFF_DC_INPUT": "0.25", "SIGNOFF_NARROW": "0", "SIGNOFF_WIDER": "on"},
                    {"SIGNOFF_DC_INPUT": "quarter", "SIGNOFF_NARROW": "0"},
                    {"SIGNOFF_DC_INPUT": "1.5", "SIGNOFF_NARROW": "0"}):
        with pytest.raises(block_params.SimulationError):
            agreement_bench.operating_point(environ)


@pytest.fixture
def measured(monkeypatch, tmp_path):
    setup = block_params.Setup(str(tmp_path), "header", "cells", 0.85, 0.35, 27.0)
    monkeypatch.setattr(block_params.Setup, "from_environment", classmethod(lambda cls: setup))
    monkeypatch.setattr(block_params, "measure", lambda setup, mode, capacitors=None: full_set(mode))
    monkeypatch.setattr(block_params, "measure_capacitors", lambda setup: {})
    monkeypatch.setattr(block_params, "measure_shared",
                        lambda setup, mode, capacitors=None: (block_params.measure(setup, mode), setup.folder))
    return tmp_path


def test_model_bench_fails_without_the_model(measured, monkeypatch, capsys):
    import inis_dual
    monkeypatch.setitem(__import__("sys").modules, "inis_dual.model", None)
    monkeypatch.delattr(inis_dual, "model", raising=False)
    assert model_bench.main() == 1
    assert "cannot be loaded" in capsys.readouterr().err
    for mode in ("wide", "narrow", "wider"):
        assert (measured / f"params_{mode}.json").is_file()


def test_model_bench_fails_when_a_simulation_fails(measured, monkeypatch):
    def broken(setup, mode, capacitors=None):
        raise block_params.SimulationError("ngspice exited with 1")
    monkeypatch.setattr(block_params, "measure", broken)
    assert model_bench.main() == 1


def test_model_bench_prints_the_model_figures(measured, monkeypatch, capsys):
    import inis_dual
    stand_in = StandIn()
    monkeypatch.setitem(__import__("sys").modules, "inis_dual.model", stand_in)
    monkeypatch.setattr(inis_dual, "model", stand_in, raising=False)
    assert model_bench.main() == 0
    out = capsys.readouterr().out
    assert "wide_peak_sndr_db = 50.0000" in out and "narrow_sndr_db = 75.0000" in out
    assert "wider_peak_sndr_db = 49.0000" in out


class MeanStandIn(StandIn):
    def mean_code(self, params, dc_input, cycles=128, seed=1):
        assert params["mode"] == "narrow" and cycles == 128
        return dc_input - 0.0078125


def test_agreement_bench_prints_both_errors(measured, monkeypatch, capsys):
    import numpy as np
    monkeypatch.setenv("SIGNOFF_DC_INPUT", "0.25")
    monkeypatch.setenv("SIGNOFF_NARROW", "1")
    monkeypatch.setattr(agreement_bench, "run_transistors", lambda setup, dc, mode: np.array([0, 1, 0, 0] * 32))
    monkeypatch.setitem(__import__("sys").modules, "inis_dual.model", MeanStandIn())
    import inis_dual
    monkeypatch.setattr(inis_dual, "model", __import__("sys").modules["inis_dual.model"], raising=False)
    assert agreement_bench.main() == 0
    out = capsys.readouterr().out
    assert "transistor_error_pct = 0.0000" in out
    assert "model_error_pct = 0.7812" in out
    assert (measured / "params_narrow.json").is_file()


def test_agreement_bench_fails_without_the_model(measured, monkeypatch, capsys):
    import numpy as np
    monkeypatch.setenv("SIGNOFF_DC_INPUT", "0.25")
    monkeypatch.setenv("SIGNOFF_NARROW", "0")
    monkeypatch.setattr(agreement_bench, "run_transistors", lambda setup, dc, mode: np.array([0, 1, 0, 0] * 32))
    import inis_dual
    monkeypatch.setitem(__import__("sys").modules, "inis_dual.model", None)
    monkeypatch.delattr(inis_dual, "model", raising=False)
    assert agreement_bench.main() == 1
    captured = capsys.readouterr()
    assert "transistor_error_pct = 0.0000" in captured.out
    assert "cannot be loaded" in captured.err
