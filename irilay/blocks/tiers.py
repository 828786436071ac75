"""A compact block drawn as tiers stacked top to bottom, each a short row-and-channel piece of its own.

Each tier is one row of PMOS in an n-well ring inside a substrate ring, a channel, and one row of NMOS in a
substrate ring, drawn as `rows.draw_block` draws its one row pair (the same devices, columns, tracks and
vias). A tier holds the devices of one group of nets that switch every cycle, so those nets stay inside a
row a few tens of um long. A net in more than one tier, and every port, is joined by one metal4 trunk that
runs down over the tiers between its highest and its lowest track and lands by a via3 on its track in
each tier it reaches; a port's trunk runs on up to the cell's top edge, where it is labelled as a pin. The
PMOS ring of each tier carries its own body net, so the driver can sit in an n-well of its own supply.
Capacitors sit below the lowest tier and rise on metal4 to their tracks in it.
"""

from dataclasses import dataclass, field

from ..geometry import Rect
from ..magic import Layout
from ..primitives.mim import CAP_SHIFT, METAL3_END, METAL3_SIDE, STRIP_END, STRIP_LEFT, STRIP_RIGHT
from ..primitives import pnp
from .rows import (CHANNEL_MARGIN, COLUMN_HALF, METAL4_END, METAL4_HALF, METAL4_SLOT, PART_GAP, PIN_LENGTH,
                   PIN_REACH, TRACK_END, TRACK_HALF, TRACK_PITCH, VIA3_HALF, Column, NetWiring, Riser, RowError,
                   Sketch, draw_capacitor, draw_resistors, draw_row, facing, land, left_edge, track_spans)

TIER_GAP = 1500             # one tier's outer ring to the next one's, in nm
OWN_CLEAR = 2 * METAL4_HALF + 300   # two metal4 lines of one net, centre to centre, with the 0.3 um space


@dataclass
class Tier:
    """One tier's PMOS and NMOS groups in their drawn order, and the nets of its two rings."""

    name: str
    p_groups: list
    n_groups: list
    p_body: str = "vctl"
    n_body: str = "gnd"


@dataclass
class Bipolar:
    """A PNP below the tiers: one unit or the 1:8 array, its terminals mapped to the block's nets."""

    ref: str
    centroid: bool
    nets: dict


@dataclass
class Vertical:
    """A metal4 line at x: from the first tier in `tiers` to the last (a range), landing on `landings`."""

    net: str
    x: int
    first: int
    last: int
    landings: list = field(default_factory=list)       # (tier index, "upper" or "lower")
    pin: bool = False
    riser_y: int = None                                  # a capacitor's riser starts below the last tier


def overlaps(a, b):
    return a.first <= b.last and b.first <= a.last


def slot(centre, net, first, last, verticals, low, high):
    """The x nearest `centre` at least METAL4_SLOT from every vertical of another net that shares a tier, and on
    or a metal4 space clear of each one of its own net there (a riser and a trunk of one net both reach the last
    tier)."""
    probe = Vertical(net, 0, first, last)
    others = [v.x for v in verticals if v.net != net and overlaps(v, probe)]
    own = [v.x for v in verticals if v.net == net and overlaps(v, probe)]
    for step in range(0, (high - low) // 100 + 2):
        for x in (centre - 100 * step, centre + 100 * step):
            if (low <= x <= high and all(abs(x - other) >= METAL4_SLOT for other in others)
                    and all(x == mine or abs(x - mine) >= OWN_CLEAR for mine in own)):
                return x
    raise RowError(f"no free metal4 slot for {net} across tiers {first} to {last}")


def draw_tiers(name, kit, ports, tiers, capacitors=(), isolated=(), resistors=(), bipolars=()):
    """Magic Tcl of a block drawn as `tiers` (each a Tier), and below the last, left to right, its capacitors,
    its resistors (rows.SeriesResistor, each in a substrate ring) and its PNPs (Bipolar); ports as metal4 pins
    at the top edge. The layout's `wiring` maps each net to its NetWiring, as `rows.draw_block` records it."""
    if not tiers:
        raise RowError(f"{name} has no tier to draw")
    names = [tier.name for tier in tiers]
    if len(set(names)) != len(names):
        raise RowError(f"{name}: a tier name is used twice")
    layout = Layout(name, kit, flat=True)
    layout.wiring = wiring = {}

    def record(net):
        return wiring.setdefault(net, NetWiring())

    isolated = frozenset(isolated)
    drawn = []
    for tier in tiers:
        for kind, groups in (("p", tier.p_groups), ("n", tier.n_groups)):
            if not groups:
                raise RowError(f"{name}: tier {tier.name} has no {kind}-type device")
        p_units = [unit for group in tier.p_groups for unit in group]
        n_units = [unit for group in tier.n_groups for unit in group]
        top = draw_row(kit, "p", p_units, tier.p_body, facing=-1)
        bottom = draw_row(kit, "n", n_units, tier.n_body, facing=+1)
        upper = [Column(net, x, y, "upper") for net, x, y in top.columns + top.ring_columns]
        lower = [Column(net, x, y, "lower") for net, x, y in bottom.columns + bottom.ring_columns]
        drawn.append((top, bottom, upper, lower))
    low = min(min(top.rings[-1][0].outer.x1, bottom.rings[-1][0].outer.x1) for top, bottom, _, _ in drawn)
    high = max(max(top.rings[-1][0].outer.x2, bottom.rings[-1][0].outer.x2) for top, bottom, _, _ in drawn)
    last = len(tiers) - 1

    # PARTS BELOW the last tier, in a frame whose y = 0 is its NMOS ring's outer bottom
    below = Sketch()
    risers = []             # (net, x, y of the metal4's bottom)
    x = low
    for part in capacitors:
        half_w = part.w // 2 + METAL3_SIDE
        centre = x + half_w + CAP_SHIFT
        metal3, riser_x, plate_top = draw_capacitor(below, part, centre, -PART_GAP)
        risers.append((part.top, riser_x, plate_top - 300))
        record(part.top).terminals += 1
        record("gnd").terminals += 1
        strip = centre + part.w // 2 + (STRIP_LEFT + STRIP_RIGHT) // 2
        risers.append(("gnd", strip, metal3.y2 - METAL3_END - part.l // 2 + STRIP_END - 300))
        x = metal3.x2 + PART_GAP
    drawn_risers = [Riser(net, rx, ry) for net, rx, ry in risers]
    x = draw_resistors(below, kit, resistors, x, drawn_risers, record)
    risers = [(riser.net, riser.x, riser.y) for riser in drawn_risers]
    for part in bipolars:
        half = pnp.half_width(part.centroid)
        found = pnp.draw_pnp(below, x + half, -PART_GAP - half, part.centroid)
        for net, rx, ry in pnp.risers(below, found, part.nets, part.centroid):
            risers.append((net, rx, ry))
            stacked = record(net)
            stacked.terminals += 1
        x += 2 * half + (pnp.PIN if part.centroid else 0) + PART_GAP
    high = max(high, x)

    # WHERE EACH NET IS: (tier, side) of its columns, and the last tier's lower side for a riser
    sides = {}
    for index, (_, _, upper, lower) in enumerate(drawn):
        for column in upper + lower:
            sides.setdefault(column.net, set()).add((index, column.side))
    for net, _, _ in risers:
        sides.setdefault(net, set()).add((last, "lower"))
    for port in ports:
        if port not in sides:
            raise RowError(f"port {port} of {name} joins no device")

    # VERTICALS: risers first (their x is fixed), then the trunks of ports and of nets in several tiers, widest
    # range first, then the connectors of nets on both sides of one tier
    verticals = [Vertical(net, x, last, last + 1, [(last, "lower")], riser_y=y) for net, x, y in risers]
    xs_of = {}
    for index, (_, _, upper, lower) in enumerate(drawn):
        for column in upper + lower:
            xs_of.setdefault(column.net, []).append(column.x)
    for net, x, _ in risers:
        xs_of.setdefault(net, []).append(x)
    wanted = []
    for net, found in sides.items():
        tier_indices = sorted({index for index, _ in found})
        if net in ports:
            wanted.append((net, 0, tier_indices[-1], True))
        elif len(tier_indices) > 1 or len(found) > 1:
            wanted.append((net, tier_indices[0], tier_indices[-1], False))
    wanted.sort(key=lambda item: (-(item[2] - item[1]), item[0]))
    for net, first, last_tier, pin in wanted:
        xs = xs_of[net]
        x = slot((min(xs) + max(xs)) // 2 // 5 * 5, net, first, last_tier, verticals, low, high)
        verticals.append(Vertical(net, x, first, last_tier, sorted(sides[net]), pin=pin))

    # TRACKS of each tier: its columns' spans, run on to each vertical that lands on them
    placed = []
    for index, (top, bottom, upper, lower) in enumerate(drawn):
        extra = {"upper": [], "lower": []}
        for vertical in verticals:
            for tier_index, side in vertical.landings:
                if tier_index == index:
                    extra[side].append((vertical.net, vertical.x))

        upper_spans = track_spans(upper, extra["upper"])
        lower_spans = track_spans(lower, extra["lower"])
        upper_track, upper_count = left_edge(upper_spans, isolated)
        lower_track, lower_count = left_edge(lower_spans, isolated)
        if facing((upper_spans, upper_track, upper_count), (lower_spans, lower_track, lower_count), isolated):
            lower_count += 1
        placed.append(dict(upper_spans=upper_spans, lower_spans=lower_spans, upper_track=upper_track,
                           lower_track=lower_track, upper_count=upper_count, lower_count=lower_count))

    # STACK the tiers: the first tier's PMOS diffusion edge on y = 0, each next one TIER_GAP below
    y_top = 0
    for index, (top, bottom, upper, lower) in enumerate(drawn):
        info = placed[index]
        if index:
            previous = placed[index - 1]
            y_top = previous["bottom_edge"] - TIER_GAP - top.rings[-1][0].outer.y2
        channel_top = y_top + top.rings[-1][0].outer.y1 - CHANNEL_MARGIN
        channel_bottom = channel_top - (info["upper_count"] + info["lower_count"]) * TRACK_PITCH
        dy = channel_bottom - CHANNEL_MARGIN - bottom.rings[-1][0].outer.y2
        info.update(dy_top=y_top, dy_bottom=dy, channel_top=channel_top, channel_bottom=channel_bottom,
                    top_edge=y_top + top.rings[-1][0].outer.y2, bottom_edge=dy + bottom.rings[-1][0].outer.y1)
        top.sketch.write(layout, y_top)
        bottom.sketch.write(layout, dy)

    def track_y(index, side, net):
        info = placed[index]
        if side == "upper":
            return info["channel_top"] - TRACK_PITCH // 2 - info["upper_track"][net] * TRACK_PITCH
        return info["channel_bottom"] + TRACK_PITCH // 2 + info["lower_track"][net] * TRACK_PITCH

    below_dy = placed[last]["bottom_edge"]
    below.write(layout, below_dy)

    # COLUMNS down to their tracks, a via2 where they meet it (shared by columns closer than a via pitch)
    for index, (top, bottom, upper, lower) in enumerate(drawn):
        info = placed[index]
        landings = {}
        for column in upper + lower:
            y = column.y + (info["dy_top"] if column.side == "upper" else info["dy_bottom"])
            track = track_y(index, column.side, column.net)
            layout.paint("metal2", Rect(column.x - COLUMN_HALF, min(y, track), column.x + COLUMN_HALF, max(y, track)))
            landings.setdefault((column.net, track), []).append(column.x)
            stroke = record(column.net)
            stroke.metal2 += abs(y - track)
            stroke.via1 += 1
            stroke.terminals += 1
        for (net, track), xs in landings.items():
            land(layout, record(net), track, xs)
        for side in ("upper", "lower"):
            for net, x1, x2 in info[f"{side}_spans"]:
                y = track_y(index, side, net)
                rect = Rect(x1 - TRACK_END, y - TRACK_HALF, x2 + TRACK_END, y + TRACK_HALF)
                layout.paint("metal3", rect)
                record(net).metal3 += rect.x2 - rect.x1

    # VERTICALS on metal4, a via3 on each track they land on; a port's runs on to the top edge
    top_edge = placed[0]["top_edge"] + PIN_REACH
    for vertical in verticals:
        ys = [track_y(index, side, vertical.net) for index, side in vertical.landings]
        y_low, y_high = min(ys) - METAL4_END, max(ys) + METAL4_END
        if vertical.riser_y is not None:
            y_low = vertical.riser_y + below_dy
        if vertical.pin:
            y_high = top_edge
        layout.paint("metal4", Rect(vertical.x - METAL4_HALF, y_low, vertical.x + METAL4_HALF, y_high))
        record(vertical.net).metal4 += y_high - y_low
        for y in ys:
            layout.paint("via3", Rect(vertical.x - VIA3_HALF, y - VIA3_HALF, vertical.x + VIA3_HALF, y + VIA3_HALF))
            record(vertical.net).via3 += 1
        if vertical.pin:
            layout.port(vertical.net, "metal4", Rect(vertical.x - METAL4_HALF, top_edge - PIN_LENGTH,
                                                     vertical.x + METAL4_HALF, top_edge))
    layout.tiers = placed
    return layout
