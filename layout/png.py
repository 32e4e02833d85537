import os
import pya

# Generates doc/core_layout.png from build/gds/ (make layout-png). The PNG is committed,
# the GDS is not.

CELLS = ["gain_cell", "ofc_pair", "buffer", "comparator"]
SPACING = 10000
WIDTH = 900

layout = pya.Layout()
for name in CELLS:
    layout.read(f"build/gds/{name}.gds")
core = layout.create_cell("core")
x = 0
for name in CELLS:
    cell = layout.cell(name)
    box = cell.bbox()
    core.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(x - box.left, -box.bottom))))
    x += box.width() + SPACING

view = pya.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

box = core.dbbox()
height = round(WIDTH * box.height() / box.width())
os.makedirs("doc", exist_ok=True)
view.save_image("doc/core_layout.png", WIDTH, height)
print(f"doc/core_layout.png: {WIDTH} x {height}, {os.path.getsize('doc/core_layout.png')} bytes")
