# Plan review: kit cells whose pSD passes their left or right prBoundary edge, and the bottom (VSS) edge
import klayout.db as db, os
ly = db.Layout(); ly.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
bnd, psd = ly.find_layer(189, 4), ly.find_layer(14, 0)
side, bottom = {}, {}
for cell in ly.each_cell():
    b = db.Region(cell.begin_shapes_rec(bnd)).bbox()
    r = db.Region(cell.begin_shapes_rec(psd)).merged()
    if b.empty() or r.is_empty(): continue
    bb = r.bbox()
    side[cell.name] = max(b.left - bb.left, bb.right - b.right) * ly.dbu
    bottom[cell.name] = (b.bottom - bb.bottom) * ly.dbu
over = sorted((v, k) for k, v in side.items() if v > 0.0701)
print("cells with side overhang > 0.07 um:", len(over))
for v, k in over: print(f"  {k} {v:.3f}")
print("side overhang 0.07 um:", sorted(k for k, v in side.items() if abs(v - 0.07) < 1e-6)[:5], "...")
print("bottom overhang range:", min(bottom.values()), max(bottom.values()), "over", len(bottom), "cells")
