"""The divider figure as the plan defines it, run end to end on one latch netlist, with the ngspice CPU
time of every run: bound checks, a log-scale bisection of runs judging 4 windows after 2 settling periods, one
confirmation judging 16 windows and up to four step-downs of one bisection interval.
The plan gives no range or step count, so the landed bench's 0.25 to 32 GHz and 8 steps are used.
Windows run between closings, which fall half a period after each clock period starts, so a run of
2 + 4 periods holds only 3 windows after settling: the runs here last 7 and 19 periods.
Usage: procedure.py LATCH QSCALE FLOOR_V [LOW_GHZ]; LOW_GHZ moves the lower bound of the search."""

import math
import os
import sys

from divider import *

LOW, HIGH, STEPS, STEP_DOWNS = 0.25e9, 32e9, 8, 4


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def attempt(label, qscale, frequency, periods, judged, floor, log, tag):
    folder = OUT / "procedure" / f"{label}_{qscale:.3f}" / f"{tag}_{frequency / 1e9:.4f}"
    before = child_cpu()
    _, figures = run_one(wave_job(label, corner("ss", 125, "wcs"), frequency, folder, periods, qscale))
    cpu = child_cpu() - before
    if "error" in figures:
        raise SystemExit(figures["error"])
    time, clock, output = read_wave(folder)
    values = samples(time, clock, output, 1 / frequency)
    passed = judge(values, judged, floor)
    log.append((tag, frequency, periods, passed, cpu))
    print(f"{tag:12s} {frequency / 1e9:7.4f} GHz {periods:3d} periods {'pass' if passed else 'fail'} {cpu:6.1f} s cpu", flush=True)
    return passed


def main():
    label, qscale, floor = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    log = []
    low, high = (float(sys.argv[4]) * 1e9 if len(sys.argv) > 4 else LOW), HIGH
    if not attempt(label, qscale, low, 7, 4, floor, log, "low bound") or attempt(label, qscale, high, 7, 4, floor, log, "high bound"):
        raise SystemExit("the range does not bracket the figure")
    for step in range(STEPS):
        middle = math.sqrt(low * high)
        if attempt(label, qscale, middle, 7, 4, floor, log, f"step {step + 1}"):
            low = middle
        else:
            high = middle
    interval = high / low
    figure = low
    confirmed = None
    for down in range(STEP_DOWNS + 1):
        if attempt(label, qscale, figure, 19, 16, floor, log, f"confirm {down}"):
            confirmed = figure
            break
        figure /= interval
    total = sum(entry[4] for entry in log)
    print(f"interval {100 * (interval - 1):.2f}%, bisection figure {low / 1e9:.4f} GHz, confirmed "
          + (f"{confirmed / 1e9:.4f} GHz" if confirmed else "none (an error by the plan)")
          + f", {len(log)} runs, {sum(entry[2] for entry in log)} periods, {total:.0f} s cpu")

if __name__ == "__main__":
    main()
