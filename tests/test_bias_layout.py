from pathlib import Path

import klayout.db as db
import pytest

from elvane import build, kit, slice

ROOT = Path(__file__).parents[1]
DBU = 0.001


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    path = build.build("elvane_bias", tmp_path_factory.mktemp("gds"), ROOT)
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def region(drawn, name, purpose="drawing"):
    index = drawn.find_layer(*kit.layer(name, purpose))
    assert index is not None, f"no {name}.{purpose}"
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged()


def box(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))


def width_of(drawn):
    return region(drawn, "prBoundary", "boundary").bbox().width() * DBU


def labels(drawn):
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in drawn.top_cell().shapes(index).each(db.Shapes.STexts):
            found[shape.text_string] = (kit.layer_name((info.layer, info.datatype)), shape.text.x * DBU)
    return found


def test_whole_sites(bias):
    outline = region(bias, "prBoundary", "boundary").bbox()
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.height() * DBU == pytest.approx(slice.ROW_HEIGHT)
    sites = width_of(bias) / slice.SITE_WIDTH
    assert sites == pytest.approx(round(sites))


def test_rails(bias):
    width = width_of(bias)
    half = slice.RAIL_WIDTH / 2
    for y in slice.RAILS.values():
        rail = box(0, y - half, width, y + half)
        assert (rail - region(bias, slice.RAIL_LAYER)).is_empty()
        assert (rail - region(bias, slice.RAIL_LAYER, "pin")).is_empty()


def test_nwell(bias):
    width = width_of(bias)
    side = slice.NWELL_SIDE_OVERHANG
    well = box(-side, slice.NWELL_BOTTOM, width + side, slice.ROW_HEIGHT + slice.NWELL_TOP_OVERHANG)
    assert (region(bias, "NWell") ^ well).is_empty()


def test_bias_track(bias):
    width = width_of(bias)
    half = slice.BIAS_WIDTH / 2
    track = box(0, slice.BIAS_CENTRE - half, width, slice.BIAS_CENTRE + half)
    metal = region(bias, slice.BIAS_LAYER)
    # the inner Metal3 trunks stay apart from the track
    assert (metal.interacting(track) ^ track).is_empty()
    assert (region(bias, slice.BIAS_LAYER, "pin") ^ track).is_empty()
    assert labels(bias)[slice.BIAS_NET][0] == (slice.BIAS_LAYER, "text")


def test_keepouts(bias):
    width = width_of(bias)
    assert (region(bias, "EXTBlock") - slice.extblock_area(width)).is_empty()
    nplus = region(bias, "Activ") - region(bias, "pSD") - region(bias, "NWell")
    assert (nplus - slice.nplus_activ_area(width)).is_empty()


def test_vref_on_a_track(bias):
    layer, x = labels(bias)["VREF"]
    assert layer == ("Metal2", "text")
    pitch = slice.TRACK_PITCH["Metal2"]
    assert x / pitch == pytest.approx(round(x / pitch))


def test_probes_are_no_pins(bias):
    found = labels(bias)
    for net in ("X", "T", "G1", "S"):
        assert found[net][0] == ("Metal1", "text")
    assert region(bias, "Metal1", "pin").count() == len(slice.RAILS)
    assert region(bias, "Metal2", "pin").count() == 1
