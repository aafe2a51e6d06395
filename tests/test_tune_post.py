"""Tuning-range post script of the section"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "sos" / "tune_post.py"
LIMITS = ROOT / "signoff" / "sos_sky130.limits.toml"
CASES = Path(__file__).parent / "cases" / "tune_post"
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NO_RANGE = {"f0_min_hz": 1e9, "f0_max_hz": 0.0}


def run_post(case, run_dir, environment=None):
    """Run the post script on one case as signoff would, from the project root."""
    if case is not None:
        shutil.copy(CASES / case, run_dir / "tune_points.txt")
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    print(f"tune_post on {case or 'no table'}")
    return subprocess.run(
        [sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60
    )


def figures(result):
    """Return the printed figures, failing on any line that is not name = number."""
    assert result.returncode == 0, f"tune_post exited with {result.returncode}: {result.stderr}"
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({FIGURE})", line.strip())
        assert match, f"tune_post printed an unreadable line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    assert sorted(values) == sorted(NO_RANGE)
    print(f"  f0_min_hz {values['f0_min_hz']:g}, f0_max_hz {values['f0_max_hz']:g}")
    return values


def assert_range(values, low, high):
    assert values["f0_min_hz"] == pytest.approx(low)
    assert values["f0_max_hz"] == pytest.approx(high)


def test_bounds_are_the_peak_gain_row():
    spec = importlib.util.spec_from_file_location("tune_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "peak_gain"]
    assert len(rows) == 1
    print(f"peak_gain row {rows[0]['min']} dB to {rows[0]['max']} dB, "
          f"post bounds {module.PEAK_MIN_DB} dB to {module.PEAK_MAX_DB} dB")
    assert (module.PEAK_MIN_DB, module.PEAK_MAX_DB) == (rows[0]["min"], rows[0]["max"])


# Peaks just past and just inside each bound

def test_peak_just_past_upper_bound_ends_the_run(tmp_path):
    assert_range(figures(run_post("past_max.txt", tmp_path)), 100, 2000)


def test_peak_just_inside_upper_bound_counts(tmp_path):
    assert_range(figures(run_post("inside_max.txt", tmp_path)), 100, 10000)


def test_peak_just_past_lower_bound_ends_the_run(tmp_path):
    assert_range(figures(run_post("past_min.txt", tmp_path)), 400, 10000)


def test_peak_just_inside_lower_bound_counts(tmp_path):
    assert_range(figures(run_post("inside_min.txt", tmp_path)), 100, 10000)


# Extremes in both orders

@pytest.mark.parametrize("case", ["extreme_first.txt", "extreme_last.txt"])
def test_range_does_not_depend_on_file_order(tmp_path, case):
    assert_range(figures(run_post(case, tmp_path)), 100, 10000)


def test_range_takes_extremes_inside_the_run(tmp_path):
    # f0 is not monotonic in bias here, so the extremes sit at the third and fifth points
    assert_range(figures(run_post("inner_extreme.txt", tmp_path)), 100, 10000)


# Points that end or void the run

def test_point_without_crossing_ends_the_run(tmp_path):
    assert_range(figures(run_post("no_crossing_ends_run.txt", tmp_path)), 100, 2000)


@pytest.mark.parametrize("case", ["no_qualifying.txt", "centre_outside.txt", "no_crossing.txt"])
def test_no_qualifying_run_fails_both_rows(tmp_path, case):
    values = figures(run_post(case, tmp_path))
    assert values == NO_RANGE


# Missing or garbled input

@pytest.mark.parametrize("case", [
    "empty.txt", "garbled_value.txt", "short_row.txt", "long_row.txt", "no_header.txt",
    "truncated.txt", "nan_value.txt", "bad_flag.txt", "repeated_bias.txt",
])
def test_unreadable_table_fails(tmp_path, case):
    result = run_post(case, tmp_path)
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_table_fails(tmp_path):
    result = run_post(None, tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert result.stdout.strip() == ""


def test_missing_run_folder_variable_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_post("extreme_first.txt", tmp_path, environment)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
