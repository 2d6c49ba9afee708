#!/usr/bin/env python3
"""Delay and output slew of the clock-generator gates against load, per corner."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tables" / "delay.sp"
WORK = ROOT / "build" / "tables" / "delay"

CORNERS = {
    "tt": ("mos_tt", "cap_typ", 1.2, 27),
    "slow_hot": ("mos_ss", "cap_wcs", 1.08, 125),
    "slow_cold": ("mos_ss", "cap_wcs", 1.08, -40),
    "fast_cold": ("mos_ff", "cap_bcs", 1.32, -40),
}

# name, kind, nmos width, pmos width (um); nand2 widths are per device
CELLS = [
    ("inv1", "inv", 0.5, 1.0),
    ("inv2", "inv", 1.0, 2.0),
    ("inv4", "inv", 2.0, 4.0),
    ("inv8", "inv", 4.0, 8.0),
    ("inv16", "inv", 8.0, 16.0),
    ("nand1", "nand2", 1.0, 1.0),
    ("nand2", "nand2", 2.0, 2.0),
    ("nand4", "nand2", 4.0, 4.0),
]
LOADS_FF = [5, 20, 50, 100, 200, 500]
FIGURES = ["tpd_rise_ps", "tpd_fall_ps", "rise_ps", "fall_ps"]


def cell_line(name, kind, wn, wp, a, y):
    if kind == "inv":
        return f"x{name} {a} {y} vdd 0 inv wn={wn}u wp={wp}u"
    return f"x{name} {a} vdd {y} vdd 0 nand2 wn={wn}u wp={wp}u"


def build_deck(corner):
    moslib, caplib, vdd, temp = CORNERS[corner]
    cells, measures = [], []
    for name, kind, wn, wp in CELLS:
        # One driver per cell fans out to all its load points, so the input edge is that of a tapered chain.
        # Drivers of a nand2 match its pull-down strength, two stacked devices.
        drive_wn = wn / 2 if kind == "nand2" else wn
        cells.append(f"xdrv_{name} step in_{name} vdd 0 inv wn={drive_wn}u wp={wp}u")
        for load in LOADS_FF:
            out = f"out_{name}_{load}"
            cells.append(cell_line(f"{name}_{load}", kind, wn, wp, f"in_{name}", out))
            cells.append(f"cload_{name}_{load} {out} 0 {load}f")
            half = vdd / 2
            tag = f"{name}_{load}"
            measures += [
                f"meas tran tpd_rise_{tag} trig v(in_{name}) val={half} fall=1 targ v({out}) val={half} rise=1",
                f"meas tran tpd_fall_{tag} trig v(in_{name}) val={half} rise=1 targ v({out}) val={half} fall=1",
                f"meas tran rise_{tag} trig v({out}) val={0.1 * vdd} rise=1 targ v({out}) val={0.9 * vdd} rise=1",
                f"meas tran fall_{tag} trig v({out}) val={0.9 * vdd} fall=1 targ v({out}) val={0.1 * vdd} fall=1",
            ]
        # input capacitance from the charge of an ideal ramp into one extra copy
        cells.append(f"vcin_{name} cin_{name} 0 pulse(0 {vdd} 1n 100p 100p 12n 30n)")
        cells.append(cell_line(f"{name}_cin", kind, wn, wp, f"cin_{name}", f"cout_{name}"))
        cells.append(f"ccin_{name} cout_{name} 0 20f")
        measures.append(f"meas tran qin_{name} integ i(vcin_{name}) from=0.9n to=2.5n")
    measures.append("rusage time")
    text = TEMPLATE.read_text()
    for key, value in {
        "@CORNER@": corner, "@MOSLIB@": moslib, "@CAPLIB@": caplib,
        "@VDD@": str(vdd), "@TEMP@": str(temp),
        "@CELLS@": "\n".join(cells), "@MEASURES@": "\n".join(measures),
    }.items():
        text = text.replace(key, value)
    return text


def parse_measures(log):
    values = {}
    for line in log.splitlines():
        if line.startswith("Total analysis time"):
            values["cpu_s"] = float(line.split("=")[1])
            continue
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    return values


def run_corner(corner):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / f"delay_{corner}.sp"
    deck.write_text(build_deck(corner))
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (WORK / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, env=env,
                            capture_output=True, text=True)
    (WORK / f"delay_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner} (exit {result.returncode})")
    return parse_measures(result.stdout)


def write_table(corner, values):
    vdd = CORNERS[corner][2]
    rows = []
    for name, kind, wn, wp in CELLS:
        key = f"qin_{name}"
        if key not in values:
            raise RuntimeError(f"measure {key} failed at {corner}")
        cin_ff = abs(values[key]) / vdd * 1e15
        for load in LOADS_FF:
            figures = []
            for figure in FIGURES:
                key = f"{figure.rsplit('_', 1)[0]}_{name}_{load}"
                value = values.get(key)
                if value is None or not np.isfinite(value) or value <= 0:
                    raise RuntimeError(f"measure {key} failed at {corner}")
                figures.append(value * 1e12)
            rows.append(f"{name},{kind},{wn},{wp},{cin_ff:.2f},{load}," +
                        ",".join(f"{v:.1f}" for v in figures))
    header = ("# generated by tables/delay.py from tables/delay.sp, corner "
              f"{corner}, vdd {vdd} V, L = 0.13 um, delays 50 % to 50 %, slews 10 % to 90 %\n"
              "cell,kind,wn_um,wp_um,cin_ff,load_ff," + ",".join(FIGURES) + "\n")
    (ROOT / "tables" / f"delay_{corner}.csv").write_text(header + "\n".join(rows) + "\n")
    print(f"{corner}: {len(rows)} rows, ngspice {values.get('cpu_s', float('nan')):.1f} s")


def main():
    corners = sys.argv[1:] or list(CORNERS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(run_corner, corner) for corner in corners}
    failed = False
    for corner, future in futures.items():
        try:
            write_table(corner, future.result())
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
