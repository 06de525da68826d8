"""Held and transparent swing of elvane_cmllat_2 over pair and clock widths, on the schematics.

python tests/cases/review/latch/sizes.py [VARIANT ...]   (run from anywhere; output under build/review/latch)
"""

import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))

from elvane import spice  # noqa: E402

SCHEMATIC = (ROOT / "cells" / "elvane_cmllat_2" / "elvane_cmllat_2.cdl").read_text()
OTHERS = [ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl", ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"]
OUT = ROOT / "build" / "review" / "latch"

# name: track pair, hold pair, clock pair, each (w in um, fingers)
VARIANTS = {
    "A": ((8, 10), (8, 10), (8.8, 11)),
    "B": ((8, 10), (8, 10), (16.8, 21)),
    "C": ((16, 20), (16, 20), (8.8, 11)),
    "D": ((16, 20), (16, 20), (16.8, 21)),
    "E": ((8, 10), (16, 20), (16.8, 21)),
    "G": ((8, 10), (16, 20), (8.8, 11)),
    "H": ((8, 10), (24, 30), (8.8, 11)),
    "J": ((8, 10), (16, 20), (12, 15)),
    "K": ((8, 10), (19.2, 24), (8.8, 11)),
}
CONDITIONS = [("typ_1p20V_27C", 125, None), ("typ_1p20V_27C", 125, "bcs"), ("slow_1p08V_125C", 125, None),
              ("typ_1p20V_27C", -40, None), ("typ_1p20V_27C", -40, "bcs"), ("slow_1p08V_125C", -40, None),
              ("slow_1p08V_125C", -40, "bcs")]


def variant(name):
    text = SCHEMATIC
    for devices, (width, fingers) in zip(("XM[12]", "XM[34]", "XMC[12]"), VARIANTS[name]):
        pattern = r"^(" + devices + r" .*) w=\S+ (l=0\.13u) ng=\d+"
        text = re.sub(pattern, lambda match: f"{match[1]} w={width}u {match[2]} ng={fingers}", text, flags=re.M)
    path = OUT / f"{name}.cdl"
    path.write_text(text)
    return path


def one(job):
    name, (corner_name, temp, res) = job
    corner = spice.corner(corner_name, temp=temp)
    if res:
        corner = dataclasses.replace(corner, res=res)
    folder = OUT / f"{name}_{corner_name}_{temp}_{res or 'own'}"
    found = spice.run(HERE / "hold.sp", [*OTHERS, variant(name)], corner, folder)
    return (name, corner_name, temp, res or "own", round(1000 * (found["q2"] - found["qn2"])),
            round(1000 * (found["q3"] - found["qn3"])), round(found["ta"], 3), round(found["ho"], 3))


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(name, condition) for name in names or VARIANTS for condition in CONDITIONS]
    print("variant corner temp res transparent_mv held_mv tail_v hold_v")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for row in pool.map(one, jobs):
            print(*row)


if __name__ == "__main__":
    main(sys.argv[1:])
