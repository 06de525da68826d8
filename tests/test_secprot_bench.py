from pathlib import Path

import pytest

from elvane import modelcard, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "secprot.sp"
SCHEMATIC = ROOT / "cells" / "elvane_secprot" / "elvane_secprot.cdl"
FIGURES = ("rser_ohm", "cpad_ff", "leak_na")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return spice.run(BENCH, SCHEMATIC, spice.corner("typ_1p20V_27C"), tmp_path_factory.mktemp("typical"), figures=FIGURES)


def test_prints_its_figures(typical):
    assert set(typical) == set(FIGURES)


def test_series_resistance(typical):
    """Within 1%: the hand figure is the card's own equation and the schematic has no wiring, so only the
    10 mV step remains, and 1% still shows a lost end resistance (2.25 of 100 ohm)."""
    assert typical["rser_ohm"] == pytest.approx(modelcard.secprot_hand(SCHEMATIC, "typ", 27)[0], rel=0.01)


def test_series_resistance_slow_hot(tmp_path):
    corner = spice.corner("slow_1p08V_125C")
    values = spice.run(BENCH, SCHEMATIC, corner, tmp_path, figures=FIGURES)
    assert values["rser_ohm"] == pytest.approx(modelcard.secprot_hand(SCHEMATIC, "wcs", corner.temp)[0], rel=0.01)


def test_pad_capacitance(typical):
    """Within 3%: at 10 MHz the diodes' series resistance (RC corner near 775 MHz) moves the AC reading by
    well under 1%. 3% still shows the rsil's own 6.6 fF (15% of the total) or one diode's bias going missing."""
    hand = modelcard.secprot_hand(SCHEMATIC)[1]
    assert typical["cpad_ff"] == pytest.approx(hand, rel=0.03)


def test_leakage_flows_into_pad(typical):
    assert typical["leak_na"] > 0
