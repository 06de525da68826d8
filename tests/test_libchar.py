import math
from pathlib import Path

import numpy
import pytest

from elvane import libchar, liberty, spice
from elvane.libchar import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"
BIAS = ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl"
CASES = Path(__file__).parent / "cases" / "libchar"
CELL = libchar.CML_CELLS["elvane_cmlbuf_2"]
TYPICAL = "typ_1p20V_27C"


class Curve:
    """evaluate() for refine: one figure a point from shape, counting the calls."""

    def __init__(self, shape):
        self.shape, self.calls = shape, 0

    def __call__(self, values):
        self.calls += 1
        return [[self.shape(value)] for value in values]


def bump(height, miss, middles=(10,)):
    """Flat at height - miss, with height at the given midpoints, so the straight line misses them by miss."""
    return Curve(lambda x: height if x in middles else height - miss)


def root(x):
    return 100e-12 * math.sqrt(x)


# Bend limits

@pytest.mark.parametrize("share, expected", [(1.01, [1, 10, 100]), (0.99, [1, 100])])
def test_relative_bend_limit(share, expected):
    height = 100e-12
    assert libchar.BEND * height > libchar.BEND_PS
    assert libchar.refine([1, 100], bump(height, share * libchar.BEND * height)) == expected


@pytest.mark.parametrize("share, expected", [(1.01, [1, 10, 100]), (0.99, [1, 100])])
def test_bend_floor(share, expected):
    """At this height the share limit is half the floor, so only the floor decides."""
    height = libchar.BEND_PS / libchar.BEND / 2
    assert libchar.refine([1, 100], bump(height, share * libchar.BEND_PS)) == expected


@pytest.mark.parametrize("most, expected, calls", [
    (2, [1, 100], 0),
    (3, [1, 10, 100], 1),
    (4, [1, 10, 32, 100], 2),
])
def test_most_points(most, expected, calls):
    """The square root bends in every interval, so only most stops it."""
    curve = Curve(root)
    assert libchar.refine([1, 100], curve, most=most) == expected
    assert curve.calls == calls


@pytest.mark.parametrize("rounds, expected", [
    (0, [1, 100]),
    (1, [1, 10, 100]),
    (2, [1, 3.2, 10, 32, 100]),
])
def test_rounds(rounds, expected):
    curve = Curve(root)
    assert libchar.refine([1, 100], curve, most=100, rounds=rounds) == expected
    assert curve.calls == rounds


@pytest.mark.parametrize("points, most", [
    ([50e-12], 6),
    ([50e-12, 50e-12], 6),
    ([0, 50e-12], 6),
    ([-10e-12, 50e-12], 6),
    ([10e-12, 50e-12, 250e-12], 2),
])
def test_refine_refuses(points, most):
    curve = Curve(root)
    with pytest.raises(CharacteriseError):
        libchar.refine(points, curve, most=most)
    assert curve.calls == 0


# Widest bend and the one figure that bends

@pytest.mark.parametrize("points, expected", [
    ([1, 4, 100], [1, 4, 20, 100]),
    ([1, 97, 100], [1, 9.8, 97, 100]),
])
def test_widest_bend_first(points, expected):
    """Both intervals bend and there is room for one point: the wider one gets it, whichever side it is on."""
    curve = bump(100e-12, 100e-12, middles=(2, 20, 9.8, 98))
    assert libchar.refine(points, curve, most=4) == expected


@pytest.mark.parametrize("middle, expected", [
    ([20e-12, 10e-12, 10e-12], True),
    ([10e-12, 10e-12, 20e-12], True),
    ([10e-12, 10e-12, 10e-12], False),
])
def test_one_figure_bends(middle, expected):
    flat = [10e-12] * 3
    assert libchar.bends(1, 2, 3, flat, middle, flat) is expected


# Cell data from the points

def made_up_point(slew, load):
    """Every figure distinct, and each tied to its slew and load."""
    base = slew * 1e3 + load * 1e6
    delay = {("Y", "rise"): base + 1e-12, ("Y", "fall"): base + 2e-12, ("Y_N", "rise"): base + 3e-12, ("Y_N", "fall"): base + 4e-12}
    slew_of = {key: 2 * value for key, value in delay.items()}
    charge = {("A", "rise"): 5.1e-15, ("A", "fall"): 5.2e-15, ("A_N", "rise"): 5.3e-15, ("A_N", "fall"): 5.4e-15}
    energy = {"rise": -20e-15 - base * 1e-3, "fall": -30e-15 - base * 1e-3}
    return libchar.Point(delay, slew_of, energy, charge, {"low": 250e-6 + base, "high": 260e-6 + base})


class MadeUpRunner:
    cell = CELL

    def run(self, keys):
        return [made_up_point(*key) for key in keys]


def test_cell_data_from_points():
    slews, loads, vdd = [10e-12, 50e-12], [1e-15, 7e-15], 1.2
    data = libchar.cml_cell_data(MadeUpRunner(), slews, loads, vdd)
    senses = {(arc.pin, arc.related): arc.sense for arc in data.arcs}
    assert senses == {("Y", "A"): "positive_unate", ("Y", "A_N"): "negative_unate",
                      ("Y_N", "A"): "negative_unate", ("Y_N", "A_N"): "positive_unate"}
    point = made_up_point(slews[1], loads[0])
    for arc in data.arcs:
        assert arc.tables["cell_rise"][1][0] == point.delay[(arc.pin, "rise")]
        assert arc.tables["fall_transition"][1][0] == point.slew[(arc.pin, "fall")]

    # Y_N rises on the input's falling edge
    assert data.energy[("Y", "rise")][1][0] == pytest.approx(point.energy["rise"] / 2 - loads[0] * vdd ** 2 / 2, abs=0)
    assert data.energy[("Y_N", "rise")][1][0] == pytest.approx(point.energy["fall"] / 2 - loads[0] * vdd ** 2 / 2, abs=0)

    # A_N falls while A rises, at the quick point
    quick = made_up_point(libchar.QUICK, loads[0])
    assert data.capacitance[("A", "rise")] == pytest.approx(quick.charge[("A", "rise")] / libchar.SWING, abs=0)
    assert data.capacitance[("A_N", "fall")] == pytest.approx(quick.charge[("A_N", "rise")] / libchar.SWING, abs=0)
    assert data.capacitance[("A_N", "rise")] == pytest.approx(quick.charge[("A_N", "fall")] / libchar.SWING, abs=0)
    low = [made_up_point(slew, load).power["low"] for slew in slews for load in loads]
    assert data.leakage["low"] == pytest.approx(sum(low) / len(low), abs=0)


# Printed figures

def printed(**changes):
    values = {name: (index + 10) * 1e-12 for index, name in enumerate(libchar.edge_figures(CELL))}
    values.update(power_low=250e-6, power_high=251e-6)
    values.update(changes)
    return values


def test_read_point_keys():
    values = printed()
    point = libchar.read_point(CELL, values)
    assert point.delay[("Y_N", "fall")] == values["delay_y_n_fall"]
    assert point.slew[("Y", "rise")] == values["slew_y_rise"]
    assert point.charge[("A_N", "fall")] == values["charge_a_n_fall"]
    assert point.power == {"low": 250e-6, "high": 251e-6}


@pytest.mark.parametrize("changes", [
    {"slew_y_rise": -1e-12},
    {"slew_y_rise": 0.0},
    {"slew_y_n_fall": 1e-8},
    {"delay_y_fall": -1e-9},
    {"delay_y_rise": 1e-8},
    {"power_low": 0.0},
    {"power_high": -1e-6},
])
def test_read_point_refuses(changes):
    with pytest.raises(CharacteriseError):
        libchar.read_point(CELL, printed(**changes))


@pytest.mark.parametrize("changes", [
    {"slew_y_rise": 1e-15},
    {"delay_y_fall": -0.99e-9},
    {"power_low": 1e-9},
])
def test_read_point_just_inside(changes):
    libchar.read_point(CELL, printed(**changes))


@pytest.mark.parametrize("name", ["delay_y_n_rise", "slew_y_fall", "power_high", "charge_a_rise", "energy_fall"])
def test_read_point_missing_figure(name):
    values = printed()
    del values[name]
    with pytest.raises(CharacteriseError, match=f"printed no {name}"):
        libchar.read_point(CELL, values)


@pytest.mark.parametrize("line", [
    "delay_y_rise = failed",
    "delay_y_rise =",
    "slew_y_fall = 4.0e-11x",
    "slew_y_fall = 4.0e-11, 1.0e-12",
    "power_low = nan",
])
def test_garbled_figure_line(line):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures_of(f"power_high = 2.5e-04\n{line}\n")


# Runner inputs

def test_runner_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        libchar.Runner(CELL, [tmp_path / "elvane_cmlbuf_2.spice", BIAS], TYPICAL, tmp_path)


def test_runner_unknown_cell(tmp_path):
    other = libchar.CmlCell("nokit_buffer", CELL.ports, CELL.pair, CELL.outputs)
    with pytest.raises(CharacteriseError, match="not a CML cell"):
        libchar.Runner(other, [BUFFER, BIAS], TYPICAL, tmp_path)


def test_runner_garbled_netlist(tmp_path):
    runner = libchar.Runner(CELL, [CASES / "cut_device.spice", BIAS], TYPICAL, tmp_path, workers=1)
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        runner.one((50e-12, 12e-15))


# Second simulation: PWL ramps, crossings found here

def crossing(time, signal, level):
    """First time the signal passes level, interpolated between its two samples."""
    above = signal > level
    k = numpy.nonzero(above[1:] != above[:-1])[0][0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def pwl_figures(time, incoming, outgoing, vdd):
    """Delay from the input's CML midpoint to the output's 50%, and the output's 20% to 80% time,
    with the output's levels taken where it settled before and after the edge."""
    before, after = outgoing[0], outgoing[-1]
    at = {share: crossing(time, outgoing, before + share * (after - before)) for share in (0.2, 0.5, 0.8)}
    return at[0.5] - crossing(time, incoming, vdd - libchar.SWING / 2), at[0.8] - at[0.2]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """measure(slew, load): the characteriser's Point and the PWL run's (delay, slew) of Y rising and
    Y_N falling, each pair of runs made once."""
    corner = spice.corner(TYPICAL)
    found = {}

    def measure(slew, load):
        if (slew, load) not in found:
            folder = tmp_path_factory.mktemp("edge")
            values = spice.run(libchar.edge_deck(CELL, corner.vdd, slew, load), [BUFFER, BIAS], corner, folder / "deck",
                               figures=libchar.edge_figures(CELL))
            point = libchar.read_point(CELL, values)
            spice.run(CASES / "pwl_edge.sp", [BUFFER, BIAS], corner, folder / "pwl", params={"slew": slew, "load": load})
            table = numpy.loadtxt(folder / "pwl" / "pwl_edge.txt")
            time, a, y, y_n = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
            found[(slew, load)] = point, {("Y", "rise"): pwl_figures(time, a, y, corner.vdd),
                                          ("Y_N", "fall"): pwl_figures(time, a, y_n, corner.vdd)}
        return found[(slew, load)]

    return measure


def near(value):
    return pytest.approx(value, rel=0.03, abs=1e-12)


POINTS = [(50e-12, 12e-15), (250e-12, 12e-15)]


@pytest.mark.parametrize("slew, load", POINTS)
@pytest.mark.parametrize("key", [("Y", "rise"), ("Y_N", "fall")])
def test_edge_against_pwl(measured, slew, load, key):
    point, second = measured(slew, load)
    delay, output_slew = second[key]
    assert point.delay[key] == near(delay)
    assert point.slew[key] == near(output_slew)


@pytest.mark.parametrize("slew, load", POINTS)
def test_pwl_slew_tells_the_edges_apart(measured, slew, load):
    """Y_N falls about 30% faster than it rises at 50 ps and 7% faster at 250 ps."""
    point, second = measured(slew, load)
    assert point.slew[("Y_N", "rise")] != near(second[("Y_N", "fall")][1])


def test_pwl_delay_tells_the_edges_apart(measured):
    """At 50 ps input slew the rise and fall delays lie about 1 ps apart, too close for this bound,
    so we take 250 ps, where they lie about 6 ps apart."""
    point, second = measured(250e-12, 12e-15)
    assert point.delay[("Y", "fall")] != near(second[("Y", "rise")][0])


@pytest.mark.parametrize("low, high", [(10e-12, 11e-12), (1e-15, 1.05e-15), (10e-12, 250e-12)])
def test_midpoint_between_ends(low, high):
    """A narrow interval keeps enough digits that its midpoint is neither end."""
    middle = libchar.midpoint(low, high)
    assert low < middle < high
    assert middle == pytest.approx((low * high) ** 0.5, rel=0.05, abs=0)


# Pin figures that signoff does not simulate again (VBN is open in its configuration, and a
# bench stands in for elvane_bias), each against an AC run of the schematic

@pytest.fixture(scope="module")
def pins_by_ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    corner = spice.corner(TYPICAL)
    bias, vbn = libchar.bias_data(BIAS, TYPICAL, folder / "bias")
    step = libchar.vbn_capacitance(CELL, BUFFER, TYPICAL, vbn, folder / "vbn")
    ac = spice.run(CASES / "ac_pins.sp", [BUFFER, BIAS], corner, folder / "ac", figures=("c_vbn", "c_vref", "power_op"),
                   params={"vbn": f"{vbn:.6g}"})
    return bias, step, ac


def test_vbn_capacitance_against_ac(pins_by_ac):
    """The tail gate: charge after a 10 mV step over the step, against Im(Y)/w at 1 MHz. Within 5%,
    which a factor of 2 or a step taken as 100 mV would break."""
    _, step, ac = pins_by_ac
    assert 20e-15 < step < 100e-15
    assert step == pytest.approx(ac["c_vbn"], rel=0.05, abs=0)


def test_vref_capacitance_against_ac(pins_by_ac):
    """The reference amplifier's input, once its loop has settled, against Im(Y)/w at 1 MHz."""
    bias, _, ac = pins_by_ac
    assert 2e-15 < bias.vref_capacitance < 30e-15
    assert bias.vref_capacitance == pytest.approx(ac["c_vref"], rel=0.05, abs=0)


def test_bias_standing_power_against_operating_point(pins_by_ac):
    """The transient's supply current at 1 ns against the DC operating point, both times VDD."""
    bias, _, ac = pins_by_ac
    assert bias.leakage == pytest.approx(ac["power_op"], rel=0.01, abs=0)
    assert 300e-6 < bias.leakage < 1.5e-3


# The latch

LATCH = libchar.LATCH_CELLS["elvane_cmllat_2"]
LATCH_CDL = ROOT / "cells" / "elvane_cmllat_2" / "elvane_cmllat_2.cdl"
VDD = 1.2


def test_sequence_visits_every_state():
    """The six legal states of clock, data and stored value each show after some edge, and each
    edge of the tables switches the outputs."""
    states = libchar.latch_states()
    assert set(states[1:]) == {(1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1)}
    for k, (_, _, measured) in enumerate(libchar.SEQUENCE):
        assert (states[k][2] != states[k + 1][2]) == measured


def test_pwl_pair_and_flat_top():
    """A clock pulse shorter than its ramps tops out short of the rail, and the complement mirrors it."""
    edges = [("clock", 1, 100e-12, 100e-12), ("clock", 0, 150e-12, 100e-12)]
    points = libchar.pwl(LATCH, {"clock": 0, "data": 1}, edges, VDD)
    clock = dict(points["CLK"])
    assert clock[0.0] == pytest.approx(VDD - 0.3)
    assert clock[150e-12] == pytest.approx(VDD - 0.15)
    assert clock[200e-12] == pytest.approx(VDD - 0.15)
    assert clock[250e-12] == pytest.approx(VDD - 0.3)
    for (time, volts), (other_time, other) in zip(points["CLK"], points["CLK_N"]):
        assert time == other_time
        assert volts + other == pytest.approx(2 * VDD - 0.3)
    assert points["D"] == [(0.0, VDD)]


def test_pwl_refuses_an_edge_to_the_same_level():
    with pytest.raises(CharacteriseError, match="level it holds"):
        libchar.pwl(LATCH, {"clock": 1, "data": 0}, [("data", 0, 1e-10, 1e-10)], VDD)


# Bisection

class Boundary:
    """passes() for bisect: true from the boundary up, counting the calls."""

    def __init__(self, boundary):
        self.boundary, self.calls = boundary, []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.boundary


@pytest.mark.parametrize("share", [0.001, 0.999])
def test_bisect_boundary_just_inside(share):
    low, high = -20e-12, 100e-12
    boundary = Boundary(low + share * (high - low))
    found = libchar.bisect(boundary, low, high)
    assert boundary.calls[:2] == [low, high]
    assert len(boundary.calls) == 2 + libchar.STEPS
    assert boundary.boundary <= found <= boundary.boundary + (high - low) / 2 ** libchar.STEPS


@pytest.mark.parametrize("boundary, message", [(-20.001e-12, "low end passes"), (100.001e-12, "high end fails")])
def test_bisect_boundary_just_outside(boundary, message):
    passes = Boundary(boundary)
    with pytest.raises(CharacteriseError, match=message):
        libchar.bisect(passes, -20e-12, 100e-12)
    assert passes.calls == [-20e-12, 100e-12]


@pytest.mark.parametrize("steps", [1, 3, 8])
def test_bisect_step_count(steps):
    passes = Boundary(37e-12)
    found = libchar.bisect(passes, 0.0, 128e-12, steps=steps)
    assert len(passes.calls) == 2 + steps
    assert 0 <= found - 37e-12 < 128e-12 / 2 ** steps


def test_bisect_refuses_an_empty_bracket():
    with pytest.raises(CharacteriseError, match="empty"):
        libchar.bisect(Boundary(0.0), 10e-12, 10e-12)


# Searches on a stub simulator: each output takes the new value (setup, pulse width) or keeps
# the stored one (hold) exactly when the gap is at least its own boundary

LOW, HIGH = VDD - 0.3, VDD


def middle_crossings(points):
    """When a pin's PWL points pass the CML midpoint."""
    times, volts = numpy.array(points).T
    level = VDD - libchar.SWING / 2
    found = []
    for k in numpy.nonzero((volts[:-1] - level) * (volts[1:] - level) < 0)[0]:
        found.append(times[k] + (level - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k]))
    return found


STUB_DELAY = 40e-12


def stub_simulator(search, boundaries, delay=STUB_DELAY):
    """A Session class whose transients follow the boundaries {output: gap}."""

    class Stub:
        runs = []

        def __init__(self, deck, netlists, corner, folder):
            self.count = 0

        def __enter__(self):
            return self

        def __exit__(self, *_):
            pass

        def transient(self, points, end, names, stem):
            self.count += 1
            data, clock = middle_crossings(points["D"]), middle_crossings(points["CLK"])
            if search.kind == "pulse":
                # a width of zero leaves the pulse out
                gap, since = (clock[1] - clock[0], clock[0]) if len(clock) == 2 else (0.0, 0.0)
            elif search.kind == "setup":
                gap, since = clock[0] - data[0], data[0]
            else:
                gap, since = data[0] - clock[0], clock[0]
            Stub.runs.append(gap)
            old = 1 - search.new
            time = numpy.linspace(0, end, 4001)
            volts = {}
            for name, sense in LATCH.outputs:
                start = HIGH if (old == 1) == (sense > 0) else LOW
                other = LOW + HIGH - start
                switches = (gap < boundaries[name]) if search.kind == "hold" else (gap >= boundaries[name])
                share = numpy.clip((time - since - delay) / 20e-12 + 0.5, 0, 1) if switches else 0 * time
                volts[name] = start + share * (other - start)
            volts["D"] = numpy.interp(time, *numpy.array(points["D"]).T)
            volts["D_N"] = 2 * VDD - 0.3 - volts["D"]
            volts["CLK"] = numpy.interp(time, *numpy.array(points["CLK"]).T)
            volts["CLK_N"] = 2 * VDD - 0.3 - volts["CLK"]
            return libchar.Waves(time, {name: volts[name] for name in names})

    return Stub


def search_on_stub(search, boundaries):
    simulator = stub_simulator(search, boundaries)
    found = libchar.search_value(LATCH, [LATCH_CDL], TYPICAL, None, search, 1e-15, simulator=simulator)
    return found, simulator.runs


SEARCHES = [libchar.Search("setup", "rise", 50e-12, 50e-12), libchar.Search("hold", "fall", 10e-12, 250e-12),
            libchar.Search("pulse", "rise", 10e-12, 0.0)]


# A clock pulse narrower than half its ramp never reaches the middle, so the pulse width's
# lowest boundary is 10% into its bracket
@pytest.mark.parametrize("search, share", [(search, share) for search in SEARCHES for share in (0.1 if search.kind == "pulse" else 0.002, 0.998)],
                         ids=lambda value: getattr(value, "kind", str(value)))
def test_search_boundary_just_inside(search, share):
    low, high = search.bracket(STUB_DELAY)
    boundary = low + share * (high - low)
    found, runs = search_on_stub(search, {"Q": boundary, "Q_N": boundary})
    assert len(runs) == 3 + libchar.STEPS
    assert runs[1:3] == pytest.approx([low, high], abs=1e-15)
    assert boundary - 1e-15 <= found <= boundary + (high - low) / 2 ** libchar.STEPS + 1e-15


@pytest.mark.parametrize("search", SEARCHES, ids=lambda search: search.kind)
@pytest.mark.parametrize("end", ["low", "high"])
def test_search_boundary_just_outside(search, end):
    low, high = search.bracket(STUB_DELAY)
    boundary = low - 1e-13 if end == "low" else high + 1e-13
    with pytest.raises(CharacteriseError, match="does not hold the boundary"):
        search_on_stub(search, {"Q": boundary, "Q_N": boundary})


@pytest.mark.parametrize("search", SEARCHES[:2], ids=lambda search: search.kind)
@pytest.mark.parametrize("first, second", [(12e-12, 15e-12), (15e-12, 12e-12)])
def test_search_takes_the_worse_output(search, first, second):
    found, _ = search_on_stub(search, {"Q": first, "Q_N": second})
    low, high = search.bracket(STUB_DELAY)
    assert 15e-12 - 1e-15 <= found <= 15e-12 + (high - low) / 2 ** libchar.STEPS + 1e-15


def test_search_refuses_a_long_run_that_does_not_switch():
    search = SEARCHES[0]
    with pytest.raises(CharacteriseError, match="does not take the new value"):
        search_on_stub(search, {"Q": 1e-6, "Q_N": 10e-12})


def encoded(cell, netlists, corner_name, folder, search, load, nodesets):
    """A stub measure: each entry tells its kind, edge and slews apart."""
    assert nodesets == nodes_of(cell, netlists, corner_name, folder, search.start, load)
    kind = {"setup": 1, "hold": 2, "pulse": 3}[search.kind]
    return kind * 1e-9 + (search.edge == "fall") * 1e-10 + search.related * 1e-2 + search.constrained * 1e-4


def nodes_of(cell, netlists, corner_name, folder, start, load):
    return [f".nodeset v(clk)={start[0]}", f".nodeset v(d)={start[1]}"]


def test_constraint_tables_layout(tmp_path):
    tables = libchar.constraint_tables(LATCH, [LATCH_CDL], TYPICAL, tmp_path, 1e-15, 2, measure=encoded, starts=nodes_of)
    found = {check.kind: check for check in tables}
    assert set(found) == {"setup_falling", "hold_falling", "min_pulse_width"}
    slews = libchar.CONSTRAINT_SLEWS
    setup = found["setup_falling"]
    assert (setup.pin, setup.related) == ("D", "CLK")
    assert setup.tables["fall_constraint"][2][0] == pytest.approx(1e-9 + 1e-10 + slews[2] * 1e-2 + slews[0] * 1e-4, rel=1e-12)
    assert found["hold_falling"].tables["rise_constraint"][0][1] == pytest.approx(2e-9 + slews[0] * 1e-2 + slews[1] * 1e-4, rel=1e-12)
    assert (found["min_pulse_width"].pin, found["min_pulse_width"].related) == ("CLK", "CLK")


@pytest.mark.parametrize("rise, fall", [(50e-12, 60e-12), (60e-12, 50e-12)])
def test_pulse_width_serves_either_level(tmp_path, rise, fall):
    def measure(cell, netlists, corner_name, folder, search, load, nodesets):
        return (rise if search.edge == "rise" else fall) if search.kind == "pulse" else 1e-12

    tables = libchar.constraint_tables(LATCH, [LATCH_CDL], TYPICAL, tmp_path, 1e-15, 2, measure=measure, starts=nodes_of)
    widths = next(check for check in tables if check.kind == "min_pulse_width").tables["rise_constraint"]
    assert widths == [[60e-12] * len(libchar.CONSTRAINT_SLEWS)]


# Waveforms and figures that must be whole

NAMES = ["D", "Q", "Q_N"]


def write_waves(path, header, rows):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


GOOD = ["0 0.9 0.9 1.2", "1e-10 1.2 0.95 1.15", "2e-10 1.2 1.2 0.9"]


def test_read_waves(tmp_path):
    waves = libchar.read_waves(write_waves(tmp_path / "w.txt", "time v(d) v(q) v(q_n)", GOOD), NAMES, 2e-10)
    assert waves.volts["Q_N"].tolist() == [1.2, 1.15, 0.9]


@pytest.mark.parametrize("header, rows, message", [
    ("time v(d) v(q)", GOOD, "columns"),
    ("time v(d) v(q_n) v(q)", GOOD, "columns"),
    ("", [], "columns"),
    ("time v(d) v(q) v(q_n)", GOOD[:1], "rows"),
    ("time v(d) v(q) v(q_n)", [*GOOD[:2], "2e-10 1.2 1.2"], "rows"),
    ("time v(d) v(q) v(q_n)", [*GOOD[:2], "2e-10 1.2 x 0.9"], "not made of numbers"),
    ("time v(d) v(q) v(q_n)", [*GOOD[:2], "2e-10 1.2 nan 0.9"], "not finite"),
    ("time v(d) v(q) v(q_n)", [GOOD[0], GOOD[2], GOOD[1]], "time runs back"),
    ("time v(d) v(q) v(q_n)", GOOD[:2], "short of"),
])
def test_read_waves_refuses(tmp_path, header, rows, message):
    with pytest.raises(CharacteriseError, match=message):
        libchar.read_waves(write_waves(tmp_path / "w.txt", header, rows), NAMES, 2e-10)


def test_read_waves_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="no waveform file"):
        libchar.read_waves(tmp_path / "none.txt", NAMES, 2e-10)


def test_outputs_that_start_together_are_refused():
    waves = libchar.Waves(numpy.array([0.0, 1e-10]), {"Q": numpy.array([1.05, 0.9]), "Q_N": numpy.array([1.1, 1.2])})
    with pytest.raises(CharacteriseError, match="not a CML swing"):
        libchar.delays(LATCH, waves, {"Q": 0.9, "Q_N": 1.2}, 0.0)


def test_delay_of_an_output_that_ends_elsewhere_is_none():
    time = numpy.linspace(0, 2e-10, 5)
    waves = libchar.Waves(time, {"Q": numpy.array([0.9, 1.0, 1.2, 1.2, 1.2]), "Q_N": numpy.array([1.2, 1.1, 0.9, 1.0, 1.1])})
    found = libchar.delays(LATCH, waves, {"Q": 1.2, "Q_N": 0.9}, 0.0)
    assert found["Q"] == pytest.approx(62.5e-12)
    assert found["Q_N"] is None


@pytest.mark.parametrize("text, message", [
    ("* Intermediate Transient Solution\n.ic v(q) = 0.9\n.ic v(q_n) = high\n", "cannot read"),
    ("* Intermediate Transient Solution\n.ic v(q) 0.9\n", "cannot read"),
    ("* Intermediate Transient Solution\n", "holds no node"),
    (None, "wrote no"),
])
def test_start_nodes_refuses(tmp_path, monkeypatch, text, message):
    def run(deck, netlists, corner, folder, **_):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if text is not None:
            (Path(folder) / "start.txt").write_text(text)
        return {}

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(CharacteriseError, match=message):
        libchar.start_nodes(LATCH, [LATCH_CDL], TYPICAL, tmp_path / "start", (1, 0), 1e-15)


def test_start_nodes(tmp_path, monkeypatch):
    def run(deck, netlists, corner, folder, **_):
        assert "vclk clk 0 pwl(0 1.2)" in deck and "vd d 0 pwl(0 0.9)" in deck and "\nop\n" in deck
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "start.txt").write_text("* Recorded at simulation time: 0\n.ic v(q) = 0.890461\n.ic v(xdut.tail) = 4.2e-01\n")
        return {}

    monkeypatch.setattr(spice, "run", run)
    assert libchar.start_nodes(LATCH, [LATCH_CDL], TYPICAL, tmp_path / "start", (1, 0), 1e-15) == [
        ".nodeset v(q)=0.890461", ".nodeset v(xdut.tail)=4.2e-01"]


def latch_printed(**changes):
    values = {name: (index + 10) * 1e-12 for index, name in enumerate(libchar.latch_figures(LATCH))}
    values.update({name: 250e-6 for name in values if name.startswith("power_")})
    values.update(changes)
    return values


def test_read_latch_point_keys():
    values = latch_printed(delay_e4_q=66e-12, slew_e7_q_n=101e-12, energy_e7=-2e-15, charge_clk_e2=5.5e-15, charge_clk_e5=5.7e-15,
                           power_s3=249e-6)
    point = libchar.read_latch_point(LATCH, values)
    assert point.delay[("CLK", "Q", "rise")] == 66e-12
    assert point.slew[("CLK", "Q_N", "rise")] == 101e-12
    assert point.energy[("CLK", "Q", "fall")] == -2e-15
    assert point.energy[("CLK", "Q_N", "rise")] == -2e-15
    # the clock falls only on quick edges, whose charges are taken
    assert point.charge[("CLK", "fall")] == pytest.approx(5.6e-15)
    # the data pin's charge is that of the table's edges, with the latch open
    assert point.charge[("D", "rise")] == values["charge_d_e0"]
    assert point.power[(0, 1, 0)] == 249e-6


@pytest.mark.parametrize("changes", [{"slew_e0_q": 0.0}, {"delay_e4_q_n": 1e-8}, {"power_s6": -1e-6}])
def test_read_latch_point_refuses(changes):
    with pytest.raises(CharacteriseError):
        libchar.read_latch_point(LATCH, latch_printed(**changes))


@pytest.mark.parametrize("name", ["delay_e7_q", "energy_e4", "charge_clk_n_e5", "power_s0"])
def test_read_latch_point_missing_figure(name):
    values = latch_printed()
    del values[name]
    with pytest.raises(CharacteriseError, match=f"printed no {name}"):
        libchar.read_latch_point(LATCH, values)


# Latch data from made-up points

def made_up_latch_point(slew, load):
    base = slew * 1e3 + load * 1e6
    keys = [(related, output, edge) for related in ("D", "CLK") for output in ("Q", "Q_N") for edge in ("rise", "fall")]
    delay = {key: base + index * 1e-12 for index, key in enumerate(keys)}
    energy = {key: -1e-15 * (index + 1) - base * 1e-3 for index, key in enumerate(keys)}
    charge = {(pin, edge): (4 + index / 10 + (edge == "fall") / 100) * 1e-15 + base * 1e-3
              for index, pin in enumerate(("D", "D_N", "CLK", "CLK_N")) for edge in ("rise", "fall")}
    power = {state: 249e-6 + index * 1e-7 + base for index, state in enumerate(sorted(set(libchar.latch_states())))}
    return libchar.Point(delay, {key: 2 * value for key, value in delay.items()}, energy, charge, power)


class MadeUpLatchRunner:
    cell = LATCH

    def run(self, keys):
        return [made_up_latch_point(*key) for key in keys]


def test_latch_cell_data_from_points():
    slews, loads = [10e-12, 50e-12], [1e-15, 7e-15]
    data = libchar.latch_cell_data(MadeUpLatchRunner(), slews, loads, VDD, ["constraints"])
    kinds = {(arc.pin, arc.related): (arc.kind, arc.sense) for arc in data.arcs}
    assert kinds == {("Q", "CLK"): ("rising_edge", "non_unate"), ("Q", "D"): ("combinational", "positive_unate"),
                     ("Q_N", "CLK"): ("rising_edge", "non_unate"), ("Q_N", "D"): ("combinational", "negative_unate")}
    point = made_up_latch_point(slews[1], loads[0])
    for arc in data.arcs:
        assert arc.tables["cell_fall"][1][0] == point.delay[(arc.related, arc.pin, "fall")]
        assert arc.tables["rise_transition"][1][0] == point.slew[(arc.related, arc.pin, "rise")]
    assert data.energy[("Q_N", "CLK", "rise")][1][0] == pytest.approx(point.energy[("CLK", "Q_N", "rise")] / 2 - loads[0] * VDD ** 2 / 2, abs=0)
    quick = made_up_latch_point(libchar.QUICK, loads[0])
    assert data.capacitance[("CLK_N", "fall")] == pytest.approx(quick.charge[("CLK_N", "fall")] / libchar.SWING, abs=0)
    powers = [made_up_latch_point(slew, load).power[(0, 0, 1)] for slew in slews for load in loads]
    assert data.leakage[(0, 0, 1)] == pytest.approx(sum(powers) / len(powers), abs=0)
    assert data.constraints == ["constraints"] and data.constraint_slews == list(libchar.CONSTRAINT_SLEWS)


def test_runner_takes_the_latch_and_no_other(tmp_path):
    libchar.Runner(LATCH, [LATCH_CDL, BIAS], TYPICAL, tmp_path)
    other = libchar.LatchCell(LATCH.name, LATCH.ports, LATCH.clock, LATCH.data, LATCH.outputs)
    with pytest.raises(CharacteriseError, match="not a CML cell"):
        libchar.Runner(other, [LATCH_CDL, BIAS], TYPICAL, tmp_path)


# Second simulation of a setup: a fixed grid of gaps on the schematics, the outputs read here

SWEEP_GAPS = [400e-12] + [gap * 1e-12 for gap in range(30, 61)]
SWEEP_DATA = 0.2e-9


def sweep_blocks(path):
    """(time, Q, Q_N) of each run that wrdata appended to the file, each after its own header."""
    blocks = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words == ["time", "v(q)", "v(q_n)"]:
            blocks.append([])
        elif words:
            blocks[-1].append([float(word) for word in words])
    return [numpy.array(block).T for block in blocks]


def last_crossing(time, volts, level, upward):
    toward = (volts > level) == upward
    k = numpy.nonzero(toward[1:] & ~toward[:-1])[0][-1]
    return time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])


def sweep_setup(blocks):
    """The least gap of the grid from which on both outputs end where the long gap's run ends and
    cross their middle no more than 10% later than there, and the slower delay of that run."""
    (time, q, q_n), rest = blocks[0], blocks[1:]
    low, high = sorted((q[0], q_n[0]))
    middle, swing = (low + high) / 2, high - low
    ends = (q[-1], q_n[-1])
    longest = [last_crossing(time, q, middle, True) - SWEEP_DATA, last_crossing(time, q_n, middle, False) - SWEEP_DATA]
    passes = []
    for time, q, q_n in rest:
        near_end = abs(q[-1] - ends[0]) <= 0.1 * swing and abs(q_n[-1] - ends[1]) <= 0.1 * swing
        passes.append(near_end and last_crossing(time, q, middle, True) - SWEEP_DATA <= 1.1 * longest[0]
                      and last_crossing(time, q_n, middle, False) - SWEEP_DATA <= 1.1 * longest[1])
    assert not passes[0] and passes[-1], "the grid does not hold the setup"
    first = max(k for k, passed in enumerate(passes) if not passed) + 1
    return SWEEP_GAPS[1:][first], max(longest)


def test_setup_against_a_sweep(tmp_path):
    """D rising at 50 ps against CLK falling at 50 ps, 1 fF on each output, typical corner: the
    bisection and a 1 ps grid agree within the bisection's step and 2 ps."""
    corner = spice.corner(TYPICAL)
    spice.run(CASES / "setup_sweep.sp", [LATCH_CDL, BIAS], corner, tmp_path / "sweep")
    blocks = sweep_blocks(tmp_path / "sweep" / "setup_sweep.txt")
    assert len(blocks) == len(SWEEP_GAPS)
    swept, delay = sweep_setup(blocks)

    search = libchar.Search("setup", "rise", 50e-12, 50e-12)
    nodesets = libchar.start_nodes(LATCH, [LATCH_CDL, BIAS], TYPICAL, tmp_path / "start", search.start, 1e-15)
    found = libchar.search_value(LATCH, [LATCH_CDL, BIAS], TYPICAL, tmp_path / "search", search, 1e-15, nodesets)
    low, high = search.bracket(delay)
    assert found == pytest.approx(swept, abs=(high - low) / 2 ** libchar.STEPS + 2e-12)


def test_session_refuses_a_deck_that_fails(tmp_path):
    """The bias cell's netlist alone: ngspice finds no latch, and the session must not go on."""
    search = libchar.Search("setup", "rise", 50e-12, 50e-12)
    with pytest.raises(spice.SpiceError, match="unknown subckt|ended"):
        libchar.search_value(LATCH, [BIAS], TYPICAL, tmp_path / "search", search, 1e-15)


def test_session_refuses_a_missing_waveform(tmp_path, monkeypatch):
    """wrdata writes its file under another name, so the run has no waveform to read."""
    search = libchar.Search("hold", "rise", 50e-12, 50e-12)
    ask = libchar.Session.ask

    def renamed(self, commands):
        return ask(self, [command.replace("wrdata trial", "wrdata other") for command in commands])

    monkeypatch.setattr(libchar.Session, "ask", renamed)
    with pytest.raises(CharacteriseError, match="no waveform file"):
        libchar.search_value(LATCH, [LATCH_CDL, BIAS], TYPICAL, tmp_path / "search", search, 1e-15)


def test_header_states_the_step_count():
    assert f"halving a bracket\n * {libchar.STEPS} times" in liberty.HEADER


@pytest.mark.parametrize("dip, kept", [(0.049, True), (0.051, False)])
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_hold_glitch_at_the_judged_level(dip, kept, output):
    """Q holds a 1 at VDD and Q_N a 0 at VDD - 0.3 V, each 50 mV from its judged level; the one
    that moves toward the other level stops 1 mV short of its judged level or 1 mV past it."""
    time = numpy.linspace(0, 1e-10, 3)
    volts = {"Q": numpy.array([VDD, VDD, VDD]), "Q_N": numpy.array([VDD - 0.3, VDD - 0.3, VDD - 0.3])}
    volts[output] = volts[output] + numpy.array([0, -dip if output == "Q" else dip, 0])
    found = libchar.glitches(LATCH, libchar.Waves(time, volts), 1, VDD)
    assert libchar.kept(found) is kept
