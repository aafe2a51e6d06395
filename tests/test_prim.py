"""Placement pattern and primitive tests"""

import time
from types import SimpleNamespace

import klayout.db as db
import pytest

from echolattice.kit import Kit

from devicecount import counting_library
from echolattice.prim.draw import Canvas, new_layout
from echolattice.prim.guard import draw_ring
from echolattice.prim.pair import mirror_placement, pair_placement
from echolattice.prim.patterns import PatternError, interleave, pair_order

UNIT_W = 2.0
UNIT_L = 1.0
COMMON_CENTROID = ("ABBA", "ABBA/BAAB")
OFF_RAIL = {"pmos": "VDD", "nmos": "VSS"}


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One library and one Magic run for the unit devices of this file."""
    kit = Kit("sky130A")
    library, runs = counting_library(kit, tmp_path_factory.mktemp("prim-devices"))

    # Request both unit devices, then build once
    for kind in OFF_RAIL:
        library.mos(kind, UNIT_W, UNIT_L, 1)
    start = time.monotonic()
    library.build()
    print(f"\nbuilt {len(library.pending)} unit devices in {len(runs)} Magic run(s), {time.monotonic() - start:.1f} s")
    return SimpleNamespace(kit=kit, library=library, runs=runs)


def tags_of(row):
    return "".join("D" if unit.dummy else unit.tag for unit in row.units)


# Pair order

ORDERS = [
    ("ABBA", 4, ["ABBAABBA"]),
    ("ABBA", 8, ["ABBAABBAABBAABBA"]),
    ("ABAB", 4, ["ABABABAB"]),
    ("ABAB", 8, ["ABABABABABABABAB"]),
    ("ABBA/BAAB", 4, ["ABBA", "BAAB"]),
    ("ABBA/BAAB", 8, ["ABBAABBA", "BAABBAAB"]),
]


@pytest.mark.parametrize("pattern, fingers, expected", ORDERS)
def test_pair_order(pattern, fingers, expected):
    order = pair_order(pattern, fingers)
    print(f"{pattern} with {fingers} per side: {order}")
    assert order == expected
    assert sum(row.count("A") for row in order) == fingers
    assert sum(row.count("B") for row in order) == fingers


# Centroids

@pytest.mark.parametrize("well", ["shared", "split"])
@pytest.mark.parametrize("fingers", [4, 8])
@pytest.mark.parametrize("pattern", ["ABBA", "ABAB", "ABBA/BAAB"])
def test_pair_centroids(built, pattern, fingers, well):
    placement = pair_placement(built.kit, UNIT_W, UNIT_L, fingers, pattern=pattern, well=well, library=built.library)
    a = placement.centroid("A")
    b = placement.centroid("B")
    print(f"{pattern} x{fingers} {well}: rows {[tags_of(row) for row in placement.rows]}, "
          f"A at ({a[0]:.3f}, {a[1]:.3f}), B at ({b[0]:.3f}, {b[1]:.3f})")
    assert len(placement.rows) == len(pair_order(pattern, fingers))
    if len(placement.rows) > 1:
        assert len({row.y for row in placement.rows}) == len(placement.rows), "rows share one height"
    if pattern in COMMON_CENTROID:
        assert a[0] == pytest.approx(b[0], abs=1e-9)
        assert a[1] == pytest.approx(b[1], abs=1e-9)
    else:
        assert a[0] != pytest.approx(b[0], abs=1e-3)
        assert a[1] == pytest.approx(b[1], abs=1e-9)
    assert len(built.runs) == 1


# Dummies

DUMMY_CASES = [
    ("pmos", "ABBA", 4, 1, "shared"),
    ("nmos", "ABBA", 4, 1, "shared"),
    ("pmos", "ABAB", 2, 2, "shared"),
    ("nmos", "ABBA/BAAB", 4, 2, "shared"),
    ("pmos", "ABBA", 4, 1, "split"),
    ("pmos", "ABBA/BAAB", 4, 1, "split"),
]


@pytest.mark.parametrize("kind, pattern, fingers, dummies, well", DUMMY_CASES)
def test_dummies_on_off_rail(built, kind, pattern, fingers, dummies, well):
    placement = pair_placement(built.kit, UNIT_W, UNIT_L, fingers, pattern=pattern, dummies=dummies, well=well,
                          library=built.library, kind=kind)
    rail = OFF_RAIL[kind]
    for line, row in zip(placement.order, placement.rows):
        print(f"{kind} {pattern} {well}, {dummies} dummies: row {tags_of(row)} at y = {row.y:.3f}")
        assert tags_of(row) == "D" * dummies + line + "D" * dummies
        assert row.xs == sorted(row.xs)

        # Check every dummy terminal sits on the off rail
        for unit in row.units[:dummies] + row.units[-dummies:]:
            assert (unit.source, unit.drain, unit.gate) == (rail, rail, rail)
            assert unit.island == (rail if well == "split" else "")

        # Check the active units keep their own wells
        for unit in row.units[dummies:-dummies]:
            assert not unit.dummy
            assert unit.island == ({"A": "WA", "B": "WB"}[unit.tag] if well == "split" else "")


def test_dummies_follow_named_rails(built):
    rails = {"VDD": "AVDD", "VSS": "AVSS"}
    for kind, rail in (("pmos", "AVDD"), ("nmos", "AVSS")):
        placement = pair_placement(built.kit, UNIT_W, UNIT_L, 2, pattern="ABBA", library=built.library, kind=kind,
                              rails=rails)
        row = placement.rows[0]
        print(f"{kind} with rails {rails}: dummy gates on {row.units[0].gate} and {row.units[-1].gate}")
        for unit in (row.units[0], row.units[-1]):
            assert unit.dummy
            assert (unit.source, unit.drain, unit.gate) == (rail, rail, rail)


# Pair errors

PAIR_ERRORS = [
    ("pattern ABXA", dict(pattern="ABXA", fingers=4), "ABXA"),
    ("ABBA with 3 per side", dict(pattern="ABBA", fingers=3), "3"),
    ("ABBA/BAAB with 6 per side", dict(pattern="ABBA/BAAB", fingers=6), "6"),
    ("ABAB with 0 per side", dict(pattern="ABAB", fingers=0), "0"),
    ("width 0", dict(w=0), "w=0"),
    ("negative width", dict(w=-1.0), "w=-1"),
    ("length 0", dict(l=0), "l=0"),
    ("negative length", dict(l=-0.5), "l=-0.5"),
    ("well bogus", dict(well="bogus"), "bogus"),
]


@pytest.mark.parametrize("label, change, hint", PAIR_ERRORS, ids=[case[0] for case in PAIR_ERRORS])
def test_pair_errors(built, label, change, hint):
    arguments = dict(w=UNIT_W, l=UNIT_L, fingers=4, pattern="ABBA", well="shared")
    arguments.update(change)
    with pytest.raises(PatternError) as caught:
        pair_placement(built.kit, library=built.library, **arguments)
    print(f"{label}: {caught.value}")
    assert hint in str(caught.value)
    assert len(built.runs) == 1


# Interleave

INTERLEAVE_COUNTS = [
    {"A": 1, "B": 4},
    {"A": 2, "B": 6},
    {"A": 4, "B": 4},
    {"A": 1, "B": 8},
    {"A": 5, "B": 2},
    {"A": 3, "B": 4, "C": 2},
]


@pytest.mark.parametrize("counts", INTERLEAVE_COUNTS, ids=lambda counts: "-".join(f"{t}{n}" for t, n in counts.items()))
def test_interleave_is_centred(counts):
    sequence = interleave(counts)
    centre = (len(sequence) - 1) / 2
    print(f"{counts}: {''.join(sequence)}")
    assert sequence == sequence[::-1]
    for tag, number in counts.items():
        places = [i for i, found in enumerate(sequence) if found == tag]
        assert len(places) == number
        assert sum(places) / number == pytest.approx(centre)


@pytest.mark.parametrize("counts", [{"A": 1, "B": 3}, {"A": 3, "B": 5, "C": 2}],
                         ids=lambda counts: "-".join(f"{t}{n}" for t, n in counts.items()))
def test_interleave_refuses_two_odd_counts(counts):
    with pytest.raises(PatternError) as caught:
        interleave(counts)
    print(f"{counts}: {caught.value}")
    assert "odd" in str(caught.value)

    # Check the relaxed mode still places every unit
    relaxed = interleave(counts, strict=False)
    print(f"{counts} relaxed: {''.join(relaxed)}")
    for tag, number in counts.items():
        assert relaxed.count(tag) == number


# Mirror

def test_mirror_reference_at_output_centroid(built):
    placement = mirror_placement(built.kit, ratio=(1, 4), l=UNIT_L, w=UNIT_W, library=built.library)
    reference = placement.centroid("A")
    outputs = placement.centroid("B")
    row = placement.rows[0]
    print(f"mirror 1:4: row {tags_of(row)}, reference at ({reference[0]:.3f}, {reference[1]:.3f}), "
          f"outputs at ({outputs[0]:.3f}, {outputs[1]:.3f})")
    assert tags_of(row) == "DBBABBD"
    assert reference[0] == pytest.approx(outputs[0], abs=1e-9)
    assert reference[1] == pytest.approx(outputs[1], abs=1e-9)

    # Check the diode connection and the dummies
    for unit in row.units:
        if unit.tag == "A":
            assert unit.drain == unit.gate
        elif unit.tag == "B":
            assert unit.gate == "REF" and unit.drain == "OUT"
        else:
            assert (unit.source, unit.drain, unit.gate) == ("VSS", "VSS", "VSS")
    assert len(built.runs) == 1


# Guard ring

def ring_canvas(kit):
    layout = new_layout()
    cell = layout.create_cell("RING")
    return Canvas(kit, layout, cell), cell


def shape_count(cell):
    return sum(cell.shapes(index).size() for index in cell.layout().layer_indexes())


def test_guard_ring_draws_closed_ring():
    kit = Kit("sky130A")
    canvas, cell = ring_canvas(kit)
    ring = draw_ring(kit, canvas, (0.0, 0.0, 10.0, 6.0), kind="psub")
    tap = db.Region(cell.begin_shapes_rec(canvas.layer("tap"))).merged()
    print(f"psub ring around (0, 0, 10, 6): outer {ring.outer}, {shape_count(cell)} shapes, {tap.count()} tap polygon")
    assert tap.count() == 1
    assert next(iter(tap.each())).holes() == 1
    assert (db.Region(db.Box(0, 0, 10000, 6000)) & tap).is_empty()


def test_guard_ring_refuses_unknown_kind():
    kit = Kit("sky130A")
    canvas, cell = ring_canvas(kit)
    with pytest.raises(ValueError) as caught:
        draw_ring(kit, canvas, (0.0, 0.0, 10.0, 6.0), kind="bogus")
    print(f"kind bogus: {caught.value}")
    assert "bogus" in str(caught.value)
    assert shape_count(cell) == 0


@pytest.mark.parametrize("around", [(0.0, 0.0, 0.0, 6.0), (0.0, 0.0, 10.0, 0.0), (10.0, 0.0, 0.0, 6.0),
                                    (0.0, 6.0, 10.0, 0.0)])
def test_guard_ring_refuses_empty_area(around):
    kit = Kit("sky130A")
    canvas, cell = ring_canvas(kit)
    with pytest.raises(ValueError) as caught:
        draw_ring(kit, canvas, around)
    print(f"area {around}: {caught.value}")
    assert "empty" in str(caught.value)
    assert shape_count(cell) == 0
