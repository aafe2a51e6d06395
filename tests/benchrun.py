"""Bench runs through run.sh for the tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "benches" / "ota" / "run.sh"
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SHELL = shutil.which("sh") or "/bin/sh"
NGSPICE_HANG_GUARD_S = 300
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(rf"({FIGURE})([fpnumk]?)", text.strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_setting(deck, name):
    """A value that the deck's control section sets once with let."""
    found = re.findall(rf"^let {name} = (\S+)\s*$", Path(deck).read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{Path(deck).name} sets {name} {len(found)} times, expected once"
    return spice_number(found[0])


def run_bench(deck, netlist, run_dir, environment=None):
    """Run a deck at tt through run.sh, which adds the kit's models as signoff does."""
    environment = dict(os.environ) if environment is None else environment
    environment.update(BENCH_NETLIST=str(netlist), BENCH_RUN_DIR=str(run_dir))
    print(f"{Path(deck).name} on {Path(netlist).name} in {run_dir}", flush=True)
    try:
        return subprocess.run(
            [SHELL, str(RUN), str(deck), "tt"],
            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=NGSPICE_HANG_GUARD_S,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(deck).name} did not finish within {NGSPICE_HANG_GUARD_S} s")


def figures(result, names):
    """The named figures, failing when the run failed or printed any of them badly."""
    if result.returncode != 0:
        pytest.fail(f"run.sh exited with {result.returncode}:\n{result.stdout}\n{result.stderr}")
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ({FIGURE})\s*$", result.stdout, flags=re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"the bench printed {len(found)} lines of {name} = <number>, expected one")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            pytest.fail(f"the bench printed {name} = {found[0]}")
    print("  " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()), flush=True)
    return values
