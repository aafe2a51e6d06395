"""Common-centroid capacitor array"""

import math
from types import SimpleNamespace

import klayout.db as db
import pytest

from echolattice.blocks.sos_lowpass import section_table
from echolattice.devices import DeviceLibrary
from echolattice.kit import Kit
from echolattice.prim.capacitors import ArrayError, column_plan, mim_array
from echolattice.prim.draw import Canvas, new_layout

PLANS = [(20, 11, 2), (20, 11, 3), (20, 4, 2), (20, 40, 3), (20, 13, 4), (7, 9, 4), (1, 1, 1)]


def text_of(columns):
    return "".join("1" if c.high == 0 else "2" if c.low == 0 else f"[{c.low}+{c.high}]" for c in columns)


def offsets(columns, low, high):
    """Each capacitor's centroid in x from the array's centre, in column pitches."""
    centre = (len(columns) - 1) / 2
    low_x = sum(i * c.low for i, c in enumerate(columns)) / low
    high_x = sum(i * c.high for i, c in enumerate(columns)) / high
    return low_x - centre, high_x - centre


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    """One MIM unit of the kit's section side, drawn by Magic."""
    kit = Kit("sky130A")
    library = DeviceLibrary(kit, root=tmp_path_factory.mktemp("devices"))
    side = section_table(kit).unit_side_um
    print(f"\ndrawing one {side} um MIM unit with Magic", flush=True)
    return kit, library.get(library.mim(side, side))


def draw_array(unit, low, high, rows):
    kit, device = unit
    layout = new_layout()
    cell = layout.create_cell("array")
    array = mim_array(kit, Canvas(kit, layout, cell), layout, device, ("V1", low), ("VOUT", high), rows, (0, 0))
    print(f"drew V1 {low} and VOUT {high} in {rows} rows: {text_of(array.columns)}")
    return SimpleNamespace(kit=kit, device=device, layout=layout, cell=cell, array=array)


def boxes(drawn, key, recursive=False):
    layout, cell = drawn.layout, drawn.cell
    index = layout.find_layer(*drawn.kit.layer(key))
    if index is None:
        return []
    if recursive:
        return [item.shape().dbox.transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()]
    return [shape.dbox for shape in cell.shapes(index).each()]


# Column plan

@pytest.mark.parametrize("low, high, rows", PLANS)
def test_plan_places_every_unit(low, high, rows):
    columns = column_plan(low, high, rows)
    print(f"({low}, {high}, {rows}): {text_of(columns)}")
    assert sum(c.low for c in columns) == low
    assert sum(c.high for c in columns) == high
    assert all(0 < c.low + c.high <= rows for c in columns)


@pytest.mark.parametrize("low, high", [(20, 4), (20, 5)])
def test_plan_centroids_exact(low, high):
    columns = column_plan(low, high, 2)
    print(f"({low}, {high}, 2): {text_of(columns)}, both centroids must sit on the centre")

    # Compare sums in whole numbers so that the check is exact
    span = len(columns) - 1
    assert 2 * sum(i * c.low for i, c in enumerate(columns)) == span * low
    assert 2 * sum(i * c.high for i, c in enumerate(columns)) == span * high


def test_plan_centroids_section():
    columns = column_plan(20, 11, 2)
    low_offset, high_offset = offsets(columns, 20, 11)
    print(f"(20, 11, 2): {text_of(columns)}, offsets {low_offset:.4f} and {high_offset:.4f} column pitch")
    assert abs(low_offset) <= 0.1 and abs(high_offset) <= 0.1


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_plan_both_orders(rows):
    forward = column_plan(20, 11, rows)
    backward = column_plan(11, 20, rows)
    print(f"rows {rows}: (20, 11) {text_of(forward)}, (11, 20) {text_of(backward)}")

    # Accept the same plan with roles swapped, or else the same worst centroid error
    swapped = [(c.high, c.low) for c in forward]
    plan = [(c.low, c.high) for c in backward]
    if plan in (swapped, swapped[::-1]):
        print("the plans are mirror-equivalent")
        return
    forward_worst = max(map(abs, offsets(forward, 20, 11)))
    backward_worst = max(map(abs, offsets(backward, 11, 20)))
    print(f"not mirror-equivalent, worst offsets {forward_worst:.4f} and {backward_worst:.4f} column pitch")
    assert forward_worst == pytest.approx(backward_worst, abs=1e-9)


@pytest.mark.parametrize("bad", [0, -1, 2.0, True])
@pytest.mark.parametrize("position", ["low", "high", "rows"])
def test_plan_refuses_bad_input(position, bad):
    arguments = {"low": 20, "high": 11, "rows": 2}
    arguments[position] = bad
    print(f"column_plan with {position} = {bad!r} must fail")
    with pytest.raises(ArrayError, match=position):
        column_plan(**arguments)


# Drawn array

def test_array_instances(unit):
    drawn = draw_array(unit, 5, 3, 2)
    count = sum(1 for _ in drawn.cell.each_inst())
    print(f"{count} unit instances")
    assert count == 8


def test_array_sheet_covers_dielectric(unit):
    drawn = draw_array(unit, 5, 3, 2)
    sheets = boxes(drawn, "met3")
    dielectric = boxes(drawn, "capm", recursive=True)
    print(f"{len(sheets)} metal3 sheet(s) over {len(dielectric)} capm shapes")
    assert len(sheets) == 1 and len(dielectric) == 8
    uncovered = db.Region()
    for box in dielectric:
        uncovered.insert(box.to_itype(drawn.layout.dbu))
    uncovered -= db.Region(sheets[0].to_itype(drawn.layout.dbu))
    assert uncovered.is_empty()


def test_array_buses_outside_sheet(unit):
    drawn = draw_array(unit, 5, 3, 2)
    array = drawn.array
    sheet = boxes(drawn, "met3")[0]
    metal4 = [(b.left, b.bottom, b.right, b.top) for b in boxes(drawn, "met4")]
    print(f"sheet {sheet}, low bus {array.low_bus}, high bus {array.high_bus}")
    assert any(box == pytest.approx(array.low_bus) for box in metal4)
    assert any(box == pytest.approx(array.high_bus) for box in metal4)
    assert array.low_bus[3] < sheet.bottom
    assert array.high_bus[1] > sheet.top


def test_array_keeps_capm_space(unit):
    drawn = draw_array(unit, 5, 3, 2)
    space = drawn.kit.rule("capm_space")
    dielectric = boxes(drawn, "capm", recursive=True)

    # Measure the gap between each pair of neighbours in a row or a column
    gaps = []
    for a in dielectric:
        for b in dielectric:
            if a.bottom == b.bottom and b.left > a.left:
                gaps.append(b.left - a.right)
            if a.left == b.left and b.bottom > a.bottom:
                gaps.append(b.bottom - a.top)
    print(f"pitch {drawn.array.pitch}, least capm gap {min(gaps):.3f} um, rule {space} um")
    assert min(gaps) >= space - 1e-9


def test_array_centroid_offset(unit):
    drawn = draw_array(unit, 5, 3, 2)
    array = drawn.array
    centre = drawn.device.terminals["dielectric"].center()

    # Sort the instances into columns and rows, then name them from the plan
    places = sorted((inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y) for inst in drawn.cell.each_inst())
    xs = sorted({round(x, 3) for x, _ in places})
    ys = sorted({round(y, 3) for _, y in places})
    points = {"V1": [], "VOUT": []}
    for x, y in places:
        column = array.columns[xs.index(round(x, 3))]
        row = ys.index(round(y, 3))
        net = "V1" if row < column.low else "VOUT"
        points[net].append((x + centre.x, y + centre.y))
    (low_x, low_y), (high_x, high_y) = [
        (sum(p[0] for p in points[net]) / len(points[net]), sum(p[1] for p in points[net]) / len(points[net]))
        for net in ("V1", "VOUT")]
    expected = math.hypot(low_x - high_x, low_y - high_y)
    print(f"centroid offset {array.centroid_offset():.4f} um, from the instances {expected:.4f} um")
    assert len(points["V1"]) == 5 and len(points["VOUT"]) == 3
    assert array.centroid_offset() == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("low, high, rows", [(5, 3, 2), (7, 9, 4)])
def test_array_shared_column_low_at_bottom(unit, low, high, rows):
    array = draw_array(unit, low, high, rows).array
    shared = [i for i, c in enumerate(array.columns) if c.low and c.high]
    print(f"shared columns {shared}")
    assert shared
    for i in shared:
        nets = [array.slots.get((i, j)) for j in range(rows)]
        print(f"column {i} from the bottom: {nets}")
        filled = [net for net in nets if net is not None]
        assert filled == ["V1"] * array.columns[i].low + ["VOUT"] * array.columns[i].high
        assert nets[0] == "V1" and nets[-1] == "VOUT"
