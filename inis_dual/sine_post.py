"""SNDR of the transistor-level sine bench from its decision record.

A coherent tone at bin 7 of 512 decisions, Hann window, noise over bins 1 to
16 less the signal lobe (bins 5 to 9).
"""

import os
import sys

from . import decisions, spectrum

RECORD = 512
TONE_BIN = 7
BAND_BINS = 16


def sndr_from_record(v):
    if len(v) < RECORD:
        raise decisions.RecordError(f"only {len(v)} decisions, {RECORD} needed")
    return spectrum.sndr_db(v[-RECORD:], TONE_BIN, BAND_BINS, signal_halfwidth=2, first_bin=1)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        v, _ = decisions.load(folder)
        sndr = sndr_from_record(v)
    except ValueError as error:
        print(f"sine_post: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
