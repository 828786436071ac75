import math
import numbers

from .. import kit as kits
from ..geometry import to_nm


def dimension(name, value, minimum_nm, step_nm=kits.DRAW_STEP):
    """A length in um, checked against the kit's minimum and drawing step, returned in nm."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number of microns, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not a finite number of microns")
    try:
        nm = to_nm(value)
    except ValueError:
        raise ValueError(f"{name} = {value} um is not on the {step_nm} nm drawing step") from None
    if nm < minimum_nm:
        raise ValueError(f"{name} = {value} um is under the kit's minimum of {minimum_nm / 1000} um")
    if nm % step_nm:
        raise ValueError(f"{name} = {value} um is not on the {step_nm} nm drawing step")
    return nm


def count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} = {value} is under the minimum of {minimum}")
    return int(value)


def tag(nm):
    """0.42 um -> '0p42' for cell names."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def options(**drawn):
    """Name suffix for the drawing options that differ from their defaults: strap=(nm, default nm) -> '_s1p5'."""
    letters = {"strap": "s", "ring": "r"}
    return "".join(f"_{letters[key]}{tag(nm)}" for key, (nm, default) in drawn.items() if nm != default)


class Primitive:
    """One cell drawn from one set of parameters: Magic layout, xschem views and netlist."""

    ports = ()

    def __init__(self, kit="sky130A"):
        self.kit = kits.load(kit)
        self.name = None

    @property
    def generator(self):
        return type(self).__module__

    def layout(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def __repr__(self):
        return f"<{type(self).__name__} {self.name}>"
