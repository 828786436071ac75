from dataclasses import dataclass, field

from .. import kit as kits
from ..geometry import Rect, to_nm
from ..magic import Layout
from ..primitives.base import count, dimension
from . import placement
from ..primitives.mim import (CAP_SHIFT, GENERATOR as MIM_GENERATOR, METAL3_END, METAL3_SIDE, STRIP_END, STRIP_LEFT,
                              STRIP_RIGHT, TOP_INSET)
from ..primitives.resistor import (BODY_TRIM, PAD_END, PAD_INSET, PAD_START, SEGMENT_GAP, generator as
                                   resistor_generator)
from ..primitives.ring import draw_ring
from ..primitives.switch import OUTER_GAP
from ..primitives.transistor import RING, RING_GAP

# A block drawn as one row of PMOS in an n-well ring inside a substrate ring, one row of NMOS in a
# substrate ring, and a routing channel between the two. Every source, drain and gate drops on a metal2
# column of its own into the channel, where each net runs on a metal3 track: PMOS columns end on the
# upper tracks and NMOS columns on the lower ones, so no two columns cross. A net on both sides is
# joined across the channel by a metal4 connector. Capacitors and resistors sit below the NMOS ring and
# reach their lower tracks on metal4 risers over the NMOS row.

# DEVICES (nm)
DEVICE_GAP = 600            # diffusion to diffusion along a row
STRIPE_HALF = 250           # metal1, via1 and metal2 over each source and drain
COLUMN_HALF = 70            # metal2 column
GATE_VIA_HALF = 130         # via1 on the gate pad, a minimum tile
GATE_VIA_SHIFT = 50         # from the pad's inner edge, so the via clears the drain and source metal2
GATE_VIA_HEIGHT = 260
PAD_GROWTH = 30             # metal2 and metal1 beyond a via1 tile, the rule's one-direction overlap
RING_VIA_INSET = 400        # a ring's via from its inner corner, clear of the side and of the first device

# CHANNEL (nm)
TRACK_HALF = 200            # metal3 track
TRACK_PITCH = 700
TRACK_END = 250             # beyond the last via on a track
TRACK_SPACE = 300
TRACK_MIN = 800             # so a track meets metal3's minimum area
VIA2_HALF = 140
VIA2_PAD = 185              # metal2 pad around a via2, half height
VIA2_PITCH = 700            # closer columns of one net on one track share a via
VIA3_HALF = 160
METAL4_HALF = 200
METAL4_END = 260            # metal4 beyond a via3's centre, for the cut's enclosure
METAL4_SLOT = 1000          # connector and riser pitch
CHANNEL_MARGIN = 500        # ring to the nearest track
PIN_REACH = 1000            # a port's metal4 pin beyond the PMOS row's outer ring
PIN_LENGTH = 800            # the labelled end of a pin
PIN_SLOT = 700              # a pin's metal4 to any other metal4 on the channel, centre to centre

# BELOW THE NMOS RING (nm)
PART_GAP = 1500             # ring to capacitors, capacitor to capacitor
STACK_HALF = 250            # via1, via2 and via3 stacked on a resistor end or a ring
RESISTOR_RING_GAP = 1000
RESISTOR_TAIL = 700         # metal1 beyond a resistor end for its via stack
METAL1_SPACE = 140


@dataclass
class Unit:
    """One drawn device: its nets by terminal, its finger width, length and finger count."""

    ref: str
    kind: str
    drain: str
    gate: str
    source: str
    finger_w: int
    l: int
    fingers: int = 1


@dataclass
class Capacitor:
    ref: str
    top: str
    w: int
    l: int


@dataclass
class SeriesResistor:
    """res_xhigh_po segments in series from `p` to `n`, each on its own generator instance."""

    ref: str
    p: str
    n: str
    width: int
    length: int
    segments: int


@dataclass
class Column:
    net: str
    x: int
    y: int           # where the column leaves its device or ring
    side: str        # "upper" (PMOS) or "lower" (NMOS)


@dataclass
class Riser:
    net: str
    x: int
    y: int           # bottom of the metal4


@dataclass
class NetWiring:
    """One net's drawn wiring: track length by layer in nm, via sites by cut layer, and the terminals it joins.

    A via site is one via1 stripe or tile, one via2 on a track, or one via3, however many cuts Magic puts in it.
    """

    metal2: int = 0
    metal3: int = 0
    metal4: int = 0
    via1: int = 0
    via2: int = 0
    via3: int = 0
    terminals: int = 0

    @property
    def length_um(self):
        return (self.metal2 + self.metal3 + self.metal4) / 1000

    @property
    def vias(self):
        return self.via1 + self.via2 + self.via3


@dataclass
class Sketch:
    """Generator instances and paint, recorded so that a whole part can be moved before it is written."""

    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)

    def device(self, name, generator, x, y, **parameters):
        self.devices.append((name, generator, x, y, parameters))

    def rect(self, layer, rect):
        self.shapes.append((layer, rect))

    paint = rect

    def paint_all(self, layer, rects):
        for rect in rects:
            self.rect(layer, rect)

    def write(self, layout, dy):
        for name, generator, x, y, parameters in self.devices:
            layout.device(name, generator, x, y + dy, **parameters)
        for layer, rect in self.shapes:
            layout.paint(layer, rect.shift(0, dy))


class RowError(ValueError):
    pass


def pitch(l):
    return l + kits.FINGER_EXTRA


def half_length(unit):
    return unit.fingers * pitch(unit.l) // 2 + 145


def draw_unit(sketch, mos, unit, x, facing):
    """One device with its diffusion edge on y = 0, the channel on the side `facing` (-1 below, +1 above).

    Returns its columns as (net, x, y) and its extent, both before any shift of the row.
    """
    hw = unit.finger_w // 2
    yc = -facing * hw

    def band(near, far):
        """Rectangle rows between distances `near` and `far` out of the diffusion on the channel side."""
        a, b = yc + facing * (hw + near), yc + facing * (hw + far)
        return min(a, b), max(a, b)

    sketch.device(unit.ref, mos.generator, x, yc, w=f"{unit.finger_w / 1000:g}", l=f"{unit.l / 1000:g}",
                  nf=unit.fingers, guard=0, full_metal=1, topc=1, botc=1)
    p = pitch(unit.l)
    stripes = [x + (2 * i - unit.fingers) * p // 2 for i in range(unit.fingers + 1)]
    gates = [x + (2 * j - unit.fingers + 1) * p // 2 for j in range(unit.fingers)]
    columns = []

    # SOURCES AND DRAINS
    for i, sx in enumerate(stripes):
        sketch.rect("metal1", Rect(sx - STRIPE_HALF, yc - hw, sx + STRIPE_HALF, yc + hw))
        sketch.rect("via1", Rect(sx - STRIPE_HALF, yc - hw + 80, sx + STRIPE_HALF, yc + hw - 80))
        sketch.rect("metal2", Rect(sx - STRIPE_HALF, yc - hw, sx + STRIPE_HALF, yc + hw))
        columns.append((unit.drain if i % 2 else unit.source, sx, yc + facing * hw))

    # GATE: pads barred on the channel side, one via down to its column
    offset = mos.gate_pad_offset
    pad_half = unit.l // 2 - kits.GATE_PAD_INSET
    y1, y2 = band(offset, offset + kits.GATE_PAD_HEIGHT)
    sketch.rect("metal1", Rect(gates[0] - pad_half, y1, gates[-1] + pad_half, y2))
    gate_x = gates[len(gates) // 2]
    via_near, via_far = offset + GATE_VIA_SHIFT, offset + GATE_VIA_SHIFT + GATE_VIA_HEIGHT
    y1, y2 = band(via_near - PAD_GROWTH, via_far + PAD_GROWTH)
    sketch.rect("metal1", Rect(gate_x - pad_half, y1, gate_x + pad_half, y2))
    sketch.rect("metal2", Rect(gate_x - GATE_VIA_HALF, y1, gate_x + GATE_VIA_HALF, y2))
    y1, y2 = band(via_near, via_far)
    sketch.rect("via1", Rect(gate_x - GATE_VIA_HALF, y1, gate_x + GATE_VIA_HALF, y2))
    columns.append((unit.gate, gate_x, yc + facing * (hw + via_far)))

    # EXTENT: diffusion, both gate pads and the via
    far_pad = hw + offset + kits.GATE_PAD_HEIGHT
    reach = max(far_pad, hw + via_far + PAD_GROWTH)
    diffusion = Rect(x - half_length(unit), yc - hw, x + half_length(unit), yc + hw)
    extent = Rect(min(diffusion.x1, stripes[0] - STRIPE_HALF), yc - reach,
                  max(diffusion.x2, stripes[-1] + STRIPE_HALF), yc + reach)
    return columns, diffusion, extent


@dataclass
class DrawnRow:
    sketch: Sketch
    columns: list
    diffusion: Rect
    extent: Rect
    rings: list            # outermost last
    ring_columns: list


def draw_row(kit, kind, units, body, facing, x0=0):
    """A row of devices in its rings, the diffusion's channel edge on y = 0."""
    mos = kit.mos(kind)
    sketch = Sketch()
    columns = []
    diffusion = extent = None
    x = x0
    for unit in units:
        if unit.kind != kind:
            raise RowError(f"{unit.ref} is not a {kind}-type device, so it has no place in this row")
        half = half_length(unit)
        found, drawn, reach = draw_unit(sketch, mos, unit, x + half, facing)
        columns += found
        diffusion = drawn if diffusion is None else diffusion.union(drawn)
        extent = reach if extent is None else extent.union(reach)
        x += 2 * half + DEVICE_GAP
    if diffusion is None:
        raise RowError(f"no {kind}-type device to draw")

    # RINGS, each joined to its net by a column from its channel-side edge
    inner = extent.union(diffusion.grow(kits.TAP_DIFF_SPACE)).grow(RING_GAP)
    rings = []
    ring_columns = []
    if kind == "p":
        well_ring = draw_ring(sketch, kit.taps["nwell"], inner, RING)
        space = max(kits.NTAP_PTAP_SPACE, kits.NWELL_TAP_ENCLOSURE + kits.NWELL_PTAP_SPACE)
        outer = draw_ring(sketch, kit.taps["substrate"], well_ring.outer.grow(space + OUTER_GAP), RING)
        rings = [(well_ring, body), (outer, "gnd")]
    else:
        rings = [(draw_ring(sketch, kit.taps["substrate"], inner, RING), body)]
    for index, (ring, net) in enumerate(rings):
        x = ring.inner.x1 + RING_VIA_INSET
        edge = ring.inner.y1 - RING // 2 if facing < 0 else ring.inner.y2 + RING // 2
        tile = Rect(x - GATE_VIA_HALF, edge - GATE_VIA_HALF, x + GATE_VIA_HALF, edge + GATE_VIA_HALF)
        sketch.rect("metal1", tile.grow(PAD_GROWTH))
        sketch.rect("metal2", tile.grow(PAD_GROWTH))
        sketch.rect("via1", tile)
        ring_columns.append((net, x, edge))
    return DrawnRow(sketch, columns, diffusion, extent, rings, ring_columns)


def apart(a1, b1, a2, b2):
    """Spans [a1, b1] and [a2, b2] lie at least a track space apart beyond their tracks' ends."""
    return a1 - TRACK_END >= b2 + TRACK_END + TRACK_SPACE or a2 - TRACK_END >= b1 + TRACK_END + TRACK_SPACE


def left_edge(spans, isolated=()):
    """Tracks for (net, x1, x2) spans, sharing a track where spans lie apart: {net: track index}, track count.

    A net in `isolated` has no other net on the tracks either side of it along its span, so that its
    coupling is to the tracks two pitches away.
    """
    tracks = []
    found = {}

    def clear(track, x1, x2, only=None):
        return all(apart(x1, x2, a, b) for a, b, net in track if only is None or net in only)

    for net, x1, x2 in sorted(spans, key=lambda span: (span[1], span[0])):
        index = 0
        while True:
            while len(tracks) < index + 2:
                tracks.append([])
            neighbours = [tracks[i] for i in (index - 1, index + 1) if i >= 0]
            if (clear(tracks[index], x1, x2)
                    and all(clear(track, x1, x2, None if net in isolated else isolated) for track in neighbours)):
                break
            index += 1
        tracks[index].append((x1, x2, net))
        found[net] = index
    return found, max(found.values()) + 1 if found else 0


def facing(upper, lower, isolated):
    """True when the last tracks of the channel's two halves, one pitch apart in its middle, hold spans that
    overlap within a track space where either net is in `isolated`. Each half is (spans, {net: track}, count)."""
    upper_spans, upper_track, upper_count = upper
    lower_spans, lower_track, lower_count = lower
    top = [(net, a, b) for net, a, b in upper_spans if upper_track[net] == upper_count - 1]
    bottom = [(net, a, b) for net, a, b in lower_spans if lower_track[net] == lower_count - 1]
    return any((n in isolated or m in isolated) and not apart(a, b, c, d) for n, a, b in top for m, c, d in bottom)


def pin_slot(net, track, taken, spans, track_of, low, high, isolated=frozenset()):
    """A metal4 slot for a net's pin on its own track, PIN_SLOT from every taken slot: along the track's span if
    one is free there, else the nearest place within [low, high] to which the track can run on without
    coming closer than a track space to another net's span on the same track, or on a track either side
    where either net is in `isolated`. None when there is none."""
    centre = (track.x1 + track.x2) // 2 // 5 * 5
    x1, x2 = track.x1 + TRACK_END, track.x2 - TRACK_END
    own = track_of[net]

    def blocks(other):
        if track_of[other] == own:
            return True
        return abs(track_of[other] - own) == 1 and (net in isolated or other in isolated)

    others = [(a, b) for other, a, b in spans if other != net and blocks(other)]
    for step in range(0, (high - low) // 100 + 2):
        for x in (centre - 100 * step, centre + 100 * step):
            if not low <= x <= high or any(abs(x - other) < PIN_SLOT for other in taken):
                continue
            a, b = min(x1, x), max(x2, x)
            if all(apart(a, b, a_o, b_o) for a_o, b_o in others):
                return x
    return None


def free_slot(centre, taken, low, high, slot=METAL4_SLOT):
    """The metal4 slot nearest `centre` at least `slot` from every taken one, inside [low, high]."""
    for step in range(0, (high - low) // 100 + 2):
        for x in (centre - 100 * step, centre + 100 * step):
            if low <= x <= high and all(abs(x - other) >= slot for other in taken):
                return x
    raise RowError("no free metal4 slot in the channel")


def draw_capacitor(sketch, part, x, top_y):
    """A cap_mim_m3_1 whose metal3 top edge is at top_y; returns its metal3, top-plate riser x and plate top."""
    half_l = part.l // 2 + METAL3_END
    y = top_y - half_l
    sketch.device(part.ref, MIM_GENERATOR, x, y, w=f"{part.w / 1000:g}", l=f"{part.l / 1000:g}", nx=1, ny=1,
                  dummy=0, square=0, bconnect=0, tconnect=0)
    metal3 = Rect(x - part.w // 2 - METAL3_SIDE, y - half_l, x + part.w // 2 + METAL3_SIDE, y + half_l)
    plate_top = y + part.l // 2 - TOP_INSET
    return metal3, x - CAP_SHIFT, plate_top


def stack(sketch, centre, lowest="metal1"):
    """Vias from `lowest` up to metal4 on one square, with a pad on every metal between."""
    x, y = centre
    square = Rect(x - STACK_HALF, y - STACK_HALF, x + STACK_HALF, y + STACK_HALF)
    layers = ["metal1", "metal2", "metal3", "metal4"]
    vias = {"metal1": "via1", "metal2": "via2", "metal3": "via3"}
    start = layers.index(lowest)
    for layer in layers[start:]:
        sketch.rect(layer, square)
    for layer in layers[start:3]:
        tile = VIA3_HALF if layer == "metal3" else (VIA2_HALF if layer == "metal2" else GATE_VIA_HALF)
        sketch.rect(vias[layer], Rect(x - tile, y - tile, x + tile, y + tile))
    return square


def draw_resistor(sketch, part, x0, top_y):
    """Segments left to right below y = top_y in a substrate ring; returns the ring and the two ends' stacks."""
    pitch_x = part.width + SEGMENT_GAP
    body = (part.length - BODY_TRIM) // 2
    half_pad = part.width // 2 - PAD_INSET
    contact_end = body + 2160
    tail = contact_end + RESISTOR_TAIL
    ring_inner_top = top_y
    y = ring_inner_top - RESISTOR_RING_GAP - contact_end - RESISTOR_TAIL - STACK_HALF
    for index in range(part.segments):
        sketch.device(f"{part.ref}_{index + 1}", resistor_generator(part.width), x0 + index * pitch_x, y,
                      w=f"{part.width / 1000:.3f}", l=f"{part.length / 1000:g}", m=1, nx=1, guard=0)

    def pad(index, end):
        x = x0 + index * pitch_x
        if end:
            return Rect(x - half_pad, y + body + PAD_START, x + half_pad, y + body + PAD_END)
        return Rect(x - half_pad, y - body - PAD_END, x + half_pad, y - body - PAD_START)

    # SERIES: tops of 0-1, 2-3, ... bottoms of 1-2, 3-4, ...
    for index in range(part.segments - 1):
        end = 1 if index % 2 == 0 else 0
        sketch.rect("metal1", pad(index, end).union(pad(index + 1, end)))

    # ENDS: the first segment's bottom and the last one's free end, each with a tail and a via stack
    ends = []
    for index, end in ((0, 0), (part.segments - 1, 1 if (part.segments - 1) % 2 == 0 else 0)):
        x = x0 + index * pitch_x
        near = pad(index, end)
        sketch.rect("metal1", near)
        if end:
            centre = (x, y + tail + STACK_HALF - RESISTOR_TAIL // 2)
            tail_rect = Rect(x - STACK_HALF, near.y2, x + STACK_HALF, centre[1] + STACK_HALF)
        else:
            centre = (x, y - tail - STACK_HALF + RESISTOR_TAIL // 2)
            tail_rect = Rect(x - STACK_HALF, centre[1] - STACK_HALF, x + STACK_HALF, near.y1)
            if part.segments % 2:
                # With an odd count both ends lie at one x, and this end's riser would cross the other's
                # stack; it steps one pitch aside on metal1, so that its riser passes beside the body.
                aside = (x + pitch_x, centre[1])
                sketch.rect("metal1", Rect(x - STACK_HALF, centre[1] - STACK_HALF, aside[0] + STACK_HALF,
                                           centre[1] + STACK_HALF))
                centre = aside
        sketch.rect("metal1", tail_rect)
        ends.append(stack(sketch, centre))
    right = x0 + (part.segments - 1) * pitch_x + part.width // 2
    if part.segments % 2:
        right = max(right, x0 + pitch_x + STACK_HALF)
    extent = Rect(x0 - part.width // 2, y - tail - 2 * STACK_HALF, right, y + tail + 2 * STACK_HALF)
    return extent, ends


def group_width(group):
    return sum(2 * half_length(unit) for unit in group) + DEVICE_GAP * (len(group) - 1)


def group_terminals(group):
    """(net, x from the group's left edge) of every source, gate and drain, each at its device's centre."""
    found = []
    x = 0
    for unit in group:
        centre = x + half_length(unit)
        found += [(unit.drain, centre), (unit.gate, centre), (unit.source, centre)]
        x += 2 * half_length(unit) + DEVICE_GAP
    return found


def capacitor_width(part):
    return part.w + 2 * METAL3_SIDE


def place(p_groups, n_groups, capacitors, weights=None):
    """The groups of both rows and the capacitors below, ordered so that their nets run short."""
    rows = [([group_width(group) for group in p_groups], DEVICE_GAP, [group_terminals(group) for group in p_groups]),
            ([group_width(group) for group in n_groups], DEVICE_GAP, [group_terminals(group) for group in n_groups])]
    if capacitors:
        rows.append(([capacitor_width(part) for part in capacitors], PART_GAP,
                     [[(part.top, capacitor_width(part) // 2)] for part in capacitors]))
    orders = placement.arrange(rows, supplies=("gnd", "vctl"), weights=weights)
    p_order, n_order = orders[0], orders[1]
    c_order = orders[2] if capacitors else []
    return ([p_groups[index] for index in p_order], [n_groups[index] for index in n_order],
            [capacitors[index] for index in c_order])


def track_spans(side_columns, extra):
    """(net, x1, x2) of each net's track on one side of a channel: its columns' x and the `extra` (net, x) where
    metal4 lands on it, stretched to the track's minimum length."""
    found = {}
    for column in side_columns:
        found.setdefault(column.net, []).append(column.x)
    for net, x in extra:
        found.setdefault(net, []).append(x)
    result = []
    for net, xs in found.items():
        x1, x2 = min(xs), max(xs)
        if x2 - x1 + 2 * TRACK_END < TRACK_MIN:
            x2 = x1 + TRACK_MIN - 2 * TRACK_END
        result.append((net, x1, x2))
    return result


def land(layout, drawn, track, xs):
    """A via2 where columns at `xs` meet their track at y = `track`; columns closer than a via pitch share one
    pad and one via. `drawn` is the net's NetWiring."""
    xs = sorted(set(xs))
    groups = [[xs[0]]]
    for x in xs[1:]:
        if x - groups[-1][-1] < VIA2_PITCH:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        layout.paint("metal2", Rect(group[0] - VIA2_HALF, track - VIA2_PAD, group[-1] + VIA2_HALF, track + VIA2_PAD))
        x = group[0]
        layout.paint("via2", Rect(x - VIA2_HALF, track - VIA2_HALF, x + VIA2_HALF, track + VIA2_HALF))
        drawn.metal2 += group[-1] - group[0]
        drawn.via2 += 1


def draw_resistors(below, kit, resistors, x, risers, record):
    """Each SeriesResistor left to right from x in its substrate ring below a row, a Riser at each end and one
    from its ring's gnd stack, placed clear of the risers of other nets already in `risers`; returns the x
    after the last ring."""
    resistor_rings = []
    for part in resistors:
        extent, ends = draw_resistor(below, part, x + part.width // 2 + RESISTOR_RING_GAP + RING,
                                     -PART_GAP - RING)
        for net, square in zip((part.p, part.n), ends):
            risers.append(Riser(net, square.centre[0], square.y1))
            stacked = record(net)
            stacked.terminals += 1
            stacked.via1, stacked.via2, stacked.via3 = stacked.via1 + 1, stacked.via2 + 1, stacked.via3 + 1
        resistor_rings.append(extent)
        x = extent.x2 + RESISTOR_RING_GAP + RING + PART_GAP

    # RINGS, tied to gnd through a stack on their top side, a slot clear of the ends' risers
    ends = [riser.x for riser in risers if riser.net != "gnd"]
    for extent in resistor_rings:
        ring = draw_ring(below, kit.taps["substrate"], extent.grow(RESISTOR_RING_GAP), RING)
        slot_x = free_slot(ring.inner.centre[0] // 5 * 5, ends, ring.inner.x1 + STACK_HALF,
                           ring.inner.x2 - STACK_HALF)
        square = stack(below, (slot_x, ring.inner.y2 + RING // 2))
        # a pad that comes closer to a side of its own ring than metal1's spacing is joined to it
        for side in (ring.metal[2], ring.metal[3]):
            gap = max(side.x1 - square.x2, square.x1 - side.x2)
            if 0 < gap < METAL1_SPACE:
                below.rect("metal1", Rect(min(side.x2, square.x2), square.y1, max(side.x1, square.x1), square.y2))
        risers.append(Riser("gnd", square.centre[0], square.y1))
        stacked = record("gnd")
        stacked.terminals += 1
        stacked.via1, stacked.via2, stacked.via3 = stacked.via1 + 1, stacked.via2 + 1, stacked.via3 + 1
    return x


def draw_block(name, kit, ports, p_groups, n_groups, capacitors=(), resistors=(), weights=None, isolated=(),
               bodies=None, pins=False):
    """Magic Tcl of a block: rows, rings, channel, capacitors and resistors, ports labelled on their tracks.

    Each group of units is drawn side by side in its row; the groups and capacitors are placed in the
    order that keeps the nets short, the nets of `weights` shorter still; the nets of `isolated` run with an
    empty track either side. `bodies` names the nets of the PMOS and NMOS rings where they are not vctl and
    gnd. With `pins`, every port also rises on metal4 over the PMOS row to the cell's top edge, where it is
    labelled, so that a cell above reaches it there; a net on both sides rises on its own connector.
    The layout's `wiring` maps each net to its NetWiring, for the wiring estimate; it changes nothing drawn.
    """
    bodies = dict(BODY, **(bodies or {}))
    layout = Layout(name, kit, flat=True)
    layout.wiring = wiring = {}

    def record(net):
        return wiring.setdefault(net, NetWiring())

    isolated = frozenset(isolated)
    p_groups, n_groups, capacitors = place(list(p_groups), list(n_groups), list(capacitors), weights)
    p_units = [unit for group in p_groups for unit in group]
    n_units = [unit for group in n_groups for unit in group]
    top = draw_row(kit, "p", p_units, bodies["p"], facing=-1)
    bottom = draw_row(kit, "n", n_units, bodies["n"], facing=+1)

    # COLUMNS by side
    columns = [Column(net, x, y, "upper") for net, x, y in top.columns + top.ring_columns]
    lower = [Column(net, x, y, "lower") for net, x, y in bottom.columns + bottom.ring_columns]

    # CHANNEL: upper tracks from its top, lower tracks from its bottom; the NMOS row is placed once both are known
    channel_top = top.rings[-1][0].outer.y1 - CHANNEL_MARGIN
    low = min(top.rings[-1][0].outer.x1, bottom.rings[-1][0].outer.x1)
    high = max(top.rings[-1][0].outer.x2, bottom.rings[-1][0].outer.x2)

    # PARTS BELOW, placed left to right in a local frame whose y = 0 is the NMOS ring's outer bottom
    below = Sketch()
    risers = []
    x = low
    for part in capacitors:
        half_w = part.w // 2 + METAL3_SIDE
        centre = x + half_w + CAP_SHIFT
        metal3, riser_x, plate_top = draw_capacitor(below, part, centre, -PART_GAP)
        risers.append(Riser(part.top, riser_x, plate_top - 300))
        record(part.top).terminals += 1
        record("gnd").terminals += 1
        strip = centre + part.w // 2 + (STRIP_LEFT + STRIP_RIGHT) // 2
        risers.append(Riser("gnd", strip, metal3.y2 - METAL3_END - part.l // 2 + STRIP_END - 300))
        x = metal3.x2 + PART_GAP
    x = draw_resistors(below, kit, resistors, x, risers, record)
    if x > high:
        high = x

    # TRACKS: spans by side, with a connector slot for every net on both sides
    nets_upper = {column.net for column in columns}
    nets_lower = {column.net for column in lower} | {riser.net for riser in risers}
    taken = [riser.x for riser in risers]
    connectors = {}
    for net in sorted(nets_upper & nets_lower):
        xs = [c.x for c in columns + lower if c.net == net] + [r.x for r in risers if r.net == net]
        connectors[net] = free_slot((min(xs) + max(xs)) // 2 // 5 * 5, taken, low, high)
        taken.append(connectors[net])

    upper_spans = track_spans(columns, [(net, x) for net, x in connectors.items() if net in nets_upper])
    lower_spans = track_spans(lower, [(net, x) for net, x in connectors.items()] + [(r.net, r.x) for r in risers])
    upper_track, upper_count = left_edge(upper_spans, isolated)
    lower_track, lower_count = left_edge(lower_spans, isolated)
    if facing((upper_spans, upper_track, upper_count), (lower_spans, lower_track, lower_count), isolated):
        lower_count += 1        # an empty track between the halves

    def upper_y(net):
        return channel_top - TRACK_PITCH // 2 - upper_track[net] * TRACK_PITCH

    channel_bottom = channel_top - (upper_count + lower_count) * TRACK_PITCH

    def lower_y(net):
        return channel_bottom + TRACK_PITCH // 2 + lower_track[net] * TRACK_PITCH

    # NMOS ROW below the channel
    dy = channel_bottom - CHANNEL_MARGIN - bottom.rings[-1][0].outer.y2
    top.sketch.write(layout, 0)
    bottom.sketch.write(layout, dy)
    below_dy = dy + bottom.rings[-1][0].outer.y1 + RING
    below.write(layout, below_dy)
    for column in lower:
        column.y += dy
    for riser in risers:
        riser.y += below_dy

    # COLUMNS down to their track
    landings = {}
    for column in columns + lower:
        track = upper_y(column.net) if column.side == "upper" else lower_y(column.net)
        layout.paint("metal2", Rect(column.x - COLUMN_HALF, min(column.y, track),
                                    column.x + COLUMN_HALF, max(column.y, track)))
        landings.setdefault((column.side, column.net, track), []).append(column.x)
        drawn = record(column.net)
        drawn.metal2 += abs(column.y - track)
        drawn.via1 += 1
        drawn.terminals += 1

    # VIA2 where a column meets its track
    for (_, net, track), xs in landings.items():
        land(layout, record(net), track, xs)

    # TRACKS
    labelled = {}
    for side, side_spans, where in (("upper", upper_spans, upper_y), ("lower", lower_spans, lower_y)):
        for net, x1, x2 in side_spans:
            y = where(net)
            rect = Rect(x1 - TRACK_END, y - TRACK_HALF, x2 + TRACK_END, y + TRACK_HALF)
            layout.paint("metal3", rect)
            record(net).metal3 += rect.x2 - rect.x1
            labelled.setdefault(net, rect)

    # CONNECTORS AND RISERS on metal4, with a via3 on each track they join
    def via3(net, x, y):
        layout.paint("via3", Rect(x - VIA3_HALF, y - VIA3_HALF, x + VIA3_HALF, y + VIA3_HALF))
        record(net).via3 += 1

    for net, x in connectors.items():
        y_low = lower_y(net)
        y_high = upper_y(net) if net in nets_upper else y_low
        layout.paint("metal4", Rect(x - METAL4_HALF, y_low - METAL4_END, x + METAL4_HALF, y_high + METAL4_END))
        record(net).metal4 += y_high - y_low + 2 * METAL4_END
        via3(net, x, y_low)
        if net in nets_upper:
            via3(net, x, y_high)
    for riser in risers:
        y = lower_y(riser.net)
        layout.paint("metal4", Rect(riser.x - METAL4_HALF, riser.y, riser.x + METAL4_HALF, y + METAL4_END))
        record(riser.net).metal4 += y + METAL4_END - riser.y
        via3(riser.net, riser.x, y)

    # PORTS on their tracks, or on metal4 pins at the top edge
    for port in ports:
        if port not in labelled:
            raise RowError(f"port {port} of {name} joins no device")
    if not pins:
        for port in ports:
            layout.port(port, "metal3", labelled[port])
        return layout
    top_edge = top.rings[-1][0].outer.y2 + PIN_REACH
    taken = [x for x in connectors.values()] + [riser.x for riser in risers]
    for port in ports:
        if port in connectors:
            x = connectors[port]
            y = upper_y(port) if port in nets_upper else lower_y(port)
            record(port).metal4 -= 2 * METAL4_END      # the pin overlaps its connector's end
        else:
            track = labelled[port]
            upper = port in nets_upper
            y = upper_y(port) if upper else lower_y(port)
            x = pin_slot(port, track, taken, upper_spans if upper else lower_spans,
                         upper_track if upper else lower_track, low, high, isolated)
            if x is None:
                raise RowError(f"port {port} of {name} finds no free metal4 slot along its track for its pin")
            taken.append(x)
            run_on = Rect(min(track.x1, x - TRACK_END), track.y1, max(track.x2, x + TRACK_END), track.y2)
            layout.paint("metal3", run_on)
            record(port).metal3 += run_on.x2 - run_on.x1 - (track.x2 - track.x1)
            via3(port, x, y)
        layout.paint("metal4", Rect(x - METAL4_HALF, y - METAL4_END, x + METAL4_HALF, top_edge))
        record(port).metal4 += top_edge - (y - METAL4_END)
        layout.port(port, "metal4", Rect(x - METAL4_HALF, top_edge - PIN_LENGTH, x + METAL4_HALF, top_edge))
    return layout


# UNITS from a block's device table

BODY = {"p": "vctl", "n": "gnd"}


def unit(ref, kind, drain, gate, source, body, w_um, l_um, fingers=1, bodies=None):
    """A drawn device from one table row, refused where its body is not the net its row's ring carries
    (`bodies`, by default vctl for PMOS and gnd for NMOS)."""
    ring = dict(BODY, **(bodies or {}))[kind]
    if body != ring:
        raise RowError(f"{ref}: body {body} is not {ring}, the net of the {kind}-type ring")
    try:
        fingers = count(f"{ref} fingers", fingers)
        w = dimension(f"{ref} W", w_um, kits.MIN_W)
        l = dimension(f"{ref} L", l_um, kits.MIN_L)
        if w % fingers:
            raise ValueError(f"{ref}: W = {w_um} um does not split into {fingers} equal fingers")
        dimension(f"{ref} finger width", w / fingers / 1000, kits.MIN_W)
    except ValueError as error:
        raise RowError(str(error)) from None
    return Unit(ref, kind, drain, gate, source, w // fingers, l, fingers)


def matched(first, second):
    """Two single-finger devices of equal size as units of half their width, A B B A between two dummies."""
    if (first.kind, first.finger_w, first.l, first.fingers) != (second.kind, second.finger_w, second.l, second.fingers):
        raise RowError(f"{first.ref} and {second.ref} differ in type or size, so they cannot be matched")
    if first.fingers != 1:
        raise RowError(f"{first.ref} has {first.fingers} fingers; a matched pair is drawn from single-finger devices")
    half = first.finger_w // 2
    if first.finger_w % 2 or half < kits.MIN_W or half % kits.DRAW_STEP:
        raise RowError(f"{first.ref}: half of W = {first.finger_w / 1000:g} um is no drawable unit")
    body = BODY[first.kind]

    def part(device, suffix):
        return Unit(f"{device.ref}_{suffix}", device.kind, device.drain, device.gate, device.source, half, device.l)

    def dummy(suffix):
        return Unit(f"{first.ref}{second.ref}_{suffix}", first.kind, body, body, body, half, first.l)

    return [dummy("dl"), part(first, "1"), part(second, "1"), part(second, "2"), part(first, "2"), dummy("dr")]
