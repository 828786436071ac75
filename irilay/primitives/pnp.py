"""The kit's vertical PNP, pnp_05v5_W3p40L3p40, drawn from its layers: alone, or as a 1:8 common-centroid array.

Each unit is a 3.4 um square p+ emitter in a base well of its own (the kit's PNP well, which Magic writes as an
n-well with the PNP marker), an n+ base ring inside that well, and the substrate as collector. Magic recognises
the unit by its emitter area (11.56 um2), so the emitter is drawn to that size exactly. Units of an array sit
in wells apart, because one well under two emitters is one device, and their base rings are joined on metal1.
One substrate ring round the whole ties the collector. In the array the centre unit's emitter is `e1`, and the
eight round it are joined on a metal2 frame through their centres as `e8`, so that a gradient across the array
cancels to first order between the two; `e1` leaves on metal3 over the frame.
"""

from dataclasses import dataclass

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
    # li to metal1 on the lower half only, so that an array's via1 and via2 stand on the upper half, beside the
    # contacts rather than stacked on them (stacking them there was not tried)
    layout.paint("viali", Rect(contact.x1, contact.y1, contact.x2, y - 200))
    metal = Rect(x - EMITTER_METAL, y - EMITTER_METAL, x + EMITTER_METAL, y + EMITTER_METAL)
    layout.paint("metal1", metal)
    ring = draw_ring(layout, BASE, Rect(x - BASE_INNER, y - BASE_INNER, x + BASE_INNER, y + BASE_INNER), RING)
    return metal, ring


@dataclass
class DrawnPnp:
    """Where a drawn PNP's terminals lie: each unit's emitter metal1 by (i, j), the base rings, the collector ring,
    and for the array the e8 frame on metal2 and e1's metal3 strip out to the right."""

    metals: dict
    rings: dict
    collector: object
    frame: list = None
    strip: Rect = None


def draw_pnp(target, x0, y0, centroid):
    """One unit, or the 1:8 array, centred on (x0, y0) in `target` (a Layout or a rows.Sketch)."""
    steps = (-1, 0, 1) if centroid else (0,)
    metals, rings = {}, {}
    for i in steps:
        for j in steps:
            metals[i, j], rings[i, j] = unit(target, x0 + i * PITCH, y0 + j * PITCH)
    inner = (PITCH if centroid else 0) + WELL + COLLECTOR_GAP
    collector = draw_ring(target, COLLECTOR, Rect(x0 - inner, y0 - inner, x0 + inner, y0 + inner), RING)
    if not centroid:
        return DrawnPnp(metals, rings, collector)

    # BASES: each ring joined to its neighbours on metal1, across the gap between their wells
    middle = BASE_INNER + RING // 2
    for a in steps:
        for b in steps[:-1]:
            target.paint("metal1", Rect(x0 + a * PITCH - STRAP_HALF, y0 + b * PITCH + middle - STRAP_HALF,
                                        x0 + a * PITCH + STRAP_HALF, y0 + (b + 1) * PITCH - middle + STRAP_HALF))
            target.paint("metal1", Rect(x0 + b * PITCH + middle - STRAP_HALF, y0 + a * PITCH - STRAP_HALF,
                                        x0 + (b + 1) * PITCH - middle + STRAP_HALF, y0 + a * PITCH + STRAP_HALF))

    # EMITTERS: a via1 on each, the outer eight on a metal2 frame through their centres, the centre up to metal3
    near, far = VIA_SQUARE
    for (i, j), metal in metals.items():
        x, y = x0 + i * PITCH, y0 + j * PITCH
        target.paint("via1", Rect(x - far, y + near, x - near, y + far))
        target.paint("metal2", metal)
    half = FRAME // 2
    frame = [Rect(x0 - PITCH - half, y0 - PITCH - half, x0 + PITCH + half, y0 - PITCH + half),
             Rect(x0 - PITCH - half, y0 + PITCH - half, x0 + PITCH + half, y0 + PITCH + half),
             Rect(x0 - PITCH - half, y0 - PITCH - half, x0 - PITCH + half, y0 + PITCH + half),
             Rect(x0 + PITCH - half, y0 - PITCH - half, x0 + PITCH + half, y0 + PITCH + half)]
    target.paint_all("metal2", frame)
    target.paint("via2", Rect(x0 + near, y0 + near, x0 + far, y0 + far))
    centre = metals[0, 0]
    strip = Rect(centre.x1, centre.y1, collector.outer.x2 + PIN, centre.y2)
    target.paint("metal3", strip)
    return DrawnPnp(metals, rings, collector, frame, strip)


def half_width(centroid):
    """Half the width of a drawn PNP's collector ring, outer edge to outer edge."""
    return (PITCH if centroid else 0) + WELL + COLLECTOR_GAP + RING


# RISERS of a PNP drawn below a block's rows: a via stack from each terminal up to metal4, from which metal4 runs
# up to the block's tracks. Offsets (nm) from the unit's centre, clear of the via1 and via2 drawn there.
STACK_OFFSET = 700


def risers(target, drawn, nets, centroid):
    """[(net, x, y of the metal4's bottom)] for the terminals of a PNP drawn by `draw_pnp`, each with its stack:
    `nets` maps the terminals (e, b, c, or e1, e8, b, c) to the block's nets."""
    from ..blocks.rows import STACK_HALF, stack

    found = []
    # base: on the left side of the left-middle unit's ring; collector: on the top side of its ring, at the right
    left = drawn.rings[min(drawn.rings)[0], 0].metal[2]
    square = stack(target, ((left.x1 + left.x2) // 2, (left.y1 + left.y2) // 2))
    found.append((nets["b"], square.centre[0], square.y1))
    top = drawn.collector.metal[1]
    square = stack(target, (top.x2 - 4 * STACK_HALF, (top.y1 + top.y2) // 2))
    found.append((nets["c"], square.centre[0], square.y1))
    if not centroid:
        metal = drawn.metals[0, 0]
        x, y = (metal.x1 + metal.x2) // 2, (metal.y1 + metal.y2) // 2
        square = stack(target, (x - STACK_OFFSET, y + STACK_OFFSET))
        found.append((nets["e"], square.centre[0], square.y1))
        return found
    # e8 on the top-left unit's metal2, e1 at the far end of its metal3 strip
    metal = drawn.metals[-1, 1]
    x, y = (metal.x1 + metal.x2) // 2, (metal.y1 + metal.y2) // 2
    square = stack(target, (x + STACK_OFFSET, y + STACK_OFFSET), lowest="metal2")
    found.append((nets["e8"], square.centre[0], square.y1))
    square = stack(target, (drawn.strip.x2 - STACK_HALF, (drawn.strip.y1 + drawn.strip.y2) // 2), lowest="metal3")
    found.append((nets["e1"], square.centre[0], square.y1))
    return found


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
        drawn = draw_pnp(layout, 0, 0, self.centroid)
        base_pin = drawn.rings[min(drawn.rings)[0], 0].metal[2]
        layout.port("b", "metal1", base_pin)
        layout.port("c", "metal1", drawn.collector.metal[2])
        if not self.centroid:
            layout.port("e", "metal1", drawn.metals[0, 0])
            return layout
        layout.port("e1", "metal3", Rect(drawn.strip.x2 - PIN, drawn.strip.y1, drawn.strip.x2, drawn.strip.y2))
        layout.port("e8", "metal2", drawn.frame[0])
        return layout

    def devices(self):
        def pnp(ref, emitter):
            return Device(ref, SYMBOL, {"collector": "c", "base": "b", "emitter": emitter}, {"model": MODEL, "m": "1"})

        if not self.centroid:
            return [pnp("Q1", "e")]
        return [pnp("Q1", "e1")] + [pnp(f"Q{index}", "e8") for index in range(2, 10)]
