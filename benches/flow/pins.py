import klayout.db as db

WIRING_LAYERS = [67, 68, 69, 70, 71, 72]  # li1, met1 to met5
PIN = 16
DRAWING = 20

# source and target come from klayout -rd
layout = db.Layout()
layout.read(source)
moved = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.layer not in WIRING_LAYERS or info.datatype != PIN:
        continue
    drawing = layout.layer(info.layer, DRAWING)
    for cell in layout.each_cell():
        shapes = cell.shapes(index)
        moved += shapes.size()
        cell.shapes(drawing).insert(shapes)
        shapes.clear()
layout.write(target)
print(f"pin shapes moved: {moved}")
