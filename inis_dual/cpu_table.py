"""CPU seconds of every bench run that signoff left in its run folders, and their sum and longest by bench."""

import argparse
import math
import os
import re
import sys

# ngspice's `rusage time`, which a deck may print more than once; the last value is the whole session's
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
# block_params.cpu_lines: one line a child ngspice run of a command bench
CHILD = re.compile(r"^cpu: (\S+) (\S+) s\s*$", re.MULTILINE)
CHILD_START = re.compile(r"^cpu:", re.MULTILINE)


class LogError(ValueError):
    """A run log is missing or its CPU lines cannot be read."""


def _seconds(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise LogError(f"{where}: {text!r} is not a number of seconds") from error
    if not math.isfinite(value) or value < 0:
        raise LogError(f"{where}: {text!r} is not a number of seconds")
    return value


def run_seconds(text, where="log"):
    """CPU seconds of one run from its log text.

    A command bench counts the cpu lines of its ngspice runs. A deck counts the last analysis time
    that ngspice printed. A log with neither is an error.
    """
    starts = len(CHILD_START.findall(text))
    children = CHILD.findall(text)
    if len(children) != starts:
        raise LogError(f"{where}: {starts - len(children)} cpu lines are garbled")
    if children:
        return sum(_seconds(seconds, f"{where}, run {name}") for name, seconds in children)
    times = ANALYSIS.findall(text)
    if times:
        return _seconds(times[-1], where)
    if "Total analysis time" in text:
        raise LogError(f"{where}: the analysis time line is garbled")
    raise LogError(f"{where}: no CPU time in the log")


# A deck's ngspice log, or the output of a command bench
LOGS = ("run.log", "command.log")


def find_runs(folder):
    """[(bench, point, log path)] of every run under folder, in the layout BENCH/POINT below a spec folder.

    Runs of a planted fault keep the path to their own spec folder in the point, faults/NAME/POINT.
    """
    runs = []
    for top, folders, files in os.walk(folder):
        folders.sort()
        parts = os.path.relpath(top, folder).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        folders[:] = []
        bench, point = parts[-2], parts[-1]
        where = parts[:-3]
        if where:
            point = "/".join(where + [point])
        logs = [name for name in LOGS if name in files] or LOGS[:1]
        runs.append((bench, point, os.path.join(top, logs[0])))
    return runs


def collect(folders, untimed=()):
    """{bench: [(point, seconds)]}; a missing or unreadable log fails, except in the untimed benches."""
    table = {}
    for folder in folders:
        if not os.path.isdir(folder):
            raise LogError(f"no run folder {folder}")
        runs = find_runs(folder)
        if not runs:
            raise LogError(f"no bench run under {folder}")
        for bench, point, log in runs:
            if bench in untimed:
                continue
            if not os.path.isfile(log):
                raise LogError(f"missing log {log}")
            with open(log, errors="replace") as handle:
                seconds = run_seconds(handle.read(), log)
            label = point if len(folders) == 1 else f"{os.path.basename(os.path.normpath(folder))}:{point}"
            table.setdefault(bench, []).append((label, seconds))
    if not table:
        raise LogError("every run found is untimed")
    return table


def summary(table):
    """[(bench, runs, sum, longest, its point)], the largest sum first."""
    rows = []
    for bench, runs in table.items():
        point, longest = max(runs, key=lambda run: run[1])
        rows.append((bench, len(runs), sum(seconds for _, seconds in runs), longest, point))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def format_table(table, each=True):
    lines = []
    if each:
        lines += ["| Bench | Run | CPU (s) |", "|---|---|---:|"]
        for bench in sorted(table):
            lines += [f"| {bench} | {point} | {seconds:.0f} |" for point, seconds in sorted(table[bench])]
        lines.append("")
    rows = summary(table)
    lines += ["| Bench | Runs | CPU sum (s) | Longest (s) | Longest at |", "|---|---:|---:|---:|---|"]
    lines += [f"| {bench} | {count} | {total:.0f} | {longest:.0f} | {point} |" for bench, count, total, longest, point in rows]
    lines.append(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.0f} "
                 f"| {max(row[3] for row in rows):.0f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="run folders of signoff run or signoff sim (their --out)")
    parser.add_argument("--untimed", default="", help="benches with no CPU lines, left out, with commas between them")
    parser.add_argument("--sums", action="store_true", help="the table by bench alone")
    args = parser.parse_args(argv)
    untimed = {name for name in args.untimed.split(",") if name}
    try:
        table = collect(args.folders, untimed)
    except (LogError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(format_table(table, each=not args.sums))
    return 0


if __name__ == "__main__":
    sys.exit(main())
