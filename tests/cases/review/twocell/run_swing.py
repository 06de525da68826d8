"""Latch swing, tail and 95% rule over tt and ss, -40, 27 and 125 C and the three resistor corners,
for the landed and the two-row sizes, and for the two-row sizes with VREF 2.5% low and high.
Usage: run_swing.py [LABEL]; LABEL tworow_extracted runs the two-row extraction into swing_extracted.csv."""
import sys
import csv
from common import *

CASES = [("landed", 0.6), ("tworow", 0.6), ("tworow", 0.585)]
TABLE = "swing.csv"
if sys.argv[1:] == ["tworow_extracted"]:
    CASES = [("tworow_extracted", 0.6), ("tworow_extracted", 0.585), ("tworow_extracted", 0.615)]
    TABLE = "swing_extracted.csv"
# output wiring of about 12 fF, half of the landed band's; DC figures do not depend on it
QSCALE = 0.53

jobs = []
for label, vref in CASES:
    for process in ("tt", "ss"):
        for temp in (-40, 27, 125):
            for res in ("typ", "wcs", "bcs"):
                name = f"{label}_vref{int(vref * 1000)}_{process}_{res}_{temp}"
                jobs.append((HERE / "latch_swing.sp", [BIAS, BUFFER, latch(label)], corner(process, temp, res),
                             OUT / "swing" / name, {"vref": vref, "qscale": QSCALE}))

rows = []
for folder, figures in run_all(jobs, workers=3):
    label, vref, process, res, temp = folder.name.rsplit("_", 4)
    rows.append({"latch": label, "vref": vref[4:], "process": process, "res": res, "temp": temp,
                 **{key: figures.get(key, "") for key in ("swing_mv", "swing_max_mv", "track_swing_mv", "hold_swing_mv",
                                                          "itail_ua", "vtail_v", "tail_keep_pct", "delay_ps", "error")}})
with open(OUT / TABLE, "w", newline="") as handle:
    writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
    writer.writeheader()
    writer.writerows(rows)
for row in rows:
    print(",".join(str(value) for value in row.values()))
