"""Output wiring of a latch extraction, seen by Q and by Q_N in differential motion (Q to Q_N counts twice)."""
import sys
from pathlib import Path

for path in sys.argv[1:]:
    totals = {"Q": 0.0, "Q_N": 0.0}
    for line in Path(path).read_text().splitlines():
        if line.startswith("Cw"):
            _, a, b, value = line.split()
            for pin in totals:
                if pin in (a, b):
                    totals[pin] += float(value) * (2 if {a, b} == {"Q", "Q_N"} else 1)
    print(path, ", ".join(f"{pin} {1e15 * value:.2f} fF" for pin, value in totals.items()))
