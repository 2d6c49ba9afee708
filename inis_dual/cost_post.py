"""CPU seconds per clock cycle from ngspice's analysis time."""

import os
import re
import sys

CYCLES = 16
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def seconds_per_cycle(text, cycles=CYCLES):
    matches = [PATTERN.match(line) for line in text.splitlines()]
    values = [float(match.group(1)) for match in matches if match]
    if len(values) != 1:
        raise ValueError(f"expected one analysis time, found {len(values)}")
    if not values[0] > 0:
        raise ValueError("analysis time is not positive")
    return values[0] / cycles


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cpu.txt")
    try:
        with open(path) as handle:
            value = seconds_per_cycle(handle.read())
    except (OSError, ValueError) as error:
        print(f"cost_post: {error}", file=sys.stderr)
        return 1
    print(f"seconds_per_cycle = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
