"""python3 layout/cdac_sw.py OUT.gds [--png doc/cdac_sw_layout.png]

The DAC's switch row: nine slices left to right, bits 7 .. 0 and the terminating unit, the
smp inverters at the right end of the last. A slice is its pmos row in the n-well, a channel
of met2 tracks under it (one a net: the pmos row's half, then the nmos row's half, a net's
two tracks joined by a met3 jumper) and its nmos row below. Each slice's switches sit at its
right, and botK leaves them on met3 at the upper edge, where the array's bit lines come down;
bK and smp leave on met3 at the lower edge, vs, vref, vdd and vss at the left edge."""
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
top = layout.create_cell("cdac_sw")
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


def fingers(x0, y0, w, l, sd, gates, side, strips, pmos=True, lvt=False):
    """one diffusion with len(gates) vertical fingers, every gate contacted on one side (+1
    above, -1 below); strips are the source/drain nets, None for a series node left without
    contacts. Returns the columns (x, net, kind, y_lo, y_hi) with their metal1 so far."""
    n = len(gates)
    width = (n + 1) * sd + n * l
    box("diff", x0, y0, x0 + width, y0 + w)
    box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if lvt:
        box("lvtn", x0 + sd - 0.18, y0 - 0.18, x0 + width - sd + 0.18, y0 + w + 0.18)
    columns = []
    for k in range(n + 1):
        if strips[k] is not None:
            x = x0 + k * (sd + l) + sd / 2
            lo, hi = sd_contacts(x, y0, y0 + w)
            columns.append((x, strips[k], "sd", lo, hi))
    for k in range(n):
        x = x0 + sd + k * (sd + l) + l / 2
        box("poly", x - l / 2, y0 - 0.13, x + l / 2, y0 + w + 0.13)
        yc = gate_contact(x, y0 + w if side > 0 else y0, side, l)
        columns.append((x, gates[k], "gate", yc - 0.145, yc + 0.145))
    return columns, width


def tap_strip(kind, x1, y1, x2, y2):
    """substrate (p) or well (n) tap along x with licons, li and a metal1 rail"""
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


# the nine groups' sizes from analog/cdac_sw.sp: bit 7's drivers of rgb, gg, sgb and sg are
# twice the others; the switches scale with the bit's capacitance
LOGIC = {"ira": (0.84, 0.42), "irb": (0.84, 0.42), "iga": (0.84, 0.42), "igb": (0.84, 0.42),
         "isa": (0.84, 0.42), "isb": (0.84, 0.42)}
SIZES = {str(k): dict(LOGIC) for k in range(8)}
SIZES["7"].update(ira=(1.68, 0.84), igb=(1.68, 0.84), isa=(1.68, 0.84), isb=(1.68, 0.84))
SIZES["d"] = dict(LOGIC)
# w of the vref pmos, the vss nmos, the vs gate's nmos and pmos (lvt, l 0.35)
SWITCH = {"7": (18, 2, 3, 6), "6": (9, 1, 1.5, 3), "5": (4.5, 0.5, 0.75, 1.5), "4": (2.5, 0.42, 0.42, 0.84),
          "3": (0.84, 0.42, 0.42, 0.84), "2": (0.84, 0.42, 0.42, 0.84), "1": (0.84, 0.42, 0.42, 0.84),
          "0": (0.84, 0.42, 0.42, 0.84), "d": (None, 0.42, 0.42, 0.42)}
WPMAX, WNMAX = 2.0, 1.0  # finger widths of the two rows: wider devices are folded
SD = {0.15: 0.68, 0.35: 0.58}  # source/drain strip for each length: columns 0.415 apart at least
GAP = 0.5  # between diffusions in a row
SLICE_GAP = 1.2


def fold(w, wmax):
    """(fingers, finger width) for a device of width w in a row of finger width wmax"""
    n = 1
    while w / n > wmax + 1e-9:
        n += 1
    return n, round(w / n, 3)


def alternate(a, b, n):
    return [a if k % 2 == 0 else b for k in range(n + 1)]


def pair(out_a, in_a, out_b, in_b, wa, wb, supply):
    """two inverters' devices of one row on a shared supply strip, or apart where they differ"""
    if wa == wb:
        return [(wa, 0.15, False, [out_a, supply, out_b], [in_a, in_b])]
    return [(wa, 0.15, False, [out_a, supply], [in_a]), (wb, 0.15, False, [supply, out_b], [in_b])]


def bit_slice(s, sw):
    """the pmos and nmos rows of one bit's group, left to right: bit inverters, the rgb, gg
    and sg gates with their inverters, the switches. Entries are (w, l, lvt, strips, gates);
    nets are the group's own, b and bot its ports."""
    p = [(0.84, 0.15, False, ["bb", "vdd", "bi"], ["b", "bb"])]
    # nr and ng's series stacks back to back on their vdd strip: ren from vdd through
    # smpi, bb, gg, sg; gen through smpi, bi, rfb, sg
    p.append((1.26, 0.15, False, ["ren", None, None, None, "vdd", None, None, None, "gen"],
              ["sg", "gg", "bb", "smpi", "smpi", "bi", "rfb", "sg"]))
    p.append((1.0, 0.15, False, ["vdd", None, None, "sen"], ["smpb", "rfb", "gg"]))
    n = [(0.42, 0.15, False, ["bb", "vss", "bi"], ["b", "bb"])]
    n.append((0.42, 0.15, False, ["vss", "ren", "vss", "ren", "vss", "gen", "vss", "gen", "vss", "sen", "vss", "sen"],
              ["smpi", "bb", "gg", "sg", "smpi", "bi", "rfb", "sg", "smpb", "rfb", "gg"]))
    for row, k, supply in ((p, 0, "vdd"), (n, 1, "vss")):
        row += pair("rgb", "ren", "rfb", "rgb", s["ira"][k], s["irb"][k], supply)
        row += pair("ggb", "gen", "gg", "ggb", s["iga"][k], s["igb"][k], supply)
        row += pair("sgb", "sen", "sg", "sgb", s["isa"][k], s["isb"][k], supply)
    wr, wg, wn, wp = sw
    count, w = fold(wr, WPMAX)
    p.append((w, 0.15, False, alternate("vref", "bot", count), ["rgb"] * count))
    count, w = fold(wp, WPMAX)
    p.append((w, 0.35, True, alternate("bot", "vs", count), ["sgb"] * count))
    count, w = fold(wg, WNMAX)
    n.append((w, 0.15, False, alternate("vss", "bot", count), ["gg"] * count))
    count, w = fold(wn, WNMAX)
    n.append((w, 0.15, True, alternate("bot", "vs", count), ["sg"] * count))
    return p, n


def dummy_slice():
    """the terminating unit's group (vs in track, else vss: no vref switch, no bit) and the
    smp inverters; smp is this slice's b"""
    p = [(0.84, 0.15, False, ["gen", None, "vdd", None, "sen"], ["sg", "smpi", "smpb", "gg"])]
    n = [(0.42, 0.15, False, ["vss", "gen", "vss", "sen", "vss"], ["smpi", "sg", "smpb", "gg"])]
    for row, k, supply in ((p, 0, "vdd"), (n, 1, "vss")):
        row += pair("ggb", "gen", "gg", "ggb", 0.84 if k == 0 else 0.42, 0.84 if k == 0 else 0.42, supply)
        row += pair("sgb", "sen", "sg", "sgb", 0.84 if k == 0 else 0.42, 0.84 if k == 0 else 0.42, supply)
    p.append((0.42, 0.35, True, ["bot", "vs"], ["sgb"]))
    n.append((0.42, 0.15, False, ["vss", "bot"], ["gg"]))
    n.append((0.42, 0.15, True, ["bot", "vs"], ["sg"]))
    # smp's two inverters drive all nine groups
    p.append((2.0, 0.15, False, ["smpb", "vdd", "smpi"], ["b", "smpb"]))
    n.append((1.0, 0.15, False, ["smpb", "vss", "smpi"], ["b", "smpb"]))
    return p, n


# the channel, top to bottom: the pmos row's tracks, then the nmos row's in mirror order, so
# each jumper is short where the net's two tracks are close. vs, vref, smpi and smpb run the
# whole row; the others are a slice's own
P_ORDER = ["vref", "bot", "vs", "b", "smpi", "smpb", "bb", "bi", "ren", "rgb", "rfb", "gen", "ggb", "gg", "sen", "sgb", "sg"]
N_ORDER = [net for net in reversed(P_ORDER) if net != "vref"]
GLOBAL = {"vref", "vs", "smpi", "smpb"}
Y_VSS = 0.0  # centre of the substrate tap under the nmos row
YN = Y_VSS + 0.8 + WNMAX  # top of the nmos row
NY = {net: YN + 1.0 + TRACK * (len(N_ORDER) - 1 - k) for k, net in enumerate(N_ORDER)}
PY = {net: NY[N_ORDER[0]] + 0.62 + TRACK * (len(P_ORDER) - 1 - k) for k, net in enumerate(P_ORDER)}
YP = PY[P_ORDER[0]] + 1.0  # bottom of the pmos row
Y_VDD = YP + WPMAX + 0.8  # centre of the well tap
Y_TOP = Y_VDD + 1.2
Y_BOT = Y_VSS - 1.2


def place(devices, x, pmos):
    columns = []
    for w, l, lvt, strips, gates in devices:
        y0 = YP if pmos else YN - w
        cols, width = fingers(x, y0, w, l, SD[l], gates, -1 if pmos else 1, strips, pmos=pmos, lvt=lvt)
        for column in cols:
            if column[1] in ("vdd", "vss"):
                lo, hi = column[3], column[4]
                vline("m1", column[0], lo if pmos else Y_VSS, Y_VDD if pmos else hi, M1)
            else:
                to_track(column, (PY if pmos else NY)[column[1]])
                columns.append(column)
        x += width + GAP
    return columns, x - GAP


def draw_slice(x0, name, p, n):
    """one group's rows, its tracks and jumpers; returns the slice's right edge"""
    pcols, p_end = place(p, x0, True)
    ncols, n_end = place(n, x0, False)
    x1 = max(p_end, n_end)
    # one implant over each row of the slice: none of the notches between its devices
    box("psdm", x0 - 0.125, YP - 0.125, p_end + 0.125, YP + WPMAX + 0.125)
    box("nsdm", x0 - 0.125, YN - WNMAX - 0.125, n_end + 0.125, YN + 0.125)
    vias = {}
    for column in pcols + ncols:
        vias.setdefault(column[1], []).append(column[0])
    # jumpers on a 0.8 grid across the slice, 0.3 clear of the net's own via1s; bot at its
    # switches, b at its inverters
    grid = [x0 + 0.4 + 0.8 * k for k in range(int((x1 - x0 - 0.8) / 0.8) + 1)]
    both = [net for net in N_ORDER if any(c[1] == net for c in pcols) and any(c[1] == net for c in ncols)]
    want = {"bot": max(vias["bot"]), "b": min(vias["b"])}
    jump = {}
    for net in sorted(both, key=lambda net: net not in want):
        free = [x for x in grid if x not in jump.values() and all(abs(x - v) >= 0.3 for v in vias[net])]
        free.sort(key=lambda x: abs(x - want.get(net, x0)))
        jump[net] = free[0]
    for net in set(vias) - GLOBAL:
        for ys, cols in ((PY, pcols), (NY, ncols)):
            on = [c[0] for c in cols if c[1] == net] + ([jump[net]] if net in jump else [])
            if any(c[1] == net for c in cols):
                hline("m2", ys[net], min(on) - 0.2, max(on) + 0.2, M2)
    for net, x in jump.items():
        via2(x, PY[net])
        via2(x, NY[net])
        y1, y2 = NY[net] - 0.2, PY[net] + 0.2
        if net == "bot":
            y2 = Y_TOP
            label("m3", "botd" if name == "d" else f"bot{name}", x, Y_TOP - 0.2)
        if net == "b":
            y1 = Y_BOT
            label("m3", "smp" if name == "d" else f"b{name}", x, Y_BOT + 0.2)
        vline("m3", x, y1, y2, M3)
    return x1


X_LEFT = -1.6
x = 0.0
for name in ["7", "6", "5", "4", "3", "2", "1", "0"]:
    p, n = bit_slice(SIZES[name], SWITCH[name])
    x = draw_slice(x, name, p, n) + SLICE_GAP
p, n = dummy_slice()
X_RIGHT = draw_slice(x, "d", p, n) + 1.0

# vs, vref, smpi and smpb the row's length, vs and vref in at the left edge
for net in GLOBAL:
    if net in PY:
        hline("m2", PY[net], X_LEFT if net in ("vs", "vref") else 0.0, X_RIGHT - 0.6, M2)
    if net in NY:
        hline("m2", NY[net], 0.0, X_RIGHT - 0.6, M2)
label("m2", "vref", X_LEFT + 0.2, PY["vref"])
label("m2", "vs", X_LEFT + 0.2, PY["vs"])

# one n-well over every pmos row, its tap on vdd above them, the substrate tap on vss below
box("nwell", X_LEFT, YP - 0.7, X_RIGHT, Y_VDD + 0.6)
tap_strip("n", X_LEFT + 0.3, Y_VDD - 0.2, X_RIGHT - 0.3, Y_VDD + 0.2)
tap_strip("p", X_LEFT + 0.3, Y_VSS - 0.2, X_RIGHT - 0.3, Y_VSS + 0.2)
box("m1", X_LEFT, Y_VDD - 0.2, X_RIGHT - 0.3, Y_VDD + 0.2)
box("m1", X_LEFT, Y_VSS - 0.2, X_RIGHT - 0.3, Y_VSS + 0.2)
label("m1", "vdd", X_LEFT + 0.2, Y_VDD)
label("m1", "vss", X_LEFT + 0.2, Y_VSS)

box("boundary", X_LEFT, Y_BOT, X_RIGHT, Y_TOP)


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
    view.save_image(path, 800, int(1.2 * 800 * (Y_TOP - Y_BOT) / (X_RIGHT - X_LEFT)))


layout.write(sys.argv[1])
if "--png" in sys.argv:
    png(sys.argv[1], sys.argv[sys.argv.index("--png") + 1])
