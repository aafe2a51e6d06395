"""OTA transfer and margin benches against known fixtures"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "benches" / "ota" / "run.sh"
TRANSFER = ROOT / "benches" / "ota" / "transfer.sp"
OP = ROOT / "benches" / "ota" / "op.sp"
CASES = Path(__file__).parent / "cases"
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NGSPICE_HANG_GUARD_S = 300
TOLERANCE = 0.02
SHELL = shutil.which("sh") or "/bin/sh"


def run_bench(deck, netlist, run_dir, environment=None):
    """Run a bench at tt on a fixture through run.sh."""
    if environment is None:
        environment = dict(os.environ)
    environment.update(OTA_NETLIST=str(netlist), OTA_RUN_DIR=str(run_dir))
    print(f"{deck.name} on {netlist.name}")
    try:
        return subprocess.run(
            [SHELL, str(RUN), str(deck), "tt"],
            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=NGSPICE_HANG_GUARD_S,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{deck.name} did not finish within {NGSPICE_HANG_GUARD_S} s")


def figures(result, names):
    """Return the named figures, failing when the run failed or printed any of them badly."""
    if result.returncode != 0:
        pytest.fail(f"run.sh exited with {result.returncode}:\n{result.stdout}\n{result.stderr}")
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ({FIGURE})\s*$", result.stdout, flags=re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"the bench printed {len(found)} lines of {name} = <number>, expected one")
        values[name] = float(found[0])
    return values


def transfer_names():
    return [f"{figure}_{k}{unit}" for k in (1, 2, 3)
            for figure, unit in (("gm", "_ns"), ("itail", "_na"), ("ib_over_gm", "_v"), ("gain", ""))]


# Hand calculation of the tails that the benches set
# Tail = 2 pi f0 C (Ib/gm) / M, with the transfer bench at 5 pF, 0.6 V and M = 4,
# and the op bench at 5.6 pF, 0.7 V and M = 4, with the reference at a quarter of the tail.

def transfer_tail_na(f0_hz):
    return 2 * math.pi * f0_hz * 5e-12 * 0.6 / 4 * 1e9


def op_tail_na(f0_hz):
    return 2 * math.pi * f0_hz * 5.6e-12 * 0.7 / 4 * 1e9


# Transconductance

def test_transfer_recovers_known_gm(tmp_path):
    # The fixture mirrors four times the reference into its tail, splits it with Ib/gm = 0.5 V
    # and drives the output with a gain of 3, so gm = 3 * 2 * Itail.
    values = figures(run_bench(TRANSFER, CASES / "ota_gm_fixture.spice", tmp_path), transfer_names())
    for k, f0_hz in ((1, 100), (2, 1000), (3, 10000)):
        tail_na = transfer_tail_na(f0_hz)
        print(f"point {k}: hand tail {tail_na:.4g} nA, hand gm {6 * tail_na:.4g} nS")
        assert values[f"itail_{k}_na"] == pytest.approx(tail_na, rel=TOLERANCE)
        assert values[f"gm_{k}_ns"] == pytest.approx(6 * tail_na, rel=TOLERANCE)
        assert values[f"ib_over_gm_{k}_v"] == pytest.approx(0.5, rel=TOLERANCE)
        assert values[f"gain_{k}"] == pytest.approx(3, rel=TOLERANCE)


def test_transfer_of_swapped_inputs_is_negative(tmp_path):
    values = figures(run_bench(TRANSFER, CASES / "ota_gm_swapped_fixture.spice", tmp_path), transfer_names())
    for k in (1, 2, 3):
        assert values[f"gm_{k}_ns"] < 0
        assert values[f"ib_over_gm_{k}_v"] < 0


# Operating-point margins

def test_op_recovers_set_margins(tmp_path):
    # The fixture sets VS = 1.4 V + 0.9 (VINP - 1.2 V) + 10 mV per nA of reference,
    # and OUT = INN = VINP - 5 mV, so the lower well is INN and VDD is 1.8 V at tt.
    names = ["fwd_bias_max_v", "fwd_bias_f0_hz", "fwd_bias_itail_na", "fwd_bias_vin_v",
             "headroom_min_v", "headroom_f0_hz", "headroom_itail_na", "headroom_vin_v"]
    values = figures(run_bench(OP, CASES / "ota_margin_fixture.spice", tmp_path), names)

    tail_na = op_tail_na(10000)
    source_shift_v = 0.01 * tail_na / 4
    forward_bias_v = 1.4 + 0.9 * (1.1 - 1.2) + source_shift_v - (1.1 - 0.005)
    headroom_v = 1.8 - (1.4 + 0.9 * (1.3 - 1.2) + source_shift_v)
    print(f"hand forward bias {forward_bias_v:.5f} V, hand headroom {headroom_v:.5f} V")

    assert values["fwd_bias_max_v"] == pytest.approx(forward_bias_v, abs=1e-4)
    assert values["fwd_bias_f0_hz"] == pytest.approx(10000)
    assert values["fwd_bias_itail_na"] == pytest.approx(tail_na, rel=1e-4)
    assert values["fwd_bias_vin_v"] == pytest.approx(1.1)
    assert values["headroom_min_v"] == pytest.approx(headroom_v, abs=1e-4)
    assert values["headroom_f0_hz"] == pytest.approx(10000)
    assert values["headroom_itail_na"] == pytest.approx(tail_na, rel=1e-4)
    assert values["headroom_vin_v"] == pytest.approx(1.3)


# Runs that cannot give a figure

def test_transfer_without_its_devices_fails(tmp_path):
    result = run_bench(TRANSFER, CASES / "ota_margin_fixture.spice", tmp_path)
    assert result.returncode != 0
    assert not re.search(rf"^gm_1_ns = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


def test_op_without_source_node_fails(tmp_path):
    result = run_bench(OP, CASES / "ota_no_source_fixture.spice", tmp_path)
    assert result.returncode != 0
    assert "fwd_bias_max_v" not in result.stdout


def test_run_without_ngspice_fails(tmp_path):
    # Offer run.sh its shell tools but not ngspice
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("dirname", "basename", "head", "tail", "mkdir", "rm", "grep"):
        (tools / tool).symlink_to(shutil.which(tool))
    environment = dict(os.environ, PATH=str(tools))
    result = run_bench(TRANSFER, CASES / "ota_gm_fixture.spice", tmp_path, environment)
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
