import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..measure import MeasureError
from ..measure.rectifier import read_raw
from ..sizing import schematic
from . import rectifier as block
from .study import CORNERS, SPICEINIT, run_deck

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "blocks" / "resume"
NETLIST = ROOT / "build" / "netlist" / "rectifier.spice"
BIAS_NETLIST = ROOT / "build" / "netlist" / "rectifier_bias.spice"

POLARITIES = (1, -1)
MAX_PARALLEL = 2
# ready: the block as built; dis_hold: the same with the gate hold on dis alone; study: the sizing
# study's rectifier, with neither the bias start nor the ready detector
VARIANTS = ("ready", "dis_hold", "study")

# OPERATING POINT, as the resume row sets it
V_START = 3.0
V_RAIL = 3.3
I_LOAD = 1e-3
STORAGE_F = 10e-9
PACKAGE_H = 1e-9
PACKAGE_OHM = 0.1
COMMON_MODE_OHM = 1e6
T_FALL = 20e-9             # dis starts to fall
EDGE = 1e-9
WINDOW = 3e-6
MAX_STEP = 200e-12

# MEASURES
REACH_FRACTION = 0.02      # nbias first within this of its value at the end
SETTLE_FRACTION = 0.05     # and within this for good, since each switching edge moves it by about 3 %
RELEASE_FRACTION = 0.5     # the hold is released once its gate node passes this fraction of vout

VECTORS = {"storage": "v(cs)", "vout": "v(vout)", "dis": "v(dis)", "nbias": "v(x1.nbias)",
           "gate_a": "v(x1.gpa)", "gate_b": "v(x1.gpb)"}
HOLD_NODE = {"ready": "v(x1.run)", "dis_hold": "v(x1.disb)", "study": "v(x1.disb)"}


class ResumeError(MeasureError):
    pass


# BLOCK AND DECK

def block_text(variant, netlist=NETLIST):
    if variant == "study":
        parts = [schematic.netlist("cmp_adc", block.HIGH_SIDE_W_UM, block.LOW_SIDE_W_UM)]
        parts += [(schematic.SPICE_DIR / name).read_text() for name in ("cmp_adc.spice", schematic.BIAS_FILE)]
        return "\n".join(parts)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResumeError(f"{netlist} is missing; run python3 -m irilay.build first")
    text = netlist.read_text()
    if variant == "dis_hold":
        held = [f"XMH{side} gp{side.lower()} run vout vout" for side in "AB"]
        if not all(line in text for line in held):
            raise ResumeError(f"{netlist} has no gate hold driven by run, so the dis_hold variant cannot be made")
        for line in held:
            text = text.replace(line, line.replace(" run ", " disb "))
    return text


def deck_text(corner, polarity, variant):
    nodes = ["sp", "ld", "vout", "pv", "vctl", "pc", "pcs", "cs", "x1.vcf"]
    saved = " ".join([*VECTORS.values(), HOLD_NODE[variant]])
    stop = T_FALL + WINDOW + EDGE
    lines = [
        f"resume: dis falls with the storage at {V_START:g} V and the rails at {V_RAIL:g} V and 0 V, "
        f"polarity {polarity:+d}, {variant}",
        ".include corner.spice",
        ".include rectifier.spice",
        ".option method=gear",
        "",
        "* SOURCE, floating across the rails, its common mode set through 1 MOhm",
        f"VSRC sa sb {polarity * V_RAIL:g}",
        "VMA sa ra 0",
        "VMB sb rb 0",
        f"RCM sb 0 {COMMON_MODE_OHM:g}",
        "",
        "* BLOCK",
        "X1 ra rb vout node_gnd vctl dis rectifier",
        f"VDIS dis node_gnd PWL(0 {V_START:g} {T_FALL!r} {V_START:g} {T_FALL + EDGE!r} 0)",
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
        "* STORAGE AND LOAD",
        "VMS sp cs 0",
        f"CS cs 0 {STORAGE_F:g}",
        "VML sp ld 0",
        f"IL ld 0 {I_LOAD:g}",
        "* vcf too, because without it the operating point of the study's block at ss_cold put it at 19 V",
        ".ic " + " ".join(f"v({node})={V_START:g}" for node in nodes),
        "",
        ".control",
        f"save {saved}",
        f"tran {MAX_STEP:g} {stop!r} 0 {MAX_STEP:g}",
        f"write run.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASURES

def crossing(time, values, level, start, rising=True):
    """First time at or after start where values pass level, interpolated; None if they never do."""
    after = time >= start
    above = values >= level if rising else values <= level
    hits = np.nonzero(after & above)[0]
    if not len(hits):
        return None
    k = hits[0]
    if k == 0 or not after[k - 1]:
        return float(time[k])
    t0, t1, v0, v1 = time[k - 1], time[k], values[k - 1], values[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def figures(waves, hold, polarity):
    """Resume figures from the waves: times in ns from dis falling through half its swing."""
    time = waves["time"]
    if polarity not in POLARITIES:
        raise ResumeError(f"polarity {polarity!r} is not 1 or -1")
    dis_high = waves["dis"][0]
    if not dis_high > 1.0:
        raise ResumeError(f"dis starts at {dis_high:.3g} V, so it never was high")
    fall = crossing(time, waves["dis"], dis_high / 2, time[0], rising=False)
    if fall is None:
        raise ResumeError("dis never falls")
    end = fall + WINDOW
    if time[-1] < end - EDGE:
        raise ResumeError(f"the run ends {1e9 * (time[-1] - fall):.0f} ns after dis falls, short of "
                          f"{1e9 * WINDOW:.0f} ns")
    inside = (time >= fall) & (time <= end)
    vout = waves["vout"]

    # STORAGE
    start_v = float(np.interp(fall, time, waves["storage"]))
    drop_mv = 1e3 * (start_v - float(waves["storage"][inside].min()))

    # HOLD RELEASE
    released = None
    for k in np.nonzero(inside)[0]:
        if hold[k] > RELEASE_FRACTION * vout[k]:
            released = float(time[k])
            break
    if released is None:
        raise ResumeError("the gate hold is never released")

    # BIAS
    nbias = waves["nbias"]
    final = float(nbias[inside][-1])
    if not final > 0.1:
        raise ResumeError(f"nbias ends at {final:.3g} V, so the bias never started")
    error = np.abs(nbias - final)
    near = inside & (error <= REACH_FRACTION * final)
    reached = float(time[np.nonzero(near)[0][0]])
    outside = inside & (error > SETTLE_FRACTION * final)
    settled = float(time[np.nonzero(outside)[0][-1]]) if outside.any() else fall

    # GATES: drive of either switch while held, and of the switch on the 0 V rail at any time
    held = inside & (time < released)
    drive = np.maximum(vout - waves["gate_a"], vout - waves["gate_b"])
    low_gate = waves["gate_b"] if polarity > 0 else waves["gate_a"]
    return {
        "drop_mv": drop_mv,
        "release_ns": 1e9 * (released - fall),
        "reach_ns": 1e9 * (reached - fall),
        "settle_ns": 1e9 * (settled - fall),
        "nbias_final_v": final,
        "nbias_at_release_mv": 1e3 * (float(np.interp(released, time, nbias)) - final),
        "held_drive_v": float(drive[held].max()) if held.any() else 0.0,
        "low_rail_drive_v": float((vout - low_gate)[inside].max()),
    }


# RUNS

def run_name(corner, polarity, variant):
    return f"{variant}_{corner}_{'pos' if polarity > 0 else 'neg'}"


def run(corner, polarity, variant, runs=RUNS, netlist=NETLIST):
    if variant not in VARIANTS:
        raise ResumeError(f"unknown variant {variant!r}")
    files = {"rectifier.spice": block_text(variant, netlist), "resume.sp": deck_text(corner, polarity, variant)}
    folder = Path(runs) / run_name(corner, polarity, variant)
    run_deck(folder, corner, files, "resume.sp", ResumeError)

    hold = HOLD_NODE[variant]
    waves = read_raw(folder / "run.raw", dict(VECTORS, hold=hold))
    return figures(waves, waves.pop("hold"), polarity)


# READY MARGIN: the detector's pull-up against its replicas at the settled bias, det held at half vctl

def margin_deck(vctl):
    replicas = [f"XMQ{index} det nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={block.REFERENCE_W_UM:g} "
                f"L={block.REFERENCE_L_UM:g}" for index in range(1, block.READY_UNITS + 1)]
    lines = [
        f"ready margin at vctl {vctl:g} V",
        ".include corner.spice",
        ".include rectifier_bias.spice",
        f"VCTL vctl 0 {vctl:g}",
        "VDIS dis 0 0",
        "XBIAS vctl 0 nbias dis rectifier_bias",
        *replicas,
        f"VDET det 0 {vctl / 2:g}",
        "* the pull-up as it is before ready, gate low",
        "VUP vctl up 0",
        f"XMQP pu 0 up up sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L={block.READY_PULL_UP_L_UM:g}",
        f"VPU pu 0 {vctl / 2:g}",
        ".control",
        "op",
        "print v(nbias) vdet#branch vup#branch",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def margin(corner, vctl, runs=RUNS, netlist=BIAS_NETLIST):
    """Pull-up current over the replicas' settled current: the fraction of the bias at which ready comes."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResumeError(f"{netlist} is missing; run python3 -m irilay.build first")
    folder = Path(runs) / f"margin_{corner}_{vctl:g}".replace(".", "p")
    files = {"rectifier_bias.spice": netlist.read_text(), "margin.sp": margin_deck(vctl)}
    stdout = run_deck(folder, corner, files, "margin.sp", ResumeError)
    wanted = ("v(nbias)", "vdet#branch", "vup#branch")
    printed = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in wanted:
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                raise ResumeError(f"{folder}/run.log: {name.strip()} reads {value!r}") from None
    missing = [name for name in wanted if name not in printed]
    if missing:
        raise ResumeError(f"the margin run printed no {', '.join(missing)}, see {folder}/run.log")
    replicas, pull_up = -printed["vdet#branch"], printed["vup#branch"]
    if not replicas > 0:
        raise ResumeError(f"the replicas carry {replicas:.3g} A at the settled bias, see {folder}/run.log")
    return {"nbias_v": printed["v(nbias)"], "replicas_ua": 1e6 * replicas, "pull_up_ua": 1e6 * pull_up,
            "fraction": pull_up / replicas}


def attempt(job):
    corner, polarity, variant = job
    entry = {"corner": corner, "polarity": polarity, "variant": variant}
    try:
        entry["figures"] = run(corner, polarity, variant)
    except MeasureError as error:
        entry["error"] = str(error)
    return entry


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.blocks.resume",
                                     description="Return from the data phase: dis falls with the rails driven.")
    parser.add_argument("--variant", nargs="+", default=list(VARIANTS), choices=VARIANTS)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--polarity", nargs="+", type=int, default=list(POLARITIES), choices=POLARITIES)
    parser.add_argument("--out", default=str(RUNS / "figures.json"), help="figures as JSON")
    parser.add_argument("--margin", nargs="+", type=float, metavar="VCTL",
                        help="instead, the ready detector's threshold at these vctl values")
    args = parser.parse_args(argv)

    if args.margin:
        failed = False
        for corner in args.corner:
            for vctl in args.margin:
                try:
                    found = margin(corner, vctl)
                except ResumeError as error:
                    print(f"{corner} {vctl:g} V: error: {error}", file=sys.stderr)
                    failed = True
                    continue
                print(f"{corner} vctl {vctl:g} V: " + ", ".join(f"{k} {v:.4g}" for k, v in found.items()))
        return 1 if failed else 0

    jobs = [(corner, polarity, variant) for variant in args.variant for corner in args.corner
            for polarity in args.polarity]
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        entries = list(pool.map(attempt, jobs))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"runs": entries}, indent=2) + "\n")

    for entry in entries:
        label = run_name(entry["corner"], entry["polarity"], entry["variant"])
        if "error" in entry:
            print(f"{label}: error: {entry['error']}", file=sys.stderr)
        else:
            print(f"{label}: " + ", ".join(f"{name} {value:.4g}" for name, value in entry["figures"].items()))
    print(f"wrote {out}")
    return 1 if any("error" in entry for entry in entries) else 0


if __name__ == "__main__":
    sys.exit(main())
