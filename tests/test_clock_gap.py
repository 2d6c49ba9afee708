import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "clock_gap.sp"

PERIOD = 15.625
HALF = PERIOD / 2
RELEASE = 2 * PERIOD
EDGE = 0.1
VDD = 1.2

# Crossings within a cycle (ns from the rising clock edge) of phases with known gaps and widths
CROSSINGS = {
    "phi2": (("fall", 0.3), ("rise", HALF + 1.3)),
    "phi1e": (("rise", 0.55), ("fall", HALF + 0.3)),
    "phi1": (("rise", 0.8), ("fall", HALF + 0.5)),
    "strobe": (("fall", 0.65), ("rise", HALF + 0.4)),
    "phi2e": (("fall", 0.1), ("rise", HALF + 0.6)),
}


def waveform(signal, crossings, shifts):
    """PWL points of one phase over eight cycles, with {(signal, cycle, kind): ns} added to chosen crossings.

    The deck counts its cycles from release, so its cycle 1 is the third here.
    """
    if not crossings:
        return "0 0"
    level = VDD if crossings[0][0] == "fall" else 0.0
    points = [(0.0, level)]
    for cycle in range(8 if len(crossings) > 1 else 1):
        for kind, at in crossings:
            cross = cycle * PERIOD + at + shifts.get((signal, cycle - round(RELEASE / PERIOD), kind), 0.0)
            points.append((cross - EDGE / 2, level))
            level = VDD - level
            points.append((cross + EDGE / 2, level))
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def control_block():
    text = DECK.read_text()
    found = re.search(r"^\.control$.*?^\.endc$", text, flags=re.MULTILINE | re.DOTALL)
    assert found, "no control block in the deck"
    save = re.search(r"^\.save .*$", text, flags=re.MULTILINE)
    assert save, "no .save line in the deck"
    return save.group(0) + "\n" + found.group(0)


def run_measure(tmp_path, shifts=None, signals=CROSSINGS):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    shifts = shifts or {}
    sources = "\n".join(f"v{name} {name} 0 pwl({waveform(name, crossings, shifts)})" for name, crossings in signals.items())
    deck = f"""clock_gap measure on known phases
.subckt phases vdd
{sources}
.ends
vsupply vdd 0 {VDD}
xcore vdd phases
.csparam release={RELEASE}n
.csparam period={PERIOD}n
.tran 10p {RELEASE + 6 * PERIOD}n 0 10p
{control_block()}
.end
"""
    (tmp_path / "gap.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "gap.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+_ns) = (\S+)$", run.stdout, flags=re.MULTILINE))
    return run.returncode, {name: float(value) for name, value in figures.items()}, run.stdout


def test_known_gaps_and_widths(tmp_path):
    code, figures, log = run_measure(tmp_path)
    assert code == 0, log
    assert figures["gap_min_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["early_lead_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["phi1_width_ns"] == pytest.approx(HALF + 0.5 - 0.8, abs=2e-3)
    assert figures["phi2_width_ns"] == pytest.approx(PERIOD + 0.3 - HALF - 1.3, abs=2e-3)
    assert figures["phi1e_width_ns"] == pytest.approx(HALF + 0.3 - 0.55, abs=2e-3)
    assert figures["phi2e_width_ns"] == pytest.approx(PERIOD + 0.1 - HALF - 0.6, abs=2e-3)
    assert figures["strobe_width_ns"] == pytest.approx(PERIOD + 0.65 - HALF - 0.4, abs=2e-3)


@pytest.mark.parametrize("cycle", [1, 4])
def test_shortest_cycle_wins_in_either_place(tmp_path, cycle):
    shifts = {("phi2e", cycle, "rise"): 0.4, ("strobe", cycle, "rise"): 0.25, ("phi2", cycle, "rise"): 0.15}
    code, figures, log = run_measure(tmp_path, shifts)
    assert code == 0, log
    assert figures["phi2e_width_ns"] == pytest.approx(PERIOD + 0.1 - HALF - 1.0, abs=2e-3)
    assert figures["strobe_width_ns"] == pytest.approx(PERIOD + 0.65 - HALF - 0.65, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(0.95, abs=2e-3)
    assert figures["gap_min_ns"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("strobe", ["low", "high", "absent"])
def test_missing_phase_fails(tmp_path, strobe):
    signals = {name: edges for name, edges in CROSSINGS.items() if name != "strobe"}
    if strobe == "high":
        signals["strobe"] = (("rise", 0.0),)
    elif strobe == "low":
        signals["strobe"] = ()
    code, figures, log = run_measure(tmp_path, signals=signals)
    assert code != 0
    assert "strobe_width_ns" not in figures


def test_overlapping_phases_fail(tmp_path):
    shifts = {("phi1", cycle, "fall"): 1.5 for cycle in range(1, 5)}
    code, figures, log = run_measure(tmp_path, shifts)
    assert code != 0
    assert "out of order" in log
    assert "gap_min_ns" not in figures
