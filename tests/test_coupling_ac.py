"""Coupling bench of two OTAs against ideal fixtures"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchrun import deck_setting, figures, run_bench, spice_number

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota" / "coupling_ac.sp"
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "coupling_ideal_ota.spice"
SWAPPED = CASES / "coupling_swapped_ota.spice"
GARBLED = CASES / "netlist_garbled.spice"
PROBE = CASES / "coupling_mim_probe.sp"

C1 = 5e-12
C2 = 3e-12
F_TARGET = 1000.0
GM_PER_AMPERE = 10.0
ROW_MIN_DB = 0.25
ROW_MAX_DB = 2.25
FAILED_PEAK_DB = 99.0
PEAK_TOLERANCE_DB = 0.02
IREF_TOLERANCE = 0.01
Q_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 1e-3
BENCH_FIGURES = ["trim_steps", "f0_hz", "iref_na", "peak_db"]
TRIMMED_FIGURES = BENCH_FIGURES + ["peak_hz", "q"]


def start_bias():
    found = re.findall(r"^i1 ib1 0 (\S+)\s*$", DECK.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, "the deck has no single i1 line"
    return spice_number(found[0])


def variant(folder, **values):
    """Copy the ideal fixture with some of its .param values changed."""
    text = IDEAL.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.9e}", text)
        assert count == 1, f"{IDEAL.name} sets {name} {count} times"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / IDEAL.name
    path.write_text(text)
    return path






def hand_peak_db(q):
    """Largest |H| = 1 / |1 - x^2 + j x / Q| from 1 Hz up, by a grid refined around its best point."""
    low, high = 1.0 / F_TARGET, 100.0
    for _ in range(4):
        x = np.geomspace(low, high, 20001)
        magnitude = np.abs(1.0 / (1.0 - x**2 + 1j * x / q))
        best = int(np.argmax(magnitude))
        low, high = x[max(best - 1, 0)], x[min(best + 1, len(x) - 1)]
    return 20.0 * math.log10(float(magnitude[best]))


def hand_iref(f0_hz, c1, c2, gm_per_ampere, exponent):
    """Reference that gives gm = 2 pi f0 sqrt(C1 C2) with gm = k Iref^exponent."""
    return (2 * math.pi * f0_hz * math.sqrt(c1 * c2) / gm_per_ampere) ** (1.0 / exponent)


def check_trimmed(values, c1, c2, gm_per_ampere=GM_PER_AMPERE, exponent=1.0):
    # Take the hand reference at the f0 that the bench reached, which may be off by the tolerance
    q = math.sqrt(c2 / c1)
    peak_db = hand_peak_db(q)
    iref = hand_iref(values["f0_hz"], c1, c2, gm_per_ampere, exponent)
    print(f"  hand: Q {q:.5f}, peak {peak_db:.5f} dB, iref {iref * 1e9:.5g} nA", flush=True)
    assert values["f0_hz"] == pytest.approx(F_TARGET, rel=deck_setting(DECK, "tolerance"))
    assert abs(values["peak_db"] - peak_db) <= PEAK_TOLERANCE_DB
    assert values["iref_na"] == pytest.approx(iref * 1e9, rel=IREF_TOLERANCE)
    assert values["q"] == pytest.approx(q, rel=Q_TOLERANCE)


def check_failed(values):
    assert values["peak_db"] == FAILED_PEAK_DB
    assert not ROW_MIN_DB <= values["peak_db"] <= ROW_MAX_DB


# Capacitors

def test_capacitors_are_5_and_3_pf(tmp_path):
    # Probe the bench's own capacitor lines
    lines = [line for line in DECK.read_text().splitlines() if line.lower().startswith("xc")]
    assert len(lines) == 2, f"the deck has {len(lines)} capacitor instances, expected 2"
    title, rest = PROBE.read_text().split("\n", 1)
    probe = tmp_path / PROBE.name
    probe.write_text(title + "\n" + "\n".join(lines) + "\n" + rest)

    values = figures(run_bench(probe, IDEAL, tmp_path / "run"), ["leak1_a", "leak2_a", "c1_pf", "c2_pf"])
    assert values["c1_pf"] == pytest.approx(C1 * 1e12, rel=CAPACITANCE_TOLERANCE)
    assert values["c2_pf"] == pytest.approx(C2 * 1e12, rel=CAPACITANCE_TOLERANCE)
    assert values["leak1_a"] < 1e-15
    assert values["leak2_a"] < 1e-15


# Ideal section

def test_ideal_section_matches_hand_values(tmp_path):
    values = figures(run_bench(DECK, IDEAL, tmp_path), TRIMMED_FIGURES)
    check_trimmed(values, C1, C2)


@pytest.mark.parametrize("c_inp, c_inn", [(0.0, 2e-12), (3e-12, 0.0)], ids=["peak_inside", "peak_at_start"])
def test_input_loads_move_the_peak(tmp_path, c_inp, c_inn):
    # A load on INP adds to C1 through OTA2, a load on INN adds twice to C2. The first case has
    # Q = sqrt(7/5) with its peak inside the sweep, the second Q = sqrt(3/8) with the greatest
    # magnitude at the first point.
    c1, c2 = C1 + c_inp, C2 + 2 * c_inn
    values = figures(run_bench(DECK, variant(tmp_path, c_inp=c_inp, c_inn=c_inn), tmp_path), TRIMMED_FIGURES)
    check_trimmed(values, c1, c2)
    q = math.sqrt(c2 / c1)
    if q > 1 / math.sqrt(2):
        assert values["peak_hz"] == pytest.approx(F_TARGET * math.sqrt(1 - 1 / (2 * q * q)), rel=0.01)
    else:
        assert values["peak_hz"] == pytest.approx(1.0, rel=0.01)


def test_swapped_inputs_fail(tmp_path):
    values = figures(run_bench(DECK, SWAPPED, tmp_path), BENCH_FIGURES)
    check_failed(values)
    assert values["f0_hz"] == 0


# Trim limits

@pytest.mark.parametrize("bound, factor, trimmed", [
    ("i_max", 1.004, True), ("i_max", 1.006, False),
    ("i_min", 1 / 1.004, True), ("i_min", 1 / 1.006, False),
], ids=["above_max_within_tolerance", "above_max_past_tolerance",
        "below_min_within_tolerance", "below_min_past_tolerance"])
def test_bias_limits(tmp_path, bound, factor, trimmed):
    # Set k so that 1 kHz needs the bound times factor, while the trim stops at the bound
    limit = deck_setting(DECK, bound)
    needed = limit * factor
    gm_per_ampere = 2 * math.pi * F_TARGET * math.sqrt(C1 * C2) / needed
    print(f"needs {needed * 1e9:.5g} nA against a limit of {limit * 1e9:.5g} nA", flush=True)
    result = run_bench(DECK, variant(tmp_path, gm_per_ampere=gm_per_ampere), tmp_path)
    values = figures(result, TRIMMED_FIGURES if trimmed else BENCH_FIGURES)
    assert values["iref_na"] == pytest.approx(limit * 1e9, rel=1e-5)
    assert values["f0_hz"] == pytest.approx(F_TARGET / factor, rel=1e-3)
    if trimmed:
        check_trimmed(values, C1, C2, gm_per_ampere)
    else:
        check_failed(values)


@pytest.mark.parametrize("ratio, trimmed", [(1.11, True), (1.16, False)], ids=["ten_steps", "eleven_steps"])
def test_step_limit(tmp_path, ratio, trimmed):
    # With gm = k Iref^0.3 each step leaves 0.7 of the error in log f0. Starting ratio f0 / 1 kHz
    # of 1.11 reaches the tolerance at the tenth step, 1.16 would need an eleventh.
    exponent = 0.3
    max_steps = deck_setting(DECK, "max_steps")
    target_gm = 2 * math.pi * F_TARGET * math.sqrt(C1 * C2)
    gm_per_ampere = ratio * target_gm / start_bias() ** exponent
    netlist = variant(tmp_path, gm_per_ampere=gm_per_ampere, gm_exponent=exponent)
    values = figures(run_bench(DECK, netlist, tmp_path), TRIMMED_FIGURES if trimmed else BENCH_FIGURES)
    assert values["trim_steps"] == max_steps
    if trimmed:
        check_trimmed(values, C1, C2, gm_per_ampere, exponent)
    else:
        check_failed(values)
        assert values["f0_hz"] == pytest.approx(F_TARGET * ratio ** (0.7 ** (max_steps - 1)), rel=1e-3)


# Runs that cannot give a figure

def test_missing_netlist_fails(tmp_path):
    result = run_bench(DECK, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert "peak_db" not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    result = run_bench(DECK, GARBLED, tmp_path)
    assert result.returncode != 0
    assert "peak_db" not in result.stdout
