"""Corner-crossing study: deck rewriting, figures, picks, statistics and failed runs"""

import argparse
import csv
import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "crossings" / "run.py"
CASES = Path(__file__).parent / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings_run", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

TT = study.Point("tt", "tt", 27, 1.8)
LOCKED = {"tt": TT, "ss_cold_low": study.Point("ss_cold_low", "ss", 0, 1.62, "high", "high"),
          "ff_hot_high": study.Point("ff_hot_high", "ff", 70, 1.98, "low", "low")}
TT_DECK = (CASES / "tt_deck.sp").read_text()


def point(name):
    return next(item for item in study.crossings(LOCKED) if item.name == name)


# Crossings

def test_forty_crossings_with_the_locked_extremes_among_them():
    print("listing the crossings of the locked corners' ranges")
    points = study.crossings(LOCKED)
    names = [item.name for item in points]
    assert len(names) == 40 == len(set(names))
    assert "sf_0c_1v98_low" in names and "fs_70c_1v62_high" in names
    assert {item.temp for item in points} == {0, 70}
    assert {item.vdd for item in points} == {1.62, 1.98}
    assert all(item.res == item.cap for item in points)
    assert study.locked_twins(points, LOCKED) == {"ss_0c_1v62_high": "ss_cold_low", "ff_70c_1v98_low": "ff_hot_high"}


def test_the_configuration_gives_the_locked_corners():
    print("reading the sky130A configuration")
    config = study.load_config(ROOT / "signoff" / "sos_sky130.toml")
    assert config["corners"] == LOCKED
    assert config["benches"]["inner_margin"]["post"] == "python3 benches/sos/inner_margin_post.py"


def test_an_unknown_kit_is_refused_by_name():
    with pytest.raises(study.StudyError, match="kit nokit"):
        study.main(["--kit", "nokit"])


# Deck rewriting

@pytest.mark.parametrize("process", study.PROCESSES)
@pytest.mark.parametrize("temp", [0, 70])
@pytest.mark.parametrize("vdd", [1.62, 1.98])
@pytest.mark.parametrize("rescap", study.RESCAP)
def test_every_header_line_follows_the_crossing(process, temp, vdd, rescap):
    name = study.crossing_name(process, temp, vdd, rescap)
    print(f"rewriting the tt deck to {name}")
    deck = study.rewrite_corner(TT_DECK, TT, point(name))
    lines = deck.split("\n")
    assert lines[0] == f"* run at {process}, {vdd} V, {temp} C, res {rescap}, cap {rescap}"
    models = "/pdk/sky130A/libs.tech/combined"
    for expected in (f".include {models}/continuous/parameters_fet_{process}.spice",
                     f".include {models}/continuous/parameters_res_{rescap}.spice",
                     f".include {models}/continuous/parameters_cap_{rescap}.spice",
                     f".include {models}/corners/{process}.spice",
                     f".include {models}/corners/{process}/specialized_cells.spice",
                     f".include {models}/rescap/res_{rescap}__cap_{rescap}.spice",
                     f".include {models}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
                     f".temp {temp}"):
        assert lines.count(expected) == 1, expected
    assert lines.count(f".param vdd={vdd}") == 2
    assert ".param vdd=1.8" not in lines
    assert not re.search(r"_nom|typical", deck)
    if process != "tt":
        assert not re.search(r"_tt\.spice|/tt[/.]", deck)
    assert deck.count("\n") == TT_DECK.count("\n")


def test_the_ss_crossing_equals_the_hand_written_deck():
    print("comparing the ss crossing with its hand-written deck")
    assert study.rewrite_corner(TT_DECK, TT, point("ss_0c_1v62_high")) == (CASES / "ss_deck.sp").read_text()


def test_a_locked_corner_deck_rewrites_back_to_tt():
    print("rewriting the ss deck back to tt")
    ss = (CASES / "ss_deck.sp").read_text()
    assert study.rewrite_corner(ss, LOCKED["ss_cold_low"], TT) == TT_DECK


REWRITTEN_LINES = [
    "* run at tt, 1.8 V, 27 C",
    ".include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice",
    ".include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice",
    ".include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice",
    ".include /pdk/sky130A/libs.tech/combined/corners/tt.spice",
    ".include /pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice",
    ".include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice",
    ".include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice",
    ".temp 27",
    ".param vdd=1.8",
]


@pytest.mark.parametrize("line", REWRITTEN_LINES)
def test_a_deck_missing_a_line_is_refused(line):
    print(f"dropping '{line}'")
    assert line in TT_DECK
    deck = TT_DECK.replace(line + "\n", "", 1)
    with pytest.raises(study.StudyError):
        study.rewrite_corner(deck, TT, point("sf_0c_1v98_low"))


@pytest.mark.parametrize("line", REWRITTEN_LINES[1:])
def test_a_deck_with_an_extra_line_is_refused(line):
    print(f"doubling '{line}'")
    deck = TT_DECK.replace(line + "\n", line + "\n" + line + "\n", 1)
    with pytest.raises(study.StudyError):
        study.rewrite_corner(deck, TT, point("sf_0c_1v98_low"))


@pytest.mark.parametrize("changed", [
    (".temp 27", ".temp 27.0"),
    (".param vdd=1.8", ".param vdd = 1.8"),
    ("parameters_fet_tt.spice", "parameters_fet_ff.spice"),
    (".include cells.spice", ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include cells.spice"),
    (".option seed=1 ", ".option seed=1 temp=50"),
])
def test_a_deck_in_another_form_is_refused(changed):
    print(f"changing '{changed[0]}' to '{changed[1]}'")
    with pytest.raises(study.StudyError):
        study.rewrite_corner(TT_DECK.replace(changed[0], changed[1], 1), TT, point("fs_70c_1v62_high"))


def test_mismatch_switches_on_twice_and_takes_the_seed():
    print("switching mismatch on with seed 8201")
    deck = study.rewrite_mismatch(TT_DECK, 8201)
    lines = deck.split("\n")
    assert lines.count(".param MC_MM_SWITCH=1") == 2 and ".param MC_MM_SWITCH=0" not in lines
    assert lines.count(".param MC_PR_SWITCH=0") == 2
    assert lines.count(".option seed=8201 ") == 1 and ".option seed=1 " not in lines
    assert deck.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=8201", "seed=1") == TT_DECK


@pytest.mark.parametrize("changed", [
    (".param MC_MM_SWITCH=0\n", ""),
    (".option seed=1 ", ".option seed=3 "),
    (".param MC_PR_SWITCH=0\n", ".param MC_PR_SWITCH=1\n"),
])
def test_a_mismatch_deck_in_another_form_is_refused(changed):
    print(f"changing '{changed[0].strip()}' before switching mismatch on")
    with pytest.raises(study.StudyError):
        study.rewrite_mismatch(TT_DECK.replace(changed[0], changed[1], 1), 5)


# signoff's reference runs

def test_the_crossings_leave_signoffs_mismatch_rows_out(tmp_path, monkeypatch):
    print("starting the crossings mode with signoff sim stubbed")
    calls = []

    def stub(config, benches, out, cores, extra=()):
        calls.append((list(benches), list(extra)))
        raise study.StudyError("stub")

    monkeypatch.setattr(study, "signoff_sim", stub)
    args = argparse.Namespace(only=None, cores=1, config=Path("nokit.toml"))
    with pytest.raises(study.StudyError, match="stub"):
        study.run_crossings(args, {"corners": LOCKED}, "sky130A", tmp_path, "stub")
    assert calls == [(list(study.BENCHES), ["--samples", "0"])]


def sample_folders(reference, names):
    for name in names:
        (reference / "spec" / "ac" / name).mkdir(parents=True)


@pytest.mark.parametrize("names", [
    ["tt", "ff_hot_high", "ff_hot_high_sample_1", "ss_cold_low", "ss_cold_low_sample_1", "sf_sample_1"],
    ["ss_cold_low_sample_1", "ss_cold_low", "tt", "ff_hot_high_sample_1", "ff_hot_high"],
])
def test_the_mismatch_check_runs_where_signoff_drew_samples(tmp_path, names):
    print(f"finding signoff's sampled corners among {names}")
    sample_folders(tmp_path, names)
    assert study.sampled_corners(tmp_path, "ac", LOCKED) == ["ss_cold_low", "ff_hot_high"]


def test_the_mismatch_check_without_signoff_samples_fails(tmp_path):
    sample_folders(tmp_path, ["tt", "ss_cold_low", "ff_hot_high", "tt_sample_x"])
    with pytest.raises(study.StudyError, match="drew no mismatch sample of ac"):
        study.sampled_corners(tmp_path, "ac", LOCKED)
    with pytest.raises(study.StudyError, match="drew no mismatch sample of ac"):
        study.sampled_corners(tmp_path / "missing", "ac", LOCKED)


# Figures

LOG = "No. of Data Rows : 1201\npeak_db = 1.36589\nq = 1.10728\nDoing analysis at TEMP = 27.000000 and TNOM = 27.0\n" \
      "fwd_bias_meas_ota1_1khz_v=  -3.076081e-02 at=  8.009388e-03\n"


def test_figures_are_read_from_name_number_lines():
    print("reading a log")
    figures = study.parse_figures(LOG, ("peak_db", "q"))
    assert figures == {"peak_db": 1.36589, "q": 1.10728}


def test_a_missing_figure_fails():
    with pytest.raises(study.StudyError, match="no peak_10khz_db"):
        study.parse_figures(LOG, ("peak_db", "peak_10khz_db"))


@pytest.mark.parametrize("garbled", ["peak_db = 1.3.6", "peak_db = nan", "peak_db =", "peak_db = 1.36 dB",
                                     "q = inf", "other = failed"])
def test_a_garbled_line_fails(garbled):
    print(f"reading the line '{garbled}'")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.parse_figures(LOG + garbled + "\n", ("peak_db",))


def test_an_expected_figure_printed_twice_fails():
    with pytest.raises(study.StudyError, match="more than once"):
        study.parse_figures(LOG + "peak_db = 1.4\n", ("peak_db",))


def test_failure_lines_void_a_log():
    print("finding the lines that void a run")
    assert study.log_failure(LOG) is None
    assert study.log_failure(LOG + "Error: unknown subckt: x1\n") == "Error: unknown subckt: x1"
    assert study.log_failure("foo: no such command available in ngspice\n" + LOG).startswith("foo")
    assert study.log_failure(LOG + "trim to 100 Hz failed at step 10, peak_100hz_db is set to 99 dB\n")
    assert study.log_failure(LOG + "doAnalyses: TRAN:  Timestep too small\n")


def test_the_reference_check_catches_a_factor_of_two_and_a_swapped_sign():
    print("comparing figures with signoff's")
    reference = {"peak_db": 1.36589, "fwd_bias_max_v": 0.018895}
    assert study.compare(dict(reference), reference, reference) == []
    assert study.compare({"peak_db": 1.36589 * 1.0009, "fwd_bias_max_v": 0.018895}, reference, reference) == []
    assert study.compare({"peak_db": 1.36589 * 1.0011, "fwd_bias_max_v": 0.018895}, reference, reference)
    assert study.compare({"peak_db": 2 * 1.36589, "fwd_bias_max_v": 0.018895}, reference, reference)
    assert study.compare({"peak_db": 1.36589, "fwd_bias_max_v": -0.018895}, reference, reference)
    assert study.compare({"peak_db": 1.36589}, reference, reference) == ["fwd_bias_max_v missing"]


# Picks, spread, rise and statistics

@pytest.mark.parametrize("pairs", [[("a", 1.0), ("b", 2.0), ("c", 0.5)], [("c", 0.5), ("b", 2.0), ("a", 1.0)]])
def test_lowest_and_highest_in_both_orders(pairs):
    print(f"picking from {pairs}")
    assert study.lowest(pairs) == ("c", 0.5)
    assert study.highest(pairs) == ("b", 2.0)
    assert study.spread(pairs) == pytest.approx(1.5)


def test_picks_skip_failed_runs_and_keep_the_first_of_equals():
    pairs = [("a", None), ("b", 1.0), ("c", 1.0), ("d", None)]
    assert study.lowest(pairs) == ("b", 1.0) and study.highest(pairs) == ("b", 1.0)
    assert study.lowest([("a", None)]) is None and study.spread([("a", None)]) is None


def test_rise_is_ten_kilohertz_minus_one_hundred_hertz():
    print("taking the rise of one crossing")
    assert study.rise({"peak_100hz_db": 0.99679, "peak_10khz_db": 1.6165}) == pytest.approx(0.61971)
    assert study.rise({"peak_100hz_db": 1.9, "peak_10khz_db": 1.2}) == pytest.approx(-0.7)
    assert study.rise({"peak_100hz_db": 1.0}) is None and study.rise(None) is None


def test_mean_and_sample_sigma_by_hand():
    print("mean and sigma of 1, 2 and 4 dB")
    stats = study.sample_statistics([(8201, 1.0), (8202, 2.0), (8203, 4.0)])
    # Mean 7/3, squared deviations 16/9 + 1/9 + 25/9 = 42/9 over n - 1 = 2
    assert stats["mean"] == pytest.approx(7 / 3)
    assert stats["sigma"] == pytest.approx(math.sqrt(7 / 3))
    assert stats["sigma"] != pytest.approx(math.sqrt(14 / 9))
    assert stats["lowest"] == (8201, 1.0) and stats["highest"] == (8203, 4.0)


def test_statistics_with_a_failed_sample_are_no_number():
    assert study.sample_statistics([(1, 1.0), (2, None), (3, 2.0)]) is None
    assert study.sample_statistics([(1, 1.0)]) is None


# Runs and tables

@pytest.fixture
def spice_dir(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder


def job(tmp_path, deck, expected, post=None):
    folder = tmp_path / Path(deck).stem
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / deck).read_text())
    return study.Run(f"sf_0c_1v98_low {Path(deck).stem}", folder, "ac", expected, post,
                     dict(SIGNOFF_CORNER="sf_0c_1v98_low"))


def test_a_run_reads_its_figures_and_its_post_script(tmp_path, spice_dir):
    print("running a divider with a post script")
    run = study.execute(job(tmp_path, "figures.sp", ("half_v", "post_v", "corner_seen"),
                            f"python3 {CASES / 'post_figure.py'}"), spice_dir, "sky130A")
    assert run.error is None
    assert run.figures["half_v"] == pytest.approx(1.0)
    assert run.figures["post_v"] == 0.125 and run.figures["corner_seen"] == 1
    assert (run.folder / "run.log").is_file() and (run.folder / "post.log").is_file()


@pytest.mark.parametrize("deck, expected, post, says", [
    ("error.sp", ("half_v",), None, "no such command"),
    ("trim_failed.sp", ("peak_db",), None, "trim to 1000 Hz failed"),
    ("figures.sp", ("half_v", "peak_100hz_db"), None, "no peak_100hz_db"),
    ("figures.sp", ("half_v",), "exit 3", "post script exited 3"),
])
def test_a_failed_run_has_no_figures(tmp_path, spice_dir, deck, expected, post, says):
    print(f"running {deck}, expecting '{says}'")
    run = study.execute(job(tmp_path, deck, expected, post), spice_dir, "sky130A")
    assert run.figures is None
    assert says in run.error


def results_with_a_failure():
    points = [point("tt_0c_1v62_low"), point("sf_0c_1v98_low"), point("fs_70c_1v62_high")]
    values = {"tt_0c_1v62_low": (0.9, 1.3, 1.7, 43.1, 0.20), "sf_0c_1v98_low": (0.8, 1.2, 2.0, 42.0, 0.22),
              "fs_70c_1v62_high": (1.1, 1.4, 1.6, 44.0, 0.05)}
    results = {}
    for item in points:
        low, mid, high, psrr, bias = values[item.name]
        results[item.name] = {
            "ac": study.Run(item.name, Path("."), "ac", (), figures=dict(
                peak_100hz_db=low, peak_db=mid, peak_10khz_db=high, iref_100hz_na=0.38, iref_na=4.0,
                iref_10khz_na=44.0)),
            "psrr": study.Run(item.name, Path("."), "psrr", (), figures=dict(psrr_1k_db=psrr)),
            "inner_margin": study.Run(item.name, Path("."), "inner_margin", (), figures=dict(fwd_bias_max_v=bias)),
        }
    results["sf_0c_1v98_low"]["ac"].figures = None
    results["sf_0c_1v98_low"]["ac"].error = "ngspice exited 1"
    return points, results


def test_a_failed_run_reads_failed_in_the_table_and_leaves_the_summary():
    print("writing a table with a failed ac run")
    points, results = results_with_a_failure()
    rows = study.crossing_rows(points, results)
    header = [column for column, _, _ in study.TABLE_COLUMNS]
    failed_row = dict(zip(header, rows[1][1:]))
    for column in ("peak_100hz_db", "peak_db", "peak_10khz_db", "rise_db", "iref_na"):
        assert failed_row[column] == "failed"
    assert failed_row["psrr_1k_db"] == "42.00"
    assert rows[0][1:4] == ["0.900", "1.300", "1.700"]
    text = " ".join(study.summary(points, results))
    assert "1.700 dB at tt_0c_1v62_low" in text and "2.000" not in text
    assert "0.900 dB at tt_0c_1v62_low" in text
    assert "largest at tt_0c_1v62_low, 0.800 dB" in text
    assert "1 of 3 crossings had a failed run" in text
    assert "42.00 dB at sf_0c_1v98_low" in text


def test_a_failed_value_is_never_a_picked_point(tmp_path):
    print("picking a mismatch point from a table with a failed cell")
    path = tmp_path / "crossings.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "peak_100hz_db", "peak_10khz_db"])
        writer.writerows([["a", "0.9", "1.7"], ["b", "0.8", "2.1"], ["c", "1.0", "1.6"]])
    table = study.read_crossings_csv(path)
    assert study.pick_point("highest_10khz", table) == "b"
    assert study.pick_point("lowest_100hz", table) == "b"
    table["c"]["peak_10khz_db"] = None
    with pytest.raises(study.StudyError, match="failed at c"):
        study.pick_point("highest_10khz", table)


def test_a_garbled_crossings_table_fails(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text("crossing,peak_100hz_db,peak_10khz_db\na,0.9,1.7\nb,0.8,2.1x\n")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_crossings_csv(path)
