"""Samples of the divider at low clock rates, 19 periods, ss 125 C: the two-row extraction and the landed
model. A window between closings holds the old value for half a period and the new one for the other
half, so the sign of its largest-magnitude sample is set by the difference between the two levels."""
import numpy as np
from divider import *

slow = corner("ss", 125, "wcs")
jobs = []
for label in ("tworow_extracted", "landed"):
    for frequency in (0.25e9, 0.5e9, 1.0e9, 1.5e9, 1.8e9, 2.0e9, 2.2e9):
        jobs.append(wave_job(label, slow, frequency, OUT / "low_sweep" / f"{label}_{frequency / 1e9:.2f}", 19))
for folder, figures in run_all(jobs, workers=5):
    if "error" in figures:
        print(folder.name, figures["error"])
        continue
    frequency = float(folder.name.rsplit("_", 1)[1]) * 1e9
    time, clock, output = read_wave(folder)
    values = samples(time, clock, output, 1 / frequency)
    alternate = all(a * b < 0 for a, b in zip(values, values[1:]))
    signs = "".join("+" if v > 0 else "-" for v in values)
    print(f"{folder.name:28s} {len(values)} windows {signs} {'alternate' if alternate else 'do not alternate'}, "
          f"|sample| {1000 * min(abs(v) for v in values):.1f} to {1000 * max(abs(v) for v in values):.1f} mV")
