"""Response reader of the well-to-drain coupling study"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "coupling" / "run.py"
spec = importlib.util.spec_from_file_location("coupling_run", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def write_response(path, q, f0=1000.0, fstart=10.0, fstop=100e3):
    frequency = np.logspace(math.log10(fstart), math.log10(fstop), 801)
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    h = 1 / (s * s + s / q + 1)
    phase = np.degrees(np.unwrap(np.angle(h)))
    with open(path, "w") as handle:
        handle.write("frequency mag_db phase_deg\n")
        for row in zip(frequency, 20 * np.log10(abs(h)), phase):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def ideal_peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_reads_peak_and_f0_of_ideal_section(tmp_path, q):
    print(f"reading an ideal response with Q = {q}")
    peak_db, peak_hz, f0_hz, dc_db = study.read_response(write_response(tmp_path / "response.txt", q))
    assert peak_db == pytest.approx(ideal_peak_db(q), abs=0.002)
    assert peak_hz == pytest.approx(1000 * math.sqrt(1 - 1 / (2 * q * q)), rel=0.005)
    assert f0_hz == pytest.approx(1000.0, rel=0.001)
    assert dc_db == pytest.approx(0.0, abs=1e-3)


def test_peak_at_sweep_edge_fails(tmp_path):
    with pytest.raises(study.StudyError, match="edge"):
        study.read_response(write_response(tmp_path / "response.txt", 2.0, fstart=1000.0))


def test_missing_crossing_fails(tmp_path):
    with pytest.raises(study.StudyError, match="crossings"):
        study.read_response(write_response(tmp_path / "response.txt", 1.0, fstart=10.0, fstop=900.0))


def test_garbled_response_fails(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("frequency mag_db phase_deg\n1e3 0.5\n")
    with pytest.raises((study.StudyError, ValueError)):
        study.read_response(path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.read_response(tmp_path / "absent.txt")
