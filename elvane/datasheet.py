"""One-page datasheets from the measured table, the LEF, the schematic and the specification.

python -m elvane.datasheet OUTDIR [CELL ...]
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from elvane import cdl, characterise, kit, liberty, specify

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LIMITS = ROOT / "signoff" / "elvane.limits.toml"
LIBRARIES = [Path("views/lib") / liberty.file_name(corner) for corner in ("typ_1p20V_27C", "slow_1p08V_125C")]

# what each cell is, in a sentence or two
SUMMARIES = {
    "elvane_secprot": (
        "Secondary ESD protection between a pad and the first CML stage. A 100 ohm rsil "
        "resistor in two runs limits the current into CORE, and a dantenna to VSS and a "
        "dpantenna to VDD hold CORE near the rails. It is a block of its own (LEF CLASS "
        "BLOCK) with Metal1 rails on its bottom (VSS) and top (VDD) edges and its signal "
        "pins on Metal2."
    ),
    "elvane_cmlbuf_2": (
        "CML buffer with a 200 uA tail. An sg13_lv_nmos pair of 8 um devices steers the tail "
        "current between two 1.5 kohm rppd loads, so Y follows A with a 300 mV single-ended "
        "swing below VDD. The tail takes its gate from the VBN track, which elvane_bias at the "
        "start of the row drives. It is a row cell on CoreSite with the kit's rails and the VBN "
        "track on Metal3 across its whole width."
    ),
    "elvane_bias": (
        "Bias cell at the start of every CML row. It drives the VBN track so that a replica of "
        "a two-level cell's conducting side, with a load of the cells' own rppd, drops VREF/2 "
        "across that load. Every tail on the track then carries about 200 uA and every cell "
        "swings about 300 mV, whatever the resistor corner. VREF is the chip's 0.60 V reference. "
        "It is a row cell on CoreSite and joins the row's VBN track by abutment."
    ),
    "elvane_cmllat_2": (
        "CML D-latch with a 200 uA tail, transparent while CLK is high. While CLK is high the clock "
        "device XMC1 gives the tail to the track pair (XM1, XM2), which steers it between two 1.5 kohm "
        "rppd loads, so Q follows D with a 300 mV single-ended swing below VDD. When CLK falls, XMC2 "
        "moves the tail to the cross-coupled hold pair (XM3, XM4), which keeps the level that Q had. "
        "The clock levels are CML levels, as the data's, with no level shift, and the hold-side clock "
        "device is the wider, so that the tail node stays high while the cell holds. The tail takes "
        "its gate from the VBN track. It is a row cell two CoreSite rows high, a flipped pair of rows "
        "around a shared VDD rail, with the VBN track on Metal3 on each row's middle line across its "
        "whole width."
    ),
}

# figure: column heading
HEADINGS = {
    "rser_ohm": "PAD to CORE (ohm)",
    "cpad_ff": "C at PAD, 10 MHz (fF)",
    "leak_na": "Leakage into PAD (nA)",
    "swing_mv": "Swing (mV)",
    "swing_max_mv": "Largest swing (mV)",
    "itail_ua": "Tail (uA)",
    "vtail_v": "Tail node (V)",
    "delay_ps": "Delay (ps)",
    "clk_q_ps": "CLK to Q (ps)",
    "fmax_ghz": "Toggle rate (GHz)",
    "start_us": "Start-up (us)",
    "vbn_v": "VBN (V)",
    "overshoot_pct": "Step overshoot (%)",
    "tail_keep_pct": "Tail at crossing (%)",
    "d_q_ps": "D to Q (ps)",
    "clk_slew_ps": "CLK slew (ps)",
}

# headings that differ for one cell
CELL_HEADINGS = {
    "elvane_cmllat_2": {"fmax_ghz": "Divider (GHz)"},
}

# how a cell's figures are taken, where the heading alone does not say
NOTES = {
    "elvane_cmllat_2": (
        "Swing is the least single-ended swing of Q and Q_N over three settled states: transparent, "
        "holding, and holding with D moved against the stored level, and the largest swing is the "
        "largest over the same states. Tail is the largest settled tail "
        "current. The tail node and the current that the tail keeps are taken at the data crossing while "
        "transparent, where the tail node sits lowest, the current as a share of the settled transparent "
        "one, which the replica in elvane_bias stands for. CLK to Q is taken after CLK rises with D "
        "already moved, from the clock's differential crossing to the crossing of Q or Q_N through the "
        "middle of its own settled levels, the slowest of both outputs and both output edges, as the "
        "Liberty files time it. D to Q is the larger of the two output edges while transparent, at "
        "differential crossings. CLK slew is the 20% to 80% time of the rising clock at the latch, which "
        "comes through an elvane_cmlbuf_2. The divider column is the highest clock at which a "
        "divide-by-two made of two latches toggles at half the clock, with a differential swing of at "
        "least half of the latch's settled DC swing once a clock period."
    ),
}


class DatasheetError(RuntimeError):
    pass


def pins(lef, cell):
    """[(name, direction, use, layers)] in the LEF's order."""
    found = []
    current = None
    for tokens, _ in kit.lef_block(lef, "MACRO", cell):
        if tokens[0] == "PIN" and len(tokens) == 2:
            current = {"name": tokens[1], "direction": "", "use": "", "layers": []}
            found.append(current)
        elif current is None:
            continue
        elif tokens[0] == "DIRECTION":
            current["direction"] = tokens[1]
        elif tokens[0] == "USE":
            current["use"] = tokens[1]
        elif tokens[0] == "LAYER" and tokens[1] not in current["layers"]:
            current["layers"].append(tokens[1])
        elif tokens == ["END", current["name"]]:
            current = None
    if not found:
        raise DatasheetError(f"{lef} gives {cell} no pins")
    return [(p["name"], p["direction"], p["use"], ", ".join(p["layers"])) for p in found]


def macro_class(lef, cell):
    classes = [tokens[1] for tokens, _ in kit.lef_block(lef, "MACRO", cell) if tokens[0] == "CLASS" and len(tokens) > 1]
    if len(classes) != 1:
        raise DatasheetError(f"{lef} gives {cell} {len(classes)} CLASS statements, expected one")
    return classes[0]


def limits(bench, path=LIMITS):
    """{figure: (min, max, unit)} of the specification rows on this bench's figures."""
    if not Path(path).is_file():
        raise DatasheetError(f"no specification limits at {path}")
    found = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        name, _, figure = row["figure"].partition(".")
        if name == bench and not row.get("stretch"):
            found[figure] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def area_goal(cell, path=LIMITS):
    """The area that the specification's goal divides the cell's area by."""
    if not Path(path).is_file():
        raise DatasheetError(f"no specification limits at {path}")
    found = []
    for goal in tomllib.loads(Path(path).read_text()).get("goal", []):
        match = re.fullmatch(rf"\s*{re.escape(cell)}\.area_um2\s*/\s*({NUMBER})\s*", goal.get("value", ""))
        if match:
            found.append(float(match[1]))
    if len(found) != 1:
        raise DatasheetError(f"{path} has {len(found)} area goals of {cell}, not one")
    return found[0]


def bound(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return ""


def table_rst(headings, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headings), rule, *map(line, rows), rule])


def liberty_rows(cell, paths):
    """[(corner, standing power uW, input capacitances, delays, checks)] of a cell in each Liberty
    file that holds it; none for a cell that no file holds. delays and checks are as
    specify.path_delays and specify.timing_checks give them."""
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"no Liberty file {path}")
        library = liberty.read(path.read_text())
        cells = [group for group in library.all("cell") if group.names[0] == cell]
        if not cells:
            continue
        group = cells[0]
        if "cell_leakage_power" not in group.attributes:
            raise DatasheetError(f"{path}: {cell} has no cell_leakage_power")
        inputs = [(pin.names[0], pin.attributes["capacitance"]) for pin in group.all("pin")
                  if pin.attributes.get("direction") == "input" and "capacitance" in pin.attributes]
        timed = any(pin.all("timing") for pin in group.all("pin"))
        delays = specify.path_delays(library, cell) if timed else []
        checks = specify.timing_checks(library, cell) if timed else []
        rows.append((library.names[0].removeprefix(f"{liberty.LIBRARY}_"), float(group.attributes["cell_leakage_power"]),
                     inputs, delays, checks))
    if rows and len(rows) != len(paths):
        raise DatasheetError(f"{cell} is in {len(rows)} of the {len(paths)} Liberty files")
    return rows


def liberty_section(cell, paths):
    rows = liberty_rows(cell, paths)
    if not rows:
        return []
    out = ["Liberty", "-------", "",
           f"From the CML library of each CI corner ({', '.join(Path(path).as_posix() for path in paths)}), which "
           "elvane/libchar.py characterises on the netlists that ``signoff extract`` writes. The standing power "
           "is VDD times the current that the cell draws all the time. The Liberty files state it as the cell's "
           "leakage, because it is the cell's real static power.", ""]
    pins_of = [name for name, _ in rows[0][2]]
    headings = ["Corner", "Standing power (uW)", *(f"C at {name} (fF)" for name in pins_of)]
    body = [[corner, f"{power:.4g}", *(f"{float(value):.4g}" for _, value in inputs)] for corner, power, inputs, _, _ in rows]
    out += [table_rst(headings, body), ""]
    if rows[0][3]:
        out += [f"Delays at {specify.NOMINAL_SLEW_NS * 1000:g} ps input slew, driving one copy of the arc's own input pin, "
                "as the Verilog model's specify block gives them:", ""]
        body = [[corner, f"{related}{EDGES[edge]} to {pin}", f"{rise * 1000:.4g}", f"{fall * 1000:.4g}"]
                for corner, _, _, delays, _ in rows for related, pin, rise, fall, edge, _ in delays]
        out += [table_rst(["Corner", "Arc", "Output rise (ps)", "Output fall (ps)"], body), ""]
    if rows[0][4]:
        out += [f"Timing checks at {specify.NOMINAL_SLEW_NS * 1000:g} ps slew on both pins, the worse of the data pin's "
                "rising and falling edge, as the Verilog model's specify block gives them:", ""]
        body = [[corner, check_name(kind, data, clock, edge), f"{value * 1000:.4g}"]
                for corner, _, _, _, checks in rows for kind, data, clock, edge, value in checks]
        out += [table_rst(["Corner", "Check", "Time (ps)"], body), ""]
    return out


# Verilog edge of an arc or check, as the datasheet names it
EDGES = {"": "", "posedge ": " rising", "negedge ": " falling", "posedge": " rising", "negedge": " falling"}


def check_name(kind, data, clock, edge):
    if kind == "width":
        return f"{clock}{' high' if edge.strip() == 'posedge' else ' low'} pulse width"
    return f"{kind.capitalize()} of {data} against {clock}{EDGES[edge]}"


def kit_section(cell, rows, kit_table, lef_path, kit_lef=None, limits_path=LIMITS):
    """The comparison with the kit cell of KIT_BENCHES, from the kit table and both LEFs."""
    other, bench, _ = characterise.KIT_BENCHES[cell]
    kit_rows = characterise.read_table(kit_table)
    if missing := [figure for figure in ("slew_ps", "gate_q_ps", "standing_nw") if figure not in kit_rows[0]]:
        raise DatasheetError(f"{kit_table}: the table lacks {', '.join(missing)}")
    try:
        kit_lef = kit.stdcell_lef_path() if kit_lef is None else kit_lef
        width, height = kit.lef_size(lef_path, "MACRO", cell)
        kit_width, kit_height = kit.lef_size(kit_lef, "MACRO", other)
    except kit.KitError as error:
        raise DatasheetError(str(error)) from None
    area, kit_area = width * height, kit_width * kit_height
    own = {(row["corner"], row["temp"]): row for row in rows if characterise.own_resistors(row)}

    title = f"Beside {other}"
    out = [title, "-" * len(title), "",
           f"The kit's {other} is a static CMOS D-latch, transparent while GATE is high, with one output. "
           f"The bench {bench} simulates it on the kit's own netlist at each corner and temperature of the "
           "measured table, with straight input edges whose 20% to 80% time is the CLK slew that our latch "
           f"sees in its own bench. Its GATE to Q delay is taken at 50% of VDD, driving the D input of a "
           f"second {other}, and our CLK to Q at the middle of each output's own settled levels, the slower "
           "output, driving one elvane_cmlbuf_2. "
           "Standing power is VDD times the supply current in the worst of the settled states (transparent "
           "with D high and low, and holding either level with D agreeing and with D moved). Ours is the "
           "tail current, which flows all the time, and the kit cell's is leakage.", "",
           f"{cell} is {width:g} um by {height:g} um ({area:.2f} um2) and {other} {kit_width:g} um by "
           f"{kit_height:g} um ({kit_area:.2f} um2), both from their LEF SIZE, so ours takes {area / kit_area:.2f} "
           f"times the kit cell's area. The specification's area goal divides by {area_goal(cell, limits_path):g} um2, the "
           f"figure that Elvane architecture (section Verification) gives for {other}, which is not its LEF SIZE.", ""]
    body = []
    for row in kit_rows:
        key = (row["corner"], row["temp"])
        if key not in own:
            raise DatasheetError(f"{kit_table}: {key[0]} at {key[1]:g} C has no row of {cell} on the corner's own resistors")
        ours = own[key]
        body.append([row["corner"], f"{row['temp']:g}", f"{row['slew_ps']:.4g}", f"{ours['clk_q_ps']:.4g}",
                     f"{row['gate_q_ps']:.4g}", f"{ours['itail_ua'] * row['vdd']:.4g}", f"{row['standing_nw']:.4g}"])
    headings = ["Corner", "Temp (C)", "CLK slew (ps)", "CLK to Q (ps)", f"{other} GATE to Q (ps)", "Standing (uW)",
                f"{other} standing (nW)"]
    return out + [table_rst(headings, body), ""]


def render(cell, table_path, lef_path, schematic_path, picture, libraries=None, kit_table=None):
    if cell not in SUMMARIES:
        raise DatasheetError(f"no summary for {cell}")
    if cell in characterise.KIT_BENCHES and kit_table is None:
        raise DatasheetError(f"{cell} is compared with {characterise.KIT_BENCHES[cell][0]}, and no kit table is given")
    bench, figures = characterise.BENCHES[cell]
    decks = [bench] if isinstance(bench, str) else list(bench)
    bench_name = Path(decks[0]).stem
    bench = " and ".join(decks)
    rows = characterise.read_table(table_path)
    if missing := [figure for figure in figures if figure not in rows[0]]:
        raise DatasheetError(f"{table_path}: the table lacks {', '.join(missing)}")
    width, height = kit.lef_size(lef_path, "MACRO", cell)
    subcircuit = cdl.read(schematic_path, cell)
    bounds = limits(bench_name)

    title = f"{cell}"
    out = [title, "=" * len(title), "",
           f".. This page is written by elvane/datasheet.py from {table_path.as_posix()}, "
           f"{lef_path.as_posix()} and {schematic_path.as_posix()}. Do not edit it.", "",
           SUMMARIES[cell], "", f".. image:: {picture}", "   :width: 100%", ""]

    out += ["Pins", "----", ""]
    out += [table_rst(["Pin", "Direction", "Use", "Layer"], pins(lef_path, cell)), ""]

    out += ["Devices", "-------", ""]
    devices = [(d.name, d.model, " ".join(d.nodes),
                " ".join(f"{k}={v}" for k, v in d.params.items())) for d in subcircuit.devices.values()]
    out += [table_rst(["Device", "Model", "Nodes", "Size"], devices), ""]
    kind = "block" if macro_class(lef_path, cell) == "BLOCK" else "cell"
    out += [f"The {kind} is {width:g} um by {height:g} um ({width * height:.1f} um2).", ""]

    out += ["Measured", "--------", ""]
    out += [f"Measured by the bench {bench} on the netlist that ``signoff extract`` writes, "
            f"through ``make views``. Each row is one run at the corner's process and supply "
            f"with the temperature shown.", ""]
    resistors = ["Resistors"] if "res" in rows[0] else []
    names = HEADINGS | CELL_HEADINGS.get(cell, {})
    headings = ["Corner", *resistors, "Temp (C)", *(names.get(f, f) for f in figures)]
    body = [[row["corner"], *([row["res"]] if resistors else []), f"{row['temp']:g}",
             *(f"{row[f]:.4g}" for f in figures)] for row in rows]
    spec = [bound(*bounds[f]) if f in bounds else "" for f in figures]
    body.append(["Specification", *([""] if resistors else []), "", *spec])
    out += [table_rst(headings, body), ""]
    if cell in NOTES:
        out += [NOTES[cell], ""]
    out += liberty_section(cell, LIBRARIES if libraries is None else libraries)
    if kit_table is not None:
        out += kit_section(cell, rows, kit_table, lef_path)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.datasheet")
    parser.add_argument("out", type=Path)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--tables", type=Path, default=Path("views/tables"))
    parser.add_argument("--lef", type=Path, default=Path("views/lef"))
    parser.add_argument("--pictures", default="../../build/pictures")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or sorted(characterise.BENCHES):
        kit_table = args.tables / f"{cell}_kit.csv" if cell in characterise.KIT_BENCHES else None
        text = render(cell, args.tables / f"{cell}.csv", args.lef / f"{cell}.lef",
                      Path("cells") / cell / f"{cell}.cdl", f"{args.pictures}/{cell}.png", kit_table=kit_table)
        (args.out / f"{cell}.rst").write_text(text)
        print(f"{cell}: datasheet -> {args.out / f'{cell}.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
