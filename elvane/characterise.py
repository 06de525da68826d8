"""Measured tables: each cell's bench over corners and temperatures, on its extracted netlist.

python -m elvane.characterise EXTRACTED OUTDIR [CELL ...]
"""

import argparse
import concurrent.futures
import csv
import io
import os
import sys
from pathlib import Path

from elvane import spice

ROOT = Path(__file__).resolve().parents[1]

# cell: (bench, figures in table order)
BENCHES = {
    "elvane_secprot": ("benches/secprot.sp", ("rser_ohm", "cpad_ff", "leak_na")),
}

# the datasheet's conditions: the typical corner and the slow corner, each at three temperatures
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")
TEMPERATURES = (-40, 27, 125)

DIGITS = 5


class CharacteriseError(RuntimeError):
    pass


def conditions():
    return [(name, temp) for name in CORNERS for temp in TEMPERATURES]


def measure(cell, netlist, folder, workers=None):
    """One row per condition: {corner, process, vdd, temp, figure...}, in the order of conditions()."""
    if cell not in BENCHES:
        raise CharacteriseError(f"no bench for {cell}; known: {', '.join(sorted(BENCHES))}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    bench, figures = BENCHES[cell]
    folder = Path(folder)

    def one(condition):
        name, temp = condition
        corner = spice.corner(name, temp=temp)
        values = spice.run(ROOT / bench, netlist, corner, folder / f"{name}_{temp}C", figures=figures)
        row = {"corner": name, "process": corner.process, "vdd": corner.vdd, "temp": temp}
        row.update({figure: values[figure] for figure in figures})
        return row

    # each ngspice run is single-threaded, so one worker a core
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(one, conditions()))


def table(cell, rows):
    """The committed CSV text of a cell's rows."""
    if not rows:
        raise CharacteriseError(f"{cell}: no rows to write")
    _, figures = BENCHES[cell]
    columns = ["corner", "process", "vdd", "temp", *figures]
    out = io.StringIO()
    out.write(f"# {cell} measured table, written by elvane/characterise.py from {BENCHES[cell][0]} "
              f"on the netlist of signoff extract\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        missing = [column for column in columns if column not in row]
        if missing:
            raise CharacteriseError(f"{cell}: a row lacks {', '.join(missing)}")
        writer.writerow([f"{row[c]:.{DIGITS}g}" if isinstance(row[c], float) else row[c] for c in columns])
    return out.getvalue()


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
            if key in ("corner", "process"):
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
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or sorted(BENCHES):
        rows = measure(cell, args.extracted / f"{cell}.spice", args.out / "runs" / cell)
        path = args.out / f"{cell}.csv"
        path.write_text(table(cell, rows))
        print(f"{cell}: {len(rows)} conditions -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
