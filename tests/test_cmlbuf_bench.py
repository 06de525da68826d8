import math
from pathlib import Path

import numpy
import pytest

from elvane import modelcard, spice
from wavefiles import crossings, waveforms

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmlbuf_2.sp"
BIAS = ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl"
BUFFER = ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"
CASES = Path(__file__).parent / "cases" / "cmlbuf"
STANDIN = [CASES / "quiet_bias.cdl", CASES / "first_order.cdl"]
TYPICAL = spice.corner("typ_1p20V_27C")
FIGURES = ("swing_mv", "itail_ua", "vtail_v", "delay_ps", "delay_rise_ps", "delay_fall_ps", "fmax_ghz")


def recorded_bench():
    """The bench, with the delay run's waveforms written out for a second look at its crossings."""
    text = BENCH.read_text()
    anchor = "print delay_rise_ps delay_fall_ps delay_ps\n"
    assert text.count(anchor) == 1
    return text.replace(anchor, anchor + "wrdata chain.txt v(d) v(d_n) v(y) v(y_n)\n")


def delays_ps(time, incoming, outgoing):
    """First rising and first falling delay from the input's differential crossing to the output's."""
    input_rising, input_falling = crossings(time, incoming)
    output_rising, output_falling = crossings(time, outgoing)
    return 1e12 * (output_rising[0] - input_rising[0]), 1e12 * (output_falling[0] - input_falling[0])


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    values = spice.run(recorded_bench(), [BIAS, BUFFER], TYPICAL, folder, figures=FIGURES)
    return values, folder


# Figures of the schematic against hand and second measurements

def test_swing_against_tail_and_load(typical):
    """The pair steers all but a few uA of the tail, so swing is I_tail x R_L within 5%, with R_L from
    the rppd card. A factor of 2, a load of the wrong width or a swapped sense (a negative swing) fails."""
    values, _ = typical
    load = modelcard.schematic_rppd_ohm(BUFFER, "elvane_cmlbuf_2", ("XRL1",))
    assert modelcard.schematic_rppd_ohm(BUFFER, "elvane_cmlbuf_2", ("XRL2",)) == load
    assert values["swing_mv"] == pytest.approx(values["itail_ua"] * load * 1e-3, rel=0.05)


def test_delay_is_the_larger_edge(typical):
    values, _ = typical
    assert values["delay_ps"] == max(values["delay_rise_ps"], values["delay_fall_ps"])


def test_delay_against_python_crossings(typical):
    values, folder = typical
    time, (d, d_n, y, y_n) = waveforms(folder / "chain.txt")
    rise, fall = delays_ps(time, d - d_n, y - y_n)
    assert values["delay_rise_ps"] == pytest.approx(rise, abs=0.2)
    assert values["delay_fall_ps"] == pytest.approx(fall, abs=0.2)


def test_delay_against_recorded_input(typical, tmp_path):
    """A second simulation: the cell alone, driven by the driver's recorded output through PWL sources,
    with the crossings found here. The recording holds the driver's loading, so 1 ps is enough."""
    values, folder = typical
    time, (d, d_n, _, _) = waveforms(folder / "chain.txt")

    def points(signal):
        pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(time, signal)]
        return "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))

    deck = (CASES / "recorded_input.sp").read_text()
    deck = deck.replace("RECORDED_D_N", points(d_n)).replace("RECORDED_D", points(d))
    spice.run(deck, [BIAS, BUFFER], TYPICAL, tmp_path)
    time, (d, d_n, y, y_n) = waveforms(tmp_path / "recorded.txt")
    rise, fall = delays_ps(time, d - d_n, y - y_n)
    assert values["delay_rise_ps"] == pytest.approx(rise, abs=1)
    assert values["delay_fall_ps"] == pytest.approx(fall, abs=1)


def test_toggle_rate_against_a_fixed_grid(typical, tmp_path):
    """The bisection's last step is 2.7% wide, so 3% below the bench's fmax the output must still reach
    90% of its DC swing and 6% above it must not, with the ratio found here from the waveforms."""
    values, _ = typical
    fmax = values["fmax_ghz"] * 1e9
    grid = [0.97 * fmax, 1.06 * fmax]
    deck = (CASES / "grid.sp").read_text().replace("FREQUENCIES", " ".join(f"{f:.6e}" for f in grid))
    spice.run(deck, [BIAS, BUFFER], TYPICAL, tmp_path)
    _, (y, y_n) = waveforms(tmp_path / "grid_dc.txt")
    full = (y[-1] - y_n[-1]) - (y[0] - y_n[0])
    ratios = []
    for index, frequency in enumerate(grid):
        time, (y, y_n) = waveforms(tmp_path / f"grid_{index}")
        last = time >= 3 / frequency
        ratios.append(numpy.ptp((y - y_n)[last]) / full)
    assert ratios[0] >= 0.9 > ratios[1]


# Stand-in cells of known response

def standin(tmp_path, **params):
    return spice.run(recorded_bench(), STANDIN, TYPICAL, tmp_path, params=params)


@pytest.mark.parametrize("params, smaller, larger", [
    ({"rise_tau": "20p", "fall_tau": "40p", "swing_y": 0.33, "swing_y_n": 0.27}, "swing_y_n", "fall"),
    ({"rise_tau": "40p", "fall_tau": "20p", "swing_y": 0.27, "swing_y_n": 0.33}, "swing_y", "rise"),
])
def test_standin_smaller_swing_and_larger_delay(tmp_path, params, smaller, larger):
    """The state crosses at swing_y / (swing_y + swing_y_n), so each edge's delay follows from its own
    time constant. The edges differ by 8 ps, so a swapped rise and fall fails by far more than 0.5 ps."""
    values = standin(tmp_path, **params)
    rise_tau, fall_tau = (float(params[key][:-1]) for key in ("rise_tau", "fall_tau"))
    share = params["swing_y"] / (params["swing_y"] + params["swing_y_n"])
    rise, fall = rise_tau * math.log(1 / (1 - share)), fall_tau * math.log(1 / share)
    assert values["swing_mv"] == pytest.approx(1000 * params[smaller], abs=0.1)
    assert values["delay_rise_ps"] == pytest.approx(rise, abs=0.5)
    assert values["delay_fall_ps"] == pytest.approx(fall, abs=0.5)
    assert values["delay_ps"] == pytest.approx({"rise": rise, "fall": fall}[larger], abs=0.5)
    assert values["itail_ua"] == pytest.approx(200, abs=0.01)
    assert values["vtail_v"] == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("low, high", [("190u", "210u"), ("210u", "190u")])
def test_standin_larger_tail_of_the_two_states(tmp_path, low, high):
    values = standin(tmp_path, tail_low=low, tail_high=high)
    assert values["itail_ua"] == pytest.approx(210, abs=0.01)


def test_standin_of_the_wrong_sense_gets_no_delay(tmp_path):
    """Two inverting stages put the cell's output edges 300 ps before the input edges that they follow."""
    values = standin(tmp_path, sense=-1)
    assert values["swing_mv"] == pytest.approx(300, abs=0.1)
    assert not {"delay_ps", "delay_rise_ps", "delay_fall_ps"} & set(values)
    assert "No delay: the output crossings do not follow the input edges" in (tmp_path / "run.log").read_text()


def test_standin_toggle_rate(tmp_path):
    """A first-order output under a square wave of period T reaches tanh(T / 4 tau) of its swing, so the
    90% point is 1 / (4 atanh(0.9) tau), 6.79 GHz at 25 ps. The bench gives the passing end of a 2.7% step."""
    values = standin(tmp_path, rise_tau="25p", fall_tau="25p")
    hand = 1 / (4 * math.atanh(0.9) * 25e-12) / 1e9
    assert hand / 1.03 <= values["fmax_ghz"] <= hand


@pytest.mark.parametrize("tau, bound, message", [
    ("2p", "fmax_above_ghz", "still reaches 90% of its swing at the upper bound of 32 GHz"),
    ("250p", "fmax_below_ghz", "does not reach 90% of its swing at the lower bound of 1 GHz"),
])
def test_standin_toggle_rate_outside_the_search(tmp_path, tau, bound, message):
    """The bound that the cell passed is printed under its own name, and fmax_ghz not at all, so the
    characteriser stops."""
    values = standin(tmp_path / "plain", rise_tau=tau, fall_tau=tau)
    assert "fmax_ghz" not in values
    assert values[bound] == {"fmax_above_ghz": 32, "fmax_below_ghz": 1}[bound]
    assert message in (tmp_path / "plain" / "run.log").read_text()
    with pytest.raises(spice.SpiceError, match="no figure fmax_ghz"):
        spice.run(recorded_bench(), STANDIN, TYPICAL, tmp_path / "asked", figures=FIGURES, params={"rise_tau": tau, "fall_tau": tau})


def test_standin_just_inside_the_search(tmp_path):
    """tanh(1 / (4 x 32 GHz x tau)) is 0.9 at tau = 5.31 ps, and 0.88 at 5.6 ps, which must be found."""
    values = standin(tmp_path, rise_tau="5.6p", fall_tau="5.6p")
    assert 29 < values["fmax_ghz"] < 32
