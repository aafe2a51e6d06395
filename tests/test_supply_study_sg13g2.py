"""Supply rejection study on ihp-sg13g2: kit settings, junction copies and the trim with cap_cmim"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "supply" / "run.py"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("supply_run_sg13g2", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

KIT = "ihp-sg13g2"
CMIM_UNIT_F = 1.5e-3 * 12.86 ** 2 * 1e-12 + 40e-18 * 4 * 12.86
IDEAL_GM_PER_AMPERE = 10.0
INJECTION_F = 100e-15
JUNCTION = CASES / "supply_ihp_junction.spice"

# The kit's own junction sizes for ng = 1: a drain of W x z1 and a perimeter of 2 (W + z1), with z1 = 0.34 um
W_UM = 4.0
Z1_UM = 0.34


@pytest.fixture(scope="module")
def models():
    return study.models_of(KIT)


def test_capacitor_from_vdd_to_out_reads_positive(models, tmp_path):
    print("measuring 100 fF from VDD to OUT with the ihp-sg13g2 models")
    g, c = study.admittance(models, CASES / "supply_cap_vdd_out.spice", "tt", 2e-9, tmp_path, KIT)
    assert c == pytest.approx(100e-15, rel=0.01)
    assert abs(g) < 1e-14


def test_every_device_has_junctions():
    text = JUNCTION.read_text() + (".subckt other A B\nXNB A A B B sg13_lv_nmos w=1u l=1u ng=1 m=1\n"
                                   "RX A B 1k\n.ends\n")
    assert study.junction_instances(text, KIT) == ["XPC2", "XNB"]
    with pytest.raises(study.StudyError, match="no instance with junction areas"):
        study.junction_instances(".subckt wlr_ota VDD VSS INP INN OUT IB\nRX VDD VSS 1k\n.ends\n", KIT)


def test_zeroing_gives_given_areas_in_place_of_computed_ones():
    text = JUNCTION.read_text().replace("ng=1 m=1", "ng=1 m=1 as=1p pd=3u")
    line = next(line for line in study.zero_junctions(text, "XPC2", KIT).splitlines() if line.startswith("XPC2"))
    assert line == "XPC2 OUT VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1e-49 ad=1e-49 ps=0 pd=0"


def test_junction_share_of_an_off_pmos(models, tmp_path):
    print("an off PMOS on OUT: computed junctions, the same given by hand, and none")
    computed = study.admittance(models, JUNCTION, "tt", 2e-9, tmp_path / "computed", KIT)
    area, perimeter = W_UM * Z1_UM * 1e-12, 2 * (W_UM + Z1_UM) * 1e-6
    by_hand = tmp_path / "by_hand.spice"
    by_hand.write_text(JUNCTION.read_text().replace(
        "ng=1 m=1", f"ng=1 m=1 as={area:.6e} ad={area:.6e} ps={perimeter:.6e} pd={perimeter:.6e}"))
    given = study.admittance(models, by_hand, "tt", 2e-9, tmp_path / "by_hand", KIT)
    zeroed_netlist = tmp_path / "zeroed.spice"
    zeroed_netlist.write_text(study.zero_junctions(JUNCTION.read_text(), "XPC2", KIT))
    zeroed = study.admittance(models, zeroed_netlist, "tt", 2e-9, tmp_path / "zeroed", KIT)
    print(f"  C computed {computed[1] * 1e15:.3f} fF, by hand {given[1] * 1e15:.3f} fF, "
          f"without junctions {zeroed[1] * 1e15:.3f} fF")
    assert given[1] == pytest.approx(computed[1], rel=0.01)
    assert 0.1e-15 < computed[1] - zeroed[1] < computed[1]


def test_trim_of_ideal_section_with_cmim(models, tmp_path):
    print("trimming two ideal transconductors on 15 and 11 cap_cmim units to 1 kHz")
    result = study.trim_section(models, CASES / "supply_ideal_ota.spice", "tt", tmp_path, KIT)
    gm = IDEAL_GM_PER_AMPERE * result["ib_a"]
    c1, c2 = 15 * CMIM_UNIT_F + INJECTION_F, 11 * CMIM_UNIT_F + INJECTION_F
    print(f"  IB {result['ib_a']:.4e} A, f0 {result['f0_hz']:.1f} Hz")
    assert gm == pytest.approx(2 * math.pi * 1e3 * math.sqrt(c1 * c2), rel=0.01)


def test_corners_follow_the_locked_ones():
    values = study._common("MODELS", "ss", JUNCTION, KIT)
    assert values["vdd"] == 1.08 and values["temp"] == 0 and values["vin"] == 0.6
    assert values["libraries"] == ".lib MODELS/cornerMOSlv.lib mos_ss\n.lib MODELS/cornerCAP.lib cap_wcs"
