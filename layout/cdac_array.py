"""python3 layout/cdac_array.py OUT.gds [--png doc/cdac_array_layout.png]

The DAC's 256 MIM units (2 x 2 um, 16 x 16, a ring of dummies) and, mirrored beside it, the
replica's 256 units from rep to vss. Top plates (capm, via3) on met4 straps up each column to
a spine and out at the top; each bottom plate (met3) drops through via2 and via1 to a met1
bit line in the channel beside its column, under a met2 shield on vss, and the lines leave at
the bottom onto met2 buses and met3 ports bot7..bot0, botd."""
import sys

import klayout.db as db

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
    "m1.label": (68, 5), "m3.label": (70, 5), "m4.label": (71, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cdac_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
MIRROR = [None]  # x of the replica's mirror axis while it is drawn


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    if MIRROR[0] is not None:
        x1, x2 = 2 * MIRROR[0] - x1, 2 * MIRROR[0] - x2
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(a1, a2, pitch):
    """cut centres along a strip from a1 to a2, 0.08 inside each end"""
    count = max(1, int((a2 - a1 - 0.16 - 0.17) / pitch + 1e-6) + 1)
    first = (a1 + a2) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


def tap_strip(x1, y1, x2, y2):
    """substrate tap on vss: tap, licons, li, mcons and metal1"""
    box("tap", x1, y1, x2, y2)
    box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = x2 - x1 > y2 - y1
    a1, a2 = (x1, x2) if horizontal else (y1, y2)
    c = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    points = stack(a1 + 0.05, a2 - 0.05, 0.38)
    for p in points:
        x, y = (p, c) if horizontal else (c, p)
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    if horizontal:
        box("li", points[0] - 0.165, c - 0.085, points[-1] + 0.165, c + 0.085)
    else:
        box("li", c - 0.085, points[0] - 0.165, c + 0.085, points[-1] + 0.165)
    box("m1", x1, y1, x2, y2)


# unit: capm 2 x 2 um; its met3 plate 0.14 around it and 0.5 on the side of its channel,
# where via2 and via1 drop the plate to met1 clear of the capm (capm.8)
PX, PY = 5.4, 4.0  # 4 lines and their stubs fit a channel; plates 1.72 apart in y (capm.2b)
N = 16
CAP, PLATE, EXT = 1.0, 1.14, 1.5  # half capm, plate margin, plate edge on the channel side
STRAP = 0.4  # half width of top's met4 strap, inside the capm: over no plate's rim or line
LINE, LPITCH = 0.3, 0.6  # met1 bit lines
LINE0 = 1.8  # first line from a unit's centre
SHIELD = 1.64  # met2 shield from each column's centre: 0.14 clear of the units' pads

# bit of each unit (column, row), row 0 nearest the ports. Columns 0..6 and 9..15 hold one bit
# each, mirrored about the centre, the msb's eight columns between the others'; columns 7 and
# 8 hold bits 4..0 and the terminating unit, each bit's halves point-symmetric about the
# centre, bit 0 and botd beside it.
COLUMN_BIT = [7, 6, 7, 5, 7, 6, 7, None, None, 7, 6, 7, 5, 7, 6, 7]
CENTRE = {7: ["bot4"] * 8 + ["bot0", "bot1", "bot2", "bot2"] + ["bot3"] * 4}
CENTRE[8] = [CENTRE[7][N - 1 - row].replace("bot0", "botd") for row in range(N)]


def unit_net(col, row):
    if COLUMN_BIT[col] is not None:
        return f"bot{COLUMN_BIT[col]}"
    return CENTRE[col][row]


# channel j lies left of column j. A unit's line runs in the channel on its side (-1 left,
# +1 right); the lines of one column and side are ordered by height, the lowest group nearest
# the column, so no stub crosses a line.
# columns 7 and 8: each net's (side, order)
CENTRE_SIDES = {
    7: {"bot4": (-1, 0), "bot2": (-1, 1), "bot3": (-1, 2), "bot0": (1, 0), "bot1": (1, 1)},
    8: {"bot3": (1, 0), "bot2": (1, 1), "bot4": (1, 2), "bot1": (-1, 0), "botd": (-1, 1)},
}


def unit_side(col, row):
    """(side, order of its line among the column's lines on that side)"""
    if col in CENTRE_SIDES:
        return CENTRE_SIDES[col][unit_net(col, row)]
    return (-1, 0) if col < 8 else (1, 0)


def dummy_side(col):
    return -1 if col < 8 else 1


def unit(x, y, side, dummy):
    """capm, plate, top-plate vias. A dummy's capm is tied to its plate by a via3 beside it and
    both go to vss: LVS drops the shorted dummies, and no dummy loads top, rep or a bit."""
    box("capm", x - CAP, y - CAP, x + CAP, y + CAP)
    box("m3", x - PLATE, y - PLATE, x + PLATE, y + PLATE)
    box("m3", x, y - PLATE, x + side * EXT, y + PLATE)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square("via3", x + dx, y + dy, 0.2)
    # via2 and via1 in a met2 pad on the plate's wide side
    xv = x + side * 1.3
    square("via2", xv, y + 0.2, 0.2)
    box("m2", xv - 0.2, y - 0.5, xv + 0.2, y + 0.5)
    if dummy:
        box("m4", x - STRAP, y - CAP, x + STRAP, y + CAP)
        square("via3", x + side * 1.26, y - 0.7, 0.2)
        box("m4", x, y - 0.865, x + side * 1.425, y - 0.535)
    else:
        square("via1", xv, y - 0.25, 0.15)
        box("m1", xv - 0.16, y - 0.41, xv + 0.16, y - 0.09)


def array(x0, y0, nets, bus_y):
    """one 16 x 16 array with its dummy ring; nets maps each bit net to the net drawn (the
    replica's are all vss), bus_y each drawn net to its bus. Returns the x of each net's
    lines and of the top plate's exit."""
    X = [x0 + (c + 1) * PX for c in range(-1, N + 1)]
    Y = [y0 + (r + 1) * PY for r in range(-1, N + 1)]

    def xc(col):
        return X[col + 1]

    def yc(row):
        return Y[row + 1]

    # units and their stubs; lines collect (x, top y, net)
    lines = {}
    for col in range(N):
        for row in range(N):
            x, y = xc(col), yc(row)
            side, order = unit_side(col, row)
            unit(x, y, side, False)
            line_x = x + side * (LINE0 + order * LPITCH)
            xv = x + side * 1.3
            box("m1", xv, y - 0.41, line_x, y - 0.09)
            key = round(line_x, 3)
            net = unit_net(col, row)
            if key in lines:
                assert lines[key][1] == net, (col, row)
                lines[key][0] = max(lines[key][0], y - 0.09)
            else:
                lines[key] = [y - 0.09, net]
    for col in range(-1, N + 1):
        for row in (-1, N):
            unit(xc(col), yc(row), dummy_side(col), True)
    for row in range(N):
        unit(xc(-1), yc(row), -1, True)
        unit(xc(N), yc(row), 1, True)

    # bit lines down to their buses, via1 onto the bus
    for line_x, (y_top, net) in lines.items():
        drawn = nets[net]
        yb = bus_y[drawn]
        box("m1", line_x - LINE / 2, yb - 0.2, line_x + LINE / 2, y_top)
        square("via1", line_x, yb, 0.15)
    # met2 shields over every channel, between its lines and top's straps, joined to met2 strips on vss outside the dummy rows,
    # which the dummies' pads reach clear of their capm
    ends = (yc(-1) - 1.7, yc(N) + 1.7)
    for j in range(N + 1):
        xl, xr = xc(j - 1), xc(j)
        box("m2", xl + SHIELD, ends[0], xr - SHIELD, ends[1])
    for end, row in zip(ends, (-1, N)):
        box("m2", xc(-1) - 1.5, end - 0.3, xc(N) + 1.5, end + 0.3)
        for col in range(-1, N + 1):
            xv = xc(col) + dummy_side(col) * 1.3
            box("m2", xv - 0.2, min(end, yc(row)), xv + 0.2, max(end, yc(row)))
    # met2 down each dummy column, to the ring at both ends
    for col, side in ((-1, -1), (N, 1)):
        xv = xc(col) + side * 1.3
        box("m2", xv - 0.2, RING_Y1 - 0.2, xv + 0.2, RING_Y2 + 0.2)

    # top plate: met4 straps up each column over the capm, a spine above row 15 and the exit
    # through the dummy row's gap above channel 8
    spine = yc(N - 1) + PY / 2
    for col in range(N):
        box("m4", xc(col) - STRAP, yc(0) - PY / 2, xc(col) + STRAP, spine)
    box("m4", xc(0) - STRAP, spine - 0.5, xc(N - 1) + STRAP, spine + 0.5)
    exit_x = xc(7) + PX / 2
    box("m4", exit_x - 0.5, spine - 0.5, exit_x + 0.5, RING_Y2 + 0.6)
    found = {}
    for line_x, (_, net) in lines.items():
        found.setdefault(nets[net], []).append(line_x)
    return found, exit_x


# the cell: the DAC left, the replica mirrored right, substrate taps around and between them
X0, Y0 = 0.0, 0.0
NETS = ["bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "botd"]
BUS_PITCH = 1.0
Y_DUMMY = Y0  # centre of the bottom dummy row
BUS_TOP = Y_DUMMY - 3.0  # met2 buses 2 um below the dummies' capm (ports on met3, capm.11)
BUS_Y = {net: BUS_TOP - k * BUS_PITCH for k, net in enumerate(["botd", "bot0", "bot1", "bot2", "bot3",
                                                               "bot4", "bot5", "bot6", "bot7"])}
RING_Y1 = BUS_TOP - 9 * BUS_PITCH - 0.6  # bottom tap strip, below the buses
RING_Y2 = Y0 + (N + 1) * PY + 2.6  # top tap strip, above the top dummy row
XC = X0 + 8.5 * PX  # the DAC's centre in x
PORT_X = {net: XC + (k - 4) * PX for k, net in enumerate(NETS)}
XM = X0 + (N + 1) * PX + 3.0  # mirror axis between the two arrays

found, top_x = array(X0, Y0, {net: net for net in NETS}, BUS_Y)
# buses: each from its lines to its port, via2 up to the port's met3, down to the edge
for net in NETS:
    xs = found[net] + [PORT_X[net]]
    x, y = PORT_X[net], BUS_Y[net]
    box("m2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    square("via2", x, y, 0.2)
    box("m3", x - 0.2, RING_Y1 - 0.6, x + 0.2, y + 0.2)
    label("m3", net, x, RING_Y1 - 0.4)
label("m4", "top", top_x, RING_Y2 + 0.4)

MIRROR[0] = XM
rep_bus = {"vss": BUS_TOP}
_, rep_x = array(X0, Y0, {net: "vss" for net in NETS}, rep_bus)
# the replica's lines on one met2 bus to its dummy columns' met2
box("m2", X0 - 1.5, BUS_TOP - 0.2, X0 + (N + 1) * PX + 1.5, BUS_TOP + 0.2)
MIRROR[0] = None
label("m4", "rep", 2 * XM - rep_x, RING_Y2 + 0.4)

# tap ring around both arrays and a strip between them; met2 of the dummy columns lands on it
RX1, RX2 = X0 - 2.6, 2 * XM - X0 + 2.6
tap_strip(RX1, RING_Y1 - 0.2, RX2, RING_Y1 + 0.2)
tap_strip(RX1, RING_Y2 - 0.2, RX2, RING_Y2 + 0.2)
tap_strip(RX1 - 0.2, RING_Y1 + 0.2, RX1 + 0.2, RING_Y2 - 0.2)
tap_strip(RX2 - 0.2, RING_Y1 + 0.2, RX2 + 0.2, RING_Y2 - 0.2)
tap_strip(XM - 0.2, RING_Y1 + 0.2, XM + 0.2, RING_Y2 - 0.2)
for xv in (X0 - 1.3, X0 + (N + 1) * PX + 1.3):
    for x in (xv, 2 * XM - xv):
        for y in (RING_Y1, RING_Y2):
            square("via1", x, y, 0.15)
label("m1", "vss", RX1, (RING_Y1 + RING_Y2) / 2)
box("boundary", RX1 - 0.8, RING_Y1 - 0.8, RX2 + 0.8, RING_Y2 + 0.8)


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
    view.save_image(path, 800, 420)


layout.write(sys.argv[1])
if "--png" in sys.argv:
    png(sys.argv[1], sys.argv[sys.argv.index("--png") + 1])
