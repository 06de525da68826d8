from pathlib import Path

import klayout.db as db
import pytest

from elvane import build, cdl, kit, row, slice

ROOT = Path(__file__).parents[1]
DBU = 0.001
ROW_CELLS = ("elvane_cmlbuf_2", "elvane_bias", "elvane_cmllat_2")


def draw(tmp_path_factory, cell):
    path = build.build(cell, tmp_path_factory.mktemp("gds"), ROOT)
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


@pytest.fixture(scope="module", params=ROW_CELLS)
def cell(request, tmp_path_factory):
    return draw(tmp_path_factory, request.param)


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    return draw(tmp_path_factory, "elvane_cmlbuf_2")


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    return draw(tmp_path_factory, "elvane_bias")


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


# frame of every row cell, one or two rows high

def frame_of(drawn):
    height = region(drawn, "prBoundary", "boundary").bbox().height() * DBU
    rows = round(height / slice.ROW_HEIGHT)
    assert height == pytest.approx(rows * slice.ROW_HEIGHT)
    return slice.frame(rows)


def test_whole_sites(cell):
    outline = region(cell, "prBoundary", "boundary").bbox()
    assert (outline.left, outline.bottom) == (0, 0)
    assert frame_of(cell).rows in (1, 2)
    sites = width_of(cell) / slice.SITE_WIDTH
    assert sites == pytest.approx(round(sites))


def test_rails(cell):
    width = width_of(cell)
    half = slice.RAIL_WIDTH / 2
    metal = region(cell, slice.RAIL_LAYER)
    pins = region(cell, slice.RAIL_LAYER, "pin")
    for _, y in frame_of(cell).rails:
        rail = box(0, y - half, width, y + half)
        assert (rail - metal).is_empty()
        assert (rail - pins).is_empty()


def test_nwell(cell):
    width = width_of(cell)
    side = slice.NWELL_SIDE_OVERHANG
    bottom, top = frame_of(cell).nwell
    well = box(-side, bottom, width + side, top)
    assert (region(cell, "NWell") ^ well).is_empty()


def test_bias_tracks(cell):
    width = width_of(cell)
    half = slice.BIAS_WIDTH / 2
    plan = frame_of(cell)
    pins = region(cell, slice.BIAS_LAYER, "pin")
    for centre in plan.bias_centres:
        track = box(0, centre - half, width, centre + half)
        # inner Metal3 of the bias cell and the latch stays apart from the track
        assert (region(cell, slice.BIAS_LAYER).interacting(track) ^ track).is_empty()
        assert ((pins & track) ^ track).is_empty()
    assert pins.count() == len(plan.bias_centres)
    assert labels(cell)[slice.BIAS_NET][0] == (slice.BIAS_LAYER, "text")


def test_keepouts(cell):
    width = width_of(cell)
    rows = frame_of(cell).rows
    extblock = region(cell, "EXTBlock")
    assert not extblock.is_empty()
    assert (extblock - slice.extblock_area(width, rows=rows)).is_empty()
    nplus = region(cell, "Activ") - region(cell, "pSD") - region(cell, "NWell")
    assert (nplus - slice.nplus_activ_area(width, rows=rows)).is_empty()


# the buffer

def test_buffer_has_no_inner_metal3(buffer):
    assert (region(buffer, slice.BIAS_LAYER) ^ region(buffer, slice.BIAS_LAYER, "pin")).is_empty()


def every_label(drawn):
    """{net: [(layer, x)]}, for nets labelled more than once."""
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in drawn.top_cell().shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append((kit.layer_name((info.layer, info.datatype)), shape.text.x * DBU))
    return found


def on_track(x, pitch):
    return x / pitch == pytest.approx(round(x / pitch))


def test_pins_on_neighbouring_tracks(buffer):
    found = every_label(buffer)
    pitch = slice.DIFFERENTIAL_PIN_PITCH
    for true_net, complement in (("A", "A_N"), ("Y", "Y_N")):
        tracks = {}
        for net in (true_net, complement):
            assert {layer for layer, _ in found[net]} == {("Metal2", "text")}
            placed = [x for _, x in found[net] if on_track(x, pitch)]
            assert len(placed) == 1
            tracks[net] = placed[0]
        assert abs(tracks[true_net] - tracks[complement]) == pytest.approx(pitch)


def test_outputs_have_a_second_pin_near_the_edges(buffer):
    """Y and Y_N also have a pin on their load heads, Y on the left and Y_N on the right."""
    found = every_label(buffer)
    width = width_of(buffer)
    assert len(found["A"]) == len(found["A_N"]) == 1
    heads = {net: [x for _, x in found[net] if not on_track(x, slice.DIFFERENTIAL_PIN_PITCH)] for net in ("Y", "Y_N")}
    assert len(heads["Y"]) == len(heads["Y_N"]) == 1
    assert heads["Y"][0] < width / 4 and heads["Y_N"][0] > 3 * width / 4


def test_tail_label_is_no_pin(buffer):
    assert labels(buffer)["TAIL"][0] == ("Metal1", "text")
    assert region(buffer, "Metal1", "pin").count() == len(slice.RAILS)


# the bias cell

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


# the frame on its own

def test_frame_refuses_part_sites():
    with pytest.raises(ValueError, match="whole number of sites"):
        row.Row("elvane_frame", 2.5)


def test_even_sites_have_no_middle_pair():
    with pytest.raises(ValueError, match="middle line"):
        row.Row("elvane_frame", 4).centre_tracks()
    assert row.Row("elvane_frame", 5).centre_tracks() == (2, 3)


def test_frame_is_one_or_two_rows():
    with pytest.raises(ValueError, match="one or two rows"):
        row.Row("elvane_frame", 5, rows=3)
    with pytest.raises(ValueError, match="one or two rows"):
        slice.frame(0)


def test_two_rows_mirror_one_about_the_middle_rail():
    one, two = slice.frame(1), slice.frame(2)
    middle = slice.ROW_HEIGHT
    assert two.height == pytest.approx(2 * middle)
    assert [net for net, _ in two.rails] == ["VSS", "VDD", "VSS"]
    assert two.nwell == pytest.approx((one.nwell[0], 2 * middle - one.nwell[0]))
    assert two.bias_centres == pytest.approx((one.bias_centres[0], 2 * middle - one.bias_centres[0]))
    assert two.nplus_bands[1][0] == pytest.approx(2 * middle - one.nplus_bands[0][1])
    assert two.nplus_side_bands[1][0] == pytest.approx(2 * middle - one.nplus_side_bands[0][1])
    assert two.extblock_band == pytest.approx((one.extblock_band[0], 2 * middle - one.extblock_band[0]))


def test_two_row_frame_draws_both_tracks_and_three_rails():
    frame = row.Row("elvane_frame", 7, rows=2)
    drawing = frame.drawing
    tracks = db.Region(drawing.top.begin_shapes_rec(drawing.layer(slice.BIAS_LAYER, "pin"))).merged()
    rails = db.Region(drawing.top.begin_shapes_rec(drawing.layer(slice.RAIL_LAYER, "pin"))).merged()
    assert tracks.count() == 2 and rails.count() == 3
    assert [round(box.center().y * DBU, 3) for box in sorted((p.bbox() for p in tracks.each()), key=lambda b: b.bottom)] == [1.89, 5.67]


# Loads

def buffer_load():
    return cdl.read(ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl", "elvane_cmlbuf_2").device("XRL1")


def test_loads_side_by_side_just_fit():
    """The buffer's loads need 32 sites side by side; 31 is one too few."""
    left, right = row.place_loads(row.Row("loads", 32), buffer_load(), 0.5)
    assert left[0].left < left[1].left < right[0].left < right[1].left
    with pytest.raises(cdl.SchematicError, match="do not fit side by side"):
        row.place_loads(row.Row("loads", 31), buffer_load(), 0.5)


def test_loads_above_whatever_lies_below():
    """The loads' SalBlock lies Sal.d above y = 1.83 um, and 0.01 um either side of it decides."""
    row.place_loads(row.Row("loads", 43), buffer_load(), 1.82)
    with pytest.raises(cdl.SchematicError, match="do not fit above the gate buses"):
        row.place_loads(row.Row("loads", 43), buffer_load(), 1.84)


def test_loads_below_whatever_lies_above_in_two_rows():
    """In two rows the SalBlock ends 1.40 um above its bottom, Sal.d above the VDD tie at 3.93 um,
    so whatever lies above must start Sal.d higher, at 5.73 um; 0.01 um either side decides."""
    left, right = row.place_loads(row.Row("loads", 43, rows=2), buffer_load(), highest=5.74)
    assert min(head.bottom for head in left + right) > slice.ROW_HEIGHT
    with pytest.raises(cdl.SchematicError, match="do not fit below the gate buses"):
        row.place_loads(row.Row("loads", 43, rows=2), buffer_load(), highest=5.72)


def test_loads_take_the_side_that_fits_the_frame():
    with pytest.raises(ValueError, match="one-row cell"):
        row.place_loads(row.Row("loads", 43), buffer_load(), highest=5.74)
    with pytest.raises(ValueError, match="one-row cell"):
        row.place_loads(row.Row("loads", 43, rows=2), buffer_load(), 1.82)
    with pytest.raises(ValueError, match="not both"):
        row.place_loads(row.Row("loads", 43, rows=2), buffer_load(), 1.82, 5.74)
