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


# Rows on ihp-sg13g2

IHP_OTA = Path(__file__).parent / "cases" / "coupling_ihp_ota.spice"


@pytest.mark.parametrize("gain, diodes, outputs", [(1, 1, 1), (2, 1, 2), (0.5, 2, 1)])
def test_ihp_variant_sets_mirror_gain(tmp_path, gain, diodes, outputs):
    print(f"mirror gain {gain} on the ihp-sg13g2 case")
    written = study.sizes(study.variant(IHP_OTA, tmp_path / "wlr_ota.spice", gain, None))
    assert [written[name]["mult"] for name in ("XND1", "XND2")] == [diodes] * 2
    assert [written[name]["mult"] for name in ("XNO1", "XNO2", "XNC1", "XNC2")] == [outputs] * 4
    assert written["XMA"]["mult"] == 15


def test_ihp_capacitors_are_cmim_units():
    lines = study.capacitors("mim", 3.75, 2.75, "ihp-sg13g2").splitlines()
    print("\n".join(lines))
    assert lines == ["xc1 v1 0 cap_cmim w=12.86u l=12.86u m=15", "xc2 vout 0 cap_cmim w=12.86u l=12.86u m=11"]


def test_ihp_capacitor_off_the_unit_fails():
    with pytest.raises(study.StudyError, match="whole number"):
        study.capacitors("mim", 4.0, 2.6, "ihp-sg13g2")


def test_ihp_models_follow_the_locked_corners():
    from echolattice.kit import Kit

    kit = Kit("ihp-sg13g2")
    lines = study.model_lines(kit, "ss").splitlines()
    print("\n".join(lines))
    assert [line.split()[-1] for line in lines] == ["mos_ss", "cap_wcs"]
    assert lines[0].endswith("cornerMOSlv.lib mos_ss") and lines[1].endswith("cornerCAP.lib cap_wcs")
    assert "psp103.osdi" in study.spiceinit(kit)
    assert study.CORNERS["ihp-sg13g2"]["ff"][:2] == (1.32, 70)
