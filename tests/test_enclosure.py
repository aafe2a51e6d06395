"""Guard ring enclosure check tests"""

import contextlib
import io
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from echolattice.check import enclosure

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from enclosure_layouts import ALL_SIDES, LABEL, OUTER, RING_WIDTH, RingLayout, closed_ring, perimeter_um  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 15.0
GRID = 0.005


def judge(path, *options):
    out = io.StringIO()
    err = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = enclosure.main([str(path), *options])
    print(f"  {Path(path).name} {' '.join(options)} -> exit {code}")
    for line in (out.getvalue() + err.getvalue()).splitlines():
        print(f"    {line}")
    return code, out.getvalue(), err.getvalue()


def gap_of(text):
    found = re.findall(r"contact gap ([0-9.]+) um", text)
    assert found, f"no contact gap in {text!r}"
    return float(found[0])


# Closed rings

def test_closed_ring_with_device_passes(tmp_path):
    print("closed ring, one device inside")
    code, out, _ = judge(closed_ring(tmp_path / "closed.gds"))
    assert code == 0
    assert len(out.splitlines()) == 1
    assert "1 ring: core (psub) 1 device" in out
    assert out.rstrip().endswith("PASS")


def test_nwell_ring_in_subcell_passes(tmp_path):
    print("n-tap ring drawn in a placed subcell")
    layout = RingLayout()
    sub = layout.layout.create_cell("RING")
    layout.ring(name="pmos", kind="nwell", cell=sub)
    layout.top.insert(db.CellInstArray(sub.cell_index(), db.Trans(100000, 50000)))
    layout.device(110.0, 60.0, 114.0, 62.0)
    code, out, _ = judge(layout.write(tmp_path / "sub.gds"))
    assert code == 0
    assert "pmos (nwell) 1 device" in out


def test_unlabelled_closed_ring_is_judged(tmp_path):
    print("closed ring without a label")
    code, out, _ = judge(closed_ring(tmp_path / "unlabelled.gds", label=""))
    assert code == 0
    assert "unlabelled@(0.000, 0.000)" in out


# Open rings

@pytest.mark.parametrize("missing", ALL_SIDES)
def test_missing_side_fails(tmp_path, missing):
    print(f"ring without its {missing} side")
    sides = [side for side in ALL_SIDES if side != missing]
    code, out, _ = judge(closed_ring(tmp_path / f"no_{missing}.gds", sides=sides))
    assert code == 1
    assert "FAIL ring core: open" in out
    assert "broken from" in out


def test_missing_side_is_placed(tmp_path):
    print("ring without its left side names the left edge")
    sides = [side for side in ALL_SIDES if side != "left"]
    code, out, _ = judge(closed_ring(tmp_path / "no_left.gds", sides=sides))
    assert code == 1
    assert f"(0.000, {RING_WIDTH:.3f}) to (0.000, {OUTER[3] - RING_WIDTH:.3f})" in out


def test_broken_side_fails(tmp_path):
    print("bottom side cut by one grid step")
    cut = (20.0, -1.0, 20.0 + GRID, 1.0)
    code, out, _ = judge(closed_ring(tmp_path / "cut.gds", cuts=[cut]))
    assert code == 1
    assert "broken from (20.000, 0.000) to (20.005, 0.000)" in out


def test_two_holes_fail(tmp_path):
    print("tap bar across the ring")
    bar = (20.0, 0.0, 20.0 + RING_WIDTH, 30.0)
    code, out, _ = judge(closed_ring(tmp_path / "bar.gds", extra_tap=[bar]))
    assert code == 1
    assert "has 2 holes" in out


def test_label_without_tap_fails(tmp_path):
    print("label with no ring under it")
    layout = RingLayout()
    layout.ring()
    layout.ring(outer=(100.0, 0.0, 140.0, 30.0), name="lost", sides=())
    code, out, _ = judge(layout.write(tmp_path / "lost.gds"))
    assert code == 1
    assert "FAIL ring lost: open, no tap" in out


def test_garbled_label_fails(tmp_path):
    print("guard label without a kind")
    code, out, _ = judge(closed_ring(tmp_path / "label.gds", label="guard:core"))
    assert code == 1
    assert "is not of the form" in out


def test_repeated_labels_fail(tmp_path):
    print("second label with the same name, third label on the same ring")
    layout = RingLayout()
    layout.ring()
    layout.ring(outer=(100.0, 0.0, 140.0, 30.0))
    layer = layout.layout.layer(*LABEL)
    layout.top.shapes(layer).insert(db.Text("guard:spare:psub", db.Trans(db.Point(0, 0))))
    code, out, _ = judge(layout.write(tmp_path / "repeated.gds"))
    assert code == 1
    assert "uses the same name" in out
    assert "names the same tap polygon as ring core" in out


# Devices

def test_device_just_inside_passes(tmp_path):
    print("device one grid step clear of the hole's edge")
    hole_right = OUTER[2] - RING_WIDTH
    layout = RingLayout()
    layout.ring()
    layout.device(hole_right - 4.0, 10.0, hole_right - GRID, 12.0)
    code, out, _ = judge(layout.write(tmp_path / "inside.gds"))
    assert code == 0
    assert "core (psub) 1 device" in out


@pytest.mark.parametrize("left, name", [
    (OUTER[2] - RING_WIDTH - 4.0 + GRID, "over_tap"),
    (OUTER[2] - 2.0, "across"),
    (OUTER[2], "touching"),
])
def test_device_just_outside_fails(tmp_path, left, name):
    print(f"device {name} the ring's right side")
    layout = RingLayout()
    layout.ring()
    layout.device(left, 10.0, left + 4.0, 12.0)
    code, out, _ = judge(layout.write(tmp_path / f"{name}.gds"))
    assert code == 1
    assert "FAIL ring core: device diffusion" in out
    assert "is not inside the ring" in out


def test_device_outside_all_rings(tmp_path):
    print("device one grid step clear of the ring's outer edge")
    layout = RingLayout()
    layout.ring()
    layout.device(10.0, 10.0, 14.0, 12.0)
    layout.device(OUTER[2] + GRID, 10.0, OUTER[2] + 4.0, 12.0)
    path = layout.write(tmp_path / "clear.gds")

    code, out, _ = judge(path)
    assert code == 0
    assert "1 device outside all rings" in out

    code, out, _ = judge(path, "--all-guarded")
    assert code == 1
    assert "lies in no guard ring" in out


# Contact gap

def test_gap_just_inside_passes(tmp_path):
    print(f"contact gap {LIMIT - GRID} um on the bottom side")
    code, out, _ = judge(closed_ring(tmp_path / "gap_in.gds", gaps=[(5.0, LIMIT - GRID)]))
    assert code == 0
    assert gap_of(out) == pytest.approx(LIMIT - GRID, abs=1e-9)


def test_gap_at_limit_passes(tmp_path):
    print(f"contact gap exactly {LIMIT} um")
    code, out, _ = judge(closed_ring(tmp_path / "gap_at.gds", gaps=[(5.0, LIMIT)]))
    assert code == 0
    assert gap_of(out) == pytest.approx(LIMIT, abs=1e-9)


def test_gap_just_past_fails(tmp_path):
    print(f"contact gap {LIMIT + GRID} um on the bottom side")
    code, out, _ = judge(closed_ring(tmp_path / "gap_out.gds", gaps=[(5.0, LIMIT + GRID)]))
    assert code == 1
    assert gap_of(out) == pytest.approx(LIMIT + GRID, abs=1e-9)
    assert "from (5.205, 0.205) to (20.210, 0.205)" in out


def gaps_in_order(first, second):
    bottom = (5.0, first)
    top = (perimeter_um() / 2 + 5.0, second)
    return [bottom, top]


@pytest.mark.parametrize("first, second", [(15.5, 14.0), (14.0, 15.5)])
def test_longest_failing_gap_wins(tmp_path, first, second):
    print(f"gaps {first} um then {second} um")
    code, out, _ = judge(closed_ring(tmp_path / "two.gds", gaps=gaps_in_order(first, second)))
    assert code == 1
    assert gap_of(out) == pytest.approx(15.5, abs=1e-9)
    faults = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert len(faults) == 1


@pytest.mark.parametrize("first, second", [(14.9, 12.0), (12.0, 14.9)])
def test_longest_passing_gap_reported(tmp_path, first, second):
    print(f"gaps {first} um then {second} um")
    code, out, _ = judge(closed_ring(tmp_path / "two.gds", gaps=gaps_in_order(first, second)))
    assert code == 0
    assert gap_of(out) == pytest.approx(14.9, abs=1e-9)


def test_gap_across_start_corner_fails(tmp_path):
    print("15.5 um gap across the lower-left corner")
    gaps = [(perimeter_um() - 8.0, 15.5)]
    code, out, _ = judge(closed_ring(tmp_path / "wrap.gds", gaps=gaps))
    assert code == 1
    assert gap_of(out) == pytest.approx(15.5, abs=1e-9)
    assert "from (0.205, 8.205) to (7.705, 0.205)" in out


def test_ring_without_contacts_fails(tmp_path):
    print("ring with no licon")
    code, out, _ = judge(closed_ring(tmp_path / "bare.gds", contacts=False))
    assert code == 1
    assert "no contact on its tap" in out


def test_small_ring_without_contacts_fails(tmp_path):
    print("ring shorter than tap_distance with no licon")
    layout = RingLayout()
    layout.ring(outer=(0.0, 0.0, 4.0, 3.0), contacts=False)
    layout.device(1.0, 1.0, 3.0, 2.0)
    code, out, _ = judge(layout.write(tmp_path / "small.gds"))
    assert code == 1
    assert "no contact on its tap" in out


def test_ring_not_rectangular_fails(tmp_path):
    print("ring with a tap bump on its outer edge")
    bump = (20.0, -1.0, 21.0, 0.0)
    code, out, _ = judge(closed_ring(tmp_path / "bump.gds", extra_tap=[bump]))
    assert code == 1
    assert "not a rectangular ring" in out


# Inputs that cannot be judged

def test_missing_gds_cannot_be_judged(tmp_path):
    print("GDS that does not exist")
    code, _, err = judge(tmp_path / "absent.gds")
    assert code == 2
    assert "does not exist" in err


def test_random_bytes_cannot_be_judged(tmp_path):
    print("GDS of random bytes")
    path = tmp_path / "random.gds"
    generator = random.Random(7)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    code, _, err = judge(path)
    assert code == 2
    assert "cannot judge" in err


def test_truncated_gds_cannot_be_judged(tmp_path):
    print("GDS cut off halfway")
    whole = closed_ring(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, _, err = judge(path)
    assert code == 2
    assert "garbled" in err


def test_header_then_random_bytes_cannot_be_judged(tmp_path):
    print("GDS header followed by random bytes")
    path = tmp_path / "noise.gds"
    generator = random.Random(11)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(generator.randrange(256) for _ in range(4096)))
    code, _, err = judge(path)
    assert code == 2
    assert "garbled" in err


def test_crash_is_not_a_verdict(tmp_path, monkeypatch):
    print("check that crashes while finding rings")

    def crash(*arguments):
        raise RuntimeError("planted crash")

    monkeypatch.setattr(enclosure, "find_rings", crash)
    code, out, err = judge(closed_ring(tmp_path / "closed.gds"))
    assert code == 2
    assert "PASS" not in out
    assert "the check crashed" in err


def test_layout_without_ring_cannot_be_judged(tmp_path):
    print("device and a plain tap, no ring")
    layout = RingLayout()
    layout.device(10.0, 10.0, 14.0, 12.0)
    layout.box((65, 44), 16.0, 10.0, 16.41, 12.0)
    code, _, err = judge(layout.write(tmp_path / "plain.gds"))
    assert code == 2
    assert "no guard ring" in err


def test_unknown_kit_cannot_be_judged(tmp_path):
    print("kit nokit")
    code, _, err = judge(closed_ring(tmp_path / "closed.gds"), "--kit", "nokit")
    assert code == 2
    assert "unknown kit" in err


def test_cell_choice(tmp_path):
    print("two top cells")
    layout = RingLayout()
    layout.ring()
    layout.device(10.0, 10.0, 14.0, 12.0)
    layout.layout.create_cell("SPARE")
    path = layout.write(tmp_path / "two_tops.gds")

    code, _, err = judge(path)
    assert code == 2
    assert "--cell" in err

    code, _, err = judge(path, "--cell", "MISSING")
    assert code == 2

    code, out, _ = judge(path, "--cell", "TOP")
    assert code == 0


def test_module_runs_from_command_line(tmp_path):
    print("python -m echolattice.check.enclosure on a passing and a failing ring")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "echolattice.check.enclosure"]

    passing = subprocess.run(command + [str(closed_ring(tmp_path / "closed.gds"))],
                             capture_output=True, text=True, cwd=tmp_path, env=environment)
    print(f"  exit {passing.returncode}: {passing.stdout.strip()}")
    assert passing.returncode == 0

    sides = ALL_SIDES[:3]
    failing = subprocess.run(command + [str(closed_ring(tmp_path / "open.gds", sides=sides))],
                             capture_output=True, text=True, cwd=tmp_path, env=environment)
    print(f"  exit {failing.returncode}: {failing.stdout.strip()}")
    assert failing.returncode == 1
