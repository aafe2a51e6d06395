"""Bench runs through run.sh for the tests"""

import importlib.util
import math
import os
import re
import sys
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


def load_module(path):
    """Import a bench script by its path, with its folder on the path for the modules it imports."""
    sys.path.insert(0, str(Path(path).parent))
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fixture_parameters(path, names=()):
    """The values of a fixture's single .param line, which must set every one of NAMES."""
    lines = [line for line in Path(path).read_text().splitlines() if line.lower().startswith(".param")]
    assert len(lines) == 1, f"{Path(path).name} has {len(lines)} .param lines, expected one"
    values = {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}
    for name in names:
        assert name in values, f"{Path(path).name} does not set {name}"
    return values


def with_values(text, name, values):
    """TEXT with each named parameter set to its new value, each set exactly once."""
    for key, value in values.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value:.9e}", text)
        assert count == 1, f"{name} sets {key} {count} times"
    return text


def variant(path, folder, **values):
    """Copy a fixture into FOLDER with some of its .param values changed."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(path).name
    copy.write_text(with_values(Path(path).read_text(), Path(path).name, values))
    return copy
