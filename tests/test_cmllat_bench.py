import math
from pathlib import Path

import numpy
import pytest

from elvane import characterise, modelcard, spice
from wavefiles import crossings, waveforms

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmllat_2.sp"
KIT_BENCH = ROOT / "benches" / "kit_dlhq_1.sp"
LATCH = ROOT / "cells" / "elvane_cmllat_2" / "elvane_cmllat_2.cdl"
BIAS = ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl"
BUFFER = ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"
CASES = Path(__file__).parent / "cases" / "cmllat"
STANDIN = [CASES / "first_order_latch.cdl", CASES / "first_order_buffer.cdl",
           Path(__file__).parent / "cases" / "cmlbuf" / "quiet_bias.cdl"]
TYPICAL = spice.corner("typ_1p20V_27C")
SINGLES = ("clk_q_q_rise_ps", "clk_q_q_n_fall_ps", "clk_q_q_fall_ps", "clk_q_q_n_rise_ps")
FIGURES = ("swing_mv", "swing_max_mv", "track_swing_mv", "hold_swing_mv", "itail_ua", "vtail_v", "tail_keep_pct",
           "clk_q_rise_ps", "clk_q_fall_ps", "delay_ps", "d_q_rise_ps", "d_q_fall_ps", "d_q_ps", *SINGLES, "clk_q_ps",
           "clk_slew_ps")
DELAY_PRINT = "print clk_q_rise_ps clk_q_fall_ps delay_ps d_q_rise_ps d_q_fall_ps d_q_ps\n"
SWEEPS = ("dc vphase 0 4 0.0625\n", "dc vphase 5 7 0.0625\n")


def recorded_bench():
    """The bench, with the delay run's waveforms and both DC sweeps' outputs written out for a second
    look at its crossings and levels."""
    text = BENCH.read_text()
    assert text.count(DELAY_PRINT) == 1
    text = text.replace(DELAY_PRINT, DELAY_PRINT + "wrdata latch.txt v(clk) v(clk_n) v(d) v(d_n) v(q) v(q_n)\n")
    for index, sweep in enumerate(SWEEPS):
        assert text.count(sweep) == 1
        text = text.replace(sweep, sweep + f"wrdata sweep_{index}.txt v(q) v(q_n)\n")
    return text


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    values = spice.run(recorded_bench(), [LATCH, BIAS, BUFFER], TYPICAL, folder, figures=FIGURES)
    return values, folder


# Figures of the schematic against hand and second measurements

def test_swing_against_tail_and_load(typical):
    """While transparent the track pair steers all but a few uA of the tail, so the swing is I_tail x R_L
    within 5%, with R_L from the rppd card. A factor of 2 or a load of the wrong width fails."""
    values, _ = typical
    load = modelcard.schematic_rppd_ohm(LATCH, "elvane_cmllat_2", ("XRL1",))
    assert modelcard.schematic_rppd_ohm(LATCH, "elvane_cmllat_2", ("XRL2",)) == load
    assert values["track_swing_mv"] == pytest.approx(values["itail_ua"] * load * 1e-3, rel=0.05)


def test_swing_is_the_least_state(typical):
    values, _ = typical
    assert values["swing_mv"] == min(values["track_swing_mv"], values["hold_swing_mv"])


def test_delay_is_the_larger_edge(typical):
    values, _ = typical
    assert values["delay_ps"] == max(values["clk_q_rise_ps"], values["clk_q_fall_ps"])
    assert values["d_q_ps"] == max(values["d_q_rise_ps"], values["d_q_fall_ps"])


def test_delays_against_python_crossings(typical):
    """CLK rises twice (Q rising, then Q falling), then D rises and falls while CLK is high. A swapped
    edge would pair an output crossing with another input edge and miss by more than 100 ps."""
    values, folder = typical
    time, (clk, clk_n, d, d_n, q, q_n) = waveforms(folder / "latch.txt")
    clock_rising, _ = crossings(time, clk - clk_n)
    data_rising, data_falling = crossings(time, d - d_n)
    output_rising, output_falling = crossings(time, q - q_n)
    assert len(clock_rising) == 2 and len(output_rising) == 2 and len(output_falling) == 2
    assert values["clk_q_rise_ps"] == pytest.approx(1e12 * (output_rising[0] - clock_rising[0]), abs=0.2)
    assert values["clk_q_fall_ps"] == pytest.approx(1e12 * (output_falling[0] - clock_rising[1]), abs=0.2)
    assert values["d_q_rise_ps"] == pytest.approx(1e12 * (output_rising[1] - data_rising[1]), abs=0.2)
    assert values["d_q_fall_ps"] == pytest.approx(1e12 * (output_falling[1] - data_falling[1]), abs=0.2)


def test_single_output_delays_against_python_crossings(typical):
    """Each output's crossing of the middle of its levels from the DC sweeps, 16 points a phase: before
    the first clock edge the held low with D moved (phase 4), after it the transparent high (phase 5),
    before the second the held high with D moved (phase 7) and after it the transparent low (phase 2).
    The latch settles slowly, so levels taken from the run itself, 300 ps after each edge, would not be
    its settled ones."""
    values, folder = typical
    time, (clk, clk_n, _, _, q, q_n) = waveforms(folder / "latch.txt")
    _, low_sweep = waveforms(folder / "sweep_0.txt")
    _, high_sweep = waveforms(folder / "sweep_1.txt")
    clock_rising, _ = crossings(time, clk - clk_n)
    assert len(clock_rising) == 2
    found = {}
    for index, (name, volts) in enumerate((("q", q), ("q_n", q_n))):
        edges = ((clock_rising[0], low_sweep[index][64], high_sweep[index][0]),
                 (clock_rising[1], high_sweep[index][32], low_sweep[index][32]))
        for start, before, after in edges:
            rising, falling = crossings(time, volts - (before + after) / 2)
            edge = "rise" if after > before else "fall"
            found[f"clk_q_{name}_{edge}_ps"] = 1e12 * (min(at for at in (rising if edge == "rise" else falling) if at > start) - start)
    assert set(found) == set(SINGLES)
    for name, delay in found.items():
        assert values[name] == pytest.approx(delay, abs=0.2)
    assert values["clk_q_ps"] == max(values[name] for name in SINGLES)


def test_clock_slew_against_python(typical):
    """20% to 80% of the settled clock swing on its first rising edge, the levels read before the edge."""
    values, folder = typical
    time, (clk, clk_n, *_) = waveforms(folder / "latch.txt")
    clock = clk - clk_n
    start = numpy.searchsorted(time, 880e-12)
    high, low = clock[0], clock[start]
    edge = slice(start, numpy.searchsorted(time, 1100e-12))
    at = [numpy.interp(low + share * (high - low), clock[edge], time[edge]) for share in (0.2, 0.8)]
    assert values["clk_slew_ps"] == pytest.approx(1e12 * (at[1] - at[0]), abs=0.5)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.run(BENCH, [tmp_path / "elvane_cmllat_2.spice", BIAS, BUFFER], TYPICAL, tmp_path)


def test_latch_missing_from_the_netlists_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(BENCH, [BIAS, BUFFER], TYPICAL, tmp_path, figures=("swing_mv",))


# Stand-in cells of known response

def standin(tmp_path, figures=(), **params):
    return spice.run(recorded_bench(), STANDIN, TYPICAL, tmp_path, figures=figures, params=params)


def crossing_delay(tau, start, end, share):
    """Time for a first-order state to move from start to share, towards end."""
    return tau * math.log((end - start) / (end - share))


@pytest.mark.parametrize("params, smaller", [
    ({"rise_tau": "20p", "fall_tau": "40p", "swing_q": 0.33, "swing_q_n": 0.27}, "swing_q_n"),
    ({"rise_tau": "40p", "fall_tau": "20p", "swing_q": 0.27, "swing_q_n": 0.33}, "swing_q"),
])
def test_standin_smaller_swing_and_larger_delay(tmp_path, params, smaller):
    """Q crosses Q_N where the state is swing_q / (swing_q + swing_q_n), so each edge's delay follows
    from its own time constant. A swapped rise and fall moves each edge by 12 ps or more, far more than
    the 2 ps that the stand-in's switching within a time step of the delay run allows."""
    values = standin(tmp_path, **params)
    rise_tau, fall_tau = (float(params[key][:-1]) for key in ("rise_tau", "fall_tau"))
    share = params["swing_q"] / (params["swing_q"] + params["swing_q_n"])
    rise, fall = crossing_delay(rise_tau, 0, 1, share), crossing_delay(fall_tau, 1, 0, share)
    assert values["swing_mv"] == pytest.approx(1000 * params[smaller], abs=0.1)
    for edge, hand in (("rise", rise), ("fall", fall)):
        assert values[f"clk_q_{edge}_ps"] == pytest.approx(hand, abs=2)
        assert values[f"d_q_{edge}_ps"] == pytest.approx(hand, abs=2)
    assert values["delay_ps"] == pytest.approx(max(rise, fall), abs=2)
    assert values["d_q_ps"] == pytest.approx(max(rise, fall), abs=2)


def single_delay(tau, shape, rising):
    """Time for a stand-in output to cross the middle of its swing, its state raised to shape moving
    from 0 to 1 (rising) or from 1 to 0 with the time constant tau."""
    share = 0.5 ** (1 / shape)
    return tau * (-math.log(1 - share) if rising else -math.log(share))


@pytest.mark.parametrize("params, slowest", [
    ({"shape_q": 2, "rise_tau": "30p", "fall_tau": "30p"}, "clk_q_q_rise_ps"),
    ({"shape_q_n": 2, "rise_tau": "30p", "fall_tau": "30p"}, "clk_q_q_n_fall_ps"),
    ({"shape_q": 2, "rise_tau": "20p", "fall_tau": "60p"}, "clk_q_q_n_rise_ps"),
    ({"shape_q_n": 2, "rise_tau": "20p", "fall_tau": "60p"}, "clk_q_q_fall_ps"),
])
def test_standin_slowest_single_output(tmp_path, params, slowest):
    """The stand-in's Q and Q_N cross their middles at different states when their shapes differ, so
    each of the four single delays can be made the slowest. Q rises and Q_N falls with rise_tau on the
    first clock edge, and the other way with fall_tau on the second."""
    values = standin(tmp_path, **params)
    rise_tau, fall_tau = (float(params[key][:-1]) for key in ("rise_tau", "fall_tau"))
    shape_q, shape_q_n = params.get("shape_q", 1), params.get("shape_q_n", 1)
    hand = {"clk_q_q_rise_ps": single_delay(rise_tau, shape_q, True), "clk_q_q_n_fall_ps": single_delay(rise_tau, shape_q_n, True),
            "clk_q_q_fall_ps": single_delay(fall_tau, shape_q, False), "clk_q_q_n_rise_ps": single_delay(fall_tau, shape_q_n, False)}
    assert max(hand, key=hand.get) == slowest
    for name, delay in hand.items():
        assert values[name] == pytest.approx(delay, abs=2)
    assert values["clk_q_ps"] == values[slowest]


@pytest.mark.parametrize("scale, least", [(0.95, "hold_swing_mv"), (1.05, "track_swing_mv")])
def test_standin_least_of_transparent_and_hold(tmp_path, scale, least):
    values = standin(tmp_path, hold_scale=scale)
    assert values["track_swing_mv"] == pytest.approx(300, abs=0.1)
    assert values["hold_swing_mv"] == pytest.approx(300 * scale, abs=0.1)
    assert values["swing_mv"] == values[least]
    assert values["swing_max_mv"] == pytest.approx(max(300, 300 * scale), abs=0.1)


@pytest.mark.parametrize("tails, larger", [
    ({"tail_low": "190u", "tail_high": "205u", "tail_hold": "200u"}, 205),
    ({"tail_low": "205u", "tail_high": "190u", "tail_hold": "200u"}, 205),
    ({"tail_low": "195u", "tail_high": "190u", "tail_hold": "210u"}, 210),
])
def test_standin_larger_tail_of_the_states(tmp_path, tails, larger):
    values = standin(tmp_path, **tails)
    assert values["itail_ua"] == pytest.approx(larger, abs=0.01)


def test_standin_tail_at_the_crossing(tmp_path):
    """The stand-in's tail hangs from 3 kohm, so its node is VDD - 3 kohm x I at the data crossing. The
    share is of the transparent current (200 uA), which the replica stands for, not of the larger
    current while holding."""
    values = standin(tmp_path, tail_cross="180u", tail_hold="210u")
    assert values["vtail_v"] == pytest.approx(1.2 - 3e3 * 180e-6, abs=1e-4)
    assert values["tail_keep_pct"] == pytest.approx(100 * 180 / 200, abs=0.01)
    assert values["itail_ua"] == pytest.approx(210, abs=0.01)


@pytest.mark.parametrize("low, high", [("190u", "200u"), ("200u", "190u")])
def test_standin_tail_share_of_the_larger_transparent_state(tmp_path, low, high):
    values = standin(tmp_path, tail_low=low, tail_high=high, tail_cross="180u")
    assert values["tail_keep_pct"] == pytest.approx(100 * 180 / 200, abs=0.01)


def test_standin_that_does_not_hold(tmp_path):
    """A latch that stays transparent while CLK is low takes the moved D: its hold swing comes out
    negative, and its output moves on the D edge before the clock edge, which gets no delay. Its
    comparator is soft, as in every stand-in run, because a sharp one stalls ngspice in a divider's loop.
    Neither does it give a single output's delay."""
    values = standin(tmp_path, hold=0, sharpness=0.1)
    assert values["hold_swing_mv"] < -250
    assert values["swing_mv"] == values["hold_swing_mv"]
    assert not {"delay_ps", "clk_q_rise_ps", "d_q_ps", "clk_q_ps"} & set(values)
    log = (tmp_path / "run.log").read_text()
    assert "No delay: the output crossings do not follow the clock and data edges" in log
    assert "No clk_q_ps: the single outputs' crossings do not follow the clock edges" in log


# The kit's latch

KIT_FIGURES = ("standing_nw", "gate_q_rise_ps", "gate_q_fall_ps", "gate_q_ps", "gate_slew_ps")
KIT_PRINT = "print gate_q_rise_ps gate_q_fall_ps gate_q_ps\n"


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    text = KIT_BENCH.read_text()
    assert text.count(KIT_PRINT) == 1
    text = text.replace(KIT_PRINT, KIT_PRINT + "wrdata kit.txt v(gate) v(q)\n")
    folder = tmp_path_factory.mktemp("kit")
    values = spice.run(text, [characterise.kit_netlist()], TYPICAL, folder, figures=KIT_FIGURES, params={"slew": "37p"})
    return values, folder


def test_kit_edges_have_the_asked_slew(kit_run):
    values, _ = kit_run
    assert values["gate_slew_ps"] == pytest.approx(37, abs=0.1)


def test_kit_delay_against_python_crossings(kit_run):
    values, folder = kit_run
    time, (gate, q) = waveforms(folder / "kit.txt")
    gate_rising, _ = crossings(time, gate - 0.6)
    q_rising, q_falling = crossings(time, q - 0.6)
    assert values["gate_q_rise_ps"] == pytest.approx(1e12 * (q_rising[0] - gate_rising[0]), abs=0.2)
    assert values["gate_q_fall_ps"] == pytest.approx(1e12 * (q_falling[0] - gate_rising[1]), abs=0.2)
    assert values["gate_q_ps"] == max(values["gate_q_rise_ps"], values["gate_q_fall_ps"])


def test_kit_standing_power_against_dc_sweeps(kit_run, tmp_path):
    """A second simulation: DC sweeps through the same six states, which hold their levels at tt, 27 C."""
    values, _ = kit_run
    swept = spice.run(CASES / "kit_sweep.sp", [characterise.kit_netlist()], TYPICAL, tmp_path)
    assert swept["low_held_v"] < 0.1 and swept["high_held_v"] > 1.1
    assert values["standing_nw"] == pytest.approx(1.2 * swept["supply_na"], rel=0.01)


def test_kit_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError, match="no kit netlist"):
        characterise.kit_netlist()
