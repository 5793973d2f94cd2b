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

# capacitor array, bottom to top (A = C1 on pix, B = C2 on ramp, C = C3 on vss_quiet, D = dummy)
ARRAY = "DCABCCBACCABCCBACD"
UNIT = 18.2
UNIT_PITCH = 20.0
# Metal4 buses under the bottom plates
BUS_X = {"pix": 5.0, "ramp": 9.0, "vss_quiet": 15.0}

# TopMetal2 straps across the pitch: net: (bottom, top)
STRAPS = {"vddl": (1.0, 11.0), "vdd": (16.0, 36.0), "vss": (41.0, 61.0), "vss_quiet": (66.0, 76.0)}

# The inputs' TopMetal2 buses run over the plates, one minimum space inside a vss_quiet shield on
# each cell edge, so that no input faces the next column's.
SHIELDS = ((0.0, 2.0), (PITCH - 2.0, PITCH))
INPUT_X = {"inp": 5.0, "inn": PITCH - 5.0}
# The array sits 0.1 um left of the axis so that a minimum TopMetal1 shield fits between the top plates
# and the right edge. The left edge needs none: the left neighbour's shield stands there.
ARRAY_X = AXIS - UNIT / 2 - 0.1
PLATE_INSET = 0.28
TM1_SHIELD = (ARRAY_X + UNIT - PLATE_INSET + 1.64, PITCH)

# ramp line across the pitch in TopMetal1, below the inputs' landings
RAMP = (74.25, 76.75)

# Metal3 wires between the rows
DROP_X = {"inp": INPUT_X["inp"], "inn": INPUT_X["inn"], "dp": 9.0, "dn": 15.0, "cs": AXIS, "out": 18.45,
          "mid": 21.3, "cmp": 6.6}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# Metal4 line from ls_down's substrate tap up to the vss strap, which the clamp's drains join
VSS_X = 3.0

WIRE = 0.3  # Metal2 tracks and Metal3 drops
STUB = 0.16  # Metal1 stubs, as wide as a device's contact strip
TAP_GAP = 1.1  # tap rail centre to a device's Activ: thick-oxide edge and implant spacings
RING = 0.3  # guard ring's outer edge from the cell edge


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("col_core")
        self.pcells = {}

    # shapes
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

    def stack(self, x, y, lower, upper, cuts=2):
        """The kit's via stack between two metals, centred on (x, y)."""
        self.pcell("via_stack", x, y, b_layer=lower, t_layer=upper, vn_columns=cuts, vn_rows=cuts)

    # devices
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

    # wires
    def via1(self, x, y):
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stub(self, device, terminal, y, via=True):
        """A Metal1 stub from a device's strip or gate pad to a Metal2 track at y; returns its x.
        A stub that meets another device's stub on the same via leaves its via out."""
        x = device[terminal]
        if terminal == "gate":
            start = device["pad"]
        else:
            start = device["top"] if y > device["top"] else device["bottom"]
        self.vwire("Metal1", x, start, y + (0.145 if y > start else -0.145), STUB)
        if via:
            self.via1(x, y)
        return x

    def tap(self, device, terminal, y_rail):
        """A source stub straight into a tap's Metal1."""
        x = device[terminal]
        start = device["top"] if y_rail > device["top"] else device["bottom"]
        self.vwire("Metal1", x, start, y_rail, STUB)

    def track(self, y, xs):
        """A Metal2 track over the given stubs and drops, at least 0.5 um long."""
        grow = max(0.2, (0.5 - (max(xs) - min(xs))) / 2)
        self.hwire("Metal2", min(xs) - grow, max(xs) + grow, y, WIRE)

    def across(self, y):
        self.hwire("Metal2", 0.0, PITCH, y, WIRE)

    def drop(self, net, ys, reach=()):
        """A Metal3 wire joining the tracks at ys, with a Via2 on each; reach extends it without a via."""
        x = DROP_X[net]
        for y in ys:
            self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        ends = list(ys) + list(reach)
        self.vwire("Metal3", x, min(ends) - 0.145, max(ends) + 0.145, WIRE)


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


def rows_above(top, count):
    """y of count Metal2 tracks above a row whose highest shape is at top."""
    return [top + 0.9 + 0.7 * n for n in range(count)]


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
    core.stack(well_tap + 0.5, row + 0.5, "Metal1", "TopMetal2")
    core.stack(VSS_X, tap_y, "Metal1", "Metal4")

    mid, cmp, out = rows_above(row + max(w), 3)
    core.track(mid, [core.stub(mn1, "right", mid), core.stub(mn2, "gate", mid), core.stub(mp2, "gate", mid),
                     DROP_X["mid"]])
    core.track(cmp, [core.stub(mn2, "right", cmp), core.stub(mp2, "right", cmp), DROP_X["cmp"]])
    core.track(out, [core.stub(mn1, "gate", out), DROP_X["out"]])
    return {"mid": mid, "cmp": cmp, "out": out}


def draw_vdd_row(core):
    """Tail and its cascodes, comp_cs load and clamp, ls_down's first PMOS: one well on vdd."""
    rail = 22.0
    core.pcell("ntap1", 2.5, rail, w="19u", l="1u")
    row = rail + 2.0
    mt1 = core.mos("pmos", 4.0, 4.0, 2.6, row)
    mt2 = core.mos("pmos", 4.0, 4.0, 8.0, row)
    mp1 = core.mos("pmos", 4.0, 4.0, 13.4, row)
    lsp1 = core.mos("pmos", LS_DOWN["MP1"][1], LS_DOWN["MP1"][2], 18.8, row)
    for device in (mt1, mt2, mp1, lsp1):
        core.tap(device, "left", rail + 0.5)
    # ls_down's out and mid take the lowest track, so that only the quiet drains lie beside vbp
    c, a, vbp = rows_above(row + 4.0, 3)

    row = vbp + 1.0
    # each cascode's source strip right above its source's drain strip, so the two stubs are one
    mc1 = core.mos("pmos", 4.0, 1.0, mt1["right"] - 0.15, row)
    mc2 = core.mos("pmos", 4.0, 1.0, mt2["right"] - 0.15, row)
    mp2 = core.mos("pmos", 4.0, 1.0, mp1["right"] - 0.15, row)
    # comp_cs clamp, two halves with their drains outside on vss
    clamp1 = core.mos("pmos", 4.0, 0.5, VSS_X - 0.15, row)
    clamp2 = core.mos("pmos", 4.0, 0.5, clamp1["right"] + 0.15 + 0.42, row)
    implants(core, [mt1, mt2, mp1, lsp1, mc1, mc2, mp2, clamp1, clamp2], "pmos")
    for cascode in (mc1, mc2, mp2):
        core.stub(cascode, "left", a, via=False)
    core.track(a, [core.stub(mt1, "right", a), core.stub(mt2, "right", a)])
    core.track(a, [core.stub(mp1, "right", a)])
    for device in (mt1, mt2, mp1):
        core.stub(device, "gate", vbp)
    core.across(vbp)
    core.track(c, [core.stub(lsp1, "gate", c), DROP_X["out"]])
    core.track(c, [core.stub(lsp1, "right", c), DROP_X["mid"]])
    # a vdd shield over out and mid, from ls_down's own source
    core.track(a, [DROP_X["out"] + 0.15, core.stub(lsp1, "left", a), DROP_X["mid"] + 1.1])

    # the clamp's out track keeps one track clear of vbpc
    d, vbpc, _, e = rows_above(row + 4.0, 4)
    core.track(d, [core.stub(mc1, "right", d), core.stub(mc2, "right", d), DROP_X["cs"]])
    core.track(d, [core.stub(mp2, "right", d), DROP_X["out"]])
    for device in (mc1, mc2, mp2, clamp1, clamp2):
        core.stub(device, "gate", vbpc)
    core.across(vbpc)
    core.track(e, [core.stub(clamp1, "right", e), core.stub(clamp2, "left", e), DROP_X["out"]])
    middle = row + 2.0
    core.stack(clamp1["left"], middle, "Metal1", "Metal4")
    core.stack(clamp2["right"], middle, "Metal1", "Metal4")
    core.hwire("Metal4", VSS_X, clamp2["right"], middle, 0.5)
    well_top = row + 4.0 + 0.82
    core.box("NWell", 2.5 - 0.62, rail - 0.62, 2.5 + 19.0 + 0.62, well_top)
    core.stack(5.0, rail + 0.5, "Metal1", "TopMetal2")
    core.stack(14.0, rail + 0.5, "Metal1", "TopMetal2")
    return well_top, {"vbp": vbp, "vbpc": vbpc, "mid": c, "out": [c, d, e], "cs": d}


def substrate_rail(core, y):
    core.pcell("ptap1", 1.5, y - 0.25, w="21u", l="0.5u")
    core.stack(3.0, y, "Metal1", "TopMetal2")


def draw_nmos(core, bottom):
    """comp_cs input, cross-coupled pair and diode loads; returns the guard ring's bottom rail."""
    rail = bottom
    substrate_rail(core, rail)
    row = rail + TAP_GAP
    mn1 = core.mos("nmos", 3.75, 4.0, AXIS - 2.34, row)
    implants(core, [mn1], "nmos")
    core.tap(mn1, "left", rail)
    out, dp = rows_above(row + 3.75, 2)
    core.track(out, [core.stub(mn1, "right", out), DROP_X["out"]])
    core.track(dp, [core.stub(mn1, "gate", dp), DROP_X["dp"]])
    ys = {"out": out, "dp": [dp]}

    rail = dp + 0.85
    substrate_rail(core, rail)
    row = rail + TAP_GAP
    step = 4.68 + 0.6
    first = AXIS - 2 * step + 0.3
    # cross-coupled pair, then the diode loads above it, each A B B A with the drains inside
    cross = [core.mos("nmos", 0.775, 4.0, first + k * step, row) for k in range(4)]
    for k, device in enumerate(cross):
        core.tap(device, "left" if k < 2 else "right", rail)
    y = dict(zip(("dp", "dn"), rows_above(row + 0.775, 2)))
    xs = {"dp": [DROP_X["dp"]], "dn": [DROP_X["dn"]]}
    for k, (drain, gate) in enumerate([("dp", "dn"), ("dn", "dp"), ("dn", "dp"), ("dp", "dn")]):
        xs[drain].append(core.stub(cross[k], "right" if k < 2 else "left", y[drain]))
        xs[gate].append(core.stub(cross[k], "gate", y[gate]))
    row = y["dn"] + 1.6
    diode = [core.mos("nmos", 1.0, 4.0, first + k * step, row, gate="down") for k in range(4)]
    for k, net in enumerate(["dp", "dn", "dn", "dp"]):
        device = diode[k]
        side = "right" if k < 2 else "left"
        core.stub(device, side, y[net], via=False)
        core.box("Metal1", min(device["gate"], device[side]) - 0.08, device["pad"],
                 max(device["gate"], device[side]) + 0.08, device["pad"] + 0.25)
    for net in ("dp", "dn"):
        core.track(y[net], xs[net])
        ys[net] = ys.get(net, []) + [y[net]]
    implants(core, cross + diode, "nmos")
    rail = row + 1.0 + TAP_GAP
    for k, device in enumerate(diode):
        core.tap(device, "left" if k < 2 else "right", rail)

    # comp_cs band limit over the loads: the top plate (dp) leaves to the left onto a Metal5 island,
    # the bottom plate (vss) goes up through a tab to the vss strap
    size = 11.5
    x, y = 10.7, bottom + 1.5
    core.pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
    middle = y + size / 2
    island = DROP_X["dp"]
    core.box("Metal5", island - 0.5, middle - 0.5, island + 0.5, middle + 0.5)
    core.box("TopMetal1", island - 0.82, middle - 0.82, x + 1.0, middle + 0.82)
    core.pcell("via_stack", island, middle, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    # The PCell insets this size's top plate by 0.08 um only; the tab's TopMetal1 pad keeps 1.74 um from it.
    tab = (16.5, y + size - 0.08 + 1.74 + 0.95)
    core.box("Metal5", tab[0] - 1.0, y + size, tab[0] + 1.0, tab[1] + 0.6)
    core.stack(*tab, "Metal5", "TopMetal2", cuts=1)
    ys["dp"].append(middle)
    return rail, ys


def draw_switches(core, rail):
    """Auto-zero switches and their half-size dummies, mirrored about the axis."""
    row = rail + TAP_GAP
    gap = 0.8
    sp = core.mos("nmos", 1.0, 1.0, AXIS - 2.34 - gap - 1.68, row)
    dp = core.mos("nmos", 0.5, 1.0, AXIS - 2.34 - 2 * (gap + 1.68), row)
    sn = core.mos("nmos", 1.0, 1.0, AXIS + 2.34 + gap, row)
    dn = core.mos("nmos", 0.5, 1.0, AXIS + 2.34 + 2 * gap + 1.68, row)
    implants(core, [dp, sp, sn, dn], "nmos")
    a, b, az, azb = rows_above(row + 1.0, 4)
    core.track(a, [core.stub(dp, "left", a), core.stub(dp, "right", a), core.stub(sp, "left", a),
                   DROP_X["inp"]])
    core.track(a, [core.stub(dn, "left", a), core.stub(dn, "right", a), core.stub(sn, "right", a),
                   DROP_X["inn"]])
    core.track(b, [core.stub(sp, "right", b), DROP_X["dp"]])
    core.track(b, [core.stub(sn, "left", b), DROP_X["dn"]])
    for device in (sp, sn):
        core.stub(device, "gate", az)
    for device in (dp, dn):
        core.stub(device, "gate", azb)
    core.across(az)
    core.across(azb)
    return azb, {"inp": a, "inn": a, "dp": b, "dn": b, "az": az, "azb": azb}


def draw_pair(core, bottom):
    """The input pair, A B B A in its own well on cs, with n-well tap strips on both sides."""
    row = bottom
    pitch = 1.68 + 0.8
    first = AXIS - 2 * pitch + 0.4
    pair = [core.mos("pmos", 10.0, 1.0, first + k * pitch, row) for k in range(4)]
    implants(core, pair, "pmos")
    ys = {"dp": row + 2.0, "dn": row + 5.0, "cs": row + 8.0}
    xs = {"dp": [DROP_X["dp"]], "dn": [DROP_X["dn"]], "cs": [DROP_X["cs"]]}
    for k, device in enumerate(pair):
        drain = "right" if k % 2 == 0 else "left"
        source = "left" if drain == "right" else "right"
        drain_net = "dp" if k in (0, 3) else "dn"
        for side, net in ((drain, drain_net), (source, "cs")):
            core.via1(device[side], ys[net])
            xs[net].append(device[side])
    for net in ("dp", "dn", "cs"):
        core.track(ys[net], xs[net])
    ys["inp"], ys["inn"] = rows_above(row + 10.0, 2)
    for net, members in (("inp", (0, 3)), ("inn", (1, 2))):
        core.track(ys[net], [core.stub(pair[k], "gate", ys[net]) for k in members] + [DROP_X[net]])

    # Tap strips tied to the outer source strips at the cs track: the well follows the pair's
    # source, so the back gate carries no signal.
    gap = 1.02
    strips = (pair[0]["left"] - 0.15 - gap - 1.0, pair[-1]["right"] + 0.15 + gap)
    for x in strips:
        core.pcell("ntap1", x, row, w="1u", l="10u")
    core.box("Metal1", strips[0] + 0.35, ys["cs"] - 0.15, pair[0]["left"] + 0.08, ys["cs"] + 0.15)
    core.box("Metal1", pair[-1]["right"] - 0.08, ys["cs"] - 0.15, strips[1] + 0.65, ys["cs"] + 0.15)
    core.box("NWell", strips[0] - 0.5, row - 0.62, strips[1] + 1.5, row + 10.62)
    return ys["inn"], ys


def guard_ring(core, bottom, top):
    """p+ ring on vss from the rail under the switches to above the pair's gate tracks."""
    x0, x1 = RING, PITCH - RING
    width = 0.5
    core.pcell("ptap1", x0, bottom - 0.25, w=f"{x1 - x0:g}u", l=f"{width:g}u")
    core.pcell("ptap1", x0, top - 0.25, w=f"{x1 - x0:g}u", l=f"{width:g}u")
    side = f"{top - bottom - width:g}u"
    core.pcell("ptap1", x0, bottom + 0.25, w=f"{width:g}u", l=side)
    core.pcell("ptap1", x1 - width, bottom + 0.25, w=f"{width:g}u", l=side)
    for x in (x0, x1 - width):
        core.box("Metal1", x + 0.17, bottom - 0.08, x + 0.33, top + 0.08)
    core.stack(3.0, bottom, "Metal1", "TopMetal2")


def draw_array(core, bottom):
    """C1, C2 and C3 units in one column, dummies at both ends; returns the unit centres by net."""
    x = ARRAY_X
    plate = x + PLATE_INSET
    centres = {}
    for k, unit in enumerate(ARRAY):
        y = bottom + k * UNIT_PITCH
        core.pcell("cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
        middle = y + UNIT / 2
        net = {"A": "pix", "B": "ramp", "C": "vss_quiet", "D": "dummy"}[unit]
        centres.setdefault(net, []).append(middle)
        if unit in "ABC":
            core.stack(BUS_X[net], middle, "Metal4", "Metal5", cuts=3)
            core.pcell("via_stack", INPUT_X["inp" if unit in "AB" else "inn"], middle, b_layer="TopMetal1",
                       t_layer="TopMetal2")
        else:
            # plates shorted: the top plate leaves over the MIM edge onto a Metal5 tab, and joins both
            # shields, so that the TopMetal1 shield is tied at its two ends
            core.box("Metal5", x - 2.4, middle - 0.8, x - 0.6, middle + 0.8)
            core.box("TopMetal1", 0.0, middle - 0.95, plate + 1.0, middle + 0.95)
            core.box("TopMetal1", x + UNIT - 1.0, middle - 2.0, PITCH, middle + 2.0)
            core.pcell("via_stack", x - 1.8, middle, b_layer="Metal5", t_layer="TopMetal1")
            core.pcell("via_stack", 1.0, middle, b_layer="TopMetal1", t_layer="TopMetal2")
            core.pcell("via_stack", PITCH - 1.0, middle, b_layer="TopMetal1", t_layer="TopMetal2")
    top = bottom + (len(ARRAY) - 1) * UNIT_PITCH + UNIT + 0.6
    return top, centres


def draw(core):
    ls = draw_level_shifter(core)
    vdd_top, vdd_rows = draw_vdd_row(core)
    nmos_bottom = STRAPS["vss"][0] + 1.0
    if nmos_bottom - vdd_top < 2.0 + 1.0 + 0.25:
        raise RuntimeError("the substrate rail is too near the vdd well")
    ring_bottom, nmos_rows = draw_nmos(core, nmos_bottom)
    switches_top, switch_rows = draw_switches(core, ring_bottom)
    pair_top, pair_rows = draw_pair(core, switches_top + 3.0)
    ring_top = pair_top + 1.25
    guard_ring(core, ring_bottom, ring_top)

    # inp and inn come down from the array on TopMetal2 and drop to Metal3 above the ramp line; the
    # landings' TopMetal1 pads keep the TopMetal1 space (1.64 um) and 0.2 um more from the ramp line below
    # and from the first top plate above
    landing = RAMP[1] + 1.64 + 0.95 + 0.2
    array_bottom = landing + 0.95 + 1.64 - 0.28 + 0.2
    array_top, centres = draw_array(core, array_bottom)
    bus_top = max(centres["pix"] + centres["ramp"] + centres["vss_quiet"]) + 1.0
    for net in ("inp", "inn"):
        x = INPUT_X[net]
        core.stack(x, landing, "Metal3", "TopMetal2")
        core.box("TopMetal2", x - 1.0, landing - 1.0, x + 1.0, bus_top)
    for x0, x1 in SHIELDS:
        core.box("TopMetal2", x0, STRAPS["vss_quiet"][0], x1, array_top)
    core.box("TopMetal1", TM1_SHIELD[0], min(centres["dummy"]), TM1_SHIELD[1], max(centres["dummy"]))

    # ramp line and the Metal4 buses of the bottom plates
    ramp_y = sum(RAMP) / 2
    core.box("TopMetal1", 0.0, RAMP[0], PITCH, RAMP[1])
    core.pcell("via_stack", BUS_X["ramp"], ramp_y, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2,
               vn_rows=2, vt1_columns=2, vt1_rows=2)
    core.vwire("Metal4", BUS_X["ramp"], ramp_y - 0.5, max(centres["ramp"]) + 0.5, 1.0)
    core.vwire("Metal4", BUS_X["pix"], min(centres["pix"]) - 0.5, array_top, 1.0)
    quiet = sum(STRAPS["vss_quiet"]) / 2
    core.vwire("Metal4", BUS_X["vss_quiet"], quiet - 0.5, max(centres["vss_quiet"]) + 0.5, 1.0)
    core.stack(BUS_X["vss_quiet"], quiet, "Metal4", "TopMetal2")
    core.vwire("Metal4", VSS_X, 2.0, STRAPS["vss"][0] + 1.0, 0.5)

    # Metal3 between the rows
    core.drop("inp", [switch_rows["inp"], pair_rows["inp"]], reach=[landing])
    core.drop("inn", [switch_rows["inn"], pair_rows["inn"]], reach=[landing])
    core.drop("dp", nmos_rows["dp"][:2] + [switch_rows["dp"], pair_rows["dp"]], reach=nmos_rows["dp"][2:])
    core.drop("dn", nmos_rows["dn"] + [switch_rows["dn"], pair_rows["dn"]])
    core.drop("cs", [vdd_rows["cs"], pair_rows["cs"]])
    core.drop("out", [ls["out"]] + vdd_rows["out"] + [nmos_rows["out"]])
    core.drop("mid", [ls["mid"], vdd_rows["mid"]])
    core.drop("cmp", [ls["cmp"]], reach=[0.145])

    # straps and ports
    for net, (y0, y1) in STRAPS.items():
        core.box("TopMetal2", 0.0, y0, PITCH, y1)
        core.label("TopMetal2", net, 1.0, (y0 + y1) / 2)
    for net in ("vbp", "vbpc"):
        core.label("Metal2", net, 0.3, vdd_rows[net])
    for net in ("az", "azb"):
        core.label("Metal2", net, 0.3, switch_rows[net])
    core.label("TopMetal1", "ramp", 0.3, ramp_y)
    core.label("Metal4", "pix", BUS_X["pix"], array_top - 0.3)
    core.label("Metal3", "cmp", DROP_X["cmp"], 0.1)
    # inner nets named for probes, so that they keep their names when the layout and schematic differ
    core.label("TopMetal2", "inp", INPUT_X["inp"], landing + 3.0)
    core.label("TopMetal2", "inn", INPUT_X["inn"], landing + 3.0)
    core.label("Metal3", "dp", DROP_X["dp"], switch_rows["dp"] + 0.5)
    core.label("Metal3", "dn", DROP_X["dn"], switch_rows["dn"] + 0.5)
    return array_top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    core = Core()
    draw(core)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    core.layout.write(args.output)


if __name__ == "__main__":
    main()
