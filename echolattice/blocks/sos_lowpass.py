"""Second-order lowpass section"""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from echolattice.kit import Kit

NAME = "sos_lowpass"
CAPS = ("mim",)
INTEGER_KEYS = ("c1_units", "c2_units_min", "c2_units_max")
REAL_KEYS = ("unit_pf", "unit_side_um", "lag_factor", "q_tolerance", "safe_ratio", "default_q")
CAP_LINE = r"^(X{name}\s+\S+\s+\S+\s+\S+)(.*)$"


class SectionError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    kit: str
    unit_pf: float
    unit_side_um: float
    c1_units: int
    c2_units_min: int
    c2_units_max: int
    lag_factor: float
    q_tolerance: float
    safe_ratio: float
    default_q: float

    def q_drawn(self, c2_units):
        return self.lag_factor * math.sqrt(c2_units / self.c1_units)

    def default_units(self):
        """C2 unit count of the default section, at which the kit's safe ratio was measured."""
        return round(self.c1_units * (self.default_q / self.lag_factor) ** 2)

    def safe_ratio_at(self, c2_units):
        """Largest safe IB1 / IB2 for C2_UNITS, taking Q as growing with sqrt(IB1 / IB2) and with sqrt(C2).

        Below the default's unit count the ratio stays at the kit's. The lag makes Q grow faster than
        sqrt(IB1 / IB2), so scaling the ratio up there would overstate it.
        """
        return self.safe_ratio * min(1.0, self.default_units() / c2_units)

    def safe_units_max(self):
        """Largest C2 unit count whose safe ratio is at least 1."""
        return min(self.c2_units_max, math.floor(self.safe_ratio * self.default_units()))

    def pieces(self):
        """Reachable q as merged (low, high) intervals, one or more per C2 unit count."""
        pieces = []
        top = self.safe_units_max()
        for units in range(self.c2_units_min, top + 1):
            drawn = self.q_drawn(units)
            low = max(self.lag_factor * math.sqrt((units - 0.5) / self.c1_units), drawn / (1 + self.q_tolerance))
            high = self.lag_factor * math.sqrt((units + 0.5) / self.c1_units)
            if self.q_tolerance < 1:
                high = min(high, drawn / (1 - self.q_tolerance))
            if pieces and low <= pieces[-1][1]:
                pieces[-1] = (pieces[-1][0], high)
            else:
                pieces.append((low, high))
        return pieces

    def reach(self):
        pieces = self.pieces()
        text = f"reachable q on {self.kit}: {pieces[0][0]:.4g} to {pieces[-1][1]:.4g}"
        if len(pieces) > 1:
            text += f", with gaps between unit counts below {pieces[-1][0]:.4g}"
        return text


@dataclass(frozen=True)
class Section:
    kit: str
    cap: str
    q: float
    q_drawn: float
    c1_units: int
    c2_units: int
    unit_pf: float
    c1_pf: float
    c2_pf: float
    safe_ratio: float

    def write_netlist(self, outdir):
        """Export the section schematic to OUTDIR with this section's C2 unit count and return its path."""
        from echolattice.netlist import NetlistError, export

        kit = Kit(self.kit)
        side = section_table(kit).unit_side_um
        path = export(kit, NAME, outdir)

        # Check C1 as drawn in the schematic
        units = _cap_units(path, "C1", side)
        if units != self.c1_units:
            raise NetlistError(f"{path}: C1 has {units} units in the schematic, the kit's section table says {self.c1_units}")

        # Set the C2 unit count
        if _cap_units(path, "C2", side) != self.c2_units:
            pattern = re.compile(CAP_LINE.format(name="C2"), re.M | re.I)
            text = path.read_text()
            match = pattern.search(text)
            parameters = re.sub(r"\b(MF|m)=\S+", lambda found: f"{found.group(1)}={self.c2_units}", match.group(2))
            path.write_text(text[:match.start()] + match.group(1) + parameters + text[match.end():])
            print(f"sos_lowpass: set C2 to {self.c2_units} units in {path}", flush=True)

        # Read the file back
        units = _cap_units(path, "C2", side)
        if units != self.c2_units:
            raise NetlistError(f"{path}: C2 reads {units} units after writing {self.c2_units}")
        return path


def _cap_units(path, name, side):
    """The unit count of capacitor NAME, whose units must be SIDE square and carry equal MF and m."""
    from echolattice.netlist import NetlistError

    found = re.findall(CAP_LINE.format(name=name), Path(path).read_text(), re.M | re.I)
    if len(found) != 1:
        raise NetlistError(f"{path}: {len(found)} lines for capacitor {name}, expected one")
    parameters = dict(re.findall(r"\b(\w+)=(\S+)", found[0][1]))
    for key in ("W", "L"):
        if parameters.get(key) is None or not re.fullmatch(r"\d+\.?\d*", parameters[key]) or float(parameters[key]) != side:
            raise NetlistError(f"{path}: capacitor {name} has {key}={parameters.get(key)}, the kit's unit side is {side}")
    if "m" not in parameters:
        raise NetlistError(f"{path}: capacitor {name} carries no m")
    if parameters.get("MF", parameters["m"]) != parameters["m"]:
        raise NetlistError(f"{path}: capacitor {name} has MF={parameters['MF']} but m={parameters['m']}")
    if not re.fullmatch(r"[1-9]\d*", parameters["m"]):
        raise NetlistError(f"{path}: capacitor {name} has m={parameters['m']}, not a whole count")
    return int(parameters["m"])


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def section_table(kit):
    """The kit's [section] table, checked."""
    data = kit.data.get("section")
    if data is None:
        raise SectionError(f"kit {kit.name} has no [section] table: the section is not characterised on {kit.name}, so no q is reachable")
    if not isinstance(data, dict):
        raise SectionError(f"kit {kit.name}: [section] is not a table")

    # Check the keys and their types
    values = {}
    for key in INTEGER_KEYS + REAL_KEYS:
        if key not in data:
            raise SectionError(f"kit {kit.name}: [section] has no {key}")
        value = data[key]
        whole = isinstance(value, int) and not isinstance(value, bool)
        if (key in INTEGER_KEYS and not whole) or not _is_real(value) or not math.isfinite(value):
            raise SectionError(f"kit {kit.name}: [section] {key} = {value!r} is not a {'whole ' if key in INTEGER_KEYS else ''}number")
        values[key] = value

    # Check the values make sense together
    for key in INTEGER_KEYS + ("unit_pf", "unit_side_um", "lag_factor", "default_q"):
        if values[key] <= 0:
            raise SectionError(f"kit {kit.name}: [section] {key} = {values[key]} must be positive")
    if values["q_tolerance"] < 0:
        raise SectionError(f"kit {kit.name}: [section] q_tolerance = {values['q_tolerance']} must not be negative")
    if values["safe_ratio"] < 1:
        raise SectionError(f"kit {kit.name}: [section] safe_ratio = {values['safe_ratio']} must be at least 1")
    if values["c2_units_min"] > values["c2_units_max"]:
        raise SectionError(f"kit {kit.name}: [section] c2_units_min {values['c2_units_min']} exceeds c2_units_max {values['c2_units_max']}")
    table = Table(kit=kit.name, **values)
    if not table.c2_units_min <= table.default_units() <= table.c2_units_max:
        raise SectionError(f"kit {kit.name}: [section] the default q {table.default_q:g} draws {table.default_units()} C2 units, "
                           f"outside {table.c2_units_min} to {table.c2_units_max}, so its safe_ratio has no section")
    return table


def sos_lowpass(kit, cap="mim", q=None):
    """Map a requested Q onto the section's capacitor unit counts on KIT.

    q is the Q of an ideal second-order low-pass with the same peak gain at equal bias. The OTA's own lag
    raises the section's Q above sqrt(C2 / C1), by the kit's measured lag factor. Above the default q the
    section's safe bias ratio IB1 / IB2 is the kit's, measured at the default, times the square of the
    default's drawn q over this one's, and below it the kit's. A q whose safe ratio would fall below 1 is
    refused. Without q, the kit's default q is drawn, the one whose peak is centred in its row over the
    corner crossings and mismatch.
    """
    kit = kit if isinstance(kit, Kit) else Kit(kit)
    table = section_table(kit)
    if q is None:
        q = table.default_q

    # Check the request
    if cap not in CAPS:
        raise SectionError(f"cap {cap!r} is not available, only {', '.join(map(repr, CAPS))}; {table.reach()}")
    if not _is_real(q) or not math.isfinite(q) or q <= 0:
        raise SectionError(f"q {q!r} is not a finite positive number; {table.reach()}")

    # Map Q to the C2 unit count
    ratio = q / table.lag_factor
    exact = table.c1_units * ratio * ratio
    c2_units = round(exact) if math.isfinite(exact) else None
    if c2_units is None or not table.c2_units_min <= c2_units <= table.c2_units_max:
        raise SectionError(f"q {q:g} needs {exact:.4g} C2 units, outside {table.c2_units_min} to {table.c2_units_max}; {table.reach()}")

    # Check the drawn Q
    q_drawn = table.q_drawn(c2_units)
    if abs(q_drawn - q) / q > table.q_tolerance:
        below = c2_units - 1 if q < q_drawn else c2_units
        if below < table.c2_units_min:
            where = f"below the least drawn q {q_drawn:.4g} ({c2_units} C2 units)"
        elif below + 1 > table.c2_units_max:
            where = f"above the greatest drawn q {q_drawn:.4g} ({c2_units} C2 units)"
        else:
            where = (f"between drawn q {table.q_drawn(below):.4g} ({below} C2 units) "
                     f"and {table.q_drawn(below + 1):.4g} ({below + 1} C2 units)")
        raise SectionError(f"q {q:g} lies {where}, more than {table.q_tolerance:.0%} from a drawn q; {table.reach()}")

    # Check the safe bias ratio
    safe_ratio = table.safe_ratio_at(c2_units)
    if safe_ratio < 1:
        raise SectionError(
            f"q {q:g} draws {c2_units} C2 units (q {q_drawn:.4g}), whose safe bias ratio IB1 / IB2 would be "
            f"{safe_ratio:.3g}, below 1: the kit's safe ratio {table.safe_ratio:g} holds at {table.default_units()} "
            f"units, so q may not exceed {table.pieces()[-1][1]:.4g}, the largest q drawn with {table.safe_units_max()} units; "
            f"{table.reach()}")

    return Section(
        kit=kit.name,
        cap=cap,
        q=float(q),
        q_drawn=q_drawn,
        c1_units=table.c1_units,
        c2_units=c2_units,
        unit_pf=table.unit_pf,
        c1_pf=table.c1_units * table.unit_pf,
        c2_pf=c2_units * table.unit_pf,
        safe_ratio=safe_ratio,
    )


# Layout

OTA_CELL = "wlr_ota"
OTA_GAP = 2.0
CHANNEL_CLEAR = 1.0
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
RISER_WIDTH = 0.3
BUNDLE_CLEAR = 1.0
SHIELD_OVERHANG = 2.0
LEAD_CLEAR = 1.5
LEAD_WIDTH = 1.0
PIN_LENGTH = 1.0
EDGE_MARGIN = 1.0
LABEL_LAYERS = ("met1_label", "met2_label", "met3_label", "met1_pin", "met2_pin", "met3_pin")


@dataclass
class Element:
    name: str
    nets: list
    cell: str
    parameters: dict


@dataclass
class SectionLayout:
    """What the section's layout drew, in um."""

    bbox: tuple
    c1_units: int
    c2_units: int
    rows: int
    columns: str
    centroid_offset_um: float
    pins: dict

    @property
    def area_um2(self):
        left, bottom, right, top = self.bbox
        return (right - left) * (top - bottom)


def section_elements(netlist):
    """The elements of the section's own subcircuit, with its port list."""
    from echolattice.netlist import TOKEN, NetlistError, logical_lines

    ports = None
    elements = {}
    for number, line in logical_lines(Path(netlist).read_text()):
        words = TOKEN.findall(line)
        if not words or line.startswith("*"):
            continue
        lower = words[0].lower()
        if lower == ".subckt":
            if ports is not None:
                raise NetlistError(f"{netlist} line {number}: a second .subckt before {NAME} ends")
            if words[1] != NAME:
                raise NetlistError(f"{netlist} line {number}: the first subcircuit is {words[1]}, not {NAME}")
            ports = words[2:]
            continue
        if lower == ".ends":
            break
        if ports is None:
            continue
        if lower[0] != "x":
            raise NetlistError(f"{netlist} line {number}: {NAME} may hold only subcircuit instances, found {words[0]}")
        nets = [w for w in words[1:] if "=" not in w]
        parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        elements[words[0].lower()] = Element(words[0], nets[:-1], nets[-1], parameters)
    if ports is None:
        raise NetlistError(f"{netlist}: no {NAME} subcircuit")
    return ports, elements


def _section_nets(netlist, side):
    """Check the section's elements and return its ports, the OTAs' pin nets and the capacitors."""
    from echolattice.blocks import wlr_ota
    from echolattice.netlist import NetlistError

    ports, elements = section_elements(netlist)
    otas = {name: element for name, element in elements.items() if element.cell == OTA_CELL}
    caps = {name: element for name, element in elements.items() if element.name.upper() in ("XC1", "XC2")}
    extra = sorted(set(elements) - set(otas) - set(caps))
    if extra:
        raise NetlistError(f"{netlist}: the section's floorplan places OTAs x1 and x2 and capacitors C1 and C2, "
                           f"not {', '.join(extra)}")
    if sorted(otas) != ["x1", "x2"]:
        missing = sorted({"x1", "x2"} - set(otas))
        raise NetlistError(f"{netlist}: the section's floorplan needs OTAs x1 and x2 of {OTA_CELL}, "
                           f"and {', '.join(missing) or ', '.join(sorted(otas))} is missing or another cell")
    for name, element in otas.items():
        if len(element.nets) != len(wlr_ota.PORTS):
            raise NetlistError(f"{netlist}: {name} has {len(element.nets)} nets, the OTA has {len(wlr_ota.PORTS)} ports")
    if len(caps) != 2:
        raise NetlistError(f"{netlist}: the section needs capacitors C1 and C2, found {', '.join(sorted(caps)) or 'none'}")
    c1, c2 = caps["xc1"], caps["xc2"]
    if c1.nets[1] != c2.nets[1]:
        raise NetlistError(f"{netlist}: C1 and C2 have different bottom plates, {c1.nets[1]} and {c2.nets[1]}")
    pins = {name: dict(zip(wlr_ota.PORTS, element.nets)) for name, element in otas.items()}
    counts = (_cap_units(netlist, "C1", side), _cap_units(netlist, "C2", side))
    return ports, pins, (c1.nets[0], c2.nets[0], c1.nets[1]), counts


def _strip_labels(kit, layout, cell, prefix):
    """Remove port labels and pin shapes from an OTA copy and give its ring labels a prefix."""
    import klayout.db as db

    for key in LABEL_LAYERS:
        index = layout.find_layer(*kit.layer(key))
        if index is not None:
            cell.shapes(index).clear()
    index = layout.find_layer(*kit.layer("text"))
    if index is None:
        return
    shapes = cell.shapes(index)
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string.startswith("guard:"):
            text = shape.text
            shapes.erase(shape)
            shapes.insert(db.Text(text.string.replace("guard:", f"guard:{prefix}_", 1), text.trans))


def _ota_pins(kit, layout, cell):
    """Port label positions of the OTA cell, in um."""
    index = layout.find_layer(*kit.layer("met2_label"))
    pins = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            position = shape.text.trans.disp
            pins[shape.text_string] = (position.x * layout.dbu, position.y * layout.dbu)
    return pins


def draw(kit, netlist, ota_netlist, library, rows=None):
    """Draw the section from its schematic netlist and the OTA's, and return the layout and its plan.

    The two OTAs sit side by side, the second mirrored so that their pins meet in
    the middle of the top edge. Above them a channel carries the supply, input and
    bias nets on metal3 tracks to the block's edges and V1 and VOUT in a shielded
    route. C1 and C2 sit over the channel as one common-centroid array.
    """
    import klayout.db as db

    from echolattice.blocks import wlr_ota
    from echolattice.prim.capacitors import mim_array
    from echolattice.prim.draw import Canvas, new_layout
    from echolattice.prim.route import shielded_route, wire

    table = section_table(kit)
    ports, ota_nets, (low_net, high_net, plate_net), (c1_units, c2_units) = _section_nets(netlist, table.unit_side_um)

    # Draw the OTA and the capacitor unit
    unit_cell = library.mim(table.unit_side_um, table.unit_side_um)
    ota_layout, ota_cell, _ = wlr_ota.draw(kit, ota_netlist, library)
    unit = library.get(unit_cell)
    ota_pins = _ota_pins(kit, ota_layout, ota_cell)
    missing = [port for port in wlr_ota.PORTS if port not in ota_pins]
    if missing:
        raise ValueError(f"the OTA layout has no pin label for {', '.join(missing)}")
    box = ota_cell.dbbox()
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    width, height = right - left, top - bottom

    # Place the two OTAs
    layout = new_layout()
    cell = layout.create_cell(NAME)
    canvas = Canvas(kit, layout, cell)
    mirror_x = width + OTA_GAP + right
    places = {}
    for name, mirrored in (("x1", False), ("x2", True)):
        copy = layout.create_cell(f"{NAME}_{name}")
        copy.copy_tree(ota_cell)
        _strip_labels(kit, layout, copy, name)
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(mirror_x, -bottom))
        else:
            trans = db.DTrans(db.DVector(-left, -bottom))
        cell.insert(db.DCellInstArray(copy.cell_index(), trans))
        for port, (x, y) in ota_pins.items():
            point = trans * db.DPoint(x, top)
            places.setdefault(ota_nets[name][port], []).append(kit.snap(point.x))
    block_right = 2 * width + OTA_GAP

    # Order the channel's tracks
    # Keep the nets that follow VDD between VDD and the OTAs, and part VDD from the input by the ground.
    shielded = [high_net, low_net]
    if plate_net not in places:
        raise ValueError(f"the capacitors' bottom plate net {plate_net} reaches no OTA pin")
    supply = ota_nets["x1"]["VDD"]
    followers = [ota_nets[name][port] for name in ("x2", "x1") for port in wlr_ota.SUPPLY_FOLLOWERS
                 if port in ota_nets[name]]
    followers = [net for i, net in enumerate(followers) if net not in followers[:i]]
    others = [net for net in places if net not in shielded + followers + [supply, plate_net]]
    low_nets = followers + [supply, plate_net] + others
    track_y = {}
    y = height + CHANNEL_CLEAR + TRACK_WIDTH / 2
    for net in low_nets:
        track_y[net] = y
        y += TRACK_PITCH
    entry_y = y - TRACK_PITCH + TRACK_WIDTH / 2 + 0.55

    # Draw the low tracks with their risers and edge pins
    pins = {}
    for net in low_nets:
        xs = places[net]
        ends = list(xs)
        side = None
        if net in ports:
            side = "left" if any(ota_nets["x1"][p] == net for p in wlr_ota.PORTS) else "right"
            ends.append(0.0 if side == "left" else block_right)
        if net == plate_net:
            ends += [0.0, block_right]
        ty = track_y[net]
        canvas.rect("met3", min(ends), ty - TRACK_WIDTH / 2, max(ends), ty + TRACK_WIDTH / 2)
        for x in xs:
            wire(canvas, "met2", x, height - PIN_LENGTH / 2, x, ty, RISER_WIDTH)
            canvas.via2(x, ty)
        if side == "left":
            canvas.pin("met3", net, 0.0, ty - TRACK_WIDTH / 2, PIN_LENGTH, ty + TRACK_WIDTH / 2)
            pins[net] = ("met3", "left", ty)
        elif side == "right":
            canvas.pin("met3", net, block_right - PIN_LENGTH, ty - TRACK_WIDTH / 2, block_right, ty + TRACK_WIDTH / 2)
            pins[net] = ("met3", "right", ty)

    # Draw the shielded route of V1 and VOUT
    entries = {net: places.get(net, []) for net in shielded}
    for net in shielded:
        if not entries[net]:
            raise ValueError(f"capacitor net {net} reaches no OTA pin")
    start = min(min(xs) for xs in entries.values())
    shield_left = min(min(xs) for xs in places.values()) - SHIELD_OVERHANG
    high_stop = block_right if high_net in ports else max(entries[high_net])
    signals = [(high_net, start, high_stop), (low_net, start, max(entries[low_net]))]
    bundle = shielded_route(kit, canvas, signals, plate_net, shield_left, block_right, entry_y + 0.6)
    tie_x = bundle.ties[0]
    wire(canvas, "met2", tie_x, track_y[plate_net], tie_x, bundle.shields[0], RISER_WIDTH)
    canvas.via2(tie_x, track_y[plate_net])
    for net in shielded:
        for x in entries[net]:
            wire(canvas, "met2", x, height - PIN_LENGTH / 2, x, entry_y, RISER_WIDTH)
            canvas.via2(x, entry_y)
            wire(canvas, "met3", x, entry_y, x, bundle.y(net), RISER_WIDTH)
            canvas.via2(x, bundle.y(net))
    if high_net in ports:
        canvas.pin("met2", high_net, block_right - PIN_LENGTH, bundle.y(high_net) - 0.2, block_right, bundle.y(high_net) + 0.2)
        pins[high_net] = ("met2", "right", bundle.y(high_net))
    canvas.label("met2_label", low_net, start + 0.5, bundle.y(low_net))

    # Choose the array's rows so that it fits over the two OTAs
    unit_width = unit.width
    count = c1_units + c2_units
    if rows is None:
        rows = next(r for r in range(1, count + 1) if -(-count // r) * unit_width <= block_right - 2 * (LEAD_CLEAR + LEAD_WIDTH + EDGE_MARGIN))

    # Draw the capacitor array
    sheet_bottom = bundle.top + BUNDLE_CLEAR + 1.5 + 1.0
    columns = -(-count // rows)
    array_left = kit.snap((block_right - columns * unit_width) / 2)
    array = mim_array(kit, canvas, layout, unit, (low_net, c1_units), (high_net, c2_units), rows, (array_left, sheet_bottom))

    # Join V1 to its bus
    exit_x = max(entries[low_net])
    bus_y = (array.low_bus[1] + array.low_bus[3]) / 2
    bus_left, bus_right = min(array.low_bus[0], exit_x - LEAD_WIDTH / 2), max(array.low_bus[2], exit_x + LEAD_WIDTH / 2)
    canvas.rect("met4", bus_left, array.low_bus[1], bus_right, array.low_bus[3])
    wire(canvas, "met3", exit_x, bundle.y(low_net), exit_x, bus_y, RISER_WIDTH)
    canvas.via3(exit_x, bus_y)

    # Bring VOUT down beside the array
    lead_x = array.sheet[2] + LEAD_CLEAR + LEAD_WIDTH / 2
    high_y = (array.high_bus[1] + array.high_bus[3]) / 2
    canvas.rect("met4", array.high_bus[0], array.high_bus[1], lead_x + LEAD_WIDTH / 2, array.high_bus[3])
    wire(canvas, "met4", lead_x, bus_y, lead_x, high_y, LEAD_WIDTH)
    canvas.via3(lead_x, bus_y)
    wire(canvas, "met3", lead_x, bundle.y(high_net), lead_x, bus_y, RISER_WIDTH)
    canvas.via2(lead_x, bundle.y(high_net))

    # Tie the bottom plate to the route's top shield
    strap_x = array.sheet[2] - 3.0
    wire(canvas, "met3", strap_x, bundle.shields[-1], strap_x, array.sheet[1] + 1.0, RISER_WIDTH)
    canvas.via2(strap_x, bundle.shields[-1])

    box = cell.dbbox()
    columns_text = "".join("1" if c.high == 0 else "2" if c.low == 0 else f"[{c.low}+{c.high}]" for c in array.columns)
    plan = SectionLayout((box.left, box.bottom, box.right, box.top), c1_units, c2_units, rows, columns_text,
                         array.centroid_offset(), pins)
    return layout, cell, plan


def build_layout(kit, netlist, ota_netlist, outdir, devices_root="build/devices"):
    """Draw the section and write its GDS to OUTDIR."""
    from echolattice.devices import DeviceLibrary

    kit = kit if isinstance(kit, Kit) else Kit(kit)
    layout, _, plan = draw(kit, netlist, ota_netlist, DeviceLibrary(kit, devices_root))
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{NAME}.gds"
    layout.write(str(gds))
    return gds, plan
