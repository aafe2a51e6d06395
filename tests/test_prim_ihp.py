"""Placed primitives on ihp-sg13g2"""

import contextlib
import io
from pathlib import Path

import klayout.db as db
import pytest

from layout_labels import top_labels
from echolattice import prim
from echolattice.check import enclosure
from echolattice.kit import Kit

KIT = "ihp-sg13g2"
SKY130_ONLY = {"tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "nsdm": (93, 44), "psdm": (94, 20)}


@pytest.fixture(scope="module")
def demo(tmp_path_factory):
    """The first calls on ihp-sg13g2, assembled into prim_demo and written."""
    prim.set_device_root(tmp_path_factory.mktemp("prim-ihp-devices"))
    kit = Kit(KIT)
    pair = prim.diff_pair(kit, w=4, l=4, fingers=4, pattern="ABBA", dummies=1)
    mir = prim.mirror(kit, ratio=(1, 2), l=8, dummies=1)
    ring = prim.guard_ring(kit, around=[pair, mir], kind="psub")
    cell = prim.assemble(kit, [pair, mir, ring], name="prim_demo")
    gds, spice = cell.write(tmp_path_factory.mktemp("prim-ihp-demo"))
    print(f"wrote {gds} and {spice}, box {cell.box}")
    return {"kit": kit, "pair": pair, "mir": mir, "ring": ring, "cell": cell, "gds": gds, "spice": spice}


def judge(path):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        code = enclosure.main([str(path), "--kit", KIT, "--all-guarded"])
    print(out.getvalue())
    return code, out.getvalue()


def flat_region(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# First calls

def test_netlists_use_ihp_parameters(demo):
    pair, mir = demo["pair"], demo["mir"]
    print(pair.spice() + mir.spice())
    assert "Xdiff_pair_A DA GA S VDD sg13_lv_pmos w=4u l=4u ng=1 m=4" in pair.spice()
    assert "Xdiff_pair_B DB GB S VDD sg13_lv_pmos w=4u l=4u ng=1 m=4" in pair.spice()
    assert "Xmirror_A REF REF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1" in mir.spice()
    assert "Xmirror_B OUT REF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=2" in mir.spice()


def test_pair_centroids_coincide(demo):
    a, b = demo["pair"].centroid("A"), demo["pair"].centroid("B")
    print(f"ABBA pair on {KIT}: A at ({a[0]:.4f}, {a[1]:.4f}), B at ({b[0]:.4f}, {b[1]:.4f})")
    assert a == pytest.approx(b, abs=1e-9)


def test_ring_clears_both_primitives(demo):
    kind, outer, hole = demo["ring"].ring
    print(f"ring {kind}: hole {hole}, outer {outer}")
    for part in (demo["pair"], demo["mir"]):
        left, bottom, right, top = part.bbox
        assert hole[0] < left and hole[1] < bottom and right < hole[2] and top < hole[3]


# Written cell

def test_demo_pins_and_netlist(demo):
    cell, gds, spice = demo["cell"], demo["gds"], demo["spice"]
    name, labels = top_labels(gds)
    text = spice.read_text()
    print(f"{name}: labels {sorted(labels)}\n{text}")
    assert name == "prim_demo"
    assert cell.ports == ["S", "DA", "DB", "GA", "GB", "VDD", "REF", "OUT", "VSS"]
    assert set(cell.ports) <= labels
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == 4


def test_demo_draws_no_sky130_layer(demo):
    for name, layer in SKY130_ONLY.items():
        count = flat_region(demo["gds"], layer).count()
        print(f"{name} {layer}: {count} shapes")
        assert count == 0


def test_ring_taps_are_activ_with_their_implant(demo):
    kit, gds = demo["kit"], demo["gds"]
    activ = flat_region(gds, kit.layer("diff"))
    psd = flat_region(gds, kit.layer("psd"))
    nwell = flat_region(gds, kit.layer("nwell"))
    _, outer, hole = demo["ring"].ring
    frame = db.Region(db.DBox(*outer).to_itype(0.001)) - db.Region(db.DBox(*hole).to_itype(0.001))
    ring_activ = activ & frame
    print(f"ring Activ area {ring_activ.area() * 1e-6:.3f} um2, frame {frame.area() * 1e-6:.3f} um2")
    assert ring_activ.area() == frame.area()
    assert (ring_activ - psd).is_empty(), "part of the substrate ring lies outside pSD"
    assert (ring_activ & nwell).is_empty(), "part of the substrate ring lies in NWell"


def test_demo_ring_encloses_diffusion(demo):
    code, out = judge(demo["gds"])
    assert code == 0
    assert "ring (psub) 15 devices" in out
    assert "0 devices outside all rings" in out


def test_demo_ring_without_left_side_is_open(demo, tmp_path):
    print("prim_demo with the Activ of its substrate ring's left side removed")
    kit = demo["kit"]
    _, outer, hole = demo["ring"].ring
    layout = db.Layout()
    layout.read(str(demo["gds"]))
    top = layout.top_cell()
    top.flatten(True)
    index = layout.find_layer(*kit.layer("diff"))
    left = db.Region(db.DBox(outer[0], hole[1], hole[0], hole[3]).to_itype(layout.dbu))
    kept = db.Region(top.shapes(index)) - left
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    path = Path(tmp_path) / "open.gds"
    layout.write(str(path))
    code, out = judge(path)
    assert code == 1
    assert "FAIL ring ring: open" in out


# Wells

def test_split_islands_join_their_devices_wells(tmp_path):
    print("split-well pair on ihp-sg13g2: each PMOS's NWell holds an n-tap, islands apart by nwell_space")
    kit = Kit(KIT)
    pair = prim.diff_pair(kit, w=4, l=4, fingers=2, pattern="ABBA", dummies=1, well="split", name="split_pair")
    gds, _ = pair.write(tmp_path)
    activ = flat_region(gds, kit.layer("diff"))
    psd = flat_region(gds, kit.layer("psd"))
    poly = flat_region(gds, kit.layer("poly"))
    wells = list(flat_region(gds, kit.layer("nwell")).each())
    taps = (activ & flat_region(gds, kit.layer("nwell"))) - psd
    devices = list((activ & psd).merged().interacting(poly).each())
    print(f"{len(devices)} PMOS diffusions, {len(wells)} NWell polygons")
    assert len(devices) == 6
    for device in devices:
        holders = [well for well in wells if db.Region(well).covering(db.Region(device)).count()]
        assert len(holders) == 1, f"PMOS diffusion {device.bbox()} lies in {len(holders)} NWells"
        assert not (taps & db.Region(holders[0])).is_empty(), f"the NWell of {device.bbox()} holds no n-tap"

    # Check the islands keep the space of NWells on different nets
    space = flat_region(gds, kit.layer("nwell")).space_check(round(kit.rule("nwell_space") / 0.001))
    print(f"NWell space violations under {kit.rule('nwell_space')} um: {space.count()}")
    assert len(wells) == len(devices)
    assert space.is_empty()


def test_pmos_mirror_in_well_ring_passes(tmp_path):
    print("PMOS mirror in an n-tap ring on ihp-sg13g2")
    kit = Kit(KIT)
    mir = prim.mirror(kit, ratio=(2, 4), l=2, w=2, kind="pmos", rows=2, name="pmirror")
    ring = prim.guard_ring(kit, around=[mir], kind="nwell", name="wring")
    cell = prim.assemble(kit, [mir, ring], name="pmos_cell")
    gds, _ = cell.write(tmp_path)
    code, out = judge(gds)
    assert code == 0
    assert "wring (nwell) 10 devices" in out
