"""Admittance bench of one OTA against ideal fixtures"""

import math
import re
from pathlib import Path

import pytest

from benchrun import FIGURE, deck_setting, figures, fixture_parameters, load_module, run_bench, with_values

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sos"
DECK = BENCHES / "admittance.sp"
CASES = Path(__file__).parent / "cases"
SECTION = CASES / "sos_ideal.spice"
CROSS = CASES / "ota_lag_cx.spice"
POLE = CASES / "ota_lag_rc.spice"
GARBLED = CASES / "netlist_garbled.spice"

GM_TOLERANCE = 0.01
CLAG_TOLERANCE = 0.02
CIN_TOLERANCE = 0.02
IREF_TOLERANCE = 0.01
TARGETS_HZ = {"1khz": 1000.0, "100hz": 100.0, "10khz": 10000.0}
PER_TARGET = ["iref", "gm", "clag", "cin", "clag_c1", "gm_inn", "clag_inn", "cin_inn"]
UNITS = {"iref": "_na", "gm": "_ns", "clag": "_ff", "cin": "_ff", "clag_c1": "", "gm_inn": "_ns",
         "clag_inn": "_ff", "cin_inn": "_ff"}


ADMITTANCE = load_module(BENCHES / "admittance_deck.py")


def figure_name(quantity, label):
    return f"{quantity}_{label}{UNITS[quantity]}"


def all_figures():
    return [figure_name(quantity, label) for label in TARGETS_HZ for quantity in PER_TARGET]


def netlist(folder, ota, section=SECTION, section_values=None, ota_values=None):
    """Write the ideal section and a fixture OTA into one netlist, with some .param values changed."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sos_ideal_{ota.stem}.spice"
    parts = [with_values(section.read_text(), section.name, section_values or {}),
             with_values(ota.read_text(), ota.name, ota_values or {})]
    path.write_text("\n".join(parts))
    return path


def hand_iref(section, target_hz):
    return 2 * math.pi * target_hz * section["cap"] / section["k"]


def check_trim(values, section):
    for label, target in TARGETS_HZ.items():
        iref = values[figure_name("iref", label)] * 1e-9
        print(f"  {label}: hand iref {hand_iref(section, target) * 1e9:.5g} nA, bench {iref * 1e9:.5g} nA")
        assert iref == pytest.approx(hand_iref(section, target), rel=IREF_TOLERANCE)


def check_failed(values, label):
    failed_capacitance = ADMITTANCE.FAILED_CAPACITANCE_FF
    assert values[figure_name("gm", label)] == ADMITTANCE.FAILED_GM_NS
    assert values[figure_name("gm_inn", label)] == ADMITTANCE.FAILED_GM_NS
    for quantity in ("clag", "cin", "clag_inn", "cin_inn"):
        assert values[figure_name(quantity, label)] == failed_capacitance
    assert values[figure_name("clag_c1", label)] == pytest.approx(failed_capacitance * 1e-15 / ADMITTANCE.C1_F, rel=1e-5)


def no_figures(result):
    return not re.search(rf"^\w+ = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


# Generated deck

def test_deck_holds_the_lone_ota():
    print("reading the lone OTA of admittance.sp")
    body = DECK.read_text()
    for line in ["xota vdd 0 ota_inp ota_inn ota_out ota_ib wlr_ota",
                 "vinp ota_inp 0 dc 1.2 ac 0", "vinn ota_inn 0 dc 1.2 ac 0", "vhold ota_out 0 dc 1.2"]:
        assert re.search(rf"^{re.escape(line)}$", body, flags=re.MULTILINE), f"admittance.sp has no line '{line}'"

    # Keep device names out, since an extracted netlist renames them
    assert not re.search(r"@m|@x", body, flags=re.IGNORECASE)


# Sense and scale

def test_cross_capacitance_reads_as_negative_lag(tmp_path):
    # A capacitance from INP to the held OUT passes a leading current, so Clag reads -Cx
    section = fixture_parameters(SECTION, ["k", "cap"])
    ota = fixture_parameters(CROSS, ["gm_per_ampere", "c_cross", "c_inp", "c_inn"])
    values = figures(run_bench(DECK, netlist(tmp_path, CROSS), tmp_path), all_figures())
    check_trim(values, section)
    for label in TARGETS_HZ:
        gm = ota["gm_per_ampere"] * values[figure_name("iref", label)]
        clag = -ota["c_cross"] * 1e15
        cin = (ota["c_cross"] + ota["c_inp"]) * 1e15
        print(f"  {label}: hand gm {gm:.5g} nS, Clag {clag:.5g} fF, Cin {cin:.5g} fF")
        assert values[figure_name("gm", label)] == pytest.approx(gm, rel=GM_TOLERANCE)
        assert values[figure_name("clag", label)] == pytest.approx(clag, rel=CLAG_TOLERANCE)
        assert values[figure_name("cin", label)] == pytest.approx(cin, rel=CIN_TOLERANCE)
        assert values[figure_name("clag_c1", label)] == pytest.approx(clag * 1e-15 / ADMITTANCE.C1_F,
                                                                      rel=CLAG_TOLERANCE)

        # The inverting input sees no cross capacitance
        assert values[figure_name("gm_inn", label)] == pytest.approx(gm, rel=GM_TOLERANCE)
        assert abs(values[figure_name("clag_inn", label)]) <= CLAG_TOLERANCE * abs(clag)
        assert values[figure_name("cin_inn", label)] * 1e-15 == pytest.approx(ota["c_inn"], rel=CIN_TOLERANCE)


def test_rc_pole_reads_closed_form_lag(tmp_path):
    # gm / (1 + s tau) gives gm / (1 + (w tau)^2) and Clag = gm tau / (1 + (w tau)^2) at each target
    section = fixture_parameters(SECTION, ["k", "cap"])
    ota = fixture_parameters(POLE, ["gm_per_ampere", "tau", "c_inp", "c_inn"])
    values = figures(run_bench(DECK, netlist(tmp_path, POLE), tmp_path), all_figures())
    check_trim(values, section)
    for label, target in TARGETS_HZ.items():
        x = 2 * math.pi * target * ota["tau"]
        gm = ota["gm_per_ampere"] * values[figure_name("iref", label)] / (1 + x**2)
        clag = gm * ota["tau"] * 1e6
        print(f"  {label}: w tau {x:.4g}, hand gm {gm:.5g} nS, Clag {clag:.5g} fF")
        assert clag > 0
        for prefix in ("", "_inn"):
            assert values[figure_name(f"gm{prefix}", label)] == pytest.approx(gm, rel=GM_TOLERANCE)
            assert values[figure_name(f"clag{prefix}", label)] == pytest.approx(clag, rel=CLAG_TOLERANCE)
        assert values[figure_name("cin", label)] * 1e-15 == pytest.approx(ota["c_inp"], rel=CIN_TOLERANCE)
        assert values[figure_name("cin_inn", label)] * 1e-15 == pytest.approx(ota["c_inn"], rel=CIN_TOLERANCE)


# Trim limits

@pytest.mark.parametrize("bound, label, factor, trimmed", [
    ("i_max", "10khz", 1.004, True), ("i_max", "10khz", 1.006, False),
    ("i_min", "100hz", 1 / 1.004, True), ("i_min", "100hz", 1 / 1.006, False),
], ids=["10khz_within_tolerance_of_max", "10khz_past_max", "100hz_within_tolerance_of_min", "100hz_past_min"])
def test_trim_limits(tmp_path, bound, label, factor, trimmed):
    # Set k so that the target needs the bound times factor, while the trim stops at the bound
    section = fixture_parameters(SECTION, ["k", "cap"])
    ota = fixture_parameters(CROSS, ["gm_per_ampere"])
    limit = deck_setting(DECK, bound)
    k = 2 * math.pi * TARGETS_HZ[label] * section["cap"] / (limit * factor)
    print(f"{label} needs {limit * factor * 1e9:.5g} nA against a limit of {limit * 1e9:.5g} nA")
    path = netlist(tmp_path, CROSS, section_values={"k": k})
    values = figures(run_bench(DECK, path, tmp_path), all_figures())
    assert values[figure_name("iref", label)] == pytest.approx(limit * 1e9, rel=1e-5)
    assert values["gm_1khz_ns"] == pytest.approx(ota["gm_per_ampere"] * values["iref_1khz_na"], rel=GM_TOLERANCE)
    if trimmed:
        gm = ota["gm_per_ampere"] * limit * 1e9
        assert values[figure_name("gm", label)] == pytest.approx(gm, rel=GM_TOLERANCE)
    else:
        check_failed(values, label)


def test_failed_1khz_trim_prints_failing_figures(tmp_path):
    # At a k that puts 1 kHz at 250 nA only the 100 Hz trim reaches its target
    section = fixture_parameters(SECTION, ["k", "cap"])
    ota = fixture_parameters(CROSS, ["gm_per_ampere"])
    k = 2 * math.pi * 1000 * section["cap"] / 250e-9
    result = run_bench(DECK, netlist(tmp_path, CROSS, section_values={"k": k}), tmp_path)
    values = figures(result, all_figures())
    check_failed(values, "1khz")
    check_failed(values, "10khz")
    assert values["gm_100hz_ns"] == pytest.approx(ota["gm_per_ampere"] * values["iref_100hz_na"], rel=GM_TOLERANCE)
    log = (tmp_path / "admittance_tt" / "run.log").read_text()
    assert "trim to 1000 Hz failed" in log
    assert "trim to 10000 Hz failed" in log


# Runs that cannot give a figure

def test_missing_netlist_fails(tmp_path):
    result = run_bench(DECK, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert no_figures(result)


def test_garbled_netlist_fails(tmp_path):
    result = run_bench(DECK, GARBLED, tmp_path)
    assert result.returncode != 0
    assert no_figures(result)


@pytest.mark.parametrize("alone", [SECTION, CROSS], ids=["section_without_ota", "ota_without_section"])
def test_netlist_without_a_cell_fails(tmp_path, alone):
    result = run_bench(DECK, alone, tmp_path)
    assert result.returncode != 0
    assert no_figures(result)
