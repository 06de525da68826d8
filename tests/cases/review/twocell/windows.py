"""How many whole windows between closings of the second latch a run of 2 + 4 periods holds after its
2 settling periods, at 0.25 and 2.4 GHz on the landed latch model, ss 125 C."""
from divider import *

for frequency in (0.25e9, 2.4e9):
    folder, figures = run_one(wave_job("landed", corner("ss", 125, "wcs"), frequency, OUT / "windows" / f"{frequency / 1e9:.2f}", 6))
    if "error" in figures:
        raise SystemExit(figures["error"])
    time, clock, output = read_wave(folder)
    values = samples(time, clock, output, 1 / frequency)
    print(f"{frequency / 1e9:.2f} GHz, 6 periods: {len(values)} windows after 2 periods, samples {[round(v, 3) for v in values]}")
