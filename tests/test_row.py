from pathlib import Path

import klayout.db as db
import pytest

from elvane import build, kit, row, slice

ROOT = Path(__file__).parents[1]
DBU = 0.001


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    path = build.build("elvane_cmlbuf_2", tmp_path_factory.mktemp("gds"), ROOT)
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


def test_whole_sites(buffer):
    outline = region(buffer, "prBoundary", "boundary").bbox()
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.height() * DBU == pytest.approx(slice.ROW_HEIGHT)
    sites = width_of(buffer) / slice.SITE_WIDTH
    assert sites == pytest.approx(round(sites))


def test_rails(buffer):
    width = width_of(buffer)
    half = slice.RAIL_WIDTH / 2
    metal = region(buffer, slice.RAIL_LAYER)
    pins = region(buffer, slice.RAIL_LAYER, "pin")
    for y in slice.RAILS.values():
        rail = box(0, y - half, width, y + half)
        assert (rail - metal).is_empty()
        assert (rail - pins).is_empty()


def test_nwell(buffer):
    width = width_of(buffer)
    side = slice.NWELL_SIDE_OVERHANG
    well = box(-side, slice.NWELL_BOTTOM, width + side, slice.ROW_HEIGHT + slice.NWELL_TOP_OVERHANG)
    assert (region(buffer, "NWell") ^ well).is_empty()


def test_bias_track(buffer):
    width = width_of(buffer)
    half = slice.BIAS_WIDTH / 2
    track = box(0, slice.BIAS_CENTRE - half, width, slice.BIAS_CENTRE + half)
    assert (region(buffer, slice.BIAS_LAYER) ^ track).is_empty()
    assert (region(buffer, slice.BIAS_LAYER, "pin") ^ track).is_empty()
    assert labels(buffer)[slice.BIAS_NET][0] == (slice.BIAS_LAYER, "text")


def test_keepouts(buffer):
    width = width_of(buffer)
    extblock = region(buffer, "EXTBlock")
    assert not extblock.is_empty()
    assert (extblock - slice.extblock_area(width)).is_empty()
    nplus = region(buffer, "Activ") - region(buffer, "pSD") - region(buffer, "NWell")
    assert (nplus - slice.nplus_activ_area(width)).is_empty()


def test_pins_on_neighbouring_tracks(buffer):
    found = labels(buffer)
    pitch = slice.DIFFERENTIAL_PIN_PITCH
    for true_net, complement in (("A", "A_N"), ("Y", "Y_N")):
        for net in (true_net, complement):
            assert found[net][0] == ("Metal2", "text")
            assert found[net][1] / pitch == pytest.approx(round(found[net][1] / pitch))
        assert abs(found[true_net][1] - found[complement][1]) == pytest.approx(pitch)


def test_tail_label_is_no_pin(buffer):
    assert labels(buffer)["TAIL"][0] == ("Metal1", "text")
    assert region(buffer, "Metal1", "pin").count() == len(slice.RAILS)


def test_frame_refuses_part_sites():
    with pytest.raises(ValueError, match="whole number of sites"):
        row.Row("elvane_frame", 2.5)


def test_even_sites_have_no_middle_pair():
    with pytest.raises(ValueError, match="middle line"):
        row.Row("elvane_frame", 4).centre_tracks()
    assert row.Row("elvane_frame", 5).centre_tracks() == (2, 3)
