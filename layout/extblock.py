# Resistor block layer for the kit's DRC
import pya

# source and target come from klayout -rd
GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
dbu = layout.dbu

# Cover every rppd poly, heads included, with 0.18 um to spare
# Magic writes rppd without this layer. Gaps under 0.62 um between pieces are closed, so the
# shapes keep the 0.31 um width and space rules.
poly = pya.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
poly += pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
block = pya.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
resistors = poly.merged().interacting(block)
grow = int(round(0.18 / dbu))
close = int(round(0.31 / dbu))
extblock = resistors.sized(grow + close).merged().sized(-close).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
print(f"extblock: {resistors.count()} resistor polygons, {extblock.count()} blocks")

layout.write(target)
print(f"wrote {target}")
