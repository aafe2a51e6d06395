"""Section netlist read for the layout"""

from pathlib import Path

import pytest

from echolattice.blocks.sos_lowpass import _section_nets, section_elements, section_table
from echolattice.kit import Kit
from echolattice.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
PORTS = ["VDD", "VSS", "VIN", "VOUT", "IB1", "IB2"]


@pytest.fixture(scope="module")
def side():
    return section_table(Kit("sky130A")).unit_side_um


def test_elements_of_good_case():
    print("reading the elements of sos_layout_good.spice")
    ports, elements = section_elements(CASES / "sos_layout_good.spice")
    assert ports == PORTS
    assert list(elements) == ["x1", "x2", "xc1", "xc2"]
    assert elements["x2"].nets == ["VDD", "VSS", "V1", "VOUT", "VOUT", "IB2"] and elements["x2"].cell == "wlr_ota"
    assert elements["xc1"].nets == ["V1", "VSS"] and elements["xc1"].parameters["m"] == "20"


def test_nets_of_good_case(side):
    print(f"reading the section nets of sos_layout_good.spice with a {side} um unit")
    ports, pins, caps, counts = _section_nets(CASES / "sos_layout_good.spice", side)
    print(f"ports {ports}, pins {pins}, capacitors {caps}, units {counts}")
    assert ports == PORTS
    assert pins == {
        "x1": {"VDD": "VDD", "VSS": "VSS", "INP": "VIN", "INN": "VOUT", "OUT": "V1", "IB": "IB1"},
        "x2": {"VDD": "VDD", "VSS": "VSS", "INP": "V1", "INN": "VOUT", "OUT": "VOUT", "IB": "IB2"},
    }
    assert caps == ("V1", "VOUT", "VSS")
    assert counts == (20, 11)


@pytest.mark.parametrize("case, problem", [
    ("sos_layout_extra.spice", r"capacitors C1 and C2, not xc3$"),
    ("sos_layout_no_x2.spice", r"needs OTAs x1 and x2 of wlr_ota, and x2 is missing"),
    ("sos_layout_plates.spice", r"different bottom plates, VSS and VDD"),
    ("sos_layout_ota_nets.spice", r"x1 has 5 nets, the OTA has 6 ports"),
    ("sos_layout_other_first.spice", r"line 1: the first subcircuit is wlr_ota, not sos_lowpass"),
    ("sos_layout_no_subckt.spice", r"no sos_lowpass subcircuit"),
])
def test_bad_case_fails(side, case, problem):
    print(f"reading {case}, which must fail with '{problem}'")
    with pytest.raises(NetlistError, match=problem):
        _section_nets(CASES / case, side)
