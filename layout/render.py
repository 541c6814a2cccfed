# Traga layout pictures

import os
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/traga_array.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/traga_array_layout.png"
page_path = os.path.splitext(source)[0] + "_page.gds"

notes = (200, 0)
layers = [(1, 0), (30, 0), (50, 0), (67, 0)]
size = (1600, 360)

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
text = db.TextGenerator.default_generator()
note_layer = layout.layer(*notes)
page = layout.create_cell("page")


def note(words, x, y, size):
    shapes = text.text(words, layout.dbu, size / text.dheight())
    shapes.move(db.Vector(int(x / layout.dbu), int(y / layout.dbu)))
    page.shapes(note_layer).insert(shapes)


if top.name == "traga_array":
    # turn the column on its side, cell 0 on the left, and name the ends
    # of the stack and the buses
    page.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DTrans.R90, 0, 0)))
    box = page.dbbox()
    note("cell 0", box.left, box.top + 4, 12)
    note("cell 14", box.right - 75, box.top + 4, 12)
    for name, y in (("gn", 13.0), ("outn", 4.5), ("outp", -4.5), ("gp", -13.0)):
        note(name, box.left - 40, y - 3, 6)
else:
    # any other block upright, with poly, the MIM plates and TopMetal1 too
    page.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))
    box = page.dbbox()
    layers = [(1, 0), (5, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)]
    size = (int(800 * box.width() / box.height()), 800)
layout.write(page_path)

# draw the chosen layers, the buses last
view = lay.LayoutView()
view.load_layout(page_path, False)
view.active_cellview().cell_name = "page"
colours = {(1, 0): 0x2e8b57, (5, 0): 0xb22222, (30, 0): 0x4f81bd, (50, 0): 0xc0504d,
           (67, 0): 0xf0a030, (36, 0): 0x8064a2, (126, 0): 0x9bbb59, notes: 0x000000}
for (layer, datatype) in layers + [notes]:
    colour = colours[(layer, datatype)]
    pattern = 0
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(target, *size)
print(f"wrote {target}")
