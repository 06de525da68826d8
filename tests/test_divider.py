import math
from pathlib import Path

import numpy
import pytest

from elvane import characterise, divider, spice
from elvane.divider import DividerError
from wavefiles import crossings, waveforms

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "divider"
DECK = ROOT / "benches" / "cmllat_2_divider.sp"
LATCH = ROOT / "cells" / "elvane_cmllat_2" / "elvane_cmllat_2.cdl"
BIAS = ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl"
BUFFER = ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"
STANDIN = [Path(__file__).parent / "cases" / "cmllat" / "first_order_latch.cdl",
           Path(__file__).parent / "cases" / "cmllat" / "first_order_buffer.cdl",
           Path(__file__).parent / "cases" / "cmlbuf" / "quiet_bias.cdl"]
TYPICAL = spice.corner("typ_1p20V_27C")

# the cases' full swing and run length, as tests/cases/divider/generate.py writes them
FULL = 0.6
END = 7.5 * 400e-12


# Samples

def test_sample_is_the_output_where_the_clock_falls():
    """Two falling crossings of the clock, each between two of its samples: the output is read at
    the interpolated instants, not at its largest values, which lie elsewhere."""
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = numpy.array([1.0, -1.0, -1.0, 3.0, -1.0, 1.0])
    output = numpy.array([0.0, 0.4, 0.9, -0.2, 0.6, -0.9])
    # falls at 0.5 (output 0.2) and at 3.75 (output -0.2 + 0.75 x 0.8 = 0.4)
    assert divider.samples(time, clock, output) == pytest.approx([0.2, 0.4])


def test_rising_crossings_give_no_sample():
    time = numpy.linspace(0, 1, 11)
    assert divider.samples(time, time - 0.5, numpy.ones_like(time)) == []


# Judgement of waveform files

@pytest.mark.parametrize("case, expected", [
    ("divides", True), ("below_floor", False), ("slips", False), ("short_of_samples", False),
])
def test_judge_cases(case, expected):
    """Samples of 0.1502 V alternate and differ by 0.3004 V, past half of the 0.6 V swing, and 0.1498 V
    fall short of it. A slip repeats a sign, and seven samples are one short of the four settling and
    four judged."""
    assert divider.judge(CASES / f"{case}.txt", FULL, END) is expected


@pytest.mark.parametrize("case, message", [
    ("missing", "no waveform file"), ("garbled", "not made of numbers"), ("truncated", "short of"),
])
def test_judge_refuses(case, message):
    with pytest.raises(DividerError, match=message):
        divider.judge(CASES / f"{case}.txt", FULL, END)


@pytest.mark.parametrize("found, expected", [
    ([0.3, -0.3, 0.2, -0.2, 0.2, -0.2], True),
    ([0.3, 0.3, -0.2, 0.2, -0.2, 0.2], True),
    ([0.3, -0.3, -0.2, 0.2, -0.2, 0.2], False),
    ([0.3, -0.3, 0.2, -0.2, 0.2, 0.2], False),
    ([0.3, -0.3, 0.2, -0.2, 0.2], False),
])
def test_divides_judges_after_settling(found, expected):
    """The first sample is left to settle, the second is compared with the third, and the sixth is
    the last judged."""
    assert divider.divides(found, FULL, 2, 4) is expected


@pytest.mark.parametrize("found", [[0.15, -0.14, 0.15, -0.15, 0.15], [0.15, -0.15, 0.15, -0.15, 0.14]])
def test_least_difference_decides_wherever_it_lies(found):
    """Differences of 0.30 V, half of the 0.6 V swing, pass; one of 0.29 V fails, first or last."""
    assert divider.divides(found, FULL, 1, 4) is False
    assert divider.divides([0.15, -0.15, 0.15, -0.15, 0.15], FULL, 1, 4) is True


def test_divides_refuses_a_judgement_of_nothing():
    with pytest.raises(DividerError, match="one sample or more"):
        divider.divides([0.3, -0.3], FULL, 0, 4)


# Search and confirmation on a stub

class Boundary:
    """passes() for frequencies up to a boundary, counting calls."""

    def __init__(self, boundary):
        self.boundary, self.calls = boundary, []

    def __call__(self, frequency):
        self.calls.append(frequency)
        return frequency <= self.boundary


RATIO = divider.interval()


def test_interval_is_about_two_and_a_half_percent():
    assert 1.02 < RATIO < 1.03
    assert divider.LOW * 3 <= 1.5e9 and 6e9 * 2 <= divider.HIGH


@pytest.mark.parametrize("boundary", [divider.LOW * RATIO ** 1.01, 3.1e9, divider.HIGH / RATIO ** 1.01])
def test_search_finds_the_boundary(boundary):
    passes = Boundary(boundary)
    name, found = divider.search(passes)
    assert name == "fmax_ghz"
    assert found <= boundary < found * RATIO * (1 + 1e-9)
    assert len(passes.calls) == divider.STEPS


@pytest.mark.parametrize("boundary, name, value", [
    (divider.LOW * RATIO ** 0.99, "fmax_below_ghz", divider.LOW),
    (0.0, "fmax_below_ghz", divider.LOW),
    (divider.HIGH / RATIO ** 0.99, "fmax_above_ghz", divider.HIGH),
    (math.inf, "fmax_above_ghz", divider.HIGH),
])
def test_search_that_does_not_bracket(boundary, name, value):
    """The lowest step is one interval above the low end and the highest one below the high end, so
    a boundary closer to an end than that is reported as that end under its own name."""
    assert divider.search(Boundary(boundary)) == (name, value)


def test_search_refuses_an_empty_bracket():
    with pytest.raises(DividerError, match="empty"):
        divider.search(Boundary(1e9), 2e9, 1e9)


@pytest.mark.parametrize("failures", [0, 1, divider.STEP_DOWNS])
def test_confirmation_steps_down(failures):
    passes = Boundary(3e9 / RATIO ** failures * (1 + 1e-9))
    assert divider.confirm(passes, 3e9, RATIO) == pytest.approx(3e9 / RATIO ** failures)
    assert len(passes.calls) == failures + 1


def test_confirmation_that_never_passes_raises():
    passes = Boundary(3e9 / RATIO ** (divider.STEP_DOWNS + 1) * (1 + 1e-9))
    with pytest.raises(DividerError, match=f"after {divider.STEP_DOWNS} steps down"):
        divider.confirm(passes, 3e9, RATIO)
    assert len(passes.calls) == divider.STEP_DOWNS + 1


# Operating point and nodes

@pytest.mark.parametrize("text, message", [
    ("level = 0.099", "metastable"), ("level = -0.099", "metastable"), ("other = 0.3", "no level"), ("level = x", "not a number"),
])
def test_level_refuses(text, message):
    with pytest.raises((DividerError, spice.SpiceError), match=message):
        divider.level(text)


@pytest.mark.parametrize("text", ["level = 0.101", "level = -0.101"])
def test_level_just_clear(text):
    assert divider.level(text) == pytest.approx(float(text.split()[-1]))


def test_nodesets(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* nodes\n.ic v(divider_q) = 1.19\n.ic v(xbias.net_1) = 0.45\n")
    assert divider.nodesets(path) == [".nodeset v(divider_q)=1.19", ".nodeset v(xbias.net_1)=0.45"]
    path.write_text(".ic v(divider_q) = high\n")
    with pytest.raises(DividerError, match="cannot read"):
        divider.nodesets(path)
    with pytest.raises(DividerError, match="no node file"):
        divider.nodesets(tmp_path / "none.txt")


# Stand-in latches of known response

def hand_fmax(tau):
    """Each stand-in latch moves towards a full level for half a clock period, so the divider's samples
    settle at tanh(T / 4 tau) of the held level, and two of them differ by half of the full swing
    where that is one half."""
    return 1 / (4 * tau * math.atanh(0.5))


# The stand-ins' B-source states switch sharply, and at 12 points a period the trapezoidal rule rings
# on a buffer state of 3 ps, so that the divider stops toggling. The kit's devices give the same
# figure from 10 to 50 points a period.
STANDIN_POINTS = 50

# The stand-ins hold exactly the level that their latch reached when it closed. A real latch's
# output moves a CLK to Q delay after the clock crosses, so the judge reads the held level there;
# the stand-ins open 2 ps after the crossing, so that the read is not taken on an edge that has
# already begun, which would lower the figure by several percent.
HELD = 1.0
OPEN_DELAY = "2p"


def standin(tmp_path, **params):
    params = {"hold_scale": HELD, "open_delay": OPEN_DELAY} | params
    text = DECK.read_text().replace("\n.end", "".join(f"\n.param {name}={value}" for name, value in params.items()) + "\n.end")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    return divider.measure(deck, STANDIN, TYPICAL, tmp_path / "run", points=STANDIN_POINTS)


def test_standin_toggle_rate(tmp_path):
    """The samples start from the full level and fall towards their settled size, so the search may
    find a little more than the hand figure of 4.55 GHz, and less by no more than one step."""
    values = standin(tmp_path, rise_tau="100p", fall_tau="100p")
    hand = hand_fmax(100e-12) / 1e9
    assert hand / RATIO <= values["fmax_ghz"] <= hand * 1.03
    assert (tmp_path / "run" / "trials.csv").read_text().startswith("# full 0.6 V")


@pytest.mark.parametrize("tau, name, value", [
    ("36p", "fmax_above_ghz", 12), ("2p", "fmax_above_ghz", 12), ("1n", "fmax_below_ghz", 0.5),
])
def test_standin_outside_the_search(tmp_path, tau, name, value):
    """Hand figures of 12.6 GHz at 36 ps and 0.46 GHz at 1 ns lie just outside the search. The clock
    buffer's time constant drops to 3 ps, so that its output follows the fastest steps."""
    assert standin(tmp_path, rise_tau=tau, fall_tau=tau, buffer_tau="3p") == {name: value}


def test_standin_just_inside_the_search(tmp_path):
    values = standin(tmp_path, rise_tau="42p", fall_tau="42p", buffer_tau="3p")
    hand = hand_fmax(42e-12) / 1e9
    assert hand / RATIO <= values["fmax_ghz"] <= hand * 1.03 < 12


def test_standin_that_does_not_hold_is_refused(tmp_path):
    """Two latches that never hold make a loop with one stable point, the metastable one."""
    with pytest.raises(DividerError, match="metastable"):
        standin(tmp_path, hold=0, sharpness=0.1)


def test_table_refuses_a_figure_outside_the_search(tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.DRIVERS, "benches/cmllat_2_divider.sp", lambda *_: {"fmax_below_ghz": 0.5})
    monkeypatch.setitem(characterise.BENCHES, "elvane_cmllat_2", (("benches/cmllat_2_divider.sp",), ("fmax_ghz",)))
    monkeypatch.setattr(characterise, "conditions", lambda cell: [("typ_1p20V_27C", 27, None)])
    with pytest.raises(characterise.CharacteriseError, match="no figure fmax_ghz"):
        characterise.measure("elvane_cmllat_2", LATCH, tmp_path, workers=1, others=[BIAS, BUFFER])


# The schematics against long runs at fixed frequencies

def fixed_runs(frequencies, periods):
    """The divider deck with its settled level from a run with the clock stopped, and long runs at
    fixed frequencies, each from the deck's .ic."""
    runs = "".join(
        f"alter @vdivider_state[pulse] = [ 1 -1 0 10p 10p {1 / f / 2 - 10e-12:.6e} {1 / f:.6e} ]\n"
        f"tran {1 / f / 40:.6e} {periods / f:.6e} 0 {1 / f / 40:.6e}\n"
        f"wrdata fixed_{index}.txt v(divider_clk) v(divider_clk_n) v(divider_q) v(divider_q_n)\n"
        "destroy all\n"
        for index, f in enumerate(frequencies))
    circuit = DECK.read_text().replace("\n.end", "")
    return (f"{circuit}\n.control\nalter @vdivider_state[pulse] = [ 1 -1 1 10p 10p 1n 2n ]\ntran 10p 5n 0 10p\n"
            f"wrdata stopped.txt v(divider_q) v(divider_q_n)\ndestroy all\n{runs}.endc\n.end\n")


def divides_by_hand(time, clock, output, full, skip):
    """Counted on the waveform: after skip clock periods, every span between two output crossings
    holds exactly one rising clock crossing, and the output's peak-to-peak over every two neighbouring
    spans is at least half of full."""
    clock_rising, _ = crossings(time, clock)
    start = clock_rising[skip]
    rising, falling = crossings(time, output)
    turns = sorted(at for at in rising + falling if at > start)
    if len(turns) < 4:
        return False
    for before, after in zip(turns, turns[1:]):
        if sum(before < at <= after for at in clock_rising) != 1:
            return False
    for first, last in zip(turns, turns[2:]):
        inside = (time >= first) & (time <= last)
        if output[inside].max() - output[inside].min() < full / 2:
            return False
    return True


def test_search_against_long_fixed_runs(tmp_path):
    """On the schematics at typ_1p20V_27C: 40 periods at a quarter below the figure must divide with
    half the swing, and 40 periods at a quarter above must not."""
    netlists = [LATCH, BIAS, BUFFER]
    fmax = divider.measure(DECK, netlists, TYPICAL, tmp_path / "search")["fmax_ghz"] * 1e9
    frequencies = [fmax / 1.25, fmax * 1.25]
    spice.run(fixed_runs(frequencies, 40), netlists, TYPICAL, tmp_path / "fixed")
    _, (q, q_n) = waveforms(tmp_path / "fixed" / "stopped.txt")
    full = 2 * abs(q[-1] - q_n[-1])
    outcome = []
    for index in range(len(frequencies)):
        time, (clk, clk_n, q, q_n) = waveforms(tmp_path / "fixed" / f"fixed_{index}.txt")
        outcome.append(divides_by_hand(time, clk - clk_n, q - q_n, full, 8))
    assert outcome == [True, False]
