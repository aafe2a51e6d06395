"""Equal-bias peak of the ideal second-order section"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

FIXTURE = Path(__file__).parent / "cases" / "ideal_sos.sp"
QUOTED_PEAK = 1.1547
QUOTED_PEAK_DB = 1.2494
PEAK_DB_TOLERANCE = 0.01
FREQUENCY_TOLERANCE = 0.01
NGSPICE_HANG_GUARD_S = 120
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fixture_values():
    """gm1, gm2, C1 and C2 from the fixture's .param line."""
    text = FIXTURE.read_text()
    line = next((line for line in text.splitlines() if line.lower().startswith(".param")), None)
    assert line is not None, f"{FIXTURE.name} has no .param line"
    values = dict(re.findall(rf"(\w+)=({FIGURE})(?=\s|$)", line))
    for key in ("gm1", "gm2", "cap1", "cap2"):
        assert key in values, f"{FIXTURE.name} does not set {key} as a plain number"
    return float(values["gm1"]), float(values["gm2"]), float(values["cap1"]), float(values["cap2"])


def section(gm1, gm2, c1, c2):
    w0 = math.sqrt(gm1 * gm2 / (c1 * c2))
    q = math.sqrt(gm1 * c2 / (gm2 * c1))
    return w0, q


def response(w, gm1, gm2, c1, c2):
    s = 1j * w
    return 1.0 / (s**2 * c1 * c2 / (gm1 * gm2) + s * c1 / gm1 + 1.0)


def numeric_peak(gm1, gm2, c1, c2):
    """Largest |H| on a log grid, refined twice around the best point."""
    w0, _ = section(gm1, gm2, c1, c2)
    low, high = 0.01 * w0, 100.0 * w0
    for _ in range(3):
        w = np.geomspace(low, high, 20001)
        magnitude = np.abs(response(w, gm1, gm2, c1, c2))
        best = int(np.argmax(magnitude))
        low, high = w[max(best - 1, 0)], w[min(best + 1, len(w) - 1)]
    return float(magnitude[best]), float(w[best])


def run_fixture(folder, path=None):
    """Run ngspice on the fixture and return its printed output."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if path is not None:
        environment["PATH"] = path
    ngspice = shutil.which("ngspice", path=environment["PATH"])
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the ideal peak cannot be measured")

    # Give ngspice one thread, as every bench run has
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(
            [ngspice, "-b", str(FIXTURE)],
            capture_output=True, text=True, cwd=folder, env=environment, timeout=NGSPICE_HANG_GUARD_S,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {FIXTURE.name} within {NGSPICE_HANG_GUARD_S} s")
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = ({FIGURE})\s*$", output, flags=re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"ngspice printed {len(found)} lines of {name} = <number>, expected one")
    value = float(found[0])
    if not math.isfinite(value):
        pytest.fail(f"ngspice printed {name} = {found[0]}, which is not a finite number")
    return value


# Analysis

def test_fixture_is_equal_bias_at_1khz():
    gm1, gm2, c1, c2 = fixture_values()
    w0, q = section(gm1, gm2, c1, c2)
    print(f"gm1 = {gm1:.6e} S, gm2 = {gm2:.6e} S, C1 = {c1:.3e} F, C2 = {c2:.3e} F")
    print(f"f0 = {w0 / (2 * math.pi):.6f} Hz, Q = {q:.9f}")
    assert gm1 == gm2
    assert c1 == c2
    assert q == pytest.approx(1.0, abs=1e-12)
    assert w0 / (2 * math.pi) == pytest.approx(1000.0, rel=1e-9)


def test_formula_matches_numeric_maximum():
    gm1, gm2, c1, c2 = fixture_values()
    w0, q = section(gm1, gm2, c1, c2)

    # Evaluate the closed form
    peak = q / math.sqrt(1.0 - 1.0 / (4.0 * q**2))
    peak_db = 20.0 * math.log10(peak)
    w_peak = w0 * math.sqrt(1.0 - 1.0 / (2.0 * q**2))
    print(f"formula: peak {peak:.7f} = {peak_db:.7f} dB at {w_peak / (2 * math.pi):.4f} Hz")

    # Search |H| numerically
    numeric, w_numeric = numeric_peak(gm1, gm2, c1, c2)
    numeric_db = 20.0 * math.log10(numeric)
    print(f"numeric: peak {numeric:.7f} = {numeric_db:.7f} dB at {w_numeric / (2 * math.pi):.4f} Hz")

    assert peak == pytest.approx(QUOTED_PEAK, abs=5e-5)
    assert peak_db == pytest.approx(QUOTED_PEAK_DB, abs=5e-5)
    assert w_peak == pytest.approx(w0 / math.sqrt(2.0), rel=1e-12)
    assert numeric_db == pytest.approx(peak_db, abs=1e-7)
    assert w_numeric == pytest.approx(w_peak, rel=1e-5)


# Simulation

def test_ngspice_peak_matches_formula(tmp_path):
    gm1, gm2, c1, c2 = fixture_values()
    w0, q = section(gm1, gm2, c1, c2)
    peak_db = 20.0 * math.log10(q / math.sqrt(1.0 - 1.0 / (4.0 * q**2)))
    f_peak = w0 / math.sqrt(2.0) / (2.0 * math.pi)

    print(f"running ngspice on {FIXTURE.name} in {tmp_path}")
    output = run_fixture(tmp_path)
    simulated_db = figure(output, "peak_db")
    simulated_f = figure(output, "f_peak_hz")
    print(f"ngspice: peak {simulated_db:.6f} dB at {simulated_f:.3f} Hz")
    print(f"formula: peak {peak_db:.6f} dB at {f_peak:.3f} Hz")

    assert abs(simulated_db - peak_db) <= PEAK_DB_TOLERANCE
    assert abs(simulated_f - f_peak) <= FREQUENCY_TOLERANCE * f_peak


# Failure modes of the measurement

def test_missing_ngspice_fails(tmp_path):
    print("running with an empty PATH")
    empty = tmp_path / "bin"
    empty.mkdir()
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        run_fixture(tmp_path, path=str(empty))


@pytest.mark.parametrize("output", [
    "",
    "peak_db             =  1.249387e+00 at=  7.071312e+02\n",
    "peak_db = \n",
    "peak_db = nan\n",
    "peak_db = 1e999\n",
    "peak_db = 1.2\npeak_db = 1.3\n",
])
def test_missing_or_garbled_figure_fails(output):
    print(f"parsing {output!r}")
    with pytest.raises(pytest.fail.Exception):
        figure(output, "peak_db")
