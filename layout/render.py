# Traga layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/traga_array.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/traga_array_layout.png"

notes = (200, 0)

# turn the column on its side, the first cell or signal on the left
layout = db.Layout()
layout.read(source)
column = layout.top_cell()
page_path = os.path.join(os.path.dirname(source), f"{column.name}_page.gds")
turn = db.DTrans.R270 if column.name == "traga_driver" else db.DTrans.R90
page = layout.create_cell("page")
page.insert(db.DCellInstArray(column.cell_index(), db.DTrans(turn, 0, 0)))
box = page.dbbox()

# name the ends of the stack and the buses
text = db.TextGenerator.default_generator()
note_layer = layout.layer(*notes)


def note(words, x, y, size):
    shapes = text.text(words, layout.dbu, size / text.dheight())
    shapes.move(db.Vector(int(x / layout.dbu), int(y / layout.dbu)))
    page.shapes(note_layer).insert(shapes)


if column.name == "traga_driver":
    note("sel0", box.left, box.top + 4, 10)
    note("mute", box.left + 16 * 26.45, box.top + 4, 10)
    note("shifters", box.left - 70, box.top - 30, 8)
    note("switches", box.left - 70, box.bottom + 40, 8)
    note("and decaps", box.left - 70, box.bottom + 28, 8)
else:
    note("cell 0", box.left, box.top + 4, 12)
    note("cell 14", box.right - 75, box.top + 4, 12)
    for name, y in (("gn", 13.0), ("outn", 4.5), ("outp", -4.5), ("gp", -13.0)):
        note(name, box.left - 40, y - 3, 6)
layout.write(page_path)

# draw the chosen layers, the buses last
view = lay.LayoutView()
view.load_layout(page_path, False)
view.active_cellview().cell_name = "page"
for (layer, datatype), colour, pattern in (
    ((1, 0), 0x2e8b57, 0),
    ((30, 0), 0x4f81bd, 0),
    ((50, 0), 0xc0504d, 0),
    ((67, 0), 0xf0a030, 0),
    ((36, 0), 0x8064a2, 0),
    (notes, 0x000000, 0),
):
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
view.save_image(target, 1600, 360)
print(f"wrote {target}")
