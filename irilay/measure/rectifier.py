import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, read_figure

GATE_ON_V = 0.5            # a switch conducts while its gate is more than this below vout
WHOLE_CYCLE_SLACK = 1e-6   # of a period, for window edges and whole-cycle checks
MIN_GROUND_MV = 0.01       # the block's ground must move through the package, or no_auto_gnd is missing

# LOAD of each bench: at the storage, past the package (ac), or on the block's own vout and gnd (burst)
LOADS = {"ac": "storage", "burst": "block"}

# BENCH VECTORS; currents are positive into the named pin
VECTORS = {
    "rail_a": "v(ra)",
    "rail_b": "v(rb)",
    "vout": "v(vout)",
    "ground": "v(node_gnd)",
    "gate_a": "v(x1.gpa)",
    "gate_b": "v(x1.gpb)",
    "pin_a": "i(vma)",
    "pin_b": "i(vmb)",
    "storage": "v(sp)",
    "load": "i(vml)",
    "store": "i(vms)",
}


class RectifierError(MeasureError):
    pass


# RAW FILE

def read_raw(path, vectors=VECTORS):
    """Time and the named vectors of a transient raw file, as float arrays keyed by role."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise RectifierError(f"{path} is missing")

    # spicelib raises assorted exceptions on a damaged file, so any of them means garbled
    try:
        raw = RawRead(path, verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise RectifierError(f"{path} is not a readable raw file ({error})") from None
    if names.get("time") is None:
        raise RectifierError(f"{path} holds no transient analysis (no time axis)")
    missing = [name for name in vectors.values() if name.lower() not in names]
    if missing:
        raise RectifierError(f"{path} lacks the vectors {', '.join(missing)}")

    waves = {}
    try:
        waves["time"] = np.asarray(raw.get_wave(names["time"]), dtype=float)
        for role, name in vectors.items():
            waves[role] = np.asarray(raw.get_wave(names[name.lower()]), dtype=float)
    except Exception as error:
        raise RectifierError(f"{path} is not a readable raw file ({error})") from None
    check_waves(waves, path)
    return waves


def check_waves(waves, origin="waveforms"):
    time = waves["time"]
    if time.ndim != 1 or len(time) < 2:
        raise RectifierError(f"{origin}: fewer than two time points")
    for role, values in waves.items():
        if values.shape != time.shape:
            raise RectifierError(f"{origin}: {role} has {values.size} points against {time.size} of time")
        if not np.all(np.isfinite(values)):
            raise RectifierError(f"{origin}: {role} holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise RectifierError(f"{origin}: time runs backwards")


# WINDOW

def window(time, period, start, cycles):
    """(start, stop) of a window of whole cycles that lies inside the data."""
    if isinstance(period, bool) or not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
        raise RectifierError(f"period {period!r} is not a positive time")
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start):
        raise RectifierError(f"start {start!r} is not a time")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise RectifierError(f"cycles {cycles!r} is not a whole positive number")
    stop = start + cycles * period
    slack = WHOLE_CYCLE_SLACK * period
    if start < time[0] - slack:
        raise RectifierError(f"the window starts at {start:.6g} s, before the data at {time[0]:.6g} s")
    if stop > time[-1] + slack:
        raise RectifierError(f"the window of {cycles} cycles ends at {stop:.6g} s, "
                             f"past the data at {time[-1]:.6g} s")
    return start, min(stop, time[-1])


def cycles_between(start, stop, period):
    """The whole number of periods from start to stop; anything else is refused."""
    count = (stop - start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > WHOLE_CYCLE_SLACK:
        raise RectifierError(f"{start:.6g} s to {stop:.6g} s is {count:.6f} periods, not a whole number of cycles")
    return whole


def clip(waves, start, stop):
    """The waveforms cut to [start, stop], with the edges interpolated."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    clipped = {}
    for role, values in waves.items():
        first = np.interp(start, time, values)
        last = np.interp(stop, time, values)
        clipped[role] = np.concatenate(([first], values[inside], [last]))
    clipped["time"] = np.concatenate(([start], time[inside], [stop]))
    return clipped


# INTEGRALS, exact for piecewise-linear waveforms

def mean(time, values):
    return np.sum(np.diff(time) * (values[:-1] + values[1:]) / 2) / (time[-1] - time[0])


def energy(time, voltage, current):
    """Integral of voltage times current, both linear between samples."""
    step = np.diff(time)
    v0, v1, i0, i1 = voltage[:-1], voltage[1:], current[:-1], current[1:]
    return np.sum(step * (2 * v0 * i0 + v0 * i1 + v1 * i0 + 2 * v1 * i1) / 6)


def gated_charge(time, current, conditions):
    """Integral of current over the times where every condition array is above zero.

    Each interval between samples is split where a condition crosses zero, so a condition
    holds or fails over a whole piece and the trapezoid is exact on each piece.
    """
    count = len(time) - 1
    pieces = [np.arange(count, dtype=float)]
    for condition in conditions:
        before, after = condition[:-1], condition[1:]
        crossing = np.nonzero(before * after < 0)[0]
        pieces.append(crossing + before[crossing] / (before[crossing] - after[crossing]))
    points = np.sort(np.concatenate(pieces + [np.array([float(count)])]))

    # interval index and fraction of every point, the last point closing the last interval
    index = np.minimum(np.floor(points).astype(int), count - 1)
    fraction = points - index

    def at(values):
        return values[index] + fraction * (values[index + 1] - values[index])

    moments = at(time)
    flowing = at(current)
    middle = np.ones(len(points) - 1, dtype=bool)
    for condition in conditions:
        value = at(condition)
        middle &= (value[:-1] + value[1:]) / 2 > 0
    step = np.diff(moments)
    return np.sum(np.where(middle, step * (flowing[:-1] + flowing[1:]) / 2, 0.0))


# FIGURES

def rail_charges(waves, rail, gate, pin):
    """(forward, reverse) charge of one rail over the clipped window."""
    time, vout, current = waves["time"], waves["vout"], waves[pin]
    above = waves[rail] - vout
    forward = gated_charge(time, current, [above, current])
    on = (vout - GATE_ON_V) - waves[gate]
    reverse = gated_charge(time, -current, [-above, on, -current])
    return forward, reverse


def load_voltage(waves, bench):
    if LOADS[bench] == "storage":
        return waves["storage"]
    return waves["vout"] - waves["ground"]


def figures(waves, period, start, cycles, bench="ac"):
    """Every figure of the ac or burst bench over `cycles` whole periods from `start`."""
    check_waves(waves)
    if bench not in LOADS:
        raise RectifierError(f"unknown bench {bench!r} (expected one of {', '.join(LOADS)})")
    start, stop = window(waves["time"], period, start, cycles)
    part = clip(waves, start, stop)
    time = part["time"]
    duration = time[-1] - time[0]

    # power at the rail pins, so that the bench's common-mode resistor is no part of the input
    supplied = energy(time, part["rail_a"], part["pin_a"]) + energy(time, part["rail_b"], part["pin_b"])
    if supplied <= 0:
        raise RectifierError(f"the rails deliver {supplied:.3g} J over the window, so there is no efficiency; "
                             f"either the block returns more than it takes or {VECTORS['pin_a']} and "
                             f"{VECTORS['pin_b']} have the wrong sense")
    delivered = energy(time, load_voltage(part, bench), part["load"]) + energy(time, part["storage"], part["store"])
    if delivered > supplied:
        raise RectifierError(f"the block delivers {delivered:.6g} J over the window against {supplied:.6g} J "
                             f"supplied (PCE {100 * delivered / supplied:.3f} %), which no rectifier can; "
                             "the run is broken")

    # charge
    forward_a, reverse_a = rail_charges(part, "rail_a", "gate_a", "pin_a")
    forward_b, reverse_b = rail_charges(part, "rail_b", "gate_b", "pin_b")
    forward = forward_a + forward_b
    reverse = reverse_a + reverse_b
    if forward <= 0:
        raise RectifierError("no forward charge enters either rail over the window")

    # output
    output = part["vout"] - part["ground"]
    level = mean(time, output)
    peak = np.max(np.abs(part["rail_a"] - part["rail_b"]))
    if level <= 0:
        raise RectifierError(f"mean vout {level:.3g} V is not positive")
    if peak <= 0:
        raise RectifierError("the source voltage is zero over the window")

    return {
        "pce_pct": 100 * delivered / supplied,
        "reverse_pct": 100 * reverse / forward,
        "vout_ratio": level / peak,
        # the storage's, because the pin rings through the package at the window's edges
        "drift_pct": 100 * (part["storage"][-1] - part["storage"][0]) / level,
        "forward_pc": forward / cycles * 1e12,
        "reverse_pc": reverse / cycles * 1e12,
        "input_mw": supplied / duration * 1e3,
        "output_mw": delivered / duration * 1e3,
        "vout_v": level,
        "vpeak_v": peak,
    }


def onset_drop(waves, period, cycles):
    """Largest fall of the storage below its first value over the first `cycles` periods, in mV.

    The source appears at the run's first point, so this is the storage's loss at the RF onset.
    """
    check_waves(waves)
    time = waves["time"]
    start, stop = window(time, period, time[0], cycles)
    storage = clip(waves, start, stop)["storage"]
    return 1e3 * (storage[0] - np.min(storage))


def measure(path, period, start, cycles, bench="ac"):
    return figures(read_raw(path), period, start, cycles, bench)


# POST SCRIPT of a sign-off run

def whole(value, name, origin):
    if value != round(value):
        raise RectifierError(f"{origin}: {name} = {value:g} is not a whole number of cycles")
    return int(round(value))


def post(run_dir, bench="ac"):
    """The numpy figures of one ac or burst run, its window as the deck printed it in run.log."""
    if not run_dir:
        raise RectifierError("no run folder: SIGNOFF_DIR is not set and --run-dir was not given")
    run_dir = Path(run_dir)
    log = run_dir / "run.log"
    period = read_figure(log, "rf_period_ns", RectifierError) * 1e-9
    settle = whole(read_figure(log, "settle_cycles", RectifierError), "settle_cycles", log)
    cycles = whole(read_figure(log, "measured_cycles", RectifierError), "measured_cycles", log)
    printed_pce = read_figure(log, "pce_pct", RectifierError)
    if printed_pce > 100:
        raise RectifierError(f"{log}: pce_pct = {printed_pce:g} by .meas, above 100 %, so the run is broken")

    waves = read_raw(run_dir / "run.raw")
    start = settle * period
    results = figures(waves, period, start, cycles, bench)
    inside = (waves["time"] >= start) & (waves["time"] <= start + cycles * period)
    ground_mv = 1e3 * np.max(np.abs(waves["ground"][inside]))
    if ground_mv < MIN_GROUND_MV:
        raise RectifierError(f"the block's gnd moves by {ground_mv:.3g} mV only, so it bypasses the package; "
                             "is no_auto_gnd set?")
    reported = {
        "pce_numpy_pct": results["pce_pct"],
        "pce_difference_pct": printed_pce - results["pce_pct"],
        **{name: value for name, value in results.items() if name != "pce_pct"},
        "ground_mv": ground_mv,
    }

    # second count of the deck's onset_drop_mv, over the settling cycles
    if bench == "ac":
        reported["onset_drop_numpy_mv"] = onset_drop(waves, period, settle)
    return reported


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m irilay.measure.rectifier",
        description="Efficiency, reverse charge, Vout/Vpeak and drift of the rectifier's ac or burst bench "
                    "from its raw file, over whole RF cycles.")
    parser.add_argument("raw", nargs="?", help="ngspice raw file of the ac or burst bench")
    parser.add_argument("--bench", choices=list(LOADS), default="ac",
                        help="ac: load at the storage; burst: load on the block's own vout and gnd (default ac)")
    parser.add_argument("--period", type=float, help="RF period, s")
    parser.add_argument("--start", type=float, help="window start, s")
    length = parser.add_mutually_exclusive_group()
    length.add_argument("--cycles", type=int, help="window length in whole periods")
    length.add_argument("--stop", type=float, help="window end, s (must be whole periods after the start)")
    parser.add_argument("--post", action="store_true",
                        help="post script of a sign-off run: run.raw and the window printed in run.log, "
                             "both in $SIGNOFF_DIR or --run-dir")
    parser.add_argument("--run-dir", help="run folder for --post (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    window = (args.raw, args.period, args.start, args.cycles, args.stop)
    if args.post and any(value is not None for value in window):
        parser.error("--post takes its raw file and window from the run folder")
    if not args.post:
        if args.run_dir:
            parser.error("--run-dir goes with --post")
        if args.raw is None or args.period is None or args.start is None or (args.cycles, args.stop) == (None, None):
            parser.error("give a raw file, --period, --start and --cycles or --stop (or --post)")

    try:
        if args.post:
            results = post(args.run_dir or os.environ.get("SIGNOFF_DIR"), args.bench)
        else:
            cycles = args.cycles
            if cycles is None:
                if not (math.isfinite(args.period) and args.period > 0):
                    raise RectifierError(f"period {args.period!r} is not a positive time")
                cycles = cycles_between(args.start, args.stop, args.period)
            results = measure(args.raw, args.period, args.start, cycles, args.bench)
    except RectifierError as error:
        print(f"rectifier: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
