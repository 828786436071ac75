import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import candidates

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
TABLE = ROOT / "irilay" / "sizing" / "data" / "candidates.json"
RUNS = ROOT / "build" / "sizing" / "candidates"
OUT = ROOT / "build" / "sizing"
COMMAND = "python3 -m irilay.sizing.choice"

CORNERS = ("tt", "ss_cold", "ff_hot")
REFERENCE = "cmp_adc"
STUDIED = ("cmp_cgb", "cmp_edge")
BENCHES = candidates.RECTIFIER_BENCHES + ("cmp_ac", "cmp_dc")
# Rows that the study cannot judge at schematic level, with the reason
NOT_JUDGED = {"area": "needs the layout", "pce_numpy": "the same figure as pce, counted again"}
# The control-current row is judged counted in full, the vctl pin with both comparators' branches
FULL_COUNT = {"ac.control_ua": "ac.full_ua"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ChoiceError(Exception):
    pass


# ROWS

def locked_limit(name, bound="max", path=LIMITS):
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
        return next(spec[bound] for spec in specs if spec["name"] == name)
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError):
        raise ChoiceError(f"{path} has no {bound} of the row {name}") from None


def rows(path=LIMITS):
    """(name, figure, min, max) of every row the study judges, from the locked limits, and the turn-off."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ChoiceError(f"{path}: cannot read the rows ({error})") from None
    found = []
    for spec in specs:
        if spec["name"] in NOT_JUDGED:
            continue
        figure = FULL_COUNT.get(spec["figure"], spec["figure"])
        found.append((spec["name"], figure, spec.get("min"), spec.get("max")))
    # the comparator's own settled turn-off, which must land before the rail crosses vout
    found.append(("turn_off_early", "cmp_ac.t_off_max_ns", None, 0.0))
    return found


# RUN FIGURES

def read_figures(folder):
    """{run: {bench.figure: value}} from every run's log and post log under a signoff sim folder; a run is
    named by its corner and any parameters (tt_polarity_1)."""
    folder = Path(folder) / "spec"
    if not folder.is_dir():
        raise ChoiceError(f"{folder} is missing")
    found = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            for log in ("run.log", "post.log"):
                path = run / log
                if not path.is_file():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line)
                    if match:
                        found.setdefault(run.name, {})[f"{bench.name}.{match.group(1)}"] = float(match.group(2))
    return found


def at_corner(figures, corner):
    """{bench.figure: [values]} over the runs at one corner (both polarities, say)."""
    merged = {}
    for run, table in sorted(figures.items()):
        if run == corner or run.startswith(corner + "_"):
            for key, value in table.items():
                merged.setdefault(key, []).append(value)
    return merged


# JUDGEMENT

def judge(record, limits):
    """(missed rows with their worst value, worst full current) of one candidate's record."""
    missed = []
    for name, figure, low, high in limits:
        for corner in CORNERS:
            values = record.get(corner, {}).get(figure)
            if not values:
                missed.append((name, corner, None))
                continue
            if any(not math.isfinite(value) for value in values):
                missed.append((name, corner, math.nan))
                continue
            if low is not None and min(values) < low:
                missed.append((name, corner, min(values)))
            elif high is not None and max(values) > high:
                missed.append((name, corner, max(values)))
    currents = [value for corner in CORNERS for value in record.get(corner, {}).get("ac.full_ua", [])]
    return missed, max(currents) if currents else math.inf


def choose(table, limits):
    """The candidate that meets every row with the lowest full current; with none, the one that misses
    the fewest rows, then the lowest current. The reference design is never chosen."""
    verdicts = {}
    for name, record in table["candidates"].items():
        verdicts[name] = judge(record["corners"], limits)
    studied = [name for name in verdicts if name != REFERENCE]
    if not studied:
        raise ChoiceError("the table holds no candidate besides the reference design")
    chosen = min(studied, key=lambda name: (len({row for row, _, _ in verdicts[name][0]}), verdicts[name][1], name))
    return chosen, verdicts


# BRANCH BOUND

# B is the chosen comparator's worst schematic branch on its own bench with a quarter more for the drawn
# cell, rounded up to half a microampere; the drawn cell is held to it by a row of its own.
BRANCH_ALLOWANCE = 1.25
BRANCH_STEP_UA = 0.5


def branch_bound(record):
    """(B, D, {corner: (bench, block, shortfall)}): the bound on one comparator's rail and vout branches on its
    own bench, and the largest amount by which that bench reads below the same branches inside the block."""
    rows = {}
    for corner in CORNERS:
        figures = record.get(corner, {})
        try:
            bench = max(figures["cmp_ac.branch_ua"])
            block = max(figures["ac.branch_a_ua"] + figures["ac.branch_b_ua"])
        except (KeyError, ValueError):
            raise ChoiceError(f"no branch figures of the bench and of the block at {corner}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (bench, block)):
            raise ChoiceError(f"a branch figure at {corner} is not a non-negative number")
        rows[corner] = (bench, block, block - bench)
    worst = max(bench for bench, _, _ in rows.values())
    bound = math.ceil(worst * BRANCH_ALLOWANCE / BRANCH_STEP_UA) * BRANCH_STEP_UA
    shortfall = max(0.0, max(short for _, _, short in rows.values()))
    return bound, shortfall, rows


# B AFTER EXTRACTION: once the chosen comparator is drawn, B is its extracted cell's worst branch on its own bench,
# rounded up to half a microampere; the quarter added for the drawing is dropped, because the drawing is now
# measured. D stays the schematic study's, because the extracted block is flat and has no comparator pins at
# which its branches could be split. Figures: edge_ac.branch_ua of the extracted cmp_edge, from signoff run
# signoff/rectifier.toml --only drc,lvs,pex,spec -j 4 on 2026-12-24 (tree of 62b028c with the drawn cell, uncommitted).
DRAWN = "cmp_edge"
DRAWN_BRANCH_UA = {"tt": 4.9016, "ss_cold": 4.1702, "ff_hot": 5.8875}


def drawn_bound(branches=None):
    """B from the drawn cell's branches on its own bench at every corner: the worst, rounded up to half a uA."""
    branches = DRAWN_BRANCH_UA if branches is None else branches
    missing = [corner for corner in CORNERS if corner not in branches]
    if missing:
        raise ChoiceError(f"no drawn branch figure at {', '.join(missing)}")
    values = [branches[corner] for corner in CORNERS]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               and value >= 0 for value in values):
        raise ChoiceError("a drawn branch figure is not a non-negative number")
    return math.ceil(max(values) / BRANCH_STEP_UA) * BRANCH_STEP_UA


def tightened(limit, bound, shortfall):
    """The vctl pin's limit while rectifying, so that it and two comparators' branches hold `limit` together."""
    value = limit - 2 * bound - 2 * shortfall
    if value <= 0:
        raise ChoiceError(f"{limit} uA less 2 x {bound} and 2 x {shortfall:.2f} leaves nothing for the vctl pin")
    return value


# TABLE

SHOWN = (("settled storage, 80 cycles (V)", "settle.settled_v", "{:.3f}"), ("start of ac and burst (V)", "start_v", "{:.2f}"),
         ("PCE (%)", "ac.pce_pct", "{:.1f}"), ("Vout/Vpeak", "ac.vout_ratio", "{:.3f}"),
         ("reverse charge, ac (%)", "ac.reverse_pct", "{:.2f}"), ("reverse charge, burst (%)", "burst.reverse_pct", "{:.2f}"),
         ("drift, ac (%)", "ac.drift_pct", "{:+.2f}"), ("drift, burst (%)", "burst.drift_pct", "{:+.2f}"),
         ("RF onset drop (mV)", "ac.onset_drop_mv", "{:.1f}"), ("DC efficiency, worse polarity (%)", "dc.efficiency_pct", "{:.2f}"),
         ("control current at DC, in full (uA)", "dc.control_ua", "{:.1f}"),
         ("control current rectifying, vctl pin (uA)", "ac.control_ua", "{:.1f}"),
         ("control current rectifying, in full (uA)", "ac.full_ua", "{:.1f}"),
         ("data-phase leakage (uA)", "data.leakage_ua", "{:.3g}"), ("resume drop, worse polarity (mV)", "resume.drop_mv", "{:.1f}"),
         ("DC start (us)", "dcstart.t_3v_us", "{:.2f}"), ("cold start (us)", "start.t_3v_us", "{:.2f}"),
         ("turn-on delay, own bench (ns)", "cmp_ac.t_on_ns", "{:.2f}"),
         ("latest settled turn-off, own bench (ns)", "cmp_ac.t_off_max_ns", "{:+.2f}"),
         ("static offset (mV)", "cmp_dc.offset_mv", "{:+.1f}"), ("static branches at DC (uA)", "cmp_dc.static_ua", "{:.2f}"),
         ("one comparator rectifying, in full (uA)", "cmp_ac.full_ua", "{:.1f}"),
         ("charge from vdrv a cycle (pC)", "cmp_ac.vdrv_pc", "{:.2f}"),
         ("charge into the switch gate a cycle (pC)", "cmp_ac.gate_pc", "{:.2f}"))
WORSE_LOW = {"ac.pce_pct", "ac.vout_ratio", "dc.efficiency_pct"}


def cell(record, figure, form):
    values = record.get(figure)
    if not values:
        return "-"
    return form.format(min(values) if figure in WORSE_LOW else max(values, key=abs))


def markdown(table, chosen, verdicts):
    names = list(table["candidates"])
    lines = [f"| Figure (tt / ss_cold / ff_hot) | {' | '.join(names)} |", "|---|" + "---|" * len(names)]
    for label, figure, form in SHOWN:
        row = [" / ".join(cell(table["candidates"][name]["corners"].get(corner, {}), figure, form) for corner in CORNERS)
               for name in names]
        lines.append(f"| {label} | {' | '.join(row)} |")
    lines.append("")
    for name in names:
        missed, current = verdicts[name]
        rows_missed = sorted({row for row, _, _ in missed})
        state = "meets every row" if not missed else f"misses {', '.join(rows_missed)}"
        tag = " (chosen)" if name == chosen else " (reference design)" if name == REFERENCE else ""
        lines.append(f"- `{name}`{tag}: {state}; worst full control current {current:.1f} uA.")
    return "\n".join(lines) + "\n"


def load(path=TABLE):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError:
        raise ChoiceError(f"{path} is missing; run {COMMAND} --write") from None
    except ValueError:
        raise ChoiceError(f"{path} is not JSON") from None
    try:
        for name, record in table["candidates"].items():
            for corner in CORNERS:
                for figure, values in record["corners"][corner].items():
                    if not isinstance(values, list) or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                                for v in values):
                        raise TypeError(f"{name} {corner} {figure}")
    except (KeyError, TypeError, AttributeError) as error:
        raise ChoiceError(f"{path} is not a table of candidates' figures ({error})") from None
    return table


# RECORDING

def simulate(config, benches, folder, jobs):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--schematic", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(result.stdout + result.stderr)
    # signoff sim exits non-zero when a row is missed; a run that gave no figure shows as a missing value
    figures = read_figures(folder)
    if not figures:
        raise ChoiceError(f"{' '.join(command)} gave no figures; see {folder / 'sim.out'}")
    return {corner: at_corner(figures, corner) for corner in CORNERS}


def start_from(settled):
    """The ac and burst start: the lowest corner's settled storage, rounded down to 10 mV."""
    try:
        lowest = min(value for corner in CORNERS for value in settled[corner]["settle.settled_v"])
    except (KeyError, ValueError):
        raise ChoiceError("the settling run gave no settled storage at every corner") from None
    if not 2.5 <= lowest <= 3.8:
        raise ChoiceError(f"a settled storage of {lowest} V is not a storage level")
    return math.floor(round(lowest * 100, 6)) / 100


def run_candidate(name, jobs):
    """The candidate's settling run at the committed start, then every bench from its own settled level."""
    folder = RUNS / name
    config, _ = candidates.study(name, folder)
    settled = simulate(config, ["settle"], folder / "settle", jobs)
    start = start_from(settled)
    config, _ = candidates.study(name, folder, start=start)
    benches = [bench for bench in BENCHES if f'name = "{bench}"' in config.read_text()]
    corners = simulate(config, benches, folder / "runs", jobs)
    for corner in CORNERS:
        corners[corner]["settle.settled_v"] = settled[corner].get("settle.settled_v", [])
        corners[corner]["start_v"] = [start]
    return corners


def write(names, jobs, path=TABLE):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = bool(subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip())
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    # candidates not named keep their recorded runs, each with the date and tree that made it
    path = Path(path)
    table = load(path) if path.is_file() else {"candidates": {}}
    table["generated"] = (f"by `{COMMAND} --write NAME ...` from signoff sim --schematic of each candidate in the "
                          "rectifier; do not edit, run it again")
    made = {"date": datetime.date.today().isoformat(), "tree": f"{commit}{' with uncommitted changes' if dirty else ''}",
            "ngspice": next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line), "unknown")}
    for name in names:
        table["candidates"][name] = dict(made, corners=run_candidate(name, jobs))
    scratch = Path(path).with_suffix(".json.part")
    scratch.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    scratch.replace(path)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The comparator chosen from the candidates' recorded "
                                                               "runs in the rectifier at schematic level.")
    parser.add_argument("--write", nargs="*", metavar="NAME",
                        help=f"run these candidates (default all, with the reference) and write {TABLE.relative_to(ROOT)}")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        if args.write is not None:
            write(args.write or [REFERENCE, *STUDIED], args.jobs, args.table)
        table = load(args.table)
        limits = rows()
        chosen, verdicts = choose(table, limits)
        text = markdown(table, chosen, verdicts)
        bound, shortfall, branch_rows = branch_bound(table["candidates"][chosen]["corners"])
        limit = tightened(locked_limit("control_current_rf"), bound, shortfall)
        text += (f"\nBranches of `{chosen}` (uA, rail and vout pins of one comparator), own bench against the larger "
                 f"of the two in the block:\n\n| Corner | bench | block | block less bench |\n|---|---|---|---|\n")
        text += "".join(f"| {corner} | {bench:.2f} | {block:.2f} | {short:+.2f} |\n"
                        for corner, (bench, block, short) in branch_rows.items())
        text += (f"\nB = {bound:g} uA, D = {shortfall:.2f} uA, so the vctl pin is held to "
                 f"{limit:.1f} uA while rectifying.\n")
        drawn = drawn_bound() if chosen == DRAWN else None
        drawn_limit = tightened(locked_limit("control_current_rf"), drawn, shortfall) if drawn is not None else None
        if drawn is not None:
            text += (f"\nDrawn: `{DRAWN}` extracted reads " + " / ".join(f"{DRAWN_BRANCH_UA[corner]:.2f}"
                                                                       for corner in CORNERS)
                     + f" uA at {' / '.join(CORNERS)} on its own bench, so B = {drawn:g} uA and the vctl pin is held "
                       f"to {drawn_limit:.1f} uA while rectifying.\n")
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "choice.md").write_text(text)
        (OUT / "choice.json").write_text(json.dumps({"chosen": chosen, "misses": verdicts[chosen][0], "branch_bound_ua": bound,
                                                     "shortfall_ua": shortfall, "vctl_limit_ua": limit,
                                                     "drawn_bound_ua": drawn, "drawn_vctl_limit_ua": drawn_limit},
                                                    indent=1) + "\n")
        print(text)
        missed = sorted({row for row, _, _ in verdicts[chosen][0]})
        print(f"chosen: {chosen}" + (f", missing {', '.join(missed)}" if missed else ", every row met"))
    except (ChoiceError, candidates.CandidateError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
