"""Add EXTBlock (111/0) over every poly resistor that Magic wrote without it, and nSD (7/0)
over every rhigh.

klayout -zz -r layout/extblock.py -rd source=RAW.gds -rd target=OUT.gds
"""
import pya

layout = pya.Layout()
layout.read(source)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Neighbouring resistors' blocks closer than EXTB.b are merged into one, at the top.
top = layout.top_cell()
body = pya.Region(top.begin_shapes_rec(polyres))
heads = pya.Region(top.begin_shapes_rec(psd)).interacting(body)
block = (heads + body).merged().sized(0.2 / layout.dbu).sized(-0.2 / layout.dbu)
top.shapes(extblock).insert(block)

# Magic's rhigh cells carry pSD alone, and rhigh needs nSD over the same poly too.
nsd = layout.layer(7, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        for shape in cell.shapes(psd).each():
            cell.shapes(nsd).insert(shape)

layout.write(target)
