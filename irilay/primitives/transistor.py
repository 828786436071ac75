from dataclasses import dataclass

from .. import kit as kits
from ..geometry import Rect
from ..magic import Layout
from ..xschem import Device
from .base import Primitive, count, dimension, options, tag
from .ring import draw_ring, ring_width

RING_GAP = 300          # clearance from the drawn core to the ring's inner edge
STRAP = 500
RING = 410


@dataclass
class DrawnCore:
    diffusion: Rect
    extent: Rect
    drain: Rect
    source: Rect
    gate: Rect


def draw_core(layout, mos, finger_w, l, fingers, strap, name="m0"):
    """Generator fingers centred on the origin, with sources, drains and gates strapped."""
    layout.device(name, mos.generator, 0, 0, w=f"{finger_w / 1000:g}", l=f"{l / 1000:g}",
                  nf=fingers, guard=0, full_metal=1, topc=1, botc=1)
    pitch = l + kits.FINGER_EXTRA
    half_w = finger_w // 2
    stripes = [(2 * i - fingers) * pitch // 2 for i in range(fingers + 1)]
    gates = [(2 * j - fingers + 1) * pitch // 2 for j in range(fingers)]
    via_half = kits.STRIPE // 2
    via_top = half_w - 80

    # GATE BARS over the poly contact pads, top and bottom
    pad_half = l // 2 - kits.GATE_PAD_INSET
    pad_low = half_w + mos.gate_pad_offset
    pad_high = pad_low + kits.GATE_PAD_HEIGHT
    gate_top = Rect(gates[0] - pad_half, pad_low, gates[-1] + pad_half, pad_high)
    gate_bottom = Rect(gate_top.x1, -pad_high, gate_top.x2, -pad_low)
    layout.paint("metal1", gate_top)
    layout.paint("metal1", gate_bottom)

    # DRAIN AND SOURCE BARS on metal2, beyond the gate bars
    left, right = stripes[0] - via_half, stripes[-1] + via_half
    drain = Rect(left, pad_high, right, pad_high + strap)
    source = Rect(left, -pad_high - strap, right, -pad_high)
    layout.paint("metal2", drain)
    layout.paint("metal2", source)

    # STRIPES: via1 along each finger contact, metal2 out to its bar
    for i, x in enumerate(stripes):
        layout.paint("metal1", Rect(x - via_half, -half_w, x + via_half, half_w))
        layout.paint("via1", Rect(x - via_half, -via_top, x + via_half, via_top))
        if i % 2:
            layout.paint("metal2", Rect(x - via_half, -half_w, x + via_half, drain.y1))
        else:
            layout.paint("metal2", Rect(x - via_half, source.y2, x + via_half, half_w))

    diffusion_half = fingers * pitch // 2 + 145
    diffusion = Rect(-diffusion_half, -half_w, diffusion_half, half_w)
    extent = Rect(min(diffusion.x1, left), source.y1, max(diffusion.x2, right), drain.y2)
    return DrawnCore(diffusion, extent, drain, source, gate_top)


class Transistor(Primitive):
    """A multi-finger 5 V MOS device with every finger strapped, inside its body-tap ring."""

    ports = ("d", "g", "s", "b")

    default_strap = STRAP

    def __init__(self, kind, w, l, fingers=1, strap=STRAP / 1000, ring=RING / 1000, kit="sky130A"):
        super().__init__(kit)
        self.mos = self.kit.mos(kind)
        self.kind = kind
        self.fingers = count("fingers", fingers)
        self.w = dimension("W", w, kits.MIN_W)
        self.l = dimension("L", l, kits.MIN_L)
        if self.w % self.fingers:
            raise ValueError(f"W = {w} um does not split into {fingers} equal fingers")
        self.finger_w = dimension("finger width", self.w / self.fingers / 1000, kits.MIN_W)
        self.strap = dimension("strap width", strap, kits.METAL1_MIN)
        self.ring = ring_width(ring)
        self.name = f"tr_{kind}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}{self.options()}"

    def options(self):
        return options(strap=(self.strap, self.default_strap), ring=(self.ring, RING))

    def reach(self, layout, core):
        """What the ring must enclose beyond the diffusion: the core's straps, and anything a subclass adds."""
        return core.extent

    def draw(self, layout):
        core = draw_core(layout, self.mos, self.finger_w, self.l, self.fingers, self.strap)
        inner = self.reach(layout, core).union(core.diffusion.grow(kits.TAP_DIFF_SPACE)).grow(RING_GAP)
        tap = self.kit.taps["nwell" if self.kind == "p" else "substrate"]
        body = draw_ring(layout, tap, inner, self.ring)
        layout.port("d", "metal2", core.drain)
        layout.port("g", "metal1", core.gate)
        layout.port("s", "metal2", core.source)
        layout.port("b", "metal1", body.metal[2])
        return core, body

    def layout(self):
        layout = Layout(self.name, self.kit)
        self.draw(layout)
        return layout

    def devices(self):
        params = {"W": f"{self.w / 1000:g}", "L": f"{self.l / 1000:g}", "nf": str(self.fingers),
                  "nrd": kits.SERIES_SQUARES, "nrs": kits.SERIES_SQUARES, "mult": "1"}
        return [Device("M1", self.mos.symbol, {"D": "d", "G": "g", "S": "s", "B": "b"}, params)]
