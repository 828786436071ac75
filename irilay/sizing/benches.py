import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from ..measure import rectifier as measure
from ..measure import ron
from . import schematic

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "sizing" / "runs"
COMPARISON = ROOT / "build" / "sizing" / "comparison.json"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}  # name: (kit section, temp C)
BENCHES = ("ac", "dc")
POLARITIES = (1, -1)
MAX_PARALLEL = 2

# OPERATING POINT
FREQUENCY = 13.56e6
PERIOD = 1 / FREQUENCY
V_PEAK = 3.8
V_DC = 3.3
I_LOAD = 1e-3

# BENCH LENGTHS in RF cycles
AC_SETTLE = 20
AC_MEASURE = 20
DC_SETTLE = 2
DC_MEASURE = 2
# At 200 ps the ac bench's storage current and storage voltage disagree by 0.2 points of PCE under gear
# integration; at 100 ps both PCE measures land within 0.03 points of a 20 ps trapezoidal run.
MAX_STEP = {"ac": 100e-12, "dc": 200e-12}

# PACKAGE AND STORAGE
STORAGE_F = 10e-9
PACKAGE_H = 1e-9
PACKAGE_OHM = 0.1

# The block's port is named gnd, which ngspice otherwise joins to node 0 and so shorts the package.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset no_auto_gnd\n"
MIN_GROUND_MV = 0.01      # the package ground must carry the block's current

SAVED = ("v(ra) v(rb) v(vout) v(node_gnd) v(vctl) v(sp) v(x1.gpa) v(x1.gpb) "
         "i(vsrc) i(vma) i(vmb) i(vmc) i(vml)")
SAVED_AC = SAVED + " i(vms)"
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
TRAN_TIME_LINE = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)")
TRAN_POINTS_LINE = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)")
NGSPICE_ERRORS = ("Timestep too small", "simulation(s) aborted", "Error:", "error:")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    comparator: str
    polarity: int = 1
    wp_um: float = schematic.WP_UM
    wn_um: float = schematic.WN_UM
    delay_ns: float = 0.0
    vic: float | None = None
    step_ps: float | None = None

    def name(self):
        parts = [self.bench, self.corner, self.comparator]
        if self.bench == "dc":
            parts.append("pos" if self.polarity > 0 else "neg")
        parts += [f"wp{self.wp_um:g}", f"wn{self.wn_um:g}"]
        if self.delay_ns:
            parts.append(f"d{self.delay_ns:g}ns")
        if self.step_ps:
            parts.append(f"s{self.step_ps:g}ps")
        return "_".join(parts).replace(".", "p")

    def check(self):
        if self.bench not in BENCHES:
            raise BenchError(f"unknown bench {self.bench!r} (expected one of {', '.join(BENCHES)})")
        if self.corner not in CORNERS:
            raise BenchError(f"unknown corner {self.corner!r} (expected one of {', '.join(CORNERS)})")
        if self.comparator not in schematic.COMPARATORS:
            raise BenchError(f"unknown comparator {self.comparator!r} "
                             f"(expected one of {', '.join(schematic.COMPARATORS)})")
        if self.polarity not in POLARITIES:
            raise BenchError(f"polarity {self.polarity!r} is not 1 or -1")
        if self.step_ps is not None and not self.step_ps > 0:
            raise BenchError(f"maximum step {self.step_ps!r} ps is not positive")

    def max_step(self):
        return self.step_ps * 1e-12 if self.step_ps else MAX_STEP[self.bench]


# PREDICTED OUTPUT for the initial condition

def path_ohm(corner, wp_um, wn_um):
    """One PMOS and one NMOS fully on, from the unit devices' Ron W at |Vgs| 3.1 V."""
    table = ron.load_hand_table()
    return table["p"][corner] * 1000 / wp_um + table["n"][corner] * 1000 / wn_um


def mean_current(v_peak, v_out, resistance):
    """Mean rectified current of ideal switches through `resistance`, both half cycles."""
    if v_out >= v_peak:
        return 0.0
    theta = math.asin(max(v_out, 0.0) / v_peak)
    return (2 * v_peak * math.cos(theta) - v_out * (math.pi - 2 * theta)) / (math.pi * resistance)


def predicted_vout(v_peak, resistance, load):
    """Vout where ideal switches through `resistance` deliver the load, by bisection."""
    if mean_current(v_peak, 0.0, resistance) <= load:
        raise BenchError(f"{resistance:.3g} Ohm cannot deliver {load * 1e3:g} mA from {v_peak:g} V")
    low, high = 0.0, v_peak
    for _ in range(60):
        middle = (low + high) / 2
        if mean_current(v_peak, middle, resistance) > load:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def initial_vout(run):
    resistance = path_ohm(run.corner, run.wp_um, run.wn_um)
    if run.bench == "dc":
        return V_DC - I_LOAD * resistance
    return predicted_vout(V_PEAK, resistance, I_LOAD)


# DECKS

def seconds(value):
    return repr(float(value))


def bench_text(run, vic):
    ac = run.bench == "ac"
    if ac:
        title = (f"ac: rectifier at {FREQUENCY / 1e6:g} MHz and {V_PEAK:g} V peak, {I_LOAD * 1e3:g} mA, "
                 f"{STORAGE_F * 1e9:g} nF through the package")
        source = f"VSRC sa sb SIN(0 {V_PEAK:g} {FREQUENCY:g})"
        settle, length = AC_SETTLE, AC_MEASURE
    else:
        title = f"dc: rectifier from {V_DC:g} V, polarity {run.polarity:+d}, {I_LOAD * 1e3:g} mA"
        source = f"VSRC sa sb {run.polarity * V_DC:g}"
        settle, length = DC_SETTLE, DC_MEASURE
    start, stop = settle * PERIOD, (settle + length) * PERIOD

    lines = [
        title,
        ".include corner.spice",
        ".include rectifier.spice",
        "* the package's GHz mode rings step to step under trapezoidal integration",
        ".option method=gear",
        "",
        "* SOURCE, floating across the rails",
        source,
        "VMA sa ra 0",
        "VMB sb rb 0",
        "",
        "* BLOCK",
        "X1 ra rb vout node_gnd vctl dis rectifier",
        "VDIS dis node_gnd 0",
        "",
        "* PACKAGE to the storage",
        f"RPV vout pv {PACKAGE_OHM:g}",
        f"LPV pv sp {PACKAGE_H:g}",
        "VMC sp pcs 0",
        f"LPC pcs pc {PACKAGE_H:g}",
        f"RPC pc vctl {PACKAGE_OHM:g}",
        f"RPG node_gnd pg {PACKAGE_OHM:g}",
        f"LPG pg 0 {PACKAGE_H:g}",
        "",
        "* STORAGE AND LOAD" if ac else "* LOAD",
    ]
    nodes = ["sp", "ld", "vout", "pv", "vctl", "pc", "pcs"]
    if ac:
        lines += ["VMS sp cs 0", f"CS cs 0 {STORAGE_F:g}"]
        nodes.append("cs")
    lines += ["VML sp ld 0", f"IL ld 0 {I_LOAD:g}"]
    lines.append(".ic " + " ".join(f"v({node})={vic:.6f}" for node in nodes))

    between = f"from={seconds(start)} to={seconds(stop)}"
    saved = SAVED_AC if ac else SAVED
    lines += [
        "",
        ".control",
        f"save {saved}",
        f"tran {run.max_step():g} {seconds(stop)} 0 {run.max_step():g}",
        "rusage trantime tranpoints",
        f"write run.raw {saved}",
        "let supplied = -(v(ra) - v(rb)) * i(vsrc)",
        "let loaded = v(sp) * i(vml)",
        "let ground = abs(v(node_gnd))",
        f"meas tran control_mean avg i(vmc) {between}",
        f"meas tran ground_peak max ground {between}",
        "let control_ua = 1e6 * control_mean",
        "let ground_mv = 1e3 * ground_peak",
    ]
    if ac:
        lines += [
            "* avg integrates by trapezoids, where integ would lay Simpson's rule across the switching edges",
            f"meas tran p_in avg supplied {between}",
            f"meas tran p_load avg loaded {between}",
            f"meas tran v_start find v(sp) at={seconds(start)}",
            "* the run ends on the window's end, which meas find cannot reach",
            "let v_end = v(sp)[length(v(sp)) - 1]",
            f"let p_stored = 0.5 * {STORAGE_F:g} * (v_end * v_end - v_start * v_start) / {seconds(stop - start)}",
            "let pce_pct = 100 * (p_load + p_stored) / p_in",
            "print pce_pct control_ua ground_mv",
        ]
    else:
        lines += [
            f"meas tran p_in avg supplied {between}",
            f"meas tran p_load avg loaded {between}",
            f"meas tran vout_mean avg v(sp) {between}",
            "let efficiency_pct = 100 * p_load / p_in",
            "let vout_v = vout_mean",
            "print efficiency_pct control_ua vout_v ground_mv",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk_root) / KIT_LIB
    if not library.is_file():
        raise BenchError(f"kit library {library} is missing")
    return library


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def block_text(run):
    """The rectifier netlist with its comparator and bias subckts in front."""
    chosen = schematic.COMPARATORS[run.comparator]
    files = [schematic.SPICE_DIR / chosen.file]
    if chosen.bias:
        files.append(schematic.SPICE_DIR / schematic.BIAS_FILE)
    parts = []
    for path in files:
        if not path.is_file():
            raise BenchError(f"{shown(path)} is not there yet, so the {run.comparator} runs cannot be made")
        parts.append(path.read_text())
    try:
        parts.append(schematic.netlist(run.comparator, run.wp_um, run.wn_um, run.delay_ns))
    except schematic.SchematicError as error:
        raise BenchError(str(error)) from None
    return "\n".join(parts)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def check_printed(printed, bench, log):
    wanted = ("pce_pct",) if bench == "ac" else ("efficiency_pct", "vout_v")
    missing = [name for name in wanted + ("control_ua", "ground_mv") if name not in printed]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}, see {log}")
    if printed["ground_mv"] < MIN_GROUND_MV:
        raise BenchError(f"the block's gnd moves by {printed['ground_mv']:.3g} mV only, so it bypasses the "
                         f"package; is no_auto_gnd set? see {log}")


def run_bench(run, runs=RUNS):
    run.check()
    vic = run.vic if run.vic is not None else initial_vout(run)
    block = block_text(run)
    library = kit_library()
    section, temp = CORNERS[run.corner]

    folder = Path(runs) / run.name()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(f'.lib "{library}" {section}\n.temp {temp}\n')
    (folder / "rectifier.spice").write_text(block)
    deck = f"{run.bench}.sp"
    (folder / deck).write_text(bench_text(run, vic))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")

    # HOME points at the run folder so that no user .spiceinit is read
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                            capture_output=True, text=True)
    wall = time.monotonic() - began
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    where = shown(folder)
    failed = [marker for marker in NGSPICE_ERRORS if marker in log]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed ({', '.join(failed) or f'exit {result.returncode}'}), see {where}/run.log")

    printed = parse_figures(result.stdout)
    check_printed(printed, run.bench, f"{where}/run.log")

    figures = {}
    if run.bench == "ac":
        start = AC_SETTLE * PERIOD
        try:
            numpy = measure.measure(folder / "run.raw", PERIOD, start, AC_MEASURE)
        except measure.RectifierError as error:
            raise BenchError(f"{where}: {error}") from None
        figures["pce_pct"] = printed["pce_pct"]
        figures["pce_numpy_pct"] = numpy["pce_pct"]
        figures["pce_difference_pct"] = printed["pce_pct"] - numpy["pce_pct"]
        for name in ("vout_ratio", "reverse_pct", "drift_pct", "forward_pc", "reverse_pc", "input_mw",
                     "output_mw", "vout_v"):
            figures[name] = numpy[name]
    else:
        figures["efficiency_pct"] = printed["efficiency_pct"]
        figures["vout_v"] = printed["vout_v"]
    figures["control_ua"] = printed["control_ua"]
    figures["vout_ic_v"] = vic

    # run time
    simulated_us = (AC_SETTLE + AC_MEASURE if run.bench == "ac" else DC_SETTLE + DC_MEASURE) * PERIOD * 1e6
    figures["wall_s"] = wall
    for name, pattern in (("transient_s", TRAN_TIME_LINE), ("timepoints", TRAN_POINTS_LINE)):
        found = [float(match.group(1)) for match in map(pattern.match, log.splitlines()) if match]
        if found:
            figures[name] = found[-1]
    figures["simulated_us_per_s"] = simulated_us / wall
    if "transient_s" in figures:
        figures["simulated_us_per_transient_s"] = simulated_us / figures["transient_s"]
    return folder, figures


# MATRIX

def matrix(wp_um, wn_um, comparators=tuple(schematic.COMPARATORS)):
    runs = []
    for comparator in comparators:
        for corner in CORNERS:
            runs.append(Run("ac", corner, comparator, wp_um=wp_um, wn_um=wn_um))
            for polarity in POLARITIES:
                runs.append(Run("dc", corner, comparator, polarity, wp_um=wp_um, wn_um=wn_um))
    return runs


def attempt(run):
    entry = {key: value for key, value in asdict(run).items() if value is not None}
    try:
        folder, figures = run_bench(run)
    except BenchError as error:
        entry["error"] = str(error)
        return entry
    entry["folder"] = str(shown(folder))
    entry["figures"] = figures
    return entry


def run_all(runs, out=COMPARISON, parallel=MAX_PARALLEL):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        entries = list(pool.map(attempt, runs))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"runs": entries}, indent=2) + "\n")
    return entries


# COMMAND LINE

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.sizing.benches",
                                     description="Run the rectifier's schematic-level ac and dc benches.")
    parser.add_argument("bench", nargs="?", choices=BENCHES)
    parser.add_argument("--all", action="store_true", help="run the comparison matrix into " 
                        f"{COMPARISON.relative_to(ROOT)}")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--cmp", choices=sorted(schematic.COMPARATORS),
                        help="comparator (default: ideal, or with --all every one)")
    parser.add_argument("--polarity", type=int, default=1, choices=POLARITIES, help="dc bench only")
    parser.add_argument("--wp", type=float, default=schematic.WP_UM, help="PMOS width, um")
    parser.add_argument("--wn", type=float, default=schematic.WN_UM, help="NMOS width, um")
    parser.add_argument("--delay-ns", type=float, default=0.0, help="delay of the ideal comparator, ns")
    parser.add_argument("--vic", type=float, help="initial vout and vctl, V (default: predicted)")
    parser.add_argument("--step-ps", type=float, help="maximum time step, ps (default: the bench's)")
    args = parser.parse_args(argv)
    if args.all == (args.bench is not None):
        parser.error("give one bench, or --all")

    if args.all:
        chosen = (args.cmp,) if args.cmp else tuple(schematic.COMPARATORS)
        entries = run_all(matrix(args.wp, args.wn, chosen))
        failed = [entry for entry in entries if "error" in entry]
        for entry in entries:
            label = Run(entry["bench"], entry["corner"], entry["comparator"], entry["polarity"],
                        entry["wp_um"], entry["wn_um"]).name()
            if "error" in entry:
                print(f"{label}: error: {entry['error']}", file=sys.stderr)
            else:
                summary = ", ".join(f"{k} {v:.4g}" for k, v in entry["figures"].items()
                                    if k not in ("wall_s", "transient_s", "timepoints", "vout_ic_v"))
                print(f"{label}: {summary}")
        print(f"wrote {COMPARISON}")
        return 1 if failed else 0

    run = Run(args.bench, args.corner, args.cmp or "ideal", args.polarity, args.wp, args.wn, args.delay_ns, args.vic,
              args.step_ps)
    try:
        folder, figures = run_bench(run)
    except BenchError as error:
        print(f"benches: error: {error}", file=sys.stderr)
        return 1
    show(figures)
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
