"""Device library and terminal finder tests"""

import time
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from echolattice.devices import DeviceError, DeviceLibrary
from echolattice.kit import Kit

from devicecount import counting_library

FINGER_W = 1.0
LENGTH = 0.15
FINGERS = (1, 2, 4)
MODELS = {"pmos": "sky130_fd_pr__pfet_01v8", "nmos": "sky130_fd_pr__nfet_01v8"}

# GDS pairs read straight from the device files
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
METALS = {"li1": (67, 20), "met1": (68, 20)}


def tree(folder):
    """Every file and folder below `folder` with its size and modification time."""
    return {str(path.relative_to(folder)): (path.stat().st_size, path.stat().st_mtime_ns)
            for path in sorted(Path(folder).rglob("*"))}


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One library and one Magic run for every device of this file."""
    kit = Kit("sky130A")
    folder = tmp_path_factory.mktemp("devices")
    library, runs = counting_library(kit, folder)

    # Request every device, then build once
    cells = {}
    for kind in MODELS:
        for nf in FINGERS:
            cells[(kind, nf, 0)] = library.mos(kind, FINGER_W * nf, LENGTH, nf)
    cells[("nmos", 1, 1)] = library.mos("nmos", FINGER_W, LENGTH, 1, guard=1)
    start = time.monotonic()
    library.build()
    print(f"\nbuilt {len(cells)} devices in {len(runs)} Magic run(s), {time.monotonic() - start:.1f} s")
    return SimpleNamespace(kit=kit, folder=folder, library=library, cells=cells, runs=runs)


class Drawn:
    """Shapes of one device GDS, read without the terminal finder."""

    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(cell_name)
        assert self.cell is not None, f"{path} holds no cell {cell_name}"
        self.dbu = self.layout.dbu

    def boxes(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            found.append(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
        return found

    def region(self, pair):
        return db.Region([db.Polygon(box) for box in self.boxes(pair)]).merged()

    def to_box(self, dbox):
        return dbox.to_itype(self.dbu)


def inside(box, region):
    return (db.Region(box) - region).is_empty()


def touches(box, region):
    return not (db.Region(box) & region).is_empty()


def contact_columns(drawn):
    """Contacts on diffusion and off poly, grouped by centre x, left to right."""
    diff = drawn.region(DIFF)
    poly = drawn.region(POLY)
    columns = {}
    for box in drawn.boxes(LICON):
        if inside(box, diff) and not touches(box, poly):
            columns.setdefault(box.center().x, []).append(box)
    return [columns[x] for x in sorted(columns)]


def gate_contacts(drawn):
    diff = drawn.region(DIFF)
    poly = drawn.region(POLY)
    return [box for box in drawn.boxes(LICON) if inside(box, poly) and not touches(box, diff)]


def tap_contacts(drawn):
    tap = drawn.region(TAP)
    return [box for box in drawn.boxes(LICON) if inside(box, tap)]


def covers(dbox, contacts, drawn):
    box = drawn.to_box(dbox)
    return all(box.contains(contact.p1) and box.contains(contact.p2) for contact in contacts)


def on_drawn_metal(drawn, layer_name, dbox):
    return layer_name in METALS and inside(drawn.to_box(dbox), drawn.region(METALS[layer_name]))


def device_cases():
    return [(kind, nf) for kind in MODELS for nf in FINGERS]


# Build

def test_one_build_made_every_file(built):
    names = sorted(built.cells.values())
    root = built.library.root
    print(f"{len(built.runs)} Magic run(s) for {len(names)} cells under {root}")
    assert built.runs == [names]
    assert root == Path(built.folder).resolve() / "sky130A"
    assert sorted(path.name for path in root.iterdir()) == [f"{name}.gds" for name in names]
    for name in names:
        device = built.library.get(name)
        print(f"  {name}: bbox {device.bbox}")
        assert device.gds == root / f"{name}.gds"
        assert device.width > 0 and device.height > 0


def test_cached_devices_need_no_magic(built):
    library = DeviceLibrary(built.kit, root=built.folder)

    def refuse(missing):
        raise AssertionError(f"Magic ran again for {sorted(missing)}")

    library._run_magic = refuse
    for (kind, nf, guard), name in built.cells.items():
        assert library.mos(kind, FINGER_W * nf, LENGTH, nf, guard=guard) == name
    devices = library.build()
    print(f"second library loaded {len(devices)} cached devices without Magic")
    for name in built.cells.values():
        assert devices[name].bbox == built.library.get(name).bbox


# Terminals

@pytest.mark.parametrize("kind, nf", device_cases())
def test_source_drain_alternate_over_columns(built, kind, nf):
    name = built.cells[(kind, nf, 0)]
    device = built.library.get(name)
    drawn = Drawn(device.gds, name)
    columns = contact_columns(drawn)
    xs = [round(column[0].center().x * drawn.dbu, 3) for column in columns]
    print(f"{MODELS[kind]} nf {nf}: {len(columns)} contact columns at x = {xs}")

    # Check the column count and the finder's finger count
    assert len(columns) == nf + 1
    assert device.terminals["fingers"] == nf
    assert len(device.terminals["channel"]) == nf

    # Check each column belongs to the alternating terminal
    used = {"source": set(), "drain": set()}
    for index, column in enumerate(columns):
        name_here = "source" if index % 2 == 0 else "drain"
        other = "drain" if index % 2 == 0 else "source"
        owners = [i for i, (_, box) in enumerate(device.terminals[name_here]) if covers(box, column, drawn)]
        print(f"  column {index} at x = {xs[index]}: {len(column)} contacts, {name_here} box {owners}")
        assert owners, f"no {name_here} box covers column {index}"
        used[name_here].update(owners)
        for _, box in device.terminals[other]:
            assert not any(touches(contact, db.Region(drawn.to_box(box))) for contact in column), \
                f"a {other} box touches column {index}"

    # Check every box serves a column and lies on drawn metal
    for terminal in ("source", "drain"):
        assert used[terminal] == set(range(len(device.terminals[terminal]))), f"{terminal} has a box over no column"
        for layer_name, box in device.terminals[terminal]:
            assert on_drawn_metal(drawn, layer_name, box), f"{terminal} box {box} is not on drawn {layer_name}"


@pytest.mark.parametrize("kind, nf", device_cases())
def test_gate_covers_poly_contacts(built, kind, nf):
    name = built.cells[(kind, nf, 0)]
    device = built.library.get(name)
    drawn = Drawn(device.gds, name)
    contacts = gate_contacts(drawn)
    gates = device.terminals["gate"]
    print(f"{MODELS[kind]} nf {nf}: {len(contacts)} poly contacts, {len(gates)} gate boxes")
    assert contacts, "the generator drew no poly contact"
    for contact in contacts:
        assert any(covers(box, [contact], drawn) for _, box in gates), f"poly contact {contact} has no gate box"
    for layer_name, box in gates:
        assert any(covers(box, [contact], drawn) for contact in contacts), f"gate box {box} covers no poly contact"
        assert on_drawn_metal(drawn, layer_name, box), f"gate box {box} is not on drawn {layer_name}"
    diff_contacts = [contact for column in contact_columns(drawn) for contact in column]
    for _, box in gates:
        assert not any(touches(contact, db.Region(drawn.to_box(box))) for contact in diff_contacts)


@pytest.mark.parametrize("kind, nf", device_cases())
def test_no_bulk_without_guard(built, kind, nf):
    name = built.cells[(kind, nf, 0)]
    device = built.library.get(name)
    drawn = Drawn(device.gds, name)
    print(f"{MODELS[kind]} nf {nf} guard 0: bulk {device.terminals['bulk']}, {len(drawn.boxes(TAP))} tap shapes")
    assert drawn.boxes(TAP) == []
    assert device.terminals["bulk"] == []


def test_bulk_over_tap_with_guard(built):
    name = built.cells[("nmos", 1, 1)]
    device = built.library.get(name)
    drawn = Drawn(device.gds, name)
    contacts = tap_contacts(drawn)
    tap = drawn.region(TAP)
    bulk = device.terminals["bulk"]
    print(f"{MODELS['nmos']} guard 1: {len(contacts)} tap contacts, bulk {bulk}")
    assert contacts, "the generator drew no tap contact"
    assert bulk, "no bulk terminal found"
    for contact in contacts:
        assert any(covers(box, [contact], drawn) for _, box in bulk), f"tap contact {contact} has no bulk box"
    for _, box in bulk:
        assert touches(drawn.to_box(box), tap)

    # Check the guard leaves the channel terminals as they were
    assert len(contact_columns(drawn)) == 2
    assert device.terminals["fingers"] == 1
    assert device.terminals["source"] and device.terminals["drain"] and device.terminals["gate"]


def test_bulk_box_is_drawn_metal(built):
    name = built.cells[("nmos", 1, 1)]
    device = built.library.get(name)
    drawn = Drawn(device.gds, name)
    for layer_name, box in device.terminals["bulk"]:
        print(f"{MODELS['nmos']} guard 1: bulk {layer_name} box {box}")
        assert on_drawn_metal(drawn, layer_name, box), f"bulk box {box} is not on drawn {layer_name}"
        for terminal in ("source", "drain", "gate"):
            for _, other in device.terminals[terminal]:
                assert not box.overlaps(other), f"bulk box {box} overlaps {terminal} box {other}"


# Bad parameters

BAD = [
    ("finger width 0.41 um, nf 1", "pmos", 0.41, LENGTH, 1, "0.42"),
    ("nmos finger width 0.41 um, nf 1", "nmos", 0.41, LENGTH, 1, "0.42"),
    ("finger width 0.41 um, nf 2", "pmos", 0.82, LENGTH, 2, "0.42"),
    ("length 0", "pmos", 1.0, 0, 1, "length"),
    ("negative length", "pmos", 1.0, -0.15, 1, "length"),
    ("length 0.14 um", "pmos", 1.0, 0.14, 1, "0.15"),
    ("nf 0", "pmos", 1.0, LENGTH, 0, "finger"),
    ("kind bjt", "bjt", 1.0, LENGTH, 1, "bjt"),
]


@pytest.mark.parametrize("label, kind, w, l, nf, hint", BAD, ids=[case[0] for case in BAD])
def test_bad_parameters_write_nothing(built, label, kind, w, l, nf, hint):
    library = built.library
    before = tree(built.folder)
    pending = dict(library.pending)
    with pytest.raises(DeviceError) as caught:
        library.mos(kind, w, l, nf)
    print(f"{label}: {caught.value}")
    assert hint in str(caught.value)
    assert library.pending == pending

    # Build again and check nothing new was drawn
    library.build()
    assert len(built.runs) == 1
    assert tree(built.folder) == before


def test_minimum_width_accepted(tmp_path):
    kit = Kit("sky130A")
    library = DeviceLibrary(kit, root=tmp_path)
    minimum = kit.limits["pmos"]["w_min"]
    name = library.mos("pmos", minimum, LENGTH, 1)
    print(f"finger width {minimum} um accepted as {name}")
    assert minimum == pytest.approx(0.42)
    assert name in library.pending
    assert tree(tmp_path) == {}


def test_stack_not_supported(tmp_path):
    library = DeviceLibrary(Kit("sky130A"), root=tmp_path)
    with pytest.raises(DeviceError, match="series stacks are not supported with the kit's magic generator") as caught:
        library.mos("nmos", 1.0, 8.0, 1, stack=2)
    print(f"stack 2 on sky130A: {caught.value}")
    assert library.pending == {}
    assert library.mos("nmos", 1.0, 8.0, 1, stack=1) == library.mos("nmos", 1.0, 8.0, 1)
