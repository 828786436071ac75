"""The kit's vertical PNP, pnp_05v5_W3p40L3p40, drawn from its layers: alone, or as a 1:8 common-centroid array.

Each unit is a 3.4 um square p+ emitter in a base well of its own (the kit's PNP well, which Magic writes as an
n-well with the PNP marker), an n+ base ring inside that well, and the substrate as collector. Magic recognises
the unit by its emitter area (11.56 um2), so the emitter is drawn to that size exactly. Units of an array sit
in wells apart, because one well under two emitters is one device, and their base rings are joined on metal1.
One substrate ring round the whole ties the collector. In the array the centre unit's emitter is `e1`, and the
eight round it are joined on a metal2 frame through their centres as `e8`, so that a gradient across the array
cancels to first order between the two; `e1` leaves on metal3 over the frame.
"""

from ..geometry import Rect
from ..kit import Tap
from ..magic import Layout
from ..xschem import Device
from .base import Primitive
from .ring import draw_ring

MODEL = "pnp_05v5_W3p40L3p40"
SYMBOL = "sky130_fd_pr/pnp_05v5.sym"

# ONE UNIT (nm, from the unit's centre)
EMITTER = 1700              # half the 3.4 um emitter, the size that Magic recognises as this device
EMITTER_CONTACT = 1430      # contacts and li inside the emitter
EMITTER_METAL = 1525
BASE_INNER = 1995           # the base ring's inner edge, 0.295 um from the emitter
RING = 410
WELL_OVER_TAP = 180         # the base well beyond its ring
WELL = BASE_INNER + RING + WELL_OVER_TAP
COLLECTOR_GAP = 430         # base well to the substrate ring
WELL_SPACE = 1400           # between the wells of neighbouring units, over the rule's 1.27 um
PITCH = 2 * WELL + WELL_SPACE

# ARRAY ROUTING (nm)
STRAP_HALF = 115            # metal1 joining neighbouring base rings
FRAME = 1200                # width of the metal2 frame of e8
VIA_SQUARE = (100, 1300)    # a via square's near and far edge from the unit's centre
PIN = 1000                  # length of e1's labelled end beyond the collector ring

BASE = Tap("base", "nsubdiff", "nsubdiffcont", None)
COLLECTOR = Tap("collector", "psubdiff", "psubdiffcont", None)


def unit(layout, x, y):
    """One unit centred on (x, y): its well, emitter with contacts to metal1, and base ring; the ring."""
    layout.paint("nbase", Rect(x - WELL, y - WELL, x + WELL, y + WELL))
    layout.paint("pdiff", Rect(x - EMITTER, y - EMITTER, x + EMITTER, y + EMITTER))
    contact = Rect(x - EMITTER_CONTACT, y - EMITTER_CONTACT, x + EMITTER_CONTACT, y + EMITTER_CONTACT)
    layout.paint("pdiffc", contact)
    layout.paint("locali", contact)
    # li to metal1 on the lower part only: a via1 or via2 above may not stand on the same spot in Magic
    layout.paint("viali", Rect(contact.x1, contact.y1, contact.x2, y - 200))
    metal = Rect(x - EMITTER_METAL, y - EMITTER_METAL, x + EMITTER_METAL, y + EMITTER_METAL)
    layout.paint("metal1", metal)
    ring = draw_ring(layout, BASE, Rect(x - BASE_INNER, y - BASE_INNER, x + BASE_INNER, y + BASE_INNER), RING)
    return metal, ring


class VerticalPnp(Primitive):
    """One PNP unit (ports emitter `e`, base `b`, collector `c`), or with `centroid` the 1:8 array (ports `e1`,
    `e8`, `b`, `c`)."""

    def __init__(self, centroid=False, kit="sky130A"):
        super().__init__(kit)
        if not isinstance(centroid, bool):
            raise ValueError(f"centroid must be True or False, not {centroid!r}")
        self.centroid = centroid
        self.ports = ("e1", "e8", "b", "c") if centroid else ("e", "b", "c")
        self.name = "pnp_w3p4_1x8" if centroid else "pnp_w3p4"

    def layout(self):
        layout = Layout(self.name, self.kit)
        steps = (-1, 0, 1) if self.centroid else (0,)
        metals = {}
        rings = {}
        for i in steps:
            for j in steps:
                metals[i, j], rings[i, j] = unit(layout, i * PITCH, j * PITCH)
        span = (PITCH if self.centroid else 0) + WELL
        inner = span + COLLECTOR_GAP
        collector = draw_ring(layout, COLLECTOR, Rect(-inner, -inner, inner, inner), RING)
        base_pin = rings[steps[0], 0].metal[2]
        if not self.centroid:
            layout.port("e", "metal1", metals[0, 0])
            layout.port("b", "metal1", base_pin)
            layout.port("c", "metal1", collector.metal[2])
            return layout

        # BASES: each ring joined to its neighbours on metal1, across the gap between their wells
        middle = BASE_INNER + RING // 2
        for a in steps:
            for b in steps[:-1]:
                layout.paint("metal1", Rect(a * PITCH - STRAP_HALF, b * PITCH + middle - STRAP_HALF,
                                            a * PITCH + STRAP_HALF, (b + 1) * PITCH - middle + STRAP_HALF))
                layout.paint("metal1", Rect(b * PITCH + middle - STRAP_HALF, a * PITCH - STRAP_HALF,
                                            (b + 1) * PITCH - middle + STRAP_HALF, a * PITCH + STRAP_HALF))

        # EMITTERS: a via1 on each, the outer eight on a metal2 frame through their centres, the centre up to metal3
        near, far = VIA_SQUARE
        for (i, j), metal in metals.items():
            x, y = i * PITCH, j * PITCH
            layout.paint("via1", Rect(x - far, y + near, x - near, y + far))
            layout.paint("metal2", metal)
        half = FRAME // 2
        frame = [Rect(-PITCH - half, -PITCH - half, PITCH + half, -PITCH + half),
                 Rect(-PITCH - half, PITCH - half, PITCH + half, PITCH + half),
                 Rect(-PITCH - half, -PITCH - half, -PITCH + half, PITCH + half),
                 Rect(PITCH - half, -PITCH - half, PITCH + half, PITCH + half)]
        layout.paint_all("metal2", frame)
        layout.paint("via2", Rect(near, near, far, far))
        centre = metals[0, 0]
        out = collector.outer.x2 + PIN
        layout.paint("metal3", Rect(centre.x1, centre.y1, out, centre.y2))
        layout.port("e1", "metal3", Rect(out - PIN, centre.y1, out, centre.y2))
        layout.port("e8", "metal2", frame[0])
        layout.port("b", "metal1", base_pin)
        layout.port("c", "metal1", collector.metal[2])
        return layout

    def devices(self):
        def pnp(ref, emitter):
            return Device(ref, SYMBOL, {"collector": "c", "base": "b", "emitter": emitter}, {"model": MODEL, "m": "1"})

        if not self.centroid:
            return [pnp("Q1", "e")]
        return [pnp("Q1", "e1")] + [pnp(f"Q{index}", "e8") for index in range(2, 10)]
