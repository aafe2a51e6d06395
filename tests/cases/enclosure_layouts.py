"""Guard ring layouts for the enclosure tests"""

import math

import klayout.db as db

DBU = 0.001
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LABEL = (83, 44)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)

RING_WIDTH = 0.41
CONTACT = 0.17
PITCH = 1.0
OUTER = (0.0, 0.0, 40.0, 30.0)
ALL_SIDES = ("bottom", "right", "top", "left")


def nm(value):
    return round(value / DBU)


def centre_line(outer=OUTER, width=RING_WIDTH):
    """Corners of the ring's centre line in nm and its length."""
    x0, y0, x1, y1 = (nm(value) for value in outer)
    half = nm(width) // 2
    corners = (x0 + half, y0 + half, x1 - half, y1 - half)
    perimeter = 2 * ((corners[2] - corners[0]) + (corners[3] - corners[1]))
    return corners, perimeter


def perimeter_um(outer=OUTER, width=RING_WIDTH):
    return centre_line(outer, width)[1] * DBU


def point_on_line(corners, distance):
    """Walk the centre line anticlockwise from its lower-left corner."""
    x0, y0, x1, y1 = corners
    width = x1 - x0
    height = y1 - y0
    if distance <= width:
        return x0 + distance, y0
    distance -= width
    if distance <= height:
        return x1, y0 + distance
    distance -= height
    if distance <= width:
        return x1 - distance, y1
    distance -= width
    return x0, y1 - distance


def spaced_contacts(perimeter, gaps=(), pitch=PITCH):
    """Lower contact edges in nm along the centre line.

    Each gap is (start, length) in um, a clear stretch from the end of one
    contact to the start of the next. A gap may run past the end of the line
    and wrap to its start. Elsewhere no clear stretch exceeds pitch less the
    contact size.
    """
    size = nm(CONTACT)
    step = nm(pitch)
    clear = sorted((nm(start), nm(start) + nm(length)) for start, length in gaps)
    if not clear:
        clear = [(perimeter, perimeter)]

    # Fill the stretches between the gaps
    edges = []
    for index, (start, end) in enumerate(clear):
        next_start = clear[(index + 1) % len(clear)][0]
        if index + 1 == len(clear):
            next_start += perimeter
        low, high = end, next_start
        span = high - low - size
        count = max(1, math.ceil(span / step))
        for k in range(count + 1):
            edges.append((low + round(k * span / count)) % perimeter)
    return sorted(set(edges))


class RingLayout:
    """A flat test layout with one top cell, written with klayout.db."""

    def __init__(self, cell="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        target = self.top if cell is None else cell
        target.shapes(self.layout.layer(*layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def ring(self, outer=OUTER, name="core", kind="psub", sides=ALL_SIDES, gaps=(), contacts=True,
             cuts=(), extra_tap=(), label=None, cell=None):
        """Draw a guard ring as four tap rectangles with contacts, implant and label."""
        target = self.top if cell is None else cell
        x0, y0, x1, y1 = outer
        w = RING_WIDTH
        rectangles = {
            "bottom": (x0, y0, x1, y0 + w),
            "top": (x0, y1 - w, x1, y1),
            "left": (x0, y0 + w, x0 + w, y1 - w),
            "right": (x1 - w, y0 + w, x1, y1 - w),
        }

        # Draw the tap, less any cuts
        tap = db.Region()
        for side in sides:
            tap.insert(db.Box(*(nm(value) for value in rectangles[side])))
        for extra in extra_tap:
            tap.insert(db.Box(*(nm(value) for value in extra)))
        for cut in cuts:
            tap -= db.Region(db.Box(*(nm(value) for value in cut)))
        target.shapes(self.layout.layer(*TAP)).insert(tap)

        # Place the contacts along the centre line
        if contacts:
            corners, perimeter = centre_line(outer)
            half = nm(CONTACT) // 2
            for edge in spaced_contacts(perimeter, gaps):
                x, y = point_on_line(corners, (edge + half) % perimeter)
                target.shapes(self.layout.layer(*LICON)).insert(db.Box(x - half, y - half, x + half, y + half))

        # Cover with implant and well
        implant = db.Region(db.Box(*(nm(value) for value in outer))).sized(nm(0.125))
        if kind == "nwell":
            target.shapes(self.layout.layer(*NSDM)).insert(implant)
            target.shapes(self.layout.layer(*NWELL)).insert(implant.sized(nm(0.18)))
        else:
            target.shapes(self.layout.layer(*PSDM)).insert(implant)

        # Label the lower-left corner
        text = f"guard:{name}:{kind}" if label is None else label
        if text:
            target.shapes(self.layout.layer(*LABEL)).insert(db.Text(text, db.Trans(db.Point(nm(x0), nm(y0)))))

    def device(self, x0, y0, x1, y1, cell=None):
        """Draw a diffusion with one poly gate across its middle."""
        middle = (x0 + x1) / 2
        self.box(DIFF, x0, y0, x1, y1, cell)
        self.box(POLY, middle - 0.25, y0 - 0.13, middle + 0.25, y1 + 0.13, cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def closed_ring(path, **ring):
    """The passing case: one closed ring with one device well inside."""
    layout = RingLayout()
    layout.ring(**ring)
    layout.device(10.0, 10.0, 14.0, 12.0)
    return layout.write(path)
