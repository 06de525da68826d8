"""Verilog specify blocks of the CML cells, written from the committed Liberty files.

python -m elvane.specify OUTDIR TYPICAL_LIB SLOW_LIB
"""

import argparse
import sys
from pathlib import Path

from elvane import liberty

# Each path delay is the cell driving one copy of its own input, at this input slew
NOMINAL_SLEW_NS = 0.05

# Verilog macro that selects the slow corner's delays
SLOW = "ELVANE_SLOW"


class SpecifyError(RuntimeError):
    pass


def _axis(group, template, at):
    values = group.complex.get(f"index_{at}") or template.complex.get(f"index_{at}")
    if not values:
        raise SpecifyError(f"{group.kind} ({' '.join(group.names)}) has no index_{at}")
    return liberty.numbers(values[0])[0]


def interpolate(xs, ys, rows, x, y):
    """Bilinear interpolation inside the table; a point outside it is refused."""
    if not xs[0] <= x <= xs[-1] or not ys[0] <= y <= ys[-1]:
        raise SpecifyError(f"({x:g}, {y:g}) lies outside the table's {xs[0]:g} to {xs[-1]:g} by {ys[0]:g} to {ys[-1]:g}")
    if any(b <= a for a, b in zip(xs, xs[1:])) or any(b <= a for a, b in zip(ys, ys[1:])):
        raise SpecifyError("a table's index does not rise")
    if len(rows) != len(xs) or any(len(row) != len(ys) for row in rows):
        raise SpecifyError(f"a table of {len(rows)} rows for {len(xs)} by {len(ys)} points")

    def below(axis, value):
        return max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))

    i, j = below(xs, x), below(ys, y)
    if len(xs) == 1 or len(ys) == 1:
        raise SpecifyError("a table needs two or more points on each axis")
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}


def time_unit_ns(library):
    unit = library.attributes.get("time_unit", "1ns").replace(" ", "").lower()
    if unit not in TIME_UNITS:
        raise SpecifyError(f"the library's time_unit {unit!r} is none of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


# timing types that are path delays, and the Verilog edge of each
PATHS = {"combinational": "", "rising_edge": "posedge ", "falling_edge": "negedge "}
# timing checks: setup and hold against a clock edge, and the least pulse
CHECKS = {"setup_falling": ("setup", "negedge"), "setup_rising": ("setup", "posedge"),
          "hold_falling": ("hold", "negedge"), "hold_rising": ("hold", "posedge")}
WIDTH = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


def _template(templates, cell_name, table):
    template = templates.get(table.names[0])
    if template is None:
        raise SpecifyError(f"{cell_name}: no template {table.names[0]}")
    return template


def _at(table, template, point, cell_name):
    """A table's value at {variable: value}, bilinear on two axes and straight on one."""
    variables = [template.attributes.get(f"variable_{at}") for at in (1, 2, 3)]
    variables = [name for name in variables if name]
    if not variables or any(name not in point for name in variables):
        raise SpecifyError(f"{cell_name}: template {table.names[0]} is over {', '.join(map(str, variables))}, "
                           f"not {' and '.join(point)}")
    rows = liberty.numbers(table.complex.get("values", [[]])[0])
    axes = [_axis(table, template, at) for at in range(1, len(variables) + 1)]
    if len(axes) == 1:
        if len(rows) == 1:
            rows = [[value] for value in rows[0]]
        return interpolate(axes[0], [0.0, 1.0], [[row[0], row[0]] for row in rows], point[variables[0]], 0.0)
    if len(axes) != 2:
        raise SpecifyError(f"{cell_name}: template {table.names[0]} has more than two axes")
    return interpolate(axes[0], axes[1], rows, point[variables[0]], point[variables[1]])


def _data_pin(cell, pins):
    """The one input pin that a latch or flip-flop stores, or None."""
    storage = cell.all("latch") + cell.all("ff")
    data = [group.attributes.get("data_in", group.attributes.get("next_state", "")) for group in storage]
    return data[0] if len(data) == 1 and data[0] in pins else None


def path_delays(library, cell_name):
    """[(related, pin, rise ns, fall ns, edge, data)] of a cell: each arc at the nominal slew, with the
    load of one copy of the arc's own input pin. edge and data are the Verilog edge and the stored
    pin of an edge-triggered arc, else empty."""
    cell = library.one("cell", cell_name)
    scale = time_unit_ns(library)
    templates = {group.names[0]: group for group in library.all("lu_table_template")}
    pins = {group.names[0]: group for group in cell.all("pin")}
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CHECKS or kind == "min_pulse_width":
                continue
            if PATHS.get(kind) and not _data_pin(cell, pins):
                raise SpecifyError(f"{cell_name}: the {kind} arc to {pin.names[0]} needs a latch or ff whose data is one pin")
            if kind not in PATHS:
                raise SpecifyError(f"{cell_name}: the arc to {pin.names[0]} is {kind}, which has no Verilog path here")
            related = timing.attributes.get("related_pin")
            if related not in pins:
                raise SpecifyError(f"{cell_name}: the arc to {pin.names[0]} names no input pin ({related})")
            load = pins[related].attributes.get("capacitance")
            if load is None:
                raise SpecifyError(f"{cell_name}: {related} has no capacitance")
            delays = {}
            for edge in ("rise", "fall"):
                table = timing.one(f"cell_{edge}")
                template = _template(templates, cell_name, table)
                point = {"input_net_transition": NOMINAL_SLEW_NS / scale, "total_output_net_capacitance": float(load)}
                delays[edge] = scale * _at(table, template, point, cell_name)
            found.append((related, pin.names[0], delays["rise"], delays["fall"], PATHS[kind], PATHS[kind] and _data_pin(cell, pins)))
    if not found:
        raise SpecifyError(f"{cell_name} has no timing arc")
    return found


def timing_checks(library, cell_name):
    """[(kind, data, clock, edge, ns)]: the worst of the rising and falling constraint of each
    setup and hold, and each least pulse width, at the nominal slew on every axis."""
    cell = library.one("cell", cell_name)
    scale = time_unit_ns(library)
    templates = {group.names[0]: group for group in library.all("lu_table_template")}
    slew = NOMINAL_SLEW_NS / scale
    point = {"related_pin_transition": slew, "constrained_pin_transition": slew, "input_net_transition": slew}
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in CHECKS and kind != "min_pulse_width":
                continue
            related = timing.attributes.get("related_pin")
            tables = [(name, timing.one(name)) for name in ("rise_constraint", "fall_constraint") if timing.all(name)]
            if not tables:
                raise SpecifyError(f"{cell_name}: the {kind} of {pin.names[0]} has no constraint table")
            values = {name: scale * _at(group, _template(templates, cell_name, group), point, cell_name) for name, group in tables}
            if kind == "min_pulse_width":
                found += [("width", pin.names[0], related, WIDTH[name], value) for name, value in values.items()]
            else:
                check, edge = CHECKS[kind]
                found.append((check, pin.names[0], related, edge, max(values.values())))
    return found


def _checks_text(checks):
    """$setuphold for each data and clock edge with both, else $setup or $hold; $width for pulses."""
    lines, pairs = [], {}
    for kind, data, clock, edge, value in checks:
        if kind == "width":
            lines.append(f"    $width({edge} {clock}, {value:.3f});")
        else:
            pairs.setdefault((data, clock, edge), {})[kind] = value
    for (data, clock, edge), limits in pairs.items():
        if set(limits) == {"setup", "hold"}:
            lines.append(f"    $setuphold({edge} {clock}, {data}, {limits['setup']:.3f}, {limits['hold']:.3f});")
        elif "setup" in limits:
            lines.append(f"    $setup({data}, {edge} {clock}, {limits['setup']:.3f});")
        else:
            lines.append(f"    $hold({edge} {clock}, {data}, {limits['hold']:.3f});")
    return lines


def timed_cells(library):
    return [cell.names[0] for cell in library.all("cell") if any(pin.all("timing") for pin in cell.all("pin"))]


def specify(cell_name, typical, slow, sources, checks=((), ())):
    """The text of the include file that holds a cell's specify block. checks are the
    typical and slow timing checks, as timing_checks gives them."""
    lines = [f"// {cell_name} path delays in ns. Generated by elvane/specify.py from {' and '.join(sources)}; do not edit.",
             f"// Each is the Liberty delay at {NOMINAL_SLEW_NS * 1000:g} ps input slew into one copy of the arc's own input pin."]
    if any(checks):
        lines.append(f"// Setup, hold and pulse width are at {NOMINAL_SLEW_NS * 1000:g} ps on both pins, the worse of the data pin's two edges.")
    lines += [f"// Define {SLOW} for the slow corner.", "specify"]
    for name, delays, limits in ((f"`ifdef {SLOW}", slow, checks[1]), ("`else", typical, checks[0])):
        lines.append(name)
        lines += [f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});" if not data else
                  f"    ({edge}{related} => ({pin} : {data})) = ({rise:.3f}, {fall:.3f});"
                  for related, pin, rise, fall, edge, data in delays]
        lines += _checks_text(limits)
    lines += ["`endif", "endspecify"]
    return "\n".join(lines) + "\n"


def write_all(folder, typical_path, slow_path):
    libraries = []
    for path in (typical_path, slow_path):
        path = Path(path)
        if not path.is_file():
            raise SpecifyError(f"no Liberty file {path}")
        libraries.append(liberty.read(path.read_text()))
    names = timed_cells(libraries[0])
    if names != timed_cells(libraries[1]):
        raise SpecifyError(f"the two corners time different cells: {names} and {timed_cells(libraries[1])}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        typical, slow = (path_delays(library, name) for library in libraries)
        if [(*arc[:2], *arc[4:]) for arc in typical] != [(*arc[:2], *arc[4:]) for arc in slow]:
            raise SpecifyError(f"{name}: the two corners have different arcs")
        checks = [timing_checks(library, name) for library in libraries]
        if [check[:4] for check in checks[0]] != [check[:4] for check in checks[1]]:
            raise SpecifyError(f"{name}: the two corners have different timing checks")
        path = folder / f"{name}_specify.vh"
        path.write_text(specify(name, typical, slow, [Path(typical_path).name, Path(slow_path).name], checks))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.specify")
    parser.add_argument("out", type=Path)
    parser.add_argument("typical", type=Path)
    parser.add_argument("slow", type=Path)
    args = parser.parse_args(argv)
    for path in write_all(args.out, args.typical, args.slow):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
