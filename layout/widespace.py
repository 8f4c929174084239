# Wide-metal space of the drawn CDTA, the own check that stands in for a rule the kit's deck can't see here
#
# klayout -zz -r layout/widespace.py -rd inp=build/layout/cdta.gds -rd rules=<kit deck>/sg13g2_tech_default.json
# (make widespace, part of make test)
#
# SG13G2 Layout Rules, 5.16 Metal1 (M1.e, M1.f) and 5.17 Metal(n) (Mn.e, Mn.f for Metal2 to Metal5): two lines
# facing over a run longer than cr, at least one of them wider than w, keep s apart. The kit's KLayout deck finds
# the wide parts (shrunk by w/2 and grown back) and checks the layer against them with a shielded two-layer
# separation: where both lines are wide, each one's own edge, which lies on both layers, shields its neighbour, so
# on two 11.2 um MIM bottom plates (Metal5) 0.5 um apart over 11.2 um it reported no M5.f. Here every space under s
# over a run longer than cr is taken on the layer alone, and kept where one side is an edge of a wide part. The
# values are read from the kit's rule table.
import json
import sys

import pya

# rule prefix: GDS layer of Metal1 to Metal5
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def fail(msg):
    # KLayout ends with status 0 on SystemExit with a message: print it, then leave with 1
    print("widespace: " + msg, file=sys.stderr)
    sys.exit(1)


with open(rules) as f:  # noqa: F821 (set by -rd)
    table = json.load(f)["drc_rules"]
ly = pya.Layout()
ly.read(inp)  # noqa: F821 (set by -rd)
if len(ly.top_cells()) != 1:
    fail(f"{inp} has {len(ly.top_cells())} top cells, not one")  # noqa: F821
top = ly.top_cell()


def dbu(um):
    return int(round(um / ly.dbu))


misses = 0
for layer, (num, dt) in LAYERS.items():
    metal = pya.Region(top.begin_shapes_rec(ly.layer(num, dt))).merged()
    if metal.is_empty():
        fail(f"no {layer} ({num}/{dt}) in {inp}")  # noqa: F821
    for k in ("e", "f"):
        key = f"{'M1' if layer == 'M1' else 'Mn'}_{k}"
        rule = f"{layer}.{k}"
        s, w, cr = (float(table[key + x]) for x in ("", "_w", "_cr"))
        half = dbu(w / 2)
        wide = metal.sized(-half).sized(half) & metal
        wide_edges = wide.edges()
        pairs = metal.space_check(dbu(s), False, pya.Metrics.Projection, None, dbu(cr) + 1, None)
        hits = [p for p in pairs.each() if not pya.Edges([p.first, p.second]).interacting(wide_edges).is_empty()]
        where = ", ".join(f"({p.bbox().center().x * ly.dbu:.2f}, {p.bbox().center().y * ly.dbu:.2f})" for p in hits)
        print(f"widespace: {rule} (space {s} um beside a line wider than {w} um over a run of more than {cr} um): "
              f"{len(hits)} error(s){' at ' + where if hits else ''}")
        misses += len(hits)
if misses:
    fail(f"{misses} error(s) in {inp}")  # noqa: F821
print(f"widespace: {inp} clean")  # noqa: F821
