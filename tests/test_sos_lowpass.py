"""Second-order section mapping, netlist and symbol"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import figures, run_bench
from echolattice import Kit, blocks
from echolattice import netlist as netlist_module
from echolattice.blocks.sos_lowpass import SectionError, section_table
from echolattice.netlist import NetlistError, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "xschem" / "sos_lowpass.sch"
SYMBOL = ROOT / "xschem" / "sos_lowpass.sym"
PORTS = ["VDD", "VSS", "VIN", "VOUT", "IB1", "IB2"]
IOPIN = re.compile(r"^C\s+\{iopin\.sym\}.*\blab=(\S+?)[\s}]")

# Kit figures of the sky130A section table
LAG = 1.175
C1_UNITS = 36
TOLERANCE = 0.03
SAFE_RATIO = 1.5
DEFAULT_Q = 0.96
DEFAULT_UNITS = 24
SAFE_UNITS_MAX = 36


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def drawn(units):
    return LAG * math.sqrt(units / C1_UNITS)


def q_safe_max():
    # Take the largest q that still rounds to the largest safe unit count
    return LAG * math.sqrt((SAFE_UNITS_MAX + 0.5) / C1_UNITS)


def cap_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"X{name} ")]
    assert len(lines) == 1, text
    return lines[0]


def fake_export(case):
    def export(kit, block, outdir, schematic_dir=None):
        Path(outdir).mkdir(parents=True, exist_ok=True)
        path = Path(outdir) / f"{block}.spice"
        shutil.copy(CASES / case, path)
        return path
    return export


def test_default_q_maps_to_twenty_four_units(kit):
    section = blocks.sos_lowpass(kit)
    print(section)
    assert (section.kit, section.cap, section.q) == ("sky130A", "mim", DEFAULT_Q)
    assert (section.c1_units, section.c2_units) == (36, 24)
    assert section.unit_pf == pytest.approx(0.25)
    assert section.c1_pf == pytest.approx(9.0) and section.c2_pf == pytest.approx(6.0)
    assert section.q_drawn == pytest.approx(drawn(24))
    assert section.safe_ratio == SAFE_RATIO
    with pytest.raises(AttributeError):
        section.c2_units = 12


def test_kit_name_is_accepted():
    assert blocks.sos_lowpass("sky130A", q=1.1).c2_units == 32


@pytest.mark.parametrize("units", [4, SAFE_UNITS_MAX])
def test_drawn_ends_pass(kit, units):
    print(f"q {drawn(units):.5f} drawn with {units} units")
    section = blocks.sos_lowpass(kit, q=drawn(units))
    assert section.c2_units == units
    assert section.q_drawn == pytest.approx(drawn(units))


def test_reachable_ends(kit):
    # Check the lower end, set by the tolerance around 4 units, and the upper end, set by the safe bias ratio
    low = drawn(4) / (1 + TOLERANCE)
    high = q_safe_max()
    print(f"reachable q {low:.5f} to {high:.5f}")
    assert blocks.sos_lowpass(kit, q=low + 1e-4).c2_units == 4
    assert blocks.sos_lowpass(kit, q=high - 1e-4).c2_units == SAFE_UNITS_MAX
    with pytest.raises(SectionError, match=r"below the least drawn q 0\.3917 \(4 C2 units\).*0\.3803 to 1\.183"):
        blocks.sos_lowpass(kit, q=low - 1e-4)
    with pytest.raises(SectionError, match=r"safe bias ratio IB1 / IB2 would be 0\.973, below 1.*0\.3803 to 1\.183"):
        blocks.sos_lowpass(kit, q=high + 1e-4)


def test_q_past_the_range_fails_on_units(kit):
    with pytest.raises(SectionError, match=r"needs 40\.5\d* C2 units, outside 4 to 40.*0\.3803 to 1\.183"):
        blocks.sos_lowpass(kit, q=LAG * math.sqrt(40.5 / C1_UNITS) + 1e-4)


# Safe bias ratio

def test_safe_ratio_limit(kit):
    # 36 units keep a safe ratio of 1.5 * 24 / 36 = 1, and 37 units would leave 0.973, below equal bias
    inside = blocks.sos_lowpass(kit, q=drawn(SAFE_UNITS_MAX))
    print(f"q {drawn(SAFE_UNITS_MAX):.5f}: {inside.c2_units} units, safe ratio {inside.safe_ratio:.5f}")
    assert inside.c2_units == SAFE_UNITS_MAX
    assert inside.safe_ratio == pytest.approx(SAFE_RATIO * DEFAULT_UNITS / SAFE_UNITS_MAX)
    assert inside.safe_ratio >= 1
    message = (r"q 1\.1912\d* draws 37 C2 units \(q 1\.191\), whose safe bias ratio IB1 / IB2 would be 0\.973, below 1: "
               r"the kit's safe ratio 1\.5 holds at 24 units, so q may not exceed 1\.183, the largest q drawn with 36 units")
    with pytest.raises(SectionError, match=message):
        blocks.sos_lowpass(kit, q=drawn(SAFE_UNITS_MAX + 1))


@pytest.mark.parametrize("units", [(26, 36), (36, 26)], ids=["rising", "falling"])
def test_safe_ratio_scales_above_default_q(kit, units):
    sections = [blocks.sos_lowpass(kit, q=drawn(count)) for count in units]
    for section in sections:
        hand = SAFE_RATIO * (drawn(DEFAULT_UNITS) / section.q_drawn) ** 2
        print(f"{section.c2_units} units, q {section.q_drawn:.4f}: safe ratio {section.safe_ratio:.4f}, hand {hand:.4f}")
        assert section.safe_ratio == pytest.approx(hand)
    small, large = sorted(sections, key=lambda section: section.q_drawn)
    assert small.safe_ratio == pytest.approx(SAFE_RATIO * 24 / 26)
    assert large.safe_ratio == pytest.approx(SAFE_RATIO * 24 / 36)


@pytest.mark.parametrize("units", [4, 6, DEFAULT_UNITS])
def test_safe_ratio_holds_at_the_kit_value_below_default_q(kit, units):
    section = blocks.sos_lowpass(kit, q=drawn(units))
    print(f"{units} units: safe ratio {section.safe_ratio}")
    assert section.safe_ratio == SAFE_RATIO


def test_other_cap_fails(kit):
    with pytest.raises(SectionError, match=r"cap 'poly' is not available.*reachable q on sky130A: 0\.3803 to 1\.183"):
        blocks.sos_lowpass(kit, cap="poly")


def test_uncharacterised_kit_fails():
    with pytest.raises(SectionError, match="kit ihp-sg13g2 has no \\[section\\] table: the section is not characterised on ihp-sg13g2"):
        blocks.sos_lowpass(Kit("ihp-sg13g2"))


@pytest.mark.parametrize("q", [0, -1, float("nan"), float("inf"), "1", True, [1.0]])
def test_bad_q_fails(kit, q):
    print(f"q {q!r}")
    with pytest.raises(SectionError, match="not a finite positive number.*reachable q on sky130A"):
        blocks.sos_lowpass(kit, q=q)


def test_huge_q_fails(kit):
    with pytest.raises(SectionError, match="needs inf C2 units"):
        blocks.sos_lowpass(kit, q=1e300)


@pytest.mark.parametrize("key, value, message", [
    ("lag_factor", None, "has no lag_factor"),
    ("c1_units", 36.0, "c1_units = 36.0 is not a whole number"),
    ("unit_pf", "0.25", "unit_pf = '0.25' is not a number"),
    ("q_tolerance", float("nan"), "q_tolerance = nan is not a number"),
    ("lag_factor", 0.0, "lag_factor = 0.0 must be positive"),
    ("q_tolerance", -0.01, "q_tolerance = -0.01 must not be negative"),
    ("c2_units_min", 41, "c2_units_min 41 exceeds c2_units_max 40"),
    ("safe_ratio", None, "has no safe_ratio"),
    ("safe_ratio", "1.5", "safe_ratio = '1.5' is not a number"),
    ("safe_ratio", 0.99, "safe_ratio = 0.99 must be at least 1"),
    ("c2_units_max", 10, "the default q 0.96 draws 24 C2 units, outside 4 to 10"),
    ("default_q", None, "has no default_q"),
    ("default_q", 0.0, "default_q = 0.0 must be positive"),
])
def test_garbled_table_fails(key, value, message):
    print(f"[section] {key} = {value!r}")
    kit = Kit("sky130A")
    if value is None:
        del kit.data["section"][key]
    else:
        kit.data["section"][key] = value
    with pytest.raises(SectionError, match=re.escape(message)):
        blocks.sos_lowpass(kit)


def test_table_reads_kit_file(kit):
    table = section_table(kit)
    assert (table.unit_side_um, table.c2_units_min, table.c2_units_max) == (11.03, 4, 40)
    assert (table.lag_factor, table.q_tolerance, table.safe_ratio, table.default_q) == (LAG, TOLERANCE, SAFE_RATIO, DEFAULT_Q)


def test_symbol_pins_match_schematic_ports():
    ports = [match.group(1) for line in SCHEMATIC.read_text().splitlines() if (match := IOPIN.match(line))]
    print(f"schematic ports {ports}")
    assert ports == PORTS
    assert symbol_pins(SYMBOL) == PORTS


@pytest.mark.parametrize("q, units", [(1.0, 26), (1.1, 32)])
def test_write_netlist_sets_c2(kit, tmp_path, q, units):
    print(f"q {q}: exporting the section with xschem")
    path = blocks.sos_lowpass(kit, q=q).write_netlist(tmp_path)
    text = path.read_text()
    assert re.search(r"^\.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2\s*$", text, re.M)
    assert re.search(r"^\.subckt wlr_ota VDD VSS INP INN OUT IB\s*$", text, re.M)
    assert "x1 VDD VSS VIN VOUT V1 IB1 wlr_ota" in text
    assert "x2 VDD VSS V1 VOUT VOUT IB2 wlr_ota" in text
    assert cap_line(text, "C1") == "XC1 V1 VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=36 m=36"
    assert cap_line(text, "C2") == f"XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF={units} m={units}"


@pytest.mark.parametrize("case, message", [
    ("sos_netlist_c2_no_m.spice", "capacitor C2 carries no m"),
    ("sos_netlist_c2_mf_differs.spice", "capacitor C2 has MF=11 but m=12"),
    ("sos_netlist_c1_10.spice", "C1 has 10 units in the schematic, the kit's section table says 36"),
    ("sos_netlist_c2_side.spice", "capacitor C2 has W=10, the kit's unit side is 11.03"),
])
def test_write_netlist_rejects_garbled_capacitors(kit, tmp_path, monkeypatch, case, message):
    print(f"writing over {case}, which must fail")
    monkeypatch.setattr(netlist_module, "export", fake_export(case))
    with pytest.raises(NetlistError, match=re.escape(message)):
        blocks.sos_lowpass(kit, q=1.1).write_netlist(tmp_path)


def test_write_netlist_checks_change_landed(kit, tmp_path, monkeypatch):
    print("dropping the C2 write, which must fail")
    monkeypatch.setattr(netlist_module, "export", fake_export("sos_netlist_small.spice"))
    monkeypatch.setattr(Path, "write_text", lambda self, text, *args, **kwargs: len(text))
    with pytest.raises(NetlistError, match="C2 reads 11 units after writing 32"):
        blocks.sos_lowpass(kit, q=1.1).write_netlist(tmp_path)


def run(*arguments):
    print("python -m echolattice " + " ".join(arguments), flush=True)
    return subprocess.run([sys.executable, "-m", "echolattice", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_build_sos_writes_netlists_layout_and_lef(section_build):
    print(f"reading the section build in {section_build}")
    text = (section_build / "sos_lowpass.spice").read_text()
    assert ".subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2" in text
    assert ".subckt wlr_ota VDD VSS INP INN OUT IB" in text
    assert cap_line(text, "C2").endswith("MF=24 m=24")
    assert (section_build.parent / "wlr_ota" / "wlr_ota.spice").is_file()
    assert (section_build / "sos_lowpass.gds").is_file()
    assert "MACRO sos_lowpass" in (section_build / "sos_lowpass.lef").read_text()
    assert "C1 36 units and C2 24 units" in (section_build / "build.out").read_text()


def test_build_sos_on_uncharacterised_kit_fails(tmp_path):
    result = run("build", "sos", "--kit", "ihp-sg13g2", "--root", str(tmp_path))
    print(result.stderr)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().splitlines() == [
        "echolattice: kit ihp-sg13g2 has no [section] table: the section is not characterised on ihp-sg13g2, "
        "so no q is reachable"
    ]
    assert not list(tmp_path.rglob("*.spice"))


def test_lag_factor_matches_ac_bench(kit, tmp_path):
    # Renew lag_factor in the kit file when this fails after an OTA change
    table = section_table(kit)
    section = blocks.sos_lowpass(kit)
    netlist = section.write_netlist(tmp_path / "netlist")
    deck = Path(__file__).resolve().parent.parent / "benches" / "sos" / "ac.sp"
    peak_db = figures(run_bench(deck, netlist, tmp_path / "run"), ["peak_db"])["peak_db"]

    # Take the Q of an ideal section with the same peak
    peak = 10 ** (peak_db / 20)
    q_peak = math.sqrt((peak * peak + peak * math.sqrt(peak * peak - 1)) / 2)
    measured = q_peak / math.sqrt(section.c2_units / section.c1_units)
    print(f"peak {peak_db:.4f} dB at tt, ideal Q {q_peak:.4f}, lag factor {measured:.4f}, kit {table.lag_factor}")
    assert measured == pytest.approx(table.lag_factor, rel=0.01)
