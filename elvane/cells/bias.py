"""elvane_bias: reference, replica and the amplifiers that set VBN, one row high."""

import math
from dataclasses import dataclass

import klayout.db as db

from elvane import cdl, kit, slice
from elvane.layout import Drawing, um
from elvane.row import TIE_HEIGHT, Row, cut, landing

NAME = "elvane_bias"

# PMOS fingers of 1 um, ending where their pSD keeps pSD.d1 from the VDD tie
PMOS_BOTTOM = 2.25
# gate contacts between the bands, NMOS gates below the NWell and PMOS gates in it
NMOS_TAP = 1.50
PMOS_TAP = 2.03
POLY_BUS = 0.30
# Metal1 under a gate contact and its Via1, tall enough for the least Metal1 area
TAP_PAD = (0.29, 0.32)
# Metal3 tracks clear of the bias track, below and above it. Metal2 only runs up and down.
LOW_TRACKS = (0.61, 1.02, 1.43)
HIGH_TRACKS = (2.35, 2.76, 3.17)
WIRE = 0.20
LEAST_RUN = 0.72
# Activ to Activ between devices that share no column, and from the side edges
GAP = 0.70
MARGIN = 0.60
# rppd rows over the NWell, their SalBlock by Sal.d clear of the NMOS poly buses and the VDD tie
SALBLOCK_LOW = 1.85
SALBLOCK_HIGH = 3.43
# Via1 on Metal1 dropped from the VDD rail
DROP_VIA = 3.30
# Via1 at the top of an OTA PMOS drain, under its Metal3 on the top track
DRAIN_VIA = 3.105
# the OTA's PMOS from XMB8's left edge, which keeps their runs clear of the NMOS runs below
# and puts XMB6's first drain in line with XMB8's
OTA_OFFSET = 0.0

# NMOS from the left: device, terminal of its first column, shares that column with the one before
NMOS = (
    ("XCV", "s", False), ("XMS2", "s", False), ("XMS1", "s", False), ("XMA5", "s", False),
    ("XMA1", "d", False), ("XMA2", "s", True),
    ("XMND", "d", False), ("XMNM", "s", True),
    ("XMB8", "s", False), ("XMB9", "s", True),
    ("XMB5", "d", False), ("XMB2", "s", True), ("XMB1", "s", True),
    ("XMD", "s", False), ("XMC", "d", True),
    ("XMT", "s", False),
)
PMOS = (
    ("XMS3", "s", False), ("XCG", "s", False), ("XMA3", "d", False), ("XMA4", "s", True),
    ("XMPF", "s", False), ("XMPC", "s", True),
    ("XMB6", "s", False), ("XMB4", "s", True), ("XMB3", "s", True), ("XMB7", "s", True),
)
# rppd units in two rows over the NWell, each with the nets of its left and right heads
RESISTOR_ROWS = (
    (("XRR1", "R", "R1"), ("XRR2", "R1", "R2"), ("XRR3", "R2", "R3")),
    (("XRT1", "VDD", "T1"), ("XRT2", "T1", "T"), ("XRR4", "VSS", "R3")),
)
LOAD = ("XRX", "X", "VDD")
# the XMA2 gate that carries the VREF pin
VREF_GATE = 4
# XCG gates with a contact, clear of the VBN runs of XCV, XMS2 and XMA5 below
CAP_GATES = (0, 1, 2, 3, 4, 7)
# inner nets named for benches: net, device whose column carries the label
PROBES = (("X", "XMD"), ("T", "XMNM"), ("G1", "XMA2"), ("S", "XMS2"))


@dataclass
class Mos:
    device: cdl.Device
    kind: str
    left: float
    bottom: float
    right: float
    top: float
    columns: list           # (x, net) of each diffusion column
    gates: list             # (left, right, bottom, top) of each finger's poly
    strip: tuple            # y range of the column Metal1

    @property
    def name(self):
        return self.device.name

    @property
    def gate_net(self):
        return self.device.nodes[1]

    def gate_centres(self):
        return [round((left + right) / 2, 3) for left, right, _, _ in self.gates]

    def xs(self, net):
        return [x for x, name in self.columns if name == net]


@dataclass
class Pin:
    """Where a net can take a Via1: x, and the y range its Metal1 allows."""
    x: float
    low: float
    high: float
    via: float = None


def _round(value):
    return round(value, 3)


def _fingers(device):
    if "ng" not in device.params:
        raise cdl.SchematicError(f"{NAME}: {device.name} has no ng")
    return int(device.params["ng"])


def _dbox(layout, box):
    return box.to_dtype(layout.dbu)


def _boxes(layout, variant, index):
    found = {}
    for shape in variant.shapes(index).each():
        if shape.is_box():
            box = _dbox(layout, shape.bbox())
            found[(round(box.left, 3), round(box.bottom, 3))] = box
    return [found[key] for key in sorted(found)]


class Devices:
    """The kit's PCells for every device, and where each one stands."""

    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.cell = cell
        self.variants = {}

    def variant(self, device):
        if device.name not in self.variants:
            if device.model == "rppd":
                params = {"w": device.params["w"], "l": device.params["l"], "b": device.params.get("b", "0")}
                self.variants[device.name] = self.drawing.layout.create_cell("rppd", "SG13_dev", params)
            else:
                kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(device.model)
                if kind is None:
                    raise cdl.SchematicError(f"{NAME}: {device.name} is a {device.model}, not an lv MOS")
                self.variants[device.name] = self.drawing.layout.create_cell(kind, "SG13_dev", {
                    "w": device.params["w"], "l": device.params["l"], "ng": str(_fingers(device))})
        return self.variants[device.name]

    def mos(self, name, first, left, bottom):
        device = self.cell.device(name)
        variant = self.variant(device)
        layout = self.drawing.layout
        activ = _dbox(layout, variant.bbox_per_layer(self.drawing.layer("Activ")))
        strips = _boxes(layout, variant, self.drawing.layer("Metal1"))
        gates = _boxes(layout, variant, self.drawing.layer("GatPoly"))
        nets = (device.nodes[0], device.nodes[2]) if first == "d" else (device.nodes[2], device.nodes[0])
        xs = sorted({_round(box.center().x) for box in strips})
        return Mos(
            device, "n" if device.model.endswith("nmos") else "p", _round(left), _round(bottom),
            _round(left + activ.width()), _round(bottom + activ.height()),
            [(_round(left + x), nets[index % 2]) for index, x in enumerate(xs)],
            [(_round(left + g.left), _round(left + g.right), _round(bottom + g.bottom), _round(bottom + g.top))
             for g in gates],
            (_round(bottom + min(box.bottom for box in strips)), _round(bottom + max(box.top for box in strips))))

    def row(self, plan, bottom, lefts):
        """Devices in a line; a device that shares its first column overlaps the one before by it."""
        overlap = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
        placed = []
        for name, first, shared in plan:
            if shared:
                left = placed[-1].right - overlap
            elif name in lefts:
                left = lefts[name]
            else:
                left = placed[-1].right + GAP
            mos = self.mos(name, first, left, bottom)
            if shared and placed[-1].columns[-1] != mos.columns[0]:
                raise cdl.SchematicError(f"{NAME}: {placed[-1].name} and {name} cannot share a column")
            placed.append(mos)
        return {mos.name: mos for mos in placed}

    def resistor(self, name, bottom):
        """An rppd turned to lie along x: its EXTBlock, body and two heads, origin at x = 0."""
        device = self.cell.device(name)
        variant = self.variant(device)
        turn = db.Trans(1, False, 0, 0)
        layout = self.drawing.layout
        block = _dbox(layout, variant.bbox_per_layer(self.drawing.layer("EXTBlock")).transformed(turn))
        heads = sorted((_dbox(layout, shape.bbox().transformed(turn))
                        for shape in variant.shapes(self.drawing.layer("Metal1")).each() if shape.is_box()),
                       key=lambda box: box.left)
        if len(heads) != 2:
            raise RuntimeError(f"{NAME}: the rppd PCell has {len(heads)} Metal1 heads, expected two")
        shift = _round(bottom - block.bottom)
        return variant, block.moved(0, shift), [head.moved(0, shift) for head in heads], shift


class Wiring:
    """Via stacks, Metal2 runs and Metal3 trunks, each drawn for one net."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.via_half = kit.rule("V1.a") / 2
        self.end = kit.rule("V1.c1")

    def metal(self, net, layer, left, bottom, right, top):
        return self.drawing.box(layer, _round(left), _round(bottom), _round(right), _round(top))

    def via1(self, net, x, y, pad=None):
        half_width, half_height = (pad[0] / 2, pad[1] / 2) if pad else (self.via_half + kit.rule("V1.c"),
                                                                          self.via_half + self.end)
        self.metal(net, "Metal1", x - half_width, y - half_height, x + half_width, y + half_height)
        cut(self.drawing, "Via1", x, y)

    def place_via(self, net, pin, track):
        """A Via1 in the pin's Metal1, clear of the Via2 on the track and towards the pin's own band."""
        if pin.via is not None:
            return
        reach = self.via_half + self.end
        if pin.high - pin.low < 2 * reach:
            # a contact head or a gate contact: a pad with the least Metal1 area
            pin.via = _round((pin.low + pin.high) / 2)
            self.via1(net, pin.x, pin.via, TAP_PAD)
            return
        towards = -1 if pin.high < slice.NWELL_BOTTOM else 1
        choices = [_round(min(max(track + side * (LEAST_RUN - 2 * reach), pin.low + reach), pin.high - reach))
                   for side in (towards, -towards)]
        pin.via = max(choices, key=lambda y: (round(abs(y - track), 3) >= 2 * self.via_half, abs(y - track)))
        self.via1(net, pin.x, pin.via)

    def via2(self, net, x, y):
        cut(self.drawing, "Via2", x, y)

    def span(self, a, b):
        """A wire's ends between two vias, with the via end rule at both ends and the least area."""
        low, high = min(a, b) - self.via_half - self.end, max(a, b) + self.via_half + self.end
        short = LEAST_RUN - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        return math.floor(low / 0.005 + 1e-6) * 0.005, math.ceil(high / 0.005 - 1e-6) * 0.005

    def run(self, net, x, y1, y2):
        """Metal2 up or down between two vias."""
        low, high = self.span(y1, y2)
        self.metal(net, "Metal2", x - WIRE / 2, low, x + WIRE / 2, high)

    def trunk(self, net, y, x1, x2):
        left, right = self.span(x1, x2)
        self.metal(net, "Metal3", left, y - WIRE / 2, right, y + WIRE / 2)

    def net(self, net, track, pins):
        """Joins pins on a Metal3 track (or on the bias track), each by a Metal2 run at its own x."""
        for pin in pins:
            self.place_via(net, pin, track)
            self.run(net, pin.x, pin.via, track)
            self.via2(net, pin.x, track)
        if track != slice.BIAS_CENTRE and len(pins) > 1:
            self.trunk(net, track, min(pin.x for pin in pins), max(pin.x for pin in pins))

    def direct(self, net, upper, lower):
        """Two pins at one x joined by Metal2 alone."""
        if upper.x != lower.x:
            raise ValueError(f"{NAME}: {net} pins at {upper.x} and {lower.x} are not in line")
        self.place_via(net, upper, upper.low)
        self.place_via(net, lower, lower.high)
        self.run(net, upper.x, upper.via, lower.via)


def _check(cell):
    for device in cell.devices.values():
        if device.model != "rppd":
            _fingers(device)
    units = [cell.device(name) for row in RESISTOR_ROWS for name, _, _ in row]
    for unit in units[1:]:
        for key in ("w", "l"):
            if unit.size(key) != units[0].size(key):
                raise cdl.SchematicError(f"{NAME}: {unit.name} and {units[0].name} differ in {key}")
    for row in RESISTOR_ROWS:
        for name, left, right in row:
            if set(cell.device(name).nodes[:2]) != {left, right}:
                raise cdl.SchematicError(f"{NAME}: {name} does not join {left} and {right}")
    for name in [name for row in RESISTOR_ROWS for name, _, _ in row] + [LOAD[0]]:
        if cell.device(name).nodes[2] != "VDD":
            raise cdl.SchematicError(f"{NAME}: {name} lies over the NWell, so its body must be VDD")


def _vref_shift(devices, nmos_bottom, extra=0):
    # moves XMA1 and all after it right until the VREF gate sits on a Metal2 track
    trial = devices.row(NMOS, nmos_bottom, {"XCV": MARGIN})
    gate = trial["XMA2"].gate_centres()[VREF_GATE] + extra
    pitch = slice.TRACK_PITCH["Metal2"]
    return _round(trial["XMA1"].left + extra + math.ceil(round(gate / pitch, 6)) * pitch - gate)


def _block_left(devices, xcv):
    # the VSS head of the upper rppd row over XCV's fifth source, so it drops onto it
    length = _round(devices.resistor(RESISTOR_ROWS[0][0][0], 0)[1].width())
    vss_unit = [index for index, (_, left, _) in enumerate(RESISTOR_ROWS[1]) if left == "VSS"][0]
    _, block, pair, _ = devices.resistor(RESISTOR_ROWS[1][vss_unit][0], 0)
    left = _round(xcv.xs("VSS")[4] - (pair[0].center().x - block.left) - vss_unit * length)
    return left, length, _round(left + len(RESISTOR_ROWS[0]) * length)


def _load_origin(devices, pmos):
    # the replica load past the OTA's PMOS, its X head on the left
    _, block, _, _ = devices.resistor(LOAD[0], 0)
    return _round(max(mos.right for mos in pmos.values()) + GAP - block.left)


def _gate_offset(devices, name, first):
    return devices.mos(name, first, 0, 0).gate_centres()[0]


def place(devices):
    """Where every device stands: NMOS, PMOS and the rppd units."""
    nmos_bottom = _round(slice.RAILS["VSS"] + TIE_HEIGHT / 2 + kit.rule("pSD.c1") + kit.rule("pSD.j"))
    nmos = devices.row(NMOS, nmos_bottom, {"XCV": MARGIN, "XMA1": _vref_shift(devices, nmos_bottom)})

    # XCG between the rppd block and XMA3, the reference amplifier moved right to make room
    cap = _round(_block_left(devices, nmos["XCV"])[2] + GAP)
    width = devices.mos("XCG", "s", 0, 0).right
    xma3 = nmos["XMA1"].xs("G1D")[-1] - _gate_offset(devices, "XMA3", "d")
    extra = _round(max(0, cap + width + GAP - xma3))
    if extra:
        nmos = devices.row(NMOS, nmos_bottom, {"XCV": MARGIN, "XMA1": _vref_shift(devices, nmos_bottom, extra)})

    # XMA3's gate over XMA1's last drain, the OTA's PMOS over its NMOS
    lefts = {
        "XMS3": MARGIN,
        "XCG": cap,
        "XMA3": _round(nmos["XMA1"].xs("G1D")[-1] - _gate_offset(devices, "XMA3", "d")),
        "XMB6": _round(nmos["XMB8"].left + OTA_OFFSET),
    }
    pmos = devices.row(PMOS, PMOS_BOTTOM, lefts)
    return nmos_bottom, nmos, pmos


class Taps:
    """Gate contacts on a poly bus between the bands, with Metal1 for a Via1."""

    def __init__(self, drawing):
        self.drawing = drawing

    def bus(self, group, xs):
        kind = group[0].kind
        centre = NMOS_TAP if kind == "n" else PMOS_TAP
        low, high = centre - POLY_BUS / 2, centre + POLY_BUS / 2
        gates = [gate for mos in group for gate in mos.gates]
        margin = kit.rule("Cnt.a") / 2 + kit.rule("Cnt.d")
        left = min([gate[0] for gate in gates] + [x - margin for x in xs])
        right = max([gate[1] for gate in gates] + [x + margin for x in xs])
        self.drawing.box("GatPoly", _round(left), _round(low), _round(right), _round(high))
        # NMOS fingers that end short of the bus are drawn up to it
        for gate_left, gate_right, bottom, top in gates:
            if kind == "n" and top < low:
                self.drawing.box("GatPoly", gate_left, top, gate_right, _round(low))
        pins = []
        for x in xs:
            cut(self.drawing, "Cont", x, centre)
            width, height = TAP_PAD
            self.drawing.box("Metal1", _round(x - width / 2), _round(centre - height / 2),
                             _round(x + width / 2), _round(centre + height / 2))
            pins.append(Pin(x, centre, centre))
        return pins

    def diode(self, mos, column, tap):
        """A PMOS drain joined to its own gate contact on Metal1."""
        half = kit.rule("Cnt.a") / 2
        width, height = TAP_PAD
        bottom = _round(PMOS_TAP - height / 2)
        self.drawing.box("Metal1", _round(min(column - half, tap)), bottom, _round(max(column + half, tap)),
                         _round(PMOS_TAP + height / 2))
        self.drawing.box("Metal1", _round(column - half), bottom, _round(column + half), mos.strip[0])


def _groups(row):
    """Devices in a row that share a column and a gate net, so one poly bus serves them."""
    groups = []
    for mos in row.values():
        if groups and groups[-1][-1].right > mos.left and groups[-1][-1].gate_net == mos.gate_net:
            groups[-1].append(mos)
        else:
            groups.append([mos])
    return {group[0].name: group for group in groups}


def _column_pins(mos, net, indexes=None):
    xs = mos.xs(net)
    return [Pin(x, *mos.strip) for index, x in enumerate(xs) if indexes is None or index in indexes]


def _end_tap(mos):
    # past the last column by the Metal1 space from its strip to a tap pad
    return _round(mos.columns[-1][0] + kit.rule("Cnt.a") / 2 + TAP_PAD[0] / 2 + kit.rule("M1.b"))


def draw(schematic):
    cell = cdl.read(schematic, NAME)
    _check(cell)

    trial = Devices(Drawing(NAME), cell)
    _, nmos, pmos = place(trial)
    _, block, _, _ = trial.resistor(LOAD[0], 0)
    right = max([mos.right + MARGIN for mos in list(nmos.values()) + list(pmos.values())]
                + [_load_origin(trial, pmos) + block.right + slice.EXTBLOCK_SIDE_SPACE])
    sites = math.ceil(round(right / slice.SITE_WIDTH, 6))
    row = Row(NAME, sites)
    drawing = row.drawing
    devices = Devices(drawing, cell)
    _, nmos, pmos = place(devices)
    wiring = Wiring(drawing)
    taps = Taps(drawing)

    for mos in list(nmos.values()) + list(pmos.values()):
        variant = devices.variant(mos.device)
        drawing.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(0, False, um(mos.left), um(mos.bottom))))

    # sources to the rails
    half = kit.rule("Cnt.a") / 2
    vss_edge = slice.RAILS["VSS"] + slice.RAIL_WIDTH / 2
    vdd_edge = slice.RAILS["VDD"] - slice.RAIL_WIDTH / 2
    for mos in nmos.values():
        for x in mos.xs("VSS"):
            drawing.box("Metal1", _round(x - half), vss_edge, _round(x + half), mos.strip[0])
    for mos in pmos.values():
        for x in mos.xs("VDD"):
            drawing.box("Metal1", _round(x - half), mos.strip[1], _round(x + half), vdd_edge)

    # rppd units in two rows
    xcv = nmos["XCV"]
    _, sample, _, _ = devices.resistor(RESISTOR_ROWS[0][0][0], 0)
    bottoms = (SALBLOCK_LOW, _round(SALBLOCK_HIGH - sample.height()))
    block_left, length, block_right = _block_left(devices, xcv)
    heads = {}
    for level, units in enumerate(RESISTOR_ROWS):
        for index, (name, left_net, right_net) in enumerate(units):
            variant, block, pair, shift = devices.resistor(name, bottoms[level])
            origin = _round(block_left + index * length - block.left)
            drawing.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(1, False, um(origin), um(shift))))
            for net, head in zip((left_net, right_net), pair):
                heads.setdefault(net, []).append(head.moved(origin, 0))
    # one EXTBlock and one pSD over both rows, so the heads leave no notch between them
    top = _round(bottoms[1] + sample.height())
    inset = _round((sample.height() - cell.device(RESISTOR_ROWS[0][0][0]).size("w")) / 2 - kit.rule("Rppd.b"))
    drawing.box("EXTBlock", block_left, bottoms[0], block_right, top)
    drawing.box("pSD", block_left, _round(bottoms[0] + inset), block_right, _round(top - inset))

    # replica load
    name, left_net, right_net = LOAD
    variant, block, pair, shift = devices.resistor(name, 0)
    shift = _round(SALBLOCK_HIGH - block.height() - block.bottom + shift)
    origin = _load_origin(devices, pmos)
    drawing.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(1, False, um(origin), um(shift))))
    for net, head in zip((left_net, right_net), pair):
        heads.setdefault(net, []).append(head.moved(origin, shift))

    # heads of one net joined on Metal1, VDD heads up to the rail
    for net, boxes in heads.items():
        if net == "VDD":
            for head in boxes:
                drawing.box("Metal1", _round(head.left), _round(head.bottom), _round(head.right), vdd_edge)
        elif len(boxes) == 2:
            first, second = boxes
            drawing.box("Metal1", _round(min(first.left, second.left)), _round(min(first.bottom, second.bottom)),
                        _round(max(first.right, second.right)), _round(max(first.top, second.top)))

    def head(net):
        box = heads[net][0]
        return Pin(_round(box.center().x), _round(box.center().y), _round(box.center().y))

    # gate buses and their contacts
    groups = {**_groups(nmos), **_groups(pmos)}

    def gates(name, indexes):
        centres = [x for mos in groups[name] for x in mos.gate_centres()]
        return [centres[index] for index in indexes]

    tap = {
        # XCV's gates under XCG go without a contact, to keep clear of XCG's runs
        "XCV": taps.bus(groups["XCV"], gates("XCV", range(5))),
        "XMS2": taps.bus(groups["XMS2"], gates("XMS2", (0, 1))),
        "XMS1": taps.bus(groups["XMS1"], gates("XMS1", (0,))),
        "XMA5": taps.bus(groups["XMA5"], gates("XMA5", (0, 1))),
        "XMA1": taps.bus(groups["XMA1"], gates("XMA1", (0, 2, 4))),
        "XMA2": taps.bus(groups["XMA2"], gates("XMA2", (VREF_GATE,))),
        "XMND": taps.bus(groups["XMND"], gates("XMND", (1, 2))),
        "XMB8": taps.bus(groups["XMB8"], gates("XMB8", (0, 2))),
        "XMB5": taps.bus(groups["XMB5"], gates("XMB5", (0,))),
        "XMB2": taps.bus(groups["XMB2"], gates("XMB2", (0, 3))),
        "XMB1": taps.bus(groups["XMB1"], gates("XMB1", (0, 2))),
        "XMD": taps.bus(groups["XMD"], [_end_tap(nmos["XMC"])]),
        # no contact under an XMB7 drain, whose VBN run lands on the bias track beside it
        "XMT": taps.bus(groups["XMT"], [x for x in gates("XMT", range(10))
                                        if all(abs(x - drain) >= 2 * WIRE + kit.rule("Mn.b")
                                               for drain in pmos["XMB7"].xs("VBN"))]),
        # XMS3's gate over XCV's second source, to drop onto it
        "XMS3": taps.bus(groups["XMS3"], [xcv.xs("VSS")[1]]),
        "XCG": taps.bus(groups["XCG"], gates("XCG", CAP_GATES)),
        "XMA3": taps.bus(groups["XMA3"], [nmos["XMA1"].xs("G1D")[-1]]),
        # on XMA2's first G1 column, so the two share one Metal2 run
        "XMPF": taps.bus(groups["XMPF"], [nmos["XMA2"].xs("G1")[0]]),
        "XMB6": taps.bus(groups["XMB6"], gates("XMB6", (9,))),
        "XMB3": taps.bus(groups["XMB3"], gates("XMB3", (1,))),
    }
    for name, net in (("XMA3", "G1D"), ("XMB4", "P2"), ("XMB3", "P1")):
        group = [group for group in groups.values() if pmos[name] in group][0]
        taps.diode(pmos[name], pmos[name].xs(net)[0], tap[group[0].name][0].x)

    def columns(name, net, indexes=None):
        mos = nmos.get(name) or pmos[name]
        return _column_pins(mos, net, indexes)

    def drains(name, net):
        pins = columns(name, net)
        for pin in pins:
            pin.via = DRAIN_VIA
            wiring.via1(net, pin.x, pin.via)
        return pins

    low, high, bias = LOW_TRACKS, HIGH_TRACKS, slice.BIAS_CENTRE

    # VBN on the bias track
    wiring.net("VBN", bias, tap["XCV"] + tap["XMS2"] + tap["XMA5"] + tap["XMB5"] + tap["XMT"]
               + columns("XMS1", "VBN") + columns("XMB9", "VBN") + columns("XMB7", "VBN"))

    # supplies: VSS drops onto XCV sources, VDD rises to Metal1 dropped from the rail
    wiring.direct("VSS", tap["XMS3"][0], columns("XCV", "VSS", (1,))[0])
    wiring.direct("VSS", head("VSS"), columns("XCV", "VSS", (4,))[0])
    for pin in columns("XMS1", "VDD") + tap["XMD"]:
        drop = Pin(pin.x, DROP_VIA, DROP_VIA)
        drawing.box("Metal1", _round(pin.x - landing("Via1")), _round(DROP_VIA - landing("Via1")),
                    _round(pin.x + landing("Via1")), vdd_edge)
        wiring.direct("VDD", drop, pin)

    # start-up and reference amplifier
    wiring.net("S", low[1], [Pin(pmos["XMS3"].xs("S")[0], *pmos["XMS3"].strip)] + columns("XMS2", "S") + tap["XMS1"])
    wiring.net("A1S", low[0], columns("XMA5", "A1S") + columns("XMA1", "A1S") + columns("XMA2", "A1S", (1, 2)))
    wiring.net("G1D", low[1], columns("XMA1", "G1D") + tap["XMA3"])
    riser = columns("XMA4", "G1")
    wiring.net("G1", low[2], riser + tap["XMPF"] + columns("XMA2", "G1"))
    wiring.net("G1", high[2], tap["XCG"] + riser)
    riser = head("R")
    wiring.net("R", low[2], [riser] + tap["XMA1"])
    wiring.net("R", high[1], [riser] + columns("XMPF", "R"))

    # current copy into the two T units
    riser = columns("XMPC", "D", (0,))[0]
    wiring.net("D", low[0], columns("XMND", "D") + tap["XMND"] + [riser])
    wiring.net("D", high[1], [riser] + columns("XMPC", "D", range(1, 6)))
    riser = columns("XMNM", "T", (2,))[0]
    wiring.net("T", low[1], columns("XMNM", "T", (0, 1)) + [riser] + tap["XMB2"])
    wiring.net("T", high[0], [head("T"), riser])

    # OTA, the drains of each PMOS joined on the top track
    for name, net in (("XMB6", "Q"), ("XMB4", "P2"), ("XMB3", "P1")):
        wiring.net(net, high[2], drains(name, net))
    wiring.net("Q", low[0], tap["XMB8"] + columns("XMB8", "Q") + columns("XMB6", "Q", (0,)))
    wiring.net("P2", high[1], tap["XMB6"] + columns("XMB2", "P2"))
    wiring.net("P1", high[0], tap["XMB3"] + columns("XMB1", "P1"))
    wiring.net("A2S", low[0], columns("XMB5", "A2S") + columns("XMB2", "A2S", (1, 2)) + columns("XMB1", "A2S", (1, 2)))

    # replica
    wiring.net("X", low[2], tap["XMB1"] + [head("X")] + columns("XMD", "X"))
    wiring.net("N1", low[1], columns("XMD", "N1") + columns("XMC", "N1", range(1, 6)))
    wiring.net("N2", low[0], columns("XMC", "N2") + columns("XMT", "N2"))

    # VREF pin on the Metal2 track through its gate contact
    vref = tap["XMA2"][0]
    wiring.place_via("VREF", vref, vref.low)
    bottom = _round(vref.via - kit.rule("V1.a") / 2 - kit.rule("V1.c1"))
    row.pin("VREF", round(vref.x / slice.TRACK_PITCH["Metal2"]), bottom, _round(bottom + LEAST_RUN))

    # inner nets named for benches
    for net, name in PROBES:
        mos = nmos[name]
        row.label(net, "Metal1", mos.xs(net)[0], _round((mos.strip[0] + mos.strip[1]) / 2))
    return drawing, (row.width, row.height)
