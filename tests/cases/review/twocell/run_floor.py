"""The divider's DC floor with the clock stopped, with and without a nodeset, at the CI corners."""
from divider import *

jobs = []
for latch_label in ("landed", "tworow_extracted"):
    for name, corner_ in (("tt27", corner("tt", 27, "typ")), ("ss125", corner("ss", 125, "wcs"))):
        for clock in (1, -1):
            jobs.append(floor_job(latch_label, corner_, OUT / "floor" / f"{latch_label}_{name}_clock{clock}", clock, 1.0))
for folder, figures in run_all(jobs, workers=2):
    print(folder.name, figures)
