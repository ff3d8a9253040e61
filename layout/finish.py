import sys
import klayout.db as db
import klayout.lay as lay

# EXTBLOCK
# Magic leaves the rppd's EXTBlock out of its GDS: cover each resistor body
# and its heads by 0.18 um, merging across the gaps between fingers.
gds_files, png = sys.argv[1:-1], sys.argv[-1]
for path in gds_files:
    layout = db.Layout()
    layout.read(path)
    poly, polyres, extblock = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        body += db.Region(cell.shapes(poly)).interacting(body)
        cell.shapes(extblock).insert(body.merged().sized(335).sized(-155))
    layout.write(path)

# PICTURE
# The cells side by side, 10 um apart, in one view.
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
sheet = view.cellview(index).layout()
top = sheet.create_cell("uvc_core")
x = 0
for path in gds_files:
    part = db.Layout()
    part.read(path)
    cell = sheet.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(10 / sheet.dbu)
view.select_cell(top.cell_index(), index)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 700)
