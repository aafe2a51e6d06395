"""LEF abstract writer"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from echolattice.kit import Kit
from echolattice.views import LefError, add_obstructions, read_lef, write_lef

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "lef_block.lef"
CASE_CELL = "small_block"
OTA = "wlr_ota"
OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IB")


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def ota_gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    print(f"\nbuilding {OTA} into {root}", flush=True)
    command = [sys.executable, "-m", "echolattice", "build", "ota", "--kit", "sky130A", "--root", str(root)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = root / "sky130A" / OTA / f"{OTA}.gds"
    assert gds.is_file()
    return gds


@pytest.fixture(scope="module")
def ota_lef(kit, ota_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef")
    print(f"writing the LEF of {OTA} into {out}", flush=True)
    path = write_lef(kit, ota_gds, OTA, out, OTA_PORTS)
    assert path == out / f"{OTA}.lef" and path.stat().st_size > 0
    assert sorted(item.name for item in out.iterdir()) == [f"{OTA}.lef"]
    return path


def stub_magic(folder, body):
    """A magic command on PATH that runs the shell body in place of Magic."""
    folder.mkdir()
    stub = folder / "magic"
    stub.write_text("#!/bin/sh\n" + body + "\n")
    stub.chmod(0o755)
    return folder


def case_text(*changes):
    """The small case with each (old, new) change made in turn."""
    text = CASE.read_text()
    for old, new in changes:
        assert old in text, f"{old!r} is not in the case"
        text = text.replace(old, new)
    return text


# Writer on the OTA

def test_ota_lef_has_every_port_as_pin(ota_lef):
    abstract = read_lef(ota_lef)
    print(f"{abstract.name}: pins {list(abstract.pins)}")
    for name in OTA_PORTS:
        assert name in abstract.pins, name


# Writer failures

def test_port_the_layout_lacks_fails_naming_it(kit, ota_gds, tmp_path):
    out = tmp_path / "out"
    print("writing the OTA LEF with an extra port ENABLE")
    with pytest.raises(LefError, match=r"no PIN for port ENABLE") as error:
        write_lef(kit, ota_gds, OTA, out, OTA_PORTS + ("ENABLE",))
    print(f"  {error.value}")
    assert not out.exists()


def test_missing_gds_fails_and_writes_nothing(kit, tmp_path):
    out = tmp_path / "out"
    print("writing the LEF of a GDS file that does not exist")
    with pytest.raises(LefError, match=r"does not exist"):
        write_lef(kit, tmp_path / "absent.gds", OTA, out, OTA_PORTS)
    assert not out.exists()


def test_garbled_gds_fails(kit, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream\n")
    print("writing the LEF of a text file named .gds")
    with pytest.raises(LefError, match=r"not a GDS stream"):
        write_lef(kit, gds, OTA, tmp_path / "out", OTA_PORTS)


def test_gds_whose_top_cell_is_another_fails(kit, ota_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(ota_gds))
    child = layout.cell(next(layout.cell(OTA).each_child_cell())).name
    layout.rename_cell(layout.cell(OTA).cell_index(), "wrapper")
    renamed = tmp_path / "wrapper.gds"
    layout.write(str(renamed))

    print(f"writing the LEF of {OTA} from a GDS whose top cell is wrapper")
    with pytest.raises(LefError, match=rf"holds no cell {OTA}; its top cells are wrapper"):
        write_lef(kit, renamed, OTA, tmp_path / "out", OTA_PORTS)
    print(f"writing the LEF of {child}, which is no top cell of the OTA GDS")
    with pytest.raises(LefError, match=rf"holds, but not as a top cell, {child}"):
        write_lef(kit, ota_gds, child, tmp_path / "out", OTA_PORTS)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("body, message", [
    ('echo "Error: stub failure" >&2', r"magic failed.*\n.*stub failure"),
    ('echo "stub ran"; exit 3', r"magic failed.*exit 3.*\n.*stub ran"),
    ('echo "stub ran"', r"magic wrote no LEF.*\n.*stub ran"),
    (f': > {OTA}.lef; echo "stub ran"', r"magic wrote no LEF"),
])
def test_magic_error_or_missing_lef_fails_with_its_output(kit, ota_gds, tmp_path, monkeypatch, body, message):
    folder = stub_magic(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    out = tmp_path / "out"
    print(f"running a magic stub: {body}")
    with pytest.raises(LefError, match=message) as error:
        write_lef(kit, ota_gds, OTA, out, OTA_PORTS)
    print(f"  {error.value}")
    assert not out.exists()


def test_kit_without_magic_fails(ota_gds, tmp_path):
    print("writing a LEF with the ihp-sg13g2 kit, which has no magicrc")
    with pytest.raises(LefError, match=r"runs Magic, which kit ihp-sg13g2 does not set up"):
        write_lef(Kit("ihp-sg13g2"), ota_gds, OTA, tmp_path / "out", OTA_PORTS)


def test_empty_ports_and_odd_cell_names_fail(kit, ota_gds, tmp_path):
    with pytest.raises(LefError, match=r"no ports given"):
        write_lef(kit, ota_gds, OTA, tmp_path / "out", ())
    with pytest.raises(LefError, match=r"not a plain LEF name"):
        write_lef(kit, ota_gds, "wlr ota; quit", tmp_path / "out", OTA_PORTS)


# Reading a small case

@pytest.mark.parametrize("changes, message", [
    ((("RECT 0.000 6.000 0.300 7.000 ;", "RECT 0.000 6.000 0.300 ;"),), r"RECT has 3 numbers"),
    ((("RECT 0.000 6.000 0.300 7.000 ;", "RECT 0.000 6.000 0.3OO 7.000 ;"),), r"not a list of numbers"),
    ((("      LAYER met2 ;\n        RECT 0.000", "        RECT 0.000"),), r"RECT before any LAYER"),
    ((("8.500 7.000 8.000 7.000 ;", "8.500 7.000 8.000 ;"),), r"POLYGON has 7 coordinates"),
    ((("  PIN B\n", "  PIN A\n"), ("  END B\n", "  END A\n")), r"PIN A appears twice"),
    ((("  END B\n", "  END A\n"),), r"PIN B ends with END A"),
    ((("END small_block", "END LIBRARY"),), r"ends with END LIBRARY"),
])
def test_garbled_lef_fails(tmp_path, changes, message):
    text = case_text(*changes)
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    print(f"reading a LEF changed by {changes}, expecting {message}")
    with pytest.raises(LefError, match=message):
        read_lef(path)


@pytest.mark.parametrize("cut, message", [("empty", r"holds 0 macros"), ("half", r"ends inside a statement"),
                                          ("twice", r"holds 2 macros")])
def test_truncated_or_doubled_lef_fails(tmp_path, cut, message):
    text = CASE.read_text()
    macro = text[text.index("MACRO"): text.index("END LIBRARY")]
    garbled = {"empty": "", "half": text[: len(text) // 2],
               "twice": text.replace("END LIBRARY", macro + "END LIBRARY")}[cut]
    path = tmp_path / "garbled.lef"
    path.write_text(garbled)
    print(f"reading a LEF that is {cut}, expecting {message}")
    with pytest.raises(LefError, match=message):
        read_lef(path)


def test_unreadable_lef_fails(tmp_path):
    print("reading a LEF file that does not exist")
    with pytest.raises(LefError, match=r"cannot be read"):
        read_lef(tmp_path / "absent.lef")


def test_added_obstructions_join_the_obs_section(tmp_path):
    shapes = [("met3", (0.0, 3.0, 2.0, 4.0)), ("met2", (7.5, 5.5, 8.0, 6.0))]
    path = tmp_path / "added.lef"

    # Add to the existing section
    path.write_text(add_obstructions(case_text(), CASE_CELL, shapes, 0.001))
    abstract = read_lef(path)
    print(f"OBS after adding: {abstract.obstructions}")
    assert abstract.obstructions["met3"] == [(0.0, 3.0, 2.0, 4.0)]
    assert abstract.obstructions["met2"][-1] == (7.5, 5.5, 8.0, 6.0)

    # Add a section where there was none
    text = case_text()
    bare = text[: text.index("  OBS")] + text[text.index("END small_block"):]
    path.write_text(add_obstructions(bare, CASE_CELL, shapes, 0.001))
    abstract = read_lef(path)
    print(f"OBS made from nothing: {abstract.obstructions}")
    assert abstract.obstructions == {"met2": [(7.5, 5.5, 8.0, 6.0)], "met3": [(0.0, 3.0, 2.0, 4.0)]}

    with pytest.raises(LefError, match=r"no END other_block"):
        add_obstructions(bare, "other_block", shapes, 0.001)
