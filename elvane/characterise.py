"""Measured tables: each cell's bench over corners and temperatures, on the extracted netlists.

python -m elvane.characterise EXTRACTED OUTDIR [CELL ...] [-j JOBS]
python -m elvane.characterise EXTRACTED OUTDIR CELL --kit     kit cell's figures beside OUTDIR/CELL.csv
"""

import argparse
import concurrent.futures
import csv
import io
import os
import sys
from pathlib import Path

from elvane import divider, kit, spice

ROOT = Path(__file__).resolve().parents[1]

# cell: (bench, figures in table order)
BENCHES = {
    "elvane_secprot": ("benches/secprot.sp", ("rser_ohm", "cpad_ff", "leak_na")),
    "elvane_cmlbuf_2": ("benches/cmlbuf_2.sp", ("swing_mv", "itail_ua", "vtail_v", "delay_ps", "fmax_ghz")),
    "elvane_bias": ("benches/bias.sp", ("itail_ua", "start_us", "vbn_v", "overshoot_pct")),
    "elvane_cmllat_2": (("benches/cmllat_2.sp", "benches/cmllat_2_divider.sp"),
                        ("swing_mv", "swing_max_mv", "itail_ua", "vtail_v", "tail_keep_pct", "clk_q_ps", "d_q_ps",
                         "fmax_ghz", "clk_slew_ps")),
}

# A cell's bench is one deck or several, each run in its own folder at every condition. The
# latch's divider has a deck of its own, because signoff's swing row needs none of it.

# decks that Python drives in place of a batch run, by a function with spice.run's first four arguments
DRIVERS = {"benches/cmllat_2_divider.sp": divider.measure}

# cells whose bench holds other cells too, whose netlists come from the same folder
OTHERS = {
    "elvane_cmlbuf_2": ("elvane_bias",),
    "elvane_bias": ("elvane_cmlbuf_2",),
    "elvane_cmllat_2": ("elvane_bias", "elvane_cmlbuf_2"),
}

# cell: (kit cell it is compared with, the kit cell's bench, figures in table order). The kit's
# own netlist is included from the kit at run time and never copied here.
KIT_BENCHES = {
    "elvane_cmllat_2": ("sg13g2_dlhq_1", "benches/kit_dlhq_1.sp",
                        ("gate_q_rise_ps", "gate_q_fall_ps", "gate_q_ps", "standing_nw")),
}
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the datasheet's conditions: the typical corner and the slow corner, each at three temperatures
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")
TEMPERATURES = (-40, 27, 125)

# CML cells are also run with each corner's resistors at res_bcs, where the tails run
# hottest and the hot pairs steer least
BEST_RESISTORS = {"elvane_cmlbuf_2", "elvane_bias", "elvane_cmllat_2"}

DIGITS = 5


class CharacteriseError(RuntimeError):
    pass


def conditions(cell=None):
    """(corner, temp, res) in table order, where res None keeps the corner's own resistors."""
    resistors = (None, "bcs") if cell in BEST_RESISTORS else (None,)
    return [(name, temp, res) for name in CORNERS for res in resistors for temp in TEMPERATURES]


def others_of(cell, netlist):
    """The netlists of the other cells in the cell's bench, beside its own with the same suffix."""
    netlist = Path(netlist)
    return [netlist.with_name(f"{other}{netlist.suffix}") for other in OTHERS.get(cell, ())]


def measure(cell, netlist, folder, workers=None, others=None):
    """One row per condition: {corner, process, vdd, temp, figure...}, in the order of conditions(cell).

    others are the netlists of the other cells in the bench, by default found beside the cell's own.
    """
    if cell not in BENCHES:
        raise CharacteriseError(f"no bench for {cell}; known: {', '.join(sorted(BENCHES))}")
    netlists = [Path(netlist), *map(Path, others_of(cell, netlist) if others is None else others)]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
    bench, figures = BENCHES[cell]
    decks = [bench] if isinstance(bench, (str, os.PathLike)) else list(bench)
    folder = Path(folder)

    def one(condition):
        name, temp, res = condition
        corner = spice.corner(name, temp=temp, **({"res": res} if res else {}))
        run_folder = folder / f"{name}{f'_res_{res}' if res else ''}_{temp}C"
        values = {}
        for deck in decks:
            run = DRIVERS.get(deck, spice.run)
            found = run(ROOT / deck, netlists, corner, run_folder / Path(deck).stem if len(decks) > 1 else run_folder)
            if twice := sorted(set(found) & set(values)):
                raise CharacteriseError(f"{cell}: {', '.join(twice)} printed by more than one deck")
            values |= found
        if missing := [figure for figure in figures if figure not in values]:
            raise CharacteriseError(f"{cell}: no figure {', '.join(missing)} in the output of {', '.join(decks)}; see {run_folder}")
        row = {"corner": name, "process": corner.process, "vdd": corner.vdd, "temp": temp}
        if cell in BEST_RESISTORS:
            row["res"] = corner.res
        row.update({figure: values[figure] for figure in figures})
        return row

    # each ngspice run is single-threaded, so one worker a core
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(one, conditions(cell)))


def _csv(title, columns, rows, what):
    """A comment line, the heading and one line a row, each figure to DIGITS digits."""
    out = io.StringIO()
    out.write(title + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        if missing := [column for column in columns if column not in row]:
            raise CharacteriseError(f"{what} lacks {', '.join(missing)}")
        writer.writerow([f"{row[c]:.{DIGITS}g}" if isinstance(row[c], float) else row[c] for c in columns])
    return out.getvalue()


def table(cell, rows):
    """The committed CSV text of a cell's rows."""
    if not rows:
        raise CharacteriseError(f"{cell}: no rows to write")
    _, figures = BENCHES[cell]
    columns = ["corner", "process", *(["res"] if cell in BEST_RESISTORS else []), "vdd", "temp", *figures]
    source = "the netlist of signoff extract"
    if cell in OTHERS:
        source = f"the netlists of signoff extract for {' and '.join((cell, *OTHERS[cell]))}"
    bench = BENCHES[cell][0]
    decks = bench if isinstance(bench, str) else " and ".join(bench)
    return _csv(f"# {cell} measured table, written by elvane/characterise.py from {decks} on {source}",
                columns, rows, f"{cell}: a row")


def own_resistors(row):
    """Whether a table row ran on its corner's own resistors."""
    return row.get("res", spice.CORNERS[row["corner"]].res) == spice.CORNERS[row["corner"]].res


def kit_netlist():
    try:
        return kit.kit_path(KIT_NETLIST)
    except kit.KitError as error:
        raise CharacteriseError(f"no kit netlist to compare with: {error}") from None


def compare(cell, rows, folder, workers=None, netlist=None):
    """The kit cell's figures at each of the cell's rows on the corner's own resistors, with its
    input edges at the CLK slew of the same row. netlist is the kit's by default."""
    if cell not in KIT_BENCHES:
        raise CharacteriseError(f"no kit comparison for {cell}; known: {', '.join(sorted(KIT_BENCHES))}")
    _, bench, figures = KIT_BENCHES[cell]
    netlist = kit_netlist() if netlist is None else Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"no kit netlist {netlist}")
    own = [row for row in rows if own_resistors(row)]
    if not own:
        raise CharacteriseError(f"{cell}: no rows on the corners' own resistors to compare with")
    for row in own:
        if "clk_slew_ps" not in row:
            raise CharacteriseError(f"{cell}: a row lacks clk_slew_ps, which sets the kit cell's input edges")
    folder = Path(folder)

    def one(row):
        corner = spice.corner(row["corner"], temp=row["temp"])
        run_folder = folder / f"{row['corner']}_{row['temp']:g}C"
        slew = row["clk_slew_ps"]
        values = spice.run(ROOT / bench, [netlist], corner, run_folder, figures=figures, params={"slew": f"{slew!r}p"})
        found = {"corner": row["corner"], "process": corner.process, "vdd": corner.vdd, "temp": row["temp"], "slew_ps": slew}
        found.update({figure: values[figure] for figure in figures})
        return found

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(one, own))


def kit_table(cell, rows):
    """The committed CSV text of a kit comparison."""
    if not rows:
        raise CharacteriseError(f"{cell}: no kit rows to write")
    other, bench, figures = KIT_BENCHES[cell]
    columns = ["corner", "process", "vdd", "temp", "slew_ps", *figures]
    return _csv(f"# {other} beside {cell}, written by elvane/characterise.py from {bench} on the kit's own netlist",
                columns, rows, f"{cell}: a kit row")


def read_table(path):
    """Rows of a committed table, with figures as floats."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    rows = []
    for row in reader:
        if None in row or None in row.values():
            raise CharacteriseError(f"{path}: a row has {'more' if None in row else 'fewer'} columns than the header")
        parsed = {}
        for key, value in row.items():
            if key in ("corner", "process", "res"):
                parsed[key] = value
                continue
            try:
                parsed[key] = float(value)
            except ValueError:
                raise CharacteriseError(f"{path}: {key} is not a number: {value!r}") from None
        rows.append(parsed)
    if not rows:
        raise CharacteriseError(f"{path}: no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.characterise")
    parser.add_argument("extracted", type=Path, help="folder of the netlists that signoff extract wrote")
    parser.add_argument("out", type=Path)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("-j", "--jobs", type=int, help="runs at a time (default: one a core)")
    parser.add_argument("--kit", action="store_true", help="compare each cell's table in OUT with its kit cell instead")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    if args.kit:
        for cell in args.cells or sorted(KIT_BENCHES):
            rows = compare(cell, read_table(args.out / f"{cell}.csv"), args.out / "runs" / f"{cell}_kit", workers=args.jobs)
            path = args.out / f"{cell}_kit.csv"
            path.write_text(kit_table(cell, rows))
            print(f"{cell}: {len(rows)} conditions of {KIT_BENCHES[cell][0]} -> {path}")
        return 0
    for cell in args.cells or sorted(BENCHES):
        rows = measure(cell, args.extracted / f"{cell}.spice", args.out / "runs" / cell, workers=args.jobs)
        path = args.out / f"{cell}.csv"
        path.write_text(table(cell, rows))
        print(f"{cell}: {len(rows)} conditions -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
