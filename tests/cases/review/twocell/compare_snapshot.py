"""The two-row extraction (snapshot) in the divider at 2.4 GHz, 18 periods, ss 125 C, to tell which latch
the runs named "extracted" between 13:45 and 14:07 simulated."""
from divider import *

folder, figures = run_one(wave_job("tworow_extracted", corner("ss", 125, "wcs"), 2.4e9, OUT / "compare" / "tworow_extracted_18", 18))
time, clock, output = read_wave(folder)
print([round(v, 3) for v in samples(time, clock, output, 1 / 2.4e9)])
