# EXTBlock markers for the rppd resistors of a Magic GDS
#
# klayout -zz -r layout/extblock.py -rd inp=RAW.gds -rd out=FINAL.gds
# Magic writes no EXTBlock (111/0) over an rppd, so an extraction from the GDS would see no resistor: over each
# resistor (its 128/0 marker and the poly that it crosses, heads included) this adds 111/0 grown by 0.18 um.
import pya

ly = pya.Layout()
ly.read(inp)  # noqa: F821 (set by -rd)
top = ly.top_cell()
marker = pya.Region(top.begin_shapes_rec(ly.layer(128, 0))).merged()
poly = pya.Region(top.begin_shapes_rec(ly.layer(5, 0))).merged()
ext = ly.layer(111, 0)
n = 0
for m in marker.each():
    piece = pya.Region(m)
    body = poly.interacting(piece) + piece
    top.shapes(ext).insert(body.bbox().enlarged(int(round(0.18 / ly.dbu))))
    n += 1
if n == 0:
    raise SystemExit("extblock: no rppd marker (128/0) in " + inp)  # noqa: F821
ly.write(out)  # noqa: F821
print(f"extblock: {n} resistor(s) marked in {out}")  # noqa: F821
