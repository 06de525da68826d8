"""elvane_cmllat_2: track and hold pairs over a clock pair and one tail, rppd loads in the NWell, two rows high."""

from elvane import cdl, kit, slice
from elvane.cells.cmlbuf import BIAS_LANDING, KIT_PSD_SIDE, POLY_BUS, STRAP
from elvane.row import TIE_HEIGHT, Row, cut, landing, odd_sites, place_loads, track_x

NAME = "elvane_cmllat_2"

# The upper row holds the two pairs: XM4 at the left end, the track pair in the middle sharing
# a TRACK column, and XM3 at the right end. Each device ends on its source, so the drains of
# each output form one run along the row and D and D_N come out on neighbouring tracks.
# The lower row holds the clock pair either side of the tail.
UPPER = (("XM4",), ("XM2", "XM1"), ("XM3",))
LOWER = ("XMC1", "XMT", "XMC2")
PAIRS = (("XM1", "XM2"), ("XM3", "XM4"))
DEVICES = ("XM1", "XM2", "XM3", "XM4", "XMC1", "XMC2", "XMT")

# Metal3 in the middle of the cell lies on the routing grid's Metal3 tracks (every 0.42 um),
# so that every pin keeps two tracks where the router can land a Via2. HOLD's run lies below
# the lower bias track, over the lower band.
CLOCK_RUNS = (2.52, 2.40)             # CLK over Metal3, CLK_N over Metal2 below the first track
CLOCK_PINS = (2.30, 3.55)
INPUT_PIN_BOTTOM = 4.00
LINK_RUNS = {"Q": 4.20, "Q_N": 3.78}  # Metal3 from each output to the far hold device's gate
HOLD_RUN = 1.26                       # Metal3 between the two hold devices' sources
# Lanes across the upper band, low for the drains and high for the sources, as far apart as
# a Via1 allows, so that the outputs see little of TRACK and HOLD
LANE = 0.22


def _fingers(device):
    if "ng" not in device.params:
        raise cdl.SchematicError(f"{NAME}: {device.name} has no ng")
    return int(device.params["ng"])


def _channel(device, net):
    """The other end of the channel of a device with `net` on one end."""
    drain, _, source = device.nodes[:3]
    if drain == net:
        return source
    if source == net:
        return drain
    raise cdl.SchematicError(f"{NAME}: {device.name} has no channel end on {net}")


def _is_pair(first, second):
    return second == f"{first}_N" or first == f"{second}_N"


def nets(cell):
    """The nets the recipe wires, read from the schematic, which must have the latch's structure."""
    devices = {name: cell.device(name) for name in DEVICES + ("XRL1", "XRL2")}
    for name in DEVICES:
        if len(devices[name].nodes) != 4:
            raise cdl.SchematicError(f"{NAME}: {name} needs four nodes")
        if devices[name].nodes[3] != "VSS":
            raise cdl.SchematicError(f"{NAME}: the bulk of {name} is not VSS")
    for name, output in (("XRL1", "Q"), ("XRL2", "Q_N")):
        load = devices[name]
        if len(load.nodes) != 3 or sorted(load.nodes[:2]) != sorted(["VDD", output]) or load.nodes[2] != "VDD":
            raise cdl.SchematicError(f"{NAME}: {name} must join VDD and {output} in a VDD well")

    gate = {name: devices[name].nodes[1] for name in DEVICES}
    found = {
        "track": _channel(devices["XM1"], "Q_N"),
        "hold": _channel(devices["XM3"], "Q_N"),
        "tail": _channel(devices["XMT"], "VSS"),
    }
    if _channel(devices["XM2"], "Q") != found["track"]:
        raise cdl.SchematicError(f"{NAME}: XM1 and XM2 do not share a source")
    if _channel(devices["XM4"], "Q") != found["hold"]:
        raise cdl.SchematicError(f"{NAME}: XM3 and XM4 do not share a source")
    if _channel(devices["XMC1"], found["tail"]) != found["track"]:
        raise cdl.SchematicError(f"{NAME}: XMC1 does not join the track pair to the tail")
    if _channel(devices["XMC2"], found["tail"]) != found["hold"]:
        raise cdl.SchematicError(f"{NAME}: XMC2 does not join the hold pair to the tail")
    if (gate["XM3"], gate["XM4"], gate["XMT"]) != ("Q", "Q_N", "VBN"):
        raise cdl.SchematicError(f"{NAME}: the hold pair must be cross-coupled and the tail on VBN")

    inputs = [gate[name] for name in ("XM1", "XM2", "XMC1", "XMC2")]
    fixed = {"Q", "Q_N", "VBN", "VDD", "VSS"} | set(found.values())
    if len(set(inputs)) != 4 or set(inputs) & fixed or len(set(found.values())) != 3:
        raise cdl.SchematicError(f"{NAME}: gate nets {inputs} and inner nets must all differ")
    for net in inputs:
        if net not in cell.ports:
            raise cdl.SchematicError(f"{NAME}: gate net {net} is not a port")
    for first, second in (("XM1", "XM2"), ("XMC1", "XMC2")):
        if not _is_pair(gate[first], gate[second]):
            raise cdl.SchematicError(f"{NAME}: gates of {first} and {second} ({gate[first]}, {gate[second]}) are no pair")
    found["gate"] = gate
    return found


def _check_sizes(cell, devices):
    for first, second in PAIRS + (("XRL1", "XRL2"),):
        for key in ("w", "l"):
            if cell.device(first).size(key) != cell.device(second).size(key):
                raise cdl.SchematicError(f"{NAME}: {first} and {second} differ in {key}")
    fingers = {name: _fingers(device) for name, device in devices.items()}
    for first, second in PAIRS:
        if fingers[first] != fingers[second]:
            raise cdl.SchematicError(f"{NAME}: {first} and {second} differ in ng")
    # The pairs and the tail end on the same net at both sides, the clock devices on their pair's
    # source at one side and on TAIL at the other.
    if any(fingers[name] % 2 for name in ("XM1", "XM3", "XMT")):
        raise cdl.SchematicError(f"{NAME}: the pairs and the tail need an even ng")
    if not (fingers["XMC1"] % 2 and fingers["XMC2"] % 2):
        raise cdl.SchematicError(f"{NAME}: the clock devices need an odd ng")
    widths = {name: round(device.size("w") / fingers[name], 3) for name, device in devices.items()}
    finger = widths["XM1"]
    if set(widths.values()) != {finger}:
        raise cdl.SchematicError(f"{NAME}: every finger must be equally wide, not {sorted(set(widths.values()))}")
    return fingers, finger


class Band:
    """Devices in a line in one row of the cell, each sharing its end columns with the next
    within a group, and the net of every contact column."""

    def __init__(self, drawing, devices, fingers, groups, left, activ_bottom, gap):
        self.drawing, self.devices, self.fingers = drawing, devices, fingers
        self.column = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
        self.pitch = {name: round(device.size("l") + 2 * kit.rule("Cnt.f") + kit.rule("Cnt.a"), 3)
                      for name, device in devices.items()}
        self.lefts, self.nets = {}, {}
        for group in groups:
            for name in group:
                self.lefts[name] = left
                drawing.pcell("nmos", left, activ_bottom, w=devices[name].params["w"], l=devices[name].params["l"],
                              ng=devices[name].params["ng"])
                left = round(left + fingers[name] * self.pitch[name], 3)
            left = round(left + self.column + gap, 3)
        self.right = round(left - gap, 3)

    @staticmethod
    def length(devices, fingers, groups, gap):
        column = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
        total = 0.0
        for group in groups:
            for name in group:
                total += fingers[name] * round(devices[name].size("l") + 2 * kit.rule("Cnt.f") + kit.rule("Cnt.a"), 3)
            total += column
        return round(total + gap * (len(groups) - 1), 3)

    def columns(self, name):
        half = self.column / 2
        return [round(self.lefts[name] + half + index * self.pitch[name], 3) for index in range(self.fingers[name] + 1)]

    def gates(self, name):
        half = self.column / 2
        return [round(self.lefts[name] + half + (index + 0.5) * self.pitch[name], 3) for index in range(self.fingers[name])]

    def assign(self, name, ends):
        """ends: the nets of the device's even and odd columns."""
        for index, x in enumerate(self.columns(name)):
            placed = ends[index % 2]
            if self.nets.setdefault(x, placed) != placed:
                raise cdl.SchematicError(f"{NAME}: a shared column at {x} um would join {self.nets[x]} and {placed}")

    def of(self, net):
        return sorted(x for x, name in self.nets.items() if name == net)


def draw(schematic):
    cell = cdl.read(schematic, NAME)
    net = nets(cell)
    devices = {name: cell.device(name) for name in DEVICES}
    loads = cell.device("XRL1"), cell.device("XRL2")
    fingers, finger = _check_sizes(cell, devices)
    track, hold, tail = net["track"], net["hold"], net["tail"]
    gate = net["gate"]

    # rules in use
    contact_half = kit.rule("Cnt.a") / 2
    pad = landing("Via1")
    via2 = landing("Via2")
    metal1_space, metal2_space = kit.rule("M1.b"), kit.rule("Mn.b")
    metal_margin, poly_margin = kit.rule("M1.c1"), kit.rule("Cnt.d")
    gap = kit.rule("Act.b") + 0.09

    def clear(first, second, space, what):
        # first and second are (left, right) spans on one layer at overlapping heights
        distance = round(max(second[0] - first[1], first[0] - second[1]), 3)
        if distance < space:
            raise cdl.SchematicError(f"{NAME}: {what} are {distance} um apart, need {space}")

    def via2_stack(x, y):
        drawing.box("Metal2", x - via2, y - via2, x + via2, y + via2)
        cut(drawing, "Via2", x, y)
        drawing.box("Metal3", x - via2, y - via2, x + via2, y + via2)

    # Wires of the least width in the middle of the cell: Metal2 up and down, Metal3 across.
    # A Via2 between them is enclosed by Vn.c1 along each wire and by Vn.c across it, or, at a
    # pin, along the pin on both metals, so that a neighbouring pin's Via2 keeps Mn.b from it.
    wire = kit.rule("Mn.a") / 2

    def via2_on_wires(x, y, at_pin=False):
        cut(drawing, "Via2", x, y)
        drawing.box("Metal2", x - wire, y - via2, x + wire, y + via2)
        if at_pin:
            drawing.box("Metal3", x - wire, y - via2, x + wire, y + via2)
        else:
            drawing.box("Metal3", x - via2, y - wire, x + via2, y + wire)

    def across(left, right, y):
        drawing.box("Metal3", min(left, right), y - wire, max(left, right), y + wire)

    def upright(x, low, high):
        drawing.box("Metal2", x - wire, min(low, high), x + wire, max(low, high))

    # width: the longer band and the side margins, in an odd number of sites
    upper_length = Band.length(devices, fingers, UPPER, gap)
    lower_length = Band.length(devices, fingers, (LOWER,), gap)
    row = Row(NAME, odd_sites(max(upper_length, lower_length), KIT_PSD_SIDE + kit.rule("pSD.d")), rows=2)
    drawing, width, height = row.drawing, row.width, row.height

    # diffusion bands, pSD.j from the substrate ties' pSD and NW.d from the NWell
    lower_bottom = round(TIE_HEIGHT / 2 + kit.rule("pSD.c1") + kit.rule("pSD.j"), 3)
    lower_top = round(lower_bottom + finger, 3)
    upper_top = round(height - lower_bottom, 3)
    upper_bottom = round(upper_top - finger, 3)
    if lower_top > row.frame.nplus_side_bands[0][1] or upper_bottom < row.frame.nplus_side_bands[1][0]:
        raise cdl.SchematicError(f"{NAME}: fingers of {finger} um do not fit beside the NWell")
    upper = Band(drawing, devices, fingers, UPPER, round((width - upper_length) / 2, 3), upper_bottom, gap)
    lower = Band(drawing, devices, fingers, (LOWER,), round((width - lower_length) / 2, 3), lower_bottom, gap)

    # every device ends on its source at both sides, the clock devices on their pair's
    # source at one side and on TAIL at the other, which they share with the tail
    upper.assign("XM4", (hold, "Q"))
    upper.assign("XM2", (track, "Q"))
    upper.assign("XM1", (track, "Q_N"))
    upper.assign("XM3", (hold, "Q_N"))
    lower.assign("XMC1", (track, tail))
    lower.assign("XMT", (tail, "VSS"))
    lower.assign("XMC2", (tail, hold))

    # Metal2 lanes across each band. In the upper one the drains run along the lane by the gate
    # buses and the sources along the one by the rail. In the lower one TAIL runs by the rail,
    # and the clock pair's other ends by the gate buses, where the risers from the upper row land.
    upper_inner = (upper_bottom, round(upper_bottom + LANE, 3))
    upper_outer = (round(upper_top - LANE, 3), upper_top)
    lower_outer = (lower_bottom, round(lower_bottom + STRAP, 3))
    lower_inner = (round(lower_top - STRAP, 3), lower_top)
    middle = lambda lane: round((lane[0] + lane[1]) / 2, 3)  # noqa: E731

    def column_pad(x, lane):
        drawing.box("Metal1", x - pad, lane[0], x + pad, lane[1])
        cut(drawing, "Via1", x, middle(lane))

    def strap(xs, lane, layer="Metal2"):
        left, right = round(xs[0] - pad, 3), round(xs[-1] + pad, 3)
        drawing.box(layer, left, lane[0], right, lane[1])
        return left, right

    def bus_span(band, name):
        xs = band.gates(name)
        return round(xs[0] - contact_half - metal_margin, 3), round(xs[-1] + contact_half + metal_margin, 3)

    # Risers to the lower row: TRACK from the track pair's leftmost column, HOLD from the outer
    # end of each hold device, beyond the output runs.
    track_riser = upper.of(track)[0]
    left_hold_riser, hold_riser = upper.of(hold)[0], upper.of(hold)[-1]
    xm3_tap = round(bus_span(upper, "XM3")[0] + pad, 3)

    # Drains: one Metal2 run for each output. Q's run is cut where TRACK's riser passes and
    # joined over it on Metal3.
    output_runs = {}
    for output in ("Q", "Q_N"):
        xs = upper.of(output)
        for x in xs:
            column_pad(x, upper_inner)
        pieces = [[x for x in xs if x < track_riser], [x for x in xs if x > track_riser]]
        pieces = [piece for piece in pieces if piece]
        output_runs[output] = [strap(piece, upper_inner) for piece in pieces]
        for before, after in zip(output_runs[output], output_runs[output][1:]):
            clear((before[1], before[1]), (track_riser - pad, track_riser + pad), metal2_space, f"{output}'s run and TRACK's riser")
            clear((track_riser - pad, track_riser + pad), (after[0], after[0]), metal2_space, f"{output}'s run and TRACK's riser")
            for x in (before[1] - via2, after[0] + via2):
                via2_stack(x, middle(upper_inner))
            drawing.box("Metal3", before[1] - 2 * via2, upper_inner[0] - (2 * via2 - LANE) / 2,
                        after[0] + 2 * via2, upper_inner[1] + (2 * via2 - LANE) / 2)
    for left, right in ((output_runs["Q"][-1], output_runs["Q_N"][0]),):
        clear(left, right, metal2_space, "the output runs")
    for x in (left_hold_riser, hold_riser):
        for runs in output_runs.values():
            for run in runs:
                if run[0] - metal2_space < x + pad and x - pad < run[1] + metal2_space:
                    raise cdl.SchematicError(f"{NAME}: HOLD's riser at {x} um meets an output run")

    # Sources: TRACK's run across the track pair, and one HOLD run for each hold device
    for x in upper.of(track) + upper.of(hold):
        column_pad(x, upper_outer)
    track_strap = strap(upper.of(track), upper_outer)
    for device in ("XM4", "XM3"):
        left, right = strap([x for x in upper.of(hold) if x in upper.columns(device)], upper_outer)
        clear((left, right), track_strap, metal2_space, f"the HOLD run of {device} and TRACK's run")

    # lower row: TAIL by the rail, the clock pair's other ends by the buses, VSS to the rail.
    # TRACK's strap runs on over the tail to meet its riser.
    for x in lower.of("VSS"):
        drawing.box("Metal1", x - contact_half, slice.RAILS["VSS"], x + contact_half, lower_bottom)
    for x in lower.of(tail):
        column_pad(x, lower_outer)
    strap(lower.of(tail), lower_outer)
    for x in lower.of(track) + lower.of(hold):
        column_pad(x, lower_inner)

    # gate buses, poly and Metal1, one a device: below the upper band, above the lower one
    def buses(band, centre):
        found = {}
        for name in band.lefts:
            xs = band.gates(name)
            drawing.box("GatPoly", xs[0] - contact_half - poly_margin, centre - POLY_BUS / 2,
                        xs[-1] + contact_half + poly_margin, centre + POLY_BUS / 2)
            for x in xs:
                cut(drawing, "Cont", x, centre)
            found[name] = bus_span(band, name)
            drawing.box("Metal1", found[name][0], centre - contact_half - metal_margin,
                        found[name][1], centre + contact_half + metal_margin)
        return found

    upper_bus_centre = round(upper_bottom - kit.rule("Gat.c") - POLY_BUS / 2, 3)
    lower_bus_centre = round(lower_top + kit.rule("Gat.c") + POLY_BUS / 2, 3)
    bus = buses(upper, upper_bus_centre) | buses(lower, lower_bus_centre)
    lower_bus_top = round(lower_bus_centre + contact_half + metal_margin, 3)

    # Gate taps: a Via1 below an upper bus, Mn.b short of the drains' pads, or above a lower
    # bus, Mn.b clear of the lane under it. Each gives the Metal2 pad's span.
    upper_tap_y = round(upper_inner[0] - metal2_space - pad, 3)
    lower_tap_y = round(lower_inner[1] + metal2_space + pad, 3)

    def gate_tap(name, x):
        left_end, right_end = bus[name]
        if not (left_end + pad <= x <= right_end - pad):
            raise cdl.SchematicError(f"{NAME}: a tap at {x} um misses the gate bus of {name}")
        if name in upper.lefts:
            y = upper_tap_y
            drawing.box("Metal1", x - pad, y - pad, x + pad, upper_bus_centre + contact_half + metal_margin)
        else:
            y = lower_tap_y
            drawing.box("Metal1", x - pad, lower_bus_centre - contact_half - metal_margin, x + pad, y + pad)
        cut(drawing, "Via1", x, y)
        drawing.box("Metal2", x - pad, y - pad, x + pad, y + pad)
        return y

    # VBN: from the bias track down to the tail's bus at two gates placed alike from each end,
    # and from the lower track up to the upper one on the left drop
    lower_bias, upper_bias = row.frame.bias_centres
    tail_gates = lower.gates("XMT")
    clear_gates = [x for x in tail_gates[1:-1] if abs(x - track_riser) >= BIAS_LANDING / 2 + metal2_space + pad]
    if len(clear_gates) < 2:
        raise cdl.SchematicError(f"{NAME}: the tail's gates leave no room for the bias drops beside TRACK's riser")
    drops = (clear_gates[0], clear_gates[-1])
    for x in drops:
        drawing.box("Metal1", x - pad, lower_bus_centre, x + pad, lower_bias + pad)
        cut(drawing, "Via1", x, lower_bias)
        drawing.box("Metal2", x - BIAS_LANDING / 2, lower_bias - BIAS_LANDING / 2,
                    x + BIAS_LANDING / 2, lower_bias + BIAS_LANDING / 2)
        cut(drawing, "Via2", x, lower_bias)
    join = drops[0]
    drawing.box("Metal2", join - pad, lower_bias, join + pad, upper_bias + via2)
    via2_stack(join, upper_bias)

    # TRACK: a riser from the upper strap's leftmost column down to the lower inner lane,
    # whose strap runs right from the track-side clock device to meet it
    track_lower = lower.of(track)
    drawing.box("Metal2", track_riser - pad, lower_inner[0], track_riser + pad, upper_outer[1])
    drawing.box("Metal2", min(track_lower[0], track_riser) - pad, lower_inner[0], max(track_lower[-1], track_riser) + pad,
                lower_inner[1])
    for x in drops:
        clear((track_riser - pad, track_riser + pad), (x - BIAS_LANDING / 2, x + BIAS_LANDING / 2), metal2_space,
              "TRACK's riser and a bias drop")

    # HOLD: a riser from the right hold device's outer end down to the lower inner lane, whose
    # strap runs on from the hold-side clock device to meet it
    hold_lower = lower.of(hold)
    if hold_riser < hold_lower[-1]:
        raise cdl.SchematicError(f"{NAME}: HOLD's riser at {hold_riser} um lies over the hold-side clock device")
    drawing.box("Metal2", hold_riser - pad, lower_inner[0], hold_riser + pad, upper_outer[1])
    drawing.box("Metal2", hold_lower[0] - pad, lower_inner[0], hold_riser + pad, lower_inner[1])

    # The left hold device's sources come down beside the cell's left end and reach the right
    # riser over Metal3 along the lower band, away from the outputs, which a strap along the
    # upper row would run beside.
    drawing.box("Metal2", left_hold_riser - pad, HOLD_RUN, left_hold_riser + pad, upper_outer[1])
    via2_on_wires(left_hold_riser, HOLD_RUN)
    across(left_hold_riser, hold_riser, HOLD_RUN)
    via2_on_wires(hold_riser, HOLD_RUN)
    if left_hold_riser + pad + metal2_space > lower.lefts["XMC1"]:
        raise cdl.SchematicError(f"{NAME}: HOLD's left riser at {left_hold_riser} um comes down on the lower band")

    # Inputs. D and D_N: from the inner ends of the track pair's buses to the two tracks at the
    # cell's middle. CLK and CLK_N: from the inner ends of the clock buses over Metal3 to the
    # two tracks either side of the tail's middle.
    left_middle, right_middle = row.centre_tracks()
    pin_half = kit.rule("Mn.a") / 2
    spans = {}
    for name, track_number, end in (("XM2", left_middle, 1), ("XM1", right_middle, 0)):
        x = track_x(track_number)
        tap = round(bus[name][end] - pad if end else bus[name][end] + pad, 3)
        y = gate_tap(name, tap)
        spans[name] = (tap - pad, x + pin_half) if end else (x - pin_half, tap + pad)
        drawing.box("Metal2", spans[name][0], y - pad, spans[name][1], y + pad)
        row.pin(gate[name], track_number, INPUT_PIN_BOTTOM, y + pad)
    clear(spans["XM2"], spans["XM1"], metal2_space, "the data pins' taps")

    # the clock pins either side of the middle of the tail, which the clock devices flank
    tail_middle = (lower.gates("XMT")[0] + lower.gates("XMT")[-1]) / 2
    clock_tracks = (int(tail_middle // slice.TRACK_PITCH["Metal2"]), int(tail_middle // slice.TRACK_PITCH["Metal2"]) + 1)
    # CLK crosses TRACK's riser and the VBN join over Metal3. CLK_N comes on Metal2, low, which
    # keeps its pin's Metal3 tracks free; it passes the right bias drop with Mn.b to spare.
    for name, track_number, end, run in (("XMC1", clock_tracks[0], 1, CLOCK_RUNS[0]),
                                         ("XMC2", clock_tracks[1], 0, CLOCK_RUNS[1])):
        x = track_x(track_number)
        tap = round(bus[name][end] - pad if end else bus[name][end] + pad, 3)
        y = gate_tap(name, tap)
        upright(tap, y, run)
        if name == "XMC1":
            via2_on_wires(tap, run)
            across(tap, x, run)
            via2_on_wires(x, run, at_pin=True)
            low = CLOCK_PINS[0]
        else:
            drawing.box("Metal2", min(tap, x) - wire, run - wire, max(tap, x) + wire, run + wire)
            low = round(run - wire, 3)
            for drop in drops:
                if min(tap, x) < drop < max(tap, x) and run - wire < lower_bias + BIAS_LANDING / 2 + metal2_space:
                    raise cdl.SchematicError(f"{NAME}: CLK_N's run at {run} um passes a bias drop too close")
        row.pin(gate[name], track_number, low, CLOCK_PINS[1])
        for riser in (track_riser, join):
            clear((tap - pad, tap + pad), (riser - pad, riser + pad), metal2_space, f"the {name} tap and a riser")

    # Outputs. Each load's inner head rises to its own output's strap, and Q's riser is its
    # pin. Each output reaches the far hold device's gate over a Metal3 link: Q from its second
    # drain column from the middle to the right end of XM3's bus, Q_N from its second drain
    # column from the middle to the tap on XM4's bus beside Q's pin, which is Q_N's pin.
    (left_vdd, q_head), (qn_head, right_vdd) = place_loads(row, loads[0], highest=round(upper_bus_centre - POLY_BUS / 2, 3))
    vdd_edge = slice.RAILS["VDD"] + slice.RAIL_WIDTH / 2
    for head in (left_vdd, right_vdd):
        drawing.box("Metal1", head.left, vdd_edge, head.right, head.bottom)

    def riser_to_strap(x, bottom):
        """A Metal2 riser from bottom up into a drain column's pad of the upper inner lane."""
        drawing.box("Metal2", x - pad, bottom, x + pad, upper_inner[1])

    q_track = round(q_head.center().x / slice.TRACK_PITCH["Metal2"])
    q_x = track_x(q_track)
    head_x, head_y = round(q_head.center().x, 3), round(q_head.center().y, 3)
    q_run = output_runs["Q"][0]
    if not (q_run[0] + pin_half <= q_x <= q_run[1] - pin_half) or abs(q_x - head_x) > pad:
        raise cdl.SchematicError(f"{NAME}: Q's load head at {head_x} um lies under no track of Q's run")
    # the head's Metal1 reaches under the pin's track, so that Q's Metal2 is the pin alone
    drawing.box("Metal1", q_head.left, q_head.bottom, max(q_head.right, q_x + kit.rule("V1.a") / 2 + kit.rule("V1.c")),
                q_head.top)
    cut(drawing, "Via1", q_x, head_y)
    row.pin("Q", q_track, q_head.bottom, upper_inner[1])

    qn_x = round(round(qn_head.center().x / 0.005) * 0.005, 3)
    qn_run = output_runs["Q_N"][-1]
    if not (qn_run[0] + pad <= qn_x <= qn_run[1] - pad):
        raise cdl.SchematicError(f"{NAME}: Q_N's load head at {qn_x} um lies under no part of Q_N's run")
    cut(drawing, "Via1", qn_x, round(qn_head.center().y, 3))
    riser_to_strap(qn_x, qn_head.bottom)

    q_link = upper.of("Q")[-2]
    qn_link = upper.of("Q_N")[1]
    xm4_x = track_x(q_track + 1)
    for start, end, run in ((q_link, xm3_tap, LINK_RUNS["Q"]), (qn_link, xm4_x, LINK_RUNS["Q_N"])):
        upright(start, run, upper_inner[1])
        via2_on_wires(start, run)
        across(start, end, run)
        via2_on_wires(end, run, at_pin=end == xm4_x)
    y = gate_tap("XM3", xm3_tap)
    upright(xm3_tap, LINK_RUNS["Q"], y)
    y = gate_tap("XM4", xm4_x)
    row.pin("Q_N", q_track + 1, round(LINK_RUNS["Q_N"] - 0.15, 2), y + pad)
    clear((q_x - pin_half, q_x + pin_half), (xm4_x - pad, xm4_x + pad), metal2_space, "the output pins")
    for x in (q_link, qn_link):
        for name in ("XM2", "XM1"):
            clear((x - wire, x + wire), spans[name], metal2_space, "an output link and a data pin")
    clear((hold_riser - pad, hold_riser + pad), (xm3_tap - pad, xm3_tap + pad), metal2_space, "HOLD's riser and XM3's tap")

    # tail node, named for benches
    tail_columns = lower.of(tail)
    row.label(tail, "Metal1", tail_columns[len(tail_columns) // 2], (lower_bottom + lower_top) / 2)
    return drawing, (width, height)
