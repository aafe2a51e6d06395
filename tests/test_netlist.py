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
                                  nets=["OUT", "INP", "VSS", "VSS"], stack=1)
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
                                  nets=["OUT", "INP", "VSS", "VSS"], stack=1)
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


def test_sizes_of_stacked_case():
    print("parsing the ihp-sg13g2 case with a stack4 and a stack2 after the first subcircuit")
    devices = sizes(CASES / "netlist_ihp_stacked.spice")
    assert list(devices) == ["XND1", "XNO1", "XPM1"]
    assert devices["XND1"] == dict(model="sg13_lv_nmos", w=2.8, l=10.0, nf=1, mult=2,
                                   nets=["IN", "IN", "VSS", "VSS"], stack=4)
    assert devices["XNO1"] == dict(model="sg13_lv_nmos", w=0.3, l=5.0, nf=1, mult=1,
                                   nets=["OUT", "IN", "VSS", "VSS"], stack=2)
    assert devices["XPM1"]["stack"] == 1 and devices["XPM1"]["model"] == "sg13_lv_pmos"


@pytest.mark.parametrize("case, message", [
    ("netlist_ihp_stack_l_differs.spice", r"XND1: devices differ in size, XM1 .* l 10 but XM3 .* l 5"),
    ("netlist_ihp_stack_w_differs.spice", r"XND1: devices differ in size, XM1 .* w 1 l 10 but XM2 .* w 2.8"),
    ("netlist_ihp_stack_missing.spice", "defines no subcircuit lv_nmos_stack4"),
    ("netlist_ihp_stack_parallel.spice", "not one series chain from D to S: 2 devices on node D"),
    ("netlist_ihp_stack_garbled.spice", r"line 13: stray token '\?'"),
])
def test_bad_stack_fails(case, message):
    print(f"parsing {case}, which must fail")
    with pytest.raises(NetlistError, match=message) as caught:
        sizes(CASES / case)
    print(f"  {caught.value}")


def stacked_text(old, new):
    return (CASES / "netlist_ihp_stacked.spice").read_text().replace(old, new)


@pytest.mark.parametrize("label, old, new, message", [
    ("stack4 named for 3 devices", "lv_nmos_stack4", "lv_nmos_stack3", "holds 4 devices, not the 3"),
    ("a gate off G", "XM2 n1 G n2 B", "XM2 n1 n1 n2 B", "XM2 has gate n1 and bulk B"),
    ("a chain that ends off S", "XM4 n3 G S B", "XM4 n3 G n4 B", "ends on n4"),
    ("a device of ng 2", "XM2 n1 G n2 B sg13_lv_nmos w={w} l={l} ng=1", "XM2 n1 G n2 B sg13_lv_nmos w={w} l={l} ng=2",
     "has ng 2 and m 1"),
    ("an unknown instance parameter", "l=10u m=2", "l=10u ng=2 m=2", "passes ng, which lv_nmos_stack4 does not"),
    ("a length from an undefined parameter", "XM1 D G n1 B sg13_lv_nmos w={w} l={l}",
     "XM1 D G n1 B sg13_lv_nmos w={w} l={len}", "takes L from {len}"),
])
def test_broken_stack_fails(tmp_path, label, old, new, message):
    path = tmp_path / "stacked.spice"
    text = stacked_text(old, new)
    assert text != stacked_text("", ""), f"{label}: the edit did not land"
    path.write_text(text)
    print(f"{label}: must fail")
    with pytest.raises(NetlistError, match=message) as caught:
        sizes(path)
    print(f"  {caught.value}")


def test_export_of_stacked_schematic(tmp_path):
    print("exporting tests/cases/stack_mirror.sch, which places the kit folder's stack16 and stack4 symbols")
    path = export("ihp-sg13g2", "stack_mirror", tmp_path, schematic_dir=CASES)
    text = path.read_text()
    assert text.index(".subckt stack_mirror") < text.index(".subckt lv_nmos_stack16")
    devices = sizes(path)
    assert devices == {
        "XND1": dict(model="sg13_lv_nmos", w=2.8, l=10.0, nf=1, mult=1, nets=["IN", "IN", "VSS", "VSS"], stack=16),
        "XNO1": dict(model="sg13_lv_nmos", w=0.3, l=10.0, nf=1, mult=2, nets=["OUT", "IN", "VSS", "VSS"], stack=4),
    }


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
