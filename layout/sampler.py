import sys

import klayout.db as db

from devices import LABEL, MET2, MET3, MET4, bootstrap_switch, bootstrap_tracks, box, mim, via2

layout = db.Layout()
layout.dbu = 0.001

# BOOTSTRAPPED SWITCH AND ITS SAMPLING CAPACITOR
# Drawn for path A, positive side, in the top-left quadrant with the centre lines at x=0 and y=0.

quadrant = layout.create_cell("sampler_quadrant")

CS_CAPM = (-23.3, 1.3, -1.3, 23.3)

switch = bootstrap_switch(quadrant, 0.0, 26.0)
track_a, track_b, spans = switch["A"], switch["B"], switch["spans"]
mim(quadrant, *CS_CAPM, pitch=1.0)

# output onto the sampling capacitor's bottom plate
out_x = -2.5
via2(quadrant, out_x, track_a["OUT"])
box(quadrant, MET3, out_x - 0.3, CS_CAPM[3], out_x + 0.3, track_a["OUT"] + 0.2)
spans[("A", "OUT")].append(out_x)

# LINES AT THE OUTER EDGE
# Supplies run next to the capacitors, the phase lines outside them.
LINE_X = {"VSS": -25.8, "VDD": -26.6, "TRACKB": -27.4, "TRACK": -28.2}
for net, lx in LINE_X.items():
    channel = "B" if net.startswith("TRACK") else "A"
    via2(quadrant, lx, switch[channel][net])
    spans[(channel, net)].append(lx)

# input and supply tracks run on to the centre line, where path B's copy joins them
bootstrap_tracks(quadrant, switch, {("A", "IN"): 0.0, ("A", "VDD"): 0.0, ("A", "VSS"): 0.0})

# TOP CELL
top = layout.create_cell("sampler")
for trans in (db.DTrans.R0, db.DTrans.M90, db.DTrans.M0, db.DTrans.R180):
    top.insert(db.DCellInstArray(quadrant.cell_index(), db.DTrans(trans)))

for net, lx in LINE_X.items():
    y = (track_b if net.startswith("TRACK") else track_a)[net]
    for cx in (lx, -lx):
        box(top, MET3, cx - 0.2, -y, cx + 0.2, y)

# PORT LABELS
labels = [
    ("INP", MET2, 0.0, track_a["IN"]), ("INN", MET2, 0.0, -track_a["IN"]),
    ("VDD", MET3, LINE_X["VDD"], 12.0), ("VSS", MET3, LINE_X["VSS"], -12.0),
    ("PA", MET3, LINE_X["TRACK"], 0.0), ("PAB", MET3, LINE_X["TRACKB"], 0.0),
    ("PB", MET3, -LINE_X["TRACK"], 0.0), ("PBB", MET3, -LINE_X["TRACKB"], 0.0),
]
plate_x = (CS_CAPM[0] + CS_CAPM[2]) / 2
plate_y = (CS_CAPM[1] + CS_CAPM[3]) / 2
out_y = (CS_CAPM[3] + track_a["OUT"]) / 2
for name, sx, sy in (("AP", -1, 1), ("BP", 1, 1), ("AN", -1, -1), ("BN", 1, -1)):
    labels.append(("T" + name, MET4, sx * -plate_x, sy * plate_y))
    labels.append(("I" + name, MET3, sx * -out_x, sy * out_y))
for name, layer, lx, ly in labels:
    top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(lx, ly)))

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sampler.gds")
