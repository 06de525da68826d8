"""Reads sweep.json and prints, for each latch and frequency, the least sample magnitude and the least
step between samples over the first 4 and the first 16 windows after settling, and whether they alternate."""
import json
from common import OUT

results = json.loads((OUT / "sweep.json").read_text())
for name, runs in results.items():
    print(name)
    for frequency in sorted(runs, key=float):
        values = runs[frequency]
        line = f"  {float(frequency):.4f} GHz {len(values):2d} windows"
        for count in (4, 16, 36):
            chosen = values[:count]
            alternate = all(a * b < 0 for a, b in zip(chosen, chosen[1:])) and len(chosen) == count
            least = min(abs(v) for v in chosen) if chosen else 0
            step = min((abs(b - a) for a, b in zip(chosen, chosen[1:])), default=0)
            line += f" | {count:2d}: {'alt' if alternate else 'NOT'} min {1000 * least:5.1f} step {1000 * step:5.1f}"
        print(line)
