import argparse
import sys
from pathlib import Path

import numpy as np

from ..measure import MeasureError
from ..measure.rectifier import GATE_ON_V, read_raw
from .study import CORNERS, run_deck

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "blocks" / "ring"
DECK = ROOT / "benches" / "rectifier" / "burst.sp"
NETLIST = ROOT / "build" / "netlist" / "rectifier.spice"

# STUDY RUN: the burst bench with the source at zero, so that only the load edges move the supply
SOURCE = "SIN(0 3.8 13.56e6)"
STOP = 1.2e-6              # the pattern's first four edges, 500 to 1100 ns
STEP = 10e-12              # ten times finer than the bench, against gear's damping of the GHz ring

# MEASURE
BEFORE = 2e-9              # reference taken this long before an edge's mid-point
SPAN = 20e-9               # the ring is followed this long after it
# The ring is what a centred mean over this window leaves: several periods of the package's ring near
# 0.7 GHz, and short against the filter's 11 ns, so the filtered vctl's slow lag stays out of it.
SMOOTH = 5e-9

VECTORS = {"vout": "v(vout)", "ground": "v(node_gnd)", "storage": "v(sp)", "vcf": "v(x1.vcf)",
           "gate_a": "v(x1.gpa)", "gate_b": "v(x1.gpb)", "load": "i(vml)"}


class RingError(MeasureError):
    pass


# MEASURE

def load_edges(time, load):
    """(time, rising) of every pass of the load current through the middle of its swing."""
    low, high = float(np.min(load)), float(np.max(load))
    if not high - low > 0:
        raise RingError("the load current never changes, so there is no load edge")
    middle = (low + high) / 2
    above = load >= middle
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, i0, i1 = time[k], time[k + 1], load[k], load[k + 1]
        edges.append((float(t0 + (middle - i0) * (t1 - t0) / (i1 - i0)), bool(i1 > i0)))
    return edges


def centred_mean(time, values, moments, width=SMOOTH):
    """Mean of values over [t - width/2, t + width/2] at each moment, the waves linear between samples."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[:-1] + values[1:]) / 2)))
    after = np.interp(moments + width / 2, time, cumulative)
    before = np.interp(moments - width / 2, time, cumulative)
    return (after - before) / width


def ring(waves, start=None):
    """The ring on the block's supply and on the filtered vctl around every load edge after `start`.

    From BEFORE ahead of each edge to SPAN after it: the ring of (vout - gnd) and of (vcf - gnd), as the
    largest distance from their centred mean over SMOOTH, and their shift, as the largest change of
    each against the storage, so that the storage's own droop is no part of it. An edge counts as
    switching when either gate is more than GATE_ON_V below vout at any point of that span. A sudden
    change of slope s, such as the storage's droop starting, also reads as s * SMOOTH / 8 of ring.
    """
    time = waves["time"]
    start = time[0] if start is None else start
    nets = {"vout": waves["vout"] - waves["ground"], "vcf": waves["vcf"] - waves["ground"]}
    gate_on = np.maximum(waves["vout"] - waves["gate_a"], waves["vout"] - waves["gate_b"]) - GATE_ON_V

    found = []
    for moment, rising in load_edges(time, waves["load"]):
        begin, end = moment - BEFORE, moment + SPAN
        if begin - SMOOTH / 2 < start:
            continue
        if end + SMOOTH / 2 > time[-1]:
            raise RingError(f"the run ends {1e9 * (time[-1] - moment):.1f} ns after the load edge at "
                            f"{1e9 * moment:.1f} ns, short of the {1e9 * (SPAN + SMOOTH / 2):g} ns needed")
        inside = (time > begin) & (time < end)
        moments = np.concatenate(([begin], time[inside], [end]))

        def at(values):
            return np.interp(moments, time, values)

        edge = {"time_ns": 1e9 * moment, "rising": rising, "switching": bool(np.any(at(gate_on) > 0))}
        for net, values in nets.items():
            edge[f"{net}_mv"] = 1e3 * float(np.max(np.abs(at(values) - centred_mean(time, values, moments))))
            shift = at(values - waves["storage"])
            edge[f"{net}_shift_mv"] = 1e3 * float(np.max(np.abs(shift - shift[0])))
        found.append(edge)
    if not found:
        raise RingError(f"no load edge from {1e9 * start:.1f} ns on")
    return found


def summary(edges):
    """The largest ring over every edge, and over the edges where neither switch conducts (None if none)."""
    quiet = [edge for edge in edges if not edge["switching"]]
    result = {"edges": len(edges), "quiet_edges": len(quiet)}
    for name, chosen in (("", edges), ("quiet_", quiet)):
        for net in ("vout", "vcf"):
            for figure, key in (("ring", f"{net}_mv"), ("shift", f"{net}_shift_mv")):
                result[f"{name}{figure}_{net}_mv"] = max(edge[key] for edge in chosen) if chosen else None
    return result


# STUDY RUN

def deck_text(peak=0.0, step=STEP, stop=STOP, deck=DECK):
    deck = Path(deck)
    if not deck.is_file():
        raise RingError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    sources = [index for index, line in enumerate(lines) if line.startswith("VSRC ")]
    if len(sources) != 1 or not lines[sources[0]].endswith(SOURCE):
        raise RingError(f"{deck} has no source line 'VSRC sa sb {SOURCE}'")
    lines[sources[0]] = lines[sources[0]].replace(SOURCE, f"SIN(0 {peak:g} 13.56e6)")
    try:
        first, last = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise RingError(f"{deck} has no .control block") from None
    saved = " ".join(VECTORS.values())
    control = [".control", f"save {saved}", f"tran {step:g} {stop:g} 0 {step:g}", f"write run.raw {saved}", ".endc"]
    title = [f"** ring: the burst bench with the source at {peak:g} V peak, {1e12 * step:g} ps maximum step"]
    header = [".include corner.spice", ".include rectifier.spice"]
    return "\n".join(title + header + lines[1:first] + control + lines[last + 1:]) + "\n"


def run(corner="tt", peak=0.0, step=STEP, runs=RUNS, netlist=NETLIST):
    if corner not in CORNERS:
        raise RingError(f"unknown corner {corner!r}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RingError(f"{netlist} is missing; run python3 -m irilay.build first")
    text = deck_text(peak, step)
    folder = Path(runs) / f"{corner}_peak{peak:g}_step{1e12 * step:g}ps".replace(".", "p")
    run_deck(folder, corner, {"rectifier.spice": netlist.read_text(), "ring.sp": text}, "ring.sp", RingError)
    return read_raw(folder / "run.raw", VECTORS)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m irilay.blocks.ring",
        description="Ring of the block's supply and filtered vctl around the burst bench's load edges: a study "
                    "run with the source at zero, or a given run's raw file.")
    parser.add_argument("--raw", help="measure this raw file of the burst bench instead of running the study")
    parser.add_argument("--start", type=float, help="with --raw, the first time at which an edge counts, s")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--peak", type=float, default=0.0, help="source peak of the study run, V (default 0)")
    parser.add_argument("--step-ps", type=float, default=1e12 * STEP, help="maximum step of the study run")
    args = parser.parse_args(argv)
    try:
        if args.raw:
            waves = read_raw(args.raw, VECTORS)
        else:
            if args.start is not None:
                parser.error("--start goes with --raw")
            waves = run(args.corner, args.peak, 1e-12 * args.step_ps)
        edges = ring(waves, args.start)
    except MeasureError as error:
        print(f"ring: error: {error}", file=sys.stderr)
        return 1
    for edge in edges:
        print(f"edge {edge['time_ns']:8.1f} ns {'rise' if edge['rising'] else 'fall'}"
              f"{' switching' if edge['switching'] else ''}: ring vout {edge['vout_mv']:.3f} mV, "
              f"vcf {edge['vcf_mv']:.3f} mV; shift vout {edge['vout_shift_mv']:.3f} mV, "
              f"vcf {edge['vcf_shift_mv']:.3f} mV")
    for name, value in summary(edges).items():
        print(f"{name} = {'none' if value is None else f'{value:.6g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
