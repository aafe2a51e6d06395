"""Placed primitives and their assembly"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from echolattice.devices import DeviceError, DeviceLibrary
from echolattice.prim.draw import Canvas, new_layout
from echolattice.prim.floor import PIN_LENGTH, RISER_WIDTH, TRACK_PITCH, TRACK_WIDTH, RingSpec, ordered
from echolattice.prim.floor import assemble as draw_floor
from echolattice.prim.guard import RING_KINDS, draw_ring
from echolattice.prim.pair import mirror_placement, pair_placement

RAILS = {"VDD": "VDD", "VSS": "VSS"}
CHANNEL_CLEAR = 1.0
RISER_SPACE = 0.8
RISER_MIN_PITCH = 0.6

_device_root = Path("build/devices")
_libraries = {}


class PrimitiveError(ValueError):
    pass


def set_device_root(path):
    """Cache the devices that primitives draw on their own under PATH/KIT instead of build/devices."""
    global _device_root
    _device_root = Path(path)


def _library(kit, library):
    if library is not None:
        return library
    key = (kit.name, str(_device_root.resolve()))
    if key not in _libraries:
        try:
            _libraries[key] = DeviceLibrary(kit, _device_root)
        except DeviceError:
            raise DeviceError(f"kit {kit.name} has no device layer yet: echolattice does not run its "
                              f"{kit.device_source} device generators, so no primitive can be drawn on it") from None
    return _libraries[key]


@dataclass
class DeviceGroup:
    """Units of one device in parallel, as one netlist line."""

    name: str
    model: str
    w: float
    l: float
    nf: int
    count: int
    drain: str
    gate: str
    source: str
    body: str

    def line(self, kit):
        """The group's device line, with the parameter names and units of the kit's models."""
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"{kit.mos_params(self.w, self.l, self.nf, self.count)}")


@dataclass
class Primitive:
    """A drawn primitive: its own cell with labelled ports, its netlist, its box and its tags' centroids.

    Coordinates are in um. `box`, `pins` and `tags` are in the cell's own frame, and
    `bbox`, `pin` and `centroid` add the origin once the primitive is placed.
    """

    kit: object
    name: str
    kind: str
    layout: db.Layout
    cell: db.Cell
    ports: list
    devices: list
    box: tuple
    pins: dict
    tags: dict = field(default_factory=dict)
    well: str | None = None
    substrate: str | None = None
    ring: tuple | None = None
    origin: tuple | None = None

    @property
    def placed(self):
        return self.origin is not None

    def place(self, x, y):
        """Put the cell's origin at (x, y) in um and return the primitive."""
        self.origin = (self.kit.snap(x), self.kit.snap(y))
        return self

    @property
    def bbox(self):
        x, y = self.origin or (0.0, 0.0)
        left, bottom, right, top = self.box
        return (left + x, bottom + y, right + x, top + y)

    def pin(self, net):
        x, y = self.origin or (0.0, 0.0)
        px, py = self.pins[net]
        return (px + x, py + y)

    def centroid(self, tag):
        if tag not in self.tags:
            raise PrimitiveError(f"{self.name} has no tag {tag!r}; tags: {', '.join(sorted(self.tags)) or 'none'}")
        x, y = self.origin or (0.0, 0.0)
        cx, cy = self.tags[tag]
        return (cx + x, cy + y)

    def spice(self):
        """Netlist of the cell as one subcircuit, ports first, then nets reached only through a body."""
        ports = list(self.ports)
        for group in self.devices:
            if group.body not in ports and group.body in (self.substrate, self.well):
                ports.append(group.body)
        lines = [f"* {self.name}, written by echolattice", f".subckt {self.name} {' '.join(ports)}"]
        lines += [group.line(self.kit) for group in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        """Write NAME.gds and NAME.spice into FOLDER and return both paths."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{self.name}.gds"
        spice = folder / f"{self.name}.spice"
        self.layout.write(str(gds))
        spice.write_text(self.spice())
        return gds, spice


# Matched devices

def _unit_centroids(placement):
    """Centroid of each tag's device centres, in the cell's frame."""
    sums = {}
    for row in placement.rows:
        for unit, x in zip(row.units, row.xs):
            if unit.dummy:
                continue
            left, bottom, right, top = unit.device.bbox
            total = sums.setdefault(unit.tag, [0.0, 0.0, 0])
            total[0] += x + (left + right) / 2
            total[1] += row.y + (bottom + top) / 2
            total[2] += 1
    return {tag: (sx / n, sy / n) for tag, (sx, sy, n) in sums.items()}


def _draw(kit, name, kind, placement, ports, devices, well=None, substrate=None):
    """Draw rows with their channels, an n-well ring around PMOS rows on WELL, and a pin for every port."""
    rows = placement.rows
    rings = [RingSpec(f"{name}_well", "nwell", well, 0, len(rows) - 1)] if well else []
    used = {net for row in rows for unit in row.units for net in (unit.source, unit.drain, unit.gate, unit.island)}
    used |= {ring.net for ring in rings}
    ports = [net for net in ports if net in used]
    layout = new_layout()
    cell = layout.create_cell(name)
    plan = draw_floor(kit, layout, Canvas(kit, layout, cell), rows, rings, ports, even=True)
    box = plan.bbox
    pins = {net: (plan.risers[net], box[3]) for net in ports}
    return Primitive(kit, name, kind, layout, cell, ports, devices, box, pins, _unit_centroids(placement),
                     well=well, substrate=substrate)


def diff_pair(kit, w, l, fingers, pattern="ABBA", dummies=1, well="shared", kind="pmos", nets=None, rails=None,
              nf=1, name="diff_pair", library=None):
    """Draw a matched pair of `fingers` units per side and return it as a placed primitive.

    Each unit is one device of total width w over nf fingers, in um. `nets` maps A and B to
    (source, drain, gate, body). A PMOS pair in a shared well sits in an n-tap ring on the
    body net, by default the VDD rail. With well="split" each PMOS unit has its own n-well
    island tapped to its side's body net (WA and WB by default), as a well-input pair needs.
    An NMOS pair's body is the substrate, which a p-substrate guard ring around it ties.
    Dummies at the row ends are held off on the rail of their kind.
    """
    rails = dict(rails or RAILS)
    rail = rails["VDD"] if kind == "pmos" else rails["VSS"]
    if nets is None:
        bodies = {"A": "WA", "B": "WB"} if well == "split" else {"A": rail, "B": rail}
        nets = {"A": ("S", "DA", "GA", bodies["A"]), "B": ("S", "DB", "GB", bodies["B"])}
    if sorted(nets) != ["A", "B"] or any(len(nets[tag]) != 4 for tag in nets):
        raise PrimitiveError(f"nets must map A and B to (source, drain, gate, body), got {nets!r}")
    pair_placement(kit, w, l, fingers, pattern, dummies, well, None, kind, nets, rails, nf=nf)
    if well == "shared" and nets["A"][3] != nets["B"][3]:
        raise PrimitiveError(f"a shared well has one body net, but A is on {nets['A'][3]} and B on {nets['B'][3]}")

    # Draw the units
    library = _library(kit, library)
    placement = pair_placement(kit, w, l, fingers, pattern, dummies, well, library, kind, nets, rails, nf=nf)
    model = kit.device_name(kind)
    devices = [DeviceGroup(f"{name}_{tag}", model, w, l, nf, fingers, nets[tag][1], nets[tag][2], nets[tag][0],
                           nets[tag][3]) for tag in "AB"]
    ports = ordered([nets[t][0] for t in "AB"] + [nets[t][1] for t in "AB"] + [nets[t][2] for t in "AB"]
                     + ([nets[t][3] for t in "AB"] if well == "split" else []) + [rail, nets["A"][3]])
    shared_well = nets["A"][3] if (kind == "pmos" and well == "shared") else None
    substrate = nets["A"][3] if kind == "nmos" else None
    return _draw(kit, name, "pair", placement, ports, devices, well=shared_well, substrate=substrate)


def mirror(kit, ratio=(1, 2), l=8, w=4, dummies=1, kind="nmos", nets=None, rails=None, rows=1, name="mirror",
           library=None):
    """Draw a current mirror of unit devices and return it as a placed primitive.

    `ratio` gives the unit counts of the reference (tag A) and the output (tag B), and
    `nets` maps each to (source, drain, gate), by default the rail of its kind, REF and OUT
    with the reference diode-connected. Each tag is shared evenly over `rows` rows, so both
    centroids sit at the middle. A PMOS mirror sits in an n-tap ring on the VDD rail.
    """
    rails = dict(rails or RAILS)
    rail = rails["VDD"] if kind == "pmos" else rails["VSS"]
    nets = nets or {"A": (rail, "REF", "REF"), "B": (rail, "OUT", "REF")}
    if sorted(nets) != ["A", "B"] or any(len(nets[tag]) != 3 for tag in nets):
        raise PrimitiveError(f"nets must map A and B to (source, drain, gate), got {nets!r}")
    mirror_placement(kit, ratio, l, w, dummies, None, kind, nets, rails, rows)

    # Draw the units
    library = _library(kit, library)
    placement = mirror_placement(kit, ratio, l, w, dummies, library, kind, nets, rails, rows)
    model = kit.device_name(kind)
    devices = [DeviceGroup(f"{name}_{tag}", model, w, l, 1, count, nets[tag][1], nets[tag][2], nets[tag][0], rail)
               for tag, count in zip("AB", ratio)]
    ports = ordered([nets[t][1] for t in "AB"] + [nets[t][2] for t in "AB"] + [nets[t][0] for t in "AB"] + [rail])
    return _draw(kit, name, "mirror", placement, ports, devices, well=rail if kind == "pmos" else None,
                 substrate=rail if kind == "nmos" else None)


# Rings

def _part_space(kit):
    """Space between the boxes of two primitives side by side, which hold wells, implants and metals."""
    return kit.snap(max(kit.rule(key) for key in ("nwell_space", "diff_space", "met1_space", "met2_space", "met3_space")))


def _ring_space(kit):
    """Space from the primitives' box to a ring's tap, clear of their wells, diffusion and straps by the implant too."""
    conductors = [f"{conductor}_space" for conductor in kit.contacts().conductors]
    clear = max(kit.rule(key) for key in ["nwell_space_ndiff", "diff_space"] + conductors)
    return kit.snap(clear + kit.rule("implant_enclose") + kit.grid)


def _check_parts(kit, parts, what):
    if isinstance(parts, Primitive):
        parts = [parts]
    parts = list(parts or [])
    if not parts:
        raise PrimitiveError(f"{what} needs at least one primitive")
    for part in parts:
        if not isinstance(part, Primitive):
            raise PrimitiveError(f"{what} takes placed primitives from echolattice.prim, not {type(part).__name__}")
    kits = ordered([part.kit.name for part in parts])
    if len(kits) > 1 or kits[0] != kit.name:
        found = ", ".join(f"{part.name} on {part.kit.name}" for part in parts)
        raise PrimitiveError(f"{what} on {kit.name} cannot hold primitives of another kit: {found}")
    return parts


def _arrange(kit, parts):
    """Place every unplaced part right of all placed ones, bottoms level, one part space apart."""
    placed = [part for part in parts if part.placed]
    cursor = max((part.bbox[2] for part in placed), default=None)
    bottom = min((part.bbox[1] for part in placed), default=0.0)
    for part in parts:
        if part.placed:
            continue
        left = part.box[0]
        x = (cursor + _part_space(kit) - left) if cursor is not None else -left
        part.place(x, bottom - part.box[1])
        cursor = part.bbox[2]


def _union(parts):
    boxes = [part.bbox for part in parts]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def guard_ring(kit, around, kind="psub", name="ring", net=None):
    """Draw a closed tap ring around the union of the primitives in AROUND and return it as a primitive.

    Primitives not yet placed are first set side by side, left to right. The ring's hole
    clears their box by the kit's spacing. A p-substrate ring ties the substrate, so its
    net must be the body net of every NMOS primitive inside. An n-well ring fills its hole
    with n-well, so it takes only primitives that sit in a well of its own net.
    """
    if kind not in RING_KINDS:
        raise PrimitiveError(f"unknown ring kind {kind!r}; use one of {', '.join(RING_KINDS)}")
    parts = _check_parts(kit, around, f"guard_ring {name!r}")

    # Check the ring's net against the bodies inside
    if kind == "psub":
        bodies = ordered([part.substrate for part in parts if part.substrate])
        net = net or (bodies[0] if bodies else RAILS["VSS"])
        wrong = [part.name for part in parts if part.substrate and part.substrate != net]
    else:
        net = net or RAILS["VDD"]
        wrong = [part.name for part in parts if part.well != net]
    if wrong and kind == "psub":
        raise PrimitiveError(f"guard_ring {name!r} on {net} would tie the substrate bodies of {', '.join(wrong)}, "
                             f"which are on another net")
    if wrong:
        raise PrimitiveError(f"guard_ring {name!r} on {net} would fill its hole with n-well under {', '.join(wrong)}, "
                             f"which sit in no n-well of {net}")

    # Place the parts and draw around them
    _arrange(kit, parts)
    left, bottom, right, top = _union(parts)
    space = _ring_space(kit)
    hole = (left - space, bottom - space, right + space, top + space)
    layout = new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    ring = draw_ring(kit, canvas, hole, kind, name, net)

    # Label the ring's net on its top left corner
    width = kit.rule("tap_width")
    strap = kit.contacts().strap(kit)
    x, y = ring.outer[0] + width / 2, ring.outer[3] - width / 2
    canvas.pin("met1", net, x - strap / 2, y - strap / 2, x + strap / 2, y + strap / 2)
    box = cell.dbbox()
    primitive = Primitive(kit, name, "ring", layout, cell, [net], [], (box.left, box.bottom, box.right, box.top),
                          {net: (x, y)}, substrate=net if kind == "psub" else None, well=net if kind == "nwell" else None,
                          ring=(kind, ring.outer, hole))
    return primitive.place(0.0, 0.0)


# Assembly

def _copy_into(layout, part, name):
    """Copy a part's cell and its device cells into LAYOUT, sharing device cells of one name."""
    source = part.cell
    target = layout.create_cell(name)
    for index in source.each_child_cell():
        child = part.layout.cell(index)
        if layout.cell(child.name) is None:
            layout.create_cell(child.name).copy_tree(child)
    target.copy_shapes(source)
    for instance in source.each_inst():
        child = layout.cell(part.layout.cell(instance.cell_index).name)
        target.insert(db.CellInstArray(child.cell_index(), instance.trans))
    return target


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _check_layout(parts):
    """Refuse overlapping primitives and a ring that cuts through one."""
    devices = [part for part in parts if part.kind != "ring"]
    for i, first in enumerate(devices):
        for second in devices[i + 1:]:
            if _overlap(first.bbox, second.bbox):
                raise PrimitiveError(f"{first.name} and {second.name} overlap; place them apart or let assemble place them")
    for ring in (part for part in parts if part.kind == "ring"):
        _, outer, hole = ring.ring
        for part in devices:
            if _overlap(part.bbox, outer) and not _inside(part.bbox, hole):
                raise PrimitiveError(f"{part.name} crosses the tap of ring {ring.name}")


def assemble(kit, parts, name):
    """Assemble placed primitives into one cell, with each port raised to a pin on the top edge.

    Parts not yet placed are set side by side first. Each port rises on metal2 from its
    pin to the top edge, and ports of one name are joined by a metal3 track above the
    parts, so a NMOS primitive's VSS meets the VSS of a ring around it. Returns the cell
    as a primitive, whose write(folder) gives its GDS and its flat netlist.
    """
    parts = _check_parts(kit, parts, f"assemble of {name!r}")
    names = [part.name for part in parts]
    doubled = ordered([part for part in names if names.count(part) > 1])
    if doubled:
        raise PrimitiveError(f"cell {name}: more than one primitive named {', '.join(doubled)}; give each its own name")
    if name in names:
        raise PrimitiveError(f"cell {name} has the name of one of its primitives")
    _arrange(kit, parts)
    _check_layout(parts)

    layout = new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    for part in parts:
        canvas.place(_copy_into(layout, part, part.name), *part.origin)

    # Collect risers and check that each rises clear of the others and of every other part
    risers = []
    for part in parts:
        for net in part.ports:
            x, y = part.pin(net)
            risers.append((net, x, y, part))
    for net, x, y, part in risers:
        for other in parts:
            if other is part or other.kind == "ring":
                continue
            left, bottom, right, top = other.bbox
            if left - RISER_SPACE < x < right + RISER_SPACE and top > y:
                raise PrimitiveError(f"port {net} of {part.name} cannot rise past {other.name}; place the parts side by side")
    xs = sorted((x, part.name, net) for net, x, _, part in risers)
    for (x1, part1, net1), (x2, part2, net2) in zip(xs, xs[1:]):
        if x2 - x1 < RISER_MIN_PITCH:
            raise PrimitiveError(f"port {net1} of {part1} and port {net2} of {part2} rise too close together")

    # Stack one track for each net that several parts share
    ports = ordered([net for net, *_ in risers])
    shared = [net for net in ports if sum(1 for other, *_ in risers if other == net) > 1]
    channel = max(part.bbox[3] for part in parts) + CHANNEL_CLEAR
    track_y = {net: channel + TRACK_WIDTH / 2 + i * TRACK_PITCH for i, net in enumerate(shared)}
    top_edge = channel + len(shared) * TRACK_PITCH + CHANNEL_CLEAR

    # Draw risers, tracks and pins
    pins = {}
    for net, x, y, part in risers:
        first = net not in pins
        end = top_edge + PIN_LENGTH if first else track_y[net]
        canvas.rect("met2", x - RISER_WIDTH / 2, y, x + RISER_WIDTH / 2, end)
        if part.kind == "ring":
            canvas.via1(x, y)
        if net in track_y:
            canvas.via2(x, track_y[net])
        if first:
            canvas.pin("met2", net, x - RISER_WIDTH / 2, top_edge, x + RISER_WIDTH / 2, end)
            pins[net] = (x, end)
    for net, y in track_y.items():
        xs = [x for other, x, *_ in risers if other == net]
        canvas.rect("met3", min(xs) - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)

    # Gather the netlist and the tags
    devices = []
    tags = {}
    for part in parts:
        devices += part.devices
        for tag in part.tags:
            tags[f"{part.name}.{tag}"] = part.centroid(tag)
    substrates = ordered([part.substrate for part in parts if part.substrate])
    box = cell.dbbox()
    return Primitive(kit, name, "cell", layout, cell, ports, devices, (box.left, box.bottom, box.right, box.top),
                     pins, tags, substrate=substrates[0] if len(substrates) == 1 else None)
