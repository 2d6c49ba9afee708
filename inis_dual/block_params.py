"""Block parameters of the behavioural model, simulated at the corner and sample that signoff sets.

Each figure of the model's parameter set comes from a short ngspice run on the cells of
$SIGNOFF_NETLIST under $SIGNOFF_HEADER: a charge deck for the capacitors, a held-phase deck
for each OTA (loop gain at three swings, .noise and a charge step), the comparator offset
bench, an AC run of the quantizer for the load on its sums, and a few clock cycles of the
modulator for the dead time. Every run has its own folder, and a failed run or a figure
that cannot be read raises SimulationError.

Run as `python3 -m inis_dual.block_params --mode wide|narrow` inside a sign-off command.
"""

import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from . import fingers, loop_gain
from .decisions import RecordError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = ("integrator1", "integrator2", "quantizer", "bias_gen", "clock_gen")
# Mode pins of each mode, as bench parameters
MODES = {"wide": {"narrow": 0, "wider": 0}, "narrow": {"narrow": 1, "wider": 0}, "wider": {"narrow": 0, "wider": 1}}
CLOCK_HZ = {"wide": 32e6, "narrow": 12.8e6, "wider": 64e6}

# Charge-gain ratio of Cs1 half A to half B on the extracted integrator1 (signoff/integrator1.toml,
# bench cs1_halves, tt, 2026-12-21). The charge deck below measures each capacitor alone, so the part
# of the half mismatch that the wiring adds comes from this figure, which is not rerun per corner or sample.
CS1_HALF_RATIO_MEAN = 0.99998

# Frequency at which the feedback factor is read off the loop data, far below every switch
# pole and far above the corner of the 1 nS holds
BETA_FREQUENCY = 1e6

# Bisection steps of the comparator offset bench: 4e-3 of Vref, a seventh of the offset sigma,
# for two thirds of the bench's own nine steps
OFFSET_HALVINGS = 7

# dc_input of the timing run; both comparators decide with a quarter of Vref to spare
TIMING_DC_INPUT = 0.25
TIMING_CYCLES = 2.5

NGSPICE_FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted"
                              r"|no such vector|cannot open|could not find", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Capacitors of the parameter set: name, cell, instances summed on one side, then the other side
CAPACITORS = {
    "cs1_a": ("integrator1", ["xcsap1", "xcsap2"], ["xcsan1", "xcsan2"]),
    "cs1_b": ("integrator1", ["xcsbp1", "xcsbp2"], ["xcsbn1", "xcsbn2"]),
    "ci1": ("integrator1", [f"xcip{unit}" for unit in range(1, 9)], [f"xcin{unit}" for unit in range(1, 9)]),
    "cg": ("integrator1", ["xcgp"], ["xcgn"]),
    "cs2": ("integrator2", ["xcsp"], ["xcsn"]),
    "ci2": ("integrator2", ["xcip"], ["xcin"]),
    "cu_a": ("quantizer", ["xcu_ap"], ["xcu_an"]),
    "c1_a": ("quantizer", ["xc1_ap"], ["xc1_an"]),
    "c2_a": ("quantizer", ["xc2_ap"], ["xc2_an"]),
    "cth_a": ("quantizer", ["xcth_ap"], ["xcth_an"]),
    "cu_b": ("quantizer", ["xcu_bp"], ["xcu_bn"]),
    "c1_b": ("quantizer", ["xc1_bp"], ["xc1_bn"]),
    "c2_b": ("quantizer", ["xc2_bp"], ["xc2_bn"]),
    "cth_b": ("quantizer", ["xcth_bp"], ["xcth_bn"]),
}

KEYS = ("mode", "clock_hz", "temp_c", "vref_v", "dead_time_s",
        "cs1_a", "cs1_b", "ci1", "cg", "cs2", "ci2", "cp1", "cp2",
        "cu_a", "c1_a", "c2_a", "cth_a", "cu_b", "c1_b", "c2_b", "cth_b", "csum_a", "csum_b",
        "cs1_half_ratio_mean",
        "ota1_gain", "ota2_gain", "ota1_gain_swing_end", "ota2_gain_swing_end",
        "ota1_unity_hz", "ota2_unity_hz", "ota1_slew_v_per_s", "ota2_slew_v_per_s",
        "ota1_noise_v2", "ota2_noise_v2", "offset_a", "offset_b")

NOTES = (
    "ota1_noise_v2 and ota2_noise_v2 are estimates: .noise on the integrator held in phi2, 1 kHz to 10 GHz, "
    "on the sampling capacitor's top plates, the OTA's own devices only (ngspice has no periodic noise analysis)",
    "csum_a and csum_b come from the attenuation of u onto each sum at 1 MHz, quantizer held in phi1 "
    "(AC on the operating point)",
    "dead_time_s is measured in the running modulator on the first two decisions after reset at dc_input 0.25, "
    "where comparator A decides with 0.25 of Vref to spare and comparator B with more",
    "cs1_half_ratio_mean is the extracted integrator1 figure of bench cs1_halves (tt, 2026-12-21), not a run here",
)


class SimulationError(RuntimeError):
    """An ngspice run failed or a figure could not be read."""


# Environment of a sign-off command

class Setup:
    def __init__(self, folder, header, netlist, vrefp, vrefn, temp, cells=CELLS):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vrefp = vrefp
        self.vrefn = vrefn
        self.temp = temp
        self.cells = tuple(cells)

    @classmethod
    def from_environment(cls, environ=os.environ):
        def number(name):
            text = environ.get(name)
            if text is None:
                raise SimulationError(f"{name} is not set; run this inside a sign-off command")
            try:
                value = float(text)
            except ValueError as error:
                raise SimulationError(f"{name} = {text!r} is not a number") from error
            if not math.isfinite(value):
                raise SimulationError(f"{name} is not finite")
            return value

        paths = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not environ.get(name):
                raise SimulationError(f"{name} is not set; run this inside a sign-off command")
            paths[name] = environ[name]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(paths[name]):
                raise SimulationError(f"{name} names a missing file {paths[name]}")
        return cls(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                   number("SIGNOFF_VREFP"), number("SIGNOFF_VREFN"), number("SIGNOFF_TEMP"))


# Deck assembly

def header_parameters(header_text):
    """The .param lines of the header, in order."""
    return [line.strip() for line in header_text.splitlines() if line.strip().lower().startswith(".param")]


def compose_deck(deck_text, setup, parameters):
    """A bench deck with the header and netlist, its cell copies dropped and its parameters set.

    Every .include of $ROOT is inlined, except the cells of the netlist, which it must not
    define twice. The header parameters and the run's own are repeated before .end, because
    the last definition of a parameter is the one that ngspice takes.
    """
    with open(setup.header) as handle:
        header_text = handle.read()
    lines = deck_text.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    body = _inline(lines[1:], setup.cells, depth=0)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError("the deck has no .end line")
    with open(setup.netlist) as handle:
        body = flatten_paths(body, handle.read())
    overrides = header_parameters(header_text)
    overrides += [f".param {name}={_spice_number(value)}" for name, value in parameters.items()]
    last = ends[-1]
    text = [lines[0], f".include {setup.header}", f".include {setup.netlist}"]
    text += body[:last] + overrides + body[last:]
    return "\n".join(text) + "\n"


def subckt_instances(lines):
    """Subcircuit name -> {instance: model}, and the instances outside every subcircuit."""
    found, top, current = {}, {}, None
    for line in fingers.logical_lines("\n".join(lines)):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = found.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x":
            model = [word for word in words[1:] if "=" not in word]
            if model:
                (top if current is None else current)[keyword] = model[-1].lower()
    return found, top


# A node or vector path of two or more levels below an instance: xint1.xota.cmfb
NODE_PATH = re.compile(r"(?<![\w.@])(x\w*)((?:\.\w+){2,})", re.IGNORECASE)


def flatten_paths(lines, netlist_text):
    """Paths into a flat (extracted) cell of the netlist written as its nets are named.

    An extracted cell holds no subcircuits, and its inner nets carry the path below the cell
    with underscores: the schematic's xint1.xota.cmfb is xint1.xota_cmfb there. Paths into a
    cell that is still a schematic are left as they are.
    """
    cells, _ = subckt_instances(netlist_text.splitlines())
    flat = {name for name, inside in cells.items() if not any(model in cells for model in inside.values())}
    known, top = subckt_instances(lines)
    known.update(cells)

    def rewrite(match):
        segments = [match.group(1)] + match.group(2)[1:].split(".")
        cell, depth = top.get(segments[0].lower()), 1
        while cell is not None and cell not in flat and depth < len(segments) - 1:
            cell, depth = known.get(cell, {}).get(segments[depth].lower()), depth + 1
        if cell in flat and len(segments) - depth >= 2:
            return ".".join(segments[:depth]) + "." + "_".join(segments[depth:])
        return match.group(0)

    return [line if line.lstrip().startswith("*") else NODE_PATH.sub(rewrite, line) for line in lines]


def _inline(lines, cells, depth):
    if depth > 4:
        raise SimulationError("includes nested too deep")
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2 and words[1].startswith("$ROOT/"):
            path = os.path.join(ROOT, words[1][len("$ROOT/"):])
            name = os.path.splitext(os.path.basename(path))[0]
            if os.path.dirname(words[1]) == "$ROOT/blocks" and name in cells:
                continue
            if not os.path.isfile(path):
                raise SimulationError(f"missing include {path}")
            with open(path) as handle:
                result += _inline(handle.read().splitlines(), cells, depth + 1)
            continue
        result.append(line.replace("$ROOT", ROOT))
    return result


def _spice_number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"parameter value {value!r} is not a finite number")
    return repr(float(value))


# CPU seconds of every ngspice run of this process, by folder
CPU_SECONDS = {}


def run_ngspice(deck_text, folder):
    """Run one deck in its own folder and return its log; any failure raises."""
    os.makedirs(folder, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[folder] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    check_log(text, folder, status)
    return text


def check_log(text, folder, status=0):
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} in {folder}")
    failure = NGSPICE_FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise SimulationError(f"ngspice failed in {folder}: {line.strip()}")


def read_figures(text, names):
    """The last "name = value" of each name in a log; each must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"no figure {name} in the log")
        try:
            value = float(found[name])
        except ValueError as error:
            raise SimulationError(f"{name} = {found[name]!r} is not a number") from error
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        values[name] = value
    return values


def run_bench(setup, mode, name, deck_path, parameters):
    with open(deck_path) as handle:
        deck_text = handle.read()
    folder = os.path.join(setup.folder, mode, name)
    return folder, run_ngspice(compose_deck(deck_text, setup, parameters), folder)


# Capacitors

CAP_LINE = re.compile(r"^\s*(x\S+)\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.IGNORECASE)


def netlist_capacitors(netlist_text, cells):
    """(cell, instance) -> (w, l) in metres for every cap_cmim directly inside the given cells."""
    found = {}
    cell = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1] if len(words) > 1 and words[1] in cells else None
            continue
        if keyword == ".ends":
            cell = None
            continue
        match = CAP_LINE.match(line.split("$")[0])
        if cell and match:
            sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(2)))
            try:
                size = (_si(sizes["w"]), _si(sizes["l"]))
            except KeyError as error:
                raise SimulationError(f"{cell}.{match.group(1)} has no {error.args[0]}") from error
            found[(cell, match.group(1).lower())] = size
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a plain size")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise SimulationError(f"{text!r} is not a plain size") from error
    return value * SUFFIXES.get(match.group(2), 1.0)


def capacitor_deck(sizes):
    """A charge deck with one copy of each capacitor behind its own ammeter, 1 V step."""
    lines = ["inis-dual block parameters: charge of each capacitor of the cells for a 1 V step",
             "vstep drive 0 pulse(0 1 1n 100p 100p 10n 20n)",
             "rdrive drive plate 1"]
    for index, ((cell, instance), (width, length)) in enumerate(sorted(sizes.items())):
        lines.append(f"x{index}_{cell}_{instance} plate meter{index} cap_cmim w={width:.6g} l={length:.6g}")
        lines.append(f"vmeter{index} meter{index} 0 0")
    lines += [".control", "set num_threads=1", "tran 10p 8n"]
    for index, (cell, instance) in enumerate(sorted(sizes)):
        lines.append(f"meas tran q{index} integ i(vmeter{index}) from=0.5n to=8n")
        lines.append(f'echo "cap_{cell}_{instance} = $&q{index}"')
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_values(charges):
    """Parameter set capacitors from measured charges, cap_CELL_INSTANCE -> C; the mean of both sides."""
    values = {}
    for name, (cell, side_p, side_n) in CAPACITORS.items():
        sides = []
        for side in (side_p, side_n):
            total = 0.0
            for instance in side:
                key = f"cap_{cell}_{instance}"
                if key not in charges:
                    raise SimulationError(f"no charge for {cell}.{instance}")
                if not charges[key] > 0:
                    raise SimulationError(f"{cell}.{instance} took a charge of {charges[key]:g}")
                total += charges[key]
            sides.append(total)
        values[name] = 0.5 * (sides[0] + sides[1])
    return values


def measure_capacitors(setup, label="shared"):
    with open(setup.netlist) as handle:
        sizes = netlist_capacitors(handle.read(), setup.cells)
    wanted = {(cell, instance) for cell, side_p, side_n in CAPACITORS.values() for instance in side_p + side_n}
    missing = sorted(f"{cell}.{instance}" for cell, instance in wanted - set(sizes))
    if missing:
        raise SimulationError(f"the netlist has no capacitor {', '.join(missing)}")
    sizes = {key: sizes[key] for key in wanted}
    with open(setup.header) as handle:
        header_text = handle.read()
    deck = capacitor_deck(sizes)
    deck = deck.replace("\n", "\n" + header_text.rstrip("\n") + "\n", 1)
    folder = os.path.join(setup.folder, label, "capacitors")
    text = run_ngspice(deck, folder)
    names = [f"cap_{cell}_{instance}" for cell, instance in sorted(sizes)]
    return capacitor_values(read_figures(text, names))


# OTA figures

def read_loop(path, min_rows):
    """dm_z, dm_b, dm_m, dm_y of a held-phase deck, with their frequency."""
    data = read_table(path, 12, min_rows=min_rows)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise RecordError(f"{path}: frequency is not increasing")
    waves = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4)]
    return freq, waves


def feedback_factor(freq, dm_b, at=BETA_FREQUENCY):
    """|b| at the given frequency, interpolated in log frequency."""
    if not freq[0] <= at <= freq[-1]:
        raise RecordError(f"the loop data do not reach {at:g} Hz")
    value = float(np.interp(np.log(at), np.log(freq), np.abs(dm_b)))
    if not 0.0 < value < 1.0:
        raise RecordError(f"feedback factor {value:g} is not between 0 and 1")
    return value


def parasitic_from_beta(beta, feedback, others):
    """Summing-node capacitance left when the known capacitors are taken from Cf (1/beta - 1)."""
    value = feedback * (1.0 / beta - 1.0) - others
    if value < 0:
        raise RecordError(f"the feedback factor {beta:.5f} leaves a negative parasitic {value:g} F")
    return value


def integrate_noise(freq, density):
    """Integrated power in V^2 of an output noise density in V/sqrt(Hz), trapezoidal in f."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape:
        raise RecordError("noise record too short")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(density)):
        raise RecordError("noise frequency not increasing or a density not finite")
    if np.any(density < 0):
        raise RecordError("negative noise density")
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))


def read_raw(path):
    """Names and real data (points x vectors) of one plot in an ngspice binary raw file."""
    if not os.path.isfile(path):
        raise RecordError(f"missing file {path}")
    with open(path, "rb") as handle:
        raw = handle.read()
    marker = raw.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path}: not a binary raw file")
    header = raw[:marker].decode("ascii", errors="replace")
    counts = {}
    for key in ("No. Variables", "No. Points"):
        match = re.search(rf"^{key}:\s*(\d+)\s*$", header, re.MULTILINE)
        if not match:
            raise RecordError(f"{path}: no '{key}' line")
        counts[key] = int(match.group(1))
    if not re.search(r"^Flags:\s*real\s*$", header, re.MULTILINE):
        raise RecordError(f"{path}: the plot is not real")
    listing = header.split("Variables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in listing if line.strip()]
    count, points = counts["No. Variables"], counts["No. Points"]
    if len(names) != count:
        raise RecordError(f"{path}: {len(names)} names for {count} vectors")
    body = raw[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RecordError(f"{path}: {len(body)} bytes of data for {count} x {points} values")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return names, data


def device_noise(names, data, within):
    """Frequency and output noise density of the devices whose names contain the given path, or one of them.

    Each device has its total spectrum (onoise_DEVICE) and its parts (onoise_DEVICE_PART); the
    totals are summed in power, so no part is counted twice.
    """
    if not names or names[0] != "frequency":
        raise RecordError("the noise plot does not start with its frequency")
    spectra = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(spectra)
    totals = [name for name in spectra
              if not any(name[:cut] in known for cut in range(len(name)) if name[cut] == "_")]
    if "onoise_spectrum" in names:
        every = np.sum(data[:, [names.index(name) for name in totals]] ** 2, axis=1)
        if not np.allclose(every, data[:, names.index("onoise_spectrum")] ** 2, rtol=1e-3, atol=0.0):
            raise RecordError("the device spectra do not add up to the output noise")
    paths = (within,) if isinstance(within, str) else tuple(within)
    chosen = [names.index(name) for name in totals if any(path in name for path in paths)]
    if not chosen:
        raise RecordError(f"no device spectrum under {' or '.join(paths)}")
    return data[:, 0], np.sqrt(np.sum(data[:, chosen] ** 2, axis=1))


def read_noise(path, within):
    names, data = read_raw(path)
    return integrate_noise(*device_noise(names, data, within))


def slew_rate(time, wave, start):
    """Largest rate towards the final value while the output is 10 to 90 % of the way there, V/s.

    The charge step first kicks the output the wrong way through the integrating capacitor,
    and the kick decays faster than the OTA slews, so only the part of the record between
    the level before the step and the final level counts.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 10 or time.shape != wave.shape:
        raise RecordError("slew record too short")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(wave)):
        raise RecordError("slew record not monotonic in time or not finite")
    if not time[0] < start < time[-1]:
        raise RecordError("the slew record does not span the step")
    initial = float(np.interp(start, time, wave))
    step = wave[-1] - initial
    if abs(step) < 0.05:
        raise RecordError(f"the output stepped only {step:.4f} V")
    progress = (wave - initial) / step
    rate = np.diff(wave) / np.diff(time) * np.sign(step)
    inside = (time[:-1] >= start) & (progress[:-1] >= 0.1) & (progress[1:] <= 0.9)
    if np.count_nonzero(inside) < 3:
        raise RecordError("too few points between 10 and 90 % of the step")
    return float(np.max(rate[inside]))


def read_slew(path, start):
    data = read_table(path, 2, min_rows=10)
    return slew_rate(data[:, 0], data[:, 1], start)


def worst_gain(*gains):
    if not gains:
        raise RecordError("no gain")
    return float(min(gains))


def measure_ota(setup, mode, number, capacitors):
    deck = os.path.join(ROOT, "benches", f"params_ota{number}.sp")
    folder, _ = run_bench(setup, mode, f"ota{number}", deck, MODES[mode])
    freq, mid = read_loop(os.path.join(folder, "loop_mid.txt"), 10)
    _, low = read_loop(os.path.join(folder, "loop_low.txt"), 1)
    _, high = read_loop(os.path.join(folder, "loop_high.txt"), 1)
    unity, _ = loop_gain.crossover(freq, loop_gain.return_ratio(*mid))
    beta = feedback_factor(freq, mid[1])
    if number == 1:
        feedback = capacitors["ci1"]
        sampling = capacitors["cs1_a"] + capacitors["cs1_b"]
        top_plate = sampling + (capacitors["cg"] if mode != "narrow" else 0.0)
    else:
        feedback = capacitors["ci2"]
        sampling = capacitors["cs2"]
        top_plate = sampling
    # the OTA's devices in a schematic, or in an extraction, where inis_dual.fingers names them xota_m1 ...
    ota_noise = read_noise(os.path.join(folder, "noise.raw"), (f".xint{number}.xota.", f".xint{number}.xota_"))
    return {
        f"ota{number}_gain": loop_gain.ota_gain(*mid),
        f"ota{number}_gain_swing_end": worst_gain(loop_gain.ota_gain(*low), loop_gain.ota_gain(*high)),
        f"ota{number}_unity_hz": unity,
        f"ota{number}_slew_v_per_s": read_slew(os.path.join(folder, "slew.txt"), 1e-9),
        f"ota{number}_noise_v2": ota_noise * (top_plate / sampling) ** 2,
        f"cp{number}": parasitic_from_beta(beta, feedback, top_plate),
    }


# Comparators

def sum_load(gain, cu, c1, c2, cth):
    """Capacitance on a feedforward sum besides its own capacitors, from the attenuation of u onto it."""
    if not 0.0 < gain < 1.0:
        raise SimulationError(f"sum gain {gain:g} is not between 0 and 1")
    value = cu / gain - (cu + c1 + c2 + cth)
    if value < 0:
        raise SimulationError(f"sum gain {gain:g} leaves a negative load {value:g} F")
    return value


def measure_comparators(setup, mode, capacitors):
    deck = os.path.join(ROOT, "benches", "comparator_offset.sp")
    _, text = run_bench(setup, mode, "comparator_offset", deck,
                        {**MODES[mode], "halvings": OFFSET_HALVINGS})
    offsets = read_figures(text, ("offset_a", "offset_b"))
    deck = os.path.join(ROOT, "benches", "params_sums.sp")
    _, text = run_bench(setup, mode, "sums", deck, MODES[mode])
    gains = read_figures(text, ("sum_gain_a", "sum_gain_b"))
    result = dict(offsets)
    for side in ("a", "b"):
        result[f"csum_{side}"] = sum_load(gains[f"sum_gain_{side}"], capacitors[f"cu_{side}"],
                                          capacitors[f"c1_{side}"], capacitors[f"c2_{side}"],
                                          capacitors[f"cth_{side}"])
    return result


# Dead time

def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def dead_time(time, phi2, connect_a, connect_b, vdd, period, after):
    """Half period less the shortest time from the DAC connection to the fall of phi2.

    connect_a and connect_b are the sums of the two switch drives of each half, of which one
    rises in every phi2, so each crosses vdd/2 once a cycle. Only phi2 pulses that start
    after the given time count.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise RecordError("timing record short or not monotonic in time")
    for wave in (phi2, connect_a, connect_b):
        if not np.all(np.isfinite(wave)):
            raise RecordError("timing record not finite")
    rises = crossings(time, np.asarray(phi2), vdd / 2, True)
    falls = crossings(time, np.asarray(phi2), vdd / 2, False)
    connects = [crossings(time, np.asarray(wave), vdd / 2, True) for wave in (connect_a, connect_b)]
    windows = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size == 0:
            continue
        fall = later[0]
        moments = []
        for edges in connects:
            inside = edges[(edges > rise - 0.25 * period) & (edges < fall)]
            if inside.size == 0:
                raise RecordError(f"a DAC half did not connect in the phi2 from {rise:.4g} s")
            moments.append(inside[0])
        windows.append(fall - max(moments))
    if not windows:
        raise RecordError("no complete phi2 pulse in the timing record")
    value = 0.5 * period - min(windows)
    if not 0.0 < value < 0.5 * period:
        raise RecordError(f"dead time {value:g} s is outside the half period")
    return float(value)


def measure_dead_time(setup, mode):
    deck = os.path.join(ROOT, "benches", "params_timing.sp")
    period = 1.0 / CLOCK_HZ[mode]
    folder, text = run_bench(setup, mode, "timing", deck,
                          {**MODES[mode], "dc_input": TIMING_DC_INPUT, "cycles": TIMING_CYCLES})
    data = read_table(os.path.join(folder, "timing.txt"), 10, min_rows=10)
    vdd = read_figures(text, ("supply_v",))["supply_v"]
    # phi2 pulses from the second clock cycle on, away from the start-up of the operating point
    return dead_time(data[:, 0], data[:, 1], data[:, 3] + data[:, 5], data[:, 7] + data[:, 9], vdd, period,
                     after=2.0 * period)


# The whole set

def measure(setup, mode, capacitors=None):
    """The parameter set of one mode. The capacitor run is the same in every mode, so a caller
    that measures several modes passes the values of one run."""
    if mode not in MODES:
        raise SimulationError(f"unknown mode {mode!r}")
    if capacitors is None:
        capacitors = measure_capacitors(setup)
    params = {
        "mode": mode,
        "clock_hz": CLOCK_HZ[mode],
        "temp_c": setup.temp,
        "vref_v": setup.vrefp - setup.vrefn,
        "cs1_half_ratio_mean": CS1_HALF_RATIO_MEAN,
    }
    params.update(capacitors)
    params.update(measure_ota(setup, mode, 1, capacitors))
    params.update(measure_ota(setup, mode, 2, capacitors))
    params.update(measure_comparators(setup, mode, capacitors))
    params["dead_time_s"] = measure_dead_time(setup, mode)
    return check_params(params)


# Sharing between the benches of one tree

# Parameters of the rows that no block run reads: the mode pins are set from the mode, and the
# timing run sets its own dc_input
ROW_PARAMETERS = ("narrow", "wider", "dc_input")
SHARED_FOLDER = os.path.join(ROOT, "build", "block_params")
# everything that a block run is made of, besides the header and the netlist
SOURCES = ("benches", "blocks", "inis_dual")


def share_key(setup, mode):
    """Digest of all that decides a mode's parameter set: the mode, the header less the row
    parameters, the netlist, and every file of the benches, blocks and this package. Comment
    lines are left out, because signoff names the bench and the row parameters in them."""
    digest = hashlib.sha256(f"{mode}\n{setup.vrefp!r} {setup.vrefn!r} {setup.temp!r} {setup.cells!r}\n".encode())
    with open(setup.header) as handle:
        for line in handle:
            words = line.strip().lower().split()
            if not words or words[0].startswith("*"):
                continue
            if len(words) >= 2 and words[0] == ".param" and words[1].split("=")[0] in ROW_PARAMETERS:
                continue
            digest.update(line.encode())
    with open(setup.netlist) as handle:
        for line in handle:
            if not line.lstrip().startswith("*"):
                digest.update(line.encode())
    for folder in SOURCES:
        base = os.path.join(ROOT, folder)
        for name in sorted(os.listdir(base)):
            path = os.path.join(base, name)
            if os.path.isfile(path) and not name.endswith(".pyc"):
                digest.update(f"\n{folder}/{name}\n".encode())
                with open(path, "rb") as handle:
                    digest.update(handle.read())
    return digest.hexdigest()


def measure_shared(setup, mode, capacitors=None, folder=SHARED_FOLDER):
    """measure(), or the set that another bench of this tree measured from the same inputs.

    The agreement bench runs the same block runs at each of its DC points, and the model bench
    at the same corner. The first to ask measures under a lock while the others wait. Returns
    (params, the run folder that measured them).
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{share_key(setup, mode)}.json")
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            with open(path) as handle:
                stored = json.load(handle)
            params = check_params(stored["params"])
            if params["mode"] == mode and isinstance(stored["measured_in"], str):
                return params, stored["measured_in"]
        except (OSError, ValueError, KeyError, TypeError, SimulationError):
            pass
        params = measure(setup, mode, capacitors)
        with open(path + ".part", "w") as handle:
            json.dump({"params": params, "measured_in": setup.folder}, handle)
        os.replace(path + ".part", path)
        return params, setup.folder


def check_params(params):
    missing = sorted(set(KEYS) - set(params))
    unknown = sorted(set(params) - set(KEYS))
    if missing or unknown:
        raise SimulationError(f"parameter set: missing {missing}, unknown {unknown}")
    for name, value in params.items():
        if name == "mode":
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{name} = {value!r} is not a finite number")
    return {name: (params[name] if name == "mode" else float(params[name])) for name in KEYS}


def write_params(params, path):
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")


def cpu_lines(base):
    """One line a run, without an equals sign, so that no figure is made of it."""
    return [f"cpu: {os.path.relpath(folder, base)} {seconds:.1f} s" for folder, seconds in CPU_SECONDS.items()]


def format_params(params, prefix=""):
    return [f"{prefix}{name} = {params[name]:.6g}" for name in KEYS if name != "mode"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--mode", choices=sorted(MODES), required=True)
    args = parser.parse_args(argv)
    try:
        setup = Setup.from_environment()
        params = measure(setup, args.mode)
        write_params(params, os.path.join(setup.folder, f"params_{args.mode}.json"))
    except (SimulationError, ValueError, OSError) as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1
    for line in format_params(params):
        print(line)
    for note in NOTES:
        print(f"note: {note}")
    for line in cpu_lines(setup.folder):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
