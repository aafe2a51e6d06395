"""Device library and terminal finder tests on ihp-sg13g2"""

import os
import stat
import time
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from echolattice.devices import DeviceError, DeviceLibrary
from echolattice.devices.pads import PadError, add_gate_pads
from echolattice.devices.terminals import TerminalError, find_plates, find_terminals
from echolattice.kit import Kit
from echolattice.prim.row import gate_bar

from devicecount import counting_library

KIT = "ihp-sg13g2"
FINGER_W = 1.0
LENGTH = 0.13
FINGERS = (1, 2, 4)
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}
MIM_SIDE = 5.0

# Series stacks as (kind, devices, width, length) in um, each device of that width and length
STACKS = [("nmos", 2, 1.0, 0.13), ("nmos", 4, 0.3, 10.0), ("nmos", 16, 2.8, 10.0), ("pmos", 2, 1.0, 0.13)]

# Hand-worked diffusion length of a stack: an end of 0.34 um on each side (Cnt.c 0.07, the 0.16 um
# Cont and Cnt.f 0.11 to the gate) and 0.38 um between neighbouring gates, where the PCell's contact
# column stood. A stack16 of L 10 um is 0.68 + 160 + 15 x 0.38 = 166.38 um long.
STACK_END = 0.34
STACK_GAP = 0.38

# GDS pairs read straight from the device files
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
MIM = (36, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

# Hand-worked pad figures for a 1 um finger, whose diffusion and source and drain Metal1 start at
# y = 0: the pad top is 0.22 um below the Metal1, the pad is 0.32 um tall and 0.30 um wide.
PAD_TOP = -0.22
PAD_BOTTOM = -0.54
PAD_WIDTH = 0.30
METAL1_SPACE = 0.18


def tree(folder):
    """Every file and folder below `folder` with its size and modification time."""
    return {str(path.relative_to(folder)): (path.stat().st_size, path.stat().st_mtime_ns)
            for path in sorted(Path(folder).rglob("*"))}


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One library and one KLayout run for every device of this file."""
    kit = Kit(KIT)
    folder = tmp_path_factory.mktemp("devices")
    library, runs = counting_library(kit, folder)

    # Request every device, then build once
    cells = {}
    for kind in MODELS:
        for nf in FINGERS:
            cells[(kind, nf)] = library.mos(kind, FINGER_W * nf, LENGTH, nf)
    for kind, count, w, l in STACKS:
        cells[("stack", kind, count)] = library.mos(kind, w, l, stack=count)
    cells["mim"] = library.mim(MIM_SIDE, MIM_SIDE)
    start = time.monotonic()
    library.build()
    print(f"\nbuilt {len(cells)} devices in {len(runs)} KLayout run(s), {time.monotonic() - start:.1f} s")
    return SimpleNamespace(kit=kit, folder=folder, library=library, cells=cells, runs=runs)


class Drawn:
    """Shapes of one device GDS, read without the terminal finder."""

    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(cell_name)
        assert self.cell is not None, f"{path} holds no cell {cell_name}"
        self.dbu = self.layout.dbu

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def boxes(self, pair):
        return sorted((polygon.bbox() for polygon in self.region(pair).each()), key=lambda box: (box.left, box.bottom))

    def to_box(self, dbox):
        return dbox.to_itype(self.dbu)


def inside(box, region):
    return (db.Region(box) - region).is_empty()


def touches(box, region):
    return not (db.Region(box) & region).is_empty()


def contact_columns(drawn):
    """Contacts on diffusion and off poly, grouped by centre x, left to right."""
    diff = drawn.region(ACTIV)
    poly = drawn.region(GATPOLY)
    columns = {}
    for box in drawn.boxes(CONT):
        if inside(box, diff) and not touches(box, poly):
            columns.setdefault(box.center().x, []).append(box)
    return [columns[x] for x in sorted(columns)]


def gate_contacts(drawn):
    diff = drawn.region(ACTIV)
    poly = drawn.region(GATPOLY)
    return [box for box in drawn.boxes(CONT) if inside(box, poly) and not touches(box, diff)]


def covers(dbox, contacts, drawn):
    box = drawn.to_box(dbox)
    return all(box.contains(contact.p1) and box.contains(contact.p2) for contact in contacts)


def device_cases():
    return [(kind, nf) for kind in MODELS for nf in FINGERS]


def mos(built, kind, nf):
    name = built.cells[(kind, nf)]
    device = built.library.get(name)
    return device, Drawn(device.gds, name)


# Build

def test_one_build_made_every_file(built):
    names = sorted(built.cells.values())
    root = built.library.root
    print(f"{len(built.runs)} KLayout run(s) for {len(names)} cells under {root}")
    assert built.runs == [names]
    assert root == Path(built.folder).resolve() / KIT
    assert sorted(path.name for path in root.iterdir()) == [f"{name}.gds" for name in names]
    for name in names:
        device = built.library.get(name)
        print(f"  {name}: bbox {device.bbox}")
        assert device.gds == root / f"{name}.gds"
        assert device.width > 0 and device.height > 0


def test_cells_are_flat_and_own_named(built):
    for name in built.cells.values():
        layout = db.Layout()
        layout.read(str(built.library.root / f"{name}.gds"))
        cells = [cell.name for cell in layout.each_cell()]
        print(f"{name}: cells {cells}")
        assert cells == [name]


def test_cached_devices_need_no_klayout(built):
    library = DeviceLibrary(built.kit, root=built.folder)

    def refuse(missing):
        raise AssertionError(f"KLayout ran again for {sorted(missing)}")

    library._run_klayout = refuse
    for (kind, nf) in device_cases():
        assert library.mos(kind, FINGER_W * nf, LENGTH, nf) == built.cells[(kind, nf)]
    for kind, count, w, l in STACKS:
        assert library.mos(kind, w, l, 1, stack=count) == built.cells[("stack", kind, count)]
    assert library.mim(MIM_SIDE, MIM_SIDE) == built.cells["mim"]
    devices = library.build()
    print(f"second library loaded {len(devices)} cached devices without KLayout")
    for name in built.cells.values():
        assert devices[name].bbox == built.library.get(name).bbox


# Terminals

@pytest.mark.parametrize("kind, nf", device_cases())
def test_fingers_counted(built, kind, nf):
    device, drawn = mos(built, kind, nf)
    channel = drawn.region(ACTIV) & drawn.region(GATPOLY)
    print(f"{MODELS[kind]} ng {nf}: {channel.count()} drawn channels, finder says {device.terminals['fingers']}")
    assert channel.count() == nf
    assert device.terminals["fingers"] == nf
    assert len(device.terminals["channel"]) == nf


@pytest.mark.parametrize("kind, nf", device_cases())
def test_source_drain_alternate_over_columns(built, kind, nf):
    device, drawn = mos(built, kind, nf)
    columns = contact_columns(drawn)
    metal = drawn.boxes(METAL1)
    diff = drawn.region(ACTIV).bbox()
    xs = [round(column[0].center().x * drawn.dbu, 3) for column in columns]
    print(f"{MODELS[kind]} ng {nf}: {len(columns)} contact columns at x = {xs}")
    assert len(columns) == nf + 1

    # Check each column has one strip of its own terminal over it
    expected = {"source": [], "drain": []}
    for index, column in enumerate(columns):
        name = "source" if index % 2 == 0 else "drain"
        other = "drain" if index % 2 == 0 else "source"
        owners = [box for layer, box in device.terminals[name] if covers(box, column, drawn)]
        print(f"  column {index} at x = {xs[index]}: {len(column)} contacts, {name} {owners}")
        assert len(owners) == 1, f"{len(owners)} {name} strips over column {index}"
        expected[name].append(owners[0])
        for _, box in device.terminals[other]:
            assert not any(touches(contact, db.Region(drawn.to_box(box))) for contact in column)

    # Check every strip is the Metal1 the PCell drew, within the diffusion's height
    for name in ("source", "drain"):
        assert [box for _, box in device.terminals[name]] == expected[name]
        for layer, box in device.terminals[name]:
            assert layer == "met1"
            assert drawn.to_box(box) in metal, f"{name} box {box} is not a drawn Metal1 shape"
            assert diff.bottom <= drawn.to_box(box).bottom and drawn.to_box(box).top <= diff.top


@pytest.mark.parametrize("kind, nf", device_cases())
def test_gate_pads_below_each_finger(built, kind, nf):
    device, drawn = mos(built, kind, nf)
    contacts = gate_contacts(drawn)
    gates = sorted(device.terminals["gate"], key=lambda item: item[1].left)
    fingers = sorted(device.terminals["channel"], key=lambda box: box.left)
    metal = drawn.boxes(METAL1)
    poly = drawn.region(GATPOLY)
    print(f"{MODELS[kind]} ng {nf}: {len(contacts)} poly contacts, gate boxes {[str(box) for _, box in gates]}")
    assert len(contacts) == nf and len(gates) == nf

    # Check one pad per finger, under it, over its contact and on drawn Metal1 and poly
    for (layer, pad), finger, contact in zip(gates, fingers, contacts):
        assert layer == "met1"
        assert drawn.to_box(pad) in metal
        assert inside(drawn.to_box(pad), poly)
        assert covers(pad, [contact], drawn)
        assert pad.left < finger.center().x < pad.right
        assert finger.left < contact.center().x * drawn.dbu < finger.right
        assert touches(drawn.to_box(finger), poly.interacting(db.Region(contact)))

    # Check the pad sizes and height against the hand-worked figures
    for _, pad in gates:
        assert (pad.top, pad.bottom) == pytest.approx((PAD_TOP, PAD_BOTTOM))
        assert pad.width() == pytest.approx(PAD_WIDTH)
        assert pad.height() * pad.width() >= 0.09


@pytest.mark.parametrize("kind, nf", device_cases())
def test_gate_bar_keeps_metal1_space(built, kind, nf):
    device, drawn = mos(built, kind, nf)
    x1, y1, x2, y2 = gate_bar(device)
    bar = db.DBox(x1, y1, x2, y2)
    print(f"{MODELS[kind]} ng {nf}: gate bar {bar}")
    for name in ("source", "drain"):
        for _, box in device.terminals[name]:
            gap = box.bottom - bar.top
            assert gap >= METAL1_SPACE - 1e-9, f"gate bar {bar} is {gap:.3f} um from {name} {box}"
    for _, pad in device.terminals["gate"]:
        assert bar.contains(pad.p1) and bar.contains(pad.p2)


@pytest.mark.parametrize("kind, nf", device_cases())
def test_no_bulk(built, kind, nf):
    device, _ = mos(built, kind, nf)
    print(f"{MODELS[kind]} ng {nf}: bulk {device.terminals['bulk']}")
    assert device.terminals["bulk"] == []


def test_source_is_leftmost_in_a_mirrored_cell(built):
    device, drawn = mos(built, "nmos", 1)
    mirrored = drawn.layout.create_cell("mirrored")
    mirrored.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Trans.M90)))
    mirrored.flatten(False)
    terminals = find_terminals(built.kit, drawn.layout, mirrored, "nmos")
    source, drain = terminals["source"][0][1], terminals["drain"][0][1]
    print(f"mirrored nmos: source {source}, drain {drain}")
    assert source.right < drain.left


def test_finder_needs_terminals_table():
    kit = Kit(KIT)
    kit.data = {key: value for key, value in kit.data.items() if key != "terminals"}
    layout = db.Layout()
    cell = layout.create_cell("empty")
    for finder in (lambda: find_terminals(kit, layout, cell, "nmos"), lambda: find_plates(kit, layout, cell)):
        with pytest.raises(TerminalError, match=r"no \[terminals\] table"):
            finder()
    print("a kit without a [terminals] table fails in both finders")


def test_pads_need_a_channel():
    kit = Kit(KIT)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("no_channel")
    cell.shapes(layout.layer(*kit.layer("diff"))).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layout.layer(*kit.layer("poly"))).insert(db.Box(2000, 0, 2130, 1000))
    with pytest.raises(PadError, match="no gate over diffusion"):
        add_gate_pads(kit, layout, cell)
    kit.data = {key: value for key, value in kit.data.items() if key != "gate_pad"}
    with pytest.raises(PadError, match=r"no \[gate_pad\] table"):
        add_gate_pads(kit, layout, cell)
    print("gate pads refuse a cell without a channel and a kit without a [gate_pad] table")


# Series stacks

def stack(built, kind, count):
    name = built.cells[("stack", kind, count)]
    device = built.library.get(name)
    return device, Drawn(device.gds, name)


def stack_cases():
    return [(kind, count, w, l) for kind, count, w, l in STACKS]


def stack_ids():
    return [f"{kind}-stack{count}" for kind, count, _, _ in STACKS]


@pytest.mark.parametrize("kind, count, w, l", stack_cases(), ids=stack_ids())
def test_stack_is_gates_in_series(built, kind, count, w, l):
    device, drawn = stack(built, kind, count)
    terminals = device.terminals
    diff = drawn.region(ACTIV)
    channels = sorted((diff & drawn.region(GATPOLY)).each(), key=lambda polygon: polygon.bbox().left)
    columns = contact_columns(drawn)
    xs = [round(column[0].center().x * drawn.dbu, 3) for column in columns]
    print(f"{MODELS[kind]} stack {count} of w {w} l {l}: {len(channels)} gates, contact columns at x = {xs}, "
          f"finder says {terminals['fingers']} fingers, series {terminals['series']}")
    assert len(channels) == count and terminals["fingers"] == count and terminals["series"] is True
    assert diff.count() == 1

    # Check each gate is w by l and the contact columns lie at the two ends only
    for channel in channels:
        box = channel.bbox()
        assert (box.width() * drawn.dbu, box.height() * drawn.dbu) == pytest.approx((l, w))
    assert len(columns) == 2
    assert columns[0][0].right < channels[0].bbox().left
    assert columns[1][0].left > channels[-1].bbox().right

    # Check source is the left column's strip and drain the right one's, each one Metal1 strip
    (_, source), = terminals["source"]
    (_, drain), = terminals["drain"]
    assert covers(source, columns[0], drawn) and covers(drain, columns[1], drawn)
    for _, box in terminals["source"] + terminals["drain"]:
        assert drawn.to_box(box) in drawn.boxes(METAL1)

    # Check no Cont or Metal1 is left over the diffusion between the gates
    between = db.Region(db.Box(channels[0].bbox().right, diff.bbox().bottom, channels[-1].bbox().left, diff.bbox().top))
    assert (drawn.region(CONT) & between).is_empty()
    assert (drawn.region(METAL1) & between).is_empty()
    assert (drawn.region(METAL1_PIN) & between).is_empty()


@pytest.mark.parametrize("kind, count, w, l", stack_cases(), ids=stack_ids())
def test_stack_length_by_hand(built, kind, count, w, l):
    device, drawn = stack(built, kind, count)
    length = drawn.region(ACTIV).bbox().width() * drawn.dbu
    expected = 2 * STACK_END + count * l + (count - 1) * STACK_GAP
    print(f"{MODELS[kind]} stack {count} of l {l}: diffusion {length:.3f} um long, {expected:.3f} um by hand, "
          f"cell {device.width:.3f} um wide")
    assert length == pytest.approx(expected, abs=1e-6)
    if kind == "nmos":
        assert device.width == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("kind, count, w, l", stack_cases(), ids=stack_ids())
def test_stack_gate_pads(built, kind, count, w, l):
    device, drawn = stack(built, kind, count)
    gates = sorted(box for _, box in device.terminals["gate"])
    fingers = sorted(device.terminals["channel"], key=lambda box: box.left)
    print(f"{MODELS[kind]} stack {count}: {len(gates)} gate pads, {len(gate_contacts(drawn))} poly contacts")
    assert len(gates) == count and len(gate_contacts(drawn)) == count
    for pad, finger in zip(sorted(gates, key=lambda box: box.left), fingers):
        assert pad.left < finger.center().x < pad.right
        assert (pad.top, pad.bottom) == pytest.approx((PAD_TOP, PAD_BOTTOM))
    x1, y1, x2, y2 = gate_bar(device)
    assert (x1, x2) == pytest.approx((gates[0].left, gates[-1].right))


def test_parallel_fingers_are_not_series(built):
    for kind, nf in device_cases():
        device, _ = mos(built, kind, nf)
        assert device.terminals["series"] is False
    print("every parallel device reads as series False")


def test_stack_key_differs_from_fingers(built):
    stacked = built.cells[("stack", "nmos", 2)]
    fingers = built.library.mos("nmos", 2.0, LENGTH, 2)
    print(f"stack 2: {stacked}, nf 2 of the same gates: {fingers}")
    assert "_s2_" in stacked and stacked != fingers
    assert built.library.mos("nmos", 1.0, LENGTH, 1, stack=1) == built.library.mos("nmos", 1.0, LENGTH, 1)
    built.library.pending.pop(fingers)


def test_finder_refuses_half_stacked_cell(built):
    device, drawn = mos(built, "nmos", 4)
    cell = drawn.layout.create_cell("half_stacked")
    cell.copy_shapes(drawn.cell)

    # Remove the contacts of the middle column only, which leaves fingers 1 and 2 in series
    middle = contact_columns(drawn)[2]
    cont = drawn.layout.find_layer(*CONT)
    for shape in list(cell.shapes(cont).each()):
        if shape.bbox() in middle:
            cell.shapes(cont).erase(shape)
    print(f"removed {len(middle)} contacts of the middle column of an ng 4 device")
    with pytest.raises(TerminalError, match=r"4 contact columns for 4 fingers, with \[0, 1, 3, 4\]") as caught:
        find_terminals(built.kit, drawn.layout, cell, "nmos")
    print(f"  {caught.value}")


# MIM unit

def test_plates_of_unit(built):
    name = built.cells["mim"]
    device = built.library.get(name)
    drawn = Drawn(device.gds, name)
    plates = device.terminals
    dielectric, top, bottom = plates["dielectric"], plates["top"], plates["bottom"]
    print(f"dielectric {dielectric}, top {top}, bottom {bottom}, straps {plates['bottom_strap']}")

    # Check each plate is the drawn shape of its layer
    assert [drawn.to_box(dielectric)] == drawn.boxes(MIM)
    assert [drawn.to_box(top)] == drawn.boxes(TOPMETAL1)
    assert [drawn.to_box(bottom)] == drawn.boxes(METAL5)
    assert dielectric.width() == pytest.approx(MIM_SIDE) and dielectric.height() == pytest.approx(MIM_SIDE)
    assert plates["bottom_strap"] == []

    # Check Metal5 encloses the dielectric by MIM.c and every Vmim joins the top plate to it
    assert drawn.to_box(dielectric).enlarged(600, 600) == drawn.to_box(bottom)
    vias = drawn.boxes(VMIM)
    assert vias
    for via in vias:
        assert inside(via, db.Region(drawn.to_box(dielectric))) and inside(via, db.Region(drawn.to_box(top)))


@pytest.mark.parametrize("count", [0, 2])
def test_plates_refuse_dielectric_count(count):
    kit = Kit(KIT)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plates")
    cell.shapes(layout.layer(*METAL5)).insert(db.Box(0, 0, 20000, 10000))
    cell.shapes(layout.layer(*TOPMETAL1)).insert(db.Box(1000, 1000, 8000, 9000))
    for index in range(count):
        cell.shapes(layout.layer(*MIM)).insert(db.Box(500 + 10000 * index, 500, 9000 + 10000 * index, 9500))
    print(f"find_plates on a cell with {count} MIM rectangles must fail")
    with pytest.raises(TerminalError, match=f"has {count} mim shapes"):
        find_plates(kit, layout, cell)


# Bad parameters

MOS_LIMITS = {"w_min": 0.15, "l_min": 0.13, "l_max": 10.0}
BAD_MOS = [
    ("zero width", "nmos", 0, LENGTH, 1, "width must be a positive number"),
    ("negative width", "pmos", -1.0, LENGTH, 1, "width must be a positive number"),
    ("zero length", "nmos", 1.0, 0, 1, "length must be a positive number"),
    ("negative length", "pmos", 1.0, -0.13, 1, "length must be a positive number"),
    ("length 0.125 um", "nmos", 1.0, 0.125, 1, "below the kit's minimum 0.13"),
    ("length 10.005 um", "pmos", 1.0, 10.005, 1, "above the kit's maximum 10.0"),
    ("finger width 0.145 um, nf 1", "nmos", 0.145, LENGTH, 1, "finger width 0.145 um is below the kit's minimum 0.15"),
    ("finger width 0.145 um, nf 2", "pmos", 0.29, LENGTH, 2, "finger width 0.145 um is below the kit's minimum 0.15"),
    ("nf 0", "nmos", 1.0, LENGTH, 0, "finger count must be a positive integer"),
    ("nf 2.0", "nmos", 2.0, LENGTH, 2.0, "finger count must be a positive integer"),
    ("nf True", "pmos", 1.0, LENGTH, True, "finger count must be a positive integer"),
    ("width as text", "nmos", "1", LENGTH, 1, "width must be a positive number"),
    ("kind bjt", "bjt", 1.0, LENGTH, 1, "no device kind 'bjt'"),
    ("kind cap", "cap", 1.0, LENGTH, 1, "unknown MOS kind 'cap'"),
]


def assert_nothing_written(built, request, hint):
    library = built.library
    before = tree(built.folder)
    pending = dict(library.pending)
    with pytest.raises(DeviceError) as caught:
        request()
    print(f"  refused: {caught.value}")
    assert hint in str(caught.value)
    assert library.pending == pending

    # Build again and check nothing new was drawn
    library.build()
    assert len(built.runs) == 1
    assert tree(built.folder) == before


@pytest.mark.parametrize("label, kind, w, l, nf, hint", BAD_MOS, ids=[case[0] for case in BAD_MOS])
def test_bad_mos_writes_nothing(built, label, kind, w, l, nf, hint):
    print(f"{label}:")
    assert_nothing_written(built, lambda: built.library.mos(kind, w, l, nf), hint)


BAD_STACKS = [
    ("stack 0", 1, 0, "stack must be a positive integer"),
    ("stack 2.0", 1, 2.0, "stack must be a positive integer"),
    ("stack True", 1, True, "stack must be a positive integer"),
    ("stack 2 of nf 2", 2, 2, "a stack's devices have one finger each, got nf 2 with stack 2"),
]


@pytest.mark.parametrize("label, nf, count, hint", BAD_STACKS, ids=[case[0] for case in BAD_STACKS])
def test_bad_stack_writes_nothing(built, label, nf, count, hint):
    print(f"{label}:")
    assert_nothing_written(built, lambda: built.library.mos("nmos", 2.0, 10.0, nf, stack=count), hint)


def test_guard_refused(built):
    print("guard 1 on a PCell without a guard ring:")
    assert_nothing_written(built, lambda: built.library.mos("nmos", 1.0, LENGTH, 1, guard=1), "guard must be 0")


def cap_cases():
    kit = Kit(KIT)
    limits = kit.limits["cap"]
    return [("below", limits["side_min"] - kit.grid, "outside"), ("above", limits["side_max"] + kit.grid, "outside"),
            ("zero", 0, "positive number"), ("negative", -MIM_SIDE, "positive number")]


@pytest.mark.parametrize("position", ["w", "l"])
@pytest.mark.parametrize("case, side, hint", cap_cases(), ids=[case[0] for case in cap_cases()])
def test_bad_mim_writes_nothing(built, position, case, side, hint):
    sides = {"w": MIM_SIDE, "l": MIM_SIDE, position: side}
    print(f"mim with {position} = {side!r} ({case}):")
    assert_nothing_written(built, lambda: built.library.mim(**sides), hint)


def test_limits_accepted(tmp_path):
    kit = Kit(KIT)
    library = DeviceLibrary(kit, root=tmp_path)
    for kind in MODELS:
        assert {key: kit.limits[kind][key] for key in MOS_LIMITS} == MOS_LIMITS
        library.mos(kind, MOS_LIMITS["w_min"], MOS_LIMITS["l_min"], 1)
        library.mos(kind, 2 * MOS_LIMITS["w_min"], MOS_LIMITS["l_max"], 2)
    limits = kit.limits["cap"]
    assert (limits["side_min"], limits["side_max"]) == (2.4, 70.0)
    library.mim(limits["side_min"], limits["side_max"])
    print(f"{len(library.pending)} requests at the kit's limits accepted, nothing built")
    assert len(library.pending) == 5
    assert tree(tmp_path) == {}


# Broken KLayout runs

def broken_library(tmp_path):
    kit = Kit(KIT)
    library = DeviceLibrary(kit, root=tmp_path / "devices")
    library.mos("nmos", 2.0, LENGTH, 2)
    return library


def assert_no_cache(library):
    files = [path.name for path in library.root.rglob("*")]
    print(f"  cache after the failure: {files}")
    assert files == []


def fake_klayout(folder, body):
    folder.mkdir()
    script = folder / "klayout"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_empty_klayout_path_fails(tmp_path):
    library = broken_library(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    library.kit.data = dict(library.kit.data, klayout_path=str(empty))
    print(f"building with KLAYOUT_PATH={empty}")
    with pytest.raises(DeviceError, match="klayout failed") as caught:
        library.build()
    print(caught.value)
    assert "no PCell library SG13_dev" in str(caught.value)
    assert_no_cache(library)


def test_failing_klayout_fails(tmp_path, monkeypatch):
    library = broken_library(tmp_path)
    monkeypatch.setenv("PATH", fake_klayout(tmp_path / "bin", "echo fake klayout broke; exit 1"))
    print("building with a klayout that exits 1")
    with pytest.raises(DeviceError, match=r"klayout failed \(exit 1\)") as caught:
        library.build()
    print(caught.value)
    assert "fake klayout broke" in str(caught.value)
    assert_no_cache(library)


def test_silent_klayout_fails(tmp_path, monkeypatch):
    library = broken_library(tmp_path)
    monkeypatch.setenv("PATH", fake_klayout(tmp_path / "bin", "echo drew nothing; exit 0"))
    print("building with a klayout that exits 0 and writes nothing")
    with pytest.raises(DeviceError, match="klayout wrote no GDS for nfet_w2_l0p13_nf2_") as caught:
        library.build()
    print(caught.value)
    assert "drew nothing" in str(caught.value)
    assert_no_cache(library)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    library = broken_library(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    print("building without klayout on PATH")
    with pytest.raises(DeviceError, match="klayout is not on PATH"):
        library.build()
    assert_no_cache(library)
