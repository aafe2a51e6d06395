"""Guard rings of tap diffusion"""

from dataclasses import dataclass

RING_KINDS = ("psub", "nwell")


@dataclass
class Ring:
    name: str
    kind: str
    net: str
    inner: tuple
    outer: tuple


def _contacts(canvas, size, space, start, stop, fixed, horizontal, layer):
    pitch = size + space
    count = int((stop - start - size) // pitch) + 1
    if count < 1:
        return
    used = size + (count - 1) * pitch

    # Snap the first centre to the database grid, so that every contact keeps its size and space
    grid = canvas.layout.dbu
    first = round((start + (stop - start - used) / 2 + size / 2) / grid) * grid
    for i in range(count):
        along = first + i * pitch
        x, y = (along, fixed) if horizontal else (fixed, along)
        canvas.square(layer, x, y, size)


def _implant(canvas, rules, implant, x1, y1, x2, y2):
    """Cover a tap with its kind's implant, where the kit draws one."""
    if implant:
        enclose = rules["implant_enclose"]
        canvas.rect(implant, x1 - enclose, y1 - enclose, x2 + enclose, y2 + enclose)


def tap_strip(kit, canvas, x1, x2, y, kind="psub"):
    """Horizontal tap strip with contacts and a metal1 strap, centred on y."""
    rules = kit.rules
    stack = kit.contacts()
    width = rules["tap_width"]
    canvas.rect(stack.tap, x1, y - width / 2, x2, y + width / 2)
    _implant(canvas, rules, stack.kind(kind).implant, x1, y - width / 2, x2, y + width / 2)
    strap = stack.strap(kit)
    start, stop = x1 + stack.tap_enclose, x2 - stack.tap_enclose
    for conductor in stack.conductors:
        canvas.rect(conductor, start, y - strap / 2, stop, y + strap / 2)
    inset = stack.top.enclose
    for cut in stack.cuts:
        _contacts(canvas, cut.size, cut.space, start + inset, stop - inset, y, True, cut.layer)


def draw_ring(kit, canvas, around, kind="psub", name="ring", net="VSS"):
    """Draw a closed tap ring whose hole is the box `around` (x1, y1, x2, y2) in um.

    Each side is drawn on its own: tap, contacts and a strap on every conductor of the
    kit's contact stack up to metal1, with the implant of its kind. kind="nwell" draws an
    n-tap ring and fills its inside with n-well, so PMOS devices placed inside share that well.
    """
    if kind not in RING_KINDS:
        raise ValueError(f"unknown ring kind {kind!r}; use one of {', '.join(RING_KINDS)}")
    rules = kit.rules
    stack = kit.contacts()
    width = rules["tap_width"]
    x1, y1, x2, y2 = around
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError(f"ring {name}: empty area {around}")
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    implant = stack.kind(kind).implant

    # Side extents: horizontal sides span the full width
    extents = {
        "bottom": (outer[0], outer[1], outer[2], y1),
        "top": (outer[0], y2, outer[2], outer[3]),
        "left": (outer[0], y1, x1, y2),
        "right": (x2, y1, outer[2], y2),
    }
    strap = stack.strap(kit)
    inset = stack.top.enclose
    for side, (sx1, sy1, sx2, sy2) in extents.items():
        horizontal = side in ("bottom", "top")

        # Draw tap and implant
        canvas.rect(stack.tap, sx1, sy1, sx2, sy2)
        _implant(canvas, rules, implant, sx1, sy1, sx2, sy2)

        # Draw contacts and straps along the side
        if horizontal:
            middle = (sy1 + sy2) / 2
            start, stop = sx1 + stack.tap_enclose, sx2 - stack.tap_enclose
            for conductor in stack.conductors:
                canvas.rect(conductor, start, middle - strap / 2, stop, middle + strap / 2)
        else:
            middle = (sx1 + sx2) / 2
            start, stop = sy1 - width / 2, sy2 + width / 2
            for conductor in stack.conductors:
                canvas.rect(conductor, middle - strap / 2, start, middle + strap / 2, stop)
            start, stop = sy1 + stack.first.space, sy2 - stack.first.space
        for cut in stack.cuts:
            _contacts(canvas, cut.size, cut.space, start + inset, stop - inset, middle, horizontal, cut.layer)

    # Fill the well of an n-tap ring
    if kind == "nwell":
        grow = rules["nwell_enclose_ntap"]
        canvas.rect("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    canvas.label("text", f"guard:{name}:{kind}", outer[0] + width / 2, outer[1] + width / 2)
    return Ring(name, kind, net, tuple(around), outer)
