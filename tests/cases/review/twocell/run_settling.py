"""The two-row extraction's divider at 2.45 to 2.65 GHz, ss 125 C, 30 periods: samples of the windows
judged after 2 settling periods against those after 10, where the start from .ic has died away."""
from divider import *

slow = corner("ss", 125, "wcs")
jobs = [wave_job("tworow_extracted", slow, frequency, OUT / "settling" / f"{frequency / 1e9:.2f}", 30)
        for frequency in (2.45e9, 2.50e9, 2.55e9, 2.60e9, 2.65e9)]
for folder, figures in run_all(jobs, workers=4):
    if "error" in figures:
        print(folder.name, figures["error"])
        continue
    frequency = float(folder.name) * 1e9
    time, clock, output = read_wave(folder)
    early = samples(time, clock, output, 1 / frequency, settle=2)
    late = samples(time, clock, output, 1 / frequency, settle=10)
    print(f"{folder.name} GHz: first 4 after 2 periods {[round(1000 * v) for v in early[:4]]} mV, "
          f"16 after 10 periods least {1000 * min(abs(v) for v in late[:16]):.0f} mV, "
          f"alternate {all(a * b < 0 for a, b in zip(late[:16], late[1:16]))}, {len(late)} windows")
