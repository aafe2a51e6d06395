"""Guard ring enclosure check"""

import argparse
import re
import sys
import traceback
from dataclasses import dataclass

import klayout.db as db

from echolattice.gds import GdsError, read_gds
from echolattice.kit import Kit, KitError

LABEL_PREFIX = "guard:"
LABEL_FORM = re.compile(r"guard:([A-Za-z0-9_.\-]+):(psub|nwell)")


class CannotJudge(Exception):
    pass


@dataclass
class Ring:
    name: str
    kind: str
    polygon: db.Polygon
    devices: int = 0
    gap: float | None = None


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


class Place:
    """Formats database units as um."""

    def __init__(self, dbu):
        self.dbu = dbu

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def box(self, box):
        return f"{self.point(box.left, box.bottom)}-{self.point(box.right, box.top)}"


# Input

def load_layout(path):
    try:
        return read_gds(path)
    except GdsError as error:
        raise CannotJudge(str(error)) from error


def pick_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CannotJudge(f"the GDS has no cell {name!r}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise CannotJudge("the GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotJudge(f"the GDS has {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tap_region(layout, cell, layer, marks):
    """Taps of every kind: shapes on the tap layer within all the layers their kind lies inside and out of the rest."""
    drawn = layer_region(layout, cell, layer)
    taps = db.Region()
    for inside, outside in marks.values():
        kind = drawn.dup()
        for mark in inside:
            kind &= layer_region(layout, cell, mark)
        for mark in outside:
            kind -= layer_region(layout, cell, mark)
        taps += kind
    return taps.merged()


def guard_labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []

    labels = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string.startswith(LABEL_PREFIX):
            text = shape.text.transformed(shapes.trans())
            labels.append((shape.text_string, text.position()))
        shapes.next()
    return labels


# Rings

def tap_at(point, taps, reach):
    for index, polygon in enumerate(taps):
        if polygon.inside(point):
            return index

    search = db.Region(db.Box(point, point).enlarged(reach, reach))
    best = None
    for index, polygon in enumerate(taps):
        if db.Region(polygon).interacting(search).is_empty():
            continue
        corner = polygon.bbox().p1
        distance = corner.sq_distance(point)
        if best is None or distance < best[0]:
            best = (distance, index)
    return None if best is None else best[1]


def find_rings(taps, labels, reach, place):
    rings = []
    faults = []
    names = set()
    owners = {}

    for text, point in labels:
        where = place.point(point.x, point.y)
        match = LABEL_FORM.fullmatch(text)
        if match is None:
            faults.append(f"label {text!r} at {where} is not of the form guard:<name>:<psub|nwell>")
            continue

        name, kind = match.groups()
        if name in names:
            faults.append(f"ring {name}: a second label at {where} uses the same name")
            continue
        names.add(name)

        index = tap_at(point, taps, reach)
        if index is None:
            faults.append(f"ring {name}: open, no tap within {place.um(reach)} um of its label at {where}")
            continue
        if index in owners:
            faults.append(f"ring {name}: its label at {where} names the same tap polygon as ring {owners[index]}")
            continue
        owners[index] = name
        rings.append(Ring(name, kind, taps[index]))

    # Judge unlabelled closed rings too
    for index, polygon in enumerate(taps):
        if index not in owners and polygon.holes() == 1:
            corner = polygon.bbox().p1
            rings.append(Ring(f"unlabelled@{place.point(corner.x, corner.y)}", "unknown", polygon))

    return rings, faults


def open_fault(ring, place):
    box = ring.polygon.bbox()
    inside = db.Region(box) - db.Region(ring.polygon)

    stretches = []
    for edge in inside.edges().merged().each():
        vertical = edge.p1.x == edge.p2.x and edge.p1.x in (box.left, box.right)
        horizontal = edge.p1.y == edge.p2.y and edge.p1.y in (box.bottom, box.top)
        if vertical or horizontal:
            first, last = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
            stretches.append(f"{place.point(*first)} to {place.point(*last)}")

    message = f"ring {ring.name}: open, its tap {place.box(box)} has no hole"
    if stretches:
        message += ", broken from " + " and from ".join(sorted(stretches))
    return message


def hull_and_hole(polygon):
    hull = db.Polygon(list(polygon.each_point_hull()))
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    return hull, hole


# Devices

def judge_devices(rings, devices, place):
    faults = []
    guarded = set()

    for ring in rings:
        if ring.polygon.holes() != 1:
            continue
        hull, hole = hull_and_hole(ring.polygon)
        hull_region = db.Region(hull)
        hole_region = db.Region(hole)

        for index, device in enumerate(devices):
            device_region = db.Region(device)
            if device_region.interacting(hull_region).is_empty():
                continue
            guarded.add(index)
            outside = device_region - hole_region
            if outside.is_empty():
                ring.devices += 1
            else:
                faults.append(
                    f"ring {ring.name}: device diffusion {place.box(device.bbox())} is not inside the ring, "
                    f"it leaves the hole at {place.box(outside.bbox())}"
                )

    unguarded = [device for index, device in enumerate(devices) if index not in guarded]
    return faults, unguarded


# Contact gap

def centre_sides(hull, hole):
    """Sides of the centre line in half database units, walked anticlockwise from the lower-left corner."""
    x0 = hull.left + hole.left
    x1 = hull.right + hole.right
    y0 = hull.bottom + hole.bottom
    y1 = hull.top + hole.top
    width = x1 - x0
    height = y1 - y0

    return [
        ("x", +1, x0, x1, 0, db.Box(hull.left, hull.bottom, hull.right, hole.bottom)),
        ("y", +1, y0, y1, width, db.Box(hole.right, hull.bottom, hull.right, hull.top)),
        ("x", -1, x0, x1, width + height, db.Box(hull.left, hole.top, hull.right, hull.top)),
        ("y", -1, y0, y1, 2 * width + height, db.Box(hull.left, hull.bottom, hole.left, hull.top)),
    ], 2 * (width + height)


def point_at(sides, distance):
    for axis, sense, low, high, start, strip in sides:
        length = high - low
        if distance <= start + length:
            along = distance - start
            if axis == "x":
                x = low + along if sense > 0 else high - along
                y = strip.bottom + strip.top
            else:
                y = low + along if sense > 0 else high - along
                x = strip.left + strip.right
            return x, y
    raise ValueError(f"distance {distance} lies beyond the centre line")


def longest_gap(hull, hole, contacts):
    """Longest stretch of the centre line without contact, as (length, start, end) in half database units."""
    sides, perimeter = centre_sides(hull, hole)

    # Project every contact onto the sides it sits on
    covered = []
    for contact in contacts:
        for axis, sense, low, high, start, strip in sides:
            overlap = contact & strip
            if overlap.empty() or overlap.area() == 0:
                continue
            if axis == "x":
                first, last = 2 * contact.left, 2 * contact.right
            else:
                first, last = 2 * contact.bottom, 2 * contact.top
            first = min(max(first, low), high)
            last = min(max(last, low), high)
            if sense > 0:
                covered.append((start + first - low, start + last - low))
            else:
                covered.append((start + high - last, start + high - first))

    if not covered:
        return perimeter, 0, perimeter

    # Walk the covered stretches in order, wrapping at the start
    covered.sort()
    best = (0, 0, 0)
    reach = covered[0][1]
    for first, last in covered[1:]:
        if first > reach and first - reach > best[0]:
            best = (first - reach, reach, first)
        reach = max(reach, last)

    wrap = perimeter - reach + covered[0][0]
    if wrap > best[0]:
        best = (wrap, reach, covered[0][0])
    return best


def judge_contacts(ring, cuts, limit, place):
    hull, hole = hull_and_hole(ring.polygon)
    if not (hull.is_box() and hole.is_box()):
        return [f"ring {ring.name}: tap {place.box(hull.bbox())} is not a rectangular ring, so its contact gap cannot be judged"]

    over_tap = cuts & db.Region(ring.polygon)
    contacts = [polygon.bbox() for polygon in over_tap.each()]
    sides, perimeter = centre_sides(hull.bbox(), hole.bbox())
    length, start, end = longest_gap(hull.bbox(), hole.bbox(), contacts)
    ring.gap = length * place.dbu / 2

    if not contacts:
        return [f"ring {ring.name}: no contact on its tap {place.box(hull.bbox())}"]
    if length <= 2 * limit:
        return []

    first = point_at(sides, start)
    last = point_at(sides, end % perimeter)
    return [
        f"ring {ring.name}: contact gap {ring.gap:.3f} um exceeds tap_distance {limit * place.dbu:.3f} um, "
        f"from {place.point(first[0] / 2, first[1] / 2)} to {place.point(last[0] / 2, last[1] / 2)}"
    ]


# Whole check

def check(gds, kit_name="sky130A", cell_name=None, all_guarded=False):
    """Judge one cell. Returns (faults, summary) or raises CannotJudge."""
    try:
        kit = Kit(kit_name)
        stack = kit.contacts()
        layers = {key: kit.layer(key) for key in ("diff", "poly", "text")}
        layers["tap"] = kit.layer(stack.tap)
        layers["cut"] = kit.layer(stack.first.layer)
        marks = {name: (tuple(kit.layer(key) for key in kind.inside), tuple(kit.layer(key) for key in kind.outside))
                 for name, kind in stack.kinds.items()}
        tap_distance = kit.rule("tap_distance")
        tap_width = kit.rule("tap_width")
    except KitError as error:
        raise CannotJudge(str(error)) from error

    layout = load_layout(gds)
    cell = pick_cell(layout, cell_name)
    place = Place(layout.dbu)

    # Read the drawn layers
    diff = layer_region(layout, cell, layers["diff"])
    poly = layer_region(layout, cell, layers["poly"])
    cuts = layer_region(layout, cell, layers["cut"])
    labels = guard_labels(layout, cell, layers["text"])
    tap = tap_region(layout, cell, layers["tap"], marks)

    # Find the rings
    taps = list(tap.each())
    reach = round(2 * tap_width / layout.dbu)
    rings, faults = find_rings(taps, labels, reach, place)
    if not rings and not faults:
        raise CannotJudge(f"cell {cell.name} has no guard ring, so there is nothing to judge")

    # Judge each ring
    for ring in rings:
        holes = ring.polygon.holes()
        if holes == 0:
            faults.append(open_fault(ring, place))
        elif holes > 1:
            faults.append(f"ring {ring.name}: tap {place.box(ring.polygon.bbox())} has {holes} holes, a ring has one")

    devices = list(diff.overlapping(poly).each())
    device_faults, unguarded = judge_devices(rings, devices, place)
    faults += device_faults
    if all_guarded:
        for device in unguarded:
            faults.append(f"device diffusion {place.box(device.bbox())} lies in no guard ring")

    limit = round(tap_distance / layout.dbu)
    for ring in rings:
        if ring.polygon.holes() == 1:
            faults += judge_contacts(ring, cuts, limit, place)

    # Summarise
    parts = []
    for ring in rings:
        gap = "gap not judged" if ring.gap is None else f"longest contact gap {ring.gap:.3f} um"
        parts.append(f"{ring.name} ({ring.kind}) {counted(ring.devices, 'device')}, {gap}")
    summary = (
        f"enclosure: cell {cell.name}, {counted(len(rings), 'ring')}: " + "; ".join(parts)
        + f"; {counted(len(unguarded), 'device')} outside all rings"
    )
    return faults, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m echolattice.check.enclosure",
        description="Check that guard rings are closed, hold their devices and carry contacts.",
    )
    parser.add_argument("gds", help="GDS file to judge")
    parser.add_argument("--kit", default="sky130A", help="kit name (default sky130A)")
    parser.add_argument("--cell", help="cell to judge (default the only top cell)")
    parser.add_argument("--all-guarded", action="store_true", help="fail every device that lies in no ring")
    args = parser.parse_args(argv)

    try:
        faults, summary = check(args.gds, args.kit, args.cell, args.all_guarded)
    except CannotJudge as error:
        print(f"enclosure: cannot judge: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Report a crash as undecided, never as a layout fault or a pass.
        traceback.print_exc()
        print("enclosure: cannot judge: the check crashed", file=sys.stderr)
        return 2

    if faults:
        for fault in faults:
            print(f"FAIL {fault}")
        print(f"enclosure: FAIL, {counted(len(faults), 'fault')}; {summary.removeprefix('enclosure: ')}")
        return 1

    print(f"{summary}; PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
