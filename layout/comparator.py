from rules import (
    DIFF, LI, LICON, LVTN, M1, M2, M3, NPC, NSDM, NWELL, POLY, PSDM, SD, VIA1, VIA2, Block,
    diff_contacts, drop, mos, port, snap, tap, write
)


ROW_GAP = 0.8  # diffusion to diffusion along a row
TAP_SIZE = (0.5, 0.8)
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
TRACK_START = 0.9  # first track from a row's edge
TRACK_END = 0.9  # last track to the next row's edge, clear of its gate bars

# The VL pair row is packed tighter than the others, with its wells at their least spacing,
# because each um that it grows lengthens the VO and VCM tracks under it, at about 0.1 fF of
# coupling between them an um.
ISLAND_GAP = 0.75  # 0.39 um between the units' LVTN, against the 0.38 um rule
WELL_BREAK = 1.32  # added to ISLAND_GAP between well islands for the 1.27 um well spacing

# pair units from the left, the same order in the high tail row under them
HIGH_ORDER = "EFDCDCBACD" + "DCABCDCDFE"
HIGH_UNITS = {"A": "XNH1", "B": "XNH2", "C": "XNH3", "D": "XNH4", "E": "XNC1", "F": "XNC2"}
HIGH_TAILS = {"A": "XNH5", "B": "XNH5", "C": "XNH6", "D": "XNH6", "E": "XNC3", "F": "XNC3"}

# Seven SUM units a side cannot share one centre on a single pitch. The seventh pair stands at
# the middle, which leaves the centres of C and D 0.24 um apart.
LOW_ORDER = "EFDCDCBACDC" + "DDCABCDCDFE"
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


high_pairs = units(HIGH_ORDER, HIGH_UNITS)
high_tails = units(HIGH_ORDER, HIGH_TAILS)
low_pairs = units(LOW_ORDER, LOW_UNITS)
low_tails = (["XPC3a", "XPC3b"] + ["XPL6" + s for s in "abcdefg"] + ["XPL5a", "XPL5b", "tap", "XPL5c", "XPL5d"]
             + ["XPL6" + s for s in "hijklmn"] + ["XPC3c", "XPC3d"])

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
     + ["|", "tap"] + low_pairs[6:8] + ["|", "tap"] + low_pairs[8:14] + ["tap", "|", "tap"] + low_pairs[14:16]
     + ["|", "tap"] + low_pairs[16:20] + ["|"] + low_pairs[20:] + ["tap"]),
    ("pfet", "VDD", "top", set(), ["tap"] + low_tails + ["tap"]),
    ("pfet", "VDD", "bottom", {"bias_p"}, ["tap"] + ["XPB0" + s for s in "abcd"] + ["XPB1", "tap"]),
]
# The high rows keep their drains clear of the high_a and high_b columns, and the VL pair row
# ends with the logic rows. The tail row stops short of them so that its drain stubs stand clear
# of the VO islands' tap stubs, which cross the tails channel to VDD.
ROW_SHIFT = [0.9, 0.9, 0.9, 0.0, 0.0, 30.37, 27.38, 71.2]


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
        gap = ROW_GAP if body else ISLAND_GAP
        start = x
        island = set()
        taps = []
        for position, name in enumerate(names + ["|"]):
            # well islands, each tap taking its island's body
            if name == "|":
                if kind == "pfet" and x > start:
                    block.box(NWELL, start - 0.4, y - 0.4, x - gap + 0.4, top + 0.4)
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
                x += TAP_SIZE[0] + gap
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
            x = device["diff"][2] + gap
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


if __name__ == "__main__":
    write(comparator())
