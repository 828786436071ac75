import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..kit import SERIES_SQUARES
from ..measure import read_data

HERE = Path(__file__).resolve().parent
SPICE_DIR = HERE / "spice"
COMPARATOR = SPICE_DIR / "cmp_cg.spice"
BIAS = SPICE_DIR / "bias.spice"
TABLE = HERE / "data" / "comparator_cg.json"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 -m irilay.sizing.comparator --write"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}  # name: (kit section, temp C)
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
GEOMETRY = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            f"nrd={SERIES_SQUARES} nrs={SERIES_SQUARES} sa=0 sb=0 sd=0")

# BENCH
VOUT = 3.3
SLOPE = 0.12                  # V/ns, the rail through vout at 13.56 MHz and 3.8 V peak
SLOW_SLOPE = 0.06
OVERDRIVE = 0.2               # V, top of the rail above vout, about the switch drop at the current peak
SETTLE_NS = 20.0
HOLD_NS = 10.0
TAIL_NS = 25.0
STEP_PS = 20                  # largest time step
SWITCH_L = 0.5
SWITCH_FINGERS = {300: 12, 150: 6}
VT_CURRENT = 0.1e-6           # A per square of the switch, the constant-current threshold
VT_VDS = 0.1
RON_VDS = 0.05
GATE_ON_MARGIN = 0.5          # reverse charge counts while the gate is this far below vout
DC_DROP = 0.025               # V, rail above vout while a 300 um switch carries 1 mA, where the on state is read
DATA_SWING = 0.3              # V above mid-level, the highest rail of the data phase with margin
SEARCH_NS = 10.0              # a gate edge is looked for this far either side of its rail crossing
DC_SPAN = 0.3
DC_STEP = 2e-4

# BUDGET of the reverse-charge row
PATH_OHM = 45.0
FORWARD_PC = 1e-3 / 13.56e6 / 2 * 1e12   # one half cycle of the 1 mA load
REVERSE_LIMIT_PCT = 2.0

# VARIANTS of the comparator, made from its netlist the way a planted patch would be
FEEDFORWARD = "XCF"
BIAS_OUTPUT = "XMNR"
REFERENCE_SINK = "XMN1"
VARIANTS = ("nominal", "no_ff", "bias_tenth", "reference_tenth")

# TRANSIENT CIRCUITS: label, variant, switch width um, rail slope V/ns
CIRCUITS = (
    ("nominal", "nominal", 300, SLOPE),
    ("nominal_w150", "nominal", 150, SLOPE),
    ("no_ff", "no_ff", 300, SLOPE),
    ("bias_tenth", "bias_tenth", 300, SLOPE),
    ("bias_tenth_w150", "bias_tenth", 150, SLOPE),
    ("reference_tenth", "reference_tenth", 300, SLOPE),
    ("slow", "nominal", 300, SLOW_SLOPE),
    ("slow_no_ff", "no_ff", 300, SLOW_SLOPE),
)
DC_CIRCUITS = ("nominal", "bias_tenth")
SIZING_FIGURES = ("t_on_ns", "t_off_ns", "q_pc_per_um", "q_fixed_pc", "i_static_ua", "offset_mv")


class ComparatorError(Exception):
    pass


class ComparatorTableError(ComparatorError):
    pass


# NETLIST VARIANTS

def instance_line(lines, name):
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ComparatorError(f"the comparator netlist has {len(found)} instances named {name}, expected one")
    return found[0]


def scaled_width(line, factor):
    match = re.search(r"\bW=([0-9.eE+-]+)", line)
    if not match:
        raise ComparatorError(f"no W= on {line.split()[0]}")
    width = float(match.group(1)) * factor
    if width < 0.42:
        raise ComparatorError(f"{line.split()[0]} at {factor:g} of its width is below the kit's 0.42 um")
    return line[:match.start(1)] + f"{width:.6g}" + line[match.end(1):]


def variant(text, name):
    """The comparator subckt as `cmp_cg_<name>`: without the feed-forward capacitor, or with one sink narrowed."""
    if name not in VARIANTS:
        raise ComparatorError(f"unknown variant {name!r} (expected one of {', '.join(VARIANTS)})")
    lines = text.splitlines()
    if name == "no_ff":
        del lines[instance_line(lines, FEEDFORWARD)]
    elif name in ("bias_tenth", "reference_tenth"):
        index = instance_line(lines, BIAS_OUTPUT if name == "bias_tenth" else REFERENCE_SINK)
        lines[index] = scaled_width(lines[index], 0.1)
    heads = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+cmp_cg\s", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise ComparatorError("the comparator netlist has no single '.subckt cmp_cg' line")
    lines[heads[0]] = re.sub(r"cmp_cg", f"cmp_cg_{name}", lines[heads[0]], count=1)
    for i, line in enumerate(lines):
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            lines[i] = f".ends cmp_cg_{name}"
    return "\n".join(lines) + "\n"


# DECKS

def rail_points(slope):
    top = VOUT + OVERDRIVE
    rise = top / slope
    return [(0.0, 0.0), (SETTLE_NS, 0.0), (SETTLE_NS + rise, top), (SETTLE_NS + rise + HOLD_NS, top),
            (SETTLE_NS + 2 * rise + HOLD_NS, 0.0)]


def stop_ns():
    return max(rail_points(slope)[-1][0] for _, _, _, slope in CIRCUITS) + TAIL_NS


def circuit(label, variant_name, width, rail_source):
    fingers = SWITCH_FINGERS[width]
    return [
        f"* {label}",
        f"Vrail_{label} rail_{label} 0 {rail_source}",
        f"Vdrv_{label} vout_{label} 0 {VOUT}",
        f"Vsw_{label} vsw_{label} 0 {VOUT}",
        f"Vctl_{label} vctl_{label} 0 {VOUT}",
        f"Vb_{label} vb_{label} 0 {VOUT}",
        f"Xb_{label} vb_{label} 0 nbias_{label} 0 bias",
        f"Xc_{label} rail_{label} vout_{label} gp_{label} vctl_{label} 0 nbias_{label} cmp_cg_{variant_name}",
        f"Xs_{label} rail_{label} gp_{label} vsw_{label} vsw_{label} {PFET} W={width} L={SWITCH_L} nf={fingers} {GEOMETRY}",
    ]


def transient_deck():
    lines = ["cmp_cg edges and switching charge", ".include corner.spice", ".include variants.spice",
             ".include bias.spice", ""]
    vectors = []
    for label, variant_name, width, slope in CIRCUITS:
        pwl = " ".join(f"{t:.4f}n {v:.4f}" for t, v in rail_points(slope))
        lines += circuit(label, variant_name, width, f"pwl({pwl})") + [""]
        vectors += [f"v(rail_{label})", f"v(gp_{label})"] + [
            f"i(v{source}_{label})" for source in ("drv", "ctl", "b", "sw")]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 10p {stop_ns():.4f}n 0 {STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tran.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_deck():
    lines = ["cmp_cg static offset, currents and switch threshold", ".include corner.spice",
             ".include variants.spice", ".include bias.spice", ""]
    # each rail rests at the bottom of its sweep, so that a circuit not being swept needs no gmin stepping
    for label in DC_CIRCUITS:
        lines += [
            f"Vrail_{label} rail_{label} 0 {VOUT - DC_SPAN:.4f}",
            f"Vdrv_{label} vout_{label} 0 {VOUT}",
            f"Vctl_{label} vctl_{label} 0 {VOUT}",
            f"Vb_{label} vb_{label} 0 {VOUT}",
            f"Xb_{label} vb_{label} 0 nbias_{label} 0 bias",
            f"Xc_{label} rail_{label} vout_{label} gp_{label} vctl_{label} 0 nbias_{label} cmp_cg_{label}",
            "",
        ]
    lines += [
        "* dis high",
        f"Vrail_dis rail_dis 0 {VOUT / 2}",
        f"Vdrv_dis vout_dis 0 {VOUT}",
        f"Vctl_dis vctl_dis 0 {VOUT}",
        f"Vb_dis vb_dis 0 {VOUT}",
        "Xb_dis vb_dis 0 nbias_dis vb_dis bias",
        "Xc_dis rail_dis vout_dis gp_dis vctl_dis 0 nbias_dis cmp_cg_nominal",
        "",
        "* switch threshold and on-resistance",
        f"Vst st 0 {VOUT}",
        f"Vdt dt 0 {VOUT - VT_VDS}",
        f"Vgt gt 0 {VOUT}",
        f"XMT dt gt st st {PFET} W=300 L={SWITCH_L} nf={SWITCH_FINGERS[300]} {GEOMETRY}",
        f"Vdr dr 0 {VOUT - RON_VDS}",
        f"XMR dr 0 st st {PFET} W=300 L={SWITCH_L} nf={SWITCH_FINGERS[300]} {GEOMETRY}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    low, high = VOUT - DC_SPAN, VOUT + DC_SPAN
    for label in DC_CIRCUITS:
        vectors = f"v(gp_{label}) i(vrail_{label}) i(vdrv_{label}) i(vctl_{label}) i(vb_{label}) i(vdr)"
        lines += [f"dc vrail_{label} {low:.4f} {high:.4f} {DC_STEP}", f"wrdata up_{label}.txt {vectors}",
                  f"dc vrail_{label} {high:.4f} {low:.4f} {-DC_STEP}", f"wrdata down_{label}.txt {vectors}"]
    lines += [
        f"dc vrail_dis 0 {VOUT:.4f} 0.01",
        "wrdata dis.txt v(gp_dis) i(vdrv_dis) i(vctl_dis) i(vb_dis)",
        f"dc vgt {VOUT:.4f} {VOUT - 2.5:.4f} -0.001",
        "wrdata vt.txt i(vdt) i(vdr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    return "ngspice"


def library():
    if shutil.which("ngspice") is None:
        raise ComparatorError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ComparatorError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_LIB
    if not path.is_file():
        raise ComparatorError(f"kit library {path} is missing")
    return path


def run(folder, corner, deck, name):
    section, temp = CORNERS[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = COMPARATOR.read_text()
    (folder / "variants.spice").write_text("".join(variant(text, v) for v in VARIANTS))
    shutil.copy(BIAS, folder / "bias.spice")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "corner.spice").write_text(f'.lib "{library()}" {section}\n.temp {temp}\n')
    (folder / name).write_text(deck)

    # HOME points at the run folder so that no user .spiceinit is read
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ComparatorError(f"ngspice failed on {name} at {corner}, see {folder / 'run.log'}")
    return seconds


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise ComparatorError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        raise ComparatorError(f"{path} does not hold a table of {len(names)} columns")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


# WAVEFORM MEASUREMENTS

def crossing(t, y, level, rising, start=-math.inf, stop=math.inf):
    """First time within [start, stop] that y passes level upwards (or downwards), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(y, dtype=float) - level
    if rising:
        hits = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        hits = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    for i in hits:
        when = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
        if start <= when <= stop:
            return float(when)
    direction = "up" if rising else "down"
    raise ComparatorError(f"no crossing of {level:g} V {direction} between {start:g} and {stop:g}")


def rail_crossings(t, rail, vout=VOUT):
    """Times of the rail rising and then falling through vout."""
    rise = crossing(t, rail, vout, True)
    fall = crossing(t, rail, vout, False, start=rise)
    return rise, fall


def delay(t, rail, gate, threshold, edge, vout=VOUT, search=SEARCH_NS * 1e-9):
    """Rail crossing vout to gate crossing threshold, for the turn-on ('on') or turn-off ('off') edge."""
    if edge not in ("on", "off"):
        raise ComparatorError(f"unknown edge {edge!r} (expected on or off)")
    rise, fall = rail_crossings(t, rail, vout)
    at = rise if edge == "on" else fall
    gate_at = crossing(t, gate, threshold, rising=(edge == "off"), start=at - search, stop=at + search)
    return gate_at - at


def integral(t, y, start, stop):
    """Trapezoid integral of y over [start, stop], with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ComparatorError(f"window {start:g} to {stop:g} is outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def reverse_charge(t, rail, gate, current, vout=VOUT, margin=GATE_ON_MARGIN):
    """Charge out of vout into the rail while the rail is below vout and the gate is on, split at the falling crossing.

    `current` is the ngspice current of the switch's source supply, negative while it delivers.
    """
    t = np.asarray(t, dtype=float)
    _, fall = rail_crossings(t, rail, vout)
    window = (np.asarray(rail) < vout) & (np.asarray(gate) < vout - margin)
    flow = np.where(window, np.maximum(-np.asarray(current, dtype=float), 0.0), 0.0)
    early = integral(t, np.where(t < fall, flow, 0.0), t[0], fall)
    late = integral(t, np.where(t >= fall, flow, 0.0), fall, t[-1])
    return early, late


def effective_delay(t, rail, ron, charge, start, stop, sign, vout=VOUT):
    """The delay d of a hard switch of resistance ron that would pass `charge` between start + d and stop.

    sign +1 counts forward charge (rail above vout) and -1 reverse charge, which runs from start to start + d.
    """
    t = np.asarray(t, dtype=float)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    drive = sign * (np.interp(times, t, rail) - vout) / ron
    drive = np.maximum(drive, 0.0)
    cumulative = np.concatenate(([0.0], np.cumsum((drive[1:] + drive[:-1]) * np.diff(times) / 2)))
    total = cumulative[-1]
    target = charge if sign < 0 else total - charge
    if target <= 0:
        return 0.0
    if target > total:
        raise ComparatorError(f"charge {charge:g} C is more than a hard switch passes in the window")
    return float(np.interp(target, cumulative, times) - start)


def switching_charge(t, supply, gate, begin, top_end, vout=VOUT):
    """Charge drawn from begin to the end above the static current of the off and the on state, in C.

    `supply` is the summed current drawn from vout and vctl (positive when drawn). The off state is
    read over the 5 ns before begin, the on state over the 3 ns before top_end.
    """
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    off = integral(t, supply, begin - 5e-9, begin) / 5e-9
    on = integral(t, supply, top_end - 3e-9, top_end - 0.2e-9) / 2.8e-9
    on_state = (np.asarray(gate) < vout / 2).astype(float)
    on_time = integral(t, on_state, begin, t[-1])
    drawn = integral(t, supply, begin, t[-1])
    return drawn - off * (t[-1] - begin - on_time) - on * on_time, off, on


# FIGURES

def switch_figures(folder):
    vt = read_columns(Path(folder) / "vt.txt")
    sweep = vt["v-sweep"]
    drain = np.abs(vt["i(vdt)"])
    level = VT_CURRENT * 300 / SWITCH_L
    vgs = VOUT - crossing(sweep, drain, level, True)
    ron = RON_VDS / abs(float(np.median(vt["i(vdr)"])))
    return vgs, ron


def dc_figures(folder, label):
    up = read_columns(Path(folder) / f"up_{label}.txt")
    down = read_columns(Path(folder) / f"down_{label}.txt")
    rail, gp = up["v-sweep"], up[f"v(gp_{label})"]
    rising = crossing(rail, gp, VOUT / 2, False) - VOUT
    full_on = crossing(rail, gp, 0.1 * VOUT, False) - VOUT
    falling = crossing(down["v-sweep"], down[f"v(gp_{label})"], VOUT / 2, True) - VOUT

    def drawn(name, level):
        return -float(np.interp(level, rail, up[f"i(v{name}_{label})"])) * 1e6

    on, off = VOUT + DC_DROP, VOUT - DC_SPAN
    return {
        "offset_mv": rising * 1000,
        "offset_falling_mv": falling * 1000,
        "full_on_mv": full_on * 1000,
        "gp_at_dc_drop_v": float(np.interp(on, rail, gp)),
        "i_vctl_off_ua": drawn("ctl", off),
        "i_vctl_on_ua": drawn("ctl", on),
        "i_vout_off_ua": drawn("drv", off),
        "i_vout_on_ua": drawn("drv", on),
        "i_rail_on_ua": drawn("rail", on),
        "i_bias_ua": drawn("b", off),
    }


def dis_figures(folder):
    """Gate hold with dis high over the data phase's rails, and how high a rail it holds against."""
    dis = read_columns(Path(folder) / "dis.txt")
    rail, gp = dis["v-sweep"], dis["v(gp_dis)"]
    data = rail <= VOUT / 2 + DATA_SWING
    lost = np.nonzero(gp < VOUT - GATE_ON_MARGIN)[0]
    middle = int(np.argmin(np.abs(rail - VOUT / 2)))
    drawn = -(dis["i(vdrv_dis)"] + dis["i(vctl_dis)"] + dis["i(vb_dis)"])
    return {
        "dis_gp_min_v": float(np.min(gp[data])),
        "dis_held_up_to_v": float(rail[lost[0] - 1]) if len(lost) and lost[0] > 0 else float(rail[-1]),
        "dis_drain_ua": float(drawn[middle]) * 1e6,
    }


def edge_figures(columns, label, width, slope, threshold, ron):
    ron = ron * 300 / width
    t = columns["time"]
    rail = columns[f"v(rail_{label})"]
    gate = columns[f"v(gp_{label})"]
    rise, fall = rail_crossings(t, rail)
    top_end = (rail_points(slope)[3][0]) * 1e-9
    early, late = reverse_charge(t, rail, gate, columns[f"i(vsw_{label})"])
    forward = integral(t, np.maximum(columns[f"i(vsw_{label})"], 0.0), rise, top_end)
    supply = -(columns[f"i(vdrv_{label})"] + columns[f"i(vctl_{label})"] + columns[f"i(vb_{label})"])
    charge, _, _ = switching_charge(t, supply, gate, (SETTLE_NS - 2) * 1e-9, top_end)
    if np.min(gate) > threshold:
        # a switch that never turns on has no edges, and its charge says so
        return {"t_on_ns": None, "t_off_ns": None, "t_on_eff_ns": None, "t_off_eff_ns": None,
                "q_reverse_early_pc": early * 1e12, "q_reverse_pc": late * 1e12, "q_cycle_pc": charge * 1e12}
    return {
        "t_on_ns": delay(t, rail, gate, threshold, "on") * 1e9,
        "t_off_ns": delay(t, rail, gate, threshold, "off") * 1e9,
        "t_on_eff_ns": effective_delay(t, rail, ron, forward, rise, top_end, +1) * 1e9,
        "t_off_eff_ns": effective_delay(t, rail, ron, late, fall, t[-1], -1) * 1e9,
        "q_reverse_early_pc": early * 1e12,
        "q_reverse_pc": late * 1e12,
        "q_cycle_pc": charge * 1e12,
    }


def reverse_pct(t_off_eff_ns, slope=SLOPE):
    """Reverse charge of a hard switch that stops t_off_eff after the crossing, through the budget's path."""
    if t_off_eff_ns is None:
        return None
    charge = slope * 1e9 * (t_off_eff_ns * 1e-9) ** 2 / (2 * PATH_OHM)
    return 100 * charge * 1e12 / FORWARD_PC


def corner_figures(folder):
    folder = Path(folder)
    threshold_vgs, ron = switch_figures(folder / "dc")
    threshold = VOUT - threshold_vgs
    columns = read_columns(folder / "tran" / "tran.txt")
    edges = {label: edge_figures(columns, label, width, slope, threshold, ron)
             for label, _, width, slope in CIRCUITS}
    statics = {label: dc_figures(folder / "dc", label) for label in DC_CIRCUITS}

    def per_um(wide, narrow):
        q_um = (edges[wide]["q_cycle_pc"] - edges[narrow]["q_cycle_pc"]) / 150
        return q_um, edges[wide]["q_cycle_pc"] - 300 * q_um

    def sizing(label, narrow):
        q_um, q_fixed = per_um(label, narrow)
        static = statics[label]
        return {
            "t_on_ns": max(edges[label]["t_on_eff_ns"], 0.0),
            "t_off_ns": edges[label]["t_off_eff_ns"],
            "q_pc_per_um": q_um,
            "q_fixed_pc": q_fixed,
            "i_static_ua": static["i_vctl_on_ua"] + static["i_vout_on_ua"] + static["i_rail_on_ua"]
            + static["i_bias_ua"] / 2,
            "offset_mv": static["offset_mv"],
        }

    figures = {
        "switch_threshold_v": threshold_vgs,
        "switch_ron_ohm": ron,
        "edges": edges,
        "advance_ns": {
            "on": edges["no_ff"]["t_on_ns"] - edges["nominal"]["t_on_ns"],
            "off": edges["no_ff"]["t_off_ns"] - edges["nominal"]["t_off_ns"],
            "off_slow": edges["slow_no_ff"]["t_off_ns"] - edges["slow"]["t_off_ns"],
        },
        "static": statics,
        **dis_figures(folder / "dc"),
    }
    figures["reverse_pct_45ohm"] = {label: reverse_pct(edges[label]["t_off_eff_ns"])
                                    for label in ("nominal", "no_ff", "bias_tenth", "reference_tenth")}
    return figures, {"nominal": sizing("nominal", "nominal_w150"),
                     "bias_tenth": sizing("bias_tenth", "bias_tenth_w150")}


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, float):
        return float(f"{value:.4g}")
    return value


def characterise(run_dir, jobs=2):
    run_dir = Path(run_dir)
    tasks = [(corner, kind) for corner in CORNERS for kind in ("tran", "dc")]
    decks = {"tran": ("edges.sp", transient_deck()), "dc": ("static.sp", dc_deck())}

    def one(task):
        corner, kind = task
        name, text = decks[kind]
        return run(run_dir / corner / kind, corner, text, name)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        seconds = dict(zip(tasks, pool.map(one, tasks)))

    corners, sizing = {}, {}
    for corner in CORNERS:
        corners[corner], sizing[corner] = corner_figures(run_dir / corner)
        corners[corner]["run_seconds"] = {kind: seconds[(corner, kind)] for kind in ("tran", "dc")}
    return corners, sizing


def table(corners, sizing, version, date):
    capacitance = 2.0 * (5 + 0.15) ** 2
    return {
        "generated_by": COMMAND,
        "note": "Generated by irilay.sizing.comparator from irilay/sizing/spice/cmp_cg.spice and bias.spice; "
                "rerun the command to refresh it, never edit it by hand.",
        "date": date,
        "ngspice": version,
        "library": f"$PDK_ROOT/{KIT_LIB}",
        "bench": {
            "vout_v": VOUT,
            "slope_v_per_ns": SLOPE,
            "slow_slope_v_per_ns": SLOW_SLOPE,
            "rail": f"0 V for {SETTLE_NS:g} ns, a ramp to vout + {OVERDRIVE:g} V, {HOLD_NS:g} ns there, "
                    "a ramp back to 0 V at the same slope",
            "switch": f"{PFET} W=300 L={SWITCH_L} nf=12 (and W=150 nf=6), source and well on vout, drain on rail",
            "threshold": f"vout minus |Vgs| at which the switch draws {VT_CURRENT * 1e6:g} uA per square "
                         f"at |Vds| {VT_VDS:g} V",
            "ron": f"switch at |Vgs| {VOUT:g} V and |Vds| {RON_VDS * 1000:g} mV",
            "effective_delay": "delay of a hard switch of resistance ron that passes the same forward charge "
                               "(on) or reverse charge (off)",
            "reverse_pct_45ohm": f"slope * t_off_eff^2 / (2 * {PATH_OHM:g} Ohm) over {FORWARD_PC:.2f} pC, "
                                 f"against {REVERSE_LIMIT_PCT:g} %",
            "q_cycle": "charge from vout, vctl and the bias supply over one cycle, less the static current of "
                       "the off and the on state",
            "i_static": f"one comparator in the on state (rail {DC_DROP * 1000:g} mV above vout), from vctl, "
                        "vout and rail, with half the bias",
            "dis": f"bias off; the gate must stay at vout for rails up to mid-level plus {DATA_SWING:g} V",
            "bias_tenth": f"{BIAS_OUTPUT} (bias mirror output) at a tenth of its width",
            "reference_tenth": f"{REFERENCE_SINK} (reference sink) at a tenth of its width",
        },
        "feedforward": {"device": f"{FEEDFORWARD} sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
                        "capacitance_ff": round(capacitance, 1)},
        "sizing": rounded(sizing),
        "corners": rounded(corners),
    }


# TABLE

def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load(path=TABLE):
    """The generated table, refused when it is missing, garbled or short of a figure."""
    path = Path(path)
    data = read_data(path, "comparator table", ComparatorTableError, f"; run {COMMAND}")
    if not isinstance(data, dict) or data.get("generated_by") != COMMAND:
        raise ComparatorTableError(f"comparator table {path} was not written by {COMMAND}")
    for section in ("sizing", "corners"):
        if not isinstance(data.get(section), dict):
            raise ComparatorTableError(f"comparator table {path} has no {section} table")
    for corner in CORNERS:
        entry = data["sizing"].get(corner)
        if not isinstance(entry, dict) or not isinstance(data["corners"].get(corner), dict):
            raise ComparatorTableError(f"comparator table {path} has no corner {corner}")
        for case in ("nominal", "bias_tenth"):
            figures = entry.get(case)
            if not isinstance(figures, dict):
                raise ComparatorTableError(f"comparator table {path}: {corner}.{case} is missing")
            for name in SIZING_FIGURES:
                value = figures.get(name)
                if not finite(value):
                    raise ComparatorTableError(f"comparator table {path}: {corner}.{case}.{name} = {value!r} "
                                               "is missing or not a finite number")
                if name != "offset_mv" and value < 0:
                    raise ComparatorTableError(f"comparator table {path}: {corner}.{case}.{name} is negative")
    return data


# REPORT

def summary(data):
    rows = []
    for corner in CORNERS:
        c = data["corners"][corner]
        edges = c["edges"]
        rows.append(
            f"{corner:8s} t_on {edges['nominal']['t_on_ns']:.2f} ns (no ff {edges['no_ff']['t_on_ns']:.2f})  "
            f"t_off {edges['nominal']['t_off_ns']:.2f} ns (no ff {edges['no_ff']['t_off_ns']:.2f})  "
            f"t_off_eff {edges['nominal']['t_off_eff_ns']:.2f} ns  "
            f"reverse {c['reverse_pct_45ohm']['nominal']:.2f} %  "
            f"offset {c['static']['nominal']['offset_mv']:+.2f} mV  "
            f"fault t_off_eff {edges['bias_tenth']['t_off_eff_ns']:.2f} ns")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.sizing.comparator")
    parser.add_argument("--write", action="store_true", help=f"rewrite {TABLE.relative_to(HERE.parents[1])}")
    parser.add_argument("--run-dir", help="folder for the run folders (default: a new temp folder)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, at most 2")
    args = parser.parse_args(argv)

    try:
        run_dir = Path(args.run_dir) if args.run_dir else Path(tempfile.mkdtemp(prefix="cmp_cg_"))
        corners, sizing = characterise(run_dir, args.jobs)
        data = table(corners, sizing, ngspice_version(), datetime.date.today().isoformat())
        print(summary(data))
        print(f"run folders: {run_dir}")
        if args.write:
            TABLE.parent.mkdir(parents=True, exist_ok=True)
            TABLE.write_text(json.dumps(data, indent=2) + "\n")
            load(TABLE)
            print(f"wrote {TABLE}")
    except ComparatorError as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
