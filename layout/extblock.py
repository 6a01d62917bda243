#-------------------------------------------------------------------------------
# extblock.py    EXTBlock over every poly resistor of a Magic GDS
#-------------------------------------------------------------------------------

# Run as: klayout -b -r extblock.py -rd gds=FILE
# Magic writes rppd without EXTBlock (111/0), which makes it no device for
# the kit's decks. The layer is drawn as the kit's PCell does, 0.18 um around
# the resistor's poly (Rppd.d), in the top cell. Gaps under the minimum
# EXTBlock space (EXTB.b, 0.31 um), as between the bars of a resistor array,
# are closed so that one block covers the array.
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
layout.write(gds)
