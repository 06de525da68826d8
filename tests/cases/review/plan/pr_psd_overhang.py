# Plan review: pSD (14/0) and other layers drawn past each kit cell's prBoundary (189/4), per edge
import klayout.db as db, os, sys
gds = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
ly = db.Layout(); ly.read(gds)
dbu = ly.dbu
def li(l, d):
    return ly.find_layer(l, d)
bnd = li(189, 4)
layers = {"pSD": (14, 0), "NWell": (31, 0), "Activ": (1, 0), "GatPoly": (5, 0), "nBuLay": (32, 0)}
rows = []
for cell in ly.each_cell():
    if not cell.name.startswith("sg13g2_") : continue
    b = db.Region(cell.begin_shapes_rec(bnd)).bbox() if bnd is not None else None
    if b is None or b.empty(): continue
    out = {"cell": cell.name}
    for name, (l, d) in layers.items():
        idx = li(l, d)
        if idx is None: continue
        r = db.Region(cell.begin_shapes_rec(idx)).merged()
        if r.is_empty(): continue
        bb = r.bbox()
        out[name] = ((b.left - bb.left) * dbu, (bb.right - b.right) * dbu, (b.bottom - bb.bottom) * dbu, (bb.top - b.top) * dbu)
    rows.append(out)
print("cells", len(rows))
for name in layers:
    for k, edge in enumerate(("left", "right", "bottom", "top")):
        vals = sorted(((r[name][k], r["cell"]) for r in rows if name in r), reverse=True)
        if vals: print(f"{name:8s} {edge:6s} max past edge {vals[0][0]:.3f} um  ({', '.join(c for v, c in vals if abs(v - vals[0][0]) < 1e-6)})  n>0.07: {sum(1 for v, c in vals if v > 0.0701)}")
