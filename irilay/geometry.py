from dataclasses import dataclass

GRID_NM = 5


def to_nm(microns):
    nm = round(float(microns) * 1000)
    if abs(nm - float(microns) * 1000) > 1e-6:
        raise ValueError(f"{microns} um is not a whole number of nanometres")
    return nm


def on_grid(nm, grid=GRID_NM):
    return nm % grid == 0


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"rectangle with negative size: {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return ((self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def shift(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def contains(self, other):
        return (self.x1 <= other.x1 and self.y1 <= other.y1
                and self.x2 >= other.x2 and self.y2 >= other.y2)


def frame(inner, width):
    """Four rectangles of a closed ring of the given width outside `inner`."""
    outer = inner.grow(width)
    return [
        Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
