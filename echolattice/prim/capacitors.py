"""Common-centroid MIM capacitor arrays"""

import math
from dataclasses import dataclass

BUS_WIDTH = 1.0
BUS_CLEAR = 1.5
STUB_WIDTH = 2.0


class ArrayError(ValueError):
    pass


@dataclass
class Column:
    low: int
    high: int


@dataclass
class MimArray:
    """A drawn pair of capacitor arrays on one bottom plate, with their buses."""

    rows: int
    columns: list
    slots: dict
    sheet: tuple
    low_bus: tuple
    high_bus: tuple
    centroids: dict
    pitch: tuple

    def centroid_offset(self):
        """Distance in um between the two capacitors' centroids."""
        (x1, y1), (x2, y2) = self.centroids.values()
        return math.hypot(x1 - x2, y1 - y2)


def column_plan(low, high, rows):
    """Columns of ROWS unit slots holding LOW and HIGH units, in left-to-right order.

    Every column is one capacitor's, except the remainders, which share one column
    (LOW at the bottom, HIGH at the top) when they fit and take one column each
    otherwise. The shared columns sit in the middle, and the full columns fill
    mirror pairs of positions outwards, interleaved in proportion to their counts.
    """
    for name, value in (("low", low), ("high", high), ("rows", rows)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ArrayError(f"{name} must be a whole number of at least 1, got {value!r}")
    full_low, rest_low = divmod(low, rows)
    full_high, rest_high = divmod(high, rows)

    # Collect the remainder columns
    partial = []
    if rest_low + rest_high > rows:
        partial = [Column(rest_low, 0), Column(0, rest_high)]
    elif rest_low + rest_high > 0:
        partial = [Column(rest_low, rest_high)]

    # Pair positions from the middle outwards
    count = full_low + full_high + len(partial)
    pairs = [(count // 2 - 1 - k, (count + 1) // 2 + k) for k in range(count // 2)]
    singles = [count // 2] if count % 2 else []
    placed = [None] * count

    # Put the remainder columns in the middle, two of them on the innermost mirror pair
    if len(partial) == 2 and pairs:
        for column, position in zip(partial, pairs.pop(0)):
            placed[position] = column
        partial = []
    for column in partial:
        if not singles:
            left_position, right_position = pairs.pop(0)
            singles = [left_position, right_position]
        placed[singles.pop(0)] = column

    # Give lone positions to a kind with an odd count
    remaining = {"low": full_low, "high": full_high}
    for position in singles:
        kind = max(remaining, key=lambda k: (remaining[k] % 2, remaining[k]))
        remaining[kind] -= 1
        placed[position] = Column(rows, 0) if kind == "low" else Column(0, rows)

    # Split the innermost pair when both counts are odd
    if pairs and remaining["low"] % 2 and remaining["high"] % 2:
        left_position, right_position = pairs.pop(0)
        placed[left_position], placed[right_position] = Column(rows, 0), Column(0, rows)
        remaining = {kind: value - 1 for kind, value in remaining.items()}

    # Fill mirror pairs in proportion
    total = {kind: max(value, 1) for kind, value in remaining.items()}
    for pair in pairs:
        first = max(remaining, key=lambda k: (remaining[k] >= 2, remaining[k] / total[k], remaining[k]))
        for position in pair:
            kind = first if remaining[first] > 0 else ("high" if first == "low" else "low")
            remaining[kind] -= 1
            placed[position] = Column(rows, 0) if kind == "low" else Column(0, rows)
    return placed


def _rect(canvas, layer, box):
    canvas.rect(layer, *box)


def mim_array(kit, canvas, layout, unit, low, high, rows, origin):
    """Draw two MIM capacitors of UNIT cells interleaved by columns over one bottom plate.

    LOW and HIGH are (net, units). LOW's top plates join on a metal4 bus under
    the array and HIGH's on a bus over it, so the two nets never cross. ORIGIN is
    the lower left corner of the bottom plate. The bottom plate is one metal3
    sheet, tied to the units' own metal4 bottom straps.
    """
    (low_net, low_units), (high_net, high_units) = low, high
    columns = column_plan(low_units, high_units, rows)
    rules = kit.rules
    left, bottom, right, top = unit.bbox
    plates = unit.terminals
    dielectric = plates["dielectric"]
    pad = plates["top"]
    cell_width, cell_height = right - left, top - bottom
    pitch_x = kit.snap(max(cell_width, dielectric.width() + rules["capm_space"]))
    pitch_y = kit.snap(max(cell_height, dielectric.height() + rules["capm_space"]) + kit.grid)

    # Place the units
    x0 = origin[0] - left
    y0 = origin[1] - bottom
    child = unit.read_into(layout)
    slots = {}
    for i, column in enumerate(columns):
        kinds = [low_net] * column.low + [None] * (rows - column.low - column.high) + [high_net] * column.high
        for j, net in enumerate(kinds):
            if net is None:
                continue
            x, y = x0 + i * pitch_x, y0 + j * pitch_y
            canvas.place(child, x, y)
            slots[(i, j)] = net

    # Draw the bottom plate sheet
    sheet = (origin[0], origin[1], x0 + (len(columns) - 1) * pitch_x + right, y0 + (rows - 1) * pitch_y + top)
    _rect(canvas, "met3", sheet)

    # Join straps and top plates within each column
    for (i, j), net in slots.items():
        above = slots.get((i, j + 1))
        if above is None:
            continue
        x, y = x0 + i * pitch_x, y0 + j * pitch_y
        for strap in plates["bottom_strap"]:
            _rect(canvas, "met4", (x + strap.left, y + strap.top, x + strap.right, y + pitch_y + strap.bottom))
        if above == net:
            _rect(canvas, "met4", (x + pad.left, y + pad.top, x + pad.right, y + pitch_y + pad.bottom))

    # Draw the buses and their stubs
    stub_x = (pad.left + pad.right) / 2
    low_y = sheet[1] - BUS_CLEAR - BUS_WIDTH / 2
    high_y = sheet[3] + BUS_CLEAR + BUS_WIDTH / 2
    buses = {}
    for net, row, bus_y in ((low_net, 0, low_y), (high_net, rows - 1, high_y)):
        xs = []
        for i in range(len(columns)):
            if slots.get((i, row)) != net:
                continue
            x, y = x0 + i * pitch_x + stub_x, y0 + row * pitch_y
            end = y + (pad.bottom if row == 0 else pad.top)
            _rect(canvas, "met4", (x - STUB_WIDTH / 2, min(end, bus_y), x + STUB_WIDTH / 2, max(end, bus_y)))
            xs.append(x)
        if not xs:
            raise ArrayError(f"no column of {net} reaches its bus")
        bus = (min(xs) - STUB_WIDTH / 2, bus_y - BUS_WIDTH / 2, max(xs) + STUB_WIDTH / 2, bus_y + BUS_WIDTH / 2)
        _rect(canvas, "met4", bus)
        buses[net] = bus

    # Find the centroids
    centroids = {}
    for net in (low_net, high_net):
        points = [(x0 + i * pitch_x + dielectric.center().x, y0 + j * pitch_y + dielectric.center().y)
                  for (i, j), name in slots.items() if name == net]
        centroids[net] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

    return MimArray(rows, columns, slots, sheet, buses[low_net], buses[high_net], centroids, (pitch_x, pitch_y))
