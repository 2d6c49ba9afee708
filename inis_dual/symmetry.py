"""p and n symmetry of integrator1's wiring capacitance in Magic's extracted netlist.

For each sensitive pair the table gives the total wiring capacitance of
each net and its coupling to each clock and switching line, p beside n.
Under the p/n mirror the common lines map to themselves, while each DAC line
maps to its crossed twin (straight to crossed, da_p to da_n), because the
straight switch of one side mirrors the crossed switch of the other.
"""

import argparse
import re
import sys
from collections import defaultdict

PAIRS = [
    ("sum_p", "sum_n"),
    ("top_p", "top_n"),
    ("top_side_p", "top_side_n"),
    ("bottom_ap", "bottom_an"),
    ("bottom_bp", "bottom_bn"),
    ("outp", "outn"),
    ("x2_side_p", "x2_side_n"),
    ("xota_topp", "xota_topn"),
    ("xota_botp", "xota_botn"),
    ("xota_foldp", "xota_foldn"),
    ("xota_boostp", "xota_boostn"),
]

# Charge on these ends on Ci1, so their clock couplings enter the integrated charge directly.
SUMMING = {"sum_p", "top_p", "top_side_p"}

COMMON_LINES = ["phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2e", "rst", "rst_b", "narrow", "wide"]
DAC_MIRROR = {"da_p": "da_n", "db_p": "db_n"}
for half in "ab":
    DAC_MIRROR[f"connect_{half}_straight"] = f"connect_{half}_crossed"
    DAC_MIRROR[f"connect_{half}_straight_b"] = f"connect_{half}_crossed_b"
    DAC_MIRROR[f"nand_{half}_straight"] = f"nand_{half}_crossed"
DAC_MIRROR.update({n: p for p, n in list(DAC_MIRROR.items())})

# The DAC's zero level is half A straight plus half B crossed, so the halves must also match each other.
# A bottom plate's coupling onto its own side's summing group adds to its charge gain, and onto the other
# side's takes from it.
HALF_LIMIT = 0.2e-15

PAIR_SHARE = 0.02
PAIR_FLOOR = 1e-15
SUMMING_LIMIT = 0.2e-15

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class NetlistError(ValueError):
    """The extracted netlist is missing or cannot be read."""


def parse_value(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def read_couplings(path):
    """Wiring capacitance between each pair of nets, as {frozenset((a, b)): farads}."""
    try:
        handle = open(path)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    couplings = defaultdict(float)
    with handle:
        for number, line in enumerate(handle, start=1):
            if not line[:1] in ("C", "c"):
                continue
            match = CAPACITOR.match(line.strip())
            if not match:
                raise NetlistError(f"{path}:{number}: unreadable capacitor {line.strip()!r}")
            a, b, text = match.groups()
            try:
                value = parse_value(text)
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: {text!r} is not a value") from error
            if not value >= 0:
                raise NetlistError(f"{path}:{number}: negative or unreadable value {text!r}")
            if a != b:
                couplings[frozenset((a, b))] += value
    if not couplings:
        raise NetlistError(f"{path}: no wiring capacitors")
    return couplings


def totals(couplings):
    total = defaultdict(float)
    for nets, value in couplings.items():
        for net in nets:
            total[net] += value
    return total


def pair_limit(p_value, n_value):
    return max(PAIR_SHARE * max(p_value, n_value), PAIR_FLOOR)


def table(couplings):
    """Rows (pair, quantity, p farads, n farads, limit farads, within)."""
    total = totals(couplings)
    nets = set(total)
    missing = [net for pair in PAIRS for net in pair if net not in nets]
    if missing:
        raise NetlistError(f"nets not in the netlist: {', '.join(missing)}")
    rows = []
    for p_net, n_net in PAIRS:
        name = f"{p_net}/{n_net}"
        limit = pair_limit(total[p_net], total[n_net])
        rows.append((name, "total", total[p_net], total[n_net], limit))
        for line in COMMON_LINES + sorted(DAC_MIRROR):
            if line not in nets and DAC_MIRROR.get(line, line) not in nets:
                continue
            p_value = couplings.get(frozenset((p_net, line)), 0.0)
            n_value = couplings.get(frozenset((n_net, DAC_MIRROR.get(line, line))), 0.0)
            if p_net in SUMMING:
                limit = SUMMING_LIMIT
            else:
                limit = pair_limit(p_value, n_value)
            quantity = line if line not in DAC_MIRROR else f"{line}/{DAC_MIRROR[line]}"
            rows.append((name, quantity, p_value, n_value, limit))
    for side, other in (("p", "n"), ("n", "p")):
        rows.append((f"bottom_a{side}/bottom_b{side}", "summing group, own less other side",
                     half_coupling(couplings, "a", side, other), half_coupling(couplings, "b", side, other),
                     HALF_LIMIT))
    return [(pair, quantity, p, n, limit, abs(p - n) <= limit) for pair, quantity, p, n, limit in rows]


def summing_group(side):
    return [net[:-1] + side for net in sorted(SUMMING)]


def half_coupling(couplings, half, side, other):
    """Wiring coupling of one Cs1 half's bottom plate onto its own side's summing group, less the other side's."""
    plate = f"bottom_{half}{side}"
    own = sum(couplings.get(frozenset((plate, net)), 0.0) for net in summing_group(side))
    return own - sum(couplings.get(frozenset((plate, net)), 0.0) for net in summing_group(other))


def format_table(rows, everything=False):
    lines = [f"{'pair':<24} {'to':<34} {'p fF':>9} {'n fF':>9} {'diff fF':>9} {'limit fF':>9}  "]
    for pair, quantity, p, n, limit, within in rows:
        if not everything and within and quantity != "total" and max(p, n) < 0.05e-15:
            continue
        lines.append(f"{pair:<24} {quantity:<34} {p * 1e15:9.3f} {n * 1e15:9.3f} {(p - n) * 1e15:9.3f} "
                     f"{limit * 1e15:9.3f}  {'' if within else 'OUTSIDE'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--all", action="store_true", help="also print couplings under 0.05 fF")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a pair is outside its limit")
    args = parser.parse_args(argv)
    try:
        rows = table(read_couplings(args.netlist))
    except NetlistError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1
    for line in format_table(rows, args.all):
        print(line)
    outside = [row for row in rows if not row[5]]
    print(f"symmetry: {len(rows) - len(outside)} of {len(rows)} within limits, {len(outside)} outside")
    return 1 if outside and args.strict else 0


if __name__ == "__main__":
    sys.exit(main())
