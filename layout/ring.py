#!/usr/bin/env python3
"""Ambraq ring: four ring_stage cells side by side, drawn from the SG13G2 PCells.

Usage: $PYTHON_EXE layout/ring.py build/gds/ring.gds
"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "m3pin": (30, 2), "m3text": (30, 25),
    "psd": (14, 0), "nsd_block": (7, 21), "pwell_block": (46, 21),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}

# wiring rules, um
PAD = 0.31       # metal pad on a 0.19 via; 0.31 square meets the Metal1 area rule
STUB = 0.2       # vertical Metal2 stub
LINK = 0.2       # vertical Metal4 link
TRACK = 0.32     # horizontal Metal3 track, wider than the via pads
WIRE = 0.2       # stage-to-stage Metal3 track, narrower than its via pads
PITCH = 0.6      # track pitch
MIN_SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.24, "tm1": 1.64, "tm2": 2.0}


class Drawing:
    """One cell and the net of every wire drawn in it, for the spacing check."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = []
        self.tracks = {}
        self.landings = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        if net is not None and layer in METALS:
            self.wires.append((layer, net, shape))
        return shape

    def square(self, layer, x, y, size, net=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, lower, x, y, net):
        """One via from metal `lower` to the next metal up, with its pads."""
        upper = METALS[METALS.index(lower) + 1]
        if lower == "m5":
            self.square("topvia1", x, y, 0.42)
            self.square("m5", x, y, 0.62, net)
            self.square("tm1", x, y, 1.64, net)
        else:
            self.square(CUTS[lower], x, y, 0.19)
            self.square(lower, x, y, PAD, net)
            self.square(upper, x, y, PAD, net)

    def stack(self, lower, upper, x, y, net):
        """Via stack on its own; the inner pads are grown to the minimum metal area."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y, net)
            if metal != lower:
                self.square(metal, x, y, 0.4, net)

    def place(self, pcell, trans):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    # routing: vertical Metal2 stubs to horizontal Metal3 tracks, Metal4 links between tracks

    def track_at(self, net, y, x):
        span = self.tracks.setdefault((net, round(y, 3)), [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def stub(self, net, pin, y_track):
        x, y, layer = pin
        if layer == "m1":
            self.via("m1", x, y, net)
        self.box("m2", x - STUB / 2, y, x + STUB / 2, y_track, net)
        self.track_at(net, y_track, x)
        # a stub close to another of its net on the same track shares that one's via
        key = (net, round(y_track, 3))
        for x_other, y_other in self.landings.setdefault(key, []):
            if abs(x_other - x) < 0.6:
                # fill between the two where both run, or only across the pad
                lo = max(min(y, y_track), min(y_other, y_track), y_track - PAD / 2)
                hi = min(max(y, y_track), max(y_other, y_track), y_track + PAD / 2)
                lo, hi = min(lo, y_track - PAD / 2), max(hi, y_track + PAD / 2)
                if (y - y_track) * (y_other - y_track) > 0:
                    near = min([y, y_other], key=lambda v: abs(v - y_track))
                    lo, hi = min(lo, near), max(hi, near)
                self.box("m2", min(x, x_other) - PAD / 2, lo, max(x, x_other) + PAD / 2, hi, net)
                return
        self.landings[key].append((x, y))
        self.via("m2", x, y_track, net)

    def link(self, net, x, ys, top=None):
        """Metal4 line at x through the tracks at ys; `top` extends it to a Metal5 landing."""
        ends = list(ys) + ([top] if top is not None else [])
        self.box("m4", x - LINK / 2, min(ends), x + LINK / 2, max(ends), net)
        for y in ys:
            self.via("m3", x, y, net)
            self.track_at(net, y, x)
        if top is not None:
            self.via("m4", x, top, net)

    def finish_tracks(self, width=TRACK):
        for (net, y), (x1, x2) in self.tracks.items():
            self.box("m3", x1 - PAD / 2, y - width / 2, x2 + PAD / 2, y + width / 2, net)


class Kit:
    """PCell variants of SG13_dev, made once each."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {k: (f"{v}u" if isinstance(v, float) else v) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise RuntimeError(f"no PCell {name} {params}")
            self.cells[key] = cell
        return self.cells[key]

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = {(b.left, b.bottom, b.right, b.top)
                 for b in (s.dbbox() for s in cell.shapes(index).each())}
        return sorted(pya.DBox(*b) for b in found)


def mos(d, kit, kind, w, l, ng, origin, mirror=False, source="bottom", gate="bottom", tied=False):
    """A kit MOS with its fingers joined: source bar on Metal1, drain bar on Metal2, gate bar on poly.

    Returns the pins as (x, y, metal): S on the source bar (under each source stripe), D on the
    drain bar (over each drain stripe), G the gate pad. With tied=True the drain bar is also
    joined to the source bar (varactors and MOS capacitors)."""
    pcell = kit.get(kind, w=w, l=l, ng=ng)
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(*origin))
    d.place(pcell, trans)

    stripes = kit.boxes(pcell, "m1")
    poly = kit.boxes(pcell, "poly")
    m_lo, m_hi = stripes[0].bottom, stripes[0].top
    p_lo, p_hi = min(b.bottom for b in poly), max(b.top for b in poly)
    sources, drains = stripes[0::2], stripes[1::2]

    def put(layer, x1, y1, x2, y2, net=None):
        b = trans * pya.DBox(x1, y1, x2, y2)
        return d.box(layer, b.left, b.bottom, b.right, b.top, net)

    def point(x, y, layer):
        p = trans * pya.DPoint(x, y)
        return (round(p.x, 3), round(p.y, 3), layer)

    up = source == "top"
    # source bar beyond the diffusion
    if up:
        bar = (m_hi + 0.25, m_hi + 0.55)
        for s in sources:
            put("m1", s.left, m_hi, s.right, bar[1])
    else:
        bar = (m_lo - 0.55, m_lo - 0.25)
        for s in sources:
            put("m1", s.left, bar[0], s.right, m_lo)
    s_left = sources[0].center().x - PAD / 2
    s_right = sources[-1].center().x + PAD / 2
    if tied:
        s_right = max(s_right, drains[-1].center().x + PAD / 2)
    put("m1", s_left, bar[0], s_right, bar[1])
    s_pins = [point(s.center().x, (bar[0] + bar[1]) / 2, "m1") for s in sources]

    # drain bar inside the diffusion, at the other end
    dy = (m_lo, m_lo + PAD) if up else (m_hi - PAD, m_hi)
    yc = (dy[0] + dy[1]) / 2
    for s in drains:
        x = s.center().x
        put("m1", x - PAD / 2, dy[0], x + PAD / 2, dy[1])
        p = trans * pya.DPoint(x, yc)
        d.square("via1", p.x, p.y, 0.19)
    put("m2", drains[0].center().x - PAD / 2, dy[0], drains[-1].center().x + PAD / 2, dy[1])
    d_pins = [point(s.center().x, yc, "m2") for s in drains]
    if tied:
        s_pins = [point(s.center().x, (bar[0] + bar[1]) / 2, "m2") for s in drains]
        for s in drains:
            x = s.center().x
            put("m2", x - STUB / 2, yc, x + STUB / 2, (bar[0] + bar[1]) / 2)
            p = trans * pya.DPoint(x, (bar[0] + bar[1]) / 2)
            d.square("via1", p.x, p.y, 0.19)
            put("m1", x - PAD / 2, bar[0], x + PAD / 2, bar[1])
            put("m2", x - PAD / 2, bar[0], x + PAD / 2, bar[1])

    # gate bar: next to the drain bar, or beyond the source bar on the source side
    g_top = gate == "top"
    if g_top == up:
        far = (bar[1] + 0.35) if up else (bar[0] - 0.35)
        for f in poly:
            if up:
                put("poly", f.left, f.top, f.right, far)
            else:
                put("poly", f.left, far, f.right, f.bottom)
        g = (far, far + 0.32) if up else (far - 0.32, far)
    else:
        g = (p_hi, p_hi + 0.32) if g_top else (p_lo - 0.32, p_lo)
    gx = -0.55
    put("poly", gx - 0.2, g[0], poly[-1].right, g[1])
    gy = (g[0] + g[1]) / 2
    put("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    put("m1", gx - PAD / 2, gy - PAD / 2, gx + PAD / 2, gy + PAD / 2)
    p = trans * pya.DPoint(gx, gy)
    d.square("via1", p.x, p.y, 0.19)
    put("m2", gx - PAD / 2, gy - PAD / 2, gx + PAD / 2, gy + PAD / 2)
    g_pin = point(gx, gy, "m2")
    return {"S": s_pins, "D": d_pins, "G": g_pin}


def resistor(d, kit, kind, w, l, origin, mirror=False):
    """A straight kit resistor, standing; pins at its lower and upper Metal1 ends."""
    pcell = kit.get(kind, w=w, l=l, b=0)
    x, y = origin
    left = -x - w if mirror else x
    d.place(pcell, pya.DTrans(pya.DVector(left, y)))
    xc = round(left + w / 2, 3)
    return (xc, round(y - 0.28, 3), "m1"), (xc, round(y + l + 0.28, 3), "m1")


def tap(d, kit, kind, origin, mirror=False):
    size = 1.0 if kind == "ntap1" else 0.78
    pcell = kit.get(kind, w=size, l=size)
    x, y = origin
    left = -x - size if mirror else x
    d.place(pcell, pya.DTrans(pya.DVector(left, y)))
    return (round(left + size / 2, 3), round(y + size / 2, 3), "m1")


def mim(d, kit, size, origin, mirror=False):
    """A kit cap_cmim with its lower-left MIM corner at origin (mirrored: its lower-right).

    Returns the upper plate's TopMetal1 as placed; its margin to the MIM depends on the size."""
    pcell = kit.get("cmim", w=size, l=size)
    x, y = origin
    left = -x - size if mirror else x
    d.place(pcell, pya.DTrans(pya.DVector(left, y)))
    plate = kit.boxes(pcell, "tm1")[0]
    return plate.moved(pya.DVector(left, y))


# Floorplan of one stage, um. The stage axis is x = 0; the outp side is drawn at +x and the outn
# side is its mirror image. Rows and channels from the bottom up:
#   C_M2 / driver PMOS / C_M1 / MB2 / B0 buses / tail and driver NMOS / C1 / pair / ring wires /
#   C2 / loads and varactors under the AC cap / C3 / bank / CLP / pull-ups / CB buses / switches / CLN
STAGE = 66.0
HALF = STAGE / 2
TAP = 8.5            # output link and input drop, each side of the axis
GAP = 1.2            # between devices in a row, the gate pad sitting in it


def channel(base, names):
    return {name: round(base + i * PITCH, 3) for i, name in enumerate(names)}


C_M2 = channel(0.6, ["nb", "rampp", "trackb", "tg", "trackd", "fastb"])
Y_P0B = 4.5
C_M1 = channel(8.3, ["vdd", "pb", "track", "trackb", "fast", "rampp", "trackd", "fastb"])
Y_P0 = 13.3
B0 = channel(15.6, ["vdd", "tg", "track", "fast", "vbn", "vss"])
Y_N1 = 20.2
C1 = channel(23.0, ["tail", "pb", "nb", "trackb", "rampn", "trackd", "fastb"])
Y_PAIR = 27.6
# stage-to-stage wires: odd gaps (stage 1 to 2, 3 to 4) on A and B, even gaps on C and D, so that
# the two wires of one gap keep 3.6 um apart
RING = {"A": 32.6, "C": 34.4, "B": 36.2, "D": 38.0}
C2 = {"vg": 41.3, "o": 42.8}
Y_U1 = 43.7
VARACTOR_W = 22.0    # PMOS varactor, four fingers
C3 = channel(Y_U1 + VARACTOR_W / 4 + 1.3, ["vctrl", "vdd", "vss"])  # above the varactor
UNIT = 3.0
UNIT_PITCH = 4.8
BANK_X = 10.2        # inner MIM edge of the bank and of the AC cap
Y_CAC = 44.0         # AC coupling cap, over the loads, varactors and C3
Y_LAND = Y_CAC + 1.0  # where the output steps up to TopMetal1, beside the AC cap

# bank right above the AC cap, so that its upper plates join the AC cap's, and its switches above it:
#   bank / CLp / pull-ups / CB buses / switches / CLn
Y_BANK = Y_CAC + 11.4  # lowest MIM of the bank, its Metal5 clear of the AC cap's
Y_BLOCK = Y_BANK + 3 * UNIT_PITCH + UNIT + 1.6
CLP = channel(Y_BLOCK, ["b0", "b1", "b2", "b3", "t"])
Y_PULL = Y_BLOCK + 3.2
CB = channel(Y_BLOCK + 5.8, ["vdd", "band0", "band1", "band2", "band3", "tg", "vss"])
Y_SW = Y_BLOCK + 11.0
CLN = channel(Y_BLOCK + 12.8, ["b0", "b1", "b2", "b3", "t"])
GLOBAL = {"vdd", "vss", "vctrl", "band0", "band1", "band2", "band3", "track", "fast", "vbn"}

# bank rows from its switches down, columns from the axis out; each unit's lower plate
BANK = [["b1", "b1", "b0", "t"], ["b2"] * 4, ["b3"] * 4, ["b3"] * 4]
DROPS = {"b1": 18.4, "b2": 16.0, "b3": 13.5, "b0": 21.5, "t": 26.2}


def walk(start, widths):
    """Origins of devices in a row going out from `start`, a gate pad in each gap."""
    origins, x = [], start
    for width in widths:
        origins.append(round(x, 3))
        x += width + GAP
    return origins


class Stage:
    def __init__(self, layout, kit):
        self.d = Drawing(layout, "ring_stage")
        self.kit = kit
        self.gate = {}

    def connect(self, net, pin, y):
        self.d.stub(net, pin, y)

    def draw(self):
        for side in "pn":
            self.half(side)
        self.center()
        d = self.d
        for name, y in list(B0.items()):
            if name in GLOBAL:
                d.track_at(name, y, -HALF + PAD / 2)
                d.track_at(name, y, HALF - PAD / 2)
        for name in ("vdd", "track", "fast"):
            d.track_at(name, C_M1[name], -HALF + PAD / 2)
            d.track_at(name, C_M1[name], HALF - PAD / 2)
        for name in ("vctrl", "vdd", "vss"):
            d.track_at(name, C3[name], -HALF + PAD / 2)
            d.track_at(name, C3[name], HALF - PAD / 2)
        for name, y in CB.items():
            if name in GLOBAL:
                d.track_at(name, y, -HALF + PAD / 2)
                d.track_at(name, y, HALF - PAD / 2)
        d.finish_tracks()
        return d

    # one side of the stage: pair device, load, varactors, AC slice, bank with switches
    def half(self, side):
        d, kit = self.d, self.kit
        mirror = side == "n"
        sign = -1 if mirror else 1
        out = "out" + side
        vg = "vg" + side

        def at(x):
            return sign * x

        # pair device of this output; its gate is wired at the ring level
        pair = mos(d, kit, "nmos", 16.0, 0.13, 4, (at(TAP + 0.55), Y_PAIR), mirror,
                   source="bottom", gate="top")
        self.connect("tail", pair["S"][0], C1["tail"])
        self.gate[side] = pair["G"]

        # output trunk: from the pair's drain bar straight up on Metal4 to the AC cap
        x_drain, y_drain, _ = pair["D"][0]
        d.via("m2", x_drain, y_drain, out)
        d.box("m3", x_drain, y_drain - PAD / 2, at(TAP), y_drain + PAD / 2, out)
        d.box("m4", at(TAP) - LINK / 2, y_drain, at(TAP) + LINK / 2, C2["o"], out)
        d.via("m3", at(TAP), y_drain, out)

        # load, varactor, NMOS slice and AC slice
        r_lo, r_hi = resistor(d, kit, "rppd", 1.0, 5.5, (10.0, Y_U1), mirror)
        self.connect(out, r_lo, C2["o"])
        self.connect("vdd", r_hi, C3["vdd"])
        # the NMOS slice next to the load, so that the output track ends at the varactor's gate
        mnn = mos(d, kit, "nmos", 1.5, 1.0, 1, (at(13.0), Y_U1), mirror,
                  source="top", gate="bottom", tied=True)
        self.connect(out, mnn["G"], C2["o"])
        self.connect("vctrl", mnn["S"][0], C3["vctrl"])
        var = mos(d, kit, "pmos", VARACTOR_W, 1.0, 4, (at(15.8), Y_U1), mirror,
                  source="top", gate="bottom", tied=True)
        self.connect(out, var["G"], C2["o"])
        self.connect("vctrl", var["S"][0], C3["vctrl"])
        self.connect("vctrl", var["S"][1], C3["vctrl"])
        tie = tap(d, kit, "ntap1", (22.8, Y_U1 + 1.0), mirror)
        self.connect("vctrl", tie, C3["vctrl"])
        well = pya.DBox(15.4, Y_U1 - 0.4, 24.1, Y_U1 + VARACTOR_W / 4 + 0.4)
        d.box("nwell", at(well.left), well.bottom, at(well.right), well.top)
        man = mos(d, kit, "nmos", 1.6, 1.0, 1, (at(26.5), Y_U1), mirror,
                  source="top", gate="bottom", tied=True)
        self.connect(vg, man["G"], C2["vg"])
        self.connect("vctrl", man["S"][0], C3["vctrl"])
        sub = tap(d, kit, "ptap1", (29.5, Y_U1 + 0.5), mirror)
        self.connect("vss", sub, C3["vss"])

        # bank: lower plates on Metal5 per group, upper plates joined on TopMetal1
        groups, plates = {}, []
        for row, names in enumerate(BANK):
            for col, name in enumerate(names):
                x = BANK_X + col * UNIT_PITCH
                y = Y_BANK + (len(BANK) - 1 - row) * UNIT_PITCH
                plates.append(mim(d, kit, UNIT, (x, y), mirror))
                box = pya.DBox(x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)
                groups[name] = groups.get(name, box) + box
        for name, box in groups.items():
            d.box("m5", at(box.left), box.bottom, at(box.right), box.top, name + side)
        # AC coupling cap, its lower plate biased through the rhigh below
        plates.append(mim(d, kit, 9.0, (BANK_X, Y_CAC), mirror))
        d.box("m5", at(BANK_X - 0.6), Y_CAC - 0.6, at(BANK_X + 9.6), Y_CAC + 9.6, vg)

        # upper plates: the output climbs beside the AC cap onto its plate, a bar up the bank's
        # inner column joins the rows, and each row is joined along itself
        ac = plates[-1]
        d.link(out, at(TAP), [C2["o"]], top=Y_LAND)
        d.via("m5", at(TAP), Y_LAND, out)
        d.box("tm1", at(TAP), Y_LAND - 0.82, ac.center().x, Y_LAND + 0.82, out)
        column = at(BANK_X + UNIT / 2)
        rows = plates[:-1]
        low = min(plate.center().y for plate in rows)
        d.box("tm1", column - 0.82, ac.center().y, column + 0.82, low, out)
        d.box("tm2", column - 1.0, low - 1.0, column + 1.0,
              max(plate.center().y for plate in rows) + 1.0, out)
        for plate in rows:
            x, y = plate.center().x, plate.center().y
            d.square("topvia2", x, y, 0.9)
            d.box("tm2", column - sign * 1.0, y - 1.0, x + sign * 1.0, y + 1.0, out)

        # bias resistor of the AC slice, along the outer edge up to the AC cap
        rh_lo, rh_hi = resistor(d, kit, "rhigh", 0.5, 60.0, (HALF - 1.5, Y_CAC + 9.0 - 60.0), mirror)
        self.connect("vdd", rh_lo, C_M1["vdd"])
        d.stack("m1", "m5", rh_hi[0], rh_hi[1], vg)
        d.box("m5", at(BANK_X + 9.0), rh_hi[1] - 0.4, rh_hi[0], rh_hi[1] + 0.4, vg)
        d.link(vg, at(12.0), [C2["vg"]], top=Y_CAC - 0.3)

        # pull-ups, buses and switches under the bank, each pair near its group's drop
        order = ["b3", "b2", "b1", "b0", "t"]
        pull = {"b3": (0.15, 2.0), "b2": (0.15, 2.0), "b1": (0.15, 2.0), "b0": (0.15, 2.0),
                "t": (0.3, 0.5)}
        pwidths = {"b3": 2.74, "b2": 2.74, "b1": 2.74, "b0": 2.74, "t": 0.98}
        origins = walk(10.4, [pwidths[n] for n in order] + [1.0])
        for name, x0 in zip(order, origins):
            w, l = pull[name]
            pu = mos(d, kit, "pmos", w, l, 1, (at(x0), Y_PULL), mirror, source="top", gate="top")
            gate_net = "tg" if name == "t" else "band" + name[1]
            self.connect(gate_net, pu["G"], CB[gate_net])
            self.connect("vdd", pu["S"][0], CB["vdd"])
            self.connect(name + side, pu["D"][0], CLP[name])
        tie = tap(d, kit, "ntap1", (origins[-1] + 0.5, Y_PULL - 0.2), mirror)
        self.connect("vdd", tie, CB["vdd"])
        d.box("nwell", at(9.6), Y_PULL - 0.7, at(origins[-1] + 1.9), Y_PULL + 2.0)

        widths = {"b3": 4.38, "b2": 2.34, "b1": 1.32, "b0": 0.81, "t": 0.81}
        sizes = {"b3": (8.0, 8), "b2": (4.0, 4), "b1": (2.0, 2), "b0": (1.0, 1), "t": (1.0, 1)}
        origins = walk(10.4, [widths[n] for n in order] + [0.78])
        for name, x0 in zip(order, origins):
            w, ng = sizes[name]
            sw = mos(d, kit, "nmos", w, 0.13, ng, (at(x0), Y_SW), mirror,
                     source="bottom", gate="bottom")
            gate_net = "tg" if name == "t" else "band" + name[1]
            self.connect(gate_net, sw["G"], CB[gate_net])
            self.connect("vss", sw["S"][0], CB["vss"])
            self.connect(name + side, sw["D"][0], CLN[name])
        sub = tap(d, kit, "ptap1", (origins[-1], Y_SW), mirror)
        self.connect("vss", sub, CB["vss"])

        # each group's plate down through both channels
        for name, x in DROPS.items():
            row = min(r for r, names in enumerate(BANK) if name in names)
            y = Y_BANK + (len(BANK) - 1 - row) * UNIT_PITCH + UNIT / 2
            d.link(name + side, at(x), [CLP[name], CLN[name]], top=y)

    # tail and the tracking driver, on the axis
    def center(self):
        d, kit = self.d, self.kit
        tail = mos(d, kit, "nmos", 32.0, 0.5, 16, (-7.19, Y_N1), source="bottom", gate="bottom")
        self.connect("vss", tail["S"][4], B0["vss"])
        self.connect("vbn", tail["G"], B0["vbn"])
        self.connect("tail", tail["D"][3], C1["tail"])
        self.connect("tail", tail["D"][4], C1["tail"])
        # substrate tie on the axis under the tail's gate bar, since the taps at the ends of the
        # row lie 21.2 and 21.5 um from the tail's middle, over LU.b's 20 um; on the tail's vss landing
        sub = tap(d, kit, "ptap1", (-0.39, B0["vss"] - 1.0), False)
        self.connect("vss", sub, B0["vss"])
        self.driver()

    def driver(self):
        d, kit = self.d, self.kit
        # N1 beside the tail: left MB1, MD6; right MB4, MD2, MD5, MF2, MF4, MF5
        x = -7.19 - GAP - 8.68
        mb1 = mos(d, kit, "nmos", 1.0, 8.0, 1, (x, Y_N1), source="bottom", gate="bottom")
        self.connect("vss", mb1["S"][0], B0["vss"])
        self.connect("vbn", mb1["G"], B0["vbn"])
        self.connect("pb", mb1["D"][0], C1["pb"])
        x -= GAP + 1.68
        md6 = mos(d, kit, "nmos", 1.0, 1.0, 1, (x, Y_N1), source="bottom", gate="top")
        self.connect("vss", md6["S"][0], B0["vss"])
        self.connect("nb", md6["G"], C1["nb"])
        self.connect("rampn", md6["D"][0], C1["rampn"])
        x -= GAP + 0.78
        sub = tap(d, kit, "ptap1", (x, Y_N1), False)
        self.connect("vss", sub, B0["vss"])

        x = 7.19 + GAP
        mb4 = mos(d, kit, "nmos", 1.0, 1.0, 1, (x, Y_N1), source="bottom", gate="top")
        self.connect("vss", mb4["S"][0], B0["vss"])
        self.connect("nb", mb4["G"], C1["nb"])
        self.connect("nb", mb4["D"][0], C1["nb"])
        x += 1.68 + GAP
        md2 = mos(d, kit, "nmos", 0.3, 0.13, 1, (x, Y_N1), source="bottom", gate="bottom")
        self.connect("vss", md2["S"][0], B0["vss"])
        self.connect("track", md2["G"], B0["track"])
        self.connect("trackb", md2["D"][0], C1["trackb"])
        x += 0.81 + GAP
        md5 = mos(d, kit, "nmos", 0.3, 0.13, 1, (x, Y_N1), source="top", gate="top")
        self.connect("rampn", md5["S"][0], C1["rampn"])
        self.connect("trackb", md5["G"], C1["trackb"])
        self.connect("tg", md5["D"][0], B0["tg"])
        x += 0.81 + GAP
        mf2 = mos(d, kit, "nmos", 1.0, 0.13, 1, (x, Y_N1), source="bottom", gate="top")
        self.connect("vss", mf2["S"][0], B0["vss"])
        self.connect("trackb", mf2["G"], C1["trackb"])
        self.connect("trackd", mf2["D"][0], C1["trackd"])
        x += 0.81 + GAP
        mf4 = mos(d, kit, "nmos", 0.3, 0.13, 1, (x, Y_N1), source="bottom", gate="bottom")
        self.connect("vss", mf4["S"][0], B0["vss"])
        self.connect("fast", mf4["G"], B0["fast"])
        self.connect("fastb", mf4["D"][0], C1["fastb"])
        x += 0.81 + GAP
        mf5 = mos(d, kit, "nmos", 1.0, 0.3, 1, (x, Y_N1), source="top", gate="bottom")
        self.connect("trackd", mf5["S"][0], C1["trackd"])
        self.connect("fast", mf5["G"], B0["fast"])
        self.connect("tg", mf5["D"][0], B0["tg"])
        x += 0.98 + GAP
        sub = tap(d, kit, "ptap1", (x, Y_N1), False)
        self.connect("vss", sub, B0["vss"])

        # P0: the ten MB2 in parallel
        x = -5 * (1.68 + GAP) - 0.5
        for i in range(10):
            if i == 5:
                tie = tap(d, kit, "ntap1", (x, Y_P0), False)
                self.connect("vdd", tie, B0["vdd"])
                x += 1.0 + GAP
            mb2 = mos(d, kit, "pmos", 1.0, 1.0, 1, (x, Y_P0), source="top", gate="bottom")
            self.connect("vdd", mb2["S"][0], B0["vdd"])
            self.connect("pb", mb2["G"], C_M1["pb"])
            self.connect("pb", mb2["D"][0], C_M1["pb"])
            x += 1.68 + GAP

        # P0': MB3 and MD3 on the axis, the inverters beside them
        x = -14.68 - GAP / 2
        mb3 = mos(d, kit, "pmos", 1.0, 14.0, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("vdd", mb3["S"][0], C_M1["vdd"])
        self.connect("pb", mb3["G"], C_M1["pb"])
        self.connect("nb", mb3["D"][0], C_M2["nb"])
        x = GAP / 2
        md3 = mos(d, kit, "pmos", 1.0, 14.0, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("vdd", md3["S"][0], C_M1["vdd"])
        self.connect("pb", md3["G"], C_M1["pb"])
        self.connect("rampp", md3["D"][0], C_M2["rampp"])
        x = 14.68 + GAP / 2 + GAP
        md1 = mos(d, kit, "pmos", 0.5, 0.13, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("vdd", md1["S"][0], C_M1["vdd"])
        self.connect("track", md1["G"], C_M1["track"])
        self.connect("trackb", md1["D"][0], C_M2["trackb"])
        x += 0.81 + GAP
        md4 = mos(d, kit, "pmos", 0.3, 0.13, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("rampp", md4["S"][0], C_M1["rampp"])
        self.connect("trackb", md4["G"], C_M1["trackb"])
        self.connect("tg", md4["D"][0], C_M2["tg"])
        x += 0.81 + GAP
        mf1 = mos(d, kit, "pmos", 2.0, 0.13, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("vdd", mf1["S"][0], C_M1["vdd"])
        self.connect("trackb", mf1["G"], C_M1["trackb"])
        self.connect("trackd", mf1["D"][0], C_M2["trackd"])
        x += 0.81 + GAP
        tie = tap(d, kit, "ntap1", (x, Y_P0B), False)
        self.connect("vdd", tie, C_M1["vdd"])
        x = -14.68 - GAP / 2 - GAP - 0.81
        mf3 = mos(d, kit, "pmos", 0.5, 0.13, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("vdd", mf3["S"][0], C_M1["vdd"])
        self.connect("fast", mf3["G"], C_M1["fast"])
        self.connect("fastb", mf3["D"][0], C_M2["fastb"])
        x -= GAP + 0.98
        mf6 = mos(d, kit, "pmos", 2.0, 0.3, 1, (x, Y_P0B), source="top", gate="top")
        self.connect("trackd", mf6["S"][0], C_M1["trackd"])
        self.connect("fastb", mf6["G"], C_M1["fastb"])
        self.connect("tg", mf6["D"][0], C_M2["tg"])
        x -= GAP + 1.0
        tie = tap(d, kit, "ntap1", (x, Y_P0B), False)
        self.connect("vdd", tie, C_M1["vdd"])
        d.box("nwell", -HALF + 3.0, Y_P0B - 0.9, HALF - 3.0, Y_P0 + 1.6)

        # driver nets that cross rows
        d.link("pb", -18.5, [C_M1["pb"], C1["pb"]])
        d.link("nb", -19.5, [C_M2["nb"], C1["nb"]])
        d.link("trackb", 19.5, [C_M2["trackb"], C_M1["trackb"], C1["trackb"]])
        d.link("rampp", 22.5, [C_M2["rampp"], C_M1["rampp"]])
        d.link("trackd", 23.5, [C_M2["trackd"], C_M1["trackd"], C1["trackd"]])
        d.link("fastb", -22.5, [C_M2["fastb"], C_M1["fastb"], C1["fastb"]])

        # ramp cap between the spines: upper plate tg, lower plate vss
        size = 12.2
        y = Y_U1 + 1.0
        plate = mim(d, kit, size, (-size / 2, y))
        d.box("m5", -size / 2 - 0.6, y - 0.6, size / 2 + 0.6, y + size + 0.6, "vss")
        d.box("tm1", -0.82, y - 2.2, 0.82, plate.bottom + 1.0, "tg")
        d.via("m5", 0.0, y - 1.6, "tg")
        d.link("tg", 0.0, [C_M2["tg"], B0["tg"], CB["tg"]], top=y - 1.6)
        d.box("m5", -4.0, y - 1.4, -2.0, y - 0.6, "vss")
        d.link("vss", -3.0, [B0["vss"]], top=y - 1.0)


# ring: four stages side by side, every second one mirrored, the closure left to the level above
ENDS = {"vdd": [C_M1["vdd"], B0["vdd"], C3["vdd"], CB["vdd"]],
        "vss": [B0["vss"], C3["vss"], CB["vss"]],
        "track": [C_M1["track"], B0["track"]], "fast": [C_M1["fast"], B0["fast"]]}
LABELS = {name: B0[name] for name in ("vbn", "vss", "vdd", "track", "fast")}
LABELS.update({name: CB[name] for name in ("band0", "band1", "band2", "band3")})
LABELS["vctrl"] = C3["vctrl"]


def stage_nets(k):
    """Top-level name of each stage net of stage k (1 to 4)."""
    def name(net):
        if net in GLOBAL:
            return net
        if net in ("outp", "outn"):
            return f"s{k}{net[-1]}"
        if net in ("inp", "inn"):
            return net if k == 1 else f"s{k - 1}{net[-1]}"
        return f"x{k}_{net}"
    return name


def pins(k):
    """x of the output spines and of the input gates of stage k (1 to 4) in the ring."""
    x = (k - 1) * STAGE
    sign = 1 if k % 2 else -1
    return {"outp": x + sign * TAP, "outn": x - sign * TAP,
            "inp": x - sign * TAP, "inn": x + sign * TAP}


def ring_wires(top, gate_y):
    """Each output's trunk to the next stage's gate on one Metal3 track, with a Metal2 stub down
    to the gate.

    A mirrored stage swaps the sides of its outputs and inputs, so the p and n wires of every gap
    have the same length (66 um) and no wire crosses a stage's axis."""
    left, right = -HALF, 3 * STAGE + HALF
    for gap in range(5):
        for side in "pn":
            net = f"in{side}" if gap == 0 else f"s{gap}{side}"
            y = RING[("A" if side == "p" else "B") if gap % 2 else ("C" if side == "p" else "D")]
            x_out = left if gap == 0 else pins(gap)["out" + side]
            x_in = right if gap == 4 else pins(gap + 1)["in" + side]
            top.track_at(net, y, x_out)
            top.track_at(net, y, x_in)
            if gap > 0:
                top.via("m3", x_out, y, net)
            if gap < 4:
                top.stub(net, (x_in, gate_y, "m2"), y)
    top.finish_tracks(WIRE)


def check_spacing(wires):
    """Wires of different nets on one metal must keep the metal's spacing."""
    regions = {}
    for layer, net, box in wires:
        regions.setdefault(layer, {}).setdefault(net, pya.Region())
        regions[layer][net].insert(pya.Box.from_dbox(box * 1000.0))
    faults = []
    for layer, nets in regions.items():
        space = int(round(MIN_SPACE[layer] * 1000))
        merged = {net: region.merged() for net, region in nets.items()}
        names = sorted(merged)
        for i, a in enumerate(names):
            grown = merged[a].sized(space - 1)
            for b in names[i + 1:]:
                hit = grown & merged[b]
                if not hit.is_empty():
                    faults.append(f"{layer}: {a} / {b} at {hit.bbox().to_dtype(0.001)}")
    return faults


# LU.b of the kit: every part of N+Activ outside NWell lies within 20 um of a substrate tie (pSD
# Activ outside NWell). The kit's deck passes a whole N+Activ shape that touches a tie's reach
# anywhere, so each part is checked here; the ties are grown as the deck grows them, in 0.5 um
# octagonal steps.
TIE_REACH = 20.0
TIE_STEP = 0.5


def check_ties(layout, cell):
    """Parts of N+Activ in the p-well farther than TIE_REACH from every substrate tie."""
    def region(name):
        return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    activ, psd, nsd_block = region("activ"), region("psd"), region("nsd_block")
    pwell = pya.Region(cell.bbox()) - region("pwell_block") - region("nwell")
    reach = activ & psd & pwell
    for _ in range(int(round(TIE_REACH / TIE_STEP))):
        reach = reach.sized(int(round(TIE_STEP / layout.dbu)), 1)
    far = ((activ - (psd + nsd_block)) & pwell) - reach
    return [f"N+Activ {p.bbox().to_dtype(layout.dbu)} over {TIE_REACH} um from a substrate tie"
            for p in far.merged().each()]


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    builder = Stage(layout, kit)
    stage = builder.draw()
    gate_y = builder.gate["p"][1]
    top = Drawing(layout, "ring")
    wires = []
    for k in range(1, 5):
        trans = pya.DTrans(pya.DTrans.R0 if k % 2 else pya.DTrans.M90,
                           pya.DVector((k - 1) * STAGE, 0))
        top.place(stage.cell, trans)
        rename = stage_nets(k)
        for layer, net, box in stage.wires:
            wires.append((layer, rename(net), trans * box))
    ring_wires(top, gate_y)

    # rails joined at both ends of the ring
    for end, sign in ((-HALF, -1), (3 * STAGE + HALF, 1)):
        for i, (net, ys) in enumerate(sorted(ENDS.items())):
            x = end + sign * (1.0 + i * 0.8)
            for y in ys:
                top.box("m3", min(end, x) - PAD / 2, y - TRACK / 2, max(end, x) + PAD / 2,
                        y + TRACK / 2, net)
            top.link(net, x, ys)
    wires += top.wires

    # port labels on Metal3
    def label(net, x, y):
        top.box("m3pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.cell.shapes(layout.layer(*LAYERS["m3text"])).insert(pya.DText(net, x, y))

    for net, y in LABELS.items():
        label(net, -HALF + 1.0, y)
    label("inp", -HALF + 1.0, RING["C"])
    label("inn", -HALF + 1.0, RING["D"])
    for k in range(1, 5):
        y = RING["A" if k % 2 else "C"], RING["B" if k % 2 else "D"]
        label(f"s{k}p", pins(k)["outp"] + 2.0, y[0])
        label(f"s{k}n", pins(k)["outn"] + 2.0, y[1])

    faults = check_spacing(wires)
    for fault in faults:
        print("spacing:", fault)
    far = check_ties(layout, top.cell)
    for fault in far:
        print("tie:", fault)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.cell.dbbox()
    print(f"{path}: {box.width():.1f} x {box.height():.1f} um, {len(faults)} spacing faults, "
          f"{len(far)} parts of N+Activ beyond the substrate ties' reach")
    return 1 if faults or far else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
