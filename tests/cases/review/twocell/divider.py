"""Divider toggle rate by the plan's figure, judged in Python from the waveform of divider_wave.sp.

A window runs from one closing of the second latch (a rising crossing of CLK - CLK_N) to the next, and
its sample is the divider output (Q - Q_N) at its largest magnitude inside the window."""

import numpy as np

from common import *


def read_wave(folder):
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    time, clk, clk_n, q, q_n = data.T
    return time, clk - clk_n, q - q_n


def samples(time, clock, output, period, settle=2):
    """Signed output samples, one a window, for windows that start after `settle` periods."""
    rising = np.nonzero((clock[:-1] < 0) & (clock[1:] >= 0))[0]
    closings = [time[i] - clock[i] * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]) for i in rising]
    values = []
    for start, stop in zip(closings, closings[1:]):
        if start < settle * period - 1e-15:
            continue
        inside = (time >= start) & (time < stop)
        if not inside.any():
            continue
        window = output[inside]
        values.append(float(window[np.argmax(np.abs(window))]))
    return values


def judge(values, count, floor):
    """True when `count` samples exist, alternate in sign, each at least floor in magnitude and each
    differing from the one before by at least floor."""
    if len(values) < count:
        return False
    chosen = values[:count]
    for before, now in zip(chosen, chosen[1:]):
        if before * now >= 0 or abs(now - before) < floor:
            return False
    return all(abs(value) >= floor for value in chosen)


def cycles_counted(values, count):
    """The landed bench's older test: alternation alone."""
    chosen = values[:count]
    return len(chosen) == count and all(a * b < 0 for a, b in zip(chosen, chosen[1:]))


def wave_job(latch_label, corner_, frequency, folder, periods=18, qscale=1.0, vref=0.6):
    period = 1 / frequency
    return (HERE / "divider_wave.sp", [BIAS, BUFFER, latch(latch_label)], corner_, folder,
            {"period": f"{period:.6e}", "periods": periods, "qscale": qscale, "vref": vref})


def floor_job(latch_label, corner_, folder, clock=1, qscale=1.0):
    return (HERE / "divider_floor.sp", [BIAS, BUFFER, latch(latch_label)], corner_, folder,
            {"clock": clock, "qscale": qscale})
