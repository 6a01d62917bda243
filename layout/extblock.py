#-------------------------------------------------------------------------------
# extblock.py    EXTBlock and rhigh nSD over poly resistors of a Magic GDS
#-------------------------------------------------------------------------------

# Run as: klayout -b -r extblock.py -rd gds=FILE
# Magic writes rppd without EXTBlock (111/0), which makes it no device for
# the kit's decks. The layer is drawn as the kit's PCell does, 0.18 um around
# the resistor's poly (Rppd.d), in the top cell. Gaps under the minimum
# EXTBlock space (EXTB.b, 0.31 um), as between the bars of a resistor array,
# are closed so that one block covers the array. Magic also writes rhigh
# exactly as rppd, so every cell of its rhigh generator gets the nSD of the
# kit's PCell, 0.18 um around the poly (Rhi.c), which makes it rhigh.
import pya

ENCLOSURE_UM = 0.18
CLOSING_UM   = 0.16

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    shapes = pya.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# resistor poly
poly_resistor = region(128, 0)
gate_poly = region(5, 0)
resistor = (gate_poly.interacting(poly_resistor) + poly_resistor).merged()
if resistor.is_empty():
    raise SystemExit(f"extblock: no poly resistor in {gds}")

# EXTBlock
step = int(round(ENCLOSURE_UM / layout.dbu))
closing = int(round(CLOSING_UM / layout.dbu))
extblock = resistor.sized(step).sized(closing).sized(-closing)
top.shapes(layout.layer(111, 0)).insert(extblock)

# nSD of rhigh
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    bodies = pya.Region(cell.begin_shapes_rec(layout.find_layer(128, 0)))
    heads = pya.Region(cell.begin_shapes_rec(layout.find_layer(5, 0))).interacting(bodies)
    cell.shapes(layout.layer(7, 0)).insert((bodies + heads).merged().sized(step))

layout.write(gds)
