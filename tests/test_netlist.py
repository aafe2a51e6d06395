"""Schematic netlist export and size table"""

import os
from pathlib import Path

import pytest

from echolattice.kit import Kit
from echolattice.netlist import NetlistError, export, sizes, top_elements

CASES = Path(__file__).parent / "cases"

TOPOLOGY = {
    "XPB1": "NB IB VDD VDD", "XPB2": "IB IB NB VDD",
    "XPT1": "NT IB VDD VDD", "XPT2": "VS IB NT VDD",
    "XMA": "D1 D1 VS INP", "XMB": "D2 D2 VS INN",
    "XND1": "D1 D1 VSS VSS", "XND2": "D2 D2 VSS VSS",
    "XBU1": "VS D1 BM VSS", "XBU2": "BM D2 VSS VSS",
    "XNO1": "NO1 D1 VSS VSS", "XNC1": "OUT VCN NO1 VSS",
    "XNO2": "NO2 D2 VSS VSS", "XNC2": "PG VCN NO2 VSS",
    "XPR1": "NR IB VDD VDD", "XPR2": "VCN IB NR VDD", "XNB": "VCN VCN VSS VSS",
    "XPM1": "PM1 PG VDD VDD", "XPC1": "PG PG PM1 VDD",
    "XPM2": "PM2 PG VDD VDD", "XPC2": "OUT PG PM2 VDD",
}


def fake_xschem(folder, script):
    folder.mkdir()
    path = folder / "xschem"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_sizes_of_small_case():
    print("parsing the small case")
    devices = sizes(CASES / "netlist_small.spice")
    assert list(devices) == ["XM1", "XM2"]
    assert devices["XM1"] == dict(model="sky130_fd_pr__nfet_01v8", w=4.0, l=8.0, nf=1, mult=10,
                                  nets=["OUT", "INP", "VSS", "VSS"])
    assert devices["XM2"]["w"] == 16.0 and devices["XM2"]["nf"] == 2 and devices["XM2"]["mult"] == 3


@pytest.mark.parametrize("case", ["netlist_garbled.spice", "netlist_stray.spice"])
def test_unparsed_line_fails(case):
    print(f"parsing {case}, which must fail")
    with pytest.raises(NetlistError):
        sizes(CASES / case)


def test_sizes_of_ihp_case():
    print("parsing the ihp-sg13g2 case, lengths with scale suffixes in metres")
    devices = sizes(CASES / "netlist_ihp.spice")
    assert list(devices) == ["XM1", "XM2", "XM3"]
    assert devices["XM1"] == dict(model="sg13_lv_nmos", w=4.0, l=10.0, nf=1, mult=10,
                                  nets=["OUT", "INP", "VSS", "VSS"])
    assert (devices["XM2"]["w"], devices["XM2"]["l"], devices["XM2"]["nf"], devices["XM2"]["mult"]) == (10.0, 0.5, 2, 3)
    assert (devices["XM3"]["w"], devices["XM3"]["l"]) == (0.15, 10.0)


@pytest.mark.parametrize("case, message", [
    ("netlist_ihp_bad_suffix.spice", "not a length"),
    ("netlist_ihp_plain_um.spice", "outside a device's range"),
    ("netlist_ihp_no_w.spice", "has no W"),
    ("netlist_ihp_nf_and_ng.spice", "both nf and ng"),
])
def test_bad_ihp_line_fails(case, message):
    print(f"parsing {case}, which must fail")
    with pytest.raises(NetlistError, match=message):
        sizes(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizes(tmp_path / "absent.spice")


def test_export_finds_topology(tmp_path):
    print("exporting xschem/wlr_ota.sch")
    path = export("sky130A", "wlr_ota", tmp_path)
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "wlr_ota", "VDD", "VSS", "INP", "INN", "OUT", "IB"]
    devices = sizes(path)
    assert set(devices) == set(TOPOLOGY)
    for name, nets in TOPOLOGY.items():
        assert devices[name]["nets"] == nets.split(), name
        kind = "pfet" if name.startswith("XP") or name in ("XMA", "XMB") else "nfet"
        assert devices[name]["model"] == f"sky130_fd_pr__{kind}_01v8", name
        assert devices[name]["w"] / devices[name]["nf"] <= 8.0, name


def test_export_ihp_keeps_topology(tmp_path):
    print("exporting xschem/ihp-sg13g2/wlr_ota.sch")
    path = export("ihp-sg13g2", "wlr_ota", tmp_path)
    assert "xschem/ihp-sg13g2/wlr_ota.sch" in path.read_text().splitlines()[0]
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "wlr_ota", "VDD", "VSS", "INP", "INN", "OUT", "IB"]
    devices = sizes(path)
    assert set(devices) == set(TOPOLOGY)
    for name, nets in TOPOLOGY.items():
        assert devices[name]["nets"] == nets.split(), name
        kind = "pmos" if name.startswith("XP") or name in ("XMA", "XMB") else "nmos"
        assert devices[name]["model"] == f"sg13_lv_{kind}", name

        # Keep within the model's range of 0.15 um to 10 um per finger
        assert 0.13 <= devices[name]["l"] <= 10.0, name
        assert 0.15 <= devices[name]["w"] / devices[name]["nf"] <= 10.0, name


def test_export_without_schematic_dir_fails(tmp_path):
    print("a kit file without schematic_dir must fail")
    kit = Kit("sky130A")
    del kit.data["schematic_dir"]
    with pytest.raises(NetlistError, match="names no schematic_dir"):
        export(kit, "wlr_ota", tmp_path)


def test_export_without_xschem_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(NetlistError, match="not on PATH"):
        export("sky130A", "wlr_ota", tmp_path / "out")


def test_export_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", "echo broken >&2\nexit 3\n"))
    with pytest.raises(NetlistError, match="exited with 3"):
        export("sky130A", "wlr_ota", tmp_path / "out")


def test_export_without_subckt_fails(tmp_path, monkeypatch):
    script = 'while [ $# -gt 1 ]; do [ "$1" = -o ] && dir=$2; [ "$1" = -N ] && name=$2; shift; done\n' \
             'echo "* no subcircuit" > "$dir/$name"\n'
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", script))
    with pytest.raises(NetlistError, match="no .subckt"):
        export("sky130A", "wlr_ota", tmp_path / "out")


def test_top_elements_of_section():
    print("listing the section's elements, instances and devices alike")
    names = top_elements(CASES / "sos_netlist_small.spice")
    assert names == ["x1", "x2", "XC1", "XC2"]


def test_top_elements_need_a_subcircuit():
    print("a file without .subckt must fail")
    with pytest.raises(NetlistError, match="no .subckt"):
        top_elements(CASES / "netlist_no_subckt.spice")
