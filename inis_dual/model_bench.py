"""Model bench: block parameters of both modes at the corner and sample that signoff sets, then the model.

Writes params_wide.json and params_narrow.json into $SIGNOFF_DIR and prints
wide_peak_sndr_db and narrow_sndr_db with every parameter that the model used.
"""

import math
import os
import sys

from . import block_params

# noise seeds of the model, worst over all
SEEDS = (1, 2, 3, 4)


def model_figures(model, sets, seeds=SEEDS):
    """(wide peak SNDR, its level, narrow SNDR, its level) from the model's own functions."""
    wide_db, wide_level = model.wide_peak_sndr_db(model.load_params(sets["wide"]), seeds)
    narrow_db, narrow_level = model.narrow_sndr_db(model.load_params(sets["narrow"]), seeds)
    figures = (wide_db, wide_level, narrow_db, narrow_level)
    for value in figures:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the model returned {value!r}")
    return tuple(float(value) for value in figures)


def parameter_lines(sets):
    lines = []
    for mode in ("wide", "narrow"):
        lines += block_params.format_params(sets[mode], prefix=f"{mode}_")
    return lines + [f"note: {note}" for note in block_params.NOTES]


def figure_lines(figures):
    wide_db, wide_level, narrow_db, narrow_level = figures
    return [f"wide_peak_sndr_db = {wide_db:.4f}",
            f"wide_peak_level_dbfs = {wide_level:.2f}",
            f"narrow_sndr_db = {narrow_db:.4f}",
            f"narrow_level_dbfs = {narrow_level:.2f}"]


def main():
    try:
        setup = block_params.Setup.from_environment()
        sets = {}
        for mode in ("wide", "narrow"):
            sets[mode] = block_params.measure(setup, mode)
            block_params.write_params(sets[mode], os.path.join(setup.folder, f"params_{mode}.json"))
        # the parameters first, so that a failure of the model still leaves them in the log
        for line in parameter_lines(sets) + block_params.cpu_lines(setup.folder):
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
