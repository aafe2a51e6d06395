"""Section frequency benches against ideal fixtures"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchrun import FIGURE, figures, run_bench, spice_number

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sos"
AC = BENCHES / "ac.sp"
PSRR = BENCHES / "psrr.sp"
TUNE = BENCHES / "tune.sp"
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "sos_ideal.spice"
COUPLED = CASES / "sos_ideal_cx.spice"
COUPLED_TEN = CASES / "sos_ideal_cx10.spice"
RISING_Q = CASES / "sos_ideal_rising_q.spice"
GARBLED = CASES / "netlist_garbled.spice"

IDEAL_PEAK_DB = 1.2494
PEAK_TOLERANCE_DB = 0.01
Q_TOLERANCE = 0.01
F0_TOLERANCE = 0.01
PSRR_TOLERANCE_DB = 0.2
FAILED_PEAK_DB = 99.0
FAILED_PSRR_DB = -99.0
ROW_MARGIN_DB = 0.03
DC_PATH_S = 1e-15
SWEEP_LOW_HZ = 1.0
TRIM_TARGETS_HZ = {"": 1000.0, "_100hz": 100.0, "_10khz": 10000.0}
AC_FIGURES = ["trim_steps", "f0_hz", "iref_na", "peak_db", "q", "iref_100hz_na", "peak_100hz_db",
              "iref_10khz_na", "peak_10khz_db"]
PSRR_FIGURES = ["trim_steps", "f0_hz", "iref_na", "psrr_1k_db", "psrr_1m_db", "gain_vdd_1k_db"]
TUNE_FIGURES = ["f0_min_hz", "f0_max_hz"]


def load_module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MAKE_DECKS = load_module(BENCHES / "make_decks.py")
TUNE_POST = load_module(BENCHES / "tune_post.py")


def fixture_values(path):
    """k, cap, cx, iq and rise from a fixture's .param line."""
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(".param")]
    assert len(lines) == 1, f"{path.name} has {len(lines)} .param lines, expected one"
    values = {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}
    for name in ("k", "cap", "cx", "iq", "rise"):
        assert name in values, f"{path.name} does not set {name}"
    return values


def variant(path, folder, **values):
    """Copy a fixture with some of its .param values changed."""
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.9e}", text)
        assert count == 1, f"{path.name} sets {name} {count} times"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.name
    copy.write_text(text)
    return copy


def deck_setting(deck, name):
    found = re.findall(rf"^let {name} = (\S+)\s*$", deck.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{deck.name} sets {name} {len(found)} times, expected once"
    return spice_number(found[0])


def tune_biases():
    found = re.findall(r"^foreach iref (.+)$", TUNE.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, "tune.sp has no single foreach line over the bias"
    return [spice_number(word) for word in found[0].split()]


def hand_f0(fixture, iref):
    return fixture["k"] * iref / (2 * math.pi * fixture["cap"])


def hand_iref(fixture, f0_hz):
    return 2 * math.pi * f0_hz * fixture["cap"] / fixture["k"]


def hand_peak_db(q, f0_hz):
    """Largest |H| = 1 / |1 - x^2 + j x / Q| from the sweep's first point up, by a refined grid."""
    low, high = SWEEP_LOW_HZ / f0_hz, 100.0
    for _ in range(4):
        x = np.geomspace(low, high, 20001)
        magnitude = np.abs(1.0 / (1.0 - x**2 + 1j * x / q))
        best = int(np.argmax(magnitude))
        low, high = x[max(best - 1, 0)], x[min(best + 1, len(x) - 1)]
    return 20.0 * math.log10(float(magnitude[best]))


def hand_outputs(fixture, iref, f_hz):
    """VOUT for a unit VIN and for a unit VDD, from the section's two state equations.

    s (C1 + Cx) V1 = gm1 (VIN - VOUT) + s Cx VDD + G (VIN - V1)
    s C2 VOUT = gm2 (V1 - VOUT) + G (VIN - VOUT)
    with C1 = C2 = cap and G the fixture's DC path.
    """
    s = 2j * math.pi * f_hz
    gm = fixture["k"] * iref
    c, cx = fixture["cap"], fixture["cx"]
    matrix = np.array([[s * (c + cx) + DC_PATH_S, gm], [-gm, s * c + gm + DC_PATH_S]])
    from_input = np.linalg.solve(matrix, np.array([gm + DC_PATH_S, DC_PATH_S]))[1]
    from_supply = np.linalg.solve(matrix, np.array([s * cx, 0.0]))[1]
    return from_input, from_supply


def hand_psrr_db(fixture, iref, f_hz):
    from_input, from_supply = hand_outputs(fixture, iref, f_hz)
    return 20 * math.log10(abs(from_input) / abs(from_supply))


def no_figures(result):
    return not re.search(rf"^\w+ = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


# Generated decks

def test_decks_equal_generator_output():
    for name, text in MAKE_DECKS.decks().items():
        print(f"comparing benches/sos/{name} with make_decks.py")
        assert (BENCHES / name).read_text() == text, f"benches/sos/{name} is stale: run benches/sos/make_decks.py"


@pytest.mark.parametrize("deck", [AC, PSRR, TUNE], ids=lambda deck: deck.stem)
def test_deck_follows_bench_conventions(deck):
    print(f"reading {deck.name}")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("sos_lowpass ")
    assert lines[1].startswith("* Generated by benches/sos/make_decks.py")
    body = "\n".join(lines)
    for line in ["xdut vdd 0 vin vout ib1 ib2 sos_lowpass", "vin vin 0 dc 1.2 ac 1", "vsup vdd 0 dc {vdd} ac 0",
                 ".options gmin=1e-15 reltol=1e-5 abstol=1e-16", ".nodeset v(xdut.v1)=1.2 v(vout)=1.2"]:
        assert re.search(rf"^{re.escape(line)}$", body, flags=re.MULTILINE), f"{deck.name} has no line '{line}'"
    assert re.search(r"^i1 ib1 0 \S+$", body, flags=re.MULTILINE)
    assert re.search(r"^i2 ib2 0 \S+$", body, flags=re.MULTILINE)


def test_tune_biases_span_the_limits():
    biases = tune_biases()
    ratios = [high / low for low, high in zip(biases, biases[1:])]
    per_decade = (len(biases) - 1) / math.log10(biases[-1] / biases[0])
    print(f"{len(biases)} points from {biases[0]:.4g} A to {biases[-1]:.4g} A, {per_decade:.2f} per decade")
    assert biases[0] == pytest.approx(deck_setting(AC, "i_min"))
    assert biases[-1] == pytest.approx(deck_setting(AC, "i_max"))
    assert per_decade >= 6
    assert max(ratios) == pytest.approx(min(ratios), rel=2e-3)


# Peak gain

def test_ac_on_ideal_section(tmp_path):
    fixture = fixture_values(IDEAL)
    values = figures(run_bench(AC, IDEAL, tmp_path), AC_FIGURES)
    iref = values["iref_na"] * 1e-9
    print(f"  hand: f0 {hand_f0(fixture, iref):.6g} Hz at the trimmed bias, peak {IDEAL_PEAK_DB} dB, Q 1")
    assert values["f0_hz"] == pytest.approx(1000, rel=deck_setting(AC, "tolerance"))
    assert values["f0_hz"] == pytest.approx(hand_f0(fixture, iref), rel=F0_TOLERANCE)
    assert values["q"] == pytest.approx(1.0, rel=Q_TOLERANCE)
    for suffix, target in TRIM_TARGETS_HZ.items():
        print(f"  {target:g} Hz: hand iref {hand_iref(fixture, target) * 1e9:.5g} nA, "
              f"bench {values[f'iref{suffix}_na']:.5g} nA, peak {values[f'peak{suffix}_db']:.5f} dB")
        assert abs(values[f"peak{suffix}_db"] - IDEAL_PEAK_DB) <= PEAK_TOLERANCE_DB
        assert values[f"iref{suffix}_na"] * 1e-9 == pytest.approx(hand_iref(fixture, target), rel=F0_TOLERANCE)


@pytest.mark.parametrize("bound, target, factor, trimmed", [
    ("i_max", 10000.0, 1.004, True), ("i_max", 10000.0, 1.006, False),
    ("i_min", 100.0, 1 / 1.004, True), ("i_min", 100.0, 1 / 1.006, False),
], ids=["10khz_within_tolerance_of_max", "10khz_past_max", "100hz_within_tolerance_of_min", "100hz_past_min"])
def test_ac_trim_limits(tmp_path, bound, target, factor, trimmed):
    # Set k so that the target needs the bound times factor, while the trim stops at the bound
    fixture = fixture_values(IDEAL)
    limit = deck_setting(AC, bound)
    k = 2 * math.pi * target * fixture["cap"] / (limit * factor)
    print(f"{target:g} Hz needs {limit * factor * 1e9:.5g} nA against a limit of {limit * 1e9:.5g} nA")
    values = figures(run_bench(AC, variant(IDEAL, tmp_path, k=k), tmp_path), AC_FIGURES)
    suffix = "_10khz" if target > 1000 else "_100hz"
    assert values[f"iref{suffix}_na"] == pytest.approx(limit * 1e9, rel=1e-5)
    assert abs(values["peak_db"] - IDEAL_PEAK_DB) <= PEAK_TOLERANCE_DB
    if trimmed:
        assert abs(values[f"peak{suffix}_db"] - IDEAL_PEAK_DB) <= PEAK_TOLERANCE_DB
    else:
        assert values[f"peak{suffix}_db"] == FAILED_PEAK_DB


def test_ac_failed_1khz_trim_prints_a_failing_peak(tmp_path):
    # At a k that puts 1 kHz at 250 nA only the 100 Hz trim reaches its target
    fixture = fixture_values(IDEAL)
    k = 2 * math.pi * 1000 * fixture["cap"] / 250e-9
    values = figures(run_bench(AC, variant(IDEAL, tmp_path, k=k), tmp_path),
                     ["trim_steps", "f0_hz", "iref_na", "peak_db", "peak_100hz_db", "peak_10khz_db"])
    assert values["peak_db"] == FAILED_PEAK_DB
    assert values["peak_10khz_db"] == FAILED_PEAK_DB
    assert abs(values["peak_100hz_db"] - IDEAL_PEAK_DB) <= PEAK_TOLERANCE_DB


# Supply rejection

def test_psrr_matches_hand_coupling(tmp_path):
    readings = {}
    for fixture_path in (COUPLED, COUPLED_TEN):
        fixture = fixture_values(fixture_path)
        values = figures(run_bench(PSRR, fixture_path, tmp_path / fixture_path.stem), PSRR_FIGURES)
        iref = values["iref_na"] * 1e-9
        hand_1k = hand_psrr_db(fixture, iref, 1e3)
        hand_1m = hand_psrr_db(fixture, iref, 1e6)
        hand_gain_db = 20 * math.log10(abs(hand_outputs(fixture, iref, 1e3)[1]))
        print(f"  hand at Cx {fixture['cx'] * 1e15:g} fF: psrr {hand_1k:.4f} dB at 1 kHz, {hand_1m:.4f} dB "
              f"at 1 MHz, VDD gain {hand_gain_db:.4f} dB")
        assert values["f0_hz"] == pytest.approx(1000, rel=deck_setting(PSRR, "tolerance"))
        assert values["psrr_1k_db"] == pytest.approx(hand_1k, abs=PSRR_TOLERANCE_DB)
        assert values["psrr_1m_db"] == pytest.approx(hand_1m, abs=PSRR_TOLERANCE_DB)
        assert values["gain_vdd_1k_db"] == pytest.approx(hand_gain_db, abs=PSRR_TOLERANCE_DB)
        readings[fixture_path] = values

    # Ten times the coupling reads 20 dB worse
    assert fixture_values(COUPLED_TEN)["cx"] == pytest.approx(10 * fixture_values(COUPLED)["cx"])
    drop = readings[COUPLED]["psrr_1k_db"] - readings[COUPLED_TEN]["psrr_1k_db"]
    print(f"  ten times Cx reads {drop:.4f} dB worse at 1 kHz")
    assert drop == pytest.approx(20.0, abs=PSRR_TOLERANCE_DB)


def test_psrr_failed_trim_prints_failing_ratios(tmp_path):
    fixture = fixture_values(COUPLED)
    k = 2 * math.pi * 1000 * fixture["cap"] / 250e-9
    values = figures(run_bench(PSRR, variant(COUPLED, tmp_path, k=k), tmp_path),
                     ["trim_steps", "f0_hz", "iref_na", "psrr_1k_db", "psrr_1m_db"])
    assert values["iref_na"] == pytest.approx(deck_setting(PSRR, "i_max") * 1e9, rel=1e-5)
    assert values["psrr_1k_db"] == FAILED_PSRR_DB
    assert values["psrr_1m_db"] == FAILED_PSRR_DB


def test_psrr_without_supply_path_fails(tmp_path):
    # The flat fixture has no path from VDD to the output, so the ratio has no finite value
    result = run_bench(PSRR, IDEAL, tmp_path)
    assert result.returncode != 0
    assert not re.search(rf"^psrr_1k_db = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


# Tuning range

def test_tune_spans_every_point_on_flat_section(tmp_path):
    fixture = fixture_values(IDEAL)
    biases = tune_biases()
    values = figures(run_bench(TUNE, IDEAL, tmp_path), TUNE_FIGURES)
    low, high = hand_f0(fixture, biases[0]), hand_f0(fixture, biases[-1])
    print(f"  hand: f0 {low:.6g} Hz at {biases[0]:.4g} A, {high:.6g} Hz at {biases[-1]:.4g} A")
    assert values["f0_min_hz"] == pytest.approx(low, rel=F0_TOLERANCE)
    assert values["f0_max_hz"] == pytest.approx(high, rel=F0_TOLERANCE)


def test_tune_stops_where_rising_q_leaves_the_row(tmp_path):
    fixture = fixture_values(RISING_Q)
    biases = tune_biases()
    values = figures(run_bench(TUNE, RISING_Q, tmp_path), TUNE_FIGURES)

    # Work out by hand which points lie in the row, each clear of its bounds
    rows = []
    for bias in biases:
        q = (bias / fixture["iq"]) ** fixture["rise"]
        f0_hz = hand_f0(fixture, bias)
        peak_db = hand_peak_db(q, f0_hz)
        clearance = min(abs(peak_db - TUNE_POST.PEAK_MIN_DB), abs(peak_db - TUNE_POST.PEAK_MAX_DB))
        assert clearance >= ROW_MARGIN_DB, f"the point at {bias:.4g} A has a hand peak of {peak_db:.4f} dB"
        rows.append((bias, f0_hz, peak_db, TUNE_POST.PEAK_MIN_DB <= peak_db <= TUNE_POST.PEAK_MAX_DB))
    inside = [row for row in rows if row[3]]
    indices = [rows.index(row) for row in inside]
    assert indices == list(range(indices[0], indices[-1] + 1)), "the hand row is not one run"
    print(f"  hand: the row holds {inside[0][0]:.4g} A to {inside[-1][0]:.4g} A, "
          f"f0 {inside[0][1]:.6g} Hz to {inside[-1][1]:.6g} Hz")

    # Compare the table point by point, then the range
    table = TUNE_POST.read_points(tmp_path / "tune_tt" / TUNE_POST.POINTS_FILE)
    assert len(table) == len(rows)
    for point, (bias, f0_hz, peak_db, _) in zip(table, rows):
        assert point["iref_na"] == pytest.approx(bias * 1e9, rel=1e-4)
        assert point["crossed"] == 1
        assert point["f0_hz"] == pytest.approx(f0_hz, rel=F0_TOLERANCE)
        assert abs(point["peak_db"] - peak_db) <= PEAK_TOLERANCE_DB
    assert values["f0_min_hz"] == pytest.approx(inside[0][1], rel=F0_TOLERANCE)
    assert values["f0_max_hz"] == pytest.approx(inside[-1][1], rel=F0_TOLERANCE)


def test_tune_run_starts_at_first_crossing(tmp_path):
    # At k = 0.25 S/A the points up to 0.1179 nA have f0 below the sweep's 1 Hz, so they have no
    # crossing, and the run begins at 0.157 nA with f0 of 1.25 Hz
    fixture = dict(fixture_values(IDEAL), k=0.25)
    biases = tune_biases()
    values = figures(run_bench(TUNE, variant(IDEAL, tmp_path, k=fixture["k"]), tmp_path), TUNE_FIGURES)
    table = TUNE_POST.read_points(tmp_path / "tune_tt" / TUNE_POST.POINTS_FILE)
    first = next(index for index, bias in enumerate(biases) if hand_f0(fixture, bias) > SWEEP_LOW_HZ)
    print(f"  hand: first crossing at {biases[first]:.4g} A, f0 {hand_f0(fixture, biases[first]):.5g} Hz")
    assert first > 0
    assert [point["crossed"] for point in table] == [0] * first + [1] * (len(biases) - first)
    assert values["f0_min_hz"] == pytest.approx(hand_f0(fixture, biases[first]), rel=F0_TOLERANCE)
    assert values["f0_max_hz"] == pytest.approx(hand_f0(fixture, biases[-1]), rel=F0_TOLERANCE)


# Runs that cannot give a figure

@pytest.mark.parametrize("deck", [AC, PSRR, TUNE], ids=lambda deck: deck.stem)
def test_missing_netlist_fails(tmp_path, deck):
    result = run_bench(deck, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert no_figures(result)


@pytest.mark.parametrize("deck", [AC, PSRR, TUNE], ids=lambda deck: deck.stem)
def test_garbled_netlist_fails(tmp_path, deck):
    result = run_bench(deck, GARBLED, tmp_path)
    assert result.returncode != 0
    assert no_figures(result)
