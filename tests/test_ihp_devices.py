"""IHP device study: reading ngspice output, sigma, decks and the sampler"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "ihp_devices" / "run.py"
spec = importlib.util.spec_from_file_location("ihp_devices_run", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

PMOS_SIZE = (10, 10, 1, 1)


def pair_log(currents):
    return "".join(f"ia_{k} = {a}\nib_{k} = {b}\n" for k, (a, b) in enumerate(currents, start=1))


# Reading figures

def test_figures_are_read_once_each():
    print("reading two figures")
    values = study.parse_figures("vgate = 0.93413\nvgate_up = 9.31028E-01\n", ("vgate", "vgate_up"))
    assert values == {"vgate": pytest.approx(0.93413), "vgate_up": pytest.approx(0.931028)}


@pytest.mark.parametrize("log, reason", [
    ("", "printed 0 lines"),
    ("vgate = 0.9\nvgate = 0.9\n", "printed 2 lines"),
    ("vgate = \n", "printed 0 lines"),
    ("vgate = 0.9V\n", "not a number"),
    ("vgate = nan\n", "not a number"),
    ("vgate = 1e999\n", "vgate = 1e999"),
])
def test_missing_or_garbled_figure_fails(log, reason):
    print(f"reading {log!r}")
    with pytest.raises(study.StudyError, match=reason):
        study.parse_figures(log, ("vgate",))


def test_failed_operating_point_fails():
    print("reading the output of an operating point that did not converge")
    log = "Error: RHS \"i(va1)\" invalid\nError: &ia_1: no such variable.\nia_1 = \nib_1 = -1e-09\n"
    with pytest.raises(study.StudyError, match="ia_1"):
        study.ratio_errors(log, 1)


def test_pair_of_opposite_signs_fails():
    with pytest.raises(study.StudyError, match="one sign"):
        study.ratio_errors(pair_log([(1e-9, -1e-9), (1e-9, 1e-9)]), 2)


def test_missing_pair_fails():
    print("reading two pairs where three are expected")
    with pytest.raises(study.StudyError, match="ia_3"):
        study.ratio_errors(pair_log([(1e-9, 1e-9), (1e-9, 1e-9)]), 3)


# Statistics

def test_ratio_errors_in_both_orders():
    errors, currents = study.ratio_errors(pair_log([(1.1e-9, 1e-9), (-1e-9, -1.25e-9)]), 2)
    assert errors == pytest.approx([0.1, -0.2])
    assert currents == pytest.approx([1.1e-9, 1e-9])


def test_sigma_matches_numpy():
    values = [0.012, -0.004, 0.0075, -0.0191, 0.003, 0.0102, -0.0066]
    print(f"sigma of {values}")
    assert study.sigma(values) == pytest.approx(float(np.std(values, ddof=1)), rel=1e-12)


def test_sigma_of_one_value_fails():
    with pytest.raises(study.StudyError, match="no sigma"):
        study.sigma([0.01])


def test_sigma_of_a_non_finite_value_fails():
    with pytest.raises(study.StudyError, match="not finite"):
        study.sigma([0.01, math.inf, 0.02])


def test_slope_of_the_gate_voltage():
    print("gm / Id of an exponential device with n UT = 32 mV")
    n_ut = 0.032
    assert study.gm_over_id(0.9, 0.9 - n_ut * math.log(1.1)) == pytest.approx(1 / n_ut)
    assert study.gm_over_id(0.3, 0.3 + n_ut * math.log(1.1)) == pytest.approx(1 / n_ut)
    with pytest.raises(study.StudyError, match="stayed"):
        study.gm_over_id(0.3, 0.3)


# Decks

def test_stack_lines_chain_the_devices():
    lines = study.stack_lines("a1", "da1", "g", "0", (4, 10, 1, 3), "sg13_lv_nmos")
    assert lines == [
        "xa1_1 da1 g a1_1 0 sg13_lv_nmos w=4u l=10u ng=1",
        "xa1_2 a1_1 g a1_2 0 sg13_lv_nmos w=4u l=10u ng=1",
        "xa1_3 a1_2 g 0 0 sg13_lv_nmos w=4u l=10u ng=1",
    ]


def test_leakage_deck_names_every_item_twice():
    deck = study.leakage_deck("mos_ff", 70)
    for name, (_, _, count) in study.leakage_items():
        assert deck.count(f'echo "leak_{name}_0 = ') == 1
        assert deck.count(f'echo "leak_{name}_1 = ') == 1
        assert len([line for line in deck.splitlines() if re.match(rf"x_{name}_\d+ ", line)]) == count


# Sampler and models

def test_same_seed_gives_the_same_draw_and_another_seed_another(tmp_path):
    print("three runs of 40 PMOS pairs: seed 5, seed 5 again, seed 6")
    runs = [study.measure_ratio("pmos", PMOS_SIZE, 10e-9, seed, 40, tmp_path / f"run{k}")
            for k, seed in enumerate((5, 5, 6))]
    assert runs[0] == runs[1]
    assert runs[0]["sigma"] != runs[2]["sigma"]


def test_sigma_follows_the_kit_and_falls_with_area(tmp_path):
    print("PMOS pairs of 40 um2 and 400 um2 at 10 nA against the kit's 2.2 mV um per device")
    small = study.measure_ratio("pmos", (4, 10, 1, 1), 10e-9, 11, 80, tmp_path / "small")
    large = study.measure_ratio("pmos", (40, 10, 4, 1), 10e-9, 12, 80, tmp_path / "large")
    assert large["sigma"] < small["sigma"] / 2
    for figures, area in ((small, 40), (large, 400)):
        expected = math.sqrt(2) * 2.2e-3 / math.sqrt(area) * figures["gm_over_id"]
        print(f"  {area} um2: sigma {figures['sigma']:.4%}, hand {expected:.4%}")
        assert figures["sigma"] == pytest.approx(expected, rel=0.25)


def test_leakage_of_the_architecture_devices(tmp_path):
    print("W 4 um L 4 um and four W 0.5 um L 10 um in series, ff, 70 C")
    figures = study.measure_leakage("mos_ff", 70, tmp_path)
    assert figures["leak_w4_l4_0"] == pytest.approx(12e-9, rel=0.1)
    assert figures["leak_w0p5_l10_x4_0"] == pytest.approx(0.18e-9, rel=0.1)
    assert figures["leak_w4_l4_1"] > figures["leak_w4_l4_0"]


def test_transient_operating_point_is_not_trusted():
    print("looking for failures in ngspice notes")
    assert study.FAILURE.search("Note: Starting source stepping\nNote: Transient op started\n")
    assert study.FAILURE.search("Error: The operating point could not be simulated successfully.\n")
    assert not study.FAILURE.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
