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


def groups(cell, diffusion, implant):
    """The diffusion's pieces grouped by the ring of `implant` whose hole holds each, as bounding boxes: one box
    a ring, and one box for each piece that no such ring holds. A block drawn in tiers has a ring a tier."""
    found, loose = {}, []
    taps = ring_taps(cell, implant)
    for polygon in diffusion.each():
        box = polygon.bbox()
        _, hole = enclosing_ring(cell, taps, box)
        if hole is None:
            loose.append(box)
            continue
        key = (hole.left, hole.bottom, hole.right, hole.top)
        found[key] = box if key not in found else found[key] + box
    return sorted(found.values(), key=lambda box: (-box.top, box.left)) + loose


def rings_note(kind, name, gaps):
    if len(gaps) == 1:
        return f"{kind} in {'an' if name == 'n-well' else 'a'} {name} ring {gaps[0]:.3f} um out"
    return f"{kind} in {len(gaps)} {name} rings, at most {max(gaps):.3f} um out"


def check_cell(cell):
    """Findings for one marked cell: NMOS in a substrate ring, PMOS in an n-well ring inside a substrate ring,
    each ring around the diffusion it holds (one ring, or one a tier)."""
    device = cell[DIFF]
    if device.is_empty():
        return Finding(cell.name, False, "marked cell holds no diffusion to ring")
    nmos = (device & cell[NSDM]) - cell[NWELL]
    pmos = (device & cell[PSDM]) & cell[NWELL]
    if nmos.is_empty() and pmos.is_empty():
        return Finding(cell.name, False, "marked cell's diffusion is neither n+ outside a well nor p+ in an n-well")

    problems, notes = [], []
    if not nmos.is_empty():
        gaps = []
        for box in groups(cell, nmos, PSDM):
            _, found, gap = check_ring(cell, PSDM, box)
            problems += [f"NMOS: {text}" for text in found]
            if gap is not None:
                gaps.append(gap)
        if gaps:
            notes.append(rings_note("NMOS", "substrate", gaps))
    if not pmos.is_empty():
        gaps, outer_count, boxes = [], 0, groups(cell, pmos, NSDM)
        for box in boxes:
            inner, found, gap = check_ring(cell, NSDM, box)
            problems += [f"PMOS: {text}" for text in found]
            if inner is None:
                continue
            gaps.append(gap)
            outer, found, _ = check_ring(cell, PSDM, inner.bbox())
            found = [text for text in found if "from the diffusion" not in text]
            problems += [f"PMOS outer ring: {text}" for text in found]
            outer_count += outer is not None
        if gaps:
            notes.append(rings_note("PMOS", "n-well", gaps))
            if outer_count == len(boxes):
                notes.append("inside a substrate ring" if outer_count == 1 else "each inside a substrate ring")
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
