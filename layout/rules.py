import os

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
