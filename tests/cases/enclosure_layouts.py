"""Guard ring layouts for the enclosure tests"""

import math
from dataclasses import dataclass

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


@dataclass(frozen=True)
class RingKit:
    """Layers and sizes of one kit's test rings.

    implants maps a ring kind to its implant layer, or to None where the kit draws
    none. With frame set the implant covers the ring's tap only, else the whole ring.
    """

    tap: tuple
    diff: tuple
    poly: tuple
    contact: tuple
    label: tuple
    nwell: tuple
    implants: dict
    width: float
    contact_size: float
    implant_grow: float
    well_grow: float
    frame: bool


SKY130 = RingKit(TAP, DIFF, POLY, LICON, LABEL, NWELL, {"psub": PSDM, "nwell": NSDM}, RING_WIDTH, CONTACT,
                 0.125, 0.18, False)

# On ihp-sg13g2 a tap is Activ: under pSD outside NWell for the substrate, in NWell with no pSD for the well.
IHP = RingKit((1, 0), (1, 0), (5, 0), (6, 0), (63, 0), (31, 0), {"psub": (14, 0), "nwell": None}, 0.36, 0.16,
              0.03, 0.24, True)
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


def spaced_contacts(perimeter, gaps=(), pitch=PITCH, size=CONTACT):
    """Lower contact edges in nm along the centre line.

    Each gap is (start, length) in um, a clear stretch from the end of one
    contact to the start of the next. A gap may run past the end of the line
    and wrap to its start. Elsewhere no clear stretch exceeds pitch less the
    contact size.
    """
    size = nm(size)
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

    def __init__(self, cell="TOP", kit=SKY130):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        target = self.top if cell is None else cell
        target.shapes(self.layout.layer(*layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def ring(self, outer=OUTER, name="core", kind="psub", sides=ALL_SIDES, gaps=(), contacts=True,
             cuts=(), extra_tap=(), label=None, cell=None, implant=True, well=None):
        """Draw a guard ring as four tap rectangles with contacts, implant and label.

        implant=False leaves out the kind's implant. well overrides whether the ring
        sits in n-well, which by default only an nwell ring does.
        """
        kit = self.kit
        target = self.top if cell is None else cell
        x0, y0, x1, y1 = outer
        w = kit.width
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
        target.shapes(self.layout.layer(*kit.tap)).insert(tap)

        # Place the contacts along the centre line
        if contacts:
            corners, perimeter = centre_line(outer, w)
            half = nm(kit.contact_size) // 2
            for edge in spaced_contacts(perimeter, gaps, size=kit.contact_size):
                x, y = point_on_line(corners, (edge + half) % perimeter)
                target.shapes(self.layout.layer(*kit.contact)).insert(db.Box(x - half, y - half, x + half, y + half))

        # Cover with implant and well
        box = db.Region(db.Box(*(nm(value) for value in outer)))
        cover = box.sized(nm(kit.implant_grow))
        if kit.frame:
            hole = db.Region(db.Box(*(nm(value) for value in (x0 + w, y0 + w, x1 - w, y1 - w))))
            cover -= hole.sized(-nm(kit.implant_grow))
        layer = kit.implants[kind]
        if implant and layer is not None:
            target.shapes(self.layout.layer(*layer)).insert(cover)
        in_well = kind == "nwell" if well is None else well
        if in_well:
            target.shapes(self.layout.layer(*kit.nwell)).insert(box.sized(nm(kit.implant_grow + kit.well_grow)))

        # Label the lower-left corner
        text = f"guard:{name}:{kind}" if label is None else label
        if text:
            target.shapes(self.layout.layer(*kit.label)).insert(db.Text(text, db.Trans(db.Point(nm(x0), nm(y0)))))

    def device(self, x0, y0, x1, y1, cell=None):
        """Draw a diffusion with one poly gate across its middle."""
        middle = (x0 + x1) / 2
        self.box(self.kit.diff, x0, y0, x1, y1, cell)
        self.box(self.kit.poly, middle - 0.25, y0 - 0.13, middle + 0.25, y1 + 0.13, cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def closed_ring(path, kit=SKY130, **ring):
    """The passing case: one closed ring with one device well inside."""
    layout = RingLayout(kit=kit)
    layout.ring(**ring)
    layout.device(10.0, 10.0, 14.0, 12.0)
    return layout.write(path)
