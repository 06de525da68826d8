"""elvane_cmllat_2: track and hold pairs on a clock pair over one tail, rppd loads in the NWell, one row high."""

from elvane import cdl, kit, slice
from elvane.cells.cmlbuf import BIAS_LANDING, KIT_PSD_SIDE, POLY_BUS, STRAP
from elvane.row import TIE_HEIGHT, Row, cut, landing, odd_sites, place_loads, track_x

NAME = "elvane_cmllat_2"

# one diffusion band from the left, each device sharing its end columns with the next
# XM3 comes last, so that its drains (Q_N) lie under the right load's inner head
ORDER = ("XM2", "XM1", "XMC1", "XMT", "XMC2", "XM4", "XM3")
PAIRS = (("XM1", "XM2"), ("XM3", "XM4"), ("XMC1", "XMC2"))

# Signal pins reach two Metal3 tracks above the bias track (2.52 and 2.94), so the two
# pins of a pair can take their Via2 on different tracks.
PIN_TOP = 3.09
# Q's run across the cell, above the pins
OUTPUT_RUN_HEIGHT = 0.20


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
    devices = {name: cell.device(name) for name in ORDER + ("XRL1", "XRL2")}
    for name in ORDER:
        if len(devices[name].nodes) != 4:
            raise cdl.SchematicError(f"{NAME}: {name} needs four nodes")
        if devices[name].nodes[3] != "VSS":
            raise cdl.SchematicError(f"{NAME}: the bulk of {name} is not VSS")
    for name, output in (("XRL1", "Q"), ("XRL2", "Q_N")):
        load = devices[name]
        if len(load.nodes) != 3 or sorted(load.nodes[:2]) != sorted(["VDD", output]) or load.nodes[2] != "VDD":
            raise cdl.SchematicError(f"{NAME}: {name} must join VDD and {output} in a VDD well")

    gate = {name: devices[name].nodes[1] for name in ORDER}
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


def draw(schematic):
    cell = cdl.read(schematic, NAME)
    net = nets(cell)
    devices = {name: cell.device(name) for name in ORDER}
    loads = cell.device("XRL1"), cell.device("XRL2")

    # sizes
    for first, second in PAIRS + (("XRL1", "XRL2"),):
        for key in ("w", "l"):
            if cell.device(first).size(key) != cell.device(second).size(key):
                raise cdl.SchematicError(f"{NAME}: {first} and {second} differ in {key}")
    fingers = {name: _fingers(device) for name, device in devices.items()}
    for first, second in PAIRS:
        if fingers[first] != fingers[second]:
            raise cdl.SchematicError(f"{NAME}: {first} and {second} differ in ng")
    # Even pairs and tail end on their sources at both sides; an odd clock device ends on
    # its pair's source at one side and on TAIL at the other.
    if any(fingers[name] % 2 for name in ("XM1", "XM3", "XMT")):
        raise cdl.SchematicError(f"{NAME}: the pairs and the tail need an even ng")
    if fingers["XMC1"] % 2 == 0:
        raise cdl.SchematicError(f"{NAME}: the clock pair needs an odd ng")
    widths = {name: round(device.size("w") / fingers[name], 3) for name, device in devices.items()}
    finger = widths["XM1"]
    if set(widths.values()) != {finger}:
        raise cdl.SchematicError(f"{NAME}: every finger must be equally wide, not {sorted(set(widths.values()))}")

    # diffusion band, pSD.j above the substrate tie's pSD and NW.d below the NWell
    activ_bottom = slice.RAILS["VSS"] + TIE_HEIGHT / 2 + kit.rule("pSD.c1") + kit.rule("pSD.j")
    activ_top = round(activ_bottom + finger, 3)
    if activ_top > slice.NPLUS_ACTIV_TOP:
        raise cdl.SchematicError(f"{NAME}: fingers of {finger} um do not fit under the NWell")

    # the PCell's columns: a contact in its Activ, then a gate
    contact_half = kit.rule("Cnt.a") / 2
    column = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    pitch = {name: round(device.size("l") + 2 * kit.rule("Cnt.f") + kit.rule("Cnt.a"), 3)
             for name, device in devices.items()}
    strip = round(sum(fingers[name] * pitch[name] for name in ORDER) + column, 3)

    # width: the devices in a line
    row = Row(NAME, odd_sites(strip, KIT_PSD_SIDE + kit.rule("pSD.d")))
    drawing = row.drawing
    width = row.width

    # devices
    lefts = {}
    left = round(width / 2 - strip / 2, 3)
    for name in ORDER:
        lefts[name] = left
        device = devices[name]
        drawing.pcell("nmos", left, activ_bottom, w=device.params["w"], l=device.params["l"],
                      ng=device.params["ng"])
        left = round(left + fingers[name] * pitch[name], 3)

    def columns(name):
        return [round(lefts[name] + column / 2 + index * pitch[name], 3) for index in range(fingers[name] + 1)]

    def gates(name):
        return [round(lefts[name] + column / 2 + (index + 0.5) * pitch[name], 3) for index in range(fingers[name])]

    # each column's net, even columns first
    column_ends = {
        "XM2": (net["track"], "Q"), "XM1": (net["track"], "Q_N"),
        "XMC1": (net["track"], net["tail"]), "XMT": (net["tail"], "VSS"),
        "XMC2": (net["tail"], net["hold"]), "XM3": (net["hold"], "Q_N"), "XM4": (net["hold"], "Q"),
    }
    column_net = {}
    for name in ORDER:
        for index, x in enumerate(columns(name)):
            placed = column_ends[name][index % 2]
            if column_net.setdefault(x, placed) != placed:
                raise cdl.SchematicError(f"{NAME}: a shared column at {x} um would join {column_net[x]} and {placed}")

    # loads in the NWell
    bus_centre = activ_top + kit.rule("Gat.c") + POLY_BUS / 2
    placed_heads = place_loads(row, loads[0], bus_centre + POLY_BUS / 2)
    # Q on the left load's outer head, Q_N on the right load's inner head
    (q_head, left_supply), (qn_head, right_supply) = placed_heads

    # rules in use
    pad = landing("Via1")
    metal2_space = kit.rule("Mn.b")
    metal1_space = kit.rule("M1.b")
    pin_half = kit.rule("Mn.a") / 2

    def clear(first, second, space, what):
        # first and second are (left, right) spans on one layer at overlapping heights
        gap = round(max(second[0] - first[1], first[0] - second[1]), 3)
        if gap < space:
            raise cdl.SchematicError(f"{NAME}: {what} are {gap} um apart, need {space}")

    # source lane low and drain lane high, one Metal2 strap for each run of a net
    low = (activ_bottom, round(activ_bottom + STRAP, 3))
    high = (round(activ_top - STRAP, 3), activ_top)
    lanes = {net["track"]: low, net["hold"]: low, net["tail"]: high, "Q": high, "Q_N": high}
    segments = {low: [], high: []}
    for x in sorted(column_net):
        name = column_net[x]
        if name == "VSS":
            drawing.box("Metal1", x - contact_half, slice.RAILS["VSS"], x + contact_half, activ_bottom)
            continue
        bottom, top = lanes[name]
        drawing.box("Metal1", x - pad, bottom, x + pad, top)
        cut(drawing, "Via1", x, (bottom + top) / 2)
        runs = segments[lanes[name]]
        if runs and runs[-1][0] == name:
            runs[-1][2] = x
        else:
            runs.append([name, x, x])
    straps = {}
    for lane, runs in segments.items():
        for previous, following in zip(runs, runs[1:]):
            clear((previous[1] - pad, previous[2] + pad), (following[1] - pad, following[2] + pad),
                  metal2_space, f"straps of {previous[0]} and {following[0]}")
        for name, first, last in runs:
            straps.setdefault(name, []).append((first - pad, last + pad))
    # Q's left strap goes on to the left load's outer head
    q_head_x = round(q_head.center().x, 3)
    straps["Q"][0] = (min(straps["Q"][0][0], q_head_x - pad), straps["Q"][0][1])
    for name, spans in straps.items():
        for left_end, right_end in spans:
            drawing.box("Metal2", left_end, lanes[name][0], right_end, lanes[name][1])
    (qn_left_strap, qn_right_strap), q_right_strap = straps["Q_N"], straps["Q"][1]

    # gate buses, poly and Metal1, one a device
    poly_margin = kit.rule("Cnt.d")
    metal_margin = kit.rule("M1.c1")
    buses = {}
    for name in ORDER:
        xs = gates(name)
        drawing.box("GatPoly", xs[0] - contact_half - poly_margin, bus_centre - POLY_BUS / 2,
                    xs[-1] + contact_half + poly_margin, bus_centre + POLY_BUS / 2)
        for x in xs:
            cut(drawing, "Cont", x, bus_centre)
        buses[name] = (round(xs[0] - contact_half - metal_margin, 3), round(xs[-1] + contact_half + metal_margin, 3))
        drawing.box("Metal1", buses[name][0], bus_centre - contact_half - metal_margin,
                    buses[name][1], bus_centre + contact_half + metal_margin)
    bus_bottom = bus_centre - contact_half - metal_margin

    # A Via1 on a gate bus sits high enough that its Metal2 keeps Mn.b from the drain straps.
    tap_y = round(high[1] + metal2_space + pad, 3)
    tap = (round(tap_y - pad, 3), round(tap_y + pad, 3))

    def gate_tap(name, x):
        """Via1 onto the gate bus of a device, near x; gives the via's x."""
        left_end, right_end = buses[name]
        x = round(min(max(x, left_end + pad), right_end - pad), 3)
        drawing.box("Metal1", x - pad, bus_bottom, x + pad, tap[1])
        cut(drawing, "Via1", x, tap_y)
        drawing.box("Metal2", x - pad, tap[0], x + pad, tap[1])
        return x

    # VBN from the bias track to the tail's gate bus, at two gates placed alike from each end
    bias = slice.BIAS_CENTRE
    tail_gates = gates("XMT")
    bias_drops = (tail_gates[2], tail_gates[-3])
    for x in bias_drops:
        drawing.box("Metal1", x - pad, bus_bottom, x + pad, bias + pad)
        cut(drawing, "Via1", x, bias)
        drawing.box("Metal2", x - BIAS_LANDING / 2, bias - BIAS_LANDING / 2,
                    x + BIAS_LANDING / 2, bias + BIAS_LANDING / 2)
        cut(drawing, "Via2", x, bias)

    # pin span above the bias drops; Q's run above the pins
    pin_bottom = round(bias + BIAS_LANDING / 2 + metal2_space, 3)
    output_run = (round(PIN_TOP + metal2_space, 3), round(PIN_TOP + metal2_space + OUTPUT_RUN_HEIGHT, 3))
    if output_run[1] > slice.ROW_HEIGHT - metal2_space / 2:
        raise RuntimeError(f"{NAME}: Q's run at {output_run} um leaves no Mn.b to a row above")

    def pin_track(net_name, track, bottom):
        x = track_x(track)
        drawing.box("Metal2", x - pin_half, bottom, x + pin_half, PIN_TOP)
        row.pin(net_name, track, pin_bottom, PIN_TOP)

    # data pair: pins on the two tracks either side of the column that XM2 and XM1 share
    boundary = columns("XM1")[0]
    data_track = int(boundary // slice.DIFFERENTIAL_PIN_PITCH)
    if track_x(data_track) == boundary:
        data_track -= 1
    spans = []
    for name, track in (("XM2", data_track), ("XM1", data_track + 1)):
        x = track_x(track)
        via = gate_tap(name, x)
        drawing.box("Metal2", min(via - pad, x - pin_half), tap[0], max(via + pad, x + pin_half), tap[1])
        pin_track(net["gate"][name], track, tap[0])
        spans.append((min(via - pad, x - pin_half), max(via + pad, x + pin_half)))
    clear(spans[0], spans[1], metal2_space, "the data pair's gate taps")

    # Clock pair: Metal1 runs over the bias drops, from the inner ends of the buses to the
    # middle tracks. A Metal2 run there would lie beside the pins' lower Via2 spot.
    # the two tracks either side of the tail's middle, which lies between the clock devices
    tail_middle = round(sum(buses["XMT"]) / 2, 3)
    left_track = int(tail_middle // slice.DIFFERENTIAL_PIN_PITCH)
    if track_x(left_track) == tail_middle:
        left_track -= 1
    right_track = left_track + 1
    via_half = kit.rule("V1.a") / 2
    clock_run = (round(bias + pad + metal1_space, 3), round(bias + pad + metal1_space + 2 * (via_half + kit.rule("V1.c")), 3))
    clock_y = round(sum(clock_run) / 2, 3)
    clock_spans = []
    for name, track, end in (("XMC1", left_track, 1), ("XMC2", right_track, 0)):
        x = track_x(track)
        via = gate_tap(name, buses[name][end] + (pad if end == 0 else -pad))
        for drop in bias_drops:
            clear((via - pad, via + pad), (drop - BIAS_LANDING / 2, drop + BIAS_LANDING / 2),
                  metal2_space, f"the {name} riser and a bias drop")
        drawing.box("Metal2", via - pad, tap[0], via + pad, clock_y + pad)
        for spot in (via, x):
            cut(drawing, "Via1", spot, clock_y)
        clock_spans.append((min(via, x) - pad, max(via, x) + pad))
        drawing.box("Metal1", clock_spans[-1][0], clock_run[0], clock_spans[-1][1], clock_run[1])
        pin_track(net["gate"][name], track, round(clock_y - pad, 3))
    clear(clock_spans[0], clock_spans[1], metal1_space, "the clock runs")

    # Q on the left: outer head and XM2's drains up to the run across the cell
    cut(drawing, "Via1", q_head_x, q_head.center().y)
    drawing.box("Metal2", q_head_x - pad, high[0], q_head_x + pad, output_run[1])

    # Q_N on the left: a riser from the right end of XM1's drains, which is Q_N's pin, onto
    # the Metal1 run between the loads. Q's pin is on the track to its left, away from the data pins.
    # The run lies as high as the riser's Via1 allows, well above the clock runs. At M1.b from
    # them, extraction gave Q_N 2.8 fF to CLK and CLK_N against 0.2 fF for Q.
    run_y = round(PIN_TOP - kit.rule("V1.a") / 2 - kit.rule("V1.c1"), 3)
    run = (round(run_y - pad, 3), round(run_y + pad, 3))
    if run[0] < clock_run[1] + metal1_space:
        raise RuntimeError(f"{NAME}: Q_N's run at {run} um is within M1.b of the clock runs")
    if run[0] < qn_head.bottom or run[1] > qn_head.top:
        raise cdl.SchematicError(f"{NAME}: Q_N's run at {run} um misses the right load's head")
    riser_track = int(round(qn_left_strap[1] - pin_half, 3) // slice.DIFFERENTIAL_PIN_PITCH)
    riser = track_x(riser_track)
    if riser - pad < left_supply.right + metal1_space:
        raise cdl.SchematicError(f"{NAME}: Q_N's riser at {riser} um meets the left load's VDD head")
    clear(spans[1], (track_x(riser_track - 1) - pin_half, riser + pin_half), metal2_space,
          "the data pins and the output pins")
    drawing.box("Metal2", riser - pin_half, high[0], riser + pin_half, PIN_TOP)
    cut(drawing, "Via1", riser, run_y)
    row.pin("Q_N", riser_track, pin_bottom, PIN_TOP)
    q_pin = track_x(riser_track - 1)
    drawing.box("Metal2", q_pin - pin_half, pin_bottom, q_pin + pin_half, output_run[1])
    row.pin("Q", riser_track - 1, pin_bottom, PIN_TOP)
    drawing.box("Metal1", riser - pad, run[0], qn_head.left + pad, run[1])

    # Q_N on the right: the inner head down to XM3's drains, and back to the right end of XM4's gate bus
    qn_head_x = round(qn_head.center().x, 3)
    if not (qn_right_strap[0] <= qn_head_x - pad and qn_head_x + pad <= qn_right_strap[1]):
        raise cdl.SchematicError(f"{NAME}: the right load's inner head is not over XM3's drains")
    cut(drawing, "Via1", qn_head_x, run_y)
    drawing.box("Metal2", qn_head_x - pad, high[0], qn_head_x + pad, run[1])
    hold_qn = gate_tap("XM4", buses["XM4"][1])
    drawing.box("Metal2", hold_qn - pad, tap[0], qn_head_x + pad, tap[1])

    # Q on the right: XM3's gate bus beyond Q_N's drop, and XM4's drains short of Q_N's tap
    hold_q = gate_tap("XM3", round(qn_head_x + 2 * pad + metal2_space, 3))
    clear((hold_q - pad, hold_q + pad), (qn_head_x - pad, qn_head_x + pad), metal2_space, "XM3's gate tap and Q_N's drop")
    drawing.box("Metal2", hold_q - pad, tap[0], hold_q + pad, output_run[1])
    q_drop = round(hold_qn - 2 * pad - metal2_space, 3)
    if q_drop - pad < q_right_strap[0]:
        raise cdl.SchematicError(f"{NAME}: XM4's drains end before Q's drop at {q_drop} um")
    drawing.box("Metal2", q_drop - pad, high[0], q_drop + pad, output_run[1])
    drawing.box("Metal2", q_head_x - pad, output_run[0], hold_q + pad, output_run[1])

    # supply heads up to VDD
    vdd_edge = slice.RAILS["VDD"] - slice.RAIL_WIDTH / 2
    for head in (left_supply, right_supply):
        drawing.box("Metal1", head.left, head.top, head.right, vdd_edge)

    # tail node, named for benches
    tail_columns = [x for x in columns("XMT") if column_net[x] == net["tail"]]
    row.label(net["tail"], "Metal1", tail_columns[len(tail_columns) // 2], (activ_bottom + activ_top) / 2)
    return drawing, (width, row.height)
