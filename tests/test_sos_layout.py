"""Section layout"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from echolattice import Kit
from echolattice.blocks.sos_lowpass import draw
from echolattice.check.enclosure import check
from echolattice.devices import DeviceLibrary

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PORTS = ("VDD", "VSS", "VIN", "VOUT", "IB1", "IB2")
LABEL_LAYERS = {"met2": (69, 5), "met3": (70, 5)}
EDGE_TOLERANCE = 1.0


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def section(section_build):
    layout = db.Layout()
    layout.read(str(section_build / "sos_lowpass.gds"))
    return layout, layout.top_cell()


def top_labels(layout, cell):
    """Labels of the top cell alone, as {text: [(layer, x, y)]} in um."""
    found = {}
    for metal, (number, datatype) in LABEL_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found.setdefault(shape.text_string, []).append((metal, point.x * layout.dbu, point.y * layout.dbu))
    return found


def unit_instances(layout, cell):
    return [instance for instance in cell.each_inst() if instance.cell.name.startswith("mim_")]


def test_each_port_is_labelled_once_at_the_edge(section):
    layout, cell = section
    box = cell.dbbox()
    labels = top_labels(layout, cell)
    for port in PORTS:
        print(f"port {port}: {labels.get(port)}")
        assert len(labels.get(port, [])) == 1, f"port {port} has {len(labels.get(port, []))} labels in the top cell"
        _, x, _ = labels[port][0]
        assert min(abs(x - box.left), abs(x - box.right)) <= EDGE_TOLERANCE, f"port {port} is not at the left or right edge"


def test_inner_node_is_labelled_and_ota_ports_are_not(section):
    layout, cell = section
    labels = top_labels(layout, cell)
    print(f"top-cell labels: {sorted(labels)}")
    assert "V1" in labels
    assert set(labels) == set(PORTS) | {"V1"}

    # Check that no OTA copy keeps a port label of its own
    for child in cell.each_child_cell():
        child_cell = layout.cell(child)
        leftover = top_labels(layout, child_cell)
        print(f"{child_cell.name}: {sorted(leftover)}")
        assert not leftover


def test_units_match_the_netlist(section, section_build):
    layout, cell = section
    text = (section_build / "sos_lowpass.spice").read_text()
    assert "MF=36 m=36" in text and "MF=24 m=24" in text
    count = len(unit_instances(layout, cell))
    print(f"{count} MIM units in the layout, 36 + 24 in the netlist")
    assert count == 60


def test_halved_c1_draws_ten_units(kit, section_build, tmp_path):
    library = DeviceLibrary(kit, section_build.parent.parent / "devices")
    ota = section_build.parent / "wlr_ota" / "wlr_ota.spice"
    layout, cell, plan = draw(kit, CASES / "sos_netlist_c1_10.spice", ota, library)
    count = len(unit_instances(layout, cell))
    print(f"C1 {plan.c1_units} units, C2 {plan.c2_units} units, {count} placed, columns {plan.columns}")
    assert (plan.c1_units, plan.c2_units, count) == (10, 11, 21)


def test_centroids_lie_within_a_column(section_build):
    text = (section_build / "build.out").read_text()
    line = next(line for line in text.splitlines() if "centroids" in line)
    offset = float(line.split("centroids ")[1].split(" um")[0])
    print(line)
    assert offset < 1.0


def test_every_device_is_guarded(section_build):
    faults, summary = check(section_build / "sos_lowpass.gds", "sky130A", all_guarded=True)
    print(summary)
    assert not faults
    assert "4 rings" in summary and "0 devices outside all rings" in summary


def test_draw_without_netlists_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "echolattice", "draw", "sos", "--kit", "sky130A", "--root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode == 1
    assert "does not exist" in result.stderr and "Traceback" not in result.stderr
    assert not list(tmp_path.rglob("*.gds"))
