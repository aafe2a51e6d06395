"""MIM capacitor units and their plates"""

import klayout.db as db
import pytest

from echolattice.devices import DeviceError, DeviceLibrary
from echolattice.devices.terminals import TerminalError, find_plates
from echolattice.kit import Kit
from echolattice.prim.draw import Canvas, new_layout

UNIT_SIDE = 5.0


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def unit(kit, tmp_path_factory):
    """One MIM unit drawn by Magic, read back into a layout of its own."""
    library = DeviceLibrary(kit, root=tmp_path_factory.mktemp("devices"))
    print(f"\ndrawing one {UNIT_SIDE} um MIM unit with Magic", flush=True)
    device = library.get(library.mim(UNIT_SIDE, UNIT_SIDE))
    layout = db.Layout()
    layout.read(str(device.gds))
    return layout, layout.cell(device.cell_name)


def bad_side(kit, case):
    limits = kit.limits["cap"]
    return {"below": (limits["side_min"] - kit.grid, "outside"), "above": (limits["side_max"] + kit.grid, "outside"),
            "zero": (0, "positive number"), "negative": (-UNIT_SIDE, "positive number"),
            "text": ("5", "positive number")}[case]


@pytest.mark.parametrize("position", ["w", "l"])
@pytest.mark.parametrize("case", ["below", "above", "zero", "negative", "text"])
def test_mim_refuses_side(kit, tmp_path, position, case):
    library = DeviceLibrary(kit, root=tmp_path / "devices")
    bad, problem = bad_side(kit, case)
    sides = {"w": UNIT_SIDE, "l": UNIT_SIDE, position: bad}
    print(f"mim with {position} = {bad!r} must fail and request nothing")
    with pytest.raises(DeviceError, match=problem):
        library.mim(**sides)
    assert library.pending == {}
    assert not library.root.exists()


def test_mim_accepts_limits(kit, tmp_path):
    library = DeviceLibrary(kit, root=tmp_path / "devices")
    limits = kit.limits["cap"]
    print(f"mim of {limits['side_min']} by {limits['side_max']} um must be requested")
    cell = library.mim(limits["side_min"], limits["side_max"])
    assert list(library.pending) == [cell]


def test_plates_of_unit(kit, unit):
    layout, cell = unit
    plates = find_plates(kit, layout, cell)
    dielectric, top, bottom, straps = plates["dielectric"], plates["top"], plates["bottom"], plates["bottom_strap"]
    print(f"dielectric {dielectric}, top {top}, bottom {bottom}, straps {[str(s) for s in straps]}")
    assert top.overlaps(dielectric)
    assert dielectric.inside(bottom)
    assert len(straps) == 1
    strap = straps[0]
    assert strap.left >= dielectric.right or strap.right <= dielectric.left

    # Read the plates back from the layers they must be on
    shapes = cell.begin_shapes_rec(layout.find_layer(*kit.layer("met4")))
    metal4 = [item.shape().dbox.transformed(item.dtrans()) for item in shapes.each()]
    assert strap in metal4 and top in metal4


def plate_cell(kit, capm_boxes):
    layout = new_layout()
    cell = layout.create_cell("plates")
    canvas = Canvas(kit, layout, cell)
    canvas.rect("met3", 0, 0, 20, 10)
    canvas.rect("met4", 1, 1, 8, 9)
    for box in capm_boxes:
        canvas.rect("capm", *box)
    return layout, cell


@pytest.mark.parametrize("capm_boxes, count", [([], 0), ([(0.5, 0.5, 9, 9.5), (11, 0.5, 19, 9.5)], 2)])
def test_plates_refuse_capm_count(kit, capm_boxes, count):
    layout, cell = plate_cell(kit, capm_boxes)
    print(f"find_plates on a cell with {count} capm rectangles must fail")
    with pytest.raises(TerminalError, match=f"has {count} capm shapes"):
        find_plates(kit, layout, cell)
