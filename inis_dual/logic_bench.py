"""Icarus runs of dsm_digital: the self-checking stream bench and the reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dsm_digital.sv"
STREAM = ROOT / "tests" / "cases" / "logic_stream.txt"
BENCHES = {
    "stream": ROOT / "benches" / "dsm_digital_tb.sv",
    "reset": ROOT / "benches" / "dsm_digital_reset_tb.sv",
}


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The one non-negative integer printed as 'name = N' in a bench log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, once expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def stream_cycles(path):
    """Clock cycles in a stream file: every line but comments and blank ones."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise BenchError(f"{path} holds no cycles")
    return len(lines)


def simulate(bench, folder, plusargs=()):
    """Compile one bench with the RTL and run it; returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    image = Path(folder) / f"{bench}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCHES[bench])],
        capture_output=True, text=True,
    )
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on the {bench} bench:\n{compile_run.stderr}")
    sim_run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log = sim_run.stdout + sim_run.stderr
    (Path(folder) / f"{bench}.log").write_text(log)
    if sim_run.returncode != 0:
        raise BenchError(f"vvp failed on the {bench} bench:\n{log}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        stream_log = simulate("stream", folder, [f"+stream={STREAM}"])
        reset_log = simulate("reset", folder)
        failures = read_count(stream_log, "failures")
        cycles = read_count(stream_log, "cycles")
        expected = stream_cycles(STREAM)
        if cycles != expected:
            raise BenchError(f"the stream bench ran {cycles} cycles of {expected}")
        unknown = read_count(reset_log, "unknown_outputs")
        if read_count(reset_log, "checks") == 0:
            raise BenchError("the reset test checked nothing")
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in stream_log.splitlines()[:26]:
        if line.startswith(("cycle ", "the stream", "valid cycles", "mode changes")):
            print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Icarus CPU time {usage.ru_utime + usage.ru_stime:.2f} s for {cycles} stream cycles and the reset test")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
