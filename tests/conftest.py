"""Shared fixtures"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def section_build(tmp_path_factory):
    """A build folder holding the section's netlists and layout on sky130A, built once per session."""
    root = tmp_path_factory.mktemp("build")
    print(f"building the section on sky130A into {root}")
    result = subprocess.run([sys.executable, "-m", "echolattice", "build", "sos", "--kit", "sky130A", "--root", str(root)],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    if result.returncode != 0:
        pytest.fail(f"the section build failed with exit {result.returncode}:\n{result.stdout}\n{result.stderr}")
    folder = root / "sky130A" / "sos_lowpass"
    (folder / "build.out").write_text(result.stdout)
    return folder
