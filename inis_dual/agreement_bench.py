"""Agreement bench: transistor-level modulator and model, 128 decisions from reset at one DC input.

Runs benches/agreement.sp on the cells of $SIGNOFF_NETLIST at the point that signoff sets
(SIGNOFF_DC_INPUT, SIGNOFF_NARROW and, for the wider mode, SIGNOFF_WIDER), then the block parameters of that mode and the model from
reset at the same input. Prints transistor_error_pct and model_error_pct, both in % of full scale.
"""

import math
import os
import sys

import numpy as np

from . import block_params, decisions
from .agreement_post import CYCLES, tracking_error_pct

MODEL_SEED = 1


def operating_point(environ=os.environ):
    """(dc_input, mode) of the run; a missing or odd value raises.

    The rows of the wide and narrow modes give no wider, which the deck then holds at 0, its default.
    """
    values = {"SIGNOFF_WIDER": 0.0}
    for name in ("SIGNOFF_DC_INPUT", "SIGNOFF_NARROW", "SIGNOFF_WIDER"):
        text = environ.get(name)
        if text is None:
            if name == "SIGNOFF_WIDER":
                continue
            raise block_params.SimulationError(f"{name} is not set; the rows give dc_input and narrow")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise block_params.SimulationError(f"{name} = {text!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise block_params.SimulationError(f"{name} is not finite")
    dc_input, narrow, wider = values["SIGNOFF_DC_INPUT"], values["SIGNOFF_NARROW"], values["SIGNOFF_WIDER"]
    for name, value in (("narrow", narrow), ("wider", wider)):
        if value not in (0.0, 1.0):
            raise block_params.SimulationError(f"{name} must be 0 or 1, not {value:g}")
    if narrow and wider:
        raise block_params.SimulationError("narrow and wider are both 1, which is no mode")
    if not -1.0 <= dc_input <= 1.0:
        raise block_params.SimulationError(f"dc_input {dc_input:g} lies outside full scale")
    return dc_input, "narrow" if narrow else "wider" if wider else "wide"


def model_error_pct(model_mean, transistor_mean):
    for value in (model_mean, transistor_mean):
        if not math.isfinite(value) or not -1.0 <= value <= 1.0:
            raise ValueError(f"mean code {value!r} is not within -1 to 1")
    return 100.0 * abs(model_mean - transistor_mean)


def run_transistors(setup, dc_input, mode):
    with open(os.path.join(block_params.ROOT, "benches", "agreement.sp")) as handle:
        deck = block_params.compose_deck(handle.read(), setup, {**block_params.MODES[mode], "dc_input": dc_input})
    folder = os.path.join(setup.folder, "transistor")
    block_params.run_ngspice(deck, folder)
    v, meta = decisions.load(folder)
    if abs(meta.get("dc_input", math.nan) - dc_input) > 1e-9:
        raise decisions.RecordError(f"the deck ran at dc_input {meta.get('dc_input')}, not {dc_input}")
    return v


def main():
    try:
        setup = block_params.Setup.from_environment()
        dc_input, mode = operating_point()
        v = run_transistors(setup, dc_input, mode)
        transistor_error = tracking_error_pct(v, dc_input)
        transistor_mean = float(np.mean(v[:CYCLES]))
        # the transistor figures and the parameters first, so a failure of the model leaves them in the log
        print(f"mean_code = {transistor_mean:.5f}")
        print(f"transistor_error_pct = {transistor_error:.4f}", flush=True)
        params, measured_in = block_params.measure_shared(setup, mode)
        block_params.write_params(params, os.path.join(setup.folder, f"params_{mode}.json"))
        lines = block_params.format_params(params) + [f"note: {note}" for note in block_params.NOTES]
        if measured_in != setup.folder:
            lines.append(f"note: the parameters are those measured in {measured_in}")
        for line in lines + block_params.cpu_lines(setup.folder):
            print(line, flush=True)
        from . import model
        model_mean = model.mean_code(model.load_params(params), dc_input, cycles=CYCLES, seed=MODEL_SEED)
        model_error = model_error_pct(float(model_mean), transistor_mean)
    except ImportError as error:
        print(f"agreement_bench: the behavioural model cannot be loaded ({error})", file=sys.stderr)
        return 1
    except (block_params.SimulationError, ValueError, OSError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1
    print(f"model_mean_code = {model_mean:.5f}")
    print(f"model_error_pct = {model_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
