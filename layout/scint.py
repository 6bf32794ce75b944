"""python3 layout/scint.py OUT.gds [--png doc/scint_layout.png]"""
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5),
    "m4.label": (71, 5), "m5.label": (72, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("scint")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(rect(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def square(layer, x, y, size):
    half = int(round(size * 500))
    top.shapes(index[layer]).insert(db.Box(nm(x) - half, nm(y) - half, nm(x) + half, nm(y) + half))


def vline(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def via1(x, y):
    square("via1", x, y, 0.15)
    box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    square("m2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("m2", x, y, 0.4)
    square("m3", x, y, 0.4)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("m3", x, y, 0.4)
    square("m4", x, y, 0.4)


def via4(x, y):
    square("via4", x, y, 0.8)
    square("m4", x, y, 1.2)
    square("m5", x, y, 1.6)


def stack(y1, y2, pitch=0.36):
    """contact centres along a strip from y1 to y2, 0.08 inside each end"""
    count = max(1, int((y2 - y1 - 0.16 - 0.17) / pitch + 1e-6) + 1)
    first = (y1 + y2) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


M1 = 0.26  # metal1 strip, holds a via1 with 0.055 each side
M2 = 0.32  # metal2 track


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
    grow = max(0, length / 2 - 0.135)
    box("npc", x - 0.185 - grow, yc - 0.185, x + 0.185 + grow, yc + 0.185)
    box("li", x - 0.165, yc - 0.1, x + 0.165, yc + 0.1)
    square("mcon", x, yc, 0.17)
    box("m1", x - M1 / 2, yc - 0.145, x + M1 / 2, yc + 0.145)
    return yc


def fingers(x0, y0, w, l, sd, gates, side, strips, pmos=True, lvt=False):
    """one diffusion with len(gates) vertical fingers, gate contacts on one side (+1 above,
    -1 below); strips are the source/drain nets. Returns the columns (x, net, kind, y_lo, y_hi)
    with the metal1 drawn so far, and the width."""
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
        yc = gate_contact(x, y0 + w if side > 0 else y0, side, l)
        columns.append((x, gates[k], "gate", yc - 0.145, yc + 0.145))
    return columns, width


def tap_strip(kind, x1, y1, x2, y2, metal=True):
    """substrate (p) or well (n) tap with licons, li and optional metal1"""
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = x2 - x1 > y2 - y1
    a1, a2 = (x1, x2) if horizontal else (y1, y2)
    c = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    points = stack(a1 + 0.05, a2 - 0.05, 0.38)
    for p in points:
        x, y = (p, c) if horizontal else (c, p)
        square("licon", x, y, 0.17)
        if metal:
            square("mcon", x, y, 0.17)
    if horizontal:
        box("li", points[0] - 0.165, c - 0.085, points[-1] + 0.165, c + 0.085)
        if metal:
            box("m1", points[0] - 0.145, c - 0.2, points[-1] + 0.145, c + 0.2)
    else:
        box("li", c - 0.085, points[0] - 0.165, c + 0.085, points[-1] + 0.165)
        if metal:
            box("m1", c - 0.2, points[0] - 0.145, c + 0.2, points[-1] + 0.145)


def to_track(column, y):
    """metal1 from a column's pad to a track at y, with a via1 there"""
    x, _, _, lo, hi = column
    vline("m1", x, min(lo, y - 0.16), max(hi, y + 0.16), M1)
    via1(x, y)


# capacitor array
# one unit a tile of PITCH: capm 2 x 2 (its top plate through via3 to met4), a met3 bottom
# plate with a via2 tab on its west side, a met2 tile under it (co for ci, an island of cl for
# cs), a via4 east of the top plate and above it a met5 row strip (vg; cr over the cs units
# alone). Every ci and cs tile
# is drawn alike, so the fringe that a tile gives its neighbours is what it takes from them;
# D is a dummy (both plates on vss), I a ci unit, S a cs unit. A ci unit's bottom-plate fringe
# to its neighbours' top plates is co-vg and counts; a cs unit's to a ci neighbour is cl-vg,
# which cl's swing puts into vg in p2 and takes out in p1, so it does not count. Cs is one
# block of 3 x 2 about the array's centre (the common centroid kept): on its seven inner seams
# each cs unit's fringe lands on another cs top plate, cr, and counts as a ci unit's does; its
# ten outer faces carry the trim below
UNITS = [
    "DDDDDDDDDDDDDDDDDDDDD",
    "DDIIIIIIIIIIIIIIIIIDD",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIISSSIIIIIIIID",
    "DIIIIIIIISSSIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DIIIIIIIIIIIIIIIIIIID",
    "DDIIIIIIIIIIIIIIIIIDD",
    "DDDDDDDDDDDDDDDDDDDDD",
]
PITCH = 4.0
CAPM = 1.0  # half side
PLATE = CAPM + 0.14  # bottom plate, capm.3
TAB = CAPM + 0.5  # west edge of the bottom plate: via2 0.2 from capm
STUB = 0.6  # met4 strip joining top plates in a column
GAP2 = 0.3  # met2 between tiles of other nets
# cs's met2 island, short of its tile's edge; co's sheet stops GAP2 - ISLAND past it. The
# island takes the fringe of the met5 and top-plate edges above it
ISLAND = 0.05
M5 = PITCH - 1.6  # met5 row strip, m5.2 apart
VIA4 = CAPM + 0.55  # via4 centre east of the capm centre
# cl-cr trim on each outer face of the cs block: the bottom plate and the top plate's met4 both
# reach TRIM further out (west, the met4 only, over the via2 tab, 0.14 short of its edge), a
# met3-met4 overlap of 0.04 fF in place of the 0.05 fF of fringe the face gives its ci
# neighbour's vg. Measured (scint_ratio, tt): the block alone 5.956 codes, cl-vg 0.50 fF;
# TRIM 0.2, 5.980; 0.36, 5.996, 5.996 to 5.997 over the four corners, and 6.011 to 6.016 once cr
# left in met4 along the seam. The met3 stays 1.5 from
# the neighbours' capm (Magic asks 1.34), the met4 0.49 from the west neighbour's via4 pad
TRIM = 0.36

ROWS, COLS = len(UNITS), len(UNITS[0])


def kind(col, row):
    if 0 <= row < ROWS and 0 <= col < COLS:
        return UNITS[ROWS - 1 - row][col]
    return " "


def centre(col, row):
    return AX + col * PITCH, AY + row * PITCH


def unit(col, row):
    x, y = centre(col, row)
    what = kind(col, row)
    box("capm", x - CAPM, y - CAPM, x + CAPM, y + CAPM)
    box("m3", x - TAB, y - PLATE, x + PLATE, y + PLATE)
    box("m4", x - CAPM, y - CAPM, x + CAPM, y + CAPM)
    for dx in (-0.6, 0, 0.6):
        for dy in (-0.6, 0, 0.6):
            square("via3", x + dx, y + dy, 0.2)
    for dy in (-0.5, 0.5):
        square("via2", x - CAPM - 0.25, y + dy, 0.2)
    if what == "D":
        # top plate to bottom plate through a via3 in the tab
        box("m4", x - TAB, y - 0.25, x - CAPM, y + 0.25)
        square("via3", x - CAPM - 0.25, y, 0.2)
        return
    if what == "S":
        # the trim, on the faces that look onto a ci unit
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if kind(col + dx, row + dy) == "S":
                continue
            if dx:
                box("m4", x + dx * CAPM, y - CAPM, x + dx * (CAPM + TRIM), y + CAPM)
                if dx > 0:
                    box("m3", x + PLATE, y - PLATE, x + PLATE + TRIM, y + PLATE)
            else:
                box("m4", x - CAPM, y + dy * CAPM, x + CAPM, y + dy * (CAPM + TRIM))
                box("m3", x - PLATE, y + dy * PLATE, x + PLATE, y + dy * (PLATE + TRIM))
    # via4 on a tab east of the top plate: over the capm it would displace the via3 contacts
    box("m4", x + CAPM, y - 0.59, x + VIA4 + 0.59, y + 0.59)
    square("via4", x + VIA4, y, 0.8)
    for side in (1, -1):
        other = kind(col, row + side)
        edge = y + side * PITCH / 2
        if abs(edge - YSEAM) < 0.01:
            # cr's met4 leaves along this seam: cs units reach it, ci units keep to their via4
            if what == "S":
                vline("m4", x, min(y, edge), max(y, edge), STUB)
        elif what == "I" and other == "I":
            vline("m4", x, min(y, edge), max(y, edge), STUB)
        elif "S" in (what, other) and other in "IS":
            end = edge - side * GAP2 / 2
            vline("m4", x, min(y + side * CAPM, end), max(y + side * CAPM, end), STUB)


def tiles(what):
    region = db.Region()
    for row in range(ROWS):
        for col in range(COLS):
            if kind(col, row) == what:
                x, y = centre(col, row)
                region.insert(rect(x - PITCH / 2, y - PITCH / 2, x + PITCH / 2, y + PITCH / 2))
    return region.merged()


def grown(region, by):
    return region.sized(nm(by))


def array():
    for row in range(ROWS):
        for col in range(COLS):
            unit(col, row)
    # met2: co sheet under ci, cl islands under cs, vss under the dummies, GAP2 apart
    co = tiles("I") - grown(tiles("S"), GAP2 - ISLAND) - grown(tiles("D"), GAP2 / 2)
    cl = grown(tiles("S"), -ISLAND)
    vss = grown(tiles("D"), -GAP2 / 2) - grown(tiles("S"), GAP2 - ISLAND)
    for region in (co, cl, vss):
        top.shapes(index["m2"]).insert(region)
    # met5 row strips over the active rows, vg out west to its spine; on the rows with cs a
    # piece of cr over the cs units alone, m5.2 clear of its neighbours' via4 pads. A cr strip
    # along the whole row took 40 fF of vg, and a stray on cr carries vcmw - vg into vg every
    # clock: the walk
    x2, _ = centre(COLS - 2, 0)
    rows = [row for row in range(ROWS) if "S" in [kind(col, row) for col in range(COLS)]]
    for row in range(1, ROWS - 1):
        _, y = centre(0, row)
        east = x2 + PITCH / 2 + 0.4
        west = XVG
        for col in range(COLS):
            if kind(col, row) == "S" and kind(col - 1, row) != "S":
                xa, _ = centre(col, row)
                wa = xa - PITCH + VIA4 + 0.8 + 1.6
                hline("m5", y, west, wa - 1.6, M5)
            if kind(col, row) == "S" and kind(col + 1, row) != "S":
                xb, _ = centre(col, row)
                west = xb + VIA4 + 0.8
                hline("m5", y, wa, west, M5)
                west += 1.6
        hline("m5", y, west, east, M5)
    _, ytop = centre(0, ROWS - 2)
    vline("m5", XVG, YVG - 0.8, ytop + M5 / 2, 1.6)
    _, yhigh = centre(0, max(rows))
    # cr: met4 along the seam between the cs rows, from the cs columns' stubs out west, and down
    xs = [centre(col, 0)[0] for col in range(COLS) if "S" in (kind(col, max(rows)), kind(col, min(rows)))]
    hline("m4", YSEAM, XCR - CRW / 2, max(xs) + STUB / 2, CRW)
    vline("m4", XCR, YCR - 0.2, YSEAM + CRW / 2, CRW)
    # cl: met1 under the co sheet, along each row's cs units and down to the block
    for row in rows:
        found = [col for col in range(COLS) if kind(col, row) == "S"]
        _, y = centre(0, row)
        for col in found:
            x, _ = centre(col, row)
            for dx in (-0.4, 0.4):
                via1(x + dx, y)
        xa, _ = centre(min(found), row)
        xb, _ = centre(max(found), row)
        hline("m1", y, min(xa - 0.6, XCL - 0.16), max(xb + 0.6, XCL + 0.16), 0.32)
    vline("m1", XCL, YCL, yhigh + 0.16, 0.32)
    # co: met1 down from the sheet under the dummies
    _, y1 = centre(0, 1)
    for dy in (-0.8, 0.0, 0.8):
        via1(XCO, y1 + dy)
    vline("m1", XCO, YCO, y1 + 0.96, 0.32)
    # vss: the dummies' met2 down to the block
    _, y0 = centre(0, 0)
    vline("m2", XSS, YCO - 0.2, y0 - PITCH / 2 + GAP2, 0.6)
    via2(XSS, YCO)
    vline("m3", XSS, YSS, YCO + 0.2, 0.4)


# switches and their drivers, south of the array
# one p row under the vdd rail, a channel of met2 tracks (one a net, p tracks above n tracks,
# met3 jumpers between), one n row over the vss rail. vg's switches sit at the west end with
# their vg strips down to a bus of their own, over a substrate tap, between vss lines;
# cl's switches sit at the east end under cl's descent, clear of vg and cr
SDL = 0.68
GAP = 0.8
# irg's inverter and its nand lead the logic, beside XSrv: leaving reset, XSsn joins out to co
# an inverter before irg opens XSrv, and Ci loses charge while both conduct. At the row's far
# end irg and irgb took 31 fF of wire and held the start level 0.85 code high at ff_hot
INVERTERS = [("irg", "irgb", "genb", "gen_en"), ("p1b", "p1", "p1r", "p1b"), ("p1c", "p1r", "p1d", "p1c"),
             ("p1e", "p1d", "p2b", "p2"), ("p2r", "p2b", "p2c", "p2r"), ("p2d", "p2c", "p2e", "p2d"),
             ("dirb", "dir", "dirt", "dirb"), ("irb", "irst", "irt", "irb")]
# w, l, lvt, source/drain nets west to east, gate nets
P_CO = [(4, 0.35, True, ["out", "co"], ["irt"])]  # XSsp
P_LOGIC = [(0.84, 0.15, False, [a, "vdd", c], [b, d]) for a, b, c, d in INVERTERS]
P_LOGIC.insert(1, (0.84, 0.15, False, ["irgb", "vdd", "irgb"], ["irst", "gen_en"]))  # XMigc, XMigd
P_CL = [(1, 0.35, True, ["cl", "ra", "vref", "rb", "cl"], ["p1e", "dirb", "dirt", "p2e"])]  # XSr1a, XSr1b, XSr2b, XSr2a
N_VG = [
    (0.84, 0.15, ["vcmw", "cr"], ["p1r"]),  # XSc1
    (0.42, 0.15, ["cr", "vcmw"], ["irt"]),  # XSc2
    (0.84, 0.15, ["cr", "vg"], ["p2r"]),  # XSv
    (0.42, 0.15, ["vg", "vg"], ["p2c"]),  # XDv
    (0.42, 0.15, ["vg", "vcmw"], ["genb"]),  # XSh
    (4, 0.15, ["vg", "out"], ["irg"]),  # XSrv
]
N_CO = [(2, 0.15, ["out", "co"], ["irb"]), (0.84, 0.15, ["co", "vstart"], ["irt"])]  # XSsn, XSrs
N_LOGIC = [(0.42, 0.15, [a, "vss", c], [b, d]) for a, b, c, d in INVERTERS]
N_LOGIC.insert(1, (0.84, 0.15, ["irgb", "ig", "vss"], ["irst", "gen_en"]))  # XMiga, XMigb
N_CL = [(0.5, 0.15, ["cl", "ga", "vss", "gb", "cl", "vss"], ["p1d", "dirb", "dirt", "p2d", "irt"])]  # XSg1a, XSg1b, XSg2b, XSg2a, XSg3
PORTS_P = ["vref", "p1", "p2", "dir", "irst", "gen_en"]
PORTS_N = ["vcmw", "vstart", "out"]


def width(device):
    return (len(device[-1]) + 1) * SDL + len(device[-1]) * device[1]


def row_at(devices, x):
    places = []
    for device in devices:
        places.append((x, device))
        x += width(device) + GAP
    return places, x - GAP


def block():
    wp = max(d[0] for d in P_CO + P_LOGIC + P_CL)
    wn = max(d[0] for d in N_VG + N_CO + N_LOGIC + N_CL)
    y_vdd = AY - PITCH / 2 - 3.0
    y_p = y_vdd - 0.8 - wp
    # places: vg group from the west edge, co's devices under co's descent, cl's under cl's
    n_vg, x = row_at(N_VG, XB0 + 0.6)
    n_co, x = row_at(N_CO, x + GAP + 0.4)
    n_logic, x = row_at(N_LOGIC, x + GAP + 0.4)
    n_cl, n_end = row_at(N_CL, XCL - 1.0)
    p_co, x = row_at(P_CO, XCO + 0.6)
    p_logic, x = row_at(P_LOGIC, max(x + GAP + 0.4, n_logic[0][0]))
    p_cl, p_end = row_at(P_CL, XCL - 1.0 - width(P_CL[0]))
    xg_end = n_co[0][0] - GAP - 0.2  # east end of the vg group

    def nets(places, skip):
        found = []
        for _, device in places:
            for net in device[3 if len(device) == 5 else 2] + device[-1]:
                if net not in skip and net not in found:
                    found.append(net)
        return found

    ptracks = nets(p_co + p_logic + p_cl, {"vdd"})
    ptracks += [net for net in PORTS_P if net not in ptracks]
    ntracks = nets(n_vg + n_co + n_logic + n_cl, {"vss", "vg"})
    ntracks += [net for net in PORTS_N if net not in ntracks]
    # cr's track nearest the n row: its columns then run beside no gate column to a far track
    ntracks = [net for net in ntracks if net != "cr"] + ["cr"]
    ptrack_y = {net: y_p - 1.0 - 0.52 * k for k, net in enumerate(ptracks)}
    y_n = y_p - 1.0 - 0.52 * (len(ptracks) - 1) - 0.62 - 0.52 * (len(ntracks) - 1) - 1.0
    ntrack_y = {net: y_n + 1.0 + 0.52 * (len(ntracks) - 1 - k) for k, net in enumerate(ntracks)}
    y_vg = y_n - wn - 0.9
    y_vss = y_vg - 1.4
    reach = {}  # net: x positions its track must reach

    def reach_add(net, x):
        reach.setdefault(net, []).append(x)

    pcols, ncols = [], []
    for x0, (w, l, lvt, strips, gates) in p_co + p_logic + p_cl:
        cols, _ = fingers(x0, y_p, w, l, SDL, gates, -1, strips, pmos=True, lvt=lvt)
        for column in cols:
            if column[1] == "vdd":
                vline("m1", column[0], column[3], y_vdd, M1)
            else:
                to_track(column, ptrack_y[column[1]])
                reach_add(("p", column[1]), column[0])
                pcols.append(column)
    for x0, (w, l, strips, gates) in n_vg + n_co + n_logic + n_cl:
        cols, _ = fingers(x0, y_n - w, w, l, SDL, gates, 1, strips, pmos=False)
        for column in cols:
            x, net, _, lo, hi = column
            if net == "vss":
                vline("m1", x, y_vss, hi, M1)
            elif net == "vg":
                vline("m1", x, y_vg - 0.16, hi, M1)
                via1(x, y_vg)
            else:
                to_track(column, ntrack_y[net])
                reach_add(("n", net), x)
                ncols.append(column)

    # jumpers: co and cl on their descents, the rest beside their columns
    taken = [XCO, XCL, XCR, XSS]
    jumps = {"co": XCO, "cl": XCL}
    for net in ptracks:
        if net in ntrack_y and net not in jumps:
            xs = reach.get(("p", net), []) + reach.get(("n", net), [])
            want = sum(xs) / len(xs) if xs else XB1 - 3.0
            for step in range(400):
                cand = want + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1) if step else want
                if cand > xg_end + 0.6 and all(abs(cand - t) >= 0.8 for t in taken):
                    break
            taken.append(cand)
            jumps[net] = cand
    for net, x in jumps.items():
        via2(x, ptrack_y[net])
        via2(x, ntrack_y[net])
        vline("m3", x, ntrack_y[net] - 0.2, ptrack_y[net] + 0.2, 0.4)
        reach_add(("p", net), x)
        reach_add(("n", net), x)
    # descents from the array: co and cl in met3 from their met1, cr in met3 from its met4
    for x, y_top, net in ((XCO, YCO, "co"), (XCL, YCL, "cl")):
        via1(x, y_top)
        vline("m2", x, y_top - 0.66, y_top + 0.16, M2)
        via2(x, y_top - 0.5)
        vline("m3", x, ptrack_y[net], y_top - 0.3, 0.4)
    via3(XCR, YCR)
    vline("m3", XCR, ntrack_y["cr"] - 0.2, YCR + 0.2, 0.4)
    via2(XCR, ntrack_y["cr"])
    reach_add(("n", "cr"), XCR)
    # ports at the east edge
    for net in PORTS_P:
        reach_add(("p", net), XB1)
        label("m2", net, XB1 - 0.2, ptrack_y[net])
    for net in PORTS_N:
        reach_add(("n", net), XB1)
        label("m2", net, XB1 - 0.2, ntrack_y[net])
    for (side, net), xs in reach.items():
        y = (ptrack_y if side == "p" else ntrack_y)[net]
        hline("m2", y, min(xs) - 0.2, max(xs) + 0.2, M2)

    # vg bus, its vss lines and the tap under it, and the climb to the array's spine
    xv1, xv2 = XVG, xg_end
    hline("m2", y_vg, xv1 + 0.9, xv2, M2)
    for dy in (0.52, -0.52):
        hline("m2", y_vg + dy, XB0 + 0.2, xv2, M2)
        via1(XB0 + 0.3, y_vg + dy)
        via1(xv2 - 0.1, y_vg + dy)
    vline("m1", XB0 + 0.3, y_vss, y_vg + 0.68, M1)
    vline("m1", xv2 - 0.1, y_vss, y_vg + 0.68, M1)
    tap_strip("p", XB0 + 0.7, y_vg - 0.2, xv2 - 0.5, y_vg + 0.2, metal=False)
    box("li", XB0 + 0.7, y_vss, XB0 + 1.0, y_vg)
    via2(xv1 + 1.1, y_vg)
    via3(xv1 + 0.5, y_vg)
    box("m3", xv1 + 0.3, y_vg - 0.2, xv1 + 1.3, y_vg + 0.2)
    via4(xv1, y_vg)
    label("m5", "vg", xv1, y_vg)

    # wells, implants, rails and taps
    px1 = min(x0 for x0, _ in p_co) - 0.6
    px2 = p_end + 0.6
    box("nwell", px1 - 0.4, y_p - 0.6, px2 + 0.4, y_vdd + 0.6)
    tap_strip("n", px1, y_vdd - 0.2, px2, y_vdd + 0.2)
    hline("m1", y_vdd, px1, XB1, 0.4)
    label("m1", "vdd", XB1 - 0.2, y_vdd)
    tap_strip("p", XB0, y_vss - 0.2, XB1, y_vss + 0.2)
    label("m1", "vss", XB1 - 0.2, y_vss)
    # vss from the dummies' met2
    via2(XSS, y_vss)
    via1(XSS, y_vss)
    box("boundary", XVG - 1.2, y_vss - 1.0, XB1 + 0.4, AY + (ROWS - 0.5) * PITCH + 0.6)
    return y_vg, y_vss


AX, AY = 0.0, 0.0
XVG, XCR = AX - 7.6, AX - 4.0  # vg's met5 spine, cr's met4 descent
CRW = 0.3  # cr's met4, 0.85 from the top plates on either side of the seam
YSEAM = AY + (max(row for row in range(ROWS) if "S" in [kind(col, row) for col in range(COLS)]) - 0.5) * PITCH
XCL = centre(16, 0)[0] + 0.9  # cl's met1 descent under the co sheet
XCO = centre(2, 0)[0] + 0.9
XSS = centre(COLS - 1, 0)[0] + 0.1
YCR = YCL = YCO = AY - PITCH / 2 - 0.8  # the descents leave the array here
XB0, XB1 = AX - 3.0, centre(COLS - 1, 0)[0] + 2.4  # the block's ends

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
    view.save_image(path, 800, 760)


if __name__ == "__main__":
    YVG, YSS = block()
    array()
    layout.write(sys.argv[1])
    if "--png" in sys.argv:
        png(sys.argv[1], sys.argv[sys.argv.index("--png") + 1])
