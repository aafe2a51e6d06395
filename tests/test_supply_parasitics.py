"""Parasitic shares of the supply ripple: capacitors, shares, ranking and failures"""

import cmath
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import fixture_parameters

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "supply" / "parasitics.py"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("supply_parasitics", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

ORDERED = CASES / "supply_parasitics.spice"
SWAPPED = CASES / "supply_parasitics_swapped.spice"
NO_CAPS = CASES / "supply_parasitics_no_caps.spice"
STUDIED = {"C1", "C2", "CVDD_OUT", "CVDD_V1"}
IREF_NA = 4.0
RUN_GUARD_S = 300


# Hand calculation of the fixture

def response(values, removed=None):
    """VOUT/VDD at 1 kHz of the fixture from its two node equations, with one capacitor set to 0."""
    c = {name: (0.0 if name == removed else value) for name, value in values.items()}
    s = 2j * math.pi * study.F_RIPPLE
    v1 = s * c["CVDD_V1"] / (1 / c["r_v1"] + s * (c["C1"] + c["CVDD_V1"]))
    coupling = c["CVDD_OUT"] + c["CSMALL"]
    return (s * coupling + c["gm"] * v1) / (1 / c["r_out"] + s * (c["C2"] + coupling))


def fixture_values(path):
    """The fixture's capacitors as the study reads them, with its resistors and gm."""
    kept, skipped, _ = study.capacitors(path.read_text(), 0.0)
    values = {capacitor.name: capacitor.farads for capacitor in kept + skipped}
    values.update(fixture_parameters(path, ("r_v1", "r_out", "gm")))
    return values


# Runs of the study on both fixtures

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the study on both orders of the fixture at once, as two ngspice processes, and keep each output."""
    started = {}
    for path in (ORDERED, SWAPPED):
        out = tmp_path_factory.mktemp(path.stem)
        print(f"running the study on {path.name} into {out}", flush=True)
        started[path] = (out, subprocess.Popen(
            [sys.executable, str(SCRIPT), "--netlist", str(path), "--corner", "tt", "--iref-na", str(IREF_NA),
             "--out", str(out)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))

    # Wait for both before judging either, so that no run is left behind
    finished, problems = {}, []
    for path, (out, process) in started.items():
        try:
            finished[path] = process.communicate(timeout=RUN_GUARD_S)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            problems.append(f"the study on {path.name} did not finish within {RUN_GUARD_S} s")
            continue
        print(finished[path][0], flush=True)
        if process.returncode != 0:
            problems.append(f"the study on {path.name} exited with {process.returncode}:\n{finished[path][1]}")
    if problems:
        pytest.fail("\n".join(problems))
    return {path: dict(stdout=finished[path][0], log=(out / "tt" / "run.log").read_text(),
                       shares_csv=(out / "tt" / "shares.csv").read_text())
            for path, (out, _) in started.items()}


def table_order(stdout):
    """Capacitor names of the printed table, top row first."""
    lines = stdout.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("capacitor "))
    names = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        names.append(line.split()[0])
    return names


@pytest.mark.parametrize("path", [ORDERED, SWAPPED], ids=["ordered", "swapped"])
def test_shares_match_the_hand_calculation(runs, path):
    print(f"comparing the shares of {path.name} with the node equations")
    values = fixture_values(path)
    kept, _, _ = study.capacitors(path.read_text())
    base, without = study.parse_results(runs[path]["log"], kept)
    expected_base = response(values)
    print(f"  base {abs(base) * 1e3:.4f} mV/V, node equations {abs(expected_base) * 1e3:.4f} mV/V")
    assert abs(base - expected_base) < 0.01 * abs(expected_base)
    shares = dict((capacitor.name, value) for capacitor, value in study.ranked(kept, base, without))
    for name in STUDIED:
        expected = study.share(expected_base, response(values, removed=name))
        print(f"  {name}: {shares[name] * 1e3:.4f} mV/V, node equations {expected * 1e3:.4f} mV/V")
        assert shares[name] == pytest.approx(expected, rel=0.01)

    # Check that the two couplings differ clearly, the smaller capacitor with the larger share
    assert values["CVDD_V1"] < values["CVDD_OUT"]
    assert shares["CVDD_V1"] > 1.5 * shares["CVDD_OUT"] > 0


@pytest.mark.parametrize("path", [ORDERED, SWAPPED], ids=["ordered", "swapped"])
def test_larger_share_ranks_first_in_either_order(runs, path):
    print(f"reading the ranking of {path.name}")
    names = table_order(runs[path]["stdout"])
    print(f"  printed order {', '.join(names)}")
    assert names[:2] == ["CVDD_V1", "CVDD_OUT"]
    assert set(names) == STUDIED
    csv_names = [line.split(",")[0] for line in runs[path]["shares_csv"].splitlines()[1:]]
    assert csv_names == names


def test_capacitor_below_the_threshold_is_skipped(runs):
    print("checking that CSMALL of 0.4 fF is neither simulated nor listed")
    result = runs[ORDERED]
    assert "CSMALL" not in result["stdout"]
    assert "c.xdut.csmall" not in result["log"].lower()
    assert "4 capacitors of at least 0.5 fF, 1 below it (0.400 fF together)" in result["stdout"]


def test_printed_summary_adds_up(runs):
    print("reading the base and the sum of shares from the printed summary")
    stdout = runs[ORDERED]["stdout"]
    base = re.search(r"^base \|VOUT/VDD\| = (\S+) mV/V = (\S+) dB$", stdout, re.M)
    total = re.search(r"^sum of all 4 shares = (\S+) mV/V = (\S+) % of the base$", stdout, re.M)
    assert base and total
    assert float(base.group(2)) == pytest.approx(20 * math.log10(float(base.group(1)) * 1e-3), abs=0.01)
    assert float(total.group(2)) == pytest.approx(100 * float(total.group(1)) / float(base.group(1)), abs=0.01)


# Shares and ranking

def test_share_projects_the_change_on_the_base():
    print("projecting changes along and across the base")
    assert study.share(1 + 1j, 0.5 + 0.5j) == pytest.approx(math.sqrt(2) / 2)
    assert study.share(1 + 0j, 1 + 0.5j) == pytest.approx(0.0)
    assert study.share(1 + 0j, 1.25 + 0j) == pytest.approx(-0.25)
    base = cmath.rect(2e-3, 0.7)
    assert study.share(base, 0) == pytest.approx(abs(base))


def capacitor(name, farads=1e-15):
    return study.Capacitor(name, "VDD", "VOUT", farads)


@pytest.mark.parametrize("order", [("CA", "CB"), ("CB", "CA")])
def test_ranking_puts_the_greater_share_first(order):
    print(f"ranking two unequal shares listed as {', '.join(order)}")
    responses = {"CA": 0.9 + 0j, "CB": 0.6 + 0j}
    rows = study.ranked([capacitor(name) for name in order], 1 + 0j, [responses[name] for name in order])
    assert [row[0].name for row in rows] == ["CB", "CA"]
    assert [row[1] for row in rows] == pytest.approx([0.4, 0.1])


# Capacitors of the netlist

def section(*lines, ports="VDD VSS VIN VOUT IB1 IB2"):
    return "\n".join(["* test", f".subckt sos_lowpass {ports}", *lines, ".ends"]) + "\n"


@pytest.mark.parametrize("value, kept", [("0.51f", True), ("0.49f", False), ("5.1e-16", True), ("4.9e-16", False)])
def test_threshold_keeps_capacitors_just_above_it(value, kept):
    print(f"reading a capacitor of {value} against 0.5 fF")
    found, skipped, _ = study.capacitors(section("CBIG VDD VOUT 1p", f"CEDGE VDD VOUT {value}"), 0.5)
    assert ("CEDGE" in [c.name for c in found]) is kept
    assert ("CEDGE" in [c.name for c in skipped]) is not kept


def test_fixture_capacitors_and_threshold():
    print(f"reading the capacitors of {ORDERED.name}")
    kept, skipped, outside = study.capacitors(ORDERED.read_text())
    assert {c.name for c in kept} == STUDIED
    assert [c.name for c in skipped] == ["CSMALL"]
    assert outside == 0
    assert {c.name: c.farads for c in kept}["CVDD_V1"] == pytest.approx(15e-15)
    kept, skipped, _ = study.capacitors(ORDERED.read_text(), 0.3)
    assert "CSMALL" in {c.name for c in kept} and not skipped


def test_capacitors_outside_the_section_are_counted():
    text = "CTOP a 0 1p\n" + section("CIN VDD VOUT 1p")
    kept, _, outside = study.capacitors(text)
    assert [c.name for c in kept] == ["CIN"] and outside == 1


@pytest.mark.parametrize("text, reason", [
    (section("RONLY VDD VOUT 1k"), "no capacitor of at least 0.5 fF"),
    (section("CTINY VDD VOUT 0.1f"), r"no capacitor of at least 0.5 fF \(1 below it\)"),
    (section("CX VDD VOUT 1p m=2"), "not NAME NET NET VALUE"),
    (section("CX VDD VOUT {cx}"), "not a plain SPICE number"),
    (section("CX VDD VOUT 1p", "cx VDD VSS 1p"), "appears twice"),
    (section("CX VDD VOUT 1p", ports="VDD VSS VIN VOUT IB1"), "expected VDD VSS VIN VOUT IB1 IB2"),
    (section("CX VDD VOUT 1p", ports="VSS VDD VIN VOUT IB1 IB2"), "expected VDD VSS VIN VOUT IB1 IB2"),
    ("* test\n.subckt other VDD VSS VIN VOUT IB1 IB2\nCX VDD VOUT 1p\n.ends\n", "0 .subckt sos_lowpass"),
    ("* test\n.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2\nCX VDD VOUT 1p\n", "no .ends"),
])
def test_unusable_netlist_fails(text, reason):
    print(f"reading a netlist that must fail with: {reason}")
    with pytest.raises(study.StudyError, match=reason):
        study.capacitors(text)


def run_script(*arguments):
    print(f"running the study with {' '.join(arguments)}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), "--corner", "tt", "--iref-na", str(IREF_NA), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=RUN_GUARD_S)


def test_missing_netlist_fails(tmp_path):
    result = run_script("--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "FAILED" in result.stderr and "not found" in result.stderr


def test_netlist_without_capacitors_fails(tmp_path):
    result = run_script("--netlist", str(NO_CAPS), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "holds no capacitor of at least 0.5 fF" in result.stderr
    assert not (tmp_path / "tt").exists()


@pytest.mark.parametrize("arguments", [("--iref-na", "0"), ("--iref-na", "nan"), ("--top", "0"),
                                       ("--min-ff", "-1"), ("--corner", "fs")])
def test_bad_arguments_fail(arguments):
    with pytest.raises(SystemExit) as stop:
        study.main(["--corner", "tt", "--iref-na", "4", "--netlist", str(ORDERED), *arguments])
    assert stop.value.code == 2


# Ngspice output

def good_log(runs):
    return runs[ORDERED]["log"]


def kept_capacitors():
    return study.capacitors(ORDERED.read_text())[0]


def test_good_log_parses(runs):
    base, without = study.parse_results(good_log(runs), kept_capacitors())
    assert len(without) == 4 and base != 0


@pytest.mark.parametrize("change, reason", [
    ((r"^(cap_2_re = ).*$", r"\g<1>1.2.3e-02"), "cap_2_re = 1.2.3e-02, which is not a number"),
    ((r"^(cap_2_re = ).*$", r"\g<1>nan"), "not a number"),
    ((r"^(cap_2_re = ).*$", r"\g<1>1e999"), "cap_2_re = 1e999"),
    ((r"^(cap_2_re = ).*$", r"\g<1>"), "not a number"),
    ((r"^(cap_1_im) = (.*)$", r"\1 : \2"), "does not read NAME = NUMBER"),
    ((r"^cap_3_im = .*\n", ""), "printed no cap_3_im"),
    ((r"^cap_0_c = .*\n", ""), "printed no cap_0_c"),
    ((r"^base_re = .*\n", ""), "printed no base_re"),
    ((r"^again_im = .*\n", ""), "printed no again_im"),
    ((r"^(cap_1_re = .*\n)", r"\1\1"), "cap_1_re twice"),
    ((r"^(cap_1_re = .*\n)", r"\1cap_9_re = 1e-3\n"), "cap_9_re, which the deck does not ask for"),
    ((r"^(cap_0_c = ).*$", r"\g<1>1.1e-12"), "ngspice holds C1 at 1.1e-12 F"),
    ((r"^(again_re = ).*$", r"\g<1>1e-3"), "not the base"),
])
def test_garbled_log_fails(runs, change, reason):
    print(f"parsing a log that must fail with: {reason}")
    pattern, replacement = change
    log, count = re.subn(pattern, replacement, good_log(runs), flags=re.M)
    assert count == 1
    with pytest.raises(study.StudyError, match=re.escape(reason)):
        study.parse_results(log, kept_capacitors())


def test_zero_base_fails(runs):
    log = re.sub(r"^(base|again)_(re|im) = .*$", r"\1_\2 = 0", good_log(runs), flags=re.M)
    with pytest.raises(study.StudyError, match="VOUT/VDD is 0"):
        study.parse_results(log, kept_capacitors())


# Ngspice failures

SMALL_SECTION = """t
.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
RA VDD VOUT 1k
RB VOUT VSS 1k
.ends
vsup vdd 0 dc 1 ac 1
xdut vdd 0 vin vout ib1 ib2 sos_lowpass
.control
{control}
.endc
.end
"""


def test_error_in_the_deck_fails(tmp_path):
    print("running a deck whose netlist ngspice refuses")
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.simulate(tmp_path, "t\nR1 a 0\n.end\n", 0)


def test_capacitor_that_ngspice_does_not_know_fails(tmp_path):
    print("altering a capacitor that the section does not hold")
    control = "alter c.xdut.cnone = 0\nac lin 1 1k 1k\nprint vr(vout)"
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.simulate(tmp_path, SMALL_SECTION.format(control=control), 1)
    assert "no such device" in (tmp_path / "run.log").read_text()


def test_hung_ngspice_fails(tmp_path, monkeypatch):
    print("stopping an ngspice run that outlasts the guard")
    monkeypatch.setattr(study, "NGSPICE_HANG_GUARD_S", 0)
    control = "let k = 0\nwhile k < 1e9\n  let k = k + 1\nend"
    with pytest.raises(study.StudyError, match="did not finish"):
        study.simulate(tmp_path, SMALL_SECTION.format(control=control), 1)
