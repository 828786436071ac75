"""The rectifier's top cell, drawn from the project's primitives and cells.

Row 1 holds the two comparators, the gate-hold logic, the bias-ready logic with the vctl filter, and the
bias, each with its ports on metal4 pins at its top edge. Above it runs a band of metal3 buses, one per
net, which the pins reach on metal4. Row 2, above the band, holds the two PMOS switches, the cross-coupled
NMOS pair and the decoupling MIM array; their terminals come down on metal4 over the devices, change to
metal2 below them, and reach their buses on metal2, so that no metal4 pin from below can meet them.
"""

from dataclasses import dataclass

from .. import kit as kits
from ..geometry import Rect
from ..magic import Layout
from ..primitives.base import tag
from ..primitives.mim import MimArray
from ..primitives.ring import draw_ring
from ..primitives.switch import STRAP, VIA1_HALF, PowerSwitch, draw_upper
from ..primitives.transistor import RING, RING_GAP, draw_core
from . import rows

# PLACEMENT (nm)
CELL_GAP = 3000             # between the cells of a row
PAIR_GAP = 2000             # between the two NMOS of the pair, inside their ring
SHARED_GAP = 1000           # the PMOS switches' own outer rings to the substrate ring they share
ROW2_MARGIN = 4000          # band top to the lowest part of row 2, where the risers change layer
BAND_MARGIN = 1500          # row 1's top edge to the lowest bus, and the highest bus to the band's top

# BUSES: (net, width nm), lowest first; the nets that row 2 reaches lie highest
SIGNAL = 600
POWER = 2000
BUS_SPACE = 600
BUSES = [("vctl", SIGNAL), ("dis", SIGNAL), ("disb", SIGNAL), ("nrdy", SIGNAL), ("nbias", SIGNAL),
         ("vcf", SIGNAL), ("gpa", SIGNAL), ("gpb", SIGNAL), ("ra", POWER), ("rb", POWER), ("vout", POWER),
         ("gnd", POWER)]

# VIAS AND RISERS (nm)
VIA2_HALF = 140
VIA3_HALF = 160
VIA_INSET = 100             # a metal edge to the via cuts painted inside it
PIN_HALF = 200              # a metal4 pin from row 1, as the cells draw it
PIN_END = 260               # metal4 beyond a via3's centre
RISER = 3000                # drain and source risers of the switches
NARROW = 600                # gate and ring risers
STACK_HALF = 300            # metal squares of a ring's via stack
TURN = 1500                 # half height of the pad where a riser changes from metal4 to metal2


@dataclass
class Riser:
    """A connection from row 2 down to its bus: metal4 from `top` to the turn, then metal2 to the bus."""

    net: str
    x: int
    half: int
    top: int


class Offset:
    """Paints and places into a layout with every coordinate moved by (dx, dy)."""

    def __init__(self, layout, dx, dy=0):
        self.layout, self.dx, self.dy = layout, dx, dy

    def device(self, name, generator, x, y, **parameters):
        self.layout.device(name, generator, x + self.dx, y + self.dy, **parameters)

    def paint(self, layer, rect):
        self.layout.paint(layer, rect.shift(self.dx, self.dy))

    def paint_all(self, layer, rects):
        for rect in rects:
            self.paint(layer, rect)


def square(x, y, half):
    return Rect(x - half, y - half, x + half, y + half)


def units(devices, refs, bodies):
    """Row units of the named schematic devices, with their sizes as the schematic gives them."""
    table = {device.ref: device for device in devices}
    found = []
    for ref in refs:
        device = table[ref]
        kind = "p" if "pfet" in device.symbol else "n"
        nets = device.nets
        found.append([rows.unit(ref, kind, nets["D"], nets["G"], nets["S"], nets["B"], float(device.params["W"]),
                                float(device.params["L"]), int(device.params.get("nf", 1)), bodies=bodies)])
    return found


def hold_cell(block):
    """Gate hold: the dis inverter, the NOR of dis and nrdy, the two hold switches and the dis keeper."""
    devices = block.devices()
    p = units(devices, ["MDP", "MRP1", "MRP2", "MHA", "MHB"], {"p": "vout"})
    n = units(devices, ["MDN", "MRN1", "MRN2", "MK"], {"p": "vout"})
    return rows.draw_block("rectifier_hold", block.kit, ["vout", "gnd", "dis", "disb", "nrdy", "gpa", "gpb"],
                           p, n, bodies={"p": "vout"}, pins=True)


def ready_cell(block, filter_w, filter_l, filter_units, cap_side):
    """Bias ready and start logic, with the vctl filter's resistor and capacitors below it."""
    devices = block.devices()
    p = units(devices, ["MQP", "MQS", "MI1p", "MI2p", "MSA", "MSB"], {"p": "vcf"})
    n = units(devices, [f"MQ{index}" for index in range(1, block.ready_units + 1)] + ["MI1n", "MI2n"],
              {"p": "vcf"})
    resistor = rows.SeriesResistor("RF", "vctl", "vcf", filter_w, filter_l, 1)
    capacitors = [rows.Capacitor(f"CF{index}", "vcf", cap_side, cap_side) for index in range(1, filter_units + 1)]
    return rows.draw_block("rectifier_ready", block.kit, ["vctl", "vcf", "gnd", "nbias", "dis", "disb", "nrdy"],
                           p, n, capacitors=capacitors, resistors=[resistor], bodies={"p": "vcf"}, pins=True)


def low_side_pair(kit, width, fingers, length):
    """Both low-side NMOS in one substrate ring, each with its terminals on metal3.

    Returns the cell and, for "a" and "b", the drain, source and gate-stack rectangles in the cell's frame.
    """
    finger_w = width // fingers
    name = f"{kits.SWITCH_PREFIX}n_pair_w{tag(width)}_fw{tag(finger_w)}_l{tag(length)}"
    layout = Layout(name, kit)
    mos = kit.mos("n")

    trial = Layout(name, kit)
    core = draw_core(trial, mos, finger_w, length, fingers, STRAP)
    _, _, _, reach = draw_upper(trial, core)
    step = reach.width + PAIR_GAP

    terminals = {}
    inner = None
    for side, dx in (("a", -step // 2), ("b", step // 2)):
        shifted = Offset(layout, dx)
        core = draw_core(shifted, mos, finger_w, length, fingers, STRAP, name=f"m{side}")
        drain, source, gates, reach = draw_upper(shifted, core)
        terminals[side] = {"d": drain.shift(dx, 0), "s": source.shift(dx, 0),
                           "g": [gate.shift(dx, 0) for gate in gates]}
        body = reach.union(core.diffusion.grow(kits.TAP_DIFF_SPACE)).shift(dx, 0)
        inner = body if inner is None else inner.union(body)

    # THE PAIR'S GUARD RING
    ring = draw_ring(layout, kit.taps["substrate"], inner.grow(RING_GAP), RING)

    layout.port("da", "metal3", terminals["a"]["d"])
    layout.port("db", "metal3", terminals["b"]["d"])
    layout.port("gnd", "metal3", terminals["a"]["s"])
    return layout, terminals, ring


class TopCell:
    """The rectifier's top cell, drawn from a Rectifier block's sizes."""

    def __init__(self, block):
        self.block = block
        self.kit = block.kit
        self.layout = Layout(block.name, block.kit)
        self.pins = {}             # net -> row 1's pins on it, each a metal4 rectangle in the top cell's frame
        self.risers = []           # Riser from row 2
        self.metal4 = []           # (net, rect) of each pin's metal4 from row 1 up to its bus

    # ROW 1

    def row1(self):
        block = self.block
        comparator = block.comparator.layout()
        cells = [("XCA", comparator, block.comparator_nets("ra", "gpa")),
                 ("XCB", comparator, block.comparator_nets("rb", "gpb")),
                 ("XHOLD", hold_cell(block), {}),
                 ("XREADY", ready_cell(block, block.filter_width, block.filter_length, block.filter_units,
                                       block.mim_unit), {}),
                 ("XBIAS", block.bias.layout(), {"vctl": "vcf"})]
        x = 0
        for name, cell, nets in cells:
            dx, dy = x - cell.extent.x1, -cell.extent.y2
            placed = self.layout.place(name, cell, dx, dy)
            for port, pin in cell.pins.items():
                net = nets.get(port, port)
                self.pins.setdefault(net, []).append(pin.shift(dx, dy))
            x = placed.x2 + CELL_GAP
        return x - CELL_GAP

    # BAND

    def band(self):
        y = BAND_MARGIN
        self.bus_y = {}
        for net, width in BUSES:
            self.bus_y[net] = (y, y + width)
            y += width + BUS_SPACE
        return y - BUS_SPACE + BAND_MARGIN

    def draw_pins(self):
        for net, pins in self.pins.items():
            y1, y2 = self.bus_y[net]
            centre = (y1 + y2) // 2
            for pin in pins:
                x = (pin.x1 + pin.x2) // 2
                rect = Rect(pin.x1, pin.y1, pin.x2, centre + PIN_END)
                self.layout.paint("metal4", rect)
                self.metal4.append((net, rect))
                self.layout.paint("via3", square(x, centre, VIA3_HALF))

    # ROW 2

    def row2(self, x0, bottom):
        """The switches and the decoupling array left to right from x0, their lowest edge at `bottom`."""
        block = self.block
        high = PowerSwitch("p", block.high_side_w, block.high_side_w / block.high_side_fingers, block.length,
                           upper=True, kit=block.kit_name)
        high_cell = high.layout()
        pair, pair_terminals, pair_ring = low_side_pair(self.kit, round(block.low_side_w * 1000),
                                                block.low_side_fingers, round(block.length * 1000))
        decap = MimArray(block.mim_unit / 1000, block.mim_unit / 1000, block.decap_rows,
                         block.decap_units // block.decap_rows, kit=block.kit_name)
        decap_cell = decap.layout()

        # HIGH SIDE inside a shared substrate ring, then the pair and the array
        x = x0 + SHARED_GAP + RING
        placed = {}
        for name, cell in (("XMPA", high_cell), ("XMPB", high_cell), ("XPAIR", pair), ("XDECAP", decap_cell)):
            dx, dy = x - cell.extent.x1, bottom + SHARED_GAP + RING - cell.extent.y1
            rect = self.layout.place(name, cell, dx, dy)
            placed[name] = (dx, dy)
            if name == "XMPB":
                both = high_cell.extent.shift(*placed["XMPA"]).union(rect)
                shared = draw_ring(self.layout, self.kit.taps["substrate"], both.grow(SHARED_GAP), RING)
                self.ring_tap(shared.outer.x1 + RING // 2 + STACK_HALF, shared, 0, 0, riser="gnd")
                x = shared.outer.x2 + CELL_GAP
            else:
                x = rect.x2 + CELL_GAP

        # HIGH SIDE: drain to its rail, source and n-well ring to vout, outer ring to gnd, gate to its driver
        for name, rail, gate in (("XMPA", "ra", "gpa"), ("XMPB", "rb", "gpb")):
            dx, dy = placed[name]
            terminals = high.terminals
            drain = terminals["d"].shift(dx, dy)
            source = terminals["s"].shift(dx, dy)
            well, outer = high.rings
            self.riser(rail, drain.x1 + RISER // 2 + VIA_INSET, RISER // 2, drain, "metal3")
            x_source = drain.x2 - RISER // 2 - VIA_INSET
            self.riser("vout", x_source, RISER // 2, source, "metal3")
            self.ring_tap(x_source, well, dx, dy, join=source)
            gate_stack = terminals["g"][3].shift(dx, dy)          # bottom bar, right end
            self.riser(gate, gate_stack.centre[0], NARROW // 2, gate_stack, "metal3")
            self.ring_tap(outer.outer.x1 + dx + RING // 2 + STACK_HALF, outer, dx, dy, riser="gnd")

        # LOW SIDE: drains to the rails, sources and ring to gnd, each gate to the other rail
        dx, dy = placed["XPAIR"]
        for side, rail, other in (("a", "ra", "rb"), ("b", "rb", "ra")):
            terminals = pair_terminals[side]
            drain = terminals["d"].shift(dx, dy)
            source = terminals["s"].shift(dx, dy)
            self.riser(rail, drain.x1 + RISER // 2 + VIA_INSET, RISER // 2, drain, "metal3")
            x_source = source.x2 - RISER // 2 - VIA_INSET
            self.riser("gnd", x_source, RISER // 2, source, "metal3")
            self.ring_tap(x_source, pair_ring, dx, dy, join=source)
            stack = terminals["g"][3 if side == "a" else 2].shift(dx, dy)   # bottom bar, outer end
            self.riser(other, stack.centre[0], NARROW // 2, stack, "metal3")

        # DECOUPLING: top plates on the metal4 spine at the left, bottom plates on the metal3 bar below
        dx, dy = placed["XDECAP"]
        top_pin = decap_cell.pins["top"].shift(dx, dy)
        bottom_pin = decap_cell.pins["bottom"].shift(dx, dy)
        self.riser("vout", (top_pin.x1 + top_pin.x2) // 2, min(RISER, top_pin.width) // 2, top_pin, "metal4")
        # under the first unit's top plate, clear of the metal4 strips on each column's right
        self.riser("gnd", bottom_pin.x1 + block.mim_unit // 2, RISER // 2, bottom_pin, "metal3")
        return x - CELL_GAP

    def riser(self, net, x, half, terminal, layer):
        """Metal4 down from `terminal` (on metal3 or metal4) to the turn, then metal2 to the net's bus; a
        terminal too small for a via3 array (a gate stack) gets one via3 at its centre."""
        top = terminal.y2 - VIA_INSET if layer == "metal3" else terminal.y2
        if layer == "metal3":
            reach = Rect(x - half, terminal.y1, x + half, terminal.y2).grow(-VIA_INSET)
            if min(reach.width, reach.height) < 2 * VIA3_HALF:
                self.layout.paint("via3", square(x, terminal.centre[1], VIA3_HALF))
                top = terminal.y2
            else:
                self.layout.paint("via3", reach)
        self.risers.append(Riser(net, x, half, top))

    def ring_tap(self, x, ring, dx, dy, riser=None, join=None):
        """A via stack from the lower side of a ring (drawn in a cell placed at dx, dy) up to metal4 at x.

        With `riser`, the stack gets a riser of its own to that net's bus; with `join`, its metal3 runs on to
        that metal3 terminal of the same net, so that the two do not stand closer than metal3's spacing.
        """
        side = ring.metal[0].shift(dx, dy)
        y = (side.y1 + side.y2) // 2
        pad = square(x, y, STACK_HALF)
        for layer in ("metal1", "metal2", "metal3", "metal4"):
            self.layout.paint(layer, pad)
        if join is not None:
            self.layout.paint("metal3", Rect(pad.x1, pad.y1, pad.x2, join.y1 + VIA_INSET))
        self.layout.paint("via1", square(x, y, VIA1_HALF))
        self.layout.paint("via2", square(x, y, VIA2_HALF))
        self.layout.paint("via3", square(x, y, VIA3_HALF))
        if riser:
            self.risers.append(Riser(riser, x, NARROW // 2, pad.y2))

    def draw_risers(self, turn_y):
        for riser in self.risers:
            x1, x2 = riser.x - riser.half, riser.x + riser.half
            self.layout.paint("metal4", Rect(x1, turn_y - TURN, x2, riser.top))
            pad = Rect(x1, turn_y - TURN, x2, turn_y + TURN)
            self.layout.paint("metal3", pad)
            self.layout.paint("via3", pad.grow(-VIA_INSET))
            self.layout.paint("via2", pad.grow(-VIA_INSET))
            y1, y2 = self.bus_y[riser.net]
            self.layout.paint("metal2", Rect(x1, y1, x2, turn_y + TURN))
            self.layout.paint("via2", Rect(x1, y1, x2, y2).grow(-VIA_INSET))

    def draw_buses(self):
        self.bus = {}
        for net, _ in BUSES:
            xs = [(pin.x1, pin.x2) for pin in self.pins.get(net, [])]
            xs += [(riser.x - riser.half, riser.x + riser.half) for riser in self.risers if riser.net == net]
            y1, y2 = self.bus_y[net]
            if not xs:
                raise ValueError(f"bus {net} of {self.block.name} joins nothing")
            rect = Rect(min(x for x, _ in xs) - 1000, y1, max(x for _, x in xs) + 1000, y2)
            self.layout.paint("metal3", rect)
            self.bus[net] = rect

    def port_rect(self, net):
        """Where a port is labelled: on the bus along the risers of row 2 that carry the switches' current (so
        that with wire resistance extracted the port lies at the switches, not at a far end of the bus), or along
        the whole bus for a net that row 2 does not reach."""
        bus = self.bus[net]
        spans = [(riser.x - riser.half, riser.x + riser.half) for riser in self.risers if riser.net == net]
        if not spans:
            return bus
        return Rect(min(x for x, _ in spans), bus.y1, max(x for _, x in spans), bus.y2)

    def draw(self):
        self.row1()
        band_top = self.band()
        self.draw_pins()
        bottom = band_top + ROW2_MARGIN
        self.row2(0, bottom)
        self.draw_risers(band_top + ROW2_MARGIN // 2)
        self.draw_buses()
        for net in self.block.port_names():
            self.layout.port(net, "metal3", self.port_rect(net))
        for net in ("gpa", "gpb", "vcf"):
            self.layout.label(net, "metal3", self.bus[net])
        return self.layout
