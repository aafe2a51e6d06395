"""Layout picture script"""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_picture.py"
RUNNERS = ["python", "klayout"]


def command(runner, gds, png, width=None):
    if runner == "python":
        return [sys.executable, str(SCRIPT), str(gds), str(png)] + ([str(width)] if width else [])
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    extra = ["-rd", f"width={width}"] if width else []
    return [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"out={png}"] + extra


def run(arguments):
    print("running", " ".join(arguments), flush=True)
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, flush=True)
    return result


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


def tiny_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    shapes = {(65, 20): (0, 0, 4, 2), (66, 20): (1.5, -0.5, 2, 2.5), (68, 20): (0, 3, 12, 4),
              (70, 20): (5, 5, 12, 12), (89, 44): (6, 6, 11, 11)}
    for (layer, purpose), box in shapes.items():
        top.shapes(layout.layer(layer, purpose)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("runner", RUNNERS)
def test_picture_has_requested_width(tmp_path, runner):
    gds = tiny_gds(tmp_path / "tiny.gds")
    png = tmp_path / "tiny.png"
    print(f"drawing {gds.name} 640 px wide with {runner}", flush=True)
    result = run(command(runner, gds, png, 640))
    assert result.returncode == 0
    width, height = png_size(png)
    print(f"picture is {width} x {height} px", flush=True)
    assert width == 640 and height > 0


def test_picture_default_width(tmp_path):
    gds = tiny_gds(tmp_path / "tiny.gds")
    png = tmp_path / "tiny.png"
    print(f"drawing {gds.name} at the default width", flush=True)
    assert run(command("python", gds, png)).returncode == 0
    assert png_size(png)[0] == 1600


@pytest.mark.parametrize("runner", RUNNERS)
def test_missing_gds_fails(tmp_path, runner):
    png = tmp_path / "missing.png"
    png.write_bytes(b"stale")
    print(f"drawing a missing GDS over a stale picture with {runner}", flush=True)
    result = run(command(runner, tmp_path / "missing.gds", png))
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert not png.exists()


@pytest.mark.parametrize("content, message", [(None, "no top cell"), (b"garbage", "cannot read")])
def test_unusable_gds_fails(tmp_path, content, message):
    gds = tmp_path / "unusable.gds"
    if content is None:
        db.Layout().write(str(gds))
    else:
        gds.write_bytes(content)
    png = tmp_path / "unusable.png"
    print(f"drawing a GDS that should fail with '{message}'", flush=True)
    result = run(command("python", gds, png))
    assert result.returncode != 0
    assert message in result.stderr
    assert not png.exists()
