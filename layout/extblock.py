"""Add EXTBlock (111/0) over every poly resistor that Magic wrote without it.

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

layout.write(target)
