import shutil
from pathlib import Path

import pytest

from elvane import spice

CASES = Path(__file__).parent / "cases" / "spice"
LOAD = CASES / "load.cdl"
TYPICAL = spice.corner("typ_1p20V_27C")


def run(tmp_path, deck, corner=TYPICAL, **options):
    return spice.run(CASES / deck, LOAD, corner, tmp_path / "run", **options)


# Corners

def test_named_corners():
    assert spice.corner("slow_1p08V_125C") == spice.Corner("ss", 1.08, 125, "wcs", "wcs")
    assert spice.corner("typ_1p20V_27C", temp=-40).temp == -40


@pytest.mark.parametrize("changes", [
    {"process": "nokit"}, {"process": "TT"}, {"res": "high"}, {"cap": "worst"}, {"hbt": ""},
    {"vdd": float("nan")}, {"temp": "27"},
])
def test_unknown_corner(changes):
    with pytest.raises(spice.SpiceError):
        spice.Corner(**changes)


def test_unknown_corner_name():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.corner("nokit_1p20V_27C")


def test_model_lines_follow_corner():
    lines = "\n".join(spice.model_lines(spice.corner("slow_1p08V_125C")))
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"):
        assert section in lines
    assert "res_typ" not in lines


# Output parsing

def test_figures_parse():
    text = "Circuit: x = 1\nrser_ohm = 1.000052e+02\n  leak_na =  -7.2e-02 targ= 1e-9\ncpad_ff = 4.4e+01,0.000000e+00\nv(a) = 1\n"
    assert spice.figures_of(text) == {"rser_ohm": 100.0052, "leak_na": -0.072, "cpad_ff": 44.0}


@pytest.mark.parametrize("line", ["gain_db = high", "gain_db = failed", "gain_db = 1.0e+00,2.5e-01", "gain_db ="])
def test_figure_not_a_number(line):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures_of(line)


def test_figure_printed_twice():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.figures_of("gain_db = 1\ngain_db = 2\n")


def test_error_lines():
    text = "Note: fine\nError: no such vector x\nbogus: no such command available in ngspice\nWarning: harmless\n"
    assert spice.errors_of(text) == ["Error: no such vector x", "bogus: no such command available in ngspice"]


def test_deck_body():
    text = "title\n.lib /kit/libs.tech/ngspice/models/cornerRES.lib res_typ\n.include diodes.lib\nR1 a 0 1k\n.END\n"
    assert spice.deck_body(text).split("\n") == ["R1 a 0 1k", ""]


# Runs

def test_run(tmp_path):
    slow = spice.corner("slow_1p08V_125C")
    values = run(tmp_path, "good.sp", slow, figures=("supply_v", "temp_c", "load_ua"))
    assert values == pytest.approx({"supply_v": 1.08, "temp_c": 125, "load_ua": 1080})
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "r3_cmc.osdi" in init


def test_deck_as_text(tmp_path):
    values = spice.run((CASES / "good.sp").read_text(), LOAD, TYPICAL, tmp_path / "run", figures=["supply_v"])
    assert values["supply_v"] == pytest.approx(1.2)


def test_prints_no_number(tmp_path):
    with pytest.raises(spice.SpiceError, match="gain_db is not a number"):
        run(tmp_path, "nonumber.sp")


def test_ngspice_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="nowhere"):
        run(tmp_path, "error.sp")


def test_missing_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure gain_db"):
        run(tmp_path, "good.sp", figures=("supply_v", "gain_db"))


def test_no_analysis(tmp_path):
    with pytest.raises(spice.SpiceError, match="no analysis"):
        run(tmp_path, "noanalysis.sp")


def test_temperature_just_inside(tmp_path):
    assert run(tmp_path, "temp_27p0005.sp")["temp_c"] == pytest.approx(27.0005)


def test_temperature_just_past(tmp_path):
    with pytest.raises(spice.SpiceError, match="27.002 C"):
        run(tmp_path, "temp_27p002.sp")


@pytest.mark.parametrize("deck", ["temps_hot_first.sp", "temps_hot_second.sp"])
def test_second_temperature(tmp_path, deck):
    with pytest.raises(spice.SpiceError, match="50 C"):
        run(tmp_path, deck)


def test_deck_defines_cell(tmp_path):
    with pytest.raises(spice.SpiceError, match="defines load"):
        run(tmp_path, "defines_cell.sp")


def test_deck_loads_own_library(tmp_path):
    with pytest.raises(spice.SpiceError, match="own library"):
        run(tmp_path, "own_lib.sp")


def test_missing_files(tmp_path):
    with pytest.raises(spice.SpiceError, match="no deck"):
        spice.run(CASES / "absent.sp", LOAD, TYPICAL, tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.run(CASES / "good.sp", CASES / "absent.cdl", TYPICAL, tmp_path / "run")


def test_two_netlists(tmp_path):
    values = spice.run(CASES / "two_cells.sp", [LOAD, CASES / "other.cdl"], TYPICAL, tmp_path / "run")
    assert values["both_ua"] == pytest.approx(1200 + 600)


def test_cell_missing_from_the_netlists(tmp_path):
    with pytest.raises(spice.SpiceError, match="other"):
        spice.run(CASES / "two_cells.sp", LOAD, TYPICAL, tmp_path / "run")


def test_netlists_that_clash(tmp_path):
    copy = tmp_path / "copy.cdl"
    copy.write_text(LOAD.read_text())
    with pytest.raises(spice.SpiceError, match="load is defined in both"):
        spice.run(CASES / "good.sp", [LOAD, copy], TYPICAL, tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="given twice"):
        spice.run(CASES / "good.sp", [LOAD, LOAD], TYPICAL, tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="no netlist given"):
        spice.run(CASES / "good.sp", [], TYPICAL, tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="no netlist at"):
        spice.run(CASES / "two_cells.sp", [LOAD, CASES / "absent.cdl"], TYPICAL, tmp_path / "run")


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        run(tmp_path, "good.sp")


def test_ngspice_exit_code(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        run(tmp_path, "good.sp", program=shutil.which("false"))


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="not a folder"):
        run(tmp_path, "good.sp")
    (tmp_path / "nokit").mkdir()
    with pytest.raises(spice.SpiceError, match="kit ihp-sg13g2 is missing"):
        run(tmp_path, "good.sp")


def test_corners_equal_the_specification():
    import tomllib
    limits = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "elvane.limits.toml").read_text())
    assert limits["corner"]
    for row in limits["corner"]:
        corner = spice.corner(row["name"])
        assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == \
            (row["process"], row["vdd"], row["temp"], row["res"], row["cap"])
