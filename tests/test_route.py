"""Shielded routes and wires"""

import klayout.db as db
import pytest

from echolattice.kit import Kit
from echolattice.prim.draw import Canvas, new_layout
from echolattice.prim.route import WIRE_PITCH, WIRE_WIDTH, RouteError, shielded_route, wire

X1, X2 = 0.0, 40.0
SIGNALS = [("VOUT", 3.0, 40.0), ("V1", 5.0, 22.0)]


@pytest.fixture(params=["sky130A", "ihp-sg13g2"])
def drawn(request):
    kit = Kit(request.param)
    layout = new_layout()
    cell = layout.create_cell("route")
    canvas = Canvas(kit, layout, cell)
    print(f"\ndrawing {[net for net, _, _ in SIGNALS]} shielded by VSS from x {X1} to {X2} on {kit.name}")
    route = shielded_route(kit, canvas, SIGNALS, "VSS", X1, X2, 10.0)
    return kit, layout, cell, canvas, route


def shapes(layout, cell, canvas, key):
    return [shape.dbox for shape in cell.shapes(canvas.layer(key)).each()]


def wires(layout, cell, canvas):
    """The metal2 wires, lowest first, told from the via pads by their width."""
    found = [box for box in shapes(layout, cell, canvas, "met2") if box.height() == pytest.approx(WIRE_WIDTH)]
    return sorted(found, key=lambda box: box.center().y)


def empty_canvas():
    kit = Kit("sky130A")
    layout = new_layout()
    cell = layout.create_cell("route")
    return kit, layout, cell, Canvas(kit, layout, cell)


def test_signals_between_shields(drawn):
    kit, layout, cell, canvas, route = drawn
    found = wires(layout, cell, canvas)
    print(f"{len(found)} metal2 wires: {[str(box) for box in found]}")
    assert len(found) == 2 * len(SIGNALS) + 1

    # Find each signal among the wires and look at its neighbours
    for net, start, stop in SIGNALS:
        index = next(i for i, box in enumerate(found) if (box.left, box.right) == pytest.approx((start, stop)))
        below, here, above = found[index - 1], found[index], found[index + 1]
        print(f"{net} at y {here.center().y:.3f} between wires at {below.center().y:.3f} and {above.center().y:.3f}")
        assert 0 < index < len(found) - 1
        assert here.center().y == pytest.approx(route.y(net))
        assert here.center().y - below.center().y == pytest.approx(WIRE_PITCH)
        assert above.center().y - here.center().y == pytest.approx(WIRE_PITCH)
        for shield in (below, above):
            assert (shield.left, shield.right) == pytest.approx((X1, X2))


def test_floor_covers_wires(drawn):
    kit, layout, cell, canvas, route = drawn
    floor = db.Region(cell.begin_shapes_rec(canvas.layer("met1")))
    metal2 = db.Region()
    for box in wires(layout, cell, canvas):
        metal2.insert(box.to_itype(layout.dbu))
    print(f"metal1 floor {floor.bbox().to_dtype(layout.dbu)} under {metal2.count()} wires")
    assert (metal2 - floor).is_empty()


def test_shields_tied_at_both_ends(drawn):
    kit, layout, cell, canvas, route = drawn
    vias = shapes(layout, cell, canvas, "via1")
    shields = [box for box in wires(layout, cell, canvas) if (box.left, box.right) == pytest.approx((X1, X2))]
    enclosure = kit.rule("met2_enclose_via1")
    assert len(shields) == len(SIGNALS) + 1
    for shield in shields:
        on_it = sorted((via for via in vias if shield.contains(via.center())), key=lambda via: via.left)
        print(f"shield at y {shield.center().y:.3f}: {len(on_it)} vias, from x {on_it[0].left:.3f} to {on_it[-1].right:.3f}")
        assert len(on_it) >= 2
        assert on_it[0].left - X1 == pytest.approx(enclosure, abs=kit.grid)
        assert X2 - on_it[-1].right == pytest.approx(enclosure, abs=kit.grid)


@pytest.mark.parametrize("signals, x1, x2, problem", [
    ([], X1, X2, "at least one signal"),
    (SIGNALS, X2, X2, "no length"),
    (SIGNALS, X2, X1, "no length"),
    ([("V1", -1.0, 20.0)], X1, X2, "does not lie within"),
    ([("V1", 5.0, 41.0)], X1, X2, "does not lie within"),
    ([("VSS", 5.0, 20.0)], X1, X2, "is the shield net"),
])
def test_route_refuses(signals, x1, x2, problem):
    kit, layout, cell, canvas = empty_canvas()
    print(f"shielded route of {signals} from {x1} to {x2} must fail with '{problem}'")
    with pytest.raises(RouteError, match=problem):
        shielded_route(kit, canvas, signals, "VSS", x1, x2, 0.0)
    assert cell.is_empty()


def test_wire_refuses_diagonal():
    kit, layout, cell, canvas = empty_canvas()
    print("a wire from (0, 0) to (1, 1) must fail")
    with pytest.raises(RouteError, match="neither horizontal nor vertical"):
        wire(canvas, "met2", 0.0, 0.0, 1.0, 1.0, 0.3)
    assert cell.is_empty()
