"""Section supply current and offset benches"""

import math
import re
import statistics
from pathlib import Path

import pytest

from benchrun import FIGURE, figures, load_module, run_bench

from echolattice import blocks
from echolattice.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sos"
OP = BENCHES / "op.sp"
OP_BRANCHES = BENCHES / "op_branches.sp"
OFFSET = BENCHES / "offset.sp"
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "sos_ideal.spice"
GARBLED = CASES / "netlist_garbled.spice"
PLANTED = {5.0: CASES / "sos_offset_planted_plus.spice", -5.0: CASES / "sos_offset_planted_minus.spice"}

BRANCH_TOLERANCE = 0.005
PLANT_TOLERANCE_MV = 0.1
CURRENT_AGREEMENT = 1e-4
IDEAL_LEAK_NA = 1e-3
TRIM_TOLERANCE = 0.005
UNREACHABLE_IREF = 250e-9
TRIM_FIGURES = ["trim_steps", "f0_hz", "iref_na"]
OP_FIGURES = TRIM_FIGURES + ["idd_na", "ib1_na", "ib2_na", "iin_na", "core_na"]


DC_DECKS = load_module(BENCHES / "dc_decks.py")
SAMPLE_STATS = load_module(BENCHES / "sample_stats.py")
BRANCH_FIGURES = [f"{ota}_{name}_na" for ota in DC_DECKS.OTAS for name, _ in DC_DECKS.BRANCHES]
SUM_FIGURES = [f"{ota}_sum_na" for ota in DC_DECKS.OTAS] + ["branch_sum_na", "idd_na"]


@pytest.fixture(scope="module")
def section(tmp_path_factory):
    """The section's schematic netlist, exported here so that the tests do not depend on build/."""
    return blocks.sos_lowpass(Kit("sky130A")).write_netlist(tmp_path_factory.mktemp("section"))


def subcircuit(text, name):
    """The lines of one .subckt block, without comments, in lower case and single-spaced."""
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", text, flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    assert found, f"no subcircuit {name}"
    lines = [" ".join(line.split()).lower() for line in found.group(0).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def ideal_variant(folder, k):
    """The ideal section with another transconductance per ampere of reference."""
    text, count = re.subn(r"\bk=\S+", f"k={k:.9e}", IDEAL.read_text())
    assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / IDEAL.name
    copy.write_text(text)
    return copy


def unreachable_ideal(folder):
    # Set k so that 1 kHz needs 250 nA, past the trim's upper limit
    cap = float(re.search(r"\bcap=(\d+)p", IDEAL.read_text()).group(1)) * 1e-12
    return ideal_variant(folder, 2 * math.pi * 1000 * cap / UNREACHABLE_IREF)


def printed(result, name):
    return re.findall(rf"^{name} = ({FIGURE})\s*$", result.stdout, flags=re.MULTILINE)


# Generated decks

@pytest.mark.parametrize("deck", [OP, OFFSET], ids=lambda deck: deck.stem)
def test_row_decks_name_no_device(deck):
    # Devices are renumbered in an extracted netlist, so a row's deck may read pins and nets only
    print(f"reading {deck.name} for device names")
    assert "@m" not in deck.read_text().lower()


def test_branches_cover_every_vdd_device(section):
    # Find the OTA's PMOS devices whose source is on VDD
    tops = set()
    for line in subcircuit(section.read_text(), "wlr_ota"):
        words = line.split()
        if words[0].startswith("x") and len(words) > 5 and "pfet" in words[5] and words[3] == "vdd":
            tops.add(words[0])
    named = {device for _, device in DC_DECKS.BRANCHES}
    print(f"VDD devices in wlr_ota: {sorted(tops)}, in op_branches: {sorted(named)}")
    assert tops == named


# Supply current

def test_op_on_ideal_section(tmp_path):
    # The ideal section draws its references from VDD and nothing else
    values = figures(run_bench(OP, IDEAL, tmp_path), OP_FIGURES)
    assert values["f0_hz"] == pytest.approx(1000, rel=TRIM_TOLERANCE)
    assert values["ib1_na"] == pytest.approx(values["iref_na"], rel=CURRENT_AGREEMENT)
    assert values["ib2_na"] == pytest.approx(values["iref_na"], rel=CURRENT_AGREEMENT)
    assert values["idd_na"] == pytest.approx(values["ib1_na"] + values["ib2_na"], rel=CURRENT_AGREEMENT)
    assert abs(values["core_na"]) < IDEAL_LEAK_NA
    assert abs(values["iin_na"]) < IDEAL_LEAK_NA


def test_supply_current_equals_branch_sum(section, tmp_path):
    branches = figures(run_bench(OP_BRANCHES, section, tmp_path / "branches"),
                       TRIM_FIGURES + BRANCH_FIGURES + SUM_FIGURES)
    op = figures(run_bench(OP, section, tmp_path / "op"), OP_FIGURES)

    # Add the branches here as well, so that a dropped term in the deck shows
    total = sum(branches[name] for name in BRANCH_FIGURES)
    error = branches["branch_sum_na"] / branches["idd_na"] - 1
    print(f"  branches {total:.5g} nA, deck sum {branches['branch_sum_na']:.5g} nA, idd {branches['idd_na']:.5g} nA, "
          f"error {100 * error:.4f} %, op idd {op['idd_na']:.5g} nA")
    assert all(branches[name] > 0 for name in BRANCH_FIGURES)
    assert total == pytest.approx(branches["branch_sum_na"], rel=CURRENT_AGREEMENT)
    assert abs(error) <= BRANCH_TOLERANCE
    assert op["idd_na"] == pytest.approx(branches["idd_na"], rel=CURRENT_AGREEMENT)
    assert op["core_na"] == pytest.approx(op["idd_na"] - op["ib1_na"] - op["ib2_na"], rel=CURRENT_AGREEMENT)

    # The bias diode of each OTA carries its sink
    for ota, sink in zip(DC_DECKS.OTAS, ("ib1_na", "ib2_na")):
        assert branches[f"{ota}_bias_na"] == pytest.approx(op[sink], rel=BRANCH_TOLERANCE)


def test_op_branches_without_devices_fails(tmp_path):
    # The ideal section has no transistors, so reading a device current is an ngspice error, which voids the run
    # ngspice goes on after the error and prints the sums without those terms, so only the error shows the fault.
    result = run_bench(OP_BRANCHES, IDEAL, tmp_path)
    log = (tmp_path / "op_branches_tt" / "run.log").read_text()
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert re.search(r"^Error: no such device", log, flags=re.MULTILINE)


# Offset

def planted_netlist(section, fixture, folder):
    """The fixture's section with the OTA of the exported netlist appended."""
    honest = subcircuit(section.read_text(), "sos_lowpass")
    planted = subcircuit(fixture.read_text(), "sos_lowpass")
    restored = [line.replace("inp1", "vin") for line in planted if not line.startswith("vplant")]
    assert restored == honest, f"{fixture.name} no longer matches the section apart from its plant"
    ota = re.search(r"^\.subckt wlr_ota\b.*?^\.ends\b", section.read_text(), flags=re.MULTILINE | re.DOTALL)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / fixture.name
    path.write_text(fixture.read_text() + "\n" + ota.group(0) + "\n")
    return path


def test_offset_recovers_planted_sources(section, tmp_path):
    names = TRIM_FIGURES + ["vos_mv"]
    honest = figures(run_bench(OFFSET, section, tmp_path / "honest"), names)
    for plant_mv, fixture in PLANTED.items():
        netlist = planted_netlist(section, fixture, tmp_path / fixture.stem)
        values = figures(run_bench(OFFSET, netlist, tmp_path / fixture.stem / "run"), names)
        shift = values["vos_mv"] - honest["vos_mv"]
        print(f"  plant {plant_mv:+g} mV reads {shift:+.4f} mV over the honest {honest['vos_mv']:+.4f} mV")
        assert shift == pytest.approx(plant_mv, abs=PLANT_TOLERANCE_MV)


# Failed trims and runs that cannot give a figure

@pytest.mark.parametrize("deck, name, value", [
    (OP, "idd_na", DC_DECKS.FAILED_IDD_NA),
    (OP_BRANCHES, "idd_na", DC_DECKS.FAILED_IDD_NA),
    (OFFSET, "vos_mv", DC_DECKS.FAILED_VOS_MV),
], ids=lambda item: item.stem if isinstance(item, Path) else str(item))
def test_failed_trim_prints_failing_figure(tmp_path, deck, name, value):
    values = figures(run_bench(deck, unreachable_ideal(tmp_path), tmp_path), TRIM_FIGURES + [name])
    assert values["iref_na"] == pytest.approx(200, rel=1e-5)
    assert values[name] == value


@pytest.mark.parametrize("deck", [OP, OP_BRANCHES, OFFSET], ids=lambda deck: deck.stem)
def test_missing_netlist_fails(tmp_path, deck):
    result = run_bench(deck, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr


@pytest.mark.parametrize("deck", [OP, OP_BRANCHES, OFFSET], ids=lambda deck: deck.stem)
def test_garbled_netlist_fails(tmp_path, deck):
    result = run_bench(deck, GARBLED, tmp_path)
    assert result.returncode != 0
    assert not printed(result, "idd_na") and not printed(result, "vos_mv")


# Sample statistics

def write_samples(folder, logs):
    """Sample folders as signoff leaves them, from {sample number: log text or None for no log}."""
    for number, text in logs.items():
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        if text is not None:
            (sample / "run.log").write_text(f"trim_steps = 2\n{text}\nNote: done\n")
    return folder


def test_sample_stats_match_statistics(tmp_path):
    values = [-2.5, 0.75, 4.0]
    folder = write_samples(tmp_path, {k + 1: f"vos_mv = {value}" for k, value in enumerate(values)})
    found = SAMPLE_STATS.summary(SAMPLE_STATS.read_samples(folder, "vos_mv", 3).values())
    print(f"  mean {found['mean']:.4g}, sigma {found['sigma']:.4g}")
    assert found["mean"] == pytest.approx(statistics.fmean(values))
    assert found["sigma"] == pytest.approx(statistics.stdev(values))
    assert found["plus_3sigma"] == pytest.approx(found["mean"] + 3 * found["sigma"])
    assert found["minus_3sigma"] == pytest.approx(found["mean"] - 3 * found["sigma"])


@pytest.mark.parametrize("first, second", [(-3.0, 7.0), (7.0, -3.0)], ids=["rising", "falling"])
def test_sample_stats_extremes_in_both_orders(tmp_path, capsys, first, second):
    folder = write_samples(tmp_path, {1: f"vos_mv = {first}", 2: f"vos_mv = {second}"})
    assert SAMPLE_STATS.main([str(folder), "vos_mv", "2"]) == 0
    out = capsys.readouterr().out
    print(out)
    low_sample, high_sample = (1, 2) if first < second else (2, 1)
    assert f"vos_mv_low = -3 (sample {low_sample})" in out
    assert f"vos_mv_high = 7 (sample {high_sample})" in out
    assert "vos_mv_mean = 2\n" in out


@pytest.mark.parametrize("logs, count", [
    ({1: "vos_mv = 1", 2: "vos_mv = 2"}, 3),
    ({1: "vos_mv = 1", 2: "vos_mv = 2", 3: "vos_mv = 3"}, 2),
    ({1: "vos_mv = 1", 3: "vos_mv = 3"}, 2),
    ({1: "vos_mv = 1", 2: None}, 2),
    ({1: "vos_mv = 1", 2: "vos_mv = 1.2.3"}, 2),
    ({1: "vos_mv = 1", 2: "vos_mv = nan"}, 2),
    ({1: "vos_mv = 1", 2: "vos_mv = 2\nvos_mv = 999"}, 2),
    ({1: "vos_mv = 1", 2: "iref_na = 3.5"}, 2),
    ({1: "vos_mv = 1"}, 1),
], ids=["one_short", "one_over", "gap", "no_log", "garbled", "not_finite", "printed_twice", "not_printed",
        "single_sample"])
def test_sample_stats_rejects(tmp_path, capsys, logs, count):
    folder = write_samples(tmp_path, logs)
    assert SAMPLE_STATS.main([str(folder), "vos_mv", str(count)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("sample_stats: ")


def test_sample_stats_missing_folder_fails(tmp_path, capsys):
    assert SAMPLE_STATS.main([str(tmp_path / "absent"), "vos_mv", "2"]) == 1
    assert "is missing" in capsys.readouterr().err
    assert SAMPLE_STATS.main([str(tmp_path)]) == 2
