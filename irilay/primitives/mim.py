from dataclasses import dataclass

from ..geometry import Rect
from ..magic import Layout
from ..xschem import Device
from .base import Primitive, count, dimension, tag

GENERATOR = "sky130::sky130_fd_pr__cap_mim_m3_1"
SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
MIN_SIDE = 2000
MAX_SIDE = 30000

# UNIT GEOMETRY drawn by the generator around its origin (nm)
CAP_SHIFT = 730         # the plate sits left of the origin, the bottom-plate contact to its right
METAL3_SIDE = 930       # metal3 reaches W/2 plus this either side
METAL3_END = 200        # and L/2 plus this above and below
TOP_INSET = 195         # top-plate metal4 lies this far inside the plate edge
STRIP_LEFT = 430        # bottom-plate metal4 strip, from W/2
STRIP_RIGHT = 910
STRIP_END = 140         # strip reaches L/2 plus this

# ARRAY (nm)
COLUMN_GAP = 1200       # metal3 to metal3, as the generator's own arrays
CHANNEL = 1600          # metal3 to metal3 between rows, room for a top-plate bar
BAR = 600               # top-plate bar in each channel
STUB = 1000             # a top plate up to its bar
OVERLAP = 300           # our metal4 over the generator's
SIDE_GAP = 800          # array to the top-plate spine
SPINE = 1000
BOTTOM_BAR = 1000       # metal3 bar below the array carrying the bottom port
BRIDGE = 600            # a dummy's top plate to its own bottom-plate strip


@dataclass(frozen=True)
class Unit:
    row: int
    column: int
    dummy: bool


def side(name, value):
    nm = dimension(name, value, MIN_SIDE)
    if nm > MAX_SIDE:
        raise ValueError(f"{name} = {value} um is over the kit's maximum of {MAX_SIDE / 1000:g} um")
    return nm


class MimArray(Primitive):
    """Rows by columns of cap_mim_m3_1 units placed one by one, top plates joined on metal4 and bottom plates on metal3.

    With dummies, one ring of dummy units surrounds the array, both plates of each tied to the bottom plate.
    """

    ports = ("top", "bottom")

    def __init__(self, unit_w, unit_l, rows, columns, dummies=False, kit="sky130A"):
        super().__init__(kit)
        self.unit_w = side("unit width", unit_w)
        self.unit_l = side("unit length", unit_l)
        self.rows = count("rows", rows)
        self.columns = count("columns", columns)
        if not isinstance(dummies, bool):
            raise ValueError(f"dummies must be True or False, not {dummies!r}")
        self.dummies = dummies
        suffix = "_d" if dummies else ""
        self.name = f"mim_w{tag(self.unit_w)}_l{tag(self.unit_l)}_r{self.rows}c{self.columns}{suffix}"

    # PLACEMENT

    @property
    def pitch(self):
        return (self.unit_w + 2 * METAL3_SIDE + COLUMN_GAP,
                self.unit_l + 2 * METAL3_END + CHANNEL)

    def units(self):
        ring = 1 if self.dummies else 0
        found = []
        for row in range(self.rows + 2 * ring):
            for column in range(self.columns + 2 * ring):
                dummy = ring and (row in (0, self.rows + 1) or column in (0, self.columns + 1))
                found.append(Unit(row, column, bool(dummy)))
        return found

    def origin(self, unit):
        pitch_x, pitch_y = self.pitch
        return unit.column * pitch_x, unit.row * pitch_y

    def metal3(self, unit):
        x, y = self.origin(unit)
        half_w = self.unit_w // 2 + METAL3_SIDE
        half_l = self.unit_l // 2 + METAL3_END
        return Rect(x - half_w, y - half_l, x + half_w, y + half_l)

    def top_plate(self, unit):
        x, y = self.origin(unit)
        centre = x - CAP_SHIFT
        half_w = self.unit_w // 2 - TOP_INSET
        half_l = self.unit_l // 2 - TOP_INSET
        return Rect(centre - half_w, y - half_l, centre + half_w, y + half_l)

    def strip(self, unit):
        x, y = self.origin(unit)
        half_l = self.unit_l // 2 + STRIP_END
        return Rect(x + self.unit_w // 2 + STRIP_LEFT, y - half_l, x + self.unit_w // 2 + STRIP_RIGHT, y + half_l)

    # DRAWING

    def layout(self):
        layout = Layout(self.name, self.kit)
        units = self.units()
        parameters = dict(w=f"{self.unit_w / 1000:g}", l=f"{self.unit_l / 1000:g}", nx=1, ny=1,
                          dummy=0, square=0, bconnect=0, tconnect=0)
        for index, unit in enumerate(units):
            x, y = self.origin(unit)
            layout.device(f"c{index}", GENERATOR, x, y, **parameters)

        first, last = self.metal3(units[0]), self.metal3(units[-1])
        sheet = first.union(last)
        pitch_x, pitch_y = self.pitch

        # BOTTOM PLATES: a metal3 strip down the right of every column into a bar below the array.
        # The channels between rows stay clear of metal3, so the top-plate bars add little to the array.
        for column in range(units[-1].column + 1):
            x1 = first.x2 + column * pitch_x
            layout.paint("metal3", Rect(x1, sheet.y1 - BOTTOM_BAR, x1 + COLUMN_GAP, sheet.y2))
        bottom = Rect(sheet.x1, sheet.y1 - BOTTOM_BAR, sheet.x2 + COLUMN_GAP, sheet.y1)
        layout.paint("metal3", bottom)

        # TOP PLATES: a stub up from each plate to a bar in the channel above its row, bars to a spine
        active = [unit for unit in units if not unit.dummy]
        bars = []
        for row in sorted({unit.row for unit in active}):
            in_row = [unit for unit in active if unit.row == row]
            channel = first.y2 + row * pitch_y
            bar_y1 = channel + (CHANNEL - BAR) // 2
            right = max(self.top_plate(unit).centre[0] + STUB // 2 for unit in in_row)
            bar = Rect(sheet.x1 - SIDE_GAP - SPINE, bar_y1, right, bar_y1 + BAR)
            layout.paint("metal4", bar)
            bars.append(bar)
            for unit in in_row:
                plate = self.top_plate(unit)
                centre = plate.centre[0]
                layout.paint("metal4", Rect(centre - STUB // 2, plate.y2 - OVERLAP, centre + STUB // 2, bar.y1))
        spine = Rect(sheet.x1 - SIDE_GAP - SPINE, bars[0].y1, sheet.x1 - SIDE_GAP, bars[-1].y2)
        layout.paint("metal4", spine)

        # DUMMIES: top plate bridged to the unit's own bottom-plate strip
        for unit in units:
            if unit.dummy:
                plate, strip = self.top_plate(unit), self.strip(unit)
                _, y = self.origin(unit)
                layout.paint("metal4", Rect(plate.x2 - OVERLAP, y - BRIDGE // 2,
                                            strip.x1 + OVERLAP // 3, y + BRIDGE // 2))

        layout.port("top", "metal4", spine)
        layout.port("bottom", "metal3", bottom)
        return layout

    def devices(self):
        params = {"model": "cap_mim_m3_1", "W": f"{self.unit_w / 1000:g}", "L": f"{self.unit_l / 1000:g}",
                  "MF": "1"}
        return [Device(f"C{index + 1}", SYMBOL, {"c0": "top", "c1": "bottom"}, dict(params))
                for index in range(self.rows * self.columns)]


# SWEEP POINTS as MimArray(**point)
SWEEP = [
    dict(unit_w=2, unit_l=2, rows=1, columns=1),
    dict(unit_w=2, unit_l=2, rows=1, columns=1, dummies=True),
    dict(unit_w=10, unit_l=5, rows=3, columns=2),
    dict(unit_w=10, unit_l=5, rows=3, columns=2, dummies=True),
    dict(unit_w=20, unit_l=20, rows=4, columns=4, dummies=True),
]
