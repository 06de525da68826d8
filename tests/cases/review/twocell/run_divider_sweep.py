"""Divider waveforms at ss 1.08 V 125 C res_wcs over a grid of clock frequencies, 40 periods each,
for the two-row sizes with 8 and 12 fF of output wiring."""
import json
import numpy as np
from divider import *

# qscale turns the landed band's 22.8 fF of effective output wiring into the figure named
# a series on build/extracted ran while that file was being replaced, so it is left out
CASES = {"tworow_8ff": ("tworow", 8 / 22.77), "tworow_12ff": ("tworow", 12 / 22.77)}
GRIDS = {"tworow_8ff": np.geomspace(2.3e9, 3.5e9, 19),
         "tworow_12ff": np.geomspace(2.3e9, 3.5e9, 19)}
PERIODS = 40

if __name__ == "__main__":
    slow = corner("ss", 125, "wcs")
    jobs = []
    for name, (label, qscale) in CASES.items():
        for frequency in GRIDS[name]:
            jobs.append(wave_job(label, slow, frequency, OUT / "sweep" / f"{name}_{frequency / 1e9:.4f}", PERIODS, qscale))
    results = {}
    for folder, figures in run_all(jobs):
        name, frequency = folder.name.rsplit("_", 1)
        if "error" in figures:
            print(folder.name, figures["error"])
            continue
        time, clock, output = read_wave(folder)
        results.setdefault(name, {})[frequency] = samples(time, clock, output, 1 / (float(frequency) * 1e9))
    (OUT / "sweep.json").write_text(json.dumps(results, indent=1))
