"""Worst-point picking of the OTA margin post script"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "ota" / "op_post.py"
CASES = Path(__file__).parent / "cases" / "op_post"
FORWARD_BIAS_MAX_V = 0.25
HEADROOM_MIN_V = 0.2
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOLERANCE_V = 1e-9


def run_post(case, run_dir, environment=None):
    """Run the post script on one case as signoff would, from the project root."""
    if case is not None:
        shutil.copy(CASES / case, run_dir / "op_points.txt")
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    print(f"op_post on {case or 'no points file'}")
    return subprocess.run(
        [sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60
    )


def figures(result):
    """Return the printed figures, failing on any line that is not name = number."""
    assert result.returncode == 0, f"op_post exited with {result.returncode}: {result.stderr}"
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({FIGURE})", line.strip())
        assert match, f"op_post printed an unreadable line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_point(values, prefix, f0_hz, iref_na, vin_v):
    assert values[f"{prefix}_f0_hz"] == pytest.approx(f0_hz)
    assert values[f"{prefix}_iref_na"] == pytest.approx(iref_na)
    assert values[f"{prefix}_vin_v"] == pytest.approx(vin_v)


# Normal operation

def test_nominal_points(tmp_path):
    values = figures(run_post("nominal.txt", tmp_path))
    assert values["fwd_bias_max_v"] == pytest.approx(0.205, abs=TOLERANCE_V)
    assert values["headroom_min_v"] == pytest.approx(0.24, abs=TOLERANCE_V)
    assert_point(values, "fwd_bias", 10000, 15, 1.1)
    assert_point(values, "headroom", 10000, 15, 1.3)


# Values just past and just inside each bound

def test_forward_bias_just_past_bound_is_reported_past_it(tmp_path):
    values = figures(run_post("bias_past.txt", tmp_path))
    assert values["fwd_bias_max_v"] > FORWARD_BIAS_MAX_V
    assert values["fwd_bias_max_v"] == pytest.approx(0.2501, abs=TOLERANCE_V)


def test_forward_bias_just_inside_bound_is_reported_inside_it(tmp_path):
    values = figures(run_post("bias_inside.txt", tmp_path))
    assert values["fwd_bias_max_v"] <= FORWARD_BIAS_MAX_V
    assert values["fwd_bias_max_v"] == pytest.approx(0.2499, abs=TOLERANCE_V)


def test_headroom_just_past_bound_is_reported_past_it(tmp_path):
    values = figures(run_post("headroom_past.txt", tmp_path))
    assert values["headroom_min_v"] < HEADROOM_MIN_V
    assert values["headroom_min_v"] == pytest.approx(0.1999, abs=TOLERANCE_V)


def test_headroom_just_inside_bound_is_reported_inside_it(tmp_path):
    values = figures(run_post("headroom_inside.txt", tmp_path))
    assert values["headroom_min_v"] >= HEADROOM_MIN_V
    assert values["headroom_min_v"] == pytest.approx(0.2001, abs=TOLERANCE_V)


# Unequal values in both orders

@pytest.mark.parametrize("case", ["worst_first.txt", "worst_last.txt"])
def test_worst_point_does_not_depend_on_order(tmp_path, case):
    values = figures(run_post(case, tmp_path))
    assert values["fwd_bias_max_v"] == pytest.approx(0.2, abs=TOLERANCE_V)
    assert_point(values, "fwd_bias", 10000, 15, 1.12)
    assert values["headroom_min_v"] == pytest.approx(0.25, abs=TOLERANCE_V)
    assert_point(values, "headroom", 4641.59, 7, 1.29)


def test_forward_bias_is_taken_over_the_lower_well(tmp_path):
    values = figures(run_post("inp_lower.txt", tmp_path))
    assert values["fwd_bias_max_v"] == pytest.approx(0.2, abs=TOLERANCE_V)
    assert_point(values, "fwd_bias", 10000, 15, 1.1)


# Missing or garbled input

@pytest.mark.parametrize("case", [
    "garbled_value.txt", "short_line.txt", "no_header.txt", "truncated.txt",
    "no_points.txt", "nan_value.txt", "stray_line.txt",
])
def test_unreadable_points_fail(tmp_path, case):
    result = run_post(case, tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_points_file_fails(tmp_path):
    result = run_post(None, tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_run_folder_variable_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_post("nominal.txt", tmp_path, environment)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
