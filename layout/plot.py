"""Render drawn blocks to a PNG: klayout -zz -r layout/plot.py -rd gds="A.gds [B.gds ...]" -rd png=...

One GDS (the core) is drawn with its device groups framed; several are set side by side,
each framed with its name and size.
"""
import re

import pya

# layer, fill, pattern (0 solid, 1 frame only, 5 light hatch)
layers = [
    ("31/0", 0xfff3c4, 0),
    ("1/0", 0x43a047, 0),
    ("5/0", 0xe53935, 0),
    ("128/0", 0x8e24aa, 0),
    ("8/0", 0x1e88e5, 5),
    ("10/0", 0x00acc1, 1),
    ("30/0", 0xfb8c00, 1),
    ("50/0", 0x6d4c41, 1),
    ("67/0", 0x212121, 1),
]

# device groups by the generated cell's name
groups = [
    ("sink array", r"sg13_lv_nmos_0p5_"),
    ("resistors", r"rppd_"),
    ("input quad and replica", r"sg13_lv_nmos_6p000_0p6_"),
    ("tail", r"sg13_lv_nmos_4p000_3_"),
    ("loads", r"sg13_lv_nmos_2p000_4_"),
    ("bias", r"sg13_lv_(nmos_2p000_8|pmos_8p000_8|pmos_10p000_4)_"),
    ("sources", r"sg13_lv_pmos_5p000_4_"),
    ("steered sources", r"sg13_lv_pmos_5p600_2_"),
    ("cascodes", r"sg13_lv_pmos_5p600_0p5_"),
    ("replica loads", r"sg13_lv_pmos_(6p000|3p000)_3_"),
    ("trim switches", r"sg13_lv_pmos_[0-9p]+_0p5_[24]_"),
]

view = pya.LayoutView()
files = gds.split()
marks_spec = pya.LayerInfo(1000, 0)
if len(files) == 1:
    index = view.load_layout(files[0], False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    marks = layout.layer(marks_spec)
    grow = int(1.0 / layout.dbu)
    for name, pattern in groups:
        boxes = pya.Region()
        for inst in top.each_inst():
            if re.match(pattern, inst.cell.name):
                boxes.insert(inst.bbox())
        if boxes.is_empty():
            raise SystemExit(f"plot: no cells for {name}")
        pieces = [piece.bbox() for piece in boxes.sized(grow).merged().sized(-grow).each()]
        for box in pieces:
            top.shapes(marks).insert(box)
        box = max(pieces, key=lambda box: box.area())
        top.shapes(marks).insert(pya.Text(name, box.left, box.top + grow // 2))
else:
    layout = pya.Layout()
    top = layout.create_cell("blocks")
    marks = layout.layer(marks_spec)
    x = 0
    for path in files:
        source = pya.Layout()
        source.read(path)
        block = source.top_cell()
        copy = layout.create_cell(block.name)
        copy.copy_tree(block)
        box = copy.bbox()
        top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(x - box.left, -box.bottom)))
        placed = box.moved(x - box.left, -box.bottom)
        top.shapes(marks).insert(placed)
        size = f"{block.name}  {box.width() * layout.dbu:.1f} x {box.height() * layout.dbu:.1f} um"
        # labels as polygons: the blocks' own texts stay hidden
        label = pya.TextGenerator.default_generator().text(size, layout.dbu, 7.0)
        label.move(placed.left, placed.top + int(2 / layout.dbu))
        top.shapes(layout.layer(1001, 0)).insert(label)
        x = max(placed.right, label.bbox().right) + int(12 / layout.dbu)
    view.show_layout(layout, False)
    view.set_config("text-visible", "false")

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if len(files) == 1:
    view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.2")
for source, colour, pattern in layers + [("1000/0", 0x000000, 1), ("1001/0", 0x000000, 0)]:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 2 if source == "1000/0" else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = top.dbbox().enlarged(4, 4)
view.zoom_box(box)
width = 800 if len(files) == 1 else 1000
view.save_image(png, width, int(width * box.height() / box.width()))
