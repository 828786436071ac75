from dataclasses import dataclass, field

from .. import kit as kits
from ..geometry import Rect
from ..magic import Layout
from ..xschem import Device
from .base import Primitive, count, dimension, options, tag
from .ring import draw_ring, ring_width
from .transistor import RING, RING_GAP, STRAP

GATE_BAR = 300
BAR_GAP = 140
VIA2_MIN = 280
METAL3_SPACE = 300
DUMMY = "-"
DUMMY_OVERLAP = 300     # the dummy gate strap runs this far down its source stripes, clear of width notches


@dataclass
class DrawnRow:
    diffusion: Rect
    extent: Rect
    gate: dict = field(default_factory=dict)       # label -> metal1 bar
    drain: dict = field(default_factory=dict)      # label -> metal3 bar
    source: Rect = None


def stripe_roles(units):
    """Role of every source/drain stripe of a row of two-finger units: 'S' or the unit's label."""
    roles = ["S"]
    for label in units:
        roles += ["S" if label == DUMMY else label, "S"]
    return roles


def draw_row(layout, mos, finger_w, l, units, strap, name, y=0, common_gate=False):
    """One row of two-finger units sharing a source stripe between them.

    Each unit's drain stripe leaves on metal 3: units labelled A upwards to the A bar, others downwards
    to their own bar. Sources leave on metal 2 to a bar below. Gates of A are strapped above the row and
    those of the other label below, or all together at both ends with `common_gate`. Dummy units ('-')
    have gate, drain and source on the source net.
    """
    fingers = 2 * len(units)
    layout.device(name, mos.generator, 0, y, w=f"{finger_w / 1000:g}", l=f"{l / 1000:g}",
                  nf=fingers, guard=0, full_metal=1, topc=1, botc=1)
    pitch = l + kits.FINGER_EXTRA
    half_w = finger_w // 2
    stripes = [(2 * i - fingers) * pitch // 2 for i in range(fingers + 1)]
    gates = [(2 * j - fingers + 1) * pitch // 2 for j in range(fingers)]
    finger_label = [label for label in units for _ in range(2)]
    roles = stripe_roles(units)
    half = kits.STRIPE // 2
    via_top = half_w - 80
    via2_top = max(VIA2_MIN // 2, via_top)
    labels = sorted({label for label in units if label != DUMMY})
    upper = labels[0] if labels else None

    def at(rect):
        return rect.shift(0, y)

    # GATE PADS AND BARS
    pad_half = l // 2 - kits.GATE_PAD_INSET
    pad_low = half_w + mos.gate_pad_offset
    pad_high = pad_low + kits.GATE_PAD_HEIGHT
    active = [x for x, label in zip(gates, finger_label) if label != DUMMY]
    row = DrawnRow(None, None)
    if not labels:
        gate_reach = pad_high + BAR_GAP + GATE_BAR
    elif common_gate:
        top = Rect(active[0] - pad_half, pad_low, active[-1] + pad_half, pad_high)
        bottom = Rect(top.x1, -pad_high, top.x2, -pad_low)
        layout.paint("metal1", at(top))
        layout.paint("metal1", at(bottom))
        row.gate = {"common": at(top), "common_bottom": at(bottom)}
        gate_reach = pad_high
    else:
        gate_reach = pad_high + BAR_GAP + GATE_BAR
        for label in labels:
            xs = [x for x, own in zip(gates, finger_label) if own == label]
            if label == upper:
                bar = Rect(xs[0] - pad_half, pad_high + BAR_GAP, xs[-1] + pad_half, gate_reach)
                tabs = [Rect(x - pad_half, pad_low, x + pad_half, bar.y2) for x in xs]
            else:
                bar = Rect(xs[0] - pad_half, -gate_reach, xs[-1] + pad_half, -pad_high - BAR_GAP)
                tabs = [Rect(x - pad_half, bar.y1, x + pad_half, -pad_low) for x in xs]
            layout.paint("metal1", at(bar))
            layout.paint_all("metal1", [at(tab) for tab in tabs])
            row.gate[label] = at(bar)

    # BARS: drains on metal 3 above and below, sources on metal 2 below
    left, right = stripes[0] - half, stripes[-1] + half
    drain_low = gate_reach + METAL3_SPACE
    if upper:
        row.drain[upper] = at(Rect(left, drain_low, right, drain_low + strap))
    source = Rect(left, -gate_reach - BAR_GAP - strap, right, -gate_reach - BAR_GAP)
    row.source = at(source)
    layout.paint("metal2", row.source)
    others = [label for label in labels if label != upper]
    for label in others:
        low = source.y1 - METAL3_SPACE - strap
        row.drain[label] = at(Rect(left, low, right, low + strap))
    for bar in row.drain.values():
        layout.paint("metal3", bar)

    # STRIPES
    for x, role in zip(stripes, roles):
        layout.paint("metal1", at(Rect(x - half, -half_w, x + half, half_w)))
        layout.paint("via1", at(Rect(x - half, -via_top, x + half, via_top)))
        if role == "S":
            layout.paint("metal2", at(Rect(x - half, source.y2, x + half, half_w)))
            continue
        layout.paint("metal2", at(Rect(x - half, -half_w, x + half, half_w)))
        layout.paint("via2", at(Rect(x - half, -via2_top, x + half, via2_top)))
        bar = row.drain[role].shift(0, -y)
        if role == upper:
            layout.paint("metal3", at(Rect(x - half, -half_w, x + half, bar.y1)))
        else:
            layout.paint("metal3", at(Rect(x - half, bar.y2, x + half, half_w)))

    # DUMMY UNITS: both gate pads joined to the unit's source stripes above the diffusion
    for unit, label in enumerate(units):
        if label == DUMMY:
            first, second = gates[2 * unit], gates[2 * unit + 1]
            layout.paint("metal1", at(Rect(first - pad_half, half_w - DUMMY_OVERLAP, second + pad_half, pad_high)))

    diffusion_half = fingers * pitch // 2 + 145
    row.diffusion = at(Rect(-diffusion_half, -half_w, diffusion_half, half_w))
    low = min([bar.y1 for bar in row.drain.values()] + [source.y1 + y])
    high = max([bar.y2 for bar in row.drain.values()] + [gate_reach + y])
    row.extent = Rect(min(-diffusion_half, left), low, max(diffusion_half, right), high)
    return row


def interleave(first, second):
    """A row of `first` A units and `second` B units, the A units spread as evenly as the count allows."""
    total = first + second
    places = {round((k + 0.5) * total / first - 0.5) for k in range(first)}
    return "".join("A" if i in places else "B" for i in range(total))


class MatchedBase(Primitive):
    """Shared checks of the pairs and the mirror: a unit is two fingers sharing their drain."""

    def __init__(self, kind, w, l, dummies, strap, ring, kit):
        super().__init__(kit)
        self.mos = self.kit.mos(kind)
        self.kind = kind
        self.finger_w = dimension("finger width", w, kits.MIN_W)
        self.l = dimension("L", l, kits.MIN_L)
        if not isinstance(dummies, bool):
            raise ValueError(f"dummies must be True or False, not {dummies!r}")
        self.dummies = dummies
        self.strap = dimension("strap width", strap, METAL3_SPACE)
        self.ring = ring_width(ring)

    def options(self):
        return options(strap=(self.strap, STRAP), ring=(self.ring, RING))

    def body_ring(self, layout, extent, diffusion):
        inner = extent.union(diffusion.grow(kits.TAP_DIFF_SPACE)).grow(RING_GAP)
        tap = self.kit.taps["nwell" if self.kind == "p" else "substrate"]
        return draw_ring(layout, tap, inner, self.ring)

    def unit_devices(self, prefix, count_, nets):
        params = {"W": f"{2 * self.finger_w / 1000:g}", "L": f"{self.l / 1000:g}", "nf": "2",
                  "nrd": kits.SERIES_SQUARES, "nrs": kits.SERIES_SQUARES, "mult": "1"}
        return [Device(f"{prefix}{i + 1}", self.mos.symbol, dict(nets), dict(params)) for i in range(count_)]


class InterdigitatedPair(MatchedBase):
    """Two matched devices with a common source, their two-finger units interleaved in one row."""

    ports = ("da", "db", "ga", "gb", "s", "b")

    def __init__(self, kind, w, l, fingers, pattern="ABAB", dummies=True, strap=STRAP / 1000,
                 ring=RING / 1000, kit="sky130A"):
        super().__init__(kind, w, l, dummies, strap, ring, kit)
        self.fingers = count("fingers per side", fingers)
        if pattern not in ("ABAB", "ABBA"):
            raise ValueError(f"unknown pattern {pattern!r}: use 'ABAB' or 'ABBA'")
        if self.fingers % 2:
            raise ValueError(f"pattern {pattern} needs an even finger count per side, not {fingers}: "
                             "each unit is two fingers sharing a drain")
        self.pattern = pattern
        units = self.fingers // 2
        self.units = (pattern * units)[:2 * units] if pattern == "ABAB" else \
            ("ABBA" * units)[:2 * units]
        self.name = (f"ip_{kind}_w{tag(self.finger_w)}_l{tag(self.l)}_f{self.fingers}_{pattern.lower()}"
                     f"{'_d' if dummies else ''}{self.options()}")

    def layout(self):
        layout = Layout(self.name, self.kit)
        units = (DUMMY if self.dummies else "") + self.units + (DUMMY if self.dummies else "")
        row = draw_row(layout, self.mos, self.finger_w, self.l, units, self.strap, "m0")
        ring = self.body_ring(layout, row.extent, row.diffusion)
        layout.port("da", "metal3", row.drain["A"])
        layout.port("db", "metal3", row.drain["B"])
        layout.port("ga", "metal1", row.gate["A"])
        layout.port("gb", "metal1", row.gate["B"])
        layout.port("s", "metal2", row.source)
        layout.port("b", "metal1", ring.metal[2])
        return layout

    def devices(self):
        units = self.fingers // 2
        return (self.unit_devices("MA", units, {"D": "da", "G": "ga", "S": "s", "B": "b"})
                + self.unit_devices("MB", units, {"D": "db", "G": "gb", "S": "s", "B": "b"}))


class RatioedMirror(MatchedBase):
    """A current mirror of identical two-finger units, n units diode-connected at `in` and m at `out`."""

    ports = ("in", "out", "s", "b")

    def __init__(self, kind, w, l, ratio, dummies=True, strap=STRAP / 1000, ring=RING / 1000,
                 kit="sky130A"):
        super().__init__(kind, w, l, dummies, strap, ring, kit)
        if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
            raise ValueError(f"ratio must be a pair of whole numbers (n, m), not {ratio!r}")
        self.n = count("ratio input units", ratio[0])
        self.m = count("ratio output units", ratio[1])
        self.units = interleave(self.n, self.m)
        self.name = f"mr_{self.kind}_w{tag(self.finger_w)}_l{tag(self.l)}_{self.n}to{self.m}" \
                    f"{'_d' if dummies else ''}{self.options()}"

    def layout(self):
        layout = Layout(self.name, self.kit)
        units = (DUMMY if self.dummies else "") + self.units + (DUMMY if self.dummies else "")
        row = draw_row(layout, self.mos, self.finger_w, self.l, units, self.strap, "m0",
                       common_gate=True)

        # DIODE: gate bar up to the input drain bar
        gate = row.gate["common"]
        drain = row.drain["A"]
        tab = Rect(gate.x1, gate.y1, gate.x1 + kits.STRIPE, drain.y2)
        layout.paint("metal1", tab)
        via = Rect(tab.x1, drain.y1, tab.x2, drain.y2)
        layout.paint("metal2", via)
        layout.paint("via1", via)
        layout.paint("via2", via)

        ring = self.body_ring(layout, row.extent, row.diffusion)
        layout.port("in", "metal3", drain)
        layout.port("out", "metal3", row.drain["B"])
        layout.port("s", "metal2", row.source)
        layout.port("b", "metal1", ring.metal[2])
        return layout

    def devices(self):
        return (self.unit_devices("MI", self.n, {"D": "in", "G": "in", "S": "s", "B": "b"})
                + self.unit_devices("MO", self.m, {"D": "out", "G": "in", "S": "s", "B": "b"}))


STRAP4 = 500            # metal4 riser width; one column of cuts in each via of its stacks
STRAP4_PITCH = 1200
ROW_SPACE = 400
CENTROID_ROWS = {2: ("AB", "BA"), 4: ("ABBA", "BAAB", "BAAB", "ABBA")}


def riser(layout, x, bars, lowest):
    """A metal4 riser at x with a via stack down to each bar; `lowest` is the bars' bottom metal."""
    top = max(bar.y2 for bar in bars)
    bottom = min(bar.y1 for bar in bars)
    half = STRAP4 // 2
    layout.paint("metal4", Rect(x - half, bottom, x + half, top))
    stack = {"metal1": ("via1", "via2", "via3"), "metal2": ("via2", "via3"), "metal3": ("via3",)}[lowest]
    for bar in bars:
        centre = (bar.y1 + bar.y2) // 2
        pad = Rect(x - half, min(bar.y1, centre - half), x + half, max(bar.y2, centre + half))
        layout.paint(lowest, Rect(min(bar.x1, pad.x1), bar.y1, max(bar.x2, pad.x2), bar.y2))
        for via in stack:
            layout.paint(via, pad)
    return Rect(x - half, bottom, x + half, top)


class CommonCentroidPair(MatchedBase):
    """Two matched devices in a 2 x 2 or 4 x 4 common-centroid array of two-finger units."""

    ports = ("da", "db", "ga", "gb", "s", "b")

    def __init__(self, kind, w, l, array=2, dummies=True, strap=STRAP / 1000, ring=RING / 1000,
                 kit="sky130A"):
        super().__init__(kind, w, l, dummies, strap, ring, kit)
        if isinstance(array, bool) or array not in CENTROID_ROWS:
            raise ValueError(f"array must be 2 (2 x 2 units) or 4 (4 x 4 units), not {array!r}")
        self.array = array
        self.name = (f"cc_{kind}_w{tag(self.finger_w)}_l{tag(self.l)}_{array}x{array}"
                     f"{'_d' if dummies else ''}{self.options()}")

    def rows(self):
        pad = DUMMY if self.dummies else ""
        rows = [pad + row + pad for row in CENTROID_ROWS[self.array]]
        if self.dummies:
            rows = [DUMMY * len(rows[0])] + rows + [DUMMY * len(rows[0])]
        return rows

    def layout(self):
        layout = Layout(self.name, self.kit)
        rows = self.rows()
        trial = draw_row(Layout(self.name, self.kit), self.mos, self.finger_w, self.l,
                         CENTROID_ROWS[self.array][0], self.strap, "trial")
        pitch = trial.extent.height + ROW_SPACE
        drawn = [draw_row(layout, self.mos, self.finger_w, self.l, units, self.strap, f"m{index}",
                          y=-index * pitch)
                 for index, units in enumerate(rows)]

        # RISERS: gates and sources on the left, drains on the right
        active = [row for row in drawn if row.drain]
        left = min(row.extent.x1 for row in drawn)
        right = max(row.extent.x2 for row in drawn)
        x = left - STRAP4_PITCH // 2
        risers = {}
        for port, bars, lowest in (("s", [row.source for row in drawn], "metal2"),
                                   ("gb", [row.gate["B"] for row in active], "metal1"),
                                   ("ga", [row.gate["A"] for row in active], "metal1")):
            risers[port] = riser(layout, x, bars, lowest)
            x -= STRAP4_PITCH
        x = right + STRAP4_PITCH // 2
        for port, label in (("da", "A"), ("db", "B")):
            risers[port] = riser(layout, x, [row.drain[label] for row in active], "metal3")
            x += STRAP4_PITCH

        extent = drawn[0].extent
        diffusion = drawn[0].diffusion
        for row in drawn[1:]:
            extent = extent.union(row.extent)
            diffusion = diffusion.union(row.diffusion)
        for rect in risers.values():
            extent = extent.union(rect)
        ring = self.body_ring(layout, extent, diffusion)
        for port in ("da", "db", "ga", "gb", "s"):
            layout.port(port, "metal4", risers[port])
        layout.port("b", "metal1", ring.metal[2])
        return layout

    def devices(self):
        units = self.array * self.array // 2
        return (self.unit_devices("MA", units, {"D": "da", "G": "ga", "S": "s", "B": "b"})
                + self.unit_devices("MB", units, {"D": "db", "G": "gb", "S": "s", "B": "b"}))
