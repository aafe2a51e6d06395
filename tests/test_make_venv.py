"""Virtual environment repair by make"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make_venv(project):
    result = subprocess.run(["make", "--no-print-directory", "venv"], cwd=project, capture_output=True, text=True,
                            timeout=900)
    print(f"make venv in {project}: exit {result.returncode}")
    print(result.stdout[-3000:] + result.stderr[-3000:])
    return result


def test_make_recreates_damaged_venv(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    for name in ("Makefile", "pyproject.toml", "README.md"):
        shutil.copy(ROOT / name, project / name)
    shutil.copytree(ROOT / "echolattice", project / "echolattice", ignore=shutil.ignore_patterns("__pycache__"))

    # Damage a venv whose stamp says it is installed
    python = project / ".venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text("#!/nonexistent/interpreter\n")
    python.chmod(0o755)
    (project / ".venv" / ".installed").touch()
    print(f"damaged {python}")

    result = make_venv(project)
    assert result.returncode == 0
    assert "does not run, so .venv is removed and made again" in result.stdout
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    check = subprocess.run([str(python), "-c", "import echolattice; print(echolattice.__file__)"], capture_output=True,
                           text=True, timeout=60, cwd=tmp_path, env=environment)
    print(f"repaired venv imports {check.stdout.strip()}")
    assert check.returncode == 0
    assert check.stdout.startswith(str(project))

    # Check a healthy venv is kept
    marker = project / ".venv" / "kept"
    marker.touch()
    again = make_venv(project)
    assert again.returncode == 0
    assert "does not run" not in again.stdout
    assert marker.exists()
