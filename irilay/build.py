import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from . import magic, xschem
from .kit import KitError
from .magic import MagicError
from .sweep import primitives
from .xschem import Pin, XschemError

DIRECTIONS = {"d": "inout", "g": "in", "s": "inout", "b": "inout", "sub": "inout", "tap": "inout"}


def pins(cell):
    return [Pin(port, DIRECTIONS[port]) for port in cell.ports]


def views(cell, out):
    """xschem symbol and schematic, and the netlist xschem writes from them."""
    symbols = out / "xschem"
    symbols.mkdir(parents=True, exist_ok=True)
    xschem.write_symbol(symbols / f"{cell.name}.sym", cell.name, pins(cell), cell.generator)
    schematic = symbols / f"{cell.name}.sch"
    xschem.write_schematic(schematic, cell.name, pins(cell), cell.devices(), cell.generator,
                           kit_root=cell.kit.root)
    return xschem.netlist(schematic, out / "netlist", kit_root=cell.kit.root)


def build(cells, out):
    out = Path(out)
    runs = out / "runs"
    for cell in cells:
        magic.run(cell.layout(), out / "gds", runs)
        views(cell, out)
        print(f"built {cell.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irilay.build",
                                     description="Draw every primitive of the sweep into BUILD.")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("cells", nargs="*", help="only these cells of the sweep")
    args = parser.parse_args(argv)
    try:
        sweep = primitives()
        names = [cell.name for cell in sweep]
        unknown = sorted(set(args.cells) - set(names))
        if unknown:
            raise ValueError(f"not in the sweep: {', '.join(unknown)}")
        chosen = [cell for cell in sweep if not args.cells or cell.name in args.cells]
        build(chosen, args.out)
    except (KitError, ValueError, MagicError, XschemError) as error:
        print(f"irilay.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
