"""Wires and shielded routes"""

from dataclasses import dataclass

WIRE_WIDTH = 0.4
WIRE_PITCH = 0.8
FLOOR_MARGIN = 0.4
TIE_PITCH = 10.0


class RouteError(ValueError):
    pass


@dataclass
class ShieldedRoute:
    """Signals on metal2 between grounded metal2 wires over a grounded metal1 floor."""

    shield: str
    signals: dict
    shields: list
    ties: list
    x1: float
    x2: float
    floor: tuple

    def y(self, net):
        return self.signals[net][2]

    @property
    def bottom(self):
        return self.floor[1]

    @property
    def top(self):
        return self.floor[3]


def shielded_route(kit, canvas, signals, shield, x1, x2, bottom):
    """Draw horizontal signals in one shielded bundle whose floor starts at BOTTOM.

    SIGNALS is a list of (net, start, stop), lowest first. Each signal wire runs
    from start to stop between two shield wires that span x1 to x2, so a
    neighbour is always a shield. The shield wires tie to the floor through vias
    along their length. Enter a signal from above or below on metal3 with a
    metal2 to metal3 via at its height.
    """
    if not signals:
        raise RouteError("a shielded route needs at least one signal")
    if x2 <= x1:
        raise RouteError(f"shielded route from x {x1} to {x2} has no length")
    for net, start, stop in signals:
        if not x1 <= min(start, stop) < max(start, stop) <= x2:
            raise RouteError(f"signal {net} from {start} to {stop} does not lie within the shields from {x1} to {x2}")
        if net == shield:
            raise RouteError(f"signal {net} is the shield net")

    # Draw the floor
    count = 2 * len(signals) + 1
    first = bottom + FLOOR_MARGIN + WIRE_WIDTH / 2
    top = first + (count - 1) * WIRE_PITCH + WIRE_WIDTH / 2 + FLOOR_MARGIN
    floor = (x1, bottom, x2, top)
    canvas.rect("met1", *floor)

    # Draw shields and signals
    half = WIRE_WIDTH / 2
    shields = []
    placed = {}
    for index in range(count):
        y = first + index * WIRE_PITCH
        if index % 2 == 0:
            canvas.rect("met2", x1, y - half, x2, y + half)
            shields.append(y)
        else:
            net, start, stop = signals[index // 2]
            canvas.rect("met2", min(start, stop), y - half, max(start, stop), y + half)
            placed[net] = (min(start, stop), max(start, stop), y)

    # Tie shields to the floor
    ties = max(2, int((x2 - x1) // TIE_PITCH) + 1)
    margin = kit.rules["via1_size"] / 2 + kit.rules["met2_enclose_via1"]
    tie_xs = [kit.snap(x1 + margin + k * (x2 - x1 - 2 * margin) / (ties - 1)) for k in range(ties)]
    for x in tie_xs:
        for y in shields:
            canvas.via1(x, y)

    return ShieldedRoute(shield, placed, shields, tie_xs, x1, x2, floor)


def wire(canvas, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire of WIDTH between two centre points."""
    if x1 != x2 and y1 != y2:
        raise RouteError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is neither horizontal nor vertical")
    half = width / 2
    return canvas.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
