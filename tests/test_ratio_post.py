"""Bias-ratio post script of the section"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "sos" / "ratio_post.py"
CONFIG = ROOT / "signoff" / "sos_sky130.toml"
CASES = Path(__file__).parent / "cases" / "ratio_post"
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAMES = ["ratio_6db_100hz", "peak_safe_100hz_db", "ring_decay_100hz", "ratio_6db_10khz", "peak_safe_10khz_db",
         "ring_decay_10khz", "ratio_6db", "peak_safe_db", "ring_decay"]
ENDS = ["100hz", "10khz"]
FINAL_V = 1.2198
STEP_V = 0.02
PERIODS = 14
POINTS_PER_PERIOD = 200
DECAY_TOLERANCE = 0.02
NOMINAL_DECAY = 0.2
VOLTAGE_TOLERANCE_V = 1e-6

# Figures of the nominal table
RATIO_6DB_100HZ = 2 + (6 - 3.84) / (6.24 - 3.84)
RATIO_6DB_10KHZ = 2 + (6 - 5.38) / (8.76 - 5.38)


def ring_limit():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "ring_down"]
    assert len(rows) == 1, "signoff/sos_sky130.toml has no single ring_down row"
    return rows[0]["max"]


def waveform(decay, period_s, periods=PERIODS, step=STEP_V):
    """A step response ringing about FINAL_V whose tenth period is DECAY times the first."""
    rate = math.log(decay) / (9 * period_s)
    count = round(periods * POINTS_PER_PERIOD)
    times = [k * period_s / POINTS_PER_PERIOD for k in range(count + 1)]
    values = [FINAL_V - step * math.exp(rate * t) * math.cos(2 * math.pi * t / period_s) for t in times]
    return times, values


def write_waveform(path, times, values):
    rows = "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))
    path.write_text(" time            v(vout)        \n" + rows + "done\n")


def run_post(run_dir, table="nominal.txt", rings=None, environment=None):
    """Run the post script as signoff would, from the project root.

    RINGS maps each end to a decay for a synthetic waveform, to a (times, values) pair, to a case file,
    or to None for no file. Ends left out get the nominal decay.
    """
    if table is not None:
        shutil.copy(CASES / table, run_dir / "ratio_points.txt")
    rings = {end: NOMINAL_DECAY for end in ENDS} | (rings or {})
    for end, ring in rings.items():
        path = run_dir / f"ring_{end}.txt"
        period_s = 0.01 if end == "100hz" else 1e-4
        if isinstance(ring, str):
            shutil.copy(CASES / ring, path)
        elif isinstance(ring, tuple):
            write_waveform(path, *ring)
        elif ring is not None:
            write_waveform(path, *waveform(ring, period_s))
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    print(f"ratio_post on {table or 'no table'}, rings {rings}")
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT,
                          env=environment, timeout=60)


def figures(result):
    """Return the printed figures, failing on any line that is not name = number."""
    assert result.returncode == 0, f"ratio_post exited with {result.returncode}: {result.stderr}"
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({FIGURE})", line.strip())
        assert match, f"ratio_post printed an unreadable line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    assert sorted(values) == sorted(NAMES)
    print("  " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()))
    return values


def fails(result, message=None):
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    if message:
        assert message in result.stderr


# Ratio at 6 dB and the peak at the safe ratio

def test_nominal_table(tmp_path):
    values = figures(run_post(tmp_path))
    assert values["ratio_6db_100hz"] == pytest.approx(RATIO_6DB_100HZ, rel=1e-5)
    assert values["ratio_6db_10khz"] == pytest.approx(RATIO_6DB_10KHZ, rel=1e-5)
    assert values["peak_safe_100hz_db"] == pytest.approx(2.44)
    assert values["peak_safe_10khz_db"] == pytest.approx(3.55)


@pytest.mark.parametrize("table, worse, better", [
    ("nominal.txt", "10khz", "100hz"), ("worse_100hz.txt", "100hz", "10khz"),
])
def test_worse_end_is_taken_in_either_order(tmp_path, table, worse, better):
    # worse_100hz.txt swaps the ends of nominal.txt and lists them in the other order, ratios falling
    values = figures(run_post(tmp_path, table))
    assert values[f"ratio_6db_{worse}"] == pytest.approx(RATIO_6DB_10KHZ, rel=1e-5)
    assert values[f"ratio_6db_{better}"] == pytest.approx(RATIO_6DB_100HZ, rel=1e-5)
    assert values["ratio_6db"] == pytest.approx(RATIO_6DB_10KHZ, rel=1e-5)
    assert values[f"peak_safe_{worse}_db"] == pytest.approx(3.55)
    assert values["peak_safe_db"] == pytest.approx(3.55)


def test_peak_just_past_6db_sets_the_ratio(tmp_path):
    values = figures(run_post(tmp_path, "past_6db.txt"))
    assert values["ratio_6db_10khz"] == pytest.approx(1 + (6 - 1.56) / (6.001 - 1.56) * 0.5, rel=1e-5)
    assert values["ratio_6db_10khz"] < 1.5
    assert values["peak_safe_db"] == pytest.approx(6.001)


def test_peak_just_inside_6db_gives_the_last_ratio(tmp_path):
    result = run_post(tmp_path, "inside_6db.txt")
    values = figures(result)
    assert values["ratio_6db_10khz"] == 4
    assert "stays under 6 dB up to the last ratio 4" in result.stderr


def test_peak_past_6db_at_equal_bias_gives_one(tmp_path):
    assert figures(run_post(tmp_path, "equal_bias_past.txt"))["ratio_6db_10khz"] == 1


def test_undamped_point_ends_the_search(tmp_path):
    # The 100 Hz end has a negative q at ratio 3, the 10 kHz end no crossing there, both under 6 dB before
    values = figures(run_post(tmp_path, "undamped.txt"))
    assert values["ratio_6db_100hz"] == 3
    assert values["ratio_6db_10khz"] == 3


def test_undamped_safe_point_fails_the_peak(tmp_path):
    values = figures(run_post(tmp_path, "safe_undamped.txt"))
    assert values["peak_safe_10khz_db"] == 99
    assert values["peak_safe_db"] == 99


def test_untrimmed_end_prints_failing_figures(tmp_path):
    values = figures(run_post(tmp_path, "untrimmed.txt"))
    assert values["ratio_6db_10khz"] == 0 and values["ratio_6db"] == 0
    assert values["peak_safe_10khz_db"] == 99 and values["peak_safe_db"] == 99
    assert values["ring_decay_10khz"] == 99 and values["ring_decay"] == 99
    assert values["ratio_6db_100hz"] == pytest.approx(RATIO_6DB_100HZ, rel=1e-5)


def test_untrimmed_end_needs_no_waveform(tmp_path):
    values = figures(run_post(tmp_path, "untrimmed.txt", rings={"10khz": None}))
    assert values["ring_decay_10khz"] == 99 and values["ring_decay"] == 99


# Ring-down

def test_ring_decay_matches_the_envelope(tmp_path):
    values = figures(run_post(tmp_path, rings={"100hz": 0.3, "10khz": 0.05}))
    assert values["ring_decay_100hz"] == pytest.approx(0.3, rel=DECAY_TOLERANCE)
    assert values["ring_decay_10khz"] == pytest.approx(0.05, rel=DECAY_TOLERANCE)


@pytest.mark.parametrize("decay, past", [(1.02, True), (0.98, False)], ids=["just_past", "just_inside"])
def test_decay_against_the_row(tmp_path, decay, past):
    limit = ring_limit()
    values = figures(run_post(tmp_path, rings={"10khz": decay * limit}))
    print(f"  row at most {limit}")
    assert values["ring_decay"] == pytest.approx(decay * limit, rel=DECAY_TOLERANCE / 2)
    assert (values["ring_decay"] > limit) is past


@pytest.mark.parametrize("worse", ENDS)
def test_ring_decay_takes_the_worse_end(tmp_path, worse):
    better = next(end for end in ENDS if end != worse)
    values = figures(run_post(tmp_path, rings={worse: 0.4, better: 0.1}))
    assert values[f"ring_decay_{worse}"] == pytest.approx(0.4, rel=DECAY_TOLERANCE)
    assert values[f"ring_decay_{better}"] == pytest.approx(0.1, rel=DECAY_TOLERANCE)
    assert values["ring_decay"] == values[f"ring_decay_{worse}"]


@pytest.mark.parametrize("decay", [1.0, 3.0], ids=["steady", "growing"])
def test_oscillation_reads_at_least_one(tmp_path, decay):
    values = figures(run_post(tmp_path, rings={"100hz": decay}))
    assert values["ring_decay_100hz"] == pytest.approx(decay, rel=DECAY_TOLERANCE)
    assert values["ring_decay"] >= 0.99


def test_decay_below_tolerance_is_taken_at_the_tolerance(tmp_path):
    result = run_post(tmp_path, rings={"100hz": 1e-9})
    values = figures(result)
    assert values["ring_decay_100hz"] == pytest.approx(VOLTAGE_TOLERANCE_V / STEP_V, rel=DECAY_TOLERANCE)
    assert "voltage tolerance" in result.stderr


def test_waveform_short_of_eleven_periods_fails(tmp_path):
    fails(run_post(tmp_path, rings={"10khz": waveform(0.2, 1e-4, periods=10.5)}), "fewer than the 11 needed")


def test_waveform_without_ringing_fails(tmp_path):
    times = [k * 1e-6 for k in range(3001)]
    values = [FINAL_V - STEP_V * math.exp(-time / 2e-4) for time in times]
    fails(run_post(tmp_path, rings={"10khz": (times, values)}), "too few for one ringing period")


def test_coarse_waveform_fails(tmp_path):
    times, values = waveform(0.2, 1e-4)
    fails(run_post(tmp_path, rings={"10khz": (times[::20], values[::20])}), "fewer than 20")


# Missing or garbled input

@pytest.mark.parametrize("case", [
    "empty.txt", "no_header.txt", "truncated.txt", "garbled_value.txt", "nan_value.txt", "short_row.txt",
    "bad_flag.txt", "two_safe.txt", "no_safe.txt", "repeated_ratio.txt", "no_equal_bias.txt", "ratios_differ.txt",
    "one_end.txt", "bad_end.txt", "mixed_trim.txt", "zero_ratio.txt",
])
def test_unreadable_table_fails(tmp_path, case):
    fails(run_post(tmp_path, case))


@pytest.mark.parametrize("case, message", [
    ("ring_short.txt", "too few for one ringing period"),
    ("ring_no_header.txt", "does not start with the header"),
    ("ring_garbled.txt", "cannot read"),
    ("ring_long_row.txt", "cannot read"),
    ("ring_nan.txt", "non-finite value"),
    ("ring_truncated.txt", "stopped early"),
    ("ring_time_back.txt", "time does not rise"),
])
def test_unreadable_waveform_fails(tmp_path, case, message):
    fails(run_post(tmp_path, rings={"100hz": case}), message)


def test_missing_table_fails(tmp_path):
    fails(run_post(tmp_path, table=None), "is missing")


@pytest.mark.parametrize("end", ENDS)
def test_missing_waveform_fails(tmp_path, end):
    fails(run_post(tmp_path, rings={end: None}), "is missing")


def test_missing_run_folder_variable_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    fails(run_post(tmp_path, environment=environment))
