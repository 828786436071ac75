import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from ..measure import read_data

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
NETLIST = HERE / "spice" / "cmp_adc.spice"
TABLE = HERE / "data" / "comparator_adc.json"
RUNS = ROOT / "build" / "adc_study"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 -m irilay.sizing.adc_study"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}  # name: (kit section, temp C)

# BENCH
FREQUENCY = 13.56e6
PERIOD = 1 / FREQUENCY
V_PEAK = 3.8
V_OUT = 3.3
V_CTL = 3.3
DC_ABOVE = 0.020                 # rail above vout in the DC hold
SWITCH_L = 0.5
FINGER_W = 25                    # the reference switch is W=300 nf=12
WIDTHS = (300, 150)
BIAS_UA = 2.0                    # fed into the bench's diode, W=4.2 L=2
STEP_PS = 50
AC_CYCLES = 60
FAULT_CYCLES = 150
RELAX_AC_CYCLES = 40
RELAX_DC_US = 3.0
MAX_JOBS = 2

# MEASUREMENT RULES
TAIL_CYCLES = 20                 # settled figures are taken over the last cycles of a run
SETTLE_TOLERANCE_NS = 0.1        # a cycle is settled inside the tail's range widened by this
THRESHOLD_UA_PER_SQUARE = 0.1    # switch threshold: |Id| = 0.1 uA x W/L at |Vds| = 0.1 V
REVERSE_GATE_MARGIN = 0.5        # the switch counts as on while its gate is this far below vout
TURN_OFF_BUDGET_NS = 0.7

# FAULTS, as patterns of the bias units they narrow and the count each must find
FAULTS = {
    "all": (re.compile(r"^(XU\S+ .*\bW=)4\.2\b", re.MULTILINE), 8),
    "inputs": (re.compile(r"^(XU[12]\d .*\bW=)4\.2\b", re.MULTILINE), 4),
}
BIAS_LOW_UA = 1.6                # about what the rectifier's own bias block sets

COMPARATOR_FIELDS = ("t_on_ns", "t_off_ns", "q_pc_per_um", "q_fixed_pc", "i_static_ua", "offset_mv")


class StudyError(Exception):
    pass


class TableError(ValueError):
    pass


# WAVEFORM MEASUREMENTS

def crossings(t, y, level, rising):
    """Times at which y passes level in one direction, interpolated linearly between samples.

    A sample at the level counts as above it, so touching the level from below is a rising and a
    falling crossing, and touching it from above is none.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    above = y >= 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = y[index] / (y[index] - y[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_delays(t, rail, gate, v_out, gate_level, rail_rising, period=PERIOD):
    """For each crossing of the rail through v_out, the delay to the matching gate edge, in ns.

    A falling rail is matched with the last rising gate edge through gate_level within a quarter
    period either side (the switch turning off), a rising rail with the first falling gate edge
    (turning on). A crossing with no gate edge in its window gives NaN.
    """
    rail_times = crossings(t, rail, v_out, rail_rising)
    gate_times = crossings(t, gate, gate_level, not rail_rising)
    window = period / 4
    delays = []
    for crossing in rail_times:
        near = gate_times[(gate_times > crossing - window) & (gate_times < crossing + window)]
        if near.size == 0:
            delays.append(math.nan)
        else:
            edge = near[-1] if not rail_rising else near[0]
            delays.append((edge - crossing) * 1e9)
    return rail_times, np.array(delays)


def settle_cycle(values, tail=TAIL_CYCLES, tolerance=SETTLE_TOLERANCE_NS):
    """First cycle from which every value stays inside the range of the last `tail` values,
    widened by `tolerance`; None when the tail itself holds a missing value."""
    values = np.asarray(values, dtype=float)
    if values.size <= tail:
        raise StudyError(f"{values.size} cycles cannot show settling over a tail of {tail}")
    last = values[-tail:]
    if np.isnan(last).any():
        return None
    low, high = last.min() - tolerance, last.max() + tolerance
    outside = np.nonzero(np.isnan(values) | (values < low) | (values > high))[0]
    return int(outside[-1] + 1) if outside.size else 0


def effective_delay(values):
    """The late turn-off that gives the same reverse charge, which grows with the square of the delay."""
    values = np.asarray(values, dtype=float)
    late = np.clip(values, 0, None)
    return float(math.sqrt(np.mean(late * late)))


def count_crossings(t, y, level, start, stop):
    times = np.concatenate([crossings(t, y, level, True), crossings(t, y, level, False)])
    return int(np.count_nonzero((times >= start) & (times < stop)))


def threshold_mv(t, rail, gate, v_out, gate_level, start, stop, gate_rising):
    """Rail above v_out, in mV, when the gate first passes gate_level inside the window."""
    times = crossings(t, gate, gate_level, gate_rising)
    times = times[(times >= start) & (times < stop)]
    if times.size == 0:
        return None
    return float((np.interp(times[0], t, rail) - v_out) * 1000)


def window_mean(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise StudyError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.trapezoid(values, times) / (stop - start))


def charge_per_cycle(t, current, start, stop, cycles):
    return window_mean(t, current, start, stop) * (stop - start) / cycles


def reverse_pct(t, rail, gate, current, v_out, start, stop):
    """Reverse over forward charge through the switch; current is positive from the rail into vout.

    Reverse charge is counted only while the rail is below v_out and the gate is on.
    """
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    t, rail, gate, current = t[inside], np.asarray(rail)[inside], np.asarray(gate)[inside], np.asarray(current)[inside]
    forward = np.where(rail > v_out, current, 0.0)
    reverse = np.where((rail < v_out) & (gate < v_out - REVERSE_GATE_MARGIN), -current, 0.0)
    q_forward = np.trapezoid(forward, t)
    if q_forward <= 0:
        raise StudyError("no forward charge in the window")
    return float(100 * np.trapezoid(reverse, t) / q_forward)


def switch_threshold(gate_voltages, drain_currents, v_source, target):
    """|Vgs| at which |Id| first reaches target on a sweep of the gate downward from the source."""
    gate_voltages = np.asarray(gate_voltages, dtype=float)
    current = np.abs(np.asarray(drain_currents, dtype=float))
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise StudyError("the sweep does not cross the threshold current")
    k = above[0]
    fraction = (target - current[k - 1]) / (current[k] - current[k - 1])
    gate = gate_voltages[k - 1] + fraction * (gate_voltages[k] - gate_voltages[k - 1])
    return float(v_source - gate)


# NETLISTS

def netlist_text(fault=None):
    """The comparator, or a copy with the bias units of one fault at a tenth of their width."""
    text = NETLIST.read_text()
    if fault is None:
        return text
    pattern, expected = FAULTS[fault]
    faulted, count = pattern.subn(r"\g<1>0.42", text)
    if count != expected:
        raise StudyError(f"{NETLIST} holds {count} bias units for the {fault} fault, not {expected}")
    return faulted


def rail_source(name, node, until=None, hold=None):
    wave = f"max(0, {V_PEAK}*sin({2 * math.pi * FREQUENCY:.10e}*time))"
    if until is None:
        return f"{name} {node} 0 V = {wave}"
    return f"{name} {node} 0 V = time < {until:.6e} ? {wave} : {hold}"


def switch_line(width):
    return (f"XSW rail gp vsw vsw sky130_fd_pr__pfet_g5v0d10v5 W={width} L={SWITCH_L} "
            f"nf={max(1, round(width / FINGER_W))}")


def bench_common(width, bias_ua=BIAS_UA):
    return [
        ".include corner.spice",
        ".include cmp_adc.spice",
        f"IBIAS 0 nbias {bias_ua}u",
        "XREF nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2",
        f"VOUT vout 0 {V_OUT}",
        f"VSW vsw 0 {V_OUT}",
        f"VCTL vctl 0 {V_CTL}",
        "VRP rail railpin 0",
        "X1 railpin vout gp vctl 0 nbias cmp_adc",
        switch_line(width),
    ]


def ac_deck(width, cycles, bias_ua=BIAS_UA):
    stop = cycles * PERIOD
    lines = [f"cmp_adc ac: {cycles} cycles of the rectified rail, switch W={width}, bias {bias_ua} uA"]
    lines += bench_common(width, bias_ua)
    lines += [
        rail_source("BRAIL", "rail"),
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p",
        "wrdata wave.txt v(rail) v(gp) v(x1.vc) i(vout) i(vctl) i(vrp) i(vsw)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The DC rail: off at 0 V, a slow ramp to 20 mV above vout and a hold, then a slow sweep up and down
# through vout for the two thresholds.
DC_TIMES = {"off": (0.3e-6, 1e-6), "hold": (3.5e-6, 13e-6), "static_on": (8e-6, 13e-6),
            "sweep_up": (13.01e-6, 33e-6), "sweep_down": (33e-6, 53e-6)}


def dc_deck(width):
    high, low, top = V_OUT + DC_ABOVE, V_OUT - 0.05, V_OUT + 0.05
    lines = [f"cmp_adc dc: slow rail, hold {DC_ABOVE * 1000:g} mV above vout, threshold sweeps"]
    lines += bench_common(width)
    lines += [
        f"VRAIL rail 0 pwl(0 0 1u 0 3u {high} 13u {high} 13.01u {low} 33u {top} 53u {low})",
        ".control",
        "set num_threads=1",
        "tran 1n 53u 0 2n",
        "wrdata wave.txt v(rail) v(gp) v(x1.vc) i(vout) i(vctl) i(vrp) i(vsw)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def relax_switch_time():
    """A rising pass of the rail through the DC level, so the hand-over has no step."""
    level = V_OUT + DC_ABOVE
    return (RELAX_AC_CYCLES + math.asin(level / V_PEAK) / (2 * math.pi)) * PERIOD


def relax_deck(width):
    until = relax_switch_time()
    lines = [f"cmp_adc relax: {RELAX_AC_CYCLES} cycles of the rail, then DC {DC_ABOVE * 1000:g} mV above vout"]
    lines += bench_common(width)
    lines += [
        rail_source("BRAIL", "rail", until, V_OUT + DC_ABOVE),
        ".control",
        "set num_threads=1",
        f"tran 0.1n {until + RELAX_DC_US * 1e-6:.6e} 0 0.1n",
        "wrdata wave.txt v(rail) v(gp) v(x1.vc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def data_deck(width):
    lines = [f"cmp_adc data: bias off, rail at {V_OUT / 2:g} V"]
    lines += [line for line in bench_common(width) if not line.startswith("IBIAS")]
    lines += [
        "VNB nbias 0 0",
        f"VRAIL rail 0 {V_OUT / 2}",
        ".control",
        "set num_threads=1",
        "tran 1n 2u 0 10n",
        "wrdata wave.txt v(rail) v(gp) v(x1.vc) i(vout) i(vctl) i(vrp) i(vsw)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vth_deck(width):
    lines = [
        f"cmp_adc vth: threshold of the reference switch W={width} at |Vds| 0.1 V",
        ".include corner.spice",
        f"VS s 0 {V_OUT}",
        f"VD d 0 {V_OUT - 0.1}",
        f"VG g 0 {V_OUT}",
        f"XSW d g s s sky130_fd_pr__pfet_g5v0d10v5 W={width} L={SWITCH_L} nf={round(width / FINGER_W)}",
        ".control",
        "set num_threads=1",
        f"dc VG {V_OUT} {V_OUT - 2.5} -0.002",
        "wrdata wave.txt i(vd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(pdk_root) / KIT_LIB
    if not library.is_file():
        raise StudyError(f"kit library {library} is missing")
    return library


def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    return match.group(0) if match else "ngspice"


def run_case(folder, corner, deck, netlist):
    """One ngspice run in its own folder; returns the run time in seconds, which is only reported."""
    section, temp = CORNERS[corner]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "corner.spice").write_text(f'.lib "{kit_library()}" {section}\n.temp {temp}\n')
    if netlist is not None:
        (folder / "cmp_adc.spice").write_text(netlist)
    (folder / "deck.sp").write_text(deck)

    # HOME points at the run folder so that no user .spiceinit is read
    env = dict(os.environ, HOME=str(folder))
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    seconds = time.monotonic() - began
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "wave.txt").is_file():
        raise StudyError(f"ngspice failed, see {folder / 'run.log'}")
    (folder / "seconds.txt").write_text(f"{seconds:.1f}\n")
    return seconds


def cases(corner):
    """Every run of one corner: (name, deck, netlist or None)."""
    nominal, faulted = netlist_text(), netlist_text("all")
    return [
        ("vth", vth_deck(WIDTHS[0]), None),
        ("ac_w300", ac_deck(300, AC_CYCLES), nominal),
        ("ac_w150", ac_deck(150, AC_CYCLES), nominal),
        ("dc", dc_deck(300), nominal),
        ("relax", relax_deck(300), nominal),
        ("ac_fault", ac_deck(300, FAULT_CYCLES), faulted),
        ("dc_fault", dc_deck(300), faulted),
        ("ac_fault_inputs", ac_deck(300, FAULT_CYCLES), netlist_text("inputs")),
        ("ac_bias_low", ac_deck(300, AC_CYCLES, BIAS_LOW_UA), nominal),
        ("data", data_deck(300), nominal),
    ]


def run_all(corners, runs, jobs):
    kit_library()
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    work = [(corner, name, deck, netlist) for corner in corners for name, deck, netlist in cases(corner)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_case, Path(runs) / corner / name, corner, deck, netlist): (corner, name)
                   for corner, name, deck, netlist in work}
        for future in concurrent.futures.as_completed(futures):
            corner, name = futures[future]
            print(f"{corner} {name}: {future.result():.0f} s", flush=True)


def read_wave(folder, names):
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the study without --skip-runs")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise StudyError(f"{path} does not hold the columns {', '.join(names)}")
    wave = {"t": data[:, 0]}
    wave.update({name: data[:, 2 * k + 1] for k, name in enumerate(names)})
    return wave


def run_seconds(folder):
    path = Path(folder) / "seconds.txt"
    return float(path.read_text()) if path.is_file() else None


# ANALYSIS

WAVE = ("rail", "gp", "vc", "i_vout", "i_vctl", "i_rail", "i_switch")


def analyse_vth(folder, width):
    data = np.loadtxt(Path(folder) / "wave.txt")
    target = THRESHOLD_UA_PER_SQUARE * 1e-6 * width / SWITCH_L
    return switch_threshold(data[:, 0], data[:, 1], V_OUT, target)


def analyse_ac(folder, gate_level, cycles):
    w = read_wave(folder, WAVE)
    t = w["t"]
    falls, off = edge_delays(t, w["rail"], w["gp"], V_OUT, gate_level, rail_rising=False)
    rises, on = edge_delays(t, w["rail"], w["gp"], V_OUT, gate_level, rail_rising=True)
    tail_off = off[-TAIL_CYCLES:]
    tail_on = on[-TAIL_CYCLES:]

    # whole cycles ending at the last falling crossing
    start, stop = falls[-TAIL_CYCLES - 1], falls[-1]
    supply = -(w["i_vout"] + w["i_vctl"])
    figures = {
        "cycles": cycles,
        "settle_cycle": settle_cycle(off),
        "turn_off_ns": {
            "mean": float(np.nanmean(tail_off)),
            "min": float(np.nanmin(tail_off)),
            "max": float(np.nanmax(tail_off)),
            "effective": effective_delay(np.nan_to_num(tail_off, nan=PERIOD * 1e9 / 4)),
            "missing": int(np.isnan(tail_off).sum()),
        },
        "turn_on_ns": float(np.nanmean(tail_on)),
        "turn_offs_per_cycle": count_crossings(t, w["gp"], gate_level, start, stop) / 2 / TAIL_CYCLES,
        "vc_v": window_mean(t, w["vc"], start, stop),
        "charge_pc_per_cycle": {
            "vout_and_vctl": charge_per_cycle(t, supply, start, stop, TAIL_CYCLES) * 1e12,
            "vctl": charge_per_cycle(t, -w["i_vctl"], start, stop, TAIL_CYCLES) * 1e12,
            "rail": charge_per_cycle(t, w["i_rail"], start, stop, TAIL_CYCLES) * 1e12,
        },
        "bench_reverse_pct": reverse_pct(t, w["rail"], w["gp"], w["i_switch"], V_OUT, start, stop),
        "turn_off_ns_by_cycle": [round(float(x), 3) for x in off],
    }
    return figures


def static_currents(w, window):
    start, stop = window
    return {
        "vctl": -window_mean(w["t"], w["i_vctl"], start, stop) * 1e6,
        "vout": -window_mean(w["t"], w["i_vout"], start, stop) * 1e6,
        "rail": window_mean(w["t"], w["i_rail"], start, stop) * 1e6,
    }


def analyse_dc(folder, gate_level):
    w = read_wave(folder, WAVE)
    t = w["t"]
    hold = DC_TIMES["hold"]
    on_threshold = threshold_mv(t, w["rail"], w["gp"], V_OUT, gate_level, *DC_TIMES["sweep_up"], gate_rising=False)
    off_threshold = threshold_mv(t, w["rail"], w["gp"], V_OUT, gate_level, *DC_TIMES["sweep_down"], gate_rising=True)
    return {
        "on_in_hold": bool(np.interp(hold[1], t, w["gp"]) < gate_level),
        "gate_edges_in_hold": count_crossings(t, w["gp"], gate_level, *hold),
        "threshold_on_mv": on_threshold,
        "threshold_off_mv": off_threshold,
        "hysteresis_mv": None if on_threshold is None or off_threshold is None else on_threshold - off_threshold,
        "vc_end_v": float(w["vc"][-1]),
        "static_ua": {"off": static_currents(w, DC_TIMES["off"]), "on": static_currents(w, DC_TIMES["static_on"])},
    }


def analyse_relax(folder, gate_level):
    w = read_wave(folder, ("rail", "gp", "vc"))
    t = w["t"]
    handover = relax_switch_time()
    offs = crossings(t, w["gp"], gate_level, True)
    after = offs[offs > handover]
    return {
        "vc_at_handover_v": float(np.interp(handover, t, w["vc"])),
        "turn_offs_after_handover": int(after.size),
        "last_turn_off_us": float((after[-1] - handover) * 1e6) if after.size else 0.0,
        "on_at_end": bool(w["gp"][-1] < gate_level),
        "vc_end_v": float(w["vc"][-1]),
        "dc_us": RELAX_DC_US,
    }


def analyse_data(folder):
    w = read_wave(folder, WAVE)
    window = (1e-6, w["t"][-1])
    inside = w["t"] >= window[0]
    return {
        "rail_v": V_OUT / 2,
        "gate_min_v": float(w["gp"][inside].min()),
        "storage_drain_ua": -window_mean(w["t"], w["i_vout"] + w["i_vctl"], *window) * 1e6,
        "rail_pin_ua": window_mean(w["t"], w["i_rail"], *window) * 1e6,
    }


def comparator_row(ac_wide, ac_narrow, dc, wide=WIDTHS[0], narrow=WIDTHS[1]):
    """The sizing's view of one comparator: delays, switching charge against width, current, offset."""
    off_static = dc["static_ua"]["off"]
    static_charge = (off_static["vctl"] + off_static["vout"]) * 1e-6 * PERIOD * 1e12
    q_wide = ac_wide["charge_pc_per_cycle"]["vout_and_vctl"] - static_charge
    q_narrow = ac_narrow["charge_pc_per_cycle"]["vout_and_vctl"] - static_charge
    per_um = (q_wide - q_narrow) / (wide - narrow)
    on = dc["static_ua"]["on"]
    return {
        "t_on_ns": ac_wide["turn_on_ns"],
        "t_off_ns": ac_wide["turn_off_ns"]["mean"],
        "q_pc_per_um": per_um,
        "q_fixed_pc": q_wide - per_um * wide,
        "i_static_ua": on["vctl"] + on["vout"] + on["rail"] + BIAS_UA / 2,
        "offset_mv": dc["threshold_on_mv"],
    }


def faulted_row(ac_fault, dc_fault, nominal):
    """The faulted comparator for the sizing; its switching charge is taken as the nominal one."""
    on = dc_fault["static_ua"]["on"]
    return {
        "t_on_ns": ac_fault["turn_on_ns"],
        "t_off_ns": ac_fault["turn_off_ns"]["mean"],
        "q_pc_per_um": nominal["q_pc_per_um"],
        "q_fixed_pc": nominal["q_fixed_pc"],
        "i_static_ua": on["vctl"] + on["vout"] + on["rail"] + BIAS_UA / 2,
        "offset_mv": dc_fault["threshold_on_mv"],
    }


def analyse_corner(runs, corner):
    folder = Path(runs) / corner
    vth = analyse_vth(folder / "vth", WIDTHS[0])
    gate_level = V_OUT - vth
    ac = {f"w{width}": analyse_ac(folder / f"ac_w{width}", gate_level, AC_CYCLES) for width in WIDTHS}
    dc = analyse_dc(folder / "dc", gate_level)
    comparator = comparator_row(ac["w300"], ac["w150"], dc)
    fault_ac = analyse_ac(folder / "ac_fault", gate_level, FAULT_CYCLES)
    fault_dc = analyse_dc(folder / "dc_fault", gate_level)
    return {
        "switch_threshold_v": vth,
        "ac": ac,
        "dc": dc,
        "relaxation": analyse_relax(folder / "relax", gate_level),
        "comparator": comparator,
        "fault": {"ac": fault_ac, "dc": fault_dc, "comparator": faulted_row(fault_ac, fault_dc, comparator)},
        "fault_inputs": {"ac": analyse_ac(folder / "ac_fault_inputs", gate_level, FAULT_CYCLES)},
        "bias_low": {"bias_ua": BIAS_LOW_UA, "ac": analyse_ac(folder / "ac_bias_low", gate_level, AC_CYCLES)},
        "bias_off": analyse_data(folder / "data"),
        "run_seconds": {name: run_seconds(folder / name) for name, _, _ in cases(corner)},
    }


def study(corners, runs):
    record = {
        "generated": f"by `{COMMAND}` from {NETLIST.relative_to(ROOT)}; do not edit, run it again",
        "generator": "irilay.sizing.adc_study",
        "simulator": ngspice_version(),
        "netlist_sha256": hashlib.sha256(NETLIST.read_bytes()).hexdigest(),
        "bench": {
            "rail": f"max(0, {V_PEAK} sin wt) at {FREQUENCY / 1e6:g} MHz from an ideal source",
            "vout_v": V_OUT,
            "vctl_v": V_CTL,
            "bias": f"{BIAS_UA:g} uA into a diode-connected nfet_g5v0d10v5 W=4.2 L=2, shared by two comparators",
            "switch": f"pfet_g5v0d10v5 L={SWITCH_L}, W=300 nf=12 and W=150 nf=6, well at vout",
            "switch_threshold": f"|Vgs| at |Id| = {THRESHOLD_UA_PER_SQUARE} uA x W/L and |Vds| = 0.1 V",
            "tail_cycles": TAIL_CYCLES,
            "settle_tolerance_ns": SETTLE_TOLERANCE_NS,
            "step_ps": STEP_PS,
            "fault": "every bias unit (XU) at a tenth of its width; fault_inputs narrows only the four units "
                     "of the input stage",
            "turn_off_budget_ns": TURN_OFF_BUDGET_NS,
        },
        "corners": {corner: analyse_corner(runs, corner) for corner in corners},
    }
    # the layout of the other candidate's table, so the sizing reads either
    record["sizing"] = {corner: {"nominal": figures["comparator"], "bias_tenth": figures["fault"]["comparator"]}
                        for corner, figures in record["corners"].items()}
    return record


# TABLE

def load_table(path=TABLE):
    """The generated table, checked for every field the sizing reads."""
    path = Path(path)
    data = read_data(path, "comparator table", TableError, f"; run {COMMAND}")
    if not isinstance(data, dict) or not str(data.get("generated", "")).startswith("by "):
        raise TableError(f"comparator table {path} does not say how it was generated")
    corners = data.get("corners")
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        raise TableError(f"comparator table {path} does not hold the corners {', '.join(CORNERS)}")
    sizing = data.get("sizing")
    if not isinstance(sizing, dict) or set(sizing) != set(CORNERS):
        raise TableError(f"comparator table {path} has no sizing rows for the corners {', '.join(CORNERS)}")
    for corner, figures in corners.items():
        rows = {"comparator": figures.get("comparator") if isinstance(figures, dict) else None}
        fault = figures.get("fault") if isinstance(figures, dict) else None
        rows["fault"] = fault.get("comparator") if isinstance(fault, dict) else None
        entry = sizing[corner] if isinstance(sizing[corner], dict) else {}
        rows["sizing.nominal"] = entry.get("nominal")
        rows["sizing.bias_tenth"] = entry.get("bias_tenth")
        for label, row in rows.items():
            if not isinstance(row, dict):
                raise TableError(f"comparator table {path}: {corner} has no {label} row")
            for field in COMPARATOR_FIELDS:
                value = row.get(field)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise TableError(f"comparator table {path}: {corner} {label}.{field} is missing or not a number")
    return data


def write_table(record, path=TABLE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".json.part")
    scratch.write_text(json.dumps(record, indent=1) + "\n")
    scratch.replace(path)


def summary(record):
    lines = []
    for corner, figures in record["corners"].items():
        row, fault = figures["comparator"], figures["fault"]["comparator"]
        ac, dc = figures["ac"]["w300"], figures["dc"]
        lines.append(
            f"{corner}: turn-off {row['t_off_ns']:+.2f} ns (effective {ac['turn_off_ns']['effective']:.2f}, "
            f"settled at cycle {ac['settle_cycle']}), turn-on {row['t_on_ns']:.2f} ns, "
            f"{row['q_pc_per_um'] * 1000:.2f} fC/um + {row['q_fixed_pc']:.2f} pC, {row['i_static_ua']:.1f} uA, "
            f"offset {row['offset_mv']:+.1f} mV, DC hold {'on' if dc['on_in_hold'] else 'OFF'} with "
            f"{dc['gate_edges_in_hold']} edges; fault turn-off {fault['t_off_ns']:+.2f} ns, turn-on {fault['t_on_ns']:.2f} ns")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Characterise the adaptive comparator cmp_adc.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--runs", default=str(RUNS), help="folder for the run folders (default: %(default)s)")
    parser.add_argument("--out", default=str(TABLE), help="generated table (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--skip-runs", action="store_true", help="analyse the waveforms already in --runs")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if set(args.corners) != set(CORNERS) and Path(args.out).resolve() == TABLE.resolve():
        parser.error("the committed table holds every corner; give --out for a partial study")

    try:
        if not args.skip_runs:
            run_all(args.corners, args.runs, args.jobs)
        record = study(args.corners, args.runs)
    except StudyError as error:
        print(f"adc_study: error: {error}", file=sys.stderr)
        return 1
    write_table(record, args.out)
    print(summary(record))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
