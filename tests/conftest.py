"""Shared fixtures"""

import fcntl
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from echolattice import prim

ROOT = Path(__file__).resolve().parents[1]


def session_folder(tmp_path_factory):
    """The folder that every worker of this session shares, or the base folder of a run without workers."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@pytest.fixture(scope="session", autouse=True)
def device_root(tmp_path_factory):
    """Cache the devices that primitives draw on their own in this worker's folder, never in build/devices."""
    folder = tmp_path_factory.mktemp("prim-devices")
    prim.set_device_root(folder)
    return folder


@pytest.fixture(scope="session")
def section_build(tmp_path_factory):
    """A build folder holding the section's netlists and layout on sky130A, built once per session.

    The first worker to ask builds it under a file lock in the session folder, and the others wait for the
    lock and read the recorded outcome, so a failed build fails every worker's tests with the same output.
    """
    shared = session_folder(tmp_path_factory)
    root = shared / "section-build"
    outcome_file = shared / "section-build.json"
    with open(shared / "section-build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if outcome_file.is_file():
            outcome = json.loads(outcome_file.read_text())
            print(f"reading the section on sky130A that another worker built into {root}")
        else:
            outcome = build_section(root)
            outcome_file.write_text(json.dumps(outcome))
    if outcome["returncode"] != 0:
        pytest.fail(f"the section build failed with exit {outcome['returncode']}:\n{outcome['stdout']}\n{outcome['stderr']}")
    return root / "sky130A" / "sos_lowpass"


def build_section(root):
    """Build the section on sky130A into ROOT and return its exit status and output."""
    print(f"building the section on sky130A into {root}")
    command = [sys.executable, "-m", "echolattice", "build", "sos", "--kit", "sky130A", "--root", str(root)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        return {"returncode": "timeout", "stdout": "", "stderr": "the build did not finish within 900 s"}
    if result.returncode == 0:
        (root / "sky130A" / "sos_lowpass" / "build.out").write_text(result.stdout)
    return {"returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr}
