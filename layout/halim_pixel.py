import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# DEVICE SIZES
# Width and length in um and the finger count, as w, l and ng in spice/halim_pixel.spice.
SIZES = {
    "reset": (1.0, 0.45, 1),
    "follow": (4.0, 1.0, 1),
    "bleed": (0.4, 2.0, 1),
    "loadsw": (1.0, 0.45, 1),
    "load": (16.0, 2.0, 2),
    "sample": (0.5, 0.5, 1),
    "pfollow": (30.0, 0.5, 6),
    "select": (12.0, 0.45, 3),
    "trickle": (0.5, 5.0, 1),
}
ISOLBOX = 8.0  # outer side of the follower's isolated p-well
HOLD = 26.0  # side of the hold capacitor
PITCH = 40.0

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("halim_pixel")
ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
THICKOX = layout.layer(44, 0)
METAL = {n: layout.layer(d, 0) for n, d in [(1, 8), (2, 10), (3, 30), (4, 50), (5, 67), (6, 126)]}
PIN = {n: layout.layer(d, 2) for n, d in [(1, 8), (2, 10), (3, 30), (5, 67)]}
VIA = {n: layout.layer(d, 0) for n, d in [(1, 19), (2, 29), (3, 49), (4, 66), (5, 125)]}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(metal, *points, width=0.3):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(METAL[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(point, lower, upper):
    """Stacked cuts from metal lower to metal upper, each on 0.39 um pads."""
    x, y = point
    for metal in range(lower, upper):
        if metal == 5:
            rect(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect(METAL[5], x - 0.41, y - 0.41, x + 0.41, y + 0.41)
            rect(METAL[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        else:
            rect(VIA[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(METAL[metal], x - 0.195, y - 0.195, x + 0.195, y + 0.195)
            rect(METAL[metal + 1], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def label(metal, name, x1, y1, x2, y2):
    rect(METAL[metal], x1, y1, x2, y2)
    rect(PIN[metal], x1, y1, x2, y2)
    top.shapes(PIN[metal]).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes(cell, layer, x, y):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()),
                  key=lambda box: box.left)


def tap_row(x1, y1, x2, y2):
    """n+ well tie with a row of contacts, drawn here because the kit's ntap1 adds nBuLay."""
    rect(ACTIV, x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1 if horizontal else y2 - y1) - 0.14
    count = max(1, int((length + 0.2) // 0.36))
    for index in range(count):
        offset = 0.07 + (length - 0.36 * count + 0.2) / 2 + index * 0.36
        if horizontal:
            rect(CONT, x1 + offset, (y1 + y2) / 2 - 0.08, x1 + offset + 0.16, (y1 + y2) / 2 + 0.08)
        else:
            rect(CONT, (x1 + x2) / 2 - 0.08, y1 + offset, (x1 + x2) / 2 + 0.08, y1 + offset + 0.16)
    rect(METAL[1], x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


class Mos:
    """A kit MOS PCell with its contact stripes split into even and odd ones."""

    def __init__(self, key, x, y):
        width, length, fingers = SIZES[key]
        # The PCell drops the contacts of a finger whose width is no multiple of 10 nm.
        if round(width * 100) % fingers:
            sys.exit(f"halim_pixel.py: {key} has {width} um in {fingers} fingers, off the 10 nm grid")
        kind = "pmosHV" if key in ("pfollow", "select", "trickle") else "nmosHV"
        cell = place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
        self.active = shapes(cell, ACTIV, x, y)[0]
        self.stripes = shapes(cell, METAL[1], x, y)
        self.gates = shapes(cell, POLY, x, y)
        self.well = shapes(cell, NWELL, x, y)
        self.extent = cell.dbbox().moved(x, y)
        self.even = self.stripes[0::2]
        self.odd = self.stripes[1::2]

    def gate(self, side):
        """Poly bar across the fingers above (1) or below (-1) the active, contacted; gives its M1 centre."""
        left, right = self.gates[0].left, self.gates[-1].right
        edge = self.active.top + 0.18 if side > 0 else self.active.bottom - 0.18
        middle = edge + side * 0.2
        rect(POLY, left, edge, right, edge + side * 0.4)
        count = max(1, int((right - left - 0.14) // 0.36))
        first = (left + right) / 2 - (count - 1) * 0.18
        for index in range(count):
            x = first + index * 0.36
            rect(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        rect(METAL[1], min(left, first - 0.195), middle - 0.195, max(right, first + (count - 1) * 0.36 + 0.195),
             middle + 0.195)
        return (left + right) / 2, middle

    def strap(self, stripes, side):
        """M1 bar joining stripes beyond the active edge; gives the bar's centre line."""
        edge = self.active.top if side > 0 else self.active.bottom
        near, far = edge + side * 0.25, edge + side * 0.6
        for stripe in stripes:
            rect(METAL[1], stripe.left, edge, stripe.right, far)
        rect(METAL[1], stripes[0].left, near, stripes[-1].right, far)
        return (near + far) / 2

    def bridge(self, stripes, y):
        """M2 across the given stripes at height y, with a via on each; gives the right end."""
        for stripe in stripes:
            via((stripe.center().x, y), 1, 2)
        wire(2, (stripes[0].center().x, y), (stripes[-1].center().x, y))
        return stripes[-1].center().x, y


rect(layout.layer(189, 0), 0, 0, PITCH, PITCH)  # cell boundary at the array pitch

# HOLD CAPACITOR
# Its top plate (hold) is on TopMetal1 and its bottom plate on Metal5 joins the plate line.
hold_corner = 13.0
place("cmim", {"w": f"{HOLD}u", "l": f"{HOLD}u"}, hold_corner, hold_corner)

# ROW AND COLUMN LINES
rows = {"rst": 0.8, "sh": 1.8, "rs_n": 2.8}
for name, y in rows.items():
    label(2, name, 0, y - 0.2, PITCH, y + 0.2)
columns = {"vbt": 32.7, "vbl": 33.9, "vrst": 35.1, "vss": 36.3, "vdd": 37.5, "col": 38.7}
for name, x in columns.items():
    label(3, name, x - 0.3, 0, x + 0.3, PITCH)
label(5, "plate", 0, 4.0, PITCH, 5.0)
rect(METAL[5], 38.0, 4.0, hold_corner + HOLD + 0.6, hold_corner)


def to_row(name, point, lower=1):
    """Gate contact down to its row line on a Metal3 drop."""
    via(point, lower, 3)
    wire(3, point, (point[0], rows[name]))
    via((point[0], rows[name]), 2, 3)


def to_column(name, point, lower=1, metal=2):
    """Horizontal run from point to a column line."""
    via(point, lower, metal)
    wire(metal, point, (columns[name], point[1]))
    via((columns[name], point[1]), min(metal, 3), max(metal, 3))


# NMOS FOLLOWER IN ITS ISOLATED P-WELL
# The box's inner corner is its origin. The ring of the box must stay out of
# the thick oxide (NW.e1), so the oxide inside is drawn on its own.
box_x, box_y = 14.05, 30.05
inner = ISOLBOX - 2.1
place("isolbox", {"w": f"{ISOLBOX}u", "l": f"{ISOLBOX}u", "cont_ring": "O"}, box_x, box_y)
rect(THICKOX, box_x + 0.03, box_y + 0.03, box_x + inner - 0.03, box_y + inner - 0.03)
follow = Mos("follow", box_x + 0.9, box_y + 0.95)
place("ptap1", {"w": "0.6u", "l": "2u"}, follow.active.right + 0.4, follow.active.bottom + 1.0)
strap_y = follow.active.bottom + 2.0
wire(1, (follow.odd[0].center().x, strap_y), (follow.active.right + 0.7, strap_y))
wire(1, (box_x - 0.54, strap_y), (follow.even[0].center().x, strap_y))
pd_gate = follow.gate(1)
follow_out = (follow.odd[0].center().x, follow.active.bottom + 0.6)
vdd_ring = (box_x + inner - 1.0, box_y + inner + 0.54)

# RESET
reset = Mos("reset", 14.5, 25.0)
rst_gate = reset.gate(-1)

# PMOS FOLLOWER IN ITS OWN WELL
# The well tie sits above the sources and shares their strap.
pfollow = Mos("pfollow", 25.0, 14.5)
hold_gate = pfollow.gate(-1)
pfollow_strap = pfollow.strap(pfollow.even, 1)
tie = pfollow.active.top + 0.95
tap_row(pfollow.active.left, tie, pfollow.active.right, tie + 0.36)
rect(METAL[1], pfollow.even[0].left, pfollow_strap, pfollow.even[-1].right, tie + 0.2)
well = pfollow.well[0]
rect(NWELL, well.left, well.bottom, well.right, tie + 0.36 + 0.62)
pfollow_well_top = tie + 0.36 + 0.62

# ROW SELECT IN A WELL ON col
# Wells on different nets need 1.8 um between them (NW.b1).
select_y = pfollow_well_top + 1.8 + 0.62
select = Mos("select", 25.0, select_y)
rs_gate = select.gate(1)
select_strap = select.strap(select.even, -1)
tie = select.active.right + 0.49
tap_row(tie, select.active.bottom + 0.3, tie + 0.36, select.active.top - 0.3)
well = select.well[0]
rect(NWELL, well.left, well.bottom, tie + 0.36 + 0.62, well.top)

# TRICKLE IN A WELL ON vdd
# It sits below the PMOS follower, with its tap row underneath.
trickle_y = pfollow.well[0].bottom - 1.8 - 0.62 - SIZES["trickle"][0]
trickle = Mos("trickle", 25.0, trickle_y)
vbt_gate = trickle.gate(1)
trickle_tap = trickle.active.bottom - 0.95 - 0.36
tap_row(trickle.active.left, trickle_tap, trickle.active.right, trickle_tap + 0.36)
rect(METAL[1], trickle.even[0].left, trickle_tap + 0.2, trickle.even[0].right, trickle.active.bottom)
well = trickle.well[0]
trickle_well = db.DBox(well.left, trickle_tap - 0.62, well.right, well.top)
rect(NWELL, trickle_well.left, trickle_well.bottom, trickle_well.right, trickle_well.top)
trickle_tie = (trickle.active.right - 0.3, trickle_tap + 0.18)

# SWITCHED LOAD AND BLEED
load = Mos("load", 25.6, select.well[0].top + 1.0)
vbl_gate = load.gate(1)
vss_strap = load.strap(load.even, -1)
load_tap = load.active.right + 0.5
tie_cell = place("ptap1", {"w": "0.6u", "l": "2u"}, load_tap, load.active.bottom)
load_tie = tie_cell.dbbox().moved(load_tap, load.active.bottom)
wire(1, (load.even[-1].left, vss_strap), (load_tap + 0.52, vss_strap))
rect(METAL[1], load_tap + 0.08, vss_strap, load_tap + 0.52, load.active.bottom + 1.0)
loadsw = Mos("loadsw", 21.9, load.active.bottom)
sh_gate = loadsw.gate(-1)
bleed = Mos("bleed", loadsw.active.left, loadsw.active.top + 0.8)
bleed_gate = bleed.gate(1)

# SAMPLE SWITCH
sample = Mos("sample", 20.2, 16.0)
sample_gate = sample.gate(-1)

# THICK OXIDE
# One region over the substrate devices, kept 0.27 um clear of the box's ring.
devices = db.DBox()
for device in (reset, pfollow, select, trickle, load, loadsw, bleed, sample):
    devices += device.extent
devices += load_tie
devices += trickle_well
thick = db.Region(devices.enlarged(0.8, 0.8).to_itype(layout.dbu))
thick -= db.Region(db.DBox(box_x - 1.35, box_y - 1.35, box_x + inner + 1.35, box_y + inner + 1.35).to_itype(layout.dbu))
top.shapes(THICKOX).insert(thick)

# WIRING

# hold
# The top plate comes down beside the capacitor on a stack from TopMetal1.
stack = (23.6, 10.0)
via(stack, 2, 6)
rect(METAL[6], stack[0] - 0.82, stack[1] - 0.82, stack[0] + 0.82, hold_corner + 1.0)
hold_drain = (sample.odd[0].center().x, sample.active.center().y)
via(hold_drain, 1, 2)
via(hold_gate, 1, 2)
wire(2, hold_drain, (stack[0], hold_drain[1]), stack)
wire(2, (stack[0], hold_gate[1]), hold_gate)

# follow
follow_lane = sample.active.left - 0.7
follow_sample = (sample.even[0].center().x, sample.active.center().y)
follow_loadsw = (loadsw.even[0].center().x, loadsw.active.center().y)
for point in (follow_out, follow_sample, follow_loadsw):
    via(point, 1, 2)
    via((follow_lane, point[1]), 2, 3)
    wire(2, point, (follow_lane, point[1]))
wire(3, (follow_lane, max(follow_out[1], follow_loadsw[1])), (follow_lane, follow_sample[1]))
drain = loadsw.even[0]
rect(METAL[1], drain.left, drain.top, drain.right, bleed.even[0].bottom)  # bleed drain above the switch drain

# loadmid
via((loadsw.odd[0].center().x, follow_loadsw[1]), 1, 2)
load.bridge(load.odd, follow_loadsw[1])
wire(2, (loadsw.odd[0].center().x, follow_loadsw[1]), (load.odd[0].center().x, follow_loadsw[1]))

# pd
pd_source = (reset.even[0].center().x, reset.active.center().y)
via(pd_gate, 1, 2)
via(pd_source, 1, 2)
wire(2, pd_gate, (12.6, pd_gate[1]), (12.6, pd_source[1]), pd_source)
label(2, "pd", 12.45, pd_source[1] + 1.0, 12.75, pd_gate[1] - 1.0)

# pfollow
pfollow_via = (pfollow.even[0].right + 0.1, pfollow.active.top + 0.6)
via(pfollow_via, 1, 2)
via((pfollow_via[0], select_strap), 1, 2)
wire(2, pfollow_via, (pfollow_via[0], select_strap))

# The trickle's drain rises on Metal3 to the follower's well tie, which is on pfollow.
trickle_drain = trickle.odd[0].center()
pfollow_tie = (trickle_drain.x, pfollow.active.top + 0.95 + 0.18)
via((trickle_drain.x, trickle_drain.y), 1, 3)
via(pfollow_tie, 1, 3)
wire(3, (trickle_drain.x, trickle_drain.y), pfollow_tie)

# GATES ON THE ROW LINES
to_row("rst", rst_gate)
to_row("sh", sh_gate)
via(sample_gate, 1, 2)
wire(2, sample_gate, (sh_gate[0], sample_gate[1]))
via((sh_gate[0], sample_gate[1]), 2, 3)
to_row("rs_n", rs_gate)

# SUPPLIES AND BIAS
# vrst crosses the select on Metal4, above the Metal2 of the column run.
to_column("vrst", (reset.odd[0].center().x, reset.active.center().y), metal=4)
to_column("vbl", (load.active.right - 0.4, vbl_gate[1]))
via(bleed_gate, 1, 2)
via(vbl_gate, 1, 2)
wire(2, bleed_gate, (bleed_gate[0], vbl_gate[1]), vbl_gate)
to_column("vss", (load_tap + 0.3, vss_strap))
bleed_source = bleed.odd[0].center()
wire(1, (bleed_source.x, bleed_source.y), (bleed_source.x, vss_strap), (load.even[0].left, vss_strap))
to_column("vss", pfollow.bridge(pfollow.odd, pfollow.active.center().y), lower=2)
via((tie + 0.18, select.active.center().y), 1, 2)
to_column("col", select.bridge(select.odd, select.active.center().y), lower=2)
via(vdd_ring, 1, 2)
wire(2, vdd_ring, (vdd_ring[0], 38.6))
to_column("vdd", (vdd_ring[0], 38.6), lower=2)
to_column("vdd", trickle_tie)
to_column("vbt", vbt_gate)

layout.write(sys.argv[1])
