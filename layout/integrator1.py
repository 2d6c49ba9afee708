"""integrator1 layout on the kit's PCells, mirror-symmetric about x = 0, with every wire drawn here. Run with $PYTHON_EXE."""

import atexit
import os
import shutil
import sys
import tempfile

# device sizes: total width (um), length (um), drawn fingers
SIZES = {
    "tail": (480, 0.5, 48),
    "input": (320, 0.2, 32),
    "sink": (60, 1.0, 12),
    "ctrl": (180, 1.0, 36),
    "casn": (300, 0.5, 30),
    "casp": (300, 0.5, 30),
    "src": (240, 0.5, 24),
    "boost": (20, 1.0, 2),
    "boost_src": (60, 0.5, 6),
    "boost_diode": (6, 1.0, 1),
    "load": (8, 1.0, 2),
    "cmfb_n": (8, 0.13, 1),
    "cmfb_p": (16, 0.13, 2),
    "cmfb_bias": (4, 0.13, 1),
    "boot_main": (5, 0.13, 1),
    "boot_small": (1, 0.13, 1),
    "boot_lift": (2, 0.13, 1),
    "boot_pass": (0.5, 0.13, 1),
    "top": (20, 0.13, 2),
    "refp": (20, 0.13, 2),
    "refn": (12, 0.13, 2),
    "logic_n": (4, 0.13, 1),
    "logic_p": (4, 0.13, 1),
    "logic_rst": (12, 0.13, 2),
    "inv_p": (8, 0.13, 1),
    "cg_n": (8, 0.13, 1),
    "cg_p": (16, 0.13, 2),
    "cg_wide": (2, 0.13, 1),
    "static_n": (0.6, 0.13, 1),
    "static_p": (1, 0.13, 1),
    "rst_sum": (20, 0.13, 2),
    "rst_out_n": (20, 0.13, 2),
    "rst_out_p": (40, 0.13, 4),
    "antenna": (0.78, 0.13, 1),
}

# capacitor sides (um); the unit is half of a Cs1 half, 0.375 pF with its edge term
CAPS = {"unit": 15.75, "boot": 10.0, "cg": 6.48, "sense": 8.0, "switched": 6.0}

PORTS = ("vinp vinn x2p x2n da_p da_n db_p db_n outp outn vrefp vrefn vcm vbp vbpc vbn vbnc "
         "phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd vss").split()
# inner nets that benches probe
PROBED = ["sum_p", "sum_n", "x2_side_p", "x2_side_n", "xota.cmfb"]
# port nets that reach gates only, each with antenna protection on both halves (or its own half);
# the bias nets get theirs in the OTA rows
ANTENNA = ["phi1", "phi1b", "phi1e", "phi2", "phi2b", "narrow", "rst", "da_{s}", "db_{s}"]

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
    "m3_pin": (30, 2), "m3_text": (30, 25),
}
POWER = ("vdd", "vss")
# Every sensitive track and column gets a vss shield on each side, so no clock line or other
# sensitive net runs beside it.
SENSITIVE = ("sum_p", "sum_n", "top_p", "top_n", "top_side_p", "top_side_n", "outp", "outn",
             "bottom_ap", "bottom_an", "bottom_bp", "bottom_bn", "xota.topp", "xota.topn",
             "xota.botp", "xota.botn", "xota.cmfb")
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
POWER_PITCH = 2.0
POWER_WIDTH = 1.2


# Devices are written for one half: {s} is the half's own side and {o} the other side. The p half
# sits at x < 0 and the n half is its mirror image at x > 0.

def mos(name, kind, drain, gate, source, bulk, size, fingers=None):
    return {"name": name, "kind": kind, "d": drain, "g": gate, "s": source, "b": bulk, "size": size,
            "fingers": fingers}


def dummy(kind, size, rail):
    return mos("dummy", kind, rail, rail, rail, rail, size, 1)


def half_size(size):
    """A device split across both halves: each half draws half the width."""
    width, length, fingers = SIZES[size]
    return (width / 2, length, max(fingers // 2, 1))


def ota_devices():
    o = "xota."
    return {
        "tail": mos("tail", "p", o + "tail", "vbp", "vdd", "vdd", "tail", SIZES["tail"][2] // 2),
        "in_s": mos("in_s", "p", o + "fold{s}", "sum_{s}", o + "tail", o + "tail", "input"),
        "in_o": mos("in_o", "p", o + "fold{o}", "sum_{o}", o + "tail", o + "tail", "input"),
        "sink": mos("sink", "n", o + "fold{s}", "vbn", "vss", "vss", "sink"),
        "ctrl": mos("ctrl", "n", o + "fold{s}", o + "cmfb", "vss", "vss", "ctrl"),
        "casn": mos("casn", "n", "out{s}", o + "boost{s}", o + "fold{s}", "vss", "casn"),
        "casp": mos("casp", "p", "out{s}", "vbpc", o + "src{s}", "vdd", "casp"),
        "src": mos("src", "p", o + "src{s}", "vbp", "vdd", "vdd", "src"),
        "boost": mos("boost", "p", o + "boost{s}", o + "fold{s}", o + "bsrc", "vdd", "boost"),
        "bsrc": mos("bsrc", "p", o + "bsrc", "vbp", "vdd", "vdd", "boost_src/2"),
        "bdio": mos("bdio", "p", "vss", "vss", o + "bsrc", "vdd", "boost_diode/2"),
        "load": mos("load", "n", o + "boost{s}", "vbn", "vss", "vss", "load"),
        "s1n": mos("s1n", "n", o + "top{s}", "phi1", "vcm", "vss", "cmfb_n"),
        "s1p": mos("s1p", "p", o + "top{s}", "phi1b", "vcm", "vdd", "cmfb_p"),
        "s1b": mos("s1b", "n", o + "bot{s}", "phi1", "vbn", "vss", "cmfb_bias"),
        "s2n": mos("s2n", "n", o + "top{s}", "phi2", "out{s}", "vss", "cmfb_n"),
        "s2p": mos("s2p", "p", o + "top{s}", "phi2b", "out{s}", "vdd", "cmfb_p"),
        "s2b": mos("s2b", "n", o + "bot{s}", "phi2", o + "cmfb", "vss", "cmfb_bias"),
    }


def integrator_devices():
    return {
        "top": mos("top", "n", "top_{s}", "phi1e", "vrefn", "vss", "top"),
        "sum": mos("sum", "n", "top_{s}", "phi2", "sum_{s}", "vss", "top"),
        "cg_x2_n": mos("cg_x2_n", "n", "x2_side_{s}", "phi1", "x2{o}", "vss", "cg_n"),
        "cg_x2_p": mos("cg_x2_p", "p", "x2_side_{s}", "phi1b", "x2{o}", "vdd", "cg_p"),
        "cg_wide": mos("cg_wide", "n", "top_side_{s}", "wide", "top_{s}", "vss", "cg_wide"),
        "rst_sum": mos("rst_sum", "n", "sum_{s}", "rst", "vrefn", "vss", "rst_sum"),
        # shared devices, half on each side
        "cg_short_n": mos("cg_short_n", "n", "x2_side_{s}", "phi2", "x2_side_{o}", "vss", "cg_n/2"),
        "cg_short_p": mos("cg_short_p", "p", "x2_side_{s}", "phi2b", "x2_side_{o}", "vdd", "cg_p/2"),
        "rst_outn": mos("rst_outn", "n", "out{s}", "rst", "out{o}", "vss", "rst_out_n/2"),
        "rst_outp": mos("rst_outp", "p", "out{s}", "rst_b", "out{o}", "vdd", "rst_out_p/2"),
        "wide_n": mos("wide_n", "n", "wide", "narrow", "vss", "vss", "static_n/2"),
        "wide_p": mos("wide_p", "p", "wide", "narrow", "vdd", "vdd", "static_p/2"),
        "rstb_n": mos("rstb_n", "n", "rst_b", "rst", "vss", "vss", "static_n/2"),
        "rstb_p": mos("rstb_p", "p", "rst_b", "rst", "vdd", "vdd", "static_p/2"),
    }


def boot_devices(half):
    p = "xboot" + half + "{s}."
    gate, top, bottom = p + "gate", p + "boot_top", p + "boot_bottom"
    signal_in, out = "vin{s}", "bottom_" + half + "{s}"
    return [
        mos("main", "n", out, gate, signal_in, "vss", "boot_main"),
        mos("lift_bottom", "n", bottom, gate, signal_in, "vss", "boot_lift"),
        mos("recharge_bottom", "n", bottom, "phi1b", "vss", "vss", "boot_small"),
        mos("pass_on", "n", p + "pass_gate", "phi1", bottom, "vss", "boot_pass"),
        mos("discharge_cascode", "n", gate, "vdd", p + "discharge", "vss", "boot_small"),
        mos("discharge", "n", p + "discharge", "phi1b", "vss", "vss", "boot_small"),
        mos("pass_off", "p", p + "pass_gate", "phi1", "vdd", "vdd", "boot_pass"),
        mos("recharge_top", "p", top, gate, "vdd", top, "boot_small"),
        mos("lift_top", "p", gate, p + "pass_gate", top, top, "boot_lift"),
    ]


def dac_devices(half):
    """One half's DAC switches and the driver of its own decision.

    The p half's straight driver (da_p) mirrors the n half's crossed driver (da_n). Each driver
    works a PMOS switch on its own half and an NMOS switch on the other half.
    """
    own = "{own}"
    node = f"connect_{half}_{own}"
    decision = f"d{half}_{{s}}"
    nand = f"nand_{half}_{own}"
    return {
        "nand_top": mos("nand_top", "n", node + "_b", decision, nand, "vss", "logic_n"),
        "nand_bottom": mos("nand_bottom", "n", nand, "phi2", nand + "_rst", "vss", "logic_n"),
        "nand_rst": mos("nand_rst", "n", nand + "_rst", "rst_b", "vss", "vss", "logic_rst"),
        "inv_n": mos("inv_n", "n", node, node + "_b", "vss", "vss", "logic_n"),
        "nand_dec": mos("nand_dec", "p", node + "_b", decision, "vdd", "vdd", "logic_p"),
        "nand_clk": mos("nand_clk", "p", node + "_b", "phi2", "vdd", "vdd", "logic_p"),
        "nand_rst_p": mos("nand_rst_p", "p", node + "_b", "rst_b", "vdd", "vdd", "static_p"),
        "inv_p": mos("inv_p", "p", node, node + "_b", "vdd", "vdd", "inv_p"),
        "refp": mos("refp", "p", f"bottom_{half}{{s}}", f"connect_{half}_{own}_b", "vrefp", "vdd", "refp"),
        "refn": mos("refn", "n", f"bottom_{half}{{s}}", f"connect_{half}_{{other}}", "vrefn", "vss", "refn"),
    }


def name(template, side):
    other = "n" if side == "p" else "p"
    return template.format(s=side, o=other, own="straight" if side == "p" else "crossed",
                           other="crossed" if side == "p" else "straight")


def sizes_of(device):
    if device["size"].endswith("/2"):
        return half_size(device["size"][:-2])
    return SIZES[device["size"]]


def split(fingers, unit):
    return [unit] * (fingers // unit) + ([fingers % unit] if fingers % unit else [])


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integrator1")
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}
        self.mirror = {}
        self.all_channels = []
        self.plan = None
        self.seen, self.nearest, self.xsum = {}, {}, {}
        self.drop_xs, self.tabs, self.plates = {}, set(), []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def variant(self, cell_name, params):
        key = (cell_name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(cell_name, "SG13_dev", params)
        return self.pcells[key]

    def pcell(self, cell_name, params, sign, u, y):
        """A PCell whose left edge sits u from the axis on the side of sign, mirrored on the p side."""
        cell = self.variant(cell_name, params)
        if sign > 0:
            trans = db.DCplxTrans(1, 0, False, u, y)
        else:
            trans = db.DCplxTrans(1, 180, True, -u, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def both(self, layer, u0, y0, u1, y1):
        """One box on each half, mirrored."""
        self.box(layer, -u0, y0, -u1, y1)
        self.box(layer, u0, y0, u1, y1)

    def via(self, lower, x, y):
        """One via from metal `lower` (1..4) to the metal above, with pads on both."""
        self.square(f"m{lower}", x, y, 0.29)
        self.square(f"via{lower}", x, y, 0.19)
        self.square(f"m{lower + 1}", x, y, 0.29)

    def pair(self, template):
        """Both halves' names of a net, recorded as mirror images."""
        p, n = name(template, "p"), name(template, "n")
        self.mirror[p], self.mirror[n] = n, p
        return p, n

    def stripes(self, cell, finger_width):
        """Source and drain metal 1 stripes of a PCell, left to right."""
        found = []
        for shape in cell.shapes(self.layers["m1"]).each():
            box = shape.dbbox()
            if abs(box.height() - finger_width) < 1e-3 and box.bottom > -1e-3:
                found.append(box.center().x)
        return sorted(set(round(x, 3) for x in found))


# Wiring scheme: every terminal rises on metal 2 into the channel above its row, where its net has
# a metal 3 track. Nets whose runs do not overlap share a track height, so a net of one half and
# its mirror sit at the same height on either side of the axis. Sensitive nets get heights of
# their own between vss shields. Nets that reach more than one channel get a metal 4 column, placed
# over the rows where the net already has risers, on its own half (mirrored for the other half) or
# on both halves for the common nets. Capacitor plates reach the channels on metal 5 (bottom
# plate) and top metal 1 (top plate) tabs. Nothing crosses on the same layer.


class Row:
    """Both halves of a device row, drawn outward from the axis, over tap strips, channel above."""

    def __init__(self, drawing, y):
        self.drawing, self.y = drawing, y
        self.u = 0.0
        self.height = 0.0
        self.drops = []
        self.groups = []

    def group(self, kind, bulk="vss", gap=4.5):
        if self.groups:
            self.groups[-1]["u1"] = self.u
            self.u += gap
        self.groups.append({"kind": kind, "bulk": bulk, "u0": self.u, "center": self.u < 0.5})
        self.u += 1.5

    def unit(self, device, fingers=None):
        width, length, ng = sizes_of(device)
        fingers = fingers or device["fingers"] or ng
        finger = round(width / ng, 3)
        params = {"w": f"{finger * fingers:.3f}u", "l": f"{length}u", "ng": str(fingers)}
        d = self.drawing
        cell = d.variant("nmos" if device["kind"] == "n" else "pmos", params)
        xs = d.stripes(cell, finger)
        if len(xs) != fingers + 1:
            raise RuntimeError(f"{device['name']}: {len(xs)} stripes for {fingers} fingers")
        self.height = max(self.height, finger)
        top = self.y + finger
        gate_u = self.u + xs[-1] + 0.6
        for sign, side in ((-1, "p"), (1, "n")):
            d.pcell("nmos" if device["kind"] == "n" else "pmos", params, sign, self.u, self.y)
            for index, x in enumerate(xs):
                net = device["s"] if index % 2 == 0 else device["d"]
                self.drops.append((sign * (self.u + x), top - 0.145, name(net, side)))
            # gate bar across the fingers, contacted at every finger
            d.box("poly", sign * (self.u + xs[0]), top + 0.1, sign * (gate_u + 0.25), top + 0.7)
            d.box("m1", sign * (self.u + xs[0]), top + 0.31, sign * (gate_u + 0.145), top + 0.59)
            for left, right in zip(xs, xs[1:]):
                d.square("cont", sign * (self.u + (left + right) / 2), top + 0.45, 0.16)
            self.drops.append((sign * gate_u, top + 0.45, name(device["g"], side)))
        for net in ("d", "g", "s"):
            d.pair(device[net])
        self.u = gate_u + 0.9
        return self

    def units(self, device, unit):
        fingers = device["fingers"] or sizes_of(device)[2]
        for part in split(fingers, unit):
            self.unit(device, part)

    def matched(self, device, unit):
        """A matched set in units, with a dummy finger of the same size at each end."""
        rail = "vss" if device["kind"] == "n" else "vdd"
        self.unit(dummy(device["kind"], device["size"], rail))
        self.units(device, unit)
        self.unit(dummy(device["kind"], device["size"], rail))

    def diode(self, net):
        """Antenna protection on the net of each half: the drain of an off PMOS in the vdd well.

        The kit's dantenna and dpantenna cells made the operating point of the cold and narrow-mode
        runs fail (NaN under gmin stepping), so the same p+ junction is drawn as a transistor drain.
        """
        self.unit(mos("tie_down", "p", net, "vdd", "vdd", "vdd", "antenna"))

    def finish(self):
        d = self.drawing
        self.groups[-1]["u1"] = self.u
        tap_y = self.y - 2.2
        for group in self.groups:
            u0, u1 = group["u0"], group["u1"]
            cell = "ptap1" if group["kind"] == "n" else "ntap1"
            if group["center"]:
                d.pcell(cell, {"w": f"{2 * u1 + 1.0:.2f}u", "l": "1u"}, 1, -u1 - 0.5, tap_y)
                if group["kind"] == "p":
                    d.box("nwell", -u1 - 0.4, tap_y - 0.4, u1 + 0.4, self.y + self.height + 0.8)
                tap_u = 1.0
            else:
                for sign in (-1, 1):
                    d.pcell(cell, {"w": f"{u1 - u0 + 0.5:.2f}u", "l": "1u"}, sign, u0 - 0.5, tap_y)
                if group["kind"] == "p":
                    d.both("nwell", u0 - 0.9, tap_y - 0.4, u1 + 0.4, self.y + self.height + 0.8)
                tap_u = u0 + 0.2
            for sign, side in ((-1, "p"), (1, "n")):
                self.drops.append((sign * tap_u, tap_y + 0.5, name(group["bulk"], side)))
            d.pair(group["bulk"])

    def top(self):
        return self.y + self.height + 0.8


class Channel:
    """Horizontal metal 3 tracks between two rows."""

    def __init__(self, drawing, y):
        self.drawing, self.y = drawing, y
        self.index = len(drawing.all_channels)
        drawing.all_channels.append(self)
        # (x, y, net, kind), kind m1 (metal 2 riser), m5 or m5_up (bottom plate tab), tm1 or tm1_down (top plate tab)
        self.drops = []
        self.tracks = []
        self.flip = False

    def assign(self):
        """Packs the tracks: nets with disjoint runs share a height, sensitive nets go between shields."""
        d = self.drawing
        mirror, plan = d.mirror, d.plan
        self.tracks = []
        xs = {}
        for drop in self.drops:
            xs.setdefault(drop[2], []).append(drop[0])
        if not xs:
            self.top = self.y + 0.5
            return self.top
        for drop in self.drops:
            if drop[3] != "m1":
                d.tabs.add((round(drop[0], 3), self.index))
        for net, values in xs.items():
            d.drop_xs.setdefault(net, {})[self.index] = values
            d.seen.setdefault(net, set()).add(self.index)
            d.nearest[net] = min(d.nearest.get(net, (1e9, 0)), (min(abs(x) for x in values), self.index))
            d.xsum[net] = d.xsum.get(net, 0.0) + sum(values)
        span = (min(min(v) for v in xs.values()) - 0.6, max(max(v) for v in xs.values()) + 0.6)

        # Cs1 halves of one side run equally far toward and across the axis, so that both bottom
        # plates pass the same tabs and columns of the summing group.
        for side, inner in (("p", max), ("n", min)):
            halves = [f"bottom_a{side}", f"bottom_b{side}"]
            if all(half in xs for half in halves):
                end = inner(inner(xs[half]) for half in halves)
                xs.update({half: xs[half] + [end] for half in halves})

        def multi(net):
            return plan is not None and len(plan["channels"].get(net, ())) > 1

        def segment(net, values, side=None):
            """(net, x0, x1, reach0, reach1): the run, and the run with its way out to its column."""
            x0, x1 = min(values) - 0.25, max(values) + 0.25
            reach0, reach1 = x0, x1
            for x in plan["columns"].get(net, ()) if plan else ():
                if (x < 0 and x0 < 0 and side != 1) or (x > 0 and x1 > 0 and side != -1):
                    reach0, reach1 = min(reach0, x - 0.5), max(reach1, x + 0.5)
            return (net, x0, x1, reach0, reach1)

        items = []
        done = set()
        for net in sorted(xs, key=lambda n: (-len(xs[n]), min(n, mirror.get(n, n)))):
            if net in done or net in POWER:
                continue
            partner = mirror.get(net, net)
            members = [net] if partner == net or partner not in xs else [net, partner]
            done.update(members)
            sensitive = any(member in SENSITIVE for member in members)
            if len(members) == 2:
                first, second = (xs[member] for member in members)
                if max(first) < min(second) - 1.5 or max(second) < min(first) - 1.5:
                    items.append(([segment(m, xs[m]) for m in members], sensitive))
                else:
                    # a pair that crosses the axis takes two tracks, each between shields, so that
                    # both see the same neighbours
                    items += [([segment(m, xs[m])], True) for m in members]
                continue
            left = [x for x in xs[net] if x < 0]
            right = [x for x in xs[net] if x > 0]
            # A common net that reaches the columns on both sides elsewhere runs out to them here,
            # one half each way, and leaves the middle free.
            if (multi(net) and plan["cross"][net] != self.index and left and right
                    and min(abs(x) for x in xs[net]) > 2.0):
                items.append(([segment(net, left, -1), segment(net, right, 1)], sensitive))
            else:
                items.append(([segment(net, xs[net])], sensitive))

        def place(rows, segments):
            for number, taken in enumerate(rows):
                if all(r1 + 0.8 < a or r0 - 0.8 > b for *_, r0, r1 in segments for a, b in taken):
                    taken += [(r0, r1) for *_, r0, r1 in segments]
                    return number
            rows.append([(r0, r1) for *_, r0, r1 in segments])
            return len(rows) - 1

        free, shielded = [], []
        placed = []
        for segments, sensitive in sorted(items, key=lambda item: -max(s[4] - s[3] for s in item[0])):
            rows = shielded if sensitive else free
            placed.append((segments, sensitive, place(rows, segments)))

        # Plate tabs need room to the plates above and below (TopMetal1 spacing); risers do not.
        margin = 0.5 if all(drop[3] == "m1" for drop in self.drops) else 1.0
        y = self.y + margin
        for net in POWER:
            if net in xs:
                self.tracks.append({"net": net, "y": y + POWER_PITCH / 2, "x0": min(xs[net]) - 0.25,
                                    "x1": max(xs[net]) + 0.25, "width": POWER_WIDTH})
                y += POWER_PITCH
        heights = {}
        for number in range(len(free)):
            heights[(False, number)] = y + TRACK_PITCH / 2
            y += TRACK_PITCH
        order = range(len(shielded))
        for position, number in enumerate(reversed(order) if self.flip else order):
            if position == 0:
                self.tracks.append({"net": "vss", "y": y + TRACK_PITCH / 2, "x0": span[0], "x1": span[1],
                                    "width": TRACK_WIDTH, "shield": True})
                y += TRACK_PITCH
            heights[(True, number)] = y + TRACK_PITCH / 2
            y += TRACK_PITCH
            self.tracks.append({"net": "vss", "y": y + TRACK_PITCH / 2, "x0": span[0], "x1": span[1],
                                "width": TRACK_WIDTH, "shield": True})
            y += TRACK_PITCH
        for segments, sensitive, number in placed:
            for net, x0, x1, _, _ in segments:
                self.tracks.append({"net": net, "y": heights[(sensitive, number)], "x0": x0, "x1": x1,
                                    "width": TRACK_WIDTH})
        self.top = y + margin
        return self.top


def build(plan=None):
    d = Drawing()
    d.plan = plan
    ota = ota_devices()
    integ = integrator_devices()
    channels = []
    y = 3.0

    def close(row):
        nonlocal y
        row.finish()
        channel = Channel(d, row.top())
        channel.drops += [(x, yy, net, "m1") for x, yy, net in row.drops]
        channels.append(channel)
        y = channel.assign() + 3.2
        return channel

    # OTA1 NMOS: CMFB sinks and booster loads, then folding sinks, cascodes and CMFB switches, each
    # matched set between dummies
    row = Row(d, y)
    row.group("n")
    row.matched(ota["ctrl"], 9)
    row.unit(ota["load"])
    close(row)

    row = Row(d, y)
    row.group("n")
    row.matched(ota["sink"], 6)
    row.matched(ota["casn"], 10)
    for key in ("s1n", "s2n", "s1b", "s2b"):
        row.unit(ota[key])
    close(row)

    # OTA1 PMOS on vdd: tail halves and sources, then cascodes, boosters with their source bias,
    # CMFB switches, the antenna protection of the bias lines and the output reset
    row = Row(d, y)
    row.group("p", "vdd")
    row.matched(ota["tail"], 12)
    row.matched(ota["src"], 4)
    close(row)

    row = Row(d, y)
    row.group("p", "vdd")
    row.matched(ota["casp"], 5)
    row.units(ota["boost"], 1)
    row.unit(ota["bsrc"])
    row.unit(ota["bdio"])
    for key in ("s1p", "s2p"):
        row.unit(ota[key])
    for net in ("vbp", "vbpc", "vbn"):
        row.diode(net)
    for key in ("rst_outp", "rstb_p"):
        row.unit(integ[key])
    row.group("n")
    for key in ("rst_outn", "rstb_n"):
        row.unit(integ[key])
    close(row)

    # Input pair in its own well on the tail, common centroid across the axis: each half holds
    # own, other, other, own from the axis out, so both devices centre on x = 0. The top-plate,
    # summing, resonator and reset switches follow outside its guard ring, the shared devices
    # split in halves.
    row = Row(d, y)
    row.group("p", "xota.tail")
    fingers = SIZES["input"][2] // 4
    if fingers * 4 != SIZES["input"][2]:
        raise RuntimeError("the input pair needs a multiple of 4 fingers for its common centroid")
    pair_dummy = dummy("p", "input", "xota.tail")
    row.unit(pair_dummy)
    for key in ("in_s", "in_o", "in_o", "in_s"):
        row.unit(ota[key], fingers)
    row.unit(pair_dummy)
    pair_u1 = row.u
    row.group("n", gap=6.5)
    for key in ("cg_short_n", "wide_n", "top", "sum", "rst_sum", "cg_wide", "cg_x2_n"):
        row.unit(integ[key])
    row.group("p", "vdd")
    for key in ("cg_short_p", "wide_p", "cg_x2_p"):
        row.unit(integ[key])
    row.finish()
    channel = Channel(d, row.top() + 1.5)
    channel.drops += [(x, yy, net, "m1") for x, yy, net in row.drops]
    guard_ring(d, row, channel, pair_u1)
    channels.append(channel)
    y = channel.assign() + 3.2

    # DAC switches with their drivers, and the antenna diodes of the clock and decision lines
    row = Row(d, y)
    row.group("n")
    for half in "ab":
        dac = dac_devices(half)
        for key in ("nand_top", "nand_bottom", "nand_rst", "inv_n", "refn"):
            row.unit(dac[key])
    row.group("p", "vdd")
    for half in "ab":
        dac = dac_devices(half)
        for key in ("nand_dec", "nand_clk", "nand_rst_p", "inv_p", "refp"):
            row.unit(dac[key])
    for net in ANTENNA:
        row.diode(net)
    close(row)

    # Bootstrap switches, each a compact cluster under its own capacitor. The gate, boot_top and
    # boot_bottom nets must stay short, because their wiring shares the boot charge with the gate.
    row = Row(d, y)
    for half in "ab":
        boot = boot_devices(half)
        row.group("n")
        for device in boot[:6]:
            row.unit(device)
        row.group("p", "vdd")
        row.unit(boot[6])
        row.group("p", boot[7]["b"])
        row.unit(boot[7])
        row.unit(boot[8])
    last = close(row)

    # small capacitors over the boot row, both plates reaching down into its channel
    caps = []
    u = 1.0
    for kind, top_net, bottom_net in [
            ("boot", "xbootb{s}.boot_top", "xbootb{s}.boot_bottom"),
            ("boot", "xboota{s}.boot_top", "xboota{s}.boot_bottom"),
            ("cg", "top_side_{s}", "x2_side_{s}"), ("sense", "out{s}", "xota.cmfb"),
            ("switched", "xota.top{s}", "xota.bot{s}")]:
        caps.append((u, CAPS[kind], top_net, bottom_net, "down", "down"))
        u += CAPS[kind] + 6.2
    below = cap_row(d, last, caps)

    # Main array: Ci1 and both Cs1 halves, p and n in common centroid inside a ring of dummies.
    # Rows from the bottom, columns from the axis out on the p half; the n half mirrors with p and n
    # swapped, so every capacitor has units on both halves. The two Cs1 rows swap halves A and B
    # between columns, so each half has one unit beside the axis and one beside Ci1, and both halves
    # of a side couple alike onto Ci1 and the other side's top plates.
    pattern = [
        ["dummy"] * 4,
        ["ci{o}", "ci{s}", "ci{o}", "dummy"],
        ["csb{s}", "csa{s}", "ci{s}", "dummy"],
        ["csa{o}", "csb{o}", "ci{o}", "dummy"],
        ["ci{s}", "ci{o}", "ci{s}", "dummy"],
        ["dummy"] * 4,
    ]
    above_cs1 = max(number for number, line in enumerate(pattern) if "csa{s}" in line or "csa{o}" in line) + 1
    # plate directions of each row: (Ci1 and dummies, Cs1)
    directions = ["down", "up", ("down", "up"), ("up", "down"), "down", "down"]
    nets = {"ci{s}": ("sum_{s}", "out{s}"), "ci{o}": ("sum_{o}", "out{o}"),
            "csa{s}": ("top_{s}", "bottom_a{s}"), "csa{o}": ("top_{o}", "bottom_a{o}"),
            "csb{s}": ("top_{s}", "bottom_b{s}"), "csb{o}": ("top_{o}", "bottom_b{o}"),
            "dummy": ("vss", "vss")}
    side = CAPS["unit"]
    pitch = side + 2.2
    for number, (line, direction) in enumerate(zip(pattern, directions)):
        caps = []
        for column, key in enumerate(line):
            if isinstance(direction, tuple):
                way = direction[1] if key.startswith("cs") else direction[0]
            else:
                way = direction
            caps.append((1.0 + column * pitch, side) + nets[key] + (way, way))
        if below not in channels:
            channels.append(below)
        # The channel over the Cs1 rows stacks its tracks in the opposite order to the one under
        # them, so half A's units above and half B's below meet the same nets at the same distances.
        below.flip = number == above_cs1
        below = cap_row(d, below, caps)
    below.assign()
    channels.append(below)
    channels = [channel for channel in channels if channel.tracks]
    if plan is not None:
        draw_routing(d, channels)
    d.channels = channels
    return d


def guard_ring(d, row, channel, u1):
    """ntap ring on the tail around the input pair, inside its well.

    The strips are separate PCells with gaps at the corners, each tied to the tail track by its
    own riser, because overlapping tap PCells merge their contacts into bars.
    """
    tap_y = row.y - 2.2
    top = row.y + row.height + 1.3
    for sign in (-1, 1):
        d.pcell("ntap1", {"w": "1u", "l": f"{top - tap_y - 5.0:.2f}u"}, sign, u1 + 1.0, tap_y + 3.0)
        channel.drops.append((sign * (u1 + 1.5), top - 1.9, "xota.tail", "m1"))
    d.pcell("ntap1", {"w": f"{2 * u1 + 3.0:.2f}u", "l": "1u"}, 1, -u1 - 1.5, top)
    for sign in (-1, 1):
        channel.drops.append((sign * 1.0, top + 0.5, "xota.tail", "m1"))
    d.box("nwell", -u1 - 2.4, tap_y - 0.4, u1 + 2.4, top + 1.4)


def cap_row(d, below, caps):
    """Capacitors (u, side, top net, bottom net, top way, bottom way) over channel `below`, on both
    halves; returns the channel above them. A plate reaches down into `below` or up into the new one.
    """
    plates = []
    pending = []
    for u, side, top_net, bottom_net, top_way, bottom_way in caps:
        plate = d.variant("cmim", {"w": f"{side}u", "l": f"{side}u"}).dbbox_per_layer(d.layers["tm1"])
        plates.append(plate)
        for sign, half in ((-1, "p"), (1, "n")):
            top, bottom = name(top_net, half), name(bottom_net, half)
            d.pair(top_net)
            d.pair(bottom_net)
            if bottom_way == "down":
                below.drops.append([sign * (u + 0.5), None, bottom, "m5"])
            if top_way == "down":
                offset = 5.0 if side > 12 else 1.0
                drop = [sign * (u + plate.right - offset), None, top, "tm1_down", plate.bottom]
                below.drops.append(drop)
                pending.append(drop)
    below.assign()
    y = below.top + 1.6
    for drop in below.drops:
        if drop[1] is None:
            drop[1] = y - 0.6 if drop[3] == "m5" else y + drop[4]
    side_max = max(cap[1] for cap in caps)
    above = Channel(d, y + side_max + 0.6)
    for u, side, *_ in caps:
        d.plates += [(-u - side - 0.6, -u + 0.6, below.index, above.index),
                     (u - 0.6, u + side + 0.6, below.index, above.index)]
    for (u, side, top_net, bottom_net, top_way, bottom_way), plate in zip(caps, plates):
        for sign, half in ((-1, "p"), (1, "n")):
            d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, sign, u, y)
            if bottom_way == "up":
                above.drops.append([sign * (u + 3.0), y + side + 0.6, name(bottom_net, half), "m5_up"])
            if top_way == "up":
                above.drops.append([sign * (u + plate.right - 1.0), y + plate.top, name(top_net, half), "tm1"])
    return above


def draw_routing(d, channels):
    mirror = d.mirror
    edge = max(max(abs(drop[0]) for drop in ch.drops) for ch in channels) + 3.0
    edge = max(edge, max(max(abs(t["x0"]), abs(t["x1"])) for ch in channels for t in ch.tracks) + 2.0)
    edge = max([edge] + [abs(x) + (1.5 if net in SENSITIVE else 0.8)
                         for net, xs in d.plan["columns"].items() for x in xs])

    # columns from the plan, each over the span of its own tracks; vss and vdd at both edges
    bottom = min(ch.y for ch in channels)
    top = max(ch.top for ch in channels)
    columns = {"vss": [(-edge - 0.4, 0.8, bottom, top), (edge + 0.4, 0.8, bottom, top)],
               "vdd": [(-edge - 1.6, 0.8, bottom, top), (edge + 1.6, 0.8, bottom, top)]}
    for net, xs in d.plan["columns"].items():
        ys = [t["y"] for ch in channels for t in ch.tracks if t["net"] == net and not t.get("shield")]
        for x in xs:
            on_side = [t["y"] for ch in channels for t in ch.tracks if t["net"] == net and not t.get("shield")
                       and ((x < 0 and t["x0"] < 0) or (x > 0 and t["x1"] > 0))]
            if on_side:
                columns.setdefault(net, []).append((x, TRACK_WIDTH, min(on_side) - 0.3, max(on_side) + 0.3))
                # a vss column on each side of a sensitive one, over the same span
                if net in SENSITIVE:
                    columns["vss"] += [(x + dx, TRACK_WIDTH, min(on_side) - 0.3, max(on_side) + 0.3)
                                       for dx in (-1.0, 1.0)]
    for net, placed in columns.items():
        for x, width, y0, y1 in placed:
            d.box("m4", x - width / 2, y0, x + width / 2, y1)

    for channel in channels:
        tracks_of = {}
        for track in channel.tracks:
            if not track.get("shield"):
                tracks_of.setdefault(track["net"], []).append(track)
        for drop in channel.drops:
            x_drop, y_drop, net, kind = drop[:4]
            candidates = tracks_of[net]
            track = min(candidates, key=lambda t: 0 if t["x0"] - 0.3 <= x_drop <= t["x1"] + 0.3 else 1)["y"]
            if kind == "m1":
                # a taller metal 1 pad, so the narrowest stripes reach the minimum metal 1 area
                d.box("m1", x_drop - 0.145, y_drop - 0.2, x_drop + 0.145, y_drop + 0.145)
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
                    d.box("tm1", x_drop - 1.0, y_drop - 0.5, x_drop + 1.0, track + 0.7)
                else:
                    d.box("tm1", x_drop - 1.0, y_drop + 0.5, x_drop + 1.0, track - 0.7)
                d.square("tv1", x_drop, track, 0.42)
                d.square("m5", x_drop, track, 1.0)
                d.via(4, x_drop, track)
                d.square("m4", x_drop, track, 0.5)
                d.via(3, x_drop, track)

        for track in channel.tracks:
            net, y_track, width = track["net"], track["y"], track["width"]
            lo, hi = track["x0"], track["x1"]
            for x, column_width, y0, y1 in columns.get(net, []):
                if y0 <= y_track <= y1 and ((x < 0 and lo < 0) or (x > 0 and hi > 0) or net in POWER):
                    lo, hi = min(lo, x - column_width / 2), max(hi, x + column_width / 2)
            for x, column_width, y0, y1 in columns.get(net, []):
                if y0 <= y_track <= y1 and lo <= x <= hi:
                    d.via(3, x, y_track)
            d.box("m3", lo, y_track - width / 2, hi, y_track + width / 2)
            track["x0"], track["x1"] = lo, hi

    # port labels on each port's first track, stubs for ports that no device uses
    labelled = set()
    for channel in channels:
        for track in channel.tracks:
            net = track["net"]
            if net in PORTS and net not in labelled and not track.get("shield"):
                labelled.add(net)
                x = track["x0"] + 0.3
                d.box("m3_pin", track["x0"], track["y"] - track["width"] / 2, min(track["x0"] + 0.6, track["x1"]),
                      track["y"] + track["width"] / 2)
                d.top.shapes(d.layers["m3_text"]).insert(db.DText(net, db.DTrans(db.DVector(x, track["y"]))))
    x = -edge
    for net in [net for net in PORTS if net not in labelled]:
        d.box("m3", x, top + 1.0, x + 0.4, top + 4.0)
        d.box("m3_pin", x, top + 3.0, x + 0.4, top + 4.0)
        d.top.shapes(d.layers["m3_text"]).insert(db.DText(net, db.DTrans(db.DVector(x + 0.2, top + 3.5))))
        x += 1.0
    for net in PROBED:
        for channel in channels:
            found = [t for t in channel.tracks if t["net"] == net and not t.get("shield")]
            if found:
                d.top.shapes(d.layers["m3_text"]).insert(
                    db.DText(net.replace(".", "_"), db.DTrans(db.DVector(found[0]["x0"] + 0.3, found[0]["y"]))))
                break


def plan_of(first):
    """What a first pass tells the second: the channels each net reaches, the channel where a common
    net crosses the axis, the side of each net of one half, and the x of every column."""
    plan = {"channels": first.seen, "cross": {net: where for net, (_, where) in first.nearest.items()},
            "side": {net: -1 if total < 0 else 1 for net, total in first.xsum.items()}}
    plan["columns"] = place_columns(first, plan["side"])
    return plan


def place_columns(first, side):
    """A metal 4 column for each net that reaches several channels, over the rows themselves.

    Each column goes where its net already has risers in every channel it joins, if such a place
    is free, so the tracks need not run out to it. No column crosses a capacitor row, because a
    column under one unit couples its net to that unit's plates and to no other. A net of one half gets one column and its
    mirror the mirrored one; a common net gets a mirrored pair. Sensitive columns keep 2 um from
    every other column, room for the vss column drawn on each side of them, and 2 um from the risers
    of the Cs1 bottom plates, which would otherwise run up beside the column between its shields and
    couple one half of Cs1 more than the other.
    """
    mirror = first.mirror
    taken = [(x, index, index, 0.8) for x, index in first.tabs]
    risers = [(x, index, riser_net) for riser_net, by_channel in first.drop_xs.items()
              if riser_net.startswith("bottom_") for index, xs in by_channel.items() for x in xs]
    columns = {}
    nets = [net for net, where in first.seen.items() if len(where) > 1 and net not in POWER]
    limit = max(abs(x) for values in first.drop_xs.values() for xs in values.values() for x in xs)
    for net in sorted(nets, key=lambda n: (n not in SENSITIVE, min(first.seen[n]) - max(first.seen[n]), n)):
        if net in columns:
            continue
        partner = mirror.get(net, net)
        sign = 1 if partner == net else side[net]
        where = first.seen[net] | first.seen.get(partner, set())
        first_channel, last_channel = min(where), max(where)
        ranges = []
        for xs in first.drop_xs[net].values():
            us = [sign * x for x in xs if sign * x > 0]
            if us:
                ranges.append((min(us), max(us)))
        clearance = 2.0 if net in SENSITIVE else 1.0
        blocked = taken
        if net in SENSITIVE:
            blocked = taken + [(x, index, index, clearance) for x, index, riser_net in risers
                               if riser_net not in (net, partner)]
        best = None
        for step in range(3, int(2 * (limit + 40))):
            u = step / 2
            cost = sum(max(0.0, low - u, u - high) for low, high in ranges)
            xs = [sign * u] + ([-sign * u] if partner == net else [])
            if any(abs(x - tx) < max(clearance, other) and not (last_channel < i0 or first_channel > i1)
                   for x in xs for tx, i0, i1, other in blocked):
                continue
            if any(x0 - clearance < x < x1 + clearance and first_channel <= below and last_channel >= above
                   for x in xs for x0, x1, below, above in first.plates):
                continue
            score = (round(cost, 1), u)
            if best is None or score < best[0]:
                best = (score, u)
        u = best[1]
        if partner == net:
            columns[net] = (-u, u)
            taken += [(-u, first_channel, last_channel, clearance), (u, first_channel, last_channel, clearance)]
        else:
            columns[net] = (sign * u,)
            columns[partner] = (-sign * u,)
            taken += [(sign * u, first_channel, last_channel, clearance),
                      (-sign * u, first_channel, last_channel, clearance)]
    return columns


def main():
    d = build(plan_of(build()))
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
