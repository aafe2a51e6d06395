"""Row floorplan with channel routing"""

from dataclasses import dataclass, field

from echolattice.prim.guard import draw_ring, tap_strip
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
WELL_MARGIN = 0.8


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
    left: float | None = None


@dataclass
class Floorplan:
    rows: list
    rings: list
    tracks: list
    risers: dict
    ring_shapes: list
    bbox: tuple


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def _track_well(kit, canvas, x1, x2, low, high, tie, supply_y):
    """Draw an n-well under the tracks from LOW to HIGH with a tap strip between them, tied at TIE to the supply track at SUPPLY_Y."""
    margin = TRACK_WIDTH / 2 + kit.rule("nwell_enclose_ntap")
    canvas.rect("nwell", x1, low - margin, x2, high + margin)
    middle = (low + high) / 2
    tap_strip(kit, canvas, x1 + WELL_MARGIN / 2, x2 - WELL_MARGIN / 2, middle, "nwell")
    canvas.via1(tie, middle)
    canvas.rect("met2", tie - STUB_WIDTH / 2, min(middle, supply_y), tie + STUB_WIDTH / 2, max(middle, supply_y))
    canvas.via2(tie, supply_y)


def _riser_well(kit, canvas, rings, risers, places, followers, supply):
    """Draw an n-well tied to SUPPLY under the followers' risers and join it to the n-well rings beside them.

    Over bare substrate a riser couples to the ground, which draws the supply's ripple out of a follower. Over
    a well of the supply it couples to the supply itself, which the follower already carries.
    """
    grown = [net for net in followers if net in risers]
    if not grown or supply not in risers:
        return
    xs = [risers[net] for net in grown] + [risers[supply]]
    ys = [track.y for net in grown for track in places[net]]
    x1, x2 = min(xs) - WELL_MARGIN, max(xs) + WELL_MARGIN + RISER_WIDTH
    y1, y2 = min(ys) - 2 * WELL_MARGIN, max(ys) + WELL_MARGIN
    canvas.rect("nwell", x1, y1, x2, y2)

    # Tie the well at its foot through the supply's riser
    strip_y = y1 + WELL_MARGIN
    tap_strip(kit, canvas, x1 + WELL_MARGIN / 2, x2 - WELL_MARGIN / 2, strip_y, "nwell")
    x = risers[supply]
    canvas.rect("met2", x - RISER_WIDTH / 2, strip_y, x + RISER_WIDTH / 2, min(track.y for track in places[supply]))
    canvas.via1(x, strip_y)

    # Join it to each n-well ring on its left
    grow = kit.rule("nwell_enclose_ntap")
    for ring in rings:
        if ring.kind != "nwell":
            continue
        outer = ring.outer
        canvas.rect("nwell", outer[2], max(outer[1] - grow, y1), x1 + WELL_MARGIN, min(outer[3] + grow, y2))


def _riser_rank(net, ports, followers, supplies):
    """Risers from the left: internal followers, follower ports, supplies, other ports, other nets."""
    ports = list(ports)
    if net in supplies:
        return (2, supplies.index(net), net)
    if net in followers:
        return (1, 0, net) if net in ports else (0, 0, net)
    if net in ports:
        return (3, ports.index(net), net)
    return (4, 0, net)


def _shielded_order(nets, followers, supplies, upper):
    """Order one channel half so that no supply follower lies beside any other signal.

    Followers sit at the half's inner edge between tracks of the high supply, and
    a low supply track parts the high supply from the other signals. Returns the
    order and the supply tracks that carry no pin.
    """
    high, low = supplies
    group = [net for net in nets if net in followers]
    others = [net for net in nets if net not in followers and net not in supplies]
    parting = [low] if others or low in nets else []
    if group:
        order = others + parting + [high] + group + [f"{high}#edge"]
    elif high in nets:
        order = others + parting + [high]
    else:
        order = others + [net for net in supplies if net in nets]
    shields = [name for name in order if name.split("#")[0] not in nets or "#" in name]
    return (order[::-1] if upper else order), shields


def assemble(kit, layout, canvas, rows, rings=(), ports=(), followers=(), supplies=("VDD", "VSS"), even=False):
    """Stack rows bottom to top with routing channels between them and draw it all.

    Source and drain pins rise to tracks in the channel above their row, gate and
    well pins drop to tracks in the channel below, so stubs from two rows never
    share a channel half. Tracks run on metal3, stubs and risers on metal2, and a
    riser at the right joins every net that has tracks in more than one place.

    FOLLOWERS are nets that carry the high supply's ripple, such as the gates and
    cascode nodes of mirrors from it. Each channel half puts them beside tracks of
    the high supply only, and parts the high supply from every other signal by a
    low supply track, because capacitance from a follower into a high-impedance
    node injects the ripple there. The risers keep the same grouping.

    With EVEN set, the channels between rows are padded to the tallest of them, so
    that units shared evenly over the rows keep their centroid at the middle row.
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

    # Order the tracks of each channel
    cursor = 0.0
    lower_y, upper_y, side_y = {}, {}, {}
    shield_tracks = []
    channels = []
    for channel in range(count + 1):
        below = rows[channel - 1] if channel > 0 else None
        above = rows[channel] if channel < count else None
        lower_nets = ordered([p.net for p in below.pins() if p.direction == "up"]) if below else []
        upper_nets = ordered([p.net for p in above.pins() if p.direction == "down"]) if above else []
        for ring, side in sides[channel]:
            if side == "bottom":
                upper_nets = ordered(upper_nets + [ring.net])
            else:
                lower_nets = ordered(lower_nets + [ring.net])
        if followers:
            lower_nets, lower_shields = _shielded_order(lower_nets, followers, supplies, upper=False)
            upper_nets, upper_shields = _shielded_order(upper_nets, followers, supplies, upper=True)
            shield_tracks += [(channel, "lower", net) for net in lower_shields]
            shield_tracks += [(channel, "upper", net) for net in upper_shields]
        sided = sum(2 * RING_CLEAR + tap + (2 * well if ring.kind == "nwell" else 0.0) for ring, _ in sides[channel])
        channels.append((lower_nets, upper_nets, (len(lower_nets) + len(upper_nets)) * TRACK_PITCH + sided))

    # Pad the inner channels to one height, so that the rows lie on an even pitch
    inner = [height for _, _, height in channels[1:count]]
    even_height = max(inner) if (even and inner) else None

    # Stack channels and rows
    for channel, (lower_nets, upper_nets, height) in enumerate(channels):
        above = rows[channel] if channel < count else None
        cursor += ROW_CLEAR
        for net in lower_nets:
            lower_y[(channel, net)] = cursor + TRACK_WIDTH / 2
            cursor += TRACK_PITCH
        if even_height is not None and 0 < channel < count:
            cursor += even_height - height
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
        shape = draw_ring(kit, canvas, hole, ring.kind, ring.name, ring.net)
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

    # Span each shield over the followers of its half, or over its supply track where it has none
    for channel in range(count + 1):
        for half, table in (("lower", lower_y), ("upper", upper_y)):
            names = [name for c, h, name in shield_tracks if (c, h) == (channel, half)]
            if not names:
                continue
            here = {net: track for (c, h, net), track in tracks.items() if (c, h) == (channel, half)}
            guarded = [net for net in here if net in followers] or [net for net in here if net == supplies[0]]
            left = min(min(x for x, _ in here[net].pins) for net in guarded)
            for name in names + [net for net in supplies if net in here]:
                track = tracks.setdefault((channel, half, name), Track(name.split("#")[0], table[(channel, name)]))
                track.left = min(left, track.left) if track.left is not None else left

    # Lay the followers of halves in a p-substrate ring over a well of the high supply
    for channel in range(count + 1):
        for half, table, row in (("lower", lower_y, channel - 1), ("upper", upper_y, channel)):
            kinds = [ring.kind for ring in rings if ring.first_row <= row <= ring.last_row]
            names = [net for (c, h, net) in tracks if (c, h) == (channel, half) and net in followers]
            if kinds != ["psub"] or not names:
                continue
            edge = f"{supplies[0]}#edge"
            ys = [table[(channel, supplies[0])], table[(channel, edge)]]
            left = min(x for net in names for x, _ in tracks[(channel, half, net)].pins) - 2 * WELL_MARGIN
            right = ring_x2 - 2 * WELL_MARGIN
            tie = left + WELL_MARGIN
            _track_well(kit, canvas, left, right, min(ys), max(ys), tie, table[(channel, supplies[0])])
            for name in (supplies[0], edge):
                track = tracks[(channel, half, name)]
                track.left = min(track.left, tie) if track.left is not None else tie

    # Assign risers
    places = {}
    for key, track in tracks.items():
        places.setdefault(track.net, []).append(track)
    riser_nets = [net for net in places if len(places[net]) > 1 or net in ports]
    riser_nets = sorted(riser_nets, key=lambda net: _riser_rank(net, ports, followers, supplies))
    outer_right = ring_x2 + tap if rings else width
    risers = {net: outer_right + 1.5 + i * RISER_PITCH for i, net in enumerate(riser_nets)}
    missing = [net for net in ports if net not in places]
    if missing:
        raise ValueError(f"ports with no pin in any row: {', '.join(missing)}")

    # Draw stubs and tracks
    for track in tracks.values():
        xs = [x for x, _ in track.pins] + ([track.left] if track.left is not None else [])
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

    # Lay the followers' risers over a well of the high supply
    if followers:
        _riser_well(kit, canvas, ring_shapes, risers, places, followers, supplies[0])

    box = canvas.cell.dbbox()
    return Floorplan(rows, list(rings), list(tracks.values()), risers, ring_shapes, (box.left, box.bottom, box.right, box.top))
