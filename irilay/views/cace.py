import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import kit, xschem
from ..measure import ron

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
LOG_LINES = 30


class CaceError(Exception):
    pass


# CORNERS

def corner_text(corner, library):
    lines = [
        f"* {corner['name']} of the locked corners, written by python3 -m irilay.views.cace corners",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    rc = [f"{part} {corner[part]}" for part in ("res", "cap") if corner.get(part, "typical") != "typical"]
    if rc:
        # The kit's process sections carry typical resistors and capacitors only.
        lines.append(f"* {' and '.join(rc)} are not applied here")
    return "\n".join(lines) + "\n"


def write_corners(folder, limits=LIMITS):
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaceError(f"cannot read the corners of {limits}: {error}") from None
    if not corners:
        raise CaceError(f"{limits} has no [[corner]]")
    library = kit.load().spice_library
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (folder / f"{corner['name']}.spice").write_text(corner_text(corner, library))
    return [corner["name"] for corner in corners]


# REPORT

def cace_version(command):
    try:
        result = subprocess.run([*command.split(), "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CaceError(f"{command} --version did not run: {error}") from None
    found = re.search(r"\d+\.\d+\S*", result.stdout + result.stderr)
    if result.returncode or not found:
        raise CaceError(f"{command} --version gave no version")
    return found.group(0)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "a tree outside git"
    if head.returncode:
        return "a tree outside git"
    return f"commit {head.stdout.strip()}" + (" with local changes" if dirty.stdout.strip() else "")


def the_run(runs):
    found = sorted(Path(runs).glob("RUN_*"))
    if len(found) != 1:
        raise CaceError(f"{runs} holds {len(found)} CACE runs, not one")
    return found[0]


def figures(run, parameter):
    """The rows of CACE's simulation summary, every figure a finite number."""
    path = run / "parameters" / parameter / "simulation_summary.csv"
    if not path.is_file():
        raise CaceError(f"CACE wrote no result for {parameter} ({path} is missing)")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CaceError(f"{path} holds no run")
    for row in rows:
        for name in ("ron_ohm", "ron_hand_ohm", "ron_error_pct"):
            try:
                value = float(row.get(name) or "nan")
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CaceError(f"{path}: {row.get('run')} has no number for {name}")
    return rows


def summary_table(run):
    path = run / "summary.md"
    if not path.is_file():
        raise CaceError(f"CACE wrote no summary ({path} is missing)")
    return [line for line in path.read_text().splitlines() if line.startswith("|")]


def report_text(datasheet, parameter, cell, version, status, run, rows, summary, source):
    lines = [
        f"# CACE run of {cell}",
        "",
        f"CACE {version} ran parameter `{parameter}` of `{datasheet}` on the {source} netlist of `{cell}`, "
        f"with {ron.ngspice_version()} and {xschem.version()}, and exited with status {status}. "
        f"The figures below are from run `{run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}`, "
        f"made from {commit()}.",
        "",
        "| Corner | Ron (Ohm) | Hand figure (Ohm) | Error (%) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {row.get('corner', '')} | {row['ron_ohm']} | {row['ron_hand_ohm']} | {row['ron_error_pct']} |"
              for row in rows]
    lines += ["", "CACE's own summary of the run:", "", *summary]
    return "\n".join(lines) + "\n"


def report(args):
    cell = re.search(r"(?m)^name:\s*(\S+)", Path(args.datasheet).read_text()).group(1)
    version = cace_version(args.cace)
    try:
        run = the_run(args.runs)
        text = report_text(args.datasheet, args.parameter, cell, version, args.status, run,
                           figures(run, args.parameter), summary_table(run), args.source)
    except CaceError as error:
        text = (f"# CACE run of {cell}\n\nCACE {version} was started on parameter `{args.parameter}` of "
                f"`{args.datasheet}`, exited with status {args.status} and left no figures: {error}.\n")
        Path(args.out).write_text(text)
        print(text, end="")
        raise
    Path(args.out).write_text(text)
    print(text, end="")
    if args.status:
        raise CaceError(f"CACE exited with status {args.status}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.views.cace")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="one .spice file for each locked corner")
    corners.add_argument("out", help="folder for the corner files")
    corners.add_argument("--limits", default=LIMITS, help="locked limits (default: %(default)s)")
    summary = commands.add_parser("report", help="the report of one CACE run")
    summary.add_argument("--datasheet", required=True)
    summary.add_argument("--parameter", required=True)
    summary.add_argument("--runs", required=True, help="CACE's runs folder, holding this run alone")
    summary.add_argument("--status", type=int, required=True, help="CACE's exit status")
    summary.add_argument("--source", default="schematic", help="the netlist source CACE was given")
    summary.add_argument("--cace", default="cace", help="the cace command")
    summary.add_argument("--log", help="CACE's log, whose end is printed on a failure")
    summary.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "corners":
            for name in write_corners(args.out, args.limits):
                print(f"wrote {Path(args.out) / name}.spice")
        else:
            report(args)
    except (CaceError, kit.KitError, ron.RonError, xschem.XschemError, OSError) as error:
        if args.command == "report" and args.log and Path(args.log).is_file():
            print("\n".join(Path(args.log).read_text(errors="replace").splitlines()[-LOG_LINES:]), file=sys.stderr)
        print(f"cace: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
