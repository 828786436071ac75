import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kits

# GDS LAYERS of sky130A
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
MCON = (67, 44)
MET1 = (68, 20)

MAX_DISTANCE_UM = 2.0      # ring inner edge to the ringed diffusion, on every side
MAX_CONTACT_GAP_UM = 2.0   # no stretch of ring this long without a contact cut


class RingError(Exception):
    """The check could not run: a missing or unreadable file, or a missing top cell."""


@dataclass
class Finding:
    cell: str
    passed: bool
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.cell}: {self.text}"


def read(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise RingError(f"{path}: holds no cell")
    return layout


class Cell:
    """Flattened shapes of one cell, as regions in database units."""

    def __init__(self, layout, cell):
        import klayout.db as db

        self.db = db
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {}
        for layer in (NWELL, DIFF, TAP, NSDM, PSDM, LICON, MCON, MET1):
            index = layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()

    def __getitem__(self, layer):
        return self.regions[layer]

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, microns):
        return round(microns / self.dbu)


def enclosing_ring(cell, taps, box):
    """The tap polygon whose hole holds `box`, with that hole's bounding box, or (None, None)."""
    # A boolean's output can draw a hole as a cut line, so merge to get it back as a hole.
    for polygon in taps.merged().each():
        for index in range(polygon.holes()):
            hole = cell.db.Polygon(list(polygon.each_point_hole(index)))
            if (cell.db.Region(box) - cell.db.Region(hole)).is_empty():
                return polygon, hole.bbox()
    return None, None


def distance(hole, box):
    """Largest gap, over the four sides, from `box` out to the ring's inner edge."""
    return max(box.left - hole.left, hole.right - box.right, box.bottom - hole.bottom, hole.top - box.top)


def contact_gap(cell, ring, cuts, gap_um):
    """True when some part of the ring lies farther than half the gap from every cut on it."""
    on_ring = cuts & ring
    reach = on_ring.sized(cell.dbu_of(gap_um / 2))
    return not (ring - reach).is_empty()


def ring_taps(cell, implant):
    """Tap shapes that count as rings: p+ wholly outside every n-well, n+ wholly inside one."""
    taps = cell[TAP] & cell[implant]
    if implant == NSDM:
        return taps.inside(cell[NWELL])
    return taps.not_overlapping(cell[NWELL])


def missing_ring(cell, implant, box):
    """Why no ring of `implant` counts around `box`."""
    where = f"around the diffusion at {fmt_box(cell, box)}"
    polygon, _ = enclosing_ring(cell, cell[TAP] & cell[implant], box)
    if polygon is None:
        return f"no closed {'n-well' if implant == NSDM else 'substrate'} ring {where}"
    if implant == NSDM:
        return f"n+ ring {where} reaches outside the n-well, so it is no n-well ring"
    return f"p+ ring {where} lies partly or wholly in n-well, so it is no substrate ring"


def check_ring(cell, implant, box):
    """One ring of the given implant around `box`: (ring region or None, list of problems, distance um)."""
    name = "n-well" if implant == NSDM else "substrate"
    polygon, hole = enclosing_ring(cell, ring_taps(cell, implant), box)
    if polygon is None:
        return None, [missing_ring(cell, implant, box)], None
    ring = cell.db.Region(polygon)
    problems = []
    gap = cell.um(distance(hole, box))
    if gap > MAX_DISTANCE_UM + 1e-9:
        problems.append(f"{name} ring {gap:.3f} um from the diffusion, over {MAX_DISTANCE_UM} um")
    for cuts, what in ((LICON, "licon"), (MCON, "mcon")):
        if contact_gap(cell, ring, cell[cuts], MAX_CONTACT_GAP_UM):
            problems.append(f"{name} ring has a stretch over {MAX_CONTACT_GAP_UM} um without {what}")
    metal, _ = enclosing_ring(cell, cell[MET1] & ring, box)
    if metal is None:
        problems.append(f"{name} ring is not closed in metal 1")
    return ring, problems, gap


def fmt_box(cell, box):
    return f"({cell.um(box.left):.3f}, {cell.um(box.bottom):.3f}; {cell.um(box.right):.3f}, {cell.um(box.top):.3f})"


def check_cell(cell):
    """Findings for one marked cell: NMOS in a substrate ring, PMOS in an n-well ring inside a substrate ring."""
    device = cell[DIFF]
    if device.is_empty():
        return Finding(cell.name, False, "marked cell holds no diffusion to ring")
    nmos = (device & cell[NSDM]) - cell[NWELL]
    pmos = (device & cell[PSDM]) & cell[NWELL]
    if nmos.is_empty() and pmos.is_empty():
        return Finding(cell.name, False, "marked cell's diffusion is neither n+ outside a well nor p+ in an n-well")

    problems, notes = [], []
    if not nmos.is_empty():
        _, found, gap = check_ring(cell, PSDM, nmos.bbox())
        problems += [f"NMOS: {text}" for text in found]
        if gap is not None:
            notes.append(f"NMOS in a substrate ring {gap:.3f} um out")
    if not pmos.is_empty():
        inner, found, gap = check_ring(cell, NSDM, pmos.bbox())
        problems += [f"PMOS: {text}" for text in found]
        if inner is not None:
            notes.append(f"PMOS in an n-well ring {gap:.3f} um out")
            outer_box = inner.bbox()
            outer, found, _ = check_ring(cell, PSDM, outer_box)
            found = [text for text in found if "from the diffusion" not in text]
            problems += [f"PMOS outer ring: {text}" for text in found]
            if outer is not None:
                notes.append("inside a substrate ring")
    if problems:
        return Finding(cell.name, False, "; ".join(problems))
    return Finding(cell.name, True, ", ".join(notes))


def check(path, top=None):
    """Findings for every power switch or comparator at or below `top` in the GDS at `path`."""
    layout = read(path)
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RingError(f"{path}: {len(tops)} top cells; name the one to check")
        root = tops[0]
    else:
        root = layout.cell(top)
        if root is None:
            raise RingError(f"{path}: no cell named {top}")
    names = [root.name] + [layout.cell(index).name for index in root.called_cells()]
    marked = sorted(name for name in names if kits.marked(name))
    if not marked:
        raise RingError(f"{path}: no power switch or comparator at or below {root.name}")
    return [check_cell(Cell(layout, layout.cell(name))) for name in marked]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irilay.checks.rings",
                                     description="Fail every power switch or comparator not drawn in its guard rings.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("top", nargs="?", help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    try:
        findings = check(args.gds, args.top)
    except RingError as error:
        print(f"FAIL {error}")
        return 2
    for finding in findings:
        print(finding.line())
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
