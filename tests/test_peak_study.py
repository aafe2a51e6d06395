"""Peak study of the sizing attempts: sizes, the final check, summaries, predictions, output and one real run"""

import importlib.util
import math
from pathlib import Path

import pytest

from benchrun import figures, run_bench
from echolattice.kit import Kit
from echolattice.netlist import sizes

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "peak" / "run.py"
AC_BENCH = ROOT / "benches" / "sos" / "ac.sp"
spec = importlib.util.spec_from_file_location("peak_run", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

TT = study.crossings.Point("tt", "tt", 27, 1.8)
SS_COLD_HIGH = study.crossings.Point("ss_0c_1v62_high", "ss", 0, 1.62, "high", "high")
PEAK_TOLERANCE_DB = 0.05
BIAS_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    """The OTA and the section exported from the committed schematics."""
    folder = tmp_path_factory.mktemp("export")
    print("exporting the OTA and the section from their schematics")
    ota = study.export("sky130A", study.OTA, folder)
    section = study.export("sky130A", study.SECTION, folder)
    return ota.read_text(), study.section_lines(section.read_text())


def sized(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "wlr_ota.spice"
    path.write_text(text)
    return sizes(path)


# Attempts and sizes

def test_thirteen_attempts_end_at_the_committed_units():
    names = [attempt.name for attempt in study.ATTEMPTS]
    assert len(names) == 13 == len(set(names))
    assert names[0] == "baseline" and study.FINAL == 12
    assert (study.ATTEMPTS[0].c1, study.ATTEMPTS[0].c2) == study.BASELINE_UNITS == (20, 11)
    assert (study.ATTEMPTS[12].c1, study.ATTEMPTS[12].c2) == (36, 24)


def test_baseline_sizes_land_on_the_exported_netlist(exported, tmp_path):
    print("applying the baseline's sizes")
    devices = sized(tmp_path, study.apply_sizes(exported[0], study.attempt_sizes(study.ATTEMPTS[0])))
    for name in ("XND1", "XND2", "XNO1", "XNO2"):
        assert (devices[name]["w"], devices[name]["l"], devices[name]["nf"], devices[name]["mult"]) == (4, 8, 1, 10)
    assert (devices["XPM1"]["w"], devices["XPM1"]["l"], devices["XPM1"]["mult"]) == (4, 8, 10)
    assert (devices["XBU2"]["w"], devices["XBU2"]["l"], devices["XBU2"]["mult"]) == (8, 4, 5)
    assert (devices["XPB1"]["w"], devices["XPB1"]["l"], devices["XPB1"]["mult"]) == (4, 8, 1)
    assert (devices["XPT1"]["w"], devices["XPT1"]["l"], devices["XPT1"]["mult"]) == (4, 8, 8)
    untouched = sized(tmp_path / "export", exported[0])
    assert devices["XMA"] == untouched["XMA"] and devices["XNB"] == untouched["XNB"]


def test_an_attempt_keeps_the_baseline_where_it_changes_nothing(exported, tmp_path):
    print("applying attempt 9, which changes W and L but not the units")
    devices = sized(tmp_path, study.apply_sizes(exported[0], study.attempt_sizes(study.ATTEMPTS[9])))
    assert (devices["XND1"]["w"], devices["XND1"]["l"], devices["XND1"]["nf"], devices["XND1"]["mult"]) == (16, 2, 2, 10)
    assert (devices["XPB1"]["w"], devices["XPB1"]["l"], devices["XPB1"]["mult"]) == (8, 16, 1)
    assert (devices["XPT1"]["w"], devices["XPT1"]["l"], devices["XPT1"]["mult"]) == (8, 16, 8)
    assert (devices["XPM2"]["w"], devices["XPM2"]["l"]) == (8, 4)


def test_the_size_cells_of_the_attempts_table(exported, tmp_path):
    devices = sized(tmp_path, study.apply_sizes(exported[0], study.attempt_sizes(study.ATTEMPTS[9])))
    assert study.size_cell(devices, study.NMOS_MIRROR) == "16/2 nf2 x10"
    assert study.size_cell(devices, ("XPT1",)) == "8/16 x8"
    assert study.size_cell(devices, ("XPT1", "XPB1")) == "mixed"


def test_a_wrong_device_name_is_refused(exported):
    with pytest.raises(study.StudyError, match="no device XNO3"):
        study.apply_sizes(exported[0], {"XNO3": dict(W=4)})


def test_a_wrong_size_key_is_refused(exported):
    with pytest.raises(study.StudyError, match="XND1: w is not a size"):
        study.apply_sizes(exported[0], {"XND1": dict(w=4)})


# The final attempt against the schematic

def test_the_final_attempt_equals_the_exported_netlist(exported):
    print("comparing the final attempt with the export")
    final = study.apply_sizes(exported[0], study.attempt_sizes(study.ATTEMPTS[study.FINAL]))
    assert study.netlist_differences(final, exported[0]) == []
    study.check_final(final, exported[1], exported[0], "\n".join(exported[1]))


def test_a_changed_size_is_caught(exported):
    changed = study.apply_sizes(exported[0], {"XNO2": dict(L=2.5)})
    with pytest.raises(study.StudyError, match="XNO2 has l 2.5, the export 2.4"):
        study.check_final(changed, exported[1], exported[0], "\n".join(exported[1]))


def test_a_changed_unit_count_is_caught(exported):
    final = study.apply_sizes(exported[0], study.attempt_sizes(study.ATTEMPTS[study.FINAL]))
    other = study.section_text(exported[1], 36, 23)
    with pytest.raises(study.StudyError, match="XC2 has mf 24, the export 23"):
        study.check_final(final, exported[1], exported[0], other)


# Gate steps

def test_each_gate_gets_a_source_and_one_ota_gets_the_step(exported):
    text, devices = study.with_gate_sources(exported[0])
    assert len(devices) == 21 and "XMA" in devices
    assert "vstep_XMA gate_XMA D1 dc {dv_XMA}" in text
    header = next(line for line in text.split("\n") if line.startswith(".subckt"))
    assert "dv_XMA=0" in header.split() and "dv_XNB=0" in header.split()
    section = study.section_text(exported[1], 36, 24, {("x2", "XPB1"): 1e-3})
    x1, x2 = (line for line in section.split("\n") if line.startswith(("x1 ", "x2 ")))
    assert x1.endswith("wlr_ota") and x2.endswith("wlr_ota dv_XPB1=0.001")


def test_vt_sigma_by_hand():
    constants = study.matching_constants(Kit("sky130A").path("spice_lib"))
    assert constants["sky130_fd_pr__pfet_01v8"] == 5.856e-3
    assert constants["sky130_fd_pr__nfet_01v8"] == 3.356e-3
    devices = {"P": dict(model="sky130_fd_pr__pfet_01v8", w=8, l=8, mult=10),
               "N": dict(model="sky130_fd_pr__nfet_01v8", w=20, l=2.4, mult=10)}
    sigmas = study.vt_sigmas(devices, constants)
    assert sigmas["P"] == pytest.approx(5.856e-3 / math.sqrt(640))
    assert sigmas["N"] == pytest.approx(3.356e-3 / math.sqrt(480))
    with pytest.raises(study.StudyError, match="no sw_mm_vth0 for nokit_fet"):
        study.vt_sigmas({"X": dict(model="nokit_fet", w=1, l=1, mult=1)}, constants)


def test_offset_prediction_against_a_hand_sum_of_squares():
    stepped = {("x1", "A"): 1.5e-3, ("x1", "B"): 0.8e-3, ("x2", "A"): 1.0e-3, ("x2", "B"): 1.1e-3}
    sigma, rows = study.predicted_sigma(1.0e-3, stepped, {"A": 2e-3, "B": 1e-3})
    # shares: 0.5 * 2 mV, -0.2 * 1 mV, 0, 0.1 * 1 mV
    assert sigma == pytest.approx(math.sqrt(1.0 ** 2 + 0.2 ** 2 + 0.1 ** 2) * 1e-3)
    assert [row[0] for row in rows] == [("x1", "A"), ("x1", "B"), ("x2", "B"), ("x2", "A")]
    assert rows[1][2] == pytest.approx(-0.2e-3)


def test_a_failed_step_leaves_no_prediction():
    assert study.predicted_sigma(1e-3, {("x1", "A"): None}, {"A": 1e-3}) == (None, [])
    assert study.predicted_sigma(None, {("x1", "A"): 1e-3}, {"A": 1e-3}) == (None, [])


# Summaries

def peaks(low, middle, high):
    return {"peak_100hz_db": low, "peak_db": middle, "peak_10khz_db": high}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_and_greatest_picks_in_both_orders(order):
    table = {"a": peaks(1.0, 1.2, 1.5), "b": peaks(0.8, 1.1, 1.9)}
    summary = study.crossing_summary({name: table[name] for name in order})
    assert summary["lowest_100hz"] == ("b", 0.8)
    assert summary["highest_10khz"] == ("b", 1.9)
    assert summary["largest_rise"][0] == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_picks_with_the_extremes_at_different_crossings(order):
    table = {"a": peaks(0.7, 1.0, 1.2), "b": peaks(0.9, 1.1, 1.8)}
    summary = study.crossing_summary({name: table[name] for name in order})
    assert summary["lowest_100hz"] == ("a", 0.7)
    assert summary["highest_10khz"] == ("b", 1.8)


def test_spread_and_rise_by_hand():
    summary = study.crossing_summary({"a": peaks(1.0, 1.2, 1.5), "b": peaks(0.8, 1.1, 1.9), "c": peaks(0.9, 1.3, 1.6)})
    assert summary["spread"]["peak_100hz_db"] == pytest.approx(0.2)
    assert summary["spread"]["peak_db"] == pytest.approx(0.2)
    assert summary["spread"]["peak_10khz_db"] == pytest.approx(0.4)
    # rises: a 0.5, b 1.1, c 0.7
    assert summary["largest_rise"][0] == "b" and summary["largest_rise"][1] == pytest.approx(1.1)


def test_a_failed_crossing_leaves_no_summary():
    summary = study.crossing_summary({"a": peaks(1.0, 1.2, 1.5), "b": None})
    assert summary["lowest_100hz"] is None and summary["largest_rise"] is None
    assert set(summary["spread"].values()) == {None}


def test_sample_sigma_by_hand():
    samples = {seed: peaks(value, 2 * value, 0.5) for seed, value in zip(range(8201, 8205), (1.0, 1.2, 1.4, 1.6))}
    sigmas = study.sample_sigmas(samples)
    # deviations from the mean of 1.3 are -0.3, -0.1, 0.1 and 0.3, over n - 1 = 3
    assert sigmas["peak_100hz_db"] == pytest.approx(math.sqrt(0.2 / 3))
    assert sigmas["peak_db"] == pytest.approx(2 * math.sqrt(0.2 / 3))
    assert sigmas["peak_10khz_db"] == 0


def test_a_failed_sample_leaves_no_sigma():
    sigmas = study.sample_sigmas({8201: peaks(1, 1, 1), 8202: peaks(1.1, 1.1, 1.1), 8203: None})
    assert set(sigmas.values()) == {None}


# ngspice output

GOOD_TRIM = ("trim to 1000 Hz\nRESULT 1000 1 4.53376E-09 1000.59 1.01588\nRESULT 100 1 4.32331E-10 100.049 0.861916\n"
             "RESULT 10000 1 4.92066E-08 9999.36 1.26674\n")


def test_trim_figures_are_read_from_result_lines():
    values = study.parse_trims(GOOD_TRIM, study.TARGETS)
    assert values["peak_db"] == 1.01588 and values["peak_100hz_db"] == 0.861916
    assert values["iref_na"] == pytest.approx(4.53376) and values["f0_10khz_hz"] == 9999.36


@pytest.mark.parametrize("log, says", [
    (GOOD_TRIM.replace("RESULT 100 ", "result 100 "), "no RESULT line for 100 Hz"),
    (GOOD_TRIM.split("RESULT 10000")[0], "no RESULT line for 10000 Hz"),
    (GOOD_TRIM.replace("1.01588", "1.01.588"), "cannot read '1.01.588'"),
    (GOOD_TRIM.replace("1.01588", "nan"), "cannot read 'nan'"),
    (GOOD_TRIM.replace("1000.59 1.01588", "1000.59"), "cannot read the line"),
    (GOOD_TRIM + "RESULT 100 1 4e-10 100 0.9\n", "two RESULT lines for 100 Hz"),
    (GOOD_TRIM.replace("RESULT 100 1 ", "RESULT 100 0 "), "the trim to 100 Hz failed"),
    (GOOD_TRIM + "RESULT 300 1 1e-9 300 1\n", "not asked for"),
])
def test_a_missing_or_garbled_result_fails(log, says):
    with pytest.raises(study.StudyError, match=says):
        study.parse_trims(log, study.TARGETS)


@pytest.mark.parametrize("f0", [1002.9, 997.1])
def test_an_f0_just_inside_the_tolerance_passes(f0):
    log = GOOD_TRIM.replace("1000.59", f"{f0}")
    assert study.parse_trims(log, study.TARGETS)["f0_hz"] == f0


@pytest.mark.parametrize("f0", [1003.1, 996.9])
def test_an_f0_just_outside_the_tolerance_fails(f0):
    with pytest.raises(study.StudyError, match="off its target of 1000 Hz"):
        study.parse_trims(GOOD_TRIM.replace("1000.59", f"{f0}"), study.TARGETS)


def test_the_fine_tolerance_holds_a_step_run_closer():
    with pytest.raises(study.StudyError, match="off its target"):
        study.parse_trims("RESULT 1000 1 4.5E-09 1000.2 1.01\n", (1000,), study.FINE_TOLERANCE)
    assert study.parse_trims("RESULT 1000 1 4.5E-09 1000.09 1.01\n", (1000,), study.FINE_TOLERANCE)["peak_db"] == 1.01


@pytest.mark.parametrize("bias", ["2.01E-07", "4.9E-11"])
def test_a_bias_just_outside_the_trim_range_fails(bias):
    with pytest.raises(study.StudyError, match="outside"):
        study.parse_trims(GOOD_TRIM.replace("4.53376E-09", bias), study.TARGETS)


@pytest.mark.parametrize("log, says", [
    ("", "0 RESULT lines"),
    ("RESULT offset -5.3E-04\nRESULT offset -5.3E-04\n", "2 RESULT lines"),
    ("RESULT offset -5.3E-0.4\n", "cannot read"),
    ("RESULT offset\n", "cannot read"),
])
def test_a_missing_or_garbled_offset_fails(log, says):
    with pytest.raises(study.StudyError, match=says):
        study.parse_offset(log)


def test_a_job_with_a_garbled_log_fails(tmp_path):
    job = study.Job(0, "tt", "tt", study.crossings.Run("attempt 0 tt tt", tmp_path, "tt", ()), study.TARGETS)
    (tmp_path / "run.log").write_text(GOOD_TRIM.replace("1.26674", "1.2.6674"))
    job.read()
    assert job.run.figures is None and "cannot read" in job.run.error
    assert job.value("peak_db") is None


# Decks

def test_the_deck_moves_to_a_crossing_and_a_sample(tmp_path):
    cards = study.kit_cards(Kit("sky130A").path("spice_lib"), "tt")
    assert all(Path(card.split()[1]).is_file() for card in cards if card.startswith(".include"))
    deck = study.base_deck(TT, cards, tmp_path / "cells.spice", study.section_bench(4e-9), study.trim_control(4e-9))
    moved = study.deck_at(deck, TT, SS_COLD_HIGH)
    assert "/continuous/parameters_fet_ss.spice" in moved and "/corners/ss.spice" in moved
    assert "/rescap/res_high__cap_high.spice" in moved and ".temp 0\n" in moved
    assert moved.count(".param vdd=1.62\n") == 2
    sample = study.deck_at(deck, TT, TT, 8201)
    assert sample.count(".param MC_MM_SWITCH=1\n") == 2 and ".option seed=8201\n" in sample


def test_attempt_numbers_are_checked():
    assert study.parse_only("12,0") == [0, 12]
    assert study.parse_only(None) == list(range(13))
    with pytest.raises(study.StudyError, match="numbered 0 to 12"):
        study.parse_only("13")
    with pytest.raises(study.StudyError, match="attempt numbers"):
        study.parse_only("final")


# One real run against the project's ac bench

def test_the_trim_matches_the_ac_bench_on_the_baseline(exported, tmp_path):
    print("trimming the baseline at tt with the study's trim and with benches/sos/ac.sp")
    baseline = study.ATTEMPTS[0]
    cells = tmp_path / "cells.spice"
    cells.write_text(study.apply_sizes(exported[0], study.attempt_sizes(baseline))
                     + study.section_text(exported[1], baseline.c1, baseline.c2))
    spice_dir = tmp_path / "spice"
    spice_dir.mkdir()
    (spice_dir / ".spiceinit").write_text(study.SPICEINIT)
    cards = study.kit_cards(Kit("sky130A").path("spice_lib"), "tt")
    start = study.guess(baseline)
    deck = study.base_deck(TT, cards, cells, study.section_bench(start), study.trim_control(start))
    job = study.new_job(tmp_path / "study", 0, "tt", "tt", deck, study.TARGETS)
    study.run_jobs([job], 1, spice_dir, "sky130A")
    assert job.run.error is None, job.run.error
    ours = job.run.figures
    theirs = figures(run_bench(AC_BENCH, cells, tmp_path / "bench"), list(study.FIGURES.values())
                     + list(study.BIASES.values()))
    for target, name in study.FIGURES.items():
        print(f"  {target} Hz: study {ours[name]:.4f} dB, ac bench {theirs[name]:.4f} dB")
        assert abs(ours[name] - theirs[name]) < PEAK_TOLERANCE_DB
    for name in study.BIASES.values():
        assert ours[name] == pytest.approx(theirs[name], rel=BIAS_TOLERANCE)
