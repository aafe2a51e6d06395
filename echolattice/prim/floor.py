"""Row floorplan with channel routing"""

from dataclasses import dataclass, field

from echolattice.prim.guard import guard_ring, tap_strip
from echolattice.prim.row import draw_row

TRACK_PITCH = 0.75
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.2
RISER_WIDTH = 0.3
RISER_PITCH = 0.8
ROW_CLEAR = 0.5
RING_CLEAR = 0.8
RING_X_CLEAR = 2.0
RING_PIN_INSET = 0.6
STRIP_INSET = 1.0
PIN_LENGTH = 1.0


@dataclass
class RingSpec:
    name: str
    kind: str
    net: str
    first_row: int
    last_row: int


@dataclass
class Track:
    net: str
    y: float
    pins: list = field(default_factory=list)


@dataclass
class Floorplan:
    rows: list
    rings: list
    tracks: list
    risers: dict
    ring_shapes: list
    bbox: tuple


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def assemble(kit, layout, canvas, rows, rings=(), ports=()):
    """Stack rows bottom to top with routing channels between them and draw it all.

    Source and drain pins rise to tracks in the channel above their row, gate and
    well pins drop to tracks in the channel below, so stubs from two rows never
    share a channel half. Tracks run on metal3, stubs and risers on metal2, and a
    riser at the right joins every net that has tracks in more than one place.
    """
    count = len(rows)
    width = max(row.width for row in rows)
    ring_x1 = -RING_X_CLEAR
    ring_x2 = width + RING_X_CLEAR
    tap = kit.rule("tap_width")
    well = kit.rule("nwell_enclose_ntap")

    # Collect ring sides per channel
    sides = [[] for _ in range(count + 1)]
    for row in rows:
        row.y = 0.0
    for ring in rings:
        sides[ring.last_row + 1].append((ring, "top"))
        sides[ring.first_row].append((ring, "bottom"))
        for channel in range(ring.first_row + 1, ring.last_row + 1):
            sides[channel].append((ring, f"strip{channel}"))
    for channel in range(count + 1):
        sides[channel].sort(key=lambda item: 0 if item[1] == "top" else (2 if item[1] == "bottom" else 1))

    # Stack channels and rows
    cursor = 0.0
    lower_y, upper_y, side_y = {}, {}, {}
    for channel in range(count + 1):
        below = rows[channel - 1] if channel > 0 else None
        above = rows[channel] if channel < count else None
        lower_nets = _ordered([p.net for p in below.pins() if p.direction == "up"]) if below else []
        upper_nets = _ordered([p.net for p in above.pins() if p.direction == "down"]) if above else []
        for ring, side in sides[channel]:
            if side == "bottom":
                upper_nets = _ordered(upper_nets + [ring.net])
            else:
                lower_nets = _ordered(lower_nets + [ring.net])

        cursor += ROW_CLEAR
        for net in lower_nets:
            lower_y[(channel, net)] = cursor + TRACK_WIDTH / 2
            cursor += TRACK_PITCH
        for ring, side in sides[channel]:
            cursor += RING_CLEAR + (well if ring.kind == "nwell" else 0.0)
            side_y[(ring.name, side)] = (cursor, cursor + tap)
            cursor += tap + RING_CLEAR + (well if ring.kind == "nwell" else 0.0)
        for net in upper_nets:
            upper_y[(channel, net)] = cursor + TRACK_WIDTH / 2
            cursor += TRACK_PITCH
        cursor += ROW_CLEAR
        if above is not None:
            above.y = cursor - above.bottom
            cursor = above.y + above.top
    top_edge = cursor

    # Draw rows and rings
    for row in rows:
        draw_row(kit, canvas, layout, row, row.y)
    ring_pins = []
    ring_shapes = []
    for ring in rings:
        hole = (ring_x1, side_y[(ring.name, "bottom")][1], ring_x2, side_y[(ring.name, "top")][0])
        shape = guard_ring(kit, canvas, hole, ring.kind, ring.name, ring.net)
        ring_shapes.append(shape)
        x = ring_x1 + RING_PIN_INSET
        bottom_mid = sum(side_y[(ring.name, "bottom")]) / 2
        top_mid = sum(side_y[(ring.name, "top")]) / 2
        ring_pins.append((ring.first_row, "upper", ring.net, x, bottom_mid))
        ring_pins.append((ring.last_row + 1, "lower", ring.net, x, top_mid))

        # Add tap strips between the ring's rows
        for channel in range(ring.first_row + 1, ring.last_row + 1):
            low, high = side_y[(ring.name, f"strip{channel}")]
            middle = (low + high) / 2
            tap_strip(kit, canvas, -STRIP_INSET, width + STRIP_INSET, middle, ring.kind)
            ring_pins.append((channel, "lower", ring.net, -STRIP_INSET + 0.5, middle))

    # Gather tracks with their pins
    tracks = {}
    for channel in range(count + 1):
        if channel > 0:
            for pin in rows[channel - 1].pins():
                if pin.direction == "up":
                    key = (channel, "lower", pin.net)
                    tracks.setdefault(key, Track(pin.net, lower_y[(channel, pin.net)])).pins.append((pin.x, pin.y))
        if channel < count:
            for pin in rows[channel].pins():
                if pin.direction == "down":
                    key = (channel, "upper", pin.net)
                    tracks.setdefault(key, Track(pin.net, upper_y[(channel, pin.net)])).pins.append((pin.x, pin.y))
    for channel, half, net, x, y in ring_pins:
        table = upper_y if half == "upper" else lower_y
        key = (channel, half, net)
        tracks.setdefault(key, Track(net, table[(channel, net)])).pins.append((x, y))

    # Assign risers
    places = {}
    for key, track in tracks.items():
        places.setdefault(track.net, []).append(track)
    riser_nets = [net for net in places if len(places[net]) > 1 or net in ports]
    riser_nets = sorted(riser_nets, key=lambda net: (net not in ports, list(ports).index(net) if net in ports else 0, net))
    outer_right = ring_x2 + tap if rings else width
    risers = {net: outer_right + 1.5 + i * RISER_PITCH for i, net in enumerate(riser_nets)}
    missing = [net for net in ports if net not in places]
    if missing:
        raise ValueError(f"ports with no pin in any row: {', '.join(missing)}")

    # Draw stubs and tracks
    for track in tracks.values():
        xs = [x for x, _ in track.pins]
        right = risers.get(track.net, max(xs))
        left = min(xs)
        if right - left < TRACK_WIDTH:
            right = left + TRACK_WIDTH
        canvas.rect("met3", left - TRACK_WIDTH / 2, track.y - TRACK_WIDTH / 2, right + TRACK_WIDTH / 2, track.y + TRACK_WIDTH / 2)
        for x, y in track.pins:
            canvas.via1(x, y)
            canvas.rect("met2", x - STUB_WIDTH / 2, min(y, track.y), x + STUB_WIDTH / 2, max(y, track.y))
            canvas.via2(x, track.y)

    # Draw risers and port pins
    for net, x in risers.items():
        ys = [track.y for track in places[net]]
        high = top_edge + PIN_LENGTH if net in ports else max(ys)
        low = min(ys)
        canvas.rect("met2", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
        for y in ys:
            canvas.via2(x, y)
        if net in ports:
            canvas.pin("met2", net, x - RISER_WIDTH / 2, high - PIN_LENGTH, x + RISER_WIDTH / 2, high)

    box = canvas.cell.dbbox()
    return Floorplan(rows, list(rings), list(tracks.values()), risers, ring_shapes, (box.left, box.bottom, box.right, box.top))
