"""Mean output code against the DC input, in % of full scale."""

import os
import sys

from . import decisions

CYCLES = 128


def tracking_error_pct(v, dc_input):
    if len(v) < CYCLES:
        raise decisions.RecordError(f"only {len(v)} decisions, {CYCLES} needed")
    if not -1.0 <= dc_input <= 1.0:
        raise decisions.RecordError(f"dc_input {dc_input} lies outside full scale")
    return 100.0 * abs(float(sum(v[:CYCLES])) / CYCLES - dc_input)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        v, meta = decisions.load(folder, needs=("dc_input",))
        error = tracking_error_pct(v, meta["dc_input"])
    except ValueError as error_text:
        print(f"agreement_post: {error_text}", file=sys.stderr)
        return 1
    print(f"mean_code = {sum(v[:CYCLES]) / CYCLES:.5f}")
    print(f"transistor_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
