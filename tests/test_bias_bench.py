import re
from pathlib import Path

import pytest

from elvane import modelcard, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
BIAS = ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl"
BUFFER = ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"
STANDIN = Path(__file__).parent / "cases" / "bias" / "standin.cdl"
TYPICAL = spice.corner("typ_1p20V_27C")
FIGURES = ("itail_ua", "vbn_v", "start_us", "step_ua", "overshoot_pct")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return spice.run(BENCH, [BIAS, BUFFER], TYPICAL, tmp_path_factory.mktemp("typical"), figures=FIGURES)


# The schematic against the design equation

def test_reference_and_copy_are_two_to_one():
    units = modelcard.schematic_rppd_ohm(BIAS, "elvane_bias", ("XRR1",))
    assert modelcard.schematic_rppd_ohm(BIAS, "elvane_bias", ("XRR1", "XRR2", "XRR3", "XRR4")) == pytest.approx(4 * units)
    assert modelcard.schematic_rppd_ohm(BIAS, "elvane_bias", ("XRT1", "XRT2")) == pytest.approx(2 * units)


def test_tail_against_design_equation(typical):
    """(VREF / 2) / R_X from the rppd card is 200 uA. The amplifiers' offsets and the copy mirror's
    drain voltages leave a few percent, so 10% still fails a factor of 2 or a VREF / R_X tail."""
    assert typical["itail_ua"] == pytest.approx(modelcard.bias_tail_ua(BIAS), rel=0.10)


def test_step_against_design_equation(typical):
    """The 50 mV step down moves the tail by (0.05 / 2) / R_X, 16.7 uA, downwards."""
    hand = -modelcard.bias_tail_ua(BIAS, vref=0.05)
    assert typical["step_ua"] == pytest.approx(hand, rel=0.15)


def test_start_and_overshoot_in_range(typical):
    assert 0.5 < typical["start_us"] < 2
    assert 0 <= typical["overshoot_pct"] < 50


# Stand-in bias of known start-up

def standin(tmp_path, **params):
    return spice.run(BENCH, [STANDIN, BUFFER], TYPICAL, tmp_path, params=params)


def test_standin_follows_the_ramp(tmp_path):
    """The stand-in's current follows VDD, so it enters the 10% band near 0.9 us of the 1 us ramp."""
    assert standin(tmp_path)["start_us"] == pytest.approx(0.92, abs=0.04)


@pytest.mark.parametrize("params", [
    {"bump1_size": -0.12, "bump2_size": 0.08},
    {"bump1_size": 0.12, "bump2_size": -0.08},
])
def test_standin_band_edges(tmp_path, params):
    """A bump 12% off the final value from 2.0 to 2.1 us lies outside the band and one 8% off from 3.0 to
    3.1 us inside, on either side, so the tail last left the band at 2.1 us."""
    assert standin(tmp_path, **params)["start_us"] == pytest.approx(2.1, abs=0.005)


def test_standin_settles_just_in_time(tmp_path):
    """Back in the band at 3.45 us, just inside the 3.5 us that leaves 0.5 us in the band before the end."""
    values = standin(tmp_path, bump1_size=0.12, bump1_at="3.35u")
    assert values["start_us"] == pytest.approx(3.45, abs=0.005)


@pytest.mark.parametrize("params, message", [
    ({"bump1_size": 0.12, "bump1_at": "3.45u"}, "has not settled 0.5 us before the end"),
    ({"tran_share": 0.88}, "not the .* uA of the operating point"),
    ({"vref_gain": 0}, "carries no current"),
])
def test_standin_that_never_settles_gets_no_start(tmp_path, params, message):
    """No start_us is printed, so signoff's row is missed and the characteriser stops."""
    values = standin(tmp_path / "plain", **params)
    assert "start_us" not in values
    assert re.search(f"No start_us: .*{message}", (tmp_path / "plain" / "run.log").read_text())
    with pytest.raises(spice.SpiceError, match="no figure start_us"):
        spice.run(BENCH, [STANDIN, BUFFER], TYPICAL, tmp_path / "asked", figures=FIGURES, params=params)


def test_standin_just_inside_the_operating_point(tmp_path):
    """A transient 8% below the operating point still gives start_us, where 12% below gives none."""
    assert standin(tmp_path, tran_share=0.92)["start_us"] > 0


def test_standin_step_limit(tmp_path):
    """The stand-in's unit tail moves by 0.93 times the share that VREF moves, so a 9.5 mV step moves it
    by 1.47%, below the 1.6% that the bench takes as a step, and an 11 mV step by 1.7%. Both senses."""
    text = BENCH.read_text()
    step = "alter @vref[pwl] = [ 0 0.6 5n 0.6 6n 0.55 ]"
    assert text.count(step) == 1
    for past, inside, name in (("0.5905", "0.589", "down"), ("0.6095", "0.611", "up")):
        values = spice.run(text.replace(step, step.replace("0.55", past)), [STANDIN, BUFFER], TYPICAL, tmp_path / f"past_{name}")
        assert "overshoot_pct" not in values and values["step_ua"] != 0
        assert "too little to judge" in (tmp_path / f"past_{name}" / "run.log").read_text()
        values = spice.run(text.replace(step, step.replace("0.55", inside)), [STANDIN, BUFFER], TYPICAL, tmp_path / f"inside_{name}")
        assert 0.016 < abs(values["step_ua"]) / values["itail_ua"] < 0.018
        assert values["overshoot_pct"] >= 0


@pytest.mark.parametrize("size, overshoot", [(-0.02, 22), (0.02, 0)])
def test_standin_overshoot_against_hand(tmp_path, size, overshoot):
    """The stand-in follows VREF at once, so after the 0.60 to 0.55 V step a 10 ns dip of 2% of the
    current, 30 ns later, stands 0.02 x 0.55 / 0.05 = 22% of the step below the settled current. A bump
    the other way is no overshoot of a step down."""
    values = standin(tmp_path, peak_at="35n", peak_size=size)
    assert values["overshoot_pct"] == pytest.approx(overshoot, abs=1)
