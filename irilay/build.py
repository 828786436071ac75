import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import magic, xschem
from .blocks import blocks
from .kit import KitError
from .magic import MagicError
from .sweep import primitives
from .xschem import Pin, XschemError

DIRECTIONS = {"d": "inout", "g": "in", "s": "inout", "b": "inout", "sub": "inout", "tap": "inout",
              "da": "inout", "db": "inout", "ga": "in", "gb": "in", "in": "inout", "out": "inout",
              "top": "inout", "bottom": "inout", "p": "inout", "n": "inout", "e": "inout", "e1": "inout",
              "e8": "inout", "c": "inout"}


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


def build_one(cell, out):
    magic.run(cell.layout(), out / "gds", out / "runs")
    views(cell, out)
    return cell.name


def distinct(cells):
    """The cells once each, refusing two different drawings under one name, since one would overwrite the other."""
    seen = {}
    for cell in cells:
        drawn = (cell.layout().script(), cell.ports, repr(cell.devices()))
        if cell.name in seen and seen[cell.name][1] != drawn:
            raise ValueError(f"two different cells are both named {cell.name}: {seen[cell.name][0]!r} and {cell!r}")
        seen.setdefault(cell.name, (cell, drawn))
    return [cell for cell, _ in seen.values()]


def block_views(block, out):
    """A block's symbol, schematic and netlist; the blocks it holds are found among the symbols already written."""
    symbols = out / "xschem"
    symbols.mkdir(parents=True, exist_ok=True)
    xschem.write_symbol(symbols / f"{block.name}.sym", block.name, block.pins(), block.generator)
    schematic = xschem.write_schematic(symbols / f"{block.name}.sch", block.name, block.pins(), block.devices(),
                                       block.generator, kit_root=block.kit.root, library=[symbols])
    return xschem.netlist(schematic, out / "netlist", kit_root=block.kit.root, library=[symbols])


def ordered(top_blocks):
    """Every block once, each after the blocks it holds, refusing two different blocks under one name."""
    seen = {}
    order = []

    def visit(block):
        for inner in block.subblocks():
            visit(inner)
        drawn = (block.ports, repr(block.devices()))
        if block.name in seen:
            if seen[block.name] != drawn:
                raise ValueError(f"two different blocks are both named {block.name}")
            return
        seen[block.name] = drawn
        order.append(block)

    for block in top_blocks:
        visit(block)
    return order


def build(cells, out, jobs=1, top_blocks=()):
    """Every cell's layout and views, then the blocks' views; each worker runs Magic and xschem in run folders
    of its own."""
    out = Path(out)
    cells = distinct(cells)
    if jobs <= 1:
        for cell in cells:
            print(f"built {build_one(cell, out)}")
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            for name in pool.map(build_one, cells, [out] * len(cells)):
                print(f"built {name}")
    for block in ordered(top_blocks):
        drawn = block.layout()
        if drawn is not None:
            magic.run(drawn, out / "gds", out / "runs")
        block_views(block, out)
        print(f"built {block.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irilay.build",
                                     description="Draw every primitive of the sweep and write the blocks' views "
                                                 "into BUILD.")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="cells drawn side by side (default: the cores this process may use)")
    parser.add_argument("cells", nargs="*", help="only these cells of the sweep or blocks (with the blocks they hold)")
    args = parser.parse_args(argv)
    try:
        sweep = primitives()
        every_block = ordered(blocks())
        names = [cell.name for cell in sweep] + [block.name for block in every_block]
        unknown = sorted(set(args.cells) - set(names))
        if unknown:
            raise ValueError(f"not in the sweep or the blocks: {', '.join(unknown)}")
        chosen = [cell for cell in sweep if not args.cells or cell.name in args.cells]
        chosen_blocks = [block for block in every_block if not args.cells or block.name in args.cells]
        if args.jobs < 1:
            raise ValueError(f"--jobs must be 1 or more, not {args.jobs}")
        build(chosen, args.out, args.jobs, chosen_blocks)
    except (KitError, ValueError, MagicError, XschemError) as error:
        print(f"irilay.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
