"""Places every kit standard cell beside, above and below a two-row cell drawn to the plan's limits
(NWell, N+ Activ keep-out, EXTBlock keep-out) and measures NW.d, NW.b, EXTB.c and pSD.d across the joins."""

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
OUT = Path(__file__).resolve().parents[4] / "build/review/twocell/abutment"

ACTIV, PSD, NWELL, EXTBLOCK, BOUNDARY = (1, 0), (14, 0), (31, 0), (111, 0), (189, 4)
ROW = 3.78
WIDTH = 4.80

# rule values of the kit's DRC deck, um
NW_D, EXTB_C, PSD_D = 0.31, 0.31, 0.18
# a larger margin lists near misses as well: python3 abutment.py 0.1
MARGIN = float(sys.argv[1]) if len(sys.argv) > 1 else 0.0


def box(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(0.001))


def two_row_cell():
    """The plan's figures: NWell, the largest N+ Activ and EXTBlock that the keep-outs allow."""
    nwell = box(-0.24, 1.75, WIDTH + 0.24, 5.81)
    # N+ Activ from 0.40 um above each VSS edge, so that our own tie's pSD is not what we measure
    nactiv = (box(0, 0.40, WIDTH, 1.28) + box(0.55, 0.40, WIDTH - 0.55, 1.44)
              + box(0, 6.28, WIDTH, 7.16) + box(0.55, 6.12, WIDTH - 0.55, 7.16)).merged()
    extblock = box(0.61, 0.49, WIDTH - 0.61, 2 * ROW - 0.49)
    return nwell, nactiv, extblock


def kit_regions(layout, cell, transform):
    """NWell, pSD and Activ of a kit cell, moved by a DCplxTrans."""
    regions = {}
    for name, layer in (("nwell", NWELL), ("psd", PSD), ("activ", ACTIV)):
        index = layout.find_layer(*layer)
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[name] = region.transformed(transform.to_itrans(0.001) if hasattr(transform, "to_itrans") else transform)
    return regions


def placements(width):
    """(label, transform) of a kit cell of this width around the two-row cell at the origin.
    R0 rows hold VSS at the bottom; the row above a two-row cell starts at 7.56 and is R0 again."""
    out = []
    mirror_x = db.DCplxTrans(1, 0, True, 0, 0)          # about the x axis
    mirror_y = db.DCplxTrans(1, 180, True, 0, 0)        # about the y axis
    for side, x in (("left", -width), ("right", WIDTH)):
        for flip_y, label_y in ((False, "R0"), (True, "MY")):
            base = db.DCplxTrans(x + (width if flip_y else 0), 0) * (mirror_y if flip_y else db.DCplxTrans())
            # lower row, unflipped
            out.append((f"lower {side} {label_y}", base))
            # upper row, flipped about y = 7.56 / 2 + 3.78 / 2
            out.append((f"upper {side} {'MX' if not flip_y else 'R180'}", db.DCplxTrans(0, 2 * ROW) * mirror_x * base))
    for label, dx in (("over", 0.0), ("diagonal left", -width), ("diagonal right", WIDTH)):
        out.append((f"row above {label}", db.DCplxTrans(dx, 2 * ROW)))
        out.append((f"row below {label}", db.DCplxTrans(dx, 0) * mirror_x))
    return out


def main():
    layout = db.Layout()
    layout.read(str(KIT))
    nwell, nactiv, extblock = two_row_cell()
    boundary = layout.find_layer(*BOUNDARY)
    worst = {"NW.d": (9, ""), "EXTB.c": (9, ""), "pSD.d": (9, ""), "NW.d ours": (9, ""), "NW.b": (9, "")}
    lines = []
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        if not cell.name.startswith("sg13g2_"):
            continue
        frame = cell.dbbox_per_layer(boundary)
        if frame.empty() or abs(frame.height() - ROW) > 1e-6:
            continue
        for label, transform in placements(frame.width()):
            kit = kit_regions(layout, cell, transform)
            kit_nplus = kit["activ"] - kit["psd"]
            wells = (nwell + kit["nwell"]).merged()
            checks = {
                # kit NWell against our N+ Activ
                "NW.d": (kit["nwell"], nactiv - wells, NW_D),
                # our NWell against the kit's N+ Activ outside every well
                "NW.d ours": (nwell, kit_nplus - wells, NW_D),
                "EXTB.c": (extblock, kit["psd"], EXTB_C),
                "pSD.d": (kit["psd"], nactiv - wells, PSD_D),
            }
            # NW.b: a space or notch of the joined wells that neither well has alone
            alone = kit["nwell"].merged().space_check(int(round((0.62 + MARGIN) * 1000)))
            joined = wells.space_check(int(round((0.62 + MARGIN) * 1000)))
            new = [pair.distance() * 0.001 for pair in joined.each() if not any(pair == old for old in alone.each())]
            if new:
                lines.append(f"NW.b {min(new):.3f} {cell.name} {label}")
                if min(new) < worst["NW.b"][0]:
                    worst["NW.b"] = (min(new), f"{cell.name} {label}")
            for rule, (first, second, limit) in checks.items():
                overlap = not (first & second).is_empty()
                pairs = first.separation_check(second, int(round((limit + MARGIN) * 1000)))
                distance = min((pair.distance() * 0.001 for pair in pairs.each()), default=None)
                if overlap:
                    distance = 0.0
                if distance is not None:
                    lines.append(f"{rule} {distance:.3f} {cell.name} {label}")
                    if distance < worst[rule][0]:
                        worst[rule] = (distance, f"{cell.name} {label}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "violations.txt").write_text("\n".join(lines) + "\n")
    for rule, (distance, where) in worst.items():
        print(f"{rule}: " + (f"least distance {distance:.3f} um at {where}" if where else "no case under the limit"))
    print(f"{len(lines)} cases under a limit, listed in {OUT / 'violations.txt'}")


if __name__ == "__main__":
    sys.exit(main())
