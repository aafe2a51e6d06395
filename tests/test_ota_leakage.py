"""Leakage-ratio bench of the OTA on ihp-sg13g2"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import FIGURE, NGSPICE_HANG_GUARD_S, load_module
from echolattice.netlist import NetlistError, export, sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GENERATOR = ROOT / "benches" / "ota_sg13g2" / "leakage_deck.py"
DECK = ROOT / "benches" / "ota_sg13g2" / "leakage.sp"
STACKED = CASES / "wlr_ota_ihp_stacked.spice"
DIODE_GATED = ["XND1", "XND2", "XBU1", "XBU2", "XNO1", "XNC1", "XNO2", "XNC2", "XNB"]
CORNERS = {"tt": (1.2, 27), "ff": (1.32, 70)}
TOLERANCE = 0.01

leakage_deck = load_module(GENERATOR)


def run_ihp(deck, netlist, run_dir, corner):
    """Run a deck with the kit's MOS and capacitor models at one corner, as signoff does."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    vdd, temp = CORNERS[corner]
    lines = Path(deck).read_text().splitlines()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text("\n".join(
        [lines[0], f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_{corner}", f".param vdd={vdd}", f".temp {temp}",
         f".include {netlist}"] + lines[1:]) + "\n")
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                                        f"osdi {kit / 'osdi' / 'psp103.osdi'}\n")
    print(f"{Path(deck).name} on {Path(netlist).name} at {corner} in {run_dir}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True,
                                timeout=NGSPICE_HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(deck).name} did not finish within {NGSPICE_HANG_GUARD_S} s")
    if result.returncode != 0 or re.search(r"^Error|[Ff]atal", result.stdout, flags=re.MULTILINE):
        pytest.fail(f"ngspice failed with exit {result.returncode}:\n{result.stdout[-3000:]}\n{result.stderr[-2000:]}")
    values = {name: float(value) for name, value in re.findall(rf"^(\w+) = ({FIGURE})\s*$", result.stdout, re.MULTILINE)}
    print("  " + ", ".join(f"{name} {value:.4g}" for name, value in values.items() if "ratio" in name), flush=True)
    return values


def with_supply_sum(deck, folder):
    """A copy of the deck that also prints the supply current and the currents that leave the OTA to ground."""
    text = Path(deck).read_text()
    check = ("let supply_na = abs(i(vsup))*1e9\n"
             "let sunk_na = (@iref[dc] + branch_xnd1 + branch_xnd2 + branch_xbu2 + branch_xno1 + branch_xno2"
             " + branch_xnb + i(vout))*1e9\n"
             "echo \"supply_na = $&supply_na\"\n"
             "echo \"sunk_na = $&sunk_na\"\n")
    text, count = re.subn(r"^\* print the worst point", check + "* print the worst point", text, flags=re.MULTILINE)
    assert count == 1, "the deck has no single report step"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "leakage_sum.sp"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def stacked_deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    deck = folder / "leakage.sp"
    print(f"writing the leakage deck of {STACKED.name} into {folder}", flush=True)
    names = leakage_deck.write(STACKED, deck)
    return folder, deck, names


def test_finds_every_nmos_on_a_diode_node(stacked_deck):
    _, _, names = stacked_deck
    assert names == DIODE_GATED


def test_finds_the_same_devices_on_sky130a(tmp_path):
    devices = sizes(export("sky130A", "wlr_ota", tmp_path))
    found = leakage_deck.diode_gated(devices, "sky130_fd_pr__nfet_01v8")
    print(f"sky130A diode-gated NMOS: {found}")
    assert sorted(found) == sorted(DIODE_GATED)


def test_stack_replica_has_every_device_in_series(stacked_deck):
    _, deck, _ = stacked_deck
    text = deck.read_text()
    branch = re.findall(r"^xbxnd1_\d+ (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=2.8u l=10u ng=1 m=1$", text, re.MULTILINE)
    leak = re.findall(r"^xlxnd1_\d+ (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=2.8u l=10u ng=1 m=1$", text, re.MULTILINE)
    assert len(branch) == 16 and len(leak) == 16
    assert branch[0][0] == "xnd1_bd" and branch[-1][2] == "xnd1_s"
    assert all(upper[2] == lower[0] for upper, lower in zip(branch, branch[1:]))
    assert {gate for _, gate, _, _ in branch} == {"xnd1_g"}
    assert {gate for _, gate, _, _ in leak} == {"xnd1_s"}


def test_replicas_follow_the_ota_nets(stacked_deck):
    _, deck, _ = stacked_deck
    text = deck.read_text()
    assert "eg_xbu1 xbu1_g 0 xdut.d1 0 1" in text
    assert "ed_xbu1 xbu1_d 0 xdut.vs 0 1" in text
    assert "es_xbu1 xbu1_s 0 xdut.bm 0 1" in text
    assert "ed_xnc1 xnc1_d 0 out 0 1" in text
    assert "es_xnd1 xnd1_s 0 0 0 1" in text


def test_no_diode_fails(tmp_path):
    netlist = tmp_path / "no_diode.spice"
    netlist.write_text(".subckt nodiode A B VSS\nXM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n")
    with pytest.raises(leakage_deck.DeckError, match="no NMOS"):
        leakage_deck.write(netlist, tmp_path / "deck.sp")
    assert not (tmp_path / "deck.sp").exists()


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        leakage_deck.write(CASES / "netlist_garbled.spice", tmp_path / "deck.sp")
    assert leakage_deck.main([str(tmp_path / "missing.spice"), "--deck", str(tmp_path / "deck.sp")]) == 1


def test_committed_deck_matches_the_schematic(tmp_path):
    netlist = export("ihp-sg13g2", "wlr_ota", tmp_path)
    deck = tmp_path / "leakage.sp"
    leakage_deck.write(netlist, deck)
    committed = DECK.read_text().splitlines()
    written = deck.read_text().splitlines()
    assert committed[4:] == written[4:], "benches/ota_sg13g2/leakage.sp is stale; run its generator again"


def test_branch_replicas_carry_the_supply_current(stacked_deck):
    folder, deck, _ = stacked_deck
    values = run_ihp(with_supply_sum(deck, folder), STACKED, folder / "sum_tt", "tt")
    print(f"supply {values['supply_na']:.4f} nA, sunk through the replicas' devices {values['sunk_na']:.4f} nA")
    assert values["sunk_na"] == pytest.approx(values["supply_na"], rel=TOLERANCE)


@pytest.fixture(scope="module")
def typical(stacked_deck):
    folder, deck, _ = stacked_deck
    return run_ihp(deck, STACKED, folder / "tt", "tt")


def reversed_netlist(folder):
    """The stacked case with the OTA's device lines in the opposite order."""
    lines = STACKED.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt wlr_ota"))
    stop = next(k for k, line in enumerate(lines) if k > start and line.lower().startswith(".ends"))
    devices = [line for line in lines[start + 1:stop] if line.startswith("X")]
    others = [line for line in lines[start + 1:stop] if not line.startswith("X")]
    path = folder / "wlr_ota_reversed.spice"
    path.write_text("\n".join(lines[:start + 1] + others + devices[::-1] + lines[stop:]) + "\n")
    return path


def test_series_pairs_read_one_current(typical):
    values = typical
    assert values["branch_100hz_na_xbu1"] == pytest.approx(values["branch_100hz_na_xbu2"], rel=TOLERANCE)
    assert values["branch_100hz_na_xnc1"] == pytest.approx(values["branch_100hz_na_xno1"], rel=TOLERANCE)
    assert values["leak_ratio_max"] == max(values[f"leak_ratio_{name.lower()}"] for name in DIODE_GATED)


def test_worst_device_does_not_depend_on_order(stacked_deck, typical):
    folder, _, names = stacked_deck
    netlist = reversed_netlist(folder)
    deck = folder / "leakage_reversed.sp"
    assert leakage_deck.write(netlist, deck) == names[::-1]
    values = run_ihp(deck, netlist, folder / "tt_reversed", "tt")

    # Compare within the solver's tolerance, because ngspice orders its matrix by the netlist
    assert values["leak_ratio_max"] == max(values[f"leak_ratio_{name.lower()}"] for name in names)
    assert values["leak_ratio_max"] == pytest.approx(typical["leak_ratio_max"], rel=TOLERANCE)
    for name in names:
        tag = f"leak_ratio_{name.lower()}"
        assert values[tag] == pytest.approx(typical[tag], rel=TOLERANCE)


def test_ratio_is_leakage_over_branch_and_grows_hot(stacked_deck, typical):
    folder, deck, _ = stacked_deck
    hot = run_ihp(deck, STACKED, folder / "ff", "ff")
    for values in (typical, hot):
        assert values["leak_100hz_na_xnd1"] < values["branch_100hz_na_xnd1"]
    assert typical["leak_ratio_xnd1"] < hot["leak_ratio_xnd1"] < 1
