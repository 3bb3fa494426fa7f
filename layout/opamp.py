from rules import (
    LVTN, M1, M2, M3, M4, NSDM, NWELL, Block, drop, mim, mos, port, resistor, ring, strap, tap,
    via, wire, write
)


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


if __name__ == "__main__":
    write(opamp())
