import sys

import klayout.db as db

from devices import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, TAP,
                     bootstrap_switch, bootstrap_tracks, box, cuts, fingers, label, line, mos, ring, strap, track,
                     via1, via2, via3)

# The cell shares the sampler's origin and orientation: placed at offset (0, 0) beside the sampler,
# path A's column sits left of the sampler's outer lines (x < -29.2) and path B's right of them.
# Each top plate then reaches its TAP pin by a met4 stub from x = -23.3 to -29.2 at y = 12.3, and
# each input plate its IAP pin by a met2 stub at y = 24.6 from x = -29.2 to a via2 at -23.0 on the
# plate's met3. The bar that joins both columns runs under the sampler, below y = -52.

layout = db.Layout()
layout.dbu = 0.001

FINGERS = 4  # of 3 um, gated from both ends
FINGER_WIDTH = 3.0
INNER_EDGE = -29.2

# vertical met3 lines of path A, inner to outer
# VCMI runs between VIN and VIP, and a VSS shield on the far side of each, so that the OTA inputs see
# equal wiring and no output or phase line beside them.
# HAB reaches only the equaliser under the bar, since S3 takes its phases from the delay chain. Its
# line runs down there and keeps its label where the floorplan expects the pin.
LINE_X = {"SHIELD": -54.9, "VIN": -55.7, "VCMI": -56.5, "VIP": -57.3, "VSS": -58.1, "OUTP": -58.9,
          "OUTN": -59.7, "VDD": -60.5, "HAB": -61.3, "HA": -62.1, "PAE": -62.9, "HADB": -63.7, "HAD": -64.5}

# QUADRANT: PATH A, POSITIVE SIDE
quadrant = layout.create_cell("flip_quadrant")

# S4 and S2 side by side at the top plate's height, sharing the TAP track
bottom = 10.8
s2_x = INNER_EDGE - 0.41 - 0.6 - 2.55
s4_x = s2_x - 3.4
s4 = fingers(quadrant, s4_x, bottom, FINGERS, FINGER_WIDTH, "n")
s2 = fingers(quadrant, s2_x, bottom, FINGERS, FINGER_WIDTH, "n")
source_y = {"S4": bottom + 0.6, "TAP": bottom + 1.5, "S2": bottom + 2.4}
ring_inner = (s4["left"] - 0.6, bottom - 1.28, s2["right"] + 0.6, bottom + FINGER_WIDTH + 1.28)
ring(quadrant, *ring_inner, "p")

for i, column in enumerate(s4["columns"]):
    strap(quadrant, column, bottom + FINGER_WIDTH, bottom + FINGER_WIDTH, source_y["TAP" if i % 2 else "S4"])
for i, column in enumerate(s2["columns"]):
    strap(quadrant, column, bottom + FINGER_WIDTH, bottom + FINGER_WIDTH, source_y["TAP" if i % 2 else "S2"])

# top plate to the met4 pin at the inner edge
tap_y = source_y["TAP"]
track(quadrant, tap_y, s4["columns"][1] - 0.3, INNER_EDGE - 0.8)
via2(quadrant, INNER_EDGE - 1.1, tap_y)
via3(quadrant, INNER_EDGE - 0.45, tap_y)
box(quadrant, MET3, INNER_EDGE - 1.3, tap_y - 0.2, INNER_EDGE - 0.45, tap_y + 0.2)
box(quadrant, MET4, INNER_EDGE - 0.7, tap_y - 0.5, INNER_EDGE, tap_y + 0.5)

# sources: S2 to VCMI here, S4 to VIN or VIP in the top cell
track(quadrant, source_y["S2"], LINE_X["VCMI"] - 0.3, s2["columns"][-1] + 0.3)
via2(quadrant, LINE_X["VCMI"], source_y["S2"])
track(quadrant, source_y["S4"], LINE_X["VIN"] - 0.3, s4["columns"][-1] + 0.3)

# gates: S2 from its upper rail to PAE, S4 from its lower rail to HA
gate_y = {"S2": s2["rails"][0], "S4": s4["rails"][1]}
for name, device, net in (("S2", s2, "PAE"), ("S4", s4, "HA")):
    via1(quadrant, device["left"] + 0.15, gate_y[name])
    track(quadrant, gate_y[name], LINE_X[net] - 0.3, device["left"] + 0.3)
    via2(quadrant, LINE_X[net], gate_y[name])

# guard ring to VSS
tie_y = ring_inner[1] - 0.205
tie_x = ring_inner[0] + 0.3
box(quadrant, MCON, tie_x - 0.085, tie_y - 0.085, tie_x + 0.085, tie_y + 0.085)
via1(quadrant, tie_x, tie_y)
track(quadrant, tie_y, LINE_X["VSS"] - 0.3, tie_x + 0.2)
via2(quadrant, LINE_X["VSS"], tie_y)
via2(quadrant, LINE_X["SHIELD"], tie_y)

# S3, the sampler's bootstrapped switch moved out to the inner edge, its OUT track level with the
# input plate stub
switch = bootstrap_switch(quadrant, INNER_EDGE + 0.75, 24.6)
spans = switch["spans"]
spans[("A", "OUT")].append(INNER_EDGE - 0.3)
spans[("A", "IN")].append(LINE_X["OUTP"])
for channel, net, line_net in (("A", "VSS", "VSS"), ("A", "VDD", "VDD"), ("B", "TRACKB", "HADB"),
                               ("B", "TRACK", "HAD")):
    via2(quadrant, LINE_X[line_net], switch[channel][net])
    spans[(channel, net)].append(LINE_X[line_net])
bootstrap_tracks(quadrant, switch, {})

# TOP CELL
top = layout.create_cell("flip_switches")
for trans in (db.DTrans.R0, db.DTrans.M90, db.DTrans.M0, db.DTrans.R180):
    top.insert(db.DCellInstArray(quadrant.cell_index(), db.DTrans(trans)))

# sides: S4 and S3 of the positive side reach VIN and OUTP, the negative side's go one line further
# out to VIP and OUTN
in_y = switch["A"]["IN"]
for sx in (1, -1):
    via2(top, sx * LINE_X["VIN"], source_y["S4"])
    via2(top, sx * LINE_X["OUTP"], in_y)
    for y, inner, outer in ((source_y["S4"], "VIN", "VIP"), (in_y, "OUTP", "OUTN")):
        track(top, -y, sx * (LINE_X[outer] - 0.3), sx * (LINE_X[inner] - 0.3))
        via2(top, sx * LINE_X[outer], -y)

# BAR UNDER THE SAMPLER
# The shared lines turn onto met2 below the sampler and meet path B's at the centre line. VIN and
# VIP run as far up as VIN needs, and OUTN as far up as OUTP, so both sides carry equal wiring.
BAR_Y = {"VDD": -52.4, "OUTN": -53.2, "OUTP": -54.0, "VSS": -54.8, "VIP": -55.6, "VCMI": -56.4,
         "VIN": -57.2, "SHIELD": -58.0}
line_top = {"SHIELD": tie_y, "VIN": source_y["S4"], "VCMI": source_y["S2"], "VIP": source_y["S4"],
            "VSS": switch["A"]["VSS"], "OUTP": in_y, "OUTN": in_y, "VDD": switch["A"]["VDD"]}
for net, bar_y in BAR_Y.items():
    track(top, bar_y, LINE_X[net] - 0.3, -LINE_X[net] + 0.3)
    for sx in (1, -1):
        via2(top, sx * LINE_X[net], bar_y)
        line(top, sx * LINE_X[net], bar_y - 0.2, line_top[net] + 0.2)

# phase lines, fed at y = 0 so both sides are reached over equal lengths
phase_top = {"PAE": gate_y["S2"], "HA": gate_y["S4"], "HAD": switch["B"]["TRACK"], "HADB": switch["B"]["TRACKB"]}
for net, y in phase_top.items():
    for sx in (1, -1):
        line(top, sx * LINE_X[net], -y - 0.2, y + 0.2)

# S3 PHASE DELAY
# Four inverters in a row outside the phase lines, NMOS below y = 0 and PMOS above, HA into the
# outermost one. HADB and HAD are tapped from their drain straps at equal heights above and below
# y = 0, so each line reaches the two S3 of its path over equal lengths.
chain = layout.create_cell("delay_chain")
CHAIN_X = [-71.4, -69.8, -68.2, -66.6]  # HA in at the first, HAD out of the last
NMOS_Y = (-1.6, -0.6)
PMOS_Y = (0.6, 2.6)
VSS_TAP_Y = (-2.41, -2.0)
VDD_TAP_Y = (3.0, 3.41)
TAP_Y = {"HADB": 0.6, "HAD": 1.2}

for x in CHAIN_X:
    for y1, y2 in (NMOS_Y, PMOS_Y):
        box(chain, DIFF, x, y1, x + 0.73, y2)
        for left, outer in ((x + 0.06, -0.08), (x + 0.50, 0.08)):
            cuts(chain, LICON, 0.17, left, y1 + 0.06, left + 0.17, y2 - 0.06, 0.34)
            box(chain, LI, left + min(outer, 0), y1 - 0.02, left + 0.17 + max(outer, 0), y2 + 0.02)
            cuts(chain, MCON, 0.17, left, y1 + 0.06, left + 0.17, y2 - 0.06, 0.36)
    box(chain, POLY, x + 0.29, NMOS_Y[0] - 0.13, x + 0.44, PMOS_Y[1] + 0.13)

    # gate contact left of the diffusion
    gate = x - 0.35
    box(chain, POLY, gate, -0.075, x + 0.29, 0.075)
    box(chain, POLY, gate - 0.165, -0.165, gate + 0.165, 0.165)
    box(chain, NPC, gate - 0.185, -0.185, gate + 0.185, 0.185)
    for layer in (LICON, MCON):
        box(chain, layer, gate - 0.085, -0.085, gate + 0.085, 0.085)
    for layer in (LI, MET1):
        box(chain, layer, gate - 0.165, -0.165, gate + 0.165, 0.165)

    # sources to the tap strips, drains joined across y = 0
    box(chain, MET1, x + 0.015, VSS_TAP_Y[0], x + 0.275, NMOS_Y[1])
    box(chain, MET1, x + 0.015, PMOS_Y[0], x + 0.275, VDD_TAP_Y[1])
    box(chain, MET1, x + 0.455, NMOS_Y[0], x + 0.715, PMOS_Y[1])

# each output to the next gate
for x, following in zip(CHAIN_X, CHAIN_X[1:]):
    box(chain, MET1, x + 0.455, -0.165, following - 0.35, 0.165)

# implants, well and tap strips
left, right = CHAIN_X[0] - 0.6, CHAIN_X[-1] + 1.03
box(chain, NSDM, CHAIN_X[0] - 0.125, NMOS_Y[0] - 0.125, CHAIN_X[-1] + 0.855, NMOS_Y[1] + 0.125)
box(chain, PSDM, CHAIN_X[0] - 0.125, PMOS_Y[0] - 0.125, CHAIN_X[-1] + 0.855, PMOS_Y[1] + 0.125)
box(chain, NWELL, left - 0.3, PMOS_Y[0] - 0.3, right + 0.3, VDD_TAP_Y[1] + 0.3)
for (y1, y2), implant in ((VSS_TAP_Y, PSDM), (VDD_TAP_Y, NSDM)):
    box(chain, TAP, left, y1, right, y2)
    box(chain, implant, left - 0.125, y1 - 0.125, right + 0.125, y2 + 0.125)
    box(chain, LI, left, y1, right, y2)
    cuts(chain, LICON, 0.17, left, y1 + 0.12, right, y2 - 0.12, 0.5)
    cuts(chain, MCON, 0.17, left, y1 + 0.12, right, y2 - 0.12, 0.5)
    box(chain, MET1, left, y1, right, y2)

# taps onto the lines
supply_x = right - 0.25
for net, y in (("VSS", sum(VSS_TAP_Y) / 2), ("VDD", sum(VDD_TAP_Y) / 2)):
    via1(chain, supply_x, y)
    track(chain, y, supply_x - 0.3, LINE_X[net] + 0.3)
    via2(chain, LINE_X[net], y)
via1(chain, CHAIN_X[0] - 0.35, 0.0)
track(chain, 0.0, CHAIN_X[0] - 0.65, LINE_X["HA"] + 0.3)
via2(chain, LINE_X["HA"], 0.0)
for net, x in (("HADB", CHAIN_X[2]), ("HAD", CHAIN_X[3])):
    for y in (TAP_Y[net], -TAP_Y[net]):
        via1(chain, x + 0.585, y)
        track(chain, y, x + 0.285, LINE_X[net] + 0.3)
        via2(chain, LINE_X[net], y)

for trans in (db.DTrans.R0, db.DTrans.M90):
    top.insert(db.DCellInstArray(chain.cell_index(), db.DTrans(trans)))

# S6, OTA INPUTS TO VCMI DURING RESET
# One device each side of the centre line, gate contact down, drains up to VIP and VIN.
reset = layout.create_cell("reset_switch")
reset_x = -2.3
pins = mos(reset, reset_x, 1.0, "n")
ring(reset, reset_x - 0.6, -0.6, reset_x + 1.33, pins["top"] + 0.81, "p")

reset_y = -60.0
for sx, drain in ((1, "VIP"), (-1, "VIN")):
    trans = db.DTrans(db.DTrans.M0 if sx == 1 else db.DTrans.R180, db.DVector(0, reset_y))
    top.insert(db.DCellInstArray(reset.cell_index(), trans))
    strap(top, sx * pins["d"], reset_y - 1.0, reset_y, BAR_Y[drain])
    strap(top, sx * pins["s"], reset_y - 1.0, reset_y, BAR_Y["VCMI"])
    reset_tie_x = sx * (reset_x - 0.6 - 0.205)
    box(top, MCON, reset_tie_x - 0.085, reset_y + 0.395, reset_tie_x + 0.085, reset_y + 0.565)
    strap(top, reset_tie_x, reset_y + 0.3, reset_y + 0.565, BAR_Y["VSS"])
rs_y = reset_y - pins["top"] - 2.1
track(top, rs_y, reset_x + 0.065, -reset_x - 0.065)
for sx in (1, -1):
    strap(top, sx * pins["g"], reset_y - pins["top"] - 0.3, reset_y - pins["top"], rs_y)

# EQUALISER, OTA INPUTS SHORTED BETWEEN THE HOLDS
# One series pair each side of the centre line, under the reset switches. The mirror swaps HAB and
# HBB, which crosses the two pairs as in the schematic.
equaliser = layout.create_cell("equaliser")
EQUALISER_X = -6.2  # outer device, clear of the reset switch ring
inner_x = EQUALISER_X + 0.73 + 0.6
outer = mos(equaliser, EQUALISER_X, 1.0, "n")
inner = mos(equaliser, inner_x, 1.0, "n")
box(equaliser, MET1, outer["d"] - 0.13, 0.0, inner["s"] + 0.13, 1.0)
box(equaliser, NSDM, EQUALISER_X - 0.125, -0.125, inner_x + 0.855, 1.125)
ring(equaliser, EQUALISER_X - 0.6, -0.6, inner_x + 1.33, outer["top"] + 0.81, "p")

equaliser_y = -65.4
PHASE_Y = {"HAB": -68.2, "HBB": -68.8}
for sx, outer_gate, inner_gate in ((1, "HAB", "HBB"), (-1, "HBB", "HAB")):
    trans = db.DTrans(db.DTrans.M0 if sx == 1 else db.DTrans.R180, db.DVector(0, equaliser_y))
    top.insert(db.DCellInstArray(equaliser.cell_index(), trans))
    strap(top, sx * outer["s"], equaliser_y - 1.0, equaliser_y, BAR_Y["VIP"])
    strap(top, sx * inner["d"], equaliser_y - 1.0, equaliser_y, BAR_Y["VIN"])
    gate_top = equaliser_y - outer["top"]
    strap(top, sx * outer["g"], gate_top - 0.3, gate_top, PHASE_Y[outer_gate])
    strap(top, sx * inner["g"], gate_top - 0.3, gate_top, PHASE_Y[inner_gate])
    equaliser_tie_x = sx * (EQUALISER_X - 0.6 - 0.205)
    box(top, MCON, equaliser_tie_x - 0.085, equaliser_y + 0.395, equaliser_tie_x + 0.085, equaliser_y + 0.565)
    strap(top, equaliser_tie_x, equaliser_y + 0.3, equaliser_y + 0.565, BAR_Y["VSS"])

# phase tracks from the outer lines, HAB on path A's side and HBB on path B's
for net, sx in (("HAB", 1), ("HBB", -1)):
    y = PHASE_Y[net]
    far_gate = -sx * inner["g"]
    track(top, y, sx * (LINE_X["HAB"] - 0.3), far_gate + sx * 0.3)
    via2(top, sx * LINE_X["HAB"], y)
    line(top, sx * LINE_X["HAB"], y - 0.2, gate_y["S4"] + 0.2)

# PORT LABELS
labels = [("RS", MET2, 0.0, rs_y)]
labels += [(net, MET2, 0.0, y) for net, y in BAR_Y.items() if net != "SHIELD"]
for path, sx in (("A", 1), ("B", -1)):
    labels += [("P" + path + "E", MET3, sx * LINE_X["PAE"], 0.0),
               ("H" + path, MET3, sx * LINE_X["HA"], 0.0),
               ("H" + path + "B", MET3, sx * LINE_X["HAB"], 0.0)]
    for side, sy in (("P", 1), ("N", -1)):
        labels += [("T" + path + side, MET4, sx * (INNER_EDGE - 0.35), sy * tap_y),
                   ("I" + path + side, MET2, sx * (INNER_EDGE - 0.15), sy * switch["A"]["OUT"])]
for name, layer, x, y in labels:
    label(top, layer, name, x, y)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/flip_switches.gds")
