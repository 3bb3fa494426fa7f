import os
import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LVTN = (125, 44)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# Each metal's cut upwards with its size and space, then the cut's enclosure by the metal
# below and by the metal above, given as (all sides, two opposite sides).
METALS = [LI, M1, M2, M3, M4]
CUTS = {
    LI: (MCON, 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    M1: (VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    M2: (VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    M3: (VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
MIN_WIDTH = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3}

SD = 0.29  # source and drain stripe between gates, room for one licon
GATE_GAP = 0.25  # diffusion to gate contact bar
BAR = 0.33  # gate contact bar height


# DRAWING PRIMITIVES
def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def cuts(block, layer, x0, y0, x1, y1, size, space):
    pitch = size + space
    count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            block.box(layer, x, y, x + size, y + size)


def via(block, x0, y0, x1, y1, bottom, top):
    """Cuts and landing metal from layer bottom up to layer top over one rectangle."""
    wide_x = x1 - x0 >= y1 - y0
    for level in range(METALS.index(bottom), METALS.index(top)):
        metal = METALS[level]
        cut, size, space, below, above = CUTS[metal]
        side = max(below[0], above[0])
        end = max(below[1], above[1])
        inset_x, inset_y = (end, side) if wide_x else (side, end)
        cx0, cx1 = x0 + inset_x, x1 - inset_x
        cy0, cy1 = y0 + inset_y, y1 - inset_y
        if cx1 - cx0 < size:
            cx0, cx1 = (x0 + x1 - size) / 2, (x0 + x1 + size) / 2
        if cy1 - cy0 < size:
            cy0, cy1 = (y0 + y1 - size) / 2, (y0 + y1 + size) / 2
        cuts(block, cut, cx0, cy0, cx1, cy1, size, space)
        for layer, enclosure in ((metal, below), (METALS[level + 1], above)):
            need_x, need_y = (enclosure[1], enclosure[0]) if wide_x else (enclosure[0], enclosure[1])
            grow_x = max(0.0, need_x - (cx0 - x0))
            grow_y = max(0.0, need_y - (cy0 - y0))
            block.box(layer, x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def wire(block, layer, x0, y0, x1, y1, width=None):
    """A straight wire of the given width centred on a horizontal or vertical segment."""
    half = (width or MIN_WIDTH[layer]) / 2
    if y0 == y1:
        block.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        block.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def drop(block, x, y, bottom, top, width=0.26, height=0.4):
    """Via stack on a point, narrow enough to land on a source or drain stripe."""
    via(block, x - width / 2, y - height / 2, x + width / 2, y + height / 2, bottom, top)


def port(block, layer, name, x0, y0, x1, y1):
    block.box(layer, x0, y0, x1, y1)
    block.box(PIN[layer], x0, y0, x1, y1)
    block.label(layer, name, (x0 + x1) / 2, (y0 + y1) / 2)


def diff_contacts(block, x, y0, y1, metal=True):
    """Licon column and li over one source or drain stripe of diffusion, met1 on top if metal."""
    cuts(block, LICON, x, y0 + 0.08, x + 0.17, y1 - 0.08, 0.17, 0.17)
    block.box(LI, x, y0, x + 0.17, y1)
    if metal:
        strap(block, x + 0.085, y0, y1)


def strap(block, x, y0, y1):
    """Mcon column and met1 over the li of the stripe centred on x, from y0 to y1."""
    cuts(block, MCON, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.19)
    block.box(M1, x - 0.115, y0, x + 0.115, y1)


def poly_contacts(block, x0, y0, x1, y1):
    """Contact bar on a poly rectangle of height BAR, up to met1."""
    block.box(POLY, x0, y0, x1, y1)
    cuts(block, LICON, x0 + 0.1, y0 + 0.08, x1 - 0.1, y1 - 0.08, 0.17, 0.17)
    block.box(NPC, x0, y0 - 0.02, x1, y1 + 0.02)
    block.box(LI, x0 + 0.02, y0 + 0.08, x1 - 0.02, y1 - 0.08)
    cuts(block, MCON, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, 0.17, 0.19)
    block.box(M1, x0 + 0.02, y0 + 0.05, x1 - 0.02, y1 - 0.05)


def mos(block, x, y, device, w, l, nf=1, gate="bottom", metal=True):
    """An nf-finger nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt with its diffusion's
    lower left corner at (x, y), gate bars below, above or both.

    Returns the stripe centres from the left, the diffusion box and the met1 box of each gate
    bar. With metal False the stripes stop at li and the caller straps them where it needs.
    Wells and taps are the caller's.
    """
    finger = snap(w / nf)
    pitch = l + SD
    length = nf * pitch + SD
    top = y + finger
    block.box(DIFF, x, y, x + length, top)
    implant = PSDM if device.startswith("pfet") else NSDM
    block.box(implant, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)
    if device.endswith("lvt"):
        block.box(LVTN, x - 0.18, y - 0.18, x + length + 0.18, top + 0.18)

    stripes = []
    for i in range(nf + 1):
        sx = x + i * pitch + (SD - 0.17) / 2
        diff_contacts(block, sx, y, top, metal)
        stripes.append(sx + 0.085)

    sides = ["bottom", "top"] if gate == "both" else [gate]
    bars = []
    for side in sides:
        if side == "bottom":
            bar0, bar1 = y - GATE_GAP - BAR, y - GATE_GAP
        else:
            bar0, bar1 = top + GATE_GAP, top + GATE_GAP + BAR
        first = x + SD
        last = x + nf * pitch
        if last - first < 0.41:
            first, last = (first + last) / 2 - 0.205, (first + last) / 2 + 0.205
        poly_contacts(block, first, bar0, last, bar1)
        bars.append((first + 0.02, bar0 + 0.05, last - 0.02, bar1 - 0.05))
    low = y - GATE_GAP if "bottom" in sides else y - 0.13
    high = top + GATE_GAP if "top" in sides else top + 0.13
    for i in range(nf):
        gx = x + SD + i * pitch
        block.box(POLY, gx, low, gx + l, high)
    return {"stripes": stripes, "diff": (x, y, x + length, top), "bars": bars}


def tap(block, x0, y0, x1, y1, kind, metal=M1):
    """Substrate (kind "p") or well (kind "n") tap with contacts up to metal."""
    block.box(TAP, x0, y0, x1, y1)
    block.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    long_x = x1 - x0 >= y1 - y0
    ex, ey = (0.12, 0.06) if long_x else (0.06, 0.12)
    cuts(block, LICON, x0 + ex, y0 + ey, x1 - ex, y1 - ey, 0.17, 0.17)
    block.box(LI, x0, y0, x1, y1)
    if metal != LI:
        via(block, x0, y0, x1, y1, LI, metal)


def ring(block, x0, y0, x1, y1, kind, width=0.41, metal=M1):
    """Tap ring whose outer edge is the given box."""
    tap(block, x0, y0, x1, y0 + width, kind, metal)
    tap(block, x0, y1 - width, x1, y1, kind, metal)
    tap(block, x0, y0 + width, x0 + width, y1 - width, kind, metal)
    tap(block, x1 - width, y0 + width, x1, y1 - width, kind, metal)
    if kind == "n":
        block.box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def mim(block, x, y, w, l, strap=2.0):
    """A cap_mim_m3_1 of w by l at (x, y), returning its met4 strap and its met3 plate.

    The top plate is reached by one met4 strap down the middle, because Magic counts met4
    over the whole plate as extra capacitance to met3 and the unit would extract 4 % high.
    """
    block.box(CAPM, x, y, x + w, y + l)
    block.box(M3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    mid = x + w / 2
    cuts(block, VIA3, mid - strap / 2 + 0.065, y + 0.2, mid + strap / 2 - 0.065, y + l - 0.2, 0.2, 0.4)
    top = (mid - strap / 2, y + 0.06, mid + strap / 2, y + l - 0.06)
    block.box(M4, *top)
    return top, (x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)


def resistor(block, x, y, w, l):
    """A vertical res_high_po, body w by l from (x, y), returning the met1 of both heads."""
    head = 2.16
    y0, y1 = y - head, y + l + head
    block.box(POLY, x, y0, x + w, y1)
    block.box(POLYRES, x, y, x + w, y + l)
    half = max(w / 2 + 0.2, 0.635)
    block.box(RPM, x + w / 2 - half, y0 - 0.2, x + w / 2 + half, y1 + 0.2)
    block.box(PSDM, x - 0.125, y0 - 0.125, x + w + 0.125, y1 + 0.125)
    block.box(NPC, x - 0.095, y0 - 0.095, x + w + 0.095, y1 + 0.095)
    terminals = []
    for c0, c1 in ((y - 2.0, y), (y + l, y + l + 2.0)):
        count = max(1, int((w - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
        start = snap(x + (w - count * 0.71 + 0.52) / 2)
        for i in range(count):
            block.box(LICON, start + i * 0.71, c0, start + i * 0.71 + 0.19, c1)
        block.box(LI, x, c0 - 0.08, x + w, c1 + 0.08)
        block.box(M1, x, c0 - 0.08, x + w, c1 + 0.08)
        cuts(block, MCON, x + 0.03, c0 - 0.02, x + w - 0.03, c1 + 0.02, 0.17, 0.19)
        terminals.append((x, c0 - 0.08, x + w, c1 + 0.08))
    return terminals


def write(block, folder="build/gds"):
    os.makedirs(folder, exist_ok=True)
    block.layout.write(os.path.join(folder, block.cell.name + ".gds"))


# BLOCKS
def intcap():
    block = Block("intcap")
    unit, gap = 24.85, 1.5
    pitch = unit + gap
    for row in range(2):
        for column in range(4):
            mim(block, column * pitch, row * pitch, unit, unit)

    # one met3 sheet as the common bottom plate
    right = 3 * pitch + unit
    block.box(M3, -0.14, -0.14, right + 0.14, pitch + unit + 0.14)
    middle = pitch - gap / 2
    port(block, M3, "BOT", -3.0, middle - 1.0, -0.14, middle + 1.0)

    # column straps joined across the gap between the rows
    for column in range(4):
        centre = column * pitch + unit / 2
        block.box(M4, centre - 1.0, unit - 0.06, centre + 1.0, pitch + 0.06)
    block.box(M4, unit / 2, middle - 0.5, right + 3.0, middle + 0.5)
    port(block, M4, "TOP", right + 0.5, middle - 0.5, right + 3.0, middle + 0.5)
    return block


def tie(block, device, stripe, y0, y1):
    """Met1 from the first or last stripe of a device to its gate bar."""
    sx = device["stripes"][stripe]
    bar = device["bars"][0]
    x0, x1 = (sx - 0.115, bar[0] + 0.1) if stripe == 0 else (bar[2] - 0.1, sx + 0.115)
    block.box(M1, x0, y0, x1, y1)


def opamp():
    block = Block("opamp")
    pitch = 1.29  # finger pitch at l = 1
    px, py = 20.0, 16.5  # input pair, lower left diffusion corner
    finger = 8.375
    xc = px + 23.51 / 2
    d1_x, d2_x, tail_xs = xc - 4.5, xc, (xc - 2.0, xc + 2.0)
    out_x, en_x, enb_x = 51.0, 1.2, 2.4

    # SUPPLY RAILS
    tap(block, 0.3, 0.0, 56.0, 0.6, "p")
    port(block, M1, "VSS", 0.5, 0.05, 2.0, 0.55)
    tap(block, 22.8, 50.3, 50.0, 50.9, "n")
    port(block, M1, "VDD", 23.0, 50.35, 24.5, 50.85)
    block.box(NWELL, 22.6, 39.32, 50.3, 51.08)

    def to_vss(x, bottom):
        block.box(M1, x - 0.115, 0.3, x + 0.115, bottom)

    def to_vdd(x, top):
        block.box(M1, x - 0.115, top, x + 0.115, 50.5)

    # INPUT PAIR
    # A is XM1 on INN and D1, B is XM2 on INP and D2, BAAB below ABBA
    rows = [(py, "bottom", "BAAB"), (py + finger + 1.0, "top", "ABBA")]
    groups = {}
    for index, (y, side, order) in enumerate(rows):
        edge, inward = (y + finger, -0.5) if side == "top" else (y, 0.5)
        dummies = []
        for x, stripe in ((px, 0), (px + 17 * pitch, 1)):
            dummy = mos(block, x, y, "pfet_01v8_lvt", finger, 1, 1, gate=side, metal=False)
            strap(block, dummy["stripes"][stripe], min(edge, edge + inward), max(edge, edge + inward))
            bar = dummy["bars"][0]
            tie(block, dummy, stripe, edge, bar[3] if side == "top" else bar[1])
            dummies.append(dummy["stripes"][stripe])
        groups[index] = []
        for number, letter in enumerate(order):
            x = px + (1 + 4 * number) * pitch
            device = mos(block, x, y, "pfet_01v8_lvt", 4 * finger, 1, 4, gate=side, metal=False)
            groups[index].append((letter, device))

        # The end groups' drains go to a full bar at the outer edge and the centre groups' to a
        # short one in the middle, so that D1 and D2 run side by side only over the centre.
        def flip(span):
            return (finger - span[1], finger - span[0]) if index == 1 else span

        span = {order[0]: flip((0.3, 1.1)), order[1]: flip((3.4, 4.2)), "TAIL": flip((6.2, 8.0))}
        stripes = [(sx, "TAIL") for sx in dummies]
        for letter, device in groups[index]:
            for number, sx in enumerate(device["stripes"]):
                stripes.append((sx, "TAIL" if number % 2 == 0 else letter))
        for sx, net in stripes:
            a, b = span[net]
            strap(block, sx, y + a, y + b)
            via(block, sx - 0.13, y + a, sx + 0.13, y + b, M1, M2)
        a, b = span[order[0]]
        block.box(M2, px, y + a, px + 23.51, y + b)
        a, b = span[order[1]]
        reach = 4.8 if order[1] == "A" else 4.1
        block.box(M2, xc - reach, y + a, xc + reach, y + b)
    block.box(LVTN, px - 0.18, py - 0.18, px + 23.69, py + 2 * finger + 1.18)

    # TAIL plate across the gap between the rows, tied to the well ring on both sides
    ring(block, px - 1.61, py - 3.01, px + 25.12, py + 2 * finger + 3.96, "n")
    plate0, plate1 = py + 6.2, py + 2 * finger - 5.2
    block.box(M2, px - 1.61, plate0, px + 25.12, plate1)
    for x in (px - 1.405, px + 24.915):
        via(block, x - 0.205, plate0, x + 0.205, plate1, M1, M2)

    # gate lines, the near one for the end groups and the far one for the centre groups
    lines = []
    for index, (y, side, order) in enumerate(rows):
        sign = 1 if side == "top" else -1
        edge = y + finger + 0.415 if side == "top" else y - 0.415
        level = {order[0]: edge + sign * 0.7, order[1]: edge + sign * 1.4}
        for letter, device in groups[index]:
            bar = device["bars"][0]
            x = (bar[0] + bar[2]) / 2 if letter == order[0] else bar[0] + 0.4
            block.box(M1, x - 0.13, min(edge, level[letter]), x + 0.13, max(edge, level[letter]))
            drop(block, x, level[letter], M1, M2)
        middle = groups[index][1][1]["bars"][0], groups[index][2][1]["bars"][0]
        block.box(M1, middle[0][2], middle[0][1], middle[1][0], middle[0][3])
        lines += [(letter, level[letter]) for letter in order[:2]]
    for x, letter, name in ((px - 3.0, "A", "INN"), (px - 4.2, "B", "INP")):
        levels = [y for key, y in lines if key == letter]
        for y in levels:
            wire(block, M2, x, y, px + 18 * pitch, y, 0.3)
            drop(block, x, y, M2, M3, 0.4, 0.4)
        wire(block, M3, x, min(levels), x, max(levels), 0.6)
        port(block, M3, name, x - 0.3, 24.0, x + 0.3, 26.0)

    # D1, D2 and TAIL leave the pair on met3
    row0, row1 = rows[0][0], rows[1][0]
    drop(block, d1_x, row1 + finger - 0.7, M2, M3, 0.6, 0.8)
    drop(block, d1_x, row0 + 3.8, M2, M3, 0.6, 0.8)
    wire(block, M3, d1_x, 6.8, d1_x, row1 + finger - 0.7, 0.6)
    drop(block, d2_x, row1 + finger - 3.8, M2, M3, 0.6, 0.8)
    drop(block, d2_x, row0 + 0.7, M2, M3, 0.6, 0.8)
    wire(block, M3, d2_x, 4.4, d2_x, row1 + finger - 3.8, 0.6)
    for x in tail_xs:
        drop(block, x, (plate0 + plate1) / 2, M2, M3, 0.6, 1.0)
        wire(block, M3, x, (plate0 + plate1) / 2, x, 42.0, 0.6)

    # NMOS MIRROR
    # stripes D1 S D2 S D1 put XM3 and XM4 in ABBA order, dummies on diffusion of their own
    mx = xc - 4.725
    mirror = mos(block, mx, 1.4, "nfet_01v8", 32, 2, 4, gate="top")
    d1, vss1, d2, vss2, d1_end = mirror["stripes"]
    for sx in (vss1, vss2):
        to_vss(sx, 1.4)
    for sx in (d1, d1_end):
        via(block, sx - 0.13, 6.4, sx + 0.13, 7.2, M1, M2)
    block.box(M2, xc - 4.9, 6.4, xc + 4.9, 7.2)
    drop(block, d1_x, 6.8, M2, M3, 0.6, 0.8)
    drop(block, d1_x, 9.815, M1, M3, 0.6, 0.23)
    via(block, d2 - 0.3, 4.0, d2 + 0.3, 4.8, M1, M3)
    block.box(NSDM, mx - 3.105, 1.275, mx + 12.555, 9.525)
    for x, stripe in ((mx - 2.98, 0), (mx + 9.85, 1)):
        dummy = mos(block, x, 1.4, "nfet_01v8", 8, 2, 1, gate="top")
        for sx in dummy["stripes"]:
            to_vss(sx, 1.4)
        tie(block, dummy, stripe, 9.3, dummy["bars"][0][3])

    # PMOS ROW
    # XMB3, XMT and XM7 share the PB gate bar and the VDD stripes
    row = mos(block, xc - 2.725 - pitch, 39.5, "pfet_01v8", 170, 1, 17, gate="bottom")
    stripes = row["stripes"]
    pb_end = stripes[0]
    for sx in stripes[1::2]:
        to_vdd(sx, 49.5)
    tie(block, row, 0, row["bars"][0][1], 40.2)
    for sx in stripes[2:5:2] + stripes[6:17:2]:
        via(block, sx - 0.13, 41.0, sx + 0.13, 43.0, M1, M2)
    block.box(M2, tail_xs[0] - 0.3, 41.0, tail_xs[1] + 0.3, 43.0)
    block.box(M2, stripes[6] - 0.13, 41.0, out_x + 0.3, 43.0)
    for x in tail_xs:
        drop(block, x, 42.0, M2, M3, 0.6, 1.0)

    # OUTPUT STAGE
    m6 = mos(block, 41.0, 3.4, "nfet_01v8", 60, 0.5, 10, gate="top")
    for number, sx in enumerate(m6["stripes"]):
        if number % 2 == 0:
            to_vss(sx, 3.4)
        else:
            via(block, sx - 0.13, 5.0, sx + 0.13, 7.0, M1, M2)
    block.box(M2, m6["stripes"][1] - 0.13, 5.0, out_x + 0.3, 7.0)
    drop(block, out_x, 6.0, M2, M3, 0.6, 2.0)
    drop(block, out_x, 42.0, M2, M3, 0.6, 2.0)
    wire(block, M3, out_x, 6.0, out_x, 42.0, 0.6)
    port(block, M3, "OUT", out_x - 0.3, 30.0, out_x + 0.3, 32.0)

    # XMSO and XMSD park OUT and D2 low
    park = mos(block, 52.5, 8.98, "nfet_01v8", 0.84, 0.15, 2, gate="top")
    out_end, vss, d2_end = park["stripes"]
    to_vss(vss, 8.98)
    drop(block, out_end, 9.19, M1, M2)
    wire(block, M2, out_x, 9.19, out_end, 9.19, 0.3)
    drop(block, out_x, 9.19, M2, M3, 0.6, 0.4)
    drop(block, d2_end, 9.19, M1, M3)
    wire(block, M3, d2_end, 9.19, d2_end, 11.9, 0.33)
    drop(block, d2_end, 11.9, M2, M3, 0.33, 0.4)
    block.box(M1, vss - 0.13, park["bars"][0][3], vss + 0.13, 11.4)
    drop(block, vss, 11.2, M1, M2)

    # CHANNEL
    # ENB and D2 pass under the pair from the bias side to the output side
    wire(block, M2, enb_x, 11.2, vss, 11.2, 0.3)
    wire(block, M2, d2_x, 11.9, 54.5, 11.9, 0.3)
    drop(block, d2_x, 11.9, M2, M3, 0.6, 0.4)
    block.box(M1, 44.87, m6["bars"][0][3], 45.13, 12.1)
    drop(block, 45.0, 11.9, M1, M2)

    # COMPENSATION
    low, high = resistor(block, 54.0, 16.0, 1, 12)
    via(block, *low, M1, M2)
    block.box(M2, 54.35, 11.75, 54.65, low[1] + 0.5)
    via(block, *high, M1, M4)
    top_plate, bottom_plate = mim(block, 56.5, 13.0, 19, 19)
    block.box(M4, high[0], 28.5, top_plate[2], 29.5)
    block.box(M3, out_x, 20.0, bottom_plate[0] + 0.5, 21.0)

    # BIAS
    # XMB1 and XMB2 share their source stripe
    bias = mos(block, 3.0, 5.4, "nfet_01v8", 8, 2, 2, gate="top")
    nb, vss, pb = bias["stripes"]
    to_vss(vss, 5.4)
    tie(block, bias, 0, 9.3, bias["bars"][0][3])
    drop(block, pb, 6.4, M1, M3)
    feed = mos(block, 9.0, 7.4, "nfet_01v8", 2, 0.15, 1, gate="top")
    ib, nb_feed = feed["stripes"]
    drop(block, ib, 7.8, M1, M2)
    wire(block, M2, 0.3, 7.8, ib, 7.8, 0.3)
    port(block, M2, "IB", 0.3, 7.65, 1.0, 7.95)
    hold = mos(block, 10.6, 8.98, "nfet_01v8", 0.42, 0.15, 1, gate="top")
    nb_hold, vss = hold["stripes"]
    to_vss(vss, 8.98)
    for x in (nb, nb_feed, nb_hold):
        drop(block, x, 9.19, M1, M2)
    wire(block, M2, nb, 9.19, nb_hold, 9.19, 0.3)
    inverter = mos(block, 12.2, 8.98, "nfet_01v8", 0.42, 0.15, 1, gate="top")
    enb, vss = inverter["stripes"]
    to_vss(vss, 8.98)
    drop(block, enb, 9.19, M1, M3)
    wire(block, M3, enb, 9.19, enb, 11.2, 0.33)
    drop(block, enb, 11.2, M2, M3, 0.33, 0.4)

    # enable gates, EN on met2 at 10.5
    centres = [(bar[0] + bar[2]) / 2 for bar in (feed["bars"][0], inverter["bars"][0])]
    for x in centres:
        block.box(M1, x - 0.13, 9.93, x + 0.13, 10.7)
        drop(block, x, 10.5, M1, M2)
    wire(block, M2, en_x, 10.5, centres[-1], 10.5, 0.3)
    bar = hold["bars"][0]
    x = (bar[0] + bar[2]) / 2
    block.box(M1, x - 0.13, bar[3], x + 0.13, 11.4)
    drop(block, x, 11.2, M1, M2)

    # XMSPB and XMIP share the EN gate
    switch = mos(block, 23.0, 39.5, "pfet_01v8", 1.68, 0.15, 2, gate="bottom")
    pb_switch, vdd, enb_top = switch["stripes"]
    to_vdd(vdd, 40.34)
    for x in (pb_switch, pb_end):
        drop(block, x, 39.92, M1, M2)
    wire(block, M2, pb, 39.92, pb_end, 39.92, 0.3)
    drop(block, pb, 39.92, M2, M3, 0.33, 0.4)
    wire(block, M3, pb, 6.4, pb, 39.92, 0.33)
    block.box(M1, enb_top - 0.115, 40.34, enb_top + 0.115, 41.2)
    drop(block, enb_top, 41.0, M1, M2)
    wire(block, M2, enb_x, 41.0, enb_top, 41.0, 0.3)
    bar = switch["bars"][0]
    x = (bar[0] + bar[2]) / 2
    block.box(M1, x - 0.13, 38.3, x + 0.13, bar[1])
    drop(block, x, 38.5, M1, M2)
    wire(block, M2, en_x, 38.5, x, 38.5, 0.3)

    # EN and ENB up the left side
    for x, y0, y1 in ((en_x, 10.5, 38.5), (enb_x, 11.2, 41.0)):
        wire(block, M3, x, y0, x, y1, 0.6)
        drop(block, x, y0, M2, M3, 0.6, 0.4)
        drop(block, x, y1, M2, M3, 0.6, 0.4)
    port(block, M3, "EN", en_x - 0.3, 20.0, en_x + 0.3, 22.0)
    return block



# SWITCHES
VSS_RAIL = (0.0, 0.8)
NTOP = 13.2  # channel NMOS diffusion tops
PBOT = 21.2  # channel PMOS diffusion bottoms
VDD_RAIL = (37.5, 38.3)
DTOP = 46.3  # select PMOS diffusion tops
DBOT = 55.5  # select NMOS diffusion bottoms
TOP_RAIL = (59.3, 60.1)
EDGE = 35.5


def track_y(index):
    return NTOP + 1.2 + 0.7 * index


def select_y(index):
    return DTOP + 1.2 + 0.7 * index


# channel tracks, from the NMOS bars up
GN, SS, SR, HB, LB, POLB, SSB, SRB, GP = range(9)

# select tracks
D_EN, D_SEL, D_ENB, D_SELB, D_SELD, D_SS, D_SR, D_SSB, D_SRB, D_POL = range(10)


class Part(Block):
    """A cell inside the block, placed and then flattened into it."""

    def __init__(self, block, name):
        self.layout = block.layout
        self.cell = self.layout.create_cell(name)


def via1(block, x, y):
    block.box(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    block.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    block.box(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(block, x, y):
    block.box(M2, x - 0.2, y - 0.16, x + 0.2, y + 0.16)
    block.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.box(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(block, x, y):
    via1(block, x, y)
    via2(block, x, y)


def hline(block, y, x0, x1):
    block.box(M2, min(x0, x1) - 0.16, y - 0.16, max(x0, x1) + 0.16, y + 0.16)


def vline(block, layer, x, y0, y1, width):
    block.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def gate(block, bar, x, y):
    """Met1 stub from a gate bar to a track, with its via at the track."""
    vline(block, M1, x, middle(bar), y, 0.23)
    via1(block, x, y)


def centre(bar):
    return (bar[0] + bar[2]) / 2


def middle(bar):
    return (bar[1] + bar[3]) / 2


def rail(block, stripes, indices, y):
    """Source stripes carried on met1 to a rail edge."""
    for i in indices:
        vline(block, M1, stripes[i], y[0], y[1], 0.23)


def track_strap(block, stripes, y, with_via2=False):
    hline(block, y, min(stripes), max(stripes))
    for x in stripes:
        via1(block, x, y)
        if with_via2:
            via2(block, x, y)


def rail_mos(block, x, y, device, w, l, nf, gate):
    """A MOS like mos() whose stripes hold two contact columns.

    Each licon on diffusion adds 185 Ohm (n) or 585 Ohm (p) in the kit's extraction rules,
    so a rail switch with one column per stripe carries about 5 Ohm (NMOS) and 3 Ohm (PMOS)
    of contacts that the capacitance-only netlist does not show. Two columns halve that.
    """
    stripe = 0.63
    finger = snap(w / nf)
    pitch = l + stripe
    length = nf * pitch + stripe
    top = y + finger
    block.box(DIFF, x, y, x + length, top)
    block.box(PSDM if device.startswith("pfet") else NSDM, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)

    stripes = []
    for i in range(nf + 1):
        left = x + i * pitch
        for offset in (0.06, 0.40):
            cuts(block, LICON, left + offset, y + 0.08, left + offset + 0.17, top - 0.08, 0.17, 0.17)
        block.box(LI, left + 0.06, y, left + 0.59, top)
        for offset in (0.06, 0.42):
            cuts(block, MCON, left + offset, y + 0.06, left + offset + 0.17, top - 0.06, 0.17, 0.19)
        block.box(M1, left + 0.03, y, left + 0.62, top)
        stripes.append(left + stripe / 2)

    if gate == "bottom":
        bar0, bar1 = y - GATE_GAP - BAR, y - GATE_GAP
    else:
        bar0, bar1 = top + GATE_GAP, top + GATE_GAP + BAR
    first, last = x + stripe, x + nf * pitch
    poly_contacts(block, first, bar0, last, bar1)
    low = y - GATE_GAP if gate == "bottom" else y - 0.13
    high = top + GATE_GAP if gate == "top" else top + 0.13
    for i in range(nf):
        block.box(POLY, x + stripe + i * pitch, low, x + stripe + i * pitch + l, high)
    bar = (first + 0.02, bar0 + 0.05, last - 0.02, bar1 - 0.05)
    return {"stripes": stripes, "diff": (x, y, x + length, top), "bars": [bar]}


# CHANNEL
def channel(part):
    """One channel drawn right of SUM; the sensor channel is its mirror image."""
    p, n, lvt = "pfet_01v8", "nfet_01v8", "nfet_01v8_lvt"
    pin = {}

    # parking TG next to SUM
    pp = mos(part, 1.2, PBOT, p, 8, 0.22, gate="bottom")
    pn = mos(part, 1.2, NTOP - 4, n, 4, 0.18, gate="top")
    pin["park_p"] = (centre(pp["bars"][0]), pp["bars"][0])
    pin["park_n"] = (centre(pn["bars"][0]), pn["bars"][0])
    pin["sum"] = [(pp["stripes"][0], y) for y in (23, 25, 27)] + [(pn["stripes"][0], y) for y in (9.4, 11.0)]

    # rail switches, drains on a met3 sheet
    high = rail_mos(part, 3.0, PBOT, p, 256, 0.22, 16, "bottom")
    low = rail_mos(part, 3.0, NTOP - 11.2, n, 56, 0.18, 5, "top")
    rail(part, high["stripes"], range(0, 17, 2), (PBOT, VDD_RAIL[0]))
    rail(part, low["stripes"], range(0, 6, 2), (VSS_RAIL[1], NTOP))
    for y in range(22, 37, 2):
        drains = high["stripes"][1::2] + ([pp["stripes"][1]] if y < 29 else [])
        track_strap(part, drains, y, with_via2=True)
    for y in (3, 5, 7, 10, 12):
        drains = low["stripes"][1::2] + ([pn["stripes"][1]] if y > 9 else [])
        track_strap(part, drains, y, with_via2=True)
    part.box(M3, 1.5, PBOT, high["diff"][2], high["diff"][3])
    part.box(M3, 1.5, low["diff"][1], low["diff"][2], PBOT)
    pin["drive"] = (1.5, PBOT, high["diff"][2], high["diff"][3])

    # high-side final stage
    hc1 = mos(part, 20.8, PBOT, p, 34, 0.15, nf=4, gate="bottom")
    hc2 = mos(part, 23.5, PBOT, p, 2, 0.15, gate="bottom")
    hc4 = mos(part, 20.8, NTOP - 8, lvt, 64, 0.15, nf=8, gate="top")
    hc3 = mos(part, 25.3, NTOP - 9, lvt, 18, 0.15, nf=2, gate="top")
    rail(part, hc1["stripes"], range(0, 5, 2), (PBOT, VDD_RAIL[0]))
    rail(part, hc2["stripes"], [0], (PBOT, VDD_RAIL[0]))
    rail(part, hc4["stripes"], range(0, 9, 2), (VSS_RAIL[1], NTOP))
    gp_x = hc3["stripes"][1]
    track_strap(part, hc1["stripes"][1::2] + [hc2["stripes"][1]], 22.2)
    hline(part, 22.2, hc2["stripes"][1], gp_x)
    via2(part, gp_x, 22.2)
    track_strap(part, hc4["stripes"][1::2] + hc3["stripes"][0::2], 10.0)
    stack(part, gp_x, 8.0)
    vline(part, M3, gp_x, 8.0, 22.2, 0.5)
    via2(part, gp_x, track_y(GP))
    hline(part, track_y(GP), 8.0, gp_x)
    gate(part, high["bars"][0], 8.0, track_y(GP))
    pin["sel"] = [(22.9, hc4["bars"][0]), (centre(hc2["bars"][0]), hc2["bars"][0])]

    # low-side final stage
    lc1 = mos(part, 24.9, PBOT, p, 64, 0.15, nf=8, gate="bottom")
    lc2 = mos(part, 29.4, PBOT, p, 48, 0.15, nf=6, gate="bottom")
    lc3 = mos(part, 27.2, NTOP - 8.5, lvt, 17, 0.15, nf=2, gate="top")
    lc4 = mos(part, 29.1, NTOP - 2, lvt, 2, 0.15, gate="top")
    rail(part, lc1["stripes"], range(0, 9, 2), (PBOT, VDD_RAIL[0]))
    rail(part, lc3["stripes"], range(0, 3, 2), (VSS_RAIL[1], NTOP))
    rail(part, lc4["stripes"], [0], (VSS_RAIL[1], NTOP))
    track_strap(part, lc1["stripes"][1::2] + lc2["stripes"][0::2], 24.0)
    gn_x = lc4["stripes"][1]
    track_strap(part, lc2["stripes"][1::2], 26.0)
    hline(part, 26.0, gn_x, lc2["stripes"][1])
    via2(part, gn_x, 26.0)
    track_strap(part, lc3["stripes"][1::2] + [gn_x], 12.2)
    via2(part, gn_x, 12.2)
    vline(part, M3, gn_x, 12.2, 26.0, 0.5)
    via2(part, gn_x, track_y(GN))
    hline(part, track_y(GN), 4.0, gn_x)
    gate(part, low["bars"][0], 4.0, track_y(GN))
    pin["selb"] = [(26.9, lc1["bars"][0]), (centre(lc4["bars"][0]), lc4["bars"][0])]

    # predrivers on POLB, next to the rail devices so that POLB stays short
    hb1 = mos(part, 18.0, PBOT, p, 9, 0.15, gate="bottom")
    hb2 = mos(part, 18.0, NTOP - 3.5, lvt, 3.5, 0.15, gate="top")
    lb1 = mos(part, 19.4, PBOT, p, 4.5, 0.15, gate="bottom")
    lb2 = mos(part, 19.4, NTOP - 5.5, lvt, 5.5, 0.15, gate="top")
    for top, bottom, net, y in ((hb1, hb2, HB, 10.0), (lb1, lb2, LB, 11.7)):
        rail(part, top["stripes"], [0], (PBOT, VDD_RAIL[0]))
        rail(part, bottom["stripes"], [0], (VSS_RAIL[1], NTOP))
        x = centre(top["bars"][0])
        vline(part, M1, x, middle(bottom["bars"][0]), middle(top["bars"][0]), 0.23)
        via1(part, x, track_y(POLB))
        drain = top["stripes"][1]
        stack(part, drain, 23.5)
        stack(part, drain, y)
        vline(part, M3, drain, y, 23.5, 0.5)
        via2(part, drain, track_y(net))

    pin["polb"] = centre(lb1["bars"][0])

    # HB and LB to the final-stage gates
    hline(part, track_y(HB), hb1["stripes"][1], centre(hc3["bars"][0]))
    gate(part, hc1["bars"][0], 21.3, track_y(HB))
    gate(part, hc3["bars"][0], centre(hc3["bars"][0]), track_y(HB))
    hline(part, track_y(LB), lb1["stripes"][1], 30.8)
    gate(part, lc3["bars"][0], centre(lc3["bars"][0]), track_y(LB))
    gate(part, lc2["bars"][0], 30.8, track_y(LB))

    # One LVTN sheet over the driver NMOS, because the gaps between their own would be too narrow.
    part.box(LVTN, hb2["diff"][0] - 0.18, hc3["diff"][1] - 0.18, lc4["diff"][2] + 0.18, NTOP + 0.18)
    return pin


# SELECT DECODE
def decode(block):
    """Static select logic above the channels: ENB, SELB, SELD, SS, SSB, SR, SRB and POLB."""
    p, n = "pfet_01v8", "nfet_01v8"

    def column(x, wp, wn, nf=1, supply=True, device=n):
        top = mos(block, x, DTOP - wp / nf, p, wp, 0.15, nf=nf, gate="top")
        bottom = mos(block, x, DBOT, device, wn, 0.15, nf=nf, gate="bottom")
        if supply:
            rail(block, top["stripes"], range(0, nf + 1, 2), (VDD_RAIL[1], DTOP))
        rail(block, bottom["stripes"], range(0, nf + 1, 2), (DBOT, TOP_RAIL[0]))
        x_gate = x + 0.4
        vline(block, M1, x_gate, middle(top["bars"][0]), middle(bottom["bars"][0]), 0.23)
        return top, bottom, x_gate

    def inverter(x, wp, wn, source, sink, nf=1, device=n):
        top, bottom, x_gate = column(x, wp, wn, nf, device=device)
        via1(block, x_gate, select_y(source))
        drain = top["stripes"][1]
        stack(block, drain, DTOP - 0.3)
        stack(block, drain, DBOT + 0.21)
        vline(block, M3, drain, DTOP - 0.3, DBOT + 0.21, 0.5)
        if sink is not None:
            via2(block, drain, select_y(sink))
        return x_gate, drain

    def nand(x, first, second, sink):
        """Sink = first & second, with the PMOS stack in series and the NMOS in parallel."""
        top_a, bottom_a, gate_a = column(x, 1.68, 0.42)
        top_b, bottom_b, gate_b = column(x + 1.6, 1.68, 0.42, supply=False)
        via1(block, gate_a, select_y(first))
        via1(block, gate_b, select_y(second))
        track_strap(block, [top_a["stripes"][1], top_b["stripes"][0]], DTOP - 1.3)
        drain = top_b["stripes"][1]
        stack(block, drain, DTOP - 0.3)
        track_strap(block, [bottom_a["stripes"][1], drain], DBOT + 0.21)
        via2(block, drain, DBOT + 0.21)
        vline(block, M3, drain, DTOP - 0.3, DBOT + 0.21, 0.5)
        via2(block, drain, select_y(sink))
        return gate_a, gate_b, drain

    en_gate, enb = inverter(-8.0, 0.84, 0.42, D_EN, D_ENB)
    sel_gate, selb = inverter(-6.4, 0.84, 0.42, D_SEL, D_SELB)
    selb_gate, seld = inverter(-4.8, 0.84, 0.42, D_SELB, D_SELD)
    ss_enb, ss_seld, ss = nand(-3.2, D_ENB, D_SELD, D_SS)
    ss_gate, ssb = inverter(0.0, 0.84, 0.42, D_SS, D_SSB)
    sr_enb, sr_selb, sr = nand(1.6, D_ENB, D_SELB, D_SR)
    sr_gate, srb = inverter(4.8, 0.84, 0.42, D_SR, D_SRB)

    # POLB is the one fast net here. Its inverter sits clear of the DRVR sheet so that its output
    # drops straight to the channel track. Drops at both ends put 43 fF on it instead of 25 fF.
    pol_gate, polb = inverter(22.4, 15, 3.75, D_POL, None, nf=2, device="nfet_01v8_lvt")
    vline(block, M3, polb, track_y(POLB), DTOP - 0.3, 0.5)
    via2(block, polb, track_y(POLB))
    hline(block, track_y(POLB), 0.0, polb)

    hline(block, select_y(D_EN), -EDGE + 0.16, en_gate)
    hline(block, select_y(D_SEL), -EDGE + 0.16, sel_gate)
    hline(block, select_y(D_ENB), enb, sr_enb)
    hline(block, select_y(D_SELB), selb, sr_selb)
    hline(block, select_y(D_SELD), seld, ss_seld)
    hline(block, select_y(D_SS), -33.1, ss_gate)
    hline(block, select_y(D_SR), sr, 33.1)
    hline(block, select_y(D_SSB), -34.0, ssb)
    hline(block, select_y(D_SRB), srb, 34.0)
    hline(block, select_y(D_POL), pol_gate, EDGE - 0.16)
    port(block, M2, "EN", -EDGE, select_y(D_EN) - 0.16, -EDGE + 1.0, select_y(D_EN) + 0.16)
    port(block, M2, "SEL", -EDGE, select_y(D_SEL) - 0.16, -EDGE + 1.0, select_y(D_SEL) + 0.16)
    port(block, M2, "POL", EDGE - 1.0, select_y(D_POL) - 0.16, EDGE, select_y(D_POL) + 0.16)

    # drops to the channel tracks at both ends
    for x, upper, lower in ((-33.1, D_SS, SS), (-34.0, D_SSB, SSB), (33.1, D_SR, SR), (34.0, D_SRB, SRB)):
        via2(block, x, select_y(upper))
        vline(block, M3, x, track_y(lower), select_y(upper), 0.5)
        via2(block, x, track_y(lower))


# BLOCK
def switches():
    block = Block("switches")
    part = Part(block, "switches_channel")
    pin = channel(part)
    block.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    block.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    # SUM on the axis
    block.box(M3, -0.6, 0.0, 0.6, PBOT + 8.0)
    for x, y in pin["sum"]:
        via1(block, x, y)
        via1(block, -x, y)
        hline(block, y, -x, x)
        via2(block, 0.0, y)
    port(block, M3, "SUM", -0.6, 0.0, 0.6, 1.0)

    # select lines to the gates; the sensor channel (left) uses SS, the reference channel SR
    for side, own, own_b, other, other_b in ((-1, SS, SSB, SR, SRB), (1, SR, SRB, SS, SSB)):
        x, bar = pin["park_n"]
        gate(block, bar, side * x, track_y(other))
        x, bar = pin["park_p"]
        gate(block, bar, side * x, track_y(other_b))
        for x, bar in pin["sel"]:
            gate(block, bar, side * x, track_y(own))
        for x, bar in pin["selb"]:
            gate(block, bar, side * x, track_y(own_b))
    hline(block, track_y(SS), -33.1, pin["park_n"][0])
    hline(block, track_y(SSB), -34.0, pin["park_p"][0])
    hline(block, track_y(SR), -pin["park_n"][0], 33.1)
    hline(block, track_y(SRB), -pin["park_p"][0], 34.0)
    hline(block, track_y(POLB), -pin["polb"], pin["polb"])

    decode(block)

    # rails, taps and well
    block.box(M1, -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    tap(block, -EDGE + 0.2, 0.2, EDGE - 0.2, 0.61, "p")
    block.box(M1, -EDGE, TOP_RAIL[0], EDGE, TOP_RAIL[1])
    tap(block, -EDGE + 0.2, 59.49, EDGE - 0.2, 59.9, "p")
    block.box(M1, -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    tap(block, -EDGE + 0.2, 37.7, EDGE - 0.2, 38.11, "n")
    block.box(NWELL, -EDGE, PBOT - 1.5, EDGE, DTOP + 0.2)

    # A second well tap under the channel PMOS keeps every p-diffusion within 15 um of one. It
    # stays on li, under the gate stubs, and reaches VDD at both ends.
    tap(block, -EDGE + 0.2, PBOT - 1.3, EDGE - 0.2, PBOT - 0.89, "n", metal=LI)
    for x in (-32.9, 32.9):
        block.box(MCON, x - 0.085, PBOT - 1.18, x + 0.085, PBOT - 1.01)
        block.box(M1, x - 0.15, PBOT - 1.25, x + 0.15, VDD_RAIL[0])

    # ground rails joined at both edges
    for x in (-34.9, 34.9):
        for y in (0.4, 59.7):
            stack(block, x, y)
        vline(block, M3, x, 0.4, 59.7, 0.5)

    block.cell.flatten(True)
    port(block, M1, "VSS", -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    port(block, M1, "VDD", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    x0, y0, x1, y1 = pin["drive"]
    port(block, M3, "DRVR", x0, y0, x1, y1)
    port(block, M3, "DRVS", -x1, y0, -x0, y1)

    # rail gates, probed by the testbench
    for name, track in (("GPR", GP), ("GNR", GN)):
        block.label(M2, name, 12.0, track_y(track))
        block.label(M2, name.replace("R", "S"), -12.0, track_y(track))
    return block


# COMPARATOR
ROW_GAP = 0.8  # diffusion to diffusion along a row
WELL_BREAK = 1.6  # added to ROW_GAP between well islands for the 1.27 um well spacing
TAP_SIZE = (0.5, 0.8)
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
TRACK_START = 0.9  # first track from a row's edge
TRACK_END = 0.9  # last track to the next row's edge, clear of its gate bars

# pair units from the left, the same order in the tail row under them
PAIR_ORDER = "EFDCDCBACD" + "DCABCDCDFE"
HIGH_UNITS = {"A": "XNH1", "B": "XNH2", "C": "XNH3", "D": "XNH4", "E": "XNC1", "F": "XNC2"}
HIGH_TAILS = {"A": "XNH5", "B": "XNH5", "C": "XNH6", "D": "XNH6", "E": "XNC3", "F": "XNC3"}
LOW_UNITS = {"A": "XPL1", "B": "XPL2", "C": "XPL3", "D": "XPL4", "E": "XPC1", "F": "XPC2"}


def units(pattern, names):
    """Instance names in the order of the pattern, suffixes a, b, c... taken in turn."""
    taken = {}
    order = []
    for letter in pattern:
        count = taken.get(letter, 0)
        taken[letter] = count + 1
        order.append(names[letter] + "abcdefghijkl"[count])
    return order


high_pairs = units(PAIR_ORDER, HIGH_UNITS)
high_tails = units(PAIR_ORDER, HIGH_TAILS)
low_pairs = units(PAIR_ORDER, LOW_UNITS)
low_tails = (["XPC3a", "XPC3b"] + ["XPL6" + s for s in "abcdef"] + ["XPL5a", "XPL5b", "tap", "XPL5c", "XPL5d"]
             + ["XPL6" + s for s in "ghijkl"] + ["XPC3c", "XPC3d"])

# The restoring chains are drawn like standard cells. Each stage's NMOS and PMOS share one
# poly strip across a narrow gap and the nodes between stages stay on local interconnect,
# because each fF on those nodes added about 0.08 ns to the loop delay at tt.
HIGH_CHAIN = [("XNH11", "XPH7"), ("XNH12", "XPH8"), ("XNH13", "XPH9"), ("XNH14", "XPH10")]
LOW_CHAIN = [("XNL9", "XPL13"), ("XNL11", "XPL15"), ("XNL10", "XPL14"), ("XNL8", "XPL12"), ("XNL7", "XPL11")]
CHAIN_DEVICES = {name for stage in HIGH_CHAIN + LOW_CHAIN for name in stage}
CHAIN_GAP = 1.4  # NMOS diffusion top to PMOS diffusion bottom
CONTACT = 0.5  # input contact above the NMOS diffusion
OUTLET = 1.05  # output via stack above the NMOS diffusion

# Logic columns by x, NMOS under PMOS. The high preamp's loads, mirrors and output sit at the
# left end with its restoring chain, the low preamp's mirror them at the right end, and the
# selector and decision stage lie between the two chains. The loads, mirrors, output loads and
# first restoring stages have 0.6 um to spare beside them for a resize.
LOGIC = [
    (0.0, "tap"),
    (1.3, ("XN0", "XP0")),
    (2.83, (None, "XPH6")),
    (4.36, (None, "XPH1")),
    (6.69, (None, "XPH2")),
    (9.02, "tap"),
    (10.32, ("XNH7", "XPH4")),
    (12.65, ("XNH8", "XPH3")),
    (14.98, ("XNH9", "XPH5")),
    (17.96, ("XNH10", None)),
    (19.49, ("XNH11", "XPH7")),
    (21.82, ("XNH12", "XPH8")),
    (23.35, ("XNH13", "XPH9")),
    (24.88, ("XNH14", "XPH10")),
    (26.41, ("XNS1", "XPS1")),
    (27.94, ("XND1", "XPD1")),
    (29.82, ("XND2", "XPD2")),
    (31.7, ("XND3", "XPD3")),
    (33.23, "tap"),
    (34.53, ("XND4", "XPD4")),
    (36.9, ("XND5", "XPD5")),
    (38.87, ("XND7", "XPD7")),
    (42.25, ("XND6", "XPD6")),
    (45.63, ("XND8", "XPD8")),
    (47.16, "tap"),
    (48.46, ("XNS0", "XPS0")),
    (49.99, ("XNO1", "XPO1")),
    (51.52, ("XNO2", "XPO2")),
    (53.05, ("XNO3", "XPO3")),
    (54.58, ("XNO4", "XPO4")),
    (57.43, ("XNS2", None)),
    (58.96, (None, "XPS2")),
    (60.49, ("XNL9", "XPL13")),
    (62.37, ("XNL11", "XPL15")),
    (63.9, ("XNL10", "XPL14")),
    (65.43, ("XNL8", "XPL12")),
    (66.96, ("XNL7", "XPL11")),
    (69.29, ("XNL6", "XPL10")),
    (70.82, ("XNL5", "XPL9")),
    (73.8, ("XNL3", "XPL8")),
    (76.13, ("XNL4", "XPL7")),
    (78.46, "tap"),
    (79.76, ("XNL2", None)),
    (82.09, ("XNL1", None)),
    (84.42, "tap"),
]

# drawn with the drain on the left
FLIP = set(high_tails) | {"XNS2", "XPS2", "XNL9", "XPL13", "XNL11", "XPL15", "XNL10", "XPL14", "XNL8", "XPL12",
                          "XNL7", "XPL11", "XNL3", "XPL8", "XNL4", "XPL7", "XNL2", "XNL1", "XND7", "XPD7"}

# series and rail nodes of the logic rows, which leave on met1 away from the middle channel
LOCAL = {"VDD", "VSS", "high_sb", "low_sb", "first_p", "first_n", "sum_p", "sum_n", "hold_p", "hold_n"}
LOGIC_NETS = "every net not local"

# Both sides of a transmission gate are signal nodes, and one finger's stripes are too close for
# two met3 stubs. The side on these nets reaches the outermost track of the middle channel on met2.
PASS_SIDES = {"high_d", "low_d"}

# bottom to top: kind, body, gate side, nets reaching the gate side on met3, names
ROWS = [
    ("nfet", "VSS", "top", {"IB", "bias_p"}, ["tap"] + ["XNB0" + s for s in "abcd"] + ["XNB1", "tap"]
     + ["XNB0" + s for s in "efgh"] + ["XNB2" + s for s in "abcd"] + ["tap"]),
    ("nfet", "VSS", "bottom", set(), ["tap"] + high_tails[:10] + ["tap"] + high_tails[10:] + ["tap"]),
    ("nfet", "VSS", "top", {"high_a", "high_b", "VDD"}, ["tap"] + high_pairs[:10] + ["tap"] + high_pairs[10:]
     + ["tap"]),
    ("nfet", "VSS", "top", LOGIC_NETS, [c if c == "tap" else c[0] for x, c in LOGIC]),
    ("pfet", "VDD", "bottom", LOGIC_NETS, [c if c == "tap" else c[1] for x, c in LOGIC]),
    ("pfet", None, "bottom", {"low_a", "low_b", "VSS"}, ["tap"] + low_pairs[:2] + ["|", "tap"] + low_pairs[2:6]
     + ["|", "tap"] + low_pairs[6:8] + ["|", "tap"] + low_pairs[8:12] + ["tap", "|", "tap"] + low_pairs[12:14]
     + ["|", "tap"] + low_pairs[14:18] + ["|"] + low_pairs[18:] + ["tap"]),
    ("pfet", "VDD", "top", set(), ["tap"] + low_tails + ["tap"]),
    ("pfet", "VDD", "bottom", {"bias_p"}, ["tap"] + ["XPB0" + s for s in "abcd"] + ["XPB1", "tap"]),
]
# The high rows keep their drains clear of the high_a and high_b columns, and the low rows end
# with the logic rows.
ROW_SHIFT = [0.9, 0.9, 0.9, 0.0, 0.0, 30.7, 33.4, 71.2]


# SCHEMATIC SIZES
def comparator_parts(path="cells/comparator.spice"):
    found = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        name, drain, gate, source, body, model = words[:6]
        values = dict(word.split("=") for word in words[6:])
        if name in FLIP:
            drain, source = source, drain
        found[name] = {
            "d": drain, "g": gate, "s": source, "b": body, "model": model.replace("sky130_fd_pr__", ""),
            "w": float(values["w"]), "l": float(values["l"]), "nf": int(values.get("nf", 1)),
        }
    return found


def unit_length(parts, name):
    if name == "tap":
        return TAP_SIZE[0]
    part = parts[name]
    return part["nf"] * (part["l"] + SD) + SD


def finger_width(part):
    return snap(part["w"] / part["nf"])


def row_height(parts, names):
    return max([finger_width(parts[n]) for n in names if n in parts] + [TAP_SIZE[1]])


# PLACEMENT
def place(block, parts, bases):
    """Draws the rows on their baselines and returns each terminal as (net, x, y, channel, side, layer)."""
    terminals = []
    for index, (kind, body, gate, over, names) in enumerate(ROWS):
        y = bases[index]
        logic = over == LOGIC_NETS
        top = y + row_height(parts, names)
        gate_channel, away_channel = (index, index + 1) if gate == "bottom" else (index + 1, index)
        gate_side = "above" if gate == "bottom" else "below"
        away_side = "below" if gate == "bottom" else "above"
        x = ROW_SHIFT[index]
        start = x
        island = set()
        taps = []
        for position, name in enumerate(names + ["|"]):
            # well islands, each tap taking its island's body
            if name == "|":
                if kind == "pfet" and x > start:
                    block.box(NWELL, start - 0.4, y - 0.4, x - ROW_GAP + 0.4, top + 0.4)
                    x += WELL_BREAK
                assert len(island) == 1 and (body is None or island == {body}), (index, island)
                net = island.pop()
                terminals += [(net,) + pending for pending in taps]
                start = x
                taps = []
                continue
            if logic:
                x = LOGIC[position][0]
            if name is None or name in CHAIN_DEVICES:
                continue
            if name == "tap":
                ty = y if gate == "bottom" else top - TAP_SIZE[1]
                tap(block, x, ty, x + TAP_SIZE[0], ty + TAP_SIZE[1], "n" if kind == "pfet" else "p")
                edge = ty + TAP_SIZE[1] if gate == "bottom" else ty
                taps.append((x + TAP_SIZE[0] / 2, edge, away_channel, away_side, M1))
                x += TAP_SIZE[0] + ROW_GAP
                continue

            # devices aligned on their gate side
            part = parts[name]
            island.add(part["b"])
            height = finger_width(part)
            dy = y if gate == "bottom" else top - height
            device = mos(block, x, dy, part["model"], part["w"], part["l"], part["nf"], gate=gate)
            middle = dy + height - 0.2 if gate == "top" else dy + 0.2
            for number, sx in enumerate(device["stripes"]):
                net = part["s"] if number % 2 == 0 else part["d"]
                if logic and net in PASS_SIDES and "prot_in" in (part["s"], part["d"]):
                    land1(block, sx, middle)
                    block.box(M2, sx - 0.13, middle - 0.16, sx + 0.13, middle + 0.16)
                    terminals.append((net, sx, middle, gate_channel, gate_side, M2))
                elif (net not in LOCAL) if logic else (net in over):
                    drop(block, sx, middle, M1, M3)
                    terminals.append((net, sx, middle, gate_channel, gate_side, M3))
                else:
                    edge = dy + height if gate == "bottom" else dy
                    terminals.append((net, sx, edge, away_channel, away_side, M1))
            bar = device["bars"][0]
            terminals.append((part["g"], snap((bar[0] + bar[2]) / 2), (bar[1] + bar[3]) / 2, gate_channel,
                              gate_side, M1))
            x = device["diff"][2] + ROW_GAP
    return terminals


# RESTORING CHAINS
def chain_device(block, x, y, part):
    """One finger with both stripes strapped and its gate poly over the diffusion only."""
    length = part["l"] + 2 * SD
    block.box(DIFF, x, y, x + length, y + part["w"])
    implant = PSDM if part["model"].startswith("pfet") else NSDM
    block.box(implant, x - 0.125, y - 0.125, x + length + 0.125, y + part["w"] + 0.125)
    if part["model"].endswith("lvt"):
        block.box(LVTN, x - 0.18, y - 0.18, x + length + 0.18, y + part["w"] + 0.18)
    stripes = []
    for sx in (x + (SD - 0.17) / 2, x + SD + part["l"] + (SD - 0.17) / 2):
        diff_contacts(block, sx, y, y + part["w"])
        stripes.append(sx + 0.085)
    block.box(POLY, x + SD, y - 0.13, x + SD + part["l"], y + part["w"] + 0.13)
    return stripes


def chain(block, parts, stages, xs, n_top, p_base, rightward):
    """A restoring chain at xs whose input comes from the left if rightward, else from the right."""
    terminals = []
    p_low = n_top + CHAIN_GAP
    contact_y = n_top + CONTACT
    order = range(len(stages)) if rightward else range(len(stages) - 1, -1, -1)
    previous = None
    for k in order:
        n, p = parts[stages[k][0]], parts[stages[k][1]]
        x = xs[k]
        n_stripes = chain_device(block, x, n_top - n["w"], n)
        p_stripes = chain_device(block, x, p_low, p)
        block.box(NWELL, x - ROW_GAP, p_low - 0.4, x + p["l"] + 2 * SD + ROW_GAP, p_base)

        # sources out to the rails, with a well tap over each PMOS
        terminals.append(("VSS", n_stripes[0 if rightward else 1], n_top - n["w"], 3, "above", M1))
        source = p_stripes[0 if rightward else 1]
        tap(block, source - 0.25, p_low + p["w"] + 0.3, source + 0.25, p_low + p["w"] + 0.8, "n")
        terminals.append(("VDD", source, p_low + p["w"], 5, "below", M1))

        # gate strip across the gap, contact on the source side
        block.box(POLY, x + SD, n_top, x + SD + p["l"], p_low)
        cx0 = x + 0.07 if rightward else x + SD + p["l"] + 0.06
        block.box(POLY, cx0 - 0.08, contact_y - 0.135, cx0 + 0.25, contact_y + 0.135)
        block.box(LICON, cx0, contact_y - 0.085, cx0 + 0.17, contact_y + 0.085)
        block.box(NPC, cx0 - 0.1, contact_y - 0.185, cx0 + 0.27, contact_y + 0.185)

        # input from the stage before, output on the drain side
        drain = n_stripes[1 if rightward else 0]
        if previous is None:
            previous = x - 0.4 if rightward else x + n["l"] + 2 * SD + 0.4
            drop(block, previous, contact_y, LI, M2)
            terminals.append((n["g"], previous, contact_y, 4, "below", M2))
        block.box(LI, min(previous, cx0) - 0.085, contact_y - 0.085, max(previous + 0.085, cx0 + 0.25),
                  contact_y + 0.085)
        block.box(LI, drain - 0.085, n_top, drain + 0.085, p_low)
        previous = drain

    # output up to met2
    net = parts[stages[order[-1]][0]]["d" if rightward else "s"]
    drop(block, previous, n_top + OUTLET, LI, M2)
    terminals.append((net, previous, n_top + OUTLET, 4, "below", M2))
    return terminals


def chains(block, parts, bases):
    n_top = bases[3] + row_height(parts, ROWS[3][4])
    terminals = []
    for stages, rightward in ((HIGH_CHAIN, True), (LOW_CHAIN, False)):
        xs = [x for stage in stages for x, column in LOGIC if column == stage]
        terminals += chain(block, parts, stages, xs, n_top, bases[4], rightward)
    return terminals


# WIRING
# Tracks of each channel from the bottom, channel n lying under row n. A net reached from both
# rows of a channel has one track there, except where a name ends in "+". That track takes the
# stubs from the row above, the plain one those from below, and a met3 column joins them.
# In the middle channel prot_in runs beside prot_out, whose coupling keeps the decision
# stage's window inverted at ss_cold.
TRACKS = [
    [["VSS"]],
    [["bias_p"], ["en_b"], ["IB"]],
    [["VSS"], ["high_tail_o"], ["high_tail_s"], ["high_tail_c"]],
    [["high_b"], ["high_a"], ["VDD"], ["VH"], ["VO"], ["VCM"], ["SUM"], ["VDD+"], ["VSS"],
     ["first_n", "sum_n", "hold_n", "low_sb"]],
    [["en_b", "POL", "osc_1", "OSC", "low_out"],
     ["high_out", "high_d", "first", "osc_2", "low_d"],
     ["EN"],
     ["high_n", "prot_out", "low_b"],
     ["high_b", "prot_in", "low_a"],
     ["high_a", "select", "low_p"],
     ["high_d+", "low_d+"]],
    [["VDD"], ["high_sb", "first_p", "sum_p", "hold_p"], ["VSS"], ["VO"], ["VCM"], ["SUM"], ["VL"], ["low_a"],
     ["low_b"], ["VSS+"]],
    [["low_tail_o"], ["low_tail_s"], ["low_tail_c"], ["low_tail_o+"], ["low_tail_s+"], ["low_tail_c+"], ["VDD"]],
    [["bias_p"], ["EN"]],
    [["VDD"]],
]

# met3 columns joining a net's tracks, by x
COLUMNS = {
    "VSS": [-2.5, 87.8],
    "VDD": [-3.3, 87.0],
    "bias_p": [-1.7],
    "en_b": [-0.9],
    "EN": [86.2],
    "high_d": [25.465],
    "low_d": [60.635],
    "high_a": [5.295],
    "high_b": [7.625],
    "low_a": [82.235],
    "low_b": [79.905],
    "VO": [40.6],
    "VCM": [42.0],
    "SUM": [43.4],
    "low_tail_o": [58.5],
    "low_tail_s": [59.5],
    "low_tail_c": [60.5],
}

PORTS = ["VDD", "VSS", "EN", "IB", "VO", "SUM", "VCM", "VH", "VL", "POL", "OSC", "prot_in", "prot_out"]


# Cuts landing on a track, which supplies the metal on its own side
def land1(block, x, y):
    block.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    block.box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def land2(block, x, y):
    block.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def channel_levels(parts):
    """Row baselines and the height of every track."""
    bases = []
    levels = []
    edge = 0.0
    for channel, tracks in enumerate(TRACKS):
        first = edge + TRACK_START if channel else edge
        levels.append({})
        for number, nets in enumerate(tracks):
            for net in nets:
                levels[channel][net] = first + TRACK_PITCH * number
        if channel < len(ROWS):
            base = first + TRACK_PITCH * (len(tracks) - 1) + TRACK_END
            bases.append(snap(base))
            edge = base + row_height(parts, ROWS[channel][4])
    return bases, levels


def comparator():
    block = Block("comparator")
    parts = comparator_parts()
    bases, levels = channel_levels(parts)

    # stubs from every stripe, tap and gate to its net's track
    landed = {}
    spans = {}
    for net, x, y, channel, side, layer in place(block, parts, bases) + chains(block, parts, bases):
        name = net + "+" if side == "above" and net + "+" in levels[channel] else net
        ty = levels[channel][name]
        width = {M1: 0.23, M2: 0.26, M3: 0.34}[layer]
        block.box(layer, x - width / 2, min(y, ty), x + width / 2, max(y, ty))
        spans.setdefault((net, ty), []).append(x)
        if layer == M2:
            continue

        # Stubs from the two rows may meet a track a little apart. They share one cut, and a
        # short jog on their own metal joins them, because two cuts would stand too close.
        near = [other for other in landed.get((layer, ty), []) if abs(other - x) < 0.5]
        if near:
            block.box(layer, min(x, near[0]) - width / 2, ty - 0.16, max(x, near[0]) + width / 2, ty + 0.16)
        else:
            (land1 if layer == M1 else land2)(block, x, ty)
            landed.setdefault((layer, ty), []).append(x)

    # columns
    for net, xs in COLUMNS.items():
        heights = sorted(ty for (name, ty) in spans if name == net)
        for cx in xs:
            block.box(M3, cx - 0.2, heights[0] - 0.2, cx + 0.2, heights[-1] + 0.2)
            for ty in heights:
                land2(block, cx, ty)
                spans[(net, ty)].append(cx)

    # tracks
    for (net, ty), xs in spans.items():
        block.box(M2, min(xs) - 0.25, ty - TRACK_WIDTH / 2, max(xs) + 0.25, ty + TRACK_WIDTH / 2)

    # port labels, on a column where the net has one
    for name in PORTS:
        if name in COLUMNS:
            cx = COLUMNS[name][0]
            heights = [ty for (net, ty) in spans if net == name]
            middle = (min(heights) + max(heights)) / 2
            port(block, M3, name, cx - 0.2, middle - 0.3, cx + 0.2, middle + 0.3)
        else:
            ty, xs = min((ty, xs) for (net, ty), xs in spans.items() if net == name)
            port(block, M2, name, min(xs) - 0.25, ty - TRACK_WIDTH / 2, max(xs) + 0.25, ty + TRACK_WIDTH / 2)
    return block


CELLS = {"intcap": intcap, "opamp": opamp, "switches": switches, "comparator": comparator}


if __name__ == "__main__":
    for name in sys.argv[1:] or list(CELLS):
        write(CELLS[name]())
