import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from .. import xschem

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches" / "primitives"
HAND_TABLE = BENCH_DIR / "ron_hand.toml"
UNIT_DECK = BENCH_DIR / "ron_unit.sp"
BENCHES = {"n": BENCH_DIR / "ron_n.sch", "p": BENCH_DIR / "ron_p.sch"}
SYMBOL_DIR = ROOT / "xschem"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}  # name: (kit section, temp C)
DEVICES = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
UNIT_WIDTH_UM = 10.0
VGS = 3.1
VDS = 0.05

CELL_NAME = re.compile(r"^sw_([np])_w(\d+(?:p\d+)?)_")
RON_LINE = re.compile(r"^\s*ron_ohm\s*=\s*(.*?)\s*$")
UNIT_LINE = re.compile(r"^\s*ronw_([np])_kohm_um\s*=\s*(\S+)")
DUT_LINE = re.compile(r"^C \{((\w+)\.sym)\} .*\{name=x1[ }]", re.MULTILINE)


class RonError(Exception):
    pass


# HAND FIGURES

def load_hand_table(path=HAND_TABLE):
    path = Path(path)
    if not path.is_file():
        raise RonError(f"hand table {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RonError(f"hand table {path} is not valid TOML: {error}") from None

    table = {}
    for kind, device in DEVICES.items():
        rows = data.get(device)
        if not isinstance(rows, dict):
            raise RonError(f"hand table {path} has no [{device}] table")
        table[kind] = {}
        for corner in CORNERS:
            value = rows.get(corner)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RonError(f"hand table {path}: {device}.{corner} is missing or not a number")
            if not math.isfinite(value) or value <= 0:
                raise RonError(f"hand table {path}: {device}.{corner} = {value} is not a positive figure")
            table[kind][corner] = float(value)
    return table


def hand_ron_ohm(table, kind, corner, width_um):
    if corner not in CORNERS:
        raise RonError(f"unknown corner {corner!r} (expected one of {', '.join(CORNERS)})")
    return table[kind][corner] * 1000.0 / width_um


def error_pct(measured, hand):
    return 100.0 * (measured - hand) / hand


# RUN LOG

def read_ron_ohm(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise RonError(f"{log_path} is missing")

    values = []
    for line in log_path.read_text(errors="replace").splitlines():
        match = RON_LINE.match(line)
        if not match:
            continue
        text = match.group(1)
        try:
            value = float(text)
        except ValueError:
            raise RonError(f"{log_path}: ron_ohm value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RonError(f"{log_path}: ron_ohm value {text!r} is not a finite number")
        if value <= 0:
            raise RonError(f"{log_path}: ron_ohm = {text} is not positive (current the wrong way round?)")
        values.append(value)

    if not values:
        raise RonError(f"{log_path} has no 'ron_ohm = X' line")
    if len(set(values)) > 1:
        raise RonError(f"{log_path} holds differing ron_ohm lines: {', '.join(f'{v:g}' for v in values)}")
    return values[0]


# CELL NAMES

def parse_cell(cell):
    match = CELL_NAME.match(cell)
    if not match:
        raise RonError(f"cannot read kind and width from cell name {cell!r}; give --kind and --width-um")
    return match.group(1), float(match.group(2).replace("p", "."))


# DECKS

def deck(cell, kind):
    """The kind's bench schematic netlisted by xschem around cell, which the deck leaves to its includer."""
    if kind not in DEVICES:
        raise RonError(f"unknown kind {kind!r} (expected n or p)")
    source = BENCHES[kind]
    symbol = SYMBOL_DIR / f"{cell}.sym"
    if not symbol.is_file():
        raise RonError(f"{symbol} is missing; make views writes it")
    text = source.read_text()
    found = DUT_LINE.search(text)
    if not found:
        raise RonError(f"{source} has no switch instance x1")
    drawn = SYMBOL_DIR / f"{found.group(2)}.sym"
    if not drawn.is_file() or list(xschem.symbol_pins(drawn)) != list(xschem.symbol_pins(symbol)):
        raise RonError(f"{cell} does not have the ports of the switch that {source.name} is drawn around")

    # The switch goes in as a primitive, as CACE does it, so that the deck carries no copy of the cell.
    with tempfile.TemporaryDirectory(prefix="ron_deck_") as scratch:
        scratch = Path(scratch)
        primitive = symbol.read_text().replace("type=subcircuit", "type=primitive")
        (scratch / symbol.name).write_text(primitive)
        bench = scratch / source.name
        bench.write_text(text[:found.start(2)] + cell + text[found.end(2):])
        try:
            body = xschem.testbench(bench, [scratch])
        except xschem.XschemError as error:
            raise RonError(str(error)) from None

    lines = [
        f"** ron_{cell}: switch on-resistance at |Vgs| {VGS} V and |Vds| {VDS * 1000:g} mV",
        f"** Generated by {xschem.version()} from {source.relative_to(ROOT)} through irilay.measure.ron.deck(); "
        f"refresh with python3 -m irilay.measure.ron --decks {cell}",
    ]
    return "\n".join(lines + body.rstrip("\n").splitlines()) + "\n"


def write_decks(cells, folder=BENCH_DIR):
    paths = []
    for cell in cells:
        kind, _ = parse_cell(cell)
        path = Path(folder) / f"ron_{cell}.sp"
        path.write_text(deck(cell, kind))
        paths.append(path)
    return paths


# UNIT RUN

def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    return "ngspice"


def run_unit(corner, folder):
    if shutil.which("ngspice") is None:
        raise RonError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RonError("PDK_ROOT is not set")
    library = Path(pdk_root) / KIT_LIB
    if not library.is_file():
        raise RonError(f"kit library {library} is missing")
    section, temp = CORNERS[corner]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "corner.spice").write_text(f'.lib "{library}" {section}\n.temp {temp}\n')
    shutil.copy(UNIT_DECK, folder / UNIT_DECK.name)

    # HOME points at the run folder so that no user .spiceinit is read
    env = dict(os.environ, HOME=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", UNIT_DECK.name],
        cwd=folder, env=env, capture_output=True, text=True, timeout=600,
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = UNIT_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or set(figures) != set(DEVICES):
        raise RonError(f"ngspice failed at {corner}, see {folder / 'run.log'}")
    return figures


def table_text(figures, command, version, date):
    lines = [
        "# Ron times W, kOhm um, of one 10 um x 0.5 um device at |Vgs| 3.1 V and |Vds| 50 mV.",
        f"# Written by `{command}` with {version} and the kit's combined library on {date}.",
    ]
    for kind, device in DEVICES.items():
        lines += ["", f"[{device}]"]
        lines += [f"{corner} = {figures[corner][kind]:.4f}" for corner in CORNERS]
    return "\n".join(lines) + "\n"


def unit_table(write, run_dir):
    run_dir = Path(run_dir) if run_dir else Path(tempfile.mkdtemp(prefix="ron_unit_"))
    figures = {corner: run_unit(corner, run_dir / corner) for corner in CORNERS}

    for kind in DEVICES:
        for corner in CORNERS:
            print(f"ronw_{kind}_{corner}_kohm_um = {figures[corner][kind]:.4f}")
    print(f"run folders: {run_dir}")

    if write:
        command = "python3 -m irilay.measure.ron --unit --write"
        date = datetime.date.today().isoformat()
        HAND_TABLE.write_text(table_text(figures, command, ngspice_version(), date))
        print(f"wrote {HAND_TABLE}")


# POST SCRIPT

def post(cell, kind, width_um, table_path):
    if kind is None or width_um is None:
        name_kind, name_width = parse_cell(cell)
        kind = name_kind if kind is None else kind
        width_um = name_width if width_um is None else width_um
    if width_um <= 0:
        raise RonError(f"width {width_um} um is not positive")

    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise RonError("SIGNOFF_CORNER is not set")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise RonError("SIGNOFF_DIR is not set")

    measured = read_ron_ohm(Path(run_dir) / "run.log")
    hand = hand_ron_ohm(load_hand_table(table_path), kind, corner, width_um)
    print(f"ron_hand_ohm = {hand:.6g}")
    print(f"ron_error_pct = {error_pct(measured, hand):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.measure.ron")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--cell", help="post script: compare the run's ron_ohm with the hand figure")
    mode.add_argument("--unit", action="store_true", help="measure Ron times W of the unit devices")
    mode.add_argument("--decks", nargs="+", metavar="CELL", help="write ron_<cell>.sp for each cell")
    parser.add_argument("--kind", choices=sorted(DEVICES), help="n or p (default: from the cell name)")
    parser.add_argument("--width-um", type=float, help="total width (default: from the cell name)")
    parser.add_argument("--table", default=HAND_TABLE, help="hand table (default: %(default)s)")
    parser.add_argument("--write", action="store_true", help="with --unit, rewrite the hand table")
    parser.add_argument("--run-dir", help="with --unit, folder for the run folders (default: a new temp folder)")
    args = parser.parse_args(argv)

    try:
        if args.cell:
            post(args.cell, args.kind, args.width_um, args.table)
        elif args.unit:
            unit_table(args.write, args.run_dir)
        else:
            for path in write_decks(args.decks):
                print(f"wrote {path}")
    except RonError as error:
        print(f"ron: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
