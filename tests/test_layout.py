import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from elvane import build, kit, layout

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "cdl"


@pytest.fixture(scope="module")
def secprot(tmp_path_factory):
    path = build.build("elvane_secprot", tmp_path_factory.mktemp("gds"), ROOT)
    drawn = db.Layout()
    drawn.read(str(path))
    return path, drawn


def region(drawn, name, purpose="drawing"):
    number, datatype = kit.layer(name, purpose)
    index = drawn.find_layer(number, datatype)
    assert index is not None, f"no {name}.{purpose}"
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged()


def test_one_flat_cell(secprot):
    _, drawn = secprot
    assert [c.name for c in drawn.each_cell()] == ["elvane_secprot"]


def test_labels_are_the_ports(secprot):
    _, drawn = secprot
    labels = {}
    for index in drawn.layer_indexes():
        for shape in drawn.top_cell().shapes(index).each(db.Shapes.STexts):
            labels[shape.text_string] = kit.layer_name((drawn.get_info(index).layer, drawn.get_info(index).datatype))
    assert labels == {"VSS": ("Metal1", "text"), "VDD": ("Metal1", "text"),
                      "PAD": ("Metal2", "text"), "CORE": ("Metal2", "text")}


def test_resistor_body_follows_schematic(secprot):
    _, drawn = secprot
    body = region(drawn, "RES")
    assert body.count() == 2
    for run in body.each():
        box = run.bbox()
        assert (box.width() * 0.001, box.height() * 0.001) == pytest.approx((13.13, 2.0))


def test_diodes_follow_schematic(secprot):
    _, drawn = secprot
    marked = region(drawn, "Recog", "diode")
    assert marked.count() == 2
    activ = region(drawn, "Activ") & marked
    assert sorted(round(p.area() * 1e-6, 3) for p in activ.each()) == [25.0, 25.0]


def test_rails_span_the_cell(secprot):
    _, drawn = secprot
    outline = drawn.top_cell().bbox()
    pins = region(drawn, "Metal1", "pin")
    widths = sorted(p.bbox().width() for p in pins.each())
    assert widths[-2:] == [outline.width() - (outline.width() - widths[-1])] * 2


def test_off_grid_fails():
    assert layout.um(1.005) == 1005
    with pytest.raises(ValueError, match="grid"):
        layout.um(1.0025)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="no recipe for nokit_cell"):
        build.build("nokit_cell", tmp_path)


def test_garbled_schematic_stops_the_recipe(tmp_path):
    (tmp_path / "cells" / "elvane_secprot").mkdir(parents=True)
    (tmp_path / "cells" / "elvane_secprot" / "elvane_secprot.cdl").write_text(
        (CASES / "bad_length.cdl").read_text())
    with pytest.raises(Exception, match="cannot read length"):
        build.build("elvane_secprot", tmp_path / "out", tmp_path)


def test_lef_script_fails_without_layout(tmp_path):
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "elvane/lef.tcl"),
         str(tmp_path / "none.gds"), "elvane_secprot", "BLOCK", str(tmp_path)],
        capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert run.returncode != 0
    assert "no layout" in run.stderr
    assert not (tmp_path / "elvane_secprot.lef").exists()
