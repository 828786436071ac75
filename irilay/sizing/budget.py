import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .adc_study import FREQUENCY

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
ROW = "control_current_rf"

# SHARES of the row while rectifying
BIAS_UA = 2.2           # bias cell and bias-ready detector, as the architecture's Comparator section books them
COMPARATORS = 2
DESIGN_UA = 12.0        # one comparator's design point
STATIC_UA = 4.0         # of which static branches at most
VCTL_V = 3.5            # vctl while rectifying
NET_FF = 9.0            # one net that swings every cycle, for the net counts


class ComparatorBudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    row_ua: float           # the locked limit of the row
    frequency: float = FREQUENCY
    bias_ua: float = BIAS_UA
    design_ua: float = DESIGN_UA
    static_ua: float = STATIC_UA
    vctl_v: float = VCTL_V

    @property
    def comparator_ua(self):
        """One comparator's whole allowance, counted in full inside the rectifier."""
        return (self.row_ua - self.bias_ua) / COMPARATORS

    def switched_f(self, current_ua):
        return (current_ua - self.static_ua) * 1e-6 / (self.vctl_v * self.frequency)

    @property
    def design_f(self):
        return self.switched_f(self.design_ua)

    @property
    def limit_f(self):
        return self.switched_f(self.comparator_ua)

    @property
    def design_nets(self):
        return self.design_f / (NET_FF * 1e-15)

    @property
    def limit_nets(self):
        return self.limit_f / (NET_FF * 1e-15)


@dataclass(frozen=True)
class Verdict:
    static_ua: float
    switched_ua: float
    budget: Budget

    @property
    def total_ua(self):
        return self.static_ua + self.switched_ua

    @property
    def static_margin_ua(self):
        return self.budget.static_ua - self.static_ua

    @property
    def design_margin_ua(self):
        return self.budget.design_ua - self.total_ua

    @property
    def limit_margin_ua(self):
        return self.budget.comparator_ua - self.total_ua

    @property
    def design_met(self):
        return self.static_margin_ua >= 0 and self.design_margin_ua >= 0

    @property
    def limit_met(self):
        return self.limit_margin_ua >= 0


# LIMIT of the row, read from the locked file and never retyped

def row_limit(path=LIMITS, row=ROW):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ComparatorBudgetError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ComparatorBudgetError(f"limits file {path} is not valid TOML: {error}") from None
    found = [spec for spec in data.get("spec", []) if isinstance(spec, dict) and spec.get("name") == row]
    if len(found) != 1:
        raise ComparatorBudgetError(f"limits file {path} holds {len(found)} rows named {row}, not one")
    limit = found[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
        raise ComparatorBudgetError(f"limits file {path}: row {row} has no positive max (found {limit!r})")
    if found[0].get("unit") != "uA":
        raise ComparatorBudgetError(f"limits file {path}: row {row} is in {found[0].get('unit')!r}, not uA")
    return float(limit)


def budget(path=LIMITS):
    found = Budget(row_limit(path))
    if found.comparator_ua <= found.design_ua:
        raise ComparatorBudgetError(f"the row's {found.row_ua:g} uA leaves {found.comparator_ua:.2f} uA a "
                                    f"comparator, no more than the {found.design_ua:g} uA design point")
    return found


# CANDIDATE against the budget

def figure(name, number):
    if isinstance(number, bool) or not isinstance(number, (int, float)):
        raise ComparatorBudgetError(f"{name} is {number!r}, not a number")
    if not math.isfinite(number):
        raise ComparatorBudgetError(f"{name} is {number}, not a finite number")
    if number < 0:
        raise ComparatorBudgetError(f"{name} is {number}, below zero")
    return float(number)


def switched_ua(rows):
    """The switched-charge sum in uA of the (net, farads, volts, amperes) rows that switched_charge returns."""
    if not rows:
        raise ComparatorBudgetError("no switched-charge rows to sum")
    total = 0.0
    for row in rows:
        try:
            net, _, _, amperes = row
        except (TypeError, ValueError):
            raise ComparatorBudgetError(f"{row!r} is not a (net, farads, volts, amperes) row") from None
        total += figure(f"the current of net {net}", amperes)
    return total * 1e6


def judge(static_ua, switched=None, capacitance_f=None, swing_v=None, found=None):
    """A candidate's static branch current and switched-charge sum (uA), or its switched capacitance (F) and
    swing (V) each cycle, held against the design point and the limit."""
    found = found or budget()
    static_ua = figure("the static branch current", static_ua)
    if (switched is None) == (capacitance_f is None):
        raise ComparatorBudgetError("give either the switched-charge sum or the switched capacitance, not both "
                                    "or neither")
    if switched is None:
        if swing_v is None:
            raise ComparatorBudgetError("a switched capacitance needs its swing")
        charge_ua = figure("the switched capacitance", capacitance_f) * figure("the swing", swing_v) \
            * found.frequency * 1e6
    else:
        if swing_v is not None:
            raise ComparatorBudgetError("a swing goes with a switched capacitance, not with a switched-charge sum")
        charge_ua = switched_ua(switched) if isinstance(switched, (list, tuple)) else \
            figure("the switched-charge sum", switched)
    return Verdict(static_ua, charge_ua, found)


# REPORT

def describe(found):
    return "\n".join([
        f"{ROW} max = {found.row_ua:g} uA (locked limit)",
        f"bias and bias-ready detector = {found.bias_ua:g} uA",
        f"comparator_ua = {found.comparator_ua:.2f} uA each of {COMPARATORS}, in full inside the rectifier",
        f"design_ua = {found.design_ua:g} uA, of which static at most {found.static_ua:g} uA",
        f"switched through {found.vctl_v:g} V at {found.frequency / 1e6:g} MHz:",
        f"  design_pf = {found.design_f * 1e12:.3f} pF (about {found.design_nets:.0f} nets at {NET_FF:g} fF)",
        f"  limit_pf = {found.limit_f * 1e12:.3f} pF (about {found.limit_nets:.0f} nets at {NET_FF:g} fF)",
    ])


def verdict_lines(verdict):
    def met(flag):
        return "met" if flag else "MISSED"

    return "\n".join([
        f"static_ua = {verdict.static_ua:.3f}, margin {verdict.static_margin_ua:+.3f} uA",
        f"switched_ua = {verdict.switched_ua:.3f}",
        f"total_ua = {verdict.total_ua:.3f}",
        f"design point {met(verdict.design_met)}, margin {verdict.design_margin_ua:+.3f} uA",
        f"limit {met(verdict.limit_met)}, margin {verdict.limit_margin_ua:+.3f} uA",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.sizing.budget",
                                     description="One comparator's current and switched charge under the locked "
                                                 "control_current_rf row, and a candidate held against them.")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--static", type=float, help="the candidate's static branch current, uA")
    parser.add_argument("--switched", type=float, help="its switched-charge sum, uA")
    parser.add_argument("--capacitance", type=float, help="or its switched capacitance, F")
    parser.add_argument("--swing", type=float, help="with the swing of that capacitance, V")
    args = parser.parse_args(argv)
    try:
        found = budget(args.limits)
        print(describe(found))
        if args.static is None and (args.switched, args.capacitance, args.swing) != (None, None, None):
            raise ComparatorBudgetError("a candidate needs its static branch current (--static)")
        if args.static is not None:
            verdict = judge(args.static, args.switched, args.capacitance, args.swing, found)
            print(verdict_lines(verdict))
            return 0 if verdict.limit_met else 1
    except ComparatorBudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
