"""Rows of device units"""

from dataclasses import dataclass, field

GAP = 0.6
ISLAND_GAP = 1.4
SD_VIA_DROP = 0.2
GATE_BAR_GROW = 0.1
TAP_CLEAR = 0.6
PIN_INSET = 0.25
TAP_PIN_INSET = 0.5
PIN_SPACING = 0.6
WELL_OVERLAP = 0.1


@dataclass
class Unit:
    """One drawn device with the nets on its terminals."""

    device: object
    source: str
    drain: str
    gate: str
    name: str = ""
    tag: str = ""
    island: str = ""

    @property
    def dummy(self):
        return self.tag == "dummy"


@dataclass
class Pin:
    net: str
    x: float
    y: float
    direction: str


@dataclass
class Row:
    """Units placed left to right around y = 0, drawn later at their final height."""

    units: list
    kit: object = None
    xs: list = field(default_factory=list)
    bottom: float = 0.0
    top: float = 0.0
    width: float = 0.0
    y: float = 0.0

    def pins(self):
        """Pins of every unit at the row's final height."""
        found = []
        for unit, x in zip(self.units, self.xs):
            terminals = unit.device.terminals
            nets = {"source": unit.source, "drain": unit.drain}
            for name in ("source", "drain"):
                for _, box in terminals[name]:
                    found.append(Pin(nets[name], x + box.center().x, self.y + box.top - SD_VIA_DROP, "up"))
            bar = gate_bar(unit.device)
            gate_x = x + (bar[0] + bar[2]) / 2
            if unit.island:
                gate_x = x + bar[2] - PIN_INSET
                tap_x = x + unit.device.bbox[0] + TAP_PIN_INSET
                if gate_x - tap_x < PIN_SPACING:
                    raise ValueError(f"unit {unit.name}: gate bar too short for separate gate and well pins")
                strap = island_tap(unit.device, self.kit)
                found.append(Pin(unit.island, tap_x, self.y + (strap[1] + strap[3]) / 2, "down"))
            found.append(Pin(unit.gate, gate_x, self.y + (bar[1] + bar[3]) / 2, "down"))
        return found


def gate_bar(device):
    """Metal1 bar joining the bottom gate contacts, as (x1, y1, x2, y2) relative to the device."""
    bottom = min(box.bottom for _, box in device.terminals["gate"])
    strips = [box for _, box in device.terminals["gate"] if box.bottom == bottom]
    return (min(b.left for b in strips), bottom - GATE_BAR_GROW, max(b.right for b in strips), max(b.top for b in strips))


def island_tap(device, kit):
    """Tap rectangle below the gate bar of an island unit, relative to the device."""
    bar = gate_bar(device)
    width = kit.rule("tap_width")
    top = bar[1] - TAP_CLEAR
    return (device.bbox[0] + 0.3, top - width, device.bbox[2] - 0.3, top)


def make_row(kit, units):
    """Fix the x position of every unit, left edge at x = 0."""
    row = Row(units, kit)
    cursor = 0.0
    previous = None
    for unit in units:
        device = unit.device
        if previous is not None:
            cursor += max(ISLAND_GAP, kit.rule("nwell_space")) if (unit.island or previous.island) else GAP
        x = cursor - device.bbox[0]
        row.xs.append(x)
        cursor = x + device.bbox[2]
        previous = unit
    row.width = cursor
    bottoms, tops = [], []
    for unit in units:
        bar = gate_bar(unit.device)
        low = min(unit.device.bbox[1], bar[1])
        if unit.island:
            low = island_tap(unit.device, kit)[1] - kit.rule("nwell_enclose_ntap")
        bottoms.append(low)
        tops.append(unit.device.bbox[3])
    row.bottom = min(bottoms)
    row.top = max(tops)
    return row


def draw_row(kit, canvas, layout, row, y):
    """Draw the row's devices, gate bars and well taps with the row's centre at y."""
    row.y = y
    rules = kit.rules
    for unit, x in zip(row.units, row.xs):
        device = unit.device
        cell = device.read_into(layout)
        canvas.place(cell, x, y)

        # Join bottom gate contacts
        bar = gate_bar(device)
        canvas.rect("met1", x + bar[0], y + bar[1], x + bar[2], y + bar[3])

        # Add tap and well for an island unit
        if unit.island:
            stack = kit.contacts()
            tx1, ty1, tx2, ty2 = island_tap(device, kit)
            canvas.rect(stack.tap, x + tx1, y + ty1, x + tx2, y + ty2)
            implant = stack.kind("nwell").implant
            if implant:
                grow = rules["implant_enclose"]
                canvas.rect(implant, x + tx1 - grow, y + ty1 - grow, x + tx2 + grow, y + ty2 + grow)

            # Join the tap's n-well to the device's own, which may end above the gate pads
            well = rules["nwell_enclose_ntap"]
            reach = device.bbox[1] + WELL_OVERLAP
            own = canvas.cell_region(cell, "nwell").bbox()
            if not own.empty() and own.bottom * layout.dbu >= reach:
                reach = own.bottom * layout.dbu + WELL_OVERLAP
            canvas.rect("nwell", x + device.bbox[0], y + ty1 - well, x + device.bbox[2], y + reach)

            # Strap the tap
            middle = y + (ty1 + ty2) / 2
            strap = stack.strap(kit)
            for conductor in stack.conductors:
                canvas.rect(conductor, x + tx1 + 0.04, middle - strap / 2, x + tx2 - 0.04, middle + strap / 2)
            _contact_row(canvas, stack, x + tx1 + stack.tap_enclose, x + tx2 - stack.tap_enclose, middle)


def _contact_row(canvas, stack, start, stop, y):
    for cut in stack.cuts:
        pitch = cut.size + cut.space
        count = int((stop - start - cut.size) // pitch) + 1
        used = cut.size + (count - 1) * pitch
        first = start + (stop - start - used) / 2 + cut.size / 2
        for i in range(count):
            canvas.square(cut.layer, first + i * pitch, y, cut.size)
