"""OTA benches on ihp-sg13g2 against known fixtures and their sky130A originals"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchrun import FIGURE, NGSPICE_HANG_GUARD_S, figures

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"
POST = BENCHES / "ota" / "op_post.py"
TOLERANCE = 0.02
VDD = 1.2
C1 = 4.25e-12
C2 = 1.25e-12
OP_CINT = 4.7e-12
CMIM_UNIT_F = 1.5e-3 * 12.86 ** 2 * 1e-12 + 40e-18 * 4 * 12.86
POINTS = ((1, 100), (2, 1000), (3, 10000))
OFFSET_DECK = BENCHES / "ota_sg13g2" / "offset.sp"
OFFSET_FIGURES = ["gm_ns", "iref_na", "vos_mv"]

# Lines in which each ihp-sg13g2 deck may differ from its sky130A original
CHANGED = {
    "transfer.sp": {
        "sky130A": ["* C is the geometric mean of C1 = 9 pF and C2 = 6 pF, the equal-bias value for the section.",
                    ".param cint=7.348p step=5m", ".param ratio=8",
                    ".options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-15",
                    "vinn inn 0 1.2", "vout out 0 1.2"],
        "ihp-sg13g2": ["* C is the geometric mean of C1 = 4.25 pF and C2 = 1.25 pF, the equal-bias value for the section.",
                       ".param cint=2.305p step=5m", ".param ratio=16",
                       "* Keep reltol at its default. With the kit's PSP models, a tighter reltol or vntol makes the "
                       "operating point",
                       "* fail its stepping below about 1 nA, and ngspice then takes a transient operating point "
                       "that is not a solution.",
                       ".options abstol=1e-15 gmin=1e-15", "vinn inn 0 0.6", "vout out 0 0.6"],
    },
    "op.sp": {
        "sky130A": ["* Integrating capacitor C1 of 9 pF at its high corner, rounded up", ".param cint=10p step=5m",
                    ".options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-15",
                    "vcinn cinn 0 1.2", "vcout cout 0 1.2", "vin inp 0 1.2", "  dc vin 1.1 1.3 0.1"],
        "ihp-sg13g2": ["* Integrating capacitor C1 of 4.25 pF at its high corner of 4.675 pF, rounded up",
                       ".param cint=4.7p step=5m",
                       "* Keep reltol at its default. With the kit's PSP models, a tighter reltol or vntol makes the "
                       "operating point",
                       "* fail its stepping below about 1 nA, and ngspice then takes a transient operating point "
                       "that is not a solution.",
                       "* Raise the iteration limits for the same reason, because the series stacks' inner nodes "
                       "need more Newton steps.",
                       ".options abstol=1e-15 gmin=1e-15 itl1=1000 itl2=1000",
                       "vcinn cinn 0 0.6", "vcout cout 0 0.6", "vin inp 0 0.6", "  dc vin 0.5 0.7 0.1"],
    },
    "coupling_ac.sp": {
        "sky130A": ["wlr_ota coupling_ac: two-OTA section, C1 5 pF and C2 3 pF, equal bias trimmed to f0 of 1 kHz",
                    ".options gmin=1e-15 reltol=1e-5 abstol=1e-16", "vin vin 0 dc 1.2 ac 1",
                    "i1 ib1 0 4n", "i2 ib2 0 4n",
                    "* Capacitors as units of 1 pF, five for C1 and three for C2",
                    "* The model grows each side by 0.15 um, so a drawn side of 22.21 um gives 500 um2 at 2 fF/um2.",
                    "xc1 v1 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=5 m=5",
                    "xc2 vout 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=3 m=3",
                    ".nodeset v(v1)=1.2 v(vout)=1.2"],
        "ihp-sg13g2": ["wlr_ota coupling_ac: two-OTA section, C1 4.25 pF and C2 1.25 pF, equal bias trimmed to f0 of 1 kHz",
                       "* Keep reltol at its default. With the kit's PSP models, a tighter reltol makes the "
                       "operating point",
                       "* fail its stepping below about 1 nA, and ngspice then takes a transient operating point "
                       "that is not a solution.",
                       ".options gmin=1e-15 abstol=1e-15", "vin vin 0 dc 0.6 ac 1",
                       "i1 ib1 0 2n", "i2 ib2 0 2n",
                       "* Capacitors as units of 0.25 pF, 17 for C1 and 5 for C2",
                       "* A square of 12.86 um gives 0.2501 pF at 1.5 fF/um2 and 40 aF/um of edge.",
                       "xc1 v1 0 cap_cmim w=12.86u l=12.86u m=17",
                       "xc2 vout 0 cap_cmim w=12.86u l=12.86u m=5",
                       ".nodeset v(v1)=0.6 v(vout)=0.6"],
    },
}


def run_ihp(deck, netlist, run_dir, post=None):
    """Run a deck as signoff does at tt on ihp-sg13g2, with the kit's capacitor models only."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = Path(deck).read_text().splitlines()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text("\n".join(
        [lines[0], f".lib {models / 'cornerCAP.lib'} cap_typ", f".param vdd={VDD}", ".temp 27",
         f".include {netlist}"] + lines[1:]) + "\n")
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    print(f"{Path(deck).name} on {Path(netlist).name} in {run_dir}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True,
                                timeout=NGSPICE_HANG_GUARD_S)
        if result.returncode == 0 and post is not None:
            posted = subprocess.run(["python3", str(post)], cwd=ROOT, capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=str(run_dir)), timeout=60)
            result = subprocess.CompletedProcess(result.args, posted.returncode, result.stdout + posted.stdout,
                                                 result.stderr + posted.stderr)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(deck).name} did not finish within {NGSPICE_HANG_GUARD_S} s")
    return result


def sixteen_times_fixture(folder):
    """The known-gm fixture with a tail of 16 times the reference, as on ihp-sg13g2."""
    text = (CASES / "ota_gm_fixture.spice").read_text()
    text, count = re.subn(r"^XPT2 VS IB VDD VDD fixture_pfet w=8u l=1u$", "XPT2 VS IB VDD VDD fixture_pfet w=16u l=1u",
                          text, flags=re.MULTILINE)
    assert count == 1, "the known-gm fixture has no single XPT2 line"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_gm_fixture_x16.spice"
    path.write_text(text)
    return path


def hand_peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


@pytest.mark.parametrize("deck", sorted(CHANGED))
def test_deck_differs_from_sky130_only_in_levels(deck):
    print(f"comparing benches/ota_sg13g2/{deck} with benches/ota/{deck}")
    original = (BENCHES / "ota" / deck).read_text().splitlines()
    ported = (BENCHES / "ota_sg13g2" / deck).read_text().splitlines()
    removed = [line for line in original if line not in ported]
    added = [line for line in ported if line not in original]
    assert removed == CHANGED[deck]["sky130A"]
    assert added == CHANGED[deck]["ihp-sg13g2"]
    kept = [line for line in original if line in ported]
    assert kept == [line for line in ported if line in original], "the shared lines changed their order"


def test_transfer_recovers_known_gm(tmp_path):
    # The fixture mirrors 16 times the reference into its tail, splits it with a core Ib/gm of 0.5 V
    # and drives the output with a gain of 3, so gm = 6 Itail and the OTA's Ib/gm is 1/6 V.
    fixture = sixteen_times_fixture(tmp_path / "fixture")
    names = [f"{figure}_{k}{unit}" for k, _ in POINTS
             for figure, unit in (("gm", "_ns"), ("iref", "_na"), ("itail", "_na"), ("ib_over_gm", "_v"))]
    values = figures(run_ihp(BENCHES / "ota_sg13g2" / "transfer.sp", fixture, tmp_path / "run"), names)
    for k, f0_hz in POINTS:
        gm_ns = 2 * math.pi * f0_hz * math.sqrt(C1 * C2) * 1e9
        tail_na = gm_ns / 6
        print(f"point {k}: hand gm {gm_ns:.4g} nS, tail {tail_na:.4g} nA, reference {tail_na / 16:.4g} nA")
        assert values[f"gm_{k}_ns"] == pytest.approx(gm_ns, rel=TOLERANCE)
        assert values[f"itail_{k}_na"] == pytest.approx(tail_na, rel=TOLERANCE)
        assert values[f"iref_{k}_na"] == pytest.approx(tail_na / 16, rel=TOLERANCE)
        assert values[f"ib_over_gm_{k}_v"] == pytest.approx(1 / 6, rel=TOLERANCE)


def test_op_recovers_set_margins(tmp_path):
    # The fixture has gm = 2 S per ampere of reference, so the bench trims the reference to
    # pi f0 C with C = 4.2 pF. It sets VS = 0.7 V + 0.9 (VINP - 0.6 V) + 1 mV per nA of reference
    # and OUT = INN = VINP - 5 mV, so the lower well is INN, and VDD is 1.2 V.
    names = ["fwd_bias_max_v", "fwd_bias_f0_hz", "fwd_bias_iref_na", "fwd_bias_vin_v",
             "headroom_min_v", "headroom_f0_hz", "headroom_iref_na", "headroom_vin_v"]
    result = run_ihp(BENCHES / "ota_sg13g2" / "op.sp", CASES / "ota_margin_fixture_sg13g2.spice", tmp_path / "run",
                     post=POST)
    values = figures(result, names)

    reference_na = math.pi * 10000 * OP_CINT * 1e9
    source_shift_v = 1e-3 * reference_na
    forward_bias_v = 0.7 + 0.9 * (0.5 - 0.6) + source_shift_v - (0.5 - 0.005)
    headroom_v = VDD - (0.7 + 0.9 * (0.7 - 0.6) + source_shift_v)
    print(f"hand reference {reference_na:.4g} nA, forward bias {forward_bias_v:.5f} V, headroom {headroom_v:.5f} V")

    assert values["fwd_bias_max_v"] == pytest.approx(forward_bias_v, abs=1e-4)
    assert values["fwd_bias_f0_hz"] == pytest.approx(10000)
    assert values["fwd_bias_iref_na"] == pytest.approx(reference_na, rel=1e-3)
    assert values["fwd_bias_vin_v"] == pytest.approx(0.5)
    assert values["headroom_min_v"] == pytest.approx(headroom_v, abs=1e-4)
    assert values["headroom_f0_hz"] == pytest.approx(10000)
    assert values["headroom_vin_v"] == pytest.approx(0.7)


def loaded_ideal_fixture(folder, load_f):
    """The ideal transconductor with each input loaded by LOAD_F, as the pair's wells load the section's nodes."""
    text = (CASES / "coupling_ideal_ota.spice").read_text()
    text, count = re.subn(r"c_inp=0 c_inn=0", f"c_inp={load_f:g} c_inn={load_f:g}", text)
    assert count == 1, "the ideal fixture has no single line of input loads"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "coupling_ideal_loaded.spice"
    path.write_text(text)
    return path


def test_coupling_of_ideal_ota_matches_hand_values(tmp_path):
    # With gm = 10 S per ampere of reference and no lag, the loop on the kit's cap_cmim units trims to
    # gm = 2 pi f0 sqrt(C1 C2) and peaks at the ideal peak of Q = sqrt(C2 / C1). Each input carries
    # 1 pF, so V1 holds C1 and one load and VOUT holds C2 and two, which gives Q above 1 / sqrt(2)
    # with the deck's C2 / C1 of 5 / 17.
    load_f = 1e-12
    c1, c2 = 17 * CMIM_UNIT_F + load_f, 5 * CMIM_UNIT_F + 2 * load_f
    q = math.sqrt(c2 / c1)
    reference_na = 2 * math.pi * 1000 * math.sqrt(c1 * c2) / 10 * 1e9
    names = ["trim_steps", "f0_hz", "iref_na", "peak_db", "peak_hz", "q"]
    fixture = loaded_ideal_fixture(tmp_path / "fixture", load_f)
    values = figures(run_ihp(BENCHES / "ota_sg13g2" / "coupling_ac.sp", fixture, tmp_path / "run"), names)
    print(f"hand C1 {c1 * 1e12:.4f} pF, C2 {c2 * 1e12:.4f} pF with loads, Q {q:.4f}, reference {reference_na:.4f} nA, "
          f"peak {hand_peak_db(q):.4f} dB")
    assert values["f0_hz"] == pytest.approx(1000, rel=0.005)
    assert values["iref_na"] == pytest.approx(reference_na, rel=0.01)
    assert values["peak_db"] == pytest.approx(hand_peak_db(q), abs=0.02)
    assert values["q"] == pytest.approx(q, rel=0.01)


def test_transfer_of_swapped_inputs_fails(tmp_path):
    result = run_ihp(BENCHES / "ota_sg13g2" / "transfer.sp", CASES / "ota_gm_swapped_fixture.spice", tmp_path)
    assert "gm of wlr_ota is not positive" in result.stdout
    assert not re.search(rf"^gm_1_ns = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


def test_op_of_garbled_netlist_fails(tmp_path):
    result = run_ihp(BENCHES / "ota_sg13g2" / "op.sp", CASES / "netlist_garbled.spice", tmp_path, post=POST)
    assert result.returncode != 0
    assert "fwd_bias_max_v" not in result.stdout


# Offset bench

def offset_fixture(folder, **values):
    """The planted-offset fixture with some of its .param values changed."""
    text = (CASES / "ota_offset_planted_sg13g2.spice").read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"the planted-offset fixture sets no {name}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_offset_fixture.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("planted_mv", [7.0, -3.0])
def test_offset_recovers_planted_offset(tmp_path, planted_mv):
    # gm = 2 S per ampere of reference, so the trim to 2 pi 1 kHz sqrt(C1 C2) sets the reference to half of it
    fixture = offset_fixture(tmp_path / "fixture", planted_v=f"{planted_mv}m")
    values = figures(run_ihp(OFFSET_DECK, fixture, tmp_path / "run"), OFFSET_FIGURES)
    gm_ns = 2 * math.pi * 1000 * math.sqrt(C1 * C2) * 1e9
    print(f"hand gm {gm_ns:.4f} nS, reference {gm_ns / 2:.4f} nA, offset {planted_mv:+.1f} mV")
    assert values["gm_ns"] == pytest.approx(gm_ns, rel=0.005)
    assert values["iref_na"] == pytest.approx(gm_ns / 2, rel=0.005)
    assert values["vos_mv"] == pytest.approx(planted_mv, abs=0.01)


def test_offset_of_unreachable_trim_fails_the_row(tmp_path):
    # A gm of 1 nS at any reference cannot reach the target of 17.1 nS.
    fixture = offset_fixture(tmp_path / "fixture", gm_per_ampere="1e-9", gm_exponent=0)
    values = figures(run_ihp(OFFSET_DECK, fixture, tmp_path / "run"), OFFSET_FIGURES)
    assert values["gm_ns"] == pytest.approx(1.0, rel=1e-3)
    assert values["vos_mv"] == 999


def test_offset_of_swapped_inputs_fails(tmp_path):
    fixture = offset_fixture(tmp_path / "fixture", gm_per_ampere=-2)
    result = run_ihp(OFFSET_DECK, fixture, tmp_path)
    assert "gm of wlr_ota is not positive" in result.stdout
    assert not re.search(rf"^vos_mv = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


def test_offset_of_garbled_netlist_fails(tmp_path):
    result = run_ihp(OFFSET_DECK, CASES / "netlist_garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout
