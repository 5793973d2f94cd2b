#!/usr/bin/env python3
"""Draw col_core, one column of the hosramp comparator core, from the kit's PCells."""

import argparse
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ls_down, as in spice/ls_down.spice: name: (kind, w, l) in um
LS_DOWN = {
    "MP1": ("pmos", 0.6, 3.0),
    "MN1": ("nmos", 0.3, 3.0),
    "MP2": ("pmos", 1.0, 0.45),
    "MN2": ("nmos", 0.6, 0.45),
}
# Its slots are drawn for gates up to this long, so a slower first stage fits without moving anything.
LS_DOWN_MAX_L = 3.0

PITCH = 24.0
AXIS = PITCH / 2

# capacitor array, bottom to top (A = C1 on pix, B = C2 on ramp, C = C3 on vss_quiet, D = dummy on vss)
ARRAY = "DCABCCBACCABCCBACD"
UNIT = 18.2
UNIT_PITCH = 20.0
# Metal4 buses under the bottom plates
BUS_X = {"pix": 5.0, "ramp": 9.0, "vss_quiet": 15.0, "vss": 19.0}

# TopMetal2 straps across the pitch: net: (bottom, top)
STRAPS = {"vddl": (1.0, 11.0), "vdd": (16.0, 36.0), "vss": (41.0, 61.0), "vss_quiet": (66.0, 76.0)}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}

WIRE = 0.3  # Metal2 tracks and Metal3 drops
STUB = 0.16  # Metal1 stubs, as wide as a device's contact strip
TAP_GAP = 1.1  # tap rail centre to a device's Activ: thick-oxide edge and implant spacings


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("col_core")
        self.pcells = {}
        self.tracks = {}  # name: (y, {net: [x, ...]})
        self.drops = []  # (net, x, y0, y1)

    # ---- shapes
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        self.top.insert(pya.CellInstArray(self.pcells[key].cell_index(), pya.Trans(nm(x), nm(y))))

    # ---- vias, each with just the enclosures that the rules ask for
    def via(self, lower, x, y, across=1, along=1):
        """Cuts from lower to the metal above, centred on (x, y), with pads on both metals."""
        cut = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        size, space, low_pad, high_pad = {
            "Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05), "Via3": (0.19, 0.22, 0.05, 0.05),
            "Via4": (0.19, 0.22, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5),
        }[cut]
        width = across * size + (across - 1) * space
        height = along * size + (along - 1) * space
        for i in range(across):
            for j in range(along):
                cx = x - width / 2 + size / 2 + i * (size + space)
                cy = y - height / 2 + size / 2 + j * (size + space)
                self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for metal, pad in ((lower, low_pad), (upper, high_pad)):
            least = {"Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39, "TopMetal1": 1.64,
                     "TopMetal2": 2.0}.get(metal, 0.0)
            half_w = max(width / 2 + pad, least / 2)
            half_h = max(height / 2 + pad, least / 2)
            self.box(metal, x - half_w, y - half_h, x + half_w, y + half_h)

    def stack(self, x, y, lower, upper, across=2):
        """A via stack between two metals."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            many = across if CUTS[metal] in ("Via1", "Via2", "Via3", "Via4") else 1
            self.via(metal, x, y, many, many)

    # ---- devices
    def mos(self, kind, w, l, x, y, gate="up"):
        """An hv MOS with its Activ's corner at (x, y) and a gate contact above or below.
        Returns the x of its left strip, gate and right strip, and the y of its edges."""
        name = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        self.pcell(name, x, y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        left, gate_x, right = x + 0.15, x + 0.34 + l / 2, x + l + 0.53
        contacts = max(1, min(4, int((l - 0.14) / 0.36)))
        span = (contacts - 1) * 0.36
        sign = 1 if gate == "up" else -1
        edge = y + w if gate == "up" else y
        self.box("GatPoly", x + 0.34, edge, x + 0.34 + l, edge + sign * 0.45)
        for n in range(contacts):
            cx = gate_x - span / 2 + n * 0.36
            self.box("Cont", cx - 0.08, edge + sign * 0.22, cx + 0.08, edge + sign * 0.38)
        half = max(0.13, span / 2 + 0.13)
        self.box("Metal1", gate_x - half, edge + sign * 0.17, gate_x + half, edge + sign * 0.55)
        return {"left": left, "gate": gate_x, "right": right, "bottom": y, "top": y + w, "pad": edge + sign * 0.55}

    # ---- tracks and drops
    def track(self, name, y):
        self.tracks[name] = (y, {})

    def join(self, name, net, x):
        self.tracks[name][1].setdefault(net, []).append(x)

    def stub(self, device, terminal, name, net):
        """A Metal1 stub from a device's strip or gate pad to a track, with its via."""
        y, _ = self.tracks[name]
        x = device[terminal]
        if terminal == "gate":
            start = device["pad"]
        else:
            start = device["top"] if y > device["top"] else device["bottom"]
        self.vwire("Metal1", x, start, y + (0.145 if y > start else -0.145), STUB)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.join(name, net, x)

    def tap(self, device, terminal, y_rail):
        """A source stub straight into a tap's Metal1."""
        x = device[terminal]
        start = device["top"] if y_rail > device["top"] else device["bottom"]
        self.vwire("Metal1", x, start, y_rail, STUB)

    def drop(self, net, x, names, reach=None):
        """A Metal3 wire at x joining the tracks named, with a Via2 on each."""
        ys = [self.tracks[name][0] for name in names] + list(reach or [])
        for name in names:
            self.join(name, net, x)
            y = self.tracks[name][0]
            self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.drops.append((net, x, min(ys) - 0.145, max(ys) + 0.145))

    def finish_tracks(self, full_width=()):
        for name, (y, nets) in self.tracks.items():
            spans = []
            for net, xs in nets.items():
                if net in full_width:
                    spans.append((0.0, PITCH, net))
                else:
                    grow = max(0.2, (0.5 - (max(xs) - min(xs))) / 2)
                    spans.append((min(xs) - grow, max(xs) + grow, net))
            spans.sort()
            for (a0, a1, first), (b0, b1, second) in zip(spans, spans[1:]):
                if b0 - a1 < 0.3:
                    raise RuntimeError(f"track {name}: {first} and {second} overlap near x = {b0:.2f}")
            for x0, x1, _ in spans:
                self.hwire("Metal2", x0, x1, y, WIRE)
        drops = sorted(self.drops, key=lambda drop: drop[1])
        for one in drops:
            for other in drops:
                if one is not other and one[0] != other[0] and abs(one[1] - other[1]) < 0.6 \
                        and one[2] < other[3] and other[2] < one[3]:
                    raise RuntimeError(f"drops {one[0]} and {other[0]} collide at x = {one[1]:.2f}")
        for _, x, y0, y1 in self.drops:
            self.vwire("Metal3", x, y0, y1, WIRE)


def implants(core, devices, kind):
    """Thick oxide, and for PMOS the p+ implant, over a whole row, so that no gaps are left between devices."""
    x0 = min(d["left"] for d in devices) - 0.15
    x1 = max(d["right"] for d in devices) + 0.15
    y0 = min(min(d["bottom"], d["pad"]) for d in devices)
    y1 = max(max(d["top"], d["pad"]) for d in devices)
    outer = 0.62 if kind == "pmos" else 0.52
    core.box("ThickGateOx", x0 - outer, min(d["bottom"] for d in devices) - outer,
             x1 + outer, max(d["top"] for d in devices) + outer)
    core.box("ThickGateOx", x0 - 0.27, y0 - 0.1, x1 + 0.27, y1 + 0.1)
    if kind == "pmos":
        core.box("pSD", x0 - 0.18, y0 - 0.1, x1 + 0.18, y1 + 0.1)


def tracks_above(core, names, top):
    for n, name in enumerate(names):
        core.track(name, top + 0.9 + 0.7 * n)
    return top + 0.9 + 0.7 * (len(names) - 1)


def draw_level_shifter(core):
    """ls_down at the bottom: its NMOS on a substrate tap, its output PMOS in a vddl well."""
    _, w, l = zip(*(LS_DOWN[name] for name in ("MN1", "MN2", "MP2")))
    tap_y = 2.0
    core.pcell("ptap1", 1.0, tap_y - 0.25, w="6u", l="0.5u")
    row = tap_y + TAP_GAP
    slot = LS_DOWN_MAX_L + 0.68 + 0.8
    mn1 = core.mos("nmos", w[0], l[0], 2.0, row)
    mn2 = core.mos("nmos", w[1], l[1], 2.0 + slot, row)
    implants(core, [mn1, mn2], "nmos")
    core.tap(mn1, "left", tap_y)
    core.tap(mn2, "left", tap_y)

    mp2 = core.mos("pmos", w[2], l[2], 15.0, row)
    implants(core, [mp2], "pmos")
    well_tap = 15.0 + LS_DOWN_MAX_L + 0.68 + 1.2
    core.pcell("ntap1", well_tap, row, w="1u", l="1u")
    core.box("NWell", 15.0 - 0.62, row - 0.62, well_tap + 1.0 + 0.62, row + max(w[2], 1.0) + 0.62)
    rail = row - 0.75
    core.box("Metal1", mp2["left"] - 0.08, rail - 0.15, well_tap + 0.65, rail + 0.15)
    core.vwire("Metal1", well_tap + 0.5, rail - 0.15, row + 0.5, 0.3)
    core.tap(mp2, "left", rail)
    core.stack(well_tap + 0.5, row + 0.5, "Metal1", "TopMetal2", across=1)
    core.stack(3.0, tap_y, "Metal1", "Metal4")

    tracks_above(core, ["ls_mid", "ls_cmp", "ls_out"], row + max(w))
    core.stub(mn1, "right", "ls_mid", "mid")
    core.stub(mn1, "gate", "ls_out", "out")
    core.stub(mn2, "right", "ls_cmp", "cmp")
    core.stub(mn2, "gate", "ls_mid", "mid")
    core.stub(mp2, "right", "ls_cmp", "cmp")
    core.stub(mp2, "gate", "ls_mid", "mid")


def draw_vdd_row(core):
    """Tail and its cascodes, comp_cs load, ls_down's first PMOS: one well on vdd."""
    rail = 22.0
    core.pcell("ntap1", 2.5, rail, w="19u", l="1u")
    row = rail + 2.0
    mt1 = core.mos("pmos", 4.0, 4.0, 2.6, row)
    mt2 = core.mos("pmos", 4.0, 4.0, 8.0, row)
    mp1 = core.mos("pmos", 4.0, 4.0, 13.4, row)
    lsp1 = core.mos("pmos", LS_DOWN["MP1"][1], LS_DOWN["MP1"][2], 18.8, row)
    for device in (mt1, mt2, mp1, lsp1):
        core.tap(device, "left", rail + 0.5)
    top = tracks_above(core, ["v_a", "v_b", "v_c"], row + 4.0)
    core.stub(mt1, "right", "v_a", "xt")
    core.stub(mt2, "right", "v_a", "xt")
    core.stub(mp1, "right", "v_a", "xl")
    core.stub(lsp1, "right", "v_a", "mid")
    for device in (mt1, mt2, mp1):
        core.stub(device, "gate", "v_b", "vbp")
    core.stub(lsp1, "gate", "v_c", "out")

    row = top + 1.0
    # each cascode's source strip right above its source's drain strip, so the two stubs are one
    mc1 = core.mos("pmos", 4.0, 1.0, mt1["right"] - 0.15, row)
    mc2 = core.mos("pmos", 4.0, 1.0, mt2["right"] - 0.15, row)
    mp2 = core.mos("pmos", 4.0, 1.0, mp1["right"] - 0.15, row)
    implants(core, [mt1, mt2, mp1, lsp1, mc1, mc2, mp2], "pmos")
    core.stub(mc1, "left", "v_a", "xt")
    core.stub(mc2, "left", "v_a", "xt")
    core.stub(mp2, "left", "v_a", "xl")
    top = tracks_above(core, ["v_d", "v_e"], row + 4.0)
    core.stub(mc1, "right", "v_d", "cs")
    core.stub(mc2, "right", "v_d", "cs")
    core.stub(mp2, "right", "v_d", "out")
    for device in (mc1, mc2, mp2):
        core.stub(device, "gate", "v_e", "vbpc")
    well_top = row + 4.0 + 0.82
    core.box("NWell", 2.5 - 0.62, rail - 0.62, 2.5 + 19.0 + 0.62, well_top)
    core.stack(5.0, rail + 0.5, "Metal1", "TopMetal2")
    core.stack(14.0, rail + 0.5, "Metal1", "TopMetal2")
    return well_top


def substrate_rail(core, y):
    core.pcell("ptap1", 1.5, y - 0.25, w="21u", l="0.5u")
    core.stack(3.0, y, "Metal1", "TopMetal2")


def draw_nmos(core, bottom):
    """comp_cs input, cross-coupled pair, diode loads, auto-zero switches and dummies."""
    rail = bottom
    substrate_rail(core, rail)
    row = rail + TAP_GAP
    mn1 = core.mos("nmos", 3.75, 4.0, AXIS - 2.34, row)
    implants(core, [mn1], "nmos")
    core.tap(mn1, "left", rail)
    top = tracks_above(core, ["m_out", "m_dp"], row + 3.75)
    core.stub(mn1, "right", "m_out", "out")
    core.stub(mn1, "gate", "m_dp", "dp")

    rail = top + 0.85
    substrate_rail(core, rail)
    row = rail + TAP_GAP
    step = 4.68 + 0.6
    first = AXIS - 2 * step + 0.3
    # cross-coupled pair, then the diode loads above it, each A B B A with the drains inside
    cross = [core.mos("nmos", 0.775, 4.0, first + k * step, row) for k in range(4)]
    for k, device in enumerate(cross):
        core.tap(device, "left" if k < 2 else "right", rail)
    top = tracks_above(core, ["n_dp", "n_dn"], row + 0.775)
    for k, (drain, gate) in enumerate([("dp", "dn"), ("dn", "dp"), ("dn", "dp"), ("dp", "dn")]):
        core.stub(cross[k], "right" if k < 2 else "left", "n_" + drain, drain)
        core.stub(cross[k], "gate", "n_" + gate, gate)
    row = top + 1.6
    diode = [core.mos("nmos", 1.0, 4.0, first + k * step, row, gate="down") for k in range(4)]
    for k, net in enumerate(["dp", "dn", "dn", "dp"]):
        device = diode[k]
        side = "right" if k < 2 else "left"
        core.stub(device, side, "n_" + net, net)
        core.box("Metal1", min(device["gate"], device[side]) - 0.08, device["pad"],
                 max(device["gate"], device[side]) + 0.08, device["pad"] + 0.25)
    implants(core, cross + diode, "nmos")
    rail = row + 1.0 + TAP_GAP
    substrate_rail(core, rail)
    for k, device in enumerate(diode):
        core.tap(device, "left" if k < 2 else "right", rail)
    core.stack(19.0, rail, "Metal1", "Metal4")
    vss_top = rail

    # switches and their half-size dummies, mirrored about the axis
    row = rail + TAP_GAP
    gap = 0.8
    sp = core.mos("nmos", 1.0, 1.0, AXIS - 2.34 - gap - 1.68, row)
    dp = core.mos("nmos", 0.5, 1.0, AXIS - 2.34 - 2 * (gap + 1.68), row)
    sn = core.mos("nmos", 1.0, 1.0, AXIS + 2.34 + gap, row)
    dn = core.mos("nmos", 0.5, 1.0, AXIS + 2.34 + 2 * gap + 1.68, row)
    implants(core, [dp, sp, sn, dn], "nmos")
    top = tracks_above(core, ["s_a", "s_b", "s_az", "s_azb"], row + 1.0)
    for device, net in ((dp, "inp"), (dn, "inn")):
        core.stub(device, "left", "s_a", net)
        core.stub(device, "right", "s_a", net)
        core.stub(device, "gate", "s_azb", "azb")
    core.stub(sp, "left", "s_a", "inp")
    core.stub(sp, "right", "s_b", "dp")
    core.stub(sn, "left", "s_b", "dn")
    core.stub(sn, "right", "s_a", "inn")
    for device in (sp, sn):
        core.stub(device, "gate", "s_az", "az")

    # comp_cs band limit over the loads: the top plate (dp) leaves to the left onto a Metal5 island,
    # the bottom plate (vss) goes up through a tab to the vss strap
    size = 11.5
    x, y = 10.7, bottom + 1.5
    core.pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
    middle = y + size / 2
    island = x - 1.7
    core.box("Metal5", island - 0.5, middle - 0.5, island + 0.5, middle + 0.5)
    core.box("TopMetal1", island - 0.82, middle - 0.82, x + 1.0, middle + 0.82)
    core.via("Metal5", island, middle)
    core.via("Metal4", island, middle, 2, 2)
    core.via("Metal3", island, middle, 2, 2)
    # The PCell insets this size's top plate by 0.08 um only; the tab's TopMetal1 pad keeps 1.74 um from it.
    tab = (16.5, y + size - 0.08 + 1.74 + 0.95)
    core.box("Metal5", tab[0] - 1.0, y + size, tab[0] + 1.0, tab[1] + 0.6)
    core.via("Metal5", *tab)
    core.via("TopMetal1", *tab)
    return top, vss_top, (island, middle)


def draw_pair(core, bottom):
    """The input pair, A B B A in its own well on cs, with the gate tracks above it."""
    row = bottom
    pitch = 1.68 + 0.8
    first = AXIS - 2 * pitch + 0.4
    pair = [core.mos("pmos", 10.0, 1.0, first + k * pitch, row) for k in range(4)]
    implants(core, pair, "pmos")
    for name, height in (("p_dp", 2.0), ("p_dn", 5.0), ("p_cs", 8.0)):
        core.track(name, row + height)
    for k, device in enumerate(pair):
        drain = "right" if k % 2 == 0 else "left"
        source = "left" if drain == "right" else "right"
        drain_net = "dp" if k in (0, 3) else "dn"
        for side, name, net in ((drain, "p_" + drain_net, drain_net), (source, "p_cs", "cs")):
            y = core.tracks[name][0]
            x = device[side]
            core.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            core.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            core.join(name, net, x)
    top = tracks_above(core, ["p_inp", "p_inn"], row + 10.0)
    for k, device in enumerate(pair):
        net = "inp" if k in (0, 3) else "inn"
        core.stub(device, "gate", "p_" + net, net)
    well_tap = pair[-1]["right"] + 0.15 + 0.62 + 0.4
    core.pcell("ntap1", well_tap, row + 4.5, w="1u", l="1u")
    cs = core.tracks["p_cs"][0]
    core.box("Metal1", pair[-1]["right"] - 0.08, cs - 0.15, well_tap + 0.65, cs + 0.15)
    core.vwire("Metal1", well_tap + 0.5, row + 4.6, cs + 0.15, 0.3)
    core.box("NWell", pair[0]["left"] - 0.15 - 0.62, row - 0.62, well_tap + 1.0 + 0.5, row + 10.62)
    return top


def draw_array(core, bottom):
    """C1, C2 and C3 units in one column, dummies at both ends."""
    x = AXIS - UNIT / 2
    plate = (x + 0.28, x + UNIT - 0.28)
    left_bus = (plate[0] - 0.15 - 2.0, plate[0] - 0.15)
    right_bus = (plate[1] + 0.15, plate[1] + 0.15 + 2.0)
    centres = {}
    for k, unit in enumerate(ARRAY):
        y = bottom + k * UNIT_PITCH
        core.pcell("cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
        middle = y + UNIT / 2
        net = {"A": "pix", "B": "ramp", "C": "vss_quiet", "D": "vss"}[unit]
        centres.setdefault(net, []).append(middle)
        core.via("Metal4", BUS_X[net], middle, 3, 3)
        if unit in "AB":
            via = plate[0] + 0.95
            core.box("TopMetal2", left_bus[1], middle - 1.0, via + 1.0, middle + 1.0)
            core.via("TopMetal1", via, middle)
        elif unit == "C":
            via = plate[1] - 0.95
            core.box("TopMetal2", via - 1.0, middle - 1.0, right_bus[0], middle + 1.0)
            core.via("TopMetal1", via, middle)
        else:
            # plates shorted: the top plate leaves over the MIM edge onto a TopVia1 on a Metal5 tab
            core.box("Metal5", x - 2.4, middle - 0.8, x - 0.6, middle + 0.8)
            core.box("TopMetal1", x - 2.5, middle - 0.82, plate[0] + 1.0, middle + 0.82)
            core.via("Metal5", x - 1.8, middle)
    top = bottom + (len(ARRAY) - 1) * UNIT_PITCH + UNIT + 0.6
    return top, centres, left_bus, right_bus


def draw(core):
    draw_level_shifter(core)
    vdd_top = draw_vdd_row(core)
    nmos_bottom = STRAPS["vss"][0] + 1.0
    if nmos_bottom - vdd_top < 2.0 + 1.0 + 0.25:
        raise RuntimeError("the substrate rail is too near the vdd well")
    nmos_top, vss_top, cb_top = draw_nmos(core, nmos_bottom)
    pair_top = draw_pair(core, nmos_top + 3.0)

    # inp and inn come down from the array on TopMetal2 and drop to Metal3 above the straps
    landing = STRAPS["vss_quiet"][1] + 2.0 + 1.5
    ramp_y = landing + 1.5
    array_bottom = ramp_y + 2.0
    array_top, centres, left_bus, right_bus = draw_array(core, array_bottom)
    inp_x, inn_x = sum(left_bus) / 2, sum(right_bus) / 2
    for x, bus in ((inp_x, left_bus), (inn_x, right_bus)):
        core.stack(x, landing, "Metal3", "TopMetal2", across=2)
        core.box("TopMetal2", bus[0], landing - 1.0, bus[1], max(centres["ramp"] + centres["pix"]
                                                                   + centres["vss_quiet"]) + 1.0)

    # Metal4 buses of the bottom plates
    core.vwire("Metal4", BUS_X["pix"], min(centres["pix"]) - 0.5, array_top, 1.0)
    core.vwire("Metal4", BUS_X["ramp"], ramp_y - 0.5, max(centres["ramp"]) + 0.5, 1.0)
    core.via("Metal3", BUS_X["ramp"], ramp_y, 2, 2)
    core.hwire("Metal3", 0.0, PITCH, ramp_y, 0.6)
    quiet = sum(STRAPS["vss_quiet"]) / 2
    core.vwire("Metal4", BUS_X["vss_quiet"], quiet - 0.5, max(centres["vss_quiet"]) + 0.5, 1.0)
    core.stack(BUS_X["vss_quiet"], quiet, "Metal4", "TopMetal2", across=2)
    core.vwire("Metal4", BUS_X["vss"], vss_top - 0.35, max(centres["vss"]) + 0.5, 1.0)
    core.vwire("Metal4", 3.0, 2.0, STRAPS["vss"][0] + 1.0, 0.5)

    # Metal3 between the rows
    core.drop("inp", inp_x, ["s_a", "p_inp"], reach=[landing])
    core.drop("inn", inn_x, ["s_a", "p_inn"], reach=[landing])
    core.drop("dp", cb_top[0], ["m_dp", "n_dp", "s_b", "p_dp"])
    core.drop("dn", 2 * AXIS - cb_top[0], ["n_dn", "s_b", "p_dn"])
    core.drop("cs", AXIS, ["v_d", "p_cs"])
    core.drop("out", 15.9, ["ls_out", "v_c", "v_d", "m_out"])
    core.drop("mid", 20.2, ["ls_mid", "v_a"])
    core.drop("cmp", 6.6, ["ls_cmp"], reach=[0.145])
    core.finish_tracks(full_width=("vbp", "vbpc", "az", "azb"))

    # straps and ports
    for net, (y0, y1) in STRAPS.items():
        core.box("TopMetal2", 0.0, y0, PITCH, y1)
        core.label("TopMetal2", net, 1.0, (y0 + y1) / 2)
    for name, net in (("v_b", "vbp"), ("v_e", "vbpc"), ("s_az", "az"), ("s_azb", "azb")):
        core.label("Metal2", net, 0.3, core.tracks[name][0])
    core.label("Metal3", "ramp", 0.3, ramp_y)
    core.label("Metal4", "pix", BUS_X["pix"], array_top - 0.3)
    core.label("Metal3", "cmp", 6.6, 0.1)
    # inner nets named for probes, so that they keep their names when the layout and schematic differ
    core.label("TopMetal2", "inp", inp_x, landing + 3.0)
    core.label("TopMetal2", "inn", inn_x, landing + 3.0)
    core.label("Metal3", "dp", cb_top[0], core.tracks["s_b"][0] + 0.5)
    core.label("Metal3", "dn", 2 * AXIS - cb_top[0], core.tracks["s_b"][0] + 0.5)
    return array_top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    core = Core()
    draw(core)
    core.finish_tracks(full_width=("vbp", "vbpc", "az", "azb"))
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    core.layout.write(args.output)


if __name__ == "__main__":
    main()
