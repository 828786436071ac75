import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from ..sizing.adc_study import FREQUENCY

HYSTERESIS_V = 0.05     # a rise counts once a net has climbed this far from its last low
STOPS = ("gnd", "vout", "rail", "gp", "nbias", "0")    # other supplies and ports end a pull-up path
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m)?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SwitchedError(MeasureError):
    pass


# NETLIST

def netlist_lines(path):
    """The lines of a SPICE netlist with continuations joined, each with its first line number."""
    path = Path(path)
    if not path.is_file():
        raise SwitchedError(f"{path} is missing")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def wire_caps(path):
    """Wiring capacitance per net from the Cw lines; a coupling capacitor counts on both of its nets."""
    caps = {}
    for number, line in netlist_lines(path):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        try:
            farads = value(words[3])
        except (IndexError, ValueError):
            raise SwitchedError(f"{path}:{number}: cannot read a capacitor from {line.strip()!r}") from None
        if farads < 0:
            raise SwitchedError(f"{path}:{number}: negative capacitance in {line.strip()!r}")
        for net in {words[1], words[2]}:
            caps[net] = caps.get(net, 0.0) + farads
    return caps


def pullup_nets(path, supply="vctl", stops=STOPS):
    """Nets reached from the supply through PMOS channels, without crossing another supply or port."""
    channels = {}
    for _, line in netlist_lines(path):
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and "pfet" in words[5]:
            drain, source = words[1], words[3]
            channels.setdefault(drain, set()).add(source)
            channels.setdefault(source, set()).add(drain)
    reached, queue = set(), [supply]
    while queue:
        for net in channels.get(queue.pop(), ()):
            if net not in reached and net != supply and net not in stops:
                reached.add(net)
                queue.append(net)
    return reached


# WAVEFORMS

def read_table(path):
    """A wrdata table with one time column and a header of vector names: {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise SwitchedError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SwitchedError(f"{path} is not a table of numbers ({error})") from None
    if len(names) < 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SwitchedError(f"{path} needs a header of names over at least two rows of as many numbers")
    if not np.isfinite(data).all():
        raise SwitchedError(f"{path} holds a value that is not a finite number")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_swing(values, hysteresis=HYSTERESIS_V):
    """The sum of every rise from a low to the next high; a turn smaller than the hysteresis is ripple."""
    total, low, high, rising = 0.0, values[0], values[0], False
    for level in values[1:]:
        if rising:
            if level > high:
                high = level
            elif high - level > hysteresis:
                total += high - low
                rising, low = False, level
        elif level < low:
            low = level
        elif level - low > hysteresis:
            rising, high = True, level
    return total + (high - low if rising else 0.0)


def net_name(vector):
    """x1.below from v(x1.below), without the instance path."""
    match = re.fullmatch(r"v\((.*)\)", vector, re.I)
    return match.group(1).split(".")[-1] if match else None


def swings_per_cycle(table, frequency=FREQUENCY, hysteresis=HYSTERESIS_V):
    """Each net's rising swing per RF cycle over the whole table, which should span whole cycles."""
    time = table["time"] if "time" in table else next(iter(table.values()))
    cycles = (time[-1] - time[0]) * frequency
    if cycles < 1:
        raise SwitchedError(f"the table spans {cycles:.2f} cycles, less than one")
    return {net_name(name): rising_swing(values, hysteresis) / cycles
            for name, values in table.items() if net_name(name)}


def mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# CHARGE

def switched_charge(caps, swings, frequency=FREQUENCY):
    """(net, farads, volts per cycle, amperes) for every net with both, the greatest current first."""
    rows = [(net, caps[net], swings[net], caps[net] * swings[net] * frequency) for net in caps if net in swings]
    return sorted(rows, key=lambda row: -row[3])


def read_caps(path):
    """A table of 'net farads' lines, such as device capacitance per net."""
    caps = {}
    for number, line in netlist_lines(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            caps[words[0]] = caps.get(words[0], 0.0) + value(words[1])
        except ValueError:
            raise SwitchedError(f"{path}:{number}: expected 'net farads', got {line.strip()!r}") from None
    return caps


def report(run_dir, netlist, wave, device_caps=None, supply="vctl", exclude=(), top=20):
    run_dir = Path(run_dir)
    wires = wire_caps(run_dir / netlist)
    devices = read_caps(run_dir / device_caps) if device_caps else {}
    table = read_table(run_dir / wave)
    swings = swings_per_cycle(table)
    driven = pullup_nets(run_dir / netlist, supply) - set(exclude)
    nets = set(wires) | set(devices)
    total = {net: wires.get(net, 0.0) + devices.get(net, 0.0) for net in nets}
    missing = sorted(driven - set(swings))
    if missing:
        raise SwitchedError(f"{wave} has no waveform of the driven nets {', '.join(missing)}")
    rows = switched_charge(total, swings)
    print(f"{'net':12} {'wire fF':>8} {'device fF':>9} {'rise V/cycle':>12} {'uA':>7}  from {supply}")
    for net, farads, swing, current in rows[:top]:
        print(f"{net:12} {wires.get(net, 0) * 1e15:8.1f} {devices.get(net, 0) * 1e15:9.1f} {swing:12.2f} "
              f"{current * 1e6:7.2f}  {'yes' if net in driven else 'no'}")
    wire_ua = sum(wires.get(net, 0.0) * swings[net] for net in driven) * FREQUENCY * 1e6
    all_ua = sum(total.get(net, 0.0) * swings[net] for net in driven) * FREQUENCY * 1e6
    print(f"wire_ua = {wire_ua:.3f}")
    print(f"switched_ua = {all_ua:.3f}")
    column = f"i({supply})"
    if column in table:
        drawn = -mean(table["time"], table[column]) * 1e6
        print(f"drawn_ua = {drawn:.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.measure.switched",
                                     description="Charge switched per net (capacitance times rising swing "
                                                 "per cycle times the RF frequency) against the supply's "
                                                 "mean current, from a run folder.")
    parser.add_argument("run_dir")
    parser.add_argument("--netlist", default="cell.spice", help="the cell's netlist, with its Cw lines")
    parser.add_argument("--wave", default="nets.txt", help="wrdata table with vector names and i(SUPPLY)")
    parser.add_argument("--device-caps", help="'net farads' lines of device capacitance")
    parser.add_argument("--supply", default="vctl")
    parser.add_argument("--exclude", nargs="*", default=[], help="nets left out of the sum")
    parser.add_argument("--top", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        report(args.run_dir, args.netlist, args.wave, args.device_caps, args.supply, args.exclude, args.top)
    except SwitchedError as error:
        print(f"switched: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
