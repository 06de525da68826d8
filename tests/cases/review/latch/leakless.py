"""Held swing against D with and without the off clock device's leakage, on the schematic with lumped wiring.

python tests/cases/review/latch/leakless.py   (after make extract; output under build/review/latch_leakless)
"""

import concurrent.futures
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import speed  # noqa: E402
from elvane import spice  # noqa: E402

OUT = speed.ROOT / "build" / "review" / "latch_leakless"
HOLD = (HERE / "hold.sp").read_text()
# While CLK is below CLK_N the track-side clock device's gate is driven 0.9 V below CLK, which
# switches it off hard; while CLK is above CLK_N it follows CLK.
LEAKLESS = ("XMC1 TRACK CLK TAIL", "XMC1 TRACK CLKG TAIL"), "BCLKG CLKG VSS v = v(CLK) - 3 * max(v(CLK_N) - v(CLK), 0)\n.ENDS"
WIDTHS = {"hold_8": (8, 10), "hold_9.6": (9.6, 12), "hold_12.8": (12.8, 16)}
CONDITIONS = [("typ_1p20V_27C", 125, "bcs"), ("slow_1p08V_125C", 125, "bcs"), ("typ_1p20V_27C", 125, None)]


def run(name, leakless, condition):
    width, fingers = WIDTHS[name]
    sizes = speed.Sizes(hold=width, hold_fingers=fingers, clock=8.8, clock_fingers=11, hold_clock=8.8,
                        hold_clock_fingers=11, output=8, **speed.TWO_ROW)
    folder = OUT / f"{name}_{'leakless' if leakless else 'plain'}_{'_'.join(map(str, condition))}"
    path = speed.schematic(sizes, folder)
    if leakless:
        (old, new), source = LEAKLESS
        path.write_text(path.read_text().replace(old, new).replace(".ENDS", source))
    found = spice.run(HOLD, [path, *speed.others()], speed.corner(*condition), folder)
    return 1000 * (found["q3"] - found["qn3"])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    print("variant leakage held_tt125_bcs held_ss125_bcs held_tt125")
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {(name, leakless): [pool.submit(run, name, leakless, condition) for condition in CONDITIONS]
                for name in WIDTHS for leakless in (False, True)}
        for (name, leakless), held in jobs.items():
            print(name, "removed" if leakless else "kept", *(f"{job.result():.1f}" for job in held))


if __name__ == "__main__":
    main()
