import argparse
import json
import math
import sys
import tomllib
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
OUTPUT = ROOT / "build" / "sizing" / "rectifier.json"

# OPERATING POINTS of the specification's rows
V_PEAK = 3.8
FREQUENCY = 13.56e6
I_LOAD = 1e-3
V_DC = 3.3
DC_DROP_BUDGET = 0.150           # both switches at 1 mA with any static offset, from the DC row
L_UM = 0.5
CHOSEN = "adc"                   # the comparator with adaptive delay compensation, by the study

# WIDTH SEARCH in um
PMOS_WIDTHS = range(40, 1201, 10)
NMOS_WIDTHS = range(20, 801, 10)


class BudgetError(ValueError):
    """The budget cannot be met; `row` names the specification row that fails."""

    def __init__(self, row, message, rows=None):
        self.rows = rows or [row]
        super().__init__(f"{', '.join(self.rows)}: {message}")
        self.row = row


class TableError(ValueError):
    pass


# LIMITS of the specification, read from the locked file and never retyped

def limits(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"limits file {path} is not valid TOML: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    wanted = {"pce": "min", "vout_ratio": "min", "dc_efficiency": "min", "control_current": "max",
              "reverse_charge": "max"}
    found = {}
    for name, bound in wanted.items():
        if name not in rows or bound not in rows[name]:
            raise TableError(f"limits file {path} has no {bound} for row {name}")
        found[name] = float(rows[name][bound])
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise TableError(f"limits file {path} names no corner")
    return found, corners


# FIGURES OF ONE CORNER

@dataclass(frozen=True)
class Devices:
    ronw_n: dict              # |Vgs| in V -> Ron W in kOhm um, NMOS
    ronw_p: dict              # the same, PMOS
    qg_n_fc_per_um: float     # NMOS gate charge to 3.5 V with the Miller charge


@dataclass(frozen=True)
class Comparator:
    t_on_ns: float            # rail rising through vout to the switch turning on
    t_off_ns: float           # rail falling through vout to the switch turning off, with any advance
    q_pc_per_um: float        # switching charge a cycle for each um of switch width
    q_fixed_pc: float         # switching charge a cycle of the driver itself
    i_static_ua: float        # one comparator with its share of the bias
    offset_mv: float          # static offset at DC, rail above vout


@dataclass(frozen=True)
class Corner:
    name: str
    devices: Devices
    comparator: Comparator
    faulted: Comparator = None   # the comparator with its bias mirror output at a tenth


def ron_ohm(table, vgs, width_um):
    """On-resistance at a gate drive, interpolated linearly in 1/Ron between the tabulated drives."""
    points = sorted(table.items())
    if vgs <= points[0][0]:
        ronw = points[0][1]
    elif vgs >= points[-1][0]:
        ronw = points[-1][1]
    else:
        for (v1, r1), (v2, r2) in zip(points, points[1:]):
            if v1 <= vgs <= v2:
                g = 1 / r1 + (vgs - v1) / (v2 - v1) * (1 / r2 - 1 / r1)
                ronw = 1 / g
                break
    return ronw * 1000 / width_um


# AC CONDUCTION

def half_cycle(v_peak, v_out, resistance, t_on_ns, t_off_ns, frequency=FREQUENCY):
    """Mean current, charges and conduction loss of one rectified half cycle through `resistance`.

    Conduction starts t_on after the rail rises through vout and stops t_off after it falls through it;
    the current after the falling crossing flows backwards and is the reverse charge. The integrals of
    (Vp sin x - Vo) and its square are taken in closed form.
    """
    omega = 2 * math.pi * frequency
    if v_out >= v_peak:
        return {"i_mean": 0.0, "q_forward": 0.0, "q_reverse": 0.0, "p_loss": 0.0, "theta": math.pi / 2}
    theta = math.asin(max(v_out, 0.0) / v_peak)
    start = theta + omega * t_on_ns * 1e-9
    cross = math.pi - theta
    stop = max(start, cross + omega * t_off_ns * 1e-9)

    def charge(x):
        return -v_peak * math.cos(x) - v_out * x

    def square(x):
        return v_peak ** 2 * (x / 2 - math.sin(2 * x) / 4) + 2 * v_peak * v_out * math.cos(x) + v_out ** 2 * x

    q_forward = max(0.0, charge(min(cross, stop)) - charge(start)) / (resistance * omega) if start < cross else 0.0
    turn = max(start, cross)
    q_reverse = -(charge(stop) - charge(turn)) / (resistance * omega) if stop > turn else 0.0
    p_loss = (square(stop) - square(start)) / (resistance * math.pi)
    return {
        "i_mean": (q_forward - q_reverse) * omega / math.pi,
        "q_forward": q_forward,
        "q_reverse": q_reverse,
        "p_loss": p_loss,
        "theta": theta,
    }


def solve_vout(v_peak, resistance, i_out, t_on_ns, t_off_ns):
    """The output voltage at which the rectified mean current equals `i_out`, by bisection."""
    low, high = 0.0, v_peak
    if half_cycle(v_peak, low, resistance, t_on_ns, t_off_ns)["i_mean"] < i_out:
        return None
    for _ in range(40):
        middle = (low + high) / 2
        if half_cycle(v_peak, middle, resistance, t_on_ns, t_off_ns)["i_mean"] > i_out:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# PREDICTIONS

@dataclass
class Prediction:
    corner: str
    pce_pct: float
    vout_ratio: float
    reverse_pct: float
    dc_efficiency_pct: float
    dc_drop_mv: float
    control_ua: float
    ron_p_ohm: float
    ron_n_ohm: float
    switching_pc: float
    losses_uw: dict = field(default_factory=dict)


def predict(corner, wp_um, wn_um, comparator=None):
    """Figures of the rectifier at one corner for switch widths wp and wn (um)."""
    comparator = comparator or corner.comparator
    devices = corner.devices
    control = 2 * comparator.i_static_ua * 1e-6
    switching = comparator.q_pc_per_um * wp_um + comparator.q_fixed_pc
    i_switching = 2 * switching * 1e-12 * FREQUENCY

    # AC: PMOS gate pulled to ground, source at vout; NMOS gate on the other rail near its peak
    vout = V_DC
    for _ in range(4):
        r_p = ron_ohm(devices.ronw_p, vout, wp_um)
        r_n = ron_ohm(devices.ronw_n, V_PEAK * 0.95, wn_um)
        solved = solve_vout(V_PEAK, r_p + r_n, I_LOAD + control + i_switching,
                            comparator.t_on_ns, comparator.t_off_ns)
        if solved is None:
            return None
        vout = solved
    cycle = half_cycle(V_PEAK, vout, r_p + r_n, comparator.t_on_ns, comparator.t_off_ns)
    p_out = vout * I_LOAD
    p_gate_n = 2 * devices.qg_n_fc_per_um * 1e-15 * wn_um * V_PEAK * FREQUENCY
    p_in = vout * cycle["i_mean"] + cycle["p_loss"] + p_gate_n
    losses = {
        "conduction": cycle["p_loss"] * 1e6,
        "switching": vout * i_switching * 1e6,
        "control": vout * control * 1e6,
        "nmos_gates": p_gate_n * 1e6,
    }

    # DC: one PMOS and one NMOS conduct all the time
    r_dc = ron_ohm(devices.ronw_p, V_DC - 0.1, wp_um) + ron_ohm(devices.ronw_n, V_DC, wn_um)
    drop = (I_LOAD + control) * r_dc + comparator.offset_mv * 1e-3
    dc_efficiency = (V_DC - drop) * I_LOAD / (V_DC * (I_LOAD + control))

    return Prediction(
        corner=corner.name,
        pce_pct=100 * p_out / p_in,
        vout_ratio=vout / V_PEAK,
        reverse_pct=100 * cycle["q_reverse"] / cycle["q_forward"] if cycle["q_forward"] else math.inf,
        dc_efficiency_pct=100 * dc_efficiency,
        dc_drop_mv=1000 * drop,
        control_ua=control * 1e6,
        ron_p_ohm=r_p,
        ron_n_ohm=r_n,
        switching_pc=switching,
        losses_uw=losses,
    )


def worst(predictions, figure, sense):
    """The prediction that is worst for `figure`: the least where sense is 'min', the greatest for 'max'."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    pick = min if sense == "min" else max
    return pick(predictions, key=lambda prediction: getattr(prediction, figure))


CHECKS = (("pce", "pce_pct", "min"), ("vout_ratio", "vout_ratio", "min"),
          ("dc_efficiency", "dc_efficiency_pct", "min"), ("control_current", "control_ua", "max"),
          ("reverse_charge", "reverse_pct", "max"))


def misses(predictions, bounds):
    """Rows that some corner misses, as (row, worst prediction)."""
    found = []
    for row, figure, sense in CHECKS:
        bad = worst(predictions, figure, sense)
        value = getattr(bad, figure)
        if (sense == "min" and value < bounds[row]) or (sense == "max" and value > bounds[row]):
            found.append((row, bad))
    drop = worst(predictions, "dc_drop_mv", "max")
    if drop.dc_drop_mv > DC_DROP_BUDGET * 1000:
        found.append(("dc_drop", drop))
    return found


def size(corners, bounds, pmos_widths=PMOS_WIDTHS, nmos_widths=NMOS_WIDTHS):
    """Widths at the best PCE of the worst corner among those that meet every row.

    Refuses a budget that no width meets, naming a row that no width in the search meets on its own,
    or else the first row missed at the unconstrained optimum, where the rows pull against each other.
    """
    rows = [row for row, _, _ in CHECKS] + ["dc_drop"]
    reachable = set()
    best = unconstrained = None
    for wp in pmos_widths:
        for wn in nmos_widths:
            predictions = [predict(corner, wp, wn) for corner in corners]
            if any(prediction is None for prediction in predictions):
                continue
            score = worst(predictions, "pce_pct", "min").pce_pct
            failing = misses(predictions, bounds)
            reachable.update(set(rows) - {row for row, _ in failing})
            if unconstrained is None or score > unconstrained[0]:
                unconstrained = (score, wp, wn, predictions, failing)
            if not failing and (best is None or score > best[0]):
                best = (score, wp, wn, predictions)
    if unconstrained is None:
        raise BudgetError("vout_ratio", "no width in the search carries 1 mA at 3.8 V peak at every corner")
    if best is None:
        unreachable = [row for row in rows if row not in reachable]
        _, wp, wn, predictions, failing = unconstrained
        if unreachable:
            row = unreachable[0]
            prediction = dict(failing).get(row) or predictions[0]
            raise BudgetError(row, f"no width in the search meets {'it' if len(unreachable) == 1 else 'them'}; "
                                   f"at the best widths (PMOS {wp} um, NMOS {wn} um), {prediction.corner} gives "
                                   f"{describe(prediction)}", unreachable)
        row, prediction = failing[0]
        raise BudgetError(row, f"no width meets every row at once; the best widths (PMOS {wp} um, NMOS {wn} um) "
                               f"miss it at {prediction.corner}: {describe(prediction)}")
    _, wp, wn, predictions = best
    return wp, wn, predictions


def describe(prediction):
    return (f"PCE {prediction.pce_pct:.1f} %, Vout/Vpeak {prediction.vout_ratio:.3f}, "
            f"reverse {prediction.reverse_pct:.2f} %, DC {prediction.dc_efficiency_pct:.2f} % "
            f"(drop {prediction.dc_drop_mv:.0f} mV), control {prediction.control_ua:.1f} uA")


def allowed_turn_off_ns(corner, wp_um, wn_um, reverse_pct, comparator=None):
    """Longest effective turn-off delay that keeps the reverse charge at `reverse_pct`, by bisection."""
    comparator = comparator or corner.comparator
    low, high = 0.0, 20.0
    for _ in range(50):
        middle = (low + high) / 2
        trial = predict(corner, wp_um, wn_um, replace(comparator, t_off_ns=middle))
        if trial is not None and trial.reverse_pct <= reverse_pct:
            low = middle
        else:
            high = middle
    return low


def study(corners, bounds):
    """The whole sizing record: widths, predicted and faulted figures, and the turn-off budget."""
    wp, wn, predictions = size(corners, bounds)
    record = {"widths_um": {"pmos": wp, "nmos": wn, "l": L_UM}, "corners": {}, "faults": {}}
    for corner, prediction in zip(corners, predictions):
        record["corners"][corner.name] = asdict(prediction)
        record["corners"][corner.name]["turn_off_allowed_ns"] = allowed_turn_off_ns(
            corner, wp, wn, bounds["reverse_charge"])
    quarter = [predict(corner, wp / 4, wn) for corner in corners]
    record["faults"]["high_side_quarter"] = {c.name: asdict(p) if p else None for c, p in zip(corners, quarter)}
    tenth = [predict(corner, wp, wn, corner.faulted) if corner.faulted else None for corner in corners]
    record["faults"]["bias_mirror_tenth"] = {c.name: asdict(p) if p else None for c, p in zip(corners, tenth)}
    return record


def main(argv=None):
    from .tables import load_corners

    parser = argparse.ArgumentParser(prog="python -m irilay.sizing.rectifier",
                                     description="Size the rectifier's switches from the device and comparator tables.")
    parser.add_argument("--out", default=str(OUTPUT), help=f"sizing record (default {OUTPUT})")
    parser.add_argument("--comparator", default=CHOSEN, choices=("adc", "cg"),
                        help=f"comparator whose characterisation sets the delays and charges (default {CHOSEN})")
    args = parser.parse_args(argv)
    try:
        bounds, names = limits()
        corners = load_corners(names, args.comparator)
        record = study(corners, bounds)
        record["comparator"] = args.comparator
    except (BudgetError, TableError) as error:
        print(f"irilay.sizing.rectifier: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_suffix(".json.part")
    scratch.write_text(json.dumps(record, indent=1) + "\n")
    scratch.replace(out)
    widths = record["widths_um"]
    print(f"PMOS {widths['pmos']} um, NMOS {widths['nmos']} um, L {widths['l']} um")
    for name, figures in record["corners"].items():
        print(f"{name}: PCE {figures['pce_pct']:.1f} %, Vout/Vpeak {figures['vout_ratio']:.3f}, "
              f"reverse {figures['reverse_pct']:.2f} %, DC {figures['dc_efficiency_pct']:.2f} %, "
              f"control {figures['control_ua']:.1f} uA, turn-off allowed {figures['turn_off_allowed_ns']:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
