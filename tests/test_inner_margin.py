"""Inner-node margin bench of the section"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benchrun import FIGURE, deck_setting, figures as bench_figures, fixture_parameters, load_module, run_bench, variant

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sos"
DECK = BENCHES / "inner_margin.sp"
POST = BENCHES / "inner_margin_post.py"
CONFIG = ROOT / "signoff" / "sos_sky130.toml"
CASES = Path(__file__).parent / "cases" / "inner_margin"
FIXTURE = Path(__file__).parent / "fixtures" / "inner_margin"
IDEAL = Path(__file__).parent / "cases" / "sos_ideal_inner.spice"
NOMINAL = {"1khz": "nominal_1khz.txt", "10khz": "nominal_10khz.txt"}
LABELS = ["1khz", "10khz"]
TOLERANCE_V = 1e-9
MEASURE_TOLERANCE_V = 2e-5
IDEAL_TOLERANCE_V = 1e-5

MAKE_DECKS = load_module(BENCHES / "make_decks.py")
INNER_POST = load_module(POST)


def spec_limit():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "inner_source_well_bias"]
    assert len(rows) == 1, "signoff/sos_sky130.toml has no single inner_source_well_bias row"
    return rows[0]["max"]


def run_post(run_dir, folder=CASES, **files):
    """Run the post script as signoff would, from the project root.

    FILES maps a target label to a file in FOLDER, or to None for no file. Labels left out get the nominal case.
    """
    files = NOMINAL | files
    for label, name in files.items():
        if name is not None:
            shutil.copy(folder / name, run_dir / f"inner_{label}.txt")
    print(f"inner_margin_post on {files}")
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(run_dir)), timeout=60)


def figures(result):
    """Return the printed figures, failing on any line that is not name = number."""
    assert result.returncode == 0, f"inner_margin_post exited with {result.returncode}: {result.stderr}"
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({FIGURE})", line.strip())
        assert match, f"inner_margin_post printed an unreadable line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    print("  " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()))
    return values


def fails(result, message):
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert message in result.stderr


def assert_worst(values, bias, ota, f0_hz):
    assert values["fwd_bias_max_v"] == pytest.approx(bias, abs=TOLERANCE_V)
    assert values["fwd_bias_ota"] == ota
    assert values["fwd_bias_f0_hz"] == f0_hz


# Generated deck

def test_deck_equals_generator_output():
    print("comparing benches/sos/inner_margin.sp with make_decks.py")
    assert DECK.read_text() == MAKE_DECKS.decks()["inner_margin.sp"], "inner_margin.sp is stale: run make_decks.py"


def test_deck_writes_what_the_post_script_reads():
    text = DECK.read_text()
    probes = " ".join(INNER_POST.PROBES)
    for label, name in INNER_POST.WAVE_FILES.items():
        print(f"checking that the deck writes {name}")
        assert f"  wrdata {name} {probes}\n" in text
        assert f"  echo {INNER_POST.END_LINE} >> {name}\n" in text
        assert f'  echo "fwd_bias_max_v = {INNER_POST.FAILED_BIAS_V:g}"\n' in text
        for ota in (1, 2):
            assert f"  meas tran fwd_bias_meas_ota{ota}_{label}_v max fb_ota{ota} from=$&t_start to=$&t_stop\n" in text
    assert f"let settle_cycles = {INNER_POST.SETTLE_CYCLES}\n" in text
    assert f"let cycle_points = {INNER_POST.CYCLE_POINTS}\n" in text
    assert re.search(r"^vin vin 0 dc 1\.2 ac 1 sin\(1\.2 100m 1k\)$", text, flags=re.MULTILINE)


# Known answers on an ideal section

def hand_biases(fixture):
    """Each OTA's largest |INP - INN|/2 - drop on the ideal section with Q = 1, driven at f0.

    With x = f / f0 = 1, VOUT / VIN = 1 / (1 - x^2 + j x) = -j and V1 / VIN = (1 + j x) VOUT / VIN = 1 - j.
    """
    amplitude = deck_setting(DECK, "amplitude")
    x = 1.0
    vout = 1 / (1 - x**2 + 1j * x)
    v1 = (1 + 1j * x) * vout
    return {1: abs(1 - vout) * amplitude / 2 - fixture["drop"], 2: abs(v1 - vout) * amplitude / 2 - fixture["drop"]}


def test_deck_on_ideal_section(tmp_path):
    fixture = fixture_parameters(IDEAL, ("k", "cap", "drop"))
    hand = hand_biases(fixture)
    print(f"  hand: OTA1 {hand[1]:.7g} V, OTA2 {hand[2]:.7g} V")
    names = [f"fwd_bias_ota{ota}_{label}_v" for label in LABELS for ota in (1, 2)]
    result = run_bench(DECK, IDEAL, tmp_path)
    values = bench_figures(result, ["fwd_bias_max_v", "fwd_bias_ota", "fwd_bias_f0_hz", *names])
    for label in LABELS:
        for ota in (1, 2):
            assert values[f"fwd_bias_ota{ota}_{label}_v"] == pytest.approx(hand[ota], abs=IDEAL_TOLERANCE_V)
    assert values["fwd_bias_max_v"] == pytest.approx(hand[1], abs=IDEAL_TOLERANCE_V)
    assert values["fwd_bias_ota"] == 1

    # Check the kept cycle, where V1 swings sqrt(2) times VIN and VOUT as much as VIN
    run_dir = tmp_path / "inner_margin_tt"
    for target, label in INNER_POST.TARGETS.items():
        columns = INNER_POST.read_wave(run_dir / INNER_POST.WAVE_FILES[label], target)
        swings = {probe: INNER_POST.swing(columns[probe]) for probe in (INNER_POST.VIN, INNER_POST.V1, INNER_POST.VOUT)}
        print(f"  {label}: {len(columns['time'])} points, peak to peak "
              + ", ".join(f"{probe} {value:.6g} V" for probe, value in swings.items()))
        assert len(columns["time"]) == INNER_POST.CYCLE_POINTS + 1
        assert swings[INNER_POST.VIN] == pytest.approx(2 * deck_setting(DECK, "amplitude"), rel=1e-4)
        assert swings[INNER_POST.V1] == pytest.approx(np.sqrt(2) * swings[INNER_POST.VIN], rel=1e-4)
        assert swings[INNER_POST.VOUT] == pytest.approx(swings[INNER_POST.VIN], rel=1e-4)


def test_failed_trim_prints_a_failing_bias(tmp_path):
    # At a k that puts 10 kHz at 250 nA only the 1 kHz trim reaches its target, so no 10 kHz cycle is written
    fixture = fixture_parameters(IDEAL, ("k", "cap", "drop"))
    k = 2 * np.pi * 10000 * fixture["cap"] / 250e-9
    result = run_bench(DECK, variant(IDEAL, tmp_path, k=k), tmp_path)
    print(f"  {result.stdout.strip()}")
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    found = re.findall(rf"^fwd_bias_max_v = ({FIGURE})\s*$", result.stdout, flags=re.MULTILINE)
    assert [float(value) for value in found] == [INNER_POST.FAILED_BIAS_V]
    assert INNER_POST.FAILED_BIAS_V > spec_limit()
    assert "inner_10khz.txt is missing" in result.stderr


# Worst point of the cycle

def test_nominal_cases(tmp_path):
    # The 10 kHz case uses the extracted spelling of the sources, v(xdut.x1_vs)
    values = figures(run_post(tmp_path))
    assert_worst(values, 0.13, 2, 10000)
    expected = {"ota1_1khz": -0.05, "ota2_1khz": -0.03, "ota1_10khz": 0.12, "ota2_10khz": 0.13}
    for name, bias in expected.items():
        assert values[f"fwd_bias_{name}_v"] == pytest.approx(bias, abs=TOLERANCE_V)


def test_bias_just_past_the_row_reads_past_it(tmp_path):
    values = figures(run_post(tmp_path, **{"10khz": "past_limit_10khz.txt"}))
    assert values["fwd_bias_max_v"] > spec_limit()
    assert_worst(values, 0.2501, 2, 10000)


def test_bias_just_inside_the_row_reads_inside_it(tmp_path):
    values = figures(run_post(tmp_path, **{"10khz": "inside_limit_10khz.txt"}))
    assert values["fwd_bias_max_v"] < spec_limit()
    assert_worst(values, 0.2499, 2, 10000)


@pytest.mark.parametrize("case", ["worst_first_10khz.txt", "worst_last_10khz.txt"])
def test_worst_point_at_either_end_of_the_cycle(tmp_path, case):
    # OTA1 peaks at 0.20 V and 0.19 V, the larger one first in one case and last in the other
    values = figures(run_post(tmp_path, **{"10khz": case}))
    assert values["fwd_bias_ota1_10khz_v"] == pytest.approx(0.20, abs=TOLERANCE_V)
    assert_worst(values, 0.20, 1, 10000)


@pytest.mark.parametrize("case, ota", [("worst_1khz.txt", 1), ("worst_ota2_1khz.txt", 2)])
def test_worst_target_and_ota(tmp_path, case, ota):
    # Each case puts the largest bias at 1 kHz, once in OTA1 and once in OTA2, over the nominal 10 kHz
    values = figures(run_post(tmp_path, **{"1khz": case}))
    bias = 0.22 if ota == 1 else 0.23
    assert values[f"fwd_bias_ota{ota}_1khz_v"] == pytest.approx(bias, abs=TOLERANCE_V)
    assert_worst(values, bias, ota, 1000)


@pytest.mark.parametrize("case", ["well_a_lower_10khz.txt", "well_b_lower_10khz.txt"])
def test_lower_well_is_taken(tmp_path, case):
    # Each peak has its wells at 1.15 V and 1.25 V, A lower in one case and B in the other,
    # so taking the upper well would read 0.1 V less
    result = run_post(tmp_path, **{"10khz": case})
    values = figures(result)
    assert values["fwd_bias_ota1_10khz_v"] == pytest.approx(0.22, abs=TOLERANCE_V)
    assert values["fwd_bias_ota2_10khz_v"] == pytest.approx(0.21, abs=TOLERANCE_V)
    lower = "a" if "well_a" in case else "b"
    wells = {"a": ("v(vin)", "v(xdut.v1)"), "b": ("v(vout)", "v(vout)")}[lower]
    assert f"OTA1 peaks at 0.22 V at 0.00082 s over {wells[0]}" in result.stderr
    assert f"OTA2 peaks at 0.21 V at 0.00088 s over {wells[1]}" in result.stderr


# Inputs that must fail

@pytest.mark.parametrize("files, message", [
    ({"10khz": None}, "inner_10khz.txt is missing"),
    ({"1khz": None}, "inner_1khz.txt is missing"),
    ({"10khz": "empty_10khz.txt"}, "inner_10khz.txt is empty"),
    ({"10khz": "garbled_line_10khz.txt"}, "inner_10khz.txt:52: cannot read"),
    ({"10khz": "short_line_10khz.txt"}, "inner_10khz.txt:52: 4 fields, expected 6"),
    ({"10khz": "missing_column_10khz.txt"}, "has no column v(xdut.x2.vs)"),
    ({"10khz": "few_points_10khz.txt"}, "holds 51 points, fewer than 100"),
    ({"10khz": "no_end_10khz.txt"}, "does not end with 'done'"),
    ({"10khz": "nominal_1khz.txt"}, "spans 10 cycles of 10000 Hz"),
    ({"10khz": "unsettled_10khz.txt"}, "starts at 0 s, within the first 8 cycles"),
    ({"10khz": "time_falls_10khz.txt"}, "inner_10khz.txt:53: time does not rise"),
], ids=["no_10khz", "no_1khz", "empty", "garbled", "short", "no_column", "few_points", "no_end", "wrong_target",
        "unsettled", "time_falls"])
def test_bad_input_fails_without_figures(tmp_path, files, message):
    fails(run_post(tmp_path, **files), message)


def test_missing_run_folder_fails(tmp_path):
    print("inner_margin_post without SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=60)
    fails(result, "SIGNOFF_DIR is not set")


# Cross-check on a recorded run

def measured(log):
    """The deck's own measures of each OTA's largest forward bias, from its ngspice log."""
    found = dict(re.findall(rf"^(fwd_bias_meas_\w+)\s*=\s*({FIGURE})\s+at=", log.read_text(), flags=re.MULTILINE))
    names = [f"fwd_bias_meas_ota{ota}_{label}_v" for label in LABELS for ota in (1, 2)]
    assert sorted(found) == sorted(names), f"{log.name} holds the measures {sorted(found)}"
    return {name.replace("_meas", ""): float(value) for name, value in found.items()}


def other_readings(path, ota):
    """Largest biases of a swapped sign and of the upper well, from the recorded cycle."""
    with path.open() as handle:
        header = [INNER_POST.column_name(name) for name in handle.readline().split()]
    data = np.loadtxt(path, skiprows=1, comments=INNER_POST.END_LINE)
    source, well_a, well_b = (data[:, header.index(name)] for name in INNER_POST.OTAS[ota])
    return {"swapped sign": float(np.max(np.minimum(well_a, well_b) - source)),
            "upper well": float(np.max(source - np.maximum(well_a, well_b)))}


def test_post_script_agrees_with_the_deck_measures(tmp_path):
    files = {label: f"inner_{label}.txt" for label in LABELS}
    values = figures(run_post(tmp_path, folder=FIXTURE, **files))
    expected = measured(FIXTURE / "run_output.txt")
    for name, bias in expected.items():
        print(f"  {name}: post script {values[name]:.7g} V, deck measure {bias:.7g} V")
        assert values[name] == pytest.approx(bias, abs=MEASURE_TOLERANCE_V)
    assert values["fwd_bias_max_v"] == pytest.approx(max(expected.values()), abs=MEASURE_TOLERANCE_V)

    # Show that a swapped sign or the upper well would miss the measure by far more than the tolerance
    for label in LABELS:
        for ota in (1, 2):
            bias = expected[f"fwd_bias_ota{ota}_{label}_v"]
            for mistake, reading in other_readings(FIXTURE / files[label], ota).items():
                print(f"  OTA{ota} at {label} with the {mistake}: {reading:.7g} V")
                assert abs(reading - bias) > 10 * MEASURE_TOLERANCE_V
