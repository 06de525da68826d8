"""The landed latch model against the landed extraction's divider samples: 2.4 GHz, 18 periods, ss 125 C.
The extraction's samples were printed by an earlier run before 14:07 (see README)."""
from divider import *

for periods in (6, 18):
    folder, figures = run_one(wave_job("landed", corner("ss", 125, "wcs"), 2.4e9, OUT / "compare" / f"landed_{periods}", periods))
    time, clock, output = read_wave(folder)
    print(periods, [round(v, 3) for v in samples(time, clock, output, 1 / 2.4e9)])
