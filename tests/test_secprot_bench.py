from pathlib import Path

import pytest

from elvane import cdl, modelcard, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "secprot.sp"
SCHEMATIC = ROOT / "cells" / "elvane_secprot" / "elvane_secprot.cdl"
FIGURES = ("rser_ohm", "cpad_ff", "leak_na")


def devices(model):
    """(w, l) in um of each of the schematic's instances of a kit device."""
    found = [d for d in cdl.read(SCHEMATIC, "elvane_secprot").devices.values() if d.model == model]
    assert found, f"no {model} in {SCHEMATIC.name}"
    return [(d.size("w"), d.size("l")) for d in found]


def series_ohm(res, temp):
    return sum(modelcard.rsil_ohm(w, l, res, temp) for w, l in devices("rsil"))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return spice.run(BENCH, SCHEMATIC, spice.corner("typ_1p20V_27C"), tmp_path_factory.mktemp("typical"), figures=FIGURES)


def test_prints_its_figures(typical):
    assert set(typical) == set(FIGURES)


def test_series_resistance(typical):
    """Within 1%: the hand figure is the card's own equation and the schematic has no wiring, so only the
    10 mV step remains, and 1% still shows a lost end resistance (2.25 of 100 ohm)."""
    assert typical["rser_ohm"] == pytest.approx(series_ohm("typ", 27), rel=0.01)


def test_series_resistance_slow_hot(tmp_path):
    corner = spice.corner("slow_1p08V_125C")
    values = spice.run(BENCH, SCHEMATIC, corner, tmp_path, figures=FIGURES)
    assert values["rser_ohm"] == pytest.approx(series_ohm("wcs", corner.temp), rel=0.01)


def test_pad_capacitance(typical):
    """Within 3%: at 10 MHz the diodes' series resistance (RC corner near 775 MHz) moves the AC reading by
    well under 1%. 3% still shows the rsil's own 6.6 fF (15% of the total) or one diode's bias going missing."""
    hand = modelcard.secprot_cpad_ff(1.2, devices("rsil"), dantenna=devices("dantenna")[0], dpantenna=devices("dpantenna")[0])
    assert typical["cpad_ff"] == pytest.approx(hand, rel=0.03)


def test_leakage_flows_into_pad(typical):
    assert typical["leak_na"] > 0
