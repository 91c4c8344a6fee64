import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STRAP_WIDTH = 0.26


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(x, y)))


def cuts(cell, layer, size, x1, y1, x2, y2, pitch):
    # centred array of square cuts inside the given box
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = round(((x1 + x2) - (nx - 1) * pitch - size) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch,
                x0 + i * pitch + size, y0 + j * pitch + size)


# DEVICES

def mos(cell, x, width, kind):
    # one finger, diffusion from y=0 up to y=width, gate contact above it
    box(cell, DIFF, x, 0, x + 0.73, width)
    box(cell, NSDM if kind == "n" else PSDM, x - 0.125, -0.125, x + 0.855, width + 0.125)
    box(cell, POLY, x + 0.29, -0.13, x + 0.44, width + 0.35)

    # gate contact
    gate = x + 0.365
    box(cell, POLY, gate - 0.165, width + 0.35, gate + 0.165, width + 0.68)
    box(cell, LICON, gate - 0.085, width + 0.43, gate + 0.085, width + 0.60)
    box(cell, NPC, gate - 0.185, width + 0.33, gate + 0.185, width + 0.70)
    box(cell, LI, gate - 0.165, width + 0.35, gate + 0.165, width + 0.68)
    box(cell, MCON, gate - 0.085, width + 0.43, gate + 0.085, width + 0.60)

    # source and drain columns
    for left, outer in ((x + 0.06, -0.08), (x + 0.50, 0.08)):
        cuts(cell, LICON, 0.17, left, 0.06, left + 0.17, width - 0.06, 0.34)
        box(cell, LI, left + min(outer, 0), -0.02, left + 0.17 + max(outer, 0), width + 0.02)
        cuts(cell, MCON, 0.17, left, 0.06, left + 0.17, width - 0.06, 0.36)
    return {"s": x + 0.145, "d": x + 0.585, "g": gate, "top": width + 0.37, "w": width}


def fingers(cell, x, y, count, width, kind, down=False, left_only=False):
    # count fingers on one diffusion, which runs from y up to y + width
    # Poly rails join the fingers above and below the diffusion, contacted at every finger and
    # strapped by a met1 ring, so each finger is gated from both ends. With down set, the source
    # and drain straps leave downwards, so the lower rail keeps li only and meets the ring at its ends.
    # With left_only set, the ring has no right side, which keeps the gate away from a guard ring there.
    length = 0.73 + (count - 1) * 0.44
    right = x + length
    box(cell, DIFF, x, y, right, y + width)
    box(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    gates = [x + 0.365 + i * 0.44 for i in range(count)]
    for gate in gates:
        box(cell, POLY, gate - 0.075, y - 0.35, gate + 0.075, y + width + 0.35)

    # gate rails
    rails = []
    for low, high in ((y + width + 0.35, y + width + 0.68), (y - 0.68, y - 0.35)):
        strapped = not (down and low < y)
        box(cell, POLY, gates[0] - 0.165, low, gates[-1] + 0.165, high)
        box(cell, NPC, gates[0] - 0.185, low - 0.02, gates[-1] + 0.185, high + 0.02)
        for gate in gates:
            box(cell, LICON, gate - 0.085, low + 0.08, gate + 0.085, high - 0.08)
        if strapped:
            box(cell, LI, gates[0] - 0.165, low, gates[-1] + 0.165, high)
            box(cell, MET1, x - 0.5, low, right + 0.5, high)
            for gate in gates:
                box(cell, MCON, gate - 0.085, low + 0.08, gate + 0.085, high - 0.08)
        else:
            box(cell, LI, x - 0.5, low, right + 0.5, high)
            for end in (x - 0.35,) if left_only else (x - 0.35, right + 0.35):
                box(cell, MCON, end - 0.085, low + 0.08, end + 0.085, high - 0.08)
                box(cell, MET1, end - 0.15, low, end + 0.15, high)
        rails.append((low + high) / 2)
    box(cell, MET1, x - 0.5, y - 0.68, x - 0.2, y + width + 0.68)
    if not left_only:
        box(cell, MET1, right + 0.2, y - 0.68, right + 0.5, y + width + 0.68)

    # source and drain columns, met1 on each
    columns = []
    for i in range(count + 1):
        left = x + 0.06 + i * 0.44
        cuts(cell, LICON, 0.17, left, y + 0.06, left + 0.17, y + width - 0.06, 0.34)
        box(cell, LI, left - (0.08 if i == 0 else 0.02), y - 0.02,
            left + 0.17 + (0.08 if i == count else 0.02), y + width + 0.02)
        cuts(cell, MCON, 0.17, left, y + 0.06, left + 0.17, y + width - 0.06, 0.36)
        box(cell, MET1, left + 0.085 - STRAP_WIDTH / 2, y, left + 0.085 + STRAP_WIDTH / 2, y + width)
        columns.append(left + 0.085)
    return {"columns": columns, "rails": rails, "left": x - 0.5, "right": right + 0.5}


def ring(cell, x1, y1, x2, y2, kind, width=0.41):
    # the box given is the ring's inner edge
    for rect in ((x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)):
        box(cell, TAP, *rect)
        box(cell, LI, *rect)
    implant = PSDM if kind == "p" else NSDM
    for rect in ((x1 - width - 0.125, y1 - width - 0.125, x2 + width + 0.125, y1 + 0.125),
                 (x1 - width - 0.125, y2 - 0.125, x2 + width + 0.125, y2 + width + 0.125),
                 (x1 - width - 0.125, y1, x1 + 0.125, y2),
                 (x2 - 0.125, y1, x2 + width + 0.125, y2)):
        box(cell, implant, *rect)
    inset = (width - 0.17) / 2
    cuts(cell, LICON, 0.17, x1 - width + inset, y1 - width + inset, x2 + width - inset, y1 - inset, 0.5)
    cuts(cell, LICON, 0.17, x1 - width + inset, y2 + inset, x2 + width - inset, y2 + width - inset, 0.5)
    cuts(cell, LICON, 0.17, x1 - width + inset, y1 + 0.3, x1 - inset, y2 - 0.3, 0.5)
    cuts(cell, LICON, 0.17, x2 + inset, y1 + 0.3, x2 + width - inset, y2 - 0.3, 0.5)
    if kind == "n":
        box(cell, NWELL, x1 - width - 0.18, y1 - width - 0.18, x2 + width + 0.18, y2 + width + 0.18)


def mim(cell, x1, y1, x2, y2, pitch):
    # met3 bottom plate around the capm box, met4 top plate through via3
    box(cell, CAPM, x1, y1, x2, y2)
    box(cell, MET3, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    box(cell, MET4, x1, y1, x2, y2)
    cuts(cell, VIA3, 0.2, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, pitch)


# WIRING

def strap(cell, x, y1, y2, track_y):
    # vertical met1 from a contact to its net's met2 track
    end = track_y - 0.16 if track_y < y1 else track_y + 0.16
    y1, y2 = (end, y2) if track_y < y1 else (y1, end)
    box(cell, VIA1, x - 0.075, track_y - 0.075, x + 0.075, track_y + 0.075)
    box(cell, MET1, x - STRAP_WIDTH / 2, y1, x + STRAP_WIDTH / 2, y2)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, MET2, x - 0.2, y - 0.15, x + 0.2, y + 0.15)


def via3(cell, x, y):
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def track(cell, y, x1, x2):
    box(cell, MET2, x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)


def line(cell, x, y1, y2, width=0.4):
    # vertical met3 line
    box(cell, MET3, x - width / 2, y1, x + width / 2, y2)


# BOOTSTRAPPED SWITCH
# Drawn as in the sampler's path A, positive side: the device row runs from the outer edge (left)
# inwards, channel A below it carries sources and drains, channel B above it the gates, and the
# boost capacitor sits above channel B. shift moves the whole switch along x.

CHANNEL_A = ["OUT", "VSS", "IN", "BB", "VDD", "Y", "G", "BT", "NOFF"]
CHANNEL_B = ["G", "Y", "VDD", "TRACKB", "TRACK"]
ROW_START = -21.23  # the main switch's two fingers end where its single finger did
WELL_GAP = 0.4  # n-well ring to diffusion
MAIN_FINGERS = 2


def bootstrap_switch(cell, shift, a_bottom):
    layout = cell.layout()
    track_a = {net: a_bottom + i * TRACK_PITCH for i, net in enumerate(CHANNEL_A)}
    row_y = track_a["NOFF"] + 1.5

    # device row, drawn at y=0 in a scratch cell and copied up onto its place above channel A
    row = layout.create_cell("bootstrap_row")
    x = ROW_START + shift
    devices = {}
    wells = []
    for group, nwell, members in (
            ("VDD", "ring", [("XMYUP", 1, "p", "Y", "TRACK", "VDD")]),
            ("BT", "strip", [("XMPASS", 4, "p", "G", "Y", "BT"), ("XMTOP", 2, "p", "BT", "G", "VDD")]),
            ("VSS", None, [("XMOFFC", 2, "n", "NOFF", "VDD", "G"), ("XMOFF", 2, "n", "VSS", "TRACKB", "NOFF"),
                           ("XMBOT", 2, "n", "BB", "TRACKB", "VSS"), ("XMYSTART", 1, "n", "Y", "TRACK", "BB"),
                           ("XMYHOLD", 1, "n", "Y", "G", "BB"), ("XMIN", 4, "n", "BB", "G", "IN"),
                           ("XMSW", 10, "n", "OUT", "G", "IN")])):
        start = x
        if nwell == "ring":
            x += 0.41 + 0.4 + WELL_GAP - 0.4
        elif nwell == "strip":
            x += 0.41 + 0.4 - 0.1
        for name, width, polarity, drain, gate, source in members:
            x += 0.4
            if name == "XMSW":
                # two 5 um fingers, IN outside and OUT between them
                main = fingers(row, x, 0.0, MAIN_FINGERS, width / MAIN_FINGERS, polarity, down=True, left_only=True)
                columns = [(drain if i % 2 else source, column) for i, column in enumerate(main["columns"])]
                pins = {"columns": columns, "g": (main["left"] + main["right"]) / 2,
                        "top": width / MAIN_FINGERS + 0.37, "w": width / MAIN_FINGERS}
                x += 0.73 + (MAIN_FINGERS - 1) * 0.44 + 0.4
            else:
                pins = mos(row, x, width, polarity)
                pins["columns"] = [(drain, pins["d"]), (source, pins["s"])]
                x += 0.73 + 0.4
            devices[name] = (pins, drain, gate, source)
        tallest = max(w for _, w, *_ in members)
        if nwell == "ring":
            x += WELL_GAP - 0.4
            wells.append((group, start + 0.41 + 0.4, x, tallest))
            x += 0.41 + 0.4 + 1.4
        elif nwell == "strip":
            # The BT well follows the boosted node, so its junction loads the boost. It is drawn as
            # tight as the rules allow, with one tap strip on its outer side in place of a ring.
            strip = (start + 0.4, 0.0, start + 0.81, tallest)
            box(row, TAP, *strip)
            box(row, LI, *strip)
            box(row, NSDM, strip[0] - 0.125, -0.125, strip[2] + 0.125, tallest + 0.125)
            cuts(row, LICON, 0.17, strip[0], 0.12, strip[2], tallest - 0.12, 0.5)
            box(row, NWELL, strip[0] - 0.18, -0.18, x - 0.4 + 0.18, tallest + 0.18)
            strip_tap = (group, (strip[0] + strip[2]) / 2)
            x += 0.2
        else:
            x += 0.2
    row_end = x
    for layer_index in layout.layer_indexes():
        cell.shapes(layer_index).insert(row.shapes(layer_index), db.DTrans(0, row_y).to_itype(layout.dbu))
    layout.delete_cell(row.cell_index())

    # guard ring and wells
    tallest = max(pins["w"] for pins, *_ in devices.values())
    ring_inner = (ROW_START + shift - 0.6, row_y - 1.6, row_end + 0.2, row_y + tallest + 0.68 + 0.5)
    ring(cell, *ring_inner, "p")
    tap_points = {"VSS": (ring_inner[0] - 0.205 + 0.3, ring_inner[1] - 0.205)}
    for group, left, right, height in wells:
        ring(cell, left, row_y - 0.45, right, row_y + height + 0.68 + 0.45, "n")
        tap_points[group] = (left - 0.205 + 0.3, row_y - 0.45 - 0.205)
    tap_points[strip_tap[0]] = (strip_tap[1], row_y + 0.3)

    b_bottom = ring_inner[3] + 0.41 + 0.8
    track_b = {net: b_bottom + i * TRACK_PITCH for i, net in enumerate(CHANNEL_B)}

    # straps to the channels
    spans = {}
    for name, (pins, drain, gate, source) in devices.items():
        for net, px in pins["columns"]:
            strap(cell, px, row_y + 0.0, row_y + pins["w"], track_a[net])
            spans.setdefault(("A", net), []).append(px)
        if name == "XMTOP":
            continue
        strap(cell, pins["g"], row_y + pins["top"], row_y + pins["top"] + 0.3, track_b[gate])
        spans.setdefault(("B", gate), []).append(pins["g"])

    # XMTOP's gate joins XMPASS's drain in met1 above XMTOP's source, so channel B's G track need not
    # reach back into the BT well.
    top_pins, passing = devices["XMTOP"][0], devices["XMPASS"][0]
    box(cell, MET1, passing["d"] - STRAP_WIDTH / 2, row_y + top_pins["w"] + 0.35,
        top_pins["g"] + 0.165, row_y + top_pins["w"] + 0.68)
    for net, (px, py) in tap_points.items():
        box(cell, MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
        strap(cell, px, py - 0.1, py + 0.145, track_a[net])
        spans.setdefault(("A", net), []).append(px)

    # channel crossings on met3
    for net, cx in (("G", -5.0), ("Y", -4.2), ("VDD", -3.4)):
        cx += shift
        via2(cell, cx, track_a[net])
        via2(cell, cx, track_b[net])
        box(cell, MET3, cx - 0.2, track_a[net], cx + 0.2, track_b[net])
        spans[("A", net)].append(cx)
        spans[("B", net)].append(cx)

    # boost capacitor above channel B
    # It sits over the BT well, so BT climbs straight from the well's own taps to the top plate and
    # its channel A track stays within the well.
    boost_bottom = track_b["TRACK"] + 2.0
    mim(cell, -17.0 + shift, boost_bottom, -10.0 + shift, boost_bottom + 7.0, pitch=0.8)

    bb_x = -10.3 + shift
    via2(cell, bb_x, track_a["BB"])
    box(cell, MET3, bb_x - 0.2, track_a["BB"], bb_x + 0.2, boost_bottom)
    spans[("A", "BB")].append(bb_x)

    bt_x = -14.4 + shift
    via2(cell, bt_x, track_a["BT"])
    box(cell, VIA3, bt_x - 0.1, track_a["BT"] - 0.1, bt_x + 0.1, track_a["BT"] + 0.1)
    box(cell, MET3, bt_x - 0.25, track_a["BT"] - 0.25, bt_x + 0.25, track_a["BT"] + 0.25)
    box(cell, MET4, bt_x - 0.25, track_a["BT"] - 0.25, bt_x + 0.25, boost_bottom + 1.0)
    spans[("A", "BT")].append(bt_x)
    return {"A": track_a, "B": track_b, "spans": spans, "top": boost_bottom + 7.0}


def bootstrap_tracks(cell, switch, ends):
    # one met2 track for each net over the span of its taps; ends gives a track its own right end
    for (channel, net), xs in switch["spans"].items():
        right = ends.get((channel, net), max(xs) + 0.3)
        track(cell, switch[channel][net], min(xs) - 0.3, right)
