"""Liberty characterisation of the CML row cells on the netlists that signoff extract writes.

python -m elvane.libchar EXTRACTED OUTDIR [-j JOBS]
"""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from elvane import cores, liberty, spice

ROOT = Path(__file__).resolve().parents[1]

# the two CI corners, one Liberty file each
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")

# CML levels: inputs swing from VDD - 0.3 V to VDD
SWING = 0.3
VREF = 0.6

# Grid search: a point is added between two neighbours where straight-line interpolation
# misses the simulated delay or slew by more than BEND of the value and BEND_PS
SLEWS = (10e-12, 50e-12, 250e-12)
LOADS = (1e-15, 7e-15, 50e-15)
BEND = 0.03
BEND_PS = 0.5e-12
MOST_POINTS = 6
ROUNDS = 3

# quick input edge and light load of the capacitance run, as signoff's arcs check drives it
QUICK = 50e-12


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class CmlCell:
    """A single-input CML cell: one input pair and its output pairs, each output following
    the input (sense +1) or its complement (sense -1)."""

    name: str
    ports: tuple
    pair: tuple
    outputs: tuple

    def sense(self, output):
        for name, sense in self.outputs:
            if name == output:
                return sense
        raise CharacteriseError(f"{self.name} has no output {output}")


CML_CELLS = {
    "elvane_cmlbuf_2": CmlCell("elvane_cmlbuf_2", ("A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"), ("A", "A_N"), (("Y", 1), ("Y_N", -1))),
}


@dataclasses.dataclass(frozen=True)
class LatchCell:
    """A CML D-latch: open while the clock pair's first pin is high, when each output follows the
    data pair's first pin (sense +1) or its complement (sense -1), and holding while it is low."""

    name: str
    ports: tuple
    data: tuple
    clock: tuple
    outputs: tuple


LATCH_CELLS = {
    "elvane_cmllat_2": LatchCell("elvane_cmllat_2", ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VDD", "VSS"), ("D", "D_N"),
                                 ("CLK", "CLK_N"), (("Q", 1), ("Q_N", -1))),
}

# cells with pins and no logic
BIAS_CELLS = {"elvane_bias": ("VREF", "VBN", "VDD", "VSS")}


# Timing of one run

@dataclasses.dataclass(frozen=True)
class Plan:
    """Times of a run that makes one rising and one falling input edge."""

    slew: float
    settle: float = 1.5e-9
    start: float = 0.2e-9

    @property
    def ramp(self):
        # a straight ramp whose 20% to 80% time is the slew
        return self.slew / 0.6

    @property
    def rise(self):
        return self.start

    @property
    def fall(self):
        return self.start + self.ramp + self.settle

    @property
    def end(self):
        return self.fall + self.ramp + self.settle


def settle_time(load):
    """Long enough for an output of 1.5 kohm to settle to 0.1% at this load, with its own
    capacitance of about 20 fF added."""
    return max(1.5e-9, 7 * 1.5e3 * (load + 20e-15) + 0.5e-9)


def _number(value):
    return f"{value:.6g}"


def edge_deck(cell, vdd, slew, load, quiet=False):
    """The deck of one point: a rising then a falling input edge at this slew, both outputs
    at this load, VBN from elvane_bias with its own supply. Prints delays, slews, energies,
    standing power and input charge."""
    plan = Plan(slew, settle_time(load))
    low, high = vdd - SWING, vdd
    positive, negative = (name.lower() for name in cell.pair)
    nodes = " ".join(port.lower() for port in cell.ports)
    times = {"t_rise": plan.rise, "t_fall": plan.fall, "t_end": plan.end}
    lines = [
        f"* {cell.name}: one rising and one falling edge, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF",
        f"xdut {nodes} {cell.name}",
        "xbias bias_vref vbn bias_vdd vss elvane_bias",
        f"vbias_vref bias_vref 0 {VREF}",
        f"vbias_vdd bias_vdd 0 {_number(vdd)}",
        f"vvdd vdd 0 {_number(vdd)}",
        "vvss vss 0 0",
        f"v{positive} {positive} 0 pulse({_number(low)} {_number(high)} {_number(plan.rise)} {_number(plan.ramp)} "
        f"{_number(plan.ramp)} {_number(plan.settle)} 1)",
        f"v{negative} {negative} 0 pulse({_number(high)} {_number(low)} {_number(plan.rise)} {_number(plan.ramp)} "
        f"{_number(plan.ramp)} {_number(plan.settle)} 1)",
    ]
    lines += [f"cload_{name.lower()} {name.lower()} 0 {_number(load)}" for name, _ in cell.outputs]
    lines += [".option noinit gminsteps=0", ".control",
              f"tran {_number(min(plan.ramp, 2e-12) / 4)} {_number(plan.end + 20e-12)} 0 {_number(min(plan.ramp / 10, 5e-12))}"]

    # input crossings at the CML midpoint, the middle of each ramp
    lines += [f"let in_rise = {_number(plan.rise + plan.ramp / 2)}", f"let in_fall = {_number(plan.fall + plan.ramp / 2)}"]
    for name, sense in cell.outputs:
        node = name.lower()
        lines += [f"meas tran {node}_at_rise find v({node}) at={_number(times['t_rise'])}",
                  f"meas tran {node}_at_fall find v({node}) at={_number(times['t_fall'])}",
                  f"meas tran {node}_at_end find v({node}) at={_number(times['t_end'])}"]
        # the input's rising edge makes this output rise where sense is +1. Levels are taken
        # as shares of the way from the settled level before the edge to the one after it
        for edge, start, before, after in (("rise", "t_rise", "at_rise", "at_fall"), ("fall", "t_fall", "at_fall", "at_end")):
            goes_up = (edge == "rise") == (sense > 0)
            out_edge = "rise" if goes_up else "fall"
            key = f"{node}_{out_edge}"
            lines += [
                f"let {key}_p20 = {node}_{before} + 0.2 * ({node}_{after} - {node}_{before})",
                f"let {key}_p50 = {node}_{before} + 0.5 * ({node}_{after} - {node}_{before})",
                f"let {key}_p80 = {node}_{before} + 0.8 * ({node}_{after} - {node}_{before})",
                f"meas tran {key}_t50 when v({node})=$&{key}_p50 {out_edge}=1 from={_number(times[start])}",
                f"meas tran {key}_ta when v({node})=$&{key}_p20 {out_edge}=1 from={_number(times[start])}",
                f"meas tran {key}_tb when v({node})=$&{key}_p80 {out_edge}=1 from={_number(times[start])}",
                f"let delay_{key} = {key}_t50 - in_{edge}",
                f"let slew_{key} = {key}_tb - {key}_ta",
                f"print delay_{key} slew_{key}",
            ]

    # supply energy of each edge beyond the standing current, and the standing power of each state
    for edge, start, stop in (("rise", "t_rise", "t_fall"), ("fall", "t_fall", "t_end")):
        span = times[stop] - times[start]
        lines += [f"meas tran q_vdd_{edge} integ i(vvdd) from={_number(times[start])} to={_number(times[stop])}",
                  f"meas tran i_vdd_{edge} find i(vvdd) at={_number(times[stop])}",
                  f"let energy_{edge} = -{_number(vdd)} * (q_vdd_{edge} - i_vdd_{edge} * {_number(span)})",
                  f"print energy_{edge}"]
        for pin in (positive, negative):
            lines += [f"meas tran q_{pin}_{edge} integ i(v{pin}) from={_number(times[start])} to={_number(times[stop])}",
                      f"let charge_{pin}_{edge} = abs(q_{pin}_{edge})", f"print charge_{pin}_{edge}"]
    lines += [f"meas tran i_vdd_low find i(vvdd) at={_number(times['t_rise'])}",
              f"meas tran i_vdd_high find i(vvdd) at={_number(times['t_fall'])}",
              f"let power_low = -{_number(vdd)} * i_vdd_low", f"let power_high = -{_number(vdd)} * i_vdd_high",
              "print power_low power_high", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def edge_figures(cell):
    names = ["energy_rise", "energy_fall", "power_low", "power_high"]
    names += [f"charge_{pin.lower()}_{edge}" for pin in cell.pair for edge in ("rise", "fall")]
    for name, sense in cell.outputs:
        for edge in ("rise", "fall"):
            names += [f"delay_{name.lower()}_{edge}", f"slew_{name.lower()}_{edge}"]
    return names


@dataclasses.dataclass
class Point:
    """What one run measured: per output and output edge its delay and slew, the supply
    energy of each input edge, each input pin's charge on each input edge (keyed by the
    pair's first pin's edge) and the standing power of each input state."""

    delay: dict
    slew: dict
    energy: dict
    charge: dict
    power: dict


def read_point(cell, values):
    """A Point from the printed figures, refusing a missing, negative or absurd one."""
    missing = [name for name in edge_figures(cell) if name not in values]
    if missing:
        raise CharacteriseError(f"{cell.name}: the run printed no {', '.join(missing)}")
    delay, slew = {}, {}
    for name, _ in cell.outputs:
        for edge in ("rise", "fall"):
            key = (name, edge)
            delay[key] = values[f"delay_{name.lower()}_{edge}"]
            slew[key] = values[f"slew_{name.lower()}_{edge}"]
            if not 0 < slew[key] < 1e-8:
                raise CharacteriseError(f"{cell.name}: {name} {edge} slew of {slew[key]:g} s is not a slew")
            if not -1e-9 < delay[key] < 1e-8:
                raise CharacteriseError(f"{cell.name}: {name} {edge} delay of {delay[key]:g} s is not a delay")
    power = {"low": values["power_low"], "high": values["power_high"]}
    if min(power.values()) <= 0:
        raise CharacteriseError(f"{cell.name}: a standing power of {min(power.values()):g} W; the tail draws no current")
    charge = {(pin, edge): values[f"charge_{pin.lower()}_{edge}"] for pin in cell.pair for edge in ("rise", "fall")}
    return Point(delay, slew, {edge: values[f"energy_{edge}"] for edge in ("rise", "fall")}, charge, power)


# The latch's tables

# The latch deck's edges in order, starting with the clock high and the data low: the pair that
# moves, its first pin's level after the edge, and whether the edge is one of the table's, at
# its slew. The others are quick edges that set the latch up for the next one of the table's.
SEQUENCE = (
    ("data", 1, True),
    ("data", 0, True),
    ("clock", 0, False),
    ("data", 1, False),
    ("clock", 1, True),
    ("clock", 0, False),
    ("data", 0, False),
    ("clock", 1, True),
)

# Time after a quick edge. signoff walks up to an edge with 2 ns between inputs; on the extracted
# latch at typ_1p20V_27C, 2 ns in place of 0.5 ns moved no delay by more than 0.3 ps and no slew
# by more than 0.4 ps.
PREP = 0.5e-9

# Longest time step of the latch's runs. The sequence is long and mostly flat, so the buffer's
# ramp / 10 would cost five times the run time at 10 ps. Against 2 ps, 10 ps moved no delay of
# the extracted latch by more than 0.8 ps (0.6%) and no slew by more than 0.1 ps, at 10 ps and
# 1 fF and at typ_1p20V_27C.
MOST_STEP = 10e-12


def latch_states():
    """(clock, data, stored) before the first edge of the sequence and after each."""
    clock, data, stored = 1, 0, 0
    states = [(clock, data, stored)]
    for pair, level, _ in SEQUENCE:
        clock, data = (level, data) if pair == "clock" else (clock, level)
        stored = data if clock else stored
        states.append((clock, data, stored))
    return states


def latch_times(slew, load):
    """(start, ramp) of each edge of the sequence, and the end of the run."""
    settle, at, times = settle_time(load), 0.2e-9, []
    for _, _, measured in SEQUENCE:
        ramp = (slew if measured else QUICK) / 0.6
        times.append((at, ramp))
        at += ramp + (settle if measured else PREP)
    return times, at


def pwl(cell, starts, edges, vdd):
    """PWL points of each input pin. starts gives each pair's first pin's level at 0 ("data" or
    "clock"), edges are (pair, level after, ramp start, ramp). Ramps of one pin that overlap add
    up (a pulse shorter than its edges has a flat top short of the rail), and the second pin of a
    pair moves the other way."""
    points = {}
    for pair, pins in (("data", cell.data), ("clock", cell.clock)):
        level, ramps = starts[pair], []
        for moved, after, start, ramp in sorted((edge for edge in edges if edge[0] == pair), key=lambda edge: edge[2]):
            if after == level:
                raise CharacteriseError(f"{cell.name}: an edge of {pins[0]} to the level it holds")
            ramps.append((start, ramp, after - level))
            level = after
        times = numpy.unique([0.0, *(time for start, ramp, _ in ramps for time in (start, start + ramp))])
        shares = starts[pair] + sum((step * numpy.clip((times - start) / ramp, 0, 1) for start, ramp, step in ramps), 0 * times)
        shares = numpy.clip(shares, 0, 1)
        for pin, share in zip(pins, (shares, 1 - shares)):
            points[pin] = [(float(time), vdd - SWING * (1 - float(value))) for time, value in zip(times, share)]
    return points


def _pwl_text(points):
    return " ".join(f"{_number(time)} {_number(volts)}" for time, volts in points)


def latch_sources(cell, points):
    return [f"v{pin.lower()} {pin.lower()} 0 pwl({_pwl_text(points[pin])})" for pin in (*cell.data, *cell.clock)]


def latch_fixture(cell, vdd, load):
    """The latch, its supplies and VBN from elvane_bias with its own supply, both outputs at load."""
    nodes = " ".join(port.lower() for port in cell.ports)
    return [f"xdut {nodes} {cell.name}",
            "xbias bias_vref vbn bias_vdd vss elvane_bias",
            f"vbias_vref bias_vref 0 {VREF}",
            f"vbias_vdd bias_vdd 0 {_number(vdd)}",
            f"vvdd vdd 0 {_number(vdd)}",
            "vvss vss 0 0",
            *(f"cload_{name.lower()} {name.lower()} 0 {_number(load)}" for name, _ in cell.outputs)]


def latch_deck(cell, vdd, slew, load):
    """The deck of one point: the sequence's edges, both outputs at this load, VBN from elvane_bias
    with its own supply. Prints delays, slews and energies of the table's edges, the input pins'
    charge on every edge and the standing power after each."""
    times, end = latch_times(slew, load)
    states = latch_states()
    edges = [(pair, level, start, ramp) for (pair, level, _), (start, ramp) in zip(SEQUENCE, times)]
    points = pwl(cell, {"clock": 1, "data": 0}, edges, vdd)
    lines = [f"* {cell.name}: data and clock edges, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF",
             *latch_fixture(cell, vdd, load), *latch_sources(cell, points)]
    lines += [".option noinit gminsteps=0", ".control",
              f"tran {_number(min(slew / 0.6, 2e-12) / 4)} {_number(end + 20e-12)} 0 {_number(MOST_STEP)}"]

    for k, ((pair, _, measured), (start, ramp)) in enumerate(zip(SEQUENCE, times)):
        stop = times[k + 1][0] if k + 1 < len(times) else end
        pins = cell.data if pair == "data" else cell.clock
        if measured:
            # levels as shares of the way from the output's level at the edge's start to the one at the next edge's
            lines.append(f"let in_e{k} = {_number(start + ramp / 2)}")
            for name, sense in cell.outputs:
                node, key = name.lower(), f"e{k}_{name.lower()}"
                before, after = states[k][2], states[k + 1][2]
                if before == after:
                    raise CharacteriseError(f"{cell.name}: edge {k} of the sequence does not switch {name}")
                out_edge = "rise" if (after == 1) == (sense > 0) else "fall"
                lines += [
                    f"meas tran {key}_at find v({node}) at={_number(start)}",
                    f"meas tran {key}_to find v({node}) at={_number(stop)}",
                    f"let {key}_p20 = {key}_at + 0.2 * ({key}_to - {key}_at)",
                    f"let {key}_p50 = {key}_at + 0.5 * ({key}_to - {key}_at)",
                    f"let {key}_p80 = {key}_at + 0.8 * ({key}_to - {key}_at)",
                    f"meas tran {key}_t50 when v({node})=$&{key}_p50 {out_edge}=1 from={_number(start)}",
                    f"meas tran {key}_ta when v({node})=$&{key}_p20 {out_edge}=1 from={_number(start)}",
                    f"meas tran {key}_tb when v({node})=$&{key}_p80 {out_edge}=1 from={_number(start)}",
                    f"let delay_{key} = {key}_t50 - in_e{k}",
                    f"let slew_{key} = {key}_tb - {key}_ta",
                    f"print delay_{key} slew_{key}",
                ]
            lines += [f"meas tran q_vdd_e{k} integ i(vvdd) from={_number(start)} to={_number(stop)}",
                      f"meas tran i_vdd_e{k} find i(vvdd) at={_number(stop)}",
                      f"let energy_e{k} = -{_number(vdd)} * (q_vdd_e{k} - i_vdd_e{k} * {_number(stop - start)})",
                      f"print energy_e{k}"]
        for pin in (name.lower() for name in pins):
            lines += [f"meas tran q_{pin}_e{k} integ i(v{pin}) from={_number(start)} to={_number(stop)}",
                      f"let charge_{pin}_e{k} = abs(q_{pin}_e{k})", f"print charge_{pin}_e{k}"]
        lines += [f"meas tran i_vdd_s{k} find i(vvdd) at={_number(stop)}", f"let power_s{k} = -{_number(vdd)} * i_vdd_s{k}",
                  f"print power_s{k}"]
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def latch_figures(cell):
    names = []
    for k, (pair, _, measured) in enumerate(SEQUENCE):
        if measured:
            names += [f"{kind}_e{k}_{name.lower()}" for name, _ in cell.outputs for kind in ("delay", "slew")]
            names.append(f"energy_e{k}")
        names += [f"charge_{pin.lower()}_e{k}" for pin in (cell.data if pair == "data" else cell.clock)]
        names.append(f"power_s{k}")
    return names


def read_latch_point(cell, values):
    """A Point of the latch deck: delay and slew keyed (related pin, output, output edge), energy
    likewise, charge (pin, its edge) and standing power by state (clock, data, stored)."""
    missing = [name for name in latch_figures(cell) if name not in values]
    if missing:
        raise CharacteriseError(f"{cell.name}: the run printed no {', '.join(missing)}")
    states = latch_states()
    delay, slew, energy, charges, powers = {}, {}, {}, {}, {}
    for k, (pair, level, measured) in enumerate(SEQUENCE):
        pins = cell.data if pair == "data" else cell.clock
        for pin, pin_level in zip(pins, (level, 1 - level)):
            edge = "rise" if pin_level else "fall"
            charges.setdefault((pin, edge), []).append((measured, values[f"charge_{pin.lower()}_e{k}"]))
        powers.setdefault(states[k + 1], []).append(values[f"power_s{k}"])
        if not measured:
            continue
        for name, sense in cell.outputs:
            out_edge = "rise" if (states[k + 1][2] == 1) == (sense > 0) else "fall"
            key = (pins[0], name, out_edge)
            delay[key], slew[key] = values[f"delay_e{k}_{name.lower()}"], values[f"slew_e{k}_{name.lower()}"]
            energy[key] = values[f"energy_e{k}"]
            if not 0 < slew[key] < 1e-8:
                raise CharacteriseError(f"{cell.name}: {pins[0]} to {name} {out_edge} slew of {slew[key]:g} s is not a slew")
            if not -1e-9 < delay[key] < 1e-8:
                raise CharacteriseError(f"{cell.name}: {pins[0]} to {name} {out_edge} delay of {delay[key]:g} s is not a delay")
    power = {state: statistics_mean(found) for state, found in powers.items()}
    if min(power.values()) <= 0:
        raise CharacteriseError(f"{cell.name}: a standing power of {min(power.values()):g} W; the tail draws no current")
    # a pin's charge on the table's edges where it has them (the data pins' with the latch open), else on the quick ones
    charge = {key: statistics_mean([value for measured, value in found if measured] or [value for _, value in found])
              for key, found in charges.items()}
    return Point(delay, slew, energy, charge, power)


class Runner:
    """Runs the points of one cell at one corner, each in its own folder, and keeps what it measured."""

    def __init__(self, cell, netlists, corner_name, folder, workers=None):
        if {**CML_CELLS, **LATCH_CELLS}.get(cell.name) != cell:
            raise CharacteriseError(f"{cell.name} is not a CML cell of the library")
        self.cell, self.netlists, self.folder = cell, [Path(path) for path in netlists], Path(folder)
        for path in self.netlists:
            if not path.is_file():
                raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
        self.corner_name, self.corner = corner_name, spice.corner(corner_name)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.points = {}

    def folder_of(self, slew, load):
        return self.folder / f"s{slew * 1e12:.4g}ps_l{load * 1e15:.4g}fF"

    def one(self, key):
        slew, load = key
        if isinstance(self.cell, LatchCell):
            deck, figures, read = latch_deck(self.cell, self.corner.vdd, slew, load), latch_figures(self.cell), read_latch_point
        else:
            deck, figures, read = edge_deck(self.cell, self.corner.vdd, slew, load), edge_figures(self.cell), read_point
        values = spice.run(deck, self.netlists, self.corner, self.folder_of(slew, load), figures=figures)
        return read(self.cell, values)

    def run(self, keys):
        """Simulate every (slew, load) not yet simulated; each ngspice run takes one core."""
        fresh = sorted({key for key in keys if key not in self.points})
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            for key, point in zip(fresh, pool.map(self.one, fresh)):
                self.points[key] = point
        return [self.points[key] for key in keys]


# Grid

def figures_of_point(point):
    """The values that the grid must follow: every delay and slew."""
    return [*point.delay.values(), *point.slew.values()]


def bends(low, middle, high, at_low, at_middle, at_high):
    """Whether straight-line interpolation between low and high misses the value at middle."""
    share = (middle - low) / (high - low)
    for left, centre, right in zip(at_low, at_middle, at_high):
        guess = left + share * (right - left)
        if abs(guess - centre) > max(BEND * abs(centre), BEND_PS):
            return True
    return False


def midpoint(low, high):
    """The geometric middle, kept to as few digits as still fall strictly between the ends."""
    middle = math.sqrt(low * high)
    for digits in range(2, 8):
        rounded = float(f"{middle:.{digits}g}")
        if low < rounded < high:
            return rounded
    return middle


def refine(points, evaluate, most=MOST_POINTS, rounds=ROUNDS):
    """Axis points, with geometric midpoints added where the curve bends between neighbours.

    evaluate takes a list of axis values and returns, for each, the list of figures there.
    Stops after rounds rounds, when no midpoint bends, or at most points.
    """
    points = sorted(set(points))
    if len(points) < 2 or points[0] <= 0:
        raise CharacteriseError(f"an axis needs two or more positive points, not {points}")
    if most < len(points):
        raise CharacteriseError(f"an axis of {len(points)} points cannot be kept to {most}")
    settled = set()
    for _ in range(rounds):
        intervals = [(low, high) for low, high in zip(points, points[1:]) if (low, high) not in settled]
        if not intervals or len(points) >= most:
            break
        middles = [midpoint(low, high) for low, high in intervals]
        found = dict(zip(points + middles, evaluate(points + middles)))
        bent = []
        for (low, high), middle in zip(intervals, middles):
            if bends(low, middle, high, found[low], found[middle], found[high]):
                bent.append((abs(middle - low) + abs(high - middle), low, high, middle))
            else:
                settled.add((low, high))
        if not bent:
            break
        # the widest bends first, while room is left
        for _, low, high, middle in sorted(bent, reverse=True)[:most - len(points)]:
            points.append(middle)
            settled.discard((low, high))
        points.sort()
    return points


def grid(runner, slews=SLEWS, loads=LOADS):
    """Slew and load points for the tables: each axis refined along the middle of the other."""
    middle_load = loads[len(loads) // 2]
    chosen_slews = refine(slews, lambda values: [figures_of_point(point) for point in runner.run([(slew, middle_load) for slew in values])])
    middle_slew = chosen_slews[len(chosen_slews) // 2]
    chosen_loads = refine(loads, lambda values: [figures_of_point(point) for point in runner.run([(middle_slew, load) for load in values])])
    return chosen_slews, chosen_loads


# Cell data for the writer

def cml_cell_data(runner, slews, loads, vdd):
    """Everything the Liberty writer needs of one CML cell at one corner."""
    cell = runner.cell
    points = runner.run([(slew, load) for slew in slews for load in loads])
    table = dict(zip([(slew, load) for slew in slews for load in loads], points))
    quick = runner.run([(QUICK, loads[0])])[0]
    arcs = []
    for output, sense in cell.outputs:
        for related in cell.pair:
            # the complement pin moves the other way, so its sense is the other one
            pin_sense = sense if related == cell.pair[0] else -sense
            tables = {}
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"] = [[table[(slew, load)].delay[(output, edge)] for load in loads] for slew in slews]
                tables[f"{edge}_transition"] = [[table[(slew, load)].slew[(output, edge)] for load in loads] for slew in slews]
            arcs.append(liberty.Arc(output, related, "positive_unate" if pin_sense > 0 else "negative_unate", tables))

    # internal energy: each output of the pair carries half of an input edge's energy,
    # less the C x VDD^2 / 2 that Liberty's switching power counts for the output's load
    energy = {}
    for output, sense in cell.outputs:
        for edge in ("rise", "fall"):
            # the input edge that makes this output edge
            input_edge = edge if sense > 0 else ("fall" if edge == "rise" else "rise")
            energy[(output, edge)] = [[table[(slew, load)].energy[input_edge] / len(cell.outputs) - load * vdd ** 2 / 2
                                       for load in loads] for slew in slews]

    # charge over swing; the second pin of the pair moves the other way
    capacitance = {}
    for pin in cell.pair:
        for edge in ("rise", "fall"):
            pin_edge = edge if pin == cell.pair[0] else ("fall" if edge == "rise" else "rise")
            capacitance[(pin, pin_edge)] = quick.charge[(pin, edge)] / SWING
    leakage = {state: statistics_mean([point.power[state] for point in points]) for state in ("low", "high")}
    return liberty.CmlData(cell.name, cell.pair, cell.outputs, slews, loads, arcs, energy, capacitance, leakage)


def statistics_mean(values):
    if not values:
        raise CharacteriseError("no value to average")
    return sum(values) / len(values)


def latch_cell_data(runner, slews, loads, vdd, constraints):
    """Everything the Liberty writer needs of a latch at one corner, with its constraints as
    constraint_tables gives them."""
    cell = runner.cell
    keys = [(slew, load) for slew in slews for load in loads]
    table = dict(zip(keys, runner.run(keys)))
    quick = runner.run([(QUICK, loads[0])])[0]
    arcs, energy = [], {}
    for output, sense in cell.outputs:
        for related, kind, timing_sense in ((cell.clock[0], "rising_edge", "non_unate"),
                                            (cell.data[0], "combinational", "positive_unate" if sense > 0 else "negative_unate")):
            tables = {}
            for edge in ("rise", "fall"):
                key = (related, output, edge)
                tables[f"cell_{edge}"] = [[table[(slew, load)].delay[key] for load in loads] for slew in slews]
                tables[f"{edge}_transition"] = [[table[(slew, load)].slew[key] for load in loads] for slew in slews]
                # as the buffer's: half of the edge's energy, less the load's C x VDD^2 / 2
                energy[(output, related, edge)] = [[table[(slew, load)].energy[key] / len(cell.outputs) - load * vdd ** 2 / 2
                                                    for load in loads] for slew in slews]
            arcs.append(liberty.Arc(output, related, timing_sense, tables, kind))
    capacitance = {key: charge / SWING for key, charge in quick.charge.items()}
    leakage = {state: statistics_mean([point.power[state] for point in table.values()]) for state in quick.power}
    return liberty.LatchData(cell.name, cell.data, cell.clock, cell.outputs, slews, loads, arcs, energy, capacitance, leakage,
                             list(CONSTRAINT_SLEWS), constraints)


# Setup, hold and pulse width of the latch

# The constraint tables run over the clock's slew (rows) and the data's slew (columns), the
# pulse width over the clock's slew.
CONSTRAINT_SLEWS = (10e-12, 50e-12, 250e-12)

# Each search simulates both ends of its bracket, then halves it this many times
STEPS = 8

# At a stated setup or pulse width the outputs take the new value with a delay at most PUSH
# above that with a long gap.
PUSH = 0.1

# At a stated hold each output stays on its side of the level where its stored value is judged,
# as signoff's configuration states it: a 1 at VDD - 0.05 V or above, a 0 at VDD - 0.25 V or
# below. signoff counts a glitch only past these levels, and a bound of 10% of the swing from
# where the output settles made holds that it found 30% too long on the resized latch.
JUDGED = {1: 0.05, 0: 0.25}

# An output is at a level within NEAR of the swing. A run ends TAIL after its last edge, where
# the resized latch's outputs may still lie 8% short of where they settle, so NEAR only tells
# an output that took the new value from one that fell back.
NEAR = 0.25

# Longest time step of the searches' runs. Against 2 ps it moved the setup at 50 ps slews by 2 ps
# on the schematics and 0.1 ps on the extracted latch at typ_1p20V_27C, and the hold and pulse
# width by less, in a quarter of the time.
SEARCH_STEP = 10e-12

# a gap long enough that the second edge meets a settled latch, beyond both edges' ramps
LONG = 0.5e-9
# time from t = 0 to the first ramp, and after the last one's end
LEAD = 50e-12
TAIL = 0.3e-9


@dataclasses.dataclass(frozen=True)
class Search:
    """One entry of a constraint table. kind is setup, hold or pulse; edge is the data pin's edge
    (for pulse, the one it made before the pulse, so rise stores 1); related and constrained are
    the clock's and the data's slews (for pulse, constrained is 0 and the data edge is quick)."""

    kind: str
    edge: str
    related: float
    constrained: float

    @property
    def new(self):
        return 1 if self.edge == "rise" else 0

    def bracket(self, delay=0.0):
        """Ends in s. Both move out with the slews, and the setup's and pulse width's high end with
        delay, the outputs' slower delay in the run with a long gap: resizing the latch from its
        first layout made the setup at 10 ps slews 80 ps where it had been 45."""
        both = self.related + self.constrained
        if self.kind == "pulse":
            return 0.0, 20e-12 + 2 * delay + self.related
        if self.kind == "setup":
            return -20e-12 - both / 4, 20e-12 + 2 * delay + 0.7 * both
        return -20e-12 - both / 4, 150e-12 + 0.7 * both

    @property
    def long(self):
        return LONG + (self.related + self.constrained) / 0.6

    @property
    def start(self):
        """(clock, data) at the start, with the old value stored."""
        return (0, self.new) if self.kind == "pulse" else (1, 1 - self.new)


def trial_edges(search, gap):
    """(start levels, edges as (pair, level after, time of the 50% crossing, slew), the time that
    delays are taken from, the level the latch must hold at the end)."""
    new, old = search.new, 1 - search.new
    clock, data = search.related, search.constrained
    if search.kind == "setup":
        starts, edges = {"clock": 1, "data": old}, [("data", new, 0.0, data), ("clock", 0, gap, clock)]
    elif search.kind == "hold":
        starts, edges = {"clock": 1, "data": old}, [("clock", 0, 0.0, clock), ("data", new, gap, data)]
    elif search.kind == "pulse":
        starts, edges = {"clock": 0, "data": new}, [("clock", 1, 0.0, clock), ("clock", 0, gap, clock)]
    else:
        raise CharacteriseError(f"no constraint of kind {search.kind}")
    shift = LEAD - min(time - slew / 1.2 for _, _, time, slew in edges)
    edges = [(pair, level, time + shift, slew) for pair, level, time, slew in edges]
    return starts, edges, shift, old if search.kind == "hold" else new


def trial_points(cell, search, gap, vdd):
    """PWL points of each input pin and the run's end."""
    starts, edges, _, _ = trial_edges(search, gap)
    ramps = sorted(((time - slew / 1.2, pair, level, slew / 0.6) for pair, level, time, slew in edges), key=lambda ramp: ramp[0])
    points = pwl(cell, starts, [(pair, level, start, ramp) for start, pair, level, ramp in ramps], vdd)
    return points, max(start + ramp for start, _, _, ramp in ramps) + TAIL


def constraint_deck(cell, vdd, search, load, nodesets=()):
    """The deck of a search, less its sources' shape, which each trial sets: the latch from its
    start state, with nodesets from start_nodes."""
    points, _ = trial_points(cell, search, search.long, vdd)
    lines = [f"* {cell.name}: {search.kind} of D {search.edge}, clock slew {search.related * 1e12:g} ps, "
             f"data slew {search.constrained * 1e12:g} ps, load {load * 1e15:g} fF",
             *latch_fixture(cell, vdd, load), *latch_sources(cell, points), *nodesets, ".option noinit gminsteps=0"]
    return "\n".join(lines) + "\n"


def start_deck(cell, vdd, start, load):
    """The latch at start, (clock, data) with the clock pair's and data pair's first pins, holding
    the other data level where the clock is low: its nodes, written out by wrnodev. An open latch
    takes an operating point, and a closed one closes and then has its data moved, a PREP apart,
    and runs 2 ns more, as long as signoff leaves between inputs."""
    clock, data = start
    lines = [f"* {cell.name}: nodes with the clock at {clock} and the data at {data}", *latch_fixture(cell, vdd, load)]
    if clock:
        points = pwl(cell, {"clock": 1, "data": data}, [], vdd)
        analysis = "op"
    else:
        ramp = QUICK / 0.6
        points = pwl(cell, {"clock": 1, "data": 1 - data}, [("clock", 0, LEAD, ramp), ("data", data, LEAD + ramp + PREP, ramp)], vdd)
        analysis = f"tran 1p {_number(LEAD + 2 * (ramp + PREP) + 2e-9)} 0 {_number(SEARCH_STEP)}"
    lines += [*latch_sources(cell, points), ".option noinit gminsteps=0", ".control", analysis, "wrnodev start.txt", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def start_nodes(cell, netlists, corner_name, folder, start, load):
    """.nodeset lines of every node at a search's start state. Each trial's operating point then
    converges at once, where from nothing it takes ngspice's source stepping, a third of a trial,
    and a closed latch's is led to the stored level."""
    corner, folder = spice.corner(corner_name), Path(folder)
    spice.run(start_deck(cell, corner.vdd, start, load), netlists, corner, folder)
    path = folder / "start.txt"
    if not path.is_file():
        raise CharacteriseError(f"the operating point wrote no {path}")
    return read_nodesets(path)


def read_nodesets(path):
    """.nodeset lines of every node in a file that ngspice's wrnodev wrote."""
    lines = []
    for line in Path(path).read_text(errors="replace").split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match or not re.fullmatch(spice.NUMBER, match[2]):
            raise CharacteriseError(f"{path}: cannot read {line.strip()!r}")
        lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise CharacteriseError(f"{path} holds no node")
    return lines


# Waveforms

@dataclasses.dataclass
class Waves:
    time: numpy.ndarray
    volts: dict


def read_waves(path, names, end):
    """The waveforms that wrdata wrote (one time column and names' columns), refusing a missing,
    short or garbled file. Lines on top that begin with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    # a note on top, as test cases that we generate carry
    while len(lines) > 1 and lines[0].startswith("#"):
        lines = lines[1:]
    header = lines[0].split()
    if header != ["time", *(f"v({name.lower()})" for name in names)]:
        raise CharacteriseError(f"{path}: the columns are {' '.join(header) or 'missing'}, not time and {', '.join(names)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise CharacteriseError(f"{path}: a row is not made of numbers") from None
    if len(rows) < 2 or any(len(row) != len(names) + 1 for row in rows):
        raise CharacteriseError(f"{path}: {len(rows)} rows that do not each hold {len(names) + 1} numbers")
    rows = numpy.array(rows)
    if not numpy.isfinite(rows).all() or (numpy.diff(rows[:, 0]) < 0).any():
        raise CharacteriseError(f"{path}: a value is not finite, or time runs back")
    if rows[-1, 0] < end * (1 - 1e-6):
        raise CharacteriseError(f"{path}: the run stops at {rows[-1, 0]:g} s, short of {end:g} s")
    return Waves(rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(names)})


def output_levels(cell, waves):
    """(low, high) of the outputs at the start of a run, where one of the pair sits at each."""
    low, high = sorted(waves.volts[name][0] for name, _ in cell.outputs[:2])
    if high - low < SWING / 2:
        raise CharacteriseError(f"{cell.name}: the outputs start {high - low:.3g} V apart, not a CML swing")
    return low, high


def level_of(cell, name, stored, low, high):
    return high if (stored == 1) == (dict(cell.outputs)[name] > 0) else low


def ends_of(cell, waves):
    return {name: float(waves.volts[name][-1]) for name, _ in cell.outputs}


def delays(cell, waves, ends, since):
    """{output: time from since to its last crossing of the middle of the swing toward its level
    in ends, or None where it does not end within NEAR of the swing of that level}."""
    low, high = output_levels(cell, waves)
    middle, found = (low + high) / 2, {}
    for name, _ in cell.outputs:
        volts = waves.volts[name]
        toward = (volts > middle) == (ends[name] > middle)
        turns = numpy.nonzero(toward[1:] & ~toward[:-1])[0]
        if abs(volts[-1] - ends[name]) > NEAR * (high - low) or not len(turns):
            found[name] = None
            continue
        k = turns[-1]
        time = waves.time[k] + (middle - volts[k]) * (waves.time[k + 1] - waves.time[k]) / (volts[k + 1] - volts[k])
        found[name] = time - since
    return found


def glitches(cell, waves, stored, vdd):
    """{output: how far in V it goes past the level where the value that stored gives it is judged,
    toward the other level; zero or less where it stays clear}."""
    found = {}
    for name, sense in cell.outputs:
        level = 1 if (stored == 1) == (sense > 0) else 0
        volts, judged = waves.volts[name], vdd - JUDGED[level]
        found[name] = float((judged - volts if level else volts - judged).max())
    return found


def in_time(found, references):
    """Whether every output took its new value, each within PUSH of its delay with a long gap."""
    return all(found[name] is not None and found[name] <= (1 + PUSH) * references[name] for name in references)


def kept(found):
    """Whether every output kept its stored value inside the level where it is judged."""
    return all(volts <= 0 for volts in found.values())


def bisect(passes, low, high, steps=STEPS):
    """The least value known to pass, after simulating both ends of the bracket and halving it steps
    times. The low end must fail and the high end pass, else the boundary is not inside."""
    if not low < high:
        raise CharacteriseError(f"a bracket from {low:g} to {high:g} is empty")
    at_low, at_high = passes(low), passes(high)
    if at_low or not at_high:
        raise CharacteriseError(f"the bracket {low * 1e12:.4g} to {high * 1e12:.4g} ps does not hold the boundary: "
                                f"its low end {'passes' if at_low else 'fails'} and its high end {'passes' if at_high else 'fails'}")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# One ngspice process for all the trials of a search

class Session:
    """ngspice in pipe mode on one deck in its own folder, running one transient after another
    with its sources changed in between."""

    def __init__(self, deck, netlists, corner, folder, program="ngspice"):
        executable = shutil.which(program)
        if not executable:
            raise spice.SpiceError(f"{program} is not on the PATH")
        self.corner, self.folder, self.count = corner, Path(folder), 0
        path = spice.prepare(deck, netlists, corner, folder)
        environment = os.environ | {"PDK": spice.KIT, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(path.parent)}

        # one core slot for the whole life of the process
        self.slot = contextlib.ExitStack()
        held = self.slot.enter_context(cores.slot())
        self.log = (self.folder / "run.log").open("w")
        try:
            self.process = subprocess.Popen([executable, "-p", path.name], cwd=path.parent, env=environment, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                            pass_fds=(held,))
        except OSError:
            self.log.close()
            self.slot.close()
            raise
        try:
            self.ask(["set wr_singlescale", "set wr_vecnames"])
        except spice.SpiceError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        self.slot.close()

    def ask(self, commands):
        """Run the commands and return what ngspice printed, refusing an error or an early end."""
        self.count += 1
        mark = f"@@{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise spice.SpiceError(f"ngspice ended; see {self.folder}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise spice.SpiceError(f"ngspice ended before {mark}; see {self.folder}")
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if found := spice.errors_of(text):
            raise spice.SpiceError(f"ngspice: {found[0]}; see {self.folder}")
        return text

    def transient(self, points, end, names, stem):
        """Waves of one transient with the input pins' PWL points changed to these."""
        end = float(_number(end))
        commands = [f"alter @v{pin.lower()}[pwl] = [ {_pwl_text(shape)} ]" for pin, shape in points.items()]
        commands += [f"tran 0.5p {_number(end)} 0 {_number(SEARCH_STEP)}", f"wrdata {stem}.txt {' '.join(f'v({name.lower()})' for name in names)}",
                     "destroy all"]
        self.analyse(commands)
        return read_waves(self.folder / f"{stem}.txt", names, end)

    def analyse(self, commands):
        """ask, refusing commands that run no analysis or one at another temperature than the corner's."""
        text = self.ask(commands)
        temperatures = spice.temperatures_of(text)
        if not temperatures or any(abs(value - self.corner.temp) > 1e-3 for value in temperatures):
            raise spice.SpiceError(f"the analysis ran at {temperatures or 'no temperature'}, not the corner's {self.corner.temp:g} C; see {self.folder}")
        return text


def search_value(cell, netlists, corner_name, folder, search, load, nodesets=(), simulator=Session):
    """The stated value of one search. A run with a long gap gives each output's level at the end
    and, for setup and pulse width, its delay."""
    corner = spice.corner(corner_name)
    names = [*cell.data, *cell.clock, *(name for name, _ in cell.outputs)]
    with simulator(constraint_deck(cell, corner.vdd, search, load, nodesets), netlists, corner, folder) as session:

        def trial(gap):
            """(waves, the time delays are taken from)."""
            points, end = trial_points(cell, search, gap, corner.vdd)
            waves = session.transient(points, end, names, f"trial{session.count}")
            _, _, since, _ = trial_edges(search, gap)
            low, high = output_levels(cell, waves)
            if any(abs(waves.volts[name][0] - level_of(cell, name, 1 - search.new, low, high)) > NEAR * (high - low) for name, _ in cell.outputs):
                raise CharacteriseError(f"a run does not start with {1 - search.new} stored")
            return waves, since

        try:
            waves, since = trial(search.long)
            if search.kind == "hold":
                return bisect(lambda gap: kept(glitches(cell, trial(gap)[0], 1 - search.new, corner.vdd)), *search.bracket())
            ends = ends_of(cell, waves)
            references = delays(cell, waves, ends, since)
            if None in references.values():
                raise CharacteriseError("with a long gap an output does not take the new value")

            def takes(gap):
                waves, since = trial(gap)
                return in_time(delays(cell, waves, ends, since), references)

            return bisect(takes, *search.bracket(max(references.values())))
        except CharacteriseError as error:
            raise CharacteriseError(f"{cell.name} {search.kind} of {cell.data[0]} {search.edge}, {cell.clock[0]} at "
                                    f"{search.related * 1e12:g} ps, {cell.data[0]} at {search.constrained * 1e12:g} ps: {error}; see {folder}") from None


def searches():
    """Every search of a latch's tables, the pulse widths' first since their runs are the longest."""
    found = [Search("pulse", edge, related, 0.0) for edge in ("rise", "fall") for related in CONSTRAINT_SLEWS]
    found += [Search(kind, edge, related, constrained) for kind in ("setup", "hold") for edge in ("rise", "fall")
              for related in CONSTRAINT_SLEWS for constrained in CONSTRAINT_SLEWS]
    return found


def constraint_tables(cell, netlists, corner_name, folder, load, workers, measure=search_value, starts=start_nodes):
    """The latch's setup, hold and pulse width as liberty.Constraint. measure(cell, netlists,
    corner_name, folder, search, load, nodesets) gives one entry and starts(cell, netlists,
    corner_name, folder, start, load) the nodesets of a start state; each runs in its own folder."""
    folder = Path(folder)

    def one(search):
        name = f"{search.kind}_{search.edge}_r{search.related * 1e12:.4g}ps_c{search.constrained * 1e12:.4g}ps"
        return measure(cell, netlists, corner_name, folder / name, search, load, nodesets[search.start])

    every = searches()
    states = sorted({search.start for search in every})
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        found = pool.map(lambda start: starts(cell, netlists, corner_name, folder / f"start_c{start[0]}_d{start[1]}", start, load), states)
        nodesets = dict(zip(states, found))
        found = dict(zip(every, pool.map(one, every)))
    tables = []
    for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
        rows = {f"{edge}_constraint": [[found[Search(kind, edge, related, constrained)] for constrained in CONSTRAINT_SLEWS]
                                        for related in CONSTRAINT_SLEWS] for edge in ("rise", "fall")}
        tables.append(liberty.Constraint(cell.data[0], cell.clock[0], timing_type, rows))
    # the clock's high pulse must serve for storing either level
    widths = [max(found[Search("pulse", "rise", related, 0.0)], found[Search("pulse", "fall", related, 0.0)]) for related in CONSTRAINT_SLEWS]
    tables.append(liberty.Constraint(cell.clock[0], cell.clock[0], "min_pulse_width", {"rise_constraint": [widths]}))
    return tables

# Pins of the bias cell and VBN

def _charge_after_step(source, name, end=3e-9):
    """The charge that a source delivers from its step at 1 ns to end, less its standing current."""
    return [f"meas tran q_{name} integ i({source}) from=1n to={_number(end)}",
            f"meas tran i_{name}_end find i({source}) at={_number(end)}",
            f"let charge_{name} = abs(q_{name} - i_{name}_end * {_number(end - 1e-9)})"]


# VREF's charge follows the reference loop for tens of ns (5.6 fF after 2 ns, 6.9 fF after
# 10 ns, 6.7 fF after 50 ns on the schematic), so it is taken once the loop has settled
VREF_SETTLE = 50e-9


def bias_deck(vdd, step=0.01):
    """elvane_bias alone with a small step on VREF: the standing power, VREF's charge and VBN's value."""
    lines = [
        "* elvane_bias: standing power and VREF capacitance",
        "xbias vref vbn vdd vss elvane_bias",
        f"vvdd vdd 0 {_number(vdd)}",
        "vvss vss 0 0",
        f"vvref vref 0 pwl(0 {VREF} 1n {VREF} 1.01n {VREF + step})",
        ".option noinit gminsteps=0",
        ".control",
        f"tran 1p {_number(VREF_SETTLE + 1e-9)} 0 5p",
        "meas tran i_vdd find i(vvdd) at=1n",
        f"let power = -{_number(vdd)} * i_vdd",
        *_charge_after_step("vvref", "vref", VREF_SETTLE + 1e-9),
        "meas tran vbn_at find v(vbn) at=1n",
        "let vbn_v = vbn_at",
        "print power charge_vref vbn_v",
        "quit",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def vbn_deck(cell, vdd, vbn, step=0.01):
    """A CML cell with VBN driven at its bias value, stepped by a few mV: VBN's charge. Each input
    pair's first pin is high (a latch is open)."""
    nodes = " ".join(port.lower() for port in cell.ports)
    pairs = [(name.lower() for name in pair) for pair in ((cell.data, cell.clock) if isinstance(cell, LatchCell) else (cell.pair,))]
    lines = [
        f"* {cell.name}: VBN capacitance",
        f"xdut {nodes} {cell.name}",
        f"vvdd vdd 0 {_number(vdd)}",
        "vvss vss 0 0",
        *(line for positive, negative in pairs for line in (f"v{positive} {positive} 0 {_number(vdd)}",
                                                            f"v{negative} {negative} 0 {_number(vdd - SWING)}")),
        f"vvbn vbn 0 pwl(0 {_number(vbn)} 1n {_number(vbn)} 1.01n {_number(vbn + step)})",
        ".option noinit",
        ".control",
        "tran 1p 3n",
        *_charge_after_step("vvbn", "vbn"),
        "print charge_vbn",
        "quit",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def bias_data(netlist, corner_name, folder, step=0.01):
    corner = spice.corner(corner_name)
    values = spice.run(bias_deck(corner.vdd, step), [netlist], corner, Path(folder), figures=("power", "charge_vref", "vbn_v"))
    if values["power"] <= 0:
        raise CharacteriseError(f"elvane_bias draws no current at {corner_name}")
    return liberty.BiasData("elvane_bias", values["charge_vref"] / step, values["power"]), values["vbn_v"]


def vbn_capacitance(cell, netlist, corner_name, vbn, folder, step=0.01):
    corner = spice.corner(corner_name)
    values = spice.run(vbn_deck(cell, corner.vdd, vbn, step), [netlist], corner, Path(folder), figures=("charge_vbn",))
    return values["charge_vbn"] / step


# Whole library

def characterise(extracted, corner_name, folder, workers=None, areas=None):
    """The Liberty text of the CML library at one corner."""
    extracted, folder = Path(extracted), Path(folder)
    corner = spice.corner(corner_name)
    bias_netlist = extracted / "elvane_bias.spice"
    if not bias_netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {bias_netlist}; run signoff extract first")
    bias, vbn = bias_data(bias_netlist, corner_name, folder / "elvane_bias")
    cells = [bias]
    for name, cell in CML_CELLS.items():
        runner = Runner(cell, [extracted / f"{name}.spice", bias_netlist], corner_name, folder / name, workers)
        slews, loads = grid(runner)
        data = cml_cell_data(runner, slews, loads, corner.vdd)
        data.vbn_capacitance = vbn_capacitance(cell, extracted / f"{name}.spice", corner_name, vbn, folder / name / "vbn")
        cells.append(data)
    for name, cell in LATCH_CELLS.items():
        netlists = [extracted / f"{name}.spice", bias_netlist]
        runner = Runner(cell, netlists, corner_name, folder / name, workers)
        slews, loads = grid(runner)
        constraints = constraint_tables(cell, netlists, corner_name, folder / name / "constraints", loads[0], runner.workers)
        data = latch_cell_data(runner, slews, loads, corner.vdd, constraints)
        data.vbn_capacitance = vbn_capacitance(cell, extracted / f"{name}.spice", corner_name, vbn, folder / name / "vbn")
        cells.append(data)
    return liberty.write(corner_name, corner.vdd, corner.temp, corner.process, cells, areas or {})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.libchar")
    parser.add_argument("extracted", type=Path, help="folder of the netlists that signoff extract wrote")
    parser.add_argument("out", type=Path)
    parser.add_argument("--lef", type=Path, required=True, help="folder of the cells' LEF, for their areas")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: both CI corners")
    parser.add_argument("-j", "--jobs", type=int, help="runs at a time (default: one a core)")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    names = ["elvane_bias", *CML_CELLS, *LATCH_CELLS]
    areas = {name: liberty.lef_area(args.lef / f"{name}.lef", name) for name in names}
    for corner_name in args.corner or CORNERS:
        text = characterise(args.extracted, corner_name, args.out / "runs" / corner_name, args.jobs, areas)
        path = args.out / liberty.file_name(corner_name)
        path.write_text(text)
        print(f"{corner_name}: {', '.join(names)} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
