"""integrator1 layout on the kit's PCells, with every wire drawn here. Run with $PYTHON_EXE."""

import atexit
import os
import shutil
import sys
import tempfile

# device sizes: total width (um), length (um), drawn fingers
SIZES = {
    "tail": (480, 0.5, 48),
    "input": (160, 0.2, 16),
    "sink": (125, 1.0, 25),
    "ctrl": (115, 1.0, 23),
    "casn": (100, 0.5, 10),
    "casp": (196, 0.5, 28),
    "src": (240, 0.5, 24),
    "boost": (20, 1.0, 2),
    "load": (4, 1.0, 1),
    "cmfb_n": (4, 0.13, 1),
    "cmfb_p": (8, 0.13, 1),
    "cmfb_bias": (2, 0.13, 1),
    "boot_main": (5, 0.13, 1),
    "boot_small": (1, 0.13, 1),
    "boot_lift": (2, 0.13, 1),
    "boot_pass": (0.5, 0.13, 1),
    "top": (10, 0.13, 1),
    "refp": (10, 0.13, 1),
    "refn": (6, 0.13, 1),
    "logic_n": (1, 0.13, 1),
    "logic_p": (1, 0.13, 1),
    "inv_p": (2, 0.13, 1),
    "cg_n": (4, 0.13, 1),
    "cg_p": (8, 0.13, 1),
    "cg_wide": (2, 0.13, 1),
    "static_n": (0.5, 0.13, 1),
    "static_p": (1, 0.13, 1),
    "rst_sum": (20, 0.13, 2),
    "rst_out_n": (20, 0.13, 2),
    "rst_out_p": (40, 0.13, 4),
}

# capacitor sides (um)
CAPS = {"unit": 22.3, "boot": 10.0, "cg": 6.48, "sense": 8.0, "switched": 6.0}

PORTS = ("vinp vinn x2p x2n da_p da_n db_p db_n outp outn vrefp vrefn vcm vbp vbpc vbn vbnc "
         "phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd vss").split()
# inner nets that benches probe
PROBED = ["sum_p", "sum_n", "x2_side_p", "x2_side_n", "xota.cmfb"]

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = PDK_KLAYOUT
sys.path += [os.path.join(PDK_KLAYOUT, "python"),
             os.path.join(PDK_KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes and deletes a preprocessed module under a fixed name in the temp
# directory when it is imported, so two builds at once (the planted faults) removed each other's
# file. Each run gets a temp directory of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="integrator1_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "pSD": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m3_pin": (30, 2), "m3_text": (30, 25), "m4_pin": (50, 2), "m4_text": (50, 25),
}
POWER = ("vdd", "vss", "xota.tail")
# Sensitive nets get wide gaps to their neighbours, because long parallel runs at minimum space
# put about 0.1 fF/um between them, and between outp and outn that doubles as differential load.
SENSITIVE = ("outp", "outn", "sum_p", "sum_n", "top_p", "top_n", "xota.cmfb", "xota.foldp", "xota.foldn")
TRACK_PITCH = 1.0
SENSITIVE_PITCH = 3.0
TRACK_WIDTH = 0.4
POWER_PITCH = 2.0
POWER_WIDTH = 1.2


def mos(name, kind, drain, gate, source, bulk, size):
    return {"name": name, "kind": kind, "d": drain, "g": gate, "s": source, "b": bulk, "size": size}


def ota_devices():
    o = "xota."
    devices = {
        "tail": mos("tail", "p", o + "tail", "vbp", "vdd", "vdd", "tail"),
        "inp": mos("inp", "p", o + "foldn", "sum_n", o + "tail", o + "tail", "input"),
        "inn": mos("inn", "p", o + "foldp", "sum_p", o + "tail", o + "tail", "input"),
        "sinkp": mos("sinkp", "n", o + "foldp", "vbn", "vss", "vss", "sink"),
        "sinkn": mos("sinkn", "n", o + "foldn", "vbn", "vss", "vss", "sink"),
        "ctrlp": mos("ctrlp", "n", o + "foldp", o + "cmfb", "vss", "vss", "ctrl"),
        "ctrln": mos("ctrln", "n", o + "foldn", o + "cmfb", "vss", "vss", "ctrl"),
        "casnp": mos("casnp", "n", "outp", o + "boostp", o + "foldp", "vss", "casn"),
        "casnn": mos("casnn", "n", "outn", o + "boostn", o + "foldn", "vss", "casn"),
        "caspp": mos("caspp", "p", "outp", "vbpc", o + "srcp", "vdd", "casp"),
        "caspn": mos("caspn", "p", "outn", "vbpc", o + "srcn", "vdd", "casp"),
        "srcp": mos("srcp", "p", o + "srcp", "vbp", "vdd", "vdd", "src"),
        "srcn": mos("srcn", "p", o + "srcn", "vbp", "vdd", "vdd", "src"),
        "boostp": mos("boostp", "p", o + "boostp", o + "foldp", o + "tail", "vdd", "boost"),
        "boostn": mos("boostn", "p", o + "boostn", o + "foldn", o + "tail", "vdd", "boost"),
        "loadp": mos("loadp", "n", o + "boostp", "vbn", "vss", "vss", "load"),
        "loadn": mos("loadn", "n", o + "boostn", "vbn", "vss", "vss", "load"),
    }
    for phase, other, bias_side in (("1", "vcm", "vbn"), ("2", None, o + "cmfb")):
        for side in "pn":
            out = "out" + side if other is None else other
            devices[f"s{phase}{side}n"] = mos(f"s{phase}{side}n", "n", o + "top" + side, "phi" + phase, out, "vss", "cmfb_n")
            devices[f"s{phase}{side}p"] = mos(f"s{phase}{side}p", "p", o + "top" + side, "phi" + phase + "b", out, "vdd", "cmfb_p")
            devices[f"s{phase}b{side}"] = mos(f"s{phase}b{side}", "n", o + "bot" + side, "phi" + phase, bias_side, "vss", "cmfb_bias")
    return devices


def boot_devices(tag, signal_in, out):
    p = f"xboot{tag}."
    gate, top, bottom = p + "gate", p + "boot_top", p + "boot_bottom"
    return [
        mos(p + "main", "n", out, gate, signal_in, "vss", "boot_main"),
        mos(p + "recharge_bottom", "n", bottom, "phi1b", "vss", "vss", "boot_small"),
        mos(p + "lift_bottom", "n", bottom, gate, signal_in, "vss", "boot_lift"),
        mos(p + "pass_on", "n", p + "pass_gate", "phi1", bottom, "vss", "boot_pass"),
        mos(p + "discharge_cascode", "n", gate, "vdd", p + "discharge", "vss", "boot_small"),
        mos(p + "discharge", "n", p + "discharge", "phi1b", "vss", "vss", "boot_small"),
        mos(p + "pass_off", "p", p + "pass_gate", "phi1", "vdd", "vdd", "boot_pass"),
        mos(p + "recharge_top", "p", top, gate, "vdd", top, "boot_small"),
        mos(p + "lift_top", "p", gate, p + "pass_gate", top, top, "boot_lift"),
    ]


def dac_devices():
    devices = []
    for half in "ab":
        for kind, decision in (("straight", f"d{half}_p"), ("crossed", f"d{half}_n")):
            node = f"connect_{half}_{kind}"
            devices += [
                mos(f"nand_{half}_{kind}_top", "n", node + "_b", decision, f"nand_{half}_{kind}", "vss", "logic_n"),
                mos(f"nand_{half}_{kind}_bottom", "n", f"nand_{half}_{kind}", "phi2", "vss", "vss", "logic_n"),
                mos(f"inv_{half}_{kind}_n", "n", node, node + "_b", "vss", "vss", "logic_n"),
                mos(f"nand_{half}_{kind}_dec", "p", node + "_b", decision, "vdd", "vdd", "logic_p"),
                mos(f"nand_{half}_{kind}_clk", "p", node + "_b", "phi2", "vdd", "vdd", "logic_p"),
                mos(f"inv_{half}_{kind}_p", "p", node, node + "_b", "vdd", "vdd", "inv_p"),
            ]
        # straight decision: p side to vrefp, n side to vrefn
        devices += [
            mos(f"refp_{half}p", "p", f"bottom_{half}p", f"connect_{half}_straight_b", "vrefp", "vdd", "refp"),
            mos(f"refp_{half}n", "p", f"bottom_{half}n", f"connect_{half}_crossed_b", "vrefp", "vdd", "refp"),
            mos(f"refn_{half}p", "n", f"bottom_{half}p", f"connect_{half}_crossed", "vrefn", "vss", "refn"),
            mos(f"refn_{half}n", "n", f"bottom_{half}n", f"connect_{half}_straight", "vrefn", "vss", "refn"),
        ]
    return {d["name"]: d for d in devices}


def integrator_devices():
    devices = [
        mos("topp", "n", "top_p", "phi1e", "vrefn", "vss", "top"),
        mos("topn", "n", "top_n", "phi1e", "vrefn", "vss", "top"),
        mos("sump", "n", "top_p", "phi2", "sum_p", "vss", "top"),
        mos("sumn", "n", "top_n", "phi2", "sum_n", "vss", "top"),
        mos("cg_x2_pn", "n", "x2_side_p", "phi1", "x2n", "vss", "cg_n"),
        mos("cg_x2_pp", "p", "x2_side_p", "phi1b", "x2n", "vdd", "cg_p"),
        mos("cg_x2_nn", "n", "x2_side_n", "phi1", "x2p", "vss", "cg_n"),
        mos("cg_x2_np", "p", "x2_side_n", "phi1b", "x2p", "vdd", "cg_p"),
        mos("cg_short_n", "n", "x2_side_p", "phi2", "x2_side_n", "vss", "cg_n"),
        mos("cg_short_p", "p", "x2_side_p", "phi2b", "x2_side_n", "vdd", "cg_p"),
        mos("cg_wide_p", "n", "top_side_p", "wide", "top_p", "vss", "cg_wide"),
        mos("cg_wide_n", "n", "top_side_n", "wide", "top_n", "vss", "cg_wide"),
        mos("wide_n", "n", "wide", "narrow", "vss", "vss", "static_n"),
        mos("wide_p", "p", "wide", "narrow", "vdd", "vdd", "static_p"),
        mos("rst_sum_p", "n", "sum_p", "rst", "vrefn", "vss", "rst_sum"),
        mos("rst_sum_n", "n", "sum_n", "rst", "vrefn", "vss", "rst_sum"),
        mos("rst_outn", "n", "outp", "rst", "outn", "vss", "rst_out_n"),
        mos("rst_outp", "p", "outp", "rst_b", "outn", "vdd", "rst_out_p"),
        mos("rstb_n", "n", "rst_b", "rst", "vss", "vss", "static_n"),
        mos("rstb_p", "p", "rst_b", "rst", "vdd", "vdd", "static_p"),
    ]
    return {d["name"]: d for d in devices}


def split(fingers, unit):
    return [unit] * (fingers // unit) + ([fingers % unit] if fingers % unit else [])


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integrator1")
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}
        self.channels = []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def pcell(self, name, params, x, y):
        cell = self.variant(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, lower, x, y):
        """One via from metal `lower` (1..4) to the metal above, with pads on both."""
        self.square(f"m{lower}", x, y, 0.29)
        self.square(f"via{lower}", x, y, 0.19)
        self.square(f"m{lower + 1}", x, y, 0.29)

    def stripes(self, cell, finger_width):
        """Source and drain metal 1 stripes of a PCell, left to right."""
        found = []
        for shape in cell.shapes(self.layers["m1"]).each():
            box = shape.dbbox()
            if abs(box.height() - finger_width) < 1e-3 and box.bottom > -1e-3:
                found.append(box.center().x)
        return sorted(set(round(x, 3) for x in found))


# Wiring scheme: every terminal rises on metal 2 into the channel above its row, where each net has
# one metal 3 track. Nets that reach more than one channel, and the ports, also get one metal 4
# column right of everything. Capacitor plates reach the channels on metal 5 (bottom plate) and
# top metal 1 (top plate) tabs. Nothing crosses on the same layer, so no router is needed.


class Row:
    """MOS units in groups over tap strips, with the routing channel above.

    A group is NMOS on a ptap strip, or PMOS in its own NWell on an ntap strip tied to `bulk`.
    """

    def __init__(self, drawing, y, x0):
        self.drawing, self.y, self.x0 = drawing, y, x0
        self.x = x0
        self.height = 0.0
        self.drops = []
        self.groups = []

    def group(self, kind, bulk="vss"):
        if self.groups:
            self.groups[-1]["x1"] = self.x
            self.x += 4.5
        self.groups.append({"kind": kind, "bulk": bulk, "x0": self.x})
        self.x += 1.5
        return self.groups[-1]["x0"]

    def unit(self, device, fingers):
        w_total, length, ng = SIZES[device["size"]]
        finger = round(w_total / ng, 3)
        cell = self.drawing.pcell("nmos" if device["kind"] == "n" else "pmos",
                                  {"w": f"{finger * fingers:.3f}u", "l": f"{length}u", "ng": str(fingers)},
                                  self.x, self.y)
        self.height = max(self.height, finger)
        xs = self.drawing.stripes(cell, finger)
        if len(xs) != fingers + 1:
            raise RuntimeError(f"{device['name']}: {len(xs)} stripes for {fingers} fingers")
        top = self.y + finger
        for index, x in enumerate(xs):
            self.drops.append((self.x + x, top - 0.145, device["s"] if index % 2 == 0 else device["d"]))

        # gate bar across the fingers, contacted at every finger
        d = self.drawing
        gate_x = self.x + xs[-1] + 0.6
        d.box("poly", self.x + xs[0], top + 0.1, gate_x + 0.25, top + 0.7)
        d.box("m1", self.x + xs[0], top + 0.31, gate_x + 0.145, top + 0.59)
        for left, right in zip(xs, xs[1:]):
            d.square("cont", self.x + (left + right) / 2, top + 0.45, 0.16)
        self.drops.append((gate_x, top + 0.45, device["g"]))
        self.x = gate_x + 0.9
        return self

    def interleave(self, first, second, unit):
        """Two matched devices interdigitated in units of up to `unit` fingers, ABAB."""
        chunks = [split(SIZES[device["size"]][2], unit) for device in (first, second)]
        for index in range(max(len(chunks[0]), len(chunks[1]))):
            for device, parts in zip((first, second), chunks):
                if index < len(parts):
                    self.unit(device, parts[index])

    def finish(self):
        d = self.drawing
        self.groups[-1]["x1"] = self.x
        tap_y = self.y - 2.2
        for group in self.groups:
            x0, x1 = group["x0"], group["x1"]
            if group["kind"] == "n":
                d.pcell("ptap1", {"w": f"{x1 - x0 + 0.5:.2f}u", "l": "1u"}, x0 - 0.5, tap_y)
            else:
                d.pcell("ntap1", {"w": f"{x1 - x0 + 0.5:.2f}u", "l": "1u"}, x0 - 0.5, tap_y)
                d.box("nwell", x0 - 0.9, tap_y - 0.4, x1 + 0.4, self.y + self.height + 0.8)
            self.drops.append((x0 + 0.2, tap_y + 0.5, group["bulk"]))

    def top(self):
        return self.y + self.height + 0.8


class Channel:
    """Horizontal metal 3 tracks, one a net, between two rows."""

    def __init__(self, y):
        self.y = y
        # (x, y, net, kind), kind m1 (metal 2 riser), m5 or m5_up (bottom plate tab), tm1 or tm1_down (top plate tab)
        self.drops = []
        self.tracks = {}

    def assign(self):
        y = self.y + 1.0
        # Nets with the most risers take the lowest tracks, which keeps the parallel risers short.
        count = {}
        for drop in self.drops:
            count[drop[2]] = count.get(drop[2], 0) + 1
        for net in sorted(count, key=lambda n: (n not in POWER, -count[n], n)):
            pitch = POWER_PITCH if net in POWER else SENSITIVE_PITCH if net in SENSITIVE else TRACK_PITCH
            self.tracks[net] = y + pitch / 2
            y += pitch
        self.top = y + 1.0
        return self.top


def build(widths=None):
    """Draws everything. Given the widths of a first pass, rows align right, next to the columns."""
    d = Drawing()
    ota = ota_devices()
    integ = integrator_devices()
    dac = dac_devices()
    boots = [boot_devices(tag, vin, f"bottom_{tag}") for tag, vin in
             (("ap", "vinp"), ("an", "vinn"), ("bp", "vinp"), ("bn", "vinn"))]

    rows, channels = [], []
    y = 3.0

    def start():
        if widths is None:
            return 4.0
        return 4.0 + max(widths) - widths[len(rows)]

    def new_row(kind, bulk="vss"):
        row = Row(d, y, start())
        row.group(kind, bulk)
        rows.append(row)
        return row

    def close(row):
        row.finish()
        channel = Channel(row.top())
        channel.drops += [(x, yy, net, "m1") for x, yy, net in row.drops]
        channels.append(channel)
        return channel

    def advance(channel):
        nonlocal y
        y = channel.assign() + 3.2

    # OTA1 NMOS: folding sinks and CMFB sinks interdigitated, cascodes, booster loads, CMFB switches
    row = new_row("n")
    row.interleave(ota["sinkp"], ota["sinkn"], 5)
    row.interleave(ota["ctrlp"], ota["ctrln"], 5)
    row.interleave(ota["casnp"], ota["casnn"], 2)
    row.interleave(ota["loadp"], ota["loadn"], 1)
    for name in ("s1pn", "s1nn", "s2pn", "s2nn", "s1bp", "s1bn", "s2bp", "s2bn"):
        row.unit(ota[name], 1)
    advance(close(row))

    # OTA1 PMOS on vdd: tail, sources and cascodes interdigitated, boosters, CMFB switches
    row = new_row("p", "vdd")
    for fingers in split(SIZES["tail"][2], 12):
        row.unit(ota["tail"], fingers)
    row.interleave(ota["srcp"], ota["srcn"], 4)
    row.interleave(ota["caspp"], ota["caspn"], 4)
    row.interleave(ota["boostp"], ota["boostn"], 1)
    for name in ("s1pp", "s1np", "s2pp", "s2np"):
        row.unit(ota[name], 1)
    advance(close(row))

    # input pair in its own well on the tail, common centroid ABBA BAAB
    row = new_row("p", "xota.tail")
    fingers = SIZES["input"][2] // 4
    if fingers * 4 != SIZES["input"][2]:
        raise RuntimeError("the input pair needs a multiple of 4 fingers for its common centroid")
    for key in ("inp", "inn", "inn", "inp", "inn", "inp", "inp", "inn"):
        row.unit(ota[key], fingers)
    advance(close(row))

    # top-plate, summing, resonator and reset switches
    row = new_row("n")
    for name in ("topp", "sump", "sumn", "topn", "rst_sum_p", "rst_sum_n", "rst_outn", "rstb_n", "wide_n",
                 "cg_x2_pn", "cg_x2_nn", "cg_short_n", "cg_wide_p", "cg_wide_n"):
        row.unit(integ[name], SIZES[integ[name]["size"]][2])
    row.group("p", "vdd")
    for name in ("rst_outp", "rstb_p", "wide_p", "cg_x2_pp", "cg_x2_np", "cg_short_p"):
        row.unit(integ[name], SIZES[integ[name]["size"]][2])
    advance(close(row))

    # DAC switches next to their drivers, so the switch gates stay short
    row = new_row("n")
    for half in "ab":
        for kind in ("straight", "crossed"):
            for part in ("nand_{}_{}_top", "nand_{}_{}_bottom", "inv_{}_{}_n"):
                row.unit(dac[part.format(half, kind)], 1)
        for side in "pn":
            row.unit(dac[f"refn_{half}{side}"], 1)
    row.group("p", "vdd")
    for half in "ab":
        for kind in ("straight", "crossed"):
            for part in ("nand_{}_{}_dec", "nand_{}_{}_clk", "inv_{}_{}_p"):
                row.unit(dac[part.format(half, kind)], 1)
        for side in "pn":
            row.unit(dac[f"refp_{half}{side}"], 1)
    advance(close(row))

    # Bootstrap switches, each a compact cluster under its own capacitor. The gate, boot_top and
    # boot_bottom nets must stay short, because their wiring shares the boot charge with the gate.
    row = Row(d, y, start())
    rows.append(row)
    cluster_x = []
    for tag, boot in zip(("ap", "an", "bp", "bn"), boots):
        cluster_x.append(row.group("n"))
        for device in boot[:6]:
            row.unit(device, 1)
        row.group("p", "vdd")
        row.unit(boot[6], 1)
        row.group("p", f"xboot{tag}.boot_top")
        row.unit(boot[7], 1)
        row.unit(boot[8], 1)
    last = close(row)

    # small capacitors over the boot row, both plates reaching down into its channel
    caps = [(x, CAPS["boot"], f"xboot{tag}.boot_top", f"xboot{tag}.boot_bottom")
            for x, tag in zip(cluster_x, ("ap", "an", "bp", "bn"))]
    x = max(row.x, cluster_x[-1] + CAPS["boot"]) + 6.2
    for kind, top_net, bottom_net in [
            ("cg", "top_side_p", "x2_side_p"), ("cg", "top_side_n", "x2_side_n"),
            ("sense", "outp", "xota.cmfb"), ("sense", "outn", "xota.cmfb"),
            ("switched", "xota.topp", "xota.botp"), ("switched", "xota.topn", "xota.botn")]:
        caps.append((x, CAPS[kind], top_net, bottom_net))
        x += CAPS[kind] + 6.2
    cap_channels = [last, cap_row(d, last, caps, down=True)]

    # main array: Ci1 and both Cs1 halves in common centroid inside a ring of dummies
    pattern = [
        ["dummy"] * 6,
        ["dummy", "cin", "cip", "cip", "cin", "dummy"],
        ["dummy", "csap", "csbp", "csbn", "csan", "dummy"],
        ["dummy", "cip", "cin", "cin", "cip", "dummy"],
        ["dummy"] * 6,
    ]
    nets = {"cip": ("sum_p", "outp"), "cin": ("sum_n", "outn"), "csap": ("top_p", "bottom_ap"),
            "csan": ("top_n", "bottom_an"), "csbp": ("top_p", "bottom_bp"), "csbn": ("top_n", "bottom_bn"),
            "dummy": ("vss", "vss")}
    side = CAPS["unit"]
    array_width = len(pattern[0]) * (side + 4.2)
    array_x = start()
    # The Cs1 row is flipped, so its bottom-plate tracks never run under the summing-node tabs of
    # Ci1, whose coupling would add charge to one half more than to the other.
    for line in pattern:
        caps = [(array_x + col * (side + 4.2), side) + nets[name] for col, name in enumerate(line)]
        cap_channels.append(cap_row(d, cap_channels[-1], caps, flip="csap" in line))
    cap_channels[-1].assign()

    d.widths = [row.x - row.x0 for row in rows] + [array_width]
    draw_routing(d, rows, channels[:-1] + cap_channels)
    return d


def cap_row(d, below, caps, down=False, flip=False):
    """Capacitors (x, side, top net, bottom net) over channel `below`; returns the channel above them.

    Normally bottom plates reach down into `below` and top plates up into the new channel. With
    `down` both reach down. With `flip` top plates reach down and bottom plates up.
    """
    plates, top_drops = [], []
    for x, side, top_net, bottom_net in caps:
        plates.append(d.variant("cmim", {"w": f"{side}u", "l": f"{side}u"}).dbbox_per_layer(d.layers["tm1"]))
        if not flip:
            below.drops.append([x + 0.5, None, bottom_net, "m5"])
        if down or flip:
            # a flipped row's top tabs keep clear of the top tabs rising from the row below
            offset = 5.0 if flip else 1.0
            top_drops.append([x + plates[-1].right - offset, None, top_net, "tm1_down"])
            below.drops.append(top_drops[-1])
    below.assign()
    y = below.top + 1.6
    for drop in below.drops:
        if drop[1] is None:
            drop[1] = y - 0.6
    for drop, plate in zip(top_drops, plates):
        drop[1] = y + plate.bottom
    above = Channel(y + max(side for _, side, _, _ in caps) + 0.6)
    for (x, side, top_net, bottom_net), plate in zip(caps, plates):
        d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
        if flip:
            above.drops.append([x + 3.0, y + side + 0.6, bottom_net, "m5_up"])
        elif not down:
            above.drops.append([x + plate.right - 1.0, y + plate.top, top_net, "tm1"])
    return above


def draw_routing(d, rows, channels):
    # nets on more than one channel, and every port, get a metal 4 column on the right
    seen = {}
    for index, channel in enumerate(channels):
        for net in channel.tracks:
            seen.setdefault(net, set()).add(index)
    right = max(max(row.x for row in rows), max(x for ch in channels for x, _, _, _ in ch.drops)) + 4.0
    spine_nets = sorted(net for net, where in seen.items() if len(where) > 1 or net in PORTS)
    spine_nets = sorted(spine_nets, key=lambda n: (n not in POWER, n))
    columns = {}
    x = right
    for net in spine_nets:
        width = POWER_WIDTH * 2 if net in POWER else TRACK_WIDTH
        gap = 3.0 if net in SENSITIVE else 1.0 if net in POWER else 0.6
        if net in SENSITIVE:
            x += gap - 0.6
        columns[net] = x + width / 2
        x += width + gap
    # ports that no device uses (vbnc, phi2e) still get a labelled stub
    for net in [net for net in PORTS if net not in columns]:
        columns[net] = x + TRACK_WIDTH / 2
        x += TRACK_WIDTH + 0.6

    for channel in channels:
        for x_drop, y_drop, net, kind in channel.drops:
            track = channel.tracks[net]
            if kind == "m1":
                d.via(1, x_drop, y_drop)
                d.box("m2", x_drop - 0.1, y_drop, x_drop + 0.1, track)
                d.via(2, x_drop, track)
            elif kind in ("m5", "m5_up"):
                if kind == "m5":
                    d.box("m5", x_drop - 0.5, y_drop + 0.6, x_drop + 0.5, track - 0.5)
                else:
                    d.box("m5", x_drop - 0.5, y_drop - 0.6, x_drop + 0.5, track + 0.5)
                d.via(4, x_drop, track)
                d.square("m4", x_drop, track, 0.5)
                d.via(3, x_drop, track)
            else:
                if kind == "tm1":
                    d.box("tm1", x_drop - 1.0, y_drop - 0.5, x_drop + 1.0, track + 1.0)
                else:
                    d.box("tm1", x_drop - 1.0, y_drop + 0.5, x_drop + 1.0, track - 1.0)
                d.square("tv1", x_drop, track, 0.42)
                d.square("m5", x_drop, track, 1.0)
                d.via(4, x_drop, track)
                d.square("m4", x_drop, track, 0.5)
                d.via(3, x_drop, track)

        for net, track in channel.tracks.items():
            xs = [x_drop for x_drop, _, n, _ in channel.drops if n == net]
            width = POWER_WIDTH if net in POWER else TRACK_WIDTH
            lo, hi = min(xs) - 0.25, max(xs) + 0.25
            if net in columns:
                hi = max(hi, columns[net] + 0.25)
                d.via(3, columns[net], track)
            d.box("m3", lo, track - width / 2, hi, track + width / 2)

    top = max(ch.top for ch in channels)
    for net, x in columns.items():
        tracks = [ch.tracks[net] for ch in channels if net in ch.tracks]
        width = POWER_WIDTH * 2 if net in POWER else TRACK_WIDTH
        y0 = min(tracks) - 0.3 if tracks else top - 3.0
        y1 = max(tracks) + 0.3 if tracks else top
        if y1 - y0 < 3.0:
            y1 = y0 + 3.0
        d.box("m4", x - width / 2, y0, x + width / 2, y1)
        if net in PORTS:
            d.box("m4_pin", x - width / 2, y1 - 1.0, x + width / 2, y1)
            d.top.shapes(d.layers["m4_text"]).insert(db.DText(net, db.DTrans(x, y1 - 0.5)))
    for net in PROBED:
        for ch in channels:
            if net in ch.tracks:
                xs = [x_drop for x_drop, _, n, _ in ch.drops if n == net]
                d.top.shapes(d.layers["m3_text"]).insert(db.DText(net.replace(".", "_"), db.DTrans(min(xs), ch.tracks[net])))
                break


def main():
    d = build(build().widths)
    out = os.path.join(ROOT, "build", "gds", "integrator1.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    d.layout.write(out)
    box = d.top.dbbox()
    print(f"integrator1: {box.width():.1f} x {box.height():.1f} um, {out}")
    if "--png" in sys.argv:
        write_png(out, os.path.join(ROOT, "doc", "integrator1_layout.png"))


def write_png(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK_KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
