"""python3 layout/sampler.py OUT.gds [--png doc/sampler_layout.png]

Top to bottom: the top and replica switches in one row mirrored about x = 0 (top left, rep
right, vcm on the axis), their gate drivers, the input mux at vs. top, vcm and rep leave
side by side at the upper edge; smps and smpsb reach the switches on the axis."""
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "boundary": (235, 4),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sampler")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("via1", x, y, 0.15)
    box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    square("m2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("m2", x, y, 0.4)
    square("m3", x, y, 0.4)


def vline(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def stack(y1, y2, pitch=0.36):
    """contact centres along a strip from y1 to y2, 0.08 inside each end"""
    count = max(1, int((y2 - y1 - 0.16 - 0.17) / pitch + 1e-6) + 1)
    first = (y1 + y2) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


M1 = 0.26  # metal1 strip, holds a via1 with 0.055 each side
M2 = 0.32  # metal2 track
M3 = 0.4
TRACK = 0.52  # metal2 track pitch


def sd_contacts(x, y1, y2):
    """licon, li, mcon and metal1 on one source or drain strip"""
    ys = stack(y1, y2)
    for y in ys:
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    box("li", x - 0.085, ys[0] - 0.175, x + 0.085, ys[-1] + 0.175)
    box("m1", x - M1 / 2, ys[0] - 0.145, x + M1 / 2, ys[-1] + 0.145)
    return ys[0] - 0.145, ys[-1] + 0.145


def gate_contact(x, edge, side, length):
    """poly head, licon 0.235 clear of diffusion, li, mcon and metal1 pad; returns the pad's centre"""
    yc = edge + side * 0.34
    half = max(length / 2, 0.135)
    box("poly", x - length / 2, edge, x + length / 2, yc)
    box("poly", x - half, yc - 0.165, x + half, yc + 0.165)
    square("licon", x, yc, 0.17)
    box("npc", x - 0.185 - max(0, length / 2 - 0.135), yc - 0.185, x + 0.185 + max(0, length / 2 - 0.135), yc + 0.185)
    box("li", x - 0.165, yc - 0.1, x + 0.165, yc + 0.1)
    square("mcon", x, yc, 0.17)
    box("m1", x - M1 / 2, yc - 0.145, x + M1 / 2, yc + 0.145)
    return yc


def fingers(x0, y0, w, l, sd, gates, pads, strips, pmos=True, lvt=False):
    """one diffusion with len(gates) vertical fingers; strips are the source/drain nets,
    pads the side (+1 above, -1 below) of each gate contact. Returns the columns:
    a list of (x, net, kind, y_lo, y_hi) with the metal1 extent drawn so far."""
    n = len(gates)
    width = (n + 1) * sd + n * l
    box("diff", x0, y0, x0 + width, y0 + w)
    box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if lvt:
        box("lvtn", x0 + sd - 0.18, y0 - 0.18, x0 + width - sd + 0.18, y0 + w + 0.18)
    columns = []
    for k in range(n + 1):
        x = x0 + k * (sd + l) + sd / 2
        lo, hi = sd_contacts(x, y0, y0 + w)
        columns.append((x, strips[k], "sd", lo, hi))
    for k in range(n):
        x = x0 + sd + k * (sd + l) + l / 2
        box("poly", x - l / 2, y0 - 0.13, x + l / 2, y0 + w + 0.13)
        yc = gate_contact(x, y0 + w if pads[k] > 0 else y0, pads[k], l)
        columns.append((x, gates[k], "gate", yc - 0.145, yc + 0.145))
    return columns, width


def tap_strip(kind, x1, y1, x2, y2):
    """substrate (p) or well (n) tap along x with licons, li and metal1"""
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    c = (y1 + y2) / 2
    points = stack(x1 + 0.05, x2 - 0.05, 0.38)
    for p in points:
        square("licon", p, c, 0.17)
        square("mcon", p, c, 0.17)
    box("li", points[0] - 0.165, c - 0.085, points[-1] + 0.165, c + 0.085)
    box("m1", points[0] - 0.145, c - 0.2, points[-1] + 0.145, c + 0.2)


def to_track(column, y):
    """metal1 from a column's pad to a track at y, with a via1 there"""
    x, _, _, lo, hi = column
    vline("m1", x, min(lo, y - 0.16), max(hi, y + 0.16), M1)
    via1(x, y)


# top and replica switches: one row of 12 pmos fingers (w 2, l 0.35) over one of 12 nmos
# fingers (w 0.42, l 0.15) at the same 0.93 pitch, so each source/drain column is one metal1
# strip through both. Strips from the left: vcm top vcm top vcm top vcm rep vcm rep vcm rep
# vcm, the shared vcm strip on the axis; each half is its own mirror image, and so is every
# wire below: six tg units on top, six on rep, the same metal to vcm, smps and smpsb.
SDSP, LSP, WSP = 0.58, 0.35, 2.0
SDSN, LSN, WSN = 0.78, 0.15, 0.42  # wider strips: nmos columns under the pmos ones
PITCH = SDSP + LSP
strips = ["vcm" if k % 2 == 0 else ("top" if k < 6 else "rep") for k in range(13)]
widthSP = 13 * SDSP + 12 * LSP
widthSN = 13 * SDSN + 12 * LSN
YSP = 0.0  # bottom of the pmos row
Y_VCM, Y_TOPREP, Y_SMPSB = YSP - 0.9, YSP - 1.42, YSP - 1.94
YSN = YSP - 2.5 - WSN  # bottom of the nmos row
Y_SMPS = YSN - 0.88
swp, _ = fingers(-widthSP / 2, YSP, WSP, LSP, SDSP, ["smpsb"] * 12, [-1] * 12, strips, pmos=True, lvt=True)
swn, _ = fingers(-widthSN / 2, YSN, WSN, LSN, SDSN, ["smps"] * 12, [-1] * 12, strips, pmos=False, lvt=True)
SW_TRACK = {"vcm": Y_VCM, "top": Y_TOPREP, "rep": Y_TOPREP}
for x, net, kind, lo, hi in swp:
    if kind == "sd":
        vline("m1", x, YSN + 0.05, hi, M1)  # on to the nmos strip below
        via1(x, SW_TRACK[net])
    else:
        to_track((x, net, kind, lo, hi), Y_SMPSB)
for column in swn:
    if column[2] == "gate":
        to_track(column, Y_SMPS)
xs = {net: [c[0] for c in swp if c[1] == net] for net in ("vcm", "top", "rep", "smpsb")}
for net in ("vcm", "top", "rep"):
    hline("m2", SW_TRACK[net], min(xs[net]) - 0.2, max(xs[net]) + 0.2, M2)
hline("m2", Y_SMPSB, min(xs["smpsb"]) - 0.2, max(xs["smpsb"]) + 0.2, M2)
gx = [c[0] for c in swn if c[2] == "gate"]
hline("m2", Y_SMPS, min(gx) - 0.2, max(gx) + 0.2, M2)

# the switches' well, its tap above the pmos row, substrate tap under smps
SW_X = widthSN / 2 + 0.45
Y_SW_NTAP = YSP + WSP + 0.7
box("nwell", -SW_X - 0.3, YSP - 1.0, SW_X + 0.3, Y_SW_NTAP + 0.7)
tap_strip("n", -SW_X, Y_SW_NTAP, SW_X, Y_SW_NTAP + 0.4)
Y_SW_PTAP = Y_SMPS - 0.8
tap_strip("p", -SW_X, Y_SW_PTAP - 0.4, SW_X, Y_SW_PTAP)

# top, vcm and rep up in metal3 to the upper edge: top and rep from their middle columns,
# vcm from the axis
Y_EDGE = Y_SW_NTAP + 1.4
X_TOP = xs["top"][1]
for net, x in (("top", X_TOP), ("vcm", 0.0), ("rep", -X_TOP)):
    via2(x, SW_TRACK[net])
    vline("m3", x, SW_TRACK[net] - 0.2, Y_EDGE, M3)
    label("m3", net, x, Y_EDGE - 0.2)

# gate drivers: inverters for tsel and smpt, then the weak smpsb and smps stages (long
# channels l 4 and 2), as the comparator's logic block: pmos row, its tracks, nmos row's
# tracks, nmos row, the two sets joined in metal3
SDL = 0.68
GAP = 0.8
P_DRV = [
    (0.84, 0.15, ["tselb", "vdd", "tseli"], ["tsel", "tselb"]),  # XMi1p, XMi2p
    (0.84, 0.15, ["smptb", "vdd", "smpa"], ["smpt", "smptb"]),  # XMi3p, XMi4p
    (0.84, 4.0, ["vdd", "smpsb"], ["smpa"]),  # XMs1p
    (2.0, 0.15, ["smps", "vdd"], ["smpsb"]),  # XMs3p
]
N_DRV = [
    (0.42, 0.15, ["tselb", "vss", "tseli"], ["tsel", "tselb"]),  # XMi1n, XMi2n
    (0.42, 0.15, ["smptb", "vss", "smpa"], ["smpt", "smptb"]),  # XMi3n, XMi4n
    (1.0, 0.15, ["vss", "smpsb"], ["smpa"]),  # XMs1n
    (0.42, 2.0, ["smps", "vss"], ["smpsb"]),  # XMs3n
]
# smps nearest the pmos row: it leaves upwards in metal2 on the axis
PTRACKS = ["smps", "smpsb", "smpa", "smptb", "smpt", "tseli", "tselb", "tsel"]
NTRACKS = ["tsel", "tselb", "tseli", "smpt", "smptb", "smpa", "smpsb", "smps"]

YD_TOP = Y_SW_PTAP - 0.4  # lower edge of the switches' substrate tap
YD_VDD = YD_TOP - 1.1  # centre of the drivers' well tap
WPMAX = max(d[0] for d in P_DRV)
WNMAX = max(d[0] for d in N_DRV)
YD_P = YD_VDD - 0.8 - WPMAX
ptrack_y = {net: YD_P - 1.0 - TRACK * k for k, net in enumerate(PTRACKS)}
ntrack_y = {net: ptrack_y[PTRACKS[-1]] - 0.62 - TRACK * k for k, net in enumerate(NTRACKS)}
YD_N = ntrack_y[NTRACKS[-1]] - 1.0
YD_VSS = YD_N - WNMAX - 0.8


def row_width(devices):
    return sum((len(d[-1]) + 1) * SDL + len(d[-1]) * d[1] for d in devices) + GAP * (len(devices) - 1)


XD = -row_width(P_DRV) / 2
pcols, ncols = [], []
x = XD
for w, l, nets, gates in P_DRV:
    cols, width = fingers(x, YD_P, w, l, SDL, gates, [-1] * len(gates), nets, pmos=True)
    for column in cols:
        if column[1] == "vdd":
            vline("m1", column[0], column[3], YD_VDD, M1)
        else:
            to_track(column, ptrack_y[column[1]])
            pcols.append(column)
    x += width + GAP
p_end = x - GAP
x = XD
for w, l, nets, gates in N_DRV:
    cols, width = fingers(x, YD_N - w, w, l, SDL, gates, [1] * len(gates), nets, pmos=False)
    for column in cols:
        if column[1] == "vss":
            vline("m1", column[0], YD_VSS, column[4], M1)
        else:
            to_track(column, ntrack_y[column[1]])
            ncols.append(column)
    x += width + GAP
n_end = x - GAP

# jumpers: smpsb on the axis, and on up to the switches; tseli and tselb on down to the mux
jx = {"smpsb": 0.0, "smps": 1.2, "smpa": -1.2, "smptb": -2.4, "smpt": -3.6,
      "tsel": -4.8, "tseli": 2.4, "tselb": 3.6}
for net, y in ptrack_y.items():
    at = [c[0] for c in pcols if c[1] == net] + [jx[net]] + ([0.0] if net == "smps" else [])
    hline("m2", y, min(at) - 0.2, max(at) + 0.2, M2)
for net, y in ntrack_y.items():
    at = [c[0] for c in ncols if c[1] == net] + [jx[net]]
    hline("m2", y, min(at) - 0.2, max(at) + 0.2, M2)
for net, x in jx.items():
    via2(x, ptrack_y[net])
    via2(x, ntrack_y[net])
    vline("m3", x, ntrack_y[net] - 0.2, ptrack_y[net] + 0.2, M3)
# smps up the axis in metal2 to the switches' gate track; smpsb beside it in metal3
vline("m2", 0.0, ptrack_y["smps"], Y_SMPS, M2)
via2(0.0, Y_SMPSB)
vline("m3", 0.0, ptrack_y["smpsb"], Y_SMPSB + 0.2, M3)

DX1 = min(XD, -SW_X) - 0.2
DX2 = max(p_end, n_end, SW_X) + 0.2
box("nwell", DX1 - 0.3, YD_P - 0.6, DX2 + 0.3, YD_VDD + 0.6)
tap_strip("n", DX1, YD_VDD - 0.2, DX2, YD_VDD + 0.2)
tap_strip("p", DX1, YD_VSS - 0.2, DX2, YD_VSS + 0.2)

# input mux: pmos row w 4, fingers vs vin vs vin vs vtri vs vtri vs (XMvp, XMtp four each),
# nmos row w 3 under its middle five strips vs vin vs vtri vs (XMvn, XMtn two each), the same
# nets in the same columns; vs leaves on the axis at the lower edge
SDMP, LMP, WMP = 0.58, 0.35, 4.0
SDMN, LMN, WMN = 0.78, 0.15, 3.0
mstrips = ["vs", "vin", "vs", "vin", "vs", "vtri", "vs", "vtri", "vs"]
widthMP = 9 * SDMP + 8 * LMP
widthMN = 5 * SDMN + 4 * LMN
YM_VDD = YD_VSS - 1.3
Y_TSELI_U, Y_TSELB_U = YM_VDD - 0.8, YM_VDD - 0.8 - TRACK
YMP = Y_TSELB_U - 0.75 - WMP
Y_VIN, Y_VS, Y_VTRI = YMP - 0.6, YMP - 0.6 - TRACK, YMP - 0.6 - 2 * TRACK
YMN = Y_VTRI - 0.6 - WMN
Y_TSELB_L, Y_TSELI_L = YMN - 0.8, YMN - 0.8 - TRACK
YM_VSS = Y_TSELI_L - 0.8
mp, _ = fingers(-widthMP / 2, YMP, WMP, LMP, SDMP, ["tseli"] * 4 + ["tselb"] * 4, [1] * 8, mstrips, pmos=True, lvt=True)
mn, _ = fingers(-widthMN / 2, YMN, WMN, LMN, SDMN, ["tselb"] * 2 + ["tseli"] * 2, [-1] * 4, mstrips[2:7], pmos=False, lvt=True)
MUX_TRACK = {"vin": Y_VIN, "vs": Y_VS, "vtri": Y_VTRI}
inner = [c[0] for c in mn if c[2] == "sd"]
for column in mp:
    x, net, kind, lo, hi = column
    if kind == "gate":
        to_track(column, Y_TSELI_U if net == "tseli" else Y_TSELB_U)
    elif any(abs(x - xi) < 0.01 for xi in inner):
        vline("m1", x, YMN + WMN / 2, hi, M1)  # on to the nmos strip below
        via1(x, MUX_TRACK[net])
    else:
        to_track(column, MUX_TRACK[net])
for column in mn:
    if column[2] == "gate":
        to_track(column, Y_TSELB_L if column[1] == "tselb" else Y_TSELI_L)
for net, x in (("tseli", jx["tseli"]), ("tselb", jx["tselb"])):
    upper, lower = (Y_TSELI_U, Y_TSELI_L) if net == "tseli" else (Y_TSELB_U, Y_TSELB_L)
    at = [c[0] for c in mp + mn if c[1] == net] + [x]
    hline("m2", upper, min(at) - 0.2, max(at) + 0.2, M2)
    hline("m2", lower, min(at) - 0.2, max(at) + 0.2, M2)
    via2(x, upper)
    via2(x, lower)
    vline("m3", x, lower - 0.2, ntrack_y[net], M3)
MX = widthMP / 2 + 0.45
box("nwell", -MX - 0.3, YMP - 0.6, MX + 0.3, YM_VDD + 0.6)
tap_strip("n", -MX, YM_VDD - 0.2, MX, YM_VDD + 0.2)
tap_strip("p", -MX, YM_VSS - 0.2, MX, YM_VSS + 0.2)

# supplies: vdd rails to a metal1 strap on the left side, vss rails to one on the right
XL = DX1 - 1.2
XR = DX2 + 1.2
Y_BOT = YM_VSS - 1.0
vdd_rails = [(Y_SW_NTAP + 0.2, SW_X), (YD_VDD, DX2), (YM_VDD, MX)]
vss_rails = [(Y_SW_PTAP - 0.2, -SW_X), (YD_VSS, DX1), (YM_VSS, -MX)]
for y, x_end in vdd_rails:
    box("m1", XL, y - 0.2, x_end, y + 0.2)
for y, x_start in vss_rails:
    box("m1", x_start, y - 0.2, XR, y + 0.2)
box("m1", XL - 0.3, YM_VDD - 0.2, XL + 0.3, Y_SW_NTAP + 0.4)
box("m1", XR - 0.3, YM_VSS - 0.2, XR + 0.3, Y_SW_PTAP)
label("m1", "vdd", XL, YD_VDD)
label("m1", "vss", XR, YD_VSS)

# inputs on metal2 at the side edges, vs in metal3 at the lower edge
for net in ("tsel", "smpt"):
    hline("m2", ptrack_y[net], XL - 0.6, min(c[0] for c in pcols if c[1] == net), M2)
    label("m2", net, XL - 0.4, ptrack_y[net])
xs_mux = {net: [c[0] for c in mp if c[1] == net] for net in MUX_TRACK}
hline("m2", Y_VIN, XL - 0.6, max(xs_mux["vin"]) + 0.2, M2)
label("m2", "vin", XL - 0.4, Y_VIN)
hline("m2", Y_VTRI, min(xs_mux["vtri"]) - 0.2, XR + 0.6, M2)
label("m2", "vtri", XR + 0.4, Y_VTRI)
hline("m2", Y_VS, min(xs_mux["vs"]) - 0.2, max(xs_mux["vs"]) + 0.2, M2)
via2(0.0, Y_VS)
vline("m3", 0.0, Y_BOT, Y_VS + 0.2, M3)
label("m3", "vs", 0.0, Y_BOT + 0.2)

box("boundary", XL - 0.6, Y_BOT, XR + 0.6, Y_EDGE)


def png(gds, path):
    """a picture of the cell, with the kit's layer colours where the kit is found"""
    import os

    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    for entry in view.each_layer():
        if (entry.source_layer, entry.source_datatype) == LAYERS["boundary"]:
            entry.visible = False
    view.max_hier()
    view.zoom_fit()
    width, height = XR - XL + 1.2, Y_EDGE - Y_BOT
    view.save_image(path, int(800 * width / height), 800)


layout.write(sys.argv[1])
if "--png" in sys.argv:
    png(sys.argv[1], sys.argv[sys.argv.index("--png") + 1])
