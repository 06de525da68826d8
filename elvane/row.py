"""The frame every row cell starts from, and its pin tracks."""

import math

import klayout.db as db

from elvane import cdl, kit, slice
from elvane.layout import Drawing, um

# Ties under the rails, one contact in the middle of every site. The substrate tie's
# pSD also passes the side edges, so it still encloses the tie's Activ in a cell alone.
TIE_HEIGHT = 0.30

SIGNAL_PIN_LAYER = slice.DIFFERENTIAL_PIN_LAYER


def track_x(track, metal=SIGNAL_PIN_LAYER):
    return round(slice.TRACK_OFFSET + track * slice.TRACK_PITCH[metal], 3)


def cut(drawing, layer, x, y):
    """A square via or contact of the kit's one size, centred on (x, y)."""
    half = kit.rule(f"{_rule_prefix(layer)}.a") / 2
    return drawing.box(layer, x - half, y - half, x + half, y + half)


def landing(layer):
    """Half side of a square metal pad that encloses a via on every side by its end rule."""
    return round(kit.rule(f"{_rule_prefix(layer)}.a") / 2 + kit.rule(f"{_rule_prefix(layer)}.c1"), 3)


def _rule_prefix(layer):
    return {"Cont": "Cnt", "Via1": "V1"}.get(layer, "Vn")


def odd_sites(length, margin):
    """The least odd number of sites that holds a band of devices `length` um long with
    `margin` um beside it on each side, so that the cell has a pair of middle tracks."""
    sites = math.ceil(round((length + 2 * margin) / slice.SITE_WIDTH, 6))
    return sites + 1 - sites % 2


class Row:
    """A row cell being drawn, one or two rows high, started with its frame."""

    def __init__(self, name, sites, rows=1):
        if sites < 1 or sites != int(sites):
            raise ValueError(f"{name}: a row cell is a whole number of sites wide, not {sites}")
        self.sites = int(sites)
        self.width = round(self.sites * slice.SITE_WIDTH, 3)
        self.frame = slice.frame(rows, kit.rule("NW.d"))
        self.height = self.frame.height
        self.drawing = Drawing(name)

        self.drawing.box("prBoundary", 0, 0, self.width, self.height, "boundary")
        self._rails()
        self._ties()
        self._nwell()
        self._bias_track()

    def _rails(self):
        half = slice.RAIL_WIDTH / 2
        for net, y in self.frame.rails:
            self.drawing.pin(net, slice.RAIL_LAYER, 0, y - half, self.width, y + half)

    def _ties(self):
        half = TIE_HEIGHT / 2
        enclosure = kit.rule("pSD.c1")
        for _, y in self.frame.rails:
            self.drawing.box("Activ", 0, y - half, self.width, y + half)
            for site in range(self.sites):
                cut(self.drawing, "Cont", (site + 0.5) * slice.SITE_WIDTH, y)

        # substrate ties under VSS; the tie under VDD is N+ in the NWell
        for net, y in self.frame.rails:
            if net == "VSS":
                self.drawing.box("pSD", -enclosure, y - half - enclosure, self.width + enclosure, y + half + enclosure)

    def _nwell(self):
        side = slice.NWELL_SIDE_OVERHANG
        bottom, top = self.frame.nwell
        self.drawing.box("NWell", -side, bottom, self.width + side, top)

    def _bias_track(self):
        half = slice.BIAS_WIDTH / 2
        for centre in self.frame.bias_centres:
            self.drawing.pin(slice.BIAS_NET, slice.BIAS_LAYER, 0, centre - half, self.width, centre + half)

    # Signal pins

    def centre_tracks(self):
        """The two Metal2 tracks either side of the middle of a cell of an odd number of sites."""
        pitch = slice.TRACK_PITCH[SIGNAL_PIN_LAYER]
        middle = (self.width / 2 - slice.TRACK_OFFSET) / pitch
        if abs(middle - round(middle)) < 1e-6:
            raise ValueError(f"{self.drawing.name}: {self.sites} sites put a track on the middle line")
        left = int(middle)
        return left, left + 1

    def pin(self, net, track, bottom, top):
        """A signal pin of the least width on a Metal2 track."""
        half = kit.rule("Mn.a") / 2
        x = track_x(track)
        if not (half <= x <= self.width - half):
            raise ValueError(f"{self.drawing.name}: track {track} of pin {net} is outside the cell")
        self.drawing.pin(net, SIGNAL_PIN_LAYER, x - half, bottom, x + half, top)

    def differential_pins(self, true_net, complement_net, left_track, bottom, top, true_left=True):
        """The true pin and its complement on neighbouring tracks."""
        step = round(slice.DIFFERENTIAL_PIN_PITCH / slice.TRACK_PITCH[SIGNAL_PIN_LAYER])
        nets = (true_net, complement_net) if true_left else (complement_net, true_net)
        self.pin(nets[0], left_track, bottom, top)
        self.pin(nets[1], left_track + step, bottom, top)

    def label(self, net, metal, x, y):
        """A net name on metal, with no pin shape, for nets that benches probe."""
        number, datatype = kit.label_layer(metal)
        index = self.drawing.layout.layer(number, datatype)
        self.drawing.top.shapes(index).insert(db.Text(net, um(x), um(y)))


# rppd loads

def _rppd(drawing, load):
    return drawing.layout.create_cell("rppd", "SG13_dev", {
        "w": load.params["w"], "l": load.params["l"], "b": load.params.get("b", "0")})


def _extent(drawing, variant, layer, transform):
    box = variant.bbox_per_layer(drawing.layer(layer)).transformed(transform)
    return box.to_dtype(drawing.layout.dbu)


def _heads(drawing, variant, transform, name):
    boxes = [shape.bbox().transformed(transform).to_dtype(drawing.layout.dbu)
             for shape in variant.shapes(drawing.layer("Metal1")).each() if shape.is_box()]
    if len(boxes) != 2:
        raise RuntimeError(f"{name}: the rppd PCell has {len(boxes)} Metal1 heads, expected two")
    return sorted(boxes, key=lambda box: box.left)


def place_loads(row, load, lowest=None, highest=None):
    """Two rppd loads of the schematic's size along x in the NWell, one at each side keep-out.
    In a one-row cell they lie Sal.d below the VDD tie, and lowest is the top of whatever lies
    below them. In a two-row cell they lie Sal.d above the middle VDD tie, and highest is the
    bottom of whatever lies above them. Their SalBlock keeps Sal.d from either. Gives each load's
    two Metal1 heads, left to right, the left load first."""
    name, drawing = row.drawing.name, row.drawing
    if (lowest is None) == (highest is None):
        raise ValueError(f"{name}: give the loads a lowest or a highest edge, not both")
    if (highest is not None) != (row.frame.rows == 2):
        raise ValueError(f"{name}: loads lie below the VDD tie in a one-row cell and above it in a two-row cell")
    probe = Drawing(name)
    turn = db.Trans(1, False, 0, 0)
    sample = _rppd(probe, load)
    block = _extent(probe, sample, "EXTBlock", turn)
    body = _extent(probe, sample, "PolyRes", turn)
    salblock = _extent(probe, sample, "SalBlock", turn)
    heads = _heads(probe, sample, turn, name)
    vdd = slice.RAILS["VDD"]
    if highest is None:
        shift_y = round(vdd - TIE_HEIGHT / 2 - kit.rule("Sal.d") - salblock.top, 3)
        fits = salblock.bottom + shift_y >= lowest + kit.rule("Sal.d")
        limit = vdd - slice.EXTBLOCK_VDD_SPACE
    else:
        shift_y = round(vdd + TIE_HEIGHT / 2 + kit.rule("Sal.d") - salblock.bottom, 3)
        fits = salblock.top + shift_y <= highest - kit.rule("Sal.d")
        limit = row.frame.extblock_band[1]
    if not fits:
        where = "above" if highest is None else "below"
        raise cdl.SchematicError(f"{name}: loads of w = {load.params['w']} do not fit {where} the gate buses")
    well_bottom, well_top = row.frame.nwell
    if body.bottom + shift_y < well_bottom or body.top + shift_y > well_top or block.top + shift_y > limit:
        raise cdl.SchematicError(f"{name}: loads of w = {load.params['w']} do not fit in the NWell")
    if 2 * (slice.EXTBLOCK_SIDE_SPACE + block.width()) + kit.rule("EXTB.b") > row.width:
        raise cdl.SchematicError(f"{name}: loads of l = {load.params['l']} do not fit side by side")
    variant = _rppd(drawing, load)
    placed = []
    for shift_x in (round(slice.EXTBLOCK_SIDE_SPACE - block.left, 3),
                    round(row.width - slice.EXTBLOCK_SIDE_SPACE - block.right, 3)):
        drawing.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(1, False, um(shift_x), um(shift_y))))
        placed.append([head.moved(shift_x, shift_y) for head in heads])
    return placed
