from .. import kit as kits
from ..geometry import Rect
from ..magic import Layout
from .base import dimension, tag
from .ring import draw_ring
from .transistor import RING, Transistor

OUTER_GAP = 40
STRAP = 1000

# TERMINALS ON METAL3 (nm), for a switch wired from above
VIA2_INSET = 100        # metal2 bar edge to the via2 cuts along it
STACK_HALF = 250        # metal1, metal2 and metal3 squares of a gate stack
VIA1_HALF = 130
VIA2_HALF = 140
STACK_SPACE = 300       # a gate stack to the drain or source bar, metal3 spacing


def draw_upper(layout, core):
    """Metal3 over the drain and source bars, with via2 along them, and a via stack to metal3 beyond each end
    of both gate bars. Returns the metal3 of drain, source and the four gate stacks, and what they reach."""
    drain3 = core.drain
    source3 = core.source
    for bar in (drain3, source3):
        layout.paint("metal3", bar)
        layout.paint("via2", bar.grow(-VIA2_INSET))
    gates = []
    bottom = Rect(core.gate.x1, -core.gate.y2, core.gate.x2, -core.gate.y1)
    for bar in (core.gate, bottom):
        y = (bar.y1 + bar.y2) // 2 // 5 * 5
        for x in (core.drain.x1 - STACK_SPACE - STACK_HALF, core.drain.x2 + STACK_SPACE + STACK_HALF):
            square = Rect(x - STACK_HALF, y - STACK_HALF, x + STACK_HALF, y + STACK_HALF)
            link = Rect(min(bar.x1, square.x1), bar.y1, max(bar.x2, square.x2), bar.y2)
            layout.paint("metal1", link)
            for layer in ("metal1", "metal2", "metal3"):
                layout.paint(layer, square)
            layout.paint("via1", Rect(x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF))
            layout.paint("via2", Rect(x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))
            gates.append(square)
    reach = core.extent
    for square in gates:
        reach = reach.union(square)
    return drain3, source3, gates, reach


class PowerSwitch(Transistor):
    """A wide multi-finger switch in its rings: NMOS in a substrate ring, PMOS in an n-well ring inside a substrate ring."""

    default_strap = STRAP

    def __init__(self, kind, w, finger_w, l, strap=STRAP / 1000, ring=RING / 1000, upper=False, kit="sky130A"):
        if not isinstance(upper, bool):
            raise ValueError(f"upper must be True or False, not {upper!r}")
        self.upper = upper
        self.terminals = None
        finger = dimension("finger width", finger_w, kits.MIN_W)
        total = dimension("W", w, kits.MIN_W)
        if total % finger:
            raise ValueError(f"finger width {finger_w} um does not divide W = {w} um")
        super().__init__(kind, w, l, total // finger, strap=strap, ring=ring, kit=kit)
        if kind == "p":
            self.ports = ("d", "g", "s", "b", "sub")
        self.name = (f"{kits.SWITCH_PREFIX}{kind}_w{tag(self.w)}_fw{tag(self.finger_w)}_l{tag(self.l)}"
                     f"{self.options()}{'_m3' if upper else ''}")

    def reach(self, layout, core):
        """With `upper`, the terminals also on metal3 (drain and source bars, a gate stack at each bar's ends)."""
        if not self.upper:
            return core.extent
        drain, source, gates, reach = draw_upper(layout, core)
        self.terminals = {"d": drain, "s": source, "g": gates}
        return reach

    def layout(self):
        """The switch in its rings; `rings` then holds the drawn rings, innermost first."""
        layout = Layout(self.name, self.kit)
        core, body = self.draw(layout)
        self.rings = [body]
        if self.kind == "p":
            space = max(kits.NTAP_PTAP_SPACE, kits.NWELL_TAP_ENCLOSURE + kits.NWELL_PTAP_SPACE)
            inner = body.outer.grow(space + OUTER_GAP)
            outer = draw_ring(layout, self.kit.taps["substrate"], inner, self.ring)
            layout.port("sub", "metal1", outer.metal[2])
            self.rings.append(outer)
        return layout
