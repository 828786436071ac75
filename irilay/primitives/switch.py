from .. import kit as kits
from ..magic import Layout
from .base import dimension, tag
from .ring import draw_ring
from .transistor import RING, Transistor

OUTER_GAP = 40
STRAP = 1000


class PowerSwitch(Transistor):
    """A wide multi-finger switch in its rings: NMOS in a substrate ring, PMOS in an n-well ring inside a substrate ring."""

    default_strap = STRAP

    def __init__(self, kind, w, finger_w, l, strap=STRAP / 1000, ring=RING / 1000, kit="sky130A"):
        finger = dimension("finger width", finger_w, kits.MIN_W)
        total = dimension("W", w, kits.MIN_W)
        if total % finger:
            raise ValueError(f"finger width {finger_w} um does not divide W = {w} um")
        super().__init__(kind, w, l, total // finger, strap=strap, ring=ring, kit=kit)
        if kind == "p":
            self.ports = ("d", "g", "s", "b", "sub")
        self.name = (f"{kits.SWITCH_PREFIX}{kind}_w{tag(self.w)}_fw{tag(self.finger_w)}_l{tag(self.l)}"
                     f"{self.options()}")

    def layout(self):
        layout = Layout(self.name, self.kit)
        core, body = self.draw(layout)
        if self.kind == "p":
            space = max(kits.NTAP_PTAP_SPACE, kits.NWELL_TAP_ENCLOSURE + kits.NWELL_PTAP_SPACE)
            inner = body.outer.grow(space + OUTER_GAP)
            outer = draw_ring(layout, self.kit.taps["substrate"], inner, self.ring)
            layout.port("sub", "metal1", outer.metal[2])
        return layout
