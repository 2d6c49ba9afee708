"""Routing and slack figures of the dsm_digital flow from its timing log."""

import math
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?)"
UNTIMED_NS = 1e6


class FlowError(RuntimeError):
    pass


def reduce(text):
    """Worst setup and hold slack over both corners, and the router's violation count."""
    slack = {}
    for corner in CORNERS:
        found = re.findall(rf"^{corner} setup {NUMBER} ns, hold {NUMBER} ns$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} slack lines for the {corner} corner, one expected")
        slack[corner] = tuple(float(value) for value in found[0])
        # OpenSTA gives a huge slack when no path is timed at all
        if not all(math.isfinite(value) and abs(value) < UNTIMED_NS for value in slack[corner]):
            raise FlowError(f"no timed path at {corner}")

    violations = re.findall(r"^router violations: (\S+)$", text, flags=re.MULTILINE)
    if len(violations) != 1 or not re.fullmatch(r"\d+", violations[0]):
        raise FlowError("no single count of router violations")

    return {
        "router_violations": int(violations[0]),
        "setup_slack_ns": min(slack[corner][0] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner][1] for corner in CORNERS),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m inis_dual.flow_figures TIMING_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as log:
            figures = reduce(log.read())
    except (OSError, FlowError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"router_violations = {figures['router_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
