import argparse
import datetime
import json
import math
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import por_devices
from .por_devices import PorTableError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "por.limits.toml"
OUTPUT = ROOT / "build" / "sizing" / "por.json"
CHECK_RUNS = ROOT / "build" / "sizing" / "por_check"
CHECK_RECORD = Path(__file__).resolve().parent / "data" / "por_check_tt.json"
COMMAND = "python3 -m irilay.sizing.por"

# TARGETS
CENTRE_V = 2.6
HYSTERESIS_TARGET_MV = 150
SIGMAS = 3
CENTRE_TOLERANCE_MV = 5
RAMP_TOP_V = 4.0                  # the ramp bench's top, above the faulted release
FAULT_SCALE = 0.8                 # bottom leg a fifth shorter

# REFERENCE: VBE of Q3 plus I R2, with I = dVBE / R1 from Q1 against N units of Q2
N_UNITS = 8
I_REF_NA = 100                    # each of the three branches at tt
RATIO_SEARCH = (2.0, 30.0, 0.001)   # R2/R1 from, to, step

# DIVIDER
DIVIDER_TOTAL_MOHM = 10.0
SEGMENT_MAX_UM = 250              # longest segment of one leg

# COMPARATOR delay estimate, until the drawn comparator's delay replaces it
CMP_NODE_FF = 20                  # first-stage output node
CMP_SWING_V = 1.3                 # swing that flips the next stage

LENGTH_STEP_UM = 0.01

# COMPARATOR'S PULL-UP: a copy of the loop's mirror current into the pair's output (W, L in um of the block's MO1 and
# of the mirror it copies), which the pair must outweigh before the output falls, an offset that raises the release
PULL_UP_W_L = (0.42, 20)
MIRROR_W_L = (20, 20)


class PorBudgetError(ValueError):
    pass


# LIMITS of the lock

def seconds(text):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([munp]?)\s*", str(text))
    if not match:
        raise PorBudgetError(f"cannot read the ramp time {text!r}")
    return float(match.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]


def limits(path=LIMITS):
    """Release window, least hysteresis, corner names and ramp times from the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PorBudgetError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise PorBudgetError(f"limits file {path} is not valid TOML: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name, keys in (("release", ("min", "max")), ("hysteresis", ("min",)), ("held_low", ())):
        if name not in rows or any(key not in rows[name] for key in keys):
            raise PorBudgetError(f"limits file {path} has no row {name} with {' and '.join(keys) or 'its ramps'}")
    ramps = rows["held_low"].get("at", {}).get("tramp")
    if not ramps:
        raise PorBudgetError(f"limits file {path} gives no tramp for held_low")
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners:
        raise PorBudgetError(f"limits file {path} names no corner")
    bounds = {"release_min": float(rows["release"]["min"]), "release_max": float(rows["release"]["max"]),
              "hysteresis_min_mv": float(rows["hysteresis"]["min"])}
    return bounds, corners, sorted((seconds(ramp) for ramp in ramps), reverse=True)


# DEVICE FIGURES of one corner

@dataclass(frozen=True)
class Figures:
    name: str
    currents_na: tuple
    vbe_v: tuple
    pnp_pair_mv: float
    ohm_per_um: float
    ends_ohm: float
    res_pair_pct: float
    res_pair_length_um: float
    mos: dict                     # role: table figures with w_um, l_um and current_na

    def vbe(self, current_na):
        """VBE of one unit, linear in ln(I) between the tabulated currents; never extrapolated."""
        currents = self.currents_na
        if not currents[0] <= current_na <= currents[-1]:
            raise PorBudgetError(f"{self.name}: {current_na:.3g} nA is outside the table's PNP currents "
                                 f"({currents[0]:g} to {currents[-1]:g} nA)")
        for (i1, v1), (i2, v2) in zip(zip(currents, self.vbe_v), zip(currents[1:], self.vbe_v[1:])):
            if i1 <= current_na <= i2:
                return v1 + (v2 - v1) * math.log(current_na / i1) / math.log(i2 / i1)

    def vt_eff(self, current_na):
        """dVBE / dln(I) around a current."""
        return (self.vbe(current_na * 1.05) - self.vbe(current_na / 1.05)) / math.log(1.05 ** 2)

    def resistance(self, segments):
        """Ohms of segment lengths (um) in series, at the table's width."""
        return sum(self.ohm_per_um * length + self.ends_ohm for length in segments)

    def res_sigma(self, segments):
        """Relative 1-sigma of one resistor of these segments, by the model's 1/sqrt(area) law."""
        return self.res_pair_pct / 100 / math.sqrt(2) * math.sqrt(self.res_pair_length_um / sum(segments))

    def gm_over_id(self, role):
        figures = self.mos[role]
        return math.log(2) / (figures["vgs_2x_v"] - figures["vgs_v"])


def corner_figures(table, names):
    """Figures of every named corner from a loaded table; a corner the table lacks is refused."""
    missing = [name for name in names if name not in table.get("corners", {})]
    if missing:
        raise PorBudgetError(f"the reset device table has no corner {', '.join(missing)}")
    length = float(table["resistor"]["pair_length_um"])
    found = []
    for name in names:
        entry = table["corners"][name]
        mos = {role: dict(entry["mos"][role], w_um=table["mos"][role]["w_um"], l_um=table["mos"][role]["l_um"],
                          current_na=table["mos"][role]["current_na"]) for role in por_devices.MOS_ROLES}
        found.append(Figures(
            name=name,
            currents_na=tuple(float(value) for value in table["pnp"]["currents_na"]),
            vbe_v=tuple(float(value) for value in entry["pnp"]["vbe_v"]),
            pnp_pair_mv=float(entry["pnp"]["pair_sigma_mv"]),
            ohm_per_um=float(entry["resistor"]["ohm_per_um"]),
            ends_ohm=float(entry["resistor"]["ends_ohm"]),
            res_pair_pct=float(entry["resistor"]["pair_sigma_pct"]),
            res_pair_length_um=length,
            mos=mos,
        ))
    return found


def load(path=por_devices.DEFAULT, names=None):
    if names is None:
        _, names, _ = limits()
    try:
        table = por_devices.load(path, names)
    except PorTableError as error:
        raise PorBudgetError(str(error)) from None
    return corner_figures(table, names)


# DESIGN

@dataclass(frozen=True)
class Design:
    r1_um: tuple                  # segment lengths, all at the table's width
    r2_um: tuple
    top_um: tuple                 # top leg, always in circuit
    hysteresis_um: tuple          # top segment shorted once reset is released
    bottom_um: tuple              # one Resistor instance; the fault shortens it
    ratio: float                  # R2/R1 at tt


def snap(length):
    return round(round(length / LENGTH_STEP_UM) * LENGTH_STEP_UM, 6)


def segments(length_um):
    """Equal segments of at most SEGMENT_MAX_UM that add up to length_um."""
    if length_um <= 0:
        raise PorBudgetError(f"a resistor of {length_um:.3g} um cannot be drawn")
    count = math.ceil(length_um / SEGMENT_MAX_UM)
    return (snap(length_um / count),) * count


def length_for(figures, ohms):
    """Segments whose resistance at `figures` is `ohms`."""
    length = ohms / figures.ohm_per_um
    for _ in range(4):
        count = math.ceil(length / SEGMENT_MAX_UM)
        length = (ohms - count * figures.ends_ohm) / figures.ohm_per_um
    return segments(length)


@dataclass(frozen=True)
class Reference:
    current_na: float
    dvbe_v: float
    vbe_v: float
    vref_v: float


def reference(figures, design, vdd):
    """The reference's operating point at one corner and supply, by fixed-point iteration of I R1 = dVBE + error.

    The loop error comes from the mirror's and the pair's drain voltages, which differ between the two
    sides and follow the supply: M3 sees vdd - VBE - VGS where M4 sees its own VSG, and M2 sees
    vdd - VSG - VBE where M1 sees its VGS. M5 adds its own error to the output branch.
    """
    r1 = figures.resistance(design.r1_um)
    r2 = figures.resistance(design.r2_um)
    pair, mirror = figures.mos["loop_pair"], figures.mos["loop_mirror"]
    g_pair, g_mirror = figures.gm_over_id("loop_pair"), figures.gm_over_id("loop_mirror")
    current = I_REF_NA
    vref = figures.vbe(current) + current * 1e-9 * r2
    for _ in range(200):
        vsg = mirror["vgs_v"] + math.log(current / mirror["current_na"]) / g_mirror
        vgs = pair["vgs_v"] + math.log(current / pair["current_na"]) / g_pair
        vbe = figures.vbe(current)
        mismatch = mirror["id_slope_per_v"] * ((vdd - vbe - vgs) - vsg)
        error = (math.log(1 + mismatch) / g_pair
                 + pair["id_slope_per_v"] * ((vdd - vsg - vbe) - vgs) / g_pair
                 + figures.vbe(current * (1 + mismatch)) - vbe)
        dvbe = vbe - figures.vbe(current / N_UNITS)
        output = current * (1 + mirror["id_slope_per_v"] * ((vdd - vref) - vsg))
        vref = figures.vbe(output) + output * 1e-9 * r2
        current, previous = (dvbe + error) / r1 * 1e9, current
        if abs(current - previous) < 1e-9 * previous:
            break
    else:
        raise PorBudgetError(f"{figures.name}: the reference's loop does not settle at {vdd:.3f} V")
    return Reference(current, dvbe, vbe, vref)


def supply_at(figures, design, ratio):
    """The supply at which the divided supply, vdd times ratio, meets the reference."""
    vdd = CENTRE_V
    for _ in range(100):
        vdd, previous = reference(figures, design, vdd).vref_v / ratio, vdd
        if abs(vdd - previous) < 1e-7:
            return vdd
    raise PorBudgetError(f"{figures.name}: the crossing does not settle near {vdd:.3f} V")


def choose_reference(corners):
    """R1 for I_REF_NA at tt, and the R2/R1 that gives the least spread of the reference over the corners."""
    tt = corners[0]
    dvbe = tt.vbe(I_REF_NA) - tt.vbe(I_REF_NA / N_UNITS)
    r1 = length_for(tt, dvbe / (I_REF_NA * 1e-9))
    start, stop, step = RATIO_SEARCH

    def spread(ratio):
        trial = Design(r1, length_for(tt, ratio * tt.resistance(r1)), (), (), (), ratio)
        values = [reference(corner, trial, CENTRE_V).vref_v for corner in corners]
        return max(values) - min(values), trial

    # coarse scan, then the fine step around the best coarse ratio
    coarse = step * 100
    best = min((spread(start + index * coarse) for index in range(int(round((stop - start) / coarse)) + 1)),
               key=lambda item: item[0])
    centre = best[1].ratio
    fine = [centre + index * step for index in range(-100, 101) if start <= centre + index * step <= stop]
    best = min((spread(ratio) for ratio in fine), key=lambda item: item[0])
    return best[1]


# BUDGET OF ONE CORNER

@dataclass
class Budget:
    corner: str
    current_na: float
    vref_v: float
    line_mv_per_v: float          # reference against supply, at the release
    ratio_k: float
    release_v: float
    assert_v: float
    hysteresis_mv: float
    divider_3s_mv: float
    comparator_3s_mv: float
    reference_3s_mv: float
    mismatch_3s_mv: float
    ramp_error_mv: dict           # tramp in s -> mV
    pullup_offset_mv: float       # the comparator's offset from its pull-up, at the supply
    release_expected_v: float     # the release with the pull-up's offset and the release ramp's delay
    reference_terms_mv: dict      # 1 sigma at the reference node
    release_low_v: float
    release_high_v: float
    hysteresis_low_mv: float
    fault_release_v: float
    fault_release_low_v: float


def divider(figures, design, bottom_scale=1.0):
    top = figures.resistance(design.top_um)
    hyst = figures.resistance(design.hysteresis_um)
    bottom = figures.resistance([length * bottom_scale for length in design.bottom_um])
    return top, hyst, bottom


def comparator_offset_mv(figures):
    """Input pair plus the load mirror referred to the input by the ratio of their gm at one current."""
    pair = figures.mos["cmp_pair"]["pair_sigma_mv"]
    load = figures.mos["cmp_load"]["pair_sigma_mv"] * figures.gm_over_id("cmp_load") / figures.gm_over_id("cmp_pair")
    return math.hypot(pair, load)


def reference_terms_mv(figures, design, ref):
    """1-sigma terms of the reference from its loop pair, mirrors, PNPs and R2/R1, at the reference node."""
    gain = figures.resistance(design.r2_um) / figures.resistance(design.r1_um)
    vt_eff = figures.vt_eff(ref.current_na)
    drop = ref.vref_v - ref.vbe_v
    mirror_eps = figures.mos["loop_mirror"]["pair_sigma_mv"] * 1e-3 * figures.gm_over_id("loop_mirror")
    single_q = figures.pnp_pair_mv / math.sqrt(2)
    return {
        "loop_pair": gain * figures.mos["loop_pair"]["pair_sigma_mv"],
        "loop_mirror": gain * mirror_eps * (1 / figures.gm_over_id("loop_pair") + vt_eff) * 1e3,
        "output_mirror": mirror_eps * (drop + vt_eff) * 1e3,
        "pnp_loop": gain * single_q * math.sqrt(1 + 1 / N_UNITS),
        "pnp_output": single_q,
        "r2_over_r1": drop * 1e3 * math.hypot(figures.res_sigma(design.r1_um), figures.res_sigma(design.r2_um)),
    }


def pullup_offset_mv(figures, current_na, gain):
    """The pull-up's current (the loop's branch current scaled by W/L against the mirror) over the pair's gm at
    its current, at the tap, times `gain` to the supply: the systematic offset that the pull-up adds."""
    try:
        gm_over_id = figures.gm_over_id("cmp_pair")
        pair_na = figures.mos["cmp_pair"]["current_na"]
    except (KeyError, ZeroDivisionError):
        raise PorBudgetError(f"{figures.name}: the table gives the comparator pair no gm") from None
    if not (math.isfinite(gm_over_id) and gm_over_id > 0 and pair_na > 0 and current_na > 0):
        raise PorBudgetError(f"{figures.name}: the comparator pair's gm or a current is not positive")
    pullup_na = current_na * (PULL_UP_W_L[0] / PULL_UP_W_L[1]) / (MIRROR_W_L[0] / MIRROR_W_L[1])
    return 1000 * pullup_na / (pair_na * gm_over_id) * gain


def ramp_error_mv(figures, ratio_k, tramp):
    """Supply travel during the comparator's delay on a ramp to RAMP_TOP_V in tramp (an estimate).

    The overdrive grows as k S t, so the first stage integrates it until the node has swung; the slewing
    time at the tail current is added on top.
    """
    slope = RAMP_TOP_V / tramp
    tail = 2 * figures.mos["cmp_pair"]["current_na"] * 1e-9
    gm = tail / 2 * figures.gm_over_id("cmp_pair")
    node = CMP_NODE_FF * 1e-15
    delay = math.sqrt(2 * node * CMP_SWING_V / (gm * ratio_k * slope)) + node * CMP_SWING_V / tail
    return 1000 * slope * delay


def budget(figures, design, ramps, release_tramp):
    top, hyst, bottom = divider(figures, design)
    k = bottom / (top + hyst + bottom)
    release = supply_at(figures, design, k)
    ref = reference(figures, design, release)
    assert_v = supply_at(figures, design, bottom / (top + bottom))
    hysteresis = 1000 * (release - assert_v)

    # mismatch, 1 sigma at the supply; the reference follows the supply, which widens every error at the
    # comparator's input by k / (k - dVref/dvdd)
    above, below = (reference(figures, design, release + step).vref_v for step in (0.01, -0.01))
    line = (above - below) / 0.02
    gain = 1 / (k - line)
    top_sigma = math.hypot(top * figures.res_sigma(design.top_um), hyst * figures.res_sigma(design.hysteresis_um))
    divider_rel = (1 - k) * math.hypot(top_sigma / (top + hyst), figures.res_sigma(design.bottom_um))
    divider_mv = 1000 * release * divider_rel * k * gain
    comparator_mv = comparator_offset_mv(figures) * gain
    terms = reference_terms_mv(figures, design, ref)
    reference_at_node_mv = math.sqrt(sum(term ** 2 for term in terms.values()))
    reference_mv = reference_at_node_mv * gain
    mismatch_mv = math.sqrt(divider_mv ** 2 + comparator_mv ** 2 + reference_mv ** 2)
    ramps_mv = {tramp: ramp_error_mv(figures, k - line, tramp) for tramp in ramps}

    pullup_mv = pullup_offset_mv(figures, ref.current_na, gain)

    spread = SIGMAS * mismatch_mv / 1000
    fault_top, fault_hyst, fault_bottom = divider(figures, design, FAULT_SCALE)
    fault = supply_at(figures, design, fault_bottom / (fault_top + fault_hyst + fault_bottom))
    hysteresis_sigma = hysteresis * reference_at_node_mv / (1000 * ref.vref_v)
    return Budget(
        corner=figures.name, current_na=ref.current_na, vref_v=ref.vref_v, line_mv_per_v=1000 * line, ratio_k=k,
        release_v=release,
        assert_v=assert_v, hysteresis_mv=hysteresis,
        divider_3s_mv=SIGMAS * divider_mv, comparator_3s_mv=SIGMAS * comparator_mv,
        reference_3s_mv=SIGMAS * reference_mv, mismatch_3s_mv=SIGMAS * mismatch_mv,
        ramp_error_mv=ramps_mv, pullup_offset_mv=pullup_mv,
        release_expected_v=release + (pullup_mv + ramps_mv[release_tramp]) / 1000, reference_terms_mv=terms,
        release_low_v=release - spread,
        release_high_v=release + spread + ramps_mv[release_tramp] / 1000,
        hysteresis_low_mv=hysteresis - SIGMAS * hysteresis_sigma,
        fault_release_v=fault, fault_release_low_v=fault - spread,
    )


def worst(budgets, figure, sense):
    """The corner's budget that is worst for `figure`: the least where sense is 'min', the greatest for 'max'."""
    if sense not in ("min", "max"):
        raise PorBudgetError(f"sense must be 'min' or 'max', not {sense!r}")
    if not budgets:
        raise PorBudgetError("no corner to pick from")
    pick = min if sense == "min" else max
    return pick(budgets, key=lambda entry: getattr(entry, figure))


def centre_v(budgets):
    return (worst(budgets, "release_low_v", "min").release_low_v
            + worst(budgets, "release_high_v", "max").release_high_v) / 2


def misses(budgets, bounds):
    """(row, corner, figure) of every bound that the budget's worst corner crosses."""
    found = []
    low = worst(budgets, "release_low_v", "min")
    if low.release_low_v < bounds["release_min"]:
        found.append(("release", low.corner, f"{low.release_low_v:.3f} V below {bounds['release_min']:g} V"))
    high = worst(budgets, "release_high_v", "max")
    if high.release_high_v > bounds["release_max"]:
        found.append(("release", high.corner, f"{high.release_high_v:.3f} V above {bounds['release_max']:g} V"))
    hyst = worst(budgets, "hysteresis_low_mv", "min")
    if hyst.hysteresis_low_mv < bounds["hysteresis_min_mv"]:
        found.append(("hysteresis", hyst.corner,
                      f"{hyst.hysteresis_low_mv:.1f} mV below {bounds['hysteresis_min_mv']:g} mV"))
    centre = centre_v(budgets)
    if abs(centre - CENTRE_V) * 1000 > CENTRE_TOLERANCE_MV:
        found.append(("centre", "all", f"window centred at {centre:.3f} V, not {CENTRE_V:g} V"))
    return found


def fault_caught(budgets, bounds):
    """Corners where the nominal faulted release is above the window and below the ramp's top.

    The fault is run at the corners without mismatch, so the nominal figure decides; the lowest figure
    under mismatch is kept in the record to show the margin.
    """
    return [entry.corner for entry in budgets if bounds["release_max"] < entry.fault_release_v < RAMP_TOP_V]


def size_divider(corners, design, ramps, release_tramp):
    """Divider legs for DIVIDER_TOTAL_MOHM at tt, the hysteresis target at tt, and a window centred on CENTRE_V."""
    tt = corners[0]
    vref = reference(tt, design, CENTRE_V).vref_v
    target = CENTRE_V
    hysteresis_scale = 1.0
    total = DIVIDER_TOTAL_MOHM * 1e6
    for _ in range(12):
        bottom_ohm = vref / target * total
        hyst_ohm = hysteresis_scale * HYSTERESIS_TARGET_MV / 1000 * bottom_ohm / vref
        design = replace(design, bottom_um=length_for(tt, bottom_ohm), hysteresis_um=length_for(tt, hyst_ohm),
                         top_um=length_for(tt, total - bottom_ohm - hyst_ohm))
        budgets = [budget(corner, design, ramps, release_tramp) for corner in corners]
        target *= CENTRE_V / centre_v(budgets)
        hysteresis_scale *= HYSTERESIS_TARGET_MV / budgets[0].hysteresis_mv
    return design, budgets


def mos_only(corners, bounds, ramps, release_tramp):
    """The rejected reference: VGS of one diode-connected NMOS at a fixed current, with the same comparator.

    Its divider is centred on the window the same way; the fixed current flatters it.
    """
    def rows_at(k):
        rows = []
        for figures in corners:
            vref = figures.mos["mos_only"]["vgs_v"]
            own = figures.mos["mos_only"]["pair_sigma_mv"] / math.sqrt(2) / k
            mismatch = SIGMAS * math.sqrt(own ** 2 + (comparator_offset_mv(figures) / k) ** 2)
            release = vref / k
            ramp = ramp_error_mv(figures, k, release_tramp)
            rows.append({"corner": figures.name, "vref_v": vref, "release_v": release, "mismatch_3s_mv": mismatch,
                         "release_low_v": release - mismatch / 1000,
                         "release_high_v": release + (mismatch + ramp) / 1000})
        return rows

    k = corners[0].mos["mos_only"]["vgs_v"] / CENTRE_V
    for _ in range(12):
        rows = rows_at(k)
        centre = (min(row["release_low_v"] for row in rows) + max(row["release_high_v"] for row in rows)) / 2
        k *= centre / CENTRE_V
    rows = rows_at(k)
    low = min(rows, key=lambda row: row["release_low_v"])
    high = max(rows, key=lambda row: row["release_high_v"])
    return {"ratio_k": k, "corners": rows, "centre_v": (low["release_low_v"] + high["release_high_v"]) / 2,
            "misses": [(row["corner"], f"{row[key]:.3f} V") for row, key in ((low, "release_low_v"),
                                                                              (high, "release_high_v"))
                       if not bounds["release_min"] <= row[key] <= bounds["release_max"]]}


def study(corners, bounds, ramps):
    if not corners or corners[0].name != "tt":
        raise PorBudgetError("the budget needs the corner tt first, to size at")
    release_tramp = ramps[0]          # the ramp bench's own, the longest of held_low's
    design = choose_reference(corners)
    design, budgets = size_divider(corners, design, ramps, release_tramp)
    found = misses(budgets, bounds)
    tt = corners[0]
    refs = [reference(corner, design, entry.release_v) for corner, entry in zip(corners, budgets)]
    supply_na = 3 * I_REF_NA + 1e9 * CENTRE_V / sum(divider(tt, design)) + 2 * tt.mos["cmp_pair"]["current_na"]
    return {
        "design": asdict(design),
        "design_ohm_tt": {name: tt.resistance(getattr(design, name))
                          for name in ("r1_um", "r2_um", "top_um", "hysteresis_um", "bottom_um")},
        "n_units": N_UNITS,
        "release_tramp_s": release_tramp,
        "corners": {entry.corner: dict(asdict(entry), dvbe_v=ref.dvbe_v, vbe_v=ref.vbe_v,
                                       ramp_error_mv={f"{t:g}": v for t, v in entry.ramp_error_mv.items()})
                    for entry, ref in zip(budgets, refs)},
        "centre_v": centre_v(budgets),
        "misses": found,
        "fault_caught_at": fault_caught(budgets, bounds),
        "mos_only": mos_only(corners, bounds, ramps, release_tramp),
        "quiescent_estimate_ua": supply_na / 1000,
        "bounds": bounds,
    }


# CHECK AT TT: the reference and divider on the kit's devices, with an ideal comparator and start-up

CHECK_TRAMP_S = 1.2e-3
CHECK_FROM_V = 1.8                # crossings below this supply are the reference starting, not a release


def resistor_lines(name, first, last, pieces, width):
    nodes = [first] + [f"{name}_{index}" for index in range(1, len(pieces))] + [last]
    return [f"x{name}{index} {nodes[index]} {nodes[index + 1]} 0 {por_devices.RESISTOR} w={width:g} l={length:.2f}"
            for index, length in enumerate(pieces)]


def check_deck(design, table, corner, bottom_scale=1.0, seed=None):
    """The reference and divider alone on a slow ramp; prints the release, assert and reference.

    With a seed, the kit's mismatch acts, one draw for each instance.
    """
    width = float(table["resistor"]["width_um"])
    sizes = {role: (table["mos"][role]["w_um"], table["mos"][role]["l_um"]) for role in ("loop_pair", "loop_mirror")}
    pair, mirror = sizes["loop_pair"], sizes["loop_mirror"]
    nmos, pmos, pnp = por_devices.MOS_MODELS["n"], por_devices.MOS_MODELS["p"], por_devices.PNP
    top_time = CHECK_TRAMP_S
    start = CHECK_FROM_V / RAMP_TOP_V * CHECK_TRAMP_S
    lines = [
        f"por_check: reference and divider at {corner}, ideal comparator and start-up, bottom leg x{bottom_scale:g}",
        por_devices.header(por_devices.lock_corners()[corner], seed is not None, seed),
        f"vdd vdd 0 pwl(0 0 {top_time:g} {RAMP_TOP_V:g} {2 * top_time:g} 0)",
        "",
        "* reference",
        f"xm3 na pg vdd vdd {pmos} w={mirror[0]:g} l={mirror[1]:g}",
        f"xm4 pg pg vdd vdd {pmos} w={mirror[0]:g} l={mirror[1]:g}",
        f"xm5 ref pg vdd vdd {pmos} w={mirror[0]:g} l={mirror[1]:g}",
        f"xm1 na na e1 0 {nmos} w={pair[0]:g} l={pair[1]:g}",
        f"xm2 pg na x 0 {nmos} w={pair[0]:g} l={pair[1]:g}",
        f"xq1 0 0 e1 {pnp}",
    ]
    lines += [f"xq2_{index} 0 0 e2 {pnp}" for index in range(N_UNITS)]
    lines += [f"xq3 0 0 e3 {pnp}"]
    lines += resistor_lines("ra", "x", "e2", design.r1_um, width)
    lines += resistor_lines("rb", "ref", "e3", design.r2_um, width)
    lines += [
        "* ideal start-up: pulls pg only while the loop is off and the supply is above 1 V",
        "bstart pg 0 i = 50n / (1 + exp((v(na) - 0.8) / 0.02)) / (1 + exp((1.0 - v(vdd)) / 0.05))",
        "",
        "* divider; the hysteresis segment is shorted once the ideal comparator releases",
    ]
    lines += resistor_lines("rt", "vdd", "h", design.top_um, width)
    lines += resistor_lines("rh", "h", "d", design.hysteresis_um, width)
    lines += resistor_lines("rl", "d", "0", [length * bottom_scale for length in design.bottom_um], width)
    lines += [
        "s1 h d d ref released",
        ".model released sw vt=0 vh=0.5m ron=1 roff=1e13",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1u {2 * top_time:g} 0 1u",
        "let over = v(d) - v(ref)",
        "let r1_drop = v(x) - v(e2)",
        f"meas tran release_v find v(vdd) when over=0 rise=1 td={start:g}",
        f"meas tran vref_v find v(ref) when over=0 rise=1 td={start:g}",
        f"meas tran r1_drop_v find r1_drop when over=0 rise=1 td={start:g}",
        f"meas tran assert_v find v(vdd) when over=0 fall=1 td={top_time:g}",
        f"meas tran vref_assert_v find v(ref) when over=0 fall=1 td={top_time:g}",
        "let hysteresis_mv = 1000 * (release_v - assert_v)",
        "print hysteresis_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CHECK_FIGURES = ("release_v", "vref_v", "r1_drop_v", "assert_v", "vref_assert_v", "hysteresis_mv")


def run_decks(decks, folder):
    """{tag: figures} of (tag, deck) pairs, MAX_PARALLEL at a time, each in its own folder."""
    def one(item):
        tag, text = item
        try:
            figures = por_devices.run(f"{tag}.sp", text, Path(folder) / tag)
        except PorTableError as error:
            raise PorBudgetError(str(error)) from None
        missing = [name for name in CHECK_FIGURES if name not in figures]
        if missing:
            raise PorBudgetError(f"the {tag} check run printed no {', '.join(missing)}; see {Path(folder) / tag}")
        return tag, {name: figures[name] for name in CHECK_FIGURES}

    with ThreadPoolExecutor(max_workers=por_devices.MAX_PARALLEL) as pool:
        return dict(pool.map(one, decks))


def run_check(design, table, folder, corner="tt", samples=0):
    """Simulated figures of the nominal and the faulted divider at one corner, and of mismatch samples."""
    if samples == 1 or samples < 0:
        raise PorBudgetError(f"{samples} mismatch samples give no spread; ask for none or two or more")
    decks = [("nominal", check_deck(design, table, corner)),
             ("fault", check_deck(design, table, corner, FAULT_SCALE))]
    decks += [(f"sample_{seed}", check_deck(design, table, corner, seed=seed)) for seed in range(1, samples + 1)]
    done = run_decks(decks, folder)
    found = {"nominal": done["nominal"], "fault": done["fault"]}
    if samples:
        releases = [done[f"sample_{seed}"]["release_v"] for seed in range(1, samples + 1)]
        if len(set(releases)) == 1:
            raise PorBudgetError(f"every mismatch sample released at {releases[0]:.4f} V, so no mismatch acted")
        found["samples"] = {"count": samples, "seeds": f"1 to {samples}", "release_mean_v": statistics.fmean(releases),
                            "release_sigma_mv": 1000 * statistics.stdev(releases),
                            "release_min_v": min(releases), "release_max_v": max(releases)}
    return found


def comparisons(record, check):
    """(figure, predicted, simulated) at tt."""
    tt = record["corners"]["tt"]
    r1 = record["design_ohm_tt"]["r1_um"]
    nominal, fault = check["simulated"]["nominal"], check["simulated"]["fault"]
    return [
        ("reference (V)", tt["vref_v"], nominal["vref_v"]),
        ("branch current (nA)", tt["current_na"], 1e9 * nominal["r1_drop_v"] / r1),
        ("release, nominal (V)", tt["release_v"], nominal["release_v"]),
        ("assert, nominal (V)", tt["assert_v"], nominal["assert_v"]),
        ("hysteresis (mV)", tt["hysteresis_mv"], nominal["hysteresis_mv"]),
        ("release, bottom leg a fifth shorter (V)", tt["fault_release_v"], fault["release_v"]),
    ] + ([("release mismatch 3s, ideal comparator (mV)", math.hypot(tt["divider_3s_mv"], tt["reference_3s_mv"]),
           SIGMAS * check["simulated"]["samples"]["release_sigma_mv"])] if "samples" in check["simulated"] else [])


def agreement_pct(predicted, simulated):
    if simulated == 0:
        raise PorBudgetError("a simulated figure of zero cannot be compared in proportion")
    return 100 * (predicted - simulated) / abs(simulated)


# REPORT

def report(record):
    design = record["design"]
    names = list(record["corners"])
    lines = [
        f"reference: VBE of one unit plus (R2/R1) dVBE, Q2 of {record['n_units']} units, "
        f"{I_REF_NA} nA a branch at tt, R2/R1 {design['ratio']:.3f}",
    ]
    for name in ("r1_um", "r2_um", "top_um", "hysteresis_um", "bottom_um"):
        pieces = design[name]
        lines.append(f"  {name[:-3]:<11} {len(pieces)} x {pieces[0]:.2f} um  "
                     f"{record['design_ohm_tt'][name] / 1e6:7.4f} MOhm at tt")

    rows = [
        ("branch current (nA)", "current_na", "{:.1f}"),
        ("reference at the release (V)", "vref_v", "{:.4f}"),
        ("reference against supply (mV/V)", "line_mv_per_v", "{:.1f}"),
        ("divider ratio k", "ratio_k", "{:.4f}"),
        ("release, nominal (V)", "release_v", "{:.3f}"),
        ("assert, nominal (V)", "assert_v", "{:.3f}"),
        ("hysteresis (mV)", "hysteresis_mv", "{:.1f}"),
        ("divider mismatch 3s (mV)", "divider_3s_mv", "{:.1f}"),
        ("comparator offset 3s at vdd (mV)", "comparator_3s_mv", "{:.1f}"),
        ("reference mismatch 3s at vdd (mV)", "reference_3s_mv", "{:.1f}"),
        ("mismatch total 3s (mV)", "mismatch_3s_mv", "{:.1f}"),
    ]
    width = 42
    lines.append("")
    lines.append(f"{'':<{width}}" + "".join(f"{name:>10}" for name in names))
    for label, key, form in rows:
        lines.append(f"{label:<{width}}" + "".join(f"{form.format(record['corners'][n][key]):>10}" for n in names))
    for tramp in record["corners"][names[0]]["ramp_error_mv"]:
        span = float(tramp)
        shown = f"{span * 1e3:g} ms" if span >= 1e-3 else f"{span * 1e6:g} us"
        label = f"ramp error, {shown} ramp (mV)"
        lines.append(f"{label:<{width}}" + "".join(f"{record['corners'][n]['ramp_error_mv'][tramp]:>10.1f}"
                                                   for n in names))
    for label, key, form in (("comparator offset from its pull-up (mV)", "pullup_offset_mv", "{:.1f}"),
                             ("release with pull-up and ramp (V)", "release_expected_v", "{:.3f}"),
                             ("release, lowest (V)", "release_low_v", "{:.3f}"),
                             ("release, highest (V)", "release_high_v", "{:.3f}"),
                             ("hysteresis, lowest (mV)", "hysteresis_low_mv", "{:.1f}"),
                             ("faulted release, nominal (V)", "fault_release_v", "{:.3f}"),
                             ("faulted release, lowest with mismatch (V)", "fault_release_low_v", "{:.3f}")):
        lines.append(f"{label:<{width}}" + "".join(f"{form.format(record['corners'][n][key]):>10}" for n in names))
    bounds = record["bounds"]
    lines += [
        "",
        f"window {bounds['release_min']:g} to {bounds['release_max']:g} V, centred at {record['centre_v']:.3f} V; "
        f"the release row's ramp is {record['release_tramp_s'] * 1e3:g} ms",
        f"fault (bottom leg a fifth shorter) caught at: {', '.join(record['fault_caught_at']) or 'no corner'}",
        f"quiescent estimate: {record['quiescent_estimate_ua']:.2f} uA at {CENTRE_V:g} V",
        "",
        f"rejected MOS-only reference (k {record['mos_only']['ratio_k']:.4f}, "
        f"centred at {record['mos_only']['centre_v']:.3f} V):",
    ]
    for row in record["mos_only"]["corners"]:
        lines.append(f"  {row['corner']:<8} VGS {row['vref_v']:.4f} V, release {row['release_v']:.3f} V, "
                     f"{row['release_low_v']:.3f} to {row['release_high_v']:.3f} V "
                     f"(mismatch 3s {row['mismatch_3s_mv']:.1f} mV)")
    outside = record["mos_only"]["misses"]
    lines.append("  outside the window at " + ", ".join(f"{corner} ({value})" for corner, value in outside)
                 if outside else "  inside the window")
    lines.append("")
    lines += [f"MISS {row} at {corner}: {text}" for row, corner, text in record["misses"]] or ["every bound is met"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The reset's threshold budget at the locked corners.")
    parser.add_argument("--table", default=str(por_devices.DEFAULT), help="reset device table")
    parser.add_argument("--out", default=str(OUTPUT), help=f"budget record (default {OUTPUT})")
    parser.add_argument("--check", action="store_true", help="run the reference and divider at tt and compare")
    parser.add_argument("--samples", type=int, default=0, help="with --check, mismatch samples of seeds 1 to N")
    parser.add_argument("--write", action="store_true", help=f"with --check, rewrite {CHECK_RECORD.name}")
    parser.add_argument("--run-dir", default=str(CHECK_RUNS), help=f"check run folders (default {CHECK_RUNS})")
    args = parser.parse_args(argv)
    if (args.write or args.samples) and not args.check:
        parser.error("--write and --samples go with --check")
    try:
        bounds, names, ramps = limits()
        record = study(load(args.table, names), bounds, ramps)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        scratch = out.with_suffix(".json.part")
        scratch.write_text(json.dumps(record, indent=1) + "\n")
        scratch.replace(out)
        print(report(record))
        print(f"wrote {out}")
        if args.check:
            table = por_devices.load(args.table, names)
            simulated = run_check(Design(**{key: tuple(value) if isinstance(value, list) else value
                                             for key, value in record["design"].items()}), table, args.run_dir,
                                  samples=args.samples)
            check = {"generated": f"by {COMMAND} --check --samples {args.samples} --write; do not edit, run it again",
                     "simulator": table["simulator"], "date": datetime.date.today().isoformat(),
                     "design": record["design"], "simulated": simulated}
            if args.write:
                CHECK_RECORD.write_text(json.dumps(check, indent=1) + "\n")
                print(f"wrote {CHECK_RECORD}")
            print("")
            for name, predicted, value in comparisons(record, check):
                print(f"{name}: predicted {predicted:.4g}, simulated {value:.4g}, "
                      f"{agreement_pct(predicted, value):+.2f} %")
    except (PorBudgetError, PorTableError) as error:
        print(f"irilay.sizing.por: {error}", file=sys.stderr)
        return 1
    return 1 if record["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
