"""Two-row latch sizes with VREF 2.5% high at -40 and 27 C, where the swing is largest."""
import csv
from common import *

jobs = []
for process in ("tt", "ss"):
    for temp in (-40, 27):
        for res in ("typ", "wcs", "bcs"):
            jobs.append((HERE / "latch_swing.sp", [BIAS, BUFFER, latch("tworow")], corner(process, temp, res),
                         OUT / "swing_high" / f"tworow_vref615_{process}_{res}_{temp}", {"vref": 0.615, "qscale": 0.53}))
for folder, figures in run_all(jobs, workers=1):
    print(folder.name, figures.get("swing_mv"), figures.get("swing_max_mv"), figures.get("itail_ua"), figures.get("error", ""))
