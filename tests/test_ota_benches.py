"""OTA transfer and margin benches against known fixtures"""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from benchrun import FIGURE, figures, run_bench

from echolattice.kit import Kit
from echolattice.netlist import export

ROOT = Path(__file__).resolve().parent.parent
TRANSFER = ROOT / "benches" / "ota" / "transfer.sp"
OP = ROOT / "benches" / "ota" / "op.sp"
CASES = Path(__file__).parent / "cases"
PROBE = CASES / "ota_transfer_probe.sp"
TOLERANCE = 0.02
GM_AGREEMENT = 0.005
SECTION_C = 7.348e-12
POINTS = ((1, 100), (2, 1000), (3, 10000))






def no_figures(result):
    return not re.search(rf"^\w+ = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


def read_log(run_dir, bench):
    log = run_dir / f"{bench}_tt" / "run.log"
    return log.read_text() if log.is_file() else ""


def target_gm_ns(f0_hz):
    return 2 * math.pi * f0_hz * SECTION_C * 1e9


def transfer_names():
    return [f"{figure}_{k}{unit}" for k, _ in POINTS
            for figure, unit in (("gm", "_ns"), ("iref", "_na"), ("itail", "_na"), ("ib_over_gm", "_v"))]


def probe_names():
    return [f"{figure}_{k}{unit}" for k, _ in POINTS
            for figure, unit in (("gm", "_ns"), ("iref", "_na"), ("itail_probe", "_na"), ("gm_core", "_ns"),
                                 ("gain", ""))]


# Transconductance

def test_transfer_recovers_known_gm(tmp_path):
    # The bench trims the reference to gm = 2 pi f0 C with C = 7.348 pF. The fixture mirrors eight
    # times the reference into its tail, splits it with a core Ib/gm of 0.5 V and drives the output
    # with a gain of 3, so gm = 3 * 2 * Itail and the OTA's Ib/gm is 1/6 V.
    values = figures(run_bench(TRANSFER, CASES / "ota_gm_fixture.spice", tmp_path), transfer_names())
    for k, f0_hz in POINTS:
        gm_ns = target_gm_ns(f0_hz)
        tail_na = gm_ns / 6
        print(f"point {k}: hand gm {gm_ns:.4g} nS, tail {tail_na:.4g} nA, reference {tail_na / 8:.4g} nA; "
              f"bench {values[f'gm_{k}_ns']:.4g} nS, {values[f'itail_{k}_na']:.4g} nA, "
              f"{values[f'iref_{k}_na']:.4g} nA, {values[f'ib_over_gm_{k}_v']:.4g} V")
        assert values[f"gm_{k}_ns"] == pytest.approx(gm_ns, rel=TOLERANCE)
        assert values[f"itail_{k}_na"] == pytest.approx(tail_na, rel=TOLERANCE)
        assert values[f"iref_{k}_na"] == pytest.approx(tail_na / 8, rel=TOLERANCE)
        assert values[f"ib_over_gm_{k}_v"] == pytest.approx(1 / 6, rel=TOLERANCE)


def test_transfer_needs_no_device_names(tmp_path):
    # The fixture has no transistors and gives gm = 2 S per ampere of reference, so the
    # reference is gm / 2, the tail 8 times that and the OTA's Ib/gm 4 V.
    values = figures(run_bench(TRANSFER, CASES / "ota_margin_fixture.spice", tmp_path), transfer_names())
    for k, f0_hz in POINTS:
        gm_ns = target_gm_ns(f0_hz)
        print(f"point {k}: hand reference {gm_ns / 2:.4g} nA, bench {values[f'iref_{k}_na']:.4g} nA, "
              f"Ib/gm {values[f'ib_over_gm_{k}_v']:.4g} V")
        assert values[f"gm_{k}_ns"] == pytest.approx(gm_ns, rel=TOLERANCE)
        assert values[f"iref_{k}_na"] == pytest.approx(gm_ns / 2, rel=TOLERANCE)
        assert values[f"itail_{k}_na"] == pytest.approx(4 * gm_ns, rel=TOLERANCE)
        assert values[f"ib_over_gm_{k}_v"] == pytest.approx(4, rel=TOLERANCE)


def test_probe_recovers_known_currents(tmp_path):
    # On the known-gm fixture the probe reads a tail of gm / 6, a core gm of gm / 3 and a gain of 3
    values = figures(run_bench(PROBE, CASES / "ota_gm_fixture.spice", tmp_path), probe_names())
    for k, f0_hz in POINTS:
        gm_ns = target_gm_ns(f0_hz)
        print(f"point {k}: hand tail {gm_ns / 6:.4g} nA, probe {values[f'itail_probe_{k}_na']:.4g} nA, "
              f"core gm {values[f'gm_core_{k}_ns']:.4g} nS, gain {values[f'gain_{k}']:.4g}")
        assert values[f"gm_{k}_ns"] == pytest.approx(gm_ns, rel=TOLERANCE)
        assert values[f"iref_{k}_na"] == pytest.approx(gm_ns / 48, rel=TOLERANCE)
        assert values[f"itail_probe_{k}_na"] == pytest.approx(gm_ns / 6, rel=TOLERANCE)
        assert values[f"gm_core_{k}_ns"] == pytest.approx(gm_ns / 3, rel=TOLERANCE)
        assert values[f"gain_{k}"] == pytest.approx(3, rel=TOLERANCE)


def test_transfer_matches_probe_on_schematic(tmp_path):
    # Export the schematic netlist here, so that the test does not depend on build/
    netlist = export(Kit("sky130A"), "wlr_ota", tmp_path / "netlist")
    bench = figures(run_bench(TRANSFER, netlist, tmp_path / "bench"), transfer_names())
    probe = figures(run_bench(PROBE, netlist, tmp_path / "probe"), probe_names())

    # Compare the tail, gm and Ib/gm point by point
    misses = []
    for k, f0_hz in POINTS:
        tail_na = probe[f"itail_probe_{k}_na"]
        gm_core_ns = probe[f"gm_core_{k}_ns"]
        gain = probe[f"gain_{k}"]
        ib_over_gm_v = tail_na / (gm_core_ns * gain)
        print(f"point {k} at {f0_hz} Hz: gm {bench[f'gm_{k}_ns']:.5g} nS (probe {probe[f'gm_{k}_ns']:.5g}), "
              f"iref {bench[f'iref_{k}_na']:.5g} nA, itail {bench[f'itail_{k}_na']:.5g} nA "
              f"(probe {tail_na:.5g}), Ib/gm {bench[f'ib_over_gm_{k}_v']:.5g} V (probe {ib_over_gm_v:.5g}), "
              f"core gm {gm_core_ns:.5g} nS, gain {gain:.4g}")
        if bench[f"itail_{k}_na"] != pytest.approx(tail_na, rel=TOLERANCE):
            misses.append(f"point {k}: itail {bench[f'itail_{k}_na']:.5g} nA against XPT2 {tail_na:.5g} nA")
        if bench[f"gm_{k}_ns"] != pytest.approx(probe[f"gm_{k}_ns"], rel=GM_AGREEMENT):
            misses.append(f"point {k}: gm {bench[f'gm_{k}_ns']:.5g} nS against {probe[f'gm_{k}_ns']:.5g} nS")
        if bench[f"ib_over_gm_{k}_v"] != pytest.approx(ib_over_gm_v, rel=TOLERANCE):
            misses.append(f"point {k}: Ib/gm {bench[f'ib_over_gm_{k}_v']:.5g} V against {ib_over_gm_v:.5g} V")
    assert not misses, "\n".join(misses)


def test_transfer_of_swapped_inputs_fails(tmp_path):
    result = run_bench(TRANSFER, CASES / "ota_gm_swapped_fixture.spice", tmp_path)
    assert result.returncode != 0
    assert "gm of wlr_ota is not positive" in read_log(tmp_path, "transfer")
    assert not re.search(rf"^gm_1_ns = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


# Operating-point margins

def test_op_recovers_set_margins(tmp_path):
    # The fixture has gm = 2 S per ampere of reference, so the bench trims the reference to
    # pi f0 C with C = 10 pF. It sets VS = 1.4 V + 0.9 (VINP - 1.2 V) + 1 mV per nA of reference
    # and OUT = INN = VINP - 5 mV, so the lower well is INN, and VDD is 1.8 V at tt.
    names = ["fwd_bias_max_v", "fwd_bias_f0_hz", "fwd_bias_iref_na", "fwd_bias_vin_v",
             "headroom_min_v", "headroom_f0_hz", "headroom_iref_na", "headroom_vin_v"]
    values = figures(run_bench(OP, CASES / "ota_margin_fixture.spice", tmp_path), names)

    reference_na = math.pi * 10000 * 10e-12 * 1e9
    source_shift_v = 1e-3 * reference_na
    forward_bias_v = 1.4 + 0.9 * (1.1 - 1.2) + source_shift_v - (1.1 - 0.005)
    headroom_v = 1.8 - (1.4 + 0.9 * (1.3 - 1.2) + source_shift_v)
    print(f"hand reference {reference_na:.4g} nA, forward bias {forward_bias_v:.5f} V, "
          f"headroom {headroom_v:.5f} V")

    assert values["fwd_bias_max_v"] == pytest.approx(forward_bias_v, abs=1e-4)
    assert values["fwd_bias_f0_hz"] == pytest.approx(10000)
    assert values["fwd_bias_iref_na"] == pytest.approx(reference_na, rel=1e-3)
    assert values["fwd_bias_vin_v"] == pytest.approx(1.1)
    assert values["headroom_min_v"] == pytest.approx(headroom_v, abs=1e-4)
    assert values["headroom_f0_hz"] == pytest.approx(10000)
    assert values["headroom_iref_na"] == pytest.approx(reference_na, rel=1e-3)
    assert values["headroom_vin_v"] == pytest.approx(1.3)


def test_op_of_swapped_inputs_fails(tmp_path):
    result = run_bench(OP, CASES / "ota_gm_swapped_fixture.spice", tmp_path)
    assert result.returncode != 0
    assert "gm of wlr_ota is not positive" in read_log(tmp_path, "op")
    assert "fwd_bias_max_v" not in result.stdout


# Runs that cannot give a figure

def test_probe_without_its_devices_fails(tmp_path):
    result = run_bench(PROBE, CASES / "ota_margin_fixture.spice", tmp_path)
    assert result.returncode != 0
    assert "no current of XND1, XND2 or XPT2" in read_log(tmp_path, "ota_transfer_probe")
    assert no_figures(result)


def test_transfer_of_missing_netlist_fails(tmp_path):
    result = run_bench(TRANSFER, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert no_figures(result)


def test_transfer_of_garbled_netlist_fails(tmp_path):
    # The garbled case defines a pair with a width that is not a number and no wlr_ota
    result = run_bench(TRANSFER, CASES / "netlist_garbled.spice", tmp_path)
    assert result.returncode != 0
    assert no_figures(result)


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
