"""Toggle rate of the latch's divide-by-two, searched in one ngspice session."""

import math
import re
from pathlib import Path

import numpy

from elvane import libchar, spice

# nodes of benches/cmllat_2_divider.sp that the judge reads
NAMES = ("divider_clk", "divider_clk_n", "divider_q", "divider_q_n")

# Samples left for the divider to settle, then samples judged in a search step and in the
# confirmation run. Near the toggle rate the swing takes a few periods to grow from the DC state.
SETTLE = 4
COUNT = 4
CONFIRM = 16

# Bisection on a log scale, 7 steps over a factor of 24, so that the last step is 2.5% wide
LOW = 0.5e9
HIGH = 12e9
STEPS = 7

# A confirmation that fails steps the figure down by one step of the bisection, at most this often
STEP_DOWNS = 4

# The longest time step is the clock period over POINTS. Against 24, 12 moved no figure of the
# landed extraction at typ_1p20V_27C 27 C or slow_1p08V_125C 125 C.
POINTS = 12

# clock source edges
EDGE = 10e-12

# The DC level must stand clear of the symmetric, metastable operating point, where it is zero,
# and a run must start within NEAR of it
LEAST_LEVEL = 0.1
NEAR = 0.25


class DividerError(RuntimeError):
    pass


def samples(time, clock, output):
    """One sample for each falling crossing of the clock at the latches, where the second latch opens
    and the output has held its value for half a period: the output there, interpolated in time."""
    time, clock, output = (numpy.asarray(values, dtype=float) for values in (time, clock, output))
    falling = numpy.nonzero((clock[:-1] > 0) & (clock[1:] <= 0))[0]
    found = []
    for k in falling:
        share = clock[k] / (clock[k] - clock[k + 1])
        found.append(float(output[k] + share * (output[k + 1] - output[k])))
    return found


def divides(found, full, settle=SETTLE, count=COUNT):
    """Whether count samples after the first settle alternate in sign, each differing from the one
    before it by at least half of full. Too few samples fail."""
    if settle < 1 or count < 1:
        raise DividerError(f"a judgement needs one sample or more to settle and to judge, not {settle} and {count}")
    if len(found) < settle + count:
        return False
    judged = found[settle - 1:settle + count]
    return all(now * before < 0 and abs(now - before) >= full / 2 for before, now in zip(judged, judged[1:]))


def read(path, end):
    """The divider's waves, which wrdata wrote up to end, as (time, clock, output)."""
    try:
        waves = libchar.read_waves(path, NAMES, end)
    except libchar.CharacteriseError as error:
        raise DividerError(str(error)) from None
    volts = waves.volts
    return waves.time, volts["divider_clk"] - volts["divider_clk_n"], volts["divider_q"] - volts["divider_q_n"]


def judge(path, full, end, settle=SETTLE, count=COUNT):
    time, clock, output = read(path, end)
    return divides(samples(time, clock, output), full, settle, count)


def run_length(count):
    """Periods simulated for this many samples: the clock falls at the start of the run and once a
    period after it, and its crossing at the latches comes after the clock buffer's delay, for which
    half a period is left."""
    return count - 0.5


def interval(low=LOW, high=HIGH, steps=STEPS):
    """The ratio between the ends of the bisection's last step."""
    return (high / low) ** (1 / 2 ** steps)


def search(passes, low=LOW, high=HIGH, steps=STEPS):
    """(figure name, value in Hz) of a bisection on a log scale: fmax_ghz, the highest frequency that
    passed, or fmax_below_ghz with low where no step passed, or fmax_above_ghz with high where every
    step passed. The ends themselves are not simulated."""
    if not 0 < low < high:
        raise DividerError(f"a bracket from {low:g} to {high:g} Hz is empty")
    if steps < 1:
        raise DividerError(f"a search of {steps} steps")
    bottom, top = low, high
    passed = failed = False
    for _ in range(steps):
        middle = math.sqrt(bottom * top)
        if passes(middle):
            bottom, passed = middle, True
        else:
            top, failed = middle, True
    if not passed:
        return "fmax_below_ghz", low
    if not failed:
        return "fmax_above_ghz", high
    return "fmax_ghz", bottom


def confirm(passes, frequency, ratio, step_downs=STEP_DOWNS):
    """The frequency once a long run passes there, stepping down by ratio after each that fails."""
    for _ in range(step_downs + 1):
        if passes(frequency):
            return frequency
        frequency /= ratio
    raise DividerError(f"no confirmation run passes after {step_downs} steps down, the last at {frequency * ratio / 1e9:.4g} GHz")


def level(text):
    """The differential level that the operating point printed."""
    found = spice.figures_of(text)
    if "level" not in found:
        raise DividerError("the operating point printed no level")
    if abs(found["level"]) < LEAST_LEVEL:
        raise DividerError(f"the operating point's level of {found['level']:.3g} V is not a stored value; it is the metastable one")
    return found["level"]


def nodesets(path):
    """.nodeset lines of every node in a wrnodev file."""
    path = Path(path)
    if not path.is_file():
        raise DividerError(f"no node file {path}")
    try:
        return libchar.read_nodesets(path)
    except libchar.CharacteriseError as error:
        raise DividerError(str(error)) from None


class Divider:
    """The divider deck in one ngspice session, with every node's settled value as a nodeset, so
    that each operating point converges at once to the state the deck's .ic gives."""

    def __init__(self, session, points=POINTS):
        self.session, self.points, self.trials = session, points, []
        folder = session.folder

        # the settled state from the deck's .ic, the clock held high
        stopped = f"alter @vdivider_state[pulse] = [ 1 -1 1 {EDGE:.6g} {EDGE:.6g} 1e-9 2e-9 ]"
        session.analyse([stopped, "tran 10p 3n 0 10p", "wrnodev nodes.txt", "destroy all"])
        lines = (folder / "run.sp").read_text().split("\n")
        kept = [line for line in lines if not re.match(r"(?i)\s*\.(ic|end)\b", line)]
        (folder / "nodes.sp").write_text("\n".join([*kept, *nodesets(folder / "nodes.txt"), ".end", ""]))

        # DC level of the output with the clock stopped
        text = session.analyse(["source nodes.sp", "op", "let level = v(divider_q) - v(divider_q_n)", "print level", "destroy all"])
        self.level = level(text)
        self.full = 2 * abs(self.level)

    def passes(self, frequency, count=COUNT, settle=SETTLE):
        period = 1 / frequency
        end = float(f"{run_length(settle + count) * period:.6g}")
        step = f"{period / self.points:.6g}"
        stem = f"trial{len(self.trials) + 1}"
        self.session.analyse([f"alter @vdivider_state[pulse] = [ 1 -1 0 {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g} ]",
                              f"tran {step} {end:.6g} 0 {step}", f"wrdata {stem}.txt {' '.join(f'v({name})' for name in NAMES)}",
                              "destroy all"])
        time, clock, output = read(self.session.folder / f"{stem}.txt", end)
        if abs(output[0] - self.level) > NEAR * abs(self.level):
            raise DividerError(f"{stem} starts at {output[0]:.3g} V, not at the DC level of {self.level:.3g} V")
        found = samples(time, clock, output)
        passed = divides(found, self.full, settle, count)
        self.trials.append((frequency, count, passed, found))
        return passed


def write_trials(path, divider):
    rows = [f"# full {divider.full:.6g} V", "frequency_ghz,samples,passes,values_v"]
    rows += [f"{at / 1e9:.6g},{count},{int(passed)},{' '.join(f'{value:.4g}' for value in found)}"
             for at, count, passed, found in divider.trials]
    Path(path).write_text("\n".join(rows) + "\n")


def measure(deck, netlists, corner, folder, points=POINTS, session=libchar.Session):
    """{fmax_ghz: value}, or the bound of a search that did not bracket it under its own name.
    Every run is listed in folder/trials.csv."""
    folder = Path(folder)
    with session(Path(deck), netlists, corner, folder) as simulator:
        divider = Divider(simulator, points)
        try:
            name, frequency = search(divider.passes)
            if name == "fmax_ghz":
                frequency = confirm(lambda at: divider.passes(at, CONFIRM), frequency, interval())
        finally:
            write_trials(folder / "trials.csv", divider)
    return {name: frequency / 1e9}
