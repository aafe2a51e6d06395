"""Placed primitives as users call them"""

import contextlib
import dataclasses
import io
import runpy
import time
from pathlib import Path

import pytest

from devicecount import counting_library
from layout_labels import top_labels
from echolattice import prim
from echolattice.check import enclosure
from echolattice.kit import Kit
from echolattice.prim import PatternError, PrimitiveError
from echolattice.prim.pair import mirror_placement

CASES = Path(__file__).parent / "cases" / "prim"
GRID = 0.005


@pytest.fixture(scope="module")
def first_calls(tmp_path_factory):
    """The five first calls from their case file, with devices cached in a folder of this module."""
    prim.set_device_root(tmp_path_factory.mktemp("prim-placed-devices"))
    start = time.monotonic()
    names = runpy.run_path(str(CASES / "first_calls.py"))
    print(f"\nran {CASES / 'first_calls.py'} in {time.monotonic() - start:.1f} s")
    return names


@pytest.fixture(scope="module")
def demo(first_calls, tmp_path_factory):
    names = first_calls
    cell = prim.assemble(names["kit"], [names["pair"], names["mir"], names["ring"]], name="prim_demo")
    gds, spice = cell.write(tmp_path_factory.mktemp("prim-demo"))
    print(f"wrote {gds} and {spice}")
    return cell, gds, spice


# First calls

def test_first_calls_give_placed_primitives(first_calls):
    pair, mir, ring = first_calls["pair"], first_calls["mir"], first_calls["ring"]
    for part in (pair, mir, ring):
        left, bottom, right, top = part.bbox
        print(f"{part.name}: ports {part.ports}, box ({left:.3f}, {bottom:.3f}, {right:.3f}, {top:.3f})")
        assert right > left and top > bottom
        assert part.cell.name == part.name
        assert part.placed
    assert pair.ports == ["S", "DA", "DB", "GA", "GB", "VDD"]
    assert mir.ports == ["REF", "OUT", "VSS"]
    assert ring.ports == ["VSS"]

    # Check each netlist names its devices and ports
    print(pair.spice())
    assert ".subckt diff_pair S DA DB GA GB VDD" in pair.spice()
    assert "Xdiff_pair_A DA GA S VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=4" in pair.spice()
    print(mir.spice())
    assert "Xmirror_B OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=2" in mir.spice()


def test_first_calls_label_their_ports(first_calls, tmp_path):
    for part in (first_calls["pair"], first_calls["mir"], first_calls["ring"]):
        gds, _ = part.write(tmp_path / part.name)
        name, labels = top_labels(gds)
        print(f"{gds.name}: top cell {name}, labels {sorted(labels)}")
        assert name == part.name
        assert set(part.ports) <= labels


def test_pair_centroids_coincide(first_calls):
    pair = first_calls["pair"]
    a, b = pair.centroid("A"), pair.centroid("B")
    print(f"ABBA pair: A at ({a[0]:.4f}, {a[1]:.4f}), B at ({b[0]:.4f}, {b[1]:.4f})")
    assert a == pytest.approx(b, abs=1e-9)

    # Check the centroid sits inside the pair's box
    left, bottom, right, top = pair.bbox
    assert left < a[0] < right and bottom < a[1] < top


def test_ring_clears_both_primitives(first_calls):
    pair, mir, ring = first_calls["pair"], first_calls["mir"], first_calls["ring"]
    kind, outer, hole = ring.ring
    print(f"ring {kind}: hole {hole}, outer {outer}; pair {pair.bbox}, mirror {mir.bbox}")
    assert kind == "psub"
    for part in (pair, mir):
        left, bottom, right, top = part.bbox
        assert hole[0] < left and hole[1] < bottom and right < hole[2] and top < hole[3]
    assert pair.bbox[2] < mir.bbox[0], "the pair and the mirror overlap"


def test_demo_ring_encloses_diffusion(demo):
    cell, gds, _ = demo
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        code = enclosure.main([str(gds), "--all-guarded"])
    print(out.getvalue())
    assert code == 0
    assert "ring (psub) 15 devices" in out.getvalue()
    assert "0 devices outside all rings" in out.getvalue()


def test_demo_pins_and_netlist(demo):
    cell, gds, spice = demo
    name, labels = top_labels(gds)
    text = spice.read_text()
    print(f"{name}: labels {sorted(labels)}\n{text}")
    assert name == "prim_demo"
    assert cell.ports == ["S", "DA", "DB", "GA", "GB", "VDD", "REF", "OUT", "VSS"]
    assert set(cell.ports) <= labels
    assert ".subckt prim_demo S DA DB GA GB VDD REF OUT VSS" in text
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == 4

    # Check the pins sit on the top edge
    top = cell.box[3]
    for net in cell.ports:
        assert cell.pins[net][1] == pytest.approx(top, abs=GRID)


# Clear errors

def test_ring_refuses_empty_list(first_calls):
    with pytest.raises(PrimitiveError) as caught:
        prim.guard_ring(first_calls["kit"], around=[])
    print(f"around=[]: {caught.value}")
    assert "at least one primitive" in str(caught.value)


def test_ring_refuses_two_kits(first_calls):
    pair, mir = first_calls["pair"], first_calls["mir"]
    other = dataclasses.replace(mir, kit=Kit("ihp-sg13g2"), origin=None)
    for around in ([pair, other], [other, pair]):
        with pytest.raises(PrimitiveError) as caught:
            prim.guard_ring(first_calls["kit"], around=around)
        print(f"{[part.kit.name for part in around]}: {caught.value}")
        assert "another kit" in str(caught.value)
        assert "mirror on ihp-sg13g2" in str(caught.value)
    with pytest.raises(PrimitiveError) as caught:
        prim.guard_ring(Kit("ihp-sg13g2"), around=[pair])
    print(f"ring on ihp-sg13g2 around a sky130A pair: {caught.value}")
    assert "diff_pair on sky130A" in str(caught.value)


def test_ring_refuses_other_objects(first_calls):
    with pytest.raises(PrimitiveError) as caught:
        prim.guard_ring(first_calls["kit"], around=[first_calls["pair"], (0, 0, 10, 10)])
    print(f"a box in around: {caught.value}")
    assert "tuple" in str(caught.value)


def test_nwell_ring_refuses_nmos(first_calls):
    with pytest.raises(PrimitiveError) as caught:
        prim.guard_ring(first_calls["kit"], around=[first_calls["mir"]], kind="nwell")
    print(f"n-well ring around the NMOS mirror: {caught.value}")
    assert "mirror" in str(caught.value)


def test_psub_ring_refuses_other_substrate_net(first_calls):
    kit = first_calls["kit"]
    other = prim.mirror(kit, ratio=(1, 2), l=8, dummies=1, rails={"VDD": "VDD", "VSS": "AVSS"}, name="mirror_avss")
    with pytest.raises(PrimitiveError) as caught:
        prim.guard_ring(kit, around=[other], kind="psub", net="VSS")
    print(f"p-substrate ring on VSS around a mirror on AVSS: {caught.value}")
    assert "substrate bodies of mirror_avss" in str(caught.value)

    # Check the ring takes the mirror's net when none is given
    ring = prim.guard_ring(kit, around=[other], kind="psub", name="ring_avss")
    print(f"ring without a net: ports {ring.ports}")
    assert ring.ports == ["AVSS"]


@pytest.mark.parametrize("ratio", [(0, 1), (1, 0), (-1, 2), (1.5, 2), (1,), (1, 2, 3)])
def test_mirror_refuses_bad_ratio(first_calls, ratio):
    with pytest.raises(PatternError) as caught:
        prim.mirror(first_calls["kit"], ratio=ratio, l=8, dummies=1)
    print(f"ratio {ratio}: {caught.value}")
    assert "ratio must be two positive unit counts" in str(caught.value)


def test_pair_refuses_odd_abba(first_calls):
    with pytest.raises(PatternError) as caught:
        prim.diff_pair(first_calls["kit"], w=4, l=4, fingers=3, pattern="ABBA", dummies=1)
    print(f"ABBA with 3 per side: {caught.value}")
    assert "even number" in str(caught.value) and "3" in str(caught.value)


def test_pair_refuses_split_shared_bodies(first_calls):
    nets = {"A": ("S", "DA", "GA", "WA"), "B": ("S", "DB", "GB", "WB")}
    with pytest.raises(PrimitiveError) as caught:
        prim.diff_pair(first_calls["kit"], w=4, l=4, fingers=2, nets=nets)
    print(f"shared well with two bodies: {caught.value}")
    assert "one body net" in str(caught.value)


def test_assemble_refuses_overlap(first_calls):
    kit = first_calls["kit"]
    pair = dataclasses.replace(first_calls["pair"], origin=None).place(0, 0)
    other = dataclasses.replace(first_calls["mir"], origin=None).place(5, 0)
    with pytest.raises(PrimitiveError) as caught:
        prim.assemble(kit, [pair, other], name="overlap")
    print(f"mirror placed on the pair: {caught.value}")
    assert "overlap" in str(caught.value)


def test_assemble_refuses_doubled_names(first_calls):
    kit = first_calls["kit"]
    twin = dataclasses.replace(first_calls["pair"], origin=None)
    with pytest.raises(PrimitiveError) as caught:
        prim.assemble(kit, [first_calls["pair"], twin], name="twins")
    print(f"two pairs of one name: {caught.value}")
    assert "more than one primitive named diff_pair" in str(caught.value)


# Mirror rows

BALANCED = [
    ((1, 4), 1, ["BBABB"]),
    ((2, 4), 2, ["BAB", "BAB"]),
    ((2, 6), 2, ["BABB", "BBAB"]),
    ((3, 6), 3, ["BAB", "BAB", "BAB"]),
    ((2, 4), 3, ["AB", "BB", "BA"]),
    ((4, 2), 2, ["ABA", "ABA"]),
]


@pytest.fixture(scope="module")
def unit_library(tmp_path_factory):
    kit = Kit("sky130A")
    library, runs = counting_library(kit, tmp_path_factory.mktemp("mirror-devices"))
    library.mos("nmos", 2.0, 1.0, 1)
    library.build()
    return kit, library


@pytest.mark.parametrize("ratio, rows, orders", BALANCED, ids=[f"{r[0]}-{r[1]}x{r[2]}" for r in BALANCED])
def test_mirror_rows_balance_centroids(unit_library, ratio, rows, orders):
    kit, library = unit_library
    placement = mirror_placement(kit, ratio=ratio, l=1.0, w=2.0, library=library, rows=rows)
    drawn = prim.mirror(kit, ratio=ratio, l=1.0, w=2.0, rows=rows, library=library)
    a, b = placement.centroid("A"), placement.centroid("B")
    da, db = drawn.centroid("A"), drawn.centroid("B")
    print(f"ratio {ratio} in {rows} rows: {placement.order}, reference ({a[0]:.4f}, {a[1]:.4f}), "
          f"outputs ({b[0]:.4f}, {b[1]:.4f}); drawn ({da[0]:.4f}, {da[1]:.4f}) and ({db[0]:.4f}, {db[1]:.4f})")
    assert placement.order == orders
    assert a[0] == pytest.approx(b[0], abs=GRID) and a[1] == pytest.approx(b[1], abs=1e-9)
    assert da[0] == pytest.approx(db[0], abs=GRID) and da[1] == pytest.approx(db[1], abs=GRID)


@pytest.mark.parametrize("ratio, rows, hint", [((1, 2), 2, "cannot be balanced over 2 rows"),
                                               ((2, 3), 2, "cannot be balanced over 2 rows"),
                                               ((1, 3), 1, "middle row"),
                                               ((1, 2), 0, "row count")])
def test_mirror_rows_refuse_unbalanced(unit_library, ratio, rows, hint):
    kit, library = unit_library
    with pytest.raises(PatternError) as caught:
        prim.mirror(kit, ratio=ratio, l=1.0, w=2.0, rows=rows, library=library)
    print(f"ratio {ratio} in {rows} rows: {caught.value}")
    assert hint in str(caught.value)
