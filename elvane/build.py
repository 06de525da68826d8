"""Builds the cells' layouts: python -m elvane.build OUTDIR [CELL ...]"""

import argparse
import importlib
import sys
from pathlib import Path

# cell name: recipe module
RECIPES = {
    "elvane_bias": "elvane.cells.bias",
    "elvane_cmlbuf_2": "elvane.cells.cmlbuf",
    "elvane_cmllat_2": "elvane.cells.cmllat",
    "elvane_secprot": "elvane.cells.secprot",
}


def schematic_of(cell, root="."):
    return Path(root) / "cells" / cell / f"{cell}.cdl"


def build(cell, out, root="."):
    if cell not in RECIPES:
        raise SystemExit(f"no recipe for {cell}; known: {', '.join(sorted(RECIPES))}")
    recipe = importlib.import_module(RECIPES[cell])
    drawing, size = recipe.draw(schematic_of(cell, root))
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.gds"
    drawing.write(path)
    print(f"{cell}: {size[0]:.3f} x {size[1]:.3f} um -> {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.build")
    parser.add_argument("out", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for cell in args.cells or sorted(RECIPES):
        build(cell, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
