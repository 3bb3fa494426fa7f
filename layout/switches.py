import klayout.db as db

from rules import (
    BAR, DIFF, GATE_GAP, LI, LICON, LVTN, M1, M2, M3, MCON, NPC, NSDM, NWELL, POLY, PSDM, VIA1, VIA2,
    Block, cuts, mos, poly_contacts, port, snap, tap, write
)


VSS_RAIL = (0.0, 0.8)
NTOP = 13.2  # channel NMOS diffusion tops
PBOT = 21.2  # channel PMOS diffusion bottoms
VDD_RAIL = (38.3, 39.1)  # clear of the rail PMOS's top gate bar
DTOP = 47.1  # select PMOS diffusion tops
DBOT = 56.3  # select NMOS diffusion bottoms
TOP_RAIL = (60.1, 60.9)
LBOT = 61.5  # logic NMOS diffusion bottoms
LTOP = 73.5  # logic PMOS diffusion tops
LOGIC_WELL = 67.7  # lower edge of the logic's well
LOGIC_RAIL = (74.0, 74.8)
EDGE = 35.5
# Met3 drops from the logic to the channel tracks, ordered so that neighbours land two tracks apart
# and their via pads clear each other.
DROP = {"ER": 31.2, "PRB": 31.9, "PR": 32.6, "ERB": 33.3}
SUPPLY_X = 34.0  # logic supply down to the channel's VDD rail


def track_y(index):
    return NTOP + 1.2 + 0.7 * index


def select_y(index):
    return DTOP + 1.2 + 0.7 * index


def logic_y(net):
    return LBOT + 2.1 + 0.7 * LEVEL[net]


# channel tracks, from the NMOS bars up
GN, ENABLE, PARK, HB, LB, POLB, ENABLE_B, PARK_B, GP = range(9)

# select tracks
D_EN, D_SEL, D_ENB, D_SELB, D_SELD, D_SS, D_SR, D_POL = range(8)

# logic tracks, from the NMOS bars up, by the reference side's nets; nets that share one do not overlap
LEVEL = {"SRB": 0, "RMIR": 0, "KR": 0, "KRB": 1, "GNR": 1, "GPR": 2, "GPRB": 3,
         "PR": 4, "ER": 5, "ERB": 6, "PRB": 7, "SSB": 8}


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
    """A MOS like mos() whose stripes hold two contact columns and whose fingers are contacted
    at both ends, sources on the even stripes.

    Each licon on diffusion adds 185 Ohm (n) or 585 Ohm (p) in the kit's extraction rules,
    so a rail switch with one column per stripe carries about 5 Ohm (NMOS) and 3 Ohm (PMOS)
    of contacts that the capacitance-only netlist does not show. Two columns halve that.

    A PMOS finger of 16 um is about 3.5 kOhm of poly, so the far end has a bar of its own. The source
    stripes cross it on met1 to their rail, so its li is picked up by met1 islands between them
    and strapped on met2. Returns that strap as (x0, x1, y).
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

    below = (y - GATE_GAP - BAR, y - GATE_GAP)
    above = (top + GATE_GAP, top + GATE_GAP + BAR)
    (bar0, bar1), (far0, far1) = (below, above) if gate == "bottom" else (above, below)
    first, last = x + stripe, x + nf * pitch
    poly_contacts(block, first, bar0, last, bar1)
    for i in range(nf):
        block.box(POLY, x + stripe + i * pitch, y - GATE_GAP, x + stripe + i * pitch + l, top + GATE_GAP)
    bar = (first + 0.02, bar0 + 0.05, last - 0.02, bar1 - 0.05)

    # far bar
    block.box(POLY, x, far0, x + length, far1)
    cuts(block, LICON, x + 0.1, far0 + 0.08, x + length - 0.1, far1 - 0.08, 0.17, 0.17)
    block.box(NPC, x, far0 - 0.02, x + length, far1 + 0.02)
    block.box(LI, x + 0.02, far0 + 0.08, x + length - 0.02, far1 - 0.08)
    strap_y = (far0 + far1) / 2
    centres = []
    for i in range(1, nf + 1, 2):
        island0 = stripes[i - 1] + 0.255
        island1 = stripes[i + 1] - 0.255 if i < nf else x + length - 0.02
        cuts(block, MCON, island0 + 0.08, far0 + 0.08, island1 - 0.08, far1 - 0.08, 0.17, 0.19)
        block.box(M1, island0, far0 + 0.05, island1, far1 - 0.05)
        centres.append(snap((island0 + island1) / 2))
        via1(block, centres[-1], strap_y)
    hline(block, strap_y, centres[0], centres[-1])
    return {"stripes": stripes, "diff": (x, y, x + length, top), "bars": [bar],
            "strap": (centres[0], centres[-1], strap_y)}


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
    x0, x1, y = high["strap"]
    vline(part, M3, gp_x, 8.0, y, 0.5)
    hline(part, y, x0, gp_x)
    via2(part, gp_x, y)
    via2(part, gp_x, track_y(GP))
    hline(part, track_y(GP), 8.0, gp_x)
    gate(part, high["bars"][0], 8.0, track_y(GP))
    pin["gp"] = (gp_x, y)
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
    pin["gn"] = (gn_x, 26.0)
    via2(part, gn_x, track_y(GN))
    hline(part, track_y(GN), 4.0, gn_x)
    gate(part, low["bars"][0], 4.0, track_y(GN))
    x0, x1, y = low["strap"]
    hline(part, y, x0, 8.6)
    via2(part, 8.6, y)
    vline(part, M3, 8.6, y, track_y(GN), 0.5)
    via2(part, 8.6, track_y(GN))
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


# INTERLOCK
def logic(part, pin):
    """The reference channel's interlock above the top ground rail, with its enables and parking
    gates carried down the block edge; the sensor's is its mirror image. Returns the inner end
    of the SRB track."""
    p, n = "pfet_01v8", "nfet_01v8"

    def nmos(x, w, l=0.15):
        return mos(part, x, LBOT, n, w, l, gate="top")

    def pmos(x, w, l=0.15):
        return mos(part, x, LTOP - w, p, w, l, gate="bottom")

    def ground(device, index):
        rail(part, device["stripes"], [index], (TOP_RAIL[1], LBOT))

    def supply(device, index):
        rail(part, device["stripes"], [index], (LTOP, LOGIC_RAIL[0]))

    def gates(x, net, *devices):
        ys = [middle(device["bars"][0]) for device in devices] + [logic_y(net)]
        vline(part, M1, x, min(ys), max(ys), 0.23)
        via1(part, x, logic_y(net))

    def drains(x, net, *devices):
        ys = [middle(device["diff"]) for device in devices] + [logic_y(net)]
        for device in devices:
            stack(part, x, middle(device["diff"]))
        vline(part, M3, x, min(ys), max(ys), 0.5)
        via2(part, x, logic_y(net))

    def jumper(device, x0, x1):
        part.box(M1, x0 - 0.115, device["diff"][1], x1 + 0.115, device["diff"][3])

    def track(net, x0, x1):
        hline(part, logic_y(net), x0, x1)

    # rail enable ER = SR & !PR and its inverter
    en1, ep1 = nmos(6.2, 1), pmos(6.2, 2)
    en2, ep2 = nmos(7.4, 1), pmos(7.4, 2)
    ebn, ebp = nmos(8.6, 1), pmos(8.6, 2)
    for device in (en1, en2, ebn):
        ground(device, 0)
    supply(ep1, 0)
    supply(ebp, 0)
    jumper(ep1, ep1["stripes"][1], ep2["stripes"][0])
    gates(6.6, "SRB", en1, ep1)
    gates(7.8, "PR", en2, ep2)
    gates(9.0, "ER", ebn, ebp)
    drains(en1["stripes"][1], "ER", en1)
    drains(en2["stripes"][1], "ER", en2, ep2)
    drains(ebn["stripes"][1], "ERB", ebn, ebp)

    # parking gates, capacitors at the block edge
    pdn, pup = nmos(10.0, 0.42), pmos(10.0, 0.42, 4)
    mdn, mup = nmos(11.6, 0.42, 1), pmos(15.1, 0.42, 4)
    bdn, bup = nmos(13.6, 0.42, 1.6), pmos(20.2, 0.84)
    cps, cpb = nmos(29.2, 5, 5), pmos(29.2, 5, 5)
    for device in (pdn, bdn):
        ground(device, 1)
    ground(mdn, 0)
    for device in (pup, mup, bup):
        supply(device, 1)
    for index in (0, 1):
        ground(cps, index)
        supply(cpb, index)
    gates(10.4, "KRB", pdn, pup)
    drains(pdn["stripes"][0], "PR", pdn, pup)
    gates(16.5, "KRB", mup)
    drains(mup["stripes"][0], "RMIR", mup)
    x, bar = mdn["stripes"][1], mdn["bars"][0]
    part.box(M1, x - 0.115, mdn["diff"][3] - 0.1, x + 0.115, bar[3])  # mirror diode
    part.box(M1, bar[2] - 0.1, bar[1], x + 0.115, bar[3])
    gates(centre(bar), "RMIR", mdn)
    gates(centre(bdn["bars"][0]), "RMIR", bdn)
    drains(bdn["stripes"][0], "PRB", bdn)
    gates(20.6, "KR", bup)
    drains(bup["stripes"][0], "PRB", bup)
    gates(DROP["PR"], "PR", cps)
    gates(DROP["PRB"], "PRB", cpb)

    # parking request KR = SS & GPR off & GNR off, GPR sensed first
    kbn, kbp = nmos(21.2, 0.42), pmos(21.2, 0.84)
    gn, gp = nmos(22.4, 1), pmos(22.4, 0.42, 1)
    kn1, kp1 = nmos(24.4, 0.42), pmos(24.4, 0.84)
    kn2, kp2 = nmos(25.6, 0.42), pmos(25.6, 0.84)
    kn3, kp3 = nmos(26.8, 1), pmos(26.8, 0.84)
    for device in (kbn, gn, kn1, kn3):
        ground(device, 0)
    ground(kn2, 1)
    for device in (kbp, gp, kp1):
        supply(device, 0)
    jumper(kn1, kn1["stripes"][1], kn2["stripes"][0])
    jumper(kp1, kp1["stripes"][1], kp2["stripes"][0])
    jumper(kp2, kp2["stripes"][1], kp3["stripes"][0])
    gates(21.6, "KR", kbn, kbp)
    drains(kbn["stripes"][1], "KRB", kbn, kbp)
    gates(22.8, "GPR", gn, gp)
    drains(gn["stripes"][1], "GPRB", gn)
    drains(gp["stripes"][1], "GPRB", gp)
    gates(24.8, "SSB", kn1, kp1)
    drains(kn1["stripes"][1], "KR", kn1)
    gates(26.0, "GPRB", kn2, kp2)
    gates(27.2, "GNR", kn3, kp3)
    drains(kn3["stripes"][1], "KR", kn3, kp3)

    # One implant sheet for each row, because the gaps between the devices' own would be too narrow.
    part.box(NSDM, en1["diff"][0] - 0.125, LBOT - 0.125, cps["diff"][2] + 0.125, cps["diff"][3] + 0.125)
    part.box(PSDM, ep1["diff"][0] - 0.125, cpb["diff"][1] - 0.125, cpb["diff"][2] + 0.125, LTOP + 0.125)

    # rail gates up from their drivers' met3
    gp_x, y = pin["gp"]
    vline(part, M3, gp_x, y, logic_y("GPR"), 0.3)
    via2(part, gp_x, logic_y("GPR"))
    gn_x, y = pin["gn"]
    vline(part, M3, gn_x, y, logic_y("GNR"), 0.3)
    via2(part, gn_x, logic_y("GNR"))

    inner = 5.0
    track("SRB", inner, 6.6)
    track("SSB", 0.4, 24.8)
    track("RMIR", centre(bar), mup["stripes"][0])
    track("KR", 20.6, kn3["stripes"][1])
    track("KRB", 10.4, kbn["stripes"][1])
    track("GPR", 22.8, gp_x)
    track("GPRB", gn["stripes"][1], 26.0)
    track("GNR", 27.2, gn_x)
    track("PR", 7.8, DROP["PR"])
    track("ER", en1["stripes"][1], DROP["ER"])
    track("ERB", ebn["stripes"][1], DROP["ERB"])
    track("PRB", bdn["stripes"][0], DROP["PRB"])

    # enables and parking gates down to the channel
    for net, index in (("ER", ENABLE), ("ERB", ENABLE_B), ("PR", PARK), ("PRB", PARK_B)):
        x = DROP[net]
        via2(part, x, track_y(index))
        vline(part, M3, x, track_y(index), logic_y(net), 0.3)
        via2(part, x, logic_y(net))
    x, bar = pin["park_n"]
    gate(part, bar, x, track_y(PARK))
    hline(part, track_y(PARK), x, DROP["PR"])
    x, bar = pin["park_p"]
    gate(part, bar, x, track_y(PARK_B))
    hline(part, track_y(PARK_B), x, DROP["PRB"])
    for x, bar in pin["sel"]:
        gate(part, bar, x, track_y(ENABLE))
    hline(part, track_y(ENABLE), pin["sel"][0][0], DROP["ER"])
    for x, bar in pin["selb"]:
        gate(part, bar, x, track_y(ENABLE_B))
    hline(part, track_y(ENABLE_B), pin["selb"][0][0], DROP["ERB"])

    # supply joined to the channel's rail at the edge
    stack(part, SUPPLY_X, sum(VDD_RAIL) / 2)
    stack(part, SUPPLY_X, sum(LOGIC_RAIL) / 2)
    vline(part, M3, SUPPLY_X, sum(VDD_RAIL) / 2, sum(LOGIC_RAIL) / 2, 0.3)
    return inner


# SELECT DECODE
def decode(block):
    """Static select logic above the channels: ENB, SELB, SELD, SS, SSB, SR, SRB and POLB.
    Returns the met3 drops of SSB and SRB."""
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
    ss_gate, ssb = inverter(0.0, 0.84, 0.42, D_SS, None)
    sr_enb, sr_selb, sr = nand(1.6, D_ENB, D_SELB, D_SR)
    sr_gate, srb = inverter(4.8, 0.84, 0.42, D_SR, None)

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
    hline(block, select_y(D_SS), ss, ss_gate)
    hline(block, select_y(D_SR), sr, sr_gate)
    hline(block, select_y(D_POL), pol_gate, EDGE - 0.16)
    port(block, M2, "EN", -EDGE, select_y(D_EN) - 0.16, -EDGE + 1.0, select_y(D_EN) + 0.16)
    port(block, M2, "SEL", -EDGE, select_y(D_SEL) - 0.16, -EDGE + 1.0, select_y(D_SEL) + 0.16)
    port(block, M2, "POL", EDGE - 1.0, select_y(D_POL) - 0.16, EDGE, select_y(D_POL) + 0.16)
    return ssb, srb


# BLOCK
def switches():
    block = Block("switches")
    part = Part(block, "switches_channel")
    pin = channel(part)
    half = Part(block, "switches_logic")
    inner = logic(half, pin)
    for cell in (part.cell, half.cell):
        block.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        block.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    # SUM on the axis
    block.box(M3, -0.6, 0.0, 0.6, PBOT + 8.0)
    for x, y in pin["sum"]:
        via1(block, x, y)
        via1(block, -x, y)
        hline(block, y, -x, x)
        via2(block, 0.0, y)
    port(block, M3, "SUM", -0.6, 0.0, 0.6, 1.0)

    hline(block, track_y(POLB), -pin["polb"], pin["polb"])

    ssb, srb = decode(block)

    # SSB and SRB up to the interlock. Each feeds one net of either side, so SRB crosses to the
    # sensor side on the KRB level, which is free near the axis.
    crossing = -2.5
    vline(block, M3, ssb, DBOT + 0.21, logic_y("SSB"), 0.5)
    via2(block, ssb, logic_y("SSB"))
    via2(block, ssb, logic_y("SRB"))
    hline(block, logic_y("SRB"), -inner, ssb)
    vline(block, M3, srb, DBOT + 0.21, logic_y("KRB"), 0.5)
    via2(block, srb, logic_y("SRB"))
    via2(block, srb, logic_y("KRB"))
    hline(block, logic_y("KRB"), crossing, srb)
    via2(block, crossing, logic_y("KRB"))
    vline(block, M3, crossing, logic_y("KRB"), logic_y("SSB"), 0.5)
    via2(block, crossing, logic_y("SSB"))

    # rails, taps and well
    block.box(M1, -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    tap(block, -EDGE + 0.2, 0.2, EDGE - 0.2, 0.61, "p")
    block.box(M1, -EDGE, TOP_RAIL[0], EDGE, TOP_RAIL[1])
    tap(block, -EDGE + 0.2, 60.29, EDGE - 0.2, 60.7, "p")
    block.box(M1, -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    tap(block, -EDGE + 0.2, 38.5, EDGE - 0.2, 38.91, "n")
    block.box(NWELL, -EDGE, PBOT - 1.5, EDGE, DTOP + 0.2)
    block.box(M1, -EDGE, LOGIC_RAIL[0], EDGE, LOGIC_RAIL[1])
    tap(block, -EDGE + 0.2, LOGIC_RAIL[0] + 0.2, EDGE - 0.2, LOGIC_RAIL[0] + 0.61, "n")
    block.box(NWELL, -EDGE, LOGIC_WELL, EDGE, LOGIC_RAIL[1] + 0.2)

    # A second well tap under the channel PMOS keeps every p-diffusion within 15 um of one. It
    # stays on li, under the gate stubs, and reaches VDD at both ends.
    tap(block, -EDGE + 0.2, PBOT - 1.3, EDGE - 0.2, PBOT - 0.89, "n", metal=LI)
    for x in (-32.9, 32.9):
        block.box(MCON, x - 0.085, PBOT - 1.18, x + 0.085, PBOT - 1.01)
        block.box(M1, x - 0.15, PBOT - 1.25, x + 0.15, VDD_RAIL[0])

    # ground rails joined at both edges
    for x in (-34.9, 34.9):
        for y in (0.4, 60.5):
            stack(block, x, y)
        vline(block, M3, x, 0.4, 60.5, 0.5)

    block.cell.flatten(True)
    port(block, M1, "VSS", -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    port(block, M1, "VDD", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    x0, y0, x1, y1 = pin["drive"]
    port(block, M3, "DRVR", x0, y0, x1, y1)
    port(block, M3, "DRVS", -x1, y0, -x0, y1)

    # rail and parking gates, probed by the testbench
    for name, track in (("GPR", GP), ("GNR", GN), ("PR", PARK), ("PRB", PARK_B)):
        block.label(M2, name, 12.0, track_y(track))
        block.label(M2, name.replace("R", "S"), -12.0, track_y(track))
    return block


if __name__ == "__main__":
    write(switches())
