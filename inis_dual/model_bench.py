"""Model bench: block parameters of the three modes at the corner and sample that signoff sets, then the model.

Writes params_wide.json, params_narrow.json and params_wider.json into $SIGNOFF_DIR and prints
wide_peak_sndr_db, narrow_sndr_db and wider_peak_sndr_db with every parameter that the model used.
The capacitor run is shared by the modes; every other block run depends on the bias or the clock.
A parameter set that the agreement bench measured from the same inputs is taken as it is.
"""

import math
import os
import sys

from . import block_params

# noise seeds of the model, worst over all
SEEDS = (1, 2, 3, 4)

MODES = ("wide", "narrow", "wider")

# figure name, model function and name of the level line of each mode
FIGURES = {
    "wide": ("wide_peak_sndr_db", "wide_peak_sndr_db", "wide_peak_level_dbfs"),
    "narrow": ("narrow_sndr_db", "narrow_sndr_db", "narrow_level_dbfs"),
    "wider": ("wider_peak_sndr_db", "wider_peak_sndr_db", "wider_peak_level_dbfs"),
}


def model_figures(model, sets, seeds=SEEDS):
    """{mode: (SNDR, its level)} from the model's own functions."""
    figures = {}
    for mode in MODES:
        _, function, _ = FIGURES[mode]
        sndr, level = getattr(model, function)(model.load_params(sets[mode]), seeds)
        for value in (sndr, level):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"the model returned {value!r} in the {mode} mode")
        figures[mode] = (float(sndr), float(level))
    return figures


def parameter_lines(sets):
    lines = []
    for mode in MODES:
        lines += block_params.format_params(sets[mode], prefix=f"{mode}_")
    return lines + [f"note: {note}" for note in block_params.NOTES]


def figure_lines(figures):
    lines = []
    for mode in MODES:
        name, _, level_name = FIGURES[mode]
        sndr, level = figures[mode]
        lines += [f"{name} = {sndr:.4f}", f"{level_name} = {level:.2f}"]
    return lines


def main():
    try:
        setup = block_params.Setup.from_environment()
        capacitors = block_params.measure_capacitors(setup)
        sets, sources = {}, []
        for mode in MODES:
            sets[mode], measured_in = block_params.measure_shared(setup, mode, capacitors)
            block_params.write_params(sets[mode], os.path.join(setup.folder, f"params_{mode}.json"))
            if measured_in != setup.folder:
                sources.append(f"note: the {mode} parameters are those measured in {measured_in}")
        # the parameters first, so that a failure of the model still leaves them in the log
        for line in parameter_lines(sets) + sources + block_params.cpu_lines(setup.folder):
            print(line, flush=True)
        from . import model
        figures = model_figures(model, sets)
    except ImportError as error:
        print(f"model_bench: the behavioural model cannot be loaded ({error})", file=sys.stderr)
        return 1
    except (block_params.SimulationError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
