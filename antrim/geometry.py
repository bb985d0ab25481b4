import math

import klayout.db as db

from .errors import ParameterError
from .tech import DBU, GRID, LAYERS


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_size(cell, parameter, value, minimum=0.0):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(cell, parameter, f"{value!r} is not a number")
    if value < 0:
        raise ParameterError(cell, parameter, f"{value} um is negative")
    if not on_grid(value):
        raise ParameterError(cell, parameter, f"{value} um is off the {GRID} um grid")
    if value < minimum:
        raise ParameterError(cell, parameter, f"{value} um is below the minimum of {minimum} um")


def size_tag(value):
    """A size as it stands in a cell name: 0.5 as 0p5, 20 as 20."""
    text = f"{value:g}"
    return text.replace(".", "p") if "." in text else text


def pattern_rows(cell, pattern):
    """A pattern of one string or of rows, top row first, all of one length and none empty."""
    if isinstance(pattern, str):
        pattern = [pattern]
    if not pattern or not all(isinstance(row, str) and row for row in pattern):
        raise ParameterError(cell, "pattern", "the pattern needs at least one non-empty row")
    if len({len(row) for row in pattern}) != 1:
        raise ParameterError(cell, "pattern", "every row must hold the same number of units")
    return list(pattern)


def dbu(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def polygon(points):
    return db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in points])


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            spec = LAYERS[name]
            self._index[name] = self.layout.layer(spec.number, spec.datatype)
        return self._index[name]

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))

    def poly(self, name, points):
        self.cell.shapes(self.layer(name)).insert(polygon(points))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def frame(self, name, outer, inner):
        ring = db.Region(box(*outer)) - db.Region(box(*inner))
        self.cell.shapes(self.layer(name)).insert(ring)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(dbu(x), dbu(y))))


def cuts_along(start, stop, size, space, enclosure):
    """Centres of a row of square cuts between start and stop, centred in the span."""
    span = stop - start - 2 * enclosure
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + enclosure + (span - used) / 2 + size / 2, size)
    # step from one snapped cut, so that rounding never closes a space below the rule
    return [first + index * (size + space) for index in range(count)]


def snap(centre, size):
    low = round((centre - size / 2) / GRID) * GRID
    return low + size / 2
