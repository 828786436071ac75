from dataclasses import dataclass

from .. import kit as kits
from ..geometry import Rect, frame
from ..magic import Layout
from .base import Primitive, dimension, tag

MIN_WIDTH = 290
METAL_WIDTH = 230
CORNER_MARGIN = 200    # li and metal1 run on past each contact stripe, and corner cuts stay apart


def sides(outer, width, inset):
    """The four sides of a ring of `width` inside `outer`, each cut short of the corners by `inset`."""
    return [
        Rect(outer.x1 + inset, outer.y1, outer.x2 - inset, outer.y1 + width),
        Rect(outer.x1 + inset, outer.y2 - width, outer.x2 - inset, outer.y2),
        Rect(outer.x1, outer.y1 + inset, outer.x1 + width, outer.y2 - inset),
        Rect(outer.x2 - width, outer.y1 + inset, outer.x2, outer.y2 - inset),
    ]


@dataclass
class DrawnRing:
    inner: Rect
    outer: Rect
    metal: list
    well: Rect | None


def smallest_box(width):
    """Smallest inner box whose every side still carries one contact cut."""
    return 2 * (kits.CONTACT + CORNER_MARGIN) - width


def draw_ring(layout, tap, inner, width):
    """A closed tap ring outside `inner`, contacted through li to metal1 all round."""
    layout.paint_all(tap.diffusion, frame(inner, width))
    contact = inner.grow((width - kits.CONTACT) // 2)
    layout.paint_all("locali", frame(contact, kits.CONTACT))
    for stripe in sides(contact.grow(kits.CONTACT), kits.CONTACT, kits.CONTACT + CORNER_MARGIN):
        layout.paint(tap.contact, stripe)
        layout.paint("viali", stripe)
    metal = frame(inner.grow((width - METAL_WIDTH) // 2), METAL_WIDTH)
    layout.paint_all("metal1", metal)
    outer = inner.grow(width)
    well = None
    if tap.well:
        well = outer.grow(kits.NWELL_TAP_ENCLOSURE)
        layout.paint(tap.well, well)
    return DrawnRing(inner, outer, metal, well)


def ring_width(value):
    nm = dimension("ring width", value, MIN_WIDTH)
    if (nm - kits.CONTACT) % 10 or (nm - METAL_WIDTH) % 10:
        raise ValueError(f"ring width {value} um does not centre its contacts on the 5 nm grid")
    return nm


class GuardRing(Primitive):
    """A closed substrate (p+ tap) or n-well (n+ tap in n-well) ring around an empty box."""

    ports = ("tap",)

    def __init__(self, kind, box_w, box_h, width=0.41, kit="sky130A"):
        super().__init__(kit)
        if kind not in self.kit.taps:
            raise ValueError(f"unknown ring kind {kind!r}: use 'substrate' or 'nwell'")
        self.kind = kind
        self.box_w = dimension("box width", box_w, 2 * kits.CONTACT)
        self.box_h = dimension("box height", box_h, 2 * kits.CONTACT)
        self.width = ring_width(width)
        smallest = smallest_box(self.width)
        if min(self.box_w, self.box_h) < smallest:
            raise ValueError(f"box {box_w} x {box_h} um is under the minimum of {smallest / 1000} um "
                             f"for a {width} um ring: a side would carry no contact")
        short = "p" if kind == "substrate" else "n"
        self.name = f"ring_{short}_{tag(self.box_w)}x{tag(self.box_h)}_r{tag(self.width)}"

    def layout(self):
        layout = Layout(self.name, self.kit)
        inner = Rect(-self.box_w // 2, -self.box_h // 2, self.box_w // 2, self.box_h // 2)
        drawn = draw_ring(layout, self.kit.taps[self.kind], inner, self.width)
        layout.port("tap", "metal1", drawn.metal[2])
        return layout

    def devices(self):
        return []
