"""Command line"""

import subprocess
import sys
from pathlib import Path

from layout_labels import top_labels

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments, cwd=ROOT):
    print("python -m echolattice " + " ".join(arguments))
    return subprocess.run([sys.executable, "-m", "echolattice", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=600)


def test_build_ota_writes_layout_and_netlist(tmp_path):
    result = run("build", "ota", "--kit", "sky130A", "--root", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    gds = tmp_path / "sky130A" / "wlr_ota" / "wlr_ota.gds"
    netlist = tmp_path / "sky130A" / "wlr_ota" / "wlr_ota.spice"
    assert gds.is_file() and netlist.is_file()
    assert ".subckt wlr_ota VDD VSS INP INN OUT IB" in netlist.read_text()

    # Check the ports are labelled in the top cell
    top, labels = top_labels(gds)
    print(f"labels in {top}: {sorted(labels)}")
    assert {"VDD", "VSS", "INP", "INN", "OUT", "IB"} <= labels


def test_unknown_kit_fails(tmp_path):
    result = run("build", "ota", "--kit", "nokit", "--root", str(tmp_path))
    assert result.returncode == 1
    assert not any(tmp_path.iterdir())
    assert "unknown kit 'nokit'" in result.stderr
    assert "sky130A" in result.stderr


def test_unknown_block_fails(tmp_path):
    result = run("build", "mixer", "--kit", "sky130A", "--root", str(tmp_path))
    assert result.returncode != 0
    assert not any(tmp_path.iterdir())
    assert "invalid choice" in result.stderr


def test_build_prim_demo_writes_cell(tmp_path):
    result = run("build", "prim-demo", "--kit", "sky130A", "--root", str(tmp_path))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    gds = tmp_path / "sky130A" / "prim_demo" / "prim_demo.gds"
    netlist = tmp_path / "sky130A" / "prim_demo" / "prim_demo.spice"
    assert gds.is_file() and netlist.is_file()
    assert ".subckt prim_demo S DA DB GA GB VDD REF OUT VSS" in netlist.read_text()
    assert any((tmp_path / "devices" / "sky130A").glob("*.gds")), "devices were not cached under the root"

    # Check the ports are labelled in the top cell
    top, labels = top_labels(gds)
    print(f"labels in {top}: {sorted(labels)}")
    assert top == "prim_demo"
    assert {"S", "DA", "DB", "GA", "GB", "VDD", "REF", "OUT", "VSS"} <= labels


def test_build_prim_demo_on_ihp_writes_cell(tmp_path):
    result = run("build", "prim-demo", "--kit", "ihp-sg13g2", "--root", str(tmp_path))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    gds = tmp_path / "ihp-sg13g2" / "prim_demo" / "prim_demo.gds"
    netlist = tmp_path / "ihp-sg13g2" / "prim_demo" / "prim_demo.spice"
    assert gds.is_file() and netlist.is_file()
    text = netlist.read_text()
    assert ".subckt prim_demo S DA DB GA GB VDD REF OUT VSS" in text
    assert "sg13_lv_nmos w=4u l=8u ng=1 m=2" in text
    assert any((tmp_path / "devices" / "ihp-sg13g2").glob("*.gds")), "devices were not cached under the root"

    # Check the ports are labelled in the top cell
    top, labels = top_labels(gds)
    print(f"labels in {top}: {sorted(labels)}")
    assert top == "prim_demo"
    assert {"S", "DA", "DB", "GA", "GB", "VDD", "REF", "OUT", "VSS"} <= labels
