import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# DEVICE SIZES
# Width and length in um as in spice/halim_cdsamp.spice, then the fingers drawn.
# LVS merges parallel fingers, so only the total width has to match.
SIZES = {
    "mcol": (48, 2, 6), "mcref": (2, 4, 1), "mcdio": (4, 2, 1),
    "mip_col": (2, 0.45, 1), "min_col": (1, 0.45, 1),
    "mip_rst": (2, 0.45, 1), "min_rst": (1, 0.45, 1),
    "mip_g0": (2, 0.45, 1), "min_g0": (1, 0.45, 1),
    "mip_g1": (2, 0.45, 1), "min_g1": (1, 0.45, 1),
    "mip_g2": (2, 0.45, 1), "min_g2": (1, 0.45, 1),
    "msw_colp": (10, 0.45, 2), "msw_coln": (4, 0.45, 1),
    "mg1_sp": (4, 0.45, 1), "mg1_sn": (2, 0.45, 1), "mg1_op": (4, 0.45, 1), "mg1_on": (2, 0.45, 1),
    "mg2_sp": (8, 0.45, 2), "mg2_sn": (4, 0.45, 1), "mg2_op": (8, 0.45, 2), "mg2_on": (4, 0.45, 1),
    "mg4_sp": (16, 0.45, 4), "mg4_sn": (8, 0.45, 2), "mg4_op": (16, 0.45, 4), "mg4_on": (8, 0.45, 2),
    "mg1_tp": (1, 0.45, 1), "mg1_bp": (1, 0.45, 1),
    "mg2_tp": (1, 0.45, 1), "mg2_bp": (1, 0.45, 1),
    "mg4_tp": (1, 0.45, 1), "mg4_bp": (1, 0.45, 1),
    "mrst_p": (12, 0.45, 3), "mrst_n": (6, 0.45, 2),
    "mtail": (24, 2, 12),
    "min_p": (120, 0.6, 12), "min_n": (120, 0.6, 12),
    "mtop_l": (72, 2, 9), "mtop_r": (72, 2, 9),
    "mpc_l": (20, 1, 2), "mpc_r": (20, 1, 2),
    "mnc_l": (20, 1, 2), "mnc_r": (20, 1, 2),
    "msink_l": (20, 1, 2), "msink_r": (20, 1, 2),
}
UNIT = 12.91    # side of a Cin or Cf unit
DECAP = 40.0    # side of a bias decoupling capacitor
COLUMN_DECAP = 30.0   # side of the column source line's capacitor

BANK = 66.0     # width of the switch bank, left of the amplifier
PITCH = 18.0    # unit pitch in the capacitor array
GAP = 2.0       # between devices in a row
TRACK = 1.0     # channel track pitch

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("halim_cdsamp")
LAYER = {name: layout.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
}.items()}
PIN = {name: layout.layer(number, 2) for name, number in
       {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(LAYER[layer]).insert(db.DBox(x1, y1, x2, y2))
    return x1, y1, x2, y2


def label(layer, name, x, y, size=0.5):
    h = size / 2
    top.shapes(PIN[layer]).insert(db.DBox(snap(x - h), snap(y - h), snap(x + h), snap(y + h)))
    top.shapes(PIN[layer]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


def cuts(cut, x1, y1, x2, y2):
    """Fill a box with 0.19 um cuts at the spacing of large arrays, and cover it on both metals."""
    size, space = 0.19, 0.29
    columns = max(1, int((x2 - x1 - 0.1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 0.1 + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cut, x, y, x + size, y + size)
    index = int(cut[-1])
    rect(METALS[index - 1], x1, y1, x2, y2)
    rect(METALS[index], x1, y1, x2, y2)


def stack(x, y, lower, upper, width=0.4, height=0.6):
    """Vias from metal lower up to metal upper (up to tm1) centred on one point."""
    last = "m5" if upper == "tm1" else upper
    for index in range(METALS.index(lower), METALS.index(last)):
        cuts("via%d" % (index + 1), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    if upper == "tm1":
        rect("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def place(device, params, x, y):
    cell = layout.create_cell(device, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, layer, x, y):
    found = set()
    shapes = cell.begin_shapes_rec(LAYER[layer])
    while not shapes.at_end():
        box = shapes.shape().dbox.transformed(shapes.dtrans())
        found.add((box.left + x, box.bottom + y, box.right + x, box.top + y))
        shapes.next()
    return sorted(found)


# DEVICES
# A device faces one channel with its gate and near diffusions, and the other channel
# with its far diffusions. Each terminal becomes a vertical connector to the channel:
# (net, side, layer, x, y where the connector starts).

def mos(kind, w, l, fingers, x, edge, side, nets):
    """Place a MOS with its gate side on edge, and return its connectors and active box."""
    gate, near, far = nets
    height = w / fingers
    y = edge - height if side == "up" else edge
    device = "nmosHV" if kind == "n" else "pmosHV"
    cell = place(device, {"w": "%gu" % w, "l": "%gu" % l, "ng": fingers}, x, y)
    strips = boxes(cell, "m1", x, y)
    poly = boxes(cell, "poly", x, y)
    active = max(boxes(cell, "activ", x, y), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    sign = 1 if side == "up" else -1
    at = lambda offset: edge + sign * offset  # noqa: E731
    back = lambda offset: (edge - sign * height) - sign * offset  # noqa: E731

    rect("poly", poly[0][0], at(0.18), poly[-1][2], at(0.58))
    for finger in poly:
        middle = (finger[0] + finger[2]) / 2
        rect("cont", middle - 0.08, at(0.30), middle + 0.08, at(0.46))
    rect("m1", active[0] - 0.9, at(0.25), poly[-1][2], at(0.51))

    centres = [(s[0] + s[2]) / 2 for s in strips]
    for middle in centres:
        cuts("via1", middle - 0.13, active[1], middle + 0.13, active[3])
    near_strips, far_strips = centres[0::2], centres[1::2]
    for middle in near_strips:
        rect("m2", middle - 0.13, edge, middle + 0.13, at(1.4))
    rect("m2", near_strips[0] - 0.13, at(0.9), near_strips[-1] + 0.13, at(1.4))
    for middle in far_strips:
        rect("m2", middle - 0.13, back(0), middle + 0.13, back(1.0))
    rect("m2", far_strips[0] - 0.13, back(0.5), far_strips[-1] + 0.13, back(1.0))

    other = "down" if side == "up" else "up"
    pins = [
        (gate, side, "m1", active[0] - 0.6, at(0.51)),
        (near, side, "m2", near_strips[-1], at(1.4)),
        (far, other, "m2", far_strips[-1], back(1.0)),
    ]
    return pins, active


def tap(kind, x, edge, side, net):
    """A 1 um substrate or well tap on the row edge, with its connector toward side."""
    y = edge - 1.0 if side == "up" else edge
    place("ptap1" if kind == "n" else "ntap1", {"w": "1u", "l": "1u"}, x, y)
    start = y + 0.97 if side == "up" else y + 0.03
    return [(net, side, "m1", x + 0.5, start)], (x, y, x + 1.0, y + 1.0)


def row(x, bottom, height, items):
    """Place devices and taps from left to right; a device may be split into equal pieces."""
    pins, extents = [], []
    for item in items:
        if item == "|":
            x += 2.0
            continue
        if item[0] == "at":
            if x > item[1] - GAP:
                raise SystemExit("the switch bank is wider than BANK")
            x = item[1]
            continue
        if item[0] == "tap":
            _, kind, side, net = item
            edge = bottom + height if side == "up" else bottom
            found, box = tap(kind, x, edge, side, net)
            pins += found
            extents.append((kind, box))
            x = box[2] + GAP
            continue
        name, kind, side, nets = item[:4]
        pieces = item[4] if len(item) > 4 else 1
        w, l, fingers = SIZES[name]
        edge = bottom + height if side == "up" else bottom
        found, box = mos(kind, w / pieces, l, fingers // pieces, x + 0.9, edge, side, nets)
        pins += found
        extents.append((kind, box))
        x = box[2] + GAP
    return pins, extents, x


def wells(extents):
    """Cover each run of PMOS and n-taps with one n-well, and every row with thick oxide."""
    left = min(b[0] for _, b in extents)
    right = max(b[2] for _, b in extents)
    low = min(b[1] for _, b in extents)
    high = max(b[3] for _, b in extents)
    rect("thickox", left - 1.6, low - 1.2, right + 1.0, high + 1.2)
    run = []
    for kind, box in extents + [("n", None)]:
        if kind == "p":
            run.append(box)
            continue
        if run:
            rect("nwell", min(b[0] for b in run) - 1.6, low - 1.0, max(b[2] for b in run) + 1.0, high + 1.0)
        run = []


# CAPACITOR ARRAY
# Core units, in array cells (column, row); the ring of dummies is around them.
CORE = {
    (1, 4): "cf4", (2, 4): "cin", (3, 4): "cin", (4, 4): "cf4",
    (1, 3): "cin", (2, 3): "cf2", (3, 3): "cf0", (4, 3): "cin",
    (1, 2): "cin", (2, 2): "cf1", (3, 2): "cf2", (4, 2): "cin",
    (1, 1): "cf4", (2, 1): "cin", (3, 1): "cin", (4, 1): "cf4",
}
# Top plates that are not sum drop to Metal4 in a channel crossing, toward (dx, dy).
DROPS = {(1, 4): (1, -1), (4, 4): (1, -1), (1, 1): (1, 1), (4, 1): (-1, 1),
         (2, 3): (1, 1), (3, 2): (1, 1), (2, 2): (1, -1)}


def centre(column, row_index):
    return ax + PITCH * column + PITCH / 2, ay + PITCH * row_index + PITCH / 2


def unit(column, row_index):
    cx, cy = centre(column, row_index)
    h = UNIT / 2
    place("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT}, cx - h, cy - h)


def drop(column, row_index):
    """Top plate out to a channel crossing, down to an M5 island and Metal4."""
    dx, dy = DROPS[(column, row_index)]
    cx, cy = centre(column, row_index)
    px, py = cx + dx * PITCH / 2, cy + dy * PITCH / 2
    corner_x, corner_y = cx + dx * (UNIT / 2 - 0.155), cy + dy * (UNIT / 2 - 0.155)
    rect("tm1", corner_x - dx * 1.64, corner_y - dy * 1.64, px + dx * 0.82, py + dy * 0.82)
    stack(px, py, "m4", "tm1", 0.8, 0.8)
    return px, py


# FLOORPLAN
ax = 0.0
ay = 0.0   # set below once the sum line is known


def build():
    global ay

    # ROW STACK
    # Channels of Metal3 tracks between device rows; the sum line is TopMetal1.
    xb = 6 * PITCH + 14.0          # left edge of the device rows
    # A net that both neighbouring rows use gets one track near each of them. Supply
    # tracks shield out, col and the folding nodes from their neighbours: out or col
    # next to vbp or vbcol kicks the column source, which costs hundreds of ns of settling.
    shared = ["phi_col", "phi_col_n", "phi_rst", "phi_rst_n", "gsel0", "gsel0_n",
              "gsel1", "gsel1_n", "gsel2", "gsel2_n"]
    channels = {
        "c0": ["vss", "colin"],
        "cl": shared + ["col", "vdd", "vbcol", "vdd", "vbn", "vdd"] + shared + ["col"],
        "cs": ["vdd", "colin", "vbn", "vmid", "tail"],
        "c1": ["vss", "vdd"] + shared[2:] + ["top1", "top2", "top4", "vss", "out", "vdd",
                                            "fold_left", "vss", "fold_right",
                                            "vbn", "vbnc", "vmid", "vbp", "vbpc"]
              + shared[4:] + ["top1", "top2", "top4", "vss", "out", "vdd",
                              "fold_left", "vss", "fold_right", "vdd"],
        "c2": ["bot1", "bot2", "bot4", "vmid", "vdd", "mirror", "vss", "out", "vdd", "vss",
               "vbp", "vbpc", "vss", "mirror", "vdd", "out", "vss", "vbnc", "vss"],
        "c3": ["sink_left", "sink_right"],
    }
    joined = []
    for nets in channels.values():
        joined += [net for net in nets if net not in joined and
                   sum(n.count(net) for n in channels.values()) > 1]
    xj = {net: xb + BANK + 1.0 + index * TRACK for index, net in enumerate(joined)}
    xota = xb + BANK + len(joined) * TRACK + 4.0   # left edge of the amplifier

    # Input pair in ABBA groups of two fingers, with taps at mirrored places
    pair = []
    for index, letter in enumerate("ABBAABBAABBA"):
        if letter == "A":
            pair.append(("min_p", "n", "down", ("vmid", "tail", "fold_left"), 6))
        else:
            pair.append(("min_n", "n", "down", ("sum", "tail", "fold_right"), 6))
        if index in (3, 7):
            pair.append(("tap", "n", "up", "vss"))
    rows = {
        "l2": [("tap", "n", "down", "vss"),
               ("min_col", "n", "up", ("phi_col", "phi_col_n", "vss")),
               ("min_rst", "n", "up", ("phi_rst", "phi_rst_n", "vss")),
               ("min_g0", "n", "up", ("gsel0", "gsel0_n", "vss")),
               ("min_g1", "n", "up", ("gsel1", "gsel1_n", "vss")),
               ("min_g2", "n", "up", ("gsel2", "gsel2_n", "vss")),
               ("msw_coln", "n", "up", ("phi_col", "col", "colin")),
               ("tap", "n", "down", "vss"),
               "|", "|",  # keeps the drain connector clear of xmcol's gate connector
               ("mcref", "n", "up", ("vbn", "vbcol", "vss")),
               ("tap", "n", "down", "vss")],
        "l1": [("tap", "p", "up", "vdd"),
               ("mip_col", "p", "down", ("phi_col", "phi_col_n", "vdd")),
               ("mip_rst", "p", "down", ("phi_rst", "phi_rst_n", "vdd")),
               ("mip_g0", "p", "down", ("gsel0", "gsel0_n", "vdd")),
               ("mip_g1", "p", "down", ("gsel1", "gsel1_n", "vdd")),
               ("mip_g2", "p", "down", ("gsel2", "gsel2_n", "vdd")),
               ("msw_colp", "p", "down", ("phi_col_n", "col", "colin")),
               ("tap", "p", "up", "vdd"),
               ("mcol", "p", "down", ("vbcol", "col", "vdd")),
               ("tap", "p", "up", "vdd"),
               ("mcdio", "p", "down", ("vbcol", "vbcol", "vdd")),
               ("tap", "p", "up", "vdd")],
        "r1": [("tap", "n", "up", "vss"),
               ("mg1_sn", "n", "up", ("gsel0", "top1", "sum")),
               ("mg2_sn", "n", "up", ("gsel1", "top2", "sum")),
               ("mg4_sn", "n", "up", ("gsel2", "top4", "sum")),
               ("mrst_n", "n", "up", ("phi_rst", "out", "sum")),
               "|",
               ("mg1_sp", "p", "up", ("gsel0_n", "top1", "sum")),
               ("mg2_sp", "p", "up", ("gsel1_n", "top2", "sum")),
               ("tap", "p", "up", "vdd"),
               ("mg4_sp", "p", "up", ("gsel2_n", "top4", "sum")),
               ("mrst_p", "p", "up", ("phi_rst_n", "out", "sum")),
               ("at", xota),
               ("tap", "n", "up", "vss"),
               ("mtail", "n", "down", ("vbn", "tail", "vss")),
               ("tap", "n", "up", "vss")] + pair + [("tap", "n", "up", "vss")],
        "r2": [("tap", "n", "down", "vss"),
               ("mg1_on", "n", "down", ("gsel0", "out", "bot1")),
               ("mg2_on", "n", "down", ("gsel1", "out", "bot2")),
               ("mg4_on", "n", "down", ("gsel2", "out", "bot4")),
               "|",
               ("mg1_op", "p", "down", ("gsel0_n", "out", "bot1")),
               ("mg2_op", "p", "down", ("gsel1_n", "out", "bot2")),
               ("mg4_op", "p", "down", ("gsel2_n", "out", "bot4")),
               ("tap", "p", "down", "vdd"),
               ("mg1_tp", "p", "down", ("gsel0", "top1", "vmid")),
               ("mg1_bp", "p", "down", ("gsel0", "vmid", "bot1")),
               ("mg2_tp", "p", "down", ("gsel1", "top2", "vmid")),
               ("mg2_bp", "p", "down", ("gsel1", "vmid", "bot2")),
               ("mg4_tp", "p", "down", ("gsel2", "top4", "vmid")),
               ("mg4_bp", "p", "down", ("gsel2", "vmid", "bot4")),
               ("tap", "p", "down", "vdd"),
               ("at", xota),
               ("tap", "p", "down", "vdd"),
               ("mtop_l", "p", "down", ("vbp", "fold_left", "vdd")),
               ("mpc_l", "p", "down", ("vbpc", "fold_left", "mirror")),
               ("tap", "p", "down", "vdd"),
               ("mpc_r", "p", "down", ("vbpc", "fold_right", "out")),
               ("mtop_r", "p", "down", ("vbp", "fold_right", "vdd")),
               ("tap", "p", "down", "vdd")],
        "r3": [("at", xota),
               ("tap", "n", "down", "vss"),
               ("msink_l", "n", "down", ("mirror", "vss", "sink_left")),
               ("mnc_l", "n", "down", ("vbnc", "mirror", "sink_left")),
               ("tap", "n", "down", "vss"),
               ("mnc_r", "n", "down", ("vbnc", "out", "sink_right")),
               ("msink_r", "n", "down", ("mirror", "vss", "sink_right")),
               ("tap", "n", "down", "vss")],
    }
    heights = {name: max([SIZES[i[0]][0] / SIZES[i[0]][2] for i in items
                          if i != "|" and i[0] not in ("tap", "at")] + [1.0])
               for name, items in rows.items()}

    order = ["c0", "l2", "cl", "l1", "cs", "r1", "c1", "r2", "c2", "r3", "c3"]
    y = 0.0
    tracks, bands, pins, sum_line, reach = {}, {}, [], None, {}
    for name in order:
        if name.startswith("c"):
            y += 0.8
            for net in channels[name]:
                tracks.setdefault(net, []).append(y + TRACK / 2)
                y += TRACK
            if name == "cs":
                y += 1.0
                sum_line = y + 1.0
                y += 2.0 + 1.2
            y += 0.8
            continue
        y += 1.8
        placed, extents, right = row(xb, y, heights[name], rows[name])
        wells(extents)
        bands[name] = (y, y + heights[name], right)
        pins += [(name,) + p for p in placed]
        y += heights[name] + 1.8

    # CONNECTORS
    # Each connector runs to the nearest track of its net on its side of the row.
    for name, net, side, layer, x, start in pins:
        if net == "sum":
            rect(layer, x - 0.15, sum_line, x + 0.15, start)
            stack(x, sum_line, layer, "tm1", 1.0, 1.0)
            continue
        below, above = bands[name][0], bands[name][1]
        choices = [t for t in tracks[net] if (t < below if side == "down" else t > above)]
        if not choices:
            raise SystemExit("no %s track %s of row %s" % (net, side, name))
        target = max(choices) if side == "down" else min(choices)
        rect(layer, x - 0.15, start, x + 0.15, target)
        stack(x, target, layer, "m3")
        reach[target] = max(reach.get(target, 0), x + 0.3)

    # JOINS
    # Tracks of one net in different channels meet on a Metal4 riser between the
    # bank and the amplifier.
    for net, x in xj.items():
        ys = tracks[net]
        rect("m4", x - 0.25, min(ys) - 0.3, x + 0.25, max(ys) + 0.3)
        for t in ys:
            stack(x, t, "m3", "m4")
            reach[t] = max(reach.get(t, 0), x + 0.3)

    def shield(x0, y0, hole_x, hole_y):
        """Metal4 on vdd under the vbp bottom plate, reaching past the top out track."""
        left, right = x0 - 1.0, x0 + DECAP + 1.0
        low, high = y0 - 1.0, max(tracks["out"]) + 1.0
        hole = (hole_x - 1.8, hole_y - 1.1, hole_x + 1.8, hole_y + 1.1)

        # Metal4 wider than 30 um needs slits, so the shield is split through the via hole
        rect("m4", left, low, hole[0], high)
        rect("m4", hole[2], low, right, high)
        for x1, x2 in [(hole[0], hole_x - 0.5), (hole_x + 0.5, hole[2])]:
            rect("m4", x1, low, x2, hole[1])
            rect("m4", x1, hole[3], x2, high)
        for t in tracks["vdd"]:
            if low + 1.0 < t < high - 1.0:
                for x in (left + 3.0, right - 3.0):
                    cuts("via3", x - 1.0, t - 0.25, x + 1.0, t + 0.25)
                reach[t] = max(reach.get(t, 0), right - 1.5)

    # BIAS DECOUPLING
    # Over the amplifier, clear of the sum line. Top plates leave on TopMetal1 at the
    # outer sides and drop onto a track of their net; bottom plates drop straight down.
    # The vbp plate lies over out tracks and gets a vdd shield under it, because out
    # coupling onto vbp moves the column source and slows the settling.
    span = DECAP + 1.2
    for column, line, top_net, bottom_net in [(0, 0, "vbn", "vss"), (1, 0, "vbnc", "vss"),
                                              (0, 1, "vdd", "vbp"), (1, 1, "vdd", "vbpc")]:
        x0 = xota + column * (span + 1.0) + 0.6
        y0 = sum_line + 4.1 + line * (span + 1.0)
        place("cmim", {"w": "%gu" % DECAP, "l": "%gu" % DECAP}, x0, y0)
        inside = [t for t in tracks[top_net] if y0 + 3.0 < t < y0 + DECAP - 3.0]
        t = inside[0]
        if column == 0:
            island = x0 - 0.6 - 1.5
            rect("tm1", island - 0.82, t - 0.82, x0 + 3.0, t + 0.82)
        else:
            island = x0 + DECAP + 0.6 + 1.5
            rect("tm1", x0 + DECAP - 3.0, t - 0.82, island + 0.82, t + 0.82)
        stack(island, t, "m3", "tm1", 0.8, 0.8)
        reach[t] = max(reach.get(t, 0), island + 0.4)
        t = [t for t in tracks[bottom_net] if y0 + 1.0 < t < y0 + DECAP - 1.0][0]
        stack(x0 + DECAP / 2, t, "m3", "m5", 2.0, 0.6)
        reach[t] = max(reach.get(t, 0), x0 + DECAP / 2 + 1.0)
        if bottom_net == "vbp":
            shield(x0, y0, x0 + DECAP / 2, t)

    # COLUMN SOURCE LINE DECOUPLING
    # Over the switch bank, below the sum line. The bottom plate sits on vdd and
    # shields the vbcol top plate from the col and phase tracks under it.
    t = tracks["vbcol"][0]
    x0, y0 = xb + 2.0, t - COLUMN_DECAP / 2
    place("cmim", {"w": "%gu" % COLUMN_DECAP, "l": "%gu" % COLUMN_DECAP}, x0, y0)
    island = x0 + COLUMN_DECAP + 0.6 + 1.5
    rect("tm1", x0 + COLUMN_DECAP - 3.0, t - 0.82, island + 0.82, t + 0.82)
    stack(island, t, "m3", "tm1", 0.8, 0.8)
    reach[t] = max(reach.get(t, 0), island + 0.4)
    t = [t for t in tracks["vdd"] if y0 + 1.0 < t < y0 + COLUMN_DECAP - 1.0][0]
    stack(x0 + COLUMN_DECAP / 2, t, "m3", "m5", 2.0, 0.6)
    reach[t] = max(reach.get(t, 0), x0 + COLUMN_DECAP / 2 + 1.0)

    # TRACKS
    for ys in tracks.values():
        for t in ys:
            rect("m3", xb - 1.0, t - 0.25, reach[t], t + 0.25)

    # PORTS
    for net in ["vdd", "vss", "vbn", "vbp", "vbnc", "vbpc", "vmid", "out",
                "gsel0", "gsel1", "gsel2", "phi_rst", "phi_col", "col"]:
        label("m4", net, xj[net], max(tracks[net]))

    ay = sum_line - 3 * PITCH
    return tracks, sum_line, xb, bands


tracks, sum_line, xb, bands = build()

# UNITS AND DUMMIES
for column in range(6):
    for row_index in range(6):
        unit(column, row_index)

# SUM
# TopMetal1 only: bridges between neighbouring units, two wires round corner units
# in the channel next to the dummies, and the line out to the devices.
for (c1, r1), (c2, r2) in [((2, 4), (3, 4)), ((3, 3), (3, 4)), ((3, 3), (4, 3)), ((4, 3), (4, 2)),
                           ((1, 3), (1, 2)), ((2, 1), (3, 1))]:
    x1, y1 = centre(c1, r1)
    x2, y2 = centre(c2, r2)
    if y1 == y2:
        shift = -1.5 if (c1, r1) == (3, 3) else 0
        rect("tm1", x1, y1 - 2.5 + shift, x2, y1 + 2.5 + shift)
    else:
        rect("tm1", x1 - 2.0, y1, x1 + 2.0, y2)
left, high = ax + PITCH, ay + 5 * PITCH
x13, y13 = centre(1, 3)
x24, y24 = centre(2, 4)
rect("tm1", left - 0.82, y13, left + 0.82, high + 0.82)
rect("tm1", left - 0.82, y13 - 3.0, x13, y13 + 3.0)
rect("tm1", left - 0.82, high - 0.82, x24 + 3.0, high + 0.82)
rect("tm1", x24 - 3.0, y24, x24 + 3.0, high + 0.82)
right, low = ax + 5 * PITCH, ay + PITCH
x31, y31 = centre(3, 1)
x42, y42 = centre(4, 2)
rect("tm1", x31 - 3.0, low - 0.82, right + 0.82, low + 0.82)
rect("tm1", x31 - 3.0, low - 0.82, x31 + 3.0, y31)
rect("tm1", right - 0.82, low - 0.82, right + 0.82, y42 + 3.0)
rect("tm1", x42, y42 - 3.0, right + 0.82, y42 + 3.0)
x_sum_end = max(b[2] for b in bands.values())
rect("tm1", x42, sum_line - 1.0, x_sum_end, sum_line + 1.0)
label("tm1", "sum", xb - 6.0, sum_line, 1.0)

# ARRAY NETS
# Metal4 tracks under the units, in array um from the array corner. Plates connect
# through Via4 where a track passes under them; dropped top plates reach their track
# with a short Metal4 stub.
ARRAY_TRACKS = {
    "vss": [9], "bot4": [24, 84], "colin": [30, 48, 57, 81], "top1": [33], "top4": [38.5, 75],
    "bot1": [42], "bot2": [45, 60], "top2": [51, 69], "out": [90],
}
PLATES = {"cin": "colin", "cf0": "out", "cf1": "bot1", "cf2": "bot2", "cf4": "bot4"}
TOPS = {"cf1": "top1", "cf2": "top2", "cf4": "top4"}
starts = {}
for (column, row_index), kind in CORE.items():
    cx, cy = centre(column, row_index)
    net = PLATES[kind]
    if net == "out":
        continue
    for t in ARRAY_TRACKS[net]:
        if abs(ay + t - cy) <= 6.5:
            cuts("via4", cx - 1.0, ay + t - 0.4, cx + 1.0, ay + t + 0.4)
            starts[net] = min(starts.get(net, 1e9), cx - 1.5)
    if kind in TOPS:
        net = TOPS[kind]
        px, py = drop(column, row_index)
        t = min(ARRAY_TRACKS[net], key=lambda value: abs(ay + value - py))
        rect("m4", px - 0.4, py, px + 0.4, ay + t)
        starts[net] = min(starts.get(net, 1e9), px - 0.4)

# Cf0 bottom plate: up the channel beside it on Metal3, then along the channel under the dummies.
cx, cy = centre(3, 3)
corner = ax + 4 * PITCH
cuts("via4", cx + 2.0, cy + 2.6, cx + 4.0, cy + 3.4)
rect("m4", cx + 2.0, cy + 2.6, corner + 0.3, cy + 3.4)
stack(corner, cy + 3.0, "m3", "m4")
rect("m3", corner - 0.3, cy + 3.0, corner + 0.3, ay + 90)
stack(corner, ay + 90, "m3", "m4")
starts["out"] = corner - 0.3

# Dummies: both plates tied together and to vss through a Metal5 chain.
for column in range(6):
    for row_index in range(6):
        if (column, row_index) in CORE:
            continue
        cx, cy = centre(column, row_index)
        dx = -1 if column == 0 else (1 if column == 5 else 0)
        dy = -1 if row_index == 0 else (1 if row_index == 5 else 0)
        if dx:
            outer = cx + dx * (UNIT / 2 + 0.6)
            rect("m5", outer, cy - 3.0, outer + dx * 2.8, cy + 3.0)
            rect("tm1", cx + dx * (UNIT / 2 - 1.5), cy - 1.5, outer + dx * 2.6, cy + 1.5)
            rect("topvia1", outer + dx * 1.5 - 0.21, cy - 0.21, outer + dx * 1.5 + 0.21, cy + 0.21)
        else:
            outer = cy + dy * (UNIT / 2 + 0.6)
            rect("m5", cx - 3.0, outer, cx + 3.0, outer + dy * 2.8)
            rect("tm1", cx - 1.5, cy + dy * (UNIT / 2 - 1.5), cx + 1.5, outer + dy * 2.6)
            rect("topvia1", cx - 0.21, outer + dy * 1.5 - 0.21, cx + 0.21, outer + dy * 1.5 + 0.21)
ring = [(c, 0) for c in range(6)] + [(5, r) for r in range(1, 6)] + \
       [(c, 5) for c in range(4, -1, -1)] + [(0, r) for r in range(4, -1, -1)]
for (c1, r1), (c2, r2) in zip(ring, ring[1:]):
    if {(c1, r1), (c2, r2)} == {(5, 2), (5, 3)}:
        continue
    x1, y1 = centre(c1, r1)
    x2, y2 = centre(c2, r2)
    if y1 == y2:
        rect("m5", x1, y1 - 3.0, x2, y1 + 3.0)
    else:
        rect("m5", x1 - 3.0, y1, x1 + 3.0, y2)
cx, cy = centre(5, 0)
cuts("via4", cx - 1.0, cy - 0.4, cx + 1.0, cy + 0.4)
starts["vss"] = cx - 1.5

# Tracks out to the rows: Metal4 to a Metal3 riser, then Metal2 into the channel.
for index, net in enumerate(["out", "top4", "top2", "top1", "bot4", "bot2", "bot1", "colin", "vss"]):
    riser = ax + 6 * PITCH + 1.0 + index * 1.2
    ys = [ay + t for t in ARRAY_TRACKS[net]]
    for t in ys:
        rect("m4", starts[net], t - 0.25, riser + 0.25, t + 0.25)
        stack(riser, t, "m3", "m4")
    target = min(tracks[net], key=lambda t: abs(t - sum(ys) / len(ys)))
    rect("m3", riser - 0.25, min(ys + [target]) - 0.3, riser + 0.25, max(ys + [target]) + 0.3)
    stack(riser, target, "m2", "m3")
    rect("m2", riser - 0.3, target - 0.25, xb - 0.5, target + 0.25)
    stack(xb - 0.8, target, "m2", "m3")

layout.write(sys.argv[1])
