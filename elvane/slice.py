"""The row slice every Elvane row cell is drawn on, and the kit values it follows (micrometres)."""

from dataclasses import dataclass

import klayout.db as db

from elvane import kit as pdk

# Site and outline
SITE = "CoreSite"                 # the kit's stdcell site
SITE_WIDTH = 0.48                 # CoreSite SIZE in the stdcell LEF
SITE_HEIGHT = 3.78
ROW_HEIGHT = SITE_HEIGHT          # one row for every CML cell, whole multiples for larger cells
WIDTH_STEP = SITE_WIDTH           # cell widths are whole sites

# Supply rails, centred on the bottom (VSS) and top (VDD) row edges
RAIL_LAYER = "Metal1"
RAIL_WIDTH = 0.44                 # sg13g2_inv_1 rails
RAILS = {"VSS": 0.0, "VDD": ROW_HEIGHT}

# NWell, tied to VDD
NWELL_BOTTOM = 1.75               # sg13g2_inv_1 NWell bottom
NWELL_SIDE_OVERHANG = 0.24        # sg13g2_inv_1 NWell past each side edge
# The slice table stops the NWell at the top rail. We copy sg13g2_inv_1, whose NWell
# ends 0.39 above the top edge, so a flipped row above shares it.
NWELL_TOP_OVERHANG = 0.39

# Side keep-out against kit neighbours
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dlhq_1")
SIDE_KEEPOUT = 0.55               # NW.d 0.31 past the 0.24 NWell overhang of sg13g2_inv_1
NPLUS_ACTIV_TOP = 1.28            # NW.d 0.31 below the 1.595 NWell bottom of sg13g2_dlhq_1
# EXTBlock (rppd) keep-outs, each EXTB.c 0.31 past the kit's largest pSD reach over that edge:
# 0.30 past the side edge (sg13g2_ebufn_2, sg13g2_slgcp_1), 0.18 past the VSS edge (every
# cell), and 0.18 short of the VDD edge
EXTBLOCK_SIDE_SPACE = 0.61
EXTBLOCK_VSS_SPACE = 0.49
EXTBLOCK_VDD_SPACE = 0.13

# Bias track, joined by abutment
BIAS_NET = "VBN"
BIAS_LAYER = "Metal3"             # kit cells have no Metal3
BIAS_WIDTH = 0.30
# The middle line is unchanged when a row is flipped. It lies halfway between the Metal3
# tracks at 1.68 and 2.10, so the track takes both of them from the router.
BIAS_CENTRE = ROW_HEIGHT / 2


# A cell two rows high is a flipped pair of kit rows: VSS on both outer edges, VDD on the
# shared middle rail, one NWell around it and a bias track on each row's middle line.
# Every figure is the one-row figure mirrored about the middle rail.
@dataclass(frozen=True)
class Frame:
    rows: int
    height: float
    rails: tuple                  # (net, y) from the bottom
    nwell: tuple                  # (bottom, top)
    bias_centres: tuple
    nplus_bands: tuple            # (low, high) of y where N+ Activ may lie, away from the side edges
    nplus_side_bands: tuple       # the same within SIDE_KEEPOUT of a side edge
    extblock_band: tuple          # (low, high) of y where EXTBlock may lie


def frame(rows=1, nwell_gap=0.31):
    """The frame of a cell one or two rows high. nwell_gap is NW.d, which the caller reads from the kit."""
    if rows == 1:
        return Frame(1, ROW_HEIGHT, (("VSS", 0.0), ("VDD", ROW_HEIGHT)), (NWELL_BOTTOM, ROW_HEIGHT + NWELL_TOP_OVERHANG),
                     (BIAS_CENTRE,), ((0.0, round(NWELL_BOTTOM - nwell_gap, 3)),), ((0.0, NPLUS_ACTIV_TOP),),
                     (EXTBLOCK_VSS_SPACE, round(ROW_HEIGHT - EXTBLOCK_VDD_SPACE, 3)))
    if rows == 2:
        height = round(2 * ROW_HEIGHT, 3)

        def mirrored(y):
            return round(height - y, 3)

        inner = round(NWELL_BOTTOM - nwell_gap, 3)
        return Frame(2, height, (("VSS", 0.0), ("VDD", ROW_HEIGHT), ("VSS", height)),
                     (NWELL_BOTTOM, mirrored(NWELL_BOTTOM)), (BIAS_CENTRE, mirrored(BIAS_CENTRE)),
                     ((0.0, inner), (mirrored(inner), height)), ((0.0, NPLUS_ACTIV_TOP), (mirrored(NPLUS_ACTIV_TOP), height)),
                     (EXTBLOCK_VSS_SPACE, mirrored(EXTBLOCK_VSS_SPACE)))
    raise ValueError(f"a cell is one or two rows high, not {rows}")


# Signal pins on the kit's routing grid (tech LEF PITCH, OFFSET 0)
SIGNAL_PIN_LAYERS = ("Metal1", "Metal2")
TRACK_PITCH = {"Metal1": 0.42, "Metal2": 0.48}
TRACK_OFFSET = 0.0

# A true pin and its complement sit on neighbouring Metal2 tracks
DIFFERENTIAL_PIN_LAYER = "Metal2"
DIFFERENTIAL_PIN_PITCH = TRACK_PITCH[DIFFERENTIAL_PIN_LAYER]


@dataclass(frozen=True)
class CellPlan:
    width: float
    height: float
    rail_bottom: tuple            # (low, high) of the full-width Metal1 band on the bottom edge
    rail_top: tuple
    nwell_bottom: float           # lowest point of the NWell
    nwell_top: float
    nwell_overhang: tuple         # (left, right) past the side edges
    psd_overhang: tuple

    @property
    def rail_width(self):
        return round(self.rail_bottom[1] - self.rail_bottom[0], 6)


def _um(value, layout):
    return round(value * layout.dbu, 6)


def _full_width_bands(metal, outline):
    # y ranges over which the metal spans the whole cell width
    extent = metal.bbox()
    strip = db.Box(outline.left, extent.bottom, outline.right, extent.top)
    gaps = sorted((gap.bbox().bottom, gap.bbox().top) for gap in (db.Region(strip) - metal).each())
    bands = []
    low = extent.bottom
    for bottom, top in gaps + [(extent.top, extent.top)]:
        if bottom > low:
            bands.append((low, bottom))
        low = max(low, top)
    return bands


def _band_at(bands, y, name, edge):
    for low, high in bands:
        if low <= y <= high:
            return low, high
    raise pdk.KitError(f"kit cell {name} has no full-width {RAIL_LAYER} rail on its {edge} edge")


def kit_cell_plan(name, kit=pdk.KIT):
    layout = pdk.stdcell_layout(kit)
    cell = layout.cell(name)
    if cell is None:
        raise pdk.KitError(f"kit {kit} standard cells have no cell {name}")

    def region(layer_name, purpose="drawing"):
        index = layout.find_layer(*pdk.layer(layer_name, purpose, kit))
        if index is None:
            raise pdk.KitError(f"kit cell {name} has no {layer_name}.{purpose}")
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            raise pdk.KitError(f"kit cell {name} has no {layer_name}.{purpose}")
        return shapes

    outline = region("prBoundary", "boundary").bbox()
    nwell = region("NWell").bbox()
    psd = region("pSD").bbox()
    bands = _full_width_bands(region(RAIL_LAYER), outline)
    bottom = _band_at(bands, outline.bottom, name, "bottom")
    top = _band_at(bands, outline.top, name, "top")

    def um(value):
        return _um(value, layout)

    return CellPlan(
        width=um(outline.width()),
        height=um(outline.height()),
        rail_bottom=(um(bottom[0] - outline.bottom), um(bottom[1] - outline.bottom)),
        rail_top=(um(top[0] - outline.bottom), um(top[1] - outline.bottom)),
        nwell_bottom=um(nwell.bottom - outline.bottom),
        nwell_top=um(nwell.top - outline.bottom),
        nwell_overhang=(um(outline.left - nwell.left), um(nwell.right - outline.right)),
        psd_overhang=(um(outline.left - psd.left), um(psd.right - outline.right)),
    )


def kit_site(kit=pdk.KIT):
    return pdk.lef_size(pdk.stdcell_lef_path(kit), "SITE", SITE)


def kit_track_pitch(metal, kit=pdk.KIT):
    return pdk.lef_pitch(pdk.tech_lef_path(kit), metal)


def kit_lowest_nwell(names=KIT_NEIGHBOURS, kit=pdk.KIT):
    return min(kit_cell_plan(name, kit).nwell_bottom for name in names)


def kit_largest_overhang(field, names=KIT_NEIGHBOURS, kit=pdk.KIT):
    # either side may face us, because a kit cell may be flipped
    return max(max(getattr(kit_cell_plan(name, kit), field)) for name in names)


# Where the slice lets a layer go near the side edges

def nplus_activ_area(width, kit=pdk.KIT, rows=1):
    # Away from the edges only our own NWell limits N+ Activ, by NW.d from its edge.
    dbu = pdk.stdcell_layout(kit).dbu
    plan = frame(rows, pdk.rule("NW.d", kit))
    boxes = []
    for (low, high), (side_low, side_high) in zip(plan.nplus_bands, plan.nplus_side_bands):
        boxes += [
            db.DBox(0, side_low, SIDE_KEEPOUT, side_high),
            db.DBox(SIDE_KEEPOUT, low, width - SIDE_KEEPOUT, high),
            db.DBox(width - SIDE_KEEPOUT, side_low, width, side_high),
        ]
    return db.Region([box.to_itype(dbu) for box in boxes]).merged()


def extblock_area(width, kit=pdk.KIT, rows=1):
    dbu = pdk.stdcell_layout(kit).dbu
    low, high = frame(rows).extblock_band
    return db.Region(db.DBox(EXTBLOCK_SIDE_SPACE, low, width - EXTBLOCK_SIDE_SPACE, high).to_itype(dbu))


def _nearest(area, neighbours, dbu, reach):
    # Overlap counts as 0, and nothing within reach gives reach.
    nearest = reach
    for neighbour in neighbours:
        if not (area & neighbour).is_empty():
            return 0.0
        for pair in area.separation_check(neighbour, round(reach / dbu)).each():
            nearest = min(nearest, round(pair.distance() * dbu, 6))
    return nearest


def clearance(area, shapes, shapes_width, width, dbu, reach=2.0):
    # Neighbour shapes on the left and right, each as drawn and mirrored.
    # Widths are in database units, the result in micrometres.
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, shapes_width, 0))
    neighbours = [placed.moved(shift, 0) for placed in (shapes, mirrored) for shift in (-shapes_width, width)]
    return _nearest(area, neighbours, dbu, reach)


def rail_clearance(area, shapes, shapes_width, shapes_height, width, dbu, step, reach=2.0):
    # Neighbour rows share an edge flipped, so a kit cell below meets our VSS edge with its
    # own and one above meets our VDD edge with its own. It may stand at any site.
    flipped = shapes.transformed(db.Trans(db.Trans.M0, 0, 0))
    neighbours = [placed.moved(shift, 0)
                  for placed in (flipped, flipped.moved(0, 2 * shapes_height))
                  for shift in range(-shapes_width, width + step, step)]
    return _nearest(area, neighbours, dbu, reach)


def _kit_shapes(name, layer_name, kit):
    layout = pdk.stdcell_layout(kit)
    cell = layout.cell(name)
    if cell is None:
        raise pdk.KitError(f"kit {kit} standard cells have no cell {name}")
    index = layout.find_layer(*pdk.layer(layer_name, "drawing", kit))
    outline = layout.find_layer(*pdk.layer("prBoundary", "boundary", kit))
    if index is None or outline is None:
        raise pdk.KitError(f"kit cell {name} has no {layer_name} or no outline")
    box = cell.bbox_per_layer(outline)
    shapes = db.Region(cell.begin_shapes_rec(index)).merged().moved(-box.left, -box.bottom)
    if shapes.is_empty() or box.empty():
        raise pdk.KitError(f"kit cell {name} has no {layer_name} or no outline")
    return layout, shapes, box


def kit_rail_clearance(name, layer_name, area, width, kit=pdk.KIT):
    layout, shapes, box = _kit_shapes(name, layer_name, kit)
    step = round(SITE_WIDTH / layout.dbu)
    return rail_clearance(area, shapes, box.width(), box.height(), round(width / layout.dbu), layout.dbu, step)


def kit_clearance(name, layer_name, area, width, kit=pdk.KIT):
    layout, shapes, box = _kit_shapes(name, layer_name, kit)
    return clearance(area, shapes, box.width(), round(width / layout.dbu), layout.dbu)
