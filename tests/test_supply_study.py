"""Supply rejection study: admittance reading, netlist rewriting, trim and failures"""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from echolattice.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "supply" / "run.py"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("supply_run", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

REWRITE = CASES / "supply_rewrite.spice"
MIM_UNIT_F = 2e-15 * (11.03 + 0.15) ** 2
IDEAL_GM_PER_AMPERE = 10.0
INJECTION_F = 100e-15


@pytest.fixture(scope="module")
def models():
    return Kit("sky130A").path("spice_lib")


# Admittance from VDD into OUT

def test_conversion_keeps_the_sign_of_the_imaginary_part():
    print("converting admittances of both signs")
    g, c = study.conductance_capacitance(2e-10, 2 * math.pi * 1e3 * 50e-15, 1e3)
    assert g == pytest.approx(2e-10)
    assert c == pytest.approx(50e-15)
    g, c = study.conductance_capacitance(-2e-10, -2 * math.pi * 1e3 * 50e-15, 1e3)
    assert g == pytest.approx(-2e-10)
    assert c == pytest.approx(-50e-15)


def test_conversion_at_zero_frequency_fails():
    with pytest.raises(study.StudyError, match="not positive"):
        study.conductance_capacitance(1e-10, 1e-12, 0.0)


def test_capacitor_from_vdd_to_out_reads_positive(models, tmp_path):
    print("measuring 100 fF from VDD to OUT")
    g, c = study.admittance(models, CASES / "supply_cap_vdd_out.spice", "tt", 4e-9, tmp_path)
    assert c == pytest.approx(100e-15, rel=0.01)
    assert abs(g) < 1e-14


def test_capacitor_from_out_to_vss_reads_zero(models, tmp_path):
    print("measuring 100 fF from OUT to VSS")
    g, c = study.admittance(models, CASES / "supply_cap_out_vss.spice", "tt", 4e-9, tmp_path)
    assert abs(c) < 0.01e-15
    assert abs(g) < 1e-14


def test_resistor_from_vdd_to_out_reads_positive_conductance(models, tmp_path):
    print("measuring 10 Gohm from VDD to OUT")
    g, c = study.admittance(models, CASES / "supply_res_vdd_out.spice", "tt", 4e-9, tmp_path)
    assert g == pytest.approx(100e-12, rel=0.01)
    assert abs(c) < 0.01e-15


def test_netlist_without_the_subcircuit_fails_in_ngspice(models, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other_cell A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.admittance(models, netlist, "tt", 4e-9, tmp_path / "run")


# Ngspice output

def test_figures_are_read_once_each():
    values = study.parse_figures("y_real = 5.9937E-11\ny_imag = -3.2e-11\n", ("y_real", "y_imag"))
    assert values == {"y_real": 5.9937e-11, "y_imag": -3.2e-11}


@pytest.mark.parametrize("log, reason", [
    ("y_real = 5.9937E-11\n", "0 lines of y_imag"),
    ("y_real = 1e-11\ny_real = 2e-11\ny_imag = 1e-12\n", "2 lines of y_real"),
    ("y_real = \ny_imag = 1e-12\n", "0 lines of y_real"),
    ("y_real = 1.2.3e-11\ny_imag = 1e-12\n", "not a number"),
    ("y_real = nan\ny_imag = 1e-12\n", "not a number"),
    ("y_real = 1e999\ny_imag = 1e-12\n", "y_real = 1e999"),
])
def test_garbled_output_fails(log, reason):
    with pytest.raises(study.StudyError, match=reason):
        study.parse_figures(log, ("y_real", "y_imag"))


# Trim

def trim_values(f0_hz, trimmed=1, ib_a=3.5e-9):
    return dict(trimmed=trimmed, trim_steps=3, f0_hz=f0_hz, ib_a=ib_a)


@pytest.mark.parametrize("f0_hz", [1004.9, 995.1])
def test_trim_just_inside_the_tolerance_passes(f0_hz):
    assert study.check_trim(trim_values(f0_hz), "tt")["f0_hz"] == f0_hz


@pytest.mark.parametrize("f0_hz", [1005.1, 994.9])
def test_trim_just_outside_the_tolerance_fails(f0_hz):
    with pytest.raises(study.StudyError, match="outside"):
        study.check_trim(trim_values(f0_hz), "tt")


def test_trim_that_ngspice_reports_unconverged_fails():
    with pytest.raises(study.StudyError, match="did not reach"):
        study.check_trim(trim_values(1000.0, trimmed=0), "tt")


def test_trimmed_bias_outside_the_search_range_fails():
    with pytest.raises(study.StudyError, match="outside"):
        study.check_trim(trim_values(1000.0, ib_a=250e-9), "tt")


def ideal_section(gm, frequency, source):
    """VOUT over VIN or VDD of two ideal OTAs with 100 fF from VDD into each output."""
    s = 2j * math.pi * frequency
    c1, c2 = 20 * MIM_UNIT_F, 11 * MIM_UNIT_F
    matrix = np.array([[s * (c1 + INJECTION_F), gm], [-gm, s * (c2 + INJECTION_F) + gm]])
    drive = np.array([gm, 0]) if source == "vin" else np.array([s * INJECTION_F, s * INJECTION_F])
    return 20 * math.log10(abs(np.linalg.solve(matrix, drive)[1]))


def test_trim_of_ideal_section_and_its_response(models, tmp_path):
    print("trimming two ideal transconductors to 1 kHz")
    result = study.trim_section(models, CASES / "supply_ideal_ota.spice", "tt", tmp_path)
    gm = IDEAL_GM_PER_AMPERE * result["ib_a"]
    target_gm = 2 * math.pi * 1e3 * math.sqrt(20 * 11 * (1 + INJECTION_F / (20 * MIM_UNIT_F))
                                              * (1 + INJECTION_F / (11 * MIM_UNIT_F))) * MIM_UNIT_F
    print(f"  IB {result['ib_a']:.4e} A, f0 {result['f0_hz']:.1f} Hz")
    assert gm == pytest.approx(target_gm, rel=0.006)
    for name, source, frequency in (("vin_1k_db", "vin", 1e3), ("vdd_1k_db", "vdd", 1e3),
                                    ("vin_1m_db", "vin", 1e6), ("vdd_1m_db", "vdd", 1e6)):
        assert result[name] == pytest.approx(ideal_section(gm, frequency, source), abs=0.05), name


def test_trim_that_overshoots_fails_after_its_step_count(models, tmp_path):
    print("trimming a transconductor whose gm grows as IB^1.9")
    with pytest.raises(study.StudyError, match=f"within {study.TRIM_STEPS} of {study.TRIM_STEPS} steps"):
        study.trim_section(models, CASES / "supply_overshoot_ota.spice", "tt", tmp_path)


# Netlist rewriting

def test_junction_instances_are_listed_in_order():
    assert study.junction_instances(REWRITE.read_text()) == ["XPM2", "XPC2", "XNO1", "XNC1", "XNO2", "XNC2"]


def test_netlist_without_junctions_fails():
    with pytest.raises(study.StudyError, match="no instance with junction areas"):
        study.junction_instances(".subckt wlr_ota VDD VSS INP INN OUT IB\nXNB A A VSS VSS nfet L=1 W=1\n.ends\n")


def test_zeroing_changes_only_the_named_instance():
    text = REWRITE.read_text()
    rewritten = study.zero_junctions(text, "XPC2")
    lines = {line.split()[0]: line for line in rewritten.splitlines() if line.startswith("X")}
    for key in ("ad", "as", "pd", "ps"):
        assert f" {key}=0 " in lines["XPC2"] + " "
        assert f" {key}='" in lines["XPM2"]
    assert "nrd='0.29 / W'" in lines["XPC2"]
    assert len(lines) == 7
    assert study.zero_junctions(rewritten, "XPM2").count("ad=0") == 2


def test_zeroing_a_missing_instance_fails():
    with pytest.raises(study.StudyError, match="0 instances named XPC9"):
        study.zero_junctions(REWRITE.read_text(), "XPC9")


def test_zeroing_an_instance_without_junctions_fails():
    with pytest.raises(study.StudyError, match="XNB has no ad, as, pd, ps"):
        study.zero_junctions(REWRITE.read_text(), "XNB")


def test_zeroing_a_garbled_netlist_fails():
    with pytest.raises(study.StudyError, match="continuation"):
        study.zero_junctions("+ ad=1\n" + REWRITE.read_text(), "XPC2")


def test_stack_probe_reads_the_current_at_the_diode_node():
    rewritten = study.stack_probe(REWRITE.read_text())
    assert "VSTACKPROBE PG STACK_PROBE_NODE 0\n.ends" in rewritten
    assert any(line.startswith("XNC2 STACK_PROBE_NODE VCN NO2 VSS ") for line in rewritten.splitlines())


def test_stack_sink_replaces_both_devices():
    rewritten = study.stack_sink(REWRITE.read_text(), 9.5e-9)
    names = [line.split()[0] for line in rewritten.splitlines() if line[:1] in "XI"]
    assert "XNO2" not in names and "XNC2" not in names
    assert "ISTACKSINK PG VSS DC 9.500000000e-09" in rewritten
    other = study.stack_sink(REWRITE.read_text(), 9.5e-9, study.OTHER_STACK)
    assert "ISTACKSINK OUT VSS DC" in other and "XNC2 PG" in other


@pytest.mark.parametrize("current", [0.0, -1e-9, float("nan")])
def test_stack_sink_of_no_current_fails(current):
    with pytest.raises(study.StudyError, match="not a positive number"):
        study.stack_sink(REWRITE.read_text(), current)


def test_stack_that_is_not_a_stack_fails():
    text = REWRITE.read_text().replace("XNC2 PG VCN NO2 VSS", "XNC2 PG VCN NO1 VSS")
    with pytest.raises(study.StudyError, match="no stack"):
        study.stack_sink(text, 9.5e-9)


def test_stack_without_its_lower_device_fails():
    text = REWRITE.read_text().replace("XNO2 NO2 D2 VSS VSS", "XNX2 NO2 D2 VSS VSS")
    with pytest.raises(study.StudyError, match="0 instances named XNO2"):
        study.stack_probe(text)


# Shares

def test_shares_add_up_to_the_total():
    total = (50e-12, 5e-15)
    zeroed = {"XPC2": (50e-12, 4.4e-15), "XNO2": (49.9e-12, 4.9e-15), "XNC2": (49.6e-12, 3.8e-15)}
    without_stack = (-3e-12, -22e-15)
    rows = {item: (g, c) for item, _, g, c in study.shares(total, zeroed, without_stack)}
    assert rows["XPC2"][1] == pytest.approx(0.6e-15)
    assert rows["XNC2"] == (pytest.approx(0.4e-12), pytest.approx(1.2e-15))
    assert rows["XNO2+XNC2"][0] == pytest.approx(53e-12 - 0.1e-12 - 0.4e-12)
    assert rows["XNO2+XNC2"][1] == pytest.approx(27e-15 - 0.1e-15 - 1.2e-15)
    assert sum(g for g, _ in rows.values()) == pytest.approx(total[0])
    assert sum(c for _, c in rows.values()) == pytest.approx(total[1])
    assert rows["remainder"][1] == pytest.approx(5e-15 - 0.6e-15 - 27e-15)


def test_shares_without_a_stack_member_fail():
    with pytest.raises(study.StudyError, match="XNC2"):
        study.shares((1e-12, 1e-15), {"XNO2": (1e-12, 1e-15)}, (0.0, 0.0))


# Command line

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT,
                          timeout=120)


def test_missing_netlist_fails(tmp_path):
    result = run_script("--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out"))
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "FAILED" in result.stderr and "not found" in result.stderr
    assert not (tmp_path / "out" / "shares.csv").exists()


def test_unknown_corner_fails(tmp_path):
    result = run_script("--netlist", str(REWRITE), "--corners", "tt,nokit", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_netlist_older_than_its_schematic_fails(tmp_path):
    schematic = tmp_path / "wlr_ota.sch"
    schematic.write_text("v {xschem version=3.4.5}\n")
    netlist = tmp_path / "wlr_ota.spice"
    netlist.write_text(f"** sch_path: {schematic}\n" + REWRITE.read_text())
    os.utime(netlist, (1_000_000, 1_000_000))
    os.utime(schematic, (1_000_001, 1_000_001))
    with pytest.raises(study.StudyError, match="older than its schematic"):
        study.provenance(netlist)
    os.utime(schematic, (999_999, 999_999))
    assert study.provenance(netlist)["schematic_blob"] == study.git_blob(schematic)


def test_blob_id_matches_git():
    result = subprocess.run(["git", "hash-object", str(REWRITE)], capture_output=True, text=True, check=True)
    assert study.git_blob(REWRITE) == result.stdout.strip()
