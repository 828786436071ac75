import re

from irilay.geometry import to_nm

BOX = re.compile(r"^box values (\S+)um (\S+)um (\S+)um (\S+)um$")


def shapes(script):
    """(operation, layer, rect in nm, text) for every paint and label of a Magic script."""
    found = []
    box = None
    for line in script.splitlines():
        line = line.strip()
        match = BOX.match(line)
        if match:
            box = tuple(to_nm(value) for value in match.groups())
        elif line.startswith("paint "):
            found.append(("paint", line.split()[1], box, None))
        elif line.startswith("label "):
            words = line.split()
            found.append(("label", words[-1], box, words[1]))
    return found


def painted(script, layer):
    return [rect for operation, name, rect, _ in shapes(script) if operation == "paint" and name == layer]


def covered_cells(rects):
    """Coordinate-compressed raster: the set of (column, row) cells covered, and the axes."""
    xs = sorted({x for r in rects for x in (r[0], r[2])})
    ys = sorted({y for r in rects for y in (r[1], r[3])})
    cells = set()
    for x1, y1, x2, y2 in rects:
        for i in range(xs.index(x1), xs.index(x2)):
            for j in range(ys.index(y1), ys.index(y2)):
                cells.add((i, j))
    return cells, xs, ys


def is_closed_ring(rects):
    """True when the rectangles cover exactly the frame between their outer box and one inner hole."""
    cells, xs, ys = covered_cells(rects)
    if not cells:
        return False
    columns, rows = len(xs) - 1, len(ys) - 1
    holes = {(i, j) for i in range(columns) for j in range(rows)} - cells
    if not holes:
        return False
    hole_cols = {i for i, _ in holes}
    hole_rows = {j for _, j in holes}
    full_hole = {(i, j) for i in range(min(hole_cols), max(hole_cols) + 1)
                 for j in range(min(hole_rows), max(hole_rows) + 1)}
    touches_edge = min(hole_cols) == 0 or min(hole_rows) == 0 or max(hole_cols) == columns - 1 \
        or max(hole_rows) == rows - 1
    return holes == full_hole and not touches_edge
