"""Guard ring enclosure check tests on ihp-sg13g2"""

import contextlib
import io
import random
import re
import sys
from pathlib import Path

import pytest

from echolattice.check import enclosure
from echolattice.kit import Kit

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from enclosure_layouts import ALL_SIDES, IHP, OUTER, RingLayout, closed_ring, perimeter_um  # noqa: E402

KIT = "ihp-sg13g2"
LIMIT = Kit(KIT).rule("tap_distance")
GRID = 0.005


def judge(path, *options):
    out = io.StringIO()
    err = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = enclosure.main([str(path), "--kit", KIT, *options])
    print(f"  {Path(path).name} --kit {KIT} {' '.join(options)} -> exit {code}")
    for line in (out.getvalue() + err.getvalue()).splitlines():
        print(f"    {line}")
    return code, out.getvalue(), err.getvalue()


def gap_of(text):
    found = re.findall(r"contact gap ([0-9.]+) um", text)
    assert found, f"no contact gap in {text!r}"
    return float(found[0])


# Closed rings

def test_tap_distance_is_the_kits():
    print(f"{KIT} tap_distance {LIMIT} um")
    assert LIMIT == pytest.approx(20.0)


def test_closed_substrate_ring_passes(tmp_path):
    print("Activ ring under pSD with Cont, one NMOS inside")
    code, out, _ = judge(closed_ring(tmp_path / "closed.gds", kit=IHP))
    assert code == 0
    assert "1 ring: core (psub) 1 device" in out
    assert "0 devices outside all rings" in out
    assert out.rstrip().endswith("PASS")


def test_closed_well_ring_passes(tmp_path):
    print("Activ ring in NWell with no pSD, one device inside")
    code, out, _ = judge(closed_ring(tmp_path / "well.gds", kit=IHP, kind="nwell", name="pmos"))
    assert code == 0
    assert "pmos (nwell) 1 device" in out


# Taps told apart by implant and well

def test_substrate_ring_without_psd_is_no_tap(tmp_path):
    print("Activ ring outside NWell with no pSD is n+ diffusion, not a tap")
    code, out, _ = judge(closed_ring(tmp_path / "bare.gds", kit=IHP, implant=False))
    assert code == 1
    assert "FAIL ring core: open, no tap" in out


def test_substrate_ring_in_well_is_no_tap(tmp_path):
    print("Activ ring under pSD inside NWell is p+ diffusion, not a tap")
    code, out, _ = judge(closed_ring(tmp_path / "in_well.gds", kit=IHP, well=True))
    assert code == 1
    assert "FAIL ring core: open, no tap" in out


def test_well_ring_under_psd_is_no_tap(tmp_path):
    print("Activ ring in NWell under pSD is p+ diffusion, not a well tap")
    layout = RingLayout(kit=IHP)
    layout.ring(kind="nwell", name="pmos")
    layout.box(IHP.implants["psub"], OUTER[0] - 1.0, OUTER[1] - 1.0, OUTER[2] + 1.0, OUTER[3] + 1.0)
    layout.device(10.0, 10.0, 14.0, 12.0)
    code, out, _ = judge(layout.write(tmp_path / "psd_over.gds"))
    assert code == 1
    assert "FAIL ring pmos: open, no tap" in out


def test_device_is_activ_under_gatpoly(tmp_path):
    print("Activ without GatPoly inside the ring is no device, Activ under GatPoly is one")
    layout = RingLayout(kit=IHP)
    layout.ring()
    layout.box(IHP.diff, 10.0, 10.0, 14.0, 12.0)
    layout.device(20.0, 10.0, 24.0, 12.0)
    code, out, _ = judge(layout.write(tmp_path / "activ.gds"))
    assert code == 0
    assert "core (psub) 1 device" in out


# Open rings and devices

@pytest.mark.parametrize("missing", ALL_SIDES)
def test_missing_side_fails(tmp_path, missing):
    print(f"ring without its {missing} side")
    sides = [side for side in ALL_SIDES if side != missing]
    code, out, _ = judge(closed_ring(tmp_path / f"no_{missing}.gds", kit=IHP, sides=sides))
    assert code == 1
    assert "FAIL ring core: open" in out
    assert "broken from" in out


@pytest.mark.parametrize("left, name", [(OUTER[2] - 2.0, "across"), (OUTER[2] + GRID, "clear")])
def test_device_outside_fails(tmp_path, left, name):
    print(f"device {name} the ring's right side, judged with --all-guarded")
    layout = RingLayout(kit=IHP)
    layout.ring()
    layout.device(10.0, 10.0, 14.0, 12.0)
    layout.device(left, 10.0, left + 4.0, 12.0)
    code, out, _ = judge(layout.write(tmp_path / f"{name}.gds"), "--all-guarded")
    assert code == 1
    assert ("is not inside the ring" in out) if name == "across" else ("lies in no guard ring" in out)


# Contact gap

def test_ring_without_contacts_fails(tmp_path):
    print("ring with no Cont")
    code, out, _ = judge(closed_ring(tmp_path / "no_cont.gds", kit=IHP, contacts=False))
    assert code == 1
    assert "no contact on its tap" in out


def test_long_gap_fails(tmp_path):
    print("ring with a 30 um stretch without Cont")
    code, out, _ = judge(closed_ring(tmp_path / "long.gds", kit=IHP, gaps=[(5.0, 30.0)]))
    assert code == 1
    assert gap_of(out) == pytest.approx(30.0, abs=1e-9)
    assert f"exceeds tap_distance {LIMIT:.3f} um" in out


def test_gap_just_inside_passes(tmp_path):
    print(f"contact gap {LIMIT - GRID} um")
    code, out, _ = judge(closed_ring(tmp_path / "gap_in.gds", kit=IHP, gaps=[(5.0, LIMIT - GRID)]))
    assert code == 0
    assert gap_of(out) == pytest.approx(LIMIT - GRID, abs=1e-9)


def test_gap_just_past_fails(tmp_path):
    print(f"contact gap {LIMIT + GRID} um")
    code, out, _ = judge(closed_ring(tmp_path / "gap_out.gds", kit=IHP, gaps=[(5.0, LIMIT + GRID)]))
    assert code == 1
    assert gap_of(out) == pytest.approx(LIMIT + GRID, abs=1e-9)


@pytest.mark.parametrize("first, second", [(21.0, 19.0), (19.0, 21.0)])
def test_longest_gap_wins(tmp_path, first, second):
    print(f"gaps {first} um then {second} um")
    gaps = [(5.0, first), (perimeter_um(OUTER, IHP.width) / 2 + 5.0, second)]
    code, out, _ = judge(closed_ring(tmp_path / "two.gds", kit=IHP, gaps=gaps))
    assert code == 1
    assert gap_of(out) == pytest.approx(21.0, abs=1e-9)


# Inputs that cannot be judged

def test_garbled_gds_cannot_be_judged(tmp_path):
    print("GDS header followed by random bytes")
    path = tmp_path / "noise.gds"
    generator = random.Random(13)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(generator.randrange(256) for _ in range(4096)))
    code, out, err = judge(path)
    assert code == 2
    assert "garbled" in err
    assert "PASS" not in out


def test_truncated_gds_cannot_be_judged(tmp_path):
    print("GDS cut off halfway")
    whole = closed_ring(tmp_path / "whole.gds", kit=IHP).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, _, err = judge(path)
    assert code == 2
    assert "garbled" in err


def test_sky130_layers_hold_no_ihp_ring(tmp_path):
    print("a sky130A ring judged as ihp-sg13g2 has no tap of that kit")
    code, _, err = judge(closed_ring(tmp_path / "sky.gds"))
    assert code == 2
    assert "no guard ring" in err
