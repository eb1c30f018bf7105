# Drawn replica column plot

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/replica_column.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/replica_column.png"
height_px = 800

# List layers bottom to top with their colour and dither pattern
layers = [
    ("nwell", 64, 20, 0xb0b0b0, 2),
    ("diff", 65, 20, 0x20a020, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("li1", 67, 20, 0x8040c0, 5),
    ("met1", 68, 20, 0x2060f0, 9),
    ("met2", 69, 20, 0xe08000, 10),
    ("met3", 70, 20, 0x00a0a0, 11),
    ("capm", 89, 44, 0xe000e0, 12),
    ("met4", 71, 20, 0x806000, 13),
]
legend_layer = (1000, 0)

# Read the column
layout = db.Layout()
layout.read(source)
column = layout.top_cell()
box = column.dbbox()
print(f"read {source}: {column.name}, {box.width():.2f} x {box.height():.2f} um")

# Put the column and a legend side by side in one plot cell
plot = layout.create_cell("column_plot")
plot.insert(db.DCellInstArray(column.cell_index(), db.DTrans()))
row = box.height() / 16
swatch = 0.6 * row
left = box.right + 2.0
text = db.TextGenerator.default_generator()
text_index = layout.layer(*legend_layer)
for number, (name, layer, datatype, _, _) in enumerate(reversed(layers)):
    top = box.top - number * row
    index = layout.layer(layer, datatype)
    plot.shapes(index).insert(db.DBox(left, top - swatch, left + swatch, top))
    label = text.text(name, layout.dbu, swatch / text.dheight())
    label.move(db.Vector(int((left + 1.5 * swatch) / layout.dbu), int((top - swatch) / layout.dbu)))
    plot.shapes(text_index).insert(label)

# Set up the view with one styled entry for each layer
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.active_cellview().cell = plot
view.clear_layers()
for name, layer, datatype, colour, pattern in layers + [("legend", *legend_layer, 0x000000, 0)]:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# Render the plot to scale
frame = plot.dbbox().enlarged(1.0, 1.0)
width_px = round(height_px * frame.width() / frame.height())
view.save_image_with_options(target, width_px, height_px, 1, 2, 0, frame, False)
print(f"wrote {target}, {width_px} x {height_px} pixels")
