import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import passive
from ..measure.switched import SwitchedError, wire_caps
from . import devices as device_table

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "wiring" / "extracted" / "cmp_adc.spice"

# FIT to the first comparator's extracted cell: signoff extract signoff/rectifier.toml cmp_adc at main 77e3484
# (layout built by make layouts from the same source), 2026-12-23, fitted by python3 -m irilay.sizing.wiring
PER_UM_F = 0.2188e-15           # a um of metal2 column, metal3 track or metal4 connector
PER_VIA_F = 0.0669e-15          # one via site, with the pads and the device terminal metal it stands for
STORED_TOLERANCE = 0.005        # the stored coefficients against a new fit, for their four digits

# The supplies' Cw sums hold every other net's capacitance to them. The Cw of vc is 151 fF, 2.6 times what its
# drawn wiring gives at the fit, 103 fF of it to gnd, taken to be the fringe of its two 22.6 um MIM units.
FIT_EXCLUDED = ("gnd", "vctl", "vc")

# PLANNED PLACEMENT: every pin runs a short metal2 stub from its terminal to the net's route and has two via
# sites, one on the device (as the fitted cell's stripe or gate via1) and one up to the route (its via2).
STUB_UM = 2.0
VIAS_PER_PIN = 2
SUPPLIES = ("vctl", "gnd", "vout", "vdrv", "rail")
GATE = "gp"
TERMINALS = {"mos": ("D", "G", "S"), "mim": ("c0", "c1")}

# DEVICE CAPACITANCE
QG_SWING_V = device_table.QG_SWING      # the table's gate charge is to this swing
UNIT_L_UM = 0.5                         # the table length that is scaled for longer gates


class WiringError(ValueError):
    pass


# FIGURES of a drawn block

def figures(wiring):
    """{net: (track um, via sites)} of a layout's `wiring`, as rows.draw_block records it."""
    if not wiring:
        raise WiringError("the layout records no wiring; it was not drawn by rows.draw_block")
    return {net: (drawn.length_um, drawn.vias) for net, drawn in wiring.items()}


# NON-NEGATIVE LEAST SQUARES

def nnls(matrix, target):
    """Non-negative least squares by trying every support set, exact for the few columns of a wiring fit."""
    matrix = np.asarray(matrix, dtype=float)
    target = np.asarray(target, dtype=float)
    if matrix.ndim != 2 or target.shape != (matrix.shape[0],):
        raise WiringError(f"a {matrix.shape} matrix and a {target.shape} target do not make a fit")
    rows, columns = matrix.shape
    if columns > 8:
        raise WiringError(f"{columns} coefficients is too many to fit by trying every support set")
    if rows < columns:
        raise WiringError(f"{rows} nets cannot fit {columns} coefficients")
    if not (np.isfinite(matrix).all() and np.isfinite(target).all()):
        raise WiringError("the fit's figures hold a value that is not a finite number")
    best, best_error = np.zeros(columns), float(target @ target)
    for size in range(1, columns + 1):
        for support in itertools.combinations(range(columns), size):
            part = matrix[:, support]
            solution, *_ = np.linalg.lstsq(part, target, rcond=None)
            if (solution < 0).any():
                continue
            residual = target - part @ solution
            error = float(residual @ residual)
            if error < best_error:
                best, best_error = np.zeros(columns), error
                best[list(support)] = solution
    return best


@dataclass(frozen=True)
class Fit:
    per_um_f: float
    per_via_f: float
    measured: dict          # net: extracted F
    estimated: dict         # net: fitted F

    @property
    def relative(self):
        return {net: self.estimated[net] / self.measured[net] - 1 for net in self.measured}

    @property
    def rms_f(self):
        return math.sqrt(sum((self.estimated[net] - self.measured[net]) ** 2 for net in self.measured)
                         / len(self.measured))

    @property
    def rms_relative(self):
        return math.sqrt(sum(error ** 2 for error in self.relative.values()) / len(self.relative))


def fit(drawn, caps, exclude=FIT_EXCLUDED):
    """Capacitance per um of track and per via site, from {net: (um, vias)} and the extracted {net: F}."""
    nets = sorted(net for net in drawn if net not in exclude)
    missing = [net for net in nets if net not in caps]
    if missing:
        raise WiringError(f"the extracted netlist has no Cw on the drawn nets {', '.join(missing)}; "
                          "is it the same cell?")
    extra = sorted(set(caps) - set(drawn))
    if extra:
        raise WiringError(f"the extracted netlist has Cw on nets that were not drawn: {', '.join(extra)}")
    if len(nets) < 2:
        raise WiringError(f"{len(nets)} nets left to fit, fewer than the two coefficients")
    for net in nets:
        length, vias = drawn[net]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x >= 0 for x in (length, vias)):
            raise WiringError(f"net {net}: {length!r} um and {vias!r} vias are no drawn figures")
        if not (math.isfinite(caps[net]) and caps[net] > 0):
            raise WiringError(f"net {net}: extracted {caps[net]!r} F is not a positive number")
    matrix = np.array([drawn[net] for net in nets], dtype=float)
    target = np.array([caps[net] for net in nets])
    per_um, per_via = nnls(matrix, target)
    estimated = dict(zip(nets, (matrix @ np.array([per_um, per_via])).tolist()))
    return Fit(float(per_um), float(per_via), {net: caps[net] for net in nets}, estimated)


def fit_cell(netlist=EXTRACTED, block=None):
    """The fit of a block drawn by rows.draw_block (the first comparator by default) to its extracted netlist,
    and the block's recorded wiring."""
    if block is None:
        from ..blocks import CmpAdc
        block = CmpAdc()
    try:
        caps = wire_caps(netlist)
    except SwitchedError as error:
        raise WiringError(str(error)) from None
    if not caps:
        raise WiringError(f"{netlist} holds no Cw line, so it is no extracted netlist with wiring")
    drawn = getattr(block.layout(), "wiring", None)
    return fit(figures(drawn), caps), drawn


# ESTIMATE from a planned placement

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WiringError(f"{name} is {value!r}, not a finite number")
    return float(value)


def kind(device):
    symbol = device.symbol.split("/")[-1]
    if symbol.startswith(("nfet", "pfet")):
        return "mos"
    if symbol.startswith("cap_mim"):
        return "mim"
    raise WiringError(f"{device.ref}: no wiring or device estimate for a {symbol}")


def pins(devices):
    """{net: [device ref, ...]}, one entry a terminal (source, gate and drain of a MOS, both plates of a MIM)."""
    found = {}
    refs = set()
    for device in devices:
        if device.ref in refs:
            raise WiringError(f"device {device.ref} is listed twice")
        refs.add(device.ref)
        for terminal in TERMINALS[kind(device)]:
            net = device.nets.get(terminal)
            if not net:
                raise WiringError(f"{device.ref} has no net on its terminal {terminal}")
            found.setdefault(net, []).append(device.ref)
    return found


def estimate(placement, devices, exclude=SUPPLIES + (GATE,), per_um_f=PER_UM_F, per_via_f=PER_VIA_F,
             stub_um=STUB_UM, vias_per_pin=VIAS_PER_PIN):
    """{net: F} from each device's planned centre (ref: (x, y) in um): the half perimeter of the net's pins'
    bounding box and a stub a pin as track, VIAS_PER_PIN via sites a pin, times the fitted coefficients."""
    devices = list(devices)
    if not devices:
        raise WiringError("no devices to estimate")
    found = pins(devices)
    refs = {device.ref for device in devices}
    unplaced = sorted(refs - set(placement))
    if unplaced:
        raise WiringError(f"the placement has no place for {', '.join(unplaced)}")
    unknown = sorted(set(placement) - refs)
    if unknown:
        raise WiringError(f"the placement places {', '.join(unknown)}, which are not devices of the block")
    where = {}
    for ref, place in placement.items():
        try:
            x, y = place
        except (TypeError, ValueError):
            raise WiringError(f"{ref}: place {place!r} is not an (x, y) pair in um") from None
        where[ref] = (number(f"{ref} x", x), number(f"{ref} y", y))
    for name, value in (("per_um_f", per_um_f), ("per_via_f", per_via_f), ("stub_um", stub_um),
                        ("vias_per_pin", vias_per_pin)):
        if number(name, value) < 0:
            raise WiringError(f"{name} is {value}, below zero")

    caps = {}
    for net, refs_on in found.items():
        if net in exclude:
            continue
        xs = [where[ref][0] for ref in refs_on]
        ys = [where[ref][1] for ref in refs_on]
        length = (max(xs) - min(xs)) + (max(ys) - min(ys)) + stub_um * len(refs_on)
        caps[net] = length * per_um_f + vias_per_pin * len(refs_on) * per_via_f
    return caps


def flat(nets, farads):
    """The same wiring capacitance on every net, for a candidate with no placement yet."""
    farads = number("the flat wiring capacitance", farads)
    if farads < 0:
        raise WiringError(f"the flat wiring capacitance is {farads}, below zero")
    nets = list(nets)
    if not nets:
        raise WiringError("no nets to give a flat wiring capacitance")
    for net in nets:
        if not isinstance(net, str) or not net.strip() or net != net.strip() or " " in net:
            raise WiringError(f"{net!r} is no net name")
    if len(set(nets)) != len(nets):
        raise WiringError("a net is listed twice")
    return {net: farads for net in nets}


# ANNOTATION of a SPICE netlist

NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}     # by element letter; X ends on its cell
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")     # parameter expressions, which hold spaces


def element_name(index, net):
    return f"CW{index}_{re.sub(r'[^A-Za-z0-9_]', '_', net)}"


def subckt_span(lines, subckt, path):
    """Indices of the .subckt line of `subckt` and of its .ends in the file's raw lines."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
                start = index
        elif words[0].lower() == ".subckt":
            raise WiringError(f"{path}: .subckt {subckt} opens another subckt before its .ends")
        elif words[0].lower() == ".ends":
            end = index
            break
    if start is None:
        raise WiringError(f"{path} has no .subckt {subckt}")
    if end is None:
        raise WiringError(f"{path}: .subckt {subckt} has no .ends")
    return start, end


def subckt_nets(lines, start, end):
    """Port and element node names of a subckt, with its element names, continuation lines joined."""
    joined = []
    for line in lines[start:end]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    header = joined[0].split()
    nets = {word for word in header[2:] if "=" not in word}
    names = set()
    for line in joined[1:]:
        words = QUOTED.sub(" ", line).split()
        if not words or words[0][0] in "*.":
            continue
        names.add(words[0].lower())
        nodes = [word for word in words[1:] if "=" not in word]
        letter = words[0][0].lower()
        nets.update(nodes[:-1] if letter == "x" else nodes[:NODES.get(letter, len(nodes))])
    return nets, names


def annotate(netlist_path, subckt, caps, out=None):
    """Estimated wiring as 'CW<index>_<net> <net> gnd <F>' lines before the .ends of `subckt`, in place or
    into `out`. Refuses a missing file or subckt, a net the subckt does not hold and a negative value."""
    path = Path(netlist_path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    if not caps:
        raise WiringError("no wiring capacitance to write")
    lines = path.read_text().splitlines()
    start, end = subckt_span(lines, subckt, path)
    nets, names = subckt_nets(lines, start, end)
    if "gnd" not in nets:
        raise WiringError(f"{path}: .subckt {subckt} has no net gnd for the capacitors' other end")
    added = []
    for index, (net, farads) in enumerate(caps.items()):
        if net not in nets:
            raise WiringError(f"{path}: .subckt {subckt} has no net {net}")
        farads = number(f"the wiring of {net}", farads)
        if farads < 0:
            raise WiringError(f"the wiring of {net} is {farads} F, below zero")
        name = element_name(index, net)
        if name.lower() in names:
            raise WiringError(f"{path}: .subckt {subckt} already holds {name}; is it annotated already?")
        added.append(f"{name} {net} gnd {farads:.6g}")
    lines[end:end] = added
    target = Path(out) if out else path
    target.write_text("\n".join(lines) + "\n")
    return target


# DEVICE CAPACITANCE per net

def worst_figure(table, device, figure, length="l0p5"):
    return device_table.worst(table, device, figure, "high", length)[1]


def device_caps(devices, table=None):
    """{net: F} of gate and junction capacitance at the table's worst corner, and of MIM capacitors.

    Gate: the unit's gate charge to QG_SWING_V with the Miller charge, over that swing, times W and L/0.5 um.
    Junction: the drain junction at 0 V, the larger figure, on the drain and on a source that is not the body.
    MIM: the hand figure at the corner with the most capacitance, on both plates as a coupling capacitor is.
    """
    table = device_table.load() if table is None else table
    caps = {}

    def add(net, farads):
        caps[net] = caps.get(net, 0.0) + farads

    for device in devices:
        found = kind(device)
        try:
            w, l, multiplier = (float(device.params["W"]), float(device.params["L"]),
                                float(device.params.get("mult", device.params.get("MF", 1))))
        except (KeyError, ValueError):
            raise WiringError(f"{device.ref}: W, L or mult of {device.params} is missing or no number") from None
        w, l, multiplier = (number(f"{device.ref} {name}", value) for name, value in
                            (("W", w), ("L", l), ("mult", multiplier)))
        if w <= 0 or l <= 0 or multiplier <= 0:
            raise WiringError(f"{device.ref}: W {w}, L {l} and mult {multiplier} must be positive")
        if found == "mim":
            farads = max(passive.hand_cap_ff(corner, w, l, 1) for corner in passive.CORNERS) * multiplier * 1e-15
            add(device.nets["c0"], farads)
            add(device.nets["c1"], farads)
            continue
        name = device.symbol.split("/")[-1].removesuffix(".sym")
        if name not in device_table.DEVICES.values():
            raise WiringError(f"{device.ref}: the device table has no {name}")
        gate = worst_figure(table, name, "qg_fc_per_um") / QG_SWING_V * l / UNIT_L_UM
        junction = worst_figure(table, name, "cj_0v_ff_per_um")
        width = w * multiplier
        add(device.nets["G"], gate * width * 1e-15)
        add(device.nets["D"], junction * width * 1e-15)
        if device.nets["S"] != device.nets.get("B"):
            add(device.nets["S"], junction * width * 1e-15)
    return caps


def write_caps(path, caps, note):
    """'net farads' lines that irilay.measure.switched.read_caps reads, under a comment line."""
    lines = [f"# {note}"] + [f"{net} {farads:.6g}" for net, farads in sorted(caps.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# DRAWN AGAINST PLANNED: each net's extracted wiring beside its estimate from the planned placement

OVER = 2.0              # a net whose drawn wiring is more than this times its estimate is redrawn or explained


@dataclass(frozen=True)
class Compared:
    net: str
    estimated: float        # F
    extracted: float        # F

    @property
    def ratio(self):
        return self.extracted / self.estimated

    @property
    def over(self):
        return self.ratio > OVER


def compare(estimated, extracted):
    """[Compared] for every net of the estimate, largest ratio first, ties by name.

    Refuses an empty estimate, a net of the estimate that the extracted netlist lacks (it is another cell, or
    the net was renamed), and a figure that is not a positive finite number."""
    if not estimated:
        raise WiringError("the estimate holds no net")
    missing = sorted(set(estimated) - set(extracted))
    if missing:
        raise WiringError(f"the extracted netlist has no Cw on the estimated nets {', '.join(missing)}; "
                          "is it the same cell?")
    found = []
    for net in estimated:
        for name, figure in (("estimated", estimated[net]), ("extracted", extracted[net])):
            if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not (math.isfinite(figure)
                                                                                        and figure > 0):
                raise WiringError(f"net {net}: the {name} {figure!r} F is not a positive number")
        found.append(Compared(net, float(estimated[net]), float(extracted[net])))
    return sorted(found, key=lambda row: (-row.ratio, row.net))


def compare_lines(rows):
    lines = [f"{'net':10} {'estimated fF':>12} {'extracted fF':>12} {'ratio':>6}"]
    for row in rows:
        flag = f"  over {OVER:g} times" if row.over else ""
        lines.append(f"{row.net:10} {row.estimated * 1e15:12.2f} {row.extracted * 1e15:12.2f} {row.ratio:6.2f}{flag}")
    estimated = sum(row.estimated for row in rows)
    extracted = sum(row.extracted for row in rows)
    lines.append(f"nets = {len(rows)}, over {OVER:g} times: {sum(row.over for row in rows)}")
    lines.append(f"sum_estimated_ff = {estimated * 1e15:.1f}")
    lines.append(f"sum_extracted_ff = {extracted * 1e15:.1f}")
    return lines


# REPORT

def hand_lines(fit_found, wiring, net):
    drawn = wiring[net]
    length = drawn.length_um
    hand = length * fit_found.per_um_f + drawn.vias * fit_found.per_via_f
    return [
        f"{net}: metal2 {drawn.metal2 / 1000:.1f} um, metal3 {drawn.metal3 / 1000:.1f} um, "
        f"metal4 {drawn.metal4 / 1000:.1f} um, via1 {drawn.via1}, via2 {drawn.via2}, via3 {drawn.via3}",
        f"{net}: {length:.1f} um x {fit_found.per_um_f * 1e15:.4f} fF + {drawn.vias} x "
        f"{fit_found.per_via_f * 1e15:.4f} fF = {hand * 1e15:.2f} fF, "
        f"extracted Cw {fit_found.measured[net] * 1e15:.2f} fF",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.sizing.wiring",
                                     description="Capacitance per um of track and per via fitted to the first "
                                                 "comparator's extracted netlist.")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="the extracted cmp_adc netlist")
    parser.add_argument("--net", action="append", default=[], help="a net worked by hand from the fit")
    parser.add_argument("--compare", metavar="CELL",
                        help="instead of the fit, a chosen candidate's extracted wiring (--netlist) net by net beside "
                             "the estimate from its planned placement")
    args = parser.parse_args(argv)
    if args.compare:
        return compare_main(args.compare, args.netlist)
    try:
        found, drawn = fit_cell(args.netlist)
        for net in args.net:
            if net not in found.measured:
                raise WiringError(f"net {net} is not among the fitted nets")
    except WiringError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    print(f"{'net':10} {'extracted fF':>12} {'fit fF':>8} {'error':>7}")
    for net in sorted(found.measured, key=lambda net: found.relative[net]):
        print(f"{net:10} {found.measured[net] * 1e15:12.2f} {found.estimated[net] * 1e15:8.2f} "
              f"{found.relative[net]:+7.1%}")
    print(f"nets = {len(found.measured)} (left out: {', '.join(FIT_EXCLUDED)})")
    print(f"per_um_ff = {found.per_um_f * 1e15:.4f}")
    print(f"per_via_ff = {found.per_via_f * 1e15:.4f}")
    print(f"rms_ff = {found.rms_f * 1e15:.2f}")
    print(f"rms_relative = {found.rms_relative:.3f}")
    print(f"relative_range = {min(found.relative.values()):+.3f} .. {max(found.relative.values()):+.3f}")
    print(f"sum_extracted_ff = {sum(found.measured.values()) * 1e15:.1f}")
    print(f"sum_fit_ff = {sum(found.estimated.values()) * 1e15:.1f}")
    for net in args.net:
        print("\n".join(hand_lines(found, drawn, net)))
    stale = [f"{name} {stored * 1e15:.4f} fF against {fitted * 1e15:.4f} fF"
             for name, stored, fitted in (("PER_UM_F", PER_UM_F, found.per_um_f),
                                          ("PER_VIA_F", PER_VIA_F, found.per_via_f))
             if abs(stored - fitted) > STORED_TOLERANCE * fitted]
    if stale:
        print(f"wiring: error: the stored coefficients are not this fit: {'; '.join(stale)}", file=sys.stderr)
        return 1
    return 0


def compare_main(name, netlist):
    from .candidates import CANDIDATES, CandidateError, comparator, estimated_wiring
    try:
        if name not in CANDIDATES:
            raise WiringError(f"{name} is no comparator candidate of the sizing study")
        estimated = estimated_wiring(comparator(name))
        try:
            extracted = wire_caps(netlist)
        except (SwitchedError, OSError) as error:
            raise WiringError(str(error)) from None
        if not extracted:
            raise WiringError(f"{netlist} holds no Cw line, so it is no extracted netlist with wiring")
        rows = compare(estimated, extracted)
    except (WiringError, CandidateError) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(compare_lines(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
