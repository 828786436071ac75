import numbers

from ..geometry import Rect, to_nm
from ..magic import Layout
from ..xschem import Device
from .base import Primitive, count, dimension, tag
from .ring import draw_ring, ring_width

WIDTHS = (350, 690, 1410, 2850, 5730)      # the kit's res_xhigh_po generators, nm
# The generator takes L down to 0.5 um, but it draws the body 0.16 um shorter than L, and a body
# under 0.35 um fails the kit's P+ poly.1a width rule, so our shortest segment is 0.51 um.
MIN_LENGTH = 510

# SEGMENT GEOMETRY drawn by the generator around its origin (nm)
BODY_TRIM = 160         # the body is drawn this much shorter than L, the rest lies under the end contacts
CONTACT = 2160          # end contact beyond each end of the body
PAD_START = 55          # our metal1 pad over the contact's vias, from the body end
PAD_END = 2100
PAD_INSET = 50          # pad edge inside the contact's side

# ARRAY (nm)
SEGMENT_GAP = 480       # the generator's own spacing in its arrays
RING_GAP = 1000         # segments to the inner edge of the substrate ring


def generator(width_nm):
    return f"sky130::sky130_fd_pr__res_xhigh_po_{tag(width_nm)}"


def symbol(width_nm):
    return f"sky130_fd_pr/res_xhigh_po_{tag(width_nm)}.sym"


def kit_width(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"width must be a number of microns, not {value!r}")
    try:
        nm = to_nm(value)
    except ValueError:
        nm = None
    if nm not in WIDTHS:
        choices = ", ".join(f"{width / 1000:g}" for width in WIDTHS)
        raise ValueError(f"width {value} um is not one of the kit's res_xhigh_po widths ({choices} um)")
    return nm


class Resistor(Primitive):
    """res_xhigh_po segments in series, joined on metal1, inside one substrate ring.

    `length` is the length of each segment, so the body is `segments` times `length` long in all.
    """

    ports = ("p", "n", "b")

    def __init__(self, width, length, segments=1, kit="sky130A"):
        super().__init__(kit)
        self.width = kit_width(width)
        self.length = dimension("length", length, MIN_LENGTH)
        self.segments = count("segments", segments)
        self.ring = ring_width(0.41)
        self.name = f"res_w{tag(self.width)}_l{tag(self.length)}_s{self.segments}"

    @property
    def pitch(self):
        return self.width + SEGMENT_GAP

    def pads(self, index):
        """Metal1 pads over the bottom and top end contacts of one segment."""
        x = index * self.pitch
        body = (self.length - BODY_TRIM) // 2
        half = self.width // 2 - PAD_INSET
        return (Rect(x - half, -body - PAD_END, x + half, -body - PAD_START),
                Rect(x - half, body + PAD_START, x + half, body + PAD_END))

    def extent(self):
        half_w = self.width // 2
        half_l = (self.length - BODY_TRIM) // 2 + CONTACT
        return Rect(-half_w, -half_l, (self.segments - 1) * self.pitch + half_w, half_l)

    def layout(self):
        layout = Layout(self.name, self.kit)
        parameters = dict(w=f"{self.width / 1000:.3f}", l=f"{self.length / 1000:g}", m=1, nx=1, guard=0)
        for index in range(self.segments):
            layout.device(f"r{index}", generator(self.width), index * self.pitch, 0, **parameters)

        # SERIES: tops of segments 0-1, 2-3, ... joined, bottoms of 1-2, 3-4, ...
        for index in range(self.segments - 1):
            end = 1 if index % 2 == 0 else 0
            left, right = self.pads(index)[end], self.pads(index + 1)[end]
            layout.paint("metal1", left.union(right))

        first = self.pads(0)[0]
        last = self.pads(self.segments - 1)[(self.segments - 1) % 2 == 0]
        layout.paint("metal1", first)
        layout.paint("metal1", last)

        ring = draw_ring(layout, self.kit.taps["substrate"], self.extent().grow(RING_GAP), self.ring)
        layout.port("p", "metal1", first)
        layout.port("n", "metal1", last)
        layout.port("b", "metal1", ring.metal[2])
        return layout

    def devices(self):
        nets = ["p"] + [f"j{index}" for index in range(1, self.segments)] + ["n"]
        params = {"model": f"res_xhigh_po_{tag(self.width)}", "L": f"{self.length / 1000:g}",
                  "mult": "1"}
        return [Device(f"R{index + 1}", symbol(self.width), {"P": nets[index], "M": nets[index + 1], "B": "b"},
                       dict(params))
                for index in range(self.segments)]


# SWEEP POINTS as Resistor(**point)
SWEEP = [
    dict(width=0.35, length=0.51),
    dict(width=1.41, length=10, segments=4),
    dict(width=0.69, length=3, segments=7),
    dict(width=5.73, length=20, segments=2),
]
