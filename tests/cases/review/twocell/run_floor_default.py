"""divider_floor_default.sp at ss 125 C with the clock held high, on the landed model and the two-row extraction."""
from divider import *

jobs = [(HERE / "divider_floor_default.sp", [BIAS, BUFFER, latch(label)], corner("ss", 125, "wcs"),
         OUT / "floor_default" / label, {"clock": 1}) for label in ("landed", "tworow_extracted")]
for folder, figures in run_all(jobs, workers=1):
    print(folder.name, figures)
